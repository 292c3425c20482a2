# ------------------------------------------------------------------------------
# test_measure_sparam.py    gain, mu and bandwidth on known networks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from diorite.measure import sparam
from diorite.measure.tables import MeasureError

F0 = 2.4e9

# ------------------------------------------------------------------------------
# Hand-calculated two-ports
# ------------------------------------------------------------------------------
# A: S11 0.5, S12 0.1, S21 2, S22 0.4. Delta is 0, so mu = 0.75 / (0.4 + 0.2)
# = 1.25.
# B: S11 0.3j, S12 0.05, S21 4, S22 0.6. Delta = -0.2 + 0.18j and
# |S22 - Delta conj(S11)| = |0.546 - 0.06j| = 0.549287, so
# mu = 0.91 / 0.749287 = 1.21449. Taken from the output side it would be
# 0.64 / 0.42641 = 1.5009.

A = np.array([[0.5, 0.1], [2.0, 0.4]], dtype=complex)
B = np.array([[0.3j, 0.05], [4.0, 0.6]], dtype=complex)


def constant(s, count):
    return np.repeat(s[np.newaxis], count, axis=0)


def test_mu_of_a_by_hand():
    assert sparam.edwards_sinsky_mu(constant(A, 1))[0] == pytest.approx(1.25, rel=1e-9)


def test_mu_of_b_by_hand():
    assert sparam.edwards_sinsky_mu(constant(B, 1))[0] == pytest.approx(1.21449, rel=1e-5)


def test_mu_of_a_matched_lossless_line_is_one():
    line = np.array([[0, np.exp(-0.7j)], [np.exp(-0.7j), 0]])
    assert sparam.edwards_sinsky_mu(constant(line, 1))[0] == pytest.approx(1.0, rel=1e-12)


def test_mu_of_an_attenuator_exceeds_one():
    pad = np.array([[0, 0.5], [0.5, 0]])
    assert sparam.edwards_sinsky_mu(constant(pad, 1))[0] == pytest.approx(4.0, rel=1e-12)


# ------------------------------------------------------------------------------
# Mixed mode
# ------------------------------------------------------------------------------
# Ports in the order in_p, in_n, out_p, out_n. A four-port built from a known
# differential block D and common-mode block C must give C back.

PAIRS = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def single_ended(differential, common):
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[:2, :2] = differential
    mixed[2:, 2:] = common
    return PAIRS.T @ mixed @ PAIRS


def test_common_mode_block_is_recovered():
    frequency = np.array([1e9, 2e9])
    s = single_ended(A, B)
    table = {f"s_{row}_{column}": np.full(2, s[row - 3, column - 3]) for row in range(3, 7) for column in range(3, 7)}
    common = sparam.common_mode(frequency, table)
    assert np.allclose(common[0], B)
    assert np.allclose(common[1], B)


def test_common_mode_of_crossed_transmission_by_hand():
    # in_p to out_p and in_n to out_n carry a; in_p to out_n and in_n to out_p
    # carry b, so the common mode passes a + b.
    a, b = 0.6, 0.2
    s = np.zeros((4, 4))
    s[2, 0] = s[3, 1] = a
    s[3, 0] = s[2, 1] = b
    table = {f"s_{row}_{column}": np.full(1, s[row - 3, column - 3]) for row in range(3, 7) for column in range(3, 7)}
    common = sparam.common_mode(np.array([1e9]), table)
    assert common[0, 1, 0] == pytest.approx(a + b)


# ------------------------------------------------------------------------------
# Least mu, in both orders
# ------------------------------------------------------------------------------

def band_frequency():
    return np.logspace(8, 10, 201)


def test_least_mu_picks_the_common_mode_when_lower():
    frequency = band_frequency()
    lowest = sparam.least_mu(frequency, constant(A, 201), constant(B, 201))
    assert lowest[0][0] == pytest.approx(1.21449, rel=1e-5)
    assert lowest[0][2] == "common-mode"


def test_least_mu_picks_the_two_port_when_lower():
    frequency = band_frequency()
    lowest = sparam.least_mu(frequency, constant(B, 201), constant(A, 201))
    assert lowest[0][0] == pytest.approx(1.21449, rel=1e-5)
    assert lowest[0][2] == "two-port"


def test_least_mu_finds_a_dip_inside_the_band():
    frequency = band_frequency()
    two = constant(A, 201)
    two[120] = B
    lowest = sparam.least_mu(frequency, two, constant(A, 201))
    assert lowest[0][1] == pytest.approx(frequency[120])


def test_least_mu_ignores_points_outside_the_band():
    frequency = np.logspace(7.5, 10, 251)
    two = constant(A, 251)
    two[0] = B
    assert sparam.least_mu(frequency, two, constant(A, 251))[0][0] == pytest.approx(1.25)


