# ------------------------------------------------------------------------------
# cmim_array.py    cmim units in rows, one capacitor
# ------------------------------------------------------------------------------
"""An nx by ny array of equal cmim units that form one capacitor.

The kit's cmim PCell draws each unit: the MIM, its Metal5 lower plate and the
vias up to a TopMetal1 patch. The units sit MIM.b apart, one Metal5 sheet
joins every lower plate and one TopMetal1 sheet every upper plate.
"""

import dataclasses
import re

from .. import params, pdk

# MIM.f and MIM.gR of the kit's deck, in um2. The least side keeps a unit
# over MIM.f. signoff checks every listed cell in one layout, where MIM.gR
# (a total per chip) sees their sum, so the greatest side holds an array of
# 64 units to 40000 um2 and four such arrays fit in one run.
UNIT_AREA_LEAST = 1.3
TOTAL_AREA_MOST = 174800
ARRAYS_PER_RUN = 4

WIDTH_RANGE = (1145, 25000)
LENGTH_RANGE = (1145, 25000)
COUNT_RANGE = (1, 8)

NAME = re.compile(r"^cmim_array_w(?P<w>\d+[un])_l(?P<l>\d+[un])_nx(?P<nx>\d+)_ny(?P<ny>\d+)$")

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------

UNIT_GAP = pdk.rule("MIM.b")
PLATE_MARGIN = pdk.rule("MIM.c")
TOP_LEAST = pdk.rule("TM1.a")


def draw_unit(canvas, layout, w, l, x, y):
    """Places one kit cmim with its MIM at (x, y) to (x + w, y + l).

    Returns the PCell's TopMetal1 box, as (x1, y1, x2, y2) in the canvas cell.
    """
    import klayout.db as db

    core = layout.create_cell("cmim", pdk.LIBRARY, {"w": params.spice_length(w), "l": params.spice_length(l)})
    if core is None:
        raise RuntimeError(f"cmim w={w} l={l} nm: the {pdk.LIBRARY} library is not loaded "
                           f"(run under klayout -zz with KLAYOUT_PATH)")

    def extent(name):
        box = db.Region(core.begin_shapes_rec(layout.layer(*pdk.layer(name)))).bbox()
        return (box.left, box.bottom, box.right, box.top)

    if extent("MIM") != (0, 0, w, l):
        raise RuntimeError(f"cmim w={w} l={l} nm: the PCell's MIM is {extent('MIM')}")
    if extent("Metal5") != (-PLATE_MARGIN, -PLATE_MARGIN, w + PLATE_MARGIN, l + PLATE_MARGIN):
        raise RuntimeError(f"cmim w={w} l={l} nm: the PCell's Metal5 is {extent('Metal5')}")
    vias = db.Region(core.begin_shapes_rec(layout.layer(*pdk.layer("Vmim"))))
    if vias.is_empty() or not (vias - db.Region(db.Box(0, 0, w, l)).sized(-pdk.rule("MIM.d"))).is_empty():
        raise RuntimeError(f"cmim w={w} l={l} nm: the PCell's vias are not inside its MIM by MIM.d")

    canvas.place(core, x, y)
    x1, y1, x2, y2 = extent("TopMetal1")
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def at_least(low, high, least):
    """The span widened about its centre to least, on the grid."""
    if high - low >= least:
        return low, high
    low = pdk.snap_down((low + high - least) / 2)
    return low, low + least


@dataclasses.dataclass(frozen=True)
class CmimArray:
    w: int
    l: int
    nx: int
    ny: int

    KIND = "cmim_array"

    @classmethod
    def parse(cls, given):
        cell = cls.KIND
        params.unknown(cell, given, ("w", "l", "nx", "ny"))
        return cls(
            w=params.length(cell, "w", given.get("w"), *WIDTH_RANGE),
            l=params.length(cell, "l", given.get("l"), *LENGTH_RANGE),
            nx=params.count(cell, "nx", given.get("nx"), *COUNT_RANGE),
            ny=params.count(cell, "ny", given.get("ny"), *COUNT_RANGE),
        )

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(f"{name} is not a cmim_array name such as cmim_array_w10u_l10u_nx2_ny1")
        return params.same_name(cls.parse(match.groupdict()), name)

    @property
    def name(self):
        return f"cmim_array_w{params.name_length(self.w)}_l{params.name_length(self.l)}_nx{self.nx}_ny{self.ny}"

    @property
    def ports(self):
        return ["top", "bottom"]

    @property
    def units(self):
        return self.nx * self.ny

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------
    # cap_cmim takes the upper plate first (PLUS), as Magic extracts it.

    def netlist(self):
        size = f"cap_cmim w={params.spice_length(self.w)} l={params.spice_length(self.l)} m=1"
        lines = [
            f"* {self.name}: w={params.spice_length(self.w)} l={params.spice_length(self.l)} "
            f"nx={self.nx} ny={self.ny}",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        lines += [f"XC{index} top bottom {size}" for index in range(1, self.units + 1)]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    @property
    def pitch(self):
        return self.w + UNIT_GAP, self.l + UNIT_GAP

    def extent(self):
        """(left, bottom, right, top) of the MIMs, from the first unit's lower left corner."""
        pitch_x, pitch_y = self.pitch
        return 0, 0, (self.nx - 1) * pitch_x + self.w, (self.ny - 1) * pitch_y + self.l

    def draw(self, layout, cells):
        from ..canvas import Canvas

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        pitch_x, pitch_y = self.pitch

        # units
        patches = [draw_unit(canvas, layout, self.w, self.l, column * pitch_x, row * pitch_y)
                   for row in range(self.ny) for column in range(self.nx)]

        # lower plate
        left, bottom, right, top = self.extent()
        canvas.box("Metal5", left - PLATE_MARGIN, bottom - PLATE_MARGIN, right + PLATE_MARGIN, top + PLATE_MARGIN)

        # upper plate, at least TM1.a wide over a small unit
        x1, x2 = at_least(min(box[0] for box in patches), max(box[2] for box in patches), TOP_LEAST)
        y1, y2 = at_least(min(box[1] for box in patches), max(box[3] for box in patches), TOP_LEAST)
        canvas.box("TopMetal1", x1, y1, x2, y2)

        # labels
        canvas.label("TopMetal1", "top", pdk.snap_down((x1 + x2) // 2), pdk.snap_down((y1 + y2) // 2))
        canvas.label("Metal5", "bottom", left - PLATE_MARGIN // 2, pdk.snap_down(self.l // 2))
        return cell
