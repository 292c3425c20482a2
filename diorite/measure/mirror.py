# ------------------------------------------------------------------------------
# mirror.py    ratio figures from the mirror bench
# ------------------------------------------------------------------------------
"""Post script of benches/mirror.sp: python3 -m diorite.measure.mirror

The figures compare the first output's current with the nominal ratio times
the input current: ratio_error_pct is the magnitude of the error and
ratio_deviation_pct keeps its sign, for the spread over mismatch.
"""

import math
import re
import sys

from .tables import MeasureError, figure, run_folder

NAMES = ("nominal_ratio", "i_in_ua", "i_out1_ua", "i_out2_ua", "i_out3_ua", "diode_v")
_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(text, names=NAMES):
    """The numbers printed as 'name = number' in a run log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"run.log does not print {', '.join(missing)}")
    return found


def figures(values):
    """ratio_error_pct and ratio_deviation_pct of the first output."""
    nominal, current_in, current_out = values["nominal_ratio"], values["i_in_ua"], values["i_out1_ua"]
    if nominal <= 0:
        raise MeasureError(f"nominal_ratio = {nominal:g} is not above zero")
    if current_in <= 0:
        raise MeasureError(f"i_in_ua = {current_in:g}: no current enters the input")
    if current_out <= 0:
        raise MeasureError(f"i_out1_ua = {current_out:g}: the first output carries no current")
    deviation = (current_out / (nominal * current_in) - 1) * 100
    return {"ratio_error_pct": abs(deviation), "ratio_deviation_pct": deviation}


def main():
    try:
        path = run_folder() / "run.log"
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            raise MeasureError("run.log is missing") from None
        values = printed(text)
        found = figures(values)
    except MeasureError as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(figure(name, value))
    outputs = ", ".join(f"{values[f'i_out{index}_ua']:.4f}" for index in range(1, 4))
    print(f"note: {values['i_in_ua']:.4f} uA in at {values['diode_v']:.4f} V, outputs {outputs} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
