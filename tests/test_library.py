# ------------------------------------------------------------------------------
# test_library.py    cell names listed by the sign-off configurations
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from diorite import blocks, cells, library
from diorite.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]

SIZES = tomllib.loads((ROOT / "tests" / "cases" / "primitive_sizes.toml").read_text())
LISTED = {entry["name"] for entry in SIZES["signed"]} | {"pa_core", "pa_bias", "pa_driver"}


def configure(folder, files):
    (folder / "signoff").mkdir()
    for name, text in files.items():
        (folder / "signoff" / name).write_text(text)
    return folder


def test_both_configurations_are_read():
    assert set(library.listed_cells(ROOT)) == LISTED


def test_every_name_once():
    names = library.listed_cells(ROOT)
    assert len(names) == len(set(names))


@pytest.mark.parametrize("name", sorted(LISTED - set(blocks.BLOCKS)))
def test_listed_primitive_parses(name):
    assert cells.from_name(name).name == name


@pytest.mark.parametrize("name", ["nokit_cell_w1u", "pa_core", "rf_nmosx_w2u_l130n_nf16", ""])
def test_unknown_prefix_fails(name):
    with pytest.raises(ParameterError):
        cells.from_name(name)


# ------------------------------------------------------------------------------
# Small configurations
# ------------------------------------------------------------------------------

def test_limits_files_are_skipped(tmp_path):
    root = configure(tmp_path, {
        "first.toml":        '[library]\ncells = ["alpha", "beta"]\n',
        "first.limits.toml": '[library]\ncells = ["gamma"]\n',
    })
    assert library.listed_cells(root) == ["alpha", "beta"]


def test_name_in_two_configurations_comes_once(tmp_path):
    root = configure(tmp_path, {
        "first.toml":  '[library]\ncells = ["alpha", "beta"]\n',
        "second.toml": '[library]\ncells = ["beta", "gamma"]\n',
    })
    assert library.listed_cells(root) == ["alpha", "beta", "gamma"]


def test_cell_entries_without_layout_are_skipped(tmp_path):
    root = configure(tmp_path, {
        "first.toml": '[[cell]]\nname = "alpha"\nlayout = "build/gds/alpha.gds"\n\n'
                      '[[cell]]\nname = "beta"\nlayout = ""\n',
    })
    assert library.listed_cells(root) == ["alpha"]
