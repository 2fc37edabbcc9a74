# ------------------------------------------------------------------------------
# blocks.py  block runs of the model and their results
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ModelError
from .harmonics import thevenin

HERE = Path(__file__).resolve().parent

CLOCK_HZ   = 1.26e9          # set_clock() changes it for another band
LO_HZ      = CLOCK_HZ / 4
IF_HZ      = 4e6
PATHS      = 8
TIAS       = 4
RUN_S      = 0.6e-9          # lo_run rises, precharge falls
SETTLE_S   = 4.5e-9          # from lo_run to the first measured period
PERIODS    = 2
MARGIN_S   = 50e-12
GATE_MIN_V = -0.2
GATE_ABOVE = 0.3             # sweep reaches VDD + 0.3 V to cover gate overshoot
SWEEP_V    = 1e-3            # vrf in switches.sp
SEED_STEP  = 1000            # seeds of the second and third circuits, clear of the 30 samples
OP_LIMIT_V = 0.2             # a latched amplifier sits about 1 V from vcm
TIMEOUT_S  = 600
ORDER      = 128             # LO harmonics of the RF node's view

WINDOW_S        = SETTLE_S + RUN_S
GATES           = "model_gates.txt"
SWITCHES        = "model_switches.txt"
OPERATING_POINT = "model_op.txt"
BASEBAND        = [f"model_baseband{k}.txt" for k in range(TIAS)]
PORT            = ["model_port_upper.txt", "model_port_lower.txt"]
LOG             = "model_blocks.log"
OUTPUT_NODES    = ["t0p", "t0n", "t1p", "t1n", "t2p", "t2n", "t3p", "t3n", "ioutp", "ioutn", "qoutp", "qoutn"]

# ngspice lines that void a run
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
    r"undefined parameter|no such command|could not find|can't find|cannot open|"
    r"is not a valid .* line|too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE)


@dataclass
class Blocks:
    """Block results of one corner and sample."""
    time: np.ndarray            # s, gate samples
    gates: np.ndarray           # V, PATHS x samples
    sweep: np.ndarray           # V, gate voltages of the conductance table
    conductance: np.ndarray     # S, PATHS x sweep points
    transimpedance: np.ndarray  # ohm, TIA j output per unit current into pair m, TIAS x TIAS
    outputs: dict               # "I", "Q": summer output per unit current into pair m
    port: object = None         # harmonics.Thevenin of the RF node; None for an ideal source
    branch: object = None       # ohm, each pair's differential input impedance at the IF


# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

def set_clock(clock_hz):
    """Clock of the block runs; the LO and every frequency taken from it follow."""
    global CLOCK_HZ, LO_HZ
    if not (isinstance(clock_hz, (int, float)) and math.isfinite(clock_hz) and clock_hz > 0):
        raise ModelError(f"clock {clock_hz!r} Hz is not a positive frequency")
    CLOCK_HZ = float(clock_hz)
    LO_HZ = CLOCK_HZ / 4


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, fields):
    text = template.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    if left := re.findall(r"@(\w+)@", text):
        raise ModelError(f"{template.name}: no value for {', '.join(sorted(set(left)))}")
    return text


def write_decks(folder, header, netlist, vdd, seed):
    folder = Path(folder)
    period = 1 / LO_HZ
    common = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    circuits = {}
    for number, name in enumerate(("switches", "baseband"), start=1):
        circuits[name] = (folder / f"model_{name}.sp").resolve()
        circuits[name].write_text(fill(HERE / f"{name}.sp", common | {
            "seed": f".option seed={int(seed) + number * SEED_STEP}" if seed else ""}))
    blocks = folder / "model_blocks.sp"
    blocks.write_text(fill(HERE / "blocks.sp", common | circuits | {
        "clock_hz": f"{CLOCK_HZ:.6g}",
        "if_hz": f"{IF_HZ:.6g}",
        "run_s": f"{RUN_S:.6g}",
        "save_s": f"{WINDOW_S - MARGIN_S:.6g}",
        "stop_s": f"{WINDOW_S + PERIODS * period + MARGIN_S:.6g}",
        "upper_points": ORDER + 1,
        "upper_stop": f"{ORDER * LO_HZ + IF_HZ:.9g}",
        "lower_points": ORDER,
        "lower_start": f"{LO_HZ - IF_HZ:.9g}",
        "lower_stop": f"{ORDER * LO_HZ - IF_HZ:.9g}",
        "gate_min": f"{GATE_MIN_V:.3f}",
        "gate_max": f"{float(vdd) + GATE_ABOVE:.3f}"}))
    return blocks


