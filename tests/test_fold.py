# ------------------------------------------------------------------------------
# test_fold.py  checks of the finger-folding script
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "fold.py"
sys.path.insert(0, str(ROOT / "layout"))
import fold  # noqa: E402


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(text):
    """MOSFET lines as {name: (nodes, model, parameters)}."""
    found = {}
    for line in text.splitlines():
        if line[:1] in "XxMm" and fold.is_mosfet(line):
            name, nodes, model, parameters = fold.split_element(line, "test")
            found[name] = (nodes, model, {k: float(v) for k, v in parameters.items()})
    return found


def side(device, net):
    """Junction area and perimeter on the side of the given net."""
    nodes, _, parameters = device
    if nodes[0] == net:
        return parameters["ad"], parameters["pd"]
    assert nodes[2] == net
    return parameters["as"], parameters["ps"]


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

def test_fingers_fold_with_sums(tmp_path):
    target = tmp_path / "folded.spice"
    result = run(CASES / "fold_fingers.spice", target)
    assert result.returncode == 0, result.stderr
    assert "6 fingers folded into 2 devices" in result.stdout

    found = devices(target.read_text())
    assert set(found) == {"X0", "X4"}
    nodes, model, parameters = found["X0"]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert nodes[1] == "g" and nodes[3] == "vss"
    assert parameters["w"] == pytest.approx(24)
    assert parameters["l"] == pytest.approx(0.15)
    assert parameters["nf"] == pytest.approx(4)

    # two of the four fingers are written source first; their junctions
    # must land on the same nets as the others'
    assert side(found["X0"], "out") == pytest.approx((5.70, 37.90))
    assert side(found["X0"], "in") == pytest.approx((3.96, 25.32))

    nodes, model, parameters = found["X4"]
    assert parameters["w"] == pytest.approx(4)
    assert parameters["l"] == pytest.approx(0.5)
    assert parameters["nf"] == pytest.approx(2)
    assert parameters["ad"] + parameters["as"] == pytest.approx(2.0)


def test_other_elements_kept(tmp_path):
    target = tmp_path / "folded.spice"
    assert run(CASES / "fold_fingers.spice", target).returncode == 0
    text = target.read_text()
    for line in ("X6 out vss sky130_fd_pr__cap_mim_m3_1 l=28.67 w=28.67",
                 "C0 out vss 1.5e-14", "C1 g out 2.5e-16",
                 ".subckt pair in out g vss", ".ends pair"):
        assert line in text.splitlines()


def test_source_first_finger_gives_the_same_sides():
    text = (CASES / "fold_fingers.spice").read_text().splitlines()
    body = [line for line in text if line.startswith(("X0", "X1", "X2", "X3", "+"))]
    reordered = "\n".join([".subckt pair in out g vss"] + body[2:] + body[:2] + [".ends pair"])
    folded, fingers, count, _ = fold.fold(reordered)
    assert (fingers, count) == (4, 1)
    device = devices(folded)["X2"]
    assert side(device, "out") == pytest.approx((5.70, 37.90))
    assert side(device, "in") == pytest.approx((3.96, 25.32))


def test_devices_that_differ_stay_apart(tmp_path):
    target = tmp_path / "folded.spice"
    result = run(CASES / "fold_apart.spice", target)
    assert result.returncode == 0, result.stderr
    found = devices(target.read_text())
    assert len(found) == 6
    assert all(parameters["w"] == pytest.approx(2) for _, _, parameters in found.values())
    assert "X6 a b vss sky130_fd_pr__res_high_po_2p85 l=14.6" in target.read_text()


def test_multiplier_counts_as_fingers():
    text = (".subckt m a g b vss\n"
            "X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.5 as=0.5 pd=3 ps=3\n"
            ".ends m\n")
    folded, _, _, _ = fold.fold(text)
    _, _, parameters = devices(folded)["X0"]
    assert parameters["w"] == pytest.approx(6)
    assert parameters["nf"] == pytest.approx(3)
    assert parameters["ad"] == pytest.approx(1.5)
    assert "m" not in parameters


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["fold_garbled.spice", "fold_truncated.spice", "missing.spice"])
def test_bad_input_fails(tmp_path, case):
    target = tmp_path / "folded.spice"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert "folded into" not in result.stdout
    assert not target.exists()


def test_text_that_is_no_netlist_fails(tmp_path):
    source = tmp_path / "notes.spice"
    source.write_text("this is not a netlist\n")
    result = run(source, tmp_path / "folded.spice")
    assert result.returncode != 0


def test_missing_size_fails():
    text = ".subckt s a g b vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 ad=1\n.ends s\n"
    with pytest.raises(fold.NetlistError):
        fold.fold(text)


def test_shorted_dummies_are_dropped():
    text = """.subckt pair a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 vss g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X4 b b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
C0 a vss 1f
.ends pair
"""
    folded, fingers, count, others = fold.fold(text)
    found = devices(folded)
    # two fingers of the device, one diode, and the two dummies gone
    assert fingers == 5 and count == 2 and others == 1
    assert found["X0"][2]["w"] == 4
    assert found["X4"][0] == ["b", "b", "vss", "vss"]
