# ------------------------------------------------------------------------------
# pair.py    parts shared by the two matched-pair generators
# ------------------------------------------------------------------------------
"""Parameters, netlist and outline common to both matched pairs.

Every pair is drawn point for point alike for its two devices. Device A's
gate and drain leave upwards and its source downwards, device B's the other
way round, so that B is A's mirror image about the row's centre line. Each
row has three Metal3 tracks above it (g_a, d_a and the source that rises
there) and three below it in the mirror order. Tracks of one net in
different rows, and the two source tracks of joined sources, are joined by
vertical Metal2 links at the ends of the rows: A's on the right, B's on the
left and the joined source at both outer ends.
"""

import dataclasses

from .. import params, pdk

KINDS        = {"nmos": ("sg13_lv_nmos", "ptap", "vss"), "pmos": ("sg13_lv_pmos", "ntap", "vdd")}
SOURCES      = ("joined", "separate")
DUMMY_RANGE  = (0, 2)
WIDTH_RANGE  = (500, 20000)
LENGTH_RANGE = (130, 10000)

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
# Heights of the gate head, contact row and Metal1 pad are taken from the
# Activ's edge on the gate's side.
STRIP           = 290
ISLAND_GAP      = pdk.rule("Act.b")
HEAD_LOW        = pdk.rule("Gat.c")
HEAD_HIGH       = 550
CONTACT_LOW     = 285
PAD_LOW         = 220
PAD_HIGH        = 540
HEAD_REACH      = pdk.CONTACT_SIZE // 2 + pdk.rule("Cnt.d")
TRACK           = 400
TRACK_GAP       = pdk.rule("Mn.e")
TRACK_START     = 600
LINK_PITCH      = STRIP + pdk.rule("Mn.e")
RING_WIDTH      = 600
RING_CLEARANCE  = 600

# Tracks on each side of a row, from the row outwards
SIDE_TRACKS = ("g", "d", "s")
SIDE_HEIGHT = TRACK_START + len(SIDE_TRACKS) * TRACK + (len(SIDE_TRACKS) - 1) * TRACK_GAP


def parse_common(cell, given):
    """w, l, kind, dummies and sources, in the order of the cell's name."""
    return {
        "kind": params.choice(cell, "kind", given.get("kind"), tuple(KINDS)),
        "w": params.length(cell, "w", given.get("w"), *WIDTH_RANGE, step_nm=10),
        "l": params.length(cell, "l", given.get("l"), *LENGTH_RANGE),
        "dummies": params.count(cell, "dummies", given.get("dummies"), *DUMMY_RANGE),
        "sources": params.choice(cell, "sources", given.get("sources", "joined"), SOURCES),
    }


def pattern_rows(cell, value, most_rows):
    """A pattern string such as 'ABBA' or 'ABBA/BAAB' as a tuple of rows."""
    if value is None:
        raise params.ParameterError(f"{cell}: parameter pattern is missing")
    if not isinstance(value, str):
        raise params.ParameterError(f"{cell}: parameter pattern = {value!r} must be a string in the kit's form")
    rows = tuple(value.strip().split("/"))
    if any(not row or set(row) - {"A", "B"} for row in rows):
        raise params.ParameterError(f"{cell}: parameter pattern = {value!r} is not rows of A and B joined by /, "
                                    f"such as 'ABBA' or 'ABBA/BAAB'")
    if len(rows) > most_rows:
        raise params.ParameterError(f"{cell}: parameter pattern = {value!r} has {len(rows)} rows, "
                                    f"above the greatest {most_rows}")
    if len({len(row) for row in rows}) != 1:
        raise params.ParameterError(f"{cell}: parameter pattern = {value!r} has rows of unequal length")
    letters = "".join(rows)
    if letters.count("A") != letters.count("B"):
        raise params.ParameterError(f"{cell}: parameter pattern = {value!r} holds {letters.count('A')} A "
                                    f"and {letters.count('B')} B, which must be equal")
    return rows


def ports(kind, sources):
    body = KINDS[kind][2]
    source = ["s"] if sources == "joined" else ["s_a", "s_b"]
    return ["d_a", "d_b", "g_a", "g_b"] + source + [body]


