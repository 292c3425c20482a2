# ------------------------------------------------------------------------------
# test_bench_models.py    bench balun and tuning against hand values
# ------------------------------------------------------------------------------

import pytest

from diorite import design, ngspice, sizing
from diorite.measure.tables import MeasureError, check_log

LIB = "benches/lib"


def corner(root, name="tt"):
    return ngspice.corners(root)[name]


def run_case(root, tmp_path, case, replacements, header=""):
    text = ngspice.after_title((root / "tests" / "cases" / case).read_text(), header)
    for key, value in replacements.items():
        text = text.replace(key, str(value))
    return ngspice.run(text, tmp_path)


def optimum(root):
    params = corner(root).params
    return sizing.Balun(float(params["f0"]), float(params["k_balun"]), float(params["q_ind"]), sizing.SOURCE_OHM)


# ------------------------------------------------------------------------------
# Balun alone
# ------------------------------------------------------------------------------
# A second simulation of the bench model against the hand formula: 0.812 at
# k = 0.8 and Q = 12.

@pytest.mark.parametrize("halves", [0.3, 0.5, 0.9])
def test_balun_alone_passes_its_best_efficiency(root, tmp_path, halves):
    balun = optimum(root)
    values = design.load_values(root / design.DESIGN)
    header = corner(root).header() + (
        f".param primary={values['output_primary'][1]} secondary={balun.secondary} "
        f"secondary_cap={balun.secondary_cap} halves={halves}\n")
    text = run_case(root, tmp_path, "balun_alone.sp", {"BALUN_LIB": root / LIB / "balun.lib"}, header)
    efficiency = ngspice.values(text, ["efficiency"])["efficiency"]
    assert balun.efficiency == pytest.approx(0.812, abs=5e-4)
    assert efficiency == pytest.approx(balun.efficiency, abs=0.005)
    check_log(tmp_path_with_log(tmp_path, text))


def tmp_path_with_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


# ------------------------------------------------------------------------------
# Drain tuning
# ------------------------------------------------------------------------------

def design_replacements(root, built):
    return {
        "DESIGN_PARAMETERS": built("build/design/pa_driver.spice"),
        "CORE_SCHEMATIC": root / "schematics" / "pa_core.spice",
        "DRIVER_LIB": root / LIB / "driver.lib",
    }


def test_output_network_puts_the_load_line_on_the_drains(root, tmp_path, built):
    text = run_case(root, tmp_path, "output_network.sp", design_replacements(root, built), corner(root).header())
    primary = design.load_values(root / design.DESIGN)["output_primary"][1]
    expected = optimum(root).parallel_factor * optimum(root).omega * primary
    assert expected == pytest.approx(200, rel=1e-3)
    assert ngspice.values(text, ["parallel"])["parallel"] == pytest.approx(expected, rel=0.01)


def test_drain_impedance_is_real_at_the_sized_point(root, tmp_path, built):
    header = corner(root).header() + f".param wiring={sizing.DRAIN_WIRING_FF * 1e-15}\n"
    text = run_case(root, tmp_path, "drain_impedance.sp", design_replacements(root, built), header)
    assert abs(ngspice.values(text, ["degrees"])["degrees"]) <= 5.0


# ------------------------------------------------------------------------------
# Inductance matrix
# ------------------------------------------------------------------------------

def test_halves_coupled_at_k_make_an_indefinite_system_that_fails(root, tmp_path):
    text = run_case(root, tmp_path, "balun_halves_at_k.sp", {})
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="not positive definite"):
        check_log(tmp_path)


def test_whole_winding_model_stays_definite_at_the_same_coupling(root, tmp_path):
    balun = optimum(root)
    header = corner(root).header() + (
        f".param primary=6.5n secondary={balun.secondary} secondary_cap={balun.secondary_cap} halves=0.2\n")
    text = run_case(root, tmp_path, "balun_alone.sp", {"BALUN_LIB": root / LIB / "balun.lib"}, header)
    (tmp_path / "run.log").write_text(text)
    check_log(tmp_path)
