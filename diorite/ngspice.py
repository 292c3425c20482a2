# ------------------------------------------------------------------------------
# ngspice.py    kit corners and batch ngspice runs
# ------------------------------------------------------------------------------
"""Runs a deck in batch at one of the specification's corners.

The corner header loads the same kit libraries that signoff loads, so the
project's own characterisation and model checks see the models that the
sign-off benches see.
"""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

LIMITS = Path("signoff") / "pa_driver.limits.toml"
KIT_MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: dict

    @classmethod
    def from_entry(cls, entry):
        """A corner from its [[corner]] table in a limits file."""
        return cls(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry["res"], entry["cap"], dict(entry.get("params", {})))

    def header(self):
        models = kit_root() / KIT_MODELS / "models"
        lines = [
            f"* corner {self.name}: {self.process}, {self.vdd} V, {self.temp} C, res {self.res}, cap {self.cap}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".temp {self.temp}",
            f".param vdd={self.vdd}",
        ]
        lines += [f".param {name}={value}" for name, value in self.params.items()]
        return "\n".join(lines) + "\n"


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners(root=".", limits=LIMITS):
    """The corners of the locked specification, by name."""
    path = Path(root) / limits
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SimulationError(f"{path} is missing") from None
    found = {entry["name"]: Corner.from_entry(entry) for entry in table.get("corner", [])}
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def after_title(deck, inserted):
    """Deck text with inserted lines placed right after its title line."""
    title, _, rest = deck.partition("\n")
    return title + "\n" + inserted + rest


def bench_deck(root, bench, extra, inserted):
    """Text of the bench at root / bench with its includes made absolute, the
    extra lines placed before .control and inserted right after the title."""
    root = Path(root).resolve()
    try:
        lines = (root / bench).read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{root / bench} is missing") from None
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        body.append(f".include {root / match[1]}" if match else line)
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise SimulationError(f"{bench} has no .control block")
    return after_title("\n".join([lines[0]] + body[:control] + list(extra) + body[control:]) + "\n", inserted)


def spiceinit():
    folder = kit_root() / KIT_MODELS / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {folder / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run.sp"):
    """Runs deck text in folder and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.out").write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {folder / name}")
    for line in done.stdout.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise SimulationError(f"{folder / name}: {line.strip()}")
    return done.stdout


def values(text, names):
    """The numbers printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise SimulationError(f"{match[1]} is printed twice")
            try:
                number = float(match[2])
            except ValueError:
                raise SimulationError(f"{match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(number):
                raise SimulationError(f"{match[1]} = {match[2]} is not finite")
            found[match[1]] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found
