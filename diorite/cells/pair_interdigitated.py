# ------------------------------------------------------------------------------
# pair_interdigitated.py    two devices of interleaved fingers in one row
# ------------------------------------------------------------------------------
"""Two sg13_lv_nmos or sg13_lv_pmos devices whose fingers interleave in one row.

Each letter of the pattern is one two-finger group of its device, source,
gate, drain, gate, source, its two fingers sharing the drain strip in the
middle. The pattern is repeated along the row until each device has nf / 2
groups. Joined sources put every group on one Activ, neighbouring groups
sharing the source strip between them; separate sources break the Activ
wherever the letter changes, so A and B share no diffusion. A's groups are
strapped in poly above the row, B's below, each side's straps joined by a
Metal1 line along the row that rises to its gate track in the other
device's drain columns. The row ends in dummy islands tied to the ring.
"""

import dataclasses
import itertools
import re

from .. import params, pdk
from . import kit, pair

# The widest row (the greatest l, pattern AB, separate sources, two dummies at
# each end) needs a ring opening of 469.95 um with 20 fingers a device and of
# 512.49 um with 22, above guard_ring.OPENING_MOST; joined, 461.32 and 502.84 um.
FINGER_RANGE = (2, 20)

# The PCell's Activ: finger pitch past the gate length, and Activ width past
# the fingers' pitches
FINGER_EXTRA = 380
ACTIVE_EXTRA = 300

NAME = re.compile(r"^pair_interdigitated_(?P<kind>nmos|pmos)_w(?P<w>\d+[un])_l(?P<l>\d+[un])_nf(?P<nf>\d+)"
                  r"_(?P<pattern>[AB]+)_d(?P<dummies>\d+)_(?P<sources>joined|separate)$")


