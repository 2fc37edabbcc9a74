# ------------------------------------------------------------------------------
# test_model.py  known-answer tests of the harmonic-rejection model
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError  # noqa: E402
from model import __main__ as bench  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import harmonics as hr  # noqa: E402

VDD = 1.8
PERIOD = 1 / runs.LO_HZ
SLOT = PERIOD / 8
RAMP = 1e-12                  # gate edges, centred on the ideal instants
G_ON = 0.05                   # S
Z_TIA = 1800 * np.exp(-1j * math.radians(15))
IDEAL = math.sqrt(2) / 2


# ------------------------------------------------------------------------------
# Synthetic block results
# ------------------------------------------------------------------------------

def gate_waves(rise=None, fall=None, delay=None):
    """Eight trapezoid gate waveforms over the model's window, with extra rise, fall or whole-pulse delays in s."""
    rise = np.zeros(8) if rise is None else np.asarray(rise, float)
    fall = np.zeros(8) if fall is None else np.asarray(fall, float)
    delay = np.zeros(8) if delay is None else np.asarray(delay, float)
    corners = []
    for k in range(8):
        points = [(0.0, 0.0)]
        for period in range(runs.PERIODS + 4):
            up = runs.WINDOW_S + (period - 1) * PERIOD + k * SLOT + rise[k] + delay[k]
            down = runs.WINDOW_S + (period - 1) * PERIOD + (k + 1) * SLOT + fall[k] + delay[k]
            points += [(up - RAMP / 2, 0.0), (up + RAMP / 2, VDD), (down - RAMP / 2, VDD), (down + RAMP / 2, 0.0)]
        corners.append(np.array(points))
    time = np.unique(np.concatenate([wave[:, 0] for wave in corners]))
    return time, np.array([np.interp(time, wave[:, 0], wave[:, 1]) for wave in corners])


def baseband(weights_i=None, weights_q=None, gains=None):
    """Transimpedance matrix and summer outputs for given summer weights and TIA gain factors."""
    weights_i = np.array([1, IDEAL, 0, -IDEAL]) if weights_i is None else np.asarray(weights_i, complex)
    weights_q = np.array([0, IDEAL, 1, IDEAL]) if weights_q is None else np.asarray(weights_q, complex)
    gains = np.ones(4) if gains is None else np.asarray(gains, complex)
    transimpedance = np.diag(Z_TIA * gains)
    return transimpedance, {"I": weights_i @ transimpedance, "Q": weights_q @ transimpedance}


def make_blocks(rise=None, fall=None, delay=None, switch_gains=None, **options):
    time, gates = gate_waves(rise, fall, delay)
    sweep = np.array([-0.2, 0.0, VDD, VDD + 0.3])
    conductance = np.tile([0.0, 0.0, G_ON, G_ON], (8, 1))
    if switch_gains is not None:
        conductance *= np.asarray(switch_gains)[:, None]
    transimpedance, outputs = baseband(**options)
    return runs.Blocks(time, gates, sweep, conductance, transimpedance, outputs)


def write_table(path, scale, names, columns):
    with open(path, "w") as stream:
        stream.write(" ".join([scale] + names) + "\n")
        for row in np.array(columns).T:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_results(folder, blocks):
    """The files that the block deck writes, in ngspice's formats."""
    names = [f"v(lo{k})" for k in range(8)]
    write_table(folder / runs.GATES, "time", names, [blocks.time, *blocks.gates])
    names = [f"i(vs{k})" for k in range(8)]
    write_table(folder / runs.SWITCHES, "v-sweep", names, [blocks.sweep, *(blocks.conductance * runs.SWEEP_V)])
    branch = np.zeros(4) if blocks.branch is None else blocks.branch
    for pair, name in enumerate(runs.BASEBAND):
        inputs = np.zeros(4, complex)
        inputs[pair] = branch[pair]
        values = [*blocks.transimpedance[:, pair], blocks.outputs["I"][pair], blocks.outputs["Q"][pair], *inputs]
        columns = [[runs.IF_HZ]] + [[part] for value in values for part in (value.real, value.imag)]
        names = [name for name in ["t0", "t1", "t2", "t3", "vi", "vq", "z0", "z1", "z2", "z3"] for _ in range(2)]
        write_table(folder / name, "frequency", names, columns)
    lines = ["v(vcm) = 4.50e-01"] + [f"v({node}) = 4.51e-01" for node in runs.OUTPUT_NODES]
    (folder / runs.OPERATING_POINT).write_text("\n".join(lines) + "\n")
    write_port(folder, blocks.port)


