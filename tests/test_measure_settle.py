# ------------------------------------------------------------------------------
# test_measure_settle.py    settling, off current and kick decay figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from diorite import ngspice
from diorite.measure import settle
from diorite.measure.tables import MeasureError

from conftest import CASES

PERIOD, WINDOW, FIRST = 50e-9, 400e-9, 100e-9
FINALS = {
    "off": {"vdd_current": -1.2e-7, "rail_main": 0.0, "rail_aux": 0.0, "gate_main": 0.0, "gate_aux": 0.0,
            "common_mode": 1.2, "drain_p": 1e-9},
    "lp":  {"vdd_current": -9.3e-3, "rail_main": 0.76, "rail_aux": 0.0, "gate_main": 0.76, "gate_aux": 0.0,
            "common_mode": 1.14, "drain_p": 9.0e-3},
    "hp":  {"vdd_current": -9.7e-3, "rail_main": 0.76, "rail_aux": 0.46, "gate_main": 0.76, "gate_aux": 0.46,
            "common_mode": 1.1395, "drain_p": 9.2e-3},
}
FINAL_OF = {node: node for node in ("rail_main", "rail_aux", "gate_main", "gate_aux")} | {"drain": "drain_p"}
EDGES = [FIRST + index * WINDOW + PERIOD / 2 for index in range(len(settle.REQUESTS))]
FAST = 1e-9


def waveform(taus, finals=FINALS, step=0.1e-9, stop=FIRST + 8 * WINDOW):
    """Each node moves from its value to the new mode's final at each sampling
    edge, as a first-order step with that node's time constant."""
    time = np.arange(0, stop, step)
    columns = {}
    for node, name in FINAL_OF.items():
        values = np.zeros_like(time)
        level = finals["off"][name]
        for index, edge in enumerate(EDGES):
            target = finals[settle.REQUESTS[index]][name]
            until = EDGES[index + 1] if index + 1 < len(EDGES) else stop
            span = (time >= edge) & (time < until)
            values[span] = target + (level - target) * np.exp(-(time[span] - edge) / taus.get(node, FAST))
            if span.any():
                level = values[span][-1]
        values[time < EDGES[0]] = finals["off"][name]
        columns[node] = values
    return time, columns


def write_run(folder, taus=None, finals=FINALS, wave=None, kick_tau=3e-9, kick_peak=0.05):
    for mode, values in finals.items():
        (folder / f"settle_final_{mode}.txt").write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    (folder / "settle_plan.txt").write_text(f"clock_period {PERIOD}\nwindow {WINDOW}\nfirst_request {FIRST}\n")
    time, columns = wave if wave is not None else waveform(taus or {})
    header = "time " + " ".join(settle.WAVE_COLUMNS[node] for node in FINAL_OF)
    rows = np.column_stack([time] + [columns[node] for node in FINAL_OF])
    np.savetxt(folder / "settle_wave.txt", rows, header=header, comments="")
    kick_time = np.arange(0, 40e-9, 10e-12)
    common = finals["hp"]["common_mode"] + np.where(
        kick_time >= settle.KICK_START,
        kick_peak * np.exp(-(kick_time - settle.KICK_START) / kick_tau) * np.cos(2 * np.pi * 4.2e9 * kick_time), 0)
    np.savetxt(folder / "settle_kick.txt", np.column_stack([kick_time, common]), header="time common", comments="")
    return folder


def figures(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines if " = " in line)}


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
# A gate fed through R C from a step settles to 1 % in R C ln(100).

def test_rc_fed_gate_against_hand_calculation(tmp_path):
    tau = 10e-9
    found = figures(settle.measure(write_run(tmp_path, {"gate_main": tau})))
    assert found["settle_worst_ns"] == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)


def test_rc_fed_gate_from_ngspice(tmp_path):
    """A second simulation: ngspice steps an RC (400 ohm, 25 pF) at 125 ns."""
    text = ngspice.run((CASES / "settle_rc.sp").read_text(), tmp_path)
    assert "rc" in text.lower()
    found = settle.read(tmp_path / "rc_wave.txt", real_names=("v(gate)",))
    taken = settle.settle_time(found["scale"], found["v(gate)"], 125e-9, 400e-9, 0.76, 0.0076)
    assert taken == pytest.approx(400 * 25e-12 * math.log(100), rel=0.02)


