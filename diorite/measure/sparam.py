# ------------------------------------------------------------------------------
# sparam.py    gain, stability and bandwidth from the sparam bench
# ------------------------------------------------------------------------------
"""Post script of benches/sparam.sp: python3 -m diorite.measure.sparam

Power gain is |S21|^2 of the two-port through the baluns at f0. The
stability figure of each mode is the lower of the two-port's Edwards-Sinsky
mu and the common-mode mu of the four-port at the pins over the band, since
the balun two-port cannot see the common mode. scikit-rf converts the
four-port to mixed mode and offers only the Rollet factor, so mu is computed
here.
"""

import sys

import numpy as np
import skrf

from .tables import MeasureError, check_log, corner_parameter, figure, read, run_folder

BAND_HZ = (1e8, 1e10)
MODES = ("hp", "lp")
TWO_PORT = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
PIN_PORTS = (3, 4, 5, 6)


def edwards_sinsky_mu(s):
    """mu of each frequency of an (n, 2, 2) S array."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def matrix(table, ports, count):
    """The (count, ports, ports) S array of these port numbers from a read table."""
    s = np.empty((count, len(ports), len(ports)), dtype=complex)
    for row_index, row in enumerate(ports):
        for column_index, column in enumerate(ports):
            s[:, row_index, column_index] = table[f"s_{row}_{column}"]
    return s


def two_port(table):
    return matrix(table, (1, 2), len(table["scale"]))


def pin_names():
    return [f"s_{row}_{column}" for row in PIN_PORTS for column in PIN_PORTS]


def common_mode(frequency, table):
    """The common-mode two-port of the pins (in_p, in_n, out_p, out_n)."""
    s = matrix(table, PIN_PORTS, len(frequency))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.se2gmm(p=2)
    return network.s[:, 2:4, 2:4]


def in_band(frequency):
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    if frequency[0] > BAND_HZ[0] * (1 + 1e-6) or frequency[-1] < BAND_HZ[1] * (1 - 1e-6):
        raise MeasureError("the wide sweep does not cover 0.1 to 10 GHz")
    return inside


def least_mu(frequency, two, common):
    """[(mu, frequency, which)] at the lowest point of each curve, lowest first."""
    inside = in_band(frequency)
    found = []
    for which, curve in (("two-port", edwards_sinsky_mu(two)), ("common-mode", edwards_sinsky_mu(common))):
        curve, band = curve[inside], frequency[inside]
        index = int(np.argmin(curve))
        found.append((float(curve[index]), float(band[index]), which))
    return sorted(found)


def gain_db(frequency, s21, f0):
    """Transducer gain at f0, interpolated in dB between sweep points."""
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"the band sweep does not reach f0 = {f0 / 1e9:g} GHz")
    return float(np.interp(f0, frequency, 20 * np.log10(np.abs(s21))))


def bandwidth_hz(frequency, s21):
    """Width of the span round the gain peak where the gain is within 3 dB of it."""
    gain = 20 * np.log10(np.abs(s21))
    peak = int(np.argmax(gain))
    floor = gain[peak] - 3

    def edge(step):
        index = peak
        while 0 <= index + step < len(gain):
            if gain[index + step] < floor:
                near, far = gain[index], gain[index + step]
                return frequency[index] + (frequency[index + step] - frequency[index]) * (near - floor) / (near - far)
            index += step
        raise MeasureError("the gain stays within 3 dB of its peak to the end of the band sweep")

    return edge(+1) - edge(-1)


def measure(folder, f0):
    lines = []
    for mode in MODES:
        wide = read(folder / f"sparam_{mode}_wide.txt", complex_names=TWO_PORT + tuple(pin_names()))
        band = read(folder / f"sparam_{mode}_band.txt", complex_names=TWO_PORT)
        frequency = wide["scale"]
        lowest = least_mu(frequency, two_port(wide), common_mode(frequency, wide))
        lines.append(figure(f"gain_{mode}_db", gain_db(band["scale"], band["s_2_1"], f0)))
        lines.append(figure(f"mu_min_{mode}", lowest[0][0]))
        for mu, where, which in lowest:
            lines.append(f"note: {mode} {which} mu is least at {where / 1e9:.3f} GHz, {mu:.4f}")
        if mode == "hp":
            lines.append(figure("bw_3db_hp_mhz", bandwidth_hz(band["scale"], band["s_2_1"]) / 1e6))
    return lines


def main():
    try:
        folder = run_folder()
        check_log(folder)
        lines = measure(folder, corner_parameter("f0"))
    except MeasureError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
