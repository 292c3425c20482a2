# ------------------------------------------------------------------------------
# test_pair_interdigitated.py    interleaved pair: parameters, row and netlist
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from diorite import cells, pdk
from diorite.cells import pair
from diorite.cells.guard_ring import OPENING_MOST
from diorite.cells.pair_interdigitated import ACTIVE_EXTRA, FINGER_RANGE, PairInterdigitated
from diorite.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
LISTED = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
LAYOUT = "pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d1_joined"
GIVEN = {"w": "2u", "l": "130n", "nf": "8", "pattern": "ABAB", "dummies": "1", "kind": "nmos", "sources": "joined"}


def refused(given, parameter):
    with pytest.raises(ParameterError, match=rf"\bparameter {parameter}\b"):
        PairInterdigitated.parse(given)


# ------------------------------------------------------------------------------
# Names and parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    LAYOUT,
    "pair_interdigitated_pmos_w2u_l130n_nf8_ABAB_d1_separate",
    "pair_interdigitated_nmos_w500n_l130n_nf2_AB_d0_joined",
    "pair_interdigitated_nmos_w20u_l10u_nf20_AB_d2_separate",
    "pair_interdigitated_pmos_w1230n_l135n_nf12_AABBBA_d1_joined",
    "pair_interdigitated_nmos_w500n_l130n_nf20_AABB_d1_separate",
])
def test_name_round_trip(name):
    assert cells.from_name(name).name == name


def test_parse_gives_the_example_name():
    assert PairInterdigitated.parse(GIVEN).name == LAYOUT
    assert PairInterdigitated.parse({key: value for key, value in GIVEN.items() if key != "sources"}).name == LAYOUT


@pytest.mark.parametrize("name", [
    "pair_interdigitated_nmos_w2000n_l130n_nf8_ABAB_d1_joined",
    "pair_interdigitated_nmos_w2u_l130n_nf8_AB/BA_d1_joined",
    "pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d1",
])
def test_other_spellings_are_refused(name):
    with pytest.raises(ParameterError):
        cells.from_name(name)


@pytest.mark.parametrize("parameter, past", [
    ("w", "490n"), ("w", "20010n"), ("l", "125n"), ("l", "10005n"),
    ("nf", "0"), ("nf", "22"), ("dummies", "3"),
    ("kind", "cmos"), ("sources", "shared"), ("pattern", "AB/BA"),
])
def test_value_past_a_limit_is_refused(parameter, past):
    refused({**GIVEN, parameter: past}, parameter)


@pytest.mark.parametrize("parameter, inside", [
    ("w", "500n"), ("w", "20u"), ("l", "130n"), ("l", "10u"), ("nf", "2"), ("nf", "20"),
    ("dummies", "0"), ("dummies", "2"), ("kind", "pmos"), ("sources", "separate"),
])
def test_value_at_a_limit_is_accepted(parameter, inside):
    PairInterdigitated.parse({**GIVEN, parameter: inside, "pattern": "AB"})


@pytest.mark.parametrize("parameter, value", [
    ("w", "2x"), ("w", "2005n"), ("l", "abc"), ("l", "132n"), ("nf", "8.0"), ("nf", "-2"),
    ("dummies", "one"), ("pattern", ""), ("pattern", "ABC"), ("pattern", "ab"), ("kind", "NMOS"),
])
def test_garbled_value_is_refused(parameter, value):
    refused({**GIVEN, parameter: value}, parameter)


@pytest.mark.parametrize("parameter", ["w", "l", "nf", "pattern", "dummies", "kind"])
def test_missing_value_is_refused(parameter):
    refused({key: value for key, value in GIVEN.items() if key != parameter}, parameter)


def test_unknown_parameter_is_refused():
    with pytest.raises(ParameterError, match=r"unknown parameter ng"):
        PairInterdigitated.parse({**GIVEN, "ng": "8"})


@pytest.mark.parametrize("nf", ["3", "7", "19"])
def test_odd_nf_is_refused(nf):
    refused({**GIVEN, "nf": nf, "pattern": "AB"}, "nf")


@pytest.mark.parametrize("nf, pattern", [("6", "ABBA"), ("10", "ABBA"), ("8", "AABBBA"), ("2", "ABBA")])
def test_nf_off_the_pattern_is_refused(nf, pattern):
    refused({**GIVEN, "nf": nf, "pattern": pattern}, "nf")


@pytest.mark.parametrize("pattern", ["AAB", "A", "ABB", "BBAAB"])
def test_unequal_counts_are_refused(pattern):
    refused({**GIVEN, "pattern": pattern}, "pattern")


# With separate sources each run of groups has its own source strips, so a
# row must give A and B as many runs.
@pytest.mark.parametrize("nf, pattern", [("8", "ABBA"), ("12", "AABBBA")])
def test_unequal_runs_with_separate_sources_are_refused(nf, pattern):
    refused({**GIVEN, "nf": nf, "pattern": pattern, "sources": "separate"}, "pattern")


@pytest.mark.parametrize("nf, pattern, sources", [
    ("8",  "ABBA",   "joined"),
    ("12", "AABBBA", "joined"),
    ("8",  "AB",     "separate"),
    ("8",  "ABAB",   "separate"),
    ("8",  "AABB",   "separate"),
])
def test_equal_runs_or_joined_sources_are_accepted(nf, pattern, sources):
    device = PairInterdigitated.parse({**GIVEN, "nf": nf, "pattern": pattern, "sources": sources})
    runs = [run[0] for run in device.runs()]
    assert sources == "joined" or runs.count("A") == runs.count("B")