def test_off_current_and_kick(tmp_path):
    found = figures(settle.measure(write_run(tmp_path, kick_tau=3e-9)))
    assert found["off_current_ua"] == pytest.approx(0.12)
    # the cosine's envelope crosses 1 % after tau ln(100), the cosine itself a little sooner
    assert found["kick_decay_ns"] == pytest.approx(3 * math.log(100), rel=0.05)


# ------------------------------------------------------------------------------
# Nodes that don't move, never settle or creep
# ------------------------------------------------------------------------------

def test_node_that_does_not_move_is_judged(tmp_path):
    time, columns = waveform({})
    # a kick through the reference lifts rail_aux by 10 mV after the off to lp request
    bump = (time >= EDGES[1]) & (time < EDGES[1] + 30e-9)
    columns["rail_aux"] = columns["rail_aux"] + np.where(bump, 0.010, 0.0)
    found = figures(settle.measure(write_run(tmp_path, wave=(time, columns))))
    assert found["settle_worst_ns"] == pytest.approx(30, abs=0.2)


def test_node_that_never_settles_fails(tmp_path):
    time, columns = waveform({})
    late = time >= EDGES[2]
    columns["gate_aux"] = np.where(late, columns["gate_aux"] + 0.05 * np.sin(2 * np.pi * 1e8 * time), columns["gate_aux"])
    with pytest.raises(MeasureError, match="gate_aux is still outside"):
        settle.measure(write_run(tmp_path, wave=(time, columns)))


def test_slow_tail_against_its_own_last_value_fails(tmp_path):
    """The rail creeps and ends flat 2 % short of its .op value: within 1 % of
    its own last value, but not of the final."""
    time, columns = waveform({})
    for index in (1, 5):
        span = (time >= EDGES[index]) & (time < EDGES[index + 1])
        columns["rail_main"][span] = 0.76 * 0.98 * (1 - np.exp(-(time[span] - EDGES[index]) / 20e-9))
    with pytest.raises(MeasureError, match="rail_main is still outside"):
        settle.measure(write_run(tmp_path, wave=(time, columns)))


@pytest.mark.parametrize("taus, slowest", [
    ({"gate_main": 10e-9, "rail_main": 5e-9}, 10e-9),
    ({"gate_main": 5e-9, "rail_main": 10e-9}, 10e-9),
])
def test_worst_in_either_order(tmp_path, taus, slowest):
    found = figures(settle.measure(write_run(tmp_path, taus)))
    assert found["settle_worst_ns"] == pytest.approx(slowest * math.log(100) * 1e9, rel=0.01)


def test_node_going_to_vss_takes_the_band_of_the_mode_it_leaves():
    assert settle.on_value(FINALS, "rail_aux", "hp", "lp") == pytest.approx(0.46)
    assert settle.on_value(FINALS, "rail_main", "lp", "off") == pytest.approx(0.76)
    assert settle.on_value(FINALS, "gate_aux", "off", "lp") == pytest.approx(0.46)


def test_edges_are_half_a_period_after_each_request():
    edges, window = settle.sampling_edges({"clock_period": PERIOD, "window": WINDOW, "first_request": FIRST})
    assert edges == pytest.approx(EDGES)
    assert window == WINDOW


# ------------------------------------------------------------------------------
# Kick limits
# ------------------------------------------------------------------------------

def test_kick_that_does_not_decay_fails(tmp_path):
    with pytest.raises(MeasureError, match="not decayed"):
        settle.measure(write_run(tmp_path, kick_tau=1e-6))


def test_kick_just_past_its_least_size_fails(tmp_path):
    with pytest.raises(MeasureError, match="only"):
        settle.measure(write_run(tmp_path, kick_peak=0.99 * settle.KICK_LEAST_V))


def test_kick_just_inside_its_least_size_passes(tmp_path):
    settle.measure(write_run(tmp_path, kick_peak=1.2 * settle.KICK_LEAST_V))


# ------------------------------------------------------------------------------
# Drain current overshoot
# ------------------------------------------------------------------------------