def run_deck(deck, log, outputs):
    """Run ngspice on a deck in its folder; returns its CPU-seconds."""
    folder = deck.parent
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise ModelError("ngspice is not on the path")
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice ran past {TIMEOUT_S} s; see {folder / log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode}; see {folder / log}")
    if found := FAILURES.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
        raise ModelError(f"ngspice: {line}; see {folder / log}")
    if missing := [name for name in outputs if not (folder / name).is_file()]:
        raise ModelError(f"ngspice wrote no {', '.join(missing)}; see {folder / log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_from_environment():
    """Write and run the decks of this corner and sample as signoff describes them."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise ModelError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = write_decks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_SEED", ""))
    return folder, run_deck(deck, LOG, [GATES, SWITCHES, *PORT, OPERATING_POINT, *BASEBAND])


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_table(path, scale, names, complex_values=False):
    """Scale and columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path.name} is empty")
    width = 2 if complex_values else 1
    expected = [scale] + [name for name in names for _ in range(width)]
    if [word.lower() for word in lines[0]] != expected:
        raise ModelError(f"{path.name}: header {' '.join(lines[0])}, expected {' '.join(expected)}")
    if len(lines) < 2:
        raise ModelError(f"{path.name} has no rows")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path.name}: a value is not a number")
    if rows.ndim != 2 or rows.shape[1] != len(expected):
        raise ModelError(f"{path.name}: rows of unequal length")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path.name}: a value is not finite")
    values = rows[:, 1:]
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return rows[:, 0], values.T


def read_operating_point(path):
    """Node voltages of an ngspice print, one 'v(node) = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"\s*v\((\w+)\)\s*=\s*(\S+)\s*", line):
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ModelError(f"{path.name}: v({match[1]}) is not a number")
        elif line.strip():
            raise ModelError(f"{path.name}: unread line '{line.strip()}'")
    if missing := [name for name in ["vcm", *OUTPUT_NODES] if name not in found]:
        raise ModelError(f"{path.name}: no v({', '.join(missing)})")
    if off := [name for name in OUTPUT_NODES if not abs(found[name] - found["vcm"]) < OP_LIMIT_V]:
        raise ModelError(f"{path.name}: {', '.join(off)} more than {OP_LIMIT_V * 1000:g} mV from vcm; "
                         "the amplifiers are not at their working point")
    return found


def read_blocks(folder):
    folder = Path(folder)
    period = 1 / LO_HZ

    time, gates = read_table(folder / GATES, "time", [f"v(lo{k})" for k in range(PATHS)])
    if np.any(np.diff(time) < 0):
        raise ModelError(f"{GATES}: time runs backwards")
    # ngspice can print two points closer than its digits resolve
    time, keep = np.unique(time[::-1], return_index=True)
    gates = gates[:, ::-1][:, keep]
    if time[0] > WINDOW_S or time[-1] < WINDOW_S + PERIODS * period:
        raise ModelError(f"{GATES}: {time[0]:.4g} to {time[-1]:.4g} s does not hold the window")

    sweep, currents = read_table(folder / SWITCHES, "v-sweep", [f"i(vs{k})" for k in range(PATHS)])
    if np.any(np.diff(sweep) <= 0):
        raise ModelError(f"{SWITCHES}: gate voltage does not rise")
    if gates.min() < sweep[0] or gates.max() > sweep[-1]:
        raise ModelError(f"{SWITCHES}: sweep {sweep[0]:.3g} to {sweep[-1]:.3g} V misses gate swing "
                         f"{gates.min():.3g} to {gates.max():.3g} V")

    read_operating_point(folder / OPERATING_POINT)
    transimpedance = np.zeros((TIAS, TIAS), complex)
    outputs = {"I": np.zeros(TIAS, complex), "Q": np.zeros(TIAS, complex)}
    branch = np.zeros(TIAS, complex)
    for pair, name in enumerate(BASEBAND):
        frequency, values = read_table(folder / name, "frequency",
                                       ["t0", "t1", "t2", "t3", "vi", "vq", "z0", "z1", "z2", "z3"],
                                       complex_values=True)
        if len(frequency) != 1 or not math.isclose(frequency[0], IF_HZ, rel_tol=1e-6):
            raise ModelError(f"{name}: one point at {IF_HZ:g} Hz expected")
        transimpedance[:, pair] = values[:TIAS, 0]
        outputs["I"][pair], outputs["Q"][pair] = values[TIAS:TIAS + 2, 0]
        branch[pair] = values[TIAS + 2 + pair, 0]

    return Blocks(time, gates, sweep, currents / SWEEP_V, transimpedance, outputs, read_port(folder), branch)


def read_port(folder):
    """The RF node's Thevenin view from the two AC sweeps of the switch circuit."""
    sides = []
    for name, first in zip(PORT, (IF_HZ, LO_HZ - IF_HZ)):
        frequency, values = read_table(Path(folder) / name, "frequency", ["v(rfa)", "v(rfb)"], complex_values=True)
        points = ORDER + 1 if first == IF_HZ else ORDER
        expected = first + LO_HZ * np.arange(points)
        if len(frequency) != points or not np.allclose(frequency, expected, rtol=1e-6):
            raise ModelError(f"{name}: {points} points a LO apart from {first:g} Hz expected")
        sides.append(values)
    return thevenin(*sides)
