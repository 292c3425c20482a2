# ------------------------------------------------------------------------------
# test_datasheet.py    pre-layout rows held to their limits
# ------------------------------------------------------------------------------

import os
import sys
import textwrap

import pytest

from diorite import datasheet
from diorite.datasheet import DatasheetError, Run

CONFIG = """
include = "signoff/amp.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
"""

LIMITS = """
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 10
unit   = "dB"

[[spec]]
name   = "gain_low"
figure = "ac.gain_low_db"
min    = 10
unit   = "dB"

[[spec]]
name   = "loss"
figure = "ac.loss_db"
max    = 3
unit   = "dB"

[[spec]]
name   = "offset"
figure = "dc.offset_mv"
min    = -5
max    = 5
unit   = "mV"

[[spec]]
name    = "current"
figure  = "dc.iq_pct"
max     = 10
samples = 2
corners = ["tt", "ss"]
unit    = "%"

[[spec]]
name   = "model"
figure = "behaviour.error_db"
max    = 1
unit   = "dB"

[[spec]]
name    = "bandwidth"
figure  = "ac.bw_mhz"
min     = 400
unit    = "MHz"
stretch = true

[[spec]]
name    = "area"
figure  = "amp.area_um2"
max     = 100
unit    = "um2"
stretch = true
"""

MET = {
    "gain": [12, 11, 13],
    "gain_low": [10.5, 10.2, 10.9],
    "loss": [2.0, 2.5, 1.5],
    "offset": [1.0, -2.0, 3.0],
    "bandwidth": [900, 800, 1000],
}
CURRENT = {"tt": [4.0, 5.0], "ss": [6.0, 3.0]}
UNITS = {"gain": "dB", "gain_low": "dB", "loss": "dB", "offset": "mV", "current": "%", "bandwidth": "MHz"}
BUILT = "amp:spec:model    the model is not written yet\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "amp.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "amp.limits.toml").write_text(LIMITS)
    return tmp_path


@pytest.fixture
def config(project):
    return datasheet.read_config(project / "signoff" / "amp.toml", project)


def values_text(figures=MET, current=CURRENT, netlist="schematic"):
    lines = ["row,where,value,unit,netlist"]
    for name, values in figures.items():
        lines += [f"{name},{corner},{value},{UNITS[name]},{netlist}" for corner, value in zip(("tt", "ss", "ff"), values)]
    for corner, values in current.items():
        lines += [f"current,{corner} sample {index},{value},%,{netlist}" for index, value in enumerate(values, 1)]
    return "\n".join(lines) + "\n"


