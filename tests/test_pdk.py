# ------------------------------------------------------------------------------
# test_pdk.py    current limits, grid snapping and cut spreading
# ------------------------------------------------------------------------------

import pytest

from diorite import pdk
from diorite.canvas import spread

# ------------------------------------------------------------------------------
# Current limits
# ------------------------------------------------------------------------------
# Process Specification, section 2.15: Metal1 carries 0.36 mA up to 0.36 um
# and 1 mA/um above, Metal2 0.6 mA up to 0.3 um and 2 mA/um above.

@pytest.mark.parametrize("metal, width_nm, current_ma", [
    ("Metal1", 160,  0.36),
    ("Metal1", 360,  0.36),
    ("Metal1", 1000, 1.0),
    ("Metal1", 2500, 2.5),
    ("Metal2", 200,  0.6),
    ("Metal2", 300,  0.6),
    ("Metal2", 1000, 2.0),
    ("Metal2", 2500, 5.0),
])
def test_line_current(metal, width_nm, current_ma):
    assert pdk.line_current_ma(metal, width_nm) == pytest.approx(current_ma)


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
@pytest.mark.parametrize("first, second", [(500, 1500), (1500, 500)])
def test_wider_line_carries_more(metal, first, second):
    assert (pdk.line_current_ma(metal, first) > pdk.line_current_ma(metal, second)) == (first > second)


@pytest.mark.parametrize("metal2_nm, metal1_nm", [(400, 1200), (1200, 400)])
def test_metal2_against_metal1(metal2_nm, metal1_nm):
    ratio = pdk.line_current_ma("Metal2", metal2_nm) / pdk.line_current_ma("Metal1", metal1_nm)
    assert ratio == pytest.approx(2 * metal2_nm / metal1_nm)


# ------------------------------------------------------------------------------
# Bus width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("metals, current_ma, minimum_nm, width_nm", [
    (("Metal3", "Metal4"), 16,   800, 4000),
    (("Metal3", "Metal4"), 3.3,  0,   825),
    (("Metal1", "Metal2"), 6,    0,   2000),
    (("Metal3", "Metal4"), 1,    800, 800),
    (("Metal3", "Metal4"), 3.2,  800, 800),
])
def test_width_for_current(metals, current_ma, minimum_nm, width_nm):
    assert pdk.width_for_current(metals, current_ma, minimum_nm) == width_nm


@pytest.mark.parametrize("current_ma", [0.9, 3.3, 7.77, 16, 16.002, 40.1])
def test_bus_carries_its_current(current_ma):
    metals = ("Metal3", "Metal4")
    width = pdk.width_for_current(metals, current_ma, 800)
    assert pdk.on_grid(width)
    assert sum(pdk.line_current_ma(metal, width) for metal in metals) >= current_ma


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, up, down", [
    (0,    0,    0),
    (1,    5,    0),
    (4,    5,    0),
    (5,    5,    5),
    (4001, 4005, 4000),
    (-1,   0,    -5),
    (-5,   -5,   -5),
])
def test_snap(value, up, down):
    assert pdk.snap_up(value) == up
    assert pdk.snap_down(value) == down


# ------------------------------------------------------------------------------
# Cut spreading
# ------------------------------------------------------------------------------
# Three 160 nm cuts at 180 nm space take exactly 840 nm.

def test_spread_exact_fit():
    assert spread(0, 840, 160, 180) == [0, 340, 680]
    assert spread(1000, 1840, 160, 180) == [1000, 1340, 1680]


def test_spread_one_short():
    cuts = spread(0, 835, 160, 180)
    assert cuts == [165, 505]
    assert all(pdk.on_grid(cut) for cut in cuts)
    assert cuts[0] >= 0 and cuts[-1] + 160 <= 835


def test_spread_single_and_none():
    assert spread(0, 160, 160, 180) == [0]
    assert spread(0, 155, 160, 180) == []
