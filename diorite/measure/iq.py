# ------------------------------------------------------------------------------
# iq.py    main-pair quiescent current from the iq bench
# ------------------------------------------------------------------------------
"""Post script of benches/iq.sp: python3 -m diorite.measure.iq

The bench reads each side's drain current through a zero-volt source in the
drain feed. In high-power mode the auxiliary pair shares that feed, so its
current, read in a third .op with en_main low and en_aux high, is taken
away. The main pair is off there, so the drains sit one tank drop higher,
which raises the auxiliary current a little by drain-induced barrier
lowering. A trial that held the drains at their high-power level in that
.op moved the auxiliary reading by 3 %, which is 0.07 % of the main current
(extracted pa_driver, ss, sample 1). The error of each mode is the larger of the two sides' distances
from the target that design/pa_driver.toml states.
"""

import sys
import tomllib
from pathlib import Path

from ..params import spice_value
from .tables import MeasureError, check_log, figure, read_pairs, run_folder

VALUES = "iq_values.txt"
DESIGN = Path("design") / "pa_driver.toml"
NEEDED = ("drain_p_lp", "drain_n_lp", "drain_p_hp", "drain_n_hp", "drain_p_aux", "drain_n_aux",
          "replica_drain_lp", "pair_drain_lp", "replica_drain_hp", "pair_drain_hp")
OPTIONAL = ("device_p_lp", "device_p_hp")
SIDES = ("p", "n")

# An auxiliary pair near threshold carries a small fraction of the main
# current. A larger reading means the main rail was not pulled down.
AUX_FRACTION_MOST = 0.25


def read_values(path):
    """The name and value pairs written by the bench, each exactly once."""
    return read_pairs(path, NEEDED, OPTIONAL)


def target_current(design=DESIGN):
    """The main pair's quiescent current per side, in A."""
    try:
        table = tomllib.loads(Path(design).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{design} is missing") from None
    text = table.get("bias", {}).get("main_current")
    value = spice_value(text) if isinstance(text, str) else None
    if value is None or value <= 0:
        raise MeasureError(f"{design}: [bias] main_current = {text!r} is not a positive current")
    return value


def main_currents(values):
    """Main-pair current of each mode and side, in A."""
    currents = {}
    for side in SIDES:
        low = values[f"drain_{side}_lp"]
        high = values[f"drain_{side}_hp"]
        aux = values[f"drain_{side}_aux"]
        if low <= 0 or high <= 0:
            raise MeasureError(f"side {side}: the drain current is not positive")
        if aux < 0 or aux > AUX_FRACTION_MOST * high:
            raise MeasureError(f"side {side}: the auxiliary pair's reading {aux:.4g} A is not a small part "
                               f"of the high-power current {high:.4g} A")
        currents[("lp", side)] = low
        currents[("hp", side)] = high - aux
    return currents


def error_pct(current, target):
    return (current / target - 1) * 100


def measure(values, target):
    currents = main_currents(values)
    lines = []
    for mode in ("lp", "hp"):
        errors = [error_pct(currents[(mode, side)], target) for side in SIDES]
        lines.append(figure(f"iq_error_{mode}_pct", max(abs(error) for error in errors)))
        lines.append(figure(f"iq_main_{mode}_ma", currents[(mode, "p")] * 1e3))
        lines.append(figure(f"iq_main_{mode}_n_ma", currents[(mode, "n")] * 1e3))
        offset = (values[f"replica_drain_{mode}"] - values[f"pair_drain_{mode}"]) * 1e3
        lines.append(figure(f"replica_drain_offset_{mode}_mv", offset))
    lines.append(figure("aux_current_hp_ma", values["drain_p_aux"] * 1e3))

    # device current of a schematic run, against the net reading
    for mode in ("lp", "hp"):
        device = values.get(f"device_p_{mode}")
        if device is not None:
            if device <= 0:
                raise MeasureError(f"device_p_{mode} is not positive")
            lines.append(figure(f"iq_device_{mode}_ma", device * 1e3))
            lines.append(figure(f"iq_net_device_delta_{mode}_pct", error_pct(currents[(mode, "p")], device)))
    return lines


def main():
    try:
        folder = run_folder()
        check_log(folder)
        lines = measure(read_values(folder / VALUES), target_current())
    except MeasureError as error:
        print(f"iq: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
