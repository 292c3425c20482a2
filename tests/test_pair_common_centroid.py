# ------------------------------------------------------------------------------
# test_pair_common_centroid.py    unit pair: parameters, centroid and layout
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from diorite import cells, pdk
from diorite.cells.pair_common_centroid import PairCommonCentroid
from diorite.params import ParameterError

SIGNED = [
    "pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate",
    "pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined",
    "pair_common_centroid_nmos_w500n_l130n_units2_AB_BA_d0_joined",
    "pair_common_centroid_nmos_w20u_l10u_units16_ABBA_d2_separate",
    "pair_common_centroid_pmos_w2u_l500n_units6_ABBAAB_BAABBA_d1_joined",
    "pair_common_centroid_nmos_w3u_l250n_units8_ABBA_BAAB_d1_separate",
]
GIVEN = {"w": "2u", "l": "500n", "units": "4", "pattern": "ABBA", "dummies": "1", "kind": "nmos", "sources": "joined"}

# Poly that a gate's own head adds past the PCell's end cap
HEAD_PAST = 180


def refused(given, parameter):
    with pytest.raises(ParameterError, match=rf"\bparameter {parameter}\b"):
        PairCommonCentroid.parse(given)


def drawn(pattern, units=2, l=500):
    """A pair built without the parser's checks, to measure any pattern."""
    return PairCommonCentroid("nmos", 2000, l, units, tuple(pattern.split("/")), 1, "joined")


# ------------------------------------------------------------------------------
# Names and parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", SIGNED)
def test_name_round_trip(name):
    assert cells.from_name(name).name == name


@pytest.mark.parametrize("parameter, past", [
    ("w", "490n"), ("w", "20010n"), ("l", "125n"), ("l", "10005n"),
    ("units", "0"), ("units", "1"), ("units", "3"), ("units", "18"),
    ("dummies", "3"), ("kind", "nokit"), ("sources", "shared"),
    ("w", "2uu"), ("l", "2uu"),
])
def test_value_past_a_limit_is_refused(parameter, past):
    refused({**GIVEN, parameter: past}, parameter)


@pytest.mark.parametrize("parameter", ["w", "l", "units", "pattern", "dummies", "kind"])
def test_missing_value_is_refused(parameter):
    refused({key: value for key, value in GIVEN.items() if key != parameter}, parameter)


def test_unknown_parameter_is_refused():
    refused({**GIVEN, "ng": "4"}, "ng")


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, units", [
    ("ABCA", "4"), ("ABB", "4"), ("AB/BA/AB", "6"), ("AB/BAA", "4"),
    ("AABB", "2"), ("AB", "2"), ("AB/AB", "2"), ("AAAA/BBBB", "4"),
])
def test_bad_pattern_is_refused(pattern, units):
    refused({**GIVEN, "pattern": pattern, "units": units}, "pattern")


@pytest.mark.parametrize("pattern", ["ABBA", "AB/BA", "ABBA/BAAB", "AABB/BBAA"])
def test_common_centroid_pattern_is_accepted(pattern):
    assert PairCommonCentroid.parse({**GIVEN, "pattern": pattern}).centroid_offset() == 0


def test_units_off_the_pattern_are_refused():
    refused({**GIVEN, "pattern": "ABBAAB/BAABBA", "units": "4"}, "units")


# The island pitch is the gate length, 680 nm of Activ past it and the 210 nm
# gap, 1390 nm at l = 500n and 1020 nm at l = 130n.
@pytest.mark.parametrize("pattern, l, offset", [
    ("AABB", 500, 2780), ("AABB", 130, 2040), ("AB/AB", 500, 1390), ("AB/BA", 500, 0),
])
def test_centroid_offset_by_hand(pattern, l, offset):
    assert drawn(pattern, l=l).centroid_offset() == offset


@pytest.mark.parametrize("pattern, units, rows", [
    ("ABBA", "6", ["ABBAABBAABBA"]),
    ("AB/BA", "4", ["ABAB", "BABA"]),
])
def test_pattern_is_repeated_along_the_rows(pattern, units, rows):
    assert PairCommonCentroid.parse({**GIVEN, "pattern": pattern, "units": units}).rows == rows


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist_fields(name):
    lines = [line.split() for line in PairCommonCentroid.from_name(name).netlist().splitlines()]
    subckt = [fields for fields in lines if fields and fields[0] == ".subckt"]
    assert len(subckt) == 1 and subckt[0][1] == name
    return subckt[0][2:], [fields for fields in lines if fields and fields[0].startswith("X")]


