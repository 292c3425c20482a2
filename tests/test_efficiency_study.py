# ------------------------------------------------------------------------------
# test_efficiency_study.py    dual-mode efficiency, sympy against the bench
# ------------------------------------------------------------------------------

import math
import shutil

import pytest
import sympy as sp

from diorite import ngspice
from diorite.measure.tables import MeasureError
from diorite.study import efficiency
from diorite.study.efficiency import ALPHA, THETA

CASE = "efficiency_four.txt"


def case_path(root, tmp_path, old=None, new=None):
    text = (root / "tests" / "cases" / CASE).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "run.out"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Derivation against hand values
# ------------------------------------------------------------------------------

def test_class_a_alone_is_half():
    assert sp.simplify(efficiency.efficiency().subs(ALPHA, 0)) == sp.Rational(1, 2)


def test_class_a_limit_is_half_at_any_alpha():
    assert sp.simplify(efficiency.efficiency().subs(THETA, 2 * sp.pi)) == sp.Rational(1, 2)


def test_class_b_alone_is_a_quarter_pi():
    assert efficiency.class_b_alone() == sp.pi / 4


def test_class_b_currents_by_hand():
    found = efficiency.currents()
    dc, fundamental = (term.subs({THETA: sp.pi, efficiency.DRIVE: 1}) for term in found["aux"])
    assert sp.simplify(dc - ALPHA / (2 * sp.pi)) == 0
    assert sp.simplify(fundamental - ALPHA / 4) == 0
    assert found["main"] == (sp.Rational(1, 2), efficiency.DRIVE / 2)


def test_derivation_is_the_corrected_reference_with_its_alpha():
    rescaled = efficiency.reference_corrected().subs(ALPHA, efficiency.peak_ratio())
    assert sp.simplify(efficiency.efficiency() - rescaled) == 0


def test_equation_5_as_printed_passes_one_and_misses_the_class_a_limit():
    printed = efficiency.numeric(efficiency.reference())
    assert printed(2.0, math.pi) > 1
    assert printed(0.5, 2 * math.pi) == pytest.approx(0.6)


def test_equation_3_dc_term_changes_sign():
    angle = efficiency.negative_dc_angle()
    assert math.tan(angle / 2) == pytest.approx(angle)
    assert math.sin(0.99 * angle / 2) - 0.99 * angle * math.cos(0.99 * angle / 2) < 0
    assert math.sin(1.01 * angle / 2) - 1.01 * angle * math.cos(1.01 * angle / 2) > 0


# ------------------------------------------------------------------------------
# Limits of the inputs
# ------------------------------------------------------------------------------

def test_pair_limits():
    efficiency.check_pair(0.0, 2 * math.pi)
    for alpha, theta in ((-1e-12, math.pi), (1.0, 2 * math.pi * (1 + 1e-12)), (1.0, 0.0), (math.nan, math.pi)):
        with pytest.raises(ValueError):
            efficiency.check_pair(alpha, theta)


def test_drive_limits():
    assert efficiency.conduction(math.pi, 1.0) == pytest.approx(math.pi)
    for drive in (1 + 1e-12, 0.0):
        with pytest.raises(ValueError, match="drive"):
            efficiency.conduction(math.pi, drive)


def test_class_c_device_turns_off_in_back_off():
    assert efficiency.conduction(0.5 * math.pi, 0.5) == 0.0
    assert efficiency.conduction(math.pi, 0.3) == pytest.approx(math.pi)


def test_class_a_back_off_by_hand():
    assert efficiency.back_off(0.0, math.pi, 1.0) == (pytest.approx(0.0), pytest.approx(0.5))
    assert efficiency.back_off(0.0, math.pi, 0.5) == (pytest.approx(20 * math.log10(2)), pytest.approx(0.125))


def test_difference_just_past_the_agreement():
    assert abs(efficiency.difference(1.0099, 1.0)) <= efficiency.AGREEMENT
    assert abs(efficiency.difference(1.0101, 1.0)) > efficiency.AGREEMENT
    assert abs(efficiency.difference(0.9899, 1.0)) > efficiency.AGREEMENT
    with pytest.raises(ValueError):
        efficiency.difference(math.nan, 1.0)
    with pytest.raises(ValueError):
        efficiency.difference(0.5, 0.0)


# ------------------------------------------------------------------------------
# Where the claim is reached
# ------------------------------------------------------------------------------

def test_alpha_for_the_claim_by_hand():
    # At theta = pi the derivation is (2 pi + alpha pi) / (4 pi + 4 alpha).
    solved = efficiency.alpha_for(efficiency.terms(), efficiency.CLAIM)
    assert solved(math.pi) == pytest.approx(1.12 * math.pi / (math.pi - 3.12))
    assert solved(1.25 * math.pi) is None


