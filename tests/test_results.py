# ------------------------------------------------------------------------------
# test_results.py  datasheet table reader
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

LOW  = (35.4, "schematic")
HIGH = (54.1, "schematic")


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_of_a_lower_limit_is_the_least(found):
    assert results.worst({"name": "hr3", "min": 30}, found) == LOW


@pytest.mark.parametrize("found", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_of_an_upper_limit_is_the_greatest(found):
    assert results.worst({"name": "nf", "max": 10}, found) == HIGH


def test_two_values_under_a_two_sided_limit_fail():
    with pytest.raises(results.ResultError):
        results.worst({"name": "iq_gain", "min": -0.5, "max": 0.5}, [LOW, HIGH])


def test_sampled_rows_fold_to_their_corner(tmp_path, monkeypatch):
    spec = tmp_path / "build" / "signoff" / "rx" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'hr3,"ss_cold, 3sigma of 30 samples",35.36,dB,schematic\n'
        'hr3,"ss_cold, 3sigma of 30 samples",54.15,dB,schematic\n'
        "cg,tt,23.87,dB,extracted\n"
        "hr3_cg_i,tt harmonic=3,-24.01,dB,schematic\n")
    monkeypatch.setattr(results, "ROOT", tmp_path)
    values = results.load_values("rx")
    assert sorted(values[("hr3", "ss_cold")]) == [(35.36, "schematic"), (54.15, "schematic")]
    assert values[("cg", "tt")] == [(23.87, "extracted")]
    assert values[("hr3_cg_i", "tt")] == [(-24.01, "schematic")]


def test_limit_text():
    assert results.limit_text({"min": 30, "statistic": "3sigma", "samples": 30}) == "min 30, 3sigma of 30"
    assert results.limit_text({"min": 85, "max": 95}) == "85 to 95"
    assert results.limit_text({"max": 10, "stretch": True}) == "max 10 (stretch)"
    assert results.limit_text({"stretch": True}) == "none (stretch)"


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\ncg,tt,high,dB,extracted\n"])
def test_missing_or_garbled_values_fail(tmp_path, monkeypatch, text):
    spec = tmp_path / "build" / "signoff" / "rx" / "spec"
    spec.mkdir(parents=True)
    if text:
        (spec / "values.csv").write_text(text)
    monkeypatch.setattr(results, "ROOT", tmp_path)
    with pytest.raises(results.ResultError):
        results.load_values("rx")


def test_every_row_has_a_source():
    for name in ("rx", "core", "cross", "band433"):
        rows, _ = results.load_config(name)
        assert all(results.source_text(row) for row in rows)
    with pytest.raises(results.ResultError):
        results.source_text({"name": "x", "figure": "nobench.figure"})


def test_harmonic_rejection_rows_name_the_clock():
    assert results.source_text({"name": "hr3", "figure": "model.hr3_db"}) == "model, clock as in section 3"
    assert results.source_text({"name": "hr3_cg_i", "figure": "hr_tones.cg_i_db"}).endswith("clock as in section 3")
    assert results.source_text({"name": "cg", "figure": "tones.cg_db"}) == "extracted core"
    rows, _ = results.load_config("rx")
    named = {row["name"] for row in rows if "clock as in section 3" in results.source_text(row)}
    assert named == {"hr3", "hr5", "hr3_nominal", "hr5_nominal", "hr3_cg_i", "hr3_cg_q", "hr5_cg_i", "hr5_cg_q"}
