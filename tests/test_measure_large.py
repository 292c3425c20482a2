# ------------------------------------------------------------------------------
# test_measure_large.py    compression, efficiency and FFT on known sweeps
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from diorite.measure import large
from diorite.measure.large import Point
from diorite.measure.tables import MeasureError, check_log

F0 = 2.4e9
PERIOD = 1 / F0


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def point(source_dbm, gain_db, pdc_w=0.02, stress_v=1.5, fft_offset_db=0.0):
    pout = watts(source_dbm + gain_db)
    return Point(source_dbm, pout, pdc_w, pout * 10 ** (-fft_offset_db / 10), pdc_w, stress_v)


# ------------------------------------------------------------------------------
# FFT against a known waveform
# ------------------------------------------------------------------------------

def two_periods(count=128):
    return np.arange(2 * count + 1) * PERIOD / count


def test_fft_of_a_known_sine():
    time = two_periods()
    wave = 0.3 + 0.7 * np.sin(2 * np.pi * F0 * time + 0.4) + 0.1 * np.sin(4 * np.pi * F0 * time)
    dc, amplitude = large.fft_components(time, wave, F0)
    assert dc == pytest.approx(0.3, abs=1e-12)
    assert amplitude == pytest.approx(0.7, rel=1e-12)


def test_fft_reads_the_last_period():
    time = two_periods()
    wave = np.where(time < PERIOD, 5.0, 1.0) * np.sin(2 * np.pi * F0 * time)
    assert large.fft_components(time, wave, F0)[1] == pytest.approx(1.0, rel=1e-9)


def test_fft_of_uneven_samples_fails():
    time = two_periods()
    time[7] += PERIOD / 500
    with pytest.raises(MeasureError, match="uniformly"):
        large.fft_components(time, np.zeros_like(time), F0)


def test_fft_of_less_than_a_period_fails():
    time = np.arange(100) * PERIOD / 128
    with pytest.raises(MeasureError, match="whole period"):
        large.fft_components(time, np.zeros_like(time), F0)


# ------------------------------------------------------------------------------
# fourier output
# ------------------------------------------------------------------------------

def test_fourier_case_is_read(root):
    found = large.read_fourier(root / "tests" / "cases" / "four_point.txt")
    assert found["v(load)"] == (pytest.approx(5.523475225e-07), pytest.approx(0.5016845299))
    assert found["i(vdd)"][0] == pytest.approx(-0.0208217211)


def test_fourier_without_the_supply_fails(root, tmp_path):
    text = (root / "tests" / "cases" / "four_point.txt").read_text()
    path = tmp_path / "four_-8.txt"
    path.write_text(text[:text.index("Fourier analysis for i(vdd)")])
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        large.read_fourier(path)


def test_fourier_with_a_garbled_row_fails(root, tmp_path):
    text = (root / "tests" / "cases" / "four_point.txt").read_text()
    path = tmp_path / "four_-8.txt"
    path.write_text(text.replace("0.5016845299", "0.50168x5299"))
    with pytest.raises(MeasureError, match="not a harmonic row"):
        large.read_fourier(path)


def test_missing_fourier_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        large.read_fourier(tmp_path / "four_0.txt")


# ------------------------------------------------------------------------------
# Compression on synthetic curves
# ------------------------------------------------------------------------------

SOURCES = [-30, -25, -20, -12, -10, -9, -8, -7, -6, -5, -4, -2]


def linear_then_soft(source):
    """12 dB to -10 dBm, then 0.5 dB less for every dB more."""
    return 12.0 - 0.5 * max(0.0, source + 10)


def test_compression_by_hand():
    points = [point(source, linear_then_soft(source)) for source in SOURCES]
    source, output = large.compression(points)
    assert source == pytest.approx(-8.0)
    assert output == pytest.approx(3.0)


def test_compression_after_expansion():
    # 12 dB, rising to 12.6 dB at -6 dBm, then falling 1 dB per dB: the gain
    # is 11 dB at -4.4 dBm, counted against the 12 dB plateau.
    def gain(source):
        if source <= -10:
            return 12.0
        if source <= -6:
            return 12.0 + 0.15 * (source + 10)
        return 12.6 - (source + 6)
    points = [point(source, gain(source)) for source in SOURCES]
    source, output = large.compression(points)
    assert source == pytest.approx(-4.4)
    assert output == pytest.approx(-4.4 + 11.0)


