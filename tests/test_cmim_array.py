# ------------------------------------------------------------------------------
# test_cmim_array.py    cmim array netlists, geometry and capacitance
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from diorite import cells, library, ngspice, params, pdk
from diorite.cells import cmim_array
from diorite.cells.cmim_array import CmimArray

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "primitives.limits.toml"
BUILT = [name for name in library.listed_cells(ROOT) if name.startswith("cmim_array_")]


def array(w="10u", l="10u", nx="2", ny="1"):
    return CmimArray.parse({"w": w, "l": l, "nx": nx, "ny": ny})


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def setting(fields, key):
    found = [field.split("=", 1)[1] for field in fields if field.startswith(key + "=")]
    assert len(found) == 1, f"{key} in {fields}"
    return found[0]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameter, inside, value, past", [
    ("w",  "1145n", 1145,  "1140n"),
    ("w",  "25u",   25000, "25005n"),
    ("l",  "1145n", 1145,  "1140n"),
    ("l",  "25u",   25000, "25005n"),
    ("nx", "1",     1,     "0"),
    ("nx", "8",     8,     "9"),
    ("ny", "1",     1,     "0"),
    ("ny", "8",     8,     "9"),
])
def test_limits_inside_and_past(parameter, inside, value, past):
    assert getattr(array(**{parameter: inside}), parameter) == value
    with pytest.raises(params.ParameterError, match=rf"cmim_array: parameter {parameter}\b"):
        array(**{parameter: past})


@pytest.mark.parametrize("parameter, value", [
    ("w",  "10um"),
    ("w",  "10.0001u"),
    ("w",  "10002n"),
    ("w",  ""),
    ("l",  "-10u"),
    ("l",  "ten"),
    ("nx", "2.0"),
    ("nx", "two"),
    ("ny", "-1"),
    ("ny", ""),
])
def test_garbled_value_fails(parameter, value):
    with pytest.raises(params.ParameterError, match=rf"cmim_array: parameter {parameter}\b"):
        array(**{parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l", "nx", "ny"])
def test_missing_value_fails(parameter):
    given = {"w": "10u", "l": "10u", "nx": "2", "ny": "1"}
    del given[parameter]
    with pytest.raises(params.ParameterError, match=rf"parameter {parameter} is missing"):
        CmimArray.parse(given)


def test_least_side_comes_from_the_area_rule():
    least = cmim_array.WIDTH_RANGE[0] * pdk.DBU_UM
    assert least ** 2 >= cmim_array.UNIT_AREA_LEAST
    assert (least - pdk.GRID * pdk.DBU_UM) ** 2 < cmim_array.UNIT_AREA_LEAST
    assert least >= pdk.rule("MIM.a") * pdk.DBU_UM


def test_greatest_arrays_fit_the_total_area_rule():
    side = cmim_array.WIDTH_RANGE[1] * pdk.DBU_UM
    units = cmim_array.COUNT_RANGE[1] ** 2
    assert cmim_array.ARRAYS_PER_RUN * units * side ** 2 <= cmim_array.TOTAL_AREA_MOST
    assert (cmim_array.ARRAYS_PER_RUN + 1) * units * side ** 2 > cmim_array.TOTAL_AREA_MOST


@pytest.mark.parametrize("given, name", [
    ({"w": "12.25u", "l": "12250n", "nx": "2", "ny": "2"}, "cmim_array_w12250n_l12250n_nx2_ny2"),
    ({"w": "10u",    "l": "10u",    "nx": "2", "ny": "1"}, "cmim_array_w10u_l10u_nx2_ny1"),
    ({"w": "4.61u",  "l": "4.61u",  "nx": "1", "ny": "1"}, "cmim_array_w4610n_l4610n_nx1_ny1"),
    ({"w": "2570n",  "l": "2.57u",  "nx": "1", "ny": "1"}, "cmim_array_w2570n_l2570n_nx1_ny1"),
    ({"w": "3u",     "l": "7u",     "nx": "3", "ny": "1"}, "cmim_array_w3u_l7u_nx3_ny1"),
    ({"w": "7u",     "l": "3u",     "nx": "1", "ny": "3"}, "cmim_array_w7u_l3u_nx1_ny3"),
])
def test_name_round_trip(given, name):
    device = CmimArray.parse(given)
    assert device.name == name
    assert CmimArray.from_name(name) == device
    assert cells.from_name(name) == device


@pytest.mark.parametrize("name", [
    "cmim_array_w10u_l10u_nx2",
    "cmim_array_w10u_l10u_ny1_nx2",
    "cmim_array_w10.5u_l10u_nx2_ny1",
    "cmim_array_w10u_l10u_nx2_ny1_bare",
    "CMIM_ARRAY_w10u_l10u_nx2_ny1",
    "nokit_cmim_w10u_l10u_nx2_ny1",
])
def test_name_that_is_not_a_cmim_array_fails(name):
    with pytest.raises(params.ParameterError):
        CmimArray.from_name(name)


@pytest.mark.parametrize("name", ["cmim_array_w10000n_l10u_nx2_ny1", "cmim_array_w10u_l10u_nx02_ny1"])
def test_name_in_another_spelling_is_refused(name):
    with pytest.raises(params.ParameterError, match="is spelt"):
        cells.from_name(name)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cmim_array_w12250n_l12250n_nx2_ny2", "cmim_array_w3u_l7u_nx3_ny1"])
def test_netlist_matches_case(case, name):
    assert CmimArray.from_name(name).netlist() == case(f"{name}.spice")


@pytest.mark.parametrize("name", ["cmim_array_w1145n_l1145n_nx1_ny1", "cmim_array_w3u_l7u_nx3_ny1",
                                  "cmim_array_w7u_l3u_nx1_ny3", "cmim_array_w25u_l25u_nx8_ny8"])
def test_one_kit_line_per_unit_with_its_size(name):
    device = CmimArray.from_name(name)
    lines = devices(device.netlist())
    assert len(lines) == device.nx * device.ny
    assert len({fields[0] for fields in lines}) == len(lines)
    for fields in lines:
        assert fields[1:4] == ["top", "bottom", "cap_cmim"]
        assert params.length("netlist", "w", setting(fields, "w"), 1, 10**6) == device.w
        assert params.length("netlist", "l", setting(fields, "l"), 1, 10**6) == device.l
        assert setting(fields, "m") == "1"


def test_subckt_line_lists_top_then_bottom():
    subckt = [line.split() for line in array().netlist().splitlines() if line.startswith(".subckt")]
    assert subckt == [[".subckt", "cmim_array_w10u_l10u_nx2_ny1", "top", "bottom"]]


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------
# Kit model at tt (capacitors_mod.lib, cmim_core with cap_carea of
# cornerCAP.lib): 1.5 fF/um2 of area and 0.04 fF/um of perimeter. One unit of
# 12.25 um by 12.25 um is
#     1.5 * 150.0625 + 0.04 * 49 = 225.09 + 1.96 = 227.05 fF,
# so the main coupling capacitor of four units is 908.2 fF.

def unit_ff(w_um, l_um):
    return 1.5 * w_um * l_um + 0.04 * 2 * (w_um + l_um)


def capacitance(root, folder, name, netlist):
    header = ngspice.corners(root, LIMITS)["tt"].header()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist)
    deck = (root / "tests" / "cases" / "cmim_capacitance.sp").read_text()
    deck = deck.replace("NETLIST", str(folder / "cell.spice")).replace("CELL", name)
    text = ngspice.run(ngspice.after_title(deck, header), folder)
    return ngspice.values(text, ["capacitance"])["capacitance"] * 1e15


def test_main_coupling_capacitance_by_hand(root, tmp_path):
    device = CmimArray.from_name("cmim_array_w12250n_l12250n_nx2_ny2")
    expected = 4 * unit_ff(12.25, 12.25)
    assert expected == pytest.approx(908.2, abs=0.1)
    assert capacitance(root, tmp_path, device.name, device.netlist()) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("first, second", [("3u", "7u"), ("7u", "3u")])
def test_capacitance_of_unequal_sides(root, tmp_path, first, second):
    device = array(w=first, l=second, nx="3", ny="1")
    assert capacitance(root, tmp_path, device.name, device.netlist()) == pytest.approx(3 * unit_ff(3, 7), rel=0.02)


def test_capacitance_of_a_garbled_netlist_fails(root, tmp_path):
    device = array()
    with pytest.raises(ngspice.SimulationError):
        capacitance(root, tmp_path, device.name, device.netlist().replace(" cap_cmim ", " nokit_cmim "))


# ------------------------------------------------------------------------------
# Upper plate width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, widened", [
    (-60,  1200, (-250, 1390)),
    (25,   2545, (25, 2545)),
    (0,    1640, (0, 1640)),
    (100,  105,  (-720, 920)),
])
def test_upper_plate_is_widened_to_its_least_width(low, high, widened):
    assert cmim_array.at_least(low, high, pdk.rule("TM1.a")) == widened
    assert all(pdk.on_grid(edge) for edge in widened)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

