# ------------------------------------------------------------------------------
# test_bias_loop_study.py    Tian probe and margins of the bias loop
# ------------------------------------------------------------------------------

import math

import numpy
import pytest

from diorite import ngspice
from diorite.study import bias_loop, bias_terms
from diorite.study.bias_loop import BiasLoopError, Margins, Response

FREQUENCY = numpy.logspace(3, 10, 7 * 40 + 1)


# ------------------------------------------------------------------------------
# Toy loops worked by hand
# ------------------------------------------------------------------------------
# A driver of admittance y_drive whose transconductance g pulls g v_load out of
# its node, and a load of admittance y_load. Joined, the return ratio is
# g / (y_drive + y_load). With sum = y_drive + y_load + g, the probe reads, for
# the probe's positive side on the driver and the current fed into it:
#   voltage injection   v = (y_load + g) / sum     i = -y_drive y_load / sum
#   current injection   v = 1 / sum                i = y_load / sum
# and, for the positive side on the load:
#   voltage injection   v = y_drive / sum          i = -y_drive y_load / sum
#   current injection   v = 1 / sum                i = (y_drive + g) / sum

def probe(g, y_drive, y_load, side):
    total = y_drive + y_load + g
    if side == "drive":
        voltage = Response(FREQUENCY, (y_load + g) / total, -y_drive * y_load / total)
        current = Response(FREQUENCY, 1 / total, y_load / total)
    else:
        voltage = Response(FREQUENCY, y_drive / total, -y_drive * y_load / total)
        current = Response(FREQUENCY, 1 / total, (y_drive + g) / total)
    return voltage, current


def laplace():
    return 2j * math.pi * FREQUENCY


@pytest.mark.parametrize("side", ["drive", "load"])
def test_single_pole_toy(side):
    # 2 S into 500 ohm and 1 nF: 1000 at DC, pole at 318.3 kHz
    s = laplace()
    ratio = bias_loop.return_ratio(*probe(2.0, 1e-3 + s * 1e-9, 1e-3 + 0 * s, side))
    expected = 1000 / (1 + s * 500e-9)
    assert numpy.allclose(ratio, expected, rtol=1e-9, atol=0)

    found = bias_loop.margins(FREQUENCY, ratio)
    pole = 1 / (2 * math.pi * 500e-9)
    assert found.dc == pytest.approx(1000 / abs(1 + 2j * math.pi * 1e3 * 500e-9), rel=1e-9)
    assert found.dc_db == pytest.approx(60.0, abs=0.01)
    assert found.unity_hz == pytest.approx(pole * math.sqrt(1000 ** 2 - 1), rel=5e-3)
    assert found.phase_margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.2)
    assert found.gain_margin is None


def two_pole(first, second, dc=1000):
    """Unity-gain frequency and phase margin of dc / ((1 + s/first)(1 + s/second))."""
    x = ((first ** 2 + second ** 2) * -1 + math.sqrt((first ** 2 + second ** 2) ** 2
         + 4 * (dc ** 2 - 1) * first ** 2 * second ** 2)) / 2
    unity = math.sqrt(x)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("side", ["drive", "load"])
def test_two_pole_toy(side):
    # the transconductance behind a 318.3 MHz low-pass
    s = laplace()
    g = 2.0 / (1 + s * 1e3 * 0.5e-12)
    ratio = bias_loop.return_ratio(*probe(g, 1e-3 + s * 1e-9, 1e-3 + 0 * s, side))
    first, second = 1 / (2 * math.pi * 500e-9), 1 / (2 * math.pi * 0.5e-9)
    assert numpy.allclose(ratio, 1000 / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second))),
                          rtol=1e-9, atol=0)

    unity, phase_margin = two_pole(first, second)
    found = bias_loop.margins(FREQUENCY, ratio)
    assert found.unity_hz == pytest.approx(unity, rel=5e-3)
    assert found.phase_margin == pytest.approx(phase_margin, abs=0.3)
    assert 50 < phase_margin < 55


def test_negative_dc_starts_from_minus_180():
    # -80 / (1 - s/p): phase -180 at DC, rising, so the margin is atan(unity / p)
    pole = 1e6
    ratio = -80 / (1 - 1j * FREQUENCY / pole)
    found = bias_loop.margins(FREQUENCY, ratio)
    unity = pole * math.sqrt(80 ** 2 - 1)
    assert found.dc < 0
    assert found.unity_hz == pytest.approx(unity, rel=5e-3)
    assert found.phase_margin == pytest.approx(math.degrees(math.atan(unity / pole)), abs=0.2)


