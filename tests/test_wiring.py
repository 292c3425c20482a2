# ------------------------------------------------------------------------------
# test_wiring.py    wiring capacitance sums by hand
# ------------------------------------------------------------------------------

import pytest

from diorite import wiring

# out_p to vss: 10 fF + 2.5 fF, out_p to gate 1.5 fF, gate to vss 4 fF. The
# 7 fF between two pieces of out_p lies within one net.


def test_pairs_by_hand(root):
    pairs = wiring.capacitances((root / "tests" / "cases" / "wiring_case.spice").read_text())
    assert pairs == {("out_p", "vss"): pytest.approx(12.5e-15), ("gate", "out_p"): pytest.approx(1.5e-15),
                     ("gate", "vss"): pytest.approx(4e-15)}


def test_totals_in_either_order(root):
    pairs = wiring.capacitances((root / "tests" / "cases" / "wiring_case.spice").read_text())
    assert wiring.total(pairs, "out_p") == pytest.approx(14e-15)
    assert wiring.total(pairs, "gate") == pytest.approx(5.5e-15)
    assert wiring.total(pairs, "vss") == pytest.approx(16.5e-15)


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="line 2"):
        wiring.capacitances("* net\nC1 a b 1.5x\n")


def test_short_line_fails():
    with pytest.raises(wiring.WiringError, match="not a capacitor"):
        wiring.capacitances("C1 a b\n")
