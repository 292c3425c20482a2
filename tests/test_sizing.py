# ------------------------------------------------------------------------------
# test_sizing.py    driver sizing against hand calculation
# ------------------------------------------------------------------------------

import math
import tomllib

import pytest

from diorite import characterise, ngspice, sizing
from diorite.sizing import Balun, SizingError

F0 = 2.4e9
OMEGA = 2 * math.pi * F0


def limits(root):
    return tomllib.loads((root / ngspice.LIMITS).read_text())


def device(root):
    return sizing.load_device(root / sizing.DEVICE)


# ------------------------------------------------------------------------------
# Balun, by hand
# ------------------------------------------------------------------------------
# k = 0.8, Q = 12: x = 9.6, sqrt(1 + x^2) = 9.6519, efficiency
# 92.16 / 10.6519^2 = 0.8122. The loaded primary's series loss over omega L1
# is 1/12 + 0.64 x 12 / 10.6519 = 0.80432, so it looks like 1.64693 L1 in
# parallel with 2.04761 omega L1. The secondary's optimum is 1.649 pF across
# 50 ohm (b = 12 / 9.6519 = 1.2433) with 50 x 12 / (2.5457 x omega x 9.6519)
# = 1.6189 nH.

def test_balun_efficiency_by_hand():
    assert sizing.balun_efficiency(0.8, 12) == pytest.approx(0.8122, abs=5e-5)


def test_balun_optimum_by_hand():
    balun = Balun(F0, 0.8, 12, 50)
    assert balun.secondary_cap == pytest.approx(1.6489e-12, rel=1e-3)
    assert balun.secondary == pytest.approx(1.6189e-9, rel=1e-3)
    assert balun.inductance_factor == pytest.approx(1.64693, rel=1e-4)
    assert balun.parallel_factor == pytest.approx(2.04761, rel=1e-4)


def test_primary_for_two_hundred_ohm_by_hand():
    balun = Balun(F0, 0.8, 12, 50)
    primary = balun.primary_for(200)
    assert primary == pytest.approx(200 / (2.04761 * OMEGA), rel=1e-4)
    assert primary == pytest.approx(6.477e-9, rel=1e-3)
    assert balun.tank_cap(primary) == pytest.approx(1 / (OMEGA ** 2 * 1.64693 * 6.477e-9), rel=1e-3)
    assert balun.half_loss(primary) == pytest.approx(math.pi * F0 * 6.477e-9 / 12, rel=1e-3)


def test_efficiency_rises_with_coupling_and_quality():
    assert sizing.balun_efficiency(0.9, 12) > sizing.balun_efficiency(0.8, 12)
    assert sizing.balun_efficiency(0.8, 15) > sizing.balun_efficiency(0.8, 12)


# ------------------------------------------------------------------------------
# Load line, by hand
# ------------------------------------------------------------------------------
# ss at 1.14 V with a 0.35 V knee and 200 ohm: half loss 4.0697 ohm, so
# I = 1.2 x 2 (0.79 - 4.0697 I) / 200 gives 9.0386 mA and a swing of
# 0.75322 V. 0.8122 x 2 x 0.75322^2 / 200 = 4.608 mW, 6.635 dBm. At 210 ohm
# the same sum gives 6.42 dBm, under 5 + 1.5 dB.

SS = ngspice.Corner("ss", "ss", 1.14, 85, "wcs", "wcs", {})


def test_load_line_by_hand():
    load, current, swing, saturated = sizing.load_line(Balun(F0, 0.8, 12, 50), SS, 0.35, 5.0)
    assert load == 200
    assert current == pytest.approx(9.0386e-3, rel=1e-4)
    assert swing == pytest.approx(0.75322, rel=1e-4)
    assert saturated == pytest.approx(6.635, abs=2e-3)


def test_load_line_just_past_the_target_steps_down():
    load, _, _, saturated = sizing.load_line(Balun(F0, 0.8, 12, 50), SS, 0.35, 5.14)
    assert load == 190
    assert saturated >= 5.14 + sizing.POWER_MARGIN_DB


def test_load_line_that_cannot_reach_the_target_fails():
    with pytest.raises(SizingError, match="no load"):
        sizing.load_line(Balun(F0, 0.8, 12, 50), SS, 0.35, 20.0)


# ------------------------------------------------------------------------------
# Whole sizing
# ------------------------------------------------------------------------------

def test_committed_design_is_the_sizing_output(root):
    driver = sizing.size(limits(root), device(root))
    expected = sizing.render(driver, "signoff/pa_driver.limits.toml", "design/device.toml")
    assert (root / sizing.OUTPUT).read_text() == expected


def test_auxiliary_width_is_a_third_of_the_main(root):
    driver = sizing.size(limits(root), device(root))
    assert abs(driver.main_fingers - sizing.AUX_RATIO * driver.aux_fingers) <= sizing.AUX_RATIO // 2 + 1


def test_feed_time_constant_is_bounded(root):
    driver = sizing.size(limits(root), device(root))
    assert driver.feed_time_ns <= sizing.FEED_TIME_LIMIT_NS


def test_feed_time_just_inside_its_bound_passes(root, monkeypatch):
    driver = sizing.size(limits(root), device(root))
    monkeypatch.setattr(sizing, "FEED_TIME_LIMIT_NS", driver.feed_time_ns * 1.01)
    assert sizing.size(limits(root), device(root)) == driver


def test_feed_time_just_past_its_bound_fails(root, monkeypatch):
    driver = sizing.size(limits(root), device(root))
    monkeypatch.setattr(sizing, "FEED_TIME_LIMIT_NS", driver.feed_time_ns / 1.01)
    with pytest.raises(SizingError, match="feed time constant"):
        sizing.size(limits(root), device(root))


def test_gain_under_its_margin_fails(root, monkeypatch):
    monkeypatch.setattr(sizing, "GAIN_MARGIN_DB", 30.0)
    with pytest.raises(SizingError, match="estimated gain"):
        sizing.size(limits(root), device(root))


def test_replica_current_follows_the_main_density(root):
    driver = sizing.size(limits(root), device(root))
    assert driver.replica_current == pytest.approx(driver.current * sizing.REPLICA_FINGERS / driver.main_fingers)


# ------------------------------------------------------------------------------
# Device data
# ------------------------------------------------------------------------------

def test_missing_device_file_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        sizing.load_device(tmp_path / "device.toml")


def test_garbled_device_file_fails(tmp_path):
    path = tmp_path / "device.toml"
    path.write_text("[tt\nknee_v = 0.3\n")
    with pytest.raises(SizingError, match="device.toml"):
        sizing.load_device(path)


def test_device_file_without_a_corner_fails(root, tmp_path):
    text = (root / sizing.DEVICE).read_text()
    path = tmp_path / "device.toml"
    path.write_text(text.replace("[ff]", "[slow]"))
    with pytest.raises(SizingError, match="corner ff"):
        sizing.load_device(path)


def test_device_figure_that_is_text_fails(root, tmp_path):
    text = (root / sizing.DEVICE).read_text()
    path = tmp_path / "device.toml"
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("knee_v"))
    lines[index] = 'knee_v       = "low"'
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match="knee_v"):
        sizing.load_device(path)


def test_committed_device_data_match_a_fresh_run(root):
    assert (root / characterise.OUTPUT).read_text() == characterise.render(characterise.measure(root))


def test_engineering_notation():
    assert sizing.engineering(6.4772e-9) == "6.477n"
    assert sizing.engineering(300.0) == "300"
    assert sizing.engineering(1.649e-12) == "1.649p"
    assert sizing.engineering(0.3) == "300m"
