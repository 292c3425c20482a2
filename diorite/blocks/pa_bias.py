# ------------------------------------------------------------------------------
# pa_bias.py    replica-loop bias network of the PA driver
# ------------------------------------------------------------------------------
"""Two rows in one ptap ring, with a routing channel between them:

    upper row             Miller cap      PMOS row in an ntap ring:
                                          XSsecond XMsecond XMgate XSgate XSleft input pair | XSright  aux
    channel               one Metal3 track per net
    lower row             zero XNdecouple mirror load pair XNfirst_off XNsecond XNcascode  reference | sense  pull-downs

The comparator's input and load pairs are common-centroid library cells. The
input pair is centred on x = 0, and the switch pair XSleft and XSright and
the two resistor arrays lie mirror-wise about that axis, so the sense wire
from each array to its switch has the same length, width and vias. PMOS
terminals drop to the channel on Metal2 and the input pair's ports on Metal4,
everything in the lower row rises on Metal4, and a via is placed only where a
drop meets its own track. vdd enters at the bottom edge on the axis and
splits there into one feed per array.

The Miller capacitor lies on Metal5 and TopMetal1 left of the PMOS row, away
from the comparator pair, and both its plates come down to the channel on
Metal5.
"""

import dataclasses
from pathlib import Path

from .. import cells as library
from .. import params, pdk
from ..canvas import Canvas, DrawingError
from ..cells import kit
from ..cells.guard_ring import GuardRing

PORTS = ["iref", "en_main", "en_aux", "rail_main", "rail_aux", "replica_drain", "vdd", "vss"]

MIRROR    = "mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k"
SENSE     = "rppd_array_w1u_l2600n_n40_parallel_d1"
REFERENCE = "rppd_array_w1u_l2600n_n5_parallel_d1"
ZERO      = "rppd_array_w1u_l14u_n1_parallel_d1"
COMPENSATE = "cmim_array_w12250n_l12250n_nx6_ny1"
INPUT_PAIR = "pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate"
LOAD_PAIR  = "pair_common_centroid_nmos_w7500n_l6u_units2_ABBA_d1_joined"

# Mirror ports and the nets they meet, in the schematic's order
MIRROR_NETS = {"in": "iref", "out1": "sink_reference", "out2": "sink_gate", "out3": "sink_aux"}
ARRAY_PORTS = ["a", "b", "vss"]
ZERO_NETS = {"a": "compensate", "b": "first"}
CAP_NETS = {"top": "compensate", "bottom": "rail_main"}

# Pair ports and their nets, A's and B's counterparts side by side
INPUT_NETS = {"s_a": "source_left", "s_b": "source_right", "d_a": "first", "d_b": "load",
              "g_a": "sink_gate", "g_b": "sink_gate"}
LOAD_NETS = {"g_a": "load", "g_b": "load", "d_a": "load", "d_b": "first"}

# Edge where each port's track ends
PORT_EDGES = {"iref": "left", "en_main": "right", "en_aux": "right", "rail_main": "right", "rail_aux": "right"}


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    w: int
    l: int
    ng: int
    drain: str
    gate: str
    source: str

    @property
    def finger(self):
        return self.w // self.ng


def _pmos(name, w, l, ng, drain, gate, source):
    return Transistor(name, "pmos", w, l, ng, drain, gate, source)


def _nmos(name, w, l, ng, drain, gate, source):
    return Transistor(name, "nmos", w, l, ng, drain, gate, source)


# ------------------------------------------------------------------------------
# Devices, nm
# ------------------------------------------------------------------------------

#                     name           w       l      ng  drain            gate          source
COMPARATOR = [
    _pmos("XMgate",       120000, 1000,  12, "sink_gate",      "sink_gate",  "source_gate"),
]
SWITCHES = [
    _pmos("XSgate",       80000,  130,   8,  "reference",      "en_main_b",  "source_gate"),
    _pmos("XSleft",       80000,  130,   8,  "reference",      "en_main_b",  "source_left"),
    _pmos("XSright",      80000,  130,   8,  "replica_drain",  "en_main_b",  "source_right"),
]
SECOND_STAGE = [
    _pmos("XSsecond",     80000,  130,   8,  "replica_drain",  "en_main_b",  "source_second"),
    _pmos("XMsecond",     280000, 1000,  28, "rail_main",      "sink_gate",  "source_second"),
]
AUXILIARY = [
    _pmos("XSaux",        16000,  130,   2,  "aux_supply",     "en_aux_b",   "vdd"),
    _pmos("XPaux_in",     32000,  1000,  4,  "sink_aux",       "sink_aux",   "aux_supply"),
    _pmos("XPaux_out",    16000,  1000,  2,  "rail_aux",       "sink_aux",   "aux_supply"),
    _pmos("XPinv_main",   2000,   130,   1,  "en_main_b",      "en_main",    "vdd"),
    _pmos("XPinv_aux",    2000,   130,   1,  "en_aux_b",       "en_aux",     "vdd"),
]
DECOUPLING = [
    _nmos("XNdecouple",   20000,  10000, 2,  "vss",            "iref",       "vss"),
    _nmos("XNdecouple_aux", 10000, 5000, 2,  "vss",            "rail_aux",   "vss"),
]
FIRST_OFF = [
    _nmos("XNfirst_off",  2000,   130,   1,  "first",          "en_main_b",  "vss"),
]
SECOND_SINK = [
    _nmos("XNsecond",     35000,  6000,  4,  "rail_main",      "first",      "vss"),
]
CASCODE = [
    _nmos("XNcascode",    160000, 500,   16, "reference",      "rail_main",  "sink_reference"),
]
PULL_DOWNS = [
    _nmos("XNmain_off",   2000,   130,   1,  "rail_main",     "en_main_b",  "vss"),
    _nmos("XNaux",        8000,   130,   4,  "rail_aux",      "rail_aux",   "vss"),
    _nmos("XNaux_off",    1000,   130,   1,  "rail_aux",      "en_aux_b",   "vss"),
    _nmos("XNinv_main",   1000,   130,   1,  "en_main_b",     "en_main",    "vss"),
    _nmos("XNinv_aux",    1000,   130,   1,  "en_aux_b",      "en_aux",     "vss"),
]
TRANSISTORS = (COMPARATOR + SWITCHES + SECOND_STAGE + AUXILIARY + DECOUPLING + FIRST_OFF
               + SECOND_SINK + CASCODE + PULL_DOWNS)

