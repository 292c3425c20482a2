# ------------------------------------------------------------------------------
# test_params.py    parameter parsing, limits and names
# ------------------------------------------------------------------------------

import re

import pytest

from diorite import cells, params
from diorite.cells import CmimArray, GuardRing, Mirror, RfNmos, RppdArray
from diorite.params import ParameterError

NMOS = {"w": "2u", "l": "130n", "nf": "16", "guard": "1"}
RING = {"w": "10u", "h": "5u", "kind": "ptap", "width": "600n"}
ARRAY = {"w": "1u", "l": "4u", "n": "8", "connect": "parallel", "dummies": "1"}
MIRROR = {"w": "4u", "l": "2u", "ratio": "1x4", "dummies": "1", "rdeg": "4k"}
CMIM = {"w": "12.25u", "l": "12.25u", "nx": "2", "ny": "2"}
BASE = {RfNmos: NMOS, GuardRing: RING, RppdArray: ARRAY, Mirror: MIRROR, CmimArray: CMIM}


def refused(generator, given, parameter):
    with pytest.raises(ParameterError) as caught:
        generator.parse(given)
    message = str(caught.value)
    assert generator.KIND in message
    assert re.search(rf"\bparameter {parameter}\b", message), message


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

LIMITS = [
    # generator  parameter  inside  value   past
    (RfNmos,     "w",       "500n", 500,    "490n"),
    (RfNmos,     "w",       "3u",   3000,   "3010n"),
    (RfNmos,     "l",       "130n", 130,    "125n"),
    (RfNmos,     "l",       "1u",   1000,   "1005n"),
    (RfNmos,     "nf",      "1",    1,      "0"),
    (RfNmos,     "nf",      "64",   64,     "65"),
    (GuardRing,  "w",       "1u",   1000,   "995n"),
    (GuardRing,  "h",       "1u",   1000,   "995n"),
    (GuardRing,  "w",       "500u", 500000, "500005n"),
    (GuardRing,  "h",       "500u", 500000, "500005n"),
    (GuardRing,  "width",   "300n", 300,    "295n"),
    (GuardRing,  "width",   "5u",   5000,   "5005n"),
    (RppdArray,  "w",       "500n", 500,    "495n"),
    (RppdArray,  "w",       "6.5u", 6500,   "6505n"),
    (RppdArray,  "l",       "500n", 500,    "495n"),
    (RppdArray,  "l",       "50u",  50000,  "50005n"),
    (RppdArray,  "n",       "1",    1,      "0"),
    (RppdArray,  "n",       "64",   64,     "65"),
    (RppdArray,  "dummies", "2",    2,      "3"),
    (Mirror,     "w",       "1u",   1000,   "990n"),
    (Mirror,     "w",       "10u",  10000,  "10010n"),
    (Mirror,     "l",       "500n", 500,    "495n"),
    (Mirror,     "l",       "5u",   5000,   "5005n"),
    (Mirror,     "dummies", "1",    1,      "0"),
    (Mirror,     "dummies", "2",    2,      "3"),
    (Mirror,     "rdeg",    "500",  500,    "499"),
    (Mirror,     "rdeg",    "10k",  10000,  "10001"),
    (Mirror,     "ratio",   "1x16", (1, 16),             "1x17"),
    (Mirror,     "ratio",   "1x2",  (1, 2),              "0x2"),
    (Mirror,     "ratio",   "2x2x2x2x2", (2, 2, 2, 2, 2), "2x2x2x2x2x2"),
    (Mirror,     "ratio",   "16x16x16",  (16, 16, 16),    "16x16x16x2"),
    (CmimArray,  "w",       "1145n", 1145,  "1140n"),
    (CmimArray,  "w",       "25u",  25000,  "25005n"),
    (CmimArray,  "l",       "1145n", 1145,  "1140n"),
    (CmimArray,  "l",       "25u",  25000,  "25005n"),
    (CmimArray,  "nx",      "1",    1,      "0"),
    (CmimArray,  "nx",      "8",    8,      "9"),
    (CmimArray,  "ny",      "1",    1,      "0"),
    (CmimArray,  "ny",      "8",    8,      "9"),
]


@pytest.mark.parametrize("generator, parameter, inside, value, past", LIMITS)
def test_limit_inside_passes(generator, parameter, inside, value, past):
    device = generator.parse({**BASE[generator], parameter: inside})
    assert getattr(device, parameter) == value


@pytest.mark.parametrize("generator, parameter, inside, value, past", LIMITS)
def test_limit_past_fails(generator, parameter, inside, value, past):
    refused(generator, {**BASE[generator], parameter: past}, parameter)


