# ------------------------------------------------------------------------------
# post.py  phasor, gain, match and intercept figures from bench waveforms
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

Z0 = 50.0
LO_HZ = 315e6


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; the file has {', '.join(table)}")
    return table[name]


def window(table, start, stop):
    time = column(table, next(iter(table)))
    inside = (time >= start) & (time <= stop)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if stop <= start or inside.sum() < 16 or time[0] > start + 1.5 * step or time[-1] < stop - 1.5 * step:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return {name: values[inside] for name, values in table.items()}


# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------

def phasors(time, values, frequencies, cycles=0.9):
    """Least-squares cosine phasors of values at each frequency, with a DC term.

    A phasor P stands for Re(P exp(j 2 pi f t)), so its magnitude is the peak amplitude.
    Tones less than `cycles` / (window length) apart, or from DC, can't be told apart, so that fails.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    span = time[-1] - time[0]
    ordered = sorted(frequencies)
    if any(b - a < cycles / span for a, b in zip(ordered, ordered[1:])) or ordered[0] < cycles / span:
        raise MeasureError(f"a {span * 1e9:.0f} ns window can't resolve the tones {ordered}")
    basis = [np.ones_like(time)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * time
        basis += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.array(basis).T, values, rcond=None)
    return [complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(frequencies))]


def lo_terms(low, high):
    """LO harmonics and their 8-path images that fall in a band, for the fit's nuisance terms."""
    return [n * LO_HZ for n in range(1, 17) if low <= n * LO_HZ <= high]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_db(output, incident):
    """Conversion gain against the incident wave: |V_out| / |Vs / 2|."""
    if abs(incident) == 0:
        raise MeasureError("the source tone is zero")
    return 20 * math.log10(abs(output) / abs(incident))


def s11_db(voltage, current):
    """Reflection at the port from the voltage across it and the current into it."""
    if abs(current) == 0:
        raise MeasureError("no current flows into the port")
    impedance = voltage / current
    return 20 * math.log10(max(abs((impedance - Z0) / (impedance + Z0)), 1e-12))


def quadrature(i_phasor, q_phasor, frequency_sign=1):
    """Q against I: amplitude ratio in dB and phase in degrees, wrapped to (-180, 180]."""
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise MeasureError("an output carries no tone")
    ratio = q_phasor / i_phasor
    phase = math.degrees(math.atan2(ratio.imag, ratio.real)) * frequency_sign
    return 20 * math.log10(abs(ratio)), (phase if phase > -180 else phase + 360)


def dbm(amplitude):
    """Available power of an incident wave of this peak amplitude on 50 ohm."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * Z0) / 1e-3)


def delivered_mw(time, volts, current):
    """Mean power that a source delivers, -v i in ngspice's sign, by the trapezoid rule on its own time points."""
    return 1e3 * mean(time, -volts * current)


def mean(time, values):
    return np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0])


def switched_ff(time, current, volts, clock_hz):
    """Capacitance that a rail-to-rail clock charges and discharges each period.

    The pin takes C V in on one edge and gives it back on the other, so the
    mean of |i| is 2 C V f. A CMOS clock driver spends C V^2 f on it from its
    own supply, whatever its edge and source resistance."""
    if volts <= 0 or clock_hz <= 0:
        raise MeasureError("no supply or clock to refer the pin charge to")
    capacitance = mean(time, np.abs(current)) / (2 * volts * clock_hz)
    if capacitance <= 0:
        raise MeasureError("a clock pin takes no charge")
    return 1e15 * capacitance