# ------------------------------------------------------------------------------
# Currents, mA
# ------------------------------------------------------------------------------
# The sense array carries the replica's 2.84 mA, one comparator branch and
# the second stage's 233 uA, the reference array the mirror's 200 uA and two
# branches. Every other wire carries a comparator branch of 100 uA or less,
# or the second stage's current.

SENSE_MA     = 3.2
REFERENCE_MA = 0.4
BRANCH_MA    = 0.1
SECOND_MA    = 0.25
SUPPLY_MA    = SENSE_MA + REFERENCE_MA + BRANCH_MA
GROUND_MA    = 7 * BRANCH_MA + SECOND_MA

# Each vdd feed is drawn with a width in proportion to its array's current,
# so both feeds add the same fraction to their array's drop and the ratio
# that the comparator sees is kept.
SENSE_UNITS     = 40
REFERENCE_UNITS = 5

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
# Heights are taken from y = 0 at the inner lower edge of the ptap ring.

STRIP            = 290                    # strip stack, drop and pad width
STRAP_START      = pdk.rule("Gat.c")
STRAP_HEIGHT     = pdk.CONTACT_SIZE + 2 * pdk.rule("Cnt.d")
BAR_OFFSET       = STRAP_START + pdk.rule("Cnt.d")
BAR_HEIGHT       = pdk.CONTACT_SIZE
PAD_OFFSET       = BAR_OFFSET + BAR_HEIGHT // 2 - STRIP // 2
GATE_STEP        = 510                    # gate drop past the last strip
DEVICE_GAP       = 500
SWITCH_GAP       = 1000
CELL_GAP         = 1500
LIFT_GAP         = 300
LIFT             = 500

RING_WIDTH       = 600
RING_GAP         = 600
WELL_GAP         = 1000

GROUND_TOP       = 1200                   # vss bus over the ring's lower edge
LOAD_TAB         = 2000
SOURCE_DROP      = 2000                   # input pair's source drops, wide against their drop
PAIR_DROP_START  = 1000                   # least distance of a pair's drop from the axis
NMOS_BASE        = 2800
CELL_BASE        = 1500

TRACK            = 400
TRACK_GAP        = pdk.rule("Mn.e")
CHANNEL_GAP      = 600

SUPPLY_WIDTH     = 4000
SUPPLY_METALS    = ("Metal3", "Metal4")
FEED_BASE        = 1500
STUB             = 1000
REFERENCE_FEED   = 1000
SENSE_FEED       = pdk.snap_up(REFERENCE_FEED * SENSE_UNITS / REFERENCE_UNITS)
STRAP_SPLIT      = pdk.rule("Mn.e")
BRANCH_WIDTH     = 1000
KELVIN           = 500
KELVIN_OFFSET    = 1000
OUTLET_OFFSET    = 2500
REFERENCE_OUTLET = 800
REPLICA_OUTLET   = 3000
REPLICA_WIDTH    = 8000
SECOND_OUTLET    = 800

CAP_INSET        = 1000                   # TopVia1 pad from the ring's inner left edge
CAP_GAP          = 1000                   # Metal5 from the pad to the lower plate
CAP_DROP         = 400                    # Metal5 drop from a plate to its track
CAP_LEG          = 2100                   # TopMetal1 leg from the upper plate to the pad
TV1_WIDTH        = pdk.rule("TV1.a")
TV1_COLUMN       = 3 * pdk.rule("TV1.a")  # two TopVia1 one above the other
ZERO_SPLIT       = 250                    # drop offset from the zero resistor's bus centre


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Drop:
    x: int
    width: int
    side: str           # "above" lands on Metal2 or Metal5, "below" on Metal4 or Metal5
    start: int = 0      # y where the drop leaves its device
    metal: str = ""
    foot: tuple = ()    # (via, y1, y2) joining the drop to the port it leaves