def test_sweep_short_of_ten_gigahertz_fails():
    frequency = np.logspace(8, 9.9, 191)
    with pytest.raises(MeasureError, match="0.1 to 10 GHz"):
        sparam.least_mu(frequency, constant(A, 191), constant(A, 191))


# ------------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------------
# A resonance |H|^2 = 1 / (1 + Q^2 (f / f0 - f0 / f)^2) is 3 dB down exactly
# f0 / Q apart: 1000 MHz for Q = 2.4.

def resonance(frequency, quality, peak=2.0):
    return peak / np.sqrt(1 + quality ** 2 * (frequency / F0 - F0 / frequency) ** 2)


def test_gain_at_f0_by_hand():
    frequency = np.linspace(1.4e9, 3.4e9, 201)
    assert sparam.gain_db(frequency, resonance(frequency, 2.4), F0) == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_gain_between_points_is_interpolated():
    frequency = np.array([2.3e9, 2.5e9])
    s21 = np.array([1.0, 10.0])
    assert sparam.gain_db(frequency, s21, F0) == pytest.approx(10.0)


def test_gain_outside_the_sweep_fails():
    frequency = np.linspace(1.4e9, 2.3e9, 91)
    with pytest.raises(MeasureError, match="f0"):
        sparam.gain_db(frequency, np.ones(91), F0)


def test_bandwidth_by_hand():
    frequency = np.linspace(1.4e9, 3.4e9, 201)
    assert sparam.bandwidth_hz(frequency, resonance(frequency, 2.4)) == pytest.approx(1.0e9, rel=5e-3)


def test_bandwidth_of_a_sharper_resonance_halves():
    frequency = np.linspace(1.4e9, 3.4e9, 2001)
    assert sparam.bandwidth_hz(frequency, resonance(frequency, 4.8)) == pytest.approx(0.5e9, rel=5e-3)


def test_bandwidth_wider_than_the_sweep_fails():
    frequency = np.linspace(1.4e9, 3.4e9, 201)
    with pytest.raises(MeasureError, match="within 3 dB"):
        sparam.bandwidth_hz(frequency, resonance(frequency, 0.5))


# ------------------------------------------------------------------------------
# Whole post script on written files
# ------------------------------------------------------------------------------

def write(path, frequency, vectors):
    names = ["frequency"]
    columns = [frequency]
    for name, values in vectors.items():
        names += [name, name]
        columns += [values.real, values.imag]
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, two, common):
    wide = band_frequency()
    band = np.linspace(1.4e9, 3.4e9, 201)
    pins = single_ended(A, common)
    for mode in sparam.MODES:
        vectors = {f"s_{row}_{column}": np.full(201, two[row - 1, column - 1], dtype=complex)
                   for row in (1, 2) for column in (1, 2)}
        vectors.update({f"s_{row}_{column}": np.full(201, pins[row - 3, column - 3], dtype=complex)
                        for row in range(3, 7) for column in range(3, 7)})
        write(folder / f"sparam_{mode}_wide.txt", wide, vectors)
        shape = resonance(band, 2.4) / 2
        write(folder / f"sparam_{mode}_band.txt", band,
              {f"s_{row}_{column}": two[row - 1, column - 1] * shape for row in (1, 2) for column in (1, 2)})


def values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_post_script_on_written_files(tmp_path):
    write_run(tmp_path, A, B)
    found = values(sparam.measure(tmp_path, F0))
    assert found["gain_hp_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert found["gain_lp_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert found["mu_min_hp"] == pytest.approx(1.21449, rel=1e-4)
    assert found["bw_3db_hp_mhz"] == pytest.approx(1000, rel=5e-3)


def test_post_script_fails_on_a_missing_file(tmp_path):
    write_run(tmp_path, A, B)
    (tmp_path / "sparam_lp_band.txt").unlink()
    with pytest.raises(MeasureError, match="sparam_lp_band.txt is missing"):
        sparam.measure(tmp_path, F0)


def test_post_script_fails_on_a_garbled_number(tmp_path):
    write_run(tmp_path, A, B)
    path = tmp_path / "sparam_hp_wide.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        sparam.measure(tmp_path, F0)


def test_post_script_fails_on_a_missing_vector(tmp_path):
    write_run(tmp_path, A, B)
    path = tmp_path / "sparam_hp_wide.txt"
    text = path.read_text()
    path.write_text(text.replace("s_6_6", "s_6_7"))
    with pytest.raises(MeasureError, match="s_6_6"):
        sparam.measure(tmp_path, F0)


def test_post_script_fails_on_a_value_that_is_not_finite(tmp_path):
    write_run(tmp_path, A, B)
    path = tmp_path / "sparam_hp_band.txt"
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[3] = "nan"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        sparam.measure(tmp_path, F0)
