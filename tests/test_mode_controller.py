# ------------------------------------------------------------------------------
# test_mode_controller.py    Icarus testbench of the mode controller
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT

RTL = ROOT / "rtl" / "mode_ctl.v"
BENCH = ROOT / "tests" / "rtl" / "mode_ctl_tb.v"
FAULTS = sorted((ROOT / "tests" / "rtl" / "faults").glob("*.patch"))


def verdict(design, folder):
    """The testbench's summary line for this controller source; a run that
    prints no summary, or more than one, is an error."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = folder / "mode_ctl.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), str(design), str(BENCH)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    summary = [line for line in ran.stdout.splitlines() if line.startswith(("PASS ", "FAIL ")) and "checks" in line]
    assert len(summary) == 1, ran.stdout
    return summary[0], ran.stdout


def test_controller_passes(tmp_path):
    line, output = verdict(RTL, tmp_path)
    assert line.startswith("PASS"), output
    assert int(line.split()[1]) >= 50


def test_faults_are_listed():
    assert {path.stem for path in FAULTS} == {"aux_one_edge_late", "hold_as_off", "aux_without_main"}


@pytest.mark.parametrize("fault", FAULTS, ids=lambda path: path.stem)
def test_planted_fault_fails(tmp_path, fault):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(RTL, copy / "mode_ctl.v")
    patched = subprocess.run(["patch", "-s", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    line, output = verdict(copy / "mode_ctl.v", tmp_path)
    assert line.startswith("FAIL"), output


def test_missing_source_fails(tmp_path):
    with pytest.raises(AssertionError):
        verdict(tmp_path / "absent.v", tmp_path)
