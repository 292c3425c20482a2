# ------------------------------------------------------------------------------
# test_bias_terms_study.py    terms of the main-pair current error
# ------------------------------------------------------------------------------

import pytest

from diorite import ngspice
from diorite.study import bias_terms
from diorite.study.bias_terms import BiasTermsError, Branch, Loop, Target, Terms

LOOP = Loop(sense_units=10, reference_units=1, reference_share=4,
            branches=(Branch("xsgate", "reference", 2), Branch("xsright", "sense", 2)))
TARGET = Target(main_current=2e-3, main_fingers=4, replica_fingers=1, input_current=10e-6)


def case_values(case, changes=None):
    text = case("bias_terms_run.txt")
    for name, value in (changes or {}).items():
        lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
        assert len(lines) == 1
        text = text.replace(lines[0], f"{name} = {value}")
    return ngspice.values(text, bias_terms.needed(LOOP, "hp"))


# ------------------------------------------------------------------------------
# Terms against hand calculation
# ------------------------------------------------------------------------------

def test_case_terms(case):
    terms = bias_terms.decompose(LOOP, TARGET, case_values(case), "hp")
    # nominal gain 10 x (4 + 2) - 2 = 58, so 580 uA against 500 uA
    assert terms.counts == pytest.approx(16.0, rel=1e-6)
    # 58 x 0.5 uA of extra input
    assert terms.input == pytest.approx(5.8, rel=1e-6)
    # 10 x (41 - 42) uA
    assert terms.mirror == pytest.approx(-2.0, rel=1e-6)
    # 10 x (22 - 21) uA on the reference side, 21 - 20 uA on the sense side
    assert terms.branch == pytest.approx(2.2, rel=1e-6)
    # rho 10.1 against 10, times 63 uA
    assert terms.ratio == pytest.approx(1.26, rel=1e-6)
    # 0.5 mV over 99.0099 ohm
    assert terms.offset == pytest.approx(-1.01, rel=1e-6)
    # 2.3961 mA against 4 x 611.25 uA
    assert terms.main == pytest.approx(-2.0, rel=1e-6)
    assert terms.total == pytest.approx(19.805, rel=1e-6)
    assert terms.sum == pytest.approx(20.25, rel=1e-6)
    # the cross product 22.25 % x -2 %
    assert terms.residual == pytest.approx(-0.445, rel=1e-5)
    assert (terms.side, terms.offset_mv, terms.drain_offset_mv) == ("p", pytest.approx(0.5), pytest.approx(2.0))


def test_current_leaving_the_sense_node_shows_in_the_residual(case):
    # 5 uA more through the sense array than the replica and xsright carry
    terms = bias_terms.decompose(LOOP, TARGET, case_values(case, {"replica_hp": "6.0625e-04"}), "hp")
    replica_error = 6.0625e-4 / 5e-4 - 1
    main = 2.3961e-3 / (4 * 6.0625e-4) - 1
    assert terms.main == pytest.approx(100 * main, rel=1e-6)
    assert terms.residual == pytest.approx(100 * (replica_error * main - 5e-6 / 5e-4), rel=1e-5)


# ------------------------------------------------------------------------------
# Worst side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far, near, side", [("main_p_hp", "main_n_hp", "p"), ("main_n_hp", "main_p_hp", "n")])
def test_worst_side_in_either_order(case, far, near, side):
    terms = bias_terms.decompose(LOOP, TARGET, case_values(case, {far: "1.92e-03", near: "2.06e-03"}), "hp")
    assert terms.side == side
    assert terms.total == pytest.approx(-4.0, rel=1e-6)


@pytest.mark.parametrize("high, low", [("main_p_hp", "main_n_hp"), ("main_n_hp", "main_p_hp")])
def test_worst_side_counts_by_distance(case, high, low):
    values = case_values(case, {high: "2.07e-03", low: "1.95e-03"})
    assert bias_terms.worst_side(values, "hp", TARGET) == high[5]


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("total, marked", [(1.101, True), (1.099, False), (0.899, True), (0.901, False)])
def test_residual_mark_just_past_its_bound(total, marked):
    terms = Terms("p", total, 1.0, 0, 0, 0, 0, 0, 0, 0, 0)
    assert terms.marked() is marked


def test_unit_drop_just_within_tolerance(case):
    bias_terms.decompose(LOOP, TARGET, case_values(case, {"sense_unit_v_hp": f"{-6.25e-2 * 1.0009:.8e}"}), "hp")


