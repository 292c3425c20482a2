# ------------------------------------------------------------------------------
# settle.py    rail settling, off current and common-mode kick decay
# ------------------------------------------------------------------------------
"""Post script of benches/settle.sp: python3 -m diorite.measure.settle

Every rail and the labelled main and auxiliary gates are judged after every
request, from the clock edge that samples it. The band is 1 % of the node's
on-value. The final value comes from an .op of the new mode, never from the
end of the window. A node that goes to vss takes its on-value from the mode
it leaves, and a node that is off in both modes from the high-power mode. A
node still outside its band, or back in it for less than 20 ns, at the end
of the window gives no figure.

The main pair's overshoot after a request is the peak of the p side's drain
current in its window against that current in an .op of the new mode. It is
printed for every request into low-power or high-power mode and gates
nothing.
"""

import math
import sys
from pathlib import Path

import numpy as np

from .tables import MeasureError, check_log, figure, read, read_pairs, run_folder

REQUESTS = ("off", "lp", "hp", "lp", "off", "hp", "off")
MODES = ("off", "lp", "hp")
NODES = ("rail_main", "rail_aux", "gate_main", "gate_aux")
WAVE_COLUMNS = {"rail_main": "v(xdut.rail_main)", "rail_aux": "v(xdut.rail_aux)",
                "gate_main": "v(xdut.gate_main_p)", "gate_aux": "v(xdut.gate_aux_p)",
                "drain": "i(vdrain_p)"}
FINAL_NAMES = ("vdd_current",) + NODES + ("common_mode", "drain_p")
ON_MODES = ("lp", "hp")
PLAN_NAMES = ("clock_period", "window", "first_request")

BAND = 0.01
# A node must stay in its band this long before the window ends to count as
# settled, so that one that only passes through the band late is caught.
HOLD = 20e-9
# A node counts as on in a mode when it holds a tenth of its high-power value.
ON_FRACTION = 0.1
KICK_START = 2e-9
KICK_BAND = 0.01
KICK_LEAST_V = 1e-6


def sampling_edges(plan):
    """Time of the rising clock edge that samples each judged request. The
    clock rises at (k + 1/2) periods, and each request changes between edges."""
    period, window, first = plan["clock_period"], plan["window"], plan["first_request"]
    if period <= 0 or window <= period or first < period:
        raise MeasureError(f"the plan (period {period:g}, window {window:g}, first {first:g}) is not usable")
    edges = []
    for index in range(len(REQUESTS)):
        change = first + index * window
        edges.append((math.floor(change / period - 0.5) + 1.5) * period)
    return edges, window


def on_value(finals, node, before, after):
    """The value whose 1 % makes the band of node for a request from before to after."""
    high = abs(finals["hp"][node])
    if high == 0:
        raise MeasureError(f"{node} is at 0 V in high-power mode")

    def is_on(mode):
        return abs(finals[mode][node]) >= ON_FRACTION * high

    if is_on(after):
        return abs(finals[after][node])
    if is_on(before):
        return abs(finals[before][node])
    return high


def settle_time(time, values, start, stop, final, band):
    """Time from start until values stay within band of final, up to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the waveform holds no samples from {start:g} to {stop:g} s")
    times, wave = time[inside], values[inside]
    outside = np.abs(wave - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 == len(times) or times[-1] - times[last + 1] < HOLD:
        return None
    return times[last + 1] - start


def settling(wave, finals, plan):
    """Worst settling time over every request and node, with where it was."""
    edges, window = sampling_edges(plan)
    time = wave["scale"]
    worst = (-1.0, None, None)
    for index, after in enumerate(REQUESTS):
        before = REQUESTS[index - 1] if index else "off"
        start = edges[index]
        stop = start + window - plan["clock_period"]
        for node in NODES:
            band = BAND * on_value(finals, node, before, after)
            taken = settle_time(time, wave[node], start, stop, finals[after][node], band)
            if taken is None:
                raise MeasureError(f"{node} is still outside its band {window * 1e9:.0f} ns after request "
                                   f"{index + 1} ({before} to {after})")
            if taken > worst[0]:
                worst = (taken, node, f"request {index + 1}, {before} to {after}")
    return worst


def overshoot(wave, finals, plan):
    """Largest peak of the drain current over its new mode's .op value, in
    percent, after any request into an on mode, with where it was."""
    edges, window = sampling_edges(plan)
    time, drain = wave["scale"], wave["drain"]
    worst = (None, None)
    for index, after in enumerate(REQUESTS):
        if after not in ON_MODES:
            continue
        final = finals[after]["drain_p"]
        if final <= 0:
            raise MeasureError(f"the drain current of the {after} .op is not positive ({final:.3g} A)")
        start = edges[index]
        inside = (time >= start) & (time <= start + window - plan["clock_period"])
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the waveform holds no samples after request {index + 1}")
        peak = (drain[inside].max() / final - 1) * 100
        if worst[0] is None or peak > worst[0]:
            before = REQUESTS[index - 1] if index else "off"
            worst = (peak, f"request {index + 1}, {before} to {after}")
    return worst


def kick_decay(kick, final):
    """Time from the kick until the common mode stays within 1 % of its peak
    deviation from the high-power .op."""
    time, common = kick["scale"], kick["common"]
    after = time >= KICK_START
    deviation = np.abs(common[after] - final)
    peak = deviation.max(initial=0.0)
    if peak < KICK_LEAST_V:
        raise MeasureError(f"the kick moved the common mode by only {peak:.3g} V")
    outside = deviation > KICK_BAND * peak
    if outside[-1]:
        raise MeasureError("the common-mode kick has not decayed by the end of its window")
    last = np.nonzero(outside)[0][-1]
    return time[after][last + 1] - KICK_START


def read_wave(path):
    found = read(path, real_names=tuple(WAVE_COLUMNS.values()))
    return {"scale": found["scale"], **{node: found[column] for node, column in WAVE_COLUMNS.items()}}


def measure(folder):
    folder = Path(folder)
    finals = {mode: read_pairs(folder / f"settle_final_{mode}.txt", FINAL_NAMES) for mode in MODES}
    plan = read_pairs(folder / "settle_plan.txt", PLAN_NAMES)
    wave = read_wave(folder / "settle_wave.txt")
    taken, node, where = settling(wave, finals, plan)
    peak, peak_where = overshoot(wave, finals, plan)
    kick = read(folder / "settle_kick.txt", real_names=("common",))

    off_current = -finals["off"]["vdd_current"]
    if off_current < -1e-9:
        raise MeasureError(f"the off-mode supply current flows into vdd ({off_current:.3g} A)")
    return [figure("settle_worst_ns", taken * 1e9),
            figure("off_current_ua", off_current * 1e6),
            figure("kick_decay_ns", kick_decay(kick, finals["hp"]["common_mode"]) * 1e9),
            figure("enable_overshoot_pct", peak),
            f"note: slowest was {node} after {where}",
            f"note: the largest drain current overshoot was after {peak_where}"]


def main():
    try:
        folder = run_folder()
        check_log(folder)
        lines = measure(folder)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
