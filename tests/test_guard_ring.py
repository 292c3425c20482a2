# ------------------------------------------------------------------------------
# test_guard_ring.py    drawn ring check on good and damaged rings
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from diorite import pdk
from diorite.cells.guard_ring import GuardRing, ring_problems
from diorite.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
LISTED = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
RINGS = [name for name in LISTED if name.startswith("guard_ring_")]
DRAWN = ["guard_ring_ptap_w10u_h5u_width600n", "guard_ring_ntap_w8u_h4u_width1u"]


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*pdk.layer(name)))


def replace(layout, cell, name, region):
    shapes(layout, cell, name).clear()
    shapes(layout, cell, name).insert(region)


def region(layout, cell, name):
    return db.Region(shapes(layout, cell, name))


def write(layout, folder):
    path = folder / "ring.gds"
    layout.write(str(path))
    return path


@pytest.fixture(params=DRAWN)
def drawn(request):
    ring = GuardRing.from_name(request.param)
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    cell = ring.draw(layout)
    return ring, layout, cell


# ------------------------------------------------------------------------------
# Built rings
# ------------------------------------------------------------------------------

def test_rings_are_listed():
    assert RINGS


@pytest.mark.parametrize("name", RINGS)
def test_built_ring_has_no_problems(built, name):
    assert ring_problems(built(f"build/gds/{name}.gds"), name) == []


def test_drawn_ring_has_no_problems(drawn, tmp_path):
    ring, layout, cell = drawn
    assert ring_problems(write(layout, tmp_path), ring.name) == []


# ------------------------------------------------------------------------------
# Damaged rings
# ------------------------------------------------------------------------------
# The gap crosses the bottom edge at the middle and reaches into the opening.

def gap(ring):
    return db.Region(db.Box(ring.w // 2 - 200, -ring.width - 500, ring.w // 2 + 200, 500))


def cut_activ(ring, layout, cell):
    replace(layout, cell, "Activ", region(layout, cell, "Activ") - gap(ring))


def cut_metal1(ring, layout, cell):
    replace(layout, cell, "Metal1", region(layout, cell, "Metal1") - gap(ring))


def strip_contacts(side):
    def damage(ring, layout, cell):
        edge = db.Region(db.Box(*ring.edges()[("bottom", "top", "left", "right").index(side)]))
        contacts = region(layout, cell, "Cont")
        assert not contacts.inside(edge).is_empty()
        replace(layout, cell, "Cont", contacts.not_inside(edge))
    return damage


def delete_label(ring, layout, cell):
    cell.shapes(layout.layer(*pdk.text_layer("Metal1"))).clear()


def move_label_into_opening(ring, layout, cell):
    labels = cell.shapes(layout.layer(*pdk.text_layer("Metal1")))
    labels.clear()
    labels.insert(db.Text("ring", ring.w // 2, ring.h // 2))


def move_label_outside(ring, layout, cell):
    labels = cell.shapes(layout.layer(*pdk.text_layer("Metal1")))
    labels.clear()
    labels.insert(db.Text("ring", -ring.width - 1000, ring.h // 2))


def remove_implant(ring, layout, cell):
    shapes(layout, cell, "pSD" if ring.kind == "ptap" else "NWell").clear()


DAMAGE = {
    "activ_gap":        cut_activ,
    "metal1_gap":       cut_metal1,
    "bottom_contacts":  strip_contacts("bottom"),
    "top_contacts":     strip_contacts("top"),
    "left_contacts":    strip_contacts("left"),
    "right_contacts":   strip_contacts("right"),
    "no_label":         delete_label,
    "label_in_opening": move_label_into_opening,
    "label_outside":    move_label_outside,
    "no_implant":       remove_implant,
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_ring_has_a_problem(drawn, tmp_path, damage):
    ring, layout, cell = drawn
    DAMAGE[damage](ring, layout, cell)
    assert ring_problems(write(layout, tmp_path), ring.name)


# ------------------------------------------------------------------------------
# Files that can't be checked
# ------------------------------------------------------------------------------

def test_missing_file_has_a_problem(tmp_path):
    assert ring_problems(tmp_path / "absent.gds", DRAWN[0])


@pytest.mark.parametrize("content", [b"this is not a layout\n", b""])
def test_garbled_file_has_a_problem(tmp_path, content):
    path = tmp_path / "ring.gds"
    path.write_bytes(content)
    assert ring_problems(path, DRAWN[0])


def test_truncated_file_has_a_problem(drawn, tmp_path):
    ring, layout, cell = drawn
    path = write(layout, tmp_path)
    path.write_bytes(path.read_bytes()[:300])
    assert ring_problems(path, ring.name)


def test_file_without_the_cell_has_a_problem(tmp_path):
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    GuardRing.from_name(DRAWN[1]).draw(layout)
    assert ring_problems(write(layout, tmp_path), DRAWN[0])


def test_cell_that_is_no_ring_never_passes(tmp_path):
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    GuardRing.from_name(DRAWN[0]).draw(layout).name = "nokit_ring"
    try:
        problems = ring_problems(write(layout, tmp_path), "nokit_ring")
    except ParameterError:
        return
    assert problems
