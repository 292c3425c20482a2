# ------------------------------------------------------------------------------
# sizing.py    driver sizes from the load line at 2.4 GHz
# ------------------------------------------------------------------------------
"""Sizes the dual-mode driver and writes design/pa_driver.toml.

    python3 -m diorite.sizing [design/pa_driver.toml]

The load line is set at the 50 ohm port. The bench balun's best efficiency
and the loaded primary follow from f0, q_ind and k_balun of the locked
corners, the knee and the primary's DC drop are taken at ss, and the widths
follow from the quiescent current. Device data come from design/device.toml,
which python3 -m diorite.characterise writes.
"""

import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from . import ngspice

DEVICE = Path("design") / "device.toml"
OUTPUT = Path("design") / "pa_driver.toml"

# ------------------------------------------------------------------------------
# Design choices
# ------------------------------------------------------------------------------
# The main density of 0.09 mA/um keeps the class-A peak, twice the quiescent
# current, at 0.18 mA/um inside the unit's DC rating of 0.2 mA/um. It gave
# 0.5 dB more gain at ss than 0.11 mA/um for the same current. The auxiliary
# width starts from the reference paper's 3:1 ratio (A Dual-Mode Wideband
# +17.7-dBm 60-GHz Power Amplifier in 65-nm CMOS, section III-A). The series
# gate resistance holds the common-mode mu at the pins above 1 with the
# balun halves coupled at the low end of their range and 1 nH in each centre
# tap's feed, which the benches therefore model (doc/driver.rst, section 5).
# The feed resistance sets the gate loading and so the gain. 400 ohm is the
# largest on a 50 ohm step for which an input tuning capacitor still fits.

FINGER_WIDTH_UM        = 2.0
LENGTH_UM              = 0.13
MAIN_DENSITY_MA_PER_UM = 0.09
AUX_RATIO              = 3
AUX_OFFSET_V           = 0.3
REPLICA_FINGERS        = 16
CLASS_A_HEADROOM       = 1.2
KNEE_FRACTION          = 0.8
DROP_ALLOWANCE_V       = 0.04
POWER_MARGIN_DB        = 1.5
GAIN_MARGIN_DB         = 2.0
LOAD_STEP_OHM          = 10
LOAD_RANGE_OHM         = (60, 600)
HALVES_COUPLING        = 0.3
TAP_INDUCTANCE         = 1e-9
SOURCE_OHM             = 50.0
FEED_MAIN_OHM          = 400.0
SERIES_MAIN_OHM        = 100.0
COUPLING_RATIO         = 5.0
NEUTRAL_FRACTION       = 0.8
FEED_TIME_LIMIT_NS     = 9.0

# Wiring on each drain to every other net (97.5 fF of it to vss), summed by
# python3 -m diorite.wiring from build/extracted/pa_core.spice, which
# signoff extract writes, for the 51 + 17 finger core with its 16-finger replica.
DRAIN_WIRING_FF = 105.3


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Balun
# ------------------------------------------------------------------------------

def balun_efficiency(k, q):
    """Best power efficiency of two coupled windings, both of quality q."""
    x = k * q
    return x * x / (1 + math.sqrt(1 + x * x)) ** 2


@dataclasses.dataclass(frozen=True)
class Balun:
    f0: float
    k: float
    q: float
    load_ohm: float

    @property
    def omega(self):
        return 2 * math.pi * self.f0

    @property
    def efficiency(self):
        return balun_efficiency(self.k, self.q)

    @property
    def _root(self):
        return math.sqrt(1 + (self.k * self.q) ** 2)

    @property
    def secondary_cap(self):
        """Capacitance across the load that tunes the secondary to its optimum."""
        return self.q / self._root / (self.omega * self.load_ohm)

    @property
    def secondary(self):
        """Secondary inductance at the optimum, whatever the primary."""
        b = self.q / self._root
        return self.load_ohm * self.q / ((1 + b * b) * self.omega * self._root)

    @property
    def _primary_loss(self):
        """Series resistance of the loaded primary over omega L1."""
        return 1 / self.q + self.k ** 2 * self.q / (1 + self._root)

    @property
    def parallel_factor(self):
        """Parallel resistance of the loaded primary over omega L1."""
        a = self._primary_loss
        return (a * a + 1) / a

    @property
    def inductance_factor(self):
        """Parallel inductance of the loaded primary over L1."""
        a = self._primary_loss
        return a * a + 1

    def primary_for(self, resistance):
        """Whole primary inductance whose loaded parallel resistance this is."""
        return resistance / (self.parallel_factor * self.omega)

    def tank_cap(self, primary):
        """Total capacitance across the primary that tunes it to f0."""
        return 1 / (self.omega ** 2 * self.inductance_factor * primary)

    def half_loss(self, primary):
        """Series loss resistance of one half of the centre-tapped winding."""
        return math.pi * self.f0 * primary / self.q


