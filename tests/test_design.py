# ------------------------------------------------------------------------------
# test_design.py    driver sizes and their SPICE parameters
# ------------------------------------------------------------------------------

import re

import pytest

from diorite import design
from diorite.params import ParameterError

CORE = {
    "finger_width":    "2u",
    "length":          "0.13u",
    "main_fingers":    "40",
    "aux_fingers":     "13",
    "replica_fingers": "8",
}


def write(folder, text):
    path = folder / "pa_driver.toml"
    path.write_text(text)
    return path


def core_text(core, table="core"):
    return "\n".join([f"[{table}]"] + [f'{key} = "{value}"' for key, value in core.items()]) + "\n"


# ------------------------------------------------------------------------------
# Committed design
# ------------------------------------------------------------------------------

def test_committed_design(root):
    core = design.load(root / design.DESIGN)
    assert core == design.Core(finger_width=2000, length=130, main_fingers=51, aux_fingers=17, replica_fingers=16)


def test_main_to_auxiliary_ratio_is_three_to_one(root):
    core = design.load(root / design.DESIGN)
    main = core.main_fingers * core.finger_width
    aux = core.aux_fingers * core.finger_width
    assert abs(main - 3 * aux) <= 3 * core.finger_width


def test_units_are_bare_devices(root):
    core = design.load(root / design.DESIGN)
    assert core.unit(core.main_fingers).name == "rf_nmos_w2u_l130n_nf51_bare"
    assert core.unit(core.replica_fingers).name == "rf_nmos_w2u_l130n_nf16_bare"


# ------------------------------------------------------------------------------
# Limits and faults
# ------------------------------------------------------------------------------

def test_eight_replica_fingers_pass(tmp_path):
    path = write(tmp_path, core_text({**CORE, "replica_fingers": "8"}))
    assert design.load(path).replica_fingers == 8


def test_seven_replica_fingers_fail(tmp_path):
    path = write(tmp_path, core_text({**CORE, "replica_fingers": "7"}))
    with pytest.raises(ParameterError, match=r"parameter replica_fingers\b"):
        design.load(path)


@pytest.mark.parametrize("key, value", [
    ("finger_width", "3010n"),
    ("length",       "125n"),
    ("main_fingers", "65"),
    ("aux_fingers",  "0"),
])
def test_value_out_of_range_fails(tmp_path, key, value):
    path = write(tmp_path, core_text({**CORE, key: value}))
    with pytest.raises(ParameterError, match=rf"parameter {key}\b"):
        design.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        design.load(tmp_path / "pa_driver.toml")


def test_garbled_toml_fails(tmp_path):
    path = write(tmp_path, '[core\nfinger_width = "2u\n')
    with pytest.raises(ParameterError, match="pa_driver.toml"):
        design.load(path)


def test_file_of_binary_bytes_fails(tmp_path):
    path = tmp_path / "pa_driver.toml"
    path.write_bytes(b"\xff\xfe\x00\x01[core]\n")
    with pytest.raises(ParameterError):
        design.load(path)


def test_missing_core_table_fails(tmp_path):
    path = write(tmp_path, core_text(CORE, table="sizes"))
    with pytest.raises(ParameterError, match=r"\[core\]"):
        design.load(path)


def test_core_that_is_not_a_table_fails(tmp_path):
    path = write(tmp_path, "core = 3\n")
    with pytest.raises(ParameterError):
        design.load(path)


@pytest.mark.parametrize("key", list(CORE))
def test_missing_key_fails(tmp_path, key):
    given = dict(CORE)
    del given[key]
    path = write(tmp_path, core_text(given))
    with pytest.raises(ParameterError, match=rf"parameter {key}\b"):
        design.load(path)


def test_unknown_key_fails(tmp_path):
    path = write(tmp_path, core_text({**CORE, "spare_fingers": "4"}))
    with pytest.raises(ParameterError, match="spare_fingers"):
        design.load(path)


def test_count_written_as_a_number_fails(tmp_path):
    path = write(tmp_path, core_text(CORE).replace('main_fingers = "40"', "main_fingers = 40"))
    with pytest.raises(ParameterError, match=r"parameter main_fingers\b"):
        design.load(path)


# ------------------------------------------------------------------------------
# SPICE parameters
# ------------------------------------------------------------------------------

def test_spice_parameters_match_case(root, case):
    source = "tests/cases/driver_small.toml"
    core = design.load(root / source)
    assert design.spice_parameters(core, source) == case("driver_small.spice")


def test_built_parameters_match_design(root, built):
    core = design.load(root / "design" / "pa_driver.toml")
    values = design.load_values(root / "design" / "pa_driver.toml")
    expected = design.spice_parameters(core, "design/pa_driver.toml", values)
    assert built("build/design/pa_driver.spice").read_text() == expected


# ------------------------------------------------------------------------------
# Bench-side values
# ------------------------------------------------------------------------------

def committed_text(root):
    return (root / design.DESIGN).read_text()


def test_committed_values_are_read(root):
    values = design.load_values(root / design.DESIGN)
    assert values["output_primary"] == ("6.477n", pytest.approx(6.477e-9))
    assert values["gate_feed_aux"] == ("1.2k", pytest.approx(1200.0))
    assert len(values) == sum(len(keys) for keys in design.VALUES.values())


@pytest.mark.parametrize("text, reason", [
    ('tune            = "255.4x"', "not a SPICE number"),
    ('tune            = "-255.4f"', "must be positive"),
    ('tune            = "0"', "must be positive"),
    ("tune            = 255.4", "must be a string"),
])
def test_bad_value_fails_naming_it(root, tmp_path, text, reason):
    # the first tune key is the output table's
    path = write(tmp_path, re.sub(r'^tune +=.*$', lambda match: text, committed_text(root), count=1, flags=re.M))
    with pytest.raises(ParameterError, match=rf"\[output\]: parameter tune = .*{reason}"):
        design.load_values(path)


def test_missing_value_table_fails(root, tmp_path):
    path = write(tmp_path, committed_text(root).replace("[gate]", "[gates]"))
    with pytest.raises(ParameterError, match=r"\[gate\] table is missing"):
        design.load_values(path)


def test_missing_value_fails(root, tmp_path):
    text = "\n".join(line for line in committed_text(root).splitlines() if not line.startswith("feed_aux"))
    with pytest.raises(ParameterError, match=r"parameter feed_aux is missing"):
        design.load_values(write(tmp_path, text + "\n"))


def test_unknown_value_fails(root, tmp_path):
    text = committed_text(root).replace("[bias]\n", '[bias]\nspare_current = "1m"\n')
    with pytest.raises(ParameterError, match="spare_current"):
        design.load_values(write(tmp_path, text))
