# ------------------------------------------------------------------------------
# pa_driver.py    whole PA driver with its gate network and bias
# ------------------------------------------------------------------------------
"""The RF band lies on the left, mirrored about x = 0, and pa_bias on its right:

    upper    pa_core over the stacks, drains up to the upper edge                     pa_bias
    middle   main cap p   aux stack p   main stack p | main stack n   aux stack n   main cap n
    lower    main cap p                 aux cap p    | aux cap n                    main cap n

Each stack holds a series resistor over a feed resistor, turned so that their
a buses meet on the gate node. Gates leave pa_core on Metal5 from the inner
rail of each unit, the neutralising capacitors sit on the drain buses near the
axis, and their TopMetal1 routes cross to the other side's gate lines. vss is
collected on TopMetal2 over pa_core's vss bus and taken to the point of
pa_bias's vss bus where its auxiliary diode's sources meet it.
"""

import dataclasses
from pathlib import Path

from .. import cells as library
from .. import params, pdk
from ..canvas import Canvas, DrawingError
from ..cells import rf_nmos
from ..cells.cmim_array import CmimArray
from ..cells.rppd_array import RppdArray
from .pa_bias import PaBias
from .pa_core import PaCore

PORTS = ["in_p", "in_n", "out_p", "out_n", "iref", "en_main", "en_aux", "vdd", "vss"]
PROBES = ["gate_main_p", "gate_aux_p", "rail_main", "rail_aux", "replica_drain"]

COUPLE_MAIN  = "cmim_array_w12250n_l12250n_nx2_ny2"
COUPLE_AUX   = "cmim_array_w10u_l10u_nx2_ny1"
FEED_MAIN    = "rppd_array_w2u_l2815n_n1_parallel_d1"
FEED_AUX     = "rppd_array_w1u_l4370n_n1_parallel_d1"
SERIES_MAIN  = "rppd_array_w4u_l1270n_n1_parallel_d1"
SERIES_AUX   = "rppd_array_w2u_l2045n_n1_parallel_d1"
NEUTRAL_MAIN = "cmim_array_w4610n_l4610n_nx1_ny1"
NEUTRAL_AUX  = "cmim_array_w2570n_l2570n_nx1_ny1"

# Library cells by role; the schematic names each Xrole_p and Xrole_n.
SIDE_CELLS = {
    "couple_main":  COUPLE_MAIN,
    "couple_aux":   COUPLE_AUX,
    "feed_main":    FEED_MAIN,
    "feed_aux":     FEED_AUX,
    "series_main":  SERIES_MAIN,
    "series_aux":   SERIES_AUX,
    "neutral_main": NEUTRAL_MAIN,
    "neutral_aux":  NEUTRAL_AUX,
}

# ------------------------------------------------------------------------------
# Modelled values at tt
# ------------------------------------------------------------------------------
# resistors_mod.lib (res_typ): an rppd segment is 260 ohm/sq over l / (w + 6 nm),
# with 35 ohm um / w at each head. capacitors_mod.lib: a cmim is 1.5 fF/um2 of
# MIM area, its perimeter term left out.

RPPD_SHEET_OHM     = 260.0
RPPD_WIDTH_GAIN_UM = 0.006
RPPD_HEAD_OHM_UM   = 35.0
CMIM_F_PER_UM2     = 1.5e-15


def modelled_value(name):
    """Resistance in ohm of an rppd_array, or capacitance in F of a cmim_array, from its name."""
    generator = library.from_name(name)
    if isinstance(generator, RppdArray):
        w_um, l_um = generator.w * pdk.DBU_UM, generator.l * pdk.DBU_UM
        segment = RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_GAIN_UM) + 2 * RPPD_HEAD_OHM_UM / w_um
        return segment * generator.n if generator.connect == "series" else segment / generator.n
    if isinstance(generator, CmimArray):
        return CMIM_F_PER_UM2 * generator.w * pdk.DBU_UM * generator.l * pdk.DBU_UM * generator.units
    raise params.ParameterError(f"{name} is neither an rppd_array nor a cmim_array")


# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
# x is taken from the axis, y from the block's lower edge, which is pa_bias's.

TM1_PITCH     = pdk.rule("TM1.a") + pdk.rule("TM1.b")
TM1_WIDTH     = pdk.rule("TM1.a")
TM2_WIDTH     = pdk.rule("TM2.a")
TM2_SPACE     = pdk.rule("TM2.b")
TV1_PAD       = pdk.rule("TV1.a") + 2 * pdk.rule("TV1.c")     # Metal5 under one TopVia1
TV2_PAD       = pdk.rule("TV2.a") + 2 * pdk.rule("TV2.c")     # TopMetal1 under one TopVia2
TV2_LAND      = (pdk.rule("TM2.a") - pdk.rule("TV2.a")) // 2    # TopMetal2 round one TopVia2
TRACK         = 400