# ------------------------------------------------------------------------------
# Garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("generator, parameter, value", [
    (RfNmos,    "w",     "2.005u"),
    (RfNmos,    "w",     "2005n"),
    (RfNmos,    "l",     "0.1301u"),
    (RfNmos,    "l",     "132n"),
    (GuardRing, "width", "602n"),
    (RppdArray, "w",     "1002n"),
    (RppdArray, "l",     "4.0001u"),
    (Mirror,    "w",     "4005n"),
    (Mirror,    "l",     "2002n"),
    (CmimArray, "w",     "12.251u"),
    (CmimArray, "l",     "12252n"),
])
def test_off_grid_fails(generator, parameter, value):
    refused(generator, {**BASE[generator], parameter: value}, parameter)


@pytest.mark.parametrize("generator, parameter, value", [
    (RfNmos,    "w",     "2x"),
    (RfNmos,    "w",     "abc"),
    (RfNmos,    "w",     ""),
    (RfNmos,    "w",     "-2u"),
    (RfNmos,    "w",     "2 u"),
    (RfNmos,    "w",     "2uu"),
    (RfNmos,    "w",     "2U"),
    (RfNmos,    "l",     "1e999999u"),
    (RfNmos,    "nf",    "1.5"),
    (RfNmos,    "nf",    "16.0"),
    (RfNmos,    "nf",    "-1"),
    (RfNmos,    "nf",    ""),
    (RfNmos,    "guard", "2"),
    (RfNmos,    "guard", "yes"),
    (GuardRing, "kind",  "nwell"),
    (GuardRing, "h",     "5um"),
    (RppdArray, "l",     "4um"),
    (RppdArray, "n",     "8.0"),
    (RppdArray, "n",     ""),
    (RppdArray, "connect", "serial"),
    (RppdArray, "connect", "Parallel"),
    (RppdArray, "dummies", "-1"),
    (RppdArray, "dummies", "one"),
    (Mirror,    "ratio", "4"),
    (Mirror,    "ratio", "1x"),
    (Mirror,    "ratio", "x4"),
    (Mirror,    "ratio", "1x4x"),
    (Mirror,    "ratio", "1:4"),
    (Mirror,    "ratio", "1X4"),
    (Mirror,    "ratio", ""),
    (Mirror,    "rdeg",  "4kk"),
    (Mirror,    "rdeg",  "4 k"),
    (Mirror,    "rdeg",  "4K"),
    (Mirror,    "rdeg",  "1000.5"),
    (Mirror,    "rdeg",  "-4k"),
    (Mirror,    "rdeg",  "4meg"),
    (Mirror,    "dummies", "one"),
    (CmimArray, "w",     "12.25um"),
    (CmimArray, "l",     "12,25u"),
    (CmimArray, "nx",    "2.0"),
    (CmimArray, "nx",    "two"),
    (CmimArray, "ny",    "-2"),
    (CmimArray, "ny",    ""),
])
def test_garbled_value_fails(generator, parameter, value):
    refused(generator, {**BASE[generator], parameter: value}, parameter)


@pytest.mark.parametrize("generator, parameter, value", [
    (RfNmos,    "w",     2000),
    (RfNmos,    "nf",    16),
    (RfNmos,    "guard", True),
    (GuardRing, "width", 0.6),
    (RppdArray, "n",     8),
    (Mirror,    "ratio", (1, 4)),
    (Mirror,    "rdeg",  4000),
    (Mirror,    "dummies", 1),
    (CmimArray, "w",     12250),
    (CmimArray, "nx",    2),
])
def test_value_that_is_not_a_string_fails(generator, parameter, value):
    refused(generator, {**BASE[generator], parameter: value}, parameter)


@pytest.mark.parametrize("generator, parameter", [
    (generator, parameter) for generator, given in BASE.items() for parameter in given])
def test_missing_parameter_fails(generator, parameter):
    given = dict(BASE[generator])
    del given[parameter]
    refused(generator, given, parameter)


@pytest.mark.parametrize("generator", [RfNmos, GuardRing, RppdArray, Mirror, CmimArray])
def test_unknown_parameter_fails(generator):
    refused(generator, {**BASE[generator], "colour": "1"}, "colour")


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def test_example_name():
    assert RfNmos.parse(NMOS).name == "rf_nmos_w2u_l130n_nf16"
    assert RfNmos.from_name("rf_nmos_w2u_l130n_nf16") == RfNmos(w=2000, l=130, nf=16, guard=True)