def test_joined_netlist():
    ports, devices = netlist_fields("pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined")
    assert ports == ["d_a", "d_b", "g_a", "g_b", "s", "vss"]
    assert devices == [
        ["XA", "d_a", "g_a", "s", "vss", "sg13_lv_nmos", "w=15u", "l=6u", "ng=2", "m=1"],
        ["XB", "d_b", "g_b", "s", "vss", "sg13_lv_nmos", "w=15u", "l=6u", "ng=2", "m=1"],
        ["XD", "vss", "vss", "vss", "vss", "sg13_lv_nmos", "w=15u", "l=6u", "ng=2", "m=1"],
    ]


def test_separate_netlist():
    ports, devices = netlist_fields("pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate")
    assert ports == ["d_a", "d_b", "g_a", "g_b", "s_a", "s_b", "vdd"]
    assert devices == [
        ["XA", "d_a", "g_a", "s_a", "vdd", "sg13_lv_pmos", "w=120u", "l=1u", "ng=12", "m=1"],
        ["XB", "d_b", "g_b", "s_b", "vdd", "sg13_lv_pmos", "w=120u", "l=1u", "ng=12", "m=1"],
        ["XD", "vdd", "vdd", "vdd", "vdd", "sg13_lv_pmos", "w=20u", "l=1u", "ng=2", "m=1"],
    ]


def test_two_rows_have_dummies_at_both_ends_of_each():
    _, devices = netlist_fields("pair_common_centroid_nmos_w3u_l250n_units8_ABBA_BAAB_d1_separate")
    assert devices[0] == ["XA", "d_a", "g_a", "s_a", "vss", "sg13_lv_nmos", "w=24u", "l=0.25u", "ng=8", "m=1"]
    assert devices[2] == ["XD", "vss", "vss", "vss", "vss", "sg13_lv_nmos", "w=12u", "l=0.25u", "ng=4", "m=1"]


def test_no_dummy_line_without_dummies():
    _, devices = netlist_fields("pair_common_centroid_nmos_w500n_l130n_units2_AB_BA_d0_joined")
    assert [fields[0] for fields in devices] == ["XA", "XB"]


# ------------------------------------------------------------------------------
# Built layouts
# ------------------------------------------------------------------------------
# An A unit's gate head lies above its Activ and a B unit's below, while a
# dummy has one on each side. The PCell's own end cap reaches HEAD_PAST on
# both sides, so only a head reaches further.

def region(layout, top, name):
    found = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(name))))
    found.merge()
    return found


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    return (sum(box.area() * (box.left + box.right) / 2 for box in boxes) / area,
            sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / area)


def gates_by_device(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    assert top is not None, f"{path} holds no cell {name}"
    poly = region(layout, top, "GatPoly")
    found = {"A": [], "B": [], "dummy": []}
    for gate in (poly & region(layout, top, "Activ")).each():
        assert gate.is_box()
        box = gate.bbox()
        reach = poly.interacting(db.Region(gate)).bbox()
        up, down = reach.top - box.top > HEAD_PAST, box.bottom - reach.bottom > HEAD_PAST
        assert up or down, f"gate {box} has no head"
        found["dummy" if up and down else "A" if up else "B"].append(box)
    return found


@pytest.mark.parametrize("name", SIGNED)
def test_built_gates_share_the_centroid(built, name):
    device = PairCommonCentroid.from_name(name)
    found = gates_by_device(built(f"build/gds/{name}.gds"), name)
    counts = {key: len(boxes) for key, boxes in found.items()}
    assert counts == {"A": device.units, "B": device.units, "dummy": 2 * device.dummies * len(device.pattern)}
    (ax, ay), (bx, by) = centroid(found["A"]), centroid(found["B"])
    assert abs(ax - bx) <= 1 and abs(ay - by) <= 1
