# ------------------------------------------------------------------------------
# test_model_gain.py  known-answer tests of the model's conversion gain
# ------------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import ModelError  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import gain as gn  # noqa: E402
from model import harmonics as hr  # noqa: E402

VDD = 1.8
PERIOD = 1 / runs.LO_HZ
SLOT = PERIOD / 8
RAMP = 1e-12
G_ON = 0.05                   # S, R_SW = 20 ohm
Z_TIA = 1800 * np.exp(-1j * math.radians(15))
W = math.sqrt(2) / 2
A1 = 0.9745                   # Ershadi, dissertation, Table 2.1
GAMMA = 8 * math.sin(math.pi / 8) ** 2 / math.pi ** 2   # 0.11873, equation 2.36


# ------------------------------------------------------------------------------
# Synthetic block results
# ------------------------------------------------------------------------------

def gate_waves(width=SLOT):
    """Eight gate pulses of the given width, centred in their slots, 1 ps edges."""
    waves = []
    for k in range(8):
        points = [(0.0, 0.0)]
        for period in range(runs.PERIODS + 4):
            middle = runs.WINDOW_S + (period - 1) * PERIOD + (k + 0.5) * SLOT
            up, down = middle - width / 2, middle + width / 2
            points += [(up - RAMP / 2, 0.0), (up + RAMP / 2, VDD), (down - RAMP / 2, VDD), (down + RAMP / 2, 0.0)]
        waves.append(np.array(points))
    time = np.unique(np.concatenate([wave[:, 0] for wave in waves]))
    return time, np.array([np.interp(time, wave[:, 0], wave[:, 1]) for wave in waves])


def make_blocks(width=SLOT, weights_i=(1, W, 0, -W), weights_q=(0, W, 1, W)):
    time, gates = gate_waves(width)
    sweep = np.array([-0.2, 0.0, 0.899, 0.901, VDD, VDD + 0.3])
    conductance = np.tile([0.0, 0.0, 0.0, G_ON, G_ON, G_ON], (8, 1))
    transimpedance = np.diag(np.full(4, Z_TIA))
    outputs = {"I": np.asarray(weights_i, complex) @ transimpedance,
               "Q": np.asarray(weights_q, complex) @ transimpedance}
    return runs.Blocks(time, gates, sweep, conductance, transimpedance, outputs)


def ideal_coefficients():
    """Fundamentals of T / 8 pulses, equation 2.34."""
    k = np.arange(8)
    return (math.sin(math.pi / 8) / math.pi * np.exp(-1j * math.pi * (2 * k + 1) / 8))[:, None]


def db(ratio):
    return 20 * math.log10(ratio)


def copy_cases(folder):
    for path in CASES.glob("model_gain_*.txt"):
        shutil.copy(path, folder / path.name)


# ------------------------------------------------------------------------------
# Eight-path factor
# ------------------------------------------------------------------------------

def test_eight_path_factor_is_a1_for_both_outputs():
    for weights, reference in (([1, W, 0, -W], 0), ([0, W, 1, W], 2)):
        path = hr.path_weights(np.array(weights, complex), np.eye(4))
        assert gn.eight_path_factor(path, reference) == pytest.approx(A1, abs=1e-4)


def test_eight_path_factor_with_a_sign_swapped():
    # TIA 3 entering I with +w: |e^(j pi/8) + w e^(j 3pi/8) + w e^(j 7pi/8)| = sqrt(2)
    # against 2, so a1 falls to 0.9745 / sqrt(2) = 0.6891
    path = hr.path_weights(np.array([1, W, 0, W], complex), np.eye(4))
    assert gn.eight_path_factor(path, 0) == pytest.approx(0.6891, abs=1e-4)


def test_eight_path_factor_takes_the_conjugate_like_the_rejection():
    # complex weights: a1 must equal 2 |L_1| / |h_ref| of the harmonic-rejection part
    weights = np.array([1, 0.7 * np.exp(-0.4j), 0, -0.72 * np.exp(0.3j)])
    path = hr.path_weights(weights, np.eye(4))
    lo = hr.effective_lo(path, ideal_coefficients())
    expected = 2 * abs(lo[0]) / abs(path[0])
    assert gn.eight_path_factor(path, 0) == pytest.approx(expected, rel=1e-9)
    assert gn.eight_path_factor(np.conj(path), 0) != pytest.approx(expected, rel=1e-3)


