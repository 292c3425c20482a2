# ------------------------------------------------------------------------------
# bias_loop.py    return ratio of the replica bias loop
# ------------------------------------------------------------------------------
"""Runs benches/study/bias_loop.sp on the driver's schematic at tt, ss, ff and
the four corner crossings, without mismatch, and prints the return ratio of
the replica loop in each mode with its margins.

    python3 -m diorite.study.bias_loop [SCHEMATIC_FOLDER]     (make bias-loop)

The folder is taken as by diorite.study.bias_terms. The loop is broken at
replica_drain between Xcore and Xbias by a Tian probe, which the study places
in its own copy of pa_driver, written into each corner's run folder. The
copy differs from the schematic only in the net of Xbias, renamed to
replica_drain_bias, and in the probe's two sources. With A and B the probe
current and core-side voltage under the voltage injection, and C and D the
same under the current injection, the return ratio is

    T = -1 / (1 - 1 / (2 (A D - B C) + B + C))

which is positive at low frequency for a loop with negative feedback.

The DC return ratio is read at 1 kHz, the sweep's first point. The phase is
taken from 0 there, or from -180 degrees where the return ratio is negative.
A negative one means that a loop the probe leaves closed (the reference
branch's cascode is gated by the rail) has a gain above one, so the broken
loop has a pole in the right half-plane. The phase margin is 180 degrees plus
the phase at a 0 dB crossing, and the gain margin is the return ratio's loss
where the phase crosses -180 degrees (or another odd multiple) below 0 dB.
Where either crosses more than once, the least margin is printed with its
frequency. Corners run two at a time, one thread each, in
build/bias_loop/FOLDER/CORNER, with no time-out. A response that is missing or
can't be parsed, a failed run, or a return ratio that never crosses 0 dB
stops the study with exit status 1.
"""

import concurrent.futures
import dataclasses
import math
import sys
from pathlib import Path

import numpy

from .. import ngspice
from . import bias_terms
from .bias_terms import BiasTermsError

BENCH      = Path("benches") / "study" / "bias_loop.sp"
RUNS       = Path("build") / "bias_loop"
SCHEMATICS = Path("schematics")

MODES         = ("lp", "hp")
INJECTIONS    = ("voltage", "current")
PARALLEL_RUNS = 2

# probe placed in the copy of pa_driver
DRIVER    = "pa_driver"
NET       = "replica_drain"
BIAS_NET  = "replica_drain_bias"
CORE      = "xcore"
BIAS      = "xbias"
PROBE     = (
    "* Tian probe, core side positive",
    f"Vprobe {NET} {BIAS_NET} dc 0 ac 1",
    f"Iprobe 0 {NET} dc 0 ac 0",
)

# sweep that the bench must have written
START             = 1e3
STOP              = 10e9
POINTS_PER_DECADE = 20
HEADER            = ("frequency", "v(xdut.replica_drain)", "v(xdut.replica_drain)",
                     "i(v.xdut.vprobe)", "i(v.xdut.vprobe)")

# degrees that the first point's phase may stand off 0 or -180
DC_PHASE_MOST = 10


class BiasLoopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Probe responses
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Response:
    frequency: numpy.ndarray
    voltage: numpy.ndarray
    current: numpy.ndarray


def read_response(path):
    """Core-side voltage and probe current of one injection, from wrdata."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise BiasLoopError(f"{path} is missing") from None
    if not lines or tuple(lines[0]) != HEADER:
        raise BiasLoopError(f"{path} does not start with the columns {' '.join(HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BiasLoopError(f"{path}, line {number}: {' '.join(fields)!r} is not a row of numbers") from None
        if len(row) != len(HEADER) or not all(math.isfinite(value) for value in row):
            raise BiasLoopError(f"{path}, line {number}: {' '.join(fields)!r} is not a row of "
                                f"{len(HEADER)} finite numbers")
        rows.append(row)
    table = numpy.array(rows).reshape(-1, len(HEADER))
    frequency = table[:, 0]

    # sweep coverage
    decades = math.log10(STOP / START)
    if len(frequency) < POINTS_PER_DECADE * decades + 1:
        raise BiasLoopError(f"{path} has {len(frequency)} points, fewer than {POINTS_PER_DECADE} a decade")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise BiasLoopError(f"{path}: the frequencies do not rise")
    if not (math.isclose(frequency[0], START, rel_tol=1e-6) and math.isclose(frequency[-1], STOP, rel_tol=1e-6)):
        raise BiasLoopError(f"{path} runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                            f"not {START:.4g} to {STOP:.4g} Hz")
    return Response(frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])


def return_ratio(voltage, current):
    """Tian's return ratio from the voltage and the current injection."""
    a, b = voltage.current, voltage.voltage
    c, d = current.current, current.voltage
    return -1 / (1 - 1 / (2 * (a * d - b * c) + b + c))


