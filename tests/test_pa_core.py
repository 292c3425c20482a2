# ------------------------------------------------------------------------------
# test_pa_core.py    drawn driver core against its schematic
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from diorite import design, pdk
from diorite.blocks.pa_core import UNIT_GAP
from diorite.cells.guard_ring import GuardRing
from tests.layouts import built_block, gates, region

ROOT = Path(__file__).resolve().parents[1]


def core():
    return built_block("pa_core")


def axis_doubled(layout, cell):
    """Twice the x of the centre line of the guard ring's opening."""
    rings = [instance for instance in cell.each_inst() if instance.cell.name.startswith("guard_ring_")]
    assert len(rings) == 1, "pa_core places exactly one guard ring"
    ring = GuardRing.from_name(rings[0].cell.name)
    opening = db.Box(0, 0, ring.w, ring.h).transformed(rings[0].trans)
    return opening.left + opening.right


def gate_groups(layout, cell):
    """Gates split into devices, left to right, where the gap exceeds UNIT_GAP."""
    boxes = sorted((polygon.bbox() for polygon in gates(layout, cell).each()), key=lambda box: box.left)
    groups = [[boxes[0]]]
    for box in boxes[1:]:
        if box.left - groups[-1][-1].right > UNIT_GAP:
            groups.append([])
        groups[-1].append(box)
    return groups


def centroid_x(boxes):
    return sum(box.area() * box.center().x for box in boxes) / sum(box.area() for box in boxes)


# ------------------------------------------------------------------------------
# Symmetry
# ------------------------------------------------------------------------------
# The axis can fall between grid points, so slivers under one grid step are
# allowed in the difference between a layer and its mirror image.

def assert_mirror_symmetric(shapes, axis2):
    assert not shapes.is_empty()
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, axis2, 0))
    mismatch = (shapes ^ mirrored).sized(-(pdk.GRID // 2))
    assert mismatch.is_empty(), f"asymmetric about x = {axis2 / 2} nm: {mismatch.bbox()}"


def test_activ_is_mirror_symmetric():
    layout, cell = core()
    assert_mirror_symmetric(region(layout, cell, "Activ"), axis_doubled(layout, cell))


def test_gates_are_mirror_symmetric():
    layout, cell = core()
    assert_mirror_symmetric(gates(layout, cell), axis_doubled(layout, cell))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def sizes():
    return design.load(ROOT / design.DESIGN)


def test_gate_area_matches_design():
    layout, cell = core()
    given = sizes()
    fingers = 2 * (given.main_fingers + given.aux_fingers) + given.replica_fingers
    assert gates(layout, cell).area() == fingers * given.finger_width * given.length


def test_gate_groups_follow_the_row():
    layout, cell = core()
    given = sizes()
    row = [given.aux_fingers, given.main_fingers, given.replica_fingers, given.main_fingers, given.aux_fingers]
    assert [len(group) for group in gate_groups(layout, cell)] == row


def test_replica_shares_main_centroid():
    layout, cell = core()
    groups = gate_groups(layout, cell)
    largest = sorted(range(len(groups)), key=lambda index: len(groups[index]))[-2:]
    first, second = sorted(largest)
    assert second - first == 2, "the replica lies between the main devices"
    replica = groups[first + 1]
    main = groups[first] + groups[second]
    assert abs(centroid_x(replica) - centroid_x(main)) <= pdk.GRID


# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

def schematic_ports():
    lines = (ROOT / "schematics" / "pa_core.spice").read_text().splitlines()
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt pa_core ")]
    assert len(subckt) == 1
    return subckt[0][2:]


def labels(layout, cell):
    """(text, metal) for every text on a metal's text layer in the top cell."""
    found = []
    for metal in pdk.METALS:
        texts = db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal))))
        found += [(text, metal) for text in texts.each()]
    return found


def test_schematic_has_ports():
    assert "vss" in schematic_ports()


@pytest.mark.parametrize("port", schematic_ports())
def test_port_is_labelled(port):
    layout, cell = core()
    assert port in [text.string for text, _ in labels(layout, cell)]


def test_port_labels_lie_on_their_metal():
    layout, cell = core()
    for text, metal in labels(layout, cell):
        spot = db.Region(db.Box(text.bbox()).enlarged(1, 1))
        assert not region(layout, cell, metal).interacting(spot).is_empty(), f"{text.string} is off {metal}"
