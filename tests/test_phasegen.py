# ------------------------------------------------------------------------------
# test_phasegen.py  checks of the phase generator post script
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import phasegen  # noqa: E402

VDD = 1.8
SLOT = 400e-12            # one eighth of the LO period
EDGE = 20e-12             # 0 to 100 % ramp, so 16 ps from 10 to 90 %
STEP = 2e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def ramp_wave(time, intervals):
    """Trapezoid pulses: full swing between each (rise, fall), linear edges."""
    wave = []
    for t in time:
        value = 0.0
        for rise, fall in intervals:
            if rise - EDGE / 2 <= t <= fall + EDGE / 2:
                up = min(1.0, (t - (rise - EDGE / 2)) / EDGE)
                down = min(1.0, ((fall + EDGE / 2) - t) / EDGE)
                value = max(value, min(up, down))
        wave.append(VDD * value)
    return wave


def lo_schedule(gaps, order=range(8), periods=4, start=1e-9, arrivals=1, spacing=20e-9):
    """Pulse intervals per channel: each slot is shortened by the gap before the next pulse."""
    intervals = [[] for _ in range(8)]
    sequence = list(order) * periods
    for arrival in range(arrivals):
        origin = start + arrival * spacing
        for slot, channel in enumerate(sequence):
            rise = origin + slot * SLOT
            fall = rise + SLOT - gaps[slot % len(gaps)]
            intervals[channel].append((rise, fall))
    return intervals


def write_file(path, intervals, stop, header=None):
    time = [i * STEP for i in range(int(stop / STEP))]
    waves = [ramp_wave(time, channel) for channel in intervals]
    names = header or ["time"] + [f"v(lo{k})" for k in range(8)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for i, t in enumerate(time):
            handle.write(" ".join(f"{value:.7e}" for value in [t] + [w[i] for w in waves]) + "\n")
    return path


def figures_of(path):
    time, waves = phasegen.read_waves(str(path))
    return phasegen.measure(time, waves, VDD)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_set_gives_its_gap(tmp_path):
    path = write_file(tmp_path / "clean.txt", lo_schedule([25e-12]), 16e-9)
    figures = figures_of(path)
    assert figures["arrivals"] == 1
    assert figures["order_errors"] == 0
    assert figures["overlaps"] == 0
    assert figures["gap_min_ps"] == pytest.approx(25.0, abs=1.0)
    assert figures["gap_max_ps"] == pytest.approx(25.0, abs=1.0)
    assert figures["duty_min_pct"] == pytest.approx(100 * 375 / 3200, abs=0.1)
    assert figures["edge_max_ps"] == pytest.approx(16.0, abs=1.0)


def test_swapped_phases_are_order_errors(tmp_path):
    order = [0, 1, 3, 2, 4, 5, 6, 7]
    path = write_file(tmp_path / "swap.txt", lo_schedule([25e-12], order=order), 16e-9)
    figures = figures_of(path)
    # 1 -> 3, 3 -> 2 and 2 -> 4 break the order in each of the three judged periods
    assert figures["order_errors"] == 9
    assert figures["overlaps"] == 0


def test_overlapping_set_is_counted(tmp_path):
    gaps = [25e-12, -30e-12, 25e-12, 25e-12, 25e-12, 25e-12, 25e-12, 25e-12]
    path = write_file(tmp_path / "overlap.txt", lo_schedule(gaps), 16e-9)
    figures = figures_of(path)
    assert figures["overlaps"] == 3
    assert figures["gap_min_ps"] == pytest.approx(-30.0, abs=1.0)
    assert figures["gap_max_ps"] == pytest.approx(25.0, abs=1.0)


@pytest.mark.parametrize("gaps", [[10e-12, 35e-12], [35e-12, 10e-12]])
def test_unequal_gaps_give_both_ends(tmp_path, gaps):
    path = write_file(tmp_path / "unequal.txt", lo_schedule(gaps), 16e-9)
    figures = figures_of(path)
    assert figures["gap_min_ps"] == pytest.approx(10.0, abs=1.0)
    assert figures["gap_max_ps"] == pytest.approx(35.0, abs=1.0)


def test_arrivals_and_precharge_are_separated(tmp_path):
    intervals = lo_schedule([25e-12], arrivals=2, spacing=17e-9, start=3e-9)
    for channel in intervals:
        channel.insert(0, (0.5e-9, 1.9e-9))
    path = write_file(tmp_path / "two.txt", intervals, 32e-9)
    figures = figures_of(path)
    assert figures["arrivals"] == 2
    assert figures["precharge_count"] == 1
    assert figures["overlaps"] == 0
    assert figures["order_errors"] == 0


# ------------------------------------------------------------------------------
# Bad input must fail
# ------------------------------------------------------------------------------

def run_script(path):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "phasegen.py"), str(path)],
                          capture_output=True, text=True, env=environment)


def test_good_file_prints_every_figure(tmp_path):
    path = write_file(tmp_path / "clean.txt", lo_schedule([25e-12]), 16e-9)
    result = run_script(path)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert set(names) == set(phasegen.REQUIRED)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = write_file(tmp_path / "garbled.txt", lo_schedule([25e-12]), 16e-9)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_columns_fail(tmp_path):
    header = ["time"] + [f"v(lo{k})" for k in (1, 0, 2, 3, 4, 5, 6, 7)]
    path = write_file(tmp_path / "columns.txt", lo_schedule([25e-12]), 16e-9, header=header)
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_short_arrival_is_counted(tmp_path):
    path = write_file(tmp_path / "short.txt", lo_schedule([25e-12], periods=2), 10e-9)
    figures = figures_of(path)
    assert figures["arrivals"] == 1
    assert figures["short_arrivals"] == 1
    assert "gap_min_ps" not in figures


def test_no_pulses_prints_no_gap(tmp_path):
    path = write_file(tmp_path / "flat.txt", [[] for _ in range(8)], 4e-9)
    result = run_script(path)
    assert result.returncode != 0
    assert "gap_min_ps" not in result.stdout
    assert "order_errors" not in result.stdout
