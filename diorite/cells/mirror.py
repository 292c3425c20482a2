# ------------------------------------------------------------------------------
# mirror.py    common-centroid NMOS current mirror with dummies
# ------------------------------------------------------------------------------
"""sg13_lv_nmos current mirror in one row of single-finger units.

Each unit is the kit's nmos PCell with one finger on its own Activ island, so
neighbours of different devices share no diffusion. The units are placed
symmetrically about the row's centre, and every row ends in dummy islands
whose gates and strips are tied to vss. One poly strap joins every gate, and
the input device's drains are tied to it. Drains leave upwards to one Metal3
track per device. With degeneration, each unit's source goes downwards to one
track per device and on to its own rppd segment, whose far end is tied to the
ptap ring.
"""

import dataclasses
import re
from decimal import Decimal, InvalidOperation
from fractions import Fraction

from .. import params, pdk
from . import kit

WIDTH_RANGE   = (1000, 10000)
LENGTH_RANGE  = (500, 5000)
COUNT_RANGE   = (1, 16)
DEVICES_RANGE = (2, 5)
UNITS_MOST    = 48
DUMMY_CHOICES = ("1", "2")
RDEG_RANGE    = (500, 10000)

NAME = re.compile(r"^mirror_w(?P<w>\d+[un])_l(?P<l>\d+[un])_ratio(?P<ratio>[0-9x]+)"
                  r"_d(?P<dummies>\d+)_rdeg(?P<rdeg>\d+k?)$")
_RATIO = re.compile(r"^[0-9]+(x[0-9]+)+$")
_OHMS = re.compile(r"^(\d+(?:\.\d+)?)(k)?$")

# ------------------------------------------------------------------------------
# rppd at the typical corner
# ------------------------------------------------------------------------------
# From libs.tech/ngspice/models/resistors_mod.lib and cornerRES.lib (res_typ):
# R = rsh * l / (w + 12 nm) + 2 * rzspec / w. The subcircuit widens w by 6 nm
# and the r3_cmc model's xw adds another 6 nm, as runs of the model at two
# lengths show. The second term is the two heads' contact resistance. The
# PCell's label counts only the first 6 nm, so it reads about 1 % high.
RPPD_SHEET_OHM   = 260.0
RPPD_WIDTH_GAIN  = 12
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDTH       = 500

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
# Heights of the strap, contact row, Metal1 line and first drain track are
# taken from the Activ's top edge.
STRIP_WIDTH        = 290
ISLAND_GAP         = pdk.rule("Act.b")
STRAP_LOW          = pdk.rule("Gat.c")
STRAP_HIGH         = 550
CONTACT_LOW        = 285
LINE_LOW           = 220
LINE_HIGH          = 510
TRACK              = 400
TRACK_GAP          = pdk.rule("Mn.e")
TRACK_START        = 790
RING_WIDTH         = 600
RING_CLEARANCE     = 400
RING_TOP_CLEARANCE = 400
RESISTOR_CLEARANCE = 400

# Metal1 of the rppd PCell's heads, from the body's end and from its sides
HEAD_METAL = (130, 430)
HEAD_INSET = 20


def resistor_length(ohms):
    """Drawn rppd length in nm for a resistance at the typical sheet resistance."""
    width_um = RPPD_WIDTH * pdk.DBU_UM
    body = ohms - 2 * RPPD_HEAD_OHM_UM / width_um
    length_um = body * (width_um + RPPD_WIDTH_GAIN * pdk.DBU_UM) / RPPD_SHEET_OHM
    return round(length_um / pdk.DBU_UM / pdk.GRID) * pdk.GRID


def resistor_ohms(length_nm):
    width_um = RPPD_WIDTH * pdk.DBU_UM
    return (RPPD_SHEET_OHM * length_nm * pdk.DBU_UM / (width_um + RPPD_WIDTH_GAIN * pdk.DBU_UM)
            + 2 * RPPD_HEAD_OHM_UM / width_um)


def centroid_pattern(counts):
    """Device index of each unit along the row, symmetric about its centre."""
    half = sum(counts) // 2
    slots = []
    for device, count in enumerate(counts):
        pairs = count // 2
        slots += [(Fraction(2 * k + 1, 2 * pairs), device) for k in range(pairs)]
    left = [device for _, device in sorted(slots)]
    middle = [device for device, count in enumerate(counts) if count % 2]
    if len(left) != half or len(middle) > 1:
        raise ValueError(f"counts {counts} have no symmetric row")
    return tuple(left + middle + left[::-1])