@dataclasses.dataclass
class Track:
    name: str
    width: int = TRACK
    current_ma: float = BRANCH_MA
    edge: str = ""      # "left" or "right" for a port track
    drops: list = dataclasses.field(default_factory=list)
    low: int = 0

    @property
    def high(self):
        return self.low + self.width

    def span(self, left, right):
        if not self.drops:
            raise DrawingError(f"pa_bias: track {self.name} has no drops")
        x1 = min(drop.x - drop.width // 2 for drop in self.drops)
        x2 = max(drop.x + drop.width // 2 for drop in self.drops)
        if self.edge == "left":
            x1 = left
        elif self.edge == "right":
            x2 = right
        return x1, x2


# Tracks that share a row, so that the drops of the two sides match in length
PAIRED_ROWS = [("reference_sense", "replica_sense"), ("source_left", "source_right")]


def pack_rows(tracks, left, right):
    """Rows of track names, bottom first; a row holds tracks whose spans keep TRACK_GAP apart."""
    rows = [list(pair) for pair in PAIRED_ROWS]
    paired = {name for pair in PAIRED_ROWS for name in pair}
    for row in rows:
        spans = sorted(tracks[name].span(left, right) for name in row)
        for first, second in zip(spans, spans[1:]):
            if second[0] < first[1] + TRACK_GAP:
                raise DrawingError(f"pa_bias: the paired tracks {', '.join(row)} overlap")
    ends = []
    for name in sorted((name for name in tracks if name not in paired),
                       key=lambda name: tracks[name].span(left, right)):
        x1, x2 = tracks[name].span(left, right)
        for index, end in enumerate(ends):
            if x1 >= end + TRACK_GAP:
                rows[len(PAIRED_ROWS) + index].append(name)
                ends[index] = x2
                break
        else:
            rows.append([name])
            ends.append(x2)
    return rows


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

class PaBias:
    name = "pa_bias"

    def __init__(self, root):
        self.root = Path(root)

    def draw(self, layout, cells):
        cell = layout.create_cell(self.name)
        self.layout, self.canvas, self.tracks = layout, Canvas(layout, cell), {}
        canvas = self.canvas

        cores = {device.name: self._core(device) for device in TRANSISTORS}
        mirror = cells.get(layout, library.from_name(MIRROR))
        sense = cells.get(layout, library.from_name(SENSE))
        reference = cells.get(layout, library.from_name(REFERENCE))
        zero = cells.get(layout, library.from_name(ZERO))
        cap = cells.get(layout, library.from_name(COMPENSATE))
        inputs = cells.get(layout, library.from_name(INPUT_PAIR))
        loads = cells.get(layout, library.from_name(LOAD_PAIR))
        for child, ports in ((mirror, list(MIRROR_NETS) + ["vss"]), (sense, ARRAY_PORTS),
                             (reference, ARRAY_PORTS), (zero, ARRAY_PORTS), (cap, list(CAP_NETS)),
                             (inputs, list(INPUT_NETS) + ["vdd"]), (loads, list(LOAD_NETS) + ["s", "vss"])):
            found = {text.string for text, _ in _labels(layout, child)}
            missing = [port for port in ports if port not in found]
            if missing:
                raise DrawingError(f"{self.name}: {child.name} has no label {', '.join(missing)}")

        # x of both rows about the switch axis
        upper = self._place_upper(cores, inputs)
        for item in upper:
            if "device" in item:
                self._upper_drops(item, cores)
        arrays = self._place_arrays(sense, reference)
        left_group = self._place_lower(cores, [zero] + DECOUPLING + [mirror, loads] + FIRST_OFF + SECOND_SINK
                                       + CASCODE, arrays["reference"]["left"] - CELL_GAP, -1)
        right_group = self._place_lower(cores, PULL_DOWNS, arrays["sense"]["right"] + CELL_GAP, 1)

        # outline
        ntap_left = min(item["left"] for item in upper) - RING_GAP
        ntap_right = max(item["right"] for item in upper) + RING_GAP
        well = RING_WIDTH + pdk.rule("NW.e")
        lower = left_group + right_group + list(arrays.values())
        left = min(min(item["left"] for item in lower), ntap_left - well) - WELL_GAP
        right = max(max(item["right"] for item in lower), ntap_right + well) + WELL_GAP
        edge_left, edge_right = left - RING_WIDTH, right + RING_WIDTH

        # lower row
        tops = [self._draw_lower(item, cores) for item in left_group + right_group]
        _check_current("vss bus", ("Metal2", "Metal3"), GROUND_TOP + RING_WIDTH, GROUND_MA)
        canvas.stack(("Metal2", "Metal3"), edge_left, -RING_WIDTH, edge_right, GROUND_TOP)
        canvas.vias("Via1", edge_left, -RING_WIDTH, edge_right, 0)

        # arrays, straps, feeds and outlets
        array_base = FEED_BASE + SENSE_FEED + STUB
        for item in arrays.values():
            item["y"] = array_base - item["a"].bottom
            canvas.place(item["cell"], item["x"], item["y"])
            self._tie_ring(item)
        strap_top = max(item["y"] + item["b"].top for item in arrays.values())
        for item in arrays.values():
            self._strap(item, strap_top)
        self._feeds(arrays, array_base)
        self._outlets(arrays, strap_top, edge_right)
        tops += [strap_top] + [item["y"] + item["box"].top for item in arrays.values()]

        # channel
        tie = Drop(ntap_right + RING_WIDTH // 2, STRIP, "above")
        self._drop("vdd", tie)
        channel_bottom = max(tops) + CHANNEL_GAP
        self._supply_branch()
        pair = [item for item in upper if "cell" in item][0]
        self._pair_drops(pair)
        compensation = self._place_cap(cap, left)
        for name in ("rail_main", "source_second", "replica_feed"):
            self.tracks[name].current_ma = SECOND_MA
        for name, edge in PORT_EDGES.items():
            self.tracks[name].edge = edge
        low = channel_bottom
        for row in pack_rows(self.tracks, edge_left, edge_right):
            for name in row:
                self.tracks[name].low = low
            low += max(self.tracks[name].width for name in row) + TRACK_GAP
        channel_top = low - TRACK_GAP

        # compensation capacitor over the second stage
        plate_top = self._draw_cap(compensation, channel_top + CHANNEL_GAP)

        # PMOS row in its ntap ring and NWell
        ntap_outer = channel_top + CHANNEL_GAP + pdk.rule("NW.e")
        ntap_bottom = ntap_outer + RING_WIDTH
        pmos_base = ntap_bottom + RING_GAP + PAD_OFFSET + STRIP
        for item in upper:
            if "device" in item:
                self._draw_upper(item, cores, pmos_base)
        pair_top = self._draw_pair(pair, ntap_bottom)
        ntap_top = max(pmos_base + max(item["device"].finger for item in upper if "device" in item),
                       pair_top) + RING_GAP
        ntap = GuardRing.parse({
            "w": params.name_length(ntap_right - ntap_left), "h": params.name_length(ntap_top - ntap_bottom),
            "kind": "ntap", "width": params.name_length(RING_WIDTH)})
        canvas.place(cells.get(layout, ntap), ntap_left, ntap_bottom)
        canvas.box("NWell", ntap_left - well, ntap_bottom - well, ntap_right + well, ntap_top + well)
        tie.start = ntap_bottom
        canvas.box("Metal2", tie.x - STRIP // 2, ntap_outer, tie.x + STRIP // 2, ntap_bottom)
        canvas.vias("Via1", tie.x - STRIP // 2, ntap_outer, tie.x + STRIP // 2, ntap_bottom)

        # tracks and drops
        self._draw_channel(edge_left, edge_right)

        # ptap ring
        ptap_top = max(ntap_top + well, plate_top) + WELL_GAP
        ptap = GuardRing.parse({
            "w": params.name_length(right - left), "h": params.name_length(ptap_top),
            "kind": "ptap", "width": params.name_length(RING_WIDTH)})
        canvas.place(cells.get(layout, ptap), left, 0)

        # port labels
        for name, track in self.tracks.items():
            if track.edge:
                x = edge_left + RING_WIDTH // 2 if track.edge == "left" else edge_right - RING_WIDTH // 2
                canvas.label("Metal3", name, x, (track.low + track.high) // 2)
        canvas.label("Metal5", "replica_drain", edge_right - RING_WIDTH // 2, strap_top - REPLICA_WIDTH // 2)
        canvas.label("Metal4", "vdd", 0, -RING_WIDTH // 2)
        # vss is marked where the auxiliary diode's sources meet the bus,
        # because rail_aux is referred to that point.
        diode = [item for item in right_group if item["device"].name == "XNaux"][0]
        strips = cores["XNaux"]["strips"]
        canvas.label("Metal2", "vss", diode["x"] + strips[len(strips) // 2], -RING_WIDTH // 2)
        return cell

    # --------------------------------------------------------------------------
    # Device cores
    # --------------------------------------------------------------------------

    def _core(self, device):
        """The kit's PCell, with its strip centres and finger edges."""
        owner = f"{self.name}: {device.name}"
        core = kit.mos(self.layout, device.kind, device.w, device.l, device.ng, owner)
        strips, fingers, width = kit.mos_shapes(self.layout, core, device.finger, device.ng, owner)
        return {"cell": core, "strips": strips, "fingers": fingers, "width": width, "gate": strips[-1] + GATE_STEP}

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def _place_upper(self, cores, inputs):
        """PMOS row items, each with its Activ origin x and footprint, the input pair centred on the axis."""
        def item(device, x):
            return {"device": device, "x": x, "left": x, "right": x + cores[device.name]["gate"] + STRIP // 2}

        def centred(device, centre):
            width = cores[device.name]["width"]
            if width % (2 * pdk.GRID):
                raise DrawingError(f"{self.name}: {device.name} is {width} nm wide, so its centre is off the grid")
            return item(device, centre - width // 2)

        by_name = {device.name: device for device in COMPARATOR + SWITCHES}

        # input pair on the axis
        box = inputs.bbox()
        if (box.left + box.right) % (2 * pdk.GRID):
            raise DrawingError(f"{self.name}: {inputs.name} is {box.width()} nm wide, so its centre is off the grid")
        x = -(box.left + box.right) // 2
        placed = [{"cell": inputs, "x": x, "left": x + box.left, "right": x + box.right}]

        # switch pair, mirror-wise about the axis
        switch = centred(by_name["XSleft"], 0)
        distance = placed[0]["right"] + DEVICE_GAP - switch["left"]
        placed.insert(0, centred(by_name["XSleft"], -distance))
        placed.append(centred(by_name["XSright"], distance))
        for name in ("XSgate", "XMgate"):
            outer = item(by_name[name], 0)["right"]
            placed.insert(0, item(by_name[name], placed[0]["left"] - DEVICE_GAP - outer))

        # second stage to the left
        for device in reversed(SECOND_STAGE):
            outer = item(device, 0)["right"]
            placed.insert(0, item(device, placed[0]["left"] - DEVICE_GAP - outer))

        # auxiliary devices to the right
        for device in AUXILIARY:
            placed.append(item(device, placed[-1]["right"] + DEVICE_GAP))
        return placed

    def _place_arrays(self, sense, reference):
        """Both arrays with their bus centres mirror-wise about the axis."""
        arrays = {}
        for role, child in (("sense", sense), ("reference", reference)):
            low, high = _port_box(self.layout, child, "a"), _port_box(self.layout, child, "b")
            centre = (low.left + low.right) // 2
            if (high.left + high.right) // 2 != centre:
                raise DrawingError(f"{self.name}: the buses of {child.name} are not centred on each other")
            arrays[role] = {"cell": child, "a": low, "b": high, "centre": centre, "box": child.bbox()}
        sense_reach = arrays["sense"]["centre"] - arrays["sense"]["box"].left
        reference_reach = arrays["reference"]["box"].right - arrays["reference"]["centre"]
        offset = pdk.snap_up((sense_reach + reference_reach + CELL_GAP) / 2)
        for role, side in (("sense", 1), ("reference", -1)):
            item = arrays[role]
            item["x"] = side * offset - item["centre"]
            item["left"], item["right"] = item["x"] + item["box"].left, item["x"] + item["box"].right
        return arrays

    def _place_lower(self, cores, members, anchor, direction):
        """Lower row items from the anchor outwards: devices as Transistors, library cells as cells."""
        items = []
        cursor = anchor
        for member in (members if direction > 0 else reversed(members)):
            if isinstance(member, Transistor):
                low, high = 0, cores[member.name]["gate"] + STRIP // 2
            else:
                low, high = member.bbox().left, member.bbox().right
            x = cursor - low if direction > 0 else cursor - high
            key = "device" if isinstance(member, Transistor) else "cell"
            items.append({key: member, "x": x, "left": x + low, "right": x + high})
            cursor = items[-1]["right"] + CELL_GAP if direction > 0 else items[-1]["left"] - CELL_GAP
        return items

    # --------------------------------------------------------------------------
    # Lower row
    # --------------------------------------------------------------------------

    def _draw_lower(self, item, cores):
        """Draws one lower item and returns its top edge."""
        if "cell" in item:
            draw = {ZERO: self._draw_zero, MIRROR: self._draw_mirror, LOAD_PAIR: self._draw_load_pair}
            return draw[item["cell"].name](item)

        canvas = self.canvas
        device, core = item["device"], cores[item["device"].name]
        x0, y0, finger = item["x"], NMOS_BASE, item["device"].finger
        half = STRIP // 2
        canvas.place(core["cell"], x0, y0)
        lift = y0 + finger + PAD_OFFSET + STRIP + LIFT_GAP

        # strips on vss down, the others up
        for index, centre in enumerate(core["strips"]):
            x = x0 + centre
            net = device.drain if index % 2 else device.source
            canvas.stack(("Metal1", "Metal2"), x - half, y0, x + half, y0 + finger)
            if net == "vss":
                canvas.box("Metal2", x - half, 0, x + half, y0)
            else:
                canvas.box("Metal2", x - half, y0, x + half, lift + LIFT)
                self._lift(x, lift)
                self._drop(_sense_track(device, net), Drop(x, STRIP, "below", lift))

        # gate
        gate = x0 + core["gate"]
        self._gate_strap(core, x0, y0 + finger + STRAP_START, y0 + finger + BAR_OFFSET)
        pad_low = y0 + finger + PAD_OFFSET
        canvas.box("Metal1", gate - half, pad_low, gate + half, pad_low + STRIP)
        canvas.vias("Via1", gate - half, pad_low, gate + half, pad_low + STRIP)
        canvas.box("Metal2", gate - half, pad_low, gate + half, lift + LIFT)
        self._lift(gate, lift)
        self._drop(device.gate, Drop(gate, STRIP, "below", lift))
        return lift + LIFT

    def _draw_mirror(self, item):
        """The reference mirror: a drop from each drain track, and its vss bar joined to the bus."""
        canvas, child = self.canvas, item["cell"]
        y = CELL_BASE - child.bbox().bottom
        canvas.place(child, item["x"], y)
        middle = item["x"] + (child.bbox().left + child.bbox().right) // 2
        for index, (port, net) in enumerate(MIRROR_NETS.items()):
            box = _port_box(self.layout, child, port)
            if _port_metal(self.layout, child, port) != "Metal3":
                raise DrawingError(f"{self.name}: {child.name} labels {port} off Metal3")
            x = middle + (2 * index - len(MIRROR_NETS) + 1) * GATE_STEP
            if not item["x"] + box.left + STRIP // 2 <= x <= item["x"] + box.right - STRIP // 2:
                raise DrawingError(f"{self.name}: the {port} track of {child.name} is too short for its drop")
            foot = ("Via3", y + box.bottom, y + box.top)
            self._drop(net, Drop(x, STRIP, "below", y + box.bottom, foot=foot))
        bar = _port_box(self.layout, child, "vss")
        if _port_metal(self.layout, child, "vss") != "Metal3":
            raise DrawingError(f"{self.name}: {child.name} labels vss off Metal3")
        canvas.box("Metal3", item["x"] + bar.left, 0, item["x"] + bar.right, y + bar.top)
        return y + child.bbox().top

    def _draw_zero(self, item):
        """The zero resistor: a drop from each bus, side by side, and its ring tied to the block's."""
        canvas, child, half = self.canvas, item["cell"], STRIP // 2
        item["y"] = y = CELL_BASE - child.bbox().bottom
        canvas.place(child, item["x"], y)
        self._tie_ring(item)
        for side, (port, net) in zip((-1, 1), ZERO_NETS.items()):
            box = _port_box(self.layout, child, port)
            if _port_metal(self.layout, child, port) != "Metal2":
                raise DrawingError(f"{self.name}: {child.name} labels {port} off Metal2")
            x = item["x"] + (box.left + box.right) // 2 + side * ZERO_SPLIT
            if not item["x"] + box.left <= x - half and x + half <= item["x"] + box.right:
                raise DrawingError(f"{self.name}: the {port} bus of {child.name} is too narrow for two drops")
            y1 = y + box.bottom
            self._lift(x, y1, box.height())
            self._drop(net, Drop(x, STRIP, "below", y1))
        return y + child.bbox().top

    def _draw_load_pair(self, item):
        """The load pair: a drop from each gate and drain track, its sources tied to the bus at the centre.

        A's sources meet the lower s track and B's the upper one. A Metal4
        strap at the centre ties both tracks to the bus, so each device's
        current reaches vss by its own short way and the comparator's offset
        is not moved by the ring of links at the cell's ends.
        """
        canvas, child, half = self.canvas, item["cell"], LOAD_TAB // 2
        item["y"] = y = CELL_BASE - child.bbox().bottom
        canvas.place(child, item["x"], y)
        self._tie_ring(item)
        middle = item["x"] + pdk.snap_down((child.bbox().left + child.bbox().right) // 2)

        # drops beside the strap, A's left and B's right
        for index, (port, net) in enumerate(LOAD_NETS.items()):
            box = _port_box(self.layout, child, port)
            if _port_metal(self.layout, child, port) != "Metal3":
                raise DrawingError(f"{self.name}: {child.name} labels {port} off Metal3")
            side = -1 if port.endswith("_a") else 1
            x = middle + side * (half + TRACK_GAP + STRIP // 2 + (index // 2) * GATE_STEP)
            foot = ("Via3", y + box.bottom, y + box.top)
            self._drop(net, Drop(x, STRIP, "below", y + box.bottom, foot=foot))

        # source strap
        tracks = sorted((y1, y2) for net, _, _, y1, y2 in library.from_name(LOAD_PAIR).outline().tracks()
                        if net == "s")
        if len(tracks) != 2:
            raise DrawingError(f"{self.name}: {child.name} has {len(tracks)} s tracks, not two")
        canvas.box("Metal3", middle - half, 0, middle + half, y + tracks[0][1])
        canvas.box("Metal4", middle - half, 0, middle + half, y + tracks[1][1])
        canvas.vias("Via3", middle - half, 0, middle + half, GROUND_TOP)
        for low, high in tracks:
            canvas.vias("Via3", middle - half, y + low, middle + half, y + high)
        return y + child.bbox().top

    def _lift(self, x, y, height=LIFT):
        """Metal2 to Metal4 at a drop's foot."""
        half = STRIP // 2
        self.canvas.box("Metal3", x - half, y, x + half, y + height)
        self.canvas.vias("Via2", x - half, y, x + half, y + height)
        self.canvas.vias("Via3", x - half, y, x + half, y + height)

    def _gate_strap(self, core, x0, strap_low, bar_low):
        canvas = self.canvas
        fingers = core["fingers"]
        strap_left = min(fingers[0][0], (fingers[0][0] + fingers[-1][1]) // 2 - STRAP_HEIGHT // 2)
        strap_right = max(fingers[-1][1], strap_left + STRAP_HEIGHT)
        canvas.box("GatPoly", x0 + strap_left, strap_low, x0 + strap_right, strap_low + STRAP_HEIGHT)
        inset = pdk.rule("Cnt.d")
        canvas.contacts(x0 + strap_left + inset, bar_low, x0 + strap_right - inset, bar_low + BAR_HEIGHT)
        canvas.box("Metal1", x0 + strap_left, bar_low, x0 + core["gate"] + STRIP // 2, bar_low + BAR_HEIGHT)

    # --------------------------------------------------------------------------
    # Resistor arrays
    # --------------------------------------------------------------------------

    def _tie_ring(self, item):
        """Joins an array's ptap ring to the block's ring at both lower corners on Metal1."""
        outer, width = _ring_outline(self.layout, item["cell"])
        x, y = item["x"], item["y"]
        for x1 in (outer.left, outer.right - width):
            self.canvas.box("Metal1", x + x1, -RING_WIDTH // 2, x + x1 + width, y + outer.bottom + width)

    def _strap(self, item, strap_top):
        """Metal3 and Metal4 over each bus and half the bodies, tied down along the bus."""
        canvas, child, x, y = self.canvas, item["cell"], item["x"], item["y"]
        middle = y + (item["a"].top + item["b"].bottom) // 2
        for port, y1, y2 in (("a", y + item["a"].bottom, pdk.snap_down(middle - STRAP_SPLIT // 2)),
                             ("b", pdk.snap_up(middle + STRAP_SPLIT // 2), strap_top)):
            box, metal = item[port], _port_metal(self.layout, child, port)
            canvas.stack(SUPPLY_METALS, x + box.left, y1, x + box.right, y2)
            if metal == "Metal2":
                canvas.vias("Via2", x + box.left, max(y + box.bottom, y1), x + box.right, min(y + box.top, y2))
            elif metal != "Metal3":
                raise DrawingError(f"{self.name}: {child.name} has its bus {port} on {metal}")
        item["b_low"] = pdk.snap_up(middle + STRAP_SPLIT // 2)

    def _feeds(self, arrays, array_base):
        """vdd from the bottom edge to one point on the axis, and a feed from there to each array.

        The entry crosses the vss bus on Metal4 alone.
        """
        canvas = self.canvas
        feed_top = array_base - STUB
        half = SUPPLY_WIDTH // 2
        canvas.box("Metal4", -half, -RING_WIDTH, half, feed_top)
        canvas.stack(SUPPLY_METALS, -half, FEED_BASE, half, feed_top)
        _check_current("vdd entry", ("Metal4",), SUPPLY_WIDTH, SUPPLY_MA)
        for role, width, current in (("sense", SENSE_FEED, SENSE_MA), ("reference", REFERENCE_FEED, REFERENCE_MA)):
            _check_current(f"{role} feed", SUPPLY_METALS, width, current)
            centre = arrays[role]["x"] + arrays[role]["centre"]
            stub_left, stub_right = centre - width // 2, centre + width // 2
            feed_left, feed_right = (0, stub_right) if centre > 0 else (stub_left, 0)
            canvas.stack(SUPPLY_METALS, feed_left, feed_top - width, feed_right, feed_top)
            canvas.stack(SUPPLY_METALS, stub_left, feed_top - width, stub_right, array_base + STUB // 2)
        if FEED_BASE < GROUND_TOP + TRACK_GAP or feed_top - SENSE_FEED < FEED_BASE:
            raise DrawingError(f"{self.name}: the vdd feeds do not fit between the vss bus and the arrays")

    def _outlets(self, arrays, strap_top, edge_right):
        """A Kelvin wire from each b strap to its switch, and the current's own way out.

        The replica's current leaves on a wide Metal5 line to the right edge,
        so that its drop stays off the sense wire.
        """
        canvas = self.canvas
        start = strap_top - STRIP
        for role, kelvin, side in (("sense", "replica_sense", 1), ("reference", "reference_sense", -1)):
            centre = arrays[role]["x"] + arrays[role]["centre"]
            self._drop(kelvin, Drop(centre - side * KELVIN_OFFSET, KELVIN, "below", start))

        reference = arrays["reference"]["x"] + arrays["reference"]["centre"]
        _check_current("reference outlet", ("Metal4",), REFERENCE_OUTLET, REFERENCE_MA)
        self._drop("reference_feed", Drop(reference - OUTLET_OFFSET, REFERENCE_OUTLET, "below", start))
        self.tracks["reference_feed"].current_ma = REFERENCE_MA

        second = arrays["sense"]["x"] + arrays["sense"]["centre"] + OUTLET_OFFSET
        _check_current("second stage outlet", ("Metal4",), SECOND_OUTLET, SECOND_MA)
        self._drop("replica_feed", Drop(second, SECOND_OUTLET, "below", start))

        outlet = arrays["sense"]["x"] + arrays["sense"]["centre"] + OUTLET_OFFSET
        _check_current("replica_drain line", ("Metal5",), REPLICA_WIDTH, SENSE_MA)
        canvas.box("Metal5", outlet - REPLICA_OUTLET // 2, strap_top - REPLICA_WIDTH, edge_right, strap_top)
        placed = canvas.vias("Via4", outlet - REPLICA_OUTLET // 2, arrays["sense"]["b_low"],
                             outlet + REPLICA_OUTLET // 2, strap_top)
        if placed * pdk.VIA_MA < SENSE_MA:
            raise DrawingError(f"{self.name}: {placed} Via4 carry the replica's current")

    def _supply_branch(self):
        """vdd for the PMOS row, taken off the entry below the feeds on Metal5."""
        half = BRANCH_WIDTH // 2
        self.canvas.vias("Via4", -half, -RING_WIDTH, half, 0)
        self._drop("vdd", Drop(0, BRANCH_WIDTH, "below", -RING_WIDTH, metal="Metal5"))

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------
    # Every port leaves on a Metal4 drop through the pair's ring to the
    # channel. A's drops lie left of the axis and B's mirror-wise right of it,
    # where no Metal4 rises from the lower row.

    def _pair_drops(self, item):
        item["drops"] = {}
        low = PAIR_DROP_START
        for port, net in INPUT_NETS.items():
            width = SOURCE_DROP if port.startswith("s_") else STRIP
            x = self._clear_pair(low, width)
            side = -1 if port.endswith("_a") else 1
            drop = Drop(side * x, width, "above", metal="Metal4")
            self._drop(net, drop)
            item["drops"][port] = drop
            if side > 0:
                low = x + width // 2 + pdk.rule("Mn.e")

    def _clear_pair(self, low, width):
        """The least x from low where drops at x and -x both meet no rising Metal4 or Metal5."""
        return self._clear_x(low + width // 2, width, mirrored=True)

    def _draw_pair(self, item, ntap_bottom):
        """Places the input pair above the ntap ring's lower edge, ties its ring and returns its ring's top."""
        canvas, child = self.canvas, item["cell"]
        ring, width = _ring_outline(self.layout, child, "ntap")
        y = ntap_bottom + RING_GAP - ring.bottom
        canvas.place(child, item["x"], y)
        for x1 in (ring.left, ring.right - width):
            canvas.box("Metal1", item["x"] + x1, ntap_bottom - RING_WIDTH // 2, item["x"] + x1 + width,
                       y + ring.bottom + width)
        for port, drop in item["drops"].items():
            box = _port_box(self.layout, child, port)
            if _port_metal(self.layout, child, port) != "Metal3":
                raise DrawingError(f"{self.name}: {child.name} labels {port} off Metal3")
            if not item["x"] + box.left <= drop.x - drop.width // 2 < drop.x + drop.width // 2 <= item["x"] + box.right:
                raise DrawingError(f"{self.name}: the {port} track of {child.name} is too short for its drop")
            drop.start = y + box.top
            drop.foot = ("Via3", y + box.bottom, y + box.top)
        return y + ring.top

    # --------------------------------------------------------------------------
    # Compensation capacitor
    # --------------------------------------------------------------------------
    # The upper plate leaves on a TopMetal1 leg to a Metal5 pad left of the
    # lower plate. Each plate's drop is placed where no Metal4 rises through
    # the channel, because the drop lands through a Metal4 patch.

    def _place_cap(self, cap, left):
        """Registers both plate drops and returns the capacitor's x and drops."""
        pad = TV1_COLUMN + 2 * pdk.rule("TV1.c")
        pad_x = self._clear_x(left + CAP_INSET + pad // 2, CAP_DROP)
        plate_left = pad_x + pad // 2 + CAP_GAP
        x = plate_left - cap.bbox().left
        plate_right = x + cap.bbox().right
        bottom_x = self._clear_x(plate_left + CAP_DROP, CAP_DROP)
        if bottom_x + CAP_DROP // 2 > plate_right:
            raise DrawingError(f"{self.name}: no clear place for the lower plate's drop")
        drops = {}
        for port, drop_x in (("top", pad_x), ("bottom", bottom_x)):
            drops[port] = Drop(drop_x, CAP_DROP, "above", metal="Metal5")
            self._drop(CAP_NETS[port], drops[port])
        return {"cell": cap, "x": x, "pad": pad, "drops": drops}

    def _draw_cap(self, item, bottom):
        """Places the capacitor from bottom up, joins both plates to their drops and returns its top."""
        canvas, cap = self.canvas, item["cell"]
        y = bottom - cap.bbox().bottom
        canvas.place(cap, item["x"], y)
        plate = cap.bbox().moved(item["x"], y)
        sheet = _port_box(self.layout, cap, "top").moved(item["x"], y)
        if _port_metal(self.layout, cap, "bottom") != "Metal5":
            raise DrawingError(f"{self.name}: {cap.name} labels bottom off Metal5")

        # lower plate
        item["drops"]["bottom"].start = plate.bottom + CAP_DROP

        # upper plate, TopMetal1 leg to the pad
        pad_x, half, middle = item["drops"]["top"].x, item["pad"] // 2, pdk.snap_down(sheet.center().y)
        via_low, via_high = middle - TV1_COLUMN // 2, middle + TV1_COLUMN // 2
        enclosure = pdk.rule("TV1.d")
        canvas.box("TopMetal1", pad_x - TV1_WIDTH // 2 - enclosure, middle - CAP_LEG // 2,
                   sheet.left + CAP_LEG, middle + CAP_LEG // 2)
        pad_low, pad_high = via_low - pdk.rule("TV1.c"), via_high + pdk.rule("TV1.c")
        canvas.box("Metal5", pad_x - half, pad_low, pad_x + half, pad_high)
        placed = canvas.cuts("TopVia1", pad_x - TV1_WIDTH // 2, via_low, pad_x + TV1_WIDTH // 2, via_high,
                             pdk.rule("TV1.a"), pdk.rule("TV1.b"), pdk.rule("TV1.b"), 10 ** 6)
        if placed < 2:
            raise DrawingError(f"{self.name}: {placed} TopVia1 on the upper plate's pad")
        item["drops"]["top"].start = pad_high
        return plate.top

    def _clear_x(self, low, width, mirrored=False):
        """The least x from low where a drop of this width meets no rising Metal4 or Metal5.

        With mirrored, a drop at -x must be clear too, so every blocked span
        also blocks its mirror image.
        """
        gap = pdk.rule("Mn.e")
        blocked = [(drop.x - drop.width // 2 - gap, drop.x + drop.width // 2 + gap)
                   for track in self.tracks.values() for drop in track.drops
                   if drop.side == "below" or drop.metal in ("Metal4", "Metal5")]
        if mirrored:
            blocked += [(-x2, -x1) for x1, x2 in blocked]
        x = pdk.snap_up(low)
        for x1, x2 in sorted(blocked):
            if x - width // 2 < x2 and x1 < x + width // 2:
                x = pdk.snap_up(x2 + width // 2)
        return x

    # --------------------------------------------------------------------------
    # PMOS row
    # --------------------------------------------------------------------------

    def _upper_drops(self, item, cores):
        """Registers the PMOS drops, whose feet are set once the row's height is known."""
        device, core = item["device"], cores[item["device"].name]
        item["drops"] = []
        for index, centre in enumerate(core["strips"]):
            net = device.drain if index % 2 else device.source
            drop = Drop(item["x"] + centre, STRIP, "above")
            self._drop(_sense_track(device, net), drop)
            item["drops"].append((drop, device.finger))
        drop = Drop(item["x"] + core["gate"], STRIP, "above")
        self._drop(device.gate, drop)
        item["drops"].append((drop, -PAD_OFFSET))

    def _draw_upper(self, item, cores, base):
        canvas = self.canvas
        device, core = item["device"], cores[item["device"].name]
        x0, finger, half = item["x"], item["device"].finger, STRIP // 2
        canvas.place(core["cell"], x0, base)
        for drop, offset in item["drops"]:
            drop.start = base + offset
        for centre in core["strips"]:
            canvas.stack(("Metal1", "Metal2"), x0 + centre - half, base, x0 + centre + half, base + finger)
        gate = x0 + core["gate"]
        self._gate_strap(core, x0, base - STRAP_START - STRAP_HEIGHT, base - BAR_OFFSET - BAR_HEIGHT)
        pad_high = base - PAD_OFFSET
        canvas.box("Metal1", gate - half, pad_high - STRIP, gate + half, pad_high)
        canvas.vias("Via1", gate - half, pad_high - STRIP, gate + half, pad_high)

    # --------------------------------------------------------------------------
    # Channel
    # --------------------------------------------------------------------------

    def _drop(self, track, drop):
        drop.metal = drop.metal or ("Metal2" if drop.side == "above" else "Metal4")
        self.tracks.setdefault(track, Track(track)).drops.append(drop)

    def _draw_channel(self, left, right):
        canvas = self.canvas
        for name, track in self.tracks.items():
            _check_current(f"track {name}", ("Metal3",), track.width, track.current_ma)
            x1, x2 = track.span(left, right)
            canvas.box("Metal3", x1, track.low, x2, track.high)
            for drop in track.drops:
                d1, d2 = drop.x - drop.width // 2, drop.x + drop.width // 2
                if drop.side == "above":
                    if drop.start <= track.high:
                        raise DrawingError(f"{self.name}: a drop of {name} starts below its track")
                    canvas.box(drop.metal, d1, track.low, d2, drop.start)
                    if drop.foot:
                        via, y1, y2 = drop.foot
                        canvas.vias(via, d1, y1, d2, y2)
                    if drop.metal == "Metal4":
                        canvas.vias("Via3", d1, track.low, d2, track.high)
                    elif drop.metal == "Metal5":
                        canvas.box("Metal4", d1, track.low, d2, track.high)
                        canvas.vias("Via4", d1, track.low, d2, track.high)
                        canvas.vias("Via3", d1, track.low, d2, track.high)
                    else:
                        canvas.vias("Via2", d1, track.low, d2, track.high)
                    continue
                if drop.start >= track.low:
                    raise DrawingError(f"{self.name}: a drop of {name} starts above its track")
                canvas.box(drop.metal, d1, drop.start, d2, track.high)
                if drop.metal == "Metal5":
                    canvas.box("Metal4", d1, track.low, d2, track.high)
                    canvas.vias("Via4", d1, track.low, d2, track.high)
                if drop.foot:
                    via, y1, y2 = drop.foot
                    canvas.vias(via, d1, y1, d2, y2)
                canvas.vias("Via3", d1, track.low, d2, track.high)


def _sense_track(device, net):
    """XSleft and XSright each take their array's voltage on a wire of their own."""
    if net == "reference":
        return "reference_sense" if device.name == "XSleft" else "reference_feed"
    if net == "replica_drain":
        return "replica_feed" if device.name == "XSsecond" else "replica_sense"
    return net


# ------------------------------------------------------------------------------
# Library cell geometry
# ------------------------------------------------------------------------------

LABEL_METALS = pdk.METALS + ("TopMetal1",)


def _labels(layout, cell):
    """(text, metal) for every text on a metal's text layer in the cell itself."""
    import klayout.db as db

    found = []
    for metal in LABEL_METALS:
        texts = db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal))))
        found += [(text, metal) for text in texts.each()]
    return found


def _port_metal(layout, cell, port):
    metals = {metal for text, metal in _labels(layout, cell) if text.string == port}
    if len(metals) != 1:
        raise DrawingError(f"pa_bias: {cell.name} labels {port} on {sorted(metals) or 'no metal'}")
    return metals.pop()


def _port_box(layout, cell, port):
    """Bounding box of the metal piece that carries the port's label."""
    import klayout.db as db

    metal = _port_metal(layout, cell, port)
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(metal))))
    shapes.merge()
    spots = [text for text, on in _labels(layout, cell) if text.string == port and on == metal]
    pieces = shapes.interacting(db.Region(db.Box(spots[0].bbox()).enlarged(1, 1)))
    if pieces.count() != 1:
        raise DrawingError(f"pa_bias: the label {port} of {cell.name} lies on {pieces.count()} pieces of {metal}")
    return pieces.bbox()


def _ring_outline(layout, cell, kind="ptap"):
    """Outer box and width of the one ring of a kind placed in a library cell."""
    import klayout.db as db

    rings = [instance for instance in cell.each_inst() if instance.cell.name.startswith(f"guard_ring_{kind}_")]
    if len(rings) != 1:
        raise DrawingError(f"pa_bias: {cell.name} holds {len(rings)} {kind} rings, not one")
    ring = GuardRing.from_name(rings[0].cell.name)
    outer = db.Box(-ring.width, -ring.width, ring.w + ring.width, ring.h + ring.width).transformed(rings[0].trans)
    return outer, ring.width


def _check_current(what, metals, width, current_ma):
    rating = sum(pdk.line_current_ma(metal, width) for metal in metals)
    if current_ma > rating:
        raise DrawingError(f"pa_bias: the {what} ({width} nm on {', '.join(metals)}) carries "
                           f"{current_ma} mA, over its {rating:.2f} mA")
