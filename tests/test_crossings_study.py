# ------------------------------------------------------------------------------
# test_crossings_study.py    configurations and report at the corner crossings
# ------------------------------------------------------------------------------

import csv
import tomllib

import pytest

from diorite import datasheet
from diorite.study import crossings

LOCKED = {"pa_driver": "signoff/pa_driver.limits.toml", "primitives": "signoff/primitives.limits.toml"}


def locked(root, name="pa_driver"):
    return tomllib.loads((root / LOCKED[name]).read_text())


# ------------------------------------------------------------------------------
# Limits and configurations
# ------------------------------------------------------------------------------

def test_limits_take_the_crossings_as_corners(root):
    limits = locked(root)
    changed = crossings.limits_at(limits, crossings.CROSSINGS)
    corners = {entry["name"]: entry for entry in changed["corner"]}
    assert list(corners) == ["tt", "slow_cold", "fast_hot", "slow_bcs", "fast_wcs"]
    assert corners["tt"] == limits["corner"][0]
    assert corners["slow_cold"] | {"params": None} == {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40,
                                                        "res": "wcs", "cap": "wcs", "params": None}
    assert corners["fast_hot"]["params"] == corners["tt"]["params"]
    assert (corners["fast_hot"]["process"], corners["fast_hot"]["vdd"], corners["fast_hot"]["temp"]) == ("ff", 1.14, 85)


def test_rows_are_kept_but_for_their_corner_list(root):
    limits = locked(root)
    changed = crossings.limits_at(limits, crossings.CROSSINGS)
    assert len(changed["spec"]) == len(limits["spec"])
    for before, after in zip(limits["spec"], changed["spec"]):
        if "corners" in before:
            assert after["corners"] == [entry["name"] for entry in changed["corner"]]
        assert {key: value for key, value in after.items() if key != "corners"} == \
            {key: value for key, value in before.items() if key != "corners"}


def test_limits_without_typical_corner_fail(root):
    limits = locked(root)
    limits["corner"] = [entry for entry in limits["corner"] if entry["name"] != "tt"]
    with pytest.raises(crossings.ConfigurationError, match="no corner tt"):
        crossings.limits_at(limits, crossings.CROSSINGS)


def test_configuration_leaves_out_faults_and_other_benches(root):
    project = tomllib.loads((root / "signoff" / "pa_driver.toml").read_text())
    table = crossings.configuration(project, "build/x.limits.toml", "pa_driver-x", ("iq",))
    assert (table["include"], table["name"]) == ("build/x.limits.toml", "pa_driver-x")
    assert "fault" not in table
    assert "corner" not in table and "spec" not in table
    assert [bench["name"] for bench in table["bench"]] == ["iq"]
    assert table["library"] == project["library"]
    with pytest.raises(crossings.ConfigurationError, match="no bench nokit"):
        crossings.configuration(project, "x", "y", ("iq", "nokit"))


def test_toml_text_reads_back(root):
    limits = crossings.limits_at(locked(root), crossings.CROSSINGS)
    assert tomllib.loads(crossings.toml_text(limits, "# heading")) == limits
    with pytest.raises(crossings.ConfigurationError):
        crossings.value_text(float("nan"))


def test_written_configurations_read_back(root, tmp_path):
    for path in crossings.crossing_configurations(root, tmp_path):
        table = tomllib.loads(path.read_text())
        assert table["include"] == str(tmp_path / f"{path.stem}.limits.toml")
        assert "fault" not in table
        config = datasheet.read_config(path, root)
        assert config.corners == ["tt", "slow_cold", "fast_hot", "slow_bcs", "fast_wcs"]
        assert all(row.bench in config.benches or row.quantity in datasheet.SIZES for row in config.rows)
        recorded = {row.name: row.samples for row in config.rows if row.name.startswith("main_")}
        if path.stem.startswith("pa_driver"):
            assert recorded == dict.fromkeys(["main_lp_p", "main_lp_n", "main_hp_p", "main_hp_n"], 40)
        else:
            assert recorded == {}


