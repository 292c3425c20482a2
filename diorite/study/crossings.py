# ------------------------------------------------------------------------------
# crossings.py    sign-off configurations at the corner crossings
# ------------------------------------------------------------------------------
"""Writes sign-off configurations whose corners are the crossings of the
specification's ranges, for runs outside CI.

    python3 -m diorite.study.crossings FOLDER                 (make crossings)
    python3 -m diorite.study.crossings FOLDER iq SAMPLES      (make iq-study)

Each configuration is the project's own with its faults, corners and rows
left out, and includes a copy of the locked limits in which only the corners
differ. A row that names its corners is held at every corner of the copy,
and stretch rows record the signed main-pair current of every sample. The iq
study keeps the iq bench alone, with the locked corners and the slow and
cold crossing, and asks the iq rows for more samples.
"""

import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from .. import datasheet

CONFIGURATIONS = ("pa_driver", "primitives")
SIGNOFF = Path("signoff")


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


CROSSINGS = (
    Crossing("slow_cold", "ss", 1.14, -40, "wcs"),
    Crossing("fast_hot", "ff", 1.14, 85, "bcs"),
    Crossing("slow_bcs", "ss", 1.14, 85, "bcs"),
    Crossing("fast_wcs", "ff", 1.26, -40, "wcs"),
)

# the benches that a crossings run keeps, by configuration
CROSSING_BENCHES = {"pa_driver": ("sparam", "large", "iq", "settle"), "primitives": ("mirror",)}

# cells of the primitives that the mirror bench needs
PRIMITIVE_CELLS = ("mirror_w4u_l2u_ratio2x8x4x2_d1_rdeg4k",)

STUDY_CROSSINGS = ("slow_cold",)

# mismatch samples of the quiescent-current rows, which a crossings run keeps
CROSSING_SAMPLES = 40

# signed main-pair currents that the iq study records for every sample
STUDY_ROWS = (
    ("main_lp_p", "iq_main_lp_ma",   "lp", "p"),
    ("main_lp_n", "iq_main_lp_n_ma", "lp", "n"),
    ("main_hp_p", "iq_main_hp_ma",   "hp", "p"),
    ("main_hp_n", "iq_main_hp_n_ma", "hp", "n"),
)


class ConfigurationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# TOML text
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ConfigurationError(f"{value} cannot be written to TOML")
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise ConfigurationError(f"{value!r} has no TOML form here")