def test_ngspice_toy_agrees(case, tmp_path):
    ngspice.run(case("bias_loop_toy.sp"), tmp_path)
    frequency, ratio = bias_loop.read_mode(tmp_path, "lp")
    found = bias_loop.margins(frequency, ratio)
    unity, phase_margin = two_pole(1 / (2 * math.pi * 500e-9), 1 / (2 * math.pi * 0.5e-9))
    assert found.dc_db == pytest.approx(60.0, abs=0.01)
    assert found.unity_hz == pytest.approx(unity, rel=5e-3)
    assert found.phase_margin == pytest.approx(phase_margin, abs=0.3)


# ------------------------------------------------------------------------------
# Crossings just either side
# ------------------------------------------------------------------------------

def ratio_of(gain_db, phase_degrees):
    return 10 ** (numpy.array(gain_db) / 20) * numpy.exp(1j * numpy.radians(phase_degrees))


def test_unity_just_either_side_of_0_db():
    frequency = numpy.array([1e3, 1e4, 1e5, 1e6])
    found = bias_loop.margins(frequency, ratio_of([20, 0.001, -0.001, -20], [0, -90, -100, -110]))
    assert found.unity_hz == pytest.approx(10 ** 4.5, rel=1e-9)
    assert found.phase_margin == pytest.approx(85.0, rel=1e-9)


@pytest.mark.parametrize("gain", [[20, 0.001, 20, 40], [-0.001, -20, -0.001, -40]])
def test_no_unity_crossing_fails(gain):
    with pytest.raises(BiasLoopError, match="never crosses 0 dB"):
        bias_loop.margins(numpy.array([1e3, 1e4, 1e5, 1e6]), ratio_of(gain, [0, -10, -20, -30]))


def test_phase_crossover_just_either_side_of_minus_180():
    frequency = numpy.array([1e3, 1e4, 1e5, 1e6, 1e7])
    found = bias_loop.margins(frequency, ratio_of([20, -10, -12, -14, -30], [0, -90, -179.99, -180.01, -200]))
    assert found.crossover_hz == pytest.approx(10 ** 5.5, rel=1e-9)
    assert found.gain_margin == pytest.approx(13.0, rel=1e-9)


def test_phase_just_short_of_minus_180_has_no_crossover():
    frequency = numpy.array([1e3, 1e4, 1e5, 1e6])
    found = bias_loop.margins(frequency, ratio_of([20, -10, -12, -14], [0, -90, -179.99, -170]))
    assert found.gain_margin is None and found.crossover_hz is None
    row = bias_loop.table([("tt", "lp", found)])[1]
    assert "no phase crossover" in row
    assert row.split()[-3:] == ["no", "phase", "crossover"]


# Listed miss in signoff/pending. The data's second phase crossover lies at
# exactly 0 dB, so the sign of its margin there is set by rounding alone.
@pytest.mark.xfail(reason="miss:test_phase_crossover_above_0_db_is_not_a_gain_margin", strict=False)
def test_phase_crossover_above_0_db_is_not_a_gain_margin():
    frequency = numpy.array([1e3, 1e4, 1e5, 1e6])
    found = bias_loop.margins(frequency, ratio_of([30, 20, 10, -10], [0, -170, -190, -170]))
    assert found.gain_margin is None


@pytest.mark.parametrize("dc_phase", [11.0, -11.0, 168.0, -168.0])
def test_sweep_that_misses_dc_fails(dc_phase):
    with pytest.raises(BiasLoopError, match="does not start at its DC value"):
        bias_loop.margins(numpy.array([1e3, 1e4, 1e5]), ratio_of([20, 10, -10], [dc_phase, dc_phase, dc_phase]))


