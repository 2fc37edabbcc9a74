# ------------------------------------------------------------------------------
# noise.py  double-sideband noise figure of the eight-path receiver
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so this figure is an estimate from .noise runs of the blocks,
# folded by hand as in Ershadi, dissertation, sections 2.6.2 to 2.6.2.3:
#
#   NF = Phi (1 + (v_port^2 + v_SW^2) / v_RS^2) + N_BB / N_RS           (2.38)
#
# The source, the port's series resistor and the on switch sit in series, so
# their noise takes the signal's path and folds from every LO harmonic like
# the signal's source (2.39, 2.40); Phi is that folding against the two
# sidebands of the fundamental. N_BB is the .noise output of the TIAs and
# summers with every branch loaded by the mixer's resistance R_M, which sets
# the noise gain of the TIA amplifiers (2.42, 2.43). Equation 2.41 assumes
# (R_S + R_SW) C0 >> T_LO, which this receiver does not meet (about 1.3 ns
# against 3.2 ns), so R_M is taken from the switches' equivalent pulse.

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import ModelError
from . import blocks as runs
from . import gain as gn

BOLTZMANN = 1.380649e-23
T0        = 290.0             # K, reference temperature of the source
SUM_LIMIT = 0.02              # parts against the total, relative error of the power sum

DECK            = "model_noise.sp"
BASEBAND_DECK   = "model_noise_baseband.sp"
PORT            = "model_noise_port.txt"
SWITCH          = "model_noise_switch.txt"
OPERATING_POINT = "model_noise_op.txt"
OUTPUTS         = {"I": "model_noise_i.txt", "Q": "model_noise_q.txt"}
LOG             = "model_noise.log"

# Device groups of the baseband run, by block and kind. The TIA's resistor
# noise is Rf's: Rz sits in series with the Miller capacitor, and the CMFB
# sense resistors carry no differential signal.
GROUPS = {
    ("xtia", "r"):  "tia_res",
    ("xtia", "m"):  "tia_amp",
    ("xsum", "r"):  "sum_res",
    ("xsum", "m"):  "sum_amp",
    ("xbias", "r"): "bias",
    ("xbias", "m"): "bias",
}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def mixer_resistance(pulse, resistance):
    """R_M = (R_th + R_SW) / d: a branch sees the source through its switch for d of the period."""
    if not pulse.duty > 0:
        raise ModelError("the equivalent pulse has no width")
    return (resistance + pulse.resistance) / pulse.duty


def write_baseband(folder, header, netlist, load):
    """The TIA and summer circuit with R_M from every branch to VCM, noiseless."""
    path = gn.write_baseband(folder, header, netlist, BASEBAND_DECK)
    text = path.read_text()
    end = text.rfind("\n.end")
    if end < 0:
        raise ModelError(f"{path.name} has no .end")
    lines = ["", "* Mixer seen from each branch at the IF. Noiseless, because the",
             "* source, port and switch noise is folded in by the model."]
    lines += [f"rmix{k}    bb{k}      ref      {load:.6g} noisy=0" for k in range(runs.PATHS)]
    path.write_text(text[:end] + "\n".join(lines) + text[end:])
    return path


def write_deck(folder, header, netlist, load):
    folder = Path(folder)
    gn.check_port(netlist)
    baseband = write_baseband(folder, header, netlist, load)
    deck = folder / DECK
    deck.write_text(runs.fill(gn.HERE / "noise.sp", {
        "header": Path(header).resolve(),
        "netlist": Path(netlist).resolve(),
        "baseband": baseband,
        "rf_hz": f"{gn.rf_hz():.6g}",
        "if_hz": f"{runs.IF_HZ:.6g}"}))
    return deck


