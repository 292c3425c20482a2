# ------------------------------------------------------------------------------
# kit.py    the kit's device PCells, made and read
# ------------------------------------------------------------------------------

from .. import params, pdk


def kit_cell(layout, name, given, owner):
    """A cell of the kit's SG13_dev library, such as nmos or rppd, with its PCell parameters."""
    made = layout.create_cell(name, pdk.LIBRARY, given)
    if made is None:
        raise RuntimeError(f"{owner}: the {pdk.LIBRARY} library is not loaded (run under klayout -zz with KLAYOUT_PATH)")
    return made


def mos(layout, kind, w, l, ng, owner):
    """The kit's nmos or pmos PCell of total width w and ng fingers."""
    return kit_cell(layout, kind, {"w": params.spice_length(w), "l": params.spice_length(l), "ng": str(ng)}, owner)


def mos_shapes(layout, core, finger, ng, owner):
    """Strip centres, finger edges and Activ width of a MOS PCell whose Activ spans 0 to finger."""
    import klayout.db as db

    def merged(name):
        found = db.Region(core.begin_shapes_rec(layout.layer(*pdk.layer(name))))
        found.merge()
        return found

    active = merged("Activ")
    strips = sorted(box.bbox().center().x for box in merged("Metal1").each())
    fingers = sorted((box.bbox().left, box.bbox().right) for box in (merged("GatPoly") & active).each())
    outline = active.bbox()
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise RuntimeError(f"{owner}: the PCell drew {len(strips)} strips and {len(fingers)} fingers")
    if (outline.left, outline.bottom, outline.top) != (0, 0, finger) or active.count() != 1:
        raise RuntimeError(f"{owner}: the PCell's Activ is {outline}")
    return strips, fingers, outline.right
