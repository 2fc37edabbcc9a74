# ------------------------------------------------------------------------------
# test_post.py  known-answer tests of the bench measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402

LO = post.LO_HZ
IF = 4e6


def write_table(path, columns):
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def tone(time, amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    time = np.arange(0, 500e-9, 10e-12)
    values = 0.3 + tone(time, 0.2, IF, 30) + tone(time, 0.05, 3 * IF, -60)
    found = post.phasors(time, values, [IF, 3 * IF])
    assert abs(found[0]) == pytest.approx(0.2, rel=1e-6)
    assert math.degrees(np.angle(found[0])) == pytest.approx(30, abs=1e-4)
    assert abs(found[1]) == pytest.approx(0.05, rel=1e-6)
    assert math.degrees(np.angle(found[1])) == pytest.approx(-60, abs=1e-4)


def test_phasors_separate_close_rf_tones():
    time = np.arange(0, 250e-9, 5e-12)
    values = tone(time, 1.0, LO + IF) + tone(time, 0.5, LO - IF, 45) + tone(time, 2.0, LO)
    found = post.phasors(time, values, [LO + IF, LO - IF, LO])
    assert abs(found[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(found[1]) == pytest.approx(0.5, rel=1e-4)


def test_phasors_read_a_slow_tone_in_part_of_its_period():
    # 0.6 us holds 0.6 of a 1 MHz period, with a DC level and faster tones
    time = np.arange(0, 600e-9, 20e-12)
    values = 0.45 + tone(time, 1e-4, 1e6, 70) + tone(time, 0.1, 3e6) + tone(time, 0.02, 19e6, -30)
    found = post.phasors(time, values, [1e6, 3e6, 19e6], cycles=0.5)
    assert abs(found[0]) == pytest.approx(1e-4, rel=1e-3)
    assert math.degrees(np.angle(found[0])) == pytest.approx(70, abs=0.1)
    # 0.4 of a period is refused
    with pytest.raises(post.MeasureError):
        post.phasors(time[time < 400e-9], values[time < 400e-9], [1e6, 3e6, 19e6], cycles=0.5)
    # and so is 0.6 of a period under the default rule
    with pytest.raises(post.MeasureError):
        post.phasors(time, values, [1e6, 3e6, 19e6])


def test_phasors_refuse_unresolvable_tones():
    time = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(post.MeasureError):
        post.phasors(time, np.zeros_like(time), [LO, LO + IF])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_gain_is_against_half_the_emf():
    # 0.1 V out for a 10 mV EMF: incident wave 5 mV, so 26.02 dB, not 20 dB
    emf = 0.01
    assert post.gain_db(0.1, emf / 2) == pytest.approx(26.0206, abs=1e-3)


def test_s11_known_loads():
    assert post.s11_db(75 + 0j, 1 + 0j) == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert post.s11_db(100 + 0j, 1 + 0j) == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert post.s11_db(50 + 0j, 1 + 0j) < -200
    with pytest.raises(post.MeasureError):
        post.s11_db(1 + 0j, 0j)


def test_quadrature_sign():
    i_out = 1.0 + 0j
    leading = 1j
    assert post.quadrature(i_out, leading) == pytest.approx((0.0, 90.0))
    assert post.quadrature(i_out, -leading) == pytest.approx((0.0, -90.0))
    gain, phase = post.quadrature(i_out, 0.5 * np.exp(1j * math.radians(135)))
    assert gain == pytest.approx(-6.0206, abs=1e-3)
    assert phase == pytest.approx(135)


def test_dbm_of_known_wave():
    # 0.316 V peak on 50 ohm is 1 mW
    assert post.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert post.dbm(math.sqrt(2 * 50 * 1e-5)) == pytest.approx(-20.0, abs=1e-9)


def test_iip3_known_intercept():
    # third-order system: IM3 input-referred is 2 (Pin - IIP3) below the tone
    tone_dbm, intercept = -20.0, 5.0
    im3_in_dbm = tone_dbm - 2 * (intercept - tone_dbm)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    im3_in = math.sqrt(2 * 50 * 1e-3 * 10 ** (im3_in_dbm / 10))
    gain = 15.0
    assert post.iip3_dbm(amplitude, im3_in * gain, gain) == pytest.approx(intercept, abs=1e-9)
    # a gain off by 2 moves the intercept by 3 dB
    assert post.iip3_dbm(amplitude, im3_in * gain, gain / 2) == pytest.approx(intercept - 3.0103, abs=1e-3)


def test_settle_time():
    time = np.linspace(0, 3e-6, 3001)
    values = 0.45 * (1 - np.exp(-time / 100e-9))
    # within 10 mV once exp(-t/tau) < 10/450
    expected = -100e-9 * math.log(10e-3 / 0.45)
    assert post.settle(time, values, 0.45, 10e-3, 0.0) == pytest.approx(expected, abs=2e-9)
    with pytest.raises(post.MeasureError):
        post.settle(time, np.linspace(0, 1, 3001), 1.0, 10e-3, 0.0)


def test_settle_against_a_target_not_the_last_value():
    time = np.linspace(0, 3e-6, 3001)
    flat = np.full_like(time, 1.6)
    # a trace that sits still away from its target never settles
    with pytest.raises(post.MeasureError):
        post.settle(time, flat, 0.45, 10e-3, 0.0)
    # a trace target: settled once the two traces meet
    target = 0.45 * (1 - np.exp(-time / 100e-9))
    assert post.settle(time, target + 5e-3, target, 10e-3, 0.0) == 0.0


# ------------------------------------------------------------------------------
# Whole benches on synthetic files
# ------------------------------------------------------------------------------

def tones_table(cg_db=23.5, zin=60.0, q_degrees=90.0):
    time = np.arange(0, 800e-9, 10e-12)
    emf_amplitude = 0.02
    rf = LO + IF
    gamma = (zin - 50) / (zin + 50)
    incident = emf_amplitude / 2
    port_voltage = incident * (1 + gamma)
    port_current = incident * (1 - gamma) / 50
    out = incident * 10 ** (cg_db / 20)
    return {
        "time": time,
        "emf": tone(time, emf_amplitude, rf),
        "v_port": tone(time, port_voltage, rf) + tone(time, 0.05, LO),
        "i_port": tone(time, port_current, rf) + tone(time, 1e-3, LO),
        "v_i": 0.01 + tone(time, out, IF, 10) + tone(time, 0.02, 8 * LO),
        "v_q": tone(time, out, IF, 10 + q_degrees),
    }


def clock_drive(time, capacitance, clock_hz, vdd, resistance=400.0, edge=50e-12, invert=False):
    """A trapezoid clock source charging a capacitor through its resistance, exact between time points.

    One period is stepped from a settled start and repeated, so time must hold
    whole periods of equal steps."""
    period = 1 / clock_hz
    step = time[1] - time[0]
    local = np.arange(0, 3 * period, step)
    rise = np.clip((local % period) / edge, 0, 1)
    fall = np.clip((local % period - period / 2) / edge, 0, 1)
    source = vdd * (rise - fall)
    if invert:
        source = vdd - source
    tau = resistance * capacitance
    pin = np.empty_like(local)
    pin[0] = source[0]
    for k in range(1, len(local)):
        slope = (source[k] - source[k - 1]) / step
        lag = pin[k - 1] - source[k - 1] + slope * tau
        pin[k] = source[k] - slope * tau + lag * math.exp(-step / tau)
    last = local >= 2 * period
    source, pin = np.resize(source[last], len(time)), np.resize(pin[last], len(time))
    # ngspice's branch current flows into the source's positive node
    return source, -(source - pin) / resistance


def power_table(supply_ma=10.0, clkp_ff=50.0, clkn_ff=50.0, clock_hz=1.26e9, vdd=1.8):
    time = np.arange(0, 800e-9, 5e-12)
    clkp, iclkp = clock_drive(time, clkp_ff * 1e-15, clock_hz, vdd)
    clkn, iclkn = clock_drive(time, clkn_ff * 1e-15, clock_hz, vdd, invert=True)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, -supply_ma * 1e-3) + 1e-3 * np.sin(2 * math.pi * LO * time),
        "v(clkp_s)": clkp, "i(vclkp)": iclkp,
        "v(clkn_s)": clkn, "i(vclkn)": iclkn,
    }


def test_power_counts_supply_and_clock_pins(tmp_path):
    write_table(tmp_path / "tones_power.dat", power_table(supply_ma=10.0, clkp_ff=50.0, clkn_ff=150.0))
    found = post.power(tmp_path, 1.26e9, 300e-9, 800e-9)
    assert found["supply_mw"] == pytest.approx(18.0, rel=1e-3)
    assert found["clkp_ff"] == pytest.approx(50.0, rel=0.02)
    assert found["clkn_ff"] == pytest.approx(150.0, rel=0.02)
    clocks = (50e-15 + 150e-15) * 1.8 ** 2 * 1.26e9 * 1e3
    assert found["power_mw"] == pytest.approx(18.0 + clocks, rel=1e-3)


def test_power_keeps_each_pin_apart_in_either_order(tmp_path):
    write_table(tmp_path / "tones_power.dat", power_table(clkp_ff=150.0, clkn_ff=50.0))
    found = post.power(tmp_path, 1.26e9, 300e-9, 800e-9)
    assert found["clkp_ff"] == pytest.approx(150.0, rel=0.02)
    assert found["clkn_ff"] == pytest.approx(50.0, rel=0.02)


def test_power_capacitance_follows_the_clock(tmp_path):
    write_table(tmp_path / "tones_power.dat", power_table(clkp_ff=50.0, clkn_ff=50.0, clock_hz=1.736e9))
    found = post.power(tmp_path, 1.736e9, 300e-9, 800e-9)
    assert found["clkp_ff"] == pytest.approx(50.0, rel=0.02)
    assert post.power(tmp_path, 1.26e9, 300e-9, 800e-9)["clkp_ff"] > 65.0


def test_power_missing_garbled_or_dead(tmp_path):
    with pytest.raises(post.MeasureError):
        post.power(tmp_path, 1.26e9, 300e-9, 800e-9)
    table = power_table()
    del table["i(vclkn)"]
    write_table(tmp_path / "tones_power.dat", table)
    with pytest.raises(post.MeasureError):
        post.power(tmp_path, 1.26e9, 300e-9, 800e-9)
    table = power_table()
    table["i(vclkp)"] = np.zeros_like(table["time"])
    write_table(tmp_path / "tones_power.dat", table)
    with pytest.raises(post.MeasureError):
        post.power(tmp_path, 1.26e9, 300e-9, 800e-9)


def test_tones_bench(tmp_path):
    write_table(tmp_path / "tones.dat", tones_table(cg_db=23.5, zin=60.0))
    write_table(tmp_path / "tones_power.dat", power_table())
    found = post.tones(tmp_path, LO + IF, IF, 1.26e9, 300e-9, 800e-9)
    assert found["cg_db"] == pytest.approx(23.5, abs=0.01)
    assert found["s11_db"] == pytest.approx(20 * math.log10(10 / 110), abs=0.05)
    assert found["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert found["iq_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_tones_bench_sees_wrong_quadrature(tmp_path):
    write_table(tmp_path / "tones.dat", tones_table(q_degrees=-90.0))
    write_table(tmp_path / "tones_power.dat", power_table())
    assert post.tones(tmp_path, LO + IF, IF, 1.26e9, 300e-9, 800e-9)["iq_phase_deg"] == pytest.approx(-90.0, abs=0.1)


def test_tones_bench_missing_and_garbled(tmp_path):
    write_table(tmp_path / "tones_power.dat", power_table())
    with pytest.raises(post.MeasureError):
        post.tones(tmp_path, LO + IF, IF, 1.26e9, 300e-9, 800e-9)
    (tmp_path / "tones.dat").write_text("time emf v_port\n0 1 2\n1e-9 x 3\n2e-9 1 2\n")
    with pytest.raises(post.MeasureError):
        post.tones(tmp_path, LO + IF, IF, 1.26e9, 300e-9, 800e-9)
    write_table(tmp_path / "tones.dat", tones_table())
    with pytest.raises(post.MeasureError):
        post.tones(tmp_path, LO + IF, IF, 1.26e9, 300e-9, 900e-9)
    (tmp_path / "tones_power.dat").unlink()
    with pytest.raises(post.MeasureError):
        post.tones(tmp_path, LO + IF, IF, 1.26e9, 300e-9, 800e-9)


def test_wake_bench_window_follows_ready(tmp_path):
    time = np.arange(0, 2e-6, 10e-12)
    emf = tone(time, 0.02, LO + IF)
    ready = np.where(time > 1.2e-6, 1.8, 0.0)
    # gain is 6 dB low before READY and right after it
    out = np.where(time > 1.2e-6, 0.01 * 10, 0.01 * 5) * np.cos(2 * math.pi * IF * time)
    write_table(tmp_path / "wake.dat", {"time": time, "emf": emf, "ready": ready, "v_i": out})
    found = post.wake(tmp_path, LO + IF, IF, 0.5e-6)
    assert found["ready_us"] == pytest.approx(1.2, abs=1e-4)
    assert found["cg_db"] == pytest.approx(20.0, abs=0.01)


def test_wake_bench_without_ready_fails(tmp_path):
    time = np.arange(0, 1e-6, 10e-12)
    write_table(tmp_path / "wake.dat", {"time": time, "emf": time * 0, "ready": time * 0, "v_i": time * 0})
    with pytest.raises(post.MeasureError):
        post.wake(tmp_path, LO + IF, IF, 0.5e-6)


def idle_table(time, vdd=1.8, common=None, vcm=None, bias=0.8):
    """Bench columns with every pair at the same common mode and no differential part."""
    vcm = np.full_like(time, vdd / 4) if vcm is None else vcm
    common = vcm if common is None else common
    columns = {"time": time, "v(vdd)": np.full_like(time, vdd), "v(xdut.vcm)": vcm,
               "v(xdut.xbias.vbf)": np.full_like(time, bias)}
    for positive, negative in post.IDLE_PAIRS:
        columns[positive] = common + 0.1
        columns[negative] = common - 0.1
    return columns


def test_idle_takes_the_slower_case_in_either_order(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    vcm = np.full_like(time, 0.45)
    fast = 0.45 * (1 - np.exp(-time / 50e-9))
    slow = 0.45 * (1 - np.exp(-time / 150e-9))
    for first, second in ((fast, slow), (slow, fast)):
        write_table(tmp_path / "idle_normal.dat", idle_table(time, common=first, vcm=vcm))
        write_table(tmp_path / "idle_latched.dat", idle_table(time, common=second, vcm=vcm))
        found = post.idle(tmp_path, 0.0)
        assert found["settle_us"] == pytest.approx(-0.150 * math.log(10e-3 / 0.45), abs=3e-3)


def test_idle_recovery_from_vdd_is_timed(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    # held at VDD until 300 ns, then back to vcm with a 50 ns time constant
    late = np.where(time < 300e-9, 1.8, 0.45 + 1.35 * np.exp(-(time - 300e-9) / 50e-9))
    write_table(tmp_path / "idle_normal.dat", idle_table(time))
    write_table(tmp_path / "idle_latched.dat", idle_table(time, common=late))
    found = post.idle(tmp_path, 10e-9)
    expected = 0.300 + 0.050 * math.log(1.35 / 10e-3) - 0.010
    assert found["settle_latched_us"] == pytest.approx(expected, abs=3e-3)
    assert found["settle_normal_us"] == 0.0


def test_idle_fails_a_latched_receiver(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    write_table(tmp_path / "idle_normal.dat", idle_table(time))
    write_table(tmp_path / "idle_latched.dat", idle_table(time, common=np.full_like(time, 1.6)))
    with pytest.raises(post.MeasureError):
        post.idle(tmp_path, 10e-9)


def test_idle_fails_a_dead_bias(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    # every mirror grounded: no bias, every common mode at 0 V
    dead = idle_table(time, common=np.zeros_like(time), bias=0.0)
    write_table(tmp_path / "idle_normal.dat", dead)
    write_table(tmp_path / "idle_latched.dat", dead)
    with pytest.raises(post.MeasureError):
        post.idle(tmp_path, 10e-9)
    # the bias node alone dead, common modes forced right
    write_table(tmp_path / "idle_normal.dat", idle_table(time, bias=0.0))
    with pytest.raises(post.MeasureError):
        post.idle(tmp_path, 10e-9)


def test_idle_fails_vcm_off_a_quarter_of_vdd(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    # 1.2 % high: every common mode follows it, vcm itself is wrong
    write_table(tmp_path / "idle_normal.dat", idle_table(time, vcm=np.full_like(time, 0.4554)))
    write_table(tmp_path / "idle_latched.dat", idle_table(time))
    with pytest.raises(post.MeasureError):
        post.idle(tmp_path, 10e-9)
    # 0.8 % high passes
    write_table(tmp_path / "idle_normal.dat", idle_table(time, vcm=np.full_like(time, 0.4536)))
    assert post.idle(tmp_path, 10e-9)["vcm_error_normal_pct"] == pytest.approx(0.8, abs=1e-6)


def test_idle_fails_a_missing_case(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    write_table(tmp_path / "idle_normal.dat", idle_table(time))
    with pytest.raises(post.MeasureError):
        post.idle(tmp_path, 10e-9)


def test_iip3_bench_in_a_short_window(tmp_path):
    time = np.arange(0, 0.7e-6, 20e-12)
    tone_amplitude, reference_amplitude, gain = 0.06325, 0.004, 15.0
    # tone at -20 dBm incident; IM3 set for an intercept of +5 dBm
    tone_dbm, intercept = post.dbm(tone_amplitude / 2), 5.0
    im3_in = math.sqrt(2 * 50 * 1e-3 * 10 ** ((tone_dbm - 2 * (intercept - tone_dbm)) / 10))
    v_i = (0.002 + tone(time, im3_in * gain, 1e6, 40) + tone(time, reference_amplitude / 2 * gain, 3e6, 10)
           + tone(time, 0.01, 20e6) + tone(time, 0.004, 39e6) + tone(time, 0.001, 19e6))
    columns = {"time": time,
               "emf_tone": tone(time, tone_amplitude, LO + 20e6) + tone(time, tone_amplitude, LO + 39e6),
               "emf_reference": tone(time, reference_amplitude, LO + 3e6),
               "v_i": v_i}
    write_table(tmp_path / "iip3.dat", columns)
    found = post.iip3(tmp_path, LO + 20e6, LO + 39e6, LO + 3e6, 0.15e-6, 0.7e-6)
    assert found["iip3_dbm"] == pytest.approx(intercept, abs=0.01)
    assert found["inband_gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    # a window past the end of the run fails
    with pytest.raises(post.MeasureError):
        post.iip3(tmp_path, LO + 20e6, LO + 39e6, LO + 3e6, 0.15e-6, 0.9e-6)


def test_main_rejects_unknown_bench_and_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.MeasureError):
        post.main(["post.py", "nobench"])
    with pytest.raises(post.MeasureError):
        post.main(["post.py", "tones", "rf_hz=319e6"])
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Harmonic tones
# ------------------------------------------------------------------------------

def hr_tones_table(harmonic, i_db, q_db, emf_amplitude=0.02):
    time = np.arange(0, 0.3e-6, 20e-12)
    incident = emf_amplitude / 2
    return {
        "time": time,
        "emf": tone(time, emf_amplitude, harmonic * LO + IF, 25),
        "v_i": 0.003 + tone(time, incident * 10 ** (i_db / 20), IF, 40) + tone(time, 0.01, 8 * LO),
        "v_q": -0.002 + tone(time, incident * 10 ** (q_db / 20), IF, -50) + tone(time, 0.01, 8 * LO),
    }


@pytest.mark.parametrize("harmonic", [3, 5])
def test_hr_tones_gain_of_i_and_q(tmp_path, harmonic):
    # I and Q unequal in both orders, so a swap shows
    for i_db, q_db in ((-22.0, -28.0), (-28.0, -22.0)):
        write_table(tmp_path / "hr_tones.dat", hr_tones_table(harmonic, i_db, q_db))
        found = post.hr_tones(tmp_path, harmonic, IF, 0.05e-6, 0.3e-6)
        assert found["cg_i_db"] == pytest.approx(i_db, abs=0.01)
        assert found["cg_q_db"] == pytest.approx(q_db, abs=0.01)


def test_hr_tones_gain_is_against_half_the_emf(tmp_path):
    # 1 mV out for a 20 mV EMF: incident wave 10 mV, so -20 dB, not -26 dB
    write_table(tmp_path / "hr_tones.dat", hr_tones_table(3, -20.0, -20.0))
    assert post.hr_tones(tmp_path, 3, IF, 0.05e-6, 0.3e-6)["cg_i_db"] == pytest.approx(-20.0, abs=0.01)


def test_hr_tones_refuses_another_harmonic(tmp_path):
    write_table(tmp_path / "hr_tones.dat", hr_tones_table(5, -22.0, -22.0))
    with pytest.raises(post.MeasureError):
        post.hr_tones(tmp_path, 3, IF, 0.05e-6, 0.3e-6)
    with pytest.raises(post.MeasureError):
        post.hr_tones(tmp_path, 1, IF, 0.05e-6, 0.3e-6)


def test_hr_tones_missing_and_garbled(tmp_path, monkeypatch):
    with pytest.raises(post.MeasureError):
        post.hr_tones(tmp_path, 3, IF, 0.05e-6, 0.3e-6)
    (tmp_path / "hr_tones.dat").write_text("time emf v_i v_q\n0 1 2 3\n2e-11 1 nan 3\n4e-11 1 2 3\n")
    with pytest.raises(post.MeasureError):
        post.hr_tones(tmp_path, 3, IF, 0.05e-6, 0.3e-6)
    columns = hr_tones_table(3, -22.0, -22.0)
    del columns["v_q"]
    write_table(tmp_path / "hr_tones.dat", columns)
    with pytest.raises(post.MeasureError):
        post.hr_tones(tmp_path, 3, IF, 0.05e-6, 0.3e-6)
    # the harmonic comes from the run's parameter, and an unset one fails
    write_table(tmp_path / "hr_tones.dat", hr_tones_table(3, -22.0, -22.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.MeasureError):
        post.main(["post.py", "hr_tones", "harmonic=", "if_hz=4e6", "start=0.05e-6", "stop=0.3e-6"])
