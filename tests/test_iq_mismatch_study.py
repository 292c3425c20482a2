# ------------------------------------------------------------------------------
# test_iq_mismatch_study.py    spread of the main-pair current over samples
# ------------------------------------------------------------------------------

import pytest

from diorite import datasheet
from diorite.measure.tables import MeasureError
from diorite.study import iq_mismatch

from conftest import CASES

TARGET = 9.042e-3


def case_lines():
    return (CASES / "iq_study_values.csv").read_text().splitlines()


def written(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(lines, where, row, value):
    """The case with one value changed, found by its row and place."""
    changed = []
    for line in lines:
        name, place, *rest = line.split(",")
        changed.append(",".join([name, place, value] + rest[1:]) if (name, place) == (row, where) else line)
    assert changed != lines
    return changed


def by_mode(found):
    return {item.mode: item for item in found}


# ------------------------------------------------------------------------------
# Figures against hand calculation
# ------------------------------------------------------------------------------

def test_case_spreads():
    found = by_mode(iq_mismatch.spreads(CASES / "iq_study_values.csv", TARGET, samples=3))
    # low power: errors 1, -1, 2 % (p) and 0, 1, -3 % (n), pooled mean 0
    assert found["lp"].mean == pytest.approx(0, abs=1e-4)
    assert found["lp"].sigma == pytest.approx((16 / 5) ** 0.5, rel=1e-4)
    assert (found["lp"].worst, found["lp"].worst_sample) == (pytest.approx(-3, rel=1e-4), 3)
    # high power: five samples at 2 % and one at 4 %
    assert found["hp"].mean == pytest.approx(14 / 6, rel=1e-4)
    assert found["hp"].sigma == pytest.approx((30 / 9 / 5) ** 0.5, rel=1e-4)
    assert (found["hp"].worst, found["hp"].worst_sample) == (pytest.approx(4, rel=1e-4), 3)
    assert all(item.corner == "tt" and item.samples == 3 and not item.over() for item in found.values())


@pytest.mark.parametrize("row, other", [("main_lp_p", "main_lp_n"), ("main_lp_n", "main_lp_p")])
def test_worst_side_in_either_order(tmp_path, row, other):
    lines = replaced(case_lines(), "tt sample 2", row, "9.49410")
    lines = replaced(lines, "tt sample 2", other, "8.68032")
    found = by_mode(iq_mismatch.spreads(written(tmp_path, lines), TARGET))
    assert (found["lp"].worst, found["lp"].worst_sample) == (pytest.approx(5, rel=1e-4), 2)


@pytest.mark.parametrize("side_p, side_n", [("8.68032", "9.31326"), ("9.31326", "8.68032")])
def test_worst_counts_by_distance(tmp_path, side_p, side_n):
    # -4 % on one side and +3 % on the other, in both orders
    lines = replaced(case_lines(), "tt sample 3", "main_hp_p", side_p)
    lines = replaced(lines, "tt sample 3", "main_hp_n", side_n)
    worst = by_mode(iq_mismatch.spreads(written(tmp_path, lines), TARGET))["hp"].worst
    assert worst == pytest.approx(-4, rel=1e-4)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def shifted(lines, percent):
    """Every current of the case scaled by 1 + percent / 100."""
    scaled = [lines[0]]
    for line in lines[1:]:
        name, where, value, *rest = line.split(",")
        scaled.append(",".join([name, where, f"{float(value) * (1 + percent / 100):.6f}"] + rest))
    return scaled


def test_mean_just_past_its_bound(tmp_path):
    # the high-power mean is 2.333 %, so 0.68 % more puts it at 3.03 %
    found = by_mode(iq_mismatch.spreads(written(tmp_path, shifted(case_lines(), 0.68)), TARGET))
    assert found["hp"].over() == ["mean"]
    assert 3.0 < found["hp"].mean < 3.05


def test_worst_just_past_its_bound(tmp_path):
    lines = replaced(case_lines(), "tt sample 3", "main_lp_n", f"{TARGET * 1e3 * (1 - 0.0801):.6f}")
    found = by_mode(iq_mismatch.spreads(written(tmp_path, lines), TARGET))
    assert "worst" in found["lp"].over()
    lines = replaced(case_lines(), "tt sample 3", "main_lp_n", f"{TARGET * 1e3 * (1 - 0.0799):.6f}")
    assert "worst" not in by_mode(iq_mismatch.spreads(written(tmp_path, lines), TARGET))["lp"].over()


def test_sigma_just_past_its_bound():
    wide = iq_mismatch.Spread("tt", "lp", 200, 0.0, 3.01, 7.0, 1)
    narrow = iq_mismatch.Spread("tt", "lp", 200, 0.0, 2.99, 7.0, 1)
    assert (wide.over(), narrow.over()) == (["sigma"], [])


def test_exit_status_follows_the_bounds(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(iq_mismatch.iq, "target_current", lambda: TARGET)
    assert iq_mismatch.main([str(CASES / "iq_study_values.csv"), "3"]) == 0
    assert iq_mismatch.main([str(written(tmp_path, shifted(case_lines(), 0.68)))]) == 1
    assert "over mean" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        iq_mismatch.spreads(tmp_path / "values.csv", TARGET)


def test_garbled_value_fails(tmp_path):
    lines = replaced(case_lines(), "tt sample 2", "main_hp_n", "9.2x")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        iq_mismatch.spreads(written(tmp_path, lines), TARGET)


def test_missing_side_fails(tmp_path):
    lines = [line for line in case_lines() if not line.startswith("main_hp_n,tt sample 2,")]
    with pytest.raises(MeasureError, match="sample 2 lacks the n side"):
        iq_mismatch.spreads(written(tmp_path, lines), TARGET)


def test_value_outside_a_sample_fails(tmp_path):
    lines = [line.replace("tt sample 1", "tt") for line in case_lines()]
    with pytest.raises(MeasureError, match="not a mismatch sample"):
        iq_mismatch.spreads(written(tmp_path, lines), TARGET)


def test_sample_count_is_held(tmp_path):
    with pytest.raises(MeasureError, match="3 samples, not 200"):
        iq_mismatch.spreads(CASES / "iq_study_values.csv", TARGET, samples=200)


def test_corner_lacking_a_mode_fails(tmp_path):
    lines = [line for line in case_lines() if not line.startswith("main_hp")]
    with pytest.raises(MeasureError, match="lacks a mode"):
        iq_mismatch.spreads(written(tmp_path, lines), TARGET)


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no main-pair current"):
        iq_mismatch.spreads(written(tmp_path, case_lines()[:1]), TARGET)
