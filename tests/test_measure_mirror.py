# ------------------------------------------------------------------------------
# test_measure_mirror.py    mirror post script on hand-made logs
# ------------------------------------------------------------------------------

import pytest

from diorite.measure import mirror
from diorite.measure.tables import MeasureError


def log(i_out1="200", i_in="50", nominal="4", drop=(), extra=""):
    values = {"nominal_ratio": nominal, "i_in_ua": i_in, "i_out1_ua": i_out1, "i_out2_ua": "50",
              "i_out3_ua": "50", "diode_v": "0.604"}
    lines = ["Circuit: reference mirror", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name} = {value}" for name, value in values.items() if name not in drop]
    return "\n".join(lines) + "\n" + extra


def figures(text):
    return mirror.figures(mirror.printed(text))


# ------------------------------------------------------------------------------
# Figures near the limits
# ------------------------------------------------------------------------------
# The ratio row allows 1 % and the mismatch row +-2 %; signoff judges them,
# and these cases show the figures land on the right side of each.

@pytest.mark.parametrize("i_out1, error", [
    ("202.02", 1.01),
    ("197.98", 1.01),
    ("201.98", 0.99),
    ("198.02", 0.99),
    ("200",    0.0),
])
def test_ratio_error_near_its_limit(i_out1, error):
    assert figures(log(i_out1))["ratio_error_pct"] == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("i_out1, deviation", [
    ("204.02", 2.01),
    ("195.98", -2.01),
    ("203.98", 1.99),
    ("196.02", -1.99),
])
def test_deviation_keeps_its_sign(i_out1, deviation):
    assert figures(log(i_out1))["ratio_deviation_pct"] == pytest.approx(deviation, abs=1e-9)


def test_ratio_uses_the_input_current():
    assert figures(log("100", i_in="25"))["ratio_error_pct"] == pytest.approx(0, abs=1e-12)
    assert figures(log("200", i_in="25"))["ratio_error_pct"] == pytest.approx(100)


def test_ratio_uses_the_nominal_ratio():
    assert figures(log("100", nominal="2"))["ratio_error_pct"] == pytest.approx(0, abs=1e-12)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", mirror.NAMES)
def test_missing_value_fails(name):
    with pytest.raises(MeasureError, match=name):
        mirror.printed(log(drop=(name,)))


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "2e", "200uA"])
def test_garbled_value_fails(value):
    with pytest.raises(MeasureError, match="i_out1_ua"):
        figures(log(value))


def test_value_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        mirror.printed(log(extra="i_out1_ua = 201\n"))


@pytest.mark.parametrize("i_out1, i_in, nominal, word", [
    ("200", "0",  "4", "i_in_ua"),
    ("200", "-50", "4", "i_in_ua"),
    ("0",   "50", "4", "i_out1_ua"),
    ("-200", "50", "4", "i_out1_ua"),
    ("200", "50", "0", "nominal_ratio"),
])
def test_no_current_fails(i_out1, i_in, nominal, word):
    with pytest.raises(MeasureError, match=word):
        figures(log(i_out1, i_in, nominal))


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="does not print"):
        mirror.printed("")


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def test_script_prints_both_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log("202.02"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ratio_error_pct = 1.01" in lines
    assert "ratio_deviation_pct = 1.01" in lines


def test_script_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror.main() == 1
    assert "run.log is missing" in capsys.readouterr().err


def test_script_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mirror.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_script_fails_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log("2o0"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror.main() == 1
    assert "i_out1_ua" in capsys.readouterr().err
    assert "ratio_error_pct" not in capsys.readouterr().out
