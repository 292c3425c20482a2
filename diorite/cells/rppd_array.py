# ------------------------------------------------------------------------------
# rppd_array.py    rppd segments in series or parallel, with dummies
# ------------------------------------------------------------------------------
"""A row of equal rppd segments in a ptap ring.

The kit's rppd PCell draws each segment, with one head at the bottom and one
at the top. Dummies at both ends of the row are tied to the ring at both
heads. In parallel the heads meet two Metal2 buses, a below and b above. In
series adjacent heads are joined on Metal1, alternately above and below, and
a and b are Metal2 pads on the two free heads.
"""

import dataclasses
import re

from .. import params, pdk

# Rated DC current per um of segment width, a twelfth of the kit's poly limit
# (the PCell's Imax, 1.2 mA/um).
RATED_MA_PER_UM = 0.1

WIDTH_RANGE = (500, 6500)
LENGTH_RANGE = (500, 50000)
COUNT_RANGE = (1, 64)
DUMMY_RANGE = (0, 2)
CONNECTIONS = ("series", "parallel")

NAME = re.compile(r"^rppd_array_w(?P<w>\d+[un])_l(?P<l>\d+[un])_n(?P<n>\d+)"
                  r"_(?P<connect>[a-z]+)_d(?P<dummies>\d+)$")

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
# Values of the kit's KLayout deck (sg13g2_maximal.drc), by rule name. The
# SalBlock of a segment reaches Sal.c past its body, so two segments one gap
# apart keep their SalBlocks exactly Sal.b apart.
SAL_B = 420
SAL_C = 200
EXTB_C = 310

SEGMENT_GAP = SAL_B + 2 * SAL_C

# Outline of a segment round its body (SalBlock at the sides, pSD and
# EXTBlock past the heads), and the head metal, as the PCell draws them.
OUTLINE_SIDE = SAL_C
OUTLINE_END = 610
HEAD_INSET = 20
HEAD_NEAR = 130
HEAD_FAR = 430

# The ring's pSD reaches pSD.c1 into its opening and must keep EXTB.c from
# every segment's EXTBlock.
RING_WIDTH = 600
RING_CLEARANCE = EXTB_C + pdk.rule("pSD.c1")
METAL1_GAP = pdk.rule("M1.e")
BUS_LEAST = 800
LINK_LEAST = HEAD_FAR - HEAD_NEAR


def draw_segment(canvas, layout, w, l, x, y):
    """Places one kit rppd with its body at (x, y) to (x + w, y + l).

    Returns the Metal1 boxes of the lower and the upper head, each as
    (x1, y1, x2, y2) in the canvas cell.
    """
    import klayout.db as db

    core = layout.create_cell("rppd", pdk.LIBRARY, {"w": params.spice_length(w), "l": params.spice_length(l)})
    if core is None:
        raise RuntimeError(f"rppd w={w} l={l} nm: the {pdk.LIBRARY} library is not loaded "
                           f"(run under klayout -zz with KLAYOUT_PATH)")

    def shapes(name):
        return db.Region(core.begin_shapes_rec(layout.layer(*pdk.layer(name))))

    body = shapes("PolyRes").bbox()
    heads = sorted((box.bbox() for box in shapes("Metal1").each()), key=lambda box: box.bottom)
    expected_heads = [(HEAD_INSET, -HEAD_FAR, w - HEAD_INSET, -HEAD_NEAR),
                      (HEAD_INSET, l + HEAD_NEAR, w - HEAD_INSET, l + HEAD_FAR)]
    if (body.left, body.bottom, body.right, body.top) != (0, 0, w, l):
        raise RuntimeError(f"rppd w={w} l={l} nm: the PCell's body is {body}")
    if [(box.left, box.bottom, box.right, box.top) for box in heads] != expected_heads:
        raise RuntimeError(f"rppd w={w} l={l} nm: the PCell's heads are {heads}")
    outline = core.bbox()
    if (outline.left, outline.bottom, outline.right, outline.top) != (
            -OUTLINE_SIDE, -OUTLINE_END, w + OUTLINE_SIDE, l + OUTLINE_END):
        raise RuntimeError(f"rppd w={w} l={l} nm: the PCell's outline is {outline}")

    canvas.place(core, x, y)
    return tuple((x1 + x, y1 + y, x2 + x, y2 + y) for x1, y1, x2, y2 in expected_heads)


