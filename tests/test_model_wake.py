# ------------------------------------------------------------------------------
# test_model_wake.py  known-answer tests of the model's wake-up time
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from model import ModelError  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import wake  # noqa: E402
from test_model import make_blocks, write_results  # noqa: E402

NS = 1e-9
PERIOD = 1 / wake.SEQUENCER_HZ
LO_START = wake.LO_START / runs.CLOCK_HZ
OMEGA = 2 * math.pi * runs.IF_HZ
ONE_DB = math.log(1 / (1 - 10 ** (-1 / 20)))      # single pole: 2.2188 time constants
TIA_TAU = math.tan(math.radians(15)) / OMEGA      # test_model's TIAs lag 15 degrees at the IF

R_SERIES = 22.9
C0 = 15.7e-12
C_PAD = 0.8e-12


# ------------------------------------------------------------------------------
# Synthetic block results
# ------------------------------------------------------------------------------

def rise(time, start, final, tau):
    """0 before start, then an exponential rise to final."""
    after = np.clip(time - start, 0, None)
    return np.where(time > start, final * (1 - np.exp(-after / tau)), 0.0)


def make_steps(vcm_tau=40 * NS, ib_tau=20 * NS, tia_tau=10 * NS, sum_tau=10 * NS, kick=0.0, kick_tau=50 * NS):
    """Step transient with bias_en at 10 ns and cmfb_en at 810 ns, as {name: trace}."""
    time = np.arange(0, 1410.5, 0.5) * NS
    bias_at, cmfb_at = wake.BIAS_AT_S, wake.BIAS_AT_S + wake.BIAS_RUN_S
    enable = lambda at: np.interp(time, [0, at, at + 0.15 * NS, 1], [0, 0, 1.8, 1.8])  # noqa: E731
    traces = {"v(bias_en)": enable(bias_at), "v(cmfb_en)": enable(cmfb_at)}
    traces["v(vcm)"] = rise(time, bias_at, 0.45, vcm_tau) + kick * np.where(
        time > cmfb_at, np.exp(-np.clip(time - cmfb_at, 0, None) / kick_tau), 0)
    traces["v(xbias.vbf)"] = rise(time, bias_at, 0.78, 10 * NS)
    for k in range(6):
        traces[f"v(ib{k})"] = 1.8 - rise(time, bias_at, 1.18, ib_tau)
    for k in range(4):
        traces[f"v(t{k}p)"] = traces[f"v(t{k}n)"] = rise(time, cmfb_at, 0.45, tia_tau)
    for name in ("i", "q"):
        traces[f"v({name}outp)"] = traces[f"v({name}outn)"] = rise(time, cmfb_at, 0.45, sum_tau)
    for k in range(8):
        traces[f"v(bb{k})"] = np.zeros_like(time)
    return time, traces


def write_steps(folder, time, traces):
    with open(folder / wake.STEPS, "w") as stream:
        stream.write(" ".join(["time"] + wake.NODES) + "\n")
        for row in np.array([time] + [traces[name] for name in wake.NODES]).T:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_probe(path, names, currents):
    with open(path, "w") as stream:
        stream.write(" ".join(["frequency"] + [name for name in names for _ in range(2)]) + "\n")
        values = [wake.PROBE_HZ] + [part for value in currents for part in (value.real, value.imag)]
        stream.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def write_network(folder, series=R_SERIES, c0=C0, pad=C_PAD):
    omega = 2 * math.pi * wake.PROBE_HZ
    write_probe(folder / wake.ON, ["i(vpad)"], [-(1 / series + 1j * omega * 0.5e-12)])
    write_probe(folder / wake.PAD, ["i(vpad)"], [-(1e-6 + 1j * omega * pad)])
    write_probe(folder / wake.C0, [f"i(vs{k})" for k in range(8)], [-1j * omega * c0] * 8)


def write_wake(folder, **options):
    write_results(folder, make_blocks())
    write_steps(folder, *make_steps(**options))
    write_network(folder)


