# ------------------------------------------------------------------------------
# large.py    power, efficiency and stress from the large bench
# ------------------------------------------------------------------------------
"""Post script of benches/large.sp: python3 -m diorite.measure.large

Every figure comes from ngspice's fourier of the last period of each point.
The same period is read again from the wave files and transformed with
numpy, and the two are compared. Output power is the fundamental into the
50 ohm load, PAE is (Pout - Pin) / Pdc with Pin the available source power
and Pdc the supply's DC power.
"""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from .tables import MeasureError, check_log, corner_parameter, figure, read, run_folder

LOAD_OHM = 50.0
PLATEAU_DB = 0.2
KICK_FLOOR_V = 2e-5
KICK_DECAY = 0.5
BELOW_COMPRESSION_DB = 20.0
PAST_COMPRESSION_DB = 3.0
# Inside the driver only the nets labelled in its top cell can be read after
# extraction: the p side's main and auxiliary gates, the main rail (the
# replica's gate) and the replica's drain.
WAVES = ("v(load)", "i(vdd)", "v(out_p)", "v(out_n)", "v(xdut.gate_main_p)", "v(xdut.gate_aux_p)",
         "v(xdut.rail_main)", "v(xdut.replica_drain)")

_FOUR_TITLE = re.compile(r"^Fourier analysis for (\S+):")
_FOUR_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)")
_POINT = re.compile(r"^(four|wave)_(-?\d+(?:\.\d+)?)\.txt$")


@dataclasses.dataclass(frozen=True)
class Point:
    source_dbm: float
    four_pout_w: float
    four_pdc_w: float
    fft_pout_w: float
    fft_pdc_w: float
    stress_v: float

    @property
    def source_w(self):
        return 1e-3 * 10 ** (self.source_dbm / 10)

    @property
    def pout_dbm(self):
        return dbm(self.four_pout_w)

    @property
    def gain_db(self):
        return self.pout_dbm - self.source_dbm

    @property
    def pae_pct(self):
        return 100 * (self.four_pout_w - self.source_w) / self.four_pdc_w

    @property
    def fft_pae_pct(self):
        return 100 * (self.fft_pout_w - self.source_w) / self.fft_pdc_w


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"output power {watts} W is not positive")
    return 10 * np.log10(watts / 1e-3)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_fourier(path):
    """{signal: (dc, fundamental magnitude)} of a fourier output file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{Path(path).name} is missing") from None
    found, signal, harmonics = {}, None, {}
    for line in lines + ["Fourier analysis for end:"]:
        title = _FOUR_TITLE.match(line)
        if title:
            if signal is not None:
                if 0 not in harmonics or 1 not in harmonics:
                    raise MeasureError(f"{Path(path).name}: {signal} lacks harmonic 0 or 1")
                found[signal] = (harmonics[0], harmonics[1])
            signal, harmonics = title[1].lower(), {}
            continue
        row = _FOUR_ROW.match(line)
        if row and signal is not None:
            try:
                harmonics[int(row[1])] = float(row[3])
            except ValueError:
                raise MeasureError(f"{Path(path).name}: {line.strip()!r} is not a harmonic row") from None
    for signal in ("v(load)", "i(vdd)"):
        if signal not in found:
            raise MeasureError(f"{Path(path).name} has no fourier analysis of {signal}")
    return found


def period_samples(time, f0):
    """Samples in one period of a uniform grid that holds at least one whole period."""
    period = 1 / f0
    if len(time) < 17:
        raise MeasureError("a wave holds fewer than 17 samples")
    spacing = np.diff(time)
    if np.max(np.abs(spacing - spacing.mean())) > 1e-6 * period:
        raise MeasureError("a wave is not uniformly sampled")
    count = int(round(period / spacing.mean()))
    if abs(count * spacing.mean() - period) > 1e-6 * period or len(time) < count + 1:
        raise MeasureError("a wave does not hold a whole period on its grid")
    return count


def fft_components(time, samples, f0):
    """(dc, fundamental amplitude) of the last period of uniform samples, the
    period that fourier reads."""
    count = period_samples(time, f0)
    spectrum = np.fft.rfft(samples[-count - 1:-1]) / count
    return float(spectrum[0].real), float(2 * np.abs(spectrum[1]))


def stress(wave, f0):
    """Largest drain-source or drain-gate voltage of any lv device over the
    last period; sources sit at vss. The n side's gates are the p side's half
    a period earlier, since the halves are mirror images driven in antiphase.
    The replica's gate is the main rail."""
    time = wave["scale"]
    count = period_samples(time, f0)
    half = count // 2
    if len(time) < count + half + 1:
        raise MeasureError("a wave holds less than one and a half periods")
    last = slice(len(time) - count - 1, len(time) - 1)
    earlier = slice(len(time) - count - 1 - half, len(time) - 1 - half)
    out_p, out_n = wave["v(out_p)"][last], wave["v(out_n)"][last]
    gates_p = [wave["v(xdut.gate_main_p)"][last], wave["v(xdut.gate_aux_p)"][last]]
    gates_n = [wave["v(xdut.gate_main_p)"][earlier], wave["v(xdut.gate_aux_p)"][earlier]]
    replica = wave["v(xdut.replica_drain)"][last]
    values = [out_p, out_n] + [out_p - gate for gate in gates_p] + [out_n - gate for gate in gates_n]
    values += [replica, replica - wave["v(xdut.rail_main)"][last]]
    return max(float(np.max(value)) for value in values)


