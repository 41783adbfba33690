import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import SizingError

HEADER = ["vgs", "id", "gm"]
SETTINGS = ("w", "l", "vds", "vsb", "temp")
SETTINGS_LINE = re.compile(r"\* (\w+)((?: \w+=\S+)+)")
MIN_ROWS = 20


class SweepError(SizingError):
    pass


@dataclass(frozen=True)
class Sweep:
    path: Path
    device: str
    w: float
    l: float
    vds: float
    vsb: float
    temp: float
    vgs: np.ndarray
    current: np.ndarray
    gm: np.ndarray

    @property
    def squares(self):
        return self.w / self.l

    def gate_voltage(self, current):
        """VGS at which the swept device carries the given current."""
        rising = np.flatnonzero(np.diff(self.current) <= 0)
        start = rising[-1] + 1 if rising.size else 0
        log_current = np.log(self.current[start:])
        target = math.log(current)
        if not log_current[0] <= target <= log_current[-1]:
            raise SweepError(f"{self.path}: {current:.3g} A lies outside the rising part "
                             "of the sweep")
        return float(np.interp(target, log_current, self.vgs[start:]))


def number(path, line_number, text):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}:{line_number}: {text!r} is not finite")
    return value


def read_settings(path, line):
    match = SETTINGS_LINE.fullmatch(line.strip())
    if match is None:
        raise SweepError(f"{path}:1: expected '* DEVICE w=.. l=.. vds=.. vsb=.. temp=..', "
                         f"got {line!r}")
    values = {}
    for item in match.group(2).split():
        key, text = item.split("=", 1)
        if key not in SETTINGS or key in values:
            raise SweepError(f"{path}:1: unexpected setting {key!r}")
        values[key] = number(path, 1, text)
    missing = [key for key in SETTINGS if key not in values]
    if missing:
        raise SweepError(f"{path}:1: missing " + ", ".join(missing))
    if values["w"] <= 0 or values["l"] <= 0:
        raise SweepError(f"{path}:1: w and l must be positive")
    return match.group(1), values


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep file")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: the sweep file is empty")
    device, settings = read_settings(path, lines[0])
    if len(lines) < 2 or lines[1].split() != HEADER:
        raise SweepError(f"{path}:2: expected the columns {' '.join(HEADER)}")

    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise SweepError(f"{path}:{line_number}: expected {len(HEADER)} numbers, "
                             f"got {line!r}")
        rows.append([number(path, line_number, field) for field in fields])
    if len(rows) < MIN_ROWS:
        raise SweepError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    vgs, current, gm = np.array(rows).T
    if np.any(np.diff(vgs) <= 0):
        row = int(np.flatnonzero(np.diff(vgs) <= 0)[0]) + 4
        raise SweepError(f"{path}:{row}: vgs does not rise")
    if np.any(current <= 0):
        row = int(np.flatnonzero(current <= 0)[0]) + 3
        raise SweepError(f"{path}:{row}: the drain current must be positive")
    return Sweep(path, device, vgs=vgs, current=current, gm=gm, **settings)
