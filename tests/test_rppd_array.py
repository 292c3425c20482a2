# ------------------------------------------------------------------------------
# test_rppd_array.py    rppd array netlists, geometry and resistance
# ------------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from diorite import library, ngspice, params, pdk
from diorite.cells import guard_ring, rppd_array
from diorite.cells.rppd_array import RppdArray

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "primitives.limits.toml"
BUILT = [name for name in library.listed_cells(ROOT) if name.startswith("rppd_array_")]


def array(w="1u", l="4u", n="8", connect="parallel", dummies="1"):
    return RppdArray.parse({"w": w, "l": l, "n": n, "connect": connect, "dummies": dummies})


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def setting(fields, key):
    found = [field.split("=", 1)[1] for field in fields if field.startswith(key + "=")]
    assert len(found) == 1, f"{key} in {fields}"
    return found[0]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [1, 2, 5, 64])
def test_series_chain_runs_from_a_to_b(n):
    lines = devices(array(n=str(n), connect="series", dummies="0").netlist())
    assert len(lines) == n
    uses = Counter(node for line in lines for node in line[1:3])
    assert uses["a"] == 1 and uses["b"] == 1
    assert all(count == 2 for node, count in uses.items() if node not in ("a", "b"))
    assert len(uses) == n + 1


@pytest.mark.parametrize("n", [1, 8, 47])
def test_parallel_segments_all_join_a_and_b(n):
    lines = devices(array(n=str(n), connect="parallel", dummies="0").netlist())
    assert [line[1:4] for line in lines] == [["a", "b", "vss"]] * n


@pytest.mark.parametrize("connect", ["series", "parallel"])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummies_sit_wholly_on_vss(connect, dummies):
    lines = devices(array(n="3", connect=connect, dummies=str(dummies)).netlist())
    shorted = [line for line in lines if line[1:4] == ["vss", "vss", "vss"]]
    assert len(shorted) == 2 * dummies
    assert all(line[0].startswith("XD") for line in shorted)
    assert len(lines) == 3 + 2 * dummies


@pytest.mark.parametrize("name", ["rppd_array_w1u_l4u_n47_parallel_d1", "rppd_array_w2505n_l500n_n3_series_d2"])
def test_device_lines_carry_the_kit_sizes(name):
    device = RppdArray.from_name(name)
    for fields in devices(device.netlist()):
        assert fields[3:5] == ["vss", "rppd"]
        assert params.length("netlist", "w", setting(fields, "w"), 1, 10**6) == device.w
        assert params.length("netlist", "l", setting(fields, "l"), 1, 10**6) == device.l
        assert setting(fields, "m") == "1" and setting(fields, "b") == "0"


# ------------------------------------------------------------------------------
# Resistance
# ------------------------------------------------------------------------------
# Kit model at tt (resistors_mod.lib, res_typ): rsh = 260 ohm/sq, weff = w +
# 6 nm, and a head resistance of rzspec / w = 35e-6 / w ohm at each end. At
# w = 1 um and l = 4 um one segment is
#     260 * 4 / 1.006 + 2 * 35 = 1033.8 + 70.0 = 1103.8 ohm,
# so five in series give 5519 ohm and five in parallel 220.8 ohm.

SEGMENT_OHM = 260 * 4 / 1.006 + 2 * 35


def resistance(root, folder, name, netlist):
    header = ngspice.corners(root, LIMITS)["tt"].header()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist)
    deck = (root / "tests" / "cases" / "rppd_resistance.sp").read_text()
    deck = deck.replace("NETLIST", str(folder / "cell.spice")).replace("CELL", name)
    text = ngspice.run(ngspice.after_title(deck, header), folder)
    return ngspice.values(text, ["resistance"])["resistance"]


@pytest.mark.parametrize("connect, expected", [("series", 5 * SEGMENT_OHM), ("parallel", SEGMENT_OHM / 5)])
def test_resistance_matches_the_sheet_resistance(root, tmp_path, connect, expected):
    device = array(w="1u", l="4u", n="5", connect=connect, dummies="2")
    assert resistance(root, tmp_path, device.name, device.netlist()) == pytest.approx(expected, rel=0.03)


def test_series_over_parallel_is_the_count_squared(root, tmp_path):
    found = {}
    for connect in ("series", "parallel"):
        device = array(n="5", connect=connect)
        found[connect] = resistance(root, tmp_path / connect, device.name, device.netlist())
    assert found["series"] / found["parallel"] == pytest.approx(25, rel=1e-3)


def test_resistance_of_a_garbled_netlist_fails(root, tmp_path):
    device = array(n="2")
    with pytest.raises(ngspice.SimulationError):
        resistance(root, tmp_path, device.name, device.netlist().replace(" rppd ", " nokit_rppd "))


# ------------------------------------------------------------------------------
# Wiring and ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, bus_nm, link_nm", [
    ("rppd_array_w1u_l4u_n47_parallel_d1",   2350, 300),
    ("rppd_array_w1u_l4u_n8_parallel_d1",    800,  300),
    ("rppd_array_w6500n_l4u_n64_parallel_d2", 20800, 650),
    ("rppd_array_w6500n_l4u_n64_series_d2",  800,  650),
    ("rppd_array_w500n_l4u_n1_series_d0",    800,  300),
])
def test_wiring_widths_by_hand(name, bus_nm, link_nm):
    device = RppdArray.from_name(name)
    assert (device.bus_width, device.link_width) == (bus_nm, link_nm)


# The ring's lower edge clears the wider of the bus and the Metal1 link with
# its gap; each of the two wins once here.
@pytest.mark.parametrize("name, bottom", [
    ("rppd_array_w1u_l4u_n8_series_d1",      -130 - 800),
    ("rppd_array_w6500n_l4u_n8_series_d1",   -130 - 650 - 220),
    ("rppd_array_w1u_l4u_n47_parallel_d1",   -130 - 2350),
])
def test_ring_clears_the_wider_of_bus_and_link(name, bottom):
    assert RppdArray.from_name(name).ring_opening()[1] == min(bottom, -610 - 340)


@pytest.mark.parametrize("connect", ["series", "parallel"])
def test_greatest_row_fits_the_greatest_ring(connect):
    device = array(w="6.5u", l="50u", n="64", connect=connect, dummies="2")
    left, bottom, right, top = device.ring_opening()
    assert right - left <= guard_ring.OPENING_MOST
    assert top - bottom <= guard_ring.OPENING_MOST


def test_segment_gap_keeps_salblocks_apart():
    assert rppd_array.SEGMENT_GAP - 2 * rppd_array.SAL_C == rppd_array.SAL_B == 420


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

def test_arrays_are_listed():
    assert BUILT


@pytest.mark.parametrize("name", BUILT)
def test_built_array_has_its_segments_and_labels(built, name):
    device = RppdArray.from_name(name)
    layout = db.Layout()
    layout.read(str(built(f"build/gds/{name}.gds")))
    cell = layout.cell(name)
    assert cell is not None

    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer("PolyRes"))))
    bodies.merge()
    assert bodies.count() == device.n + 2 * device.dummies
    assert {(box.bbox().width(), box.bbox().height()) for box in bodies.each()} == {(device.w, device.l)}

    labels = {}
    for metal in ("Metal1", "Metal2"):
        for text in db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal)))).each():
            labels[text.string] = metal
    assert labels == {"a": "Metal2", "b": "Metal2", "vss": "Metal1"}
