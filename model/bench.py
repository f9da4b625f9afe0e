"""Command bench of the channel model: block parameters from ngspice, then the model's figures."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import decks, records
from .channel import (CODES, MODES, VH_SHARE, VL_SHARE, Channel, Comparator, ParamError, Params,
                      load_params, save_params)

AGREEMENT_STATE = {"load_ohm": 1000.0, "mode": 0, "code": 0, "step": 4}
RECORD_DWELLS = 2_000_000
YIELD_PARTS = 10_000
READOUT_LIMIT_PCT = 5.0
MISMATCH_FILE = Path(__file__).with_name("mismatch.json")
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


def simulate(setup):
    amplitude = (VL_SHARE + VH_SHARE) / 2 * setup.vdd
    agreement = AGREEMENT_STATE
    figures = {}
    for name, deck in (
            ("pga", decks.pga_deck(setup)),
            ("injector", decks.injector_deck(setup)),
            ("demodulator", decks.demodulator_deck(setup, amplitude)),
            ("comparator_trip", decks.comparator_trip_deck(setup)),
            ("comparator_noise", decks.comparator_noise_deck(setup)),
            ("channel", decks.channel_deck(setup, agreement["load_ohm"], agreement["mode"],
                                           agreement["code"], agreement["step"]))):
        figures.update(run_deck(setup, name, deck))
    missing = [name for name in decks.expected_figures() if name not in figures]
    if missing:
        raise SimulationError("no figure from the simulations for " + ", ".join(missing))
    return figures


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
def model_figures(params, seed, transistor_error_pct=None):
    channel = Channel(params)
    state = AGREEMENT_STATE
    figures = {"model_readout_error_pct": channel.readout_error_pct(
        state["load_ohm"], state["mode"], state["code"], state["step"])}
    if transistor_error_pct is not None:
        figures["agreement_pp"] = abs(figures["model_readout_error_pct"] - transistor_error_pct)

    error, mode, code, step = channel.worst_state()
    figures.update(worst_readout_error_pct=abs(error), worst_mode=mode, worst_code=code,
                   worst_step=step)

    wrong = records.wrong_dwell_counts(params, RECORD_DWELLS, seed)
    figures["wrong_dwell_rate"] = max(wrong.values()) / RECORD_DWELLS
    figures.update({f"wrong_dwells_{name}": count for name, count in wrong.items()})
    figures["lock_loss_per_hour"] = records.lock_losses_per_hour(wrong, RECORD_DWELLS)
    expected = records.expected_wrong_shares(params)
    figures["expected_wrong_dwell_rate"] = max(expected.values())
    figures["expected_lock_loss_per_hour"] = records.lock_losses_per_hour(expected, 1)

    sigmas = records.load_sigmas(MISMATCH_FILE)
    share, worst_part = records.readout_yield_pct(params, sigmas, YIELD_PARTS, seed, READOUT_LIMIT_PCT)
    figures.update(readout_yield_pct=share, worst_part_readout_error_pct=worst_part)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="read this parameter file and simulate nothing")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        if arguments.params:
            print_figures(model_figures(load_params(arguments.params), arguments.seed))
            return 0

        setup = setup_from_environment()
        setup.folder.mkdir(parents=True, exist_ok=True)
        figures = simulate(setup)
        path = setup.folder / "model_params.json"
        save_params(params_from_figures(figures, setup), path)

        # The model reads the file back, as every other user of it does.
        params = load_params(path)
        transistor = figures["channel_readout_error_pct"]
        print(f"transistor_readout_error_pct = {transistor:.6g}")
        print_figures(model_figures(params, setup.seed, transistor))
    except (SimulationError, ParamError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