def values_of(config, tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return datasheet.read_values(path, config.rows)


def verdict(config, tmp_path, text=None, pending=BUILT, codes=None):
    values = values_of(config, tmp_path, values_text() if text is None else text)
    runs = {bench: Run(bench, code=(codes or {}).get(bench)) for bench in ("ac", "dc")}
    return datasheet.judge(config, datasheet.parse_pending(pending), runs, values)


def status(lines, name):
    return next(line for line in lines if line.row.name == name)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_design_that_meets_every_row_passes(config, tmp_path):
    lines, failures = verdict(config, tmp_path)
    assert failures == []
    assert status(lines, "gain").status == "met"
    assert status(lines, "model").status == "skipped"
    assert status(lines, "area").status == "layout figure"


@pytest.mark.parametrize("value, met", [(10.0, True), (9.999, False)])
def test_min_row_just_past_its_limit(config, tmp_path, value, met):
    figures = MET | {"gain": [12, value, 13]}
    lines, failures = verdict(config, tmp_path, values_text(figures))
    assert status(lines, "gain").status == ("met" if met else "missed")
    assert bool(failures) != met


@pytest.mark.parametrize("value, met", [(3.0, True), (3.001, False)])
def test_max_row_just_past_its_limit(config, tmp_path, value, met):
    figures = MET | {"loss": [2.0, value, 1.5]}
    lines, failures = verdict(config, tmp_path, values_text(figures))
    assert status(lines, "loss").status == ("met" if met else "missed")
    assert bool(failures) != met


@pytest.mark.parametrize("value, met", [(-5.0, True), (-5.001, False), (5.0, True), (5.001, False)])
def test_row_with_both_limits_just_past_either(config, tmp_path, value, met):
    figures = MET | {"offset": [1.0, value, 3.0]}
    lines, failures = verdict(config, tmp_path, values_text(figures))
    assert status(lines, "offset").status == ("met" if met else "missed")
    assert bool(failures) != met


# ------------------------------------------------------------------------------
# Worst of several values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, corner", [([12, 11, 13], "ss"), ([11, 12, 13], "tt"), ([13, 12, 11], "ff")])
def test_min_row_takes_the_least(config, tmp_path, values, corner):
    lines, _ = verdict(config, tmp_path, values_text(MET | {"gain": values}))
    (value, where, _), least, greatest = status(lines, "gain").prelayout
    assert (value, where, least, greatest) == (11, corner, 11, 13)


@pytest.mark.parametrize("values, corner", [([2.0, 2.5, 1.5], "ss"), ([2.5, 2.0, 1.5], "tt")])
def test_max_row_takes_the_greatest(config, tmp_path, values, corner):
    lines, _ = verdict(config, tmp_path, values_text(MET | {"loss": values}))
    (value, where, _), _, _ = status(lines, "loss").prelayout
    assert (value, where) == (2.5, corner)


@pytest.mark.parametrize("values, worst", [([1.0, -4.0, 3.0], -4.0), ([1.0, 4.0, -3.0], 4.0)])
def test_row_with_both_limits_takes_the_nearer_end(config, tmp_path, values, worst):
    lines, _ = verdict(config, tmp_path, values_text(MET | {"offset": values}))
    (value, _, _), least, greatest = status(lines, "offset").prelayout
    assert value == worst
    assert (least, greatest) == (min(values), max(values))


@pytest.mark.parametrize("current, where", [({"tt": [4.0, 5.0], "ss": [9.0, 3.0]}, "ss sample 1"),
                                            ({"tt": [9.0, 5.0], "ss": [4.0, 3.0]}, "tt sample 1")])
def test_samples_give_the_worst_sample(config, tmp_path, current, where):
    lines, _ = verdict(config, tmp_path, values_text(current=current))
    assert status(lines, "current").prelayout[0][:2] == (9.0, where)


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def test_unlisted_miss_fails(config, tmp_path):
    _, failures = verdict(config, tmp_path, values_text(MET | {"gain": [12, 9, 13]}))
    assert len(failures) == 1 and "row gain" in failures[0] and "prelayout:spec:gain" in failures[0]


def test_listed_miss_passes(config, tmp_path):
    lines, failures = verdict(config, tmp_path, values_text(MET | {"gain": [12, 9, 13]}),
                              BUILT + "prelayout:spec:gain    gain is short before layout\n")
    assert failures == []
    assert status(lines, "gain").status == "missed, listed"


def test_listed_row_now_met_fails(config, tmp_path):
    _, failures = verdict(config, tmp_path, pending=BUILT + "prelayout:spec:gain    gain is short before layout\n")
    assert len(failures) == 1 and "prelayout:spec:gain" in failures[0] and "removed" in failures[0]


def test_wildcard_row_covers_its_misses(config, tmp_path):
    figures = MET | {"gain": [12, 9, 13], "gain_low": [9.5, 10.2, 10.9]}
    lines, failures = verdict(config, tmp_path, values_text(figures), BUILT + "prelayout:spec:gain*    both short\n")
    assert failures == []
    assert {status(lines, "gain").status, status(lines, "gain_low").status} == {"missed, listed"}


def test_wildcard_row_over_met_rows_fails(config, tmp_path):
    _, failures = verdict(config, tmp_path, pending=BUILT + "prelayout:spec:*    not generated yet\n")
    assert len(failures) == 1 and "prelayout:spec:*" in failures[0]


def test_listed_stretch_row_fails(config, tmp_path):
    figures = MET | {"bandwidth": [900, 300, 1000]}
    _, failures = verdict(config, tmp_path, values_text(figures), BUILT + "prelayout:spec:bandwidth    narrow\n")
    assert len(failures) == 1 and "prelayout:spec:bandwidth" in failures[0]


def test_stretch_miss_passes_and_is_printed(config, tmp_path):
    lines, failures = verdict(config, tmp_path, values_text(MET | {"bandwidth": [900, 300, 1000]}))
    assert failures == []
    line = status(lines, "bandwidth")
    assert line.status == "missed, stretch" and line.prelayout[0][:2] == (300, "ss")


def test_row_without_bench_fails_unless_listed(config, tmp_path):
    _, failures = verdict(config, tmp_path, pending="")
    assert len(failures) == 1 and "row model" in failures[0] and "amp:spec:model" in failures[0]
    _, failures = verdict(config, tmp_path, pending="*:spec:mod*    not written yet\n")
    assert failures == []


def test_pending_comments_and_reasons():
    text = "# comment\n\nprelayout:spec:gain   short before layout\n  amp:spec:*  none yet\n"
    assert datasheet.parse_pending(text) == {"prelayout:spec:gain": "short before layout", "amp:spec:*": "none yet"}
    assert datasheet.covers("amp:spec", "amp", "spec", "gain")
    assert not datasheet.covers("amp:lvs:gain", "amp", "spec", "gain")
    assert not datasheet.covers("prelayout:spec:gain", "prelayout", "spec", "gain_low")


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

def test_missing_figure_fails(config, tmp_path):
    figures = {name: values for name, values in MET.items() if name != "loss"}
    lines, failures = verdict(config, tmp_path, values_text(figures))
    assert status(lines, "loss").status == "no figure"
    assert len(failures) == 1 and "row loss" in failures[0]


def test_missing_corner_fails(config, tmp_path):
    text = "".join(line + "\n" for line in values_text().splitlines() if line != "gain,ff,13,dB,schematic")
    _, failures = verdict(config, tmp_path, text)
    assert len(failures) == 1 and "no value at ff" in failures[0]


def test_missing_sample_fails(config, tmp_path):
    _, failures = verdict(config, tmp_path, values_text(current={"tt": [4.0, 5.0], "ss": [3.0]}))
    assert len(failures) == 1 and "2 samples wanted" in failures[0]


def test_missing_stretch_figure_gates_nothing(config, tmp_path):
    figures = {name: values for name, values in MET.items() if name != "bandwidth"}
    lines, failures = verdict(config, tmp_path, values_text(figures))
    assert failures == [] and status(lines, "bandwidth").status == "no figure, stretch"


def test_missing_values_file_fails(config, tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv", config.rows)


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("row,where,value,unit\ngain,tt,12,dB\n", "header"),
    ("row,where,value,unit,netlist\ngain,tt,12,dB\n", "fields"),
    ("row,where,value,unit,netlist\ngain,tt,twelve,dB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nnoise,tt,1,dB,schematic\n", "no row"),
    ("row,where,value,unit,netlist\ngain,tt,12,dBm,schematic\n", "unit"),
    ("row,where,value,unit,netlist\ngain,tt,12,dB,layout\n", "netlist"),
    ("row,where,value,unit,netlist\ngain,,12,dB,schematic\n", "nowhere"),
])
def test_garbled_values_file_fails(config, tmp_path, text, words):
    with pytest.raises(DatasheetError, match=words):
        values_of(config, tmp_path, text)


