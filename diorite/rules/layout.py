# ------------------------------------------------------------------------------
# layout.py    guard ring and end dummy rules on one GDS
# ------------------------------------------------------------------------------
"""The library's own layout rules, which the kit's DRC does not hold.

Ring rule. Every MOS gate (GatPoly over Activ) and every rppd body (PolyRes)
of the top cell, subcells flattened, must lie inside the opening of a closed
ring: a merged piece of Activ with a hole, tied by a contact under Metal1 on
each of its four sides. An NMOS gate or an rppd body needs a ptap ring (Activ
in pSD, out of NWell), a PMOS gate (inside NWell) an ntap ring (Activ in
NWell, without pSD). Any enclosing ring counts, so a block's outer ring holds
for every device inside it. MIM capacitors need no ring.

Dummy rule. Every mirror, rppd_array, pair_common_centroid and
pair_interdigitated cell in the file, by name, has the named count of dummies
at each end of every row of units. The count is the dummies parameter that
the cell's generator reads from the name, and a name it refuses fails. The
units of a mirror or a pair are its gates, those of an rppd_array its
bodies, and a row is the units that share one vertical span. Each finger of
an interdigitated pair's two-finger groups is a unit of its own, as is each
one-finger dummy island at the row's ends. A dummy is a unit of the row's
size whose every terminal (gate and diffusion, or both heads) is connected
to the cell's ring through contacts, metals and vias.
"""

import re
from pathlib import Path

from .. import pdk
from ..cells.guard_ring import ring_problems as drawn_ring_problems
from ..params import ParameterError

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# Drawn only by the kit's PCells, from the kit's sg13g2.lyp

