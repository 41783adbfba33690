import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import SizingError
from .targets import BOLTZMANN, CHARGE, KIT, LIMITS, ROOT, limits_table

NETLIST = ROOT / "spice" / "bias_generator.spice"
BLOCK_SCHEMATICS = (NETLIST, ROOT / "spice" / "envelope_detector.spice")
BENCHES = ROOT / "benches"
LOOP_BENCH = BENCHES / "bias_loop.py"
ATTEMPTS = ROOT / "sizing" / "attempts"
ATTEMPT_BASE = ATTEMPTS / "loop_study.spice"
WORK = ROOT / "build" / "bias_work"

# mirror units
# Each pfet unit of the PTAT and CTAT mirrors carries a quarter of its branch,
# and each 40 nA output (summed reference, gate bias) holds eight units.
BRANCH_UNITS = 4
OUTPUT_UNITS = 8
RATIO_K = 8
FLATNESS = 0.10
ROOM_C = 27.0

# currents, A
DETECTOR_LOW = 308e-9
DETECTOR_HIGH = 572e-9
SUPPLY_BUDGET = 1000e-9
STARTUP_LIMIT = 1e-9
SETTLE_TOLERANCE = 0.05

# the loop_phase_margin row of signoff/wake.toml, degrees
PHASE_MARGIN_MIN = 45.0

# start-up rows of signoff/wake.toml, the errors in percent and the settling
# time from the start of each ramp in us
STARTUP_ERROR_PCT = 5.0
SETTLE_BOUNDS_US = {"1u": 500.0, "1m": 1500.0}

STUDY_TEMPERATURES = (-40, 27, 125)
RAMPS = {"1us": ("1u", "400u"), "1ms": ("1m", "1m")}

# figures of the benches
SUPPLY_FIGURES = ("reference_min_na", "reference_max_na", "detector_min_na", "detector_max_na",
                  "bias_max_na", "total_max_na", "ptat_max_na", "ctat_max_na", "startup_max_na",
                  "sense_min_us", "sense_max_us", "env_ref_min_mv", "env_ref_max_mv",
                  "vg1_headroom_min_mv")
STARTUP_FIGURES = ("dc_reference_na", "dc_detector_na", "dc_bias_na", "reference_na",
                   "detector_na", "bias_na", "startup_na", "startup_peak_na", "reference_error",
                   "detector_error", "settled_s")
LOOP_FIGURES = ("dc_gain_db", "unity_khz", "phase_margin_deg")
DC_FIGURES = ("env_mv", "env_ref_mv", "offset_mv", "det_na", "total_na")
BLOCK_STARTUP_FIGURES = ("dc_det_na", "dc_total_na", "det_na", "total_na", "det_error_pct",
                         "total_error_pct", "settled_us")
LOOP_CROSSOVER = ("crossover_khz", "gain_margin_db")

# Echoed figures carry six digits, so a total read back against its parts
# may be off by this much, nA.
TOTAL_SLACK = 0.01

# sf and fs crossed with both resistor and capacitor corners, outside the lock
CROSSINGS = (("sf", "low"), ("sf", "high"), ("fs", "low"), ("fs", "high"))

# the block at the ends of the specification's ranges, as process, res and
# cap, temperature and supply
BLOCK_CROSSINGS = (("ss", "low", 125.0, 1.2), ("sf", "low", 125.0, 1.2),
                   ("ff", "high", -40.0, 1.95), ("fs", "high", -40.0, 1.95))

# earlier forms of the CTAT loop as patches to the netlist
# The loop and start-up run at ss_cold, the supply sweep at ss_hot_lowrc,
# where the netlist draws its highest bias current.
ATTEMPT_CORNER = "ss_cold"
ATTEMPT_SUPPLY_CORNER = "ss_hot_lowrc"
ATTEMPT_ORDER = ("before", "attempt_1", "attempt_2", "attempt_3", "attempt_4",
                 "sixteen_without_hold", "without_hold", "loop_study", "netlist")

# BSIM compatibility and quick model loading as in the kit's spinit, one
# thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

RES_SECTION = {None: "nom", "typical": "nom", "high": "high", "low": "low"}
RESCAP_SECTION = {None: "typical", "typical": "typical", "high": "high", "low": "low"}

