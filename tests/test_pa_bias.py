# ------------------------------------------------------------------------------
# test_pa_bias.py    drawn bias network against its schematic
# ------------------------------------------------------------------------------

import collections
import re
from pathlib import Path

import klayout.db as db
import pytest

from diorite import cells, params, pdk
from diorite.blocks import pa_bias
from diorite.canvas import DrawingError
from diorite.cells.guard_ring import GuardRing, ring_problems
from tests.layouts import built_block, gates, gds, region

ROOT = Path(__file__).resolve().parents[1]
GDS = gds("pa_bias")
SCHEMATIC = ROOT / "schematics" / "pa_bias.spice"
PCELL = re.compile(r"^(nmos|pmos)(\$\d+)?$")


def block():
    return built_block("pa_bias")


# ------------------------------------------------------------------------------
# Device lines and drawn devices
# ------------------------------------------------------------------------------

Device = collections.namedtuple("Device", "kind w l ng")


def schematic_devices(text, name="pa_bias"):
    """Transistors of one subcircuit, keyed by instance name."""
    devices, inside = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not any(field.startswith("sg13_lv_") for field in fields):
            continue
        model = [field for field in fields if field.startswith("sg13_lv_")][0]
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        sizes = {key: params.spice_value(values.get(key, "")) for key in ("w", "l", "ng")}
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos") or None in sizes.values():
            raise ValueError(f"line {number}: {line.strip()!r} is not a device line with w, l and ng")
        devices[fields[0]] = Device(model[-4:], round(sizes["w"] * 1e9), round(sizes["l"] * 1e9), int(sizes["ng"]))
    if not devices:
        raise ValueError(f"no transistor lines in subcircuit {name}")
    return devices


def drawn_devices(layout, cell):
    """One Device for every nmos or pmos PCell placed in the cell itself, from its shapes."""
    devices = []
    for instance in cell.each_inst():
        core = instance.cell
        if not PCELL.match(core.name):
            continue
        fingers = list(gates(layout, core).each())
        if not fingers:
            raise ValueError(f"{core.name} has no gate")
        boxes = [finger.bbox() for finger in fingers]
        if len({(box.width(), box.height()) for box in boxes}) != 1:
            raise ValueError(f"{core.name} has fingers of unequal size")
        p_type = (gates(layout, core) - region(layout, core, "pSD")).is_empty()
        devices.append(Device("pmos" if p_type else "nmos", sum(box.height() for box in boxes),
                              boxes[0].width(), len(boxes)))
    return devices


def schematic_ports():
    lines = [line.split() for line in SCHEMATIC.read_text().splitlines() if line.startswith(".subckt pa_bias ")]
    assert len(lines) == 1
    return lines[0][2:]


def test_schematic_ports_are_the_block_ports():
    assert schematic_ports() == pa_bias.PORTS


def test_device_table_matches_the_schematic():
    given = schematic_devices(SCHEMATIC.read_text())
    table = {device.name: Device(device.kind, device.w, device.l, device.ng) for device in pa_bias.TRANSISTORS}
    assert table == given


def test_drawn_devices_match_the_schematic():
    layout, cell = block()
    drawn = sorted(drawn_devices(layout, cell))
    assert drawn == sorted(schematic_devices(SCHEMATIC.read_text()).values())


def test_garbled_device_line_is_refused():
    text = ".subckt pa_bias a b\nXM1 d g s b sg13_lv_nmos w=2q l=0.13u ng=1\n.ends pa_bias\n"
    with pytest.raises(ValueError, match="line 2"):
        schematic_devices(text)


def test_missing_subcircuit_is_refused():
    with pytest.raises(ValueError, match="no transistor"):
        schematic_devices(".subckt other a\n.ends other\n")


def test_missing_finger_is_seen():
    layout, cell = block()
    copy = db.Layout()
    copy.dbu = layout.dbu
    copied = copy.create_cell("pa_bias")
    copied.copy_tree(cell)
    for instance in copied.each_inst():
        if PCELL.match(instance.cell.name) and len(list(gates(copy, instance.cell).each())) > 1:
            poly = instance.cell.shapes(copy.layer(*pdk.layer("GatPoly")))
            first = min(shape.bbox().left for shape in poly.each())
            for shape in [shape for shape in poly.each() if shape.bbox().left == first]:
                poly.erase(shape)
            break
    assert sorted(drawn_devices(copy, copied)) != sorted(drawn_devices(layout, cell))


# ------------------------------------------------------------------------------
# Rings and wells
# ------------------------------------------------------------------------------

def rings(cell, kind):
    return [instance for instance in cell.each_inst() if instance.cell.name.startswith(f"guard_ring_{kind}_")]


