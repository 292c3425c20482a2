# ------------------------------------------------------------------------------
# stability.py    mu of the driver under changed bench assumptions
# ------------------------------------------------------------------------------
"""Runs benches/study/sparam_standin.sp on the schematic at every corner, once as designed
and once for each variant below, and prints gain and the least two-port and
common-mode mu of each mode.

    python3 -m diorite.study.stability        (make stability)

A variant appends .param lines after the design's own, which replace them.
"""

import re
import sys
import tempfile
from pathlib import Path

from .. import design, ngspice
from ..measure import sparam
from ..measure.tables import MeasureError

BENCH = Path("benches") / "study" / "sparam_standin.sp"
SCHEMATIC = Path("schematics") / "pa_core.spice"



def variants(values):
    """(label, overrides) of each case, from the design's own values by SPICE name."""
    def scaled(name, factor):
        return f"{values[name][1] * factor:.6g}"

    return [
        ("as designed", {}),
        ("no neutralisation", {"gate_neutral_main": "1e-18", "gate_neutral_aux": "1e-18"}),
        ("neutralisation x 1.25", {"gate_neutral_main": scaled("gate_neutral_main", 1.25),
                                   "gate_neutral_aux": scaled("gate_neutral_aux", 1.25)}),
        ("2 nH in each tap", {"output_tap_inductance": "2n", "input_tap_inductance": "2n"}),
        ("halves at 0.9", {"output_halves_coupling": "0.9", "input_halves_coupling": "0.9"}),
        ("series 50 and 150 ohm, halves at 0.5", {"gate_series_main": "50", "gate_series_aux": "150",
                                                  "output_halves_coupling": "0.5", "input_halves_coupling": "0.5"}),
    ]

_NOTE = re.compile(r"^note: (hp|lp) (two-port|common-mode) mu is least at ([0-9.]+) GHz, ([0-9.]+)$")


def deck(root, corner, overrides):
    """The bench with its includes made absolute, the schematic added and the
    overrides put after the design's parameters."""
    root = Path(root).resolve()
    extra = [f".include {root / SCHEMATIC}"] + [f".param {name}={value}" for name, value in overrides.items()]
    try:
        return ngspice.bench_deck(root, BENCH, extra, corner.header())
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None


def notes(lines):
    """{(mode, kind): (mu, GHz)} from the post script's note lines."""
    found = {}
    for line in lines:
        match = _NOTE.match(line)
        if match:
            found[(match[1], match[2])] = (float(match[4]), float(match[3]))
    return found


def run(root, corner, overrides):
    with tempfile.TemporaryDirectory(prefix=f"stability-{corner.name}-") as folder:
        ngspice.run(deck(root, corner, overrides), folder)
        lines = sparam.measure(Path(folder), float(corner.params["f0"]))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return {name: float(value) for name, value in figures.items()}, notes(lines)


def main():
    root = Path(".")
    print(f"{'variant':<38} {'corner':<6} {'gain hp':>8} {'two-port':>9} {'common':>8} {'at GHz':>7}")
    try:
        for label, overrides in variants(design.load_values(root / design.DESIGN)):
            for name, corner in ngspice.corners(root).items():
                figures, least = run(root, corner, overrides)
                common, where = min(least[(mode, "common-mode")] for mode in ("hp", "lp"))
                two = min(least[(mode, "two-port")][0] for mode in ("hp", "lp"))
                print(f"{label:<38} {name:<6} {figures['gain_hp_db']:8.2f} {two:9.4f} {common:8.4f} {where:7.2f}")
    except (ngspice.SimulationError, MeasureError, design.params.ParameterError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