def test_alpha_for_needs_a_positive_dc():
    # Both pairs reach 0.75 at alpha = 2, the second with a negative DC.
    assert efficiency.alpha_for((1 + ALPHA, 2 + ALPHA), 0.75)(math.pi) == pytest.approx(2.0)
    assert efficiency.alpha_for((-1 - ALPHA, -2 - ALPHA), 0.75)(math.pi) is None


def test_least_in_either_order():
    assert efficiency.least([(1.0, 5.0), (2.0, 3.0), (3.0, None)]) == (3.0, 2.0)
    assert efficiency.least([(3.0, None), (2.0, 3.0), (1.0, 5.0)]) == (3.0, 2.0)
    with pytest.raises(ValueError, match="no angle"):
        efficiency.least([(1.0, None)])


def test_least_alpha_of_the_derivation():
    alpha, theta = efficiency.least_alpha(efficiency.terms())
    assert alpha == pytest.approx(20.30, rel=1e-3)
    assert theta == pytest.approx(0.758 * math.pi, rel=2e-3)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_bench_case_by_hand(root, tmp_path):
    found = efficiency.figures(efficiency.read_bench(case_path(root, tmp_path)), 100.0)
    assert found["dc"] == pytest.approx(0.0065915)
    assert found["fundamental"] == pytest.approx(0.00749997)
    assert found["efficiency"] == pytest.approx(0.749997 ** 2 / 200 / 0.0065915)


def test_bench_case_without_the_aux_table_fails(root, tmp_path):
    path = case_path(root, tmp_path, "Fourier analysis for i(vaux):", "Fourier analysis for i(vother):")
    with pytest.raises(MeasureError, match="i\\(vaux\\)"):
        efficiency.read_bench(path)


def test_bench_case_with_a_garbled_number_fails(root, tmp_path):
    path = case_path(root, tmp_path, "-0.0065915", "-0.006591x5")
    with pytest.raises(MeasureError, match="not a harmonic row"):
        efficiency.read_bench(path)


def test_bench_case_with_nan_fails(root, tmp_path):
    path = case_path(root, tmp_path, "-0.0065915", "nan")
    with pytest.raises(MeasureError, match="not finite"):
        efficiency.read_bench(path)


def test_supply_that_takes_power_fails(root, tmp_path):
    path = case_path(root, tmp_path, "-0.0065915", "0.0065915")
    with pytest.raises(MeasureError, match="supply"):
        efficiency.figures(efficiency.read_bench(path), 100.0)


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        efficiency.read_bench(tmp_path / "run.out")


def copied_bench(root, tmp_path, old, new):
    bench = tmp_path / efficiency.BENCH
    bench.parent.mkdir(parents=True)
    text = (root / efficiency.BENCH).read_text()
    assert old in text
    bench.write_text(text.replace(old, new))


def test_bench_without_the_device_tables_fails(root, tmp_path):
    copied_bench(root, tmp_path, "v(load) i(vdd) i(vmain) i(vaux)", "v(load) i(vdd)")
    with pytest.raises(MeasureError, match="i\\(vmain\\)"):
        efficiency.bench(tmp_path, 1.0, math.pi, tmp_path / "run")


def test_bench_without_four_fails(root, tmp_path):
    copied_bench(root, tmp_path, ".four 1g v(load) i(vdd) i(vmain) i(vaux)", "")
    with pytest.raises(ngspice.SimulationError):
        efficiency.bench(tmp_path, 1.0, math.pi, tmp_path / "run")


def test_deck_sets_the_bench_parameters(root):
    lines = efficiency.deck(root, {"alpha": 3.0, "theta": math.pi, "drive": 0.5, "load": 50.0}).splitlines()
    assert lines[0] == (root / efficiency.BENCH).read_text().splitlines()[0]
    assert f".param alpha=3 theta={math.pi:.15g} drive=0.5 load=50" in lines


def test_deck_with_an_unknown_parameter_fails(root):
    with pytest.raises(MeasureError, match="gain"):
        efficiency.deck(root, {"alpha": 1.0, "gain": 2.0})


# ------------------------------------------------------------------------------
# Five pairs on the bench
# ------------------------------------------------------------------------------

def test_pairs_span_the_range():
    alphas, thetas = zip(*efficiency.PAIRS)
    assert len(efficiency.PAIRS) == 5
    assert 0.0 in alphas and 2 * math.pi in thetas
    assert min(thetas) <= 0.5 * math.pi and max(alphas) >= 10


@pytest.mark.parametrize("alpha, theta", efficiency.PAIRS)
def test_bench_matches_sympy(root, tmp_path, alpha, theta):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    derived = efficiency.numeric(efficiency.efficiency())(alpha, theta)
    found = efficiency.bench_full_swing(root, alpha, theta, tmp_path)
    assert abs(efficiency.difference(found["efficiency"], derived)) <= efficiency.AGREEMENT
    assert found["swing"] == pytest.approx(1.0, rel=efficiency.AGREEMENT)
    if alpha == 0 or theta == 2 * math.pi:
        assert derived == pytest.approx(0.5, abs=1e-12)