def read_points(folder, f0, vdd):
    names = {}
    for path in Path(folder).iterdir():
        match = _POINT.match(path.name)
        if match:
            names.setdefault(float(match[2]), {})[match[1]] = path
    if not names:
        raise MeasureError("the sweep wrote no points")
    points = []
    for source_dbm in sorted(names):
        files = names[source_dbm]
        if set(files) != {"four", "wave"}:
            raise MeasureError(f"point {source_dbm:g} dBm lacks its fourier or wave file")
        four = read_fourier(files["four"])
        wave = read(files["wave"], real_names=WAVES)
        load_dc, load_amplitude = fft_components(wave["scale"], wave["v(load)"], f0)
        supply_dc, _ = fft_components(wave["scale"], wave["i(vdd)"], f0)
        points.append(Point(
            source_dbm=source_dbm,
            four_pout_w=four["v(load)"][1] ** 2 / (2 * LOAD_OHM),
            four_pdc_w=-vdd * four["i(vdd)"][0],
            fft_pout_w=load_amplitude ** 2 / (2 * LOAD_OHM),
            fft_pdc_w=-vdd * supply_dc,
            stress_v=stress(wave, f0),
        ))
    for point in points:
        if not point.four_pdc_w > 0 or not point.fft_pdc_w > 0:
            raise MeasureError(f"point {point.source_dbm:g} dBm draws no DC power from vdd")
    return points


def change_per_period(common, count, end):
    """Largest change of a wave from one period to the next over the period ending at sample end."""
    last = common[end - count:end + 1]
    previous = common[end - 2 * count:end - count + 1]
    return float(np.max(np.abs(last - previous)))


def kick_decay(folder, f0):
    """(early, late) change of the drains' common mode from one period to the
    next, after the kick, at the start and the end of the kept window. A
    settled drive leaves the common mode periodic at f0, so a kick that dies
    away leaves the late change small or well under the early one."""
    wave = read(Path(folder) / "kick.txt", real_names=("v(out_p)", "v(out_n)"))
    time = wave["scale"]
    count = int(round(1 / f0 / np.mean(np.diff(time))))
    if len(time) < 6 * count + 1:
        raise MeasureError("kick.txt holds fewer than six periods")
    common = (wave["v(out_p)"] + wave["v(out_n)"]) / 2
    early = change_per_period(common, count, 2 * count)
    late = change_per_period(common, count, len(common) - 1)
    if late > max(KICK_FLOOR_V, KICK_DECAY * early):
        raise MeasureError(f"the common-mode kick does not die away: the drains' common mode changed by "
                           f"{early * 1e6:.1f} uV a period early and {late * 1e6:.1f} uV late")
    return early, late


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def compression(points):
    """(input, output) 1 dB compression point in dBm, against the gain of the
    lowest points, searched after the gain's peak."""
    if len(points) < 4:
        raise MeasureError("the sweep holds fewer than four points")
    if abs(points[1].gain_db - points[0].gain_db) > PLATEAU_DB:
        raise MeasureError("the gain of the two lowest points differs by more than "
                           f"{PLATEAU_DB} dB, so there is no small-signal plateau")
    small_signal = points[0].gain_db
    target = small_signal - 1
    peak = max(range(len(points)), key=lambda index: points[index].gain_db)
    for index in range(max(peak, 1), len(points)):
        before, after = points[index - 1], points[index]
        if after.gain_db < target <= before.gain_db:
            fraction = (before.gain_db - target) / (before.gain_db - after.gain_db)
            source = before.source_dbm + fraction * (after.source_dbm - before.source_dbm)
            return source, source + target
    raise MeasureError("the gain never falls 1 dB below its small-signal value")