def tia_blocks(taus, resistance=1800.0):
    """Transimpedance with one pole a TIA and ideal summers."""
    diagonal = [resistance / (1 + 1j * OMEGA * tau) for tau in taus]
    transimpedance = np.diag(diagonal).astype(complex)
    weights = {"I": np.array([1, 0.7, 0, -0.7]), "Q": np.array([0, 0.7, 1, 0.7])}
    return transimpedance, {name: weights[name] @ transimpedance for name in weights}


# ------------------------------------------------------------------------------
# Sequencer counts
# ------------------------------------------------------------------------------

def test_counts_of_the_sequencer():
    counts = wake.read_counts()
    assert sorted(counts) == sorted(wake.COUNTS)
    assert all(1 <= value <= 16 for value in counts.values())


def test_counts_from_the_cases():
    assert wake.read_counts(CASES / "model_wake_design.sv") == {"BIAS_CYCLES": 8, "PRECHARGE_CYCLES": 6,
                                                               "SETTLE_CYCLES": 6}
    counts = wake.read_counts(CASES / "model_wake_counts.sv")
    assert counts == {"BIAS_CYCLES": 10, "PRECHARGE_CYCLES": 7, "SETTLE_CYCLES": 1}


@pytest.mark.parametrize("case, message", [
    ("model_wake_missing.sv", "0 parameters SETTLE_CYCLES"),
    ("model_wake_garbled.sv", "PRECHARGE_CYCLES = '4'd6'"),
    ("model_wake_zero.sv", "BIAS_CYCLES = 0 is outside"),
    ("model_wake_wide.sv", "SETTLE_CYCLES = 17 is outside 1 to 16"),
    ("model_wake_twice.sv", "2 parameters BIAS_CYCLES"),
    ("model_wake_counter.sv", "step counter"),
    ("model_wake_absent.sv", "is missing"),
])
def test_damaged_rtl_fails(case, message):
    with pytest.raises(ModelError, match=message):
        wake.read_counts(CASES / case)


# ------------------------------------------------------------------------------
# Settling of the steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, final, tau", [(0.0, 0.45, 40 * NS), (1.8, 0.62, 30 * NS)])
def test_settle_time_of_an_exponential(start, final, tau):
    # |start - final| e^(-t / tau) = 10 mV: 40 ln 45 = 152.3 ns rising, 30 ln 118 = 143.1 ns falling
    time = np.arange(0, 800.5, 0.5) * NS
    values = final + (start - final) * np.exp(-time / tau)
    expected = tau * math.log(abs(start - final) / 0.01)
    assert wake.settle_time(time, values, 0, time[-1]) == pytest.approx(expected, rel=2e-3)


def test_settle_time_still_moving_fails():
    time = np.arange(0, 800.5, 0.5) * NS
    values = 0.45 * (1 - np.exp(-time / (200 * NS)))
    with pytest.raises(ModelError, match="still moving"):
        wake.settle_time(time, values, 0, time[-1])