def netlist(pair, header, fingers, dummies):
    """Subcircuit of a pair: one line per device, fingers each, and the dummies on the body."""
    model, _, body = KINDS[pair.kind]
    w, l = pair.w, params.spice_length(pair.l)
    source_a, source_b = ("s", "s") if pair.sources == "joined" else ("s_a", "s_b")
    lines = [f"* {pair.name}: {header}", f".subckt {pair.name} {' '.join(ports(pair.kind, pair.sources))}"]
    for letter, source in (("a", source_a), ("b", source_b)):
        lines.append(f"X{letter.upper()} d_{letter} g_{letter} {source} {body} {model} "
                     f"w={params.spice_length(fingers * w)} l={l} ng={fingers} m=1")

    # Each dummy is a finger with every terminal on the body, which the
    # extraction finds and LVS drops as shorted.
    if dummies:
        lines.append(f"XD {body} {body} {body} {body} {model} "
                     f"w={params.spice_length(dummies * w)} l={l} ng={dummies} m=1")
    lines += [f".ends {pair.name}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Riser:
    """A Metal2 wire from a strip or gate pad to its net's track on one side of a row."""
    x: int
    net: str
    side: int           # 1 above the row, -1 below
    start: int          # y where it leaves the device, from the row's Activ base


def side_nets(sources):
    """Nets of the tracks above and below a row, from the row outwards."""
    source_a, source_b = ("s", "s") if sources == "joined" else ("s_a", "s_b")
    return {1: ("g_a", "d_a", source_b), -1: ("g_b", "d_b", source_a)}


def track_span(base, w, side, index):
    """Lower and upper y of the index-th track from a row on one side."""
    offset = TRACK_START + index * (TRACK + TRACK_GAP)
    if side > 0:
        return base + w + offset, base + w + offset + TRACK
    return base - offset - TRACK, base - offset


def link_nets(rows, sources):
    """Link nets on the left and on the right, from the outside inwards."""
    nets = side_nets(sources)
    left, right = [], []
    if sources == "joined":
        left.append("s")
        right.append("s")
    if rows > 1:
        left += [net for net in nets[-1] if net != "s"]
        right += [net for net in nets[1] if net != "s"]
    return left, right


@dataclasses.dataclass
class Outline:
    """Where the rows and links of a pair go inside its ring opening."""
    w: int
    rows: int
    sources: str
    row_width: int      # from the first island's left edge to the last one's right edge

    def __post_init__(self):
        self.left_links, self.right_links = link_nets(self.rows, self.sources)
        self.row_left = RING_CLEARANCE + len(self.left_links) * LINK_PITCH
        self.row_right = self.row_left + self.row_width
        self.opening_w = self.row_right + len(self.right_links) * LINK_PITCH + RING_CLEARANCE
        self.row_pitch = self.w + 2 * SIDE_HEIGHT + TRACK_GAP
        self.opening_h = RING_CLEARANCE + self.rows * self.row_pitch - TRACK_GAP + RING_CLEARANCE

    def base(self, row):
        """y of a row's Activ base."""
        return RING_CLEARANCE + SIDE_HEIGHT + row * self.row_pitch

    def link_x(self, side, index):
        """Centre of the index-th link from the outside, on the left (-1) or right (1)."""
        if side < 0:
            return RING_CLEARANCE + index * LINK_PITCH + STRIP // 2
        return self.opening_w - RING_CLEARANCE - index * LINK_PITCH - STRIP // 2

    def tracks(self):
        """(net, row, side, y1, y2) of every track."""
        found = []
        for row in range(self.rows):
            for side, nets in side_nets(self.sources).items():
                for index, net in enumerate(nets):
                    found.append((net, row, side) + track_span(self.base(row), self.w, side, index))
        return found


def draw_outline(canvas, cells, layout, outline, kind, risers):
    """Tracks, risers, links, ring, well and labels of a pair whose devices are placed."""
    from .guard_ring import GuardRing

    half = STRIP // 2
    tracks = outline.tracks()
    left, right = 0, outline.opening_w

    # tracks
    for net, row, side, y1, y2 in tracks:
        canvas.box("Metal3", left, y1, right, y2)

    # risers
    for row, riser in risers:
        base = outline.base(row)
        found = [track for track in tracks if track[0] == riser.net and track[1] == row and track[2] == riser.side]
        if len(found) != 1:
            raise RuntimeError(f"{canvas.cell.name}: no track {riser.net} on side {riser.side} of row {row}")
        _, _, _, y1, y2 = found[0]
        start = base + riser.start
        low, high = (start, y2) if riser.side > 0 else (y1, start)
        canvas.box("Metal2", riser.x - half, low, riser.x + half, high)
        canvas.vias("Via2", riser.x - half, y1, riser.x + half, y2)

    # links
    for side, nets in ((-1, outline.left_links), (1, outline.right_links)):
        for index, net in enumerate(nets):
            x = outline.link_x(side, index)
            spans = [(y1, y2) for name, _, _, y1, y2 in tracks if name == net]
            canvas.box("Metal2", x - half, min(y1 for y1, _ in spans), x + half, max(y2 for _, y2 in spans))
            for y1, y2 in spans:
                canvas.vias("Via2", x - half, y1, x + half, y2)

    # ring and well
    _, tie, body = KINDS[kind]
    ring = GuardRing.parse({"w": params.name_length(outline.opening_w), "h": params.name_length(outline.opening_h),
                            "kind": tie, "width": params.name_length(RING_WIDTH)})
    canvas.place(cells.get(layout, ring), 0, 0)
    if kind == "pmos":
        well = RING_WIDTH + pdk.rule("NW.e")
        canvas.box("NWell", -well, -well, outline.opening_w + well, outline.opening_h + well)

    # labels on the lowest track of each net, and the body on the ring
    middle = pdk.snap_down(outline.opening_w // 2)
    labelled = set()
    for net, row, side, y1, y2 in sorted(tracks, key=lambda track: track[3]):
        if net not in labelled:
            canvas.label("Metal3", net, middle, (y1 + y2) // 2)
            labelled.add(net)
    canvas.box("Metal1", middle - RING_WIDTH, -RING_WIDTH, middle + RING_WIDTH, 0)
    canvas.label("Metal1", body, middle, -RING_WIDTH // 2)


def dummy_island(canvas, x, base, w, strips, finger, island, ring_x):
    """A dummy finger whose gate and strips are tied to the ring on Metal1 above and below the row."""
    half = STRIP // 2
    middle = pdk.snap_down((finger[0] + finger[1]) // 2)
    for side in (1, -1):
        head = side_box(base, w, side, HEAD_LOW, HEAD_HIGH)
        canvas.box("GatPoly", x, head[0], x + island, head[1])
        contact = side_box(base, w, side, CONTACT_LOW, CONTACT_LOW + pdk.CONTACT_SIZE)
        canvas.contacts(x + middle - pdk.CONTACT_SIZE // 2, contact[0], x + middle + pdk.CONTACT_SIZE // 2, contact[1])
        line = side_box(base, w, side, PAD_LOW, PAD_HIGH)
        edge = side_box(base, w, side, 0, PAD_HIGH)
        for centre in strips:
            canvas.box("Metal1", x + centre - half, edge[0], x + centre + half, edge[1])
        inner = x + (strips[-1] + half if ring_x < x else strips[0] - half)
        canvas.box("Metal1", min(ring_x, inner), line[0], max(ring_x, inner), line[1])


def side_box(base, w, side, low, high):
    """y1, y2 of a band low to high past the Activ's edge on one side."""
    if side > 0:
        return base + w + low, base + w + high
    return base - high, base - low


def gate_pad(canvas, x, base, w, side, finger_edge, head_edges):
    """Poly head, contacts and Metal1 pad of a gate, with Via1 up to its riser at x."""
    half = STRIP // 2
    head = side_box(base, w, side, HEAD_LOW, HEAD_HIGH)
    canvas.box("GatPoly", min(head_edges[0], finger_edge[0]), head[0], max(head_edges[1], finger_edge[1]), head[1])
    contact = side_box(base, w, side, CONTACT_LOW, CONTACT_LOW + pdk.CONTACT_SIZE)
    canvas.contacts(x - pdk.CONTACT_SIZE // 2, contact[0], x + pdk.CONTACT_SIZE // 2, contact[1])
    pad = side_box(base, w, side, PAD_LOW, PAD_HIGH)
    canvas.box("Metal1", x - half, pad[0], x + half, pad[1])
    canvas.vias("Via1", x - half, pad[0], x + half, pad[1])
    return pad
