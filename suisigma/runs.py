import math
import re
from pathlib import Path

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TITLE = re.compile(r"\* run at (\w+), (.+)")
EXTRACTED = re.compile(r"^\* int1, extracted by ", re.M)
NGSPICE_ERROR = re.compile(r"^\s*error\b.*$", re.I | re.M)


class RunError(ValueError):
    pass


MAX_BYTES = 100_000


def within_budget(target):
    """The plot's size in bytes; a plot over the budget is removed and refused."""
    size = Path(target).stat().st_size
    if size > MAX_BYTES:
        Path(target).unlink()
        raise RunError(f"{target}: {size} bytes, over the {MAX_BYTES} byte budget")
    return size


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{path}: cannot read: {error.strerror}") from None


def printed(folder, names):
    path = Path(folder) / "run.log"
    text = read_text(path)
    if error := NGSPICE_ERROR.search(text):
        raise RunError(f"{path}: the run failed: {error[0].strip()}")

    # meas and print both report a figure, so a name may appear twice with the same value
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PRINTED.match(line)
        if not match or match[1].lower() not in names:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{path}: line {number}: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: line {number}: {name} is {word}")
        if name in values and not math.isclose(value, values[name], rel_tol=1e-6):
            raise RunError(f"{path}: line {number}: {name} is {word}, but {values[name]:.7g} earlier")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)} printed")
    return values


def conditions(folder):
    path = Path(folder) / "run.sp"
    first = read_text(path).split("\n", 1)[0].strip()
    match = TITLE.fullmatch(first)
    if not match:
        raise RunError(f"{path}: title line {first!r} names no corner")
    return match[1], match[2]


def view(folder):
    text = read_text(Path(folder) / "cells.spice")
    return "int1 extracted" if EXTRACTED.search(text) else "int1 schematic"