@pytest.mark.parametrize("vcm_tau, ib_tau", [(40 * NS, 20 * NS), (20 * NS, 40 * NS)])
def test_bias_step_takes_the_slowest_line(vcm_tau, ib_tau):
    steps = wake.step_times(*make_steps(vcm_tau=vcm_tau, ib_tau=ib_tau))
    expected = max(vcm_tau * math.log(45), ib_tau * math.log(118))
    assert steps["bias_s"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("tia_tau, sum_tau", [(10 * NS, 25 * NS), (25 * NS, 10 * NS)])
def test_cmfb_step_takes_the_slowest_amplifier(tia_tau, sum_tau):
    steps = wake.step_times(*make_steps(tia_tau=tia_tau, sum_tau=sum_tau))
    assert steps["cmfb_s"] == pytest.approx(max(tia_tau, sum_tau) * math.log(45), rel=5e-3)


def test_cmfb_step_waits_for_the_vcm_kick():
    # vcm kicked 30 mV up at cmfb_en and back with 50 ns: 50 ln 3 = 54.9 ns
    steps = wake.step_times(*make_steps(kick=0.03))
    assert steps["cmfb_s"] == pytest.approx(50 * NS * math.log(3), rel=5e-3)


# ------------------------------------------------------------------------------
# Precharge network
# ------------------------------------------------------------------------------

def test_network_from_the_probes(tmp_path):
    write_network(tmp_path)
    parts = wake.network(tmp_path)
    assert parts["series_ohm"] == pytest.approx(R_SERIES, rel=1e-9)
    assert parts["c0_f"] == pytest.approx(np.full(8, C0), rel=1e-9)
    assert parts["pad_f"] == pytest.approx(C_PAD, rel=1e-9)


def test_feedback_from_the_admittance():
    transimpedance, _ = tia_blocks([10 * NS, 12 * NS, 10 * NS, 10 * NS])
    for sign in (1, -1):
        resistance, capacitance = wake.feedback(sign * transimpedance)
        assert resistance == pytest.approx(np.full(4, 1800.0), rel=1e-9)
        assert capacitance * resistance == pytest.approx([10 * NS, 12 * NS, 10 * NS, 10 * NS], rel=1e-9)


def test_feedback_lead_fails():
    transimpedance, _ = tia_blocks([10 * NS, -1 * NS, 10 * NS, 10 * NS])
    with pytest.raises(ModelError, match="leads"):
        wake.feedback(transimpedance)


@pytest.mark.parametrize("feedback_f", [0.0, 50e-12])
def test_precharge_single_pole(feedback_f):
    # A negligible DC block leaves one pole, R (C + Cf), after the drive's step through Cf
    # lifts the node by Cf / (C + Cf) of it: 20 ln 45 = 76.1 ns, or 30 ln 30 = 102.0 ns
    capacitance, resistance, level = 100e-12, 200.0, 0.45
    drive = ([0, 0.01 * NS, 2000 * NS], [0, level, level])
    done, slow = wake.precharge(resistance, feedback_f, capacitance, 10.0, drive, 0.0, block_f=1e-16)
    tau = resistance * (capacitance + feedback_f)
    share = feedback_f / (capacitance + feedback_f)
    assert slow == pytest.approx(tau, rel=1e-6)
    assert done == pytest.approx(tau * math.log((1 - share) * level / 0.01), abs=0.3 * NS)


def test_precharge_two_nodes():
    # C and the DC block equal, Rf and the series path equal: the slow mode is
    # (3 + sqrt 5) / 2 R C; the time is checked against a plain Euler integration
    resistance, capacitance, level = 100.0, 100e-12, 0.45
    drive = ([0, 0.01 * NS, 2000 * NS], [level, level, level])
    done, slow = wake.precharge(resistance, 0.0, capacitance, resistance, drive, 0.0, block_f=capacitance)
    assert slow == pytest.approx((3 + math.sqrt(5)) / 2 * resistance * capacitance, rel=1e-6)

    step = 1e-12
    node, block, last = 0.0, 0.0, 0.0
    for index in range(int(400 * NS / step)):
        if max(abs(node - level), abs(block - level)) > 0.01:
            last = (index + 1) * step
        current = (node - block) / resistance
        node += ((level - node) / resistance - current) / capacitance * step
        block += current / capacitance * step
    assert done == pytest.approx(last, abs=0.3 * NS)


def test_precharge_follows_a_late_drive():
    # the same drive 30 ns later finishes 30 ns later
    level = 0.45
    early = wake.precharge(225.0, 40e-12, 126e-12, 73.0, ([0, 0.01 * NS, 1000 * NS], [0, level, level]), 0.0)
    late = wake.precharge(225.0, 40e-12, 126e-12, 73.0,
                          ([0, 30 * NS, 30.01 * NS, 1000 * NS], [0, 0, level, level]), 0.0)
    assert late[0] - early[0] == pytest.approx(30 * NS, abs=0.2 * NS)


# ------------------------------------------------------------------------------
# Baseband settling
# ------------------------------------------------------------------------------

def test_one_pole_settles_in_2_22_time_constants():
    tau = 10 * NS
    assert ONE_DB == pytest.approx(2.2188, abs=1e-4)
    assert wake.settle_within(tau, 0.0) == pytest.approx(ONE_DB * tau, rel=1e-9)
    assert wake.settle_within(0.0, tau) == pytest.approx(ONE_DB * tau, rel=1e-9)
    # one time constant in: 1 - 1/e of the gain, 3.984 dB down
    assert wake.gain_error_db(tau, tau, 0.0) == pytest.approx(-20 * math.log10(1 - math.exp(-1)), rel=1e-9)
    assert wake.gain_error_db(tau, tau, 0.0) == pytest.approx(3.984, abs=1e-3)


def test_two_poles():
    # equal: (1 + t / tau) e^(-t / tau), 4 e^-3 at 3 tau; unequal 10 and 5 ns at 20 ns:
    # (10 e^-2 - 5 e^-4) / 5 = 0.2524, either order
    tau = 10 * NS
    assert wake.gain_error_db(3 * tau, tau, tau) == pytest.approx(-20 * math.log10(1 - 4 * math.exp(-3)), rel=1e-6)
    shortfall = (10 * math.exp(-2) - 5 * math.exp(-4)) / 5
    for first, second in ((10 * NS, 5 * NS), (5 * NS, 10 * NS)):
        assert wake.gain_error_db(20 * NS, first, second) == pytest.approx(-20 * math.log10(1 - shortfall), rel=1e-6)
    assert wake.settle_within(10 * NS, 5 * NS) > wake.settle_within(10 * NS, 0.0)


def test_gain_before_the_lo_reads_the_floor():
    assert wake.gain_error_db(-5 * NS, 10 * NS, 2 * NS) == pytest.approx(60.0)


@pytest.mark.parametrize("slowest", range(4))
def test_slowest_tia_sets_the_lag(slowest):
    taus = [8 * NS] * 4
    taus[slowest] = 12 * NS
    transimpedance, outputs = tia_blocks(taus)
    tia, summer = wake.baseband_lags(transimpedance, outputs)
    assert tia == pytest.approx(12 * NS, rel=1e-9)
    assert summer == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("i_tau, q_tau", [(3 * NS, 1 * NS), (1 * NS, 3 * NS)])
def test_slower_summer_sets_the_lag(i_tau, q_tau):
    transimpedance, outputs = tia_blocks([10 * NS] * 4)
    outputs["I"] = outputs["I"] / (1 + 1j * OMEGA * i_tau)
    outputs["Q"] = outputs["Q"] / (1 + 1j * OMEGA * q_tau)
    assert wake.baseband_lags(transimpedance, outputs)[1] == pytest.approx(3 * NS, rel=1e-9)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

COUNTS = {"BIAS_CYCLES": 8, "PRECHARGE_CYCLES": 6, "SETTLE_CYCLES": 6}


def test_schedule_on_the_counts():
    # bias_en on the third edge after WAKE, cmfb_en 8 cycles on, lo_run 6 more, READY 6 more
    times = wake.schedule(COUNTS, 100 * NS, 50 * NS, 200 * NS, 25 * NS)
    assert times["bias_at"] == pytest.approx(150 * NS)
    assert times["cmfb_at"] == pytest.approx(550 * NS)
    assert times["lo_run"] == pytest.approx(850 * NS)
    assert times["ready"] == pytest.approx(1150 * NS)
    assert times["gain_done"] == pytest.approx(850 * NS + LO_START + 25 * NS)


@pytest.mark.parametrize("cmfb, charge", [(320 * NS, 100 * NS), (100 * NS, 320 * NS)])
def test_late_cmfb_or_precharge_holds_the_gain(cmfb, charge):
    times = wake.schedule(COUNTS, 100 * NS, cmfb, charge, 25 * NS)
    assert times["gain_from"] == pytest.approx(550 * NS + 320 * NS)
    assert times["gain_done"] == pytest.approx(550 * NS + 320 * NS + 25 * NS)


def test_late_bias_delays_the_precharge():
    times = wake.schedule(COUNTS, 500 * NS, 50 * NS, 250 * NS, 25 * NS)
    assert times["precharge_done"] == pytest.approx(150 * NS + 500 * NS + 250 * NS)
    assert times["gain_from"] == pytest.approx(900 * NS)


def test_cycles_needed():
    assert wake.cycles_needed(300 * NS) == 6
    assert wake.cycles_needed(301 * NS) == 7


# ------------------------------------------------------------------------------
# Whole part
# ------------------------------------------------------------------------------

def expected_wake(counts):
    lo_run = (wake.SYNC_FLOPS + 1 + counts[0] + counts[1]) * PERIOD
    return lo_run + LO_START + ONE_DB * TIA_TAU


def test_results_folder_prints_wake_figures(tmp_path):
    # 150 + 400 + 300 ns to lo_run, 2.4 ns to the LO, 2.2188 x 10.66 ns to 1 dB: 0.8760 us
    write_wake(tmp_path)
    figures = wake.evaluate(tmp_path, runs.read_blocks(tmp_path), rtl=CASES / "model_wake_design.sv", table=None)
    assert figures["wake_us"] == pytest.approx(expected_wake((8, 6)) * 1e6, abs=1e-4)
    assert figures["wake_us"] == pytest.approx(0.8760, abs=1e-4)
    assert figures["wake_ready_us"] == pytest.approx(1.15)
    assert figures["ready_error_db"] < 1e-6
    assert figures["wake_tia_tau_ns"] == pytest.approx(TIA_TAU * 1e9, rel=1e-6)
    assert figures["wake_bias_ns"] == pytest.approx(40 * math.log(45), rel=5e-3)


def test_short_settle_count_shows_at_ready(tmp_path):
    # one settle cycle: READY 47.6 ns after the LO starts, e^(-47.6 / 10.66) short, 0.100 dB
    write_wake(tmp_path)
    figures = wake.evaluate(tmp_path, runs.read_blocks(tmp_path), rtl=CASES / "model_wake_counts.sv", table=None)
    shortfall = math.exp(-(PERIOD - LO_START) / TIA_TAU)
    assert figures["ready_error_db"] == pytest.approx(-20 * math.log10(1 - shortfall), rel=1e-6)
    assert figures["ready_error_db"] == pytest.approx(0.100, abs=1e-3)
    assert figures["wake_us"] == pytest.approx(expected_wake((10, 7)) * 1e6, abs=1e-4)


def garble_value(path):
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[2] = "nan(0)"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def rename_column(path):
    path.write_text(path.read_text().replace("v(xbias.vbf)", "v(xbias.vbn)", 1))


def cut_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")


@pytest.mark.parametrize("name, damage", [
    (wake.STEPS, lambda path: path.unlink()),
    (wake.C0, lambda path: path.unlink()),
    (wake.STEPS, rename_column),
    (wake.STEPS, cut_rows),
    (wake.C0, garble_value),
    (wake.ON, lambda path: path.write_text("")),
    (wake.PAD, lambda path: path.write_text(path.read_text().replace("1.000000000000e+06", "2.000000000000e+06"))),
])
def test_damaged_results_fail(tmp_path, name, damage):
    write_wake(tmp_path)
    damage(tmp_path / name)
    with pytest.raises(ModelError):
        wake.evaluate(tmp_path, runs.read_blocks(tmp_path), rtl=CASES / "model_wake_design.sv", table=None)


def test_deck_fields_all_filled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_rfport pad rf vdd vss\n.ends\n")
    deck = wake.write_decks(tmp_path, tmp_path / "header.spice", netlist)
    network = (tmp_path / "model_wake_network.sp").read_text()
    assert "@" not in deck.read_text() and "@" not in network
    assert "tran 1n 1.41e-06 0 2n" in deck.read_text()


def test_a_netlist_without_the_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no port\n")
    with pytest.raises(ModelError, match="rx_rfport"):
        wake.write_decks(tmp_path, tmp_path / "header.spice", netlist)
