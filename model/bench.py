"""Command bench of the channel model: block parameters from ngspice, then the model's figures."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import decks, mismatch, records
from .channel import (CODES, MODES, VH_SHARE, VL_SHARE, Channel, Comparator, ParamError, Params,
                      load_params, save_params)

AGREEMENT_STATE = {"load_ohm": 1000.0, "mode": 0, "code": 0, "step": 4}
RECORD_DWELLS = 2_000_000
YIELD_PARTS = 10_000
READOUT_LIMIT_PCT = 5.0
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    root: str
    header: str
    netlist: str
    vdd: float
    corner: str
    seed: int
    folder: Path


def setup_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return Setup(root=os.getcwd(),
                 header=os.path.abspath(os.environ["SIGNOFF_HEADER"]),
                 netlist=os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
                 vdd=float(os.environ["SIGNOFF_VDD"]),
                 corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
                 seed=int(os.environ.get("SIGNOFF_SEED") or 1),
                 folder=Path(os.environ["SIGNOFF_DIR"]))


# NGSPICE
def figures_of(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def run_deck(setup, name, deck):
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (setup.folder / f"{name}.log").write_text(log)
    print(f"model bench: deck {name} ran {time.monotonic() - start:.0f} s", file=sys.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {name}.sp, see {name}.log")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise SimulationError(f"{name}.sp: {line.strip()}")
    return figures_of(log)


def simulate(setup, whole_channel=True):
    amplitude = (VL_SHARE + VH_SHARE) / 2 * setup.vdd
    agreement = AGREEMENT_STATE
    runs = [("pga", decks.pga_deck(setup)),
            ("injector", decks.injector_deck(setup)),
            ("demodulator", decks.demodulator_deck(setup, amplitude)),
            ("comparator_trip", decks.comparator_trip_deck(setup)),
            ("comparator_noise", decks.comparator_noise_deck(setup))]
    if whole_channel:
        runs.append(("channel", decks.channel_deck(setup, agreement["load_ohm"], agreement["mode"],
                                                   agreement["code"], agreement["step"])))
    figures = {}
    for name, deck in runs:
        figures.update(run_deck(setup, name, deck))
    expected = [name for name in decks.expected_figures() if whole_channel or not name.startswith("channel_")]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SimulationError("no figure from the simulations for " + ", ".join(missing))
    return figures


# MISMATCH SAMPLES
# Each sample runs the amplifier, the bias block with the DAC, and the
# comparators' preamplifiers under the kit's mismatch with its own seed.
def simulate_samples(setup, count=mismatch.SAMPLES):
    folder = setup.folder / "samples"
    folder.mkdir(exist_ok=True)
    header_text = Path(setup.header).read_text()
    gains, currents, offsets, output_offsets = [], [], [], []
    for seed in range(1, count + 1):
        header = folder / f"header_{seed}.spice"
        header.write_text(mismatch.sample_header(header_text, seed))
        sample = replace(setup, header=str(header), folder=folder)
        figures = {}
        for name, deck in (("pga", decks.pga_deck(sample, delay=False, offset=True)),
                           ("dac", decks.dac_cell_deck(sample, mismatch.CELL_CODES)),
                           ("offset", decks.offset_deck(sample))):
            figures.update(run_deck(sample, f"{name}_{seed}", deck))
        try:
            gains.append([figures[f"pga_gain_{step}"] for step in range(mismatch.GAIN_STEPS)])
            currents.append([[figures[f"cell_{name}_{code}_ua"] for code in mismatch.CELL_CODES]
                             for name in MODES])
            offsets.append([figures["offset_vl_mv"], figures["offset_vh_mv"]])
            output_offsets.append(figures["pga_output_offset_mv"])
        except KeyError as error:
            raise SimulationError(f"sample {seed} printed no figure {error}") from None
    return mismatch.Samples(setup.corner, np.array(gains), np.array(currents), np.array(offsets),
                            np.array(output_offsets))


# PARAMETERS FROM THE BLOCKS
# The injector is read at 100 Ohm and at the compliance extreme. A straight
# line through both gives the current at 0 V and its slope against the skin
# voltage, which the model applies to the mean skin voltage of each state.
def injector_line(figures, mode, code):
    name = MODES[mode]
    low_ua = figures[f"current_{name}_{code}_low_ua"]
    far_ua = figures[f"current_{name}_{code}_far_ua"]
    low_v = 1e-6 * low_ua * decks.LOW_LOAD_OHM
    far_v = 1e-6 * far_ua * decks.compliance_load_ohm(mode, code)
    slope = (far_ua - low_ua) / (far_v - low_v)
    return low_ua - slope * low_v, slope


def params_from_figures(figures, setup):
    lines = {name: [injector_line(figures, mode, code) for code in CODES]
             for mode, name in enumerate(MODES)}
    return Params(
        corner=setup.corner,
        vdd_v=setup.vdd,
        gain=tuple(figures[f"pga_gain_{step}"] for step in range(5)),
        amplifier_delay_us=tuple(figures[f"pga_delay_{step}_us"] for step in range(5)),
        current_ua={name: tuple(line[0] for line in lines[name]) for name in MODES},
        demodulator_gain=figures["demodulator_gain"],
        demodulator_tau_us=figures["demodulator_tau_us"],
        comparator_vl=Comparator(figures["trip_vl_offset_mv"], figures["noise_vl_mv_rms"]),
        comparator_vh=Comparator(figures["trip_vh_offset_mv"], figures["noise_vh_mv_rms"]),
        current_slope_ua_per_v={name: tuple(line[1] for line in lines[name]) for name in MODES},
    )


# MODEL FIGURES
def readout_figures(params, transistor_error_pct=None):
    channel = Channel(params)
    state = AGREEMENT_STATE
    figures = {"model_readout_error_pct": channel.readout_error_pct(
        state["load_ohm"], state["mode"], state["code"], state["step"])}
    if transistor_error_pct is not None:
        figures["agreement_pp"] = abs(figures["model_readout_error_pct"] - transistor_error_pct)

    error, mode, code, step = channel.worst_state()
    figures.update(worst_readout_error_pct=abs(error), worst_mode=mode, worst_code=code,
                   worst_step=step)
    return figures


def model_figures(params, spread, seed, transistor_error_pct=None):
    figures = readout_figures(params, transistor_error_pct)

    wrong = records.wrong_dwell_counts(params, RECORD_DWELLS, seed)
    figures["wrong_dwell_rate"] = max(wrong.values()) / RECORD_DWELLS
    figures.update({f"wrong_dwells_{name}": count for name, count in wrong.items()})
    figures["lock_loss_per_hour"] = records.lock_losses_per_hour(wrong, RECORD_DWELLS)
    expected = records.expected_wrong_shares(params)
    figures["expected_wrong_dwell_rate"] = max(expected.values())
    figures["expected_lock_loss_per_hour"] = records.lock_losses_per_hour(expected, 1)

    share, worst_part = mismatch.readout_yield_pct(params, spread, YIELD_PARTS, seed, READOUT_LIMIT_PCT)
    figures.update(readout_yield_pct=share, worst_part_readout_error_pct=worst_part)
    return figures


def sample_figures(samples, spread, params):
    figures = {f"current_sigma_pct_{name}": samples.base_sigma_pct(mode) for mode, name in enumerate(MODES)}
    figures.update({f"gain_sigma_pct_{step}": samples.gain_sigma_pct(step)
                    for step in range(mismatch.GAIN_STEPS)})
    low, high = samples.offset_sigma_mv()
    figures.update(offset_sigma_vl_mv=low, offset_sigma_vh_mv=high)
    figures.update({f"cell_sigma_pct_{mode}_{cell}": value
                    for (mode, cell), value in mismatch.cell_sigma_pct(spread).items()})
    figures["worst_ripple_pct"] = max(mismatch.offset_ripple_pct(1e-3 * offset, 1e-6 * params.demodulator_tau_us,
                                                                 params.vl_v)
                                      for offset in samples.output_offset_mv)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="read this parameter file and simulate nothing")
    parser.add_argument("--samples", help="with --params, the mismatch sample file")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--nominal", action="store_true",
                        help="simulate the blocks alone, without mismatch samples or the whole channel, "
                             "and print the model's readout figures")
    arguments = parser.parse_args(argv)

    try:
        if arguments.params:
            if not arguments.samples:
                raise ParamError("--params needs --samples")
            spread = mismatch.spread_of(mismatch.load_samples(arguments.samples))
            print_figures(model_figures(load_params(arguments.params), spread, arguments.seed))
            return 0

        setup = setup_from_environment()
        setup.folder.mkdir(parents=True, exist_ok=True)
        figures = simulate(setup, whole_channel=not arguments.nominal)
        path = setup.folder / "model_params.json"
        save_params(params_from_figures(figures, setup), path)
        if arguments.nominal:
            print_figures(readout_figures(load_params(path)))
            return 0

        samples_path = setup.folder / "model_samples.json"
        mismatch.save_samples(simulate_samples(setup), samples_path)

        # The model reads both files back, as every other user of them does.
        params = load_params(path)
        samples = mismatch.load_samples(samples_path)
        transistor = figures["channel_readout_error_pct"]
        print(f"transistor_readout_error_pct = {transistor:.6g}")
        spread = mismatch.spread_of(samples)
        print_figures(sample_figures(samples, spread, params))
        print_figures(model_figures(params, spread, setup.seed, transistor))
    except (SimulationError, ParamError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
