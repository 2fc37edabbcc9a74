# ------------------------------------------------------------------------------
# gain.py  conversion gain of the eight-path receiver
# ------------------------------------------------------------------------------
# The gain follows Ershadi, dissertation, sections 2.6.1.1 and 2.6.1.2, taken
# against the incident wave Vs / 2 as the tones bench takes it, so equation
# 2.37 doubles:
#
#   cg   = a1 k_gap G |Z_T| |T_port| / |Z_th + Z_in|
#   Z_in = R_SW + 8 sin^2(pi d) / pi^2 [Z_BB(f - f_LO) + Z_BB(f + f_LO)]   (2.36)
#
# Each path's switch is replaced by the rectangular pulse, d T wide, whose
# conductance in series with Re(Z_th) has the same mean and the same
# fundamental as the measured one. The non-overlap gap and the gate edges
# narrow that pulse, and k_gap = sin(pi d) / sin(pi / 8) is its fundamental
# against that of a full slot. Z_in is then the impedance in series with the
# source while a path conducts; the source sees an open between pulses, so
# this Z_in is not the port's input impedance.

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ModelError
from . import blocks as runs
from . import harmonics as hr

HERE = Path(__file__).resolve().parent

SOURCE_OHM = 50.0             # signal source of the tones bench
BLOCK_F    = 100e-12          # external DC block
SLOT       = 1 / runs.PATHS

DECK            = "model_gain.sp"
BASEBAND_DECK   = "model_gain_baseband.sp"
PORT            = "model_gain_port.txt"
OPERATING_POINT = "model_gain_op.txt"
BASEBAND        = [f"model_gain_baseband{k}.txt" for k in range(runs.TIAS)]
SWEEP           = "model_gain_sweep.txt"
SWEEP_HZ        = (0.2e6, 50e6)
LOG             = "model_gain.log"

REFERENCE = {"I": 0, "Q": 2}  # weight-1 TIA of each summer


@dataclass
class Port:
    """Source, DC block and RF port seen from the switch bank, at the tone."""
    transfer: complex         # Thevenin voltage over the source EMF
    impedance: complex        # ohm, Thevenin impedance


@dataclass
class Pulse:
    """Rectangular pulse equivalent to one path's series conductance."""
    duty: float               # d, pulse width over the LO period
    resistance: float         # ohm, R_SW


# ------------------------------------------------------------------------------
# Tone frequencies
# ------------------------------------------------------------------------------
# Functions, not constants, so that they follow the clock set for the run.

def rf_hz():
    return runs.LO_HZ + runs.IF_HZ


def upper_hz():
    return 2 * runs.LO_HZ + runs.IF_HZ


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def check_port(netlist):
    """The model bench lists rx_rfport, so signoff's netlist must hold it."""
    text = Path(netlist).read_text(errors="replace")
    if not re.search(r"^\s*\.subckt\s+rx_rfport\b", text, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"{Path(netlist).name} holds no rx_rfport")


