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


# ------------------------------------------------------------------------------
# Matched pairs
# ------------------------------------------------------------------------------
# d_a 10 + 2 = 12 fF, d_b 11 + 2 = 13 fF; g_a and g_b 5 fF; s_a and s_b
# 4 + 1 = 5 fF. The 5 fF within d_a is left out.

def pair_case(root):
    return wiring.capacitances((root / "tests" / "cases" / "wiring_pair.spice").read_text())


def test_pair_totals_by_hand(root):
    rows = {row[0]: row[1:] for row in wiring.matched(pair_case(root))}
    assert rows["d"] == (pytest.approx(12e-15), pytest.approx(13e-15), pytest.approx(100 / 12))
    assert rows["g"] == (pytest.approx(5e-15), pytest.approx(5e-15), pytest.approx(0))
    assert rows["s"] == (pytest.approx(5e-15), pytest.approx(5e-15), pytest.approx(0))


@pytest.mark.parametrize("larger", ["d_a", "d_b"])
def test_pair_difference_in_either_order(larger):
    smaller = "d_b" if larger == "d_a" else "d_a"
    pairs = {(larger, "vss"): 12e-15, (smaller, "vss"): 10e-15, ("g_a", "vss"): 1e-15, ("g_b", "vss"): 1e-15,
             ("s", "vss"): 3e-15}
    rows = wiring.matched(pairs)
    assert [row[0] for row in rows] == ["d", "g"]
    assert rows[0][3] == pytest.approx(20)


def test_pair_without_a_net_fails():
    with pytest.raises(wiring.WiringError, match="no capacitance on g_b"):
        wiring.matched({("d_a", "vss"): 1e-15, ("d_b", "vss"): 1e-15, ("g_a", "vss"): 1e-15, ("s", "vss"): 1e-15})