GATE_REACH    = 7700          # main gate plate, from the inner rail outwards
AUX_REACH     = 2440          # auxiliary gate line, from the inner rail outwards
STACK_TOP     = 29000         # upper edge of every series array
STACK_GAP     = 500           # between the series and the feed ring
RAIL_MAIN_Y   = 30300         # rail trunks under pa_core
RAIL_AUX_Y    = 29660
TOP_LEAST     = 46230         # the rail trunks' levels assume pa_core this high
NEUTRAL_FIRST = 550           # main route below the lowest finger edge
NEUTRAL_LEG   = 3280          # x of a neutral leg past its landing
AUX_LEG       = 15000         # x of the auxiliary Metal5 legs
AUX_CAP       = 3600          # auxiliary neutralising cap past its leg
CAP_GAP       = 1000          # main cap to the auxiliary stack
IN_BRIDGE     = 2000
BIAS_GAP      = 4000          # band edge to pa_bias
AXIS_CLEARANCE = 1000         # auxiliary cap to the axis
EN_STEP       = 800           # enable drops in the gap, from pa_bias
JOG_STEP      = 640           # rail jogs in the gap, from the band
VSS_PAD_GAP   = 300           # vss pads to the gate lines, on Metal5
VSS_TOP_PAD   = 2800          # TopMetal1 of a vss pad, height
VSS_LEG       = 16000         # vss over pa_bias, centred on its vss point
VSS_REACH     = 5000          # TopMetal1 under the vss plate, into the band
CORE_FOOTPRINT = (87870, 15045)  # pa_core as sized, which the routing is laid out round
REPLICA_WIDTH = 4800          # strap over the drain buses, up to the top edge
REPLICA_LEG   = 8000          # strap down over pa_bias, as wide as its line
REPLICA_PAD   = 8000          # TopMetal1 over the replica's drain bus


@dataclasses.dataclass
class Child:
    cell: object
    box: object                # placed bounding box
    trans: object

    def port(self, layout, name):
        box, metal = port_box(layout, self.cell, name)
        return box.transformed(self.trans), metal


# ------------------------------------------------------------------------------
# Library cell geometry
# ------------------------------------------------------------------------------

LABEL_METALS = pdk.METALS + ("TopMetal1", "TopMetal2")


def labels(layout, cell):
    """(text, metal) for every text on a metal's text layer in the cell itself."""
    import klayout.db as db

    found = []
    for metal in LABEL_METALS:
        texts = db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal))))
        found += [(text, metal) for text in texts.each()]
    return found


def port_box(layout, cell, port):
    """Bounding box and metal of the piece that carries the port's label."""
    import klayout.db as db

    spots = [(text, metal) for text, metal in labels(layout, cell) if text.string == port]
    if not spots:
        raise DrawingError(f"pa_driver: {cell.name} has no label {port}")
    text, metal = spots[0]
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(metal))))
    shapes.merge()
    pieces = shapes.interacting(db.Region(db.Box(text.bbox()).enlarged(1, 1)))
    if pieces.count() != 1:
        raise DrawingError(f"pa_driver: the label {port} of {cell.name} lies on {pieces.count()} pieces of {metal}")
    return pieces.bbox(), metal


def label_point(layout, cell, port):
    spots = [text for text, _ in labels(layout, cell) if text.string == port]
    if not spots:
        raise DrawingError(f"pa_driver: {cell.name} has no label {port}")
    return spots[0].bbox().center()


def check_core(core, width, height):
    """Refuse a pa_core whose footprint the top cell is not laid out round."""
    if (width, height) == CORE_FOOTPRINT:
        return
    sizes = ", ".join([f"main_fingers {core.main_fingers}", f"aux_fingers {core.aux_fingers}",
                       f"replica_fingers {core.replica_fingers}",
                       f"finger_width {params.name_length(core.finger_width)}",
                       f"length {params.name_length(core.length)}"])
    um = pdk.DBU_UM
    raise params.ParameterError(
        f"pa_driver: [core] {sizes} give a pa_core of {width * um:g} by {height * um:g} um, and the top cell "
        f"is laid out round {CORE_FOOTPRINT[0] * um:g} by {CORE_FOOTPRINT[1] * um:g} um")


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