def test_gain_just_past_one_db_is_found():
    gains = [12.0] * (len(SOURCES) - 1) + [10.99]
    source, _ = large.compression([point(source, gain) for source, gain in zip(SOURCES, gains)])
    assert source == pytest.approx(SOURCES[-2] + (SOURCES[-1] - SOURCES[-2]) * (1.0 / 1.01))


def test_gain_just_short_of_one_db_never_compresses():
    gains = [12.0] * (len(SOURCES) - 1) + [11.01]
    with pytest.raises(MeasureError, match="never falls"):
        large.compression([point(source, gain) for source, gain in zip(SOURCES, gains)])


def test_sweep_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="never falls"):
        large.compression([point(source, 12.0) for source in SOURCES])


def test_sweep_without_a_plateau_fails():
    points = [point(source, 12.0 + 0.05 * source) for source in SOURCES]
    with pytest.raises(MeasureError, match="plateau"):
        large.compression(points)


# ------------------------------------------------------------------------------
# Figures over the sweep window
# ------------------------------------------------------------------------------
# Input compression at -8 dBm puts the window's end at -5 dBm, where the gain
# is 9.5 dB: 4.5 dBm out (2.818 mW) for 0.316 mW in, PAE (2.818 - 0.316) / 20
# = 12.51 %.

def test_figures_by_hand():
    points = [point(source, linear_then_soft(source), stress_v=1 + 0.02 * (source + 30)) for source in SOURCES]
    values, (source, small_signal, best) = large.figures(points)
    assert values["op1db_hp_dbm"] == pytest.approx(3.0)
    assert values["pae_peak_hp_pct"] == pytest.approx(100 * (watts(4.5) - watts(-5)) / 0.02)
    assert values["pae_peak_hp_pct"] == pytest.approx(12.51, abs=0.01)
    assert values["psat_hp_dbm"] == pytest.approx(4.5)
    assert values["vstress_lv_v"] == pytest.approx(1.5)
    assert best == pytest.approx(-5)
    assert small_signal == pytest.approx(12.0)


def test_window_end_between_points_is_interpolated():
    sources = [-30, -25, -20, -12, -10, -9, -8, -6, -4, -2]
    points = [point(source, linear_then_soft(source), stress_v=1 + 0.02 * (source + 30)) for source in sources]
    values, _ = large.figures(points)
    assert values["vstress_lv_v"] == pytest.approx(1.5)
    assert values["psat_hp_dbm"] == pytest.approx(4.5)


def test_peak_efficiency_is_the_greatest_in_either_order():
    rising = [point(source, linear_then_soft(source)) for source in SOURCES]
    values, _ = large.figures(rising)
    heavy = [point(source, linear_then_soft(source), pdc_w=0.04 if source == -5 else 0.02) for source in SOURCES]
    lowered, _ = large.figures(heavy)
    assert lowered["pae_peak_hp_pct"] < values["pae_peak_hp_pct"]
    assert lowered["pae_peak_hp_pct"] == pytest.approx(100 * (watts(4.0) - watts(-6)) / 0.02)


def test_stress_is_the_greatest_in_either_order():
    first = [point(source, linear_then_soft(source), stress_v=2.2 if source == -20 else 1.4) for source in SOURCES]
    second = [point(source, linear_then_soft(source), stress_v=2.2 if source == -6 else 1.4) for source in SOURCES]
    assert large.figures(first)[0]["vstress_lv_v"] == pytest.approx(2.2)
    assert large.figures(second)[0]["vstress_lv_v"] == pytest.approx(2.2)


def test_fft_delta_is_the_greatest_in_either_order():
    early = [point(source, linear_then_soft(source), fft_offset_db=0.03 if source == -25 else 0.01)
             for source in SOURCES]
    late = [point(source, linear_then_soft(source), fft_offset_db=0.03 if source == -4 else 0.01)
            for source in SOURCES]
    assert large.figures(early)[0]["pout_four_fft_delta_db"] == pytest.approx(0.03)
    assert large.figures(late)[0]["pout_four_fft_delta_db"] == pytest.approx(0.03)


def test_sweep_starting_too_high_fails():
    points = [point(source, linear_then_soft(source)) for source in SOURCES[2:]]
    points = [point(-27.9, 12.0), point(-27.5, 12.0)] + points
    with pytest.raises(MeasureError, match="20 dB below"):
        large.figures(points)


def test_sweep_ending_too_low_fails():
    points = [point(source, linear_then_soft(source)) for source in SOURCES if source <= -6]
    with pytest.raises(MeasureError, match="3 dB past"):
        large.figures(points)


# ------------------------------------------------------------------------------
# Whole post script on written files
# ------------------------------------------------------------------------------

