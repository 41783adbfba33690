import os
import re
import subprocess
from pathlib import Path

from . import SizingError
from .targets import DECKS, KIT

PLACEHOLDER = re.compile(r"@(\w+)@")
FIGURE = re.compile(r"(\w+) = (\S+)")
FAILURE = re.compile(r"^\s*(?:error|fatal)\b.*$", re.IGNORECASE | re.MULTILINE)

# BSIM compatibility and quick model loading as in the kit's spinit. One
# thread a run, so that parallel runs of the suite stay within the machine.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def kit_library(kit=KIT):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"kit {kit} has no combined model library at {path}")
    return path


def fill(template, values):
    wanted = set(PLACEHOLDER.findall(template))
    missing = sorted(wanted - set(values))
    if missing:
        raise SizingError("no value for " + ", ".join(f"@{name}@" for name in missing))
    unused = sorted(set(values) - wanted)
    if unused:
        raise SizingError("the deck has no place for " + ", ".join(unused))
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def run(deck, values, folder, kit=KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    template = (DECKS / deck).read_text()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(fill(template, {"library": kit_library(kit), **values}))
    log_path = folder / (Path(deck).stem + ".out")
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SizingError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        said = f" ({failure.group(0).strip()})" if failure else ""
        raise SizingError(f"ngspice failed on {folder / deck}{said}, see {log_path}")
    return log


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match is None or match.group(1) not in names:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SizingError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError("ngspice printed no " + ", ".join(missing))
    return found
