# ------------------------------------------------------------------------------
# test_lump.py  checks of the terminal-resistance lumping script
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "lump.py"
sys.path.insert(0, str(ROOT / "layout"))
import fold  # noqa: E402
import lump  # noqa: E402

PAIR = (CASES / "lump_pair.spice").read_text()
PAIR_RC = (CASES / "lump_pair_rc.spice").read_text()


def run(capacitive, resistive, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(capacitive), str(resistive),
                           str(target)], capture_output=True, text=True)


def elements(text):
    """Element lines as {name: tokens}."""
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1].isalpha()}


# ------------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------------

def test_two_contacts_in_parallel_through_a_strap():
    network = lump.Network(PAIR_RC)
    assert network.resistance(["a__t0", "a__t1"], "a") == pytest.approx(93.5, abs=1e-6)
    assert network.resistance(["a__t0"], "a") == pytest.approx(186.5, abs=1e-6)


def test_unequal_straps_in_both_orders():
    exchange = {"R8 b__n0 b 20": "R8 b__n0 b 60", "R9 b__n1 b 60": "R9 b__n1 b 20"}
    swapped = "\n".join(exchange.get(line, line) for line in PAIR_RC.splitlines())
    for text in (PAIR_RC, swapped):
        network = lump.Network(text)
        assert network.resistance(["b__t0", "b__t1"], "b") == pytest.approx(205 * 245 / 450)
        assert network.resistance(["b__t1", "b__t0"], "b") == pytest.approx(205 * 245 / 450)
    first = lump.Network(PAIR_RC).resistance(["b__t0"], "b")
    second = lump.Network(swapped).resistance(["b__t0"], "b")
    assert (first, second) == pytest.approx((205, 245))


def test_gate_poly_in_parallel():
    network = lump.Network(PAIR_RC)
    assert network.resistance(["g__t0", "g__t1"], "g") == pytest.approx(80)


def test_piece_on_the_port_has_no_resistance():
    assert lump.Network(PAIR_RC).resistance(["c"], "c") == 0


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def test_lumped_netlist(tmp_path):
    target = tmp_path / "lumped.spice"
    result = run(CASES / "lump_pair.spice", CASES / "lump_pair_rc.spice", target)
    assert result.returncode == 0, result.stderr
    found = elements(target.read_text())

    # X0 folds its two fingers, drain on a, and its three resistors lead to
    # the nets the device used to touch
    assert found["X0"][1:5] == ["X0_d", "X0_g", "X0_s", "vss"]
    assert "nf=2" in found["X0"]
    assert found["RX0_d"][1:3] == ["a", "X0_d"]
    assert float(found["RX0_d"][3]) == pytest.approx(93.5)
    assert found["RX0_g"][1:3] == ["g", "X0_g"]
    assert float(found["RX0_g"][3]) == pytest.approx(80)
    assert found["RX0_s"][1:3] == ["b", "X0_s"]
    assert float(found["RX0_s"][3]) == pytest.approx(111.611, abs=1e-3)

    # X2 sits on c's pin, so its source keeps the net
    assert found["X2"][1:5] == ["X2_d", "X2_g", "c", "vss"]
    assert float(found["RX2_d"][3]) == pytest.approx(185.5)
    assert float(found["RX2_g"][3]) == pytest.approx(50)
    assert "RX2_s" not in found

    # capacitances kept on the pins, and nothing else added
    assert found["C0"] == ["C0", "a", "vss", "1.0e-15"]
    assert found["C1"] == ["C1", "g", "b", "2.0e-16"]
    assert sorted(found) == ["C0", "C1", "RX0_d", "RX0_g", "RX0_s", "RX2_d", "RX2_g",
                             "X0", "X2"]


def test_drain_and_source_follow_the_folded_device():
    reordered = PAIR.replace("X0 a g b vss", "X0 b g a vss").replace("X1 b g a vss",
                                                                     "X1 a g b vss")
    text, resistances = lump.lump(reordered, PAIR_RC)
    assert resistances["X0"]["d"] == pytest.approx(111.611, abs=1e-3)
    assert resistances["X0"]["s"] == pytest.approx(93.5)
    assert elements(text)["RX0_d"][1] == "b"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["lump_garbled_rc.spice", "lump_stranded_rc.spice",
                                  "lump_truncated_rc.spice", "missing.spice"])
def test_bad_resistance_extraction_fails(tmp_path, case):
    target = tmp_path / "lumped.spice"
    result = run(CASES / "lump_pair.spice", CASES / case, target)
    assert result.returncode != 0
    assert "lumped" not in result.stdout
    assert not target.exists()


def test_terminal_with_no_path_to_its_port_fails():
    with pytest.raises(fold.NetlistError, match="no resistive path from b__t1"):
        lump.lump(PAIR, (CASES / "lump_stranded_rc.spice").read_text())


def test_bad_capacitance_extraction_fails(tmp_path):
    target = tmp_path / "lumped.spice"
    for case in ("fold_garbled.spice", "missing.spice"):
        assert run(CASES / case, CASES / "lump_pair_rc.spice", target).returncode != 0
    assert not target.exists()


def test_extractions_that_disagree_fail():
    # a third finger on X0 in the capacitance-only extraction alone
    extra = PAIR.replace("X2 a h c", "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15\nX2 a h c")
    with pytest.raises(fold.NetlistError, match="fingers"):
        lump.lump(extra, PAIR_RC)

    # X2 missing from the resistance extraction
    without = "\n".join(line for line in PAIR_RC.splitlines() if not line.startswith("X2"))
    with pytest.raises(fold.NetlistError, match="X2"):
        lump.lump(PAIR, without)

    # different ports
    with pytest.raises(fold.NetlistError, match="ports"):
        lump.lump(PAIR, PAIR_RC.replace(".subckt pair a b c g h vss", ".subckt pair a b c g vss"))