def bumped(peaks):
    """The case's waveform with a 5 ns triangle on the drain current after
    the given requests, peaking at the given fraction over the new mode's
    final current."""
    time, columns = waveform({})
    for index, fraction in peaks.items():
        final = FINALS[settle.REQUESTS[index]]["drain_p"]
        shape = np.clip(1 - np.abs(time - EDGES[index] - 10e-9) / 5e-9, 0, None)
        columns["drain"] = columns["drain"] + fraction * final * shape
    return time, columns


def test_overshoot_against_hand_calculation(tmp_path):
    # request 3 goes to high power, where the drain carries 9.2 mA
    found = figures(settle.measure(write_run(tmp_path, wave=bumped({2: 0.5}))))
    assert found["enable_overshoot_pct"] == pytest.approx(50, abs=0.05)


@pytest.mark.parametrize("peaks, where", [({1: 0.3, 5: 0.45}, "request 6, off to hp"),
                                          ({1: 0.45, 5: 0.3}, "request 2, off to lp")])
def test_largest_overshoot_in_either_order(tmp_path, peaks, where):
    lines = settle.measure(write_run(tmp_path, wave=bumped(peaks)))
    assert figures(lines)["enable_overshoot_pct"] == pytest.approx(45, abs=0.05)
    assert f"note: the largest drain current overshoot was after {where}" in lines


def test_overshoot_after_off_is_not_counted(tmp_path):
    # request 5 goes to off mode, so its bump is no enable overshoot
    found = figures(settle.measure(write_run(tmp_path, wave=bumped({4: 5.0, 1: 0.1}))))
    assert found["enable_overshoot_pct"] == pytest.approx(10, abs=0.05)


def test_drain_current_that_is_not_positive_fails(tmp_path):
    finals = {mode: dict(values) for mode, values in FINALS.items()}
    finals["lp"]["drain_p"] = -1e-6
    with pytest.raises(MeasureError, match="drain current of the lp .op"):
        settle.measure(write_run(tmp_path, finals=finals))


def test_missing_drain_column_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "settle_wave.txt"
    rows = np.loadtxt(path, skiprows=1)[:, :-1]
    header = "time " + " ".join(settle.WAVE_COLUMNS[node] for node in settle.NODES)
    np.savetxt(path, rows, header=header, comments="")
    with pytest.raises(MeasureError, match="i\\(vdrain_p\\)"):
        settle.measure(tmp_path)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "settle_wave.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        settle.measure(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "settle_wave.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[1], "0.7x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        settle.measure(tmp_path)


@pytest.mark.parametrize("held, fails", [(1.02, False), (0.98, True)])
def test_hold_just_inside_and_past(tmp_path, held, fails):
    """gate_main is outside its band until this many hold times before the
    window ends, and inside from there on."""
    time, columns = waveform({})
    stop = EDGES[1] + WINDOW - PERIOD
    span = (time >= EDGES[1]) & (time < stop - held * settle.HOLD)
    columns["gate_main"][span] = 0.70
    if fails:
        with pytest.raises(MeasureError, match="gate_main is still outside"):
            settle.measure(write_run(tmp_path, wave=(time, columns)))
    else:
        settle.measure(write_run(tmp_path, wave=(time, columns)))


def test_waveform_that_stops_early_fails(tmp_path):
    write_run(tmp_path, wave=waveform({}, stop=FIRST + 3 * WINDOW))
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


@pytest.mark.parametrize("text", ["rail_main 0.76\n", "rail_main 0.7.6\n", "vdd_current -1e-7\nvdd_current -1e-7\n"])
def test_garbled_final_fails(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "settle_final_lp.txt").write_text(text)
    with pytest.raises(MeasureError):
        settle.measure(tmp_path)


def test_garbled_plan_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "settle_plan.txt").write_text(f"clock_period {PERIOD}\nwindow {PERIOD / 2}\nfirst_request {FIRST}\n")
    with pytest.raises(MeasureError, match="plan"):
        settle.measure(tmp_path)


def test_current_into_vdd_in_off_mode_fails(tmp_path):
    finals = {mode: dict(values) for mode, values in FINALS.items()}
    finals["off"]["vdd_current"] = 2e-9
    with pytest.raises(MeasureError, match="into vdd"):
        settle.measure(write_run(tmp_path, finals=finals))
