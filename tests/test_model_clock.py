# ------------------------------------------------------------------------------
# test_model_clock.py  clock selection of the model
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError  # noqa: E402
from model import __main__ as bench  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import gain as gn  # noqa: E402

BAND_433 = 1.73568e9


@pytest.fixture(autouse=True)
def default_clock():
    yield
    runs.set_clock(1.26e9)


def test_default_clock_is_315_mhz_lo():
    assert runs.CLOCK_HZ == 1.26e9
    assert runs.LO_HZ == pytest.approx(315e6, rel=1e-12)
    assert gn.rf_hz() == pytest.approx(319e6, rel=1e-12)
    assert gn.upper_hz() == pytest.approx(634e6, rel=1e-12)


def test_433_clock_moves_lo_and_tones():
    runs.set_clock(BAND_433)
    assert runs.LO_HZ == pytest.approx(433.92e6, rel=1e-12)
    assert gn.rf_hz() == pytest.approx(437.92e6, rel=1e-12)
    assert gn.upper_hz() == pytest.approx(871.84e6, rel=1e-12)


def test_deck_carries_the_clock(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    runs.set_clock(BAND_433)
    deck = runs.write_decks(tmp_path, header, netlist, "1.8", "")
    text = deck.read_text()
    assert ".param tclk = {1 / 1.73568e+09}" in text
    # stop time holds the settle window and two periods of the new LO
    stop = runs.WINDOW_S + runs.PERIODS / 433.92e6 + runs.MARGIN_S
    assert f"tran 1p {stop:.6g}" in text


@pytest.mark.parametrize("value", [0, -1.26e9, math.nan, math.inf, "1.26e9", None])
def test_bad_clock_is_refused(value):
    with pytest.raises(ModelError):
        runs.set_clock(value)
    assert runs.CLOCK_HZ == 1.26e9


@pytest.mark.parametrize("argument", ["fast", "0", "-1e9", "nan"])
def test_command_refuses_a_bad_clock(argument, capsys):
    if argument == "fast":
        with pytest.raises(SystemExit) as stopped:
            bench.main(["--clock-hz", argument])
        assert stopped.value.code != 0
    else:
        assert bench.main([f"--clock-hz={argument}"]) == 1
        assert "not a positive frequency" in capsys.readouterr().err