def test_values_at_an_unknown_corner_fail(config, tmp_path):
    _, failures = verdict(config, tmp_path, values_text() + "gain,nokit,12,dB,schematic\n")
    assert len(failures) == 1 and "nokit" in failures[0]


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_statistic_rows_take_the_statistic_values(project, tmp_path):
    limits = LIMITS.replace("samples = 2\n", 'samples = 2\nstatistic = "3sigma"\n')
    (project / "signoff" / "amp.limits.toml").write_text(limits)
    config = datasheet.read_config(project / "signoff" / "amp.toml", project)
    spread = [("tt", 1.0), ("tt", 8.0), ("ss", 2.0), ("ss", 7.0)]
    text = values_text(current={}) + "".join(f'current,"{corner}, 3sigma of 2 samples",{value},%,schematic\n'
                                             for corner, value in spread)
    lines, failures = verdict(config, tmp_path, text)
    assert failures == []
    assert status(lines, "current").prelayout[0][:2] == (8.0, "tt, 3sigma of 2 samples")
    _, failures = verdict(config, tmp_path, values_text())
    assert len(failures) == 1 and "3sigma" in failures[0]


def test_unknown_statistic_is_refused(project):
    limits = LIMITS.replace("samples = 2\n", 'samples = 2\nstatistic = "median"\n')
    (project / "signoff" / "amp.limits.toml").write_text(limits)
    with pytest.raises(DatasheetError, match="median"):
        datasheet.read_config(project / "signoff" / "amp.toml", project)