# ------------------------------------------------------------------------------
# Device data
# ------------------------------------------------------------------------------

def load_device(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} is missing; run python3 -m diorite.characterise") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    from .characterise import FIGURES
    for corner in ("tt", "ss", "ff"):
        if corner not in table:
            raise SizingError(f"{path}: corner {corner} is missing")
        for figure in FIGURES:
            value = table[corner].get(figure)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{path}: [{corner}] {figure} is missing or not a number")
    return table


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Driver:
    load_ohm: float
    current: float
    vswing: float
    primary: float
    main_fingers: int
    aux_fingers: int
    replica_current: float
    saturated_dbm: float
    gain_db: float
    feed_main: float
    feed_aux: float
    series_main: float
    series_aux: float
    couple_main: float
    couple_aux: float
    neutral_main: float
    neutral_aux: float
    feed_time_ns: float
    output_tune: float
    input_winding: float
    input_tune: float
    input_resistance: float
    output: Balun


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def load_line(output, corner, knee, target_dbm):
    """Largest load, on a 10 ohm step, whose saturated power at the 50 ohm port
    clears the target by the margin at this corner, with its current and swing."""
    least, most = LOAD_RANGE_OHM
    for load in range(most, least - 1, -LOAD_STEP_OHM):
        half_loss = output.half_loss(output.primary_for(load))
        current = 0.0
        for _ in range(20):
            swing = corner.vdd - current * half_loss - knee
            current = CLASS_A_HEADROOM * 2 * swing / load
        if swing <= 0:
            continue
        saturated = dbm(output.efficiency * 2 * swing ** 2 / load)
        if saturated >= target_dbm + POWER_MARGIN_DB:
            return load, current, swing, saturated
    raise SizingError(f"no load from {least} to {most} ohm reaches {target_dbm + POWER_MARGIN_DB} dBm at {corner.name}")


def gate_capacitance(width_um, cgg, cgd, neutral_f, gain):
    """Gate capacitance with the Miller term of Cgd and of the neutralising capacitor."""
    return width_um * cgg * 1e-15 + neutral_f + gain * (width_um * cgd * 1e-15 - neutral_f)


def branch_admittance(omega, couple, feed, series, gate_cap):
    gate = series + 1 / (1j * omega * gate_cap)
    node = 1 / (1 / feed + 1 / gate)
    return 1 / (1 / (1j * omega * couple) + node)


def feedback_admittance(omega, transconductance, residual, width_um, cgg, couple, feed, series, source):
    """Drain admittance that the residual gate-drain capacitance makes through
    gm: the current it feeds into the gate node sets a gate voltage that the
    device turns back into drain current."""
    gate = 1j * omega * width_um * cgg * 1e-15
    node = 1 / feed + 1 / (1 / (1j * omega * couple) + source)
    beyond = series + 1 / node
    gate_impedance = 1 / (gate + 1 / beyond)
    return transconductance * 1j * omega * residual * gate_impedance


