# ------------------------------------------------------------------------------
# layouts.py    built block layouts, read once for the tests
# ------------------------------------------------------------------------------

import functools
from pathlib import Path

import klayout.db as db

from diorite import pdk

ROOT = Path(__file__).resolve().parents[1]


def gds(name):
    return ROOT / "build" / "gds" / f"{name}.gds"


@functools.cache
def _read(name):
    layout = db.Layout()
    layout.read(str(gds(name)))
    return layout, layout.cell(name)


def built_block(name):
    """Layout and top cell of build/gds/NAME.gds, failing the test when either is missing."""
    assert gds(name).is_file(), f"build/gds/{name}.gds is missing; run make build first"
    layout, cell = _read(name)
    assert cell is not None, f"build/gds/{name}.gds holds no cell {name}"
    return layout, cell


def region(layout, cell, name):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name))))
    found.merge()
    return found


def gates(layout, cell):
    return region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