def test_missing_and_garbled_configuration_fail(project):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_config(project / "signoff" / "nokit.toml", project)
    (project / "signoff" / "amp.limits.toml").write_text(LIMITS.replace("min    = 10", "min    = ten", 1))
    with pytest.raises(DatasheetError, match="TOML"):
        datasheet.read_config(project / "signoff" / "amp.toml", project)


# ------------------------------------------------------------------------------
# signoff sim exit codes
# ------------------------------------------------------------------------------

def test_exit_one_must_be_explained_by_a_row(config, tmp_path):
    _, failures = verdict(config, tmp_path, codes={"ac": 1, "dc": 0})
    assert len(failures) == 1 and "bench ac" in failures[0]
    _, failures = verdict(config, tmp_path, values_text(MET | {"gain": [12, 9, 13]}),
                          BUILT + "prelayout:spec:gain    short\n", codes={"ac": 1, "dc": 0})
    assert failures == []


def test_exit_zero_with_a_miss_fails(config, tmp_path):
    _, failures = verdict(config, tmp_path, values_text(MET | {"gain": [12, 9, 13]}),
                          BUILT + "prelayout:spec:gain    short\n", codes={"ac": 0, "dc": 0})
    assert len(failures) == 1 and "exited with 0" in failures[0]


def test_stretch_miss_does_not_explain_exit_one(config, tmp_path):
    _, failures = verdict(config, tmp_path, values_text(MET | {"bandwidth": [900, 300, 1000]}), codes={"ac": 1})
    assert len(failures) == 1 and "bench ac" in failures[0]


CLOSING = "Not a sign-off. Schematic of amp; runs in build/signoff/amp.sim.ac/spec\n"


@pytest.mark.parametrize("code, output, fault", [
    (1, "row gain, missed on the schematic: 9 dB\n" + CLOSING, ""),
    (0, CLOSING, ""),
    (2, "SIGNOFF ERROR: there is no bench ac\n", "SIGNOFF ERROR"),
    (1, "Traceback (most recent call last):\n", "closing line"),
    (-9, "", "exited with -9"),
])
def test_crash_is_told_from_a_miss(code, output, fault):
    run = datasheet.read_sim("ac", code, output)
    assert (run.fault and fault in run.fault) if fault else (not run.fault and run.folder.name == "spec")


# ------------------------------------------------------------------------------
# Whole command on a stand-in signoff
# ------------------------------------------------------------------------------
# The stand-in copies a prepared values.csv into the folder that signoff sim
# uses and exits with the code prepared beside it.

STAND_IN = """
import shutil, sys
from pathlib import Path
bench = sys.argv[3]
prepared = Path("prepared")
code = int((prepared / f"{bench}.code").read_text())
if code == 2:
    print("SIGNOFF ERROR: the deck does not parse")
    sys.exit(2)
folder = Path("build/signoff") / f"amp.sim.{bench}" / "spec"
folder.mkdir(parents=True, exist_ok=True)
shutil.copy(prepared / f"{bench}.csv", folder / "values.csv")
print(f"Not a sign-off. Schematic of amp; runs in {folder}")
sys.exit(code)
"""


