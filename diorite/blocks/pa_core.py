# ------------------------------------------------------------------------------
# pa_core.py    main and auxiliary pairs of the PA driver
# ------------------------------------------------------------------------------
"""One row in one ptap ring, mirrored about its centre:

    aux_p  main_p  replica  main_n  aux_n

The replica sits at the centre of the main array, so it shares the pair's
centroid. Drains are joined per side on Metal3 and Metal4 above the row, and
every source goes to one vss bus below it, which lies over the ring's lower
edge and is tied to it. Sizes come from design/pa_driver.toml.
"""

from pathlib import Path

from .. import design, params, pdk
from ..canvas import Canvas
from ..cells import rf_nmos
from ..cells.guard_ring import GuardRing

PORTS = ["out_p", "out_n", "gate_main_p", "gate_main_n", "gate_aux_p", "gate_aux_n",
         "replica_gate", "replica_drain", "vss"]

UNIT_GAP = 600
RING_WIDTH = 600
RING_CLEARANCE = pdk.rule("M1.e")


class PaCore:
    name = "pa_core"

    def __init__(self, root):
        self.root = Path(root)
        self.core = design.load(self.root / design.DESIGN)

    def units(self):
        """(instance, generator, mirrored, gate port), left to right."""
        core = self.core
        aux, main, replica = core.unit(core.aux_fingers), core.unit(core.main_fingers), core.unit(core.replica_fingers)
        return [("aux_p", aux, False, "gate_aux_p"), ("main_p", main, False, "gate_main_p"),
                ("replica", replica, False, "replica_gate"),
                ("main_n", main, True, "gate_main_n"), ("aux_n", aux, True, "gate_aux_n")]

    def side_current_ma(self):
        core = self.core
        return core.unit(core.main_fingers).rated_current_ma + core.unit(core.aux_fingers).rated_current_ma

    def draw(self, layout, cells):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        w = self.core.finger_width

        # units in a row
        spans = {}
        cursor = 0
        for instance, generator, mirrored, _ in self.units():
            unit = cells.get(layout, generator)
            box = unit.bbox()
            origin = cursor + (box.right if mirrored else -box.left)
            canvas.place(unit, origin, 0, mirror=mirrored)
            spans[instance] = (cursor, cursor + box.width(), generator)
            cursor += box.width() + UNIT_GAP
        left, right = spans["aux_p"][0], spans["aux_n"][1]

        # drain buses per side
        gap = rf_nmos.BUS_GAP
        side_bus = pdk.width_for_current(rf_nmos.BUS_METALS, self.side_current_ma(), rf_nmos.BUS_LEAST)
        drain_low = w + gap
        drain_top = drain_low + side_bus
        canvas.stack(rf_nmos.BUS_METALS, spans["aux_p"][0], drain_low, spans["main_p"][1], drain_top)
        canvas.stack(rf_nmos.BUS_METALS, spans["main_n"][0], drain_low, spans["aux_n"][1], drain_top)

        # vss bus over the lower ring edge
        unit_buses = {instance: generator.bus_width for instance, (_, _, generator) in spans.items()}
        vss_bus = max(unit_buses.values())
        vss_low = -gap - vss_bus
        canvas.stack(rf_nmos.BUS_METALS, left, vss_low, right, -gap)
        ring_low = vss_low
        ring_high = ring_low + RING_WIDTH
        loop_bottom = -rf_nmos.BAR_OFFSET - rf_nmos.BAR_HEIGHT
        if ring_high > loop_bottom - RING_CLEARANCE:
            raise ValueError(f"{self.name}: the vss bus ({vss_bus} nm) is too narrow to cover the ring's lower edge")
        # A unit with a narrower bus than the widest ends its source strips a
        # little above the ring tie on Metal2, closer than Mn.e allows, so a
        # Metal2 plate joins those strip ends to the tie.
        for instance, width in unit_buses.items():
            strip_end = -gap - width
            if ring_high < strip_end < ring_high + rf_nmos.BUS_GAP:
                start, end, _ = spans[instance]
                canvas.box("Metal2", start, ring_high, end, strip_end + rf_nmos.BUS_GAP)
        canvas.box("Metal2", left, ring_low, right, ring_high)
        canvas.vias("Via1", left, ring_low, right, ring_high)
        canvas.vias("Via2", left, ring_low, right, ring_high)

        # guard ring
        ring = GuardRing.parse({
            "w": params.name_length(right - left + 2 * RING_CLEARANCE),
            "h": params.name_length(drain_top - ring_high),
            "kind": "ptap", "width": params.name_length(RING_WIDTH)})
        canvas.place(cells.get(layout, ring), left - RING_CLEARANCE, ring_high)

        # labels
        label_y = w + rf_nmos.BAR_OFFSET + rf_nmos.BAR_HEIGHT // 2
        for instance, generator, mirrored, port in self.units():
            start, end, _ = spans[instance]
            canvas.label("Metal1", port, (start + end) // 2, label_y)
        bus_middle = (drain_low + drain_top) // 2
        canvas.label("Metal3", "out_p", (spans["aux_p"][0] + spans["main_p"][1]) // 2, bus_middle)
        canvas.label("Metal3", "out_n", (spans["main_n"][0] + spans["aux_n"][1]) // 2, bus_middle)
        replica_bus = w + gap + unit_buses["replica"] // 2
        canvas.label("Metal3", "replica_drain", (spans["replica"][0] + spans["replica"][1]) // 2, replica_bus)
        canvas.label("Metal3", "vss", (left + right) // 2, (vss_low - gap) // 2)
        return cell