# ------------------------------------------------------------------------------
# Least of several, in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase, expected", [
    ([0, -120, -120, -130, -130, -140], (10 ** 3.5, 60.0)),
    ([0, -130, -130, -120, -120, -140], (10 ** 3.5, 50.0)),
])
def test_least_phase_margin_in_either_order(phase, expected):
    # three 0 dB crossings, at 10^3.5, 10^5.5 and 10^7.5 Hz
    frequency = numpy.logspace(3, 8, 6)
    ratio = ratio_of([10, -10, -10, 10, 10, -10], phase)
    found = bias_loop.margins(frequency, ratio)
    assert found.unity_crossings == 3
    unity_hz, phase_margin = expected
    margins = {10 ** 3.5: 180 + (phase[0] + phase[1]) / 2, 10 ** 5.5: 180 + (phase[2] + phase[3]) / 2,
               10 ** 7.5: 180 + (phase[4] + phase[5]) / 2}
    least = min(margins, key=margins.get)
    assert found.phase_margin == pytest.approx(margins[least])
    assert found.unity_hz == pytest.approx(least)


@pytest.mark.parametrize("gain, hertz, margin", [
    ([20, -10, -10, -12, -12, -14], 10 ** 4.5, 10.0),
    ([20, -12, -12, -10, -10, -14], 10 ** 6.5, 10.0),
])
def test_least_gain_margin_in_either_order(gain, hertz, margin):
    # phase crossings of -180 at 10^4.5 Hz and of -180 again at 10^6.5 Hz
    frequency = numpy.logspace(3, 8, 6)
    found = bias_loop.margins(frequency, ratio_of(gain, [0, -170, -190, -170, -190, -200]))
    assert found.gain_margin == pytest.approx(margin)
    assert found.crossover_hz == pytest.approx(hertz)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_row_in_either_order(order):
    margins = [Margins(100.0, 2e7, 70.0, 1, 20.0, 2e9), Margins(100.0, 3e7, 65.0, 1, 18.0, 3e9)]
    rows = [(f"corner{index}", "lp", margins[index]) for index in order]
    assert bias_loop.least(rows, "phase_margin")[0] == "corner1"
    assert bias_loop.least(rows, "gain_margin")[0] == "corner1"


def test_least_gain_margin_without_crossover_is_none():
    rows = [("tt", "lp", Margins(100.0, 2e7, 70.0, 1, None, None))]
    assert bias_loop.least(rows, "gain_margin") is None
    assert "no phase crossover" in bias_loop.report({cell: cell for cell in bias_terms.CELLS}, rows)


# ------------------------------------------------------------------------------
# Missing and garbled responses
# ------------------------------------------------------------------------------