def read_mode(folder, mode):
    voltage, current = (read_response(Path(folder) / f"{mode}_{injection}.txt") for injection in INJECTIONS)
    if not numpy.array_equal(voltage.frequency, current.frequency):
        raise BiasLoopError(f"{folder}: the {mode} injections were swept at different frequencies")
    return voltage.frequency, return_ratio(voltage, current)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Margins:
    dc: float
    unity_hz: float
    phase_margin: float
    unity_crossings: int
    gain_margin: float | None
    crossover_hz: float | None

    @property
    def dc_db(self):
        return 20 * math.log10(abs(self.dc))


def crossings(position, values, level):
    """Interpolated positions where values pass level, with the interval's index."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if (low > level) != (high > level):
            share = (level - low) / (high - low)
            found.append((index, share, position[index] + share * (position[index + 1] - position[index])))
    return found


def at(values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def phase_levels(low, high):
    """Odd multiples of 180 degrees from low to high."""
    first = math.ceil((low - 180) / 360)
    last = math.floor((high - 180) / 360)
    return [180 + 360 * step for step in range(first, last + 1)]


def unwrapped_phase(frequency, ratio):
    """Phase in degrees, from 0 at the first point for a positive return ratio
    there and from -180 for a negative one."""
    phase = numpy.degrees(numpy.unwrap(numpy.angle(ratio)))
    start = 0.0 if abs(phase[0]) < 90 else math.copysign(180.0, phase[0])
    if abs(phase[0] - start) > DC_PHASE_MOST:
        raise BiasLoopError(f"the return ratio's phase at {frequency[0]:.4g} Hz is {phase[0]:.1f} degrees, "
                            "so the sweep does not start at its DC value")
    return phase - 360 * (start > 0)


def margins(frequency, ratio):
    """Margins of a return ratio, the least where there are several crossings."""
    gain = 20 * numpy.log10(numpy.abs(ratio))
    phase = unwrapped_phase(frequency, ratio)
    position = numpy.log10(frequency)

    # unity gain
    unity = [(180 + at(phase, index, share), 10 ** place)
             for index, share, place in crossings(position, gain, 0.0)]
    if not unity:
        raise BiasLoopError(f"the return ratio never crosses 0 dB from {frequency[0]:.4g} to "
                            f"{frequency[-1]:.4g} Hz ({gain.min():.1f} to {gain.max():.1f} dB)")
    phase_margin, unity_hz = min(unity)

    # phase crossover below 0 dB
    crossover = []
    for level in phase_levels(phase.min(), phase.max()):
        crossover += [(-at(gain, index, share), 10 ** place)
                      for index, share, place in crossings(position, phase, level)]
    crossover = [(margin, hertz) for margin, hertz in crossover if margin > 0]
    gain_margin, crossover_hz = (float(value) for value in min(crossover)) if crossover else (None, None)
    dc = math.copysign(abs(ratio[0]), ratio[0].real)
    return Margins(float(dc), float(unity_hz), float(phase_margin), len(unity), gain_margin,
                   crossover_hz)


# ------------------------------------------------------------------------------
# Probed schematic
# ------------------------------------------------------------------------------

def joined(lines):
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:]
        else:
            result.append(line)
    return result


def probed_driver(files):
    """pa_driver with its includes absolute, replica_drain split at Xbias and
    the probe placed across the split."""
    lines, inside, seen, found, ends = joined(bias_terms.driver_lines(files)), False, False, {}, None
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == DRIVER
            seen = seen or inside
        elif keyword == ".ends" and inside:
            inside, ends = False, number
        elif inside and NET in fields[1:]:
            if keyword in found:
                raise BiasLoopError(f"{DRIVER}: {fields[0]} is placed twice")
            found[keyword] = number
    if not seen or ends is None:
        raise BiasLoopError(f"{files[DRIVER]} holds no whole subcircuit {DRIVER}")
    if sorted(found) != sorted([CORE, BIAS]):
        names = ", ".join(sorted(found)) or "nothing"
        raise BiasLoopError(f"{DRIVER}: {NET} joins {names}, not {CORE} and {BIAS} alone")

    fields = lines[found[BIAS]].split()
    if fields.count(NET) != 1:
        raise BiasLoopError(f"{DRIVER}: {fields[0]} has {NET} on {fields.count(NET)} pins")
    fields[fields.index(NET)] = BIAS_NET
    lines[found[BIAS]] = " ".join(fields)
    return "\n".join(lines[:ends] + list(PROBE) + lines[ends:]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(root, corner, driver):
    """The bench with its includes absolute and the probed driver added."""
    return ngspice.bench_deck(root, BENCH, [f".include {Path(driver).resolve()}"], corner.header())


def run(root, corner, files, folder):
    """Margins of each mode at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for mode in MODES:
        for injection in INJECTIONS:
            (folder / f"{mode}_{injection}.txt").unlink(missing_ok=True)
    driver = folder / f"{DRIVER}.spice"
    driver.write_text(probed_driver(files))
    ngspice.run(deck(root, corner, driver), folder)
    found = {}
    for mode in MODES:
        try:
            found[mode] = margins(*read_mode(folder, mode))
        except BiasLoopError as error:
            raise BiasLoopError(f"{corner.name}, {mode}: {error}") from None
    return found