def size(limits, device):
    """The driver, from the locked limits table and the device data."""
    corners = {entry["name"]: ngspice.Corner.from_entry(entry) for entry in limits["corner"]}
    spec = {entry["name"]: entry for entry in limits["spec"]}
    for name in ("tt", "ss"):
        if name not in corners:
            raise SizingError(f"the specification has no {name} corner")
    params = corners["tt"].params
    f0, q, k = float(params["f0"]), float(params["q_ind"]), float(params["k_balun"])
    output = Balun(f0, k, q, SOURCE_OHM)
    omega = output.omega

    # load line at ss
    load, current, swing, saturated = load_line(output, corners["ss"], device["ss"]["knee_v"],
                                                float(spec["op1db_hp"]["min"]))
    primary = output.primary_for(load)

    # widths
    unit_ma = MAIN_DENSITY_MA_PER_UM * FINGER_WIDTH_UM
    main_fingers = math.ceil(current * 1e3 / unit_ma - 1e-9)
    aux_fingers = max(1, round(main_fingers / AUX_RATIO))
    main_width, aux_width = main_fingers * FINGER_WIDTH_UM, aux_fingers * FINGER_WIDTH_UM
    scale = main_width / aux_width

    # gate network
    feed_main, feed_aux = FEED_MAIN_OHM, FEED_MAIN_OHM * scale
    series_main, series_aux = SERIES_MAIN_OHM, SERIES_MAIN_OHM * scale
    couple_main = math.ceil(COUPLING_RATIO / (omega * feed_main) * 1e13) / 1e13
    couple_aux = math.ceil(couple_main / scale * 1e14) / 1e14
    tt = device["tt"]
    neutral_main = NEUTRAL_FRACTION * tt["cgd_main"] * main_width * 1e-15
    neutral_aux = NEUTRAL_FRACTION * tt["cgd_aux"] * aux_width * 1e-15
    feed_time_ns = feed_main * (couple_main + main_width * tt["cgg_main"] * 1e-15) * 1e9
    if feed_time_ns > FEED_TIME_LIMIT_NS:
        raise SizingError(f"feed time constant {feed_time_ns:.2f} ns exceeds {FEED_TIME_LIMIT_NS} ns")

    # gain at ss
    sd = device["ss"]
    side = 1 / (2 / load + sd["gds_main"] * 1e-6 * main_width)
    transconductance = (sd["gm_main"] * main_width + sd["gm_aux"] * aux_width) * 1e-3
    gate_load = 2 / (1 / feed_main + 1 / feed_aux)
    gain = output.efficiency ** 2 * (transconductance * side) ** 2 * gate_load / load
    gain_db = 10 * math.log10(gain)
    if gain_db < float(spec["gain_hp"]["min"]) + GAIN_MARGIN_DB:
        raise SizingError(f"estimated gain {gain_db:.2f} dB at ss is under the limit plus {GAIN_MARGIN_DB} dB")

    # input match at tt
    voltage_gain = (tt["gm_main"] * main_width + tt["gm_aux"] * aux_width) * 1e-3 / (
        2 / load + tt["gds_main"] * 1e-6 * main_width)
    pin = (branch_admittance(omega, couple_main, feed_main, series_main,
                             gate_capacitance(main_width, tt["cgg_main"], tt["cgd_main"], neutral_main, voltage_gain))
           + branch_admittance(omega, couple_aux, feed_aux, series_aux,
                               gate_capacitance(aux_width, tt["cgg_aux"], tt["cgd_aux"], neutral_aux, voltage_gain)))
    differential = pin / 2
    input_resistance = 1 / differential.real
    input_winding = output.primary_for(input_resistance)
    input_tune = output.tank_cap(input_winding) - differential.imag / omega
    if input_tune < 0:
        raise SizingError(f"the gate side needs {-input_tune * 1e15:.1f} fF less than it has; no input tuning fits")

    # output tuning at tt
    source = input_resistance / 2
    feedback = (feedback_admittance(omega, tt["gm_main"] * main_width * 1e-3,
                                    main_width * tt["cgd_main"] * 1e-15 - neutral_main,
                                    main_width, tt["cgg_main"], couple_main, feed_main, series_main, source)
                + feedback_admittance(omega, tt["gm_aux"] * aux_width * 1e-3,
                                      aux_width * tt["cgd_aux"] * 1e-15 - neutral_aux,
                                      aux_width, tt["cgg_aux"], couple_aux, feed_aux, series_aux, source))
    drain_side = (main_width * tt["cdd_main"] + aux_width * tt["cdd_aux"] + DRAIN_WIRING_FF) * 1e-15 \
        + neutral_main + neutral_aux + feedback.imag / omega
    output_tune = output.tank_cap(primary) - drain_side / 2
    if output_tune < 0:
        raise SizingError(f"the drains carry {-output_tune * 1e15:.1f} fF more than the tank needs")

    return Driver(load, current, swing, primary, main_fingers, aux_fingers,
                  current * REPLICA_FINGERS / main_fingers, saturated, gain_db,
                  feed_main, feed_aux, series_main, series_aux, couple_main, couple_aux,
                  neutral_main, neutral_aux, feed_time_ns, output_tune,
                  input_winding, input_tune, input_resistance, output)


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

_PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"))


def engineering(value, digits=4):
    """6.478e-9 -> '6.478n', in SPICE suffixes."""
    if value == 0:
        return "0"
    for scale, suffix in reversed(_PREFIXES):
        if abs(value) >= scale:
            break
    text = f"{value / scale:.{digits}g}"
    return text + suffix


def render(driver, limits_path, device_path):
    output = driver.output
    rows = [
        ("core", [
            ("finger_width", f"{FINGER_WIDTH_UM:g}u"),
            ("length", f"{LENGTH_UM:g}u"),
            ("main_fingers", str(driver.main_fingers)),
            ("aux_fingers", str(driver.aux_fingers)),
            ("replica_fingers", str(REPLICA_FINGERS)),
        ]),
        ("bias", [
            ("main_current", engineering(driver.current)),
            ("replica_current", engineering(driver.replica_current)),
            ("aux_offset", engineering(AUX_OFFSET_V)),
        ]),
        ("gate", [
            ("couple_main", engineering(driver.couple_main)),
            ("couple_aux", engineering(driver.couple_aux)),
            ("feed_main", engineering(driver.feed_main)),
            ("feed_aux", engineering(driver.feed_aux)),
            ("series_main", engineering(driver.series_main)),
            ("series_aux", engineering(driver.series_aux)),
            ("neutral_main", engineering(driver.neutral_main)),
            ("neutral_aux", engineering(driver.neutral_aux)),
        ]),
        ("output", [
            ("primary", engineering(driver.primary)),
            ("secondary", engineering(output.secondary)),
            ("secondary_cap", engineering(output.secondary_cap)),
            ("tune", engineering(driver.output_tune)),
            ("halves_coupling", f"{HALVES_COUPLING:g}"),
            ("tap_inductance", engineering(TAP_INDUCTANCE)),
        ]),
        ("input", [
            ("winding", engineering(driver.input_winding)),
            ("source_winding", engineering(output.secondary)),
            ("source_cap", engineering(output.secondary_cap)),
            ("tune", engineering(driver.input_tune)),
            ("halves_coupling", f"{HALVES_COUPLING:g}"),
            ("tap_inductance", engineering(TAP_INDUCTANCE)),
        ]),
    ]
    lines = [
        "# ------------------------------------------------------------------------------",
        "# pa_driver.toml    sizes of the dual-mode PA driver",
        "# ------------------------------------------------------------------------------",
        f"# Generated by python3 -m diorite.sizing from {limits_path} and {device_path};",
        "# edit the sizing, not this file. Counts are per side of the differential pair.",
        "#",
        "# Estimates behind these sizes:",
        f"#   balun efficiency          {output.efficiency:.4f}",
        f"#   differential load         {driver.load_ohm:.0f} ohm",
        f"#   swing per side at ss      {driver.vswing:.3f} V",
        f"#   saturated power at ss     {driver.saturated_dbm:.2f} dBm at the 50 ohm load",
        f"#   small-signal gain at ss   {driver.gain_db:.2f} dB",
        f"#   input parallel resistance {driver.input_resistance:.0f} ohm differential",
        f"#   feed time constant        {driver.feed_time_ns:.2f} ns at tt",
    ]
    for table, entries in rows:
        lines += ["", f"[{table}]"]
        width = max(len(name) for name, _ in entries)
        lines += [f'{name:<{width}} = "{value}"' for name, value in entries]
    return "\n".join(lines) + "\n"


def main(arguments):
    output = Path(arguments[0]) if arguments else OUTPUT
    limits_path = ngspice.LIMITS
    try:
        limits = tomllib.loads(limits_path.read_text())
        driver = size(limits, load_device(DEVICE))
    except (SizingError, FileNotFoundError) as error:
        raise SystemExit(f"sizing: {error}") from None
    output.write_text(render(driver, limits_path.as_posix(), DEVICE.as_posix()))


if __name__ == "__main__":
    main(sys.argv[1:])
