#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet curves from the sign-off runs
# ------------------------------------------------------------------------------
"""Draws the datasheet's curves from the run folders that `signoff run
signoff/rx.toml` leaves under build/signoff/rx, and writes them as small PNGs.

    python3 doc/plots.py RUNS OUT_FOLDER "LABEL"

LABEL names the run in each figure's footer."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import gain  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
SIZE    = (6.0, 3.4)
DPI     = 110


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(spec):
    """{(row, where): value} from signoff's values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise PlotError(f"{path}: no row, where and value columns")
    try:
        return {(row["row"], row["where"]): float(row["value"]) for row in rows}
    except ValueError:
        raise PlotError(f"{path}: a value is not a number")


def figure_of(path, name):
    """A 'name = value' line of a command or run log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}")
    return float(found[0])


def read_columns(path, names):
    """Columns of an ngspice wrdata file with one scale and a header line."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    table = np.array([[float(word) for word in line] for line in lines[1:]])
    return [table[:, header.index(name)] for name in names]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def footer(figure, label, source):
    figure.text(0.01, 0.01, f"{source}; {label}", fontsize=6, color="0.35")


def gain_and_reflection(spec, values, out, label):
    folder = spec / "model" / "tt"
    try:
        frequency, cg, s11 = gain.curve(folder, runs.read_blocks(folder))
    except ModelError as error:
        raise PlotError(f"model at tt: {error}")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.semilogx(frequency / 1e6, cg, color="C0", label="model, tt")
    right.semilogx(frequency / 1e6, s11, color="C0", label="model, tt")
    for number, corner in enumerate(CORNERS):
        left.plot(4, values[("cg", corner)], "o", color=f"C{number + 1}", ms=4, label=f"tones, {corner}")
        right.plot(4, values[("s11", corner)], "o", color=f"C{number + 1}", ms=4)
    left.axhline(20, color="0.5", lw=0.8, ls="--")
    right.axhline(-10, color="0.5", lw=0.8, ls="--")
    left.set(xlabel="RF offset above the LO (MHz)", ylabel="Conversion gain (dB)")
    right.set(xlabel="RF offset above the LO (MHz)", ylabel="S11 (dB)")
    left.legend(fontsize=6)
    for axes in (left, right):
        axes.grid(True, which="both", lw=0.3)
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(8)
        axes.yaxis.label.set_size(8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, label, "model from block runs at tt; dots: tones on the extracted core")
    figure.savefig(out / "gain_s11.png")
    plt.close(figure)


def wake_waveform(spec, out, label):
    time, ready, output = read_columns(spec / "wake" / "tt" / "wake.dat", ["time", "ready", "v_i"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(time * 1e6, output * 1e3, color="C0", lw=0.6, label="I output, differential")
    twin = axes.twinx()
    twin.plot(time * 1e6, ready, color="C3", lw=1.0, label="READY")
    axes.set(xlabel="Time from power-down (us)", ylabel="I output (mV)")
    twin.set_ylabel("READY (V)")
    for item in (axes, twin):
        item.tick_params(labelsize=7)
        item.yaxis.label.set_size(8)
    axes.xaxis.label.set_size(8)
    axes.grid(True, lw=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, label, "wake bench at tt, sequencer in d_cosim, extracted core; WAKE at 60 ns")
    figure.savefig(out / "wake.png")
    plt.close(figure)


def rejection_spread(spec, out, label):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for number, corner in enumerate(CORNERS):
        samples = sorted(spec.joinpath("model").glob(f"{corner}_sample_*"))
        if len(samples) != 30:
            raise PlotError(f"{len(samples)} mismatch samples at {corner}, 30 expected")
        for offset, name, marker in ((-0.15, "hr3_db", "o"), (0.15, "hr5_db", "s")):
            values = [figure_of(folder / "command.log", name) for folder in samples]
            axes.plot(np.full(len(values), number + offset), values, marker, ms=3, alpha=0.6,
                      color="C0" if name == "hr3_db" else "C1",
                      label=("HR3" if name == "hr3_db" else "HR5") if number == 0 else None)
    axes.axhline(30, color="0.5", lw=0.8, ls="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("Rejection, worse of I and Q (dB)")
    axes.yaxis.label.set_size(8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", lw=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, label, "model from block runs, 30 fixed-seed mismatch samples a corner")
    figure.savefig(out / "hr_spread.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out, label = Path(argv[1]) / "spec", Path(argv[2]), argv[3]
    out.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(spec)
        gain_and_reflection(spec, values, out, label)
        wake_waveform(spec, out, label)
        rejection_spread(spec, out, label)
    except (PlotError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
