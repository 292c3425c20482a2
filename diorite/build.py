# ------------------------------------------------------------------------------
# build.py    draws every listed cell in one KLayout process
# ------------------------------------------------------------------------------
"""Run as: klayout -zz -r diorite/build.py -rd root=. [-rd cells="a b"]

KLAYOUT_PATH must name the kit's KLayout folder, so that SG13_dev is loaded.
Each cell goes to build/gds/NAME.gds with its subcells. Every primitive, and
every primitive that a block draws, also gets build/spice/NAME.spice, written
from its parameters, for the blocks' schematics to include.
"""

import sys
from pathlib import Path


def build(root, names):
    import klayout.db as db

    from diorite import blocks, cells, pdk

    if db.Library.library_by_name(pdk.LIBRARY) is None:
        raise SystemExit(f"build: the {pdk.LIBRARY} library is not loaded; set KLAYOUT_PATH={pdk.kit_klayout_path()}")
    gds = root / "build" / "gds"
    spice = root / "build" / "spice"
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)

    for name in names:
        layout = db.Layout()
        layout.dbu = pdk.DBU_UM
        layout.technology_name = pdk.TECHNOLOGY
        drawn = cells.Cells()
        if name in blocks.BLOCKS:
            cell = blocks.BLOCKS[name](root).draw(layout, drawn)
        else:
            cell = drawn.get(layout, cells.from_name(name))

        # netlists of the primitive and its subcells, which a block's schematic includes
        for generator in drawn.drawn.values():
            (spice / f"{generator.name}.spice").write_text(generator.netlist())
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(gds / f"{name}.gds"), options)
        print(f"build: {name} {cell.bbox().width() / 1000:.2f} x {cell.bbox().height() / 1000:.2f} um")
    (root / "build" / "built.list").write_text("".join(f"{name}\n" for name in names))


def main():
    root = Path(globals().get("root", ".")).resolve()
    sys.path.insert(0, str(root))
    chosen = globals().get("cells", "").split()
    try:
        from diorite.library import listed_cells

        build(root, chosen or listed_cells(root))
    except Exception as error:
        print(f"build: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


main()