@pytest.mark.parametrize("generator, given, name", [
    (RfNmos,    {"w": "2u",    "l": "0.13u", "nf": "16", "guard": "1"},  "rf_nmos_w2u_l130n_nf16"),
    (RfNmos,    {"w": "2u",    "l": "0.13u", "nf": "16", "guard": "0"},  "rf_nmos_w2u_l130n_nf16_bare"),
    (RfNmos,    {"w": "500n",  "l": "130n",  "nf": "1",  "guard": "1"},  "rf_nmos_w500n_l130n_nf1"),
    (RfNmos,    {"w": "2.51u", "l": "155n",  "nf": "7",  "guard": "0"},  "rf_nmos_w2510n_l155n_nf7_bare"),
    (RfNmos,    {"w": "3u",    "l": "1u",    "nf": "64", "guard": "0"},  "rf_nmos_w3u_l1u_nf64_bare"),
    (GuardRing, {"w": "10u",   "h": "5u",    "kind": "ptap", "width": "0.6u"}, "guard_ring_ptap_w10u_h5u_width600n"),
    (GuardRing, {"w": "1100n", "h": "500u",  "kind": "ntap", "width": "5u"},   "guard_ring_ntap_w1100n_h500u_width5u"),
    (GuardRing, {"w": "12.345u", "h": "4u",  "kind": "ntap", "width": "300n"}, "guard_ring_ntap_w12345n_h4u_width300n"),
    (RppdArray, {"w": "1u",    "l": "4u",    "n": "47", "connect": "parallel", "dummies": "1"},
     "rppd_array_w1u_l4u_n47_parallel_d1"),
    (RppdArray, {"w": "0.5u",  "l": "2.505u", "n": "3", "connect": "series",   "dummies": "0"},
     "rppd_array_w500n_l2505n_n3_series_d0"),
    (RppdArray, {"w": "6.5u",  "l": "50u",   "n": "64", "connect": "series",   "dummies": "2"},
     "rppd_array_w6500n_l50u_n64_series_d2"),
    (Mirror,    {"w": "4u", "l": "2u", "ratio": "2x8x4x2", "dummies": "1", "rdeg": "4k"},
     "mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k"),
    (Mirror,    {"w": "4u", "l": "2000n", "ratio": "1x4", "dummies": "1", "rdeg": "0"}, "mirror_w4u_l2u_ratio1x4_d1_rdeg0"),
    (Mirror,    {"w": "1.5u", "l": "0.75u", "ratio": "2x2", "dummies": "2", "rdeg": "4.7k"},
     "mirror_w1500n_l750n_ratio2x2_d2_rdeg4700"),
    (Mirror,    {"w": "10u", "l": "5u", "ratio": "16x8x8x8x8", "dummies": "2", "rdeg": "10000"},
     "mirror_w10u_l5u_ratio16x8x8x8x8_d2_rdeg10k"),
    (CmimArray, {"w": "12.25u", "l": "12250n", "nx": "2", "ny": "2"}, "cmim_array_w12250n_l12250n_nx2_ny2"),
    (CmimArray, {"w": "1.145u", "l": "1145n",  "nx": "1", "ny": "1"}, "cmim_array_w1145n_l1145n_nx1_ny1"),
    (CmimArray, {"w": "25u",    "l": "25000n", "nx": "8", "ny": "8"}, "cmim_array_w25u_l25u_nx8_ny8"),
])
def test_name_round_trip(generator, given, name):
    piece = {"piece": True} if given.get("guard") == "0" else {}
    device = generator.parse(given, **piece)
    assert device.name == name
    assert generator.from_name(name, **piece) == device
    if piece:
        with pytest.raises(ParameterError, match=r"\bparameter guard\b"):
            cells.from_name(name)
    else:
        assert cells.from_name(name) == device


@pytest.mark.parametrize("name", [
    "nokit_nmos_w2u",
    "rf_nmos_w2u_l130n",
    "rf_nmos_w2u_l130n_nf16_guarded",
    "rf_nmos_w2.5u_l130n_nf16",
    "rf_nmos_w2u_l130n_nf",
    "RF_NMOS_w2u_l130n_nf16",
])
def test_name_that_is_not_an_rf_nmos_fails(name):
    with pytest.raises(ParameterError):
        RfNmos.from_name(name)


@pytest.mark.parametrize("name", [
    "nokit_nmos_w2u",
    "guard_ring_pwell_w10u_h5u_width600n",
    "guard_ring_ptap_w10u_h5u",
    "guard_ring_ptap_w10u_h5u_width0.6u",
])
def test_name_that_is_not_a_guard_ring_fails(name):
    with pytest.raises(ParameterError):
        GuardRing.from_name(name)


@pytest.mark.parametrize("name", [
    "nokit_array_w1u_l4u_n8_parallel_d1",
    "rppd_array_w1u_l4u_n8_parallel",
    "rppd_array_w1u_l4u_n8_parallel_d",
    "rppd_array_w1u_l4u_n8_d1",
    "rppd_array_w1.5u_l4u_n8_parallel_d1",
    "rppd_array_w1u_l4u_n8_Parallel_d1",
])
def test_name_that_is_not_an_rppd_array_fails(name):
    with pytest.raises(ParameterError):
        RppdArray.from_name(name)


