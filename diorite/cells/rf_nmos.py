# ------------------------------------------------------------------------------
# rf_nmos.py    multi-finger RF NMOS with strapped gate
# ------------------------------------------------------------------------------
"""Multi-finger sg13_lv_nmos for RF stages.

The kit's nmos PCell draws the fingers. The gate is strapped in poly at both
ends of the fingers, and the two straps are joined by a Metal1 loop round the
device. Each source and drain strip is stacked on Metal1, Metal2 and Metal3.
Drains leave upwards to a bus on Metal3 and Metal4, sources downwards to a
second bus, which is tied to the guard ring when guard is "1".
"""

import dataclasses
import re

from .. import params, pdk
from . import kit

# Rated DC drain current per um of gate width. The driver's main pair is biased
# at 0.11 mA/um, and the rating leaves room for its rise at full drive.
RATED_MA_PER_UM = 0.2

BUS_METALS = ("Metal3", "Metal4")
STRIP_METALS = ("Metal1", "Metal2", "Metal3")
LEAVING_METALS = ("Metal2", "Metal3")

WIDTH_RANGE = (500, 3000)
LENGTH_RANGE = (130, 1000)
FINGER_RANGE = (1, 64)

NAME = re.compile(r"^rf_nmos_w(?P<w>\d+[un])_l(?P<l>\d+[un])_nf(?P<nf>\d+)(?P<bare>_bare)?$")

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
STRIP_WIDTH = 290
STRAP_START = pdk.rule("Gat.c")
STRAP_HEIGHT = pdk.CONTACT_SIZE + 2 * pdk.rule("Cnt.d")
BAR_OFFSET = STRAP_START + pdk.rule("Cnt.d")
BAR_HEIGHT = pdk.CONTACT_SIZE
RAIL_WIDTH = 260
METAL1_GAP = pdk.rule("M1.e")
BUS_GAP = pdk.rule("Mn.e")
BUS_LEAST = 800
RING_WIDTH = 600


