# ------------------------------------------------------------------------------
# test_primitive_sizes.py    library sizes signed off and refused
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from diorite import cells
from diorite.cells import cmim_array, guard_ring, mirror, pair, pair_common_centroid, pair_interdigitated, rf_nmos, rppd_array
from diorite.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "primitive_sizes.toml").read_text())
SIGNED = [entry["name"] for entry in CASES["signed"]]
REFUSED = [(entry["name"], entry["parameter"]) for entry in CASES["refused"]]
LISTED = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]


def signed_of(kind):
    return [cells.from_name(name) for name in SIGNED if name.startswith(kind + "_")]


# ------------------------------------------------------------------------------
# Signed sizes
# ------------------------------------------------------------------------------

def test_signed_sizes_are_the_sign_off_list():
    assert SIGNED == LISTED


# About six sizes a generator keep the primitives stage inside its share of
# the CI time.
def test_sign_off_list_stays_in_budget():
    assert len(LISTED) <= 33


@pytest.mark.parametrize("name", SIGNED)
def test_signed_size_is_accepted(name):
    assert cells.from_name(name).name == name


@pytest.mark.parametrize("parameter, extremes", [
    ("w",  rf_nmos.WIDTH_RANGE),
    ("l",  rf_nmos.LENGTH_RANGE),
    ("nf", rf_nmos.FINGER_RANGE),
])
def test_rf_nmos_extremes_are_signed(parameter, extremes):
    values = {getattr(device, parameter) for device in signed_of("rf_nmos")}
    assert set(extremes) <= values


@pytest.mark.parametrize("parameter, extremes", [
    ("w",       rppd_array.WIDTH_RANGE),
    ("l",       rppd_array.LENGTH_RANGE),
    ("n",       rppd_array.COUNT_RANGE),
    ("dummies", rppd_array.DUMMY_RANGE),
    ("connect", rppd_array.CONNECTIONS),
])
def test_rppd_array_extremes_are_signed(parameter, extremes):
    values = {getattr(device, parameter) for device in signed_of("rppd_array")}
    assert set(extremes) <= values


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_least_opening_is_signed(kind):
    least = guard_ring.OPENING_LEAST[kind]
    rings = [ring for ring in signed_of("guard_ring") if ring.kind == kind]
    assert any(ring.w == least for ring in rings) and any(ring.h == least for ring in rings)


@pytest.mark.parametrize("parameter, extremes", [
    ("w",     (guard_ring.OPENING_MOST,)),
    ("h",     (guard_ring.OPENING_MOST,)),
    ("width", guard_ring.WIDTH_RANGE),
])
def test_guard_ring_extremes_are_signed(parameter, extremes):
    values = {getattr(ring, parameter) for ring in signed_of("guard_ring")}
    assert set(extremes) <= values


@pytest.mark.parametrize("parameter, extremes", [
    ("w",       mirror.WIDTH_RANGE),
    ("l",       mirror.LENGTH_RANGE),
    ("dummies", (1, 2)),
    ("rdeg",    (0,) + mirror.RDEG_RANGE),
])
def test_mirror_extremes_are_signed(parameter, extremes):
    values = {getattr(device, parameter) for device in signed_of("mirror")}
    assert set(extremes) <= values


@pytest.mark.parametrize("parameter, extremes", [
    ("w",  cmim_array.WIDTH_RANGE),
    ("l",  cmim_array.LENGTH_RANGE),
    ("nx", cmim_array.COUNT_RANGE),
    ("ny", cmim_array.COUNT_RANGE),
])
def test_cmim_array_extremes_are_signed(parameter, extremes):
    values = {getattr(device, parameter) for device in signed_of("cmim_array")}
    assert set(extremes) <= values


@pytest.mark.parametrize("kind, counts", [
    ("pair_common_centroid", ("units", pair_common_centroid.UNIT_RANGE)),
    ("pair_interdigitated", ("nf", pair_interdigitated.FINGER_RANGE)),
])
def test_pair_extremes_are_signed(kind, counts):
    signed = signed_of(kind)
    for parameter, extremes in (("w", pair.WIDTH_RANGE), ("l", pair.LENGTH_RANGE), ("dummies", pair.DUMMY_RANGE),
                                ("kind", tuple(pair.KINDS)), ("sources", pair.SOURCES), counts):
        assert set(extremes) <= {getattr(device, parameter) for device in signed}, parameter


def test_mirror_ratio_extremes_are_signed():
    ratios = [device.ratio for device in signed_of("mirror")]
    counts = {count for ratio in ratios for count in ratio}
    assert set(mirror.COUNT_RANGE) <= counts
    assert set(mirror.DEVICES_RANGE) <= {len(ratio) for ratio in ratios}
    assert mirror.UNITS_MOST in {sum(ratio) for ratio in ratios}
    assert 3 in {sum(ratio) for ratio in ratios}


# ------------------------------------------------------------------------------
# Refused sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, parameter", REFUSED)
def test_refused_size_names_its_parameter(name, parameter):
    with pytest.raises(ParameterError) as caught:
        cells.from_name(name)
    assert re.search(rf"\bparameter {parameter}\b", str(caught.value)), str(caught.value)


def test_ntap_least_opening_comes_from_the_notch_rule():
    assert guard_ring.OPENING_LEAST["ntap"] == 620 + 2 * 240
    accepted = cells.from_name("guard_ring_ntap_w1100n_h1100n_width300n")
    assert (accepted.w, accepted.h) == (1100, 1100)
    for name, parameter in (("guard_ring_ntap_w1095n_h1100n_width300n", "w"),
                            ("guard_ring_ntap_w1100n_h1095n_width300n", "h")):
        with pytest.raises(ParameterError, match=rf"\bparameter {parameter}\b"):
            cells.from_name(name)


def test_ptap_ring_keeps_its_least_opening():
    assert cells.from_name("guard_ring_ptap_w1u_h1u_width300n").w == 1000
    with pytest.raises(ParameterError, match=r"\bparameter w\b"):
        cells.from_name("guard_ring_ptap_w995n_h1u_width300n")


def test_bare_device_is_drawn_only_as_a_piece():
    piece = rf_nmos.RfNmos.from_name("rf_nmos_w2u_l130n_nf8_bare", piece=True)
    assert not piece.guard and piece.ports == ["d", "g", "s", "b"]
    with pytest.raises(ParameterError, match=r"\bparameter guard\b"):
        rf_nmos.RfNmos.parse({"w": "2u", "l": "130n", "nf": "8", "guard": "0"})

