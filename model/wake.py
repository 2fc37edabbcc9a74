# ------------------------------------------------------------------------------
# wake.py  wake-up time and gain at READY
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import ModelError
from . import blocks as runs
from . import harmonics as hr
from .gain import check_port

HERE = Path(__file__).resolve().parent
RTL  = HERE.parent / "rtl" / "rx_sequencer.sv"

SEQUENCER_HZ = 20e6
SYNC_FLOPS   = 2             # WAKE synchroniser ahead of the state register
LO_START     = 3             # CLKP periods from lo_run to the counters' start, at most
SOURCE_OHM   = 50
BLOCK_F      = 100e-12       # external DC block, discharged at WAKE as in the wake bench
BLOCK_V      = 0.0
TOLERANCE_V  = 10e-3         # settled: within 10 mV of final, as in the idle row
GAIN_DB      = 1.0
LEAD         = 1e-6          # rad at the IF, rounding of an ideal stage
FLOOR        = 1e-3          # a gain not yet rising reads 60 dB down
STILL        = 0.9           # past this share of its window a trace may move a quarter of the tolerance

# Each step runs about twice its count, so that a late one can still be timed
BIAS_AT_S    = 10e-9
BIAS_RUN_S   = 800e-9
CMFB_RUN_S   = 600e-9
PROBE_HZ     = 1e6
STEP_S       = 0.1e-9        # precharge network

COUNTS   = ("BIAS_CYCLES", "PRECHARGE_CYCLES", "SETTLE_CYCLES")
STEPS    = "model_wake_steps.txt"
ON       = "model_wake_on.txt"
PAD      = "model_wake_pad.txt"
C0       = "model_wake_c0.txt"
LOG      = "model_wake.log"
RESULTS  = [STEPS, ON, PAD, C0]

TIA_CM   = [(f"v(t{k}p)", f"v(t{k}n)") for k in range(hr.TIAS)]
SUM_CM   = [("v(ioutp)", "v(ioutn)"), ("v(qoutp)", "v(qoutn)")]
BIAS     = ["v(vcm)", "v(xbias.vbf)"] + [f"v(ib{k})" for k in range(6)]
BASEBAND = [f"v(bb{k})" for k in range(hr.PATHS)]
NODES    = (["v(bias_en)", "v(cmfb_en)"] + BIAS + [name for pair in TIA_CM + SUM_CM for name in pair]
            + BASEBAND)


# ------------------------------------------------------------------------------
# Sequencer counts
# ------------------------------------------------------------------------------

def read_counts(path=RTL):
    """BIAS_CYCLES, PRECHARGE_CYCLES and SETTLE_CYCLES from the sequencer's parameters."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(errors="replace"), flags=re.DOTALL)

    width = re.findall(r"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*count\b", text)
    if len(width) != 1:
        raise ModelError(f"{path.name}: no single declaration of the step counter")
    largest = 2 ** (int(width[0]) + 1)

    counts = {}
    for name in COUNTS:
        found = re.findall(rf"\bparameter\b[^=;]*?\b{name}\s*=\s*([^,;)]*)", text)
        if len(found) != 1:
            raise ModelError(f"{path.name}: {len(found)} parameters {name}, expected one")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise ModelError(f"{path.name}: {name} = '{value}' is not a whole number of cycles")
        # last_count() loads CYCLES - 1 into the counter, so 0 would wrap
        if not 1 <= int(value) <= largest:
            raise ModelError(f"{path.name}: {name} = {value} is outside 1 to {largest}")
        counts[name] = int(value)
    return counts


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------



def write_decks(folder, header, netlist):
    folder = Path(folder)
    check_port(netlist)
    common = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    network = (folder / "model_wake_network.sp").resolve()
    network.write_text(runs.fill(HERE / "wake_network.sp", common))
    deck = folder / "model_wake.sp"
    deck.write_text(runs.fill(HERE / "wake.sp", common | {
        "network": network,
        "bias_at": f"{BIAS_AT_S:.6g}",
        "cmfb_at": f"{BIAS_AT_S + BIAS_RUN_S:.6g}",
        "stop_s": f"{BIAS_AT_S + BIAS_RUN_S + CMFB_RUN_S:.6g}",
        "probe_hz": f"{PROBE_HZ:.6g}",
        "step_nodes": " ".join(NODES)}))
    return deck


def simulate(folder, header, netlist, vdd):
    """Write and run the wake-up decks; returns the CPU-seconds that ngspice took."""
    return runs.run_deck(write_decks(folder, header, netlist), LOG, RESULTS)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_steps(path):
    """Columns of the step transient by name, on rising time."""
    time, values = runs.read_table(path, "time", NODES)
    if np.any(np.diff(time) < 0):
        raise ModelError(f"{Path(path).name}: time runs backwards")
    # ngspice can print two points closer than its digits resolve
    time, keep = np.unique(time[::-1], return_index=True)
    values = values[:, ::-1][:, keep]
    if len(time) < 16:
        raise ModelError(f"{Path(path).name}: {len(time)} time points")
    return time, dict(zip(NODES, values))


def rising_edge(time, values):
    """First crossing of half the swing."""
    middle = (values.min() + values.max()) / 2
    if values.max() - values.min() < 0.5 or values[0] > middle:
        raise ModelError("an enable does not rise")
    index = int(np.argmax(values > middle))
    return float(np.interp(middle, values[index - 1:index + 1], time[index - 1:index + 1]))


def settle_time(time, values, start, stop, tolerance=TOLERANCE_V):
    """Time from start until values stay within tolerance of their value at stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise ModelError(f"{start:.4g} to {stop:.4g} s holds {inside.sum()} time points")
    time, values = time[inside], values[inside]
    tail = values[time >= start + STILL * (stop - start)]
    if np.ptp(tail) > tolerance / 4:
        raise ModelError(f"still moving by {np.ptp(tail) * 1e3:.1f} mV at the end of a "
                         f"{(stop - start) * 1e9:.0f} ns window")
    error = np.abs(values - values[-1])
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # the crossing between the last point outside and the first inside
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def common_modes(traces, pairs):
    return [(traces[positive] + traces[negative]) / 2 for positive, negative in pairs]