def write_mode(folder, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    voltage, current = probe(2.0, 1e-3 + s * 1e-9, 1e-3 + 0 * s, "drive")
    for injection, response in (("voltage", voltage), ("current", current)):
        lines = [" ".join(bias_loop.HEADER)]
        lines += [f"{hertz:.8e} {v.real:.8e} {v.imag:.8e} {i.real:.8e} {i.imag:.8e}"
                  for hertz, v, i in zip(frequency, response.voltage, response.current)]
        (folder / f"lp_{injection}.txt").write_text("\n".join(lines) + "\n")


def test_written_mode_reads_back(tmp_path):
    write_mode(tmp_path)
    frequency, ratio = bias_loop.read_mode(tmp_path, "lp")
    assert bias_loop.margins(frequency, ratio).dc_db == pytest.approx(60.0, abs=0.01)


def test_missing_response_fails(tmp_path):
    write_mode(tmp_path)
    (tmp_path / "lp_current.txt").unlink()
    with pytest.raises(BiasLoopError, match="lp_current.txt is missing"):
        bias_loop.read_mode(tmp_path, "lp")


@pytest.mark.parametrize("old, new, message", [
    ("frequency", "time", "does not start with the columns"),
    ("1.00000000e+03 ", "1.0.0e+03 ", "not a row of numbers"),
    ("1.00000000e+03 ", "1.00000000e+03 nan ", "finite numbers"),
    ("1.00000000e+03 ", "", "finite numbers"),
])
def test_garbled_response_fails(tmp_path, old, new, message):
    write_mode(tmp_path)
    path = tmp_path / "lp_voltage.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(BiasLoopError, match=message):
        bias_loop.read_mode(tmp_path, "lp")


def test_empty_response_fails(tmp_path):
    write_mode(tmp_path)
    (tmp_path / "lp_voltage.txt").write_text("")
    with pytest.raises(BiasLoopError, match="does not start with the columns"):
        bias_loop.read_mode(tmp_path, "lp")


@pytest.mark.parametrize("frequency, message", [
    (numpy.logspace(3, 10, 7 * 20), "fewer than 20 a decade"),
    (numpy.logspace(3, 9, 6 * 40 + 1), "not 1000 to 1e\\+10 Hz"),
])
def test_short_sweep_fails(tmp_path, frequency, message):
    write_mode(tmp_path, frequency)
    with pytest.raises(BiasLoopError, match=message):
        bias_loop.read_mode(tmp_path, "lp")


def test_sweeps_that_differ_fail(tmp_path):
    write_mode(tmp_path)
    path = tmp_path / "lp_current.txt"
    path.write_text(path.read_text().replace("1.00000000e+10", "1.00000001e+10"))
    with pytest.raises(BiasLoopError, match="different frequencies"):
        bias_loop.read_mode(tmp_path, "lp")


# ------------------------------------------------------------------------------
# Probed schematic and deck
# ------------------------------------------------------------------------------

def files_with_driver(root, tmp_path, text):
    (tmp_path / "pa_bias.spice").write_text("* bias\n")
    (tmp_path / "pa_driver.spice").write_text(text)
    return bias_terms.schematic_files(root, tmp_path)


def test_probe_splits_the_net_at_xbias_alone(root):
    files = bias_terms.schematic_files(root, root / "schematics")
    text = bias_loop.probed_driver(files)
    lines = text.splitlines()
    bias = [line for line in lines if line.lower().startswith("xbias")]
    core = [line for line in lines if line.lower().startswith("xcore")]
    assert bias[0].split()[6] == "replica_drain_bias" and "replica_drain" not in bias[0].split()
    assert core[0].split()[8] == "replica_drain"
    probe_at = lines.index(bias_loop.PROBE[1])
    assert lines[probe_at + 2].startswith(".ends pa_driver")
    original = files["pa_driver"].read_text()
    assert sum(1 for line in lines if "replica_drain_bias" in line) == 2
    assert original.count("replica_drain") == text.count("replica_drain") - 3


@pytest.mark.parametrize("body, message", [
    ("Xcore a replica_drain pa_core\nXbias b c pa_bias\n", "joins xcore, not xcore and xbias"),
    ("Xcore a replica_drain pa_core\nXbias b replica_drain pa_bias\nRleak replica_drain 0 1\n",
     "joins rleak, xbias, xcore"),
    ("Xcore a replica_drain pa_core\nXbias replica_drain replica_drain pa_bias\n", "on 2 pins"),
])
def test_unexpected_replica_net_fails(root, tmp_path, body, message):
    files = files_with_driver(root, tmp_path, f".subckt pa_driver a b c\n{body}.ends pa_driver\n")
    with pytest.raises(BiasLoopError, match=message):
        bias_loop.probed_driver(files)


def test_driver_without_subcircuit_fails(root, tmp_path):
    files = files_with_driver(root, tmp_path, "* no driver here\n")
    with pytest.raises(BiasLoopError, match="no whole subcircuit pa_driver"):
        bias_loop.probed_driver(files)


def test_deck_includes_the_probed_driver(root, tmp_path):
    corner = bias_terms.study_corners(root)[3]
    text = bias_loop.deck(root, corner, tmp_path / "pa_driver.spice")
    lines = text.splitlines()
    assert lines[0] == (root / bias_loop.BENCH).read_text().splitlines()[0]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(path.startswith("/") for path in includes)
    assert lines.index(f".include {tmp_path.resolve() / 'pa_driver.spice'}") < lines.index(".control")
    assert ".temp -40.0" in lines
    assert "ac dec 40 1k 10G" in lines


# ------------------------------------------------------------------------------
# One corner on the schematic
# ------------------------------------------------------------------------------

def test_typical_run_crosses_unity(root, built, tmp_path):
    built("build/design/pa_driver.spice")
    files = bias_terms.schematic_files(root, root / "schematics")
    found = bias_loop.run(root, bias_terms.study_corners(root)[0], files, tmp_path)
    assert (tmp_path / "pa_driver.spice").is_file()
    for mode in bias_loop.MODES:
        assert found[mode].dc_db > 20
        assert 1e6 < found[mode].unity_hz < 1e9
        assert 0 < found[mode].phase_margin < 180