class PaDriver:
    name = "pa_driver"

    def __init__(self, root):
        self.root = Path(root)

    def draw(self, layout, cells):
        import klayout.db as db

        self.db, self.layout = db, layout
        cell = layout.create_cell(self.name)
        self.canvas = canvas = Canvas(layout, cell)
        core_block = PaCore(self.root)
        core_cell = core_block.draw(layout, cells)
        check_core(core_block.core, core_cell.bbox().width(), core_cell.bbox().height())
        bias_cell = PaBias(self.root).draw(layout, cells)
        parts = {role: cells.get(layout, library.from_name(name)) for role, name in SIDE_CELLS.items()}

        # pa_bias sets the height, pa_core hangs from the top edge on the axis;
        # a lower pa_bias would bring pa_core's vss bus down onto the rail trunks
        top = max(bias_cell.bbox().height(), TOP_LEAST)
        axis = self._core_axis(core_cell)
        finger = core_block.core.finger_width
        core = self._place(core_cell, db.Trans(db.Trans.R0, -axis, top - core_cell.bbox().top))
        self.row = (core.trans.disp.y, core.trans.disp.y + finger)
        self._core_geometry(core, finger)

        # stacks, caps and the neutralising capacitors of the p side, then their mirror images
        sides = {}
        for side, flip in (("p", False), ("n", True)):
            sides[side] = self._place_side(parts, flip)
        self.sides = sides

        # gates, nodes and rails
        self._gate_taps()
        self._gate_lines()
        self._nodes()
        self._neutral_routes()
        self._rail_split()

        # RF ports
        self._outputs()
        self._inputs()

        # pa_bias and the wiring that reaches it
        band_right = sides["n"]["couple_main"].box.right
        junction = band_right + BIAS_GAP
        bias = self._place(bias_cell, db.Trans(db.Trans.M90, junction + bias_cell.bbox().right,
                                               -bias_cell.bbox().bottom))
        self.junction = junction
        self._rail_trunks(bias)
        self._enables(bias)
        self._vss(bias)
        self._replica(bias)
        self._bias_ports(bias)

        # probes
        for name in PROBES:
            canvas.label(self.probes[name][0], name, *self.probes[name][1:])
        return cell

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def _place(self, child, trans):
        self.canvas.cell.insert(self.db.CellInstArray(child.cell_index(), trans))
        return Child(child, child.bbox().transformed(trans), trans)

    def _mirrored(self, trans, flip):
        return self.db.Trans(self.db.Trans.M90, 0, 0) * trans if flip else trans

    def _core_axis(self, core_cell):
        from ..cells.guard_ring import GuardRing

        rings = [instance for instance in core_cell.each_inst() if instance.cell.name.startswith("guard_ring_")]
        if len(rings) != 1:
            raise DrawingError(f"pa_driver: pa_core places {len(rings)} guard rings, not one")
        ring = GuardRing.from_name(rings[0].cell.name)
        opening = self.db.Box(0, 0, ring.w, ring.h).transformed(rings[0].trans)
        if (opening.left + opening.right) % 2:
            raise DrawingError("pa_driver: pa_core's axis is off the grid")
        return (opening.left + opening.right) // 2

    def _core_geometry(self, core, finger):
        layout = self.layout
        self.loops = {port: core.port(layout, port)[0] for port in
                      ("gate_main_p", "gate_main_n", "gate_aux_p", "gate_aux_n", "replica_gate")}
        gap = rf_nmos.BUS_GAP
        low = self.row[0]
        self.drain_buses = {}
        for side in ("p", "n"):
            box = core.port(layout, f"out_{side}")[0]
            self.drain_buses[side] = self.db.Box(box.left, low + finger + gap, box.right, box.top)
        box = core.port(layout, "replica_drain")[0]
        self.replica_bus = self.db.Box(box.left, low + finger + gap, box.right, box.top)
        box = core.port(layout, "vss")[0]
        self.vss_bus = self.db.Box(box.left, box.bottom, box.right, low - gap)
        self.core_box = core.box
        if self.drain_buses["p"].right > self.replica_bus.left or -self.drain_buses["p"].right != self.drain_buses["n"].left:
            raise DrawingError("pa_driver: pa_core's drain buses are not mirror images about its axis")

    def _place_side(self, parts, flip):
        """Every library cell of the p side, in p coordinates, mirrored for n."""
        db = self.db
        placed = {}
        loops = self.loops

        def put(role, x, y, turned=False):
            child = parts[role]
            trans = db.Trans(db.Trans.R180 if turned else db.Trans.R0, x, y)
            placed[role] = self._place(child, self._mirrored(trans, flip))

        def bus_centre(role, port):
            box, _ = port_box(self.layout, parts[role], port)
            return box.center().x

        def stack(series, feed, centre):
            """A series array with its b bus under the gate, and the feed array turned under it."""
            box = parts[series].bbox()
            put(series, centre - bus_centre(series, "a"), STACK_TOP - box.top)
            feed_box = parts[feed].bbox()
            feed_top = STACK_TOP - box.height() - STACK_GAP
            # turned by R180: the cell's bottom becomes its top
            put(feed, centre + bus_centre(feed, "a"), feed_top + feed_box.bottom, turned=True)

        # stacks under the inner rails of the p units
        main_rail = loops["gate_main_p"].right
        aux_rail = loops["gate_aux_p"].right
        self.main_centre = pdk.snap_down(main_rail - GATE_REACH / 2)
        self.aux_centre = pdk.snap_down(aux_rail - AUX_REACH / 2)
        stack("series_main", "feed_main", self.main_centre)
        stack("series_aux", "feed_aux", self.aux_centre)

        # main cap beside the auxiliary stack, auxiliary cap under the stacks
        stack_left = min(placed[role].box.left if not flip else -placed[role].box.right
                         for role in ("series_aux", "feed_aux"))
        box = parts["couple_main"].bbox()
        put("couple_main", stack_left - CAP_GAP - box.right, -box.bottom)
        box = parts["couple_aux"].bbox()
        put("couple_aux", -AXIS_CLEARANCE - box.right, -box.bottom)

        # neutralising capacitors on the drain bus, centred on their legs
        bus = self.drain_buses["p"]
        for role, centre in (("neutral_main", -(self._landing("main") + NEUTRAL_LEG)), ("neutral_aux", -(AUX_LEG + AUX_CAP))):
            box = parts[role].bbox()
            put(role, centre - pdk.snap_down((box.left + box.right) / 2),
                bus.bottom + pdk.snap_down((bus.height() - box.height()) / 2) - box.bottom)
        return placed

    def _landing(self, kind):
        """|x| where a neutral route lands on a gate line of the other side."""
        if kind == "main":
            return -(self.loops["gate_main_p"].right - GATE_REACH // 4)
        return -self.aux_centre

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------
    # A tap is a column of vias inside the 260 nm Metal1 rail of a unit's gate
    # loop, which gives each via the side and end enclosures of V1.c and V1.c1
    # rather than the 50 nm all round that Canvas.vias draws.

    def _tap(self, x1, x2):
        canvas = self.canvas
        y1, y2 = self.row
        for metal in ("Metal2", "Metal3", "Metal4"):
            canvas.box(metal, x1, y1, x2, y2)
        inset = (x2 - x1 - pdk.VIA_SIZE) // 2
        for via in ("Via1", "Via2", "Via3", "Via4"):
            placed = canvas.cuts(via, x1 + inset, y1 + pdk.VIA_ENCLOSURE, x2 - inset, y2 - pdk.VIA_ENCLOSURE,
                                 pdk.VIA_SIZE, pdk.VIA_SPACE, pdk.VIA_SPACE, 10 ** 6)
            if placed < 2:
                raise DrawingError(f"pa_driver: {placed} {via} in the gate tap at x = {x1}")

    def _gate_taps(self):
        rail = rf_nmos.RAIL_WIDTH
        loops = self.loops
        for port, edge in (("gate_main_p", "right"), ("gate_aux_p", "right"),
                           ("gate_main_n", "left"), ("gate_aux_n", "left")):
            box = loops[port]
            if edge == "right":
                self._tap(box.right - rail, box.right)
            else:
                self._tap(box.left, box.left + rail)
        replica = loops["replica_gate"]
        self._tap(replica.left, replica.left + rail)
        self._tap(replica.right - rail, replica.right)
        if replica.left + replica.right != 0:
            raise DrawingError("pa_driver: the replica is off the axis")

    def _both(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, y1, x2, y2)
        self.canvas.box(layer, -x2, y1, -x1, y2)

    def _gate_lines(self):
        """Metal5 from each inner rail down to its series array's b bus."""
        canvas = self.canvas
        row_low, row_high = self.row
        wide_top = row_low - 50
        rail = rf_nmos.RAIL_WIDTH
        self.probes = {}
        side = self.sides["p"]
        # Both reach under the lowest neutral level, so that each auxiliary route
        # passes over both main plates.
        bottom = self._neutral_levels()[3] - TV1_PAD // 2 - 100
        for port, role, reach in (("gate_main_p", "series_main", GATE_REACH), ("gate_aux_p", "series_aux", AUX_REACH)):
            inner = self.loops[port].right
            b_bus = side[role].port(self.layout, "b")[0]
            low = min(bottom, b_bus.bottom)
            self._both("Metal5", inner - rail, wide_top, inner, row_high)
            self._both("Metal5", inner - reach, low, inner, wide_top)
            self._stack_down(b_bus, mirror=True)
            self.probes[port] = ("Metal5", inner - reach // 2, (low + wide_top) // 2)

        # replica gate, the main rail, on the axis
        replica = self.loops["replica_gate"]
        self.rail_main_low = self.sides["p"]["feed_main"].port(self.layout, "b")[0].bottom
        canvas.box("Metal5", replica.left, self.rail_main_low, replica.right, row_high)
        self.probes["rail_main"] = ("Metal5", 0, (self.vss_bus.bottom + self.rail_main_low) // 2)

    def _stack_down(self, box, mirror=False, top="Metal5"):
        """Metal2 bus up to the given metal, over the whole bus."""
        metals = ("Metal2", "Metal3", "Metal4", "Metal5")
        metals = metals[:metals.index(top) + 1]
        boxes = [box] + ([self.db.Box(-box.right, box.bottom, -box.left, box.top)] if mirror else [])
        for each in boxes:
            for metal in metals[1:]:
                self.canvas.box(metal, each.left, each.bottom, each.right, each.top)
            for via, (lower, upper) in pdk.VIAS.items():
                if lower in metals and upper in metals:
                    self.canvas.vias(via, each.left, each.bottom, each.right, each.top, least=2)

    # --------------------------------------------------------------------------
    # Gate nodes
    # --------------------------------------------------------------------------

    def _top_vias(self, via, x1, y1, x2, y2, least=1):
        size, space = {"TopVia1": (pdk.rule("TV1.a"), pdk.rule("TV1.b")),
                       "TopVia2": (pdk.rule("TV2.a"), pdk.rule("TV2.b"))}[via]
        placed = self.canvas.cuts(via, x1, y1, x2, y2, size, space, space, 10 ** 6)
        if placed < least:
            raise DrawingError(f"pa_driver: {placed} {via} in ({x1}, {y1}; {x2}, {y2}), {least} needed")
        return placed

    def _node_stack(self, left, right, y, sign):
        """The Metal2 bridge from y up to a TopMetal2 pad, TopVia1 over it and TopVia2 towards the axis.

        Returns the TopMetal2 pad as (x1, y1, x2, y2)."""
        canvas = self.canvas

        def box(layer, x1, y1, x2, y2):
            x1, x2 = (x1, x2) if sign > 0 else (-x2, -x1)
            canvas.box(layer, x1, y1, x2, y2)
            return x1, y1, x2, y2

        def vias(via, x1, y1, x2, y2, least=1):
            x1, x2 = (x1, x2) if sign > 0 else (-x2, -x1)
            if via.startswith("Top"):
                return self._top_vias(via, x1, y1, x2, y2, least)
            return canvas.vias(via, x1, y1, x2, y2, least)

        left, right = (left, right) if sign > 0 else (-right, -left)
        x = (left + right) // 2
        tv1, tv2 = pdk.rule("TV1.a"), pdk.rule("TV2.a")
        lift = (left, y, right, y + TV1_PAD + 400)
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(metal, *lift)
        for via in ("Via2", "Via3", "Via4"):
            vias(via, *lift, least=2)
        via_low = y + pdk.rule("TV1.c") + 100
        pad_top = via_low + tv1 + pdk.rule("TV1.d")
        pad_low = pad_top - TV2_PAD
        pad_right = x + tv1 // 2 + pdk.rule("TV1.d") + TV2_PAD
        box("TopMetal1", x - tv1 // 2 - pdk.rule("TV1.d"), pad_low, pad_right, pad_top)
        vias("TopVia1", x - tv1 // 2, via_low, x + tv1 - tv1 // 2, via_low + tv1)
        tv2_x = pad_right - pdk.rule("TV2.c") - tv2
        tv2_y = pad_low + pdk.rule("TV2.c")
        vias("TopVia2", tv2_x, tv2_y, tv2_x + tv2, tv2_y + tv2)
        d = TV2_LAND
        return box("TopMetal2", tv2_x - d, tv2_y - d, tv2_x + tv2 + d, tv2_y + tv2 + d)

    def _cap_via(self, cap, x, y):
        """TopVia2 on a cap's upper plate at (x, y), with its TopMetal2 pad."""
        tv2 = pdk.rule("TV2.a")
        plate = cap.port(self.layout, "top")[0]
        x1, y1 = x - tv2 // 2, y - tv2 // 2
        inset = pdk.rule("TV2.c")
        if not (plate.left + inset <= x1 and x1 + tv2 <= plate.right - inset
                and plate.bottom + inset <= y1 and y1 + tv2 <= plate.top - inset):
            raise DrawingError(f"pa_driver: the TopVia2 at ({x}, {y}) is off the plate of {cap.cell.name}")
        self._top_vias("TopVia2", x1, y1, x1 + tv2, y1 + tv2)
        d = TV2_LAND
        pad = (x1 - d, y1 - d, x1 + tv2 + d, y1 + tv2 + d)
        self.canvas.box("TopMetal2", *pad)
        return pad

    def _nodes(self):
        """Each gate node: the a buses joined, and a TopMetal2 route to its coupling cap."""
        canvas = self.canvas
        layout = self.layout
        pads = {}
        for side, sign in (("p", 1), ("n", -1)):
            parts = self.sides[side]
            for kind in ("aux", "main"):
                series = parts[f"series_{kind}"].port(layout, "a")[0]
                feed = parts[f"feed_{kind}"].port(layout, "a")[0]
                left, right = max(series.left, feed.left), min(series.right, feed.right)
                canvas.box("Metal2", left, feed.bottom, right, series.top)
                pads[side, kind] = self._node_stack(left, right, feed.bottom, sign)

        # the main route passes over the auxiliary node, the auxiliary one drops to its cap
        lane = pads["p", "aux"][3] + TM2_SPACE
        for side, sign in (("p", 1), ("n", -1)):
            parts = self.sides[side]
            cap = parts["couple_main"]
            plate = cap.port(layout, "top")[0]
            inner = plate.right - 1500 if sign > 0 else plate.left + 1500
            end = self._cap_via(cap, inner, min(plate.top - 1500, lane))
            self._tm2_route(pads[side, "main"], end, lane)
            cap = parts["couple_aux"]
            plate = cap.port(layout, "top")[0]
            outer = plate.left + 1500 if sign > 0 else plate.right - 1500
            end = self._cap_via(cap, outer, plate.top - 1500)
            self._tm2_route(pads[side, "aux"], end, None)

    def _tm2_route(self, start, end, lane):
        """TopMetal2 from the start pad to the end pad: up to the lane and along it, or down and across."""
        canvas = self.canvas
        start_x = (start[0] + start[2]) // 2 - TM2_WIDTH // 2
        end_x = (end[0] + end[2]) // 2 - TM2_WIDTH // 2
        if lane is None:
            canvas.box("TopMetal2", start_x, end[1], start_x + TM2_WIDTH, start[3])
            canvas.box("TopMetal2", min(start_x, end[0]), end[1], max(start_x + TM2_WIDTH, end[2]), end[3])
            return
        canvas.box("TopMetal2", start_x, start[1], start_x + TM2_WIDTH, lane + TM2_WIDTH)
        canvas.box("TopMetal2", min(start_x, end_x), lane, max(start_x, end_x) + TM2_WIDTH, lane + TM2_WIDTH)
        canvas.box("TopMetal2", end_x, min(end[1], lane), end_x + TM2_WIDTH, lane + TM2_WIDTH)

    # --------------------------------------------------------------------------
    # Neutralising capacitors
    # --------------------------------------------------------------------------
    # Each cap sits on its own side's drain bus. Its route drops to a level of
    # its own and crosses to the other side's gate line, so that no route
    # crosses another on TopMetal1. The main routes drop on TopMetal1 and land
    # near the axis. The auxiliary routes drop on Metal5 legs past the main
    # caps and cross under pa_core to the auxiliary lines.

    def _neutral_levels(self):
        first = self.row[0] - NEUTRAL_FIRST
        return [first - index * TM1_PITCH for index in range(4)]

    def _neutral_routes(self):
        levels = self._neutral_levels()
        layout = self.layout
        half = TM1_WIDTH // 2
        canvas = self.canvas
        main_land = self._landing("main")
        aux_land = self._landing("aux")
        # The p side's auxiliary route takes the lowest level, so that the level
        # next to a main route is always a route of that main route's side.
        for side, sign, main_level, aux_level in (("p", 1, levels[0], levels[3]), ("n", -1, levels[1], levels[2])):
            parts = self.sides[side]

            # lower plates on the drain bus
            bus = self.drain_buses[side]
            for role in ("neutral_main", "neutral_aux"):
                plate = parts[role].port(layout, "bottom")[0] & bus
                canvas.vias("Via4", plate.left, plate.bottom, plate.right, plate.top, least=4)

            # main: TopMetal1 leg from the plate, across to the other main gate plate
            plate = parts["neutral_main"].port(layout, "top")[0]
            leg = -sign * (main_land + NEUTRAL_LEG)
            canvas.box("TopMetal1", leg - half, main_level - half, leg + half, plate.bottom + half)
            land = sign * main_land
            canvas.box("TopMetal1", min(leg, land) - half, main_level - half, max(leg, land) + half, main_level + half)
            self._land(land, main_level)

            # auxiliary: TopMetal1 down from the plate and across to a Metal5 leg, the leg
            # down under pa_core, TopMetal1 across to the other auxiliary line
            plate = parts["neutral_aux"].port(layout, "top")[0]
            leg = -sign * AUX_LEG
            stub_y = self.drain_buses["p"].bottom + TV1_PAD
            if sign > 0:
                canvas.box("TopMetal1", plate.left, stub_y - half, leg + half, plate.bottom + half)
            else:
                canvas.box("TopMetal1", leg - half, stub_y - half, plate.right, plate.bottom + half)
            self._land(leg, stub_y)
            m5 = TV1_PAD // 2
            canvas.box("Metal5", leg - m5, aux_level - m5, leg + m5, stub_y + m5)
            self._land(leg, aux_level)
            land = sign * aux_land
            canvas.box("TopMetal1", min(leg, land) - half, aux_level - half, max(leg, land) + half, aux_level + half)
            self._land(land, aux_level)

    def _land(self, x, y):
        """TopVia1 from TopMetal1 to the Metal5 under (x, y)."""
        tv1 = pdk.rule("TV1.a")
        self._top_vias("TopVia1", x - tv1 // 2, y - tv1 // 2, x + tv1 - tv1 // 2, y + tv1 - tv1 // 2)

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------

    def _rail_split(self):
        """rail_main on Metal5 and rail_aux on Metal4, each from the axis to both feeds."""
        layout = self.layout
        canvas = self.canvas
        feed_main = self.sides["p"]["feed_main"].port(layout, "b")[0]
        feed_aux = self.sides["p"]["feed_aux"].port(layout, "b")[0]

        # rail_main: a bar over both main feeds' b buses, the replica plate joins it
        canvas.box("Metal5", feed_main.left, feed_main.bottom, -feed_main.left, feed_main.top)
        self._stack_down(feed_main, mirror=True)

        # rail_aux: Metal4 down the axis, a bar over both auxiliary feeds' b buses
        half = TRACK // 2
        canvas.box("Metal4", feed_aux.left, feed_aux.bottom, -feed_aux.left, feed_aux.top)
        self._stack_down(feed_aux, mirror=True, top="Metal4")
        canvas.box("Metal4", -half, feed_aux.bottom, half, RAIL_AUX_Y + half)
        self.probes["rail_aux"] = ("Metal4", 0, (feed_aux.top + RAIL_AUX_Y) // 2)

    def _rail_trunks(self, bias):
        """Each rail from pa_bias's edge, jogged in the gap to its trunk under pa_core.

        rail_aux ends on its drop at the axis, rail_main on the replica plate
        to the right of that drop.
        """
        canvas = self.canvas
        half = TRACK // 2
        band = self.junction - BIAS_GAP
        rail_main_end = self.loops["replica_gate"].right - 1200
        for index, (port, level, end) in enumerate((("rail_aux", RAIL_AUX_Y, 0),
                                                    ("rail_main", RAIL_MAIN_Y, rail_main_end))):
            track, _ = bias.port(self.layout, port)
            y = (track.bottom + track.top) // 2
            jog = band + 500 + index * JOG_STEP
            canvas.box("Metal3", jog - half, y - half, track.left + 300, y + half)
            canvas.box("Metal4", jog - half, min(y, level) - half, jog + half, max(y, level) + half)
            canvas.vias("Via3", jog - half, y - half, jog + half, y + half)
            canvas.vias("Via3", jog - half, level - half, jog + half, level + half)
            foot = half if port == "rail_aux" else 500
            canvas.box("Metal3", end - foot, level - half, jog + half, level + half)

            # A jog that lands on the end already joins Metal3 and Metal4 there.
            if abs(end - jog) > foot + half + pdk.rule("Vn.b1"):
                canvas.vias("Via3", end - foot, level - half, end + foot, level + half)
            if port == "rail_main":
                canvas.box("Metal4", end - foot, level - half, end + foot, level + half)
                canvas.vias("Via4", end - foot, level - half, end + foot, level + half)

    # --------------------------------------------------------------------------
    # RF ports
    # --------------------------------------------------------------------------

    def _outputs(self):
        """Each drain bus up over pa_core's ring to the top edge, on Metal3 and Metal4."""
        top = self.core_box.top
        for side in ("p", "n"):
            bus = self.drain_buses[side]
            for metal in ("Metal3", "Metal4"):
                self.canvas.box(metal, bus.left, bus.top, bus.right, top)
            self.canvas.label("Metal3", f"out_{side}", (bus.left + bus.right) // 2, top - 300)

    def _inputs(self):
        """Both caps' lower plates joined along the lower edge, labelled there."""
        layout = self.layout
        for side in ("p", "n"):
            parts = self.sides[side]
            main = parts["couple_main"].port(layout, "bottom")[0]
            aux = parts["couple_aux"].port(layout, "bottom")[0]
            x1, x2 = (main.right, aux.left) if side == "p" else (aux.right, main.left)
            self.canvas.box("Metal5", x1 - 600, 0, x2 + 600, IN_BRIDGE)
            self.canvas.label("Metal5", f"in_{side}", (main.left + main.right) // 2, 300)

    # --------------------------------------------------------------------------
    # pa_bias
    # --------------------------------------------------------------------------

    def _enables(self, bias):
        """en_main and en_aux drop in the gap to the lower edge on Metal4."""
        canvas = self.canvas
        half = TRACK // 2
        for index, port in enumerate(("en_main", "en_aux")):
            track, _ = bias.port(self.layout, port)
            y = (track.bottom + track.top) // 2
            x = self.junction - EN_STEP * (index + 1)
            canvas.box("Metal3", x - half, y - half, track.left + 300, y + half)
            canvas.box("Metal4", x - half, 0, x + half, y + half)
            canvas.vias("Via3", x - half, y - half, x + half, y + half)
            canvas.label("Metal4", port, x, 300)

    def _vss(self, bias):
        """TopMetal2 over pa_core's vss bus, out along the band and down to pa_bias's vss point."""
        canvas = self.canvas
        bus = self.vss_bus
        point = bias.trans * label_point(self.layout, bias.cell, "vss")

        # pads between the gate lines, each Metal4 to TopMetal2. TopMetal1 is kept
        # to the pad's upper part, off the auxiliary route under pa_core.
        x1 = self.loops["gate_aux_p"].right + VSS_PAD_GAP
        x2 = min(-AUX_LEG - TV1_PAD // 2, self.loops["gate_main_p"].right - GATE_REACH) - VSS_PAD_GAP
        y1, y2 = bus.bottom, bus.top
        top_low = y2 - VSS_TOP_PAD
        for a, b in ((x1, x2), (-x2, -x1)):
            canvas.box("Metal5", a, y1, b, y2)
            canvas.vias("Via4", a, y1, b, y2, least=20)
            canvas.box("TopMetal1", a, top_low, b, y2)
            inset = pdk.rule("TV1.d") + 50
            self._top_vias("TopVia1", a + inset, top_low + inset, b - inset, y2 - inset, least=20)
            inset = pdk.rule("TV2.c") + 100
            self._top_vias("TopVia2", a + inset, top_low + inset, b - inset, y2 - inset, least=4)

        # plate over the whole bus, out over the band and down over pa_bias,
        # doubled on TopMetal1 past pa_core
        leg_x1, leg_x2 = point.x - VSS_LEG // 2, point.x + VSS_LEG // 2
        canvas.box("TopMetal2", bus.left, y1, leg_x2, y2)
        canvas.box("TopMetal2", leg_x1, 0, leg_x2, y2)
        band = self.junction - BIAS_GAP
        inset = pdk.rule("TV2.c") + 100
        for box in ((band - VSS_REACH, y1, leg_x2, y2), (leg_x1, 0, leg_x2, y1)):
            canvas.box("TopMetal1", *box)
            self._top_vias("TopVia2", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset, least=4)

        # down to pa_bias's vss bus at its point
        low, high = 100, pdk.snap_down(point.y) + 900
        for metal in ("Metal3", "Metal4", "Metal5"):
            canvas.box(metal, leg_x1, low, leg_x2, high)
        for via in ("Via3", "Via4"):
            canvas.vias(via, leg_x1, low, leg_x2, high, least=30)
        inset = pdk.rule("TV1.d") + 50
        self._top_vias("TopVia1", leg_x1 + inset, low + pdk.rule("TV1.c"), leg_x2 - inset, high - pdk.rule("TV1.c"),
                       least=10)
        canvas.label("Metal3", "vss", point.x, point.y)

    def _replica(self, bias):
        """A TopMetal2 strap over both drain buses, from the replica's bus to pa_bias's replica line."""
        canvas = self.canvas
        layout = self.layout
        replica = self.replica_bus
        line, _ = bias.port(layout, "replica_drain")

        # replica bus up to a TopMetal1 pad that reaches under the strap. The
        # strap keeps TM2.bR from the vss plate, which runs beside it for over 50 um.
        low = self.vss_bus.top + pdk.rule("TM2.bR")
        high = low + REPLICA_WIDTH
        if high > self.core_box.top:
            raise DrawingError("pa_driver: the replica strap does not fit over the drain buses")
        m5 = (replica.left + 300, replica.bottom + 50, replica.right - 300, replica.top)
        canvas.box("Metal5", *m5)
        canvas.vias("Via4", *m5, least=4)
        reach = REPLICA_PAD // 2
        tv2 = pdk.rule("TV2.a")
        tv2_low = low + TV2_LAND
        pad = (-reach, m5[1], reach, tv2_low + tv2 + pdk.rule("TV2.c"))
        canvas.box("TopMetal1", *pad)
        enclosure = pdk.rule("TV1.d")
        self._top_vias("TopVia1", -reach + enclosure, m5[1] + pdk.rule("TV1.c") + 100,
                       reach - enclosure, m5[3] - pdk.rule("TV1.c"), least=4)
        self._top_vias("TopVia2", -reach + pdk.rule("TV2.c"), tv2_low, reach - pdk.rule("TV2.c"), tv2_low + tv2,
                       least=3)

        # strap, leg over pa_bias and the landing on its Metal5 line
        point_x = self._vss_leg_right(bias) + TM2_SPACE + REPLICA_LEG // 2
        canvas.box("TopMetal2", self.drain_buses["p"].left, low, point_x + REPLICA_LEG // 2, high)
        line_y = (line.bottom + line.top) // 2
        canvas.box("TopMetal2", point_x - REPLICA_LEG // 2, line_y - REPLICA_LEG // 2, point_x + REPLICA_LEG // 2, high)
        self.probes["replica_drain"] = ("TopMetal2", point_x, (line_y + high) // 2)
        canvas.box("TopMetal1", point_x - REPLICA_LEG // 2, line_y - REPLICA_LEG // 2,
                   point_x + REPLICA_LEG // 2, line_y + REPLICA_LEG // 2)
        inset = pdk.rule("TV2.c") + 100
        self._top_vias("TopVia2", point_x - REPLICA_LEG // 2 + inset, line_y - REPLICA_LEG // 2 + inset,
                       point_x + REPLICA_LEG // 2 - inset, line_y + REPLICA_LEG // 2 - inset)
        inset = pdk.rule("TV1.d") + 100
        self._top_vias("TopVia1", point_x - REPLICA_LEG // 2 + inset, line_y - REPLICA_LEG // 2 + inset,
                       point_x + REPLICA_LEG // 2 - inset, line_y + REPLICA_LEG // 2 - inset, least=4)
        if not (line.left + 500 < point_x - REPLICA_LEG // 2 and point_x + REPLICA_LEG // 2 < line.right):
            raise DrawingError("pa_driver: the replica landing is off pa_bias's replica_drain line")

    def _vss_leg_right(self, bias):
        point = bias.trans * label_point(self.layout, bias.cell, "vss")
        return point.x + VSS_LEG // 2

    def _bias_ports(self, bias):
        """iref and vdd, labelled in the top cell on pa_bias's metal at the edge."""
        layout = self.layout
        track, metal = bias.port(layout, "iref")
        self.canvas.label(metal, "iref", track.right - 300, (track.bottom + track.top) // 2)
        point = bias.trans * label_point(layout, bias.cell, "vdd")
        _, metal = bias.port(layout, "vdd")
        self.canvas.label(metal, "vdd", point.x, point.y)
