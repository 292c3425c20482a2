# ------------------------------------------------------------------------------
# test_pa_driver.py    drawn whole driver against its schematic and sizes
# ------------------------------------------------------------------------------

import collections
import functools
from pathlib import Path

import klayout.db as db
import pytest

from diorite import design, pdk
from diorite.blocks import pa_driver
from diorite.params import ParameterError
from tests.layouts import built_block, region

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematics" / "pa_driver.spice"
EDGE_REACH = 1000
PASSIVES = ("cmim_array_", "rppd_array_")


def block():
    return built_block("pa_driver")


def labels(layout, cell):
    """(text, metal) for every text on a metal's text layer in the top cell."""
    found = []
    for metal in pdk.METALS + ("TopMetal1", "TopMetal2"):
        texts = db.Texts(cell.shapes(layout.layer(*pdk.text_layer(metal))))
        found += [(text, metal) for text in texts.each()]
    return found


def instances(cell):
    return [(instance.cell.name, instance.trans, instance.bbox()) for instance in cell.each_inst()]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic_subckt(text, name="pa_driver"):
    """(ports, {instance: subcircuit}) of one subcircuit of a SPICE deck."""
    ports, found, inside = None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            if len(fields) < 3:
                raise ValueError(f"line {number}: {line.strip()!r} has no nets and subcircuit")
            found[fields[0]] = fields[-1]
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    if not found:
        raise ValueError(f"subcircuit {name} holds no instances")
    return ports, found


def schematic():
    return schematic_subckt(SCHEMATIC.read_text())


def test_schematic_port_order():
    assert schematic()[0] == pa_driver.PORTS


def test_schematic_without_the_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit pa_driver"):
        schematic_subckt(".subckt pa_core a b\nXa a b cell\n.ends pa_core\n")


def test_garbled_instance_line_fails():
    with pytest.raises(ValueError, match="line 2"):
        schematic_subckt(".subckt pa_driver a b\nXcouple_main_p\n.ends pa_driver\n")


def test_side_cells_follow_the_schematic():
    _, found = schematic()
    for role, name in pa_driver.SIDE_CELLS.items():
        for side in ("p", "n"):
            assert found[f"X{role}_{side}"] == name


def test_drawn_instances_match_the_schematic():
    _, cell = block()
    drawn = collections.Counter(name for name, _, _ in instances(cell))
    assert drawn == collections.Counter(schematic()[1].values())


# ------------------------------------------------------------------------------
# Ports and probes
# ------------------------------------------------------------------------------

def on_metal(layout, cell, text, metal):
    spot = db.Region(db.Box(text.bbox()).enlarged(1, 1))
    return not region(layout, cell, metal).interacting(spot).is_empty()


@pytest.mark.parametrize("port", pa_driver.PORTS)
def test_port_is_labelled_on_metal_at_the_edge(port):
    layout, cell = block()
    found = [(text, metal) for text, metal in labels(layout, cell) if text.string == port]
    assert found, f"{port} is not labelled in the top cell"
    box = cell.bbox()
    for text, metal in found:
        assert on_metal(layout, cell, text, metal), f"{port} is off {metal}"
        point = text.bbox().center()
        reach = min(point.x - box.left, box.right - point.x, point.y - box.bottom, box.top - point.y)
        assert reach <= EDGE_REACH, f"{port} is {reach} nm inside the edge"


@pytest.mark.parametrize("probe", pa_driver.PROBES)
def test_probe_is_labelled_on_metal(probe):
    layout, cell = block()
    found = [(text, metal) for text, metal in labels(layout, cell) if text.string == probe]
    assert found, f"{probe} is not labelled in the top cell"
    assert all(on_metal(layout, cell, text, metal) for text, metal in found)


def test_schematic_ports_are_the_block_ports():
    assert set(schematic()[0]) == set(pa_driver.PORTS)


# ------------------------------------------------------------------------------
# Symmetry
# ------------------------------------------------------------------------------

def axis_doubled(cell):
    cores = [box for name, trans, box in instances(cell) if name == "pa_core"]
    assert len(cores) == 1, "pa_driver places pa_core once"
    return cores[0].left + cores[0].right