def iip3_dbm(tone_incident, im3_output, gain_linear):
    """Input intercept from one of two equal tones and the output IM3, referred through the in-band gain."""
    if im3_output == 0 or gain_linear <= 0:
        raise MeasureError("no intermodulation product or gain")
    im3_input = abs(im3_output) / gain_linear
    return dbm(tone_incident) + (dbm(tone_incident) - dbm(im3_input)) / 2


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def tones(folder, rf_hz, if_hz, clock_hz, start, stop):
    """cg, S11, I/Q balance and active power with one tone at LO + IF."""
    data = window(read_table(folder / "tones.dat"), start, stop)
    time = data["time"]
    image = LO_HZ - if_hz
    (emf,) = phasors(time, column(data, "emf"), [rf_hz])[:1]
    rf_terms = [rf_hz, image, *lo_terms(LO_HZ, LO_HZ)]
    voltage = phasors(time, column(data, "v_port"), rf_terms)[0]
    current = phasors(time, column(data, "i_port"), rf_terms)[0]
    base_terms = [if_hz]
    i_out = phasors(time, column(data, "v_i"), base_terms)[0]
    q_out = phasors(time, column(data, "v_q"), base_terms)[0]
    iq_gain, iq_phase = quadrature(i_out, q_out)
    found = {
        "cg_db": gain_db(i_out, emf / 2),
        "cg_q_db": gain_db(q_out, emf / 2),
        "s11_db": s11_db(voltage, current),
        "iq_gain_db": iq_gain,
        "iq_phase_deg": iq_phase,
    }
    return found | power(folder, clock_hz, start, stop)


def power(folder, clock_hz, start, stop):
    """Supply power plus C V^2 f for each clock pin, with C from the charge the pin takes."""
    data = window(read_table(folder / "tones_power.dat"), start, stop)
    time = data["time"]
    vdd = mean(time, column(data, "v(vdd)"))
    found = {"supply_mw": delivered_mw(time, column(data, "v(vdd)"), column(data, "i(vdd)"))}
    if found["supply_mw"] <= 0:
        raise MeasureError("the supply delivers no power")
    total = found["supply_mw"]
    for pin in ("clkp", "clkn"):
        capacitance = switched_ff(time, column(data, f"i(v{pin})"), vdd, clock_hz)
        found[f"{pin}_ff"] = capacitance
        found[f"{pin}_mw"] = 1e3 * capacitance * 1e-15 * vdd ** 2 * clock_hz
        total += found[f"{pin}_mw"]
    found["power_mw"] = total
    return found


def hr_tones(folder, harmonic, if_hz, start, stop):
    """Conversion gain of I and Q for one tone at harmonic x LO + IF."""
    if harmonic not in (3, 5):
        raise MeasureError(f"harmonic {harmonic:g} is not measured; hr_tones takes 3 or 5")
    data = window(read_table(folder / "hr_tones.dat"), start, stop)
    time = data["time"]
    rf_hz = harmonic * LO_HZ + if_hz
    source = column(data, "emf")
    (emf,) = phasors(time, source, [rf_hz])
    # A deck and a post that disagree on the harmonic would fit a tone that is not there
    fitted = np.real(emf * np.exp(2j * math.pi * rf_hz * time))
    if not np.sqrt(np.mean((source - fitted) ** 2)) < 0.01 * abs(emf):
        raise MeasureError(f"the EMF is no tone at {rf_hz:.6g} Hz")
    i_out = phasors(time, column(data, "v_i"), [if_hz])[0]
    q_out = phasors(time, column(data, "v_q"), [if_hz])[0]
    return {"cg_i_db": gain_db(i_out, emf / 2), "cg_q_db": gain_db(q_out, emf / 2)}


def wake(folder, rf_hz, if_hz, span):
    """Gain over the span that follows READY."""
    table = read_table(folder / "wake.dat")
    time, ready = table["time"], column(table, "ready")
    high = np.nonzero(ready > 0.5 * ready.max())[0] if ready.max() > 0.5 else []
    if len(high) == 0:
        raise MeasureError("READY never rose")
    rise = float(time[high[0]])
    data = window(table, rise, rise + span)
    (emf,) = phasors(data["time"], column(data, "emf"), [rf_hz])
    i_out = phasors(data["time"], column(data, "v_i"), [if_hz])[0]
    return {"ready_us": rise * 1e6, "cg_db": gain_db(i_out, emf / 2)}