def test_eight_path_factor_needs_the_reference_path():
    path = hr.path_weights(np.array([0, W, 1, W], complex), np.eye(4))
    with pytest.raises(ModelError):
        gn.eight_path_factor(path, 0)


# ------------------------------------------------------------------------------
# Switches and gap
# ------------------------------------------------------------------------------

def test_gap_factor():
    assert gn.gap_factor(1 / 8) == pytest.approx(1.0)
    # half a slot: sin(pi/16) / sin(pi/8) = 0.5098
    assert gn.gap_factor(1 / 16) == pytest.approx(0.5098, abs=1e-4)


def test_equivalent_pulse_of_a_rectangle():
    # 0.1 T of 50 mS behind 70 ohm: sigma = 1 / 90 ohm, mean 0.1 / 90,
    # fundamental sin(0.1 pi) / (90 pi)
    mean = 0.1 / 90
    fundamental = math.sin(0.1 * math.pi) / (90 * math.pi)
    pulse = gn.equivalent_pulse(mean, fundamental, 70)
    assert pulse.duty == pytest.approx(0.1, rel=1e-6)
    assert pulse.resistance == pytest.approx(20, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 1.2])
def test_equivalent_pulse_refuses_no_pulse(ratio):
    with pytest.raises(ModelError):
        gn.equivalent_pulse(0.01, 0.01 * ratio, 70)


def test_equivalent_pulse_needs_conduction():
    with pytest.raises(ModelError):
        gn.equivalent_pulse(0.0, 0.0, 70)


def test_path_pulse_of_full_slots():
    pulse = gn.path_pulse(make_blocks(), 70)
    assert pulse.duty == pytest.approx(1 / 8, rel=2e-3)
    assert pulse.resistance == pytest.approx(1 / G_ON, rel=1e-2)


def test_path_pulse_with_a_25_ps_gap():
    # pulses 25 ps short: d = (396.8 - 25) / 3174.6 = 0.11713, k_gap = 0.9400, -0.537 dB
    pulse = gn.path_pulse(make_blocks(width=SLOT - 25e-12), 70)
    assert pulse.duty == pytest.approx(0.11713, rel=2e-3)
    assert db(gn.gap_factor(pulse.duty)) == pytest.approx(-0.537, abs=0.01)
    assert pulse.resistance == pytest.approx(1 / G_ON, rel=1e-2)


def test_series_conductance():
    assert gn.series_conductance(np.array([0.05, 0.0]), 70) == pytest.approx([1 / 90, 0.0])


# ------------------------------------------------------------------------------
# Port and input
# ------------------------------------------------------------------------------

def test_thevenin_of_a_tee():
    # 10 ohm, 1 kohm shunt, 20 ohm, source 50 ohm: T = 1000 / 1060, Z = 20 + 1000 || 60
    port = gn.thevenin(1010, 1000, 1000, 1020, 50)
    assert port.transfer == pytest.approx(1000 / 1060)
    assert port.impedance == pytest.approx(20 + 1000 * 60 / 1060)


def test_source_impedance_has_the_block():
    # 100 pF at 319 MHz: -4.989 ohm
    assert gn.source_impedance(gn.rf_hz()) == pytest.approx(50 - 4.9891j, abs=1e-3)


def test_input_impedance():
    # 20 + 0.11873 (30 + 10) = 24.749 ohm; the image term must add, not subtract
    z_in = gn.input_impedance(gn.Pulse(1 / 8, 20.0), 30.0, 10.0)
    assert z_in == pytest.approx(20 + GAMMA * 40)
    assert z_in == pytest.approx(24.749, abs=1e-3)


def test_conversion_gain_against_half_the_emf():
    # a1 Rf / (Rs + Zin) = 0.9745 x 1800 / 100 = 17.541, 24.88 dB (twice equation 2.37)
    port = gn.Port(1.0, 50.0)
    cg = gn.conversion_gain(A1, 1.0, 1800.0, port, 50.0)
    assert cg == pytest.approx(17.541, abs=1e-3)
    assert db(cg) == pytest.approx(24.88, abs=0.01)


