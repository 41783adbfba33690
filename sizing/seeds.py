import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import SizingError
from .targets import ROOT

WORK = ROOT / "build" / "seeds"

# signoff's mismatch header
SEED_LINE = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
DECK = "run.sp"
CELLS = "cells.spice"
INIT = ".spiceinit"


class SeedError(SizingError):
    pass


def seeded(text, seed):
    """A signoff sample deck with its seed line set to seed."""
    if len(SEED_LINE.findall(text)) != 1:
        raise SeedError("the sample deck holds no single '.option seed=' line of signoff's header")
    return SEED_LINE.sub(f".option seed={seed}", text)


def figures(log):
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise SeedError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SeedError(f"{name} is not finite: {text!r}")
        found[name] = value
    return found


def run(sample, seed, folder, settings=True):
    """Figures of sample's deck under seed, run in folder; an error names why.
    Without settings ngspice runs in its default mode."""
    sample, folder = Path(sample), Path(folder)

    # signoff's own ngspice settings
    # They sit beside the run's spec folder and set the compatibility mode,
    # which draws other mismatch for a seed than the default mode does, so a
    # seed run without them is no signoff sample.
    init = sample.parent.parent.parent / "spice" / INIT
    try:
        text = (sample / DECK).read_text()
        lines = init.read_text() if settings else None
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(sample / CELLS, folder / CELLS)
    except OSError as error:
        raise SeedError(f"cannot read the sample folder {sample} or signoff's {init}: {error}") from None
    (folder / DECK).write_text(seeded(text, seed))
    if settings:
        (folder / INIT).write_text(lines)
    else:
        (folder / INIT).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace",
                              env=dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SeedError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        said = [line.strip() for line in log.splitlines() if line.startswith("rails.py:")]
        raise SeedError(f"seed {seed}: ngspice exit code {done.returncode}"
                        + (f" ({'; '.join(said)})" if said else ""))
    return figures(log)


def run_all(sample, seeds, work, jobs=1, settings=True):
    """Figures or the error of each seed, in the order given."""
    def one(seed):
        try:
            return seed, run(sample, seed, Path(work) / f"seed_{seed}", settings)
        except SeedError as error:
            return seed, str(error)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, seeds))


def summary(results, name, low, high):
    """Count, mean, sigma, least and greatest of one figure, with the seeds
    outside low to high and those that gave no figure."""
    values, outside, failed = [], [], []
    for seed, found in results:
        if isinstance(found, str) or name not in found:
            failed.append(seed)
            continue
        value = found[name]
        values.append(value)
        if not low <= value <= high:
            outside.append((seed, value))
    if len(values) < 2:
        raise SeedError(f"{len(values)} seeds gave {name}, too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "least": min(values),
            "greatest": max(values), "outside": outside, "failed": failed}


def seed_range(text):
    match = re.fullmatch(r"(\d+)-(\d+)", text)
    if match is None or int(match.group(1)) > int(match.group(2)):
        raise argparse.ArgumentTypeError(f"seeds are FIRST-LAST, got {text!r}")
    return range(int(match.group(1)), int(match.group(2)) + 1)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sizing.seeds",
        description="Run one signoff sample deck under other seeds.")
    parser.add_argument("sample", help="a sample folder of signoff sim, holding run.sp and cells.spice")
    parser.add_argument("--seeds", type=seed_range, required=True, help="FIRST-LAST")
    parser.add_argument("--figure", default="env_mv")
    parser.add_argument("--window", type=float, nargs=2, default=(250.0, 360.0), metavar=("LOW", "HIGH"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=WORK)
    parser.add_argument("--ngspice-defaults", action="store_true",
                        help="run in ngspice's default mode instead of signoff's settings")
    options = parser.parse_args(arguments)

    results = run_all(options.sample, options.seeds, options.out, options.jobs,
                      settings=not options.ngspice_defaults)
    options.out.mkdir(parents=True, exist_ok=True)
    names = sorted({name for _, found in results if isinstance(found, dict) for name in found})
    lines = ["seed " + " ".join(names)]
    for seed, found in results:
        if isinstance(found, str):
            lines.append(f"{seed} failed: {found}")
        else:
            lines.append(f"{seed} " + " ".join(f"{found.get(name, math.nan):.6g}" for name in names))
    (options.out / "seeds.txt").write_text("\n".join(lines) + "\n")

    try:
        found = summary(results, options.figure, *options.window)
    except SeedError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    print(f"{options.figure}: {found['count']} seeds, mean {found['mean']:.4g}, sigma {found['sigma']:.4g}, "
          f"{found['least']:.4g} to {found['greatest']:.4g}")
    for seed, value in found["outside"]:
        print(f"seed {seed}: {options.figure} = {value:g}, outside {options.window[0]:g} to {options.window[1]:g}")
    for seed in found["failed"]:
        print(f"seed {seed}: no {options.figure}")
    return 1 if found["outside"] or found["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
