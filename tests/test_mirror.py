# ------------------------------------------------------------------------------
# test_mirror.py    mirror pattern, degeneration, netlist and bench
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from diorite import cells, ngspice
from diorite.cells import Mirror
from diorite.cells.mirror import RPPD_WIDTH, centroid_pattern, resistor_length, resistor_ohms
from diorite.measure import mirror as measure
from diorite.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "primitives.limits.toml"
LISTED = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
MIRRORS = [name for name in LISTED if name.startswith("mirror_")]
BIAS = "mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k"


def given(ratio, rdeg="0"):
    return {"w": "4u", "l": "2u", "ratio": ratio, "dummies": "1", "rdeg": rdeg}


# ------------------------------------------------------------------------------
# Common-centroid pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, row", [
    ((2, 2),           (0, 1, 1, 0)),
    ((1, 2),           (1, 0, 1)),
    ((1, 4),           (1, 1, 0, 1, 1)),
    ((2, 8, 2, 2, 2),  (1, 1, 0, 2, 3, 4, 1, 1, 1, 1, 4, 3, 2, 0, 1, 1)),
    ((4, 3),           (0, 1, 0, 1, 0, 1, 0)),
])
def test_pattern_by_hand(counts, row):
    assert centroid_pattern(counts) == row


@pytest.mark.parametrize("ratio", ["1x2", "2x2", "1x4", "2x8x2x2", "16x8x8x8x8", "3x16x2", "1x16", "2x2x2x2x2"])
def test_every_device_shares_the_centroid(ratio):
    device = Mirror.parse(given(ratio))
    row = device.pattern
    assert row == row[::-1]
    assert [row.count(index) for index in range(len(device.ratio))] == list(device.ratio)
    centre = (len(row) - 1) / 2
    for index in range(len(device.ratio)):
        places = [place for place, unit in enumerate(row) if unit == index]
        assert sum(places) / len(places) == pytest.approx(centre)


@pytest.mark.parametrize("ratio", ["1x1", "1x3", "3x5", "1x2x3", "2x1x1"])
def test_two_odd_counts_are_refused(ratio):
    with pytest.raises(ParameterError, match=r"\bparameter ratio\b"):
        Mirror.parse(given(ratio))


def test_two_by_two_is_accepted():
    assert Mirror.parse(given("2x2")).pattern == (0, 1, 1, 0)


def test_pattern_needs_symmetric_counts():
    with pytest.raises(ValueError):
        centroid_pattern((1, 3))


# ------------------------------------------------------------------------------
# Degeneration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ohms, length", [(500, 710), (4000, 7600), (10000, 19415)])
def test_resistor_length_by_hand(ohms, length):
    # 260 ohm/sq over (0.5 + 0.012) um, and 2 x 35 ohm um / 0.5 um of heads
    assert resistor_length(ohms) == length
    assert resistor_ohms(length) == pytest.approx(ohms, abs=260 * 2.5e-3 / 0.512)


def test_resistor_length_is_on_the_grid():
    for ohms in range(500, 10001, 37):
        assert resistor_length(ohms) % 5 == 0


def test_kit_model_gives_the_stated_resistance(root, tmp_path):
    corner = ngspice.corners(root, LIMITS)["tt"]
    lines = []
    for index, ohms in enumerate((500, 4000, 10000)):
        lines += [f"V{index} a{index} 0 0.01",
                  f"XR{index} a{index} 0 0 rppd w={RPPD_WIDTH / 1000}u l={resistor_length(ohms) / 1000}u b=0"]
    prints = [f'echo "r{index} = $&r{index}"' for index in range(3)]
    lets = [f"let r{index} = -0.01 / i(V{index})" for index in range(3)]
    deck = "\n".join(["rppd against its length", corner.header(), *lines,
                      ".control", "op", *lets, *prints, ".endc", ".end", ""])
    found = ngspice.values(ngspice.run(deck, tmp_path), ["r0", "r1", "r2"])
    for index, ohms in enumerate((500, 4000, 10000)):
        assert found[f"r{index}"] == pytest.approx(ohms, rel=2e-3)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [BIAS, "mirror_w4u_l2u_ratio1x4_d1_rdeg0"])
def test_netlist_matches_case(case, name):
    assert Mirror.from_name(name).netlist() == case(f"{name}.spice")


def test_ports_name_a_single_output_out():
    assert Mirror.parse(given("1x4")).ports == ["in", "out", "vss"]
    assert Mirror.parse(given("2x8x2x2")).ports == ["in", "out1", "out2", "out3", "vss"]


def test_resistors_follow_the_row():
    device = Mirror.from_name(BIAS)
    resistors = [line.split() for line in device.netlist().splitlines() if line.startswith("XR")]
    assert len(resistors) == device.units
    assert [fields[1] for fields in resistors] == [f"s_{device.drains[unit]}" for unit in device.pattern]
    assert not any(field.startswith("m=") for fields in resistors for field in fields)


def test_no_resistor_without_degeneration():
    text = Mirror.parse(given("1x4", "0")).netlist()
    assert "rppd" not in text and " s_" not in text


# ------------------------------------------------------------------------------
# Built layouts
# ------------------------------------------------------------------------------

def instances(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    found = {}
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index).basic_name()
        found.setdefault(child, []).append(instance.trans.disp.x)
    return found


def test_mirrors_are_listed():
    assert MIRRORS


@pytest.mark.parametrize("name", MIRRORS)
def test_built_row_holds_units_dummies_and_resistors(built, name):
    device = Mirror.from_name(name)
    found = instances(built(f"build/gds/{name}.gds"), name)
    islands = sorted(found["nmos"])
    assert len(islands) == device.units + 2 * device.dummies
    steps = {right - left for left, right in zip(islands, islands[1:])}
    assert len(steps) == 1
    assert len(found.get("rppd", [])) == (device.units if device.rdeg else 0)


# ------------------------------------------------------------------------------
# Bench on the generator's netlist
# ------------------------------------------------------------------------------
# A second simulation of benches/mirror.sp, on the schematic at tt. Every
# current is held to its nominal value within 1 %, which a mirror at twice
# its ratio, or with input and output exchanged, can't meet.

def test_bench_on_the_schematic(root, tmp_path):
    corner = ngspice.corners(root, LIMITS)["tt"]
    deck = (root / "benches" / "mirror.sp").read_text()
    instance = [line.split() for line in deck.splitlines() if line.startswith("Xdut")]
    assert len(instance) == 1 and instance[0][-1] == BIAS
    device = Mirror.from_name(BIAS)
    assert len(instance[0]) - 2 == len(device.ports)
    text = ngspice.run(ngspice.after_title(deck, corner.header() + device.netlist()), tmp_path)
    values = measure.printed(text)
    assert values["i_in_ua"] == pytest.approx(50, rel=1e-3)
    assert values["i_out1_ua"] == pytest.approx(200, rel=0.01)
    assert values["i_out2_ua"] == pytest.approx(100, rel=0.01)
    assert values["i_out3_ua"] == pytest.approx(50, rel=0.01)
    assert measure.figures(values)["ratio_error_pct"] < 1


def test_deck_has_a_title_and_no_models(root):
    lines = (root / "benches" / "mirror.sp").read_text().splitlines()
    assert not lines[0].startswith("*") and lines[0].strip()
    assert not [line for line in lines if re.match(r"\s*\.(lib|include|subckt)\b", line, re.I)]