def step_times(time, traces):
    """Bias, CMFB and precharge drive figures of the step transient, in s and V."""
    bias_at = rising_edge(time, traces["v(bias_en)"])
    cmfb_at = rising_edge(time, traces["v(cmfb_en)"])
    if not bias_at < cmfb_at < time[-1]:
        raise ModelError("bias_en and cmfb_en do not rise in order within the run")
    before = cmfb_at - 1e-9

    bias = max(settle_time(time, traces[name], bias_at, before) for name in BIAS)

    # cmfb_en also kicks vcm and the bias lines, so they are timed again
    tia = common_modes(traces, TIA_CM)
    levels = [traces[name] for name in BIAS] + tia + common_modes(traces, SUM_CM)
    cmfb = max(settle_time(time, values, cmfb_at, time[-1]) for values in levels)

    # the TIA outputs drive the precharge from cmfb_en on
    after = time > cmfb_at
    drive = np.mean(tia, axis=0)
    drive_time = np.r_[0.0, time[after] - cmfb_at]
    drive = np.r_[np.interp(cmfb_at, time, drive), drive[after]]
    baseband = np.mean([np.interp(cmfb_at, time, traces[name]) for name in BASEBAND])
    return {"bias_s": bias, "cmfb_s": cmfb, "drive": (drive_time, drive), "baseband_v": float(baseband)}


# ------------------------------------------------------------------------------
# Precharge network
# ------------------------------------------------------------------------------

def read_probe(path, names):
    frequency, values = runs.read_table(path, "frequency", names, complex_values=True)
    if len(frequency) != 1 or not math.isclose(frequency[0], PROBE_HZ, rel_tol=1e-6):
        raise ModelError(f"{Path(path).name}: one point at {PROBE_HZ:g} Hz expected")
    return values[:, 0]


def network(folder):
    """Series resistance from the pad to the baseband nodes with every switch on, and the
    capacitance that the precharge fills on the receiver's side of the DC block."""
    folder = Path(folder)
    omega = 2 * math.pi * PROBE_HZ
    # each sense source carries the current into its + node with a minus sign
    (on,) = -read_probe(folder / ON, ["i(vpad)"])
    (pad,) = -read_probe(folder / PAD, ["i(vpad)"])
    paths = -read_probe(folder / C0, [f"i(vs{k})" for k in range(hr.PATHS)])
    if not on.real > 0:
        raise ModelError(f"{ON}: no conductance from the pad with every switch on")
    capacitances = np.append(paths.imag, pad.imag) / omega
    if not np.all(capacitances > 0):
        raise ModelError(f"{C0} or {PAD}: a node shows no capacitance")
    return {"series_ohm": 1 / on.real, "c0_f": paths.imag / omega, "pad_f": pad.imag / omega}


