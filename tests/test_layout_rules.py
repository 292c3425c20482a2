# ------------------------------------------------------------------------------
# test_layout_rules.py    guard ring and end dummy rules
# ------------------------------------------------------------------------------

import re
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from diorite import pdk
from diorite.library import listed_cells
from diorite.rules.__main__ import main
from diorite.rules.layout import KIT_LAYERS, check_file, gds_files

from conftest import ROOT

RING_WIDTH = 600
PITCH = 2000


# ------------------------------------------------------------------------------
# Hand-made layouts
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = pdk.DBU_UM
        self.cell = self.layout.create_cell(name)

    def add(self, name, shape):
        spec = pdk.LAYERS.get(name) or KIT_LAYERS[name]
        self.cell.shapes(self.layout.layer(*spec)).insert(shape)

    def box(self, name, x1, y1, x2, y2):
        self.add(name, db.Box(x1, y1, x2, y2))

    def contact(self, x, y):
        """A contact centred at (x, y) under its own Metal1 pad."""
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        self.box("Metal1", x - 100, y - 100, x + 100, y + 100)

    def ring(self, kind, x1, y1, x2, y2, gap=0, untied=()):
        """A tie ring round the opening, with a gap across the middle of its bottom side."""
        outer = db.Region(db.Box(x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH))
        band = outer - db.Region(db.Box(x1, y1, x2, y2))
        active = band
        if gap:
            middle = (x1 + x2) // 2
            active = band - db.Region(db.Box(middle - gap // 2, y1 - RING_WIDTH - 10, middle + gap - gap // 2, y1))
        self.add("Activ", active)
        self.add("Metal1", band)
        if kind == "ptap":
            self.add("pSD", band.sized(30))
        else:
            self.add("NWell", band.sized(300))
        half = RING_WIDTH // 2
        quarter = x1 + (x2 - x1) // 4
        sides = {"bottom": (quarter, y1 - half), "top": (quarter, y2 + half),
                 "left": (x1 - half, (y1 + y2) // 2), "right": (x2 + half, (y1 + y2) // 2)}
        for side, (x, y) in sides.items():
            if side not in untied:
                self.box("Cont", x - 80, y - 80, x + 80, y + 80)

    def gate(self, x, y, length=130, width=1000):
        self.box("Activ", x - 300, y, x + length + 300, y + width)
        self.box("GatPoly", x, y - 180, x + length, y + width + 180)

    def write(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def problems(drawing, folder):
    return check_file(drawing.write(folder)).problems


def ringed(kind="ptap", **ring):
    drawing = Drawing("ring_case")
    drawing.ring(kind, 0, 0, 4000, 3000, **ring)
    return drawing


# ------------------------------------------------------------------------------
# Ring rule
# ------------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    drawing = ringed()
    drawing.gate(1500, 1000)
    assert problems(drawing, tmp_path) == []


@pytest.mark.parametrize("gap", [5, 400])
def test_ring_with_one_gap_fails(tmp_path, gap):
    drawing = ringed(gap=gap)
    drawing.gate(1500, 1000)
    found = problems(drawing, tmp_path)
    assert any("1 of 1 NMOS gates lie in no closed ptap ring" in line for line in found), found


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_untied_on_one_side_fails(tmp_path, side):
    drawing = ringed(untied=(side,))
    drawing.gate(1500, 1000)
    found = problems(drawing, tmp_path)
    assert any(f"has no contact under Metal1 on its {side} side" in line for line in found), found
    assert any("NMOS gates lie in no closed ptap ring" in line for line in found), found


def test_gate_outside_the_ring_fails(tmp_path):
    drawing = ringed()
    drawing.gate(1500, 1000)
    drawing.gate(6000, 1000)
    found = problems(drawing, tmp_path)
    assert [line for line in found if "1 of 2 NMOS gates lie in no closed ptap ring" in line], found


@pytest.mark.parametrize("order", [(-3000, 8000), (8000, -3000)])
def test_first_unringed_gate_is_the_leftmost(tmp_path, order):
    drawing = ringed()
    for x in order:
        drawing.gate(x, 1000)
    found = problems(drawing, tmp_path)
    assert found == ["ring_case: 2 of 2 NMOS gates lie in no closed ptap ring, the first at "
                     "(-3, 1; -2.87, 2) um"]


def test_pmos_in_an_ntap_ring_passes(tmp_path):
    drawing = ringed("ntap")
    drawing.gate(1500, 1000)
    drawing.box("NWell", 500, 500, 3500, 2500)
    drawing.box("pSD", 1000, 800, 3000, 2200)
    assert problems(drawing, tmp_path) == []


def test_pmos_in_a_ptap_ring_fails(tmp_path):
    drawing = ringed("ptap")
    drawing.gate(1500, 1000)
    drawing.box("NWell", 500, 500, 3500, 2500)
    assert problems(drawing, tmp_path) == [
        "ring_case: 1 of 1 PMOS gates lie in no closed ntap ring, the first at (1.5, 1; 1.63, 2) um"]


def test_nmos_in_an_ntap_ring_fails(tmp_path):
    drawing = ringed("ntap")
    drawing.gate(1500, 1000)
    found = problems(drawing, tmp_path)
    assert any("1 of 1 NMOS gates lie in no closed ptap ring" in line for line in found), found


def test_gate_across_the_well_edge_fails(tmp_path):
    drawing = ringed()
    drawing.gate(1500, 1000)
    drawing.box("NWell", 0, 1500, 4000, 3000)
    found = problems(drawing, tmp_path)
    assert any("straddles the NWell edge" in line for line in found), found


def test_ring_of_mixed_implant_fails(tmp_path):
    drawing = ringed()
    drawing.box("NWell", -1000, -1000, 500, 4000)
    found = problems(drawing, tmp_path)
    assert any("is neither a ptap ring" in line for line in found), found


def test_rppd_body_outside_the_ring_fails(tmp_path):
    drawing = ringed()
    drawing.box("PolyRes", 1000, 1000, 2000, 2000)
    drawing.box("PolyRes", 6000, 1000, 7000, 2000)
    assert problems(drawing, tmp_path) == [
        "ring_case: 1 of 2 rppd bodies lie in no closed ptap ring, the first at (6, 1; 7, 2) um"]


# The opening's right edge is at x = 4 um.
@pytest.mark.parametrize("right, passes", [(4000, True), (4005, False)])
def test_body_at_the_opening_edge(tmp_path, right, passes):
    drawing = ringed()
    drawing.box("PolyRes", right - 1000, 1000, right, 2000)
    assert (problems(drawing, tmp_path) == []) == passes


def test_mim_needs_no_ring(tmp_path):
    drawing = Drawing("ring_case")
    drawing.box("MIM", 0, 0, 5000, 5000)
    drawing.box("Metal5", -600, -600, 5600, 5600)
    assert problems(drawing, tmp_path) == []


# ------------------------------------------------------------------------------
# Dummy rule
# ------------------------------------------------------------------------------
# A row of units in a ptap ring. A dummy has its gate and both diffusions, or
# both heads, tied to the ring on Metal1, and the active units share a line
# of their own.

def unit(drawing, kind, x, length):
    """Draws one unit with its left edge at x; returns the Metal1 pads of its terminals."""
    if kind == "gate":
        drawing.box("Activ", x, 0, x + 2 * 400 + length, 1000)
        drawing.box("GatPoly", x + 400, -200, x + 400 + length, 1600)
        drawing.box("GatPoly", x + 400 + length // 2 - 150, 1300, x + 400 + length // 2 + 150, 1600)
        spots = [(x + 200, 500), (x + 600 + length, 500), (x + 400 + length // 2, 1450)]
    elif kind == "group":
        drawing.box("Activ", x, 0, x + 3 * 400 + 2 * length, 1000)
        for left in (x + 400, x + 800 + length):
            drawing.box("GatPoly", left, -200, left + length, 1600)
        drawing.box("GatPoly", x + 400, 1300, x + 800 + 2 * length, 1600)
        spots = [(x + 200, 500), (x + 600 + length, 500), (x + 1000 + 2 * length, 500), (x + 600 + length, 1450)]
    else:
        drawing.box("PolyRes", x, 0, x + length, 2000)
        drawing.box("GatPoly", x, -400, x + length, 0)
        drawing.box("GatPoly", x, 2000, x + length, 2400)
        spots = [(x + length // 2, -200), (x + length // 2, 2200)]
    for spot in spots:
        drawing.contact(*spot)
    return spots


def row(name, kind, pattern, length=500, narrow=None, ring="ptap"):
    """Units in the order of pattern in one ring: d a dummy, a an active unit,
    g an active two-finger group of gates, p a dummy whose first terminal is
    left off the ring."""
    drawing = Drawing(name)
    count = len(pattern)
    drawing.ring(ring, -1000, -1200, count * PITCH + 1000, 3000)
    for index, role in enumerate(pattern):
        x = index * PITCH
        shape = "group" if role == "g" else kind
        spots = unit(drawing, shape, x, narrow if role == "d" and narrow else length)
        if role in "ag":
            x_spot, y_spot = spots[-1]
            drawing.box("Metal1", x_spot - 100, y_spot - 100, x_spot + 100, 2800)
            continue

        # pads up to a bar that reaches the nearer side of the ring
        tied = spots[1:] if role == "p" else spots
        for x_spot, y_spot in tied:
            drawing.box("Metal1", x_spot - 100, y_spot - 100, x_spot + 100, 2800)
        ring_edge = -1000 if index < count // 2 else count * PITCH + 1000
        right = max(spot[0] for spot in spots) + 100
        drawing.box("Metal1", min(ring_edge, x), 2600, max(ring_edge, right), 2800)

    # active units joined on their own line
    actives = [index * PITCH for index, role in enumerate(pattern) if role in "ag"]
    if actives:
        drawing.box("Metal1", actives[0], 2600, actives[-1] + 1200, 2800)
    return drawing


MIRROR = "mirror_w1u_l500n_ratio1x2_d1_rdeg0"
ARRAY = "rppd_array_w1u_l2u_n2_parallel_d1"


@pytest.mark.parametrize("name, kind", [(MIRROR, "gate"), (ARRAY, "body")])
def test_dummies_at_both_ends_pass(tmp_path, name, kind):
    assert problems(row(name, kind, "daad"), tmp_path) == []


@pytest.mark.parametrize("name, kind, noun", [(MIRROR, "gate", "gates"), (ARRAY, "body", "rppd bodies")])
@pytest.mark.parametrize("pattern, side", [("aad", "left"), ("daa", "right")])
def test_missing_dummy_at_one_end_fails(tmp_path, name, kind, noun, pattern, side):
    found = problems(row(name, kind, pattern), tmp_path)
    assert found == [f"{name}: the row of 3 {noun} at y {'0 to 1' if kind == 'gate' else '0 to 2'} um "
                     f"has 0 of 1 dummies at its {side} end"]


def test_one_of_two_dummies_fails(tmp_path):
    name = "mirror_w1u_l500n_ratio1x2_d2_rdeg0"
    found = problems(row(name, "gate", "ddaaad"), tmp_path)
    assert found == [f"{name}: the row of 6 gates at y 0 to 1 um has 1 of 2 dummies at its right end"]


def test_dummy_of_another_size_fails(tmp_path):
    found = problems(row(MIRROR, "gate", "daad", narrow=300), tmp_path)
    assert f"{MIRROR}: the row of 4 gates at y 0 to 1 um has 0 of 1 dummies at its left end" in found
    assert f"{MIRROR}: the row of 4 gates at y 0 to 1 um has 0 of 1 dummies at its right end" in found


@pytest.mark.parametrize("name, kind, noun", [(MIRROR, "gate", "gates"), (ARRAY, "body", "rppd bodies")])
def test_end_unit_with_one_terminal_off_the_ring_is_no_dummy(tmp_path, name, kind, noun):
    found = problems(row(name, kind, "daap"), tmp_path)
    assert found == [f"{name}: the row of 4 {noun} at y {'0 to 1' if kind == 'gate' else '0 to 2'} um "
                     f"has 0 of 1 dummies at its right end"]


def test_no_dummies_asked_passes(tmp_path):
    assert problems(row("rppd_array_w1u_l2u_n2_parallel_d0", "body", "aa"), tmp_path) == []


def test_array_without_units_fails(tmp_path):
    drawing = Drawing(ARRAY)
    drawing.ring("ptap", 0, 0, 4000, 3000)
    assert problems(drawing, tmp_path) == [f"{ARRAY}: holds no rppd bodies, so its dummies can't be found"]


def test_garbled_array_name_fails(tmp_path):
    drawing = row("rppd_array_w1u_l2u_n2_sideways_d1", "body", "daad")
    found = problems(drawing, tmp_path)
    assert len(found) == 1 and "can't read its dummies from the name" in found[0]


# ------------------------------------------------------------------------------
# Matched pairs
# ------------------------------------------------------------------------------
# A common-centroid row is a mirror row under a pair's name. An interdigitated
# row holds two-finger groups on one shared Activ between one-finger dummies.

NMOS_PAIR      = "pair_common_centroid_nmos_w1u_l500n_units2_ABBA_d1_joined"
PMOS_PAIR      = "pair_common_centroid_pmos_w1u_l500n_units2_ABBA_d1_separate"
INTERDIGITATED = "pair_interdigitated_nmos_w1u_l300n_nf4_AB_d1_joined"


def pmos_pair(ring, well):
    """A PMOS pair row with its NWell over the whole ring or inside the opening only."""
    drawing = row(PMOS_PAIR, "gate", "daaaad", ring=ring)
    right = 6 * PITCH + 1000
    if well == "ring":
        drawing.box("NWell", -2000, -2200, right + 1000, 4000)
    else:
        drawing.box("NWell", -700, -900, right - 300, 2700)
    drawing.box("pSD", -400, -600, right - 600, 2400)
    return drawing


def interdigitated(pattern):
    drawing = row(INTERDIGITATED, "gate", pattern, length=300)
    groups = [index * PITCH for index, role in enumerate(pattern) if role == "g"]
    drawing.box("Activ", groups[0], 0, groups[-1] + 1800, 1000)
    return drawing


def test_nmos_pair_in_its_ptap_ring_passes(tmp_path):
    assert problems(row(NMOS_PAIR, "gate", "daaaad"), tmp_path) == []


def test_pmos_pair_in_its_ntap_ring_passes(tmp_path):
    assert problems(pmos_pair("ntap", "ring"), tmp_path) == []


def test_pmos_pair_in_a_ptap_ring_fails(tmp_path):
    assert problems(pmos_pair("ptap", "opening"), tmp_path) == [
        f"{PMOS_PAIR}: 6 of 6 PMOS gates lie in no closed ntap ring, the first at (0.4, 0; 0.9, 1) um"]


def test_pmos_pair_in_a_ptap_ring_under_its_well_fails(tmp_path):
    found = problems(pmos_pair("ptap", "ring"), tmp_path)
    assert any("is neither a ptap ring" in line for line in found), found
    assert f"{PMOS_PAIR}: 6 of 6 PMOS gates lie in no closed ntap ring, the first at (0.4, 0; 0.9, 1) um" in found
    assert f"{PMOS_PAIR}: holds no closed ring, so its dummies can't be found" in found


def test_pair_dummies_at_both_ends_pass(tmp_path):
    result = check_file(row(NMOS_PAIR, "gate", "daaaad").write(tmp_path))
    assert result.problems == [] and result.rows == 1


@pytest.mark.parametrize("pattern, side", [("aaaad", "left"), ("daaaa", "right")])
def test_pair_missing_dummy_at_one_end_fails(tmp_path, pattern, side):
    assert problems(row(NMOS_PAIR, "gate", pattern), tmp_path) == [
        f"{NMOS_PAIR}: the row of 5 gates at y 0 to 1 um has 0 of 1 dummies at its {side} end"]


@pytest.mark.parametrize("pattern, side", [("ddaaaad", "right"), ("daaaadd", "left")])
def test_pair_with_one_of_two_dummies_fails(tmp_path, pattern, side):
    name = NMOS_PAIR.replace("_d1_", "_d2_")
    assert problems(row(name, "gate", pattern), tmp_path) == [
        f"{name}: the row of 7 gates at y 0 to 1 um has 1 of 2 dummies at its {side} end"]


def test_pair_without_dummies_asked_passes(tmp_path):
    assert problems(row(NMOS_PAIR.replace("_d1_", "_d0_"), "gate", "aaaa"), tmp_path) == []


@pytest.mark.parametrize("name", [
    "pair_common_centroid_nmos_w1u_l500n_units2_ABBA_dx_joined",
    "pair_common_centroid_nmos_w1u_l500n_units2_ABBA_d3_joined",
    "pair_common_centroid_nmos_w1u_l500n_units2_AABB_d1_joined",
    "pair_common_centroid_nmos_w1u_l500n_units2_ABBA_d1_shorted",
    "pair_interdigitated_nmos_w1u_l300n_nf5_AB_d1_joined",
    "pair_interdigitated_nmos_w1u_l300n_nf4_AB_AB_d1_joined",
])
def test_garbled_pair_name_fails(tmp_path, name):
    found = problems(row(name, "gate", "daaaad"), tmp_path)
    assert len(found) == 1 and found[0].startswith(f"{name}: can't read its dummies from the name"), found


def test_two_finger_groups_are_units_of_the_row(tmp_path):
    result = check_file(interdigitated("dggd").write(tmp_path))
    assert result.problems == [] and result.gates == 6 and result.rows == 1


@pytest.mark.parametrize("pattern, side", [("ggd", "left"), ("dgg", "right")])
def test_two_finger_group_at_the_end_is_no_dummy(tmp_path, pattern, side):
    assert problems(interdigitated(pattern), tmp_path) == [
        f"{INTERDIGITATED}: the row of 5 gates at y 0 to 1 um has 0 of 1 dummies at its {side} end"]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert check_file(tmp_path / "ring_case.gds").problems == [f"{tmp_path / 'ring_case.gds'}: no such GDS"]


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 40])
def test_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "ring_case.gds"
    path.write_bytes(content)
    found = check_file(path).problems
    assert len(found) == 1 and "can't be read as a layout" in found[0]


def test_gds_without_the_named_cell_fails(tmp_path):
    path = ringed().write(tmp_path).rename(tmp_path / "other.gds")
    assert check_file(path).problems == [f"{path}: holds no cell other"]


def test_named_cell_below_the_top_fails(tmp_path):
    drawing = ringed()
    top = drawing.layout.create_cell("outer")
    top.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans()))
    found = check_file(drawing.write(tmp_path)).problems
    assert len(found) == 1 and "is placed in another cell" in found[0]


def test_empty_cell_fails(tmp_path):
    assert problems(Drawing("ring_case"), tmp_path) == ["ring_case: the cell holds no shapes"]


def test_unknown_layer_fails(tmp_path):
    drawing = ringed()
    drawing.cell.shapes(drawing.layout.layer(99, 0)).insert(db.Box(0, 0, 100, 100))
    assert problems(drawing, tmp_path) == ["ring_case: layer 99/0 holds shapes that the check can't classify"]


def test_folder_without_gds_fails(tmp_path):
    paths, found = gds_files([tmp_path])
    assert paths == [] and found == [f"{tmp_path}: holds no GDS"]


def test_command_exit_status(tmp_path, capsys):
    good = ringed().write(tmp_path)
    bad = row(MIRROR, "gate", "aad").write(tmp_path)
    assert main([str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith("all pass")
    assert main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("layout-check: 2 cells") and lines[-1].endswith("1 failed")
    assert main([str(tmp_path / "gone.gds")]) == 1
    assert main([]) == 2


def test_kit_layers_match_the_kit():
    path = pdk.kit_klayout_path() / "tech" / "sg13g2.lyp"
    assert path.is_file(), f"{path} is missing"
    sources = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.match(r"^\d+/\d+", source):
            sources[name] = tuple(int(part) for part in re.match(r"^(\d+)/(\d+)", source).groups())
    for name, spec in KIT_LAYERS.items():
        assert sources.get(f"{name}.drawing") == spec, name


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

CELLS = listed_cells(ROOT)


def test_blocks_and_primitives_are_listed():
    assert {"pa_core", "pa_bias"} <= set(CELLS)
    assert any(name.startswith("mirror_") for name in CELLS)
    assert any(name.startswith("rppd_array_") for name in CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(built, name):
    assert check_file(built(f"build/gds/{name}.gds")).problems == []