def test_greatest_nf_fits_the_ring_and_the_next_would_not():
    def opening(nf, sources):
        widest = PairInterdigitated("nmos", pair.WIDTH_RANGE[1], pair.LENGTH_RANGE[1], nf, "AB",
                                    pair.DUMMY_RANGE[1], sources)
        return widest.outline().opening_w
    assert all(opening(FINGER_RANGE[1], sources) <= OPENING_MOST for sources in pair.SOURCES)
    assert all(opening(FINGER_RANGE[1] + 2, sources) > OPENING_MOST for sources in pair.SOURCES)


# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nf, pattern, letters", [
    ("8", "ABAB", "ABABABAB"),
    ("6", "AB", "ABABAB"),
    ("8", "ABBA", "ABBAABBA"),
    ("2", "BA", "BA"),
    ("12", "AABBBA", "AABBBAAABBBA"),
])
def test_pattern_is_repeated_along_the_row(nf, pattern, letters):
    device = PairInterdigitated.parse({**GIVEN, "nf": nf, "pattern": pattern})
    assert device.letters == letters
    assert letters.count("A") == letters.count("B") == device.nf // 2


def test_joined_sources_share_one_activ_and_separate_break_it_where_the_letter_changes():
    joined = PairInterdigitated.parse({**GIVEN, "pattern": "AABB"})
    separate = PairInterdigitated.parse({**GIVEN, "pattern": "AABB", "sources": "separate"})
    assert joined.runs() == ["AABBAABB"]
    assert separate.runs() == ["AA", "BB", "AA", "BB"]
    breaks = len(separate.runs()) - 1
    assert separate.outline().row_width - joined.outline().row_width == breaks * (ACTIVE_EXTRA + pair.ISLAND_GAP)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def device_lines(device):
    return [line.split() for line in device.netlist().splitlines() if line.startswith("X")]


def test_joined_netlist():
    device = PairInterdigitated.parse(GIVEN)
    assert device_lines(device) == [
        ["XA", "d_a", "g_a", "s", "vss", "sg13_lv_nmos", "w=16u", "l=0.13u", "ng=8", "m=1"],
        ["XB", "d_b", "g_b", "s", "vss", "sg13_lv_nmos", "w=16u", "l=0.13u", "ng=8", "m=1"],
        ["XD", "vss", "vss", "vss", "vss", "sg13_lv_nmos", "w=4u", "l=0.13u", "ng=2", "m=1"],
    ]
    assert device.ports == ["d_a", "d_b", "g_a", "g_b", "s", "vss"]


def test_separate_netlist():
    device = PairInterdigitated.parse({**GIVEN, "kind": "pmos", "w": "1230n", "l": "350n", "nf": "6",
                                       "pattern": "AB", "dummies": "2", "sources": "separate"})
    assert device_lines(device) == [
        ["XA", "d_a", "g_a", "s_a", "vdd", "sg13_lv_pmos", "w=7.38u", "l=0.35u", "ng=6", "m=1"],
        ["XB", "d_b", "g_b", "s_b", "vdd", "sg13_lv_pmos", "w=7.38u", "l=0.35u", "ng=6", "m=1"],
        ["XD", "vdd", "vdd", "vdd", "vdd", "sg13_lv_pmos", "w=4.92u", "l=0.35u", "ng=4", "m=1"],
    ]
    assert device.ports == ["d_a", "d_b", "g_a", "g_b", "s_a", "s_b", "vdd"]


def test_no_dummy_line_without_dummies():
    assert [fields[0] for fields in device_lines(PairInterdigitated.parse({**GIVEN, "dummies": "0"}))] == ["XA", "XB"]


# ------------------------------------------------------------------------------
# Built layout
# ------------------------------------------------------------------------------
# Each gate line, found above or below the row's middle, reaches through its
# contacts the poly straps of its own device's fingers only.

def region(layout, top, name):
    found = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(name))))
    found.merge()
    return found


def test_layout_size_is_listed():
    assert LAYOUT in LISTED


def test_built_gate_lines_reach_each_device_fingers(built):
    device = PairInterdigitated.from_name(LAYOUT)
    layout = db.Layout()
    layout.read(str(built(f"build/gds/{LAYOUT}.gds")))
    top = layout.cell(LAYOUT)
    poly, metal, contacts = (region(layout, top, name) for name in ("GatPoly", "Metal1", "Cont"))
    gates = poly & region(layout, top, "Activ")
    outline = device.outline()
    middle = (outline.row_left + outline.row_right) // 2
    found = {}
    for letter, side in (("A", 1), ("B", -1)):
        low, high = pair.side_box(outline.base(0), device.w, side, pair.PAD_LOW, pair.PAD_HIGH)
        line = metal.interacting(db.Region(db.Box(middle - 5, low + 5, middle + 5, high - 5)))
        straps = poly.interacting(contacts.interacting(line))
        found[letter] = gates.interacting(straps).count()
    assert found == {"A": device.nf, "B": device.nf}
    assert gates.count() == 2 * device.nf + 2 * device.dummies