def test_pole_from_the_phase():
    assert gn.pole_hz(1800 / (1 + 1j * 4 / 16)) == pytest.approx(16e6)
    with pytest.raises(ModelError):
        gn.pole_hz(1800 * (1 + 0.1j))


# ------------------------------------------------------------------------------
# Whole gain
# ------------------------------------------------------------------------------

def test_gains_of_ideal_blocks():
    # d = 1/8, R_SW = 20: Z_in = 20 + 0.11873 x 20 = 22.375, and
    # cg = 0.9745 x 1800 / 72.375 = 24.236, 27.69 dB, for I and Q alike
    factors = gn.gains(make_blocks(), gn.Port(1.0, 50.0), 20.0, 0.0)
    assert factors["z_in"] == pytest.approx(22.375, abs=0.02)
    for output in ("I", "Q"):
        assert factors[output]["a1"] == pytest.approx(A1, abs=1e-4)
        assert factors[output]["summer"] == pytest.approx(1.0)
        assert db(factors[output]["cg"]) == pytest.approx(27.69, abs=0.02)


def test_gains_with_the_gap():
    # the 25 ps gap costs its k_gap (-0.537 dB) and gains a little from the
    # smaller sin^2 factor of Z_in (0.105 against 0.119 of 20 ohm, 0.28 ohm
    # less on 72.4 ohm, +0.033 dB)
    ideal = gn.gains(make_blocks(), gn.Port(1.0, 50.0), 20.0, 0.0)["I"]["cg"]
    short = gn.gains(make_blocks(width=SLOT - 25e-12), gn.Port(1.0, 50.0), 20.0, 0.0)["I"]["cg"]
    assert db(short) - db(ideal) == pytest.approx(-0.537 + 0.033, abs=0.02)


def test_gains_follow_the_summer_weight():
    # a weight-1 input 5 % low scales I alone, by -0.446 dB (and a1 moves with it)
    low = gn.gains(make_blocks(weights_i=(0.95, W, 0, -W)), gn.Port(1.0, 50.0), 20.0, 0.0)
    ideal = gn.gains(make_blocks(), gn.Port(1.0, 50.0), 20.0, 0.0)
    expected = db(0.95 * low["I"]["a1"] / ideal["I"]["a1"])
    assert db(low["I"]["cg"]) - db(ideal["I"]["cg"]) == pytest.approx(expected, abs=1e-6)
    assert low["Q"]["cg"] == pytest.approx(ideal["Q"]["cg"])


# ------------------------------------------------------------------------------
# Files and failures
# ------------------------------------------------------------------------------

def expected_case_gain():
    """The gain from the hand-written files in tests/cases, worked out here in full."""
    source = 50 + 1 / (2j * math.pi * 319e6 * 100e-12)
    transfer = 1000 / (1010 + source)
    impedance = 1020 - 1000 ** 2 / (1010 + source)
    z_in = 20 + GAMMA * ((20 + 10j) + (2 - 17j))
    return db(A1 * 1800 * abs(transfer) / abs(impedance + z_in))


def test_files_give_the_gain(tmp_path):
    copy_cases(tmp_path)
    figures = gn.evaluate(tmp_path, make_blocks(), table=None)
    assert figures["cg_db"] == pytest.approx(expected_case_gain(), abs=0.02)
    assert figures["cg_q_db"] == pytest.approx(figures["cg_db"], abs=1e-6)
    assert figures["cg_pole_mhz"] == pytest.approx(4 / math.tan(math.radians(15)), rel=1e-6)
    assert figures["cg_gap_db"] == pytest.approx(0, abs=0.01)
    assert all(map(math.isfinite, figures.values()))


def write_sweep(folder, blocks, points=12):
    """A flat sweep that repeats the IF's branch impedance and I output of the hand-written files."""
    frequency = np.geomspace(gn.SWEEP_HZ[0], gn.SWEEP_HZ[1], points)
    output = blocks.outputs["I"][0]
    with open(folder / gn.SWEEP, "w") as stream:
        stream.write("frequency z0 z0 vi vi\n")
        for f in frequency:
            stream.write(f"{f:.9e} 20 10 {output.real:.12e} {output.imag:.12e}\n")


