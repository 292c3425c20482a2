# ------------------------------------------------------------------------------
# efficiency.py    drain efficiency of the dual-mode stage
# ------------------------------------------------------------------------------
"""Drain efficiency of a class-A device and an auxiliary device of conduction
angle theta on one drain, derived in sympy, compared with equation 5 of the
reference paper (A Dual-Mode Wideband +17.7-dBm 60-GHz Power Amplifier in
65-nm CMOS, section II) and checked with benches/study/efficiency.sp.

    python3 -m diorite.study.efficiency table
    python3 -m diorite.study.efficiency plot doc/efficiency.svg    (make efficiency)

The derivation rests on these assumptions. Both devices are ideal
transconductors, driven by the same gate sinusoid drive * cos(phi). The
class-A device is biased at half its peak current imax and sets full drive
(drive = 1), at which its current just spans 0 to imax. The auxiliary device
has alpha times the class-A transconductance and conducts while the gate is
above its threshold, which is cos(theta / 2) of full drive, so theta is its
whole conduction angle at full drive. Nothing limits the auxiliary peak. The
knee voltage is zero and the drain swings by vdd at full drive, so the load
at f0 is vdd over the fundamental current at full drive. The harmonics are
shorted. Back-off lowers the drive and holds the load and the auxiliary
threshold. Currents are in units of imax and voltages in units of vdd.
"""

import functools
import math
import sys
import tempfile
from pathlib import Path

import numpy as np
import sympy as sp

from .. import ngspice
from ..measure import large
from ..measure.tables import MeasureError

BENCH = Path("benches") / "study" / "efficiency.sp"
SIGNALS = ("v(load)", "i(vdd)", "i(vmain)", "i(vaux)")
NOMINAL_LOAD = 100.0
AGREEMENT = 0.01
CLAIM = 0.78

# (alpha, theta) of the comparison, the first two known by hand (50 %)
PAIRS = (
    (0.0, math.pi),
    (0.5, 2 * math.pi),
    (1.0, math.pi),
    (3.0, 1.5 * math.pi),
    (10.0, 0.5 * math.pi),
)
CLAIM_ANGLES = (0.5 * math.pi, 0.75 * math.pi, math.pi, 1.25 * math.pi)
PLOT_ALPHAS = (0.0, 1.0, 3.0)
PLOT_THETA = math.pi
PLOT_DRIVES = (1.0, 0.7, 0.5, 0.3)
PLOT_COMMAND = "python3 -m diorite.study.efficiency plot doc/efficiency.svg"

ALPHA = sp.Symbol("alpha", nonnegative=True)
THETA = sp.Symbol("theta", positive=True)
DRIVE = sp.Symbol("drive", positive=True)
PHASE = sp.Symbol("phi", real=True)


# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------

@functools.cache
def currents():
    """{device: (dc, fundamental amplitude)} of the drain currents of main,
    aux and their sum, with theta the conduction angle at the given drive."""
    main = (1 + DRIVE * sp.cos(PHASE)) / 2
    aux = ALPHA / 2 * DRIVE * (sp.cos(PHASE) - sp.cos(THETA / 2))
    whole, conducting = (PHASE, -sp.pi, sp.pi), (PHASE, -THETA / 2, THETA / 2)
    found = {
        "main": (sp.integrate(main, whole) / (2 * sp.pi), sp.integrate(main * sp.cos(PHASE), whole) / sp.pi),
        "aux": (sp.integrate(aux, conducting) / (2 * sp.pi),
                sp.integrate(aux * sp.cos(PHASE), conducting) / sp.pi),
    }
    found["sum"] = (found["main"][0] + found["aux"][0], found["main"][1] + found["aux"][1])
    return {name: (sp.simplify(dc), sp.simplify(fundamental)) for name, (dc, fundamental) in found.items()}


def terms():
    """(fundamental, twice DC) of the sum at full drive, whose ratio is the
    drain efficiency at full swing."""
    dc, fundamental = currents()["sum"]
    return fundamental.subs(DRIVE, 1), 2 * dc.subs(DRIVE, 1)


def efficiency():
    fundamental, twice_dc = terms()
    return sp.simplify(fundamental / twice_dc)