def test_core_is_upright_on_its_axis():
    _, cell = block()
    core = [trans for name, trans, _ in instances(cell) if name == "pa_core"]
    assert core and not core[0].is_mirror() and core[0].angle == 0
    assert axis_doubled(cell) == 0


def test_halves_are_mirror_images():
    _, cell = block()
    axis2 = axis_doubled(cell)
    passives = [(name, trans, box) for name, trans, box in instances(cell) if name.startswith(PASSIVES)]
    assert len(passives) == 2 * len(pa_driver.SIDE_CELLS)
    placed = {(name, box.left, box.bottom, box.right, box.top): trans for name, trans, box in passives}
    for name, trans, box in passives:
        image = (name, axis2 - box.right, box.bottom, axis2 - box.left, box.top)
        assert image in placed, f"{name} at {box} has no mirror image about x = {axis2 / 2} nm"
        assert placed[image].is_mirror() != trans.is_mirror(), f"{name} at {box} is not mirrored"


def sized_core():
    return design.load(ROOT / design.DESIGN)


def test_built_core_has_the_footprint_the_top_cell_takes():
    layout, _ = block()
    box = layout.cell("pa_core").bbox()
    assert (box.width(), box.height()) == pa_driver.CORE_FOOTPRINT
    pa_driver.check_core(sized_core(), box.width(), box.height())


@pytest.mark.parametrize("width, height", [(87870 + 510, 15045), (87870 - 510, 15045), (87870, 15045 + 5)])
def test_other_core_footprint_is_refused_naming_the_core_sizes(width, height):
    with pytest.raises(ParameterError, match=r"\[core\] main_fingers 51, aux_fingers 17, replica_fingers 16"):
        pa_driver.check_core(sized_core(), width, height)


def test_each_half_holds_one_of_each_cell():
    _, cell = block()
    axis2 = axis_doubled(cell)
    left = collections.Counter(name for name, _, box in instances(cell)
                               if name.startswith(PASSIVES) and box.left + box.right < axis2)
    assert left == collections.Counter(pa_driver.SIDE_CELLS.values())


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@functools.cache
def gate_values():
    return design.load_values(ROOT / design.DESIGN)


@pytest.mark.parametrize("role", sorted(pa_driver.SIDE_CELLS))
def test_cell_value_matches_the_design(role):
    expected = gate_values()[f"gate_{role}"][1]
    assert pa_driver.modelled_value(pa_driver.SIDE_CELLS[role]) == pytest.approx(expected, rel=0.02)


def test_series_resistance_by_hand():
    # 260 * 1.27 / 4.006 + 2 * 35 / 4 = 82.43 + 17.50 ohm
    assert pa_driver.modelled_value("rppd_array_w4u_l1270n_n1_parallel_d1") == pytest.approx(99.93, abs=0.01)


def test_arrays_scale_with_their_count():
    one = pa_driver.modelled_value("rppd_array_w1u_l2600n_n1_parallel_d1")
    assert pa_driver.modelled_value("rppd_array_w1u_l2600n_n5_parallel_d1") == pytest.approx(one / 5)
    assert pa_driver.modelled_value("rppd_array_w1u_l2600n_n5_series_d1") == pytest.approx(one * 5)
    assert pa_driver.modelled_value("cmim_array_w10u_l10u_nx2_ny2") == pytest.approx(600e-15)


@pytest.mark.parametrize("name", ["rppd_array_w2u_l2815n_nx_parallel_d1", "cmim_array_w10u_lu_nx2_ny1",
                                  "guard_ring_ptap_w1u_h1u_width300n", ""])
def test_garbled_or_other_cell_fails(name):
    with pytest.raises(ParameterError):
        pa_driver.modelled_value(name)


def test_missing_gate_value_fails(tmp_path):
    text = (ROOT / design.DESIGN).read_text()
    path = tmp_path / "pa_driver.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("series_aux")))
    with pytest.raises(ParameterError, match="series_aux"):
        design.load_values(path)
