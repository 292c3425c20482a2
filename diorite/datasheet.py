# ------------------------------------------------------------------------------
# datasheet.py    pre-layout and extracted figures of every spec row
# ------------------------------------------------------------------------------

import csv
import dataclasses
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTICS = ("worst", "mean", "sigma", "sigma/mean", "3sigma")
SIZES = ("area_um2", "width_um", "height_um")
PENDING = (Path("signoff") / "pending", Path("tb") / "pending")
OUTPUT = Path("build") / "datasheet"


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    corners: tuple = ()
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limit(self):
        words = [f"at least {self.min:g}" if self.min is not None else "",
                 f"at most {self.max:g}" if self.max is not None else ""]
        return " and ".join(word for word in words if word) or "no limit"

    def margin(self, value):
        margins = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(margins, default=0.0)


@dataclasses.dataclass
class Config:
    path: Path
    name: str
    corners: list
    benches: list
    rows: list


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def merged(path, root, seen=()):
    """The configuration with its included files, whose lists add up."""
    table = read_toml(path)
    includes = table.pop("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    total = {}
    for name in includes:
        included = root / name
        if included in seen:
            raise DatasheetError(f"{path} includes {name} twice")
        for key, value in merged(included, root, (*seen, included)).items():
            total[key] = total.get(key, []) + value if isinstance(value, list) else value
    for key, value in table.items():
        total[key] = total.get(key, []) + value if isinstance(value, list) else value
    return total


def read_row(entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"a [[spec]] row has no name: {entry}")
    statistic = entry.get("statistic", "worst")
    if statistic not in STATISTICS:
        raise DatasheetError(f"row {name}: statistic {statistic!r} is not one of {', '.join(STATISTICS)}")
    figure = entry.get("figure", "")
    if not re.fullmatch(r"[^.\s]+(\.[^.\s]+)*\.\w+", figure):
        raise DatasheetError(f"row {name}: figure {figure!r} is not BENCH.NAME")
    bars = {}
    for key in ("min", "max"):
        value = entry.get(key)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise DatasheetError(f"row {name}: {key} = {value!r} is not a number")
        bars[key] = None if value is None else float(value)
    if bars["min"] is None and bars["max"] is None and not entry.get("stretch"):
        raise DatasheetError(f"row {name} has neither min nor max")
    return Row(name, figure, bars["min"], bars["max"], entry.get("unit", ""), bool(entry.get("stretch", False)),
               int(entry.get("samples", 0)), tuple(entry.get("corners", ())), statistic)


def read_config(path, root=Path(".")):
    path = Path(path)
    table = merged(path, Path(root))
    name = str(table.get("name", path.stem))
    if "$" in name:
        raise DatasheetError(f"{path}: a name with variables ({name}) is not supported")
    corners = [entry.get("name") for entry in table.get("corner", [])]
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise DatasheetError(f"{path} has no named [[corner]] entries")
    benches = [entry.get("name") for entry in table.get("bench", [])]
    rows = [read_row(entry) for entry in table.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{path} has no [[spec]] row")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} names a [[spec]] row twice")
    for row in rows:
        if unknown := [corner for corner in row.corners if corner not in corners]:
            raise DatasheetError(f"row {row.name}: there is no corner {', '.join(unknown)}")
    return Config(path, name, corners, benches, rows)


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def read_pending(root=Path(".")):
    """{key: reason} of the project's list of open items, empty when there is none."""
    for place in PENDING:
        path = Path(root) / place
        if path.is_file():
            return parse_pending(path.read_text())
    return {}


def parse_pending(text):
    entries = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def covers(key, name, check, item):
    """Whether a pending key NAME:CHECK or NAME:CHECK:ITEM holds this item."""
    parts = key.split(":")
    if len(parts) not in (2, 3) or not matches(parts[0], name) or parts[1] != check:
        return False
    return len(parts) == 2 or matches(parts[2], item)


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def read_values(path, rows, netlists=("schematic",), others=False):
    """{row: [(value, where, netlist)]} of a values.csv that signoff wrote.
    Lines of rows not given fail, unless others is set, which passes them by."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(HEADER)}")
    known = {row.name: row for row in rows}
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = line
        if name not in known and others:
            continue
        if name not in known:
            raise DatasheetError(f"{path} line {number}: there is no row {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text!r} is not finite")
        if not where.strip():
            raise DatasheetError(f"{path} line {number} says nowhere")
        if unit != known[name].unit:
            raise DatasheetError(f"{path} line {number}: unit {unit!r} is not the row's {known[name].unit!r}")
        if netlist not in netlists:
            raise DatasheetError(f"{path} line {number}: netlist {netlist!r} is not {' or '.join(netlists)}")
        found.setdefault(name, []).append((value, where, netlist))
    return found


def corner_of(where):
    return where.split()[0].rstrip(",")


def lacking(row, values, corners):
    """What the values of a row leave out, or ""."""
    wanted = list(row.corners) if row.corners else [] if row.samples else corners
    seen = {corner_of(where) for _, where, _ in values}
    if missing := [corner for corner in wanted if corner not in seen]:
        return f"no value at {', '.join(missing)}"
    if unknown := sorted(seen - set(corners)):
        return f"values at {', '.join(unknown)}, which is no corner"
    if not row.samples:
        return ""
    groups = {}
    for _, where, _ in values:
        if row.statistic == "worst":
            point, _, sample = where.partition(" sample ")
            if not sample.isdigit():
                return f"{where!r} names no sample"
            groups.setdefault(point, set()).add(sample)
        elif not where.endswith(f", {row.statistic} of {row.samples} samples"):
            return f"{where!r} is not the {row.statistic} of {row.samples} samples"
    short = [f"{point} has {len(samples)}" for point, samples in groups.items() if len(samples) != row.samples]
    return f"{row.samples} samples wanted, {', '.join(short)}" if short else ""


def worst(row, values):
    """The value with the least margin, and the least and greatest."""
    chosen = min(values, key=lambda entry: row.margin(entry[0]))
    numbers = [value for value, _, _ in values]
    return chosen, min(numbers), max(numbers)


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    bench: str
    folder: Path = None
    code: int = None
    seconds: float = 0.0
    statuses: dict = dataclasses.field(default_factory=dict)
    fault: str = ""


def read_sim(bench, code, output):
    """The spec folder and row statuses of one signoff sim, or the reason it crashed."""
    run = Run(bench, code=code)
    for name, status, text in re.findall(r"^row (\S+), ([^:\n]+): (.*)$", output, re.M):
        run.statuses[name] = f"{status}: {text}"
    folder = re.search(r"^Not a sign-off\..*; runs in (\S+)\s*$", output, re.M)
    error = re.search(r"^SIGNOFF ERROR: .*", output, re.M)
    if code not in (0, 1):
        run.fault = error[0] if error else f"signoff sim exited with {code}"
    elif not folder:
        run.fault = "signoff sim printed no closing line"
    else:
        run.folder = Path(folder[1])
    return run


def simulate(config, bench, log):
    """One signoff sim of a bench on the schematics, every corner, the rows' own samples."""
    command = ["signoff", "sim", str(config), bench, "--schematic"]
    started = time.monotonic()
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        return Run(bench, fault=f"signoff can't be started: {error}")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout)
    run = read_sim(bench, done.returncode, done.stdout)
    run.seconds = time.monotonic() - started
    return run


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Line:
    row: Row
    status: str
    prelayout: tuple = None  # (worst, least, greatest)
    extracted: tuple = None
    note: str = ""


