import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import SizingError
from .model import PARAMETERS, corners, differing_inputs, report, sweep, worktree_reader
from .targets import LIMITS, ROOT

OSDI = ROOT / "build" / "models" / "envelope_detector.osdi"
NETLIST = ROOT / "models" / "envelope_detector.spice"
WORK = ROOT / "build" / "model_check"
TOLERANCE = 0.10

# spec rows that the check holds, with the bench and figure behind each
ROWS = {"envelope": ("tran", "envelope_mv", "mV"), "bandwidth": ("ac", "bandwidth_khz", "kHz")}

INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.MULTILINE)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such command",
                   re.IGNORECASE | re.MULTILINE)

# The benches restore the temperature coefficients of every res_xhigh_po body
# and refuse a netlist without one. The model holds no kit device, so its
# decks leave that include out.
DROPPED = "benches/xhigh_restore.inc"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi '{osdi}'\n"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Key:
    row: str
    corner: str
    where: str


@dataclass(frozen=True)
class Comparison:
    key: Key
    model: float
    extracted: float

    @property
    def difference(self):
        if self.model is None or self.extracted is None:
            return None
        return self.model / self.extracted - 1

    @property
    def passed(self):
        return self.difference is not None and abs(self.difference) <= TOLERANCE


def where_text(corner, temp=None, vdd=None):
    if temp is None:
        return corner
    return f"{corner} temp={temp:g} vdd={vdd:g}"


def required(limits=LIMITS, only=None):
    """Every figure that the check compares, by row and corner."""
    temperatures, supplies = sweep(limits)
    keys = []
    for corner in corners(limits):
        if only and corner.name not in only:
            continue
        keys.append(Key("envelope", corner.name, where_text(corner.name)))
        keys += [Key("bandwidth", corner.name, where_text(corner.name, temp, vdd))
                 for temp in temperatures for vdd in supplies]
    return keys


# values tables

def read_values(path, netlist="layout"):
    """The rows of a values table that the check holds, by (row, where).
    netlist None takes any netlist column."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise CheckError(f"{path} has no header row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(reader, start=2):
        if line["row"] not in ROWS:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise CheckError(f"{path} line {number}: {line['row']} at {line['where']} "
                             f"is {line['value']!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{path} line {number}: {line['row']} at {line['where']} is {value}")
        if netlist is not None and line["netlist"] != netlist:
            raise CheckError(f"{path} line {number}: {line['row']} at {line['where']} comes from the "
                             f"{line['netlist']} netlist, not the {netlist}")
        key = (line["row"], line["where"])
        if key in values and values[key] != value:
            raise CheckError(f"{path} holds two values of {line['row']} at {line['where']}")
        values[key] = value
    return values


def run_values(folder):
    """The values of a live signoff run, refused when its report is missing,
    is not the block's, or judged other netlists or benches than these."""
    folder = Path(folder)
    try:
        found = report(folder)
    except SizingError as error:
        raise CheckError(str(error)) from None
    if found.get("name") != "wake":
        raise CheckError(f"{folder / 'report.json'} is the report of {found.get('name')!r}, not of wake")
    differing = differing_inputs(found, worktree_reader())
    if differing:
        raise CheckError(f"{folder / 'report.json'} is from another commit: " + ", ".join(differing)
                         + " differ from this tree")

    # signoff sim writes a values table into the same folder without a report
    values = folder / "spec" / "values.csv"
    if values.exists() and values.stat().st_mtime > (folder / "report.json").stat().st_mtime + 1:
        raise CheckError(f"{values} is newer than the run's report, so a later signoff sim wrote it")
    return read_values(values)


# comparison

def compare(keys, model, extracted):
    return [Comparison(key, model.get((key.row, key.where)), extracted.get((key.row, key.where)))
            for key in keys]


def worst(comparisons):
    """The comparison furthest from its extracted figure, a missing one first."""
    missing = [item for item in comparisons if item.difference is None]
    if missing:
        return missing[0]
    return max(comparisons, key=lambda item: abs(item.difference))


def value_text(value, unit):
    return "missing" if value is None else f"{value:.4g} {unit}"


def table(comparisons):
    lines = [f"{'corner':<16}{'row':<11}{'at':<18}{'model':>14}{'extracted':>14}{'difference':>12}  result"]
    for item in comparisons:
        unit = ROWS[item.key.row][2]
        at = item.key.where[len(item.key.corner):].strip() or "-"
        difference = "-" if item.difference is None else f"{item.difference * 100:+.2f}%"
        lines.append(f"{item.key.corner:<16}{item.key.row:<11}{at:<18}{value_text(item.model, unit):>14}"
                     f"{value_text(item.extracted, unit):>14}{difference:>12}  {'pass' if item.passed else 'FAIL'}")
    return lines


