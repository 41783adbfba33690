import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import SizingError
from .bias import BLOCK_SCHEMATICS, INCLUDE, corners
from .level import CONFIG, configuration
from .targets import LIMITS, ROOT, SIZES_SPICE, limits_table

WORK = ROOT / "build" / "width_study"
REPORT = WORK / "widths.txt"

# unit widths of M1 in um, eleven units each at the length of sizes.spice
WIDTHS = (1.82, 2.73, 3.64, 4.55, 5.46, 7.28)
CORNERS = ("tt", "ff_hot_low")
BENCHES = ("tran", "ac")

M1_WIDTH = re.compile(r"(?<![\w.])m1_w=(\S+)")
# a bench's figures as signoff sim prints them, "tran tt: envelope_mv=1.44, ..."
PRINTED = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)")
PAIR = re.compile(r"(\w+)=(\S+)")


@dataclass(frozen=True)
class Figures:
    envelope_mv: float
    residue_uv: float
    bandwidth_low_khz: float
    bandwidth_high_khz: float
    gate_mv: float | None


def width_argument(text):
    try:
        width = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no width in um") from None
    if not math.isfinite(width) or width <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is no width in um")
    return width


def label(width):
    return f"{width:g}"


# copies

def sized(text, width):
    """The text of sizes.spice with m1_w set to width, all else as it was."""
    found = M1_WIDTH.findall(text)
    if len(found) != 1:
        raise SizingError(f"the sizes hold {len(found)} settings of m1_w, not one")
    return M1_WIDTH.sub(f"m1_w={label(width)}", text)


def pointed(path, sizes):
    """The text of the schematic at path with its include of sizes.spice on
    sizes and its other includes made absolute."""
    path = Path(path)
    found = []

    def point(match):
        target = (path.parent / match.group(2)).resolve()
        if target == SIZES_SPICE:
            found.append(target)
            target = sizes
        return match.group(1) + str(target)

    text = INCLUDE.sub(point, path.read_text())
    if not found:
        raise SizingError(f"{path.name} does not include {SIZES_SPICE.relative_to(ROOT)}")
    return text


def write_copies(width, folder=None):
    # The generator's replica and gate-bias unit are sized by m1_w as well,
    # and signoff joins both schematics into one netlist. Both are copied
    # onto the one copy of the sizes, so that the netlist holds a single
    # m1_w and the replica keeps the density of an M1 unit.
    folder = Path(folder or WORK / label(width))
    folder.mkdir(parents=True, exist_ok=True)
    sizes = folder / SIZES_SPICE.name
    sizes.write_text(sized(SIZES_SPICE.read_text(), width))
    for path in BLOCK_SCHEMATICS:
        (folder / path.name).write_text(pointed(path, sizes))
    config = folder / CONFIG.name
    config.write_text(configuration(CONFIG.read_text(), folder))
    return config


# reading signoff's report

def bandwidth_points(path=LIMITS):
    """The temperature and supply points of the bandwidth row, as dicts."""
    rows = {row.get("name"): row for row in limits_table(path).get("spec", [])}
    if "bandwidth" not in rows:
        raise SizingError(f"{path} has no bandwidth row")
    sweep = {name: values if isinstance(values, list) else [values]
             for name, values in rows["bandwidth"].get("at", {}).items()}
    return [dict(zip(sweep, map(float, point))) for point in itertools.product(*sweep.values())]


def printed_lines(log):
    """(bench, corner, point, figures) for each line of figures in the log."""
    found = []
    for line in log.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match is None or match.group(1) not in BENCHES:
            continue
        bench, corner, point, figures = match.groups()
        found.append((bench, corner, dict(PAIR.findall(point)),
                      dict(pair.split("=", 1) for pair in figures.split(", ") if "=" in pair)))
    return found


def number(figures, name, where):
    if name not in figures:
        raise SizingError(f"{where} prints no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise SizingError(f"{where} prints {name} as {figures[name]!r}, no number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where} prints {name} as {figures[name]!r}, no number")
    return value