def test_study_asks_for_its_samples(root, tmp_path):
    path = crossings.study_configuration(root, tmp_path, 200)
    limits = tomllib.loads((tmp_path / f"{path.stem}.limits.toml").read_text())
    assert [entry["name"] for entry in limits["corner"]] == ["tt", "ss", "ff", "slow_cold"]
    sampled = {row["name"]: row["samples"] for row in limits["spec"] if "samples" in row}
    assert sampled == {"iq_lp": 200, "iq_hp": 200, "main_lp_p": 200, "main_lp_n": 200,
                       "main_hp_p": 200, "main_hp_n": 200}
    with pytest.raises(crossings.ConfigurationError, match="not a positive count"):
        crossings.study_configuration(root, tmp_path, 0)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

CONFIG = """include = "amp.limits.toml"
name = "amp-crossings"
[[bench]]
name = "ac"
deck = "ac.sp"
"""
LIMITS = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
[[spec]]
name = "error"
figure = "ac.error_pct"
max = 5
unit = "%"
samples = 2
corners = ["tt", "slow_cold"]
[[spec]]
name = "spread"
figure = "ac.spread_pct"
max = 2
unit = "%"
samples = 2
stretch = true
"""


def run_folder(tmp_path, values):
    (tmp_path / "amp.toml").write_text(CONFIG)
    (tmp_path / "amp.limits.toml").write_text(LIMITS)
    with open(tmp_path / "values.csv", "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(datasheet.HEADER)
        writer.writerows((row, where, value, unit, "layout") for row, where, value, unit in values)
    return tmp_path / "amp.toml", tmp_path / "values.csv"


def values(gain=(12.0, 11.0), errors=(3.0, 4.0)):
    return [("gain", "tt", gain[0], "dB"), ("gain", "slow_cold", gain[1], "dB"),
            ("error", "tt sample 1", errors[0], "%"), ("error", "tt sample 2", errors[1], "%"),
            ("error", "slow_cold sample 1", 1.0, "%"), ("error", "slow_cold sample 2", 2.0, "%"),
            ("spread", "tt, 3sigma of 2 samples", 1.5, "%")]


@pytest.mark.parametrize("errors", [(3.0, 4.0), (4.0, 3.0)])
def test_report_takes_the_least_margin(tmp_path, monkeypatch, errors):
    monkeypatch.chdir(tmp_path)
    config, result = crossings.report(*run_folder(tmp_path, values(errors=errors)))
    cells = {row.name: found for row, found in result}
    assert cells["error"] == {"tt": 4.0, "slow_cold": 2.0}
    assert cells["gain"] == {"tt": 12.0, "slow_cold": 11.0}
    assert cells["spread"] == {"tt": 1.5}
    text = crossings.report_text(config, result)
    assert "not run" in text.splitlines()[3] and "4 (+1)" in text


@pytest.mark.parametrize("gain", [(9.5, 11.0), (11.0, 9.5)])
def test_report_shows_a_miss_as_negative_margin(tmp_path, monkeypatch, gain):
    monkeypatch.chdir(tmp_path)
    config, result = crossings.report(*run_folder(tmp_path, values(gain=gain)))
    assert min(result[0][1].values()) == 9.5
    assert "9.5 (-0.5)" in crossings.report_text(config, result)


def test_report_fails_on_a_missing_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    partial = [item for item in values() if item[:2] != ("gain", "slow_cold")]
    with pytest.raises(crossings.ConfigurationError, match="gain has no value at slow_cold"):
        crossings.report(*run_folder(tmp_path, partial))


def test_report_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config, found = run_folder(tmp_path, values())
    found.write_text(found.read_text().replace("12.0", "twelve"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        crossings.report(config, found)
    found.unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        crossings.report(config, found)