FIGURE = re.compile(r"(\w+) = (\S+)")
# a figure as echo or as meas prints it
PRINTED = re.compile(r"(\w+)\s*=\s*(\S+)(?:\s+(?:from|to|at)=.*)?")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(?:error|fatal)\b.*$", re.IGNORECASE | re.MULTILINE)


class BiasError(SizingError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class Pick:
    ptat_units: int
    ctat_units: int
    temperatures: tuple
    currents: tuple
    low: float
    high: float

    @property
    def spread(self):
        return max(-self.low, self.high)


# corners of the lock

def corners(path=LIMITS):
    table = limits_table(path)
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise BiasError(f"corner entry {entry} in {path} is incomplete: {error}") from None
        if corner.res not in RES_SECTION or corner.cap not in RES_SECTION:
            raise BiasError(f"corner {corner.name} has res {corner.res!r} or cap {corner.cap!r}, "
                            "not high, low or typical")
        found[corner.name] = corner
    if "tt" not in found:
        raise BiasError(f"{path} has no tt corner")
    return found


def kit_models(kit=KIT):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BiasError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise BiasError(f"kit {kit} has no combined model library under {folder}")
    return folder


def header(corner, kit=KIT):
    # The combined library joins a process with typical res and cap only, so
    # the files of its sections are listed here, in the order that its ll and
    # hh sections use, to pair ss and ff with the corner's res and cap.
    folder = kit_models(kit)
    res, cap = RES_SECTION[corner.res], RES_SECTION[corner.cap]
    rescap = f"res_{RESCAP_SECTION[corner.res]}__cap_{RESCAP_SECTION[corner.cap]}"
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise BiasError(f"corner {corner.name} needs {', '.join(missing)}, not in {folder}")
    lines = [f".param {name}=1" if name.endswith("factor") else f".param {name}=0"
             for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor",
                          "process_mc_factor", "mismatch_factor")]
    return lines + [f".include {folder / name}" for name in files]


# one ngspice run

