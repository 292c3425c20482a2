# ------------------------------------------------------------------------------
# tables.py    wrdata files and bench environment
# ------------------------------------------------------------------------------
"""Reads the column files that ngspice's wrdata writes with wr_vecnames and
wr_singlescale set. A complex vector takes two columns under one name."""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_parameter(name):
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        raise MeasureError(f"{key} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{key} = {text!r} is not finite")
    return value


def read(path, complex_names=(), real_names=()):
    """The scale column and each named vector of a wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path.name} is missing") from None
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds fewer than two rows")
    header = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path.name} holds a word that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path.name} has rows of a width other than its header's")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(index)
    found = {"scale": rows[:, 0]}
    for name in complex_names:
        where = columns.get(name.lower(), [])
        if len(where) != 2:
            raise MeasureError(f"{path.name} has no complex vector {name}")
        found[name] = rows[:, where[0]] + 1j * rows[:, where[1]]
    for name in real_names:
        where = columns.get(name.lower(), [])
        if len(where) != 1:
            raise MeasureError(f"{path.name} has no real vector {name}")
        found[name] = rows[:, where[0]]
    scale = found["scale"]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path.name}: the scale does not rise")
    return found


def figure(name, value, digits=6):
    """A figure line for signoff, refusing a value that is not finite."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.{digits}g}"


def check_log(folder):
    """Refuses a run whose ngspice log reports a coupled-inductor system that is
    not positive definite, which ngspice only warns of before going on."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError("run.log is missing") from None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if "is not positive definite" in line:
            system = " ".join(part.strip() for part in lines[max(0, index - 2):index])
            raise MeasureError(f"ngspice reports an inductive system that is not positive definite ({system})")


def read_pairs(path, needed, optional=()):
    """Name and value lines that a bench echoes into a file: each name known,
    written once, a finite number, and every needed name present."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path.name} is missing") from None
    known = tuple(needed) + tuple(optional)
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in known:
            raise MeasureError(f"{path.name} line {number}: {line!r} is not a known name and a value")
        if words[0] in found:
            raise MeasureError(f"{path.name}: {words[0]} is written twice")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {words[1]!r} is not finite")
        found[words[0]] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return found