def write_baseband(folder, header, netlist, name):
    """The harmonic-rejection part's TIA and summer circuit, nominal, under a name of its own."""
    path = (Path(folder) / name).resolve()
    path.write_text(runs.fill(runs.HERE / "baseband.sp", {
        "header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "seed": ""}))
    return path


def write_deck(folder, header, netlist):
    folder = Path(folder)
    check_port(netlist)
    baseband = write_baseband(folder, header, netlist, BASEBAND_DECK)
    deck = folder / DECK
    deck.write_text(runs.fill(HERE / "gain.sp", {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "baseband": baseband,
        "rf_hz": f"{rf_hz():.6g}",
        "if_hz": f"{runs.IF_HZ:.6g}",
        "upper_hz": f"{upper_hz():.6g}",
        "sweep_low_hz": f"{SWEEP_HZ[0]:.6g}",
        "sweep_high_hz": f"{SWEEP_HZ[1]:.6g}"}))
    return deck


def simulate(folder, header, netlist, vdd):
    return runs.run_deck(write_deck(folder, header, netlist), LOG, [PORT, OPERATING_POINT, *BASEBAND, SWEEP])


# ------------------------------------------------------------------------------
# Source and port
# ------------------------------------------------------------------------------

def source_impedance(frequency):
    return SOURCE_OHM + 1 / (2j * math.pi * frequency * BLOCK_F)


def thevenin(z11, z12, z21, z22, source):
    """The port's two-port closed by the source at the pad, seen from the switch side."""
    if abs(z11 + source) == 0:
        raise ModelError("the port shorts the source")
    return Port(z21 / (z11 + source), z22 - z12 * z21 / (z11 + source))


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def series_conductance(conductance, resistance):
    """sigma(t) = 1 / (R_th + 1 / g(t)): a path's switch in series with the source and port."""
    return conductance / (1 + resistance * conductance)


def equivalent_pulse(mean, fundamental, resistance):
    """Width d and R_SW of the rectangular pulse with the given mean and fundamental.

    A pulse of height 1 / (R_th + R_SW) and width d T has mean d / (R_th + R_SW)
    and fundamental sin(pi d) / (pi (R_th + R_SW)), so their ratio fixes d."""
    if not mean > 0:
        raise ModelError("no switch conducts")
    ratio = abs(fundamental) / mean
    if not 2 / math.pi < ratio < 1:
        raise ModelError(f"the path conductance is no single pulse under half a period "
                         f"(fundamental over mean {ratio:.4f})")
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        if math.sin(math.pi * middle) / (math.pi * middle) > ratio:
            low = middle
        else:
            high = middle
    duty = (low + high) / 2
    return Pulse(duty, duty / mean - resistance)


def gap_factor(duty):
    """k_gap: the fundamental of a d T pulse against that of a T / 8 one."""
    return math.sin(math.pi * duty) / math.sin(math.pi * SLOT)


def path_pulse(blocks, resistance):
    """Equivalent pulse of the paths, from their gate waveforms and switch curves, averaged."""
    period = 1 / runs.LO_HZ
    volts = hr.gate_samples(blocks.time, blocks.gates, runs.WINDOW_S, period, runs.PERIODS)
    waves = series_conductance(hr.path_conductance(volts, blocks.sweep, blocks.conductance), resistance)
    coefficients = hr.fourier(waves, harmonics=(0, 1))
    return equivalent_pulse(coefficients[:, 0].real.mean(), np.abs(coefficients[:, 1]).mean(), resistance)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def eight_path_factor(path_weight, reference):
    """a1 from the path weights: 2 |L_1| / |h_ref| for ideal T / 8 pulses.

    Pair j's LO has the fundamental sin(pi/8) / pi exp(-j pi (2j + 1) / 8)
    (equation 2.34), and a tone above the LO takes its conjugate. With the
    weights 1 and sqrt(2)/2 this is equation 2.17's a1 = 0.9745."""
    if abs(path_weight[reference]) == 0:
        raise ModelError("the weight-1 path carries nothing")
    turns = np.exp(1j * math.pi * (2 * np.arange(runs.TIAS) + 1) / 8)
    total = np.sum(path_weight[:runs.TIAS] / path_weight[reference] * turns)
    return 4 * math.sin(math.pi / 8) / math.pi * abs(total)


def input_impedance(pulse, lower, upper):
    """Z_in = R_SW + 8 sin^2(pi d) / pi^2 [Z_BB(f - f_LO) + Z_BB(f + f_LO)], equation 2.36."""
    return pulse.resistance + 8 * math.sin(math.pi * pulse.duty) ** 2 / math.pi ** 2 * (lower + upper)


def conversion_gain(a1, gap, path_gain, port, z_in):
    """cg = a1 k_gap |G Z_T| |T_port| / |Z_th + Z_in|, against Vs / 2 (twice equation 2.37)."""
    loop = port.impedance + z_in
    if abs(loop) == 0:
        raise ModelError("the input loop has no impedance")
    return a1 * gap * abs(path_gain) * abs(port.transfer) / abs(loop)


def db(ratio):
    if not ratio > 0:
        raise ModelError(f"a gain of {ratio} has no dB value")
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_port_matrix(folder):
    """Open-circuit impedances z11, z12, z21, z22 of the port at the tone (pad is port 1)."""
    frequency, values = runs.read_table(Path(folder) / PORT, "frequency",
                                        ["v(pada)", "v(rfa)", "v(padb)", "v(rfb)"], complex_values=True)
    if len(frequency) != 1 or not math.isclose(frequency[0], rf_hz(), rel_tol=1e-6):
        raise ModelError(f"{PORT}: one point at {rf_hz():g} Hz expected")
    z11, z21, z12, z22 = values[:, 0]
    return z11, z12, z21, z22


def read_port(folder):
    """Thevenin view of the source and port at the tone."""
    return thevenin(*read_port_matrix(folder), source_impedance(rf_hz()))


def read_branches(folder):
    """Z_BB at f - f_LO and f + f_LO, each pair's own, averaged over the pairs."""
    folder = Path(folder)
    runs.read_operating_point(folder / OPERATING_POINT)
    lower, upper = [], []
    for pair, name in enumerate(BASEBAND):
        frequency, values = runs.read_table(folder / name, "frequency", ["z0", "z1", "z2", "z3"],
                                            complex_values=True)
        expected = [runs.IF_HZ, runs.IF_HZ + runs.LO_HZ, upper_hz()]
        if len(frequency) != 3 or not np.allclose(frequency, expected, rtol=1e-6):
            raise ModelError(f"{name}: points at {', '.join(f'{f:g}' for f in expected)} Hz expected")
        lower.append(values[pair, 0])
        upper.append(values[pair, 2])
    if min(map(abs, lower)) == 0:
        raise ModelError("a branch pair has no impedance at the IF")
    return complex(np.mean(lower)), complex(np.mean(upper))


def gains(blocks, port, lower, upper):
    """cg of I and Q and the factors that make it, as {name: value}."""
    pulse = path_pulse(blocks, port.impedance.real)
    gap = gap_factor(pulse.duty)
    z_in = input_impedance(pulse, lower, upper)
    transimpedance = blocks.transimpedance
    factors = {"pulse": pulse, "gap": gap, "z_in": z_in, "port": port}
    for output, reference in REFERENCE.items():
        weights = hr.summer_weights(transimpedance, blocks.outputs[output])
        path_weight = hr.path_weights(weights, transimpedance)
        a1 = eight_path_factor(path_weight, reference)
        tia = transimpedance[reference, reference]
        if abs(tia) == 0:
            raise ModelError(f"TIA {reference} has no transimpedance")
        factors[output] = {
            "a1": a1,
            "tia": tia,
            "summer": abs(path_weight[reference]) / abs(tia),
            "path": path_weight,
            "cg": conversion_gain(a1, gap, path_weight[reference], port, z_in)}
    return factors


def pole_hz(transimpedance):
    """Single-pole corner from the phase of Z_T at the IF."""
    lag = -np.angle(transimpedance)
    if not 0 < lag < math.pi / 2:
        raise ModelError(f"Z_T lags by {math.degrees(lag):.1f} deg at the IF; no single pole")
    return runs.IF_HZ / math.tan(lag)


def write_budget(table, factors):
    rows = [
        ("a1, eight-path factor", db(factors["I"]["a1"])),
        ("k_gap, pulse of the gap and edges", db(factors["gap"])),
        ("|Z_T|, TIA at the IF", db(abs(factors["I"]["tia"]))),
        ("G, summer", db(factors["I"]["summer"])),
        ("|T_port|, source to switch side", db(abs(factors["port"].transfer))),
        ("1 / |Z_th + Z_in|", db(1 / abs(factors["port"].impedance + factors["z_in"]))),
        ("cg of I", db(factors["I"]["cg"]))]
    table.write("gain factor                          dB\n")
    for name, value in rows:
        table.write(f"{name:34s}  {value:8.3f}\n")


def pad_reflection(z11, z12, z21, z22, z_in):
    """S11 at the pad with the mixer's Z_in behind the port, against 50 ohm."""
    pad = z11 - z12 * z21 / (z22 + z_in)
    return (pad - SOURCE_OHM) / (pad + SOURCE_OHM)


def curve(folder, blocks):
    """cg of I and S11 in dB against the tone's offset above the LO.

    The weight-1 pair's sweep gives Z_BB and the summer output across the
    baseband. The port, the upper mixing product and a1 stay at their values
    for LO + IF, which holds while the offset is small against the LO."""
    folder = Path(folder)
    matrix = read_port_matrix(folder)
    lower, upper = read_branches(folder)
    factors = gains(blocks, thevenin(*matrix, source_impedance(rf_hz())), lower, upper)
    frequency, (z_bb, v_i) = runs.read_table(folder / SWEEP, "frequency", ["z0", "vi"], complex_values=True)
    if len(frequency) < 10 or frequency[0] > SWEEP_HZ[0] * 1.01 or frequency[-1] < SWEEP_HZ[1] * 0.99:
        raise ModelError(f"{SWEEP}: {frequency[0]:g} to {frequency[-1]:g} Hz does not hold the sweep")
    pulse, port = factors["pulse"], factors["port"]
    cg, s11 = [], []
    for branch, output in zip(z_bb, v_i):
        z_in = input_impedance(pulse, branch, upper)
        cg.append(db(conversion_gain(factors["I"]["a1"], factors["gap"], output, port, z_in)))
        s11.append(db(abs(pad_reflection(*matrix, z_in))))
    return frequency, np.array(cg), np.array(s11)


def evaluate(folder, blocks, table=sys.stderr):
    factors = gains(blocks, read_port(folder), *read_branches(folder))
    if table:
        write_budget(table, factors)
    pulse, port, tia = factors["pulse"], factors["port"], factors["I"]["tia"]
    return {
        "cg_db": db(factors["I"]["cg"]),
        "cg_q_db": db(factors["Q"]["cg"]),
        "cg_a1": factors["I"]["a1"],
        "cg_gap_db": db(factors["gap"]),
        "cg_pulse_ps": pulse.duty / runs.LO_HZ * 1e12,
        "cg_rsw_ohm": pulse.resistance,
        "cg_zth_ohm": port.impedance.real,
        "cg_zin_ohm": factors["z_in"].real,
        "cg_tia_ohm": abs(tia),
        "cg_pole_mhz": pole_hz(tia) / 1e6,
        "cg_sum_db": db(factors["I"]["summer"])}