def judge(config, pending, runs, prelayout, extracted=None):
    """A Line for every row and the reasons for failing.

    prelayout is {row: [(value, where, netlist)]} over the runs, runs is
    {bench: Run}, and extracted is the same as prelayout after extraction, or
    None where that run has not been made.
    """
    lines, failures, excused = [], [], set()
    listed = {key: reason for key, reason in pending.items() if key.split(":")[0] == "prelayout"}
    for key in listed:
        if len(key.split(":")) not in (2, 3) or key.split(":")[1] != "spec":
            failures.append(f"pending row {key}: the datasheet holds only prelayout:spec:ROW")

    for row in config.rows:
        kind = "stretch" if row.stretch else ""
        after = extracted.get(row.name) if extracted is not None else None
        after = worst(row, after) if after else None

        # rows with no pre-layout figure
        if row.quantity in SIZES and row.bench not in config.benches:
            lines.append(Line(row, "layout figure", None, after, "held by signoff after layout"))
            continue
        if row.bench not in config.benches:
            own = [key for key in pending if covers(key, config.name, "spec", row.name)]
            if own:
                lines.append(Line(row, "skipped", None, after, f"no bench {row.bench}, pending {own[0]}"))
            elif row.stretch:
                lines.append(Line(row, "no bench, stretch", None, after, f"no bench {row.bench}"))
            else:
                lines.append(Line(row, "no bench", None, after))
                failures.append(f"row {row.name}: there is no bench {row.bench}, and {config.name}:spec:{row.name} is not pending")
            continue

        run = runs.get(row.bench)
        values = prelayout.get(row.name, [])
        short = lacking(row, values, config.corners) if values else ""
        if run is None or run.fault or not values or short:
            reason = (f"bench {row.bench} was not run" if run is None else run.fault
                      or (short and f"values.csv has {short}")
                      or run.statuses.get(row.name) or f"bench {row.bench} gave no value")
            lines.append(Line(row, "no figure" + ", stretch" * row.stretch, None, after, reason))
            if not row.stretch:
                failures.append(f"row {row.name}: no pre-layout figure ({reason})")
            continue

        found = worst(row, values)
        met = row.margin(found[0][0]) >= 0
        status = "met" if met else "missed"
        if kind:
            lines.append(Line(row, f"{status}, stretch", found, after))
            continue
        keys = [key for key in listed if covers(key, "prelayout", "spec", row.name)]
        if not met and keys:
            excused.update(keys)
            lines.append(Line(row, "missed, listed", found, after, keys[0]))
        else:
            lines.append(Line(row, status, found, after))
        if not met and not keys:
            failures.append(f"row {row.name}: {found[0][0]:g} {row.unit} at {found[0][1]} misses {row.limit} "
                            f"before layout, and prelayout:spec:{row.name} is not pending".replace("  ", " "))

    for key in listed:
        if key not in excused and len(key.split(":")) in (2, 3) and key.split(":")[1] == "spec":
            failures.append(f"pending row {key}: no binding row misses under it before layout, so it must be removed")

    # a non-zero exit that no row explains
    for bench, run in runs.items():
        if run.fault or run.code in (None, 0):
            continue
        mine = [line.status for line in lines if line.row.bench == bench]
        if not any(status in ("missed", "missed, listed") or status.startswith("no figure") for status in mine):
            failures.append(f"bench {bench}: signoff sim exited with {run.code}, yet every row of it was read as met")
    for bench, run in runs.items():
        if run.code == 0:
            for line in lines:
                if line.row.bench == bench and line.status in ("missed", "missed, listed"):
                    failures.append(f"row {line.row.name}: read as missed, while signoff sim of {bench} exited with 0")
    return lines, failures


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def figure_text(found, extracted=False):
    if not found:
        return "", ""
    (value, where, netlist), _, _ = found
    return number(value), where + " (schematic)" * (extracted and netlist == "schematic")