@pytest.fixture
def stand_in(project, monkeypatch):
    tools = project / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(f"#!{sys.executable}\n" + textwrap.dedent(STAND_IN))
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(project)
    (project / "signoff" / "pending").write_text(BUILT)
    (project / "prepared").mkdir()

    def prepare(codes, text=None):
        lines = (values_text() if text is None else text).splitlines()
        for bench, rows in (("ac", ("gain", "gain_low", "loss", "bandwidth")), ("dc", ("offset", "current"))):
            chosen = [lines[0]] + [line for line in lines[1:] if line.split(",")[0] in rows]
            (project / "prepared" / f"{bench}.csv").write_text("\n".join(chosen) + "\n")
            (project / "prepared" / f"{bench}.code").write_text(str(codes[bench]))
    return prepare


def test_command_writes_the_table(stand_in, project, capsys):
    stand_in({"ac": 0, "dc": 0}, values_text(MET | {"bandwidth": [900, 300, 1000]}))
    assert datasheet.main(["signoff/amp.toml"]) == 0
    printed = capsys.readouterr().out
    assert "bandwidth, missed, stretch: 300 MHz at ss" in printed
    assert "DATASHEET PASS" in printed
    table = (project / "build" / "datasheet" / "amp.md").read_text()
    assert "| gain | at least 10 | dB | 11 | ss | not run |  | met |" in table
    assert "amp.csv" in os.listdir(project / "build" / "datasheet")


def test_command_reads_the_extracted_figures(stand_in, project):
    stand_in({"ac": 0, "dc": 0})
    extracted = project / "build" / "signoff" / "amp" / "spec" / "values.csv"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(values_text(MET | {"gain": [11.5, 10.5, 12.5]}, netlist="layout"))
    assert datasheet.main(["signoff/amp.toml"]) == 0
    table = (project / "build" / "datasheet" / "amp.md").read_text()
    assert "| gain | at least 10 | dB | 11 | ss | 10.5 | ss | met |" in table


def test_command_fails_on_garbled_extracted_figures(stand_in, project):
    stand_in({"ac": 0, "dc": 0})
    extracted = project / "build" / "signoff" / "amp" / "spec" / "values.csv"
    extracted.parent.mkdir(parents=True)
    extracted.write_text("row,where,value\n")
    assert datasheet.main(["signoff/amp.toml"]) == 1


def test_command_fails_on_a_crash(stand_in, capsys):
    stand_in({"ac": 0, "dc": 2})
    assert datasheet.main(["signoff/amp.toml"]) == 1
    printed = capsys.readouterr().out
    assert "FAIL bench dc: SIGNOFF ERROR" in printed
    assert "FAIL row offset: no pre-layout figure" in printed


def test_command_fails_on_an_unlisted_miss(stand_in, capsys):
    stand_in({"ac": 1, "dc": 0}, values_text(MET | {"loss": [2.0, 3.5, 1.5]}))
    assert datasheet.main(["signoff/amp.toml"]) == 1
    assert "FAIL row loss: 3.5 dB at ss misses at most 3" in capsys.readouterr().out


def test_command_fails_on_a_garbled_values_file(stand_in, capsys):
    stand_in({"ac": 0, "dc": 0})
    (datasheet.Path("prepared") / "dc.csv").write_text("row,where,value,unit,netlist\noffset,tt,one,mV,schematic\n")
    assert datasheet.main(["signoff/amp.toml"]) == 1
    assert "FAIL bench dc:" in capsys.readouterr().out


def test_other_rows_pass_by_only_when_asked(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,12,dB,layout\nnoise,tt,3,dB,layout\n")
    rows = [datasheet.Row("gain", "ac.gain_db", min=10.0, unit="dB")]
    assert datasheet.read_values(path, rows, netlists=("layout",), others=True) == {"gain": [(12.0, "tt", "layout")]}
    with pytest.raises(datasheet.DatasheetError, match="there is no row 'noise'"):
        datasheet.read_values(path, rows, netlists=("layout",))
