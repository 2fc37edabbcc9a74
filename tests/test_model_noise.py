# ------------------------------------------------------------------------------
# test_model_noise.py  known-answer tests of the model's noise figure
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
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import ModelError  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import gain as gn  # noqa: E402
from model import harmonics as hr  # noqa: E402
from model import noise as nz  # noqa: E402
from test_model_gain import A1, W, expected_case_gain, make_blocks  # noqa: E402

KT0 = 1.380649e-23 * 290     # J
FOUR_KT0_50 = 4 * KT0 * 50    # 8.006e-19 V^2/Hz


def copy_cases(folder):
    for path in CASES.glob("model_gain_*.txt"):
        shutil.copy(path, folder / path.name)
    for path in CASES.glob("model_noise_*.txt"):
        shutil.copy(path, folder / path.name)


def scale_densities(path, factor):
    lines = []
    for line in path.read_text().splitlines():
        name, value = line.split(" = ")
        if name.startswith("onoise"):
            value = f"{float(value) * factor:.8e}"
        lines.append(f"{name} = {value}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_source_power():
    # 4 k 290 K 50 ohm = 8.006e-19 V^2/Hz, through a port that halves the voltage
    assert nz.source_power(gn.Port(1.0, 50.0)) == pytest.approx(8.006e-19, rel=1e-3, abs=0)
    assert nz.source_power(gn.Port(0.5, 50.0)) == pytest.approx(8.006e-19 / 4, rel=1e-3, abs=0)


def test_signal_power_takes_both_sidebands_and_half_the_emf():
    # cg = 10 against Vs / 2: the EMF reaches the output with 5, twice for the two sidebands
    assert nz.signal_power(10.0) == pytest.approx(2 * FOUR_KT0_50 * 25, rel=1e-9, abs=0)


def test_folding_factor_of_ideal_weights():
    # sum a_n^2 = 1 for the sampled cosine, so Phi = 1 / a1^2 = 1.0530
    for weights, reference in (([1, W, 0, -W], 0), ([0, W, 1, W], 2)):
        path = hr.path_weights(np.array(weights, complex), np.eye(4))
        a1 = gn.eight_path_factor(path, reference)
        assert nz.folding_factor(path, reference, a1) == pytest.approx(1 / A1 ** 2, rel=1e-3)


def test_folding_factor_with_a_sign_swapped():
    # TIA 3 crossed: the same power, a1 down by sqrt(2), so Phi doubles to 2.106
    path = hr.path_weights(np.array([1, W, 0, W], complex), np.eye(4))
    a1 = gn.eight_path_factor(path, 0)
    assert nz.folding_factor(path, 0, a1) == pytest.approx(2 / A1 ** 2, rel=1e-3)


def test_noise_factor():
    assert nz.noise_factor(1.0, 0.0, 1e-18, 0.0, 1e-16) == pytest.approx(1.0)
    # series noise equal to the source's doubles the folded floor: 2 x 1.053
    assert nz.noise_factor(1.053, 1e-18, 1e-18, 0.0, 1e-16) == pytest.approx(2.106)
    # baseband noise equal to the source's at the output adds one
    assert nz.noise_factor(1.0, 0.0, 1e-18, 1e-16, 1e-16) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        nz.noise_factor(1.0, 0.0, 0.0, 1e-16, 1e-16)


def test_mixer_resistance():
    # a branch conducts 1/8 of the time through 70 + 20 ohm: 720 ohm
    assert nz.mixer_resistance(gn.Pulse(1 / 8, 20.0), 70.0) == pytest.approx(720.0)
    with pytest.raises(ModelError):
        nz.mixer_resistance(gn.Pulse(0.0, 20.0), 70.0)


@pytest.mark.parametrize("i, q", [(12.0, 13.5), (13.5, 12.0)])
def test_worse_of_i_and_q(i, q):
    assert nz.worse({"I": i, "Q": q}) == 13.5


# ------------------------------------------------------------------------------
# Device parts
# ------------------------------------------------------------------------------

def test_device_parts_leave_out_their_own_parts():
    found = nz.read_densities(CASES / "model_noise_i.txt", runs.IF_HZ)
    parts = nz.device_parts(found)
    assert set(parts) == {
        "m.xtia0.x7.msky130_fd_pr__nfet_01v8_lvt", "m.xbias.x3.msky130_fd_pr__pfet_01v8",
        "m.xsumi.xmpair_p.msky130_fd_pr__pfet_01v8_lvt", "r.xsumi.xr1p_1.rbody",
        "r.xtia0.x43.x0.rbody", "rrf"}


def test_groups_of_the_case():
    # 30 nV on the TIA device, 10 nV on its resistor, 20 and 40 nV in the summer
    found = nz.read_densities(CASES / "model_noise_i.txt", runs.IF_HZ)
    groups = nz.group_parts(found)
    assert groups["tia_amp"] == pytest.approx(9e-16, rel=1e-6, abs=0)
    assert groups["tia_res"] == pytest.approx(1e-16, rel=1e-6, abs=0)
    assert groups["sum_res"] == pytest.approx(4e-16, rel=1e-6, abs=0)
    assert groups["sum_amp"] == pytest.approx(16e-16, rel=1e-6, abs=0)
    assert groups["bias"] == 0 and groups["other"] == 0


def test_parts_that_miss_the_total_fail():
    found = nz.read_densities(CASES / "model_noise_i.txt", runs.IF_HZ)
    found["onoise_spectrum"] *= 1.1
    with pytest.raises(ModelError, match="sum"):
        nz.group_parts(found)


# ------------------------------------------------------------------------------
# Files and failures
# ------------------------------------------------------------------------------

def expected_case_figure():
    """The noise figure of the hand-written files in tests/cases, worked out here in full."""
    source = 50 + 1 / (2j * math.pi * 319e6 * 100e-12)
    port = FOUR_KT0_50 * abs(1000 / (1010 + source)) ** 2
    series = 5e-10 ** 2 + 4e-10 ** 2
    cg = 10 ** (expected_case_gain() / 20)
    signal = 2 * FOUR_KT0_50 * (cg / 2) ** 2
    return 10 * math.log10((1 + series / port) / A1 ** 2 + 30e-16 / signal)


def test_files_give_the_noise_figure(tmp_path):
    copy_cases(tmp_path)
    figures = nz.evaluate(tmp_path, make_blocks(), table=None)
    assert figures["nf_i_db"] == pytest.approx(expected_case_figure(), abs=0.02)
    assert figures["nf_q_db"] == pytest.approx(figures["nf_i_db"], abs=1e-6)
    assert figures["nf_rm_ohm"] == pytest.approx((gn.read_port(tmp_path).impedance.real + 20) * 8, rel=0.01)


@pytest.mark.parametrize("noisy, worse, better", [("i", "nf_i_db", "nf_q_db"), ("q", "nf_q_db", "nf_i_db")])
def test_files_give_the_worse_output(tmp_path, noisy, worse, better):
    copy_cases(tmp_path)
    scale_densities(tmp_path / f"model_noise_{noisy}.txt", 1.5)
    figures = nz.evaluate(tmp_path, make_blocks(), table=None)
    assert figures[worse] > figures[better] + 1
    assert figures["nf_db"] == figures[worse]


def unread_line(path):
    path.write_text(path.read_text() + "Error: noise analysis stopped\n")


@pytest.mark.parametrize("name, damage", [
    (nz.OUTPUTS["I"], lambda path: path.unlink()),
    (nz.OUTPUTS["Q"], lambda path: path.write_text("")),
    (nz.PORT, lambda path: path.unlink()),
    (nz.SWITCH, lambda path: path.write_text("onoise_spectrum = nan\n")),
    (nz.SWITCH, lambda path: path.write_text("onoise_spectrum = -1e-10\n")),
    (nz.OUTPUTS["I"], unread_line),
    (nz.OUTPUTS["I"], lambda path: path.write_text(path.read_text().replace("4.00000000e+06", "3.19000000e+08"))),
    (nz.OUTPUTS["Q"], lambda path: path.write_text(path.read_text().replace("onoise_spectrum", "inoise_total"))),
    (nz.OPERATING_POINT, lambda path: path.unlink()),
    (gn.PORT, lambda path: path.unlink()),
])
def test_damaged_results_fail(tmp_path, name, damage):
    copy_cases(tmp_path)
    damage(tmp_path / name)
    with pytest.raises(ModelError):
        nz.evaluate(tmp_path, make_blocks(), table=None)


def test_simulate_needs_the_gain_results(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        nz.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "1.8")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_loads_every_branch_with_a_noiseless_mixer(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt rx_tia a b\n.ends\n.subckt rx_rfport pad rf vdd vss\n.ends\n")
    deck = nz.write_deck(tmp_path, header, netlist, 814.4)
    assert "@" not in deck.read_text()
    assert "option sparse" in deck.read_text()
    text = (tmp_path / nz.BASEBAND_DECK).read_text()
    loads = [line for line in text.splitlines() if line.startswith("rmix")]
    assert len(loads) == 8
    assert all(line.split()[3:] == ["814.4", "noisy=0"] for line in loads)
    assert text.rstrip().endswith(".end")
    assert text.index("rmix7") < text.rindex(".end")
