# ------------------------------------------------------------------------------
# test_measure_iq.py    quiescent current figures from bench values
# ------------------------------------------------------------------------------

import pytest

from diorite.measure import iq
from diorite.measure.tables import MeasureError

from conftest import CASES, ROOT

TARGET = 9.042e-3


def figures(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def written(tmp_path, values):
    path = tmp_path / iq.VALUES
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


@pytest.fixture
def values():
    return iq.read_values(CASES / "iq_values.txt")


# ------------------------------------------------------------------------------
# Figures against hand calculation
# ------------------------------------------------------------------------------

def test_case_figures(values):
    found = figures(iq.measure(values, TARGET))
    # low power: sides 9.0 and 9.5 mA, the n side is further
    assert found["iq_error_lp_pct"] == pytest.approx((9.5 / 9.042 - 1) * 100, rel=1e-5)
    # high power: 9.3 - 0.2 and 9.35 - 0.3 mA, the p side is further
    assert found["iq_error_hp_pct"] == pytest.approx((9.1 / 9.042 - 1) * 100, rel=1e-5)
    assert found["iq_main_hp_ma"] == pytest.approx(9.1, rel=1e-6)
    assert found["iq_main_lp_n_ma"] == pytest.approx(9.5, rel=1e-6)
    assert found["iq_main_hp_n_ma"] == pytest.approx(9.05, rel=1e-6)
    assert found["replica_drain_offset_lp_mv"] == pytest.approx(0.5, rel=1e-4)
    assert found["replica_drain_offset_hp_mv"] == pytest.approx(-1.0, rel=1e-4)
    assert found["aux_current_hp_ma"] == pytest.approx(0.2)


@pytest.mark.parametrize("low_p, low_n", [(9.0e-3, 9.5e-3), (9.5e-3, 9.0e-3)])
def test_worse_side_in_either_order(values, low_p, low_n):
    values.update(drain_p_lp=low_p, drain_n_lp=low_n)
    found = figures(iq.measure(values, TARGET))
    assert found["iq_error_lp_pct"] == pytest.approx((9.5 / 9.042 - 1) * 100, rel=1e-5)


@pytest.mark.parametrize("low_p, low_n", [(8.0e-3, 9.5e-3), (9.5e-3, 8.0e-3)])
def test_low_side_counts_by_its_distance(values, low_p, low_n):
    values.update(drain_p_lp=low_p, drain_n_lp=low_n)
    found = figures(iq.measure(values, TARGET))
    assert found["iq_error_lp_pct"] == pytest.approx((1 - 8.0 / 9.042) * 100, rel=1e-5)


def test_auxiliary_current_is_taken_away(values):
    values.update(drain_p_aux=0.0)
    with_aux = figures(iq.measure(values, TARGET))["iq_main_hp_ma"]
    assert with_aux == pytest.approx(9.3)


def test_device_reading_is_compared(values):
    values.update(device_p_lp=9.0e-3, device_p_hp=9.05e-3)
    found = figures(iq.measure(values, TARGET))
    assert found["iq_net_device_delta_lp_pct"] == pytest.approx(0, abs=1e-9)
    assert found["iq_net_device_delta_hp_pct"] == pytest.approx((9.1 / 9.05 - 1) * 100, rel=1e-5)


# ------------------------------------------------------------------------------
# Auxiliary reading limit
# ------------------------------------------------------------------------------

def test_aux_reading_just_inside_passes(values):
    values.update(drain_p_aux=0.2499 * values["drain_p_hp"])
    iq.measure(values, TARGET)


def test_aux_reading_just_past_fails(values):
    values.update(drain_p_aux=0.2501 * values["drain_p_hp"])
    with pytest.raises(MeasureError, match="not a small part"):
        iq.measure(values, TARGET)


def test_negative_aux_reading_fails(values):
    values.update(drain_n_aux=-1e-6)
    with pytest.raises(MeasureError):
        iq.measure(values, TARGET)


def test_zero_drain_current_fails(values):
    values.update(drain_n_lp=0.0)
    with pytest.raises(MeasureError):
        iq.measure(values, TARGET)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        iq.read_values(tmp_path / iq.VALUES)


def test_missing_value_fails(tmp_path, values):
    del values["drain_n_aux"]
    with pytest.raises(MeasureError, match="drain_n_aux"):
        iq.read_values(written(tmp_path, values))


@pytest.mark.parametrize("text", ["drain_p_lp 9.0e-3x\n", "drain_p_lp\n", "drain_p_lp 1 2\n", "drain_p_lp nan\n",
                                  "drain_q_lp 9.0e-3\n"])
def test_garbled_line_fails(tmp_path, text):
    path = tmp_path / iq.VALUES
    path.write_text((CASES / "iq_values.txt").read_text() + text)
    with pytest.raises(MeasureError):
        iq.read_values(path)


def test_value_written_twice_fails(tmp_path):
    path = tmp_path / iq.VALUES
    path.write_text((CASES / "iq_values.txt").read_text() + "drain_p_lp 9.0e-3\n")
    with pytest.raises(MeasureError, match="twice"):
        iq.read_values(path)


def test_target_comes_from_the_design():
    assert iq.target_current(ROOT / iq.DESIGN) == pytest.approx(9.042e-3)


@pytest.mark.parametrize("text", ["", "[bias]\n", "[bias]\nmain_current = \"nine\"\n", "[bias]\nmain_current = \"-9m\"\n"])
def test_garbled_target_fails(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        iq.target_current(path)