def toml_text(table, heading):
    """TOML of a parsed table: plain keys first, then tables, then arrays of tables."""
    lines = [heading]
    plain = {key: value for key, value in table.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value and
                                                     all(isinstance(item, dict) for item in value))}
    lines += [f"{key} = {value_text(value)}" for key, value in plain.items()]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {value_text(item)}" for name, item in value.items()]
        elif key not in plain:
            for entry in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {value_text(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ConfigurationError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Limits and configurations
# ------------------------------------------------------------------------------

def crossing_corner(crossing, typical):
    return {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd, "temp": crossing.temp,
            "res": crossing.passives, "cap": crossing.passives, **({"params": typical["params"]}
                                                                   if "params" in typical else {})}


def limits_at(limits, crossings, keep=("tt",)):
    """The limits with the corners named in keep and the crossings as corners.
    Rows are copied unchanged, except that a row naming its corners names
    them all."""
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    if "tt" not in corners:
        raise ConfigurationError("the limits have no corner tt")
    missing = [name for name in keep if name not in corners]
    if missing:
        raise ConfigurationError(f"the limits have no corner {', '.join(missing)}")
    chosen = [corners[name] for name in keep] + [crossing_corner(crossing, corners["tt"]) for crossing in crossings]
    names = [entry["name"] for entry in chosen]
    rows = [dict(row, corners=names) if "corners" in row else dict(row) for row in limits.get("spec", [])]
    return {**{key: value for key, value in limits.items() if key not in ("corner", "spec")},
            "corner": chosen, "spec": rows}


def configuration(project, limits_path, name, benches, cells=None):
    """The project's configuration with its faults, its own corners and
    rows left out, the given limits included and only the named benches kept.
    The limits hold every corner of the run, so a corner of the project's
    own would be named twice."""
    found = [bench["name"] for bench in project.get("bench", [])]
    missing = [bench for bench in benches if bench not in found]
    if missing:
        raise ConfigurationError(f"the configuration has no bench {', '.join(missing)}")
    table = {key: value for key, value in project.items()
             if key not in ("include", "fault", "bench", "rebuilt", "corner", "spec")}
    table = {"include": str(limits_path), "name": name, **table}
    table["bench"] = [bench for bench in project["bench"] if bench["name"] in benches]
    if cells is not None:
        table["library"] = dict(table["library"], cells=list(cells))
    return table


def kept_rows(limits, benches):
    """Rows of the kept benches and of cell figures; rows of other benches
    would fail for want of their bench."""
    rows = [row for row in limits["spec"] if row["figure"].split(".")[0] in benches
            or row["figure"].endswith(("area_um2", "width_um", "height_um"))]
    return dict(limits, spec=rows)


def write(folder, configuration_name, project, limits, suffix, benches, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{configuration_name}-{suffix}"
    limits_path = folder / f"{name}.limits.toml"
    config_path = folder / f"{name}.toml"
    banner = (f"# Written by python3 -m diorite.study.crossings from {SIGNOFF / configuration_name}.toml "
              "and its locked limits; not for CI.")
    limits_path.write_text(toml_text(kept_rows(limits, benches), banner))
    config_path.write_text(toml_text(configuration(project, limits_path, name, benches, cells), banner))
    return config_path


def crossing_configurations(root, folder):
    """One configuration for each of pa_driver and primitives, at tt and the crossings."""
    root = Path(root)
    written = []
    for name in CONFIGURATIONS:
        project = load(root / SIGNOFF / f"{name}.toml")
        limits = limits_at(load(root / project["include"]), CROSSINGS)
        if name == "pa_driver":
            limits["spec"] += current_rows(limits, CROSSING_SAMPLES)
        cells = PRIMITIVE_CELLS if name == "primitives" else None
        written.append(write(folder, name, project, limits, "crossings", CROSSING_BENCHES[name], cells))
    return written


def study_configuration(root, folder, samples):
    """pa_driver with the iq bench alone, at the locked corners and the slow
    and cold crossing, with the iq rows asking for the given samples."""
    if samples < 1:
        raise ConfigurationError(f"samples = {samples} is not a positive count")
    root = Path(root)
    project = load(root / SIGNOFF / "pa_driver.toml")
    locked = load(root / project["include"])
    crossings = [crossing for crossing in CROSSINGS if crossing.name in STUDY_CROSSINGS]
    limits = limits_at(locked, crossings, keep=("tt", "ss", "ff"))
    limits["spec"] = [dict(row, samples=samples) if "samples" in row else row for row in limits["spec"]]
    limits["spec"] += current_rows(limits, samples)
    return write(folder, "pa_driver", project, limits, "iq-study", ("iq",))


def current_rows(limits, samples):
    """Stretch rows that record the signed main-pair current of every sample
    at every corner, for the iq study's mean and spread."""
    names = [corner["name"] for corner in limits["corner"]]
    return [{"name": name, "figure": f"iq.{figure}", "min": 0, "unit": "mA", "samples": samples, "corners": names,
             "stretch": True, "about": f"Main-pair current, {mode} mode, {side} side"}
            for name, figure, mode, side in STUDY_ROWS]


# ------------------------------------------------------------------------------
# Report of a run
# ------------------------------------------------------------------------------

def judged_corners(row, corners):
    """The corners at which a row is measured: its own list, the typical
    corner for a mismatch row without one, or else every corner."""
    if row.corners:
        return list(row.corners)
    return ["tt"] if row.samples else list(corners)


def worst(row, values):
    """The value of least margin, from a row's values at one corner."""
    return min(values, key=row.margin)


def report(config_path, values_path):
    """[(row, {corner: worst value})] of a run, every judged corner filled."""
    config = datasheet.read_config(config_path)
    found = datasheet.read_values(values_path, config.rows, netlists=("layout",))
    result = []
    for row in config.rows:
        if row.quantity in datasheet.SIZES:
            continue
        cells = {}
        for corner in judged_corners(row, config.corners):
            values = [value for value, where, _ in found.get(row.name, []) if datasheet.corner_of(where) == corner]
            if not values:
                raise ConfigurationError(f"{values_path}: row {row.name} has no value at {corner}")
            cells[corner] = worst(row, values)
        result.append((row, cells))
    return config, result


def report_text(config, result):
    corners = config.corners
    lines = [f"{'row':<18} {'limit':<22}" + "".join(f" {corner:>18}" for corner in corners)]
    for row, cells in result:
        words = [f"{cells[corner]:.4g} ({row.margin(cells[corner]):+.3g})" if corner in cells else "not run"
                 for corner in corners]
        limit = row.limit + (" stretch" if row.stretch else "")
        lines.append(f"{row.name:<18} {limit:<22}" + "".join(f" {word:>18}" for word in words))
    return "\n".join(lines)


def main(arguments):
    usage = "usage: python3 -m diorite.study.crossings FOLDER [iq SAMPLES] | report CONFIG VALUES.csv"
    try:
        if len(arguments) == 3 and arguments[0] == "report":
            config, result = report(arguments[1], arguments[2])
            print(report_text(config, result))
            return 0
        if len(arguments) == 1:
            paths = crossing_configurations(".", arguments[0])
        elif len(arguments) == 3 and arguments[1] == "iq":
            paths = [study_configuration(".", arguments[0], int(arguments[2]))]
        else:
            print(usage, file=sys.stderr)
            return 2
    except (ConfigurationError, datasheet.DatasheetError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(str(path) for path in paths))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
