# ------------------------------------------------------------------------------
# guard_ring.py    closed ptap or ntap ring
# ------------------------------------------------------------------------------
"""A closed tie ring on Activ, contacts and Metal1.

w and h give the clear opening inside the ring, width the ring itself. The
cell's origin is the lower left corner of the opening. A ptap ring is covered
by pSD, an ntap ring sits in an NWell ring.
"""

import dataclasses
import re

from .. import params, pdk

# An ntap ring's NWell ring leaves an opening of w - 2 NW.e inside, which must
# not fall below the NWell notch rule, so an ntap ring has a larger least
# opening than a ptap ring.
OPENING_MOST = 500000
OPENING_LEAST = {"ptap": 1000, "ntap": pdk.rule("NW.b") + 2 * pdk.rule("NW.e")}
WIDTH_RANGE = (300, 5000)

NAME = re.compile(r"^guard_ring_(?P<kind>ptap|ntap)_w(?P<w>\d+[un])_h(?P<h>\d+[un])_width(?P<width>\d+[un])$")


@dataclasses.dataclass(frozen=True)
class GuardRing:
    w: int
    h: int
    kind: str
    width: int

    KIND = "guard_ring"

    @classmethod
    def parse(cls, given):
        cell = cls.KIND
        params.unknown(cell, given, ("w", "h", "kind", "width"))
        kind = params.choice(cell, "kind", given.get("kind"), ("ptap", "ntap"))
        opening = (OPENING_LEAST[kind], OPENING_MOST)
        return cls(
            w=params.length(cell, "w", given.get("w"), *opening),
            h=params.length(cell, "h", given.get("h"), *opening),
            kind=kind,
            width=params.length(cell, "width", given.get("width"), *WIDTH_RANGE),
        )

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(f"{name} is not a guard_ring name such as guard_ring_ptap_w10u_h5u_width600n")
        return params.same_name(cls.parse(match.groupdict()), name)

    @property
    def name(self):
        return (f"guard_ring_{self.kind}_w{params.name_length(self.w)}_h{params.name_length(self.h)}"
                f"_width{params.name_length(self.width)}")

    @property
    def ports(self):
        return ["ring"]

    def netlist(self):
        return "\n".join([
            f"* {self.name}: w={params.spice_length(self.w)} h={params.spice_length(self.h)} "
            f"kind={self.kind} width={params.spice_length(self.width)}",
            f".subckt {self.name} ring",
            f".ends {self.name}",
            "",
        ])

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def edges(self):
        """Bottom, top, left and right pieces of the ring; the sides run between."""
        w, h, width = self.w, self.h, self.width
        return [(-width, -width, w + width, 0), (-width, h, w + width, h + width),
                (-width, 0, 0, h), (w, 0, w + width, h)]

    def draw(self, layout, cells=None):
        import klayout.db as db
        from ..canvas import Canvas

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        w, h, width = self.w, self.h, self.width

        outer = db.Region(db.Box(-width, -width, w + width, h + width))
        ring = outer - db.Region(db.Box(0, 0, w, h))
        canvas.polygon("Activ", ring)
        canvas.polygon("Metal1", ring)
        if self.kind == "ptap":
            enclosure = pdk.rule("pSD.c1")
            canvas.polygon("pSD", ring.sized(enclosure))
        else:
            enclosure = pdk.rule("NW.e")
            canvas.polygon("NWell", ring.sized(enclosure))

        # contacts, kept one space clear of the corners on the sides
        inset = pdk.rule("Cnt.c")
        corner_clearance = pdk.rule("Cnt.b") - inset
        for index, (x1, y1, x2, y2) in enumerate(self.edges()):
            if index < 2:
                canvas.contacts(x1 + inset, y1 + inset, x2 - inset, y2 - inset)
            else:
                canvas.contacts(x1 + inset, y1 + corner_clearance, x2 - inset, y2 - corner_clearance)

        canvas.label("Metal1", "ring", -width // 2, h // 2)
        return cell


# ------------------------------------------------------------------------------
# Drawn ring check
# ------------------------------------------------------------------------------
# signoff's LVS refuses an analog cell with no device, so this check stands in
# for it on a ring: one closed piece of Activ and of Metal1, tied by contacts
# on all four sides, with the port label on the ring's metal.

def ring_problems(path, name):
    """What is wrong with the ring NAME in the GDS file PATH; empty when none."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: can't be read as a layout ({str(error).splitlines()[0]})"]
    cell = layout.cell(name)
    if cell is None:
        return [f"{path}: holds no cell {name}"]
    ring = GuardRing.from_name(name)

    def region(layer):
        found = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        found.merge()
        return found

    problems = []
    active, metal, contacts = region(pdk.layer("Activ")), region(pdk.layer("Metal1")), region(pdk.layer("Cont"))
    for label, piece in (("Activ", active), ("Metal1", metal)):
        holes = sum(polygon.holes() for polygon in piece.each())
        if piece.count() != 1 or holes != 1:
            problems.append(f"{name}: {label} is {piece.count()} pieces with {holes} openings, not one closed ring")
    implant = region(pdk.layer("pSD" if ring.kind == "ptap" else "NWell"))
    if not (active - implant).is_empty():
        problems.append(f"{name}: the ring's Activ is not wholly inside its {'pSD' if ring.kind == 'ptap' else 'NWell'}")
    for side, (x1, y1, x2, y2) in zip(("bottom", "top", "left", "right"), ring.edges()):
        inside = contacts & active & metal & db.Region(db.Box(x1, y1, x2, y2))
        if inside.is_empty():
            problems.append(f"{name}: no contact ties the {side} side")
    labels = [text for text in db.Texts(cell.shapes(layout.layer(*pdk.text_layer("Metal1")))).each()
              if text.string == "ring"]
    if not labels:
        problems.append(f"{name}: no 'ring' label on Metal1")
    elif not any(metal.interacting(db.Region(db.Box(text.bbox()).enlarged(1, 1))).count() for text in labels):
        problems.append(f"{name}: the 'ring' label does not lie on the ring's Metal1")
    return problems
