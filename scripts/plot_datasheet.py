#!/usr/bin/env python3
"""Draw the datasheet's curves from one sign-off run folder."""

import argparse
import csv
import glob
import math
import os
import re
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model  # noqa: E402
from characteristics_table import CHANNEL, CONFIGS, load, sources  # noqa: E402

# The netlist each bench simulates, in words, for the titles.
NETLISTS = sources(load(CONFIGS[CHANNEL]))

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
RANGES = {0: (1e3, 50e3), 1: (100.0, 5e3)}
MODE_NAMES = {0: "tissue", 1: "load"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSISTOR FIGURES
def row_values(run, row):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            match = re.match(r"(\S+) rload=(\S+)", entry["where"])
            if match:
                values.setdefault(match.group(1), []).append(
                    (float(match.group(2)), float(entry["value"])))
    if not values:
        raise ValueError(f"{run}: no values of row {row}")
    return values


# MODEL FIGURES
def search_state(channel, load_ohm, mode):
    """State that the search from reset ends in, or None out of range."""
    for code in model.CODES:
        steps = model.GAIN_STEPS if code == 0 else [4]
        for step in steps:
            hi, lo_ok = channel.decide(channel.output_v(load_ohm, mode, code, step))
            if hi and code == 0 and step == 0:
                return None
            if lo_ok:
                return code, step
    return None


def corner_params(run, corner):
    files = sorted(glob.glob(os.path.join(run, "spec", "model", corner, "model_params.json")))
    if len(files) != 1:
        raise ValueError(f"{run}: expected one parameter file of the model at {corner}, found {files}")
    return model.load_params(files[0])


def plot_readout(run, label, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for mode, axis in zip((0, 1), axes):
        measured = row_values(run, f"readout_{MODE_NAMES[mode]}")
        low, high = RANGES[mode]
        loads = np.logspace(math.log10(low), math.log10(high), 200)
        for corner in CORNERS:
            channel = model.Channel(corner_params(run, corner))
            errors = []
            for load in loads:
                state = search_state(channel, load, mode)
                errors.append(abs(channel.readout_error_pct(load, mode, *state)) if state else np.nan)
            axis.plot(loads, errors, color=COLORS[corner], linewidth=0.8,
                      label=f"{corner}, model")
            points = sorted(measured.get(corner, []))
            axis.plot([p[0] for p in points], [p[1] for p in points], "o",
                      color=COLORS[corner], markersize=4, label=f"{corner}, transistors")
        axis.axhline(5, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_xlabel("load R (Ohm)")
        axis.set_title(f"{MODE_NAMES[mode]} mode", fontsize=9)
    axes[0].set_ylabel("readout error (%)")
    axes[1].legend(fontsize=6)
    figure.suptitle(f"Readout error against load, {label}\n(transistors: {NETLISTS['channel_tissue']})",
                    fontsize=9)
    save(figure, path)


def plot_loop(run, label, path):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    folders = glob.glob(os.path.join(run, "spec", "pga_loop", "tt_gain_db_*"))
    for folder in sorted(folders, key=lambda name: float(name.rsplit("_", 1)[1])):
        data = np.loadtxt(os.path.join(folder, "loop.dat"))
        step = folder.rsplit("_", 1)[1]
        gain_axis.semilogx(data[:, 0], data[:, 1], linewidth=0.8, label=f"{float(step):.0f} dB")
        phase_axis.semilogx(data[:, 0], data[:, 3], linewidth=0.8)
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=7)
    gain_axis.set_title(f"Amplifier differential loop gain at tt, {label}\n({NETLISTS['pga_loop']})",
                        fontsize=9)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    save(figure, path)


def plot_noise(run, label, path):
    folders = glob.glob(os.path.join(run, "spec", "pga_noise", "*"))
    folders = [folder for folder in folders if os.path.isdir(folder)]
    if len(folders) != 1:
        raise ValueError(f"{run}: expected one pga_noise run, found {folders}")
    data = np.loadtxt(os.path.join(folders[0], "noise.dat"))
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.loglog(data[:, 0], 1e9 * data[:, 1], linewidth=0.8)
    axis.axvline(5e3, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(40, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Amplifier input noise at 32 dB, {os.path.basename(folders[0])}, {label}\n"
                   f"({NETLISTS['pga_noise']})", fontsize=9)
    save(figure, path)


def plot_offset(run, label, path):
    offsets = []
    for log in sorted(glob.glob(os.path.join(run, "spec", "comparator_offset", "tt_sample_*", "run.log"))):
        with open(log) as handle:
            found = [float(line.split("=")[1]) for line in handle if line.startswith("offset_mv =")]
        if len(found) != 1:
            raise ValueError(f"{log}: expected one offset_mv line")
        offsets.append(found[0])
    if len(offsets) < 30:
        raise ValueError(f"{run}: {len(offsets)} comparator offset samples, 30 expected")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.hist(offsets, bins=12)
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Comparator offset, {len(offsets)} samples at tt, sigma "
                   f"{np.std(offsets, ddof=1):.2f} mV, {label}\n({NETLISTS['comparator_offset']})", fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off output folder of the models configuration")
    parser.add_argument("label", help="the run's name for the captions")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()

    plot_readout(args.run, args.label, os.path.join(args.out, "readout_vs_load.png"))
    plot_loop(args.run, args.label, os.path.join(args.out, "pga_loop.png"))
    plot_noise(args.run, args.label, os.path.join(args.out, "pga_noise.png"))
    plot_offset(args.run, args.label, os.path.join(args.out, "comparator_offset.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
