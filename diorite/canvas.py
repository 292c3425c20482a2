# ------------------------------------------------------------------------------
# canvas.py    rectangles, cut arrays and labels on one cell
# ------------------------------------------------------------------------------

from . import pdk


class DrawingError(ValueError):
    pass


def spread(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + pdk.snap_down((high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


class Canvas:
    """Draws into one klayout.db cell, in nm."""

    def __init__(self, layout, cell):
        import klayout.db as db

        self.db = db
        self.layout = layout
        self.cell = cell

    def index(self, layer):
        return self.layout.layer(*layer)

    def box(self, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if not pdk.on_grid(value):
                raise DrawingError(f"{self.cell.name}: {name} edge {value} nm is off the {pdk.GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise DrawingError(f"{self.cell.name}: empty {name} box ({x1}, {y1}; {x2}, {y2})")
        self.cell.shapes(self.index(pdk.layer(name))).insert(self.db.Box(x1, y1, x2, y2))

    def polygon(self, name, region):
        self.cell.shapes(self.index(pdk.layer(name))).insert(region)

    def cuts(self, name, x1, y1, x2, y2, size, space, wide_space, wide_count):
        """Fills the box with square cuts; a large array takes the wider space.

        Cuts already on the layer, here or in a placed cell, are kept the wide
        space away from, so that arrays drawn over each other never merge.
        """
        columns = spread(x1, x2, size, space)
        rows = spread(y1, y2, size, space)
        if len(columns) > wide_count and len(rows) > wide_count:
            columns = spread(x1, x2, size, wide_space)
            rows = spread(y1, y2, size, wide_space)
        layer = self.index(pdk.layer(name))
        existing = self.db.Region(self.cell.begin_shapes_rec(layer))
        if not existing.is_empty():
            existing = existing.sized(wide_space - pdk.GRID)
        candidates = self.db.Region()
        for x in columns:
            for y in rows:
                candidates.insert(self.db.Box(x, y, x + size, y + size))
        if not existing.is_empty():
            candidates = candidates.not_interacting(existing)
        placed = 0
        for cut in candidates.each():
            self.cell.shapes(layer).insert(cut.bbox())
            placed += 1
        return placed

    def vias(self, name, x1, y1, x2, y2, least=1):
        """Vias inside the box; the box is where both metals already overlap."""
        enclosure = pdk.VIA_ENCLOSURE
        placed = self.cuts(name, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure,
                           pdk.VIA_SIZE, pdk.VIA_SPACE, pdk.rule("V1.b1"), 3)
        if placed < least:
            raise DrawingError(f"{self.cell.name}: {placed} {name} in ({x1}, {y1}; {x2}, {y2}), {least} needed")
        return placed

    def contacts(self, x1, y1, x2, y2, least=1):
        """Contacts inside the box, which is already shrunk by the enclosure."""
        placed = self.cuts("Cont", x1, y1, x2, y2, pdk.CONTACT_SIZE, pdk.CONTACT_SPACE, 200, 4)
        if placed < least:
            raise DrawingError(f"{self.cell.name}: {placed} contacts in ({x1}, {y1}; {x2}, {y2}), {least} needed")
        return placed

    def stack(self, metals, x1, y1, x2, y2):
        """The same box on several metals, joined by vias."""
        for metal in metals:
            self.box(metal, x1, y1, x2, y2)
        for via, (lower, upper) in pdk.VIAS.items():
            if lower in metals and upper in metals:
                self.vias(via, x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index(pdk.text_layer(metal))).insert(self.db.Text(text, x, y))

    def place(self, child, x, y, mirror=False):
        transform = self.db.Trans(self.db.Trans.M90 if mirror else self.db.Trans.R0, x, y)
        self.cell.insert(self.db.CellInstArray(child.cell_index(), transform))