@pytest.mark.parametrize("name", [
    "nokit_mirror_w4u",
    "mirror_w4u_l2u_ratio1x4_d1",
    "mirror_w4u_l2u_ratio1x4_rdeg0",
    "mirror_w4u_l2u_ratio1:4_d1_rdeg0",
    "mirror_w4u_l2u_ratio1x4_d1_rdeg4.7k",
    "MIRROR_w4u_l2u_ratio1x4_d1_rdeg0",
])
def test_name_that_is_not_a_mirror_fails(name):
    with pytest.raises(ParameterError):
        Mirror.from_name(name)


@pytest.mark.parametrize("name, parameter", [
    ("rf_nmos_w2u_l130n_nf65",             "nf"),
    ("rf_nmos_w4u_l130n_nf16",             "w"),
    ("rf_nmos_w2u_l125n_nf16_bare",        "l"),
    ("guard_ring_ptap_w10u_h5u_width6u",   "width"),
    ("rppd_array_w1u_l4u_n65_parallel_d1", "n"),
    ("rppd_array_w7u_l4u_n8_series_d1",    "w"),
    ("rppd_array_w1u_l51u_n8_series_d1",   "l"),
    ("rppd_array_w1u_l4u_n8_parallel_d3",  "dummies"),
    ("rppd_array_w1u_l4u_n8_serial_d1",    "connect"),
    ("mirror_w4u_l2u_ratio1x3_d1_rdeg0",   "ratio"),
    ("mirror_w4u_l2u_ratio1x4_d3_rdeg0",   "dummies"),
    ("mirror_w4u_l2u_ratio1x4_d1_rdeg20k", "rdeg"),
    ("cmim_array_w26u_l10u_nx2_ny1",       "w"),
    ("cmim_array_w10u_l1u_nx2_ny1",        "l"),
    ("cmim_array_w10u_l10u_nx10_ny1",      "nx"),
    ("cmim_array_w10u_l10u_nx2_ny0",       "ny"),
])
def test_name_out_of_range_fails(name, parameter):
    with pytest.raises(ParameterError, match=rf"\bparameter {parameter}\b"):
        cells.from_name(name)


# A cell listed under another spelling of its sizes would be drawn and
# netlisted under its own name, so the file and the cell would disagree.
@pytest.mark.parametrize("name", [
    "rf_nmos_w2000n_l130n_nf16",
    "rf_nmos_w2u_l130n_nf016",
    "guard_ring_ptap_w10000n_h5u_width600n",
    "rppd_array_w1000n_l4u_n8_parallel_d1",
    "rppd_array_w1u_l4u_n08_parallel_d1",
    "rppd_array_w1u_l4u_n8_parallel_d01",
    "mirror_w4u_l2u_ratio01x4_d1_rdeg0",
    "mirror_w4u_l2u_ratio1x4_d1_rdeg4000",
    "mirror_w4000n_l2u_ratio1x4_d1_rdeg0",
    "cmim_array_w10000n_l10u_nx2_ny1",
    "cmim_array_w10u_l10u_nx02_ny1",
])
def test_name_in_another_spelling_is_not_renamed(name):
    try:
        device = cells.from_name(name)
    except ParameterError:
        return
    assert device.name == name


# ------------------------------------------------------------------------------
# Length text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nm, text", [
    (130,    "130n"),
    (600,    "600n"),
    (1000,   "1u"),
    (2000,   "2u"),
    (2510,   "2510n"),
    (80000,  "80u"),
    (100000, "100u"),
    (500000, "500u"),
])
def test_name_length(nm, text):
    assert params.name_length(nm) == text


@pytest.mark.parametrize("nm, text", [
    (5,      "0.005u"),
    (130,    "0.13u"),
    (500,    "0.5u"),
    (1005,   "1.005u"),
    (2000,   "2u"),
    (2510,   "2.51u"),
    (32000,  "32u"),
    (80000,  "80u"),
    (100000, "100u"),
])
def test_spice_length(nm, text):
    assert params.spice_length(nm) == text


@pytest.mark.parametrize("nm", [5, 130, 1005, 2510, 80000, 100000])
def test_length_text_parses_back(nm):
    for text in (params.name_length(nm), params.spice_length(nm)):
        assert params.length("test", "x", text, 0, 10**6) == nm


# ------------------------------------------------------------------------------
# SPICE values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("6.48n", 6.48e-9), ("300", 300.0), (".5p", 0.5e-12), ("-2e-3", -2e-3), ("1.5MEG", 1.5e6), ("1.2k", 1200.0),
])
def test_spice_value_by_hand(text, value):
    assert params.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "6.48x", "n", "1.2.3p", "1e", "five"])
def test_garbled_spice_value_is_refused(text):
    assert params.spice_value(text) is None