@dataclasses.dataclass(frozen=True)
class PairInterdigitated:
    kind: str
    w: int
    l: int
    nf: int
    pattern: str
    dummies: int
    sources: str

    KIND = "pair_interdigitated"

    @classmethod
    def parse(cls, given):
        cell = cls.KIND
        params.unknown(cell, given, ("w", "l", "nf", "pattern", "dummies", "kind", "sources"))
        common = pair.parse_common(cell, given)
        nf = params.count(cell, "nf", given.get("nf"), *FINGER_RANGE)
        if nf % 2:
            raise params.ParameterError(f"{cell}: parameter nf = {given.get('nf')!r} is odd; each device is "
                                        f"built of two-finger groups")
        pattern = pair.pattern_rows(cell, given.get("pattern"), 1)[0]
        per_pattern = pattern.count("A")
        if (nf // 2) % per_pattern:
            raise params.ParameterError(f"{cell}: parameter nf = {given.get('nf')!r} gives {nf // 2} groups a "
                                        f"device, not a multiple of the {per_pattern} groups of each device "
                                        f"in pattern {pattern}")
        made = cls(nf=nf, pattern=pattern, **common)

        # With separate sources each run of a letter has one more source strip
        # than groups, so a row whose devices have unequal runs gives one of
        # them more source wiring than the other.
        if made.sources == "separate":
            runs = [run[0] for run in made.runs()]
            if runs.count("A") != runs.count("B"):
                raise params.ParameterError(f"{cell}: parameter pattern = {given.get('pattern')!r} gives A "
                                            f"{runs.count('A')} and B {runs.count('B')} runs of groups with "
                                            f"separate sources, so their source wiring can't match")
        return made

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise params.ParameterError(f"{name} is not a pair_interdigitated name such as "
                                        f"pair_interdigitated_nmos_w2u_l130n_nf8_ABAB_d1_joined")
        return params.same_name(cls.parse(match.groupdict()), name)

    @property
    def name(self):
        return (f"pair_interdigitated_{self.kind}_w{params.name_length(self.w)}_l{params.name_length(self.l)}"
                f"_nf{self.nf}_{self.pattern}_d{self.dummies}_{self.sources}")

    @property
    def ports(self):
        return pair.ports(self.kind, self.sources)

    @property
    def fingers(self):
        return self.nf

    @property
    def letters(self):
        """Device of every two-finger group along the row, the pattern repeated."""
        return self.pattern * (self.nf // 2 // self.pattern.count("A"))

    def runs(self):
        """Letters of the groups on each Activ, left to right."""
        if self.sources == "joined":
            return [self.letters]
        return ["".join(run) for _, run in itertools.groupby(self.letters)]

    def active_width(self, fingers):
        return fingers * (self.l + FINGER_EXTRA) + ACTIVE_EXTRA

    @property
    def dummy_pitch(self):
        return self.active_width(1) + pair.ISLAND_GAP

    def outline(self):
        runs = self.runs()
        devices = sum(self.active_width(2 * len(run)) for run in runs) + (len(runs) - 1) * pair.ISLAND_GAP
        return pair.Outline(self.w, 1, self.sources, devices + 2 * self.dummies * self.dummy_pitch)

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        header = (f"kind={self.kind} w={params.spice_length(self.w)} l={params.spice_length(self.l)} "
                  f"nf={self.nf} pattern={self.pattern} dummies={self.dummies} sources={self.sources}")
        return pair.netlist(self, header, self.nf, 2 * self.dummies)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cells):
        from ..canvas import Canvas

        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        w, half = self.w, pair.STRIP // 2
        outline = self.outline()
        base = outline.base(0)

        def core(ng):
            made = kit.mos(layout, self.kind, ng * w, self.l, ng, self.name)
            strips, fingers, width = kit.mos_shapes(layout, made, w, ng, self.name)
            if width != self.active_width(ng):
                raise RuntimeError(f"{self.name}: the PCell's Activ of {ng} fingers is {width} nm wide")
            return made, strips, fingers, width

        # dummies, tied to the ring's sides
        dummy, dummy_strips, dummy_fingers, island = core(1)
        finger = dummy_fingers[0]
        right_start = outline.row_right - self.dummies * self.dummy_pitch + pair.ISLAND_GAP
        for position in range(self.dummies):
            for x, ring_x in ((outline.row_left + position * self.dummy_pitch, -pair.RING_WIDTH // 2),
                              (right_start + position * self.dummy_pitch, outline.opening_w + pair.RING_WIDTH // 2)):
                canvas.place(dummy, x, base)
                pair.dummy_island(canvas, x, base, w, dummy_strips, finger, island, ring_x)

        # devices: (letter, drain x, gate left, gate right) of each group, and
        # (letter, x) of each source strip
        groups, sources = [], []
        x = outline.row_left + self.dummies * self.dummy_pitch
        for run in self.runs():
            made, strips, fingers, width = core(2 * len(run))
            canvas.place(made, x, base)
            for centre in strips:
                canvas.stack(("Metal1", "Metal2"), x + centre - half, base, x + centre + half, base + w)
            for index, letter in enumerate(run):
                groups.append((letter, x + strips[2 * index + 1], x + fingers[2 * index][0],
                               x + fingers[2 * index + 1][1]))
            sources += [(run[0], x + centre) for centre in strips[::2]]
            x += width + pair.ISLAND_GAP
        row = (sources[0][1] - half, sources[-1][1] + half)

        # gates: A's straps and line above the row, B's below
        for letter, side in (("A", 1), ("B", -1)):
            for mine, _, left, right in groups:
                if mine != letter:
                    continue
                head = pair.side_box(base, w, side, pair.HEAD_LOW, pair.HEAD_HIGH)
                canvas.box("GatPoly", left, head[0], right, head[1])
                contact = pair.side_box(base, w, side, pair.CONTACT_LOW, pair.CONTACT_LOW + pdk.CONTACT_SIZE)
                canvas.contacts(left + pdk.rule("Cnt.d"), contact[0], right - pdk.rule("Cnt.d"), contact[1])
            line = pair.side_box(base, w, side, pair.PAD_LOW, pair.PAD_HIGH)
            canvas.box("Metal1", row[0], line[0], row[1], line[1])

        # risers: drains to their own side, each gate line up or down the
        # other device's drain columns, which are free on that side
        risers = []
        for letter, drain, _, _ in groups:
            side = 1 if letter == "A" else -1
            near = w if side > 0 else 0
            risers.append(pair.Riser(drain, f"d_{letter.lower()}", side, near))
            other = "b" if letter == "A" else "a"
            line = pair.side_box(base, w, -side, pair.PAD_LOW, pair.PAD_HIGH)
            canvas.vias("Via1", drain - half, line[0], drain + half, line[1])
            risers.append(pair.Riser(drain, f"g_{other}", -side, w - near - side * pair.PAD_LOW))
        for letter, source in sources:
            if self.sources == "joined":
                risers += [pair.Riser(source, "s", 1, w), pair.Riser(source, "s", -1, 0)]
            elif letter == "A":
                risers.append(pair.Riser(source, "s_a", -1, 0))
            else:
                risers.append(pair.Riser(source, "s_b", 1, w))
        pair.draw_outline(canvas, cells, layout, outline, self.kind, [(0, riser) for riser in risers])
        return cell
