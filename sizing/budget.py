import argparse
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import SizingError
from .targets import ROOT

CONFIG = ROOT / "signoff" / "wake.toml"
WORK = ROOT / "build" / "budget"
REPORT = WORK / "budget.txt"

TYPICAL = "tt"

# the CI machine
CI_CORES = 2
CI_MINUTES = 60


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    cpu_s: float
    wall_s: float


def configuration(path=CONFIG):
    """Bench names, corner names and the benches of mismatch rows of a signoff
    configuration and the files it includes."""
    benches, corners, sampled, seen = [], [], [], set()

    def read(file):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            table = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"cannot read {file}: {error}") from None
        includes = table.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(ROOT / name)
        benches.extend(bench["name"] for bench in table.get("bench", []))
        corners.extend(corner["name"] for corner in table.get("corner", []))
        sampled.extend(row["figure"].split(".")[0] for row in table.get("spec", [])
                       if "samples" in row)

    read(path)
    if not benches or not corners:
        raise SizingError(f"{path} names no bench or no corner")
    return benches, corners, sorted(set(sampled) & set(benches))


def sim_command(bench, corner, folder, sampled=False, schematic=True, config=CONFIG):
    """signoff's command for one bench at one corner on one core. Without
    schematic, signoff takes the extracted netlist of a cell that has a
    layout."""
    return (["signoff", "sim", str(config), bench]
            + (["--schematic"] if schematic else [])
            + ["--corner", corner, "-j", "1", "--out", str(folder)]
            + ([] if sampled else ["--samples", "0"]))


def measure(bench, corner, sampled=False, schematic=True, config=CONFIG):
    """CPU and wall seconds of signoff's run of one bench at one corner on one
    core, with the mismatch samples of its rows or without any."""
    label = f"{bench} mismatch" if sampled else bench
    folder = WORK / (("" if schematic else "extracted_") + f"{label.replace(' ', '_')}_{corner}")
    command = sim_command(bench, corner, folder, sampled, schematic, config)
    started = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SizingError("signoff is not on the PATH") from None
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    log = folder.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(output)
    if code != 0:
        raise SizingError(f"signoff sim of {label} at {corner} failed, see {log}")
    return Run(label, corner, usage.ru_utime + usage.ru_stime, wall)


def totals(runs):
    """CPU seconds of each bench over its corners, and of all benches."""
    if not runs:
        raise SizingError("no run to add up")
    by_bench = {}
    for run in runs:
        if run.cpu_s < 0 or run.wall_s < 0:
            raise SizingError(f"{run.bench} at {run.corner} has a negative time")
        by_bench[run.bench] = by_bench.get(run.bench, 0.0) + run.cpu_s
    return by_bench, sum(by_bench.values())


def ci_minutes(cpu_s, cores=CI_CORES):
    """Wall minutes of work of cpu_s on the CI's cores, if they share it evenly."""
    if cores < 1:
        raise SizingError(f"{cores} cores")
    return cpu_s / cores / 60


def report_lines(runs, corners):
    by_bench, total = totals(runs)
    found = {(run.bench, run.corner): run for run in runs}
    lines = ["| bench | " + " | ".join(corners) + " | all corners |",
             "|---|" + "---|" * (len(corners) + 1)]
    for bench in by_bench:
        cells = [f"{found[(bench, corner)].cpu_s:.0f}" if (bench, corner) in found else ""
                 for corner in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {by_bench[bench]:.0f} |")
    lines += ["", f"CPU seconds in all: {total:.0f}, "
              f"{ci_minutes(total):.1f} minutes on {CI_CORES} cores"]
    return lines


def budget(benches=None, cores=None, schematic=True):
    names, corners, sampled = configuration()
    chosen = benches or names
    unknown = [bench for bench in chosen if bench not in names]
    if unknown:
        raise SizingError(f"{CONFIG} has no bench {', '.join(unknown)}")

    # Mismatch rows run at the typical corner only, so their samples are
    # timed once there and every corner runs without them.
    jobs = [(bench, corner, False) for bench in chosen for corner in corners]
    if sampled and TYPICAL not in corners:
        raise SizingError(f"{CONFIG} has mismatch rows but no corner {TYPICAL}")
    jobs += [(bench, TYPICAL, True) for bench in chosen if bench in sampled]
    with ThreadPoolExecutor(max_workers=cores or os.cpu_count() or 1) as pool:
        runs = list(pool.map(lambda job: measure(*job, schematic=schematic), jobs))
    lines = report_lines(runs, corners)
    report = REPORT if schematic else REPORT.with_name("budget_extracted.txt")
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.budget")
    parser.add_argument("bench", nargs="*")
    parser.add_argument("-j", type=int, default=None, dest="cores")
    parser.add_argument("--extracted", action="store_true",
                        help="time the extracted netlist of each cell that has a layout")
    options = parser.parse_args(arguments)
    try:
        budget(options.bench, options.cores, schematic=not options.extracted)
    except SizingError as error:
        print(f"sizing.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