@dataclasses.dataclass(frozen=True)
class Mirror:
    w: int
    l: int
    ratio: tuple
    dummies: int
    rdeg: int

    KIND = "mirror"

    @classmethod
    def parse(cls, given):
        cell = cls.KIND
        params.unknown(cell, given, ("w", "l", "ratio", "dummies", "rdeg"))
        return cls(
            w=params.length(cell, "w", given.get("w"), *WIDTH_RANGE, step_nm=10),
            l=params.length(cell, "l", given.get("l"), *LENGTH_RANGE),
            ratio=_ratio(cell, given.get("ratio")),
            dummies=int(params.choice(cell, "dummies", given.get("dummies"), DUMMY_CHOICES)),
            rdeg=_resistance(cell, "rdeg", given.get("rdeg")),
        )

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(
                f"{name} is not a mirror name such as mirror_w4u_l2u_ratio1x4_d1_rdeg0")
        return params.same_name(cls.parse(match.groupdict()), name)

    @property
    def name(self):
        return (f"mirror_w{params.name_length(self.w)}_l{params.name_length(self.l)}"
                f"_ratio{'x'.join(map(str, self.ratio))}_d{self.dummies}_rdeg{_ohms_name(self.rdeg)}")

    @property
    def drains(self):
        outputs = len(self.ratio) - 1
        return ["in"] + (["out"] if outputs == 1 else [f"out{index}" for index in range(1, outputs + 1)])

    @property
    def ports(self):
        return self.drains + ["vss"]

    @property
    def pattern(self):
        return centroid_pattern(self.ratio)

    @property
    def units(self):
        return sum(self.ratio)

    @property
    def resistor_length(self):
        return resistor_length(self.rdeg) if self.rdeg else 0

    def sources(self):
        return [f"s_{drain}" for drain in self.drains] if self.rdeg else ["vss"] * len(self.drains)

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        l = params.spice_length(self.l)
        lines = [
            f"* {self.name}: w={params.spice_length(self.w)} l={l} ratio={'x'.join(map(str, self.ratio))} "
            f"dummies={self.dummies} rdeg={_ohms_name(self.rdeg)}",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        sources = self.sources()
        for index, (drain, source, count) in enumerate(zip(self.drains, sources, self.ratio), start=1):
            lines.append(f"XM{index} {drain} in {source} vss sg13_lv_nmos "
                         f"w={params.spice_length(count * self.w)} l={l} ng={count} m=1")

        # Each dummy is a finger with every terminal on vss, which the
        # extraction finds and LVS drops as shorted.
        dummies = 2 * self.dummies
        lines.append(f"XM{len(self.ratio) + 1} vss vss vss vss sg13_lv_nmos "
                     f"w={params.spice_length(dummies * self.w)} l={l} ng={dummies} m=1")

        if self.rdeg:
            size = f"w={params.spice_length(RPPD_WIDTH)} l={params.spice_length(self.resistor_length)} b=0"
            for index, device in enumerate(self.pattern, start=1):
                lines.append(f"XR{index} {sources[device]} vss vss rppd {size}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cells):
        from ..canvas import Canvas
        from .guard_ring import GuardRing

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        w, l = self.w, self.l
        core = kit.mos(layout, "nmos", w, l, 1, self.name)
        strips, fingers, island = kit.mos_shapes(layout, core, w, 1, self.name)
        finger = fingers[0]
        pitch = island + ISLAND_GAP
        half = STRIP_WIDTH // 2
        pattern = self.pattern
        islands = len(pattern) + 2 * self.dummies
        first = self.dummies
        last = first + len(pattern) - 1

        # units and dummies
        for position in range(islands):
            canvas.place(core, position * pitch, 0)
        for position in range(islands):
            for centre in strips:
                x = position * pitch + centre
                canvas.stack(("Metal1", "Metal2"), x - half, 0, x + half, w)

        def strip_of(unit, source):
            """Centre of a unit's source or drain strip. The right half of the
            row is drawn with source and drain exchanged, so the row is
            symmetric in orientation too."""
            flipped = 2 * unit + 1 > len(pattern)
            side = 1 if flipped == source else 0
            return (first + unit) * pitch + strips[side]

        # gate strap and line
        gate_left = first * pitch + finger[0]
        gate_right = last * pitch + finger[1]
        canvas.box("GatPoly", gate_left, w + STRAP_LOW, gate_right, w + STRAP_HIGH)
        canvas.contacts(gate_left + pdk.rule("Cnt.d"), w + CONTACT_LOW,
                        gate_right - pdk.rule("Cnt.d"), w + CONTACT_LOW + pdk.CONTACT_SIZE)
        canvas.box("Metal1", gate_left, w + LINE_LOW, gate_right, w + LINE_HIGH)

        # drain tracks
        tracks = len(self.ratio)
        track_left = first * pitch + strips[0] - half
        track_right = last * pitch + strips[1] + half
        drain_low = [w + TRACK_START + index * (TRACK + TRACK_GAP) for index in range(tracks)]
        for low in drain_low:
            canvas.box("Metal3", track_left, low, track_right, low + TRACK)
        for unit, device in enumerate(pattern):
            x = strip_of(unit, source=False)
            top = drain_low[device] + TRACK
            canvas.box("Metal2", x - half, w, x + half, top)
            canvas.vias("Via2", x - half, drain_low[device], x + half, top)
            if device == 0:
                canvas.vias("Via1", x - half, w + LINE_LOW, x + half, w + LINE_HIGH)

        # source tracks and degeneration
        if self.rdeg:
            source_top = [-RING_CLEARANCE - index * (TRACK + TRACK_GAP) for index in range(tracks)]
            for top in source_top:
                canvas.box("Metal3", track_left, top - TRACK, track_right, top)
            resistor = kit.kit_cell(layout, "rppd", {"w": params.spice_length(RPPD_WIDTH),
                                                     "l": params.spice_length(self.resistor_length), "b": "0"},
                                    self.name)
            body = self.resistor_length
            extent = resistor.bbox()
            resistor_low = source_top[-1] - TRACK - RESISTOR_CLEARANCE - extent.top
            ring_bottom = resistor_low + extent.bottom - RESISTOR_CLEARANCE
            head_side = RPPD_WIDTH // 2 - HEAD_INSET
            for unit, device in enumerate(pattern):
                x = strip_of(unit, source=True)
                canvas.place(resistor, x - RPPD_WIDTH // 2, resistor_low)
                head_low = resistor_low + body + HEAD_METAL[0]
                canvas.box("Metal2", x - half, head_low, x + half, 0)
                canvas.vias("Via1", x - half, head_low, x + half, resistor_low + body + HEAD_METAL[1])
                low = source_top[device] - TRACK
                canvas.vias("Via2", x - half, low, x + half, source_top[device])
                canvas.box("Metal1", x - head_side, ring_bottom, x + head_side, resistor_low - HEAD_METAL[0])
        else:
            ring_bottom = -RING_CLEARANCE
            for unit in range(len(pattern)):
                x = strip_of(unit, source=True)
                canvas.box("Metal2", x - half, ring_bottom - RING_WIDTH, x + half, 0)

        # dummies, tied to the ring's sides
        ring_left = -RING_CLEARANCE
        ring_right = (islands - 1) * pitch + island + RING_CLEARANCE
        ends = ((range(first), ring_left, (first - 1) * pitch + strips[1] + half),
                (range(last + 1, islands), ring_right, (last + 1) * pitch + strips[0] - half))
        for positions, outer, inner in ends:
            for position in positions:
                x = position * pitch
                canvas.box("GatPoly", x + finger[0], w + STRAP_LOW, x + finger[1], w + STRAP_HIGH)
                canvas.contacts(x + finger[0] + pdk.rule("Cnt.d"), w + CONTACT_LOW,
                                x + finger[1] - pdk.rule("Cnt.d"), w + CONTACT_LOW + pdk.CONTACT_SIZE)
                for centre in strips:
                    canvas.box("Metal1", x + centre - half, w, x + centre + half, w + LINE_HIGH)
            canvas.box("Metal1", min(outer, inner), w + LINE_LOW, max(outer, inner), w + LINE_HIGH)

        # guard ring and vss bar
        ring_top = drain_low[-1] + TRACK + RING_TOP_CLEARANCE
        ring = GuardRing.parse({
            "w": params.name_length(ring_right - ring_left),
            "h": params.name_length(ring_top - ring_bottom),
            "kind": "ptap", "width": params.name_length(RING_WIDTH)})
        canvas.place(cells.get(layout, ring), ring_left, ring_bottom)
        bar_low = ring_bottom - RING_WIDTH
        canvas.box("Metal2", ring_left, bar_low, ring_right, ring_bottom)
        canvas.box("Metal3", ring_left, bar_low, ring_right, ring_bottom)
        canvas.vias("Via1", ring_left, bar_low, ring_right, ring_bottom)
        canvas.vias("Via2", ring_left, bar_low, ring_right, ring_bottom)

        # labels
        middle = (track_left + track_right) // 2
        for drain, low in zip(self.drains, drain_low):
            canvas.label("Metal3", drain, middle, low + TRACK // 2)
        canvas.label("Metal3", "vss", (ring_left + ring_right) // 2, bar_low + RING_WIDTH // 2)
        return cell


# ------------------------------------------------------------------------------
# Parameter forms
# ------------------------------------------------------------------------------

def _ratio(cell, value):
    if value is None:
        raise params.ParameterError(f"{cell}: parameter ratio is missing")
    if not isinstance(value, str):
        raise params.ParameterError(f"{cell}: parameter ratio = {value!r} must be a string in the kit's form")
    text = value.strip()
    if not _RATIO.match(text):
        raise params.ParameterError(f"{cell}: parameter ratio = {value!r} is not unit counts joined by x, such as '1x4'")
    counts = tuple(int(part) for part in text.split("x"))
    if len(counts) > DEVICES_RANGE[1]:
        raise params.ParameterError(f"{cell}: parameter ratio = {value!r} has {len(counts)} devices, "
                                    f"above the greatest {DEVICES_RANGE[1]}")
    for count in counts:
        if not COUNT_RANGE[0] <= count <= COUNT_RANGE[1]:
            raise params.ParameterError(f"{cell}: parameter ratio = {value!r} holds a count of {count}, "
                                        f"outside {COUNT_RANGE[0]} to {COUNT_RANGE[1]}")
    if sum(counts) > UNITS_MOST:
        raise params.ParameterError(f"{cell}: parameter ratio = {value!r} has {sum(counts)} units, "
                                    f"above the greatest {UNITS_MOST}")
    if sum(count % 2 for count in counts) > 1:
        raise params.ParameterError(f"{cell}: parameter ratio = {value!r} has more than one odd count, "
                                    f"so its units can't lie symmetrically about the row's centre")
    return counts


def _resistance(cell, name, value):
    if value is None:
        raise params.ParameterError(f"{cell}: parameter {name} is missing")
    if not isinstance(value, str):
        raise params.ParameterError(f"{cell}: parameter {name} = {value!r} must be a string in the kit's form")
    match = _OHMS.match(value.strip())
    if not match:
        raise params.ParameterError(f"{cell}: parameter {name} = {value!r} is not a resistance such as '4k' or '500'")
    try:
        ohms = Decimal(match[1]) * (1000 if match[2] else 1)
    except InvalidOperation:
        raise params.ParameterError(f"{cell}: parameter {name} = {value!r} is not a number") from None
    if ohms != ohms.to_integral_value():
        raise params.ParameterError(f"{cell}: parameter {name} = {value!r} is not a whole number of ohms")
    ohms = int(ohms)
    if ohms == 0:
        return 0
    if ohms < RDEG_RANGE[0]:
        raise params.ParameterError(f"{cell}: parameter {name} = {value!r} is below the least value "
                                    f"{_ohms_name(RDEG_RANGE[0])} (or 0 for none)")
    if ohms > RDEG_RANGE[1]:
        raise params.ParameterError(f"{cell}: parameter {name} = {value!r} is above the greatest value "
                                    f"{_ohms_name(RDEG_RANGE[1])}")
    return ohms


def _ohms_name(ohms):
    return f"{ohms // 1000}k" if ohms and ohms % 1000 == 0 else str(ohms)