def opening(instance):
    ring = GuardRing.from_name(instance.cell.name)
    return db.Box(0, 0, ring.w, ring.h).transformed(instance.trans)


def test_ptap_ring_is_one_closed_ring():
    layout, cell = block()
    found = rings(cell, "ptap")
    assert len(found) == 1, "pa_bias places exactly one ptap ring of its own"
    assert ring_problems(GDS, found[0].cell.name) == []


def test_ptap_ring_surrounds_every_device():
    layout, cell = block()
    inside = db.Region(opening(rings(cell, "ptap")[0]))
    assert not gates(layout, cell).is_empty()
    assert (gates(layout, cell) - inside).is_empty()


def test_pmos_devices_lie_in_the_nwell():
    layout, cell = block()
    p_gates = gates(layout, cell) & region(layout, cell, "pSD")
    inputs = cells.from_name(pa_bias.INPUT_PAIR)
    pair_gates = 2 * inputs.units + 2 * inputs.dummies * len(inputs.rows)
    assert p_gates.count() == pair_gates + sum(device.ng for device in pa_bias.TRANSISTORS if device.kind == "pmos")
    assert (p_gates - region(layout, cell, "NWell")).is_empty()
    found = rings(cell, "ntap")
    assert len(found) == 1
    assert (p_gates - db.Region(opening(found[0]))).is_empty()


def test_nmos_devices_lie_outside_the_nwell():
    layout, cell = block()
    n_gates = gates(layout, cell) - region(layout, cell, "pSD")
    assert not n_gates.is_empty()
    assert (n_gates & region(layout, cell, "NWell")).is_empty()


# ------------------------------------------------------------------------------
# Sense paths
# ------------------------------------------------------------------------------
# The switch pair and the two arrays lie mirror-wise about x = 0, and the
# comparator's input pair is centred on it, so the two sense wires are alike.

def pcell_centres(layout, cell, size):
    centres = []
    for instance in cell.each_inst():
        if PCELL.match(instance.cell.name) and drawn_devices_of(layout, instance.cell) == size:
            centres.append(instance.bbox().center().x)
    return sorted(centres)


def drawn_devices_of(layout, core):
    boxes = [finger.bbox() for finger in gates(layout, core).each()]
    return (sum(box.height() for box in boxes), boxes[0].width(), len(boxes))


def test_switches_are_mirror_images_about_the_axis():
    layout, cell = block()
    device = {device.name: device for device in pa_bias.TRANSISTORS}["XSleft"]
    centres = pcell_centres(layout, cell, (device.w, device.l, device.ng))
    assert any(-centre in centres for centre in centres if centre < 0), centres


def test_input_pair_is_centred_on_the_axis():
    layout, cell = block()
    box = placed_box(cell, pa_bias.INPUT_PAIR)
    assert box.left + box.right == 0


def test_input_pair_lies_between_the_switches():
    layout, cell = block()
    device = {device.name: device for device in pa_bias.TRANSISTORS}["XSleft"]
    centres = pcell_centres(layout, cell, (device.w, device.l, device.ng))
    box = placed_box(cell, pa_bias.INPUT_PAIR)
    assert min(centres) < box.left and box.right < max(centres)


def test_arrays_lie_mirror_wise_about_the_axis():
    layout, cell = block()
    centres = {}
    for instance in cell.each_inst():
        if instance.cell.name in (pa_bias.SENSE, pa_bias.REFERENCE):
            bus = pa_bias._port_box(layout, instance.cell, "b").transformed(instance.trans)
            centres[instance.cell.name] = bus.center().x
    assert centres[pa_bias.SENSE] == -centres[pa_bias.REFERENCE] > 0


def test_feeds_are_scaled_to_their_currents():
    assert pa_bias.SENSE_FEED * pa_bias.REFERENCE_UNITS == pytest.approx(
        pa_bias.REFERENCE_FEED * pa_bias.SENSE_UNITS, rel=0.002)


# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

def labels(layout, cell):
    found = []
    for metal in pdk.METALS:
        texts = db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal))))
        found += [(text, metal) for text in texts.each()]
    return found