def test_unit_drop_just_past_tolerance_fails(case):
    with pytest.raises(BiasTermsError, match="sense array's unit"):
        bias_terms.decompose(LOOP, TARGET, case_values(case, {"sense_unit_v_hp": f"{-6.25e-2 * 1.0011:.8e}"}),
                             "hp")


# ------------------------------------------------------------------------------
# Missing and garbled readings
# ------------------------------------------------------------------------------

def test_missing_probe_fails(case):
    text = "\n".join(line for line in case("bias_terms_run.txt").splitlines()
                     if not line.startswith("branch_right_hp"))
    with pytest.raises(ngspice.SimulationError, match="branch_right_hp"):
        ngspice.values(text, bias_terms.needed(LOOP, "hp"))


@pytest.mark.parametrize("value", ["1.2.3e-05", "nan", ""])
def test_garbled_probe_fails(case, value):
    with pytest.raises(ngspice.SimulationError, match="cascode_hp"):
        case_values(case, {"cascode_hp": value})


def test_zero_current_fails(case):
    with pytest.raises(BiasTermsError, match="branch_gate_hp"):
        bias_terms.decompose(LOOP, TARGET, case_values(case, {"branch_gate_hp": "0"}), "hp")


# ------------------------------------------------------------------------------
# Loop as drawn
# ------------------------------------------------------------------------------

def test_loop_of_the_case(case):
    loop = bias_terms.read_loop(case("bias_terms_loop.spice"))
    assert (loop.sense_units, loop.reference_units, loop.reference_share) == (40, 5, 4)
    shares = {branch.name: (branch.array, branch.share) for branch in loop.branches}
    assert shares == {"xsgate": ("reference", 2), "xsleft": ("reference", 2), "xsright": ("sense", 2),
                      "xssecond": ("sense", pytest.approx(14 / 3))}
    assert loop.nominal_gain() == pytest.approx(8 * 8 - 2 - 14 / 3)
    assert bias_terms.second_stage(loop) == 1


PAIRED = ("XMinput     first load sink_gate sink_gate source_left source_right vdd\n"
          "+           pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate\n")
FLAT_PAIR = ("XMleft      first      sink_gate  source_left  vdd sg13_lv_pmos w=120u l=1u ng=12\n"
             "XMright     load       sink_gate  source_right vdd sg13_lv_pmos w=120u l=1u ng=12\n")


def test_pair_cell_reads_as_its_two_devices(case):
    text = case("bias_terms_loop.spice")
    assert FLAT_PAIR in text
    assert bias_terms.read_loop(text.replace(FLAT_PAIR, PAIRED)) == bias_terms.read_loop(text)


def test_pair_devices_take_the_cell_ports():
    parts = bias_terms.pair_devices({"xminput": bias_terms.Instance(
        ("d1", "d2", "g1", "g2", "s1", "s2", "vdd"), "pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate", {})})
    assert parts["xminput_a"] == bias_terms.Instance(("d1", "g1", "s1", "vdd"), "sg13_lv_pmos", {"w": "120u", "l": "1u"})
    assert parts["xminput_b"].nets == ("d2", "g2", "s2", "vdd")


@pytest.mark.parametrize("nets, cell, message", [
    (("d1", "d2", "g1", "g2", "s1", "vdd"), "pair_common_centroid_pmos_w10u_l1u_units12_ABBA_d1_separate", "6 nets"),
    (("d1", "d2", "g1", "g2", "s", "vss"), "pair_common_centroid_nmos_w2u_l1u_units3_AB_BA_d1_joined", "odd"),
])
def test_wrong_pair_instance_fails(nets, cell, message):
    with pytest.raises(BiasTermsError, match=message):
        bias_terms.pair_devices({"xpair": bias_terms.Instance(nets, cell, {})})


def without(text, *starts):
    kept = [line for line in text.splitlines() if not line.startswith(starts)]
    assert len(kept) < len(text.splitlines())
    return "\n".join(kept)


def test_one_stage_loop_needs_no_second_stage(case):
    loop = bias_terms.read_loop(without(case("bias_terms_loop.spice"), "XSsecond", "XMsecond", "+"))
    assert bias_terms.second_stage(loop) == 0