def reference_terms():
    """Numerator and denominator of equation 5 of the reference, as printed."""
    cosine, sine = sp.cos(THETA / 2), sp.sin(THETA / 2)
    return (sp.pi * (1 - cosine) + ALPHA * (THETA - sp.sin(THETA)),
            2 * sp.pi * (1 - cosine) + ALPHA * (sine - THETA * cosine))


def corrected_terms():
    """Equations 3 and 4 of the reference with 2 sin(theta / 2) in the DC term,
    as fundamental and twice DC. Alpha scales the auxiliary peak current here,
    as in the reference."""
    cosine, sine = sp.cos(THETA / 2), sp.sin(THETA / 2)
    return (sp.pi * (1 - cosine) + ALPHA * (THETA - sp.sin(THETA)),
            2 * sp.pi * (1 - cosine) + 2 * ALPHA * (2 * sine - THETA * cosine))


def reference():
    numerator, denominator = reference_terms()
    return numerator / denominator


def reference_corrected():
    numerator, denominator = corrected_terms()
    return numerator / denominator


def peak_ratio():
    """The reference's alpha (auxiliary peak over imax) for this study's alpha."""
    return ALPHA * (1 - sp.cos(THETA / 2)) / 2


def negative_dc_angle():
    """Conduction angle below which the auxiliary DC term of equation 3 of the
    reference, sin(theta / 2) - theta cos(theta / 2), is negative."""
    return float(sp.nsolve(sp.sin(THETA / 2) - THETA * sp.cos(THETA / 2), THETA, 2.3))


def class_b_alone():
    """Efficiency of the auxiliary device alone at theta = pi, as alpha grows."""
    return sp.limit(efficiency().subs(THETA, sp.pi), ALPHA, sp.oo)


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def check_pair(alpha, theta):
    if not (math.isfinite(alpha) and alpha >= 0):
        raise ValueError(f"alpha = {alpha} is not a finite value of 0 or more")
    if not (math.isfinite(theta) and 0 < theta <= 2 * math.pi):
        raise ValueError(f"theta = {theta} is outside (0, 2 pi]")


def difference(measured, derived):
    """Relative difference of a bench value from the derived one."""
    if not (math.isfinite(measured) and math.isfinite(derived) and derived > 0):
        raise ValueError(f"cannot compare {measured} with {derived}")
    return (measured - derived) / derived


def numeric(expression):
    function = sp.lambdify((ALPHA, THETA), expression, "math")

    def value(alpha, theta):
        check_pair(alpha, theta)
        return float(function(alpha, theta))
    return value


def conduction(theta, drive):
    """Conduction angle at drive of an auxiliary device whose angle is theta
    at full drive."""
    if not (math.isfinite(drive) and 0 < drive <= 1):
        raise ValueError(f"drive = {drive} is outside (0, 1]")
    return 2 * math.acos(min(1.0, max(-1.0, math.cos(theta / 2) / drive)))


@functools.cache
def sum_functions():
    return tuple(sp.lambdify((ALPHA, THETA, DRIVE), term, "math") for term in currents()["sum"])


def back_off(alpha, theta, drive):
    """(output back-off in dB, drain efficiency) at drive, with the load held
    at its full-drive value."""
    check_pair(alpha, theta)
    dc, fundamental = sum_functions()
    full = fundamental(alpha, theta, 1.0)
    angle = conduction(theta, drive)
    now = fundamental(alpha, angle, drive)
    return 20 * math.log10(full / now), now ** 2 / (2 * full * dc(alpha, angle, drive))


def alpha_for(pair, target):
    """f(theta): the alpha at which numerator over denominator reaches target,
    or None where no alpha of 0 or more does with a positive denominator (DC)."""
    numerator, denominator = pair
    solutions = sp.solve(sp.Eq(numerator, target * denominator), ALPHA)
    if len(solutions) != 1:
        raise ValueError(f"{numerator} / ({denominator}) does not reach {target} at exactly one alpha")
    solved = sp.lambdify(THETA, solutions[0], "math")
    positive = sp.lambdify((ALPHA, THETA), denominator, "math")

    def value(theta):
        try:
            alpha = float(solved(theta))
        except ZeroDivisionError:
            return None
        if not (math.isfinite(alpha) and alpha >= 0) or not positive(alpha, theta) > 0:
            return None
        return alpha
    return value