@pytest.mark.parametrize("port", schematic_ports())
def test_port_is_labelled_on_metal_at_the_edge(port):
    layout, cell = block()
    found = [(text, metal) for text, metal in labels(layout, cell) if text.string == port]
    assert len(found) == 1, f"{port} is labelled {len(found)} times"
    text, metal = found[0]
    spot = db.Region(db.Box(text.bbox()).enlarged(1, 1))
    assert not region(layout, cell, metal).interacting(spot).is_empty(), f"{port} is off {metal}"
    outline = cell.bbox()
    point = text.bbox().center()
    reach = min(point.x - outline.left, outline.right - point.x, point.y - outline.bottom, outline.top - point.y)
    assert reach <= pa_bias.RING_WIDTH, f"{port} is {reach} nm inside the block's edge"


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def test_tracks_that_meet_share_no_row():
    tracks = {name: pa_bias.Track(name, drops=[pa_bias.Drop(x, 290, "above")])
              for name, x in (("one", 0), ("two", 500), ("three", 2000))}
    for name in ("reference_sense", "replica_sense", "source_left", "source_right"):
        tracks[name] = pa_bias.Track(name, drops=[pa_bias.Drop(-5000 if "left" in name or "reference" in name
                                                               else 5000, 290, "below")])
    rows = pa_bias.pack_rows(tracks, -10000, 10000)
    row_of = {name: index for index, row in enumerate(rows) for name in row}
    assert row_of["one"] != row_of["two"]
    assert row_of["one"] == row_of["three"]
    assert row_of["reference_sense"] == row_of["replica_sense"] == 0


def test_overlapping_paired_tracks_are_refused():
    tracks = {name: pa_bias.Track(name, drops=[pa_bias.Drop(0, 290, "above")])
              for name in ("reference_sense", "replica_sense", "source_left", "source_right")}
    with pytest.raises(DrawingError, match="overlap"):
        pa_bias.pack_rows(tracks, -10000, 10000)


def test_track_without_drops_is_refused():
    with pytest.raises(DrawingError, match="no drops"):
        pa_bias.Track("lonely").span(0, 1000)


def test_current_just_past_the_rating_is_refused():
    rating = pdk.line_current_ma("Metal3", 1000)
    pa_bias._check_current("track", ("Metal3",), 1000, rating)
    with pytest.raises(DrawingError, match="over its"):
        pa_bias._check_current("track", ("Metal3",), 1000, rating * 1.001)


# ------------------------------------------------------------------------------
# Compensation capacitor
# ------------------------------------------------------------------------------

def placed_box(cell, name):
    boxes = [instance.bbox() for instance in cell.each_inst() if instance.cell.name == name]
    assert len(boxes) == 1, f"{name} is placed {len(boxes)} times"
    return boxes[0]


def test_capacitor_lies_clear_of_the_comparator():
    layout, cell = block()
    mim = db.Region(placed_box(cell, pa_bias.COMPENSATE))
    first_stage = db.Region()
    for instance in cell.each_inst():
        if PCELL.match(instance.cell.name) and drawn_devices_of(layout, instance.cell) in {
                (device.w, device.l, device.ng) for device in pa_bias.COMPARATOR + pa_bias.SWITCHES}:
            first_stage.insert(instance.bbox())
    for name in (pa_bias.INPUT_PAIR, pa_bias.LOAD_PAIR):
        first_stage.insert(placed_box(cell, name))
    assert not first_stage.is_empty()
    assert (mim & first_stage).is_empty()


def test_capacitor_lies_inside_the_ring():
    layout, cell = block()
    inside = opening(rings(cell, "ptap")[0])
    assert inside.contains(placed_box(cell, pa_bias.COMPENSATE).p1)
    assert inside.contains(placed_box(cell, pa_bias.COMPENSATE).p2)


def bias_with_drops(*drops):
    bias = pa_bias.PaBias(ROOT)
    bias.tracks = {}
    for index, drop in enumerate(drops):
        bias._drop(f"net{index}", drop)
    return bias


@pytest.mark.parametrize("order", [1, -1])
def test_clear_place_skips_rising_metal_in_either_order(order):
    gap = pdk.rule("Mn.e")
    drops = [pa_bias.Drop(1000, 290, "below"), pa_bias.Drop(2000, 290, "below")][::order]
    bias = bias_with_drops(*drops)
    x = bias._clear_x(1000, 400)
    assert x - 200 >= 2000 + 145 + gap
    assert x - 200 < 2000 + 145 + gap + pdk.GRID


def test_clear_place_ignores_drops_that_land_on_metal2():
    bias = bias_with_drops(pa_bias.Drop(1000, 290, "above"))
    assert bias._clear_x(1000, 400) == 1000


def test_clear_place_just_past_a_drop_is_kept():
    gap = pdk.rule("Mn.e")
    bias = bias_with_drops(pa_bias.Drop(1000, 290, "below"))
    past = 1000 + 145 + gap + 200
    assert bias._clear_x(past, 400) == past
    assert bias._clear_x(past - pdk.GRID, 400) == past