def write_tables(config, lines, extracted_path, ran, commit, folder=OUTPUT):
    folder.mkdir(parents=True, exist_ok=True)
    after = "not run" if ran is None else ""
    markdown = [f"# {config.name} datasheet", "",
                f"Pre-layout figures from signoff sim --schematic at {commit}; extracted figures "
                + (f"from {extracted_path}." if ran is not None else f"not run ({extracted_path} is missing)."), "",
                "| Row | Limit | Unit | Pre-layout | Where | Extracted | Where | Status |",
                "|---|---|---|---|---|---|---|---|"]
    table = [["row", "min", "max", "unit", "prelayout", "prelayout_where", "prelayout_least", "prelayout_greatest",
              "extracted", "extracted_where", "status", "note"]]
    for line in lines:
        row = line.row
        before = figure_text(line.prelayout)
        extracted = figure_text(line.extracted, True) if line.extracted else (after or "no figure", "")
        status = line.status + f" ({line.note})" * bool(line.note and line.status != "no figure")
        markdown.append("| " + " | ".join([row.name, row.limit, row.unit, before[0], before[1], *extracted, status]) + " |")
        spread = [number(line.prelayout[1]), number(line.prelayout[2])] if line.prelayout else ["", ""]
        table.append([row.name, "" if row.min is None else f"{row.min:g}", "" if row.max is None else f"{row.max:g}",
                      row.unit, *before, *spread, *extracted, line.status, line.note])
    (folder / f"{config.name}.md").write_text("\n".join(markdown) + "\n")
    with open(folder / f"{config.name}.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(table)
    return folder / f"{config.name}.md"


def commit_name():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                              stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    except OSError:
        return "no git commit"
    return f"commit {done.stdout.strip()}" if done.returncode == 0 and done.stdout.strip() else "no git commit"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m diorite.datasheet CONFIG.toml")
    try:
        config = read_config(arguments[0])
        pending = read_pending()
    except DatasheetError as error:
        print(f"datasheet: {error}")
        return 1

    # benches, one after another
    wanted = [bench for bench in config.benches if any(row.bench == bench for row in config.rows)]
    runs, prelayout, failures = {}, {}, []
    for bench in wanted:
        run = simulate(config.path, bench, OUTPUT / f"{config.name}.sim.{bench}.log")
        runs[bench] = run
        print(f"datasheet: bench {bench}: {run.seconds:.0f} s" + f", {run.fault}" * bool(run.fault))
        if run.fault:
            continue
        try:
            found = read_values(run.folder / "values.csv", config.rows)
        except DatasheetError as error:
            run.fault = str(error)
            continue
        if stray := [name for name in found if name not in [row.name for row in config.rows if row.bench == bench]]:
            run.fault = f"its values.csv holds rows of other benches ({', '.join(stray)})"
            continue
        prelayout.update(found)
    failures += [f"bench {bench}: {run.fault}" for bench, run in runs.items() if run.fault]

    # extracted figures
    extracted_path = Path("build") / "signoff" / config.name / "spec" / "values.csv"
    extracted = None
    if extracted_path.is_file():
        try:
            extracted = read_values(extracted_path, config.rows, ("layout", "schematic"))
        except DatasheetError as error:
            failures.append(f"extracted figures: {error}")
            extracted = {}

    lines, reasons = judge(config, pending, runs, prelayout, extracted)
    failures += reasons
    table = write_tables(config, lines, extracted_path, extracted, commit_name())
    for line in lines:
        before = figure_text(line.prelayout)
        text = f"{before[0]} {line.row.unit} at {before[1]}".replace("  ", " ") if line.prelayout else line.note
        print(f"datasheet: {line.row.name}, {line.status}: {text} ({line.row.limit})")
    print(f"datasheet: table in {table}")
    for failure in failures:
        print(f"datasheet: FAIL {failure}")
    print(f"DATASHEET {'FAIL' if failures else 'PASS'}: {len(config.rows)} rows, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