def simulate(folder, header, netlist, vdd):
    """Needs the gain part's results in the folder, for the mixer's resistance."""
    port = gn.read_port(folder)
    pulse = gn.path_pulse(runs.read_blocks(folder), port.impedance.real)
    deck = write_deck(folder, header, netlist, mixer_resistance(pulse, port.impedance.real))
    return runs.run_deck(deck, LOG, [PORT, SWITCH, OPERATING_POINT, *OUTPUTS.values()])


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_densities(path, frequency):
    """Noise densities of an ngspice print, one 'name = value' a line, in V/sqrt(Hz)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path.name}: unread line '{line.strip()}'")
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{path.name}: {match[1]} is not a number")
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{path.name}: {match[1]} = {match[2]}")
        found[match[1].lower()] = value
    if "onoise_spectrum" not in found:
        raise ModelError(f"{path.name}: no onoise_spectrum")
    if "frequency" in found and not math.isclose(found["frequency"], frequency, rel_tol=1e-6):
        raise ModelError(f"{path.name}: noise at {found['frequency']:g} Hz, not {frequency:g} Hz")
    return found


def read_power(path, frequency):
    """The total output noise of a run, V^2/Hz."""
    return read_densities(path, frequency)["onoise_spectrum"] ** 2


def device_parts(found):
    """Each device's noise power, V^2/Hz, without its own parts (thermal, 1/f, ...).

    ngspice names a device's total onoise.m.PATH or onoise_r.PATH and its parts
    with one more '.' or '_' field."""
    names = {name[len("onoise") + 1:]: value for name, value in found.items()
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    parts = {}
    for name, value in names.items():
        stems = {name.rsplit(mark, 1)[0] for mark in "._" if mark in name}
        if not stems & names.keys():
            parts[name] = value ** 2
    return parts


def group_of(device):
    """Group of a device name such as m.xtia1.x111.msky130_fd_pr__pfet_01v8_lvt."""
    fields = device.split(".")
    if len(fields) < 3:
        return "other"
    block = re.match(r"(xtia|xsum|xbias)", fields[1])
    return GROUPS.get((block[1], fields[0]), "other") if block else "other"


def group_parts(found):
    """Output noise power of each device group, V^2/Hz, checked against the total."""
    total = found["onoise_spectrum"] ** 2
    if total == 0:
        raise ModelError("the baseband makes no noise")
    groups = {name: 0.0 for name in GROUPS.values()} | {"other": 0.0}
    for device, power in device_parts(found).items():
        groups[group_of(device)] += power
    if abs(sum(groups.values()) / total - 1) > SUM_LIMIT:
        raise ModelError(f"the device parts sum to {sum(groups.values()) / total:.3f} of the total")
    return groups


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def source_power(port):
    """v_RS^2 = 4 k T0 R_S |T_port|^2: the source's noise, seen from the switch side."""
    return 4 * BOLTZMANN * T0 * gn.SOURCE_OHM * abs(port.transfer) ** 2


def folding_factor(path_weight, reference, a1):
    """Phi = sum over n of |a_n|^2 / |a_1|^2, both sidebands of every harmonic against those of the first.

    For T / 8 pulses the effective LO's power is sum |h_k|^2 / 8 (Parseval,
    equations 2.15 and 2.17), and its fundamental |h_ref| a1 / 2 a sideband."""
    if abs(path_weight[reference]) == 0 or not a1 > 0:
        raise ModelError("the effective LO has no fundamental")
    return np.sum(np.abs(path_weight) ** 2) / (4 * abs(path_weight[reference]) ** 2 * a1 ** 2)


def signal_power(cg):
    """N_RS: output noise of the source in the two sidebands of the fundamental, V^2/Hz.

    cg is against Vs / 2, so the source EMF reaches the output with cg / 2."""
    return 2 * 4 * BOLTZMANN * T0 * gn.SOURCE_OHM * (cg / 2) ** 2


def noise_factor(folding, series, source, baseband, reference):
    """NF = Phi (1 + series / v_RS^2) + N_BB / N_RS, equation 2.38."""
    if not source > 0 or not reference > 0:
        raise ModelError("the source makes no output noise")
    return folding * (1 + series / source) + baseband / reference


def worse(figures):
    """The larger noise figure of I and Q."""
    return max(figures["I"], figures["Q"])


def evaluate(folder, blocks, table=sys.stderr):
    folder = Path(folder)
    port = gn.read_port(folder)
    factors = gn.gains(blocks, port, *gn.read_branches(folder))
    runs.read_operating_point(folder / OPERATING_POINT)
    source = source_power(port)
    series = {"port": read_power(folder / PORT, gn.rf_hz()), "switch": read_power(folder / SWITCH, gn.rf_hz())}

    figures, floors, parts = {}, {}, {}
    for output, reference in gn.REFERENCE.items():
        found = read_densities(folder / OUTPUTS[output], runs.IF_HZ)
        baseband = found["onoise_spectrum"] ** 2
        folding = folding_factor(factors[output]["path"], reference, factors[output]["a1"])
        signal = signal_power(factors[output]["cg"])
        factor = noise_factor(folding, sum(series.values()), source, baseband, signal)
        figures[output] = 10 * math.log10(factor)
        floors[output] = 10 * math.log10(folding * (1 + sum(series.values()) / source))
        scale = signal / source
        parts[output] = {"source": source * scale, "folded": (folding - 1) * source * scale}
        parts[output] |= {name: folding * power * scale for name, power in series.items()}
        parts[output] |= group_parts(found)

    if table:
        total = sum(parts["I"].values())
        table.write("noise of I            pct\n")
        for name, power in parts["I"].items():
            table.write(f"{name:12s}  {power / total * 100:8.2f}\n")
    return {
        "nf_db": worse(figures),
        "nf_i_db": figures["I"],
        "nf_q_db": figures["Q"],
        "nf_floor_db": floors["I"],
        "nf_rm_ohm": mixer_resistance(factors["pulse"], port.impedance.real)}
