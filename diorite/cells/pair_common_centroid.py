# ------------------------------------------------------------------------------
# pair_common_centroid.py    two devices of units about one centroid
# ------------------------------------------------------------------------------
"""Two sg13_lv_nmos or sg13_lv_pmos devices built of equal one-finger units.

Each unit sits on its own Activ island, in one or two rows that follow the
pattern, repeated along each row until every device has its units. The
units of the right half of a row are drawn with source and drain exchanged,
so each device has as many units of each orientation. A pattern whose
devices don't share one centroid is refused. Every row ends in dummy
islands tied to the ring.
"""

import dataclasses
import re
from fractions import Fraction

from .. import params, pdk
from . import kit, pair

UNIT_RANGE = (2, 16)
ROWS_MOST  = 2

# One-finger PCell: Activ width past the gate length, strip centres
ISLAND_EXTRA = 680
CENTROID_TOLERANCE = 1

NAME = re.compile(r"^pair_common_centroid_(?P<kind>nmos|pmos)_w(?P<w>\d+[un])_l(?P<l>\d+[un])_units(?P<units>\d+)"
                  r"_(?P<pattern>[AB]+(?:_[AB]+)*)_d(?P<dummies>\d+)_(?P<sources>joined|separate)$")


@dataclasses.dataclass(frozen=True)
class PairCommonCentroid:
    kind: str
    w: int
    l: int
    units: int
    pattern: tuple
    dummies: int
    sources: str

    KIND = "pair_common_centroid"

    @classmethod
    def parse(cls, given):
        cell = cls.KIND
        params.unknown(cell, given, ("w", "l", "units", "pattern", "dummies", "kind", "sources"))
        common = pair.parse_common(cell, given)
        units = params.count(cell, "units", given.get("units"), *UNIT_RANGE)
        # An odd count puts half a unit of each device off the centre of a
        # row, or of the two rows, so no pattern can share the centroid.
        if units % 2:
            raise params.ParameterError(f"{cell}: parameter units = {given.get('units')!r} is odd, and an odd "
                                        f"count of units has no common centroid in one or two rows")
        rows = pair.pattern_rows(cell, given.get("pattern"), ROWS_MOST)
        per_pattern = "".join(rows).count("A")
        if units % per_pattern:
            raise params.ParameterError(f"{cell}: parameter units = {given.get('units')!r} is not a multiple of "
                                        f"the {per_pattern} units of each device in pattern {'/'.join(rows)}")
        made = cls(pattern=rows, units=units, **common)
        offset = made.centroid_offset()
        if offset > CENTROID_TOLERANCE:
            raise params.ParameterError(f"{cell}: parameter pattern = {given.get('pattern')!r} puts the centroids "
                                        f"of A and B {offset:.0f} nm apart, more than {CENTROID_TOLERANCE} nm")
        return made

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(f"{name} is not a pair_common_centroid name such as "
                                        f"pair_common_centroid_nmos_w2u_l500n_units2_ABBA_d1_joined")
        given = match.groupdict()
        given["pattern"] = given["pattern"].replace("_", "/")
        return params.same_name(cls.parse(given), name)

    @property
    def name(self):
        return (f"pair_common_centroid_{self.kind}_w{params.name_length(self.w)}_l{params.name_length(self.l)}"
                f"_units{self.units}_{'_'.join(self.pattern)}_d{self.dummies}_{self.sources}")

    @property
    def ports(self):
        return pair.ports(self.kind, self.sources)

    @property
    def rows(self):
        """Letters of every row, the pattern repeated until each device has its units."""
        repeats = self.units // "".join(self.pattern).count("A")
        return [row * repeats for row in self.pattern]

    @property
    def fingers(self):
        return self.units

    @property
    def island(self):
        return self.l + ISLAND_EXTRA

    @property
    def pitch(self):
        return self.island + pair.ISLAND_GAP

    def outline(self):
        row_width = (len(self.rows[0]) + 2 * self.dummies) * self.pitch - pair.ISLAND_GAP
        return pair.Outline(self.w, len(self.rows), self.sources, row_width)

    def centroid_offset(self):
        """Distance in nm between the gate centroids of A and B."""
        outline = self.outline()
        places = {"A": [], "B": []}
        for row, letters in enumerate(self.rows):
            y = outline.base(row) + Fraction(self.w, 2)
            for index, letter in enumerate(letters):
                x = outline.row_left + (self.dummies + index) * self.pitch + Fraction(self.island, 2)
                places[letter].append((x, y))
        centres = [(sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
                   for found in places.values()]
        return float(abs(complex(centres[0][0] - centres[1][0], centres[0][1] - centres[1][1])))

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        header = (f"kind={self.kind} w={params.spice_length(self.w)} l={params.spice_length(self.l)} "
                  f"units={self.units} pattern={'/'.join(self.pattern)} dummies={self.dummies} sources={self.sources}")
        return pair.netlist(self, header, self.units, 2 * self.dummies * len(self.rows))

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cells):
        from ..canvas import Canvas

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        w, half = self.w, pair.STRIP // 2
        core = kit.mos(layout, self.kind, w, self.l, 1, self.name)
        strips, fingers, island = kit.mos_shapes(layout, core, w, 1, self.name)
        if island != self.island:
            raise RuntimeError(f"{self.name}: the PCell's Activ is {island} nm wide, not {self.island} nm")
        finger = fingers[0]
        outline = self.outline()
        source = {"A": "s" if self.sources == "joined" else "s_a", "B": "s" if self.sources == "joined" else "s_b"}
        risers = []
        for row, letters in enumerate(self.rows):
            base = outline.base(row)
            count = len(letters)

            # dummies
            for position in list(range(self.dummies)) + list(range(self.dummies + count, 2 * self.dummies + count)):
                x = outline.row_left + position * self.pitch
                canvas.place(core, x, base)
                ring_x = -pair.RING_WIDTH // 2 if position < self.dummies else outline.opening_w + pair.RING_WIDTH // 2
                pair.dummy_island(canvas, x, base, w, strips, finger, island, ring_x)

            # units
            for index, letter in enumerate(letters):
                x = outline.row_left + (self.dummies + index) * self.pitch
                canvas.place(core, x, base)
                for centre in strips:
                    canvas.stack(("Metal1", "Metal2"), x + centre - half, base, x + centre + half, base + w)
                flipped = 2 * index + 1 > count
                source_x = x + strips[1 if flipped else 0]
                drain_x = x + strips[0 if flipped else 1]
                side = 1 if letter == "A" else -1
                net = letter.lower()
                pair.gate_pad(canvas, source_x, base, w, side, (x + finger[0], x + finger[1]),
                              (source_x - pair.HEAD_REACH, source_x + pair.HEAD_REACH))
                near, far = (w, 0) if side > 0 else (0, w)
                risers += [(row, pair.Riser(source_x, f"g_{net}", side, near + side * pair.PAD_LOW)),
                           (row, pair.Riser(drain_x, f"d_{net}", side, near)),
                           (row, pair.Riser(source_x, source[letter], -side, far))]
        pair.draw_outline(canvas, cells, layout, outline, self.kind, risers)
        return cell
