# ------------------------------------------------------------------------------
# wiring.py    wiring capacitance by net pair of an extraction
# ------------------------------------------------------------------------------
"""Sums the capacitors of an extracted netlist by the pair of nets they join.

    python3 -m diorite.wiring build/signoff/pa_driver/netlists/pa_core.spice
    python3 -m diorite.wiring --pair build/signoff/primitives/netlists/PAIR.spice

Magic names the pieces of a net NET__SUFFIX, so every piece counts towards
its net. The sizing takes the drain's total from here. With --pair the
totals of a matched pair's nets are set side by side, A against B.
"""

import collections
import re
import sys
from pathlib import Path

from .params import spice_value

_PIECE = re.compile(r"__.*$")


class WiringError(ValueError):
    pass


def net(name):
    return _PIECE.sub("", name)


def capacitances(text):
    """{(net, net): farads}, each pair sorted by name; a capacitor within one net is left out."""
    pairs = collections.defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"line {number}: {line.strip()!r} is not a capacitor")
        value = spice_value(fields[3])
        if value is None:
            raise WiringError(f"line {number}: {fields[3]!r} is not a capacitance")
        first, second = net(fields[1]), net(fields[2])
        if first != second:
            pairs[tuple(sorted((first, second)))] += value
    return dict(pairs)


def total(pairs, name):
    """All capacitance from a net to every other net."""
    return sum(value for pair, value in pairs.items() if name in pair)


def matched(pairs):
    """(terminal, A's total, B's total, difference in % of the smaller) of a pair cell's nets.

    A joined source is one net of both devices and is left out.
    """
    nets = {name for pair in pairs for name in pair}
    rows = []
    for terminal in ("d", "g", "s"):
        first, second = f"{terminal}_a", f"{terminal}_b"
        if terminal == "s" and first not in nets and second not in nets and "s" in nets:
            continue
        totals = [total(pairs, name) for name in (first, second)]
        if min(totals) <= 0:
            raise WiringError(f"no capacitance on {first if totals[0] <= 0 else second}")
        rows.append((terminal, totals[0], totals[1], (max(totals) / min(totals) - 1) * 100))
    return rows


def main(arguments):
    paired = arguments[:1] == ["--pair"]
    arguments = arguments[1:] if paired else arguments
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m diorite.wiring [--pair] EXTRACTED.spice")
    try:
        pairs = capacitances(Path(arguments[0]).read_text())
        rows = matched(pairs) if paired else None
    except (FileNotFoundError, WiringError) as error:
        raise SystemExit(f"wiring: {error}") from None
    if paired:
        for terminal, first, second, difference in rows:
            print(f"{terminal}_a {first * 1e15:9.2f} fF   {terminal}_b {second * 1e15:9.2f} fF   {difference:6.2f} %")
        print(f"largest difference {max(row[3] for row in rows):.2f} %")
        return
    for (first, second), value in sorted(pairs.items(), key=lambda item: -item[1]):
        print(f"{first:<16} {second:<16} {value * 1e15:9.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