def iip3(folder, tone_low_hz, tone_high_hz, reference_hz, start, stop):
    """Out-of-band IIP3 from two tones above the LO, IM3 at 2 f1 - f2, gain from a weak in-band tone."""
    data = window(read_table(folder / "iip3.dat"), start, stop)
    time = data["time"]
    low, high, reference = (f - LO_HZ for f in (tone_low_hz, tone_high_hz, reference_hz))
    im3 = 2 * low - high
    emf = phasors(time, column(data, "emf_tone"), [tone_low_hz, tone_high_hz])
    emf_reference = phasors(time, column(data, "emf_reference"), [reference_hz])[0]
    # The 1 MHz product gets 0.55 of a period in the window. Every other term
    # lies 2 MHz or more away, so the fit still separates it from DC.
    terms = [abs(im3), reference, low, high, high - low, 2 * high - low]
    out = phasors(time, column(data, "v_i"), terms, cycles=0.5)
    gain = abs(out[1]) / abs(emf_reference / 2)
    return {
        "iip3_dbm": iip3_dbm(abs(emf[0]) / 2, out[0], gain),
        "tone_dbm": dbm(abs(emf[0]) / 2),
        "inband_gain_db": 20 * math.log10(gain),
    }


def settle(time, values, target, tolerance, start):
    """Time from start until values stay within tolerance of target (a number or a trace)."""
    error = np.abs(values - target)
    if error[-1] > tolerance:
        raise MeasureError(f"ends {error[-1] * 1e3:.1f} mV from its target")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = time[outside[-1]]
    if time[-1] - last < 0.1 * (time[-1] - start):
        raise MeasureError("still moving at the end of the run")
    return max(0.0, time[outside[-1] + 1] - start)


IDLE_PAIRS = [("v(xdut.t0p)", "v(xdut.t0n)"), ("v(xdut.t1p)", "v(xdut.t1n)"),
              ("v(xdut.t2p)", "v(xdut.t2n)"), ("v(xdut.t3p)", "v(xdut.t3n)"),
              ("v(ioutp)", "v(ioutn)"), ("v(qoutp)", "v(qoutn)")]


def idle_case(table, start, tolerance, vcm_error, bias_range):
    """Settling of one case: vcm against VDD / 4, each common mode against vcm, the bias node against its final value."""
    time = table["time"]
    vdd = column(table, "v(vdd)")
    vcm = column(table, "v(xdut.vcm)")
    bias = column(table, "v(xdut.xbias.vbf)")
    target = vdd[-1] / 4
    if abs(vcm[-1] - target) > vcm_error * target:
        raise MeasureError(f"vcm ends at {vcm[-1]:.4f} V, more than {100 * vcm_error:g} % from VDD / 4 = {target:.4f} V")
    if not bias_range[0] <= bias[-1] <= bias_range[1]:
        raise MeasureError(f"the bias node ends at {bias[-1]:.3f} V, outside {bias_range[0]} to {bias_range[1]} V")
    times = [settle(time, vcm, target, tolerance, start), settle(time, bias, bias[-1], tolerance, start)]
    offsets = []
    for positive, negative in IDLE_PAIRS:
        common = (column(table, positive) + column(table, negative)) / 2
        times.append(settle(time, common, vcm, tolerance, start))
        offsets.append(common[-1] - vcm[-1])
    worst = max(offsets, key=abs)
    return max(times), worst, 100 * (vcm[-1] - target) / target


def idle(folder, start, tolerance=10e-3, vcm_error=0.01, bias_low=0.3, bias_high=1.2):
    """Settling of the bias and of every amplifier common mode, from enable and from a latched start."""
    found = {}
    for case in ("normal", "latched"):
        table = read_table(folder / f"idle_{case}.dat")
        time, offset, vcm_pct = idle_case(table, start, tolerance, vcm_error, (bias_low, bias_high))
        found[f"settle_{case}_us"] = 1e6 * time
        found[f"cm_offset_{case}_mv"] = 1e3 * offset
        found[f"vcm_error_{case}_pct"] = vcm_pct
    found["settle_us"] = max(found["settle_normal_us"], found["settle_latched_us"])
    return found


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: post.py BENCH [name=value ...]")
    settings = {}
    for word in argv[2:]:
        name, _, value = word.partition("=")
        try:
            settings[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name}: '{value}' is not a number") from None
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    benches = {"tones": tones, "hr_tones": hr_tones, "wake": wake, "iip3": iip3, "idle": idle}
    if argv[1] not in benches:
        raise MeasureError(f"no bench {argv[1]}")
    try:
        figures = benches[argv[1]](folder, **settings)
    except TypeError as error:
        raise MeasureError(f"settings of {argv[1]}: {error}") from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"error: {error}")
        sys.exit(1)
