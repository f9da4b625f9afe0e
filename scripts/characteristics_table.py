#!/usr/bin/env python3
"""Write the datasheet's table of characteristics from one sign-off run folder."""

import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/hiprange_sense.limits.toml", "signoff/hiprange_sense.toml"]

# Rows of the table, in order, with the netlist each figure comes from.
ROWS = [
    ("readout_tissue", "schematic, comparator extracted"),
    ("readout_load", "schematic, comparator extracted"),
    ("settle_tissue", "schematic, comparator extracted"),
    ("settle_load", "schematic, comparator extracted"),
    ("power_tissue", "schematic, comparator extracted"),
    ("power_load", "schematic, comparator extracted"),
    ("offset_readout", "schematic, comparator extracted"),
    ("reset_current", "schematic, comparator extracted"),
    ("injector_error", "schematic"),
    ("injector_mismatch", "schematic"),
    ("pga_noise", "schematic"),
    ("pga_phase_margin", "schematic"),
    ("pga_gain_mismatch", "schematic"),
    ("pga_tail_margin", "schematic"),
    ("cm_phase_margin", "schematic, comparator extracted"),
    ("cm_startup", "schematic, comparator extracted"),
    ("cm_tail_margin", "schematic, comparator extracted"),
    ("comparator_offset", "extracted layout"),
    ("comparator_noise", "extracted layout"),
    ("comparator_trip_vl", "extracted layout"),
    ("comparator_trip_vh", "extracted layout"),
    ("model_agreement", "model against transistors"),
    ("model_readout", "model"),
]


def limits():
    specs = {}
    for path in CONFIGS:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                specs[spec["name"]] = spec
    return specs


def values(run):
    found = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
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

    specs = limits()
    found = values(args.run)
    print(f".. Written by scripts/characteristics_table.py from {args.label}. Do not edit.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ["Row", "Minimum", "Typical (tt)", "Maximum", "Unit", "Limit", "From"]:
        print(f"   {'*' if cell == 'Row' else ' '} - {cell}")
    for name, source in ROWS:
        spec = specs.get(name)
        entries = found.get(name)
        if spec is None or not entries:
            raise SystemExit(f"row {name} has no limit or no value in {args.run}")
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