def window(points, end_dbm):
    """(source, pout dBm, PAE %, stress V) of every point up to end_dbm, closed by
    a point interpolated at end_dbm."""
    rows = [(point.source_dbm, point.pout_dbm, point.pae_pct, point.stress_v) for point in points
            if point.source_dbm <= end_dbm]
    after = next(point for point in points if point.source_dbm >= end_dbm)
    if after.source_dbm > end_dbm:
        before = points[points.index(after) - 1]
        fraction = (end_dbm - before.source_dbm) / (after.source_dbm - before.source_dbm)
        rows.append(tuple(low + fraction * (high - low) for low, high in zip(
            (before.source_dbm, before.pout_dbm, before.pae_pct, before.stress_v),
            (after.source_dbm, after.pout_dbm, after.pae_pct, after.stress_v))))
    return rows


def figures(points):
    """Figures over the sweep from 20 dB below input compression to 3 dB past it.
    The FFT comparison covers every point."""
    source, output = compression(points)
    if points[0].source_dbm > source - BELOW_COMPRESSION_DB:
        raise MeasureError(f"the sweep starts at {points[0].source_dbm:g} dBm, less than "
                           f"{BELOW_COMPRESSION_DB:g} dB below input compression at {source:.2f} dBm")
    end = source + PAST_COMPRESSION_DB
    if points[-1].source_dbm < end:
        raise MeasureError(f"the sweep ends at {points[-1].source_dbm:g} dBm, less than "
                           f"{PAST_COMPRESSION_DB:g} dB past input compression at {source:.2f} dBm")
    rows = window(points, end)
    best = max(rows, key=lambda row: row[2])
    return {
        "op1db_hp_dbm": output,
        "pae_peak_hp_pct": best[2],
        "psat_hp_dbm": max(row[1] for row in rows),
        "pout_four_fft_delta_db": max(abs(point.pout_dbm - dbm(point.fft_pout_w)) for point in points),
        "pae_four_fft_delta_pct": max(abs(point.pae_pct - point.fft_pae_pct) for point in points),
        "vstress_lv_v": max(row[3] for row in rows),
    }, (source, points[0].gain_db, best[0])


def main():
    try:
        folder = run_folder()
        check_log(folder)
        f0 = corner_parameter("f0")
        early, late = kick_decay(folder, f0)
        points = read_points(folder, f0, corner_parameter("vdd"))
        values, (source, small_signal, best) = figures(points)
    except MeasureError as error:
        print(f"large: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(figure(name, value))
    print(f"note: small-signal gain {small_signal:.2f} dB, input compression {source:.2f} dBm, "
          f"peak PAE at {best:.2f} dBm available; figures end at {source + PAST_COMPRESSION_DB:.2f} dBm")
    print(f"note: after the common-mode kick the drains' common mode changed by {early * 1e6:.3f} uV "
          f"a period early in the window and {late * 1e6:.3f} uV late")
    for point in points:
        print(f"note: point {point.source_dbm:g} dBm: pout {point.pout_dbm:.3f} dBm, gain {point.gain_db:.3f} dB, "
              f"pdc {point.four_pdc_w * 1e3:.3f} mW, pae {point.pae_pct:.2f} %, stress {point.stress_v:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