def test_arrays_are_listed():
    assert BUILT


def shapes(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name))))
    region.merge()
    return region


@pytest.mark.parametrize("name", BUILT)
def test_built_array_has_its_units_plates_and_labels(built, name):
    device = CmimArray.from_name(name)
    layout = db.Layout()
    layout.read(str(built(f"build/gds/{name}.gds")))
    cell = layout.cell(name)
    assert cell is not None

    mims = shapes(layout, cell, "MIM")
    assert mims.count() == device.nx * device.ny
    assert {(box.bbox().width(), box.bbox().height()) for box in mims.each()} == {(device.w, device.l)}
    assert mims.space_check(pdk.rule("MIM.b")).is_empty()

    bottom = shapes(layout, cell, "Metal5")
    top = shapes(layout, cell, "TopMetal1")
    assert bottom.count() == 1 and top.count() == 1
    assert (mims - bottom.sized(-pdk.rule("MIM.c"))).is_empty()
    assert top.width_check(pdk.rule("TM1.a")).is_empty()
    assert (shapes(layout, cell, "Vmim") - top).is_empty()
    assert mims.interacting(shapes(layout, cell, "Vmim")).count() == mims.count()

    labels = {}
    for metal in ("Metal5", "TopMetal1"):
        for text in db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal)))).each():
            labels[text.string] = (metal, text)
    assert {port: metal for port, (metal, _) in labels.items()} == {"top": "TopMetal1", "bottom": "Metal5"}
    assert top.interacting(db.Texts(labels["top"][1])).count() == 1
    spot = db.Region(labels["bottom"][1].bbox().enlarged(1, 1))
    assert not (spot & bottom).is_empty() and (spot & mims).is_empty()