def read_report(log, width, names, points):
    """The figures of each corner in names from the log of one width's run."""
    lines = printed_lines(log)
    table = {}
    for corner in names:
        where = f"width {label(width)} um at {corner}"
        tran = [figures for bench, found, point, figures in lines
                if bench == "tran" and found == corner and not point]
        if len(tran) != 1:
            raise SizingError(f"{where}: {len(tran)} lines of tran figures, not one")
        bandwidths = []
        for wanted in points:
            ac = [figures for bench, found, point, figures in lines
                  if bench == "ac" and found == corner
                  and {key: float(value) for key, value in point.items()} == wanted]
            at = " ".join(f"{key}={value:g}" for key, value in wanted.items())
            if len(ac) != 1:
                raise SizingError(f"{where}: {len(ac)} lines of ac figures at {at}, not one")
            bandwidths.append(number(ac[0], "bandwidth_khz", f"{where}, ac at {at},"))
        gate = number(tran[0], "gate_mv", f"{where}, tran,") if "gate_mv" in tran[0] else None
        table[corner] = Figures(number(tran[0], "envelope_mv", f"{where}, tran,"),
                                number(tran[0], "residue_uv", f"{where}, tran,"),
                                min(bandwidths), max(bandwidths), gate)
    return table


def unmet_rows(log):
    return [line.strip() for line in log.splitlines()
            if line.startswith("row ") and ", met" not in line]


# runs

def sim_command(config, names, folder):
    return (["signoff", "sim", str(config), *BENCHES, "--schematic",
             "--corner", ",".join(names), "-j", "1", "--out", str(folder)])


def width_run(width, names, points):
    config = write_copies(width)
    folder = config.parent
    try:
        done = subprocess.run(sim_command(config, names, folder / "runs"), cwd=ROOT,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SizingError("signoff is not on the PATH") from None
    log = done.stdout + done.stderr
    (folder / "signoff.log").write_text(log)

    # signoff sim exits with 1 when a row is missed, which is a result of
    # the study, so only a run that leaves a figure out fails it.
    if done.returncode not in (0, 1):
        raise SizingError(f"signoff sim of width {label(width)} um exited with "
                          f"{done.returncode}, see {folder / 'signoff.log'}")
    try:
        table = read_report(log, width, names, points)
    except SizingError as error:
        raise SizingError(f"{error}, see {folder / 'signoff.log'}") from None
    return width, table, unmet_rows(log)


def report_lines(runs, names):
    lines = ["| width (um) | corner | envelope (mV) | residue (uV) | bandwidth (kHz) | gate (mV) |",
             "|---|---|---|---|---|---|"]
    unmet = []
    for width, table, rows in sorted(runs, key=lambda run: run[0]):
        for corner in names:
            figures = table[corner]
            gate = "not printed" if figures.gate_mv is None else f"{figures.gate_mv:.3f}"
            lines.append(f"| {label(width)} | {corner} | {figures.envelope_mv:.4f} "
                         f"| {figures.residue_uv:.2f} | {figures.bandwidth_low_khz:.1f} to "
                         f"{figures.bandwidth_high_khz:.1f} | {gate} |")
        unmet += [f"{label(width)} um: {row}" for row in rows]
    if unmet:
        lines += ["", "rows not met:", *unmet]
    return lines


def study(widths, names, jobs):
    points = bandwidth_points()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda width: width_run(width, names, points), widths))
    report = "\n".join(report_lines(runs, names)) + "\n"
    REPORT.write_text(report)
    print(report, end="")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.width")
    parser.add_argument("widths", nargs="*", type=width_argument, metavar="WIDTH",
                        help=f"unit widths of M1 in um; {' '.join(map(label, WIDTHS))} by default")
    parser.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)), dest="jobs",
                        metavar="N", help="widths run at a time, one ngspice run each")
    parser.add_argument("--corner", default=",".join(CORNERS), metavar="LIST",
                        help="corners with commas between them")
    options = parser.parse_args(arguments)
    widths = options.widths or list(WIDTHS)
    names = options.corner.split(",")
    if len(set(widths)) != len(widths):
        parser.error("a width is given twice")
    if options.jobs < 1:
        parser.error(f"-j {options.jobs} runs no width")
    try:
        locked = corners()
        unknown = [name for name in names if name not in locked]
        if unknown:
            parser.error(f"no corner {', '.join(unknown)} in {LIMITS.relative_to(ROOT)}")
        study(widths, names, options.jobs)
    except SizingError as error:
        print(f"sizing.width: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
