# ------------------------------------------------------------------------------
# iq_mismatch.py    main-pair current spread over mismatch samples
# ------------------------------------------------------------------------------
"""Reads the values.csv of an iq study run (make iq-study) and prints, for
each corner and mode, the mean and standard deviation of the main-pair
current's error from its target and the worst sample, held to the bias
network's budget.

    python3 -m diorite.study.iq_mismatch VALUES.csv

The error of a sample is taken on each side of the pair. The mean and the
standard deviation pool both sides. The worst sample is the side furthest
from the target, as in the quiescent-current rows. The exit status is 1 when
a figure is over its bound or the file can't be read.
"""

import dataclasses
import re
import statistics
import sys
from pathlib import Path

from .. import datasheet
from ..measure import iq
from ..measure.tables import MeasureError
from . import crossings

MEAN_MOST  = 3.0
SIGMA_MOST = 3.0
WORST_MOST = 8.0

MODES = ("lp", "hp")
SIDES = ("p", "n")

_WHERE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")


@dataclasses.dataclass(frozen=True)
class Spread:
    corner: str
    mode: str
    samples: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int

    def over(self):
        """The bounds that this spread misses, by name."""
        return [name for name, value, most in (("mean", abs(self.mean), MEAN_MOST), ("sigma", self.sigma, SIGMA_MOST),
                                               ("worst", abs(self.worst), WORST_MOST)) if value > most]


def study_rows():
    return [datasheet.Row(name, f"iq.{figure}", min=0.0, unit="mA", stretch=True)
            for name, figure, _, _ in crossings.STUDY_ROWS]


def read_currents(path):
    """{(corner, mode): {sample: {side: current in A}}} of the study rows."""
    rows = study_rows()
    found = datasheet.read_values(path, rows, netlists=("layout", "schematic"), others=True)
    sides = {name: (mode, side) for name, _, mode, side in crossings.STUDY_ROWS}
    currents = {}
    for name, values in found.items():
        mode, side = sides[name]
        for value, where, _ in values:
            match = _WHERE.match(where)
            if match is None:
                raise MeasureError(f"{path}: row {name} at {where!r} is not a mismatch sample")
            if value <= 0:
                raise MeasureError(f"{path}: row {name} at {where} holds {value} mA, not a positive current")
            sample = currents.setdefault((match["corner"], mode), {}).setdefault(int(match["sample"]), {})
            if side in sample:
                raise MeasureError(f"{path}: row {name} at {where} is given twice")
            sample[side] = value * 1e-3
    if not currents:
        raise MeasureError(f"{path} holds no main-pair current")
    return currents


def spread(corner, mode, samples, target):
    """The spread of one corner and mode, from {sample: {side: current}}."""
    errors = {}
    for number, sides in sorted(samples.items()):
        missing = [side for side in SIDES if side not in sides]
        if missing:
            raise MeasureError(f"{corner} {mode} sample {number} lacks the {', '.join(missing)} side")
        errors[number] = [iq.error_pct(sides[side], target) for side in SIDES]
    if len(errors) < 2:
        raise MeasureError(f"{corner} {mode} has {len(errors)} sample, too few for a spread")
    pooled = [error for pair in errors.values() for error in pair]
    worst_sample, worst = max(((number, error) for number, pair in errors.items() for error in pair),
                              key=lambda item: abs(item[1]))
    return Spread(corner, mode, len(errors), statistics.fmean(pooled), statistics.stdev(pooled), worst, worst_sample)


def spreads(path, target, samples=None):
    """Every corner's and mode's spread, in the order the file gives them."""
    found = []
    for (corner, mode), values in read_currents(path).items():
        if samples is not None and len(values) != samples:
            raise MeasureError(f"{corner} {mode} has {len(values)} samples, not {samples}")
        found.append(spread(corner, mode, values, target))
    modes = {}
    for item in found:
        modes.setdefault(item.corner, set()).add(item.mode)
    lacking = [corner for corner, held in modes.items() if held != set(MODES)]
    if lacking:
        raise MeasureError(f"{', '.join(lacking)} lacks a mode")
    return found


def table(found):
    lines = [f"{'corner':<12} {'mode':<4} {'samples':>7} {'mean %':>8} {'sigma %':>8} {'worst %':>8} "
             f"{'sample':>6}  verdict"]
    for item in found:
        over = item.over()
        verdict = "over " + ", ".join(over) if over else "within"
        lines.append(f"{item.corner:<12} {item.mode:<4} {item.samples:>7} {item.mean:>+8.2f} {item.sigma:>8.2f} "
                     f"{item.worst:>+8.2f} {item.worst_sample:>6}  {verdict}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m diorite.study.iq_mismatch VALUES.csv [SAMPLES]", file=sys.stderr)
        return 2
    try:
        samples = int(arguments[1]) if len(arguments) == 2 else None
        found = spreads(Path(arguments[0]), iq.target_current(), samples)
    except (MeasureError, datasheet.DatasheetError, ValueError) as error:
        print(f"iq_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"bounds: mean within {MEAN_MOST:g} %, sigma at most {SIGMA_MOST:g} %, worst within {WORST_MOST:g} %")
    print(table(found))
    return 1 if any(item.over() for item in found) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
