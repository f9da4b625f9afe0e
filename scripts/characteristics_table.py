#!/usr/bin/env python3
"""Write the datasheet's table of characteristics from the sign-off run folders."""

import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]
CHANNEL = "hiprange_sense"
CONFIGS = {
    CHANNEL: ["signoff/hiprange_sense.limits.toml", "signoff/hiprange_sense.toml"],
    "comparator": ["signoff/comparator.toml"],
    "bias": ["signoff/bias.toml"],
    "current_dac": ["signoff/current_dac.toml"],
    "pga_ota": ["signoff/pga_ota.toml"],
    "pga_string": ["signoff/pga_string.toml"],
    "cm_amp": ["signoff/cm_amp.toml"],
    "h_bridge": ["signoff/h_bridge.toml"],
}

# Rows of the table, in order, with the configuration that holds each.
ROWS = [
    (CHANNEL, "readout_tissue"),
    (CHANNEL, "readout_load"),
    (CHANNEL, "settle_tissue"),
    (CHANNEL, "settle_load"),
    (CHANNEL, "power_tissue"),
    (CHANNEL, "power_load"),
    (CHANNEL, "lock_falls_tissue"),
    (CHANNEL, "lock_falls_load"),
    (CHANNEL, "hold_dwells"),
    (CHANNEL, "restart_lock_rises"),
    (CHANNEL, "restart_lock_falls"),
    (CHANNEL, "restart_over_lock"),
    (CHANNEL, "startup_current_tissue"),
    (CHANNEL, "startup_current_load"),
    (CHANNEL, "offset_readout"),
    (CHANNEL, "reset_current"),
    (CHANNEL, "injector_error"),
    (CHANNEL, "injector_mismatch"),
    ("bias", "bias_output_error"),
    ("bias", "bias_reference_mismatch"),
    ("current_dac", "dac_current_error"),
    ("current_dac", "dac_unit_mismatch"),
    ("h_bridge", "bridge_overlap"),
    ("h_bridge", "bridge_switch_drop"),
    (CHANNEL, "pga_noise"),
    (CHANNEL, "pga_phase_margin"),
    (CHANNEL, "pga_margin_aim"),
    (CHANNEL, "pga_margin_near"),
    (CHANNEL, "pga_gain_mismatch"),
    (CHANNEL, "pga_tail_margin"),
    ("pga_ota", "pga_ota_gain"),
    ("pga_ota", "pga_ota_unity_gain"),
    ("pga_ota", "pga_ota_crossing_slope"),
    ("pga_ota", "pga_ota_crossings"),
    ("pga_ota", "pga_ota_gain_rise"),
    ("pga_string", "string_ratio_error"),
    (CHANNEL, "cm_phase_margin"),
    (CHANNEL, "cm_startup"),
    (CHANNEL, "cm_tail_margin"),
    ("cm_amp", "cm_amp_gm"),
    ("cm_amp", "cm_amp_offset"),
    (CHANNEL, "comparator_offset"),
    (CHANNEL, "comparator_noise"),
    (CHANNEL, "comparator_trip_vl"),
    (CHANNEL, "comparator_trip_vh"),
    ("comparator", "comparator_alone_trip"),
    (CHANNEL, "model_agreement"),
    (CHANNEL, "model_readout"),
]

# The decks include the analog top, the amplifier and its string, and
# signoff supplies the listed leaves. The string is read from
# pga_string.spice by the decks themselves.
PARENTS = {"channel": ["pga"], "pga": ["pga_ota"]}
COMMAND_SOURCES = {"model": "model, parameters from transistors"}


def load(paths):
    merged = {"spec": [], "bench": [], "cell": [], "library": None}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for key in ("spec", "bench", "cell"):
            merged[key] += data.get(key, [])
        merged["library"] = data.get("library", merged["library"])
    return merged


def deck_blocks(deck, leaves):
    with open(deck) as handle:
        names = re.findall(r"^\.include\s+\.\./spice/(\w+)\.spice", handle.read(), re.MULTILINE)
    blocks = []
    for name in names:
        if name == "channel":
            blocks += leaves
        blocks += PARENTS.get(name, [name])
    return sorted(set(blocks))


def source_text(blocks, drawn):
    extracted = [block for block in blocks if block in drawn]
    if not extracted:
        return "schematic"
    if len(extracted) == len(blocks):
        return "extracted layout"
    listed = ", ".join(extracted[:-1]) + " and " + extracted[-1] if len(extracted) > 1 else extracted[0]
    return f"{listed} extracted, the rest schematic"


def sources(config):
    """The netlist each bench of the channel's configuration simulates, in words."""
    leaves = config["library"]["cells"]
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    words = {}
    for bench in config["bench"]:
        if "deck" in bench:
            words[bench["name"]] = source_text(deck_blocks(bench["deck"], leaves), drawn)
        elif bench["name"] in COMMAND_SOURCES:
            extracted = source_text(sorted(leaves + ["pga"]), drawn)
            words[bench["name"]] = f"{COMMAND_SOURCES[bench['name']]} ({extracted})"
    return words


def values(folder):
    found = {}
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"no table of values at {path}")
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            corner = re.split(r"[ ,]", entry["where"])[0]
            found.setdefault(entry["row"], []).append((corner, float(entry["value"]), entry["unit"]))
    return found


def number(value):
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.3g}"
    return f"{value:.2e}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    statistic = spec.get("statistic")
    if statistic:
        parts.append(f"({statistic} of {spec.get('samples', '')} samples)")
    return " ".join(parts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off output folder of the models configuration")
    parser.add_argument("label", help="the run's name")
    args = parser.parse_args()

    configs = {name: load(paths) for name, paths in CONFIGS.items()}
    folders = {name: args.run if name == CHANNEL else os.path.join(os.path.dirname(args.run.rstrip("/")), name)
               for name in CONFIGS}
    found = {name: values(folder) for name, folder in folders.items()}
    words = sources(configs[CHANNEL])

    print(f".. Written by scripts/characteristics_table.py from {args.label}. Do not edit.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ["Row", "Minimum", "Typical (tt)", "Maximum", "Unit", "Limit", "From"]:
        print(f"   {'*' if cell == 'Row' else ' '} - {cell}")
    for config, name in ROWS:
        spec = next((spec for spec in configs[config]["spec"] if spec["name"] == name), None)
        entries = found[config].get(name)
        if spec is None or not entries:
            raise SystemExit(f"row {name} has no limit or no value in {folders[config]}")
        bench = spec["figure"].split(".")[0]
        source = "extracted layout" if config != CHANNEL else words.get(bench)
        if source is None:
            raise SystemExit(f"row {name}: no netlist known for bench {bench}")
        figures = [value for corner, value, unit in entries if corner in CORNERS]
        typical = [value for corner, value, unit in entries if corner == "tt"]
        unit = entries[0][2] or spec.get("unit", "")
        cells = [name, number(min(figures)), number(typical[0]) if len(typical) == 1 else
                 f"{number(min(typical))} to {number(max(typical))}" if typical else "",
                 number(max(figures)), unit, limit_text(spec), source]
        for index, cell in enumerate(cells):
            print(f"   {'*' if index == 0 else ' '} - {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
