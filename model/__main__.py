# ------------------------------------------------------------------------------
# __main__.py  model bench: block runs, then the equations
# ------------------------------------------------------------------------------

import argparse
import importlib
import math
import os
import sys

import numpy as np

from . import ModelError
from . import blocks as runs
from . import harmonics as hr

SETTLE_LIMIT = 1e-3          # period-to-period change against the fundamental

# Parts that run on the nominal circuit of each corner only, never on a
# mismatch sample. Each module has simulate(folder, header, netlist, vdd),
# returning CPU-seconds, and evaluate(folder, blocks), returning figures.
NOMINAL_PARTS = ["wake", "gain", "noise"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def rejections(coefficients, weights, transimpedance):
    lo = hr.effective_lo(hr.path_weights(weights, transimpedance), coefficients)
    return {n: hr.rejection_db(lo, n) for n in (3, 5)}


def evaluate(blocks, table=None):
    """Every figure of the model from one corner's block results, as {name: value}."""
    period = 1 / runs.LO_HZ
    volts = hr.gate_samples(blocks.time, blocks.gates, runs.WINDOW_S, period, runs.PERIODS)
    waves = hr.path_conductance(volts, blocks.sweep, blocks.conductance)
    if np.abs(waves).max() == 0:
        raise ModelError("no switch conducts in the window")
    settling = hr.settling_error(waves, runs.PERIODS)
    if not settling < SETTLE_LIMIT:
        raise ModelError(f"the LO is still settling: path coefficients move by {settling:.2e} "
                         f"of the fundamental from one period to the next")
    branch = blocks.branch
    coefficients = hr.rf_node_coefficients(waves, runs.PERIODS, blocks.port, branch)
    if np.abs(coefficients[:, 0]).min() == 0:
        raise ModelError("a path has no fundamental")
    source = hr.fourier(waves)

    # Parts held ideal give every TIA the mean input impedance, so that the
    # TIA part alone carries their differences.
    even = None if branch is None else np.full(hr.TIAS, np.mean(branch))
    lone = hr.rf_node_coefficients(waves, runs.PERIODS, blocks.port, even)
    drivers = hr.rf_node_coefficients(hr.path_conductance(volts, blocks.sweep, hr.ideal_switches(blocks.conductance)),
                                      runs.PERIODS, blocks.port, even)
    switches = hr.rf_node_coefficients(hr.path_conductance(hr.ideal_gates(volts), blocks.sweep, blocks.conductance),
                                       runs.PERIODS, blocks.port, even)
    ideal_waves = hr.path_conductance(hr.ideal_gates(volts), blocks.sweep, hr.ideal_switches(blocks.conductance))
    ideal_lo = hr.rf_node_coefficients(ideal_waves, runs.PERIODS, blocks.port, even)
    loaded_lo = hr.rf_node_coefficients(ideal_waves, runs.PERIODS, blocks.port, branch)

    transimpedance = blocks.transimpedance
    if not np.all(np.isfinite(transimpedance)) or np.abs(np.diag(transimpedance)).min() == 0:
        raise ModelError("a TIA has no transimpedance")
    ideal_tia = hr.ideal_transimpedance(transimpedance)

    figures, parts, weights = {}, {}, {}
    for output in ("I", "Q"):
        measured = hr.summer_weights(transimpedance, blocks.outputs[output])
        ideal = hr.ideal_weights(measured, output)
        weights[output] = measured
        parts[output] = {
            "": rejections(coefficients, measured, transimpedance),
            "ideal_source": rejections(source, measured, transimpedance),
            "lo": rejections(lone, ideal, ideal_tia),
            "pg": rejections(drivers, ideal, ideal_tia),
            "sw": rejections(switches, ideal, ideal_tia),
            "tia": rejections(loaded_lo, ideal, transimpedance),
            "sum": rejections(ideal_lo, measured, ideal_tia)}

    # rejection, worse of I and Q
    for n in (3, 5):
        for part in ("", "ideal_source", "lo", "pg", "sw", "tia", "sum"):
            name = f"hr{n}_{part}_db".replace("__", "_")
            figures[name] = min(parts["I"][part][n], parts["Q"][part][n])
        figures[f"hr{n}_i_db"] = parts["I"][""][n]
        figures[f"hr{n}_q_db"] = parts["Q"][""][n]

    # spreads of the per-path parameters
    delays = hr.path_delays(coefficients, period)
    diagonal = np.diag(transimpedance)
    ratios = np.array([weights["I"][1] / weights["I"][0], -weights["I"][3] / weights["I"][0],
                       weights["Q"][1] / weights["Q"][2], weights["Q"][3] / weights["Q"][2]])
    ratio_errors = np.abs(ratios) / hr.W_DESIGN - 1
    figures["lo_delay_sigma_ps"] = np.std(delays, ddof=1) * 1e12
    figures["lo_gain_sigma_pct"] = hr.relative_spread(coefficients[:, 0]) * 100
    figures["tia_gain_sigma_pct"] = hr.relative_spread(diagonal) * 100
    figures["tia_phase_sigma_deg"] = np.degrees(np.std(np.angle(diagonal), ddof=1))
    figures["sum_ratio_rms_pct"] = math.sqrt(np.mean(ratio_errors ** 2)) * 100

    if table:
        table.write("path  delay_ps  lo_gain_pct  g_on_ms\n")
        gains = np.abs(coefficients[:, 0]) / np.abs(coefficients[:, 0]).mean() - 1
        for k in range(hr.PATHS):
            table.write(f"{k:4d}  {delays[k] * 1e12:8.3f}  {gains[k] * 100:11.4f}  {waves[k].max() * 1e3:7.3f}\n")
        table.write("tia  gain_ohm  phase_deg\n")
        for k in range(hr.TIAS):
            table.write(f"{k:3d}  {abs(diagonal[k]):8.2f}  {np.degrees(np.angle(diagonal[k])):9.4f}\n")
        table.write("summer  w_ratio_error_pct\n")
        for name, error in zip(("I.in_a", "I.in_b", "Q.in_a", "Q.in_b"), ratio_errors):
            table.write(f"{name:6s}  {error * 100:8.4f}\n")
    return figures


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--results", help="a folder of block results to evaluate, with no simulation")
    parser.add_argument("--sample", action="store_true", help="the folder holds a mismatch sample")
    parser.add_argument("--clock-hz", type=float, default=runs.CLOCK_HZ,
                        help="clock of the block runs, four times the LO (default %(default)g)")
    args = parser.parse_args(argv)

    try:
        runs.set_clock(args.clock_hz)
        parts = [importlib.import_module(f".{name}", __package__) for name in NOMINAL_PARTS]
        if args.results:
            folder, cpu = args.results, None
            nominal = not args.sample
        else:
            folder, cpu = runs.run_from_environment()
            # the same test that leaves the block decks unseeded
            nominal = not os.environ.get("SIGNOFF_SEED")
            if nominal:
                for part in parts:
                    cpu += part.simulate(folder, os.environ["SIGNOFF_HEADER"],
                                         os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"])
        blocks = runs.read_blocks(folder)
        figures = evaluate(blocks, table=sys.stderr)
        if nominal:
            for part in parts:
                figures |= part.evaluate(folder, blocks)
    except (ModelError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if not all(map(math.isfinite, figures.values())):
        print("model: a figure is not a number", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if cpu is not None:
        print(f"sim_cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