def corner_table(comparisons):
    lines = [f"{'corner':<16}{'envelope':>12}{'bandwidth, worst':>20}  at"]
    for corner in dict.fromkeys(item.key.corner for item in comparisons):
        mine = [item for item in comparisons if item.key.corner == corner]
        parts = []
        for row in ROWS:
            found = [item for item in mine if item.key.row == row]
            parts.append(worst(found) if found else None)
        texts = ["-" if item is None or item.difference is None else f"{item.difference * 100:+.2f}%"
                 for item in parts]
        at = parts[1].key.where[len(corner):].strip() if parts[1] is not None else ""
        lines.append(f"{corner:<16}{texts[0]:>12}{texts[1]:>20}  {at}")
    return lines


# the model's runs

def inline(path, root=ROOT):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match is not None:
            if match.group(1) != DROPPED:
                lines += inline(Path(root) / match.group(1), root)
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return lines


def deck(bench, corner, temp, vdd, root=ROOT, parameters=PARAMETERS):
    lines = inline(Path(root) / "benches" / f"{bench}.sp", root)
    header = [f'.lib "{parameters}" {corner}', f'.include "{NETLIST}"', ".option seed=1",
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def simulate(job):
    """One bench at one corner and point, in its own folder: (key, value, cpu seconds)."""
    key, bench, figure, temp, vdd, folder, osdi = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / "run.sp").write_text(deck(bench, key.corner, temp, vdd))
    started = os.times()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    ended = os.times()
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    cpu = ended.children_user + ended.children_system - started.children_user - started.children_system
    error = ERROR.search(log)
    if done.returncode != 0 or error:
        said = f" ({error.group(0).strip()})" if error else ""
        raise CheckError(f"ngspice failed on {folder / 'run.sp'}{said}")
    found = {name: value for name, value in FIGURE.findall(log)}
    try:
        return key, float(found[figure]), cpu
    except (KeyError, ValueError):
        raise CheckError(f"{folder / 'run.log'} prints no number for {figure}") from None


def run_model(keys, limits=LIMITS, jobs=1, work=WORK, osdi=OSDI):
    """The model's figures at the keys, and the CPU seconds of its runs."""
    if not Path(osdi).is_file():
        raise CheckError(f"{osdi} is missing; make model builds it")
    points = {corner.name: corner for corner in corners(limits)}
    pattern = re.compile(r"temp=(\S+) vdd=(\S+)")
    tasks = []
    for key in keys:
        bench, figure, _ = ROWS[key.row]
        corner = points[key.corner]
        temp, vdd = corner.temp, corner.vdd
        match = pattern.search(key.where)
        if match is not None:
            temp, vdd = float(match.group(1)), float(match.group(2))
        name = key.where.replace(" ", "_")
        tasks.append((key, bench, figure, temp, vdd, Path(work) / bench / name, osdi))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(simulate, tasks))
    return {(key.row, key.where): value for key, value, _ in results}, sum(cpu for _, _, cpu in results)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.model_check",
                                     description="holds the model's envelope and bandwidth to a signoff run's extracted figures")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("signoff_dir", nargs="?", help="a signoff run of signoff/wake.toml, with report.json")
    source.add_argument("--values", help="a values table without its run, such as a fixture")
    parser.add_argument("--corner", action="append", help="only this corner, repeatable")
    parser.add_argument("--model-values", help="the model's figures as a values table, in place of its runs")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    options = parser.parse_args(arguments)

    try:
        extracted = run_values(options.signoff_dir) if options.signoff_dir else read_values(options.values)
        keys = required(only=options.corner)
        if options.corner and {key.corner for key in keys} != set(options.corner):
            raise CheckError("the lock has no corner " + ", ".join(sorted(set(options.corner) - {key.corner for key in keys})))
        present = [key for key in keys if (key.row, key.where) in extracted]
        if options.model_values:
            model, cpu = read_values(options.model_values, netlist=None), None
        else:
            started = time.time()
            model, cpu = run_model(present, jobs=options.jobs)
            print(f"model runs: {len(present)}, {cpu:.1f} CPU seconds, {time.time() - started:.1f} s")
    except CheckError as error:
        print(f"model_check: {error}", file=sys.stderr)
        print("model against extracted: 0 passed, 1 failed")
        return 1

    comparisons = compare(keys, model, extracted)
    print("\n".join(table(comparisons)))
    print()
    print("\n".join(corner_table(comparisons)))
    failed = [item for item in comparisons if not item.passed]
    for corner in sorted({key.corner for key in keys} - {key.corner for key in keys if (key.row, key.where) in extracted}):
        print(f"the values hold no figure of corner {corner}")
    print(f"model against extracted: {len(comparisons) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