@pytest.mark.parametrize("starts, message", [
    (("Xsense",), "no instance xsense"),
    (("Xmirror",), "no instance xmirror"),
    (("XMgate",), "diode-connected"),
    (("XSleft",), "no branch xsleft"),
])
def test_missing_part_fails(case, starts, message):
    with pytest.raises(BiasTermsError, match=message):
        bias_terms.second_stage(bias_terms.read_loop(without(case("bias_terms_loop.spice"), *starts)))


@pytest.mark.parametrize("old, new, message", [
    ("ratio2x8x4x2_d1_rdeg4k\n", "ratio2y8_d1_rdeg4k\n", "not a mirror name"),
    ("n40_parallel", "n40_series", "not a parallel rppd array"),
    ("w=280u l=1u", "w=280q l=1u", "no positive w and l"),
    ("sink_reference vss sg13_lv_nmos", "sink_reference sg13_lv_nmos", "transistor with 3 nets"),
    ("XSright     replica_drain en_main_b  source_right",
     "XSthird     replica_drain en_main_b  source_third", "not in series"),
])
def test_garbled_part_fails(case, old, new, message):
    text = case("bias_terms_loop.spice")
    assert old in text
    with pytest.raises(BiasTermsError, match=message):
        bias_terms.read_loop(text.replace(old, new))


def test_unread_branch_fails(case):
    text = case("bias_terms_loop.spice").replace("XSleft ", "XSthird").replace("XMleft ", "XMthird")
    with pytest.raises(BiasTermsError, match="reads no branch xsthird"):
        bias_terms.second_stage(bias_terms.read_loop(text))


# ------------------------------------------------------------------------------
# Corners, targets and deck
# ------------------------------------------------------------------------------

def test_corners_in_fixed_order(root):
    corners = bias_terms.study_corners(root)
    assert [corner.name for corner in corners] == ["tt", "ss", "ff", "slow_cold", "fast_hot", "slow_bcs", "fast_wcs"]
    locked = ngspice.corners(root)
    assert corners[:3] == [locked["tt"], locked["ss"], locked["ff"]]
    slow_cold = corners[3]
    assert (slow_cold.process, slow_cold.vdd, slow_cold.temp, slow_cold.res) == ("ss", 1.14, -40, "wcs")


def test_bench_input_is_read(root, tmp_path):
    assert bias_terms.bench_input(root / bias_terms.DRIVER_LIB) == pytest.approx(50e-6)
    (tmp_path / "driver.lib").write_text(".subckt reference_source supply iref\n.ends reference_source\n")
    with pytest.raises(BiasTermsError, match="Ireference"):
        bias_terms.bench_input(tmp_path / "driver.lib")


def test_folder_without_pa_bias_fails(root, tmp_path):
    with pytest.raises(BiasTermsError, match="pa_bias.spice"):
        bias_terms.schematic_files(root, tmp_path)


def test_deck_takes_pa_bias_from_the_folder(root, tmp_path):
    (tmp_path / "pa_bias.spice").write_text("* other bias\n")
    files = bias_terms.schematic_files(root, tmp_path)
    assert files["pa_core"] == (root / "schematics" / "pa_core.spice").resolve()
    text = bias_terms.deck(root, bias_terms.study_corners(root)[3], files, 0)
    lines = text.splitlines()
    assert lines[0] == (root / bias_terms.BENCH).read_text().splitlines()[0]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(path.startswith("/") for path in includes)
    assert str(tmp_path.resolve() / "pa_bias.spice") in includes
    assert str((root / "schematics" / "pa_bias.spice").resolve()) not in includes
    assert lines.index(".param second_stage=0") < lines.index(".control")
    assert ".temp -40.0" in lines


# ------------------------------------------------------------------------------
# One corner on the schematic
# ------------------------------------------------------------------------------

def test_typical_run_adds_up(root, built, tmp_path):
    built("build/design/pa_driver.spice")
    files = bias_terms.schematic_files(root, root / "schematics")
    loop = bias_terms.read_loop(files["pa_bias"].read_text())
    values = bias_terms.run(root, bias_terms.study_corners(root)[0], files, loop, tmp_path)
    # the array units' current must match the branch currents, leaving the cross product alone
    for mode in bias_terms.MODES:
        terms = bias_terms.decompose(loop, bias_terms.read_target(root), values, mode)
        replica = (1 + terms.total / 100) / (1 + terms.main / 100) - 1
        assert terms.residual == pytest.approx(replica * terms.main, abs=0.002)