def deck_text(bench, corner, parameters=None, kit=KIT, netlist=NETLIST, deck=None):
    path = deck or BENCHES / f"{bench}.sp"
    try:
        title, body = path.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise BiasError(f"cannot read the testbench {path}: {error}") from None
    lines = [title, *header(corner, kit), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines.append(f".include {netlist}")

    # signoff writes the project's root in place of $ROOT, and so does this
    body = body.replace("$ROOT", str(ROOT))
    for name in parameters or {}:
        body = re.sub(rf"^\.param {name} = .*$", "", body, flags=re.MULTILINE)
    return "\n".join(lines) + "\n" + body


def ngspice(folder, deck, error=BiasError):
    """Exit code and log of one batch run of deck in folder, one thread."""
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, errors="replace",
            env=dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise error("ngspice is not on the PATH") from None
    return done.returncode, done.stdout + done.stderr


def simulate(bench, corner, folder, parameters=None, kit=KIT, netlist=NETLIST, may_fail=(),
             deck=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck_text(bench, corner, parameters, kit, netlist, deck))
    code, log = ngspice(folder, "run.sp")
    (folder / "run.log").write_text(log)
    errors = failures(log, may_fail)
    if code != 0 or errors:
        said = f" ({errors[0]})" if errors else ""
        raise BiasError(f"ngspice failed on {folder / 'run.sp'}{said}")
    return log


def failures(log, may_fail=()):
    """Error lines of a run but those of a measure in may_fail and of its echo."""
    names = "|".join(map(re.escape, may_fail))
    excused = re.compile(rf"\bmeasure\s+(?:{names})\b|&(?:{names}): no such variable") \
        if may_fail else None
    return [match.group(0).strip() for match in FAILURE.finditer(log)
            if excused is None or not excused.search(match.group(0))]


# reading figures

def figure_lines(log, pattern=FIGURE, names=None):
    found = []
    for line in log.splitlines():
        match = pattern.fullmatch(line.strip())
        if match is None or (names is not None and match.group(1) not in names):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BiasError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BiasError(f"{name} is not finite: {text!r}")
        found.append((name, value))
    return found


def blocks(log, names):
    """Figures grouped under each 'temp = ' line, every name once a block."""
    table = {}
    current = None
    for name, value in figure_lines(log):
        if name == "temp":
            if value in table:
                raise BiasError(f"temperature {value:g} is printed twice")
            current = table[value] = {}
        elif name in names:
            if current is None:
                raise BiasError(f"{name} is printed before any temperature")
            if name in current:
                raise BiasError(f"{name} is printed twice at {value:g}")
            current[name] = value
    if not table:
        raise BiasError("the run printed no temperature")
    for temp, found in table.items():
        missing = [name for name in names if name not in found]
        if missing:
            raise BiasError(f"no {', '.join(missing)} at {temp:g} C")
    return table


def single(log, names, pattern=FIGURE, only_named=False):
    found = {}
    for name, value in figure_lines(log, pattern, names if only_named else None):
        if name in names:
            if name in found:
                raise BiasError(f"{name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BiasError("the run printed no " + ", ".join(missing))
    return found


def supply_rows(log):
    """Supply sweep figures at each temperature, the total held against its parts.

    The total is summed at each sweep point, so its highest lies between the
    highest bias current plus the lowest and plus the highest detector current.
    """
    rows = blocks(log, SUPPLY_FIGURES)
    for temp, row in rows.items():
        low = row["bias_max_na"] + row["detector_min_na"] - TOTAL_SLACK
        high = row["bias_max_na"] + row["detector_max_na"] + TOTAL_SLACK
        if not low <= row["total_max_na"] <= high:
            raise BiasError(f"total_max_na at {temp:g} C is {row['total_max_na']:g}, outside "
                            f"the bias and detector currents' {low:g} to {high:g}")
    return rows


def supply_misses(name, rows):
    misses = []
    for temp, row in sorted(rows.items()):
        if row["detector_min_na"] < DETECTOR_LOW * 1e9 or \
                row["detector_max_na"] > DETECTOR_HIGH * 1e9:
            misses.append(f"detector current at {name}, {temp:g} C")
        if row["total_max_na"] > SUPPLY_BUDGET * 1e9:
            misses.append(f"supply budget at {name}, {temp:g} C")
        if row["startup_max_na"] > STARTUP_LIMIT * 1e9:
            misses.append(f"start-up current at {name}, {temp:g} C")
    return misses


def loop_figures(output):
    """Figures of the loop bench. The phase crossover and gain margin come as a
    pair, or not at all when the phase stays short of -180 degrees."""
    found = single(output, LOOP_FIGURES)
    if any(name in LOOP_CROSSOVER for name, _ in figure_lines(output)):
        found.update(single(output, LOOP_CROSSOVER))
    else:
        found.update(dict.fromkeys(LOOP_CROSSOVER))
    return found


# weights

def pick_weights(temperatures, ptat, ctat, units=OUTPUT_UNITS, limit=FLATNESS, room=ROOM_C):
    """Unit counts of the PTAT and CTAT mirrors that give the flattest sum.

    ptat and ctat are the currents of one mirror unit of each branch. The
    spread is taken against the sum at room temperature.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    ptat = np.asarray(ptat, dtype=float)
    ctat = np.asarray(ctat, dtype=float)
    if not (temperatures.shape == ptat.shape == ctat.shape) or temperatures.ndim != 1:
        raise BiasError("temperatures and branch currents differ in length")
    if not np.all(np.isfinite(ptat)) or not np.all(np.isfinite(ctat)):
        raise BiasError("a branch current is not finite")
    if np.any(ptat <= 0) or np.any(ctat <= 0):
        raise BiasError("a branch current is zero or negative; the core did not run")
    rooms = np.flatnonzero(temperatures == room)
    if rooms.size != 1:
        raise BiasError(f"the sweep must hold {room:g} C once")

    best = None
    for ptat_units in range(units + 1):
        ctat_units = units - ptat_units
        total = ptat_units * ptat + ctat_units * ctat
        deviation = total / total[rooms[0]] - 1
        candidate = Pick(ptat_units, ctat_units, tuple(temperatures), tuple(total),
                         float(deviation.min()), float(deviation.max()))
        if best is None or candidate.spread < best.spread:
            best = candidate
    if best.spread > limit:
        raise BiasError(
            f"flattest sum ({best.ptat_units} PTAT, {best.ctat_units} CTAT units) moves "
            f"{best.low:+.1%} and {best.high:+.1%}, beyond {limit:.0%}")
    return best


def netlist_weights(path=NETLIST):
    try:
        text = path.read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error}") from None
    counts = {}
    for output in ("sum", "gate"):
        for branch in ("ptat", "ctat"):
            counts[output, branch] = len(re.findall(
                rf"^X{output}_{branch}\d+\s", text, re.MULTILINE | re.IGNORECASE))
    if counts["sum", "ptat"] != counts["gate", "ptat"] or \
            counts["sum", "ctat"] != counts["gate", "ctat"]:
        raise BiasError(f"summed reference and gate bias differ in weights in {path}: {counts}")
    return counts["sum", "ptat"], counts["sum", "ctat"]


# predictions

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def ptat_prediction(slope_factor, resistance, celsius=ROOM_C, ratio=RATIO_K):
    return slope_factor * thermal_voltage(celsius) * math.log(ratio) / resistance


# runs

def branch_sweep(folder=WORK / "temperature"):
    corner = corners()["tt"]
    log = simulate("bias_temperature", corner, folder)
    table = blocks(log, ("ptat_na", "ctat_na", "reference_na"))
    temperatures = sorted(table)
    return (temperatures,
            [table[t]["ptat_na"] * 1e-9 for t in temperatures],
            [table[t]["ctat_na"] * 1e-9 for t in temperatures],
            [table[t]["reference_na"] * 1e-9 for t in temperatures])


def weights():
    temperatures, ptat, ctat, reference = branch_sweep()
    unit_ptat = np.asarray(ptat) / BRANCH_UNITS
    unit_ctat = np.asarray(ctat) / BRANCH_UNITS
    pick = pick_weights(temperatures, unit_ptat, unit_ctat)
    lines = ["| temp (C) | PTAT branch (nA) | CTAT branch (nA) | picked sum (nA) "
             "| simulated reference (nA) |", "|---|---|---|---|---|"]
    for temp, p, c, total, ref in zip(temperatures, ptat, ctat, pick.currents, reference):
        lines.append(f"| {temp:g} | {p * 1e9:.2f} | {c * 1e9:.2f} | {total * 1e9:.2f} "
                     f"| {ref * 1e9:.2f} |")
    lines += ["", f"picked {pick.ptat_units} PTAT and {pick.ctat_units} CTAT units of "
              f"{OUTPUT_UNITS}, sum {pick.low:+.1%} to {pick.high:+.1%} against {ROOM_C:g} C"]
    ranking = []
    for ptat_units in range(OUTPUT_UNITS + 1):
        total = ptat_units * unit_ptat + (OUTPUT_UNITS - ptat_units) * unit_ctat
        room = total[temperatures.index(ROOM_C)]
        ranking.append(f"| {ptat_units} | {OUTPUT_UNITS - ptat_units} "
                       f"| {(total.min() / room - 1):+.1%} | {(total.max() / room - 1):+.1%} "
                       f"| {room * 1e9:.1f} |")
    lines += ["", "| PTAT units | CTAT units | lowest | highest | sum at 27 C (nA) |",
              "|---|---|---|---|---|", *ranking]
    drawn = netlist_weights()
    same = drawn == (pick.ptat_units, pick.ctat_units)
    lines.append("")
    lines.append(f"{NETLIST.relative_to(ROOT)} holds {drawn[0]} PTAT and {drawn[1]} CTAT units"
                 + ("" if same else ", not the pick"))
    report = "\n".join(lines) + "\n"
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "weights.txt").write_text(report)
    print(report, end="")
    if not same:
        raise BiasError("the netlist's weights differ from the pick")


def supply_run(corner, folder=None):
    folder = folder or WORK / "supply" / corner.name
    return corner.name, supply_rows(simulate("bias_supply", corner, folder))


def startup_run(corner, ramp, folder=None, netlist=NETLIST, may_fail=()):
    rise, settle = RAMPS[ramp]
    folder = folder or WORK / "startup" / f"{corner.name}_{ramp}"
    log = simulate("bias_startup", corner, folder, {"ramp": rise, "settle": settle},
                   netlist=netlist, may_fail=may_fail)
    names = [name for name in STARTUP_FIGURES if name not in may_fail]
    return corner.name, ramp, single(log, names)


def loop_run(corner, folder=None, netlist=NETLIST, kit=KIT, cell="bias_generator"):
    # The bench is the command that signoff runs, so it gets the same
    # variables, with a header of the corner's models written here.
    folder = Path(folder or WORK / "loop" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    lines = header(corner, kit) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    settings = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                "SIGNOFF_NETLIST": Path(netlist), "SIGNOFF_CORNER": corner.name,
                "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": f"{corner.vdd:g}",
                "SIGNOFF_TEMP": f"{corner.temp:g}", "OMP_NUM_THREADS": 1}
    done = subprocess.run([sys.executable, str(LOOP_BENCH), cell], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          errors="replace",
                          env=os.environ | {key: str(value) for key, value in settings.items()})
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise BiasError(f"the loop bench failed at {corner.name}: {said}")
    return corner.name, loop_figures(done.stdout)


def sense_ohms(row):
    if row["sense_min_us"] <= 0:
        return "no gain"
    return f"{1 / row['sense_max_us']:.2f} to {1 / row['sense_min_us']:.2f}"


def supply_lines(supply):
    lines = ["| corner | temp (C) | reference (nA) | detector (nA) | bias (nA) | total (nA) "
             "| sense stage 1/gm (MOhm) | env_ref (mV) | vg1 headroom (mV) | start-up (nA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, rows in supply:
        for temp, row in sorted(rows.items()):
            lines.append(
                f"| {name} | {temp:g} | {row['reference_min_na']:.1f} to "
                f"{row['reference_max_na']:.1f} | {row['detector_min_na']:.1f} to "
                f"{row['detector_max_na']:.1f} | {row['bias_max_na']:.0f} "
                f"| {row['total_max_na']:.0f} | {sense_ohms(row)} | {row['env_ref_min_mv']:.0f} to "
                f"{row['env_ref_max_mv']:.0f} | {row['vg1_headroom_min_mv']:.0f} "
                f"| {row['startup_max_na']:.3f} |")
    return lines


def loop_line(name, row):
    crossover = "none" if row["crossover_khz"] is None else f"{row['crossover_khz']:.0f}"
    margin = "none" if row["gain_margin_db"] is None else f"{row['gain_margin_db']:.1f}"
    return (f"| {name} | {row['dc_gain_db']:.1f} | {row['unity_khz']:.1f} "
            f"| {row['phase_margin_deg']:.1f} | {crossover} | {margin} |")


def write_report(name, lines, misses):
    lines = lines + ["", "unmet: " + ("; ".join(misses) if misses else "none")]
    report = "\n".join(lines) + "\n"
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / name).write_text(report)
    print(report, end="")


def study():
    table = corners()
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        supply = list(pool.map(supply_run, table.values()))
        loop = list(pool.map(loop_run, table.values()))
        startup = list(pool.map(lambda job: startup_run(table[job[0]], job[1]),
                                [(name, ramp) for name in table for ramp in RAMPS]))

    lines = supply_lines(supply)
    misses = [miss for name, rows in supply for miss in supply_misses(name, rows)]

    lines += ["", "| corner | loop gain at DC (dB) | unity gain (kHz) | phase margin (degrees) "
              "| phase at -180 degrees (kHz) | gain margin (dB) |", "|---|---|---|---|---|---|"]
    for name, row in loop:
        lines.append(loop_line(name, row))
        if row["phase_margin_deg"] < PHASE_MARGIN_MIN:
            misses.append(f"phase margin at {name}")

    lines += ["", "| corner | ramp | DC reference (nA) | settled reference (nA) | error "
              "| detector error | settled after (us) | start-up after (nA) "
              "| start-up peak (nA) |", "|---|---|---|---|---|---|---|---|---|"]
    for name, ramp, row in startup:
        lines.append(
            f"| {name} | {ramp} | {row['dc_reference_na']:.2f} | {row['reference_na']:.2f} "
            f"| {row['reference_error']:+.2%} | {row['detector_error']:+.2%} "
            f"| {row['settled_s'] * 1e6:.1f} | {row['startup_na']:.4f} "
            f"| {row['startup_peak_na']:.0f} |")
        if max(abs(row["reference_error"]), abs(row["detector_error"])) > SETTLE_TOLERANCE:
            misses.append(f"start-up at {name} with a {ramp} ramp")
        if row["startup_na"] > STARTUP_LIMIT * 1e9:
            misses.append(f"start-up current after the {ramp} ramp at {name}")
    write_report("study.txt", lines, misses)


def crossing_corners():
    typical = corners()["tt"]
    return [Corner(f"{process}_{side}rc", process, typical.vdd, typical.temp, side, side)
            for process, side in CROSSINGS]


def crossings():
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        supply = list(pool.map(lambda corner: supply_run(corner, WORK / "crossings" / corner.name),
                               crossing_corners()))
    misses = [miss for name, rows in supply for miss in supply_misses(name, rows)]
    write_report("crossings.txt", supply_lines(supply), misses)


# the block

def anchor_includes(text, folder):
    """text with its relative includes made absolute from folder.

    A run deck lies away from the netlist that it copies, so an include such
    as the schematics' ../sizing/sizes.spice would be lost.
    """
    return INCLUDE.sub(lambda match: match.group(1) + str((Path(folder) / match.group(2))
                                                          .resolve()), text)


def anchored(path, folder=None):
    """The text of a netlist with its relative includes made absolute from
    folder, by default its own."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error}") from None
    return anchor_includes(text, folder or Path(path).parent)


def block_netlist(folder=WORK / "block"):
    """Both schematics of the block in one file, as signoff hands them to a
    bench."""
    parts = [anchored(path) for path in BLOCK_SCHEMATICS]
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cells.spice"
    target.write_text("\n".join(parts))
    return target


def printed(log, names):
    """Figures of a block bench, each name printed once by echo or by meas."""
    return single(log, names, PRINTED, only_named=True)


def startup_misses(name, ramp, row):
    misses = []
    for figure, current in (("det_error_pct", "detector"), ("total_error_pct", "total")):
        if abs(row[figure]) > STARTUP_ERROR_PCT:
            misses.append(f"{current} current after the {ramp} ramp at {name}, "
                          f"{row[figure]:+.2f}%")
    if row["settled_us"] > SETTLE_BOUNDS_US[ramp]:
        misses.append(f"settling after the {ramp} ramp at {name}, {row['settled_us']:.0f} us")
    return misses


def dc_misses(name, row):
    # one supply only, so the current rows' sweeps are not covered
    misses = []
    if not DETECTOR_LOW * 1e9 <= row["det_na"] <= DETECTOR_HIGH * 1e9:
        misses.append(f"detector current at {name}, {row['det_na']:.1f} nA")
    if row["total_na"] > SUPPLY_BUDGET * 1e9:
        misses.append(f"supply budget at {name}, {row['total_na']:.0f} nA")
    return misses


def block_crossing_corners():
    locked = {(corner.process, corner.res, corner.cap, corner.temp, corner.vdd): corner.name
              for corner in corners().values()}
    found = []
    for process, side, temp, vdd in BLOCK_CROSSINGS:
        heat = "hot" if temp > ROOM_C else "cold"
        corner = Corner(f"{process}_{heat}_{side}rc", process, vdd, temp, side, side)
        found.append((corner, locked.get((process, side, side, temp, vdd))))
    return found


def block_run(netlist, corner, bench, parameters=None):
    # A run that fails is reported with its error, so that the other
    # crossings still run.
    folder = WORK / "block_crossings" / "_".join([corner.name, bench, *(parameters or {}).values()])
    names = DC_FIGURES if bench == "dc" else BLOCK_STARTUP_FIGURES
    try:
        return printed(simulate(bench, corner, folder, parameters, netlist=netlist), names), None
    except BiasError as error:
        return None, str(error)


def block_crossings():
    table = block_crossing_corners()
    jobs = [(corner, "dc", None) for corner, _ in table]
    jobs += [(corner, "startup", {"ramp": ramp})
             for corner, _ in table for ramp in SETTLE_BOUNDS_US]
    netlist = block_netlist()
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        runs = list(pool.map(lambda job: block_run(netlist, *job), jobs))
    results = {(corner.name, bench, (parameters or {}).get("ramp")): run
               for (corner, bench, parameters), run in zip(jobs, runs)}

    lines = ["| corner | process | res and cap | temp (C) | vdd (V) | lock corner | env (mV) "
             "| env_ref (mV) | offset (mV) | detector (nA) | total (nA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner, locked in table:
        row, error = results[corner.name, "dc", None]
        place = (f"| {corner.name} | {corner.process} | {corner.res} | {corner.temp:g} "
                 f"| {corner.vdd:g} | {locked or 'none'} ")
        if row is None:
            lines.append(place + f"| {error} | | | | |")
            misses.append(f"dc run at {corner.name}")
            continue
        lines.append(place + f"| {row['env_mv']:.1f} | {row['env_ref_mv']:.1f} "
                     f"| {row['offset_mv']:+.3f} | {row['det_na']:.1f} | {row['total_na']:.1f} |")
        misses += dc_misses(corner.name, row)

    lines += ["", "| corner | ramp | operating point, detector (nA) | operating point, total (nA) "
              "| detector error | total error | settled after (us) | bound (us) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, _ in table:
        for ramp, bound in SETTLE_BOUNDS_US.items():
            row, error = results[corner.name, "startup", ramp]
            if row is None:
                lines.append(f"| {corner.name} | {ramp} | {error} | | | | | {bound:.0f} |")
                misses.append(f"start-up run at {corner.name} with the {ramp} ramp")
                continue
            lines.append(f"| {corner.name} | {ramp} | {row['dc_det_na']:.1f} "
                         f"| {row['dc_total_na']:.1f} | {row['det_error_pct']:+.3f}% "
                         f"| {row['total_error_pct']:+.3f}% | {row['settled_us']:.0f} "
                         f"| {bound:.0f} |")
            misses += startup_misses(corner.name, ramp, row)
    write_report("block_crossings.txt", lines, misses)


def attempt_netlist(name, folder):
    if name == "netlist":
        return NETLIST
    if name == "loop_study":
        return ATTEMPT_BASE
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "bias_generator.spice"
    patch = ATTEMPTS / f"{name}.patch"
    try:
        done = subprocess.run(
            ["patch", "--batch", "--forward", "--quiet", "--fuzz=0", "--no-backup-if-mismatch",
             f"--reject-file={folder / 'rejects'}", f"--output={target}", str(ATTEMPT_BASE), str(patch)],
            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise BiasError("patch is not on the PATH") from None
    if done.returncode != 0:
        raise BiasError(f"{patch.relative_to(ROOT)} does not apply to {ATTEMPT_BASE.name}: "
                        f"{(done.stdout + done.stderr).strip()}")

    # the copy's includes still name files beside the netlist
    target.write_text(anchored(target, NETLIST.parent))
    return target


def attempt_runs(name):
    # Some attempts never settle, so their runs may miss the settling time.
    table = corners()
    corner = table[ATTEMPT_CORNER]
    folder = WORK / "attempts" / name
    netlist = attempt_netlist(name, folder)
    _, loop = loop_run(corner, folder / "loop", netlist)
    ramps = {ramp: startup_run(corner, ramp, folder / f"startup_{ramp}", netlist,
                               ("settled_s",))[2] for ramp in RAMPS}
    supply = supply_rows(simulate("bias_supply", table[ATTEMPT_SUPPLY_CORNER], folder / "supply",
                                  netlist=netlist))
    return name, loop, ramps, supply


def attempts():
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        runs = list(pool.map(attempt_runs, ATTEMPT_ORDER))
    lines = [f"| attempt | phase margin at {ATTEMPT_CORNER} (degrees) | operating point (nA) "
             "| end of the 1 us run (nA) | end of the 1 ms run (nA) "
             f"| bias at {ATTEMPT_SUPPLY_CORNER} (nA) | total at {ATTEMPT_SUPPLY_CORNER} (nA) |",
             "|---|---|---|---|---|---|---|"]
    for name, loop, ramps, supply in runs:
        bias = max(row["bias_max_na"] for row in supply.values())
        total = max(row["total_max_na"] for row in supply.values())
        lines.append(f"| {name} | {loop['phase_margin_deg']:.1f} "
                     f"| {ramps['1us']['dc_reference_na']:.2f} "
                     f"| {ramps['1us']['reference_na']:.2f} | {ramps['1ms']['reference_na']:.2f} "
                     f"| {bias:.0f} | {total:.0f} |")
    misses = [] if runs[-1][1]["phase_margin_deg"] >= PHASE_MARGIN_MIN \
        else [f"phase margin of the netlist at {ATTEMPT_CORNER}"]
    write_report("attempts.txt", lines, misses)


TASKS = {"weights": weights, "study": study, "crossings": crossings, "attempts": attempts,
         "block_crossings": block_crossings}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.bias")
    parser.add_argument("task", nargs="?", choices=tuple(TASKS), default="weights")
    task = parser.parse_args(arguments).task
    try:
        TASKS[task]()
    except SizingError as error:
        print(f"sizing.bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