def write_point(folder, source, gain, supply_a=0.02 / 1.2, swing=None):
    time = two_periods()
    amplitude = math.sqrt(2 * large.LOAD_OHM * watts(source + gain))
    swing = 0.05 * (source + 32) if swing is None else swing
    phase = 2 * np.pi * F0 * time
    columns = {
        "v(load)": amplitude * np.sin(phase),
        "i(Vdd)": -supply_a + 0.002 * np.sin(2 * phase),
        "v(out_p)": 1.1 + swing * np.sin(phase),
        "v(out_n)": 1.1 - swing * np.sin(phase),
        "v(xdut.gate_main_p)": np.full_like(time, 0.8),
        "v(xdut.gate_aux_p)": np.full_like(time, 0.5),
        "v(xdut.rail_main)": np.full_like(time, 0.8),
        "v(xdut.replica_drain)": np.full_like(time, 1.1),
    }
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    text = [" ".join(f"{name:<18}" for name in names)]
    text += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / f"wave_{source:g}.txt").write_text("\n".join(text) + "\n")
    four = [
        "Fourier analysis for v(load):",
        "  No. Harmonics: 10, THD: 0 %, Gridsize: 200, Interpolation Degree: 1",
        "",
        "Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase",
        "-------- ---------       ---------       -----           ---------       -----------",
        f" 0       0               0               0               0               0",
        f" 1       {F0:g}      {amplitude:.10e}    0               1               0",
        "",
        "Fourier analysis for i(Vdd):",
        "  No. Harmonics: 10, THD: 0 %, Gridsize: 200, Interpolation Degree: 1",
        "",
        "Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase",
        "-------- ---------       ---------       -----           ---------       -----------",
        f" 0       0               {-supply_a:.10e}    0               0               0",
        f" 1       {F0:g}      1e-09           0               1               0",
    ]
    (folder / f"four_{source:g}.txt").write_text("\n".join(four) + "\n")


def test_post_script_on_written_files(tmp_path):
    for source in SOURCES:
        write_point(tmp_path, source, linear_then_soft(source))
    points = large.read_points(tmp_path, F0, 1.2)
    values, _ = large.figures(points)
    assert values["op1db_hp_dbm"] == pytest.approx(3.0, abs=1e-6)
    assert values["pae_peak_hp_pct"] == pytest.approx(12.51, abs=0.01)
    assert values["pout_four_fft_delta_db"] < 1e-6
    assert values["vstress_lv_v"] == pytest.approx(1.1 + 0.05 * 27, abs=1e-3)


def test_post_script_fails_on_a_missing_wave(tmp_path):
    for source in SOURCES:
        write_point(tmp_path, source, linear_then_soft(source))
    (tmp_path / "wave_-8.txt").unlink()
    with pytest.raises(MeasureError, match="-8 dBm"):
        large.read_points(tmp_path, F0, 1.2)


def test_post_script_fails_on_a_garbled_wave(tmp_path):
    for source in SOURCES:
        write_point(tmp_path, source, linear_then_soft(source))
    path = tmp_path / "wave_-8.txt"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        large.read_points(tmp_path, F0, 1.2)


def test_post_script_fails_without_points(tmp_path):
    with pytest.raises(MeasureError, match="no points"):
        large.read_points(tmp_path, F0, 1.2)


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------