@dataclasses.dataclass(frozen=True)
class RfNmos:
    w: int
    l: int
    nf: int
    guard: bool

    KIND = "rf_nmos"

    @classmethod
    def parse(cls, given, piece=False):
        """A device from kit-form strings. A bare device (guard "0") has no
        substrate tie and fails LU.b alone, so only a block that draws its
        own ring asks for one, with piece=True."""
        cell = cls.KIND
        params.unknown(cell, given, ("w", "l", "nf", "guard"))
        made = cls(
            w=params.length(cell, "w", given.get("w"), *WIDTH_RANGE, step_nm=10),
            l=params.length(cell, "l", given.get("l"), *LENGTH_RANGE),
            nf=params.count(cell, "nf", given.get("nf"), *FINGER_RANGE),
            guard=params.flag(cell, "guard", given.get("guard")),
        )
        if not made.guard and not piece:
            raise params.ParameterError(
                f"{cell}: parameter guard = '0' asks for a bare device, which has no substrate tie and "
                f"can't pass the latch-up rule LU.b alone; it is drawn only as a piece of a block with its own ring")
        return made

    @classmethod
    def from_name(cls, name, piece=False):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(f"{name} is not an rf_nmos name such as rf_nmos_w2u_l130n_nf16")
        made = cls.parse({"w": match["w"], "l": match["l"], "nf": match["nf"],
                          "guard": "0" if match["bare"] else "1"}, piece=piece)
        return params.same_name(made, name)

    @property
    def name(self):
        base = f"rf_nmos_w{params.name_length(self.w)}_l{params.name_length(self.l)}_nf{self.nf}"
        return base if self.guard else base + "_bare"

    @property
    def ports(self):
        return ["d", "g", "s"] if self.guard else ["d", "g", "s", "b"]

    @property
    def total_width(self):
        return self.w * self.nf

    @property
    def rated_current_ma(self):
        return RATED_MA_PER_UM * self.total_width * pdk.DBU_UM

    @property
    def bus_width(self):
        return pdk.width_for_current(BUS_METALS, self.rated_current_ma, BUS_LEAST)

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        body = "s" if self.guard else "b"
        return "\n".join([
            f"* {self.name}: w={params.spice_length(self.w)} l={params.spice_length(self.l)} "
            f"nf={self.nf} guard={int(self.guard)}",
            f".subckt {self.name} {' '.join(self.ports)}",
            f"XM1 d g s {body} sg13_lv_nmos w={params.spice_length(self.total_width)} "
            f"l={params.spice_length(self.l)} ng={self.nf} m=1",
            f".ends {self.name}",
            "",
        ])

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def strip_current_ma(self):
        """Current of an inner strip, which serves two fingers."""
        return 2 * RATED_MA_PER_UM * self.w * pdk.DBU_UM

    def draw(self, layout, cells):
        from ..canvas import Canvas
        from .guard_ring import GuardRing

        if self.strip_current_ma() > sum(pdk.line_current_ma(metal, STRIP_WIDTH) for metal in LEAVING_METALS):
            raise params.ParameterError(f"{self.name}: a strip carries {self.strip_current_ma():.2f} mA, over its rating")

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        core = kit.mos(layout, "nmos", self.total_width, self.l, self.nf, self.name)
        canvas.place(core, 0, 0)

        strips, fingers, _ = kit.mos_shapes(layout, core, self.w, self.nf, self.name)
        w = self.w
        bus = self.bus_width

        # source and drain strips
        half = STRIP_WIDTH // 2
        drain_top = w + BUS_GAP + bus
        source_bottom = -BUS_GAP - bus
        for index, centre in enumerate(strips):
            left, right = centre - half, centre + half
            canvas.stack(STRIP_METALS, left, 0, right, w)
            if index % 2:
                for metal in LEAVING_METALS:
                    canvas.box(metal, left, w, right, drain_top)
                canvas.vias("Via2", left, w + BUS_GAP, right, drain_top)
            else:
                for metal in LEAVING_METALS:
                    canvas.box(metal, left, source_bottom, right, 0)
                canvas.vias("Via2", left, source_bottom, right, -BUS_GAP)

        # gate straps and loop
        rail_right_inner = strips[-1] + half + METAL1_GAP
        rail_left_inner = strips[0] - half - METAL1_GAP
        outer_left = rail_left_inner - RAIL_WIDTH
        outer_right = rail_right_inner + RAIL_WIDTH
        strap_left = min(fingers[0][0], (fingers[0][0] + fingers[-1][1]) // 2 - STRAP_HEIGHT // 2)
        strap_right = max(fingers[-1][1], strap_left + STRAP_HEIGHT)
        for strap_low, bar_low in ((w + STRAP_START, w + BAR_OFFSET),
                                   (-STRAP_START - STRAP_HEIGHT, -BAR_OFFSET - BAR_HEIGHT)):
            canvas.box("GatPoly", strap_left, strap_low, strap_right, strap_low + STRAP_HEIGHT)
            inset = pdk.rule("Cnt.d")
            canvas.contacts(strap_left + inset, bar_low, strap_right - inset, bar_low + BAR_HEIGHT)
            canvas.box("Metal1", outer_left, bar_low, outer_right, bar_low + BAR_HEIGHT)
        loop_bottom = -BAR_OFFSET - BAR_HEIGHT
        loop_top = w + BAR_OFFSET + BAR_HEIGHT
        canvas.box("Metal1", outer_left, loop_bottom, rail_left_inner, loop_top)
        canvas.box("Metal1", rail_right_inner, loop_bottom, outer_right, loop_top)

        # buses
        canvas.stack(BUS_METALS, outer_left, w + BUS_GAP, outer_right, drain_top)
        canvas.stack(BUS_METALS, outer_left, source_bottom, outer_right, -BUS_GAP)

        # guard ring and source tie
        if self.guard:
            clearance = METAL1_GAP
            ring_bottom_inner = min(loop_bottom - clearance, source_bottom + RING_WIDTH)
            ring_top_inner = max(loop_top + clearance, drain_top)
            ring_left_inner = outer_left - clearance
            ring_right_inner = outer_right + clearance
            ring = GuardRing.parse({
                "w": params.name_length(ring_right_inner - ring_left_inner),
                "h": params.name_length(ring_top_inner - ring_bottom_inner),
                "kind": "ptap", "width": params.name_length(RING_WIDTH)})
            canvas.place(cells.get(layout, ring), ring_left_inner, ring_bottom_inner)
            tie_low = ring_bottom_inner - RING_WIDTH
            for centre in strips[::2]:
                left, right = centre - half, centre + half
                if tie_low < source_bottom:
                    canvas.box("Metal2", left, tie_low, right, source_bottom)
                canvas.vias("Via1", left, tie_low, right, ring_bottom_inner)

        # labels
        middle = (outer_left + outer_right) // 2
        canvas.label("Metal3", "d", middle, w + BUS_GAP + bus // 2)
        canvas.label("Metal3", "s", middle, -BUS_GAP - bus // 2)
        canvas.label("Metal1", "g", middle, w + BAR_OFFSET + BAR_HEIGHT // 2)
        if not self.guard:
            canvas.cell.shapes(layout.layer(pdk.LAYERS["Substrate"][0], pdk.TEXT_DATATYPE)).insert(
                canvas.db.Text("b", middle, w // 2))
        return cell