def least(values):
    """(alpha, theta) of the least alpha in (theta, alpha or None) pairs."""
    found = [(alpha, theta) for theta, alpha in values if alpha is not None]
    if not found:
        raise ValueError("no angle reaches the target")
    return min(found)


def least_alpha(pair, target=CLAIM, count=4000):
    """(alpha, theta) of the least alpha at which a (numerator, denominator)
    pair reaches target, on a grid of theta over (0, 2 pi]."""
    solved = alpha_for(pair, target)
    angles = 2 * math.pi * np.arange(1, count + 1) / count
    return least((float(theta), solved(float(theta))) for theta in angles)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def deck(root, values):
    """The bench with values put into its own .param lines."""
    lines = (Path(root) / BENCH).read_text().splitlines()
    left = dict(values)
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        words = line.split()
        for position, word in enumerate(words[1:], 1):
            name = word.partition("=")[0]
            if name in left:
                words[position] = f"{name}={left.pop(name):.15g}"
        lines[index] = " ".join(words)
    if left:
        raise MeasureError(f"{BENCH} has no .param {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"


def read_bench(path):
    """{signal: (dc, fundamental)} of the bench's .four tables."""
    found = large.read_fourier(path)
    for signal in SIGNALS:
        if signal not in found:
            raise MeasureError(f"{Path(path).name} has no .four table of {signal}")
        if not all(math.isfinite(value) for value in found[signal]):
            raise MeasureError(f"{Path(path).name}: {signal} is not finite")
    return found


def figures(found, load):
    """Drain efficiency and its terms from the bench's tables at a load."""
    vdd, swing = found["v(load)"]
    supply = -found["i(vdd)"][0]
    if not vdd > 0:
        raise MeasureError(f"the drain sits at {vdd} V")
    if not supply > 0:
        raise MeasureError(f"the supply delivers {supply} A")
    return {
        "vdd": vdd,
        "dc": supply,
        "fundamental": swing / load,
        "swing": swing / vdd,
        "efficiency": swing ** 2 / (2 * load) / (vdd * supply),
    }


def bench(root, alpha, theta, folder, drive=1.0, load=NOMINAL_LOAD):
    check_pair(alpha, theta)
    folder = Path(folder)
    ngspice.run(deck(root, {"alpha": alpha, "theta": theta, "drive": drive, "load": load}), folder)
    return figures(read_bench(folder / "run.out"), load)


def full_swing_load(root, alpha, theta, folder):
    """The load that gives a swing of vdd at full drive, from a run at the
    nominal load."""
    first = bench(root, alpha, theta, Path(folder) / "nominal")
    return first["vdd"] / first["fundamental"]


def bench_full_swing(root, alpha, theta, folder):
    load = full_swing_load(root, alpha, theta, folder)
    return bench(root, alpha, theta, Path(folder) / "full", load=load)


# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------

def pi_fraction(theta):
    ratio = float(f"{theta / math.pi:.3g}")
    return "pi" if ratio == 1 else f"{ratio:g} pi"


def print_table(root):
    derived, printed, rescaled = (numeric(form) for form in (efficiency(), reference(),
                                                             reference().subs(ALPHA, peak_ratio())))
    print(f"{'alpha':>6} {'theta':>8} {'sympy':>8} {'bench':>8} {'diff %':>8} {'swing':>7} {'eq 5':>8} "
          f"{'eq 5 peak':>9}")
    with tempfile.TemporaryDirectory(prefix="efficiency-") as folder:
        for index, (alpha, theta) in enumerate(PAIRS):
            found = bench_full_swing(root, alpha, theta, Path(folder) / str(index))
            value = derived(alpha, theta)
            print(f"{alpha:6g} {pi_fraction(theta):>8} {value:8.5f} {found['efficiency']:8.5f} "
                  f"{100 * difference(found['efficiency'], value):+8.4f} {found['swing']:7.4f} "
                  f"{printed(alpha, theta):8.4f} {rescaled(alpha, theta):9.4f}")

    print(f"\nalpha at which {CLAIM:.0%} is reached")
    forms = {"eq 5": reference_terms(), "eq 3 and 4 corrected": corrected_terms(), "sympy": terms()}
    print(f"{'theta':>8} " + " ".join(f"{name:>20}" for name in forms))
    solvers = {name: alpha_for(form, CLAIM) for name, form in forms.items()}
    for theta in CLAIM_ANGLES:
        cells = (solvers[name](theta) for name in forms)
        print(f"{pi_fraction(theta):>8} " + " ".join(f"{'never' if cell is None else f'{cell:.4g}':>20}"
                                                      for cell in cells))
    for name in ("eq 3 and 4 corrected", "sympy"):
        alpha, theta = least_alpha(forms[name])
        print(f"least alpha, {name}: {alpha:.4g} at theta {pi_fraction(theta)}")
    claimed = solvers["eq 5"](math.pi)
    print(f"sympy at eq 5's {CLAIM:.0%} point, alpha {claimed:.4g} and theta pi: {derived(claimed, math.pi):.4f}")
    print(f"eq 5 passes 100 % at theta pi above alpha {alpha_for(reference_terms(), 1)(math.pi):.4g}")
    print(f"eq 3 gives the auxiliary device a negative DC below theta {pi_fraction(negative_dc_angle())}")
    print(f"class B alone, sympy limit: {class_b_alone()}")
    print("plot at full drive: " + ", ".join(f"alpha {alpha:g} {back_off(alpha, PLOT_THETA, 1.0)[1]:.4f}"
                                             for alpha in PLOT_ALPHAS))


def plot(root, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    matplotlib.rcParams["svg.hashsalt"] = "efficiency"
    matplotlib.rcParams["svg.fonttype"] = "none"
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    drives = np.geomspace(1.0, 0.1, 200)
    with tempfile.TemporaryDirectory(prefix="efficiency-plot-") as folder:
        for index, alpha in enumerate(PLOT_ALPHAS):
            curve = np.array([back_off(alpha, PLOT_THETA, float(drive)) for drive in drives])
            line, = axes.plot(curve[:, 0], 100 * curve[:, 1], label=f"alpha = {alpha:g}, sympy")
            run = Path(folder) / str(index)
            load = full_swing_load(root, alpha, PLOT_THETA, run)
            points = []
            for step, drive in enumerate(PLOT_DRIVES):
                found = bench(root, alpha, PLOT_THETA, run / f"drive{step}", drive=drive, load=load)
                points.append((-20 * math.log10(found["swing"]), 100 * found["efficiency"]))
            points = np.array(points)
            axes.plot(points[:, 0], points[:, 1], "o", color=line.get_color(), fillstyle="none",
                      label=f"alpha = {alpha:g}, bench")
    axes.axhline(100 * CLAIM, color="grey", linestyle=":", label="reference claim, 78 %")
    axes.set_xlim(0, 15)
    axes.set_ylim(0, 100)
    axes.set_xlabel("output back-off (dB)")
    axes.set_ylabel("drain efficiency (%)")
    axes.set_title(f"class-A device and auxiliary device, theta = {pi_fraction(PLOT_THETA)} at full drive")
    axes.grid(True, color="0.9")
    axes.legend(fontsize="small", ncol=2, loc="center right")
    figure.tight_layout()

    # The date is left out so that a rerun writes the same file.
    note = f"Generated by make efficiency ({PLOT_COMMAND}); do not edit."
    figure.savefig(path, format="svg", metadata={"Date": None, "Description": note})
    pyplot.close(figure)
    text = Path(path).read_text()
    head, _, rest = text.partition("\n")
    Path(path).write_text(f"{head}\n<!-- {note} -->\n{rest}")


def main(arguments):
    root = Path(".")
    try:
        if arguments == ["table"]:
            print_table(root)
        elif len(arguments) == 2 and arguments[0] == "plot":
            plot(root, Path(arguments[1]))
        else:
            print("usage: python3 -m diorite.study.efficiency table | plot FILE.svg", file=sys.stderr)
            return 2
    except (ngspice.SimulationError, MeasureError, ValueError) as error:
        print(f"efficiency: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