def feedback(transimpedance):
    """Rf and Cf of every TIA from its admittance 1 / Z at the IF, Z = Rf / (1 + j w Rf Cf).

    Read this way, Cf also carries the TIA's loop and the C0 on its inputs."""
    diagonal = np.diag(transimpedance)
    admittance = 1 / (diagonal * np.sign(diagonal.real))
    resistance = 1 / admittance.real
    if not np.all(np.isfinite(resistance)) or not np.all(resistance > 0):
        raise ModelError("a TIA has no feedback resistance")
    if np.any(admittance.imag * resistance < -LEAD):
        raise ModelError(f"a TIA leads at {runs.IF_HZ / 1e6:g} MHz")
    capacitance = np.maximum(admittance.imag, 0) / (2 * math.pi * runs.IF_HZ)
    return resistance, capacitance


def precharge(resistance, feedback_f, capacitance, series_ohm, drive, baseband_v, block_v=BLOCK_V,
              block_f=BLOCK_F, tolerance=TOLERANCE_V, step=STEP_S):
    """Time for the baseband nodes and the DC block to come within tolerance of the
    drive's last level, and the slower time constant of the network.

    drive holds the times and levels of the TIA output common mode from cmfb_en, which
    reaches the baseband nodes through every Rf and Cf in parallel (resistance,
    feedback_f) and holds its last level after its last time. The baseband capacitance
    charges the DC block through the port, the switches and the source (series_ohm)."""
    drive_time, drive_level = (np.asarray(values, float) for values in drive)
    if len(drive_time) < 2 or drive_time[0] != 0 or np.any(np.diff(drive_time) <= 0):
        raise ModelError("the precharge drive holds no rising times from cmfb_en")

    # states v_bb - share * drive and v_block, so the drive's step through Cf drops out
    total = capacitance + feedback_f
    share = feedback_f / total
    conductance, series = 1 / resistance, 1 / series_ohm
    matrix = np.array([[-(conductance + series) / total, series / total],
                       [series / block_f, -series / block_f]])
    entry = np.array([(conductance * (1 - share) - series * share) / total, series * share / block_f])
    rates, modes = np.linalg.eig(matrix)
    if np.any(np.iscomplex(rates)) or not np.all(rates.real < 0):
        raise ModelError("the precharge network has no decaying modes")
    rates, modes = rates.real, modes.real
    slow = float(-1 / rates.max())

    # exact for a drive held over each step
    inverse = np.linalg.inv(modes)
    hold = modes @ np.diag(np.exp(rates * step)) @ inverse
    gain = modes @ np.diag(np.expm1(rates * step) / rates) @ inverse @ entry
    grid = np.arange(0, drive_time[-1] + 20 * slow, step)
    level = np.interp(grid, drive_time, drive_level)
    state = np.array([baseband_v - share * level[0], block_v])
    error = np.empty(len(grid))
    final = drive_level[-1]
    for index, value in enumerate(level):
        error[index] = max(abs(state[0] + share * value - final), abs(state[1] - final))
        state = hold @ state + gain * value

    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0, slow
    if outside[-1] == len(grid) - 1:
        raise ModelError("the precharge does not settle")
    return float(grid[outside[-1] + 1]), slow


# ------------------------------------------------------------------------------
# Baseband settling after the LO starts
# ------------------------------------------------------------------------------

def lag(response, frequency):
    """Time constant of a single pole with this response's phase lag at frequency."""
    response = response * np.sign(response.real)
    tangent = -response.imag / response.real
    if not np.isfinite(tangent) or tangent < -LEAD:
        raise ModelError(f"a baseband stage leads at {frequency / 1e6:g} MHz")
    return max(float(tangent), 0.0) / (2 * math.pi * frequency)


def baseband_lags(transimpedance, outputs):
    """Slowest TIA Rf Cf and slowest summer time constant, from their phase at the IF."""
    tia = float(np.max(np.prod(feedback(transimpedance), axis=0)))
    summer = max(lag(hr.summer_weights(transimpedance, outputs[name])[hr.REFERENCE_INPUT[name]], runs.IF_HZ)
                 for name in ("I", "Q"))
    return tia, summer


def envelope_error(time, first, second):
    """Shortfall of the step response of two cascaded poles, 1 at time 0."""
    time = np.maximum(time, 0.0)
    if max(first, second) == 0:
        return np.zeros_like(time)
    if min(first, second) == 0 or math.isclose(first, second, rel_tol=1e-9):
        tau = max(first, second)
        extra = time / tau if min(first, second) > 0 else 0
        return (1 + extra) * np.exp(-time / tau)
    return (first * np.exp(-time / first) - second * np.exp(-time / second)) / (first - second)