def write_port(folder, port=None):
    """The RF node's view as the switch circuit's AC sweeps write it; an ideal source by default."""
    order = runs.ORDER
    if port is None:
        port = hr.Thevenin(np.ones(2 * order + 1, complex), np.zeros(2 * order + 1, complex))
    for name, first, side in ((runs.PORT[0], runs.IF_HZ, slice(order, None)),
                              (runs.PORT[1], runs.LO_HZ - runs.IF_HZ, slice(order - 1, None, -1))):
        transfer, impedance = port.transfer[side], port.impedance[side]
        if first != runs.IF_HZ:
            transfer, impedance = np.conj(transfer), np.conj(impedance)
        frequency = first + runs.LO_HZ * np.arange(len(transfer))
        columns = [frequency, transfer.real, transfer.imag, impedance.real, impedance.imag]
        write_table(folder / name, "frequency", ["v(rfa)", "v(rfa)", "v(rfb)", "v(rfb)"], columns)


def run_model(folder):
    """The harmonic-rejection results of a mismatch sample, with no nominal-only parts."""
    return subprocess.run([sys.executable, "-m", "model", "--results", str(folder), "--sample"], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------
# Ershadi, dissertation, section 2.4.2: the sampled cosine and sine have
# a1 = b1 = 0.9745 (equations 2.17 and 2.18) and no third or fifth harmonic.
# A unit pulse one slot wide has harmonics of amplitude 2 sin(n pi / 8) / (n pi),
# and a branch pair (k and k + 4, opposite signs) doubles them.

A1 = 0.9745


def db(ratio):
    return 20 * math.log10(ratio)


def test_dissertation_coefficient():
    a1 = (2 * (2 - math.sqrt(2)) * math.sin(math.pi / 8) + 2 * math.sqrt(2) * math.sin(3 * math.pi / 8)) / math.pi
    assert a1 == pytest.approx(A1, abs=1e-4)


def test_ideal_weights_and_phases_reject_above_60_db():
    figures = bench.evaluate(make_blocks())
    for name in ("hr3_i_db", "hr3_q_db", "hr5_i_db", "hr5_q_db"):
        assert figures[name] > 60


def test_design_ratio_alone():
    # 12/17 for sqrt(2)/2: the pair error (w' - w) (p1 - p5 - p3 + p7) cancels at the
    # fundamental's phase and leaves |S3| = 2 |1 - sqrt(2) w'| against |S1| = 2 (1 + sqrt(2) w'),
    # so HR3 = 3 sin(pi/8) / sin(3 pi/8) x 1.99827 / 0.00173, about 63.1 dB
    w = 12 / 17
    figures = bench.evaluate(make_blocks(weights_i=[1, w, 0, -w], weights_q=[0, w, 1, w]))
    ratio = 3 * math.sin(math.pi / 8) / math.sin(3 * math.pi / 8)
    expected = db(ratio * (1 + math.sqrt(2) * w) / (1 - math.sqrt(2) * w))
    assert figures["hr3_db"] == pytest.approx(expected, abs=0.5)


def test_one_weight_one_percent_high():
    # I's weight for TIA 1 at 1.01 w: error 0.01 w (p1 - p5), harmonic n of amplitude
    # 0.01 x 0.7071 x 4 sin(n pi/8) / (n pi): 0.0027727 at n = 3, 0.0016636 at n = 5.
    # HR3 = 0.9745 / 0.0027727 = 351.5, 50.92 dB; HR5 = 0.9745 / 0.0016636 = 585.8, 55.35 dB
    figures = bench.evaluate(make_blocks(weights_i=[1, 1.01 * IDEAL, 0, -IDEAL]))
    assert figures["hr3_i_db"] == pytest.approx(50.92, abs=0.5)
    assert figures["hr5_i_db"] == pytest.approx(55.35, abs=0.5)
    assert figures["hr3_q_db"] > 60
    assert figures["hr3_db"] == figures["hr3_i_db"]
    assert figures["hr3_sum_db"] == pytest.approx(50.92, abs=0.5)
    assert figures["hr3_lo_db"] > 60
    assert figures["hr3_tia_db"] > 60


def test_one_tia_gain_one_percent_high():
    # the same error as a weight, 50.92 dB, but charged to the TIA
    figures = bench.evaluate(make_blocks(gains=[1, 1.01, 1, 1]))
    assert figures["hr3_i_db"] == pytest.approx(50.92, abs=0.5)
    assert figures["hr3_tia_db"] == pytest.approx(50.92, abs=0.5)
    assert figures["hr3_sum_db"] > 60
    assert figures["hr3_lo_db"] > 60
    assert figures["tia_gain_sigma_pct"] == pytest.approx(0.5, abs=0.01)


def test_late_falling_edge():
    # path 0 ends 10 ps late: a sliver 10 ps wide, harmonics 2 x 10 ps / T = 0.0063,
    # so HR3 = HR5 = 0.9745 / 0.0063 = 154.7, 43.79 dB, in I only (path 0 weighs 0 in Q)
    figures = bench.evaluate(make_blocks(fall=[10e-12, 0, 0, 0, 0, 0, 0, 0]))
    expected = db(A1 / (2 * 10e-12 / PERIOD))
    assert expected == pytest.approx(43.79, abs=0.01)
    assert figures["hr3_i_db"] == pytest.approx(expected, abs=0.5)
    assert figures["hr5_i_db"] == pytest.approx(expected, abs=0.5)
    assert figures["hr3_q_db"] > 60
    assert figures["hr3_lo_db"] == pytest.approx(expected, abs=0.5)
    assert figures["hr3_pg_db"] == pytest.approx(expected, abs=0.5)
    assert figures["hr3_sw_db"] > 60


def test_one_switch_one_percent_stronger():
    # path 0 conducts 1 % more: error 0.01 p0, harmonic 3 of amplitude
    # 0.01 x 2 sin(3 pi/8) / (3 pi) = 0.0019605, so HR3 = 0.9745 / 0.0019605 = 497, 53.93 dB
    gains = np.ones(8)
    gains[0] = 1.01
    figures = bench.evaluate(make_blocks(switch_gains=gains))
    assert figures["hr3_i_db"] == pytest.approx(53.93, abs=0.5)
    assert figures["hr3_sw_db"] == pytest.approx(53.93, abs=0.5)
    assert figures["hr3_pg_db"] > 60
    assert figures["hr3_tia_db"] > 60


def test_one_degree_late_path():
    # path 2 delayed by 1 degree of the LO: error p2(t - tau) - p2(t), of amplitude
    # 2 sin(n pi/8) / (n pi) x 2 sin(n phi / 2): 0.196052 x 0.052354 = 0.010264 at n = 3,
    # so HR3 = 0.9745 / 0.010264 = 94.9, 39.55 dB, in Q only
    delay = np.zeros(8)
    delay[2] = PERIOD / 360
    figures = bench.evaluate(make_blocks(delay=delay))
    assert figures["hr3_q_db"] == pytest.approx(39.55, abs=0.5)
    assert figures["hr5_q_db"] == pytest.approx(39.55, abs=0.5)
    assert figures["hr3_i_db"] > 60
    spread = np.std(np.r_[np.full(7, -1 / 8), 7 / 8] * PERIOD / 360, ddof=1) * 1e12
    assert figures["lo_delay_sigma_ps"] == pytest.approx(spread, rel=0.02)


def test_upper_tone_takes_the_conjugate_coefficient():
    # paths 1 and 5 late by tau turn the third harmonic by +3 w tau on its way down
    # (the conjugate), so a TIA 1 phase of -3 w tau cancels it there and leaves HR5 finite.
    # With the other sign the two would add to 6 w tau.
    tau = 5e-12
    turn = 3 * 2 * math.pi * runs.LO_HZ * tau
    delay = np.zeros(8)
    delay[[1, 5]] = tau
    figures = bench.evaluate(make_blocks(delay=delay, gains=[1, np.exp(-1j * turn), 1, 1]))
    assert figures["hr3_i_db"] > 60
    assert figures["hr5_i_db"] < 50


# ------------------------------------------------------------------------------
# Worse of I and Q
# ------------------------------------------------------------------------------

SMALL = 1.002 * IDEAL
LARGE = 1.01 * IDEAL


@pytest.mark.parametrize("options, worse, better", [
    ({"weights_i": [1, LARGE, 0, -IDEAL], "weights_q": [0, IDEAL, 1, SMALL]}, "i", "q"),
    ({"weights_i": [1, SMALL, 0, -IDEAL], "weights_q": [0, IDEAL, 1, LARGE]}, "q", "i"),
])
def test_worse_of_i_and_q(options, worse, better):
    figures = bench.evaluate(make_blocks(**options))
    for n in (3, 5):
        assert figures[f"hr{n}_{worse}_db"] < figures[f"hr{n}_{better}_db"] - 3
        assert figures[f"hr{n}_db"] == figures[f"hr{n}_{worse}_db"]


# ------------------------------------------------------------------------------
# Summer weights from the block runs
# ------------------------------------------------------------------------------

def test_summer_weights_undo_crosstalk():
    transimpedance = np.diag([1800, 1790, 1810, 1805]).astype(complex)
    transimpedance[1, 0] = 0.3 + 0.1j
    transimpedance[3, 2] = -0.2j
    weights = np.array([1, 0.70, 0.001, -0.71])
    found = hr.summer_weights(transimpedance, weights @ transimpedance)
    assert np.allclose(found, weights, atol=1e-12)


# ------------------------------------------------------------------------------
# Files and failures
# ------------------------------------------------------------------------------

def test_results_folder_prints_figures(tmp_path):
    write_results(tmp_path, make_blocks(weights_i=[1, 1.01 * IDEAL, 0, -IDEAL]))
    done = run_model(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["hr3_db"]) == pytest.approx(50.92, abs=0.5)
    assert float(lines["hr5_db"]) == pytest.approx(55.35, abs=0.5)
    assert "hr3_i_db" in lines and "hr3_q_db" in lines


def garble_value(path):
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[3] = "nan(0)"
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def swap_header(path):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(lo1)", "v(lo9)")
    path.write_text("\n".join(lines) + "\n")


def latch_output(path):
    path.write_text(path.read_text().replace("v(t2n) = 4.51e-01", "v(t2n) = 1.45e+00"))


def cut_rows(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")


@pytest.mark.parametrize("name, damage", [
    (runs.BASEBAND[2], lambda path: path.unlink()),
    (runs.GATES, lambda path: path.unlink()),
    (runs.OPERATING_POINT, lambda path: path.unlink()),
    (runs.SWITCHES, garble_value),
    (runs.GATES, swap_header),
    (runs.GATES, cut_rows),
    (runs.BASEBAND[0], lambda path: path.write_text("")),
    (runs.OPERATING_POINT, latch_output),
])
def test_damaged_results_fail(tmp_path, name, damage):
    write_results(tmp_path, make_blocks())
    damage(tmp_path / name)
    done = run_model(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "model:" in done.stderr


def test_unsettled_lo_fails():
    time, gates = gate_waves()
    drift = time > runs.WINDOW_S + PERIOD
    gates[3, drift] = 0
    blocks = make_blocks()
    blocks.time, blocks.gates = time, gates
    with pytest.raises(ModelError, match="settling"):
        bench.evaluate(blocks)


def test_no_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_DIR"):
        runs.run_from_environment()


def test_deck_fields_all_filled(tmp_path):
    deck = runs.write_decks(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "1.62", "7")
    text = deck.read_text()
    assert "@" not in text
    assert "dc vgate -0.200 1.920 5m" in text
    assert ".option seed=1007" in (tmp_path / "model_switches.sp").read_text()
    assert ".option seed=2007" in (tmp_path / "model_baseband.sp").read_text()
    runs.write_decks(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "1.8", "")
    assert ".option seed" not in (tmp_path / "model_baseband.sp").read_text()


# ------------------------------------------------------------------------------
# Shared RF node
# ------------------------------------------------------------------------------

def port_view(transfer, impedance):
    """A Thevenin view from functions of frequency, over the model's harmonics."""
    order = runs.ORDER
    frequency = np.arange(-order, order + 1) * runs.LO_HZ + runs.IF_HZ
    return hr.Thevenin(np.array([transfer(f) for f in frequency], complex),
                       np.array([impedance(f) for f in frequency], complex))


def path_waves(blocks):
    volts = hr.gate_samples(blocks.time, blocks.gates, runs.WINDOW_S, PERIOD, runs.PERIODS)
    return hr.path_conductance(volts, blocks.sweep, blocks.conductance)


def test_ideal_source_leaves_the_coefficients():
    waves = path_waves(make_blocks(delay=[0, 3e-12, 0, 0, -2e-12, 0, 0, 0]))
    ideal = port_view(lambda f: 1, lambda f: 0)
    found = hr.rf_node_coefficients(waves, runs.PERIODS, ideal)
    assert np.allclose(found, hr.fourier(waves), rtol=1e-9, atol=1e-12)


def test_weak_ripple_sees_the_divider():
    # g(t) = g0 + 2 g1 cos(n w t + phi) on one path, for n = 1, 3 and 5 at once.
    # To first order in g1 the tone drives V_n = T_n / (1 + g0 Z_n), the ripple
    # brings it down to the IF, and the IF current divides again by 1 + g0 Z_0:
    # c_n = conj(g1 exp(-j phi) T_n / ((1 + g0 Z_n) (1 + g0 Z_0))). Z and T differ
    # at every harmonic and between the two signs of m, so an index or sign slip shows.
    g0, g1 = 0.02, 1e-7
    phases = {1: 0.3, 3: -1.1, 5: 2.0}
    angle = 2 * math.pi * np.arange(hr.SAMPLES * runs.PERIODS) / hr.SAMPLES
    waves = np.zeros((8, len(angle)))
    waves[3] = g0 + sum(2 * g1 * np.cos(n * angle + phi) for n, phi in phases.items())

    def impedance(f):
        return 70 / (1 + 2j * math.pi * f * 70 * 0.5e-12) + 20j * f / 1e9

    def transfer(f):
        return 1 / (1 + 2j * math.pi * f * 50 * 0.5e-12)

    found = hr.rf_node_coefficients(waves, runs.PERIODS, port_view(transfer, impedance))
    for column, n in enumerate(hr.HARMONICS):
        f = n * runs.LO_HZ + runs.IF_HZ
        divider = (1 + g0 * impedance(f)) * (1 + g0 * impedance(runs.IF_HZ))
        expected = np.conj(g1 * np.exp(-1j * phases[n]) * transfer(f) / divider)
        assert found[3, column] == pytest.approx(expected, rel=1e-4)
    assert np.abs(np.delete(found, 3, axis=0)).max() == 0


def test_source_resistance_divides_each_pulse():
    # non-overlapping pulses under a resistive source: each path conducts alone,
    # so g becomes g / (1 + g R), a factor 1 / (1 + 0.05 x 70) = 0.2222
    waves = path_waves(make_blocks())
    found = hr.rf_node_coefficients(waves, runs.PERIODS, port_view(lambda f: 1, lambda f: 70))
    ratio = np.abs(found[:, 0]) / np.abs(hr.fourier(waves)[:, 0])
    assert ratio == pytest.approx(np.full(8, 1 / (1 + G_ON * 70)), rel=2e-3)


def test_rf_node_view_is_read_with_its_signs(tmp_path):
    # a one-path fixture read back through the files gives the same as the view itself
    view = port_view(lambda f: 0.5 - 0.2j * f / 1e9, lambda f: 60 + 30j * f / 1e9)
    write_results(tmp_path, make_blocks())
    write_port(tmp_path, view)
    read = runs.read_blocks(tmp_path).port
    assert np.allclose(read.transfer, view.transfer) and np.allclose(read.impedance, view.impedance)


def test_rf_node_moves_the_rejection(tmp_path):
    # with a late falling edge, a 70 ohm source changes the rejection against the
    # ideal source, and the ideal source's figure stays the hand figure
    blocks = make_blocks(fall=[10e-12, 0, 0, 0, 0, 0, 0, 0])
    blocks.port = port_view(lambda f: 1 / (1 + 2j * math.pi * f * 20e-12), lambda f: 70)
    figures = bench.evaluate(blocks)
    expected = db(A1 / (2 * 10e-12 / PERIOD))
    assert figures["hr3_ideal_source_db"] == pytest.approx(expected, abs=0.5)
    assert abs(figures["hr3_db"] - figures["hr3_ideal_source_db"]) > 0.01


@pytest.mark.parametrize("damage", [
    lambda path: path.unlink(),
    garble_value,
    cut_rows,
    lambda path: path.write_text(path.read_text().replace("v(rfb)", "v(rfc)")),
])
def test_damaged_rf_node_view_fails(tmp_path, damage):
    write_results(tmp_path, make_blocks())
    damage(tmp_path / runs.PORT[1])
    done = run_model(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "model:" in done.stderr


def test_rf_node_view_too_short_fails():
    with pytest.raises(ModelError):
        hr.thevenin(np.ones((2, 4)), np.ones((2, 3)))
    with pytest.raises(ModelError):
        hr.thevenin(np.ones((2, 10)), np.ones((2, 8)))
    with pytest.raises(ModelError):
        hr.thevenin(np.full((2, 10), np.nan), np.ones((2, 9)))


# ------------------------------------------------------------------------------
# TIA input impedance
# ------------------------------------------------------------------------------

def test_branch_impedance_divides_each_path():
    # a path alone under an ideal source: I_0 = g_-n - g_0 z I_0, so every
    # coefficient divides by 1 + g_0 z, with g_0 = G_ON / 8 and z its own pair's
    waves = path_waves(make_blocks())
    branch = np.array([10.0, 20.0, 30.0, 40.0])
    found = hr.rf_node_coefficients(waves, runs.PERIODS, None, branch)
    expected = 1 / (1 + G_ON / 8 * np.tile(branch, 2))
    assert np.abs(found[:, 0] / hr.fourier(waves)[:, 0]) == pytest.approx(expected, rel=2e-3)
    assert np.abs(found[:, 2] / hr.fourier(waves)[:, 2]) == pytest.approx(expected, rel=2e-3)


def test_one_pair_with_a_higher_input_impedance():
    # z1 = 1.616 ohm against 0 takes 1 % off paths 1 and 5 (g_0 z = 0.0101), the
    # same error as TIA 1 one percent low, so HR3 of I reads about 50.9 dB, charged to the TIAs
    blocks = make_blocks()
    blocks.branch = np.array([0, (1 / 0.99 - 1) / (G_ON / 8), 0, 0], complex)
    figures = bench.evaluate(blocks)
    assert figures["hr3_i_db"] == pytest.approx(50.92, abs=0.5)
    assert figures["hr3_tia_db"] == pytest.approx(50.92, abs=0.5)
    assert figures["hr3_lo_db"] > 60
    assert figures["hr3_ideal_source_db"] > 60


def test_branch_impedance_is_read_per_pair(tmp_path):
    blocks = make_blocks()
    blocks.branch = np.array([19.0 + 13j, 22.3 + 12.8j, 19.1 + 13j, 22.2 + 12.7j])
    write_results(tmp_path, blocks)
    assert runs.read_blocks(tmp_path).branch == pytest.approx(blocks.branch)


def test_branch_impedance_must_be_finite():
    waves = path_waves(make_blocks())
    with pytest.raises(ModelError):
        hr.rf_node_coefficients(waves, runs.PERIODS, None, [1.0, np.nan, 1.0, 1.0])
    with pytest.raises(ModelError):
        hr.rf_node_coefficients(waves, runs.PERIODS, None, [1.0, 1.0])
