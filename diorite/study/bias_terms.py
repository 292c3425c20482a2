# ------------------------------------------------------------------------------
# bias_terms.py    main-pair current error split into its terms
# ------------------------------------------------------------------------------
"""Runs benches/study/bias_terms.sp on the driver's schematic at tt, ss, ff
and the four corner crossings, without mismatch, and splits the main-pair
current error of each mode into the terms of the replica loop.

    python3 -m diorite.study.bias_terms [SCHEMATIC_FOLDER]     (make bias-terms)

The folder (schematics by default) must hold pa_bias.spice. pa_core and
pa_driver are taken from it where it holds them, and from the project's
schematics otherwise, and the output names the file used for each.

At balance the replica current is

    I_replica = rho (I_cascode + sum I_reference_side) - sum I_sense_side - offset / R_sense

with rho = R_reference / R_sense and offset = V(replica_drain) - V(reference).
The first six terms below are changes of the replica current in percent of
its target (16/51 of the main pair's), so they add up to the replica's error
exactly when the array currents match the branch currents. The last is the
main pair's error against the replica scaled by the finger ratio.

    counts   unit counts and branch ratios at the nominal input current
    input    the bench's reference current against its nominal
    mirror   reference branch against its mirror ratio times the input
    branch   comparator branches against their shares of the input
    ratio    rho against the unit-count ratio, times the reference side
    offset   comparator offset over the sense resistance
    main     I_main / (I_replica x 51 / 16) - 1

The residual is the total less the sum. It holds the product of the
replica's error and the main term, and any current that leaves the array
nodes by a path the bench doesn't read, since the array currents come from
the arrays' own units and the branch currents from the devices.

Each corner runs in its own folder, build/bias_terms/FOLDER/CORNER, where
FOLDER is the schematic folder's name. Corners run two at a time, one thread
each, and are printed in a fixed order. ngspice's operating point is bounded by its iteration counts, and no
run has a time-out. A probe that can't be read, a line that can't be parsed
or a failed run stops the study with exit status 1.
"""

import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

from .. import cells, design, ngspice, params
from ..cells import pair
from ..cells.mirror import Mirror
from ..cells.rppd_array import RppdArray
from . import crossings

BENCH      = Path("benches") / "study" / "bias_terms.sp"
DRIVER_LIB = Path("benches") / "lib" / "driver.lib"
SCHEMATICS = Path("schematics")
RUNS       = Path("build") / "bias_terms"

LOCKED_CORNERS = ("tt", "ss", "ff")
CELLS          = ("pa_driver", "pa_core", "pa_bias")
MODES          = ("lp", "hp")
SIDES          = ("p", "n")
PARALLEL_RUNS  = 2

# comparator switches that the bench reads; the last only with second_stage
BENCH_BRANCHES = ("xsgate", "xsleft", "xsright")
SECOND_STAGE   = "xssecond"

# An array's first unit must see the array's own drop. A larger difference
# means the probe reads some other unit or node.
UNIT_DROP_TOLERANCE = 1e-3

# percentage points past which the first-order sum is marked
RESIDUAL_MOST = 0.1