def gain_error_db(time, first, second):
    """Gain below settled at time after the LO starts, in dB."""
    shortfall = float(envelope_error(np.array(time, float), first, second))
    return -20 * math.log10(max(1 - shortfall, FLOOR))


def settle_within(first, second, limit_db=GAIN_DB):
    """Time after the LO starts for the gain to come within limit_db of settled."""
    allowed = 1 - 10 ** (-limit_db / 20)
    low, high = 0.0, 60 * max(first, second, 1e-15)
    if envelope_error(np.array(low), first, second) <= allowed:
        return 0.0
    for _ in range(200):
        middle = (low + high) / 2
        if envelope_error(np.array(middle), first, second) > allowed:
            low = middle
        else:
            high = middle
    return high


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def schedule(counts, bias_s, cmfb_s, precharge_s, settle_s, clock_hz=SEQUENCER_HZ):
    """Times from WAKE, in s, with WAKE just after a CLK20 edge.

    Each step starts on its count, or when the step before it is done if that is
    later, and the gain settles from the later of the LO start and the end of the
    precharge step."""
    period = 1 / clock_hz
    bias_at = (SYNC_FLOPS + 1) * period
    bias_done = bias_at + bias_s
    cmfb_at = bias_at + counts["BIAS_CYCLES"] * period
    released = max(cmfb_at, bias_done)
    precharge_done = released + max(cmfb_s, precharge_s)
    lo_run = cmfb_at + counts["PRECHARGE_CYCLES"] * period
    lo_at = lo_run + LO_START / runs.CLOCK_HZ
    gain_from = max(lo_at, precharge_done)
    return {"bias_at": bias_at, "bias_done": bias_done, "cmfb_at": cmfb_at,
            "precharge_done": precharge_done, "lo_run": lo_run, "lo_at": lo_at,
            "gain_from": gain_from, "gain_done": gain_from + settle_s,
            "ready": lo_run + counts["SETTLE_CYCLES"] * period}


def cycles_needed(time, clock_hz=SEQUENCER_HZ):
    return math.ceil(time * clock_hz - 1e-9)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def evaluate(folder, blocks, rtl=RTL, table=sys.stderr):
    """Wake-up figures of one corner from its block results and the sequencer's counts."""
    folder = Path(folder)
    counts = read_counts(rtl)
    time, traces = read_steps(folder / STEPS)
    steps = step_times(time, traces)
    parts = network(folder)

    resistance, feedback_f = feedback(blocks.transimpedance)
    capacitance = float(np.sum(parts["c0_f"]) + parts["pad_f"])
    precharge_s, precharge_tau = precharge(1 / np.sum(2 / resistance), 2 * np.sum(feedback_f), capacitance,
                                           parts["series_ohm"] + SOURCE_OHM, steps["drive"],
                                           steps["baseband_v"])
    tia_tau, sum_tau = baseband_lags(blocks.transimpedance, blocks.outputs)
    settle_s = settle_within(tia_tau, sum_tau)
    times = schedule(counts, steps["bias_s"], steps["cmfb_s"], precharge_s, settle_s)
    ready_db = gain_error_db(times["ready"] - times["gain_from"], tia_tau, sum_tau)

    if table:
        period = 1 / SEQUENCER_HZ
        rows = [("bias", steps["bias_s"], "BIAS_CYCLES"),
                ("cmfb", steps["cmfb_s"], "PRECHARGE_CYCLES"),
                ("precharge", precharge_s, "PRECHARGE_CYCLES"),
                ("settle", times["gain_done"] - times["lo_run"], "SETTLE_CYCLES")]
        table.write("step       done_ns  count  spare_ns  cycles_needed\n")
        for name, done, count in rows:
            spare = counts[count] * period - done
            table.write(f"{name:9s}  {done * 1e9:7.1f}  {counts[count]:5d}  {spare * 1e9:8.1f}  "
                        f"{cycles_needed(done):13d}\n")

    return {
        "wake_us": times["gain_done"] * 1e6,
        "ready_error_db": ready_db,
        "wake_ready_us": times["ready"] * 1e6,
        "wake_bias_ns": steps["bias_s"] * 1e9,
        "wake_cmfb_ns": steps["cmfb_s"] * 1e9,
        "wake_precharge_ns": precharge_s * 1e9,
        "wake_settle_ns": (times["gain_done"] - times["lo_run"]) * 1e9,
        "wake_precharge_tau_ns": precharge_tau * 1e9,
        "wake_tia_tau_ns": tia_tau * 1e9,
        "wake_sum_tau_ns": sum_tau * 1e9,
    }