KIT_LAYERS = {
    "SalBlock":  (28, 0),
    "MIM":       (36, 0),
    "HeatTrans": (51, 0),
    "HeatRes":   (52, 0),
    "TEXT":      (63, 0),
    "EXTBlock":  (111, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
}

PIN_LAYERS = ("GatPoly",) + pdk.METALS + ("TopMetal1",)
TEXT_LAYERS = ("Substrate",) + pdk.METALS + ("TopMetal1", "TopMetal2")


def known_layers():
    """(layer, datatype) of every layer the check can classify, by name."""
    known = {pdk.layer(name): name for name in pdk.LAYERS}
    known.update({spec: name for name, spec in KIT_LAYERS.items()})
    for name in PIN_LAYERS:
        number = (pdk.LAYERS.get(name) or KIT_LAYERS[name])[0]
        known[(number, pdk.PIN_DATATYPE)] = f"{name}.pin"
    for name in TEXT_LAYERS:
        number = (pdk.LAYERS.get(name) or KIT_LAYERS[name])[0]
        known[(number, pdk.TEXT_DATATYPE)] = f"{name}.text"
    return known


# Conductors in the order current takes them from a diffusion up
CONDUCTORS = ("diffusion", "poly", "Cont", "Metal1", "Via1", "Metal2", "Via2",
              "Metal3", "Via3", "Metal4", "Via4", "Metal5")
LINKS = [("diffusion", "Cont"), ("poly", "Cont"), ("Cont", "Metal1")]
LINKS += [(lower, via) for via, (lower, _) in pdk.VIAS.items()]
LINKS += [(via, upper) for via, (_, upper) in pdk.VIAS.items()]

# Cells under the dummy rule, by generator, and the units of their rows
DUMMY_UNITS = {
    "mirror":               "gate",
    "rppd_array":           "body",
    "pair_common_centroid": "gate",
    "pair_interdigitated":  "gate",
}
DUMMY_CELL = re.compile(rf"^({'|'.join(DUMMY_UNITS)})_")


def microns(value):
    return f"{value * pdk.DBU_UM:g}"


def place(box):
    return f"({microns(box.left)}, {microns(box.bottom)}; {microns(box.right)}, {microns(box.top)}) um"


# ------------------------------------------------------------------------------
# Flattened cell
# ------------------------------------------------------------------------------

class Flat:
    """Merged, flattened regions of one cell, with its devices and rings."""

    def __init__(self, layout, cell):
        import klayout.db as db

        self.db = db
        self.name = cell.name

        def region(spec):
            index = layout.find_layer(*spec)
            found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            found.merge()
            return found

        self.layers = {name: region(pdk.layer(name)) for name in pdk.LAYERS}
        self.layers["MIM"] = region(KIT_LAYERS["MIM"])
        active, poly, body = self.layers["Activ"], self.layers["GatPoly"], self.layers["PolyRes"]
        self.conductors = {name: self.layers[name] for name in CONDUCTORS[2:]}
        self.conductors["diffusion"] = (active - poly).merged()
        self.conductors["poly"] = (poly - body).merged()
        self.gates = (poly & active).merged()
        self.bodies = body
        self.problems = []
        self.rings = self._rings()

    # --------------------------------------------------------------------------
    # Rings
    # --------------------------------------------------------------------------

    def _rings(self):
        """[(kind, ring region, [opening regions])] of every closed and tied ring."""
        db = self.db
        well, implant = self.layers["NWell"], self.layers["pSD"]
        ties = self.layers["Cont"].inside(self.layers["Activ"]).inside(self.layers["Metal1"])
        rings = []
        for polygon in self.layers["Activ"].each():
            if not polygon.holes():
                continue
            ring = db.Region(polygon)
            where = place(polygon.bbox())
            if (ring - implant).is_empty() and (ring & well).is_empty():
                kind = "ptap"
            elif (ring - well).is_empty() and (ring & implant).is_empty():
                kind = "ntap"
            else:
                self.problems.append(f"{self.name}: the Activ ring at {where} is neither a ptap ring "
                                     f"(in pSD, out of NWell) nor an ntap ring (in NWell, without pSD)")
                continue

            # ties on all four sides of every opening
            outer = polygon.bbox()
            openings = []
            for hole in range(polygon.holes()):
                opening = db.Polygon(list(polygon.each_point_hole(hole)))
                inner = opening.bbox()
                sides = {"bottom": (outer.left, outer.bottom, outer.right, inner.bottom),
                         "top":    (outer.left, inner.top, outer.right, outer.top),
                         "left":   (outer.left, inner.bottom, inner.left, inner.top),
                         "right":  (inner.right, inner.bottom, outer.right, inner.top)}
                untied = [side for side, box in sides.items()
                          if (ties & ring).overlapping(db.Region(db.Box(*box))).is_empty()]
                if untied:
                    self.problems.append(f"{self.name}: the {kind} ring at {where} has no contact under "
                                         f"Metal1 on its {', '.join(untied)} side")
                else:
                    openings.append(db.Region(opening))
            if openings:
                rings.append((kind, ring, openings))
        return rings

    def ring_problems(self):
        """Devices outside every closed ring of the kind they need."""
        well = self.layers["NWell"]
        nmos = self.gates.outside(well)
        pmos = self.gates.inside(well)
        straddling = self.gates.not_outside(well).not_inside(well)
        problems = [f"{self.name}: the gate at {place(gate.bbox())} straddles the NWell edge, "
                    f"so it is neither NMOS nor PMOS" for gate in straddling.each()]
        for what, devices, kind in (("NMOS gates", nmos, "ptap"), ("PMOS gates", pmos, "ntap"),
                                    ("rppd bodies", self.bodies, "ptap")):
            left = devices
            for ring_kind, _, openings in self.rings:
                if ring_kind == kind:
                    for opening in openings:
                        left = left.not_inside(opening)
            if not left.is_empty():
                first = min((device.bbox() for device in left.each()), key=lambda box: (box.left, box.bottom))
                problems.append(f"{self.name}: {left.count()} of {devices.count()} {what} lie in no closed "
                                f"{kind} ring, the first at {place(first)}")
        return problems

    # --------------------------------------------------------------------------
    # Dummies
    # --------------------------------------------------------------------------

    def ring_net(self):
        """Conductor pieces joined to the cell's rings, by layer."""
        db = self.db
        seed = db.Region()
        for _, ring, _ in self.rings:
            seed += ring
        net = {name: db.Region() for name in CONDUCTORS}
        net["diffusion"] = self.conductors["diffusion"].overlapping(seed)
        neighbours = {name: [] for name in CONDUCTORS}
        for lower, upper in LINKS:
            neighbours[lower].append(upper)
            neighbours[upper].append(lower)
        grown = True
        while grown:
            grown = False
            for name in CONDUCTORS:
                touching = net[name].dup()
                for other in neighbours[name]:
                    touching += net[other]
                reached = self.conductors[name].overlapping(touching)
                if reached.count() > net[name].count():
                    net[name], grown = reached, True
        return net

    def terminals(self, unit, kind):
        """[(layer, region)] of a unit's terminals, or None when one is not found."""
        if kind == "gate":
            gate = self.conductors["poly"].overlapping(unit)
            sides = self.conductors["diffusion"].interacting(unit)
            if gate.count() != 1 or sides.count() < 2:
                return None
            return [("poly", gate), ("diffusion", sides)]
        heads = self.conductors["poly"].interacting(unit)
        if heads.count() != 2:
            return None
        return [("poly", heads)]

    def dummy_problems(self, dummies, kind):
        """Rows of gates or bodies whose ends lack the named count of dummies."""
        db = self.db
        units = self.gates if kind == "gate" else self.bodies
        noun = "gates" if kind == "gate" else "rppd bodies"
        if units.is_empty():
            return [f"{self.name}: holds no {noun}, so its dummies can't be found"], 0
        if not self.rings:
            return [f"{self.name}: holds no closed ring, so its dummies can't be found"], 0
        net = self.ring_net()

        rows = {}
        for unit in units.each():
            box = unit.bbox()
            rows.setdefault((box.bottom, box.top), []).append(unit)
        problems = []
        for (bottom, top), row in sorted(rows.items()):
            row.sort(key=lambda unit: unit.bbox().left)
            tied = []
            for unit in row:
                found = self.terminals(db.Region(unit), kind)
                if found is None:
                    problems.append(f"{self.name}: the unit at {place(unit.bbox())} has no terminals "
                                    f"that the check can find")
                    found = []
                tied.append(bool(found) and all((region - net[layer]).is_empty() for layer, region in found))
            widths = {unit.bbox().width() for unit, dummy in zip(row, tied) if not dummy}
            if len(widths) > 1:
                problems.append(f"{self.name}: the row at y {microns(bottom)} to {microns(top)} um holds "
                                f"units of {len(widths)} widths")
            sized = [dummy and (not widths or unit.bbox().width() in widths) for unit, dummy in zip(row, tied)]
            for side, order in (("left", sized), ("right", sized[::-1])):
                count = 0
                while count < min(dummies, len(order)) and order[count]:
                    count += 1
                if count < dummies:
                    problems.append(f"{self.name}: the row of {len(row)} {noun} at y {microns(bottom)} to "
                                    f"{microns(top)} um has {count} of {dummies} dummies at its {side} end")
        return problems, len(rows)


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def named_dummies(name):
    """(dummies at each end, unit kind) that a cell's name asks for."""
    from ..cells import from_name

    return from_name(name).dummies, DUMMY_UNITS[DUMMY_CELL.match(name).group(1)]


class Result:
    def __init__(self, path, name):
        self.path, self.name = path, name
        self.problems = []
        self.gates = self.bodies = self.rings = self.rows = 0


def check_file(path, name=None):
    """The problems of the cell NAME (the file's stem by default) in the GDS at PATH."""
    import klayout.db as db

    path = Path(path)
    result = Result(path, name or path.stem)
    name = result.name
    if not path.is_file():
        result.problems.append(f"{path}: no such GDS")
        return result
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        result.problems.append(f"{path}: can't be read as a layout ({str(error).splitlines()[0]})")
        return result
    cell = layout.cell(name)
    if cell is None:
        result.problems.append(f"{path}: holds no cell {name}")
        return result
    if not cell.is_top():
        result.problems.append(f"{path}: the cell {name} is placed in another cell, not the top")
        return result

    # shapes on layers the check can't classify
    known = known_layers()
    drawn = False
    for index in layout.layer_indexes():
        if cell.begin_shapes_rec(index).at_end():
            continue
        drawn = True
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known:
            result.problems.append(f"{name}: layer {info.layer}/{info.datatype} holds shapes "
                                   f"that the check can't classify")
    if not drawn:
        result.problems.append(f"{name}: the cell holds no shapes")
        return result

    # ring rule on the whole cell
    flat = Flat(layout, cell)
    result.problems += flat.problems + flat.ring_problems()
    result.gates, result.bodies, result.rings = flat.gates.count(), flat.bodies.count(), len(flat.rings)
    if name.startswith("guard_ring_"):
        try:
            result.problems += drawn_ring_problems(path, name)
        except ParameterError as error:
            result.problems.append(f"{name}: {error}")

    # dummy rule on every mirror, array and pair in the file
    for member in [cell] + [layout.cell(index) for index in cell.called_cells()]:
        if not DUMMY_CELL.match(member.name):
            continue
        try:
            dummies, kind = named_dummies(member.name)
        except ParameterError as error:
            result.problems.append(f"{member.name}: can't read its dummies from the name ({error})")
            continue
        if not dummies:
            continue
        piece = flat if member is cell else Flat(layout, member)
        found, rows = piece.dummy_problems(dummies, kind)
        result.problems += ([] if piece is flat else piece.problems) + found
        result.rows += rows
    return result


def gds_files(arguments):
    """GDS paths from files and folders; a folder with no GDS gives a problem."""
    paths, problems = [], []
    for argument in arguments:
        path = Path(argument)
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                problems.append(f"{path}: holds no GDS")
            paths += found
        else:
            paths.append(path)
    return paths, problems
