# ------------------------------------------------------------------------------
# test_netlists.py    generator netlists against hand-written decks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from diorite import blocks, cells, library, params
from diorite.cells import GuardRing, RfNmos, RppdArray

ROOT = Path(__file__).resolve().parents[1]
PRIMITIVES = [name for name in library.listed_cells(ROOT) if name not in blocks.BLOCKS]


def device_line(netlist):
    lines = [line for line in netlist.splitlines() if line.startswith("XM")]
    assert len(lines) == 1, netlist
    return lines[0].split()


def setting(fields, key):
    found = [field.split("=", 1)[1] for field in fields if field.startswith(key + "=")]
    assert len(found) == 1, f"{key} in {fields}"
    return found[0]


# ------------------------------------------------------------------------------
# Hand-written cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("generator, given, name", [
    (RfNmos,    {"w": "2u", "l": "0.13u", "nf": "16", "guard": "1"},          "rf_nmos_w2u_l130n_nf16"),
    (RfNmos,    {"w": "2u", "l": "0.13u", "nf": "16", "guard": "0"},          "rf_nmos_w2u_l130n_nf16_bare"),
    (GuardRing, {"w": "12u", "h": "6.5u", "kind": "ntap", "width": "1.5u"},   "guard_ring_ntap_w12u_h6500n_width1500n"),
    (RppdArray, {"w": "1u", "l": "4u", "n": "3", "connect": "series", "dummies": "1"},
     "rppd_array_w1u_l4u_n3_series_d1"),
    (RppdArray, {"w": "2.5u", "l": "10u", "n": "2", "connect": "parallel", "dummies": "2"},
     "rppd_array_w2500n_l10u_n2_parallel_d2"),
])
def test_netlist_matches_case(case, generator, given, name):
    device = generator.parse(given, **({"piece": True} if given.get("guard") == "0" else {}))
    assert device.name == name
    assert device.netlist() == case(f"{name}.spice")


def test_guarded_device_ties_body_to_source():
    device = RfNmos.parse({"w": "2u", "l": "0.13u", "nf": "16", "guard": "1"})
    assert device.ports == ["d", "g", "s"]
    assert device_line(device.netlist())[1:6] == ["d", "g", "s", "s", "sg13_lv_nmos"]


def test_bare_device_brings_out_body():
    device = RfNmos.parse({"w": "2u", "l": "0.13u", "nf": "16", "guard": "0"}, piece=True)
    assert device.ports == ["d", "g", "s", "b"]
    assert device_line(device.netlist())[1:6] == ["d", "g", "s", "b", "sg13_lv_nmos"]


def test_subckt_line_lists_the_ports():
    for device in (RfNmos.from_name("rf_nmos_w2u_l130n_nf16"), RfNmos.from_name("rf_nmos_w2u_l130n_nf16_bare", piece=True),
                   GuardRing.from_name("guard_ring_ptap_w10u_h5u_width600n"),
                   RppdArray.from_name("rppd_array_w1u_l4u_n8_parallel_d1")):
        subckt = [line.split() for line in device.netlist().splitlines() if line.startswith(".subckt")]
        assert subckt == [[".subckt", device.name] + device.ports]


# ------------------------------------------------------------------------------
# Sizes read back
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, total_nm, fingers", [
    ("rf_nmos_w2u_l130n_nf16",        32000, 16),
    ("rf_nmos_w2u_l130n_nf40",        80000, 40),
    ("rf_nmos_w2u_l130n_nf13_bare",   26000, 13),
    ("rf_nmos_w500n_l130n_nf1",       500,   1),
    ("rf_nmos_w2510n_l155n_nf3_bare", 7530,  3),
    ("rf_nmos_w3u_l1u_nf64",          192000, 64),
])
def test_sizes_read_back_from_netlist(name, total_nm, fingers):
    device = RfNmos.from_name(name, piece=name.endswith("_bare"))
    fields = device_line(device.netlist())
    assert params.length("netlist", "w", setting(fields, "w"), 1, 10**6) == total_nm == device.total_width
    assert params.length("netlist", "l", setting(fields, "l"), 1, 10**6) == device.l
    assert int(setting(fields, "ng")) == fingers
    assert setting(fields, "m") == "1"


# ------------------------------------------------------------------------------
# Built netlists
# ------------------------------------------------------------------------------

def test_primitives_are_listed():
    assert PRIMITIVES


@pytest.mark.parametrize("name", PRIMITIVES)
def test_built_netlist_matches_generator(built, name):
    assert built(f"build/spice/{name}.spice").read_text() == cells.from_name(name).netlist()
