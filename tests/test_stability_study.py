# ------------------------------------------------------------------------------
# test_stability_study.py    deck composition of the stability study
# ------------------------------------------------------------------------------

import pytest

from diorite import design, ngspice
from diorite.measure.tables import MeasureError
from diorite.study import stability


def test_deck_has_absolute_includes_and_late_overrides(root):
    corner = ngspice.corners(root)["ss"]
    text = stability.deck(root, corner, {"gate_series_main": "50"})
    lines = text.splitlines()
    assert lines[0] == (root / stability.BENCH).read_text().splitlines()[0]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(path.startswith("/") for path in includes)
    assert str(root.resolve() / "build" / "design" / "pa_driver.spice") in includes
    override = lines.index(".param gate_series_main=50")
    assert override > lines.index(f".include {root.resolve() / 'build' / 'design' / 'pa_driver.spice'}")
    assert override < lines.index(".control")
    assert ".temp 85.0" in lines


def test_bench_without_control_fails(root, tmp_path):
    (tmp_path / stability.BENCH).parent.mkdir(parents=True)
    (tmp_path / stability.BENCH).write_text("title\n.include x.spice\n.end\n")
    with pytest.raises(MeasureError, match=".control"):
        stability.deck(tmp_path, ngspice.corners(root)["tt"], {})


def test_variants_scale_the_design_values(root):
    values = design.load_values(root / design.DESIGN)
    cases = dict(stability.variants(values))
    assert float(cases["neutralisation x 1.25"]["gate_neutral_main"]) == pytest.approx(
        1.25 * values["gate_neutral_main"][1], rel=1e-5)
    assert cases["as designed"] == {}


def test_notes_are_read(root):
    lines = ["gain_hp_db = 13.6", "note: hp two-port mu is least at 10.000 GHz, 1.0458",
             "note: hp common-mode mu is least at 3.311 GHz, 1.2127"]
    assert stability.notes(lines) == {("hp", "two-port"): (1.0458, 10.0), ("hp", "common-mode"): (1.2127, 3.311)}