def test_pad_reflection_of_a_matched_shunt():
    # a 100 ohm shunt shared by both ports, with 100 ohm behind it, is 50 ohm at the pad
    assert abs(gn.pad_reflection(100, 100, 100, 100, 100)) == pytest.approx(0, abs=1e-12)
    assert gn.pad_reflection(150, 0, 0, 0, 20) == pytest.approx(0.5)
    assert gn.pad_reflection(50 / 3, 0, 0, 0, 20) == pytest.approx(-0.5)


def test_flat_sweep_gives_the_if_gain_everywhere(tmp_path):
    copy_cases(tmp_path)
    blocks = make_blocks()
    write_sweep(tmp_path, blocks)
    frequency, cg, s11 = gn.curve(tmp_path, blocks)
    assert len(frequency) == 12
    assert np.allclose(cg, expected_case_gain(), atol=0.02)
    z_in = 20 + GAMMA * ((20 + 10j) + (2 - 17j))
    pad = 1010 - 1000 ** 2 / (1020 + z_in)
    assert np.allclose(s11, db(abs((pad - 50) / (pad + 50))), atol=0.1)


def test_sweep_missing_or_short_fails(tmp_path):
    copy_cases(tmp_path)
    blocks = make_blocks()
    with pytest.raises(ModelError, match="missing"):
        gn.curve(tmp_path, blocks)
    write_sweep(tmp_path, blocks, points=4)
    with pytest.raises(ModelError, match="sweep"):
        gn.curve(tmp_path, blocks)


def garble(path):
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[2] = "nan"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def shift_frequency(path):
    path.write_text(path.read_text().replace("3.19000000e+08", "3.15000000e+08", 1))


def rename_column(path):
    path.write_text(path.read_text().replace("z2", "z9", 1))


def latch(path):
    path.write_text(path.read_text().replace("v(t1p) = 4.51000000e-01", "v(t1p) = 1.61000000e+00"))


@pytest.mark.parametrize("name, damage", [
    (gn.PORT, lambda path: path.unlink()),
    (gn.BASEBAND[3], lambda path: path.unlink()),
    (gn.OPERATING_POINT, lambda path: path.unlink()),
    (gn.PORT, garble),
    (gn.PORT, shift_frequency),
    (gn.PORT, lambda path: path.write_text("")),
    (gn.BASEBAND[1], rename_column),
    (gn.BASEBAND[0], lambda path: path.write_text(path.read_text().splitlines()[0] + "\n")),
    (gn.OPERATING_POINT, latch),
])
def test_damaged_results_fail(tmp_path, name, damage):
    copy_cases(tmp_path)
    damage(tmp_path / name)
    with pytest.raises(ModelError):
        gn.evaluate(tmp_path, make_blocks(), table=None)


def test_a_dead_switch_bank_fails(tmp_path):
    copy_cases(tmp_path)
    blocks = make_blocks()
    blocks.conductance = np.zeros_like(blocks.conductance)
    with pytest.raises(ModelError, match="conducts"):
        gn.evaluate(tmp_path, blocks, table=None)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_fields_all_filled(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt rx_tia a b\n.ends\n.subckt rx_rfport pad rf vdd vss\n.ends\n")
    deck = gn.write_deck(tmp_path, header, netlist)
    text = deck.read_text()
    assert "@" not in text
    assert "ac lin 1 3.19e+08 3.19e+08" in text
    assert "ac lin 3 4e+06 6.34e+08" in text
    assert "rx_rfport.spice" not in text
    assert "@" not in (tmp_path / gn.BASEBAND_DECK).read_text()
    assert ".option seed" not in (tmp_path / gn.BASEBAND_DECK).read_text()


def test_a_netlist_without_the_port_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n.SUBCKT rx_tia a b\n.ends\n")
    with pytest.raises(ModelError, match="rx_rfport"):
        gn.write_deck(tmp_path, header, netlist)


def test_a_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nxmissing a b nosuchcell\n.op\n.end\n")
    with pytest.raises(ModelError):
        runs.run_deck(deck, "broken.log", ["nothing.txt"])


def test_a_deck_that_writes_nothing_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError, match="wrote no"):
        runs.run_deck(deck, "quiet.log", ["quiet.txt"])


def test_no_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "any.sp"
    deck.write_text("any\n.end\n")
    with pytest.raises(ModelError, match="not on the path"):
        runs.run_deck(deck, "any.log", [])