_REFERENCE = re.compile(r"^Ireference\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)


class BiasTermsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Loop as drawn in the schematic
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Instance:
    nets: tuple
    cell: str
    values: dict


@dataclasses.dataclass(frozen=True)
class Branch:
    name: str
    array: str
    share: float


@dataclasses.dataclass(frozen=True)
class Loop:
    sense_units: int
    reference_units: int
    reference_share: float
    branches: tuple

    @property
    def unit_ratio(self):
        return self.sense_units / self.reference_units

    def side(self, array):
        return [branch for branch in self.branches if branch.array == array]

    def nominal_gain(self):
        """Replica current per unit of input current with every ratio ideal."""
        return (self.unit_ratio * (self.reference_share + sum(branch.share for branch in self.side("reference")))
                - sum(branch.share for branch in self.side("sense")))


def instances(text, subcircuit="pa_bias"):
    """Subcircuit instances of one subcircuit, by lower-case name."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, inside, seen = {}, False, False
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        positional = [field for field in fields if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if len(positional) < 3:
            raise BiasTermsError(f"{subcircuit}: {line.strip()!r} is not an instance line")
        if keyword in found:
            raise BiasTermsError(f"{subcircuit}: {fields[0]} is placed twice")
        found[keyword] = Instance(tuple(positional[1:-1]), positional[-1], values)
    if not seen:
        raise BiasTermsError(f"no subcircuit {subcircuit}")
    return found


def pair_devices(parts):
    """The instances with every matched pair split into its two devices, named NAME_a and NAME_b."""
    found = {}
    for name, instance in parts.items():
        if not instance.cell.startswith("pair_"):
            found[name] = instance
            continue
        try:
            cell = cells.from_name(instance.cell)
        except params.ParameterError as error:
            raise BiasTermsError(str(error)) from None
        if len(instance.nets) != len(cell.ports):
            raise BiasTermsError(f"{name} has {len(instance.nets)} nets for the {len(cell.ports)} ports of {cell.name}")
        nets = dict(zip(cell.ports, instance.nets))
        body = nets[cell.ports[-1]]
        for letter in "ab":
            source = nets["s"] if "s" in nets else nets[f"s_{letter}"]
            size = {"w": params.spice_length(cell.fingers * cell.w), "l": params.spice_length(cell.l)}
            found[f"{name}_{letter}"] = Instance((nets[f"d_{letter}"], nets[f"g_{letter}"], source, body),
                                                 pair.KINDS[cell.kind][0], size)
    return found


def placed(parts, name):
    if name not in parts:
        raise BiasTermsError(f"pa_bias has no instance {name}")
    return parts[name]


def generator(instance, kind):
    try:
        found = cells.from_name(instance.cell)
    except params.ParameterError as error:
        raise BiasTermsError(str(error)) from None
    if not isinstance(found, kind):
        raise BiasTermsError(f"{instance.cell} is not a {kind.KIND} cell")
    return found


def array(parts, name):
    instance = placed(parts, name)
    found = generator(instance, RppdArray)
    if found.connect != "parallel" or len(instance.nets) != 3:
        raise BiasTermsError(f"{name} is not a parallel rppd array between two nets and vss")
    return instance, found


def aspect(instance, name):
    width, length = (params.spice_value(instance.values.get(key, "")) for key in ("w", "l"))
    if not width or not length or width <= 0 or length <= 0:
        raise BiasTermsError(f"{name} has no positive w and l")
    return width / length


def read_loop(text):
    """Unit counts, mirror ratios and comparator branches of pa_bias."""
    parts = pair_devices(instances(text))
    sense, sense_cell = array(parts, "xsense")
    reference, reference_cell = array(parts, "xreference")
    if (sense_cell.w, sense_cell.l) != (reference_cell.w, reference_cell.l):
        raise BiasTermsError(f"{sense.cell} and {reference.cell} are made of different units")
    if sense.nets[0] != reference.nets[0]:
        raise BiasTermsError("the sense and reference arrays hang from different nets")
    nodes = {sense.nets[1]: "sense", reference.nets[1]: "reference"}
    devices = {name: part for name, part in parts.items() if part.cell.startswith("sg13_lv_")}
    for name, part in devices.items():
        if len(part.nets) != 4:
            raise BiasTermsError(f"{name} is a transistor with {len(part.nets)} nets")

    # mirror outputs by net
    mirror = placed(parts, "xmirror")
    cell = generator(mirror, Mirror)
    if len(mirror.nets) != len(cell.ports):
        raise BiasTermsError(f"xmirror has {len(mirror.nets)} nets for the {len(cell.ports)} ports of {mirror.cell}")
    outputs = {net: count / cell.ratio[0] for net, count in zip(mirror.nets[1:-1], cell.ratio[1:])}

    cascode = placed(devices, "xncascode")
    if cascode.nets[0] != reference.nets[1] or cascode.nets[2] not in outputs:
        raise BiasTermsError("xncascode does not join the reference node to a mirror output")

    # comparator branches and their current sources
    diodes = [(name, part) for name, part in devices.items()
              if name.startswith("xm") and part.nets[0] == part.nets[1] and part.nets[0] in outputs]
    if len(diodes) != 1:
        raise BiasTermsError(f"pa_bias has {len(diodes)} diode-connected devices on a mirror output, not one")
    diode_name, diode = diodes[0]
    branches = []
    for name, switch in devices.items():
        if not name.startswith("xs") or switch.nets[0] not in nodes:
            continue
        sources = [(other, part) for other, part in devices.items()
                   if other.startswith("xm") and part.nets[2] == switch.nets[2]]
        if len(sources) != 1 or sources[0][1].nets[1] != diode.nets[1]:
            raise BiasTermsError(f"{name} is not in series with one device of the {diode_name} mirror")
        share = outputs[diode.nets[0]] * aspect(sources[0][1], sources[0][0]) / aspect(diode, diode_name)
        branches.append(Branch(name, nodes[switch.nets[0]], share))
    if not branches:
        raise BiasTermsError("pa_bias has no comparator branch on the sense or reference node")
    return Loop(sense_cell.n, reference_cell.n, outputs[cascode.nets[2]], tuple(branches))


def second_stage(loop):
    """The bench's second_stage flag for a loop, whose branches it must read."""
    names = {branch.name for branch in loop.branches}
    unknown = sorted(names - set(BENCH_BRANCHES) - {SECOND_STAGE})
    if unknown:
        raise BiasTermsError(f"{BENCH} reads no branch {', '.join(unknown)}")
    missing = [name for name in BENCH_BRANCHES if name not in names]
    if missing:
        raise BiasTermsError(f"pa_bias has no branch {', '.join(missing)}, which {BENCH} reads")
    return int(SECOND_STAGE in names)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Target:
    main_current: float
    main_fingers: int
    replica_fingers: int
    input_current: float

    @property
    def replica_current(self):
        return self.main_current * self.replica_fingers / self.main_fingers


def bench_input(path):
    """The reference current that driver.lib's reference source is fed with."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BiasTermsError(f"{path} is missing") from None
    found, inside = [], False
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "reference_source"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and _REFERENCE.match(line):
            found.append(params.spice_value(_REFERENCE.match(line)[1]))
    if len(found) != 1 or not found[0] or found[0] <= 0:
        raise BiasTermsError(f"{path}: reference_source has no single positive Ireference")
    return found[0]


def read_target(root):
    root = Path(root)
    try:
        core = design.load(root / design.DESIGN)
        main = design.load_values(root / design.DESIGN)["bias_main_current"][1]
    except params.ParameterError as error:
        raise BiasTermsError(str(error)) from None
    return Target(main, core.main_fingers, core.replica_fingers, bench_input(root / DRIVER_LIB))


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Terms:
    side: str
    total: float
    counts: float
    input: float
    mirror: float
    branch: float
    ratio: float
    offset: float
    main: float
    offset_mv: float
    drain_offset_mv: float

    NAMES = ("counts", "input", "mirror", "branch", "ratio", "offset", "main")

    @property
    def sum(self):
        return sum(getattr(self, name) for name in self.NAMES)

    @property
    def residual(self):
        return self.total - self.sum

    def marked(self):
        return abs(self.residual) > RESIDUAL_MOST


def needed(loop, mode):
    names = ["input", "cascode", "replica", "main_p", "main_n", "sense_drop", "reference_drop", "offset",
             "drain_offset_p", "drain_offset_n", "sense_unit_v", "sense_unit_i", "reference_unit_v",
             "reference_unit_i"]
    names += [f"branch_{branch.name[2:]}" for branch in loop.branches]
    return [f"{name}_{mode}" for name in names]


def worst_side(values, mode, target):
    """The side whose main current is furthest from the target, p on a tie."""
    errors = {side: abs(values[f"main_{side}_{mode}"] / target.main_current - 1) for side in SIDES}
    return max(SIDES, key=lambda side: (errors[side], side == "p"))


def array_resistance(values, mode, name, units):
    """An array's resistance from its first unit, checked against the array's drop."""
    drop, volts, amps = (values[f"{name}_{key}_{mode}"] for key in ("drop", "unit_v", "unit_i"))
    if drop <= 0:
        raise BiasTermsError(f"{mode}: the {name} array's drop {drop:.4g} V is not positive")
    if amps == 0 or volts / amps <= 0:
        raise BiasTermsError(f"{mode}: the {name} array's unit reads {volts:.4g} V at {amps:.4g} A")
    if abs(abs(volts) / drop - 1) > UNIT_DROP_TOLERANCE:
        raise BiasTermsError(f"{mode}: the {name} array's unit sees {abs(volts):.6g} V, "
                             f"not the array's drop of {drop:.6g} V")
    return volts / amps / units


def decompose(loop, target, values, mode):
    """Terms of one mode, in percent of the target."""
    def reading(name):
        return values[f"{name}_{mode}"]

    def current(branch):
        return reading(f"branch_{branch.name[2:]}")

    currents = ["input", "cascode", "replica", "main_p", "main_n"]
    currents += [f"branch_{branch.name[2:]}" for branch in loop.branches]
    for name in currents:
        if reading(name) <= 0:
            raise BiasTermsError(f"{name}_{mode} = {reading(name):.4g} A is not a positive current")

    side = worst_side(values, mode, target)
    main = reading(f"main_{side}")
    replica_target = target.replica_current
    current_in = reading("input")
    gain = loop.nominal_gain()
    sense = array_resistance(values, mode, "sense", loop.sense_units)
    reference = array_resistance(values, mode, "reference", loop.reference_units)
    reference_side = reading("cascode") + sum(current(branch) for branch in loop.side("reference"))

    def deviation(array):
        return sum(current(branch) - branch.share * current_in for branch in loop.side(array))

    fractions = dict(
        total=main / target.main_current - 1,
        counts=gain * target.input_current / replica_target - 1,
        input=gain * (current_in - target.input_current) / replica_target,
        mirror=loop.unit_ratio * (reading("cascode") - loop.reference_share * current_in) / replica_target,
        branch=(loop.unit_ratio * deviation("reference") - deviation("sense")) / replica_target,
        ratio=(reference / sense - loop.unit_ratio) * reference_side / replica_target,
        offset=-reading("offset") / sense / replica_target,
        main=main * target.replica_fingers / (reading("replica") * target.main_fingers) - 1,
    )
    return Terms(side=side, **{name: 100 * value for name, value in fractions.items()},
                 offset_mv=1e3 * reading("offset"), drain_offset_mv=1e3 * reading(f"drain_offset_{side}"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def study_corners(root):
    """tt, ss and ff of the locked limits, then the crossings, in that order."""
    try:
        limits = crossings.load(Path(root) / ngspice.LIMITS)
        entries = crossings.limits_at(limits, crossings.CROSSINGS, keep=LOCKED_CORNERS)["corner"]
    except crossings.ConfigurationError as error:
        raise BiasTermsError(str(error)) from None
    return [ngspice.Corner.from_entry(entry) for entry in entries]


def schematic_files(root, folder):
    """Each cell's schematic, from the folder where it holds one."""
    folder = Path(folder).resolve()
    if not (folder / "pa_bias.spice").is_file():
        raise BiasTermsError(f"{folder} holds no pa_bias.spice")
    files = {}
    for cell in CELLS:
        own = folder / f"{cell}.spice"
        files[cell] = own if own.is_file() else (Path(root) / SCHEMATICS / f"{cell}.spice").resolve()
        if not files[cell].is_file():
            raise BiasTermsError(f"{files[cell]} is missing")
    return files


def driver_lines(files):
    """pa_driver's schematic with every include absolute and its cells taken from files."""
    driver = files["pa_driver"]
    lines = []
    for line in driver.read_text().splitlines():
        match = ngspice.INCLUDE.match(line)
        if match:
            given = Path(match[1])
            if given.parent == Path(".") and given.stem in files:
                line = f".include {files[given.stem]}"
            else:
                line = f".include {(driver.parent / given).resolve()}"
        lines.append(line)
    return lines


def deck(root, corner, files, stage):
    extra = driver_lines(files) + [f".param second_stage={stage}"]
    return ngspice.bench_deck(root, BENCH, extra, corner.header())


def run(root, corner, files, loop, folder):
    text = ngspice.run(deck(root, corner, files, second_stage(loop)), folder)
    return ngspice.values(text, [name for mode in MODES for name in needed(loop, mode)])


def study(root, schematic_folder):
    root = Path(root)
    files = schematic_files(root, schematic_folder)
    loop = read_loop(files["pa_bias"].read_text())
    second_stage(loop)
    target = read_target(root)
    corners = study_corners(root)
    runs = root / RUNS / Path(schematic_folder).resolve().name
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        found = list(pool.map(lambda corner: run(root, corner, files, loop, runs / corner.name), corners))
    rows = []
    for corner, values in zip(corners, found):
        for mode in MODES:
            try:
                rows.append((corner.name, mode, decompose(loop, target, values, mode)))
            except BiasTermsError as error:
                raise BiasTermsError(f"{corner.name}: {error}") from None
    return files, loop, target, rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def heading(files, loop, target):
    shares = ", ".join(f"{branch.name} {branch.share:.4g} ({branch.array})" for branch in loop.branches)
    lines = [f"{cell:<10}{files[cell]}" for cell in CELLS]
    lines += [
        f"{'loop':<10}sense {loop.sense_units} units, reference {loop.reference_units} units, "
        f"reference branch {loop.reference_share:.4g} x input",
        f"{'branches':<10}{shares} x input",
        f"{'target':<10}{target.main_current * 1e3:.4g} mA a side, replica {target.replica_fingers} of "
        f"{target.main_fingers} fingers, input {target.input_current * 1e6:.4g} uA",
    ]
    return lines


def table(rows):
    names = ("total",) + Terms.NAMES + ("sum", "resid")
    lines = [f"{'corner':<10} {'mode':<4} {'side':<4}" + "".join(f" {name:>7}" for name in names)
             + f" {'offset mV':>10} {'drain mV':>9}"]
    for corner, mode, terms in rows:
        cells_text = [f"{getattr(terms, name):+7.2f}" for name in ("total",) + Terms.NAMES + ("sum",)]
        cells_text.append(f"{terms.residual:+7.3f}")
        lines.append(f"{corner:<10} {mode:<4} {terms.side:<4} " + " ".join(cells_text)
                     + f" {terms.offset_mv:+10.3f} {terms.drain_offset_mv:+9.3f}" + (" *" if terms.marked() else ""))
    return lines


LEGEND = (
    "Terms are in % of the target current, and their sum stands beside the total.",
    "  counts   unit counts and branch ratios at the nominal input current",
    "  input    the bench's reference current against its nominal",
    "  mirror   reference branch against its mirror ratio times the input",
    "  branch   comparator branches against their shares of the input",
    "  ratio    resistor ratio against the unit-count ratio",
    "  offset   comparator offset over the sense resistance",
    "  main     main pair against the replica times the finger ratio",
    "offset mV is V(replica_drain) - V(reference), drain mV the replica's drain less the pair's.",
)


def report(files, loop, target, rows):
    lines = heading(files, loop, target) + [""] + table(rows) + [""] + list(LEGEND)
    if any(terms.marked() for _, _, terms in rows):
        lines.append(f"* the residual is over {RESIDUAL_MOST} points, so the first-order sum does not "
                     "account for the total there.")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 -m diorite.study.bias_terms [SCHEMATIC_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else SCHEMATICS
    try:
        print(report(*study(Path("."), folder)))
    except (BiasTermsError, ngspice.SimulationError, OSError) as error:
        print(f"bias_terms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