def study(root, schematic_folder):
    root = Path(root)
    try:
        files = bias_terms.schematic_files(root, schematic_folder)
        corners = bias_terms.study_corners(root)
    except BiasTermsError as error:
        raise BiasLoopError(str(error)) from None
    probed_driver(files)
    runs = root / RUNS / Path(schematic_folder).resolve().name
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        found = list(pool.map(lambda corner: run(root, corner, files, runs / corner.name), corners))
    rows = [(corner.name, mode, margins[mode]) for corner, margins in zip(corners, found) for mode in MODES]
    return files, rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def least(rows, key):
    """The row with the least value of key, the first on a tie; None if no row has one."""
    valued = [row for row in rows if getattr(row[2], key) is not None]
    return min(valued, key=lambda row: getattr(row[2], key)) if valued else None


def table(rows):
    lines = [f"{'corner':<10} {'mode':<4} {'DC':>8} {'DC dB':>6} {'UGF MHz':>8} {'PM deg':>7} {'GM dB':>6} "
             f"{'at MHz':>7}"]
    for corner, mode, found in rows:
        line = (f"{corner:<10} {mode:<4} {found.dc:8.1f} {found.dc_db:6.1f} {found.unity_hz / 1e6:8.2f} "
                f"{found.phase_margin:7.1f}")
        if found.gain_margin is None:
            line += " no phase crossover"
        else:
            line += f" {found.gain_margin:6.1f} {found.crossover_hz / 1e6:7.0f}"
        lines.append(line + (" *" if found.unity_crossings > 1 else ""))
    return lines


def report(files, rows):
    lines = [f"{cell:<10}{files[cell]}" for cell in bias_terms.CELLS] + [""] + table(rows) + [""]
    lines.append(f"DC is the return ratio at {START / 1e3:.0f} kHz. PM is 180 degrees plus the phase at 0 dB, "
                 "with the phase taken from 0 at DC, or from -180 where DC is negative.")
    lines.append(f"GM is the loss where the phase crosses -180 degrees below 0 dB, and no phase crossover "
                 f"means none up to {STOP / 1e9:.0f} GHz.")
    if any(found.unity_crossings > 1 for _, _, found in rows):
        lines.append("* more than one 0 dB crossing, of which the one with the least phase margin is shown.")
    if any(found.dc < 0 for _, _, found in rows):
        lines.append("A negative DC return ratio means that a loop which the probe leaves closed has a gain "
                     "above one, so the broken loop has a pole in the right half-plane.")
    phase = least(rows, "phase_margin")
    lines.append(f"least phase margin {phase[2].phase_margin:.1f} degrees ({phase[0]}, {phase[1]})")
    gain = least(rows, "gain_margin")
    if gain is None:
        lines.append(f"least gain margin: no phase crossover below 0 dB up to {STOP / 1e9:.0f} GHz")
    else:
        lines.append(f"least gain margin {gain[2].gain_margin:.1f} dB ({gain[0]}, {gain[1]})")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 -m diorite.study.bias_loop [SCHEMATIC_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else SCHEMATICS
    try:
        print(report(*study(Path("."), folder)))
    except (BiasLoopError, ngspice.SimulationError, OSError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