@dataclasses.dataclass(frozen=True)
class RppdArray:
    w: int
    l: int
    n: int
    connect: str
    dummies: int

    KIND = "rppd_array"

    @classmethod
    def parse(cls, given):
        cell = cls.KIND
        params.unknown(cell, given, ("w", "l", "n", "connect", "dummies"))
        return cls(
            w=params.length(cell, "w", given.get("w"), *WIDTH_RANGE),
            l=params.length(cell, "l", given.get("l"), *LENGTH_RANGE),
            n=params.count(cell, "n", given.get("n"), *COUNT_RANGE),
            connect=params.choice(cell, "connect", given.get("connect"), CONNECTIONS),
            dummies=params.count(cell, "dummies", given.get("dummies"), *DUMMY_RANGE),
        )

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(f"{name} is not an rppd_array name such as rppd_array_w1u_l4u_n8_parallel_d1")
        return params.same_name(cls.parse(match.groupdict()), name)

    @property
    def name(self):
        return (f"rppd_array_w{params.name_length(self.w)}_l{params.name_length(self.l)}_n{self.n}"
                f"_{self.connect}_d{self.dummies}")

    @property
    def ports(self):
        return ["a", "b", "vss"]

    @property
    def segment_current_ma(self):
        return RATED_MA_PER_UM * self.w * pdk.DBU_UM

    @property
    def rated_current_ma(self):
        """Current at a or b: the sum of the segments in parallel, one segment in series."""
        return self.segment_current_ma * (self.n if self.connect == "parallel" else 1)

    @property
    def bus_width(self):
        return pdk.width_for_current(("Metal2",), self.rated_current_ma, BUS_LEAST)

    @property
    def link_width(self):
        return pdk.width_for_current(("Metal1",), self.segment_current_ma, LINK_LEAST)

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def ends(self):
        """(lower, upper) node of each active segment, left to right."""
        if self.connect == "parallel":
            return [("a", "b")] * self.n
        nodes = ["a"] + [f"n{index}" for index in range(1, self.n)] + ["b"]
        return [(nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
                for index in range(self.n)]

    def netlist(self):
        size = f"rppd w={params.spice_length(self.w)} l={params.spice_length(self.l)} m=1 b=0"
        lines = [
            f"* {self.name}: w={params.spice_length(self.w)} l={params.spice_length(self.l)} "
            f"n={self.n} connect={self.connect} dummies={self.dummies}",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        lines += [f"XR{index} {lower} {upper} vss {size}" for index, (lower, upper) in enumerate(self.ends(), 1)]
        lines += [f"XD{index} vss vss vss {size}" for index in range(1, 2 * self.dummies + 1)]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    @property
    def pitch(self):
        return self.w + SEGMENT_GAP

    def ring_opening(self):
        """(left, bottom, right, top) of the ring's opening, from the first body's lower left corner."""
        reach = max(self.bus_width, self.link_width + METAL1_GAP)
        last = (self.n + 2 * self.dummies - 1) * self.pitch + self.w
        return (-OUTLINE_SIDE - RING_CLEARANCE,
                min(-OUTLINE_END - RING_CLEARANCE, -HEAD_NEAR - reach),
                last + OUTLINE_SIDE + RING_CLEARANCE,
                max(self.l + OUTLINE_END + RING_CLEARANCE, self.l + HEAD_NEAR + reach))

    def draw(self, layout, cells):
        from ..canvas import Canvas
        from .guard_ring import GuardRing

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        w, l, n, dummies = self.w, self.l, self.n, self.dummies
        bus = self.bus_width
        link = self.link_width

        # segments
        heads = [draw_segment(canvas, layout, w, l, index * self.pitch, 0) for index in range(n + 2 * dummies)]
        active = heads[dummies:dummies + n]

        # ring
        ring_left, ring_bottom, ring_right, ring_top = self.ring_opening()
        ring = GuardRing.parse({
            "w": params.name_length(ring_right - ring_left),
            "h": params.name_length(ring_top - ring_bottom),
            "kind": "ptap", "width": params.name_length(RING_WIDTH)})
        canvas.place(cells.get(layout, ring), ring_left, ring_bottom)

        # dummies tied to the ring at both heads
        if dummies:
            for side in (0, 1):
                left_end, right_end = heads[dummies - 1][side], heads[-dummies][side]
                y1, y2 = left_end[1], left_end[3]
                canvas.box("Metal1", ring_left - RING_WIDTH, y1, left_end[2], y2)
                canvas.box("Metal1", right_end[0], y1, ring_right + RING_WIDTH, y2)

        # buses or links and pads
        def outward(box, side, depth):
            """The box grown away from the body to depth, from the head's inner edge."""
            x1, y1, x2, y2 = box
            return (x1, y2 - depth, x2, y2) if side == 0 else (x1, y1, x2, y1 + depth)

        def bus_over(boxes, side):
            x1, y1, _, y2 = outward(boxes[0], side, bus)
            x2 = boxes[-1][2]
            canvas.box("Metal2", x1, y1, x2, y2)
            for box in boxes:
                canvas.vias("Via1", *box)
            return (x1 + x2) // 2, (y1 + y2) // 2

        if self.connect == "parallel":
            places = [bus_over([segment[side] for segment in active], side) for side in (0, 1)]
        else:
            for index in range(n - 1):
                side = 1 if index % 2 == 0 else 0
                x1, y1, _, y2 = outward(active[index][side], side, link)
                canvas.box("Metal1", x1, y1, active[index + 1][side][2], y2)
            last_side = 1 if n % 2 else 0
            places = [bus_over([active[0][0]], 0), bus_over([active[-1][last_side]], last_side)]

        # labels
        for port, (x, y) in zip(("a", "b"), places):
            canvas.label("Metal2", port, x, y)
        canvas.label("Metal1", "vss", (ring_left + ring_right) // 2, ring_bottom - RING_WIDTH // 2)
        return cell