def test_log_of_a_positive_definite_run_passes(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: driver\nNo. of Data Rows : 12\n")
    check_log(tmp_path)


def test_log_of_an_indefinite_inductive_system_fails(tmp_path):
    (tmp_path / "run.log").write_text("The Inductive System consisting of\n la lb ls\n k1 k2 k3\n"
                                      "is not positive definite\n")
    with pytest.raises(MeasureError, match="not positive definite"):
        check_log(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log"):
        check_log(tmp_path)


# ------------------------------------------------------------------------------
# Common-mode kick
# ------------------------------------------------------------------------------
# The window holds 18 periods. Ringing at 4.4 GHz that decays with a time
# constant tau changes from one period to the next by a factor e^(-16 T / tau)
# less at the end than at the start: 0.52 for tau = 10.2 ns, 0.48 for 9.08 ns.

def write_kick(folder, extra, periods=18):
    time = np.arange(periods * 128 + 1) * PERIOD / 128
    phase = 2 * np.pi * F0 * time
    common = 1.1 + 1e-4 * np.sin(2 * phase) + extra(time)
    rows = np.column_stack([time, common + 0.05 * np.sin(phase), common - 0.05 * np.sin(phase)])
    text = ["time v(out_p) v(out_n)"] + [" ".join(f"{value: .12e}" for value in row) for row in rows]
    (folder / "kick.txt").write_text("\n".join(text) + "\n")


def ringing(amplitude, tau):
    return lambda time: amplitude * np.exp(-time / tau) * np.sin(2 * np.pi * 4.4e9 * time)


def test_periodic_common_mode_passes_the_kick_check(tmp_path):
    write_kick(tmp_path, lambda time: 0.0 * time)
    early, late = large.kick_decay(tmp_path, F0)
    assert early < 1e-9 and late < 1e-9


def test_fast_decay_passes_the_kick_check(tmp_path):
    write_kick(tmp_path, ringing(1e-2, 0.5e-9))
    early, late = large.kick_decay(tmp_path, F0)
    assert late < 1e-6 < early


def test_decay_just_short_of_half_fails(tmp_path):
    write_kick(tmp_path, ringing(1e-2, 16 * PERIOD / math.log(1 / 0.52)))
    with pytest.raises(MeasureError, match="does not die away"):
        large.kick_decay(tmp_path, F0)


def test_decay_just_past_half_passes(tmp_path):
    write_kick(tmp_path, ringing(1e-2, 16 * PERIOD / math.log(1 / 0.48)))
    early, late = large.kick_decay(tmp_path, F0)
    assert late / early == pytest.approx(0.48, rel=0.03)


def test_sustained_ringing_fails_the_kick_check(tmp_path):
    write_kick(tmp_path, lambda time: 1e-4 * np.sin(2 * np.pi * 4.4e9 * time))
    with pytest.raises(MeasureError, match="does not die away"):
        large.kick_decay(tmp_path, F0)


def test_growing_ringing_fails_the_kick_check(tmp_path):
    write_kick(tmp_path, ringing(1e-5, -3e-9))
    with pytest.raises(MeasureError, match="does not die away"):
        large.kick_decay(tmp_path, F0)


def test_ringing_under_the_floor_passes(tmp_path):
    write_kick(tmp_path, lambda time: 0.9e-5 * np.sin(2 * np.pi * 4.4e9 * time))
    assert large.kick_decay(tmp_path, F0)[1] < large.KICK_FLOOR_V


def test_missing_kick_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="kick.txt is missing"):
        large.kick_decay(tmp_path, F0)


def test_kick_file_shorter_than_six_periods_fails(tmp_path):
    write_kick(tmp_path, lambda time: 0.0 * time, periods=5)
    with pytest.raises(MeasureError, match="six periods"):
        large.kick_decay(tmp_path, F0)


def test_stress_takes_the_n_side_gates_half_a_period_back():
    """Only the shifted p-side gate gives the n side's drain-gate voltage; the
    unshifted one would read 1.8 V here instead of 1.5 V."""
    time = two_periods()
    phase = 2 * np.pi * F0 * time
    wave = {"scale": time,
            "v(out_p)": np.full_like(time, 1.0),
            "v(out_n)": 1.0 - 0.5 * np.sin(phase),
            "v(xdut.gate_main_p)": 0.3 + 0.6 * np.sin(phase),
            "v(xdut.gate_aux_p)": np.full_like(time, 0.3),
            "v(xdut.rail_main)": np.full_like(time, 0.6),
            "v(xdut.replica_drain)": np.full_like(time, 1.1)}
    assert large.stress(wave, F0) == pytest.approx(1.5, abs=1e-3)


def test_stress_needs_one_and_a_half_periods():
    time = two_periods()[: int(len(two_periods()) * 0.6)]
    wave = {"scale": time, "v(out_p)": np.ones_like(time), "v(out_n)": np.ones_like(time),
            "v(xdut.gate_main_p)": np.ones_like(time), "v(xdut.gate_aux_p)": np.ones_like(time),
            "v(xdut.rail_main)": np.ones_like(time), "v(xdut.replica_drain)": np.ones_like(time)}
    with pytest.raises(MeasureError, match="half periods"):
        large.stress(wave, F0)


def test_stress_counts_the_replica_drain_against_its_gate():
    time = two_periods()
    wave = {"scale": time, "v(out_p)": np.ones_like(time), "v(out_n)": np.ones_like(time),
            "v(xdut.gate_main_p)": np.full_like(time, 0.5), "v(xdut.gate_aux_p)": np.full_like(time, 0.5),
            "v(xdut.rail_main)": np.full_like(time, -0.6), "v(xdut.replica_drain)": np.full_like(time, 1.1)}
    assert large.stress(wave, F0) == pytest.approx(1.7, abs=1e-9)
