import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import SizingError
from .bias import BLOCK_SCHEMATICS, NETLIST, BiasError, anchored, blocks, corners, simulate
from .targets import ROOT

WORK = ROOT / "build" / "level_study"
CONFIG = ROOT / "signoff" / "wake.toml"
# level element lines, the segments and any device of a candidate
LEVEL_LINE = re.compile(r"^X(?:rlevel\d+|level_\w+) .*\n", re.MULTILINE)
FIGURES = ("level_mv", "env_ref_mv", "level_min_mv", "level_max_mv", "env_ref_min_mv",
           "env_ref_max_mv", "vg1_headroom_min_mv")


# candidate lines

def segments(count, length, top="level", bottom="vss"):
    nodes = [top] + [f"rlevel_{k}" for k in range(1, count)] + [bottom]
    return [f"Xrlevel{k} {nodes[k]} {nodes[k + 1]} vss sky130_fd_pr__res_xhigh_po_0p35 "
            f"w=0.35 l={length}" for k in range(count)]


def nfet_diode(units, device, w, l, top="level"):
    return [f"Xlevel_diode{k} {top} {top} vss vss sky130_fd_pr__{device} w={w} l={l}"
            for k in range(units)]


def pfet_diode(units, device, w, l):
    return [f"Xlevel_diode{k} vss vss level level sky130_fd_pr__{device} w={w} l={l}"
            for k in range(units)]


def gated(units, w, l, count, length):
    # With its gate on vg1 the nfet sets vg1, and level lies one gate-bias unit
    # below it. The difference of the two gate-source voltages rises with
    # temperature, against the segments in its source.
    return [f"Xlevel_gate{k} level vg1 level_source vss sky130_fd_pr__nfet_01v8 w={w} l={l}"
            for k in range(units)] + segments(count, length, top="level_source")


CANDIDATES = {
    "resistor_20x50": segments(20, 50),
    "resistor_10x100": segments(10, 100),
    "nfet_40x5_2": nfet_diode(40, "nfet_01v8", 5, 2),
    "nfet_lvt_4x5_4": nfet_diode(4, "nfet_01v8_lvt", 5, 4),
    "pfet_lvt_12x5_4": pfet_diode(12, "pfet_01v8_lvt", 5, 4),
    "resistor_4x100_nfet_lvt_4x5_4": (segments(4, 100, bottom="level_diode")
                                      + nfet_diode(4, "nfet_01v8_lvt", 5, 4, "level_diode")),
    "resistor_2x100_nfet_lvt_10x5_4": (segments(2, 100, bottom="level_diode")
                                       + nfet_diode(10, "nfet_01v8_lvt", 5, 4, "level_diode")),
    "gated_1x20_resistor_4x100": gated(1, 1, 20, 4, 100),
    "gated_2x1x20_resistor_5x100": gated(2, 1, 20, 5, 100),
    "gated_0p42x8_resistor_4x100": gated(1, 0.42, 8, 4, 100),
}


# copies

def level_netlist(text, lines):
    """text with its level element replaced by lines, in the same place."""
    found = LEVEL_LINE.search(text)
    if found is None:
        raise BiasError("the netlist has no level element, no Xrlevel or Xlevel_ line")
    rest = LEVEL_LINE.sub("", text)
    return rest[:found.start()] + "\n".join(lines) + "\n" + rest[found.start():]


def configuration(text, folder):
    """signoff's configuration with both schematics taken from folder."""
    limits = 'include = "signoff/wake.limits.toml"'
    if limits not in text:
        raise BiasError(f"{CONFIG.name} does not include signoff/wake.limits.toml")
    text = text.replace(limits, f'include = "{ROOT / "signoff" / "wake.limits.toml"}"')
    for path in BLOCK_SCHEMATICS:
        drawn = f'schematic = "{path.relative_to(ROOT)}"'
        if drawn not in text:
            raise BiasError(f"{CONFIG.name} has no line {drawn}")
        text = text.replace(drawn, f'schematic = "{folder / path.name}"')
    return text


def write_copies(name, folder=None):
    folder = Path(folder or WORK / name)
    folder.mkdir(parents=True, exist_ok=True)
    generator, block = BLOCK_SCHEMATICS
    (folder / generator.name).write_text(level_netlist(anchored(generator), CANDIDATES[name]))
    (folder / block.name).write_text(anchored(block))
    (folder / CONFIG.name).write_text(configuration(CONFIG.read_text(), folder))
    return folder / generator.name


# runs

def level_run(job):
    name, corner = job
    log = simulate("bias_level", corner, WORK / name / "level" / corner.name,
                   netlist=WORK / name / NETLIST.name)
    return name, corner.name, blocks(log, FIGURES)


def summary(name, runs):
    """One line of the report from the runs of one candidate at every corner."""
    rows = [(corner, temp, row) for corner, table in runs.items() for temp, row in table.items()]
    low = min(row["env_ref_min_mv"] for _, _, row in rows)
    high = max(row["env_ref_max_mv"] for _, _, row in rows)
    headroom, corner, temp = min((row["vg1_headroom_min_mv"], corner, temp)
                                 for corner, temp, row in rows)
    typical = runs["tt"]
    drift = typical[125.0]["env_ref_mv"] - typical[-40.0]["env_ref_mv"]
    return (f"| {name} | {typical[27.0]['level_mv']:.1f} | {typical[27.0]['env_ref_mv']:.1f} "
            f"| {low:.1f} to {high:.1f} | {drift:+.1f} | {headroom:.1f} at {corner}, {temp:g} C |")


def study(names):
    for name in names:
        write_copies(name)
    table = corners()
    jobs = [(name, corner) for name in names for corner in table.values()]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        runs = list(pool.map(level_run, jobs))
    lines = ["| candidate | level at tt, 27 C (mV) | env_ref at tt, 27 C (mV) "
             "| env_ref over corners, supply and temperature (mV) "
             "| env_ref drift at tt, -40 C to 125 C (mV) | least vg1 headroom (mV) |",
             "|---|---|---|---|---|---|"]
    for name in names:
        lines.append(summary(name, {corner: rows for found, corner, rows in runs if found == name}))
    report = "\n".join(lines) + "\n"
    (WORK / "levels.txt").write_text(report)
    print(report, end="")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.level")
    parser.add_argument("names", nargs="*", metavar="CANDIDATE",
                        help=f"some of {', '.join(CANDIDATES)}; all by default")
    names = parser.parse_args(arguments).names or list(CANDIDATES)
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        parser.error(f"no candidate {', '.join(unknown)}")
    try:
        study(names)
    except SizingError as error:
        print(f"sizing.level: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
