# ------------------------------------------------------------------------------
# test_seq.py  checks of the sequencer flow's report reader
# ------------------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402
from reports import ReportError  # noqa: E402


def work_folder(tmp_path):
    """A flow work folder holding the hand-written report excerpts."""
    report_folder, log_folder, result_folder = reports.folders(tmp_path / "flow")
    for folder in (report_folder, log_folder, result_folder):
        folder.mkdir(parents=True)
    (result_folder / "6_final.odb").write_bytes(b"")
    shutil.copy(CASES / "seq_route_drc.rpt", report_folder / "5_route_drc.rpt")
    shutil.copy(CASES / "seq_route.log", log_folder / "5_2_route.log")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"seq_{corner}.rpt", report_folder / f"seq_{corner}.rpt")
    leakage = (CASES / "seq_leakage.rpt").read_text()
    leakage = leakage.replace("LIBERTY", str(CASES / "seq_leakage.lib"))
    (report_folder / "seq_leakage.rpt").write_text(leakage)
    return tmp_path / "flow", report_folder, log_folder, result_folder


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_drc_report_counts_each_violation():
    assert reports.drc_markers(CASES / "seq_route_drc.rpt") == 3


def test_empty_drc_report_is_clean(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert reports.drc_markers(tmp_path / "5_route_drc.rpt") == 0


def test_truncated_drc_report_fails():
    with pytest.raises(ReportError, match="2 violations but 1 boxes"):
        reports.drc_markers(CASES / "seq_route_drc_garbled.rpt")


def test_unparsed_drc_line_fails(tmp_path):
    text = (CASES / "seq_route_drc.rpt").read_text() + "Segmentation fault\n"
    (tmp_path / "5_route_drc.rpt").write_text(text)
    with pytest.raises(ReportError, match="unparsed line"):
        reports.drc_markers(tmp_path / "5_route_drc.rpt")


def test_route_violations_add_antenna_nets(tmp_path):
    _, report_folder, log_folder, _ = work_folder(tmp_path)
    assert reports.route_violations(report_folder, log_folder) == 3 + 1


def test_route_log_against_a_shorter_report_fails(tmp_path):
    _, report_folder, log_folder, _ = work_folder(tmp_path)
    lines = (CASES / "seq_route_drc.rpt").read_text().splitlines()
    (report_folder / "5_route_drc.rpt").write_text("\n".join(lines[:6]) + "\n")
    with pytest.raises(ReportError, match="3 violations, but the DRC report lists 2"):
        reports.route_violations(report_folder, log_folder)


def test_route_log_without_a_final_count_fails(tmp_path):
    _, report_folder, log_folder, _ = work_folder(tmp_path)
    log = (log_folder / "5_2_route.log").read_text()
    (log_folder / "5_2_route.log").write_text(log.replace("DRT-0199", "DRT-0195"))
    with pytest.raises(ReportError, match="final count"):
        reports.route_violations(report_folder, log_folder)


def test_missing_drc_report_fails(tmp_path):
    _, report_folder, log_folder, _ = work_folder(tmp_path)
    (report_folder / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError, match="missing"):
        reports.route_violations(report_folder, log_folder)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worst_slack_takes_the_line_of_its_kind():
    assert reports.worst_slack(CASES / "seq_slow.rpt", "max") == pytest.approx(4.3517)
    assert reports.worst_slack(CASES / "seq_slow.rpt", "min") == pytest.approx(0.6828)


def test_negative_slack_keeps_its_sign():
    assert reports.worst_slack(CASES / "seq_fast.rpt", "min") == pytest.approx(-0.0412)


@pytest.mark.parametrize("text, message", [
    ("worst slack max INF\n", "not finite"),
    ("worst slack max 1.5\nworst slack max 2.5\n", "2 lines"),
    ("worst slack max 1,5\n", "not a number"),
    ("No paths found.\n", "0 lines"),
])
def test_unreadable_slack_fails(tmp_path, text, message):
    (tmp_path / "seq_slow.rpt").write_text(text)
    with pytest.raises(ReportError, match=message):
        reports.worst_slack(tmp_path / "seq_slow.rpt", "max")


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def test_leakage_takes_the_leakage_column_of_the_total():
    assert reports.leakage_watts(CASES / "seq_leakage.rpt") == pytest.approx(1.149134e-6)


def test_leakage_include_draws_the_current_from_vdd(tmp_path):
    work, _, _, _ = work_folder(tmp_path)
    target = tmp_path / "seq_leakage.inc"
    amperes = reports.leakage_include(work, target)
    assert amperes == pytest.approx(1.149134e-6 / 1.95, rel=1e-6)
    sources = [line.split() for line in target.read_text().splitlines()
               if not line.startswith("*")]
    assert len(sources) == 1
    name, positive, negative, kind, value = sources[0]
    assert (name, positive, negative, kind) == ("iseq", "vdd", "0", "dc")
    assert float(value) == pytest.approx(5.893e-7, rel=1e-4)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Total ", "Totals "), "no single total row"),
    (lambda text: text.replace("Leakage", "Leak"), "no power table"),
    (lambda text: text.replace("1.149134e-06", "0.000000e+00"), "not positive"),
])
def test_garbled_power_table_fails(tmp_path, edit, message):
    text = edit((CASES / "seq_leakage.rpt").read_text())
    (tmp_path / "seq_leakage.rpt").write_text(text)
    with pytest.raises(ReportError, match=message):
        reports.leakage_watts(tmp_path / "seq_leakage.rpt")


def test_liberty_without_a_supply_fails(tmp_path):
    text = (CASES / "seq_leakage.lib").read_text().replace("nom_voltage", "voltage")
    (tmp_path / "nokit.lib").write_text(text)
    with pytest.raises(ReportError, match="no nom_voltage"):
        reports.liberty_conditions(tmp_path / "nokit.lib")


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def test_bench_prints_the_three_figures(tmp_path, capsys):
    work, _, _, _ = work_folder(tmp_path)
    assert reports.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 4",
        "setup_slack_ns = 4.3517",
        "hold_slack_ns = -0.0412",
    ]


def test_bench_fails_on_a_missing_report(tmp_path, capsys):
    work, report_folder, _, _ = work_folder(tmp_path)
    (report_folder / "seq_fast.rpt").unlink()
    assert reports.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "seq_fast.rpt is missing" in captured.err


def test_bench_fails_on_a_report_older_than_the_layout(tmp_path, capsys):
    work, report_folder, _, result_folder = work_folder(tmp_path)
    final = (result_folder / "6_final.odb").stat().st_mtime
    os.utime(report_folder / "seq_slow.rpt", (final - 60, final - 60))
    assert reports.main([str(work)]) == 1
    assert "older than" in capsys.readouterr().err


def test_bench_fails_on_a_source_newer_than_the_layout(tmp_path, capsys):
    work, _, _, result_folder = work_folder(tmp_path)
    source = tmp_path / "rx_sequencer.sv"
    source.write_text("")
    final = (result_folder / "6_final.odb").stat().st_mtime
    os.utime(source, (final + 60, final + 60))
    assert reports.main([str(work), "--sources", str(source)]) == 1
    assert "newer than" in capsys.readouterr().err
