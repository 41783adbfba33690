import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SizingError
from .targets import LIMITS, ROOT, thermal_voltage

PARAMETERS = ROOT / "models" / "envelope_detector_params.inc"
CONFIGURATION = "signoff/wake.toml"

# the benches' carrier path
CARRIER_HZ = 868e6
CARRIER_PEAK = 15.9e-3
SOURCE_OHMS = 50.0
COUPLING_FARADS = 10e-12

# parts that the model holds at their drawn values
# RB, RP and CP are the netlist's, at tt and 27 C (doc/envelope_detector.rst,
# Circuit). The replica is one M1 unit on an eleventh of the detector current,
# and CR its filter.
BIAS_OHMS = 0.73e6
POST_OHMS = 11e3
POST_FARADS = 0.40e-12
REPLICA_FARADS = 4.10e-12
REPLICA_SHARE = 1 / 11

# the ac bench's reference point and the search for the corner
REFERENCE_HZ = 1e3
TEMPERATURE_SLOPES = [step * 1e-5 for step in range(-100, 101)]

RAILS_COLUMNS = ("rf_in", "env_ref", "vdetector#branch", "vsupply#branch")
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Point:
    """The operating point and bandwidth of one ac run."""
    temp: float
    vdd: float
    detector: float
    total: float
    gate: float
    env: float
    bandwidth_khz: float


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {limits}: {error}") from None
    return [Corner(item["name"], float(item["temp"]), float(item["vdd"])) for item in table["corner"]]


def sweep(limits=LIMITS):
    """Temperatures and supplies of the bandwidth row."""
    table = tomllib.loads(Path(limits).read_text())
    row = next((item for item in table["spec"] if item["name"] == "bandwidth"), None)
    if row is None:
        raise SizingError(f"{limits} has no bandwidth row")
    return [float(value) for value in row["at"]["temp"]], [float(value) for value in row["at"]["vdd"]]


# the run and its inputs

def report(folder):
    path = Path(folder) / "report.json"
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} is missing") from None
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("inputs"), dict) or not found["inputs"]:
        raise SizingError(f"{path} names no inputs")
    return found


def source_inputs(found):
    """The report's hashed inputs that the repository holds, by their plain
    path. Built layouts are left out, since a build is no commit's file."""
    inputs = {}
    for path, digest in found["inputs"].items():
        plain = str(Path(*Path(path).parts)).replace("spice/../", "")
        if not plain.startswith("build/"):
            inputs[plain] = digest
    return inputs


def differing_inputs(found, read):
    """Paths whose contents, as read(path) gives them (None when absent),
    differ from the report's hash."""
    differing = []
    for path, digest in sorted(source_inputs(found).items()):
        data = read(path)
        if data is None or hashlib.sha256(data).hexdigest() != digest:
            differing.append(path)
    return differing


def worktree_reader(root=ROOT):
    def read(path):
        try:
            return (Path(root) / path).read_bytes()
        except OSError:
            return None
    return read


def commit_reader(commit, root=ROOT):
    def read(path):
        done = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=root, capture_output=True)
        return done.stdout if done.returncode == 0 else None
    return read


# figures of the run

def rails(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise SizingError(f"{path} holds no operating point")
    row = dict(zip(lines[0], lines[1]))
    missing = [name for name in RAILS_COLUMNS if name not in row]
    if missing:
        raise SizingError(f"{path} has no " + ", ".join(missing))
    return {name: float(row[name]) for name in RAILS_COLUMNS}


def printed(path, names):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    found = {name: float(value) for name, value in FIGURE.findall(text) if name in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"{path} prints no " + ", ".join(missing))
    return found


def ac_points(folder, corner, temperatures, supplies):
    points = []
    for temp in temperatures:
        for vdd in supplies:
            run = Path(folder) / "spec" / "ac" / f"{corner.name}_temp_{temp:g}_vdd_{vdd:g}"
            level = rails(run / "rails.txt")
            bandwidth = printed(run / "run.log", ["bandwidth_khz"])["bandwidth_khz"]
            points.append(Point(temp, vdd, level["vdetector#branch"], -level["vsupply#branch"],
                                level["rf_in"], level["env_ref"], bandwidth))
    return points


# levels over temperature and supply

def quadratic(temperatures, values):
    """tc1 and tc2 about 27 C of the parabola through three points."""
    (t0, t1, t2), (v0, v1, v2) = [t - 27 for t in temperatures], values
    slope01 = (v1 - v0) / (t1 - t0)
    slope12 = (v2 - v1) / (t2 - t1)
    tc2 = (slope12 - slope01) / (t2 - t0)
    tc1 = slope01 - tc2 * (t0 + t1)
    level = v0 - tc1 * t0 - tc2 * t0 * t0
    return level, tc1, tc2


def level_fit(points, field, relative):
    """Level at 27 C and the middle supply, tc1, tc2 and the supply
    coefficient, relative ones for a current."""
    temperatures = sorted({point.temp for point in points})
    supplies = sorted({point.vdd for point in points})
    if len(temperatures) != 3 or len(supplies) != 2:
        raise SizingError("the fit needs three temperatures and two supplies")
    value = {(point.temp, point.vdd): getattr(point, field) for point in points}
    middles = [(value[temp, supplies[0]] + value[temp, supplies[1]]) / 2 for temp in temperatures]
    steps = [(value[temp, supplies[1]] - value[temp, supplies[0]]) / (supplies[1] - supplies[0])
             for temp in temperatures]
    level, tc1, tc2 = quadratic(temperatures, middles)
    supply = sum(steps) / len(steps)
    if relative:
        return level, tc1 / level, tc2 / level, supply / level
    return level, tc1, tc2, supply


def level_at(fit, temp, vdd, middle, relative):
    level, tc1, tc2, supply = fit
    warmer = temp - 27
    if relative:
        return level * (1 + tc1 * warmer + tc2 * warmer ** 2) * (1 + supply * (vdd - middle))
    return level + tc1 * warmer + tc2 * warmer ** 2 + supply * (vdd - middle)


# the follower

def step_law(amplitude, scale):
    """The rise of the source of a weak-inversion follower with its body on
    its source: n UT ln I0(A / (n UT))."""
    x = amplitude / scale
    term, total, k = 1.0, 1.0, 1
    while term > 1e-16 * total:
        term *= (x / 2) ** 2 / (k * k)
        total += term
        k += 1
    return scale * math.log(total)


def slope_for_step(step, amplitude, celsius):
    """n for which the law gives the step, by bisection."""
    thermal = thermal_voltage(celsius)
    low, high = 1.0, 4.0
    if not step_law(amplitude, high * thermal) < step < step_law(amplitude, low * thermal):
        raise SizingError(f"no slope factor between {low} and {high} gives a step of {step * 1e3:.4f} mV")
    for _ in range(100):
        middle = (low + high) / 2
        if step_law(amplitude, middle * thermal) > step:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gate_farads(amplitude):
    """Capacitance at rf_in that leaves the carrier at amplitude behind the
    50 Ohm source and the coupling capacitor, RB left out."""
    omega = 2 * math.pi * CARRIER_HZ
    ratio = CARRIER_PEAK / amplitude
    if ratio <= 1:
        raise SizingError(f"a gate swing of {amplitude * 1e3:.4f} mV is not below the carrier's peak")

    def swing(farads):
        gate = 1 / (1j * omega * farads)
        return abs(gate / (SOURCE_OHMS + 1 / (1j * omega * COUPLING_FARADS) + gate))
    low, high = 1e-18, 10e-12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if swing(middle) * ratio > 1:
            low = middle
        else:
            high = middle
    return low


def follower_gain(hertz, gm, detect_farads):
    s = 2j * math.pi * hertz
    return abs(gm / ((1 + s * POST_OHMS * POST_FARADS) * (gm + s * detect_farads) + s * POST_FARADS))


def bandwidth_hz(gm, detect_farads):
    """The -3 dB point of env over rf_in against its value at 1 kHz."""
    target = follower_gain(REFERENCE_HZ, gm, detect_farads) / math.sqrt(2)
    low, high = REFERENCE_HZ, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if follower_gain(middle, gm, detect_farads) > target:
            low = middle
        else:
            high = middle
    return low


def detect_farads_for(points, scale_of):
    """The detector node's capacitance whose bandwidths best meet the
    points' in the mean of their log ratios."""
    farads = 3e-12
    for _ in range(8):
        ratios = [bandwidth_hz(point.detector / scale_of(point.temp), farads) / (point.bandwidth_khz * 1e3)
                  for point in points]
        farads *= math.exp(sum(math.log(ratio) for ratio in ratios) / len(ratios))
    return farads


@dataclass
class CornerModel:
    corner: Corner
    parameters: dict
    envelope_mv: float
    gate_mv: float
    errors: list


def corner_models(folder, limits=LIMITS):
    temperatures, supplies = sweep(limits)
    middle = (min(supplies) + max(supplies)) / 2
    found = []
    for corner in corners(limits):
        points = ac_points(folder, corner, temperatures, supplies)
        tran = printed(Path(folder) / "spec" / "tran" / corner.name / "run.log", ["envelope_mv", "gate_mv"])
        found.append((corner, points, tran))

    # n at each corner's own temperature from its step, and one temperature
    # slope of n for all corners
    # The slope with the least worst bandwidth error wins, each corner's node
    # capacitance fitted under it.
    steps = {corner.name: slope_for_step(tran["envelope_mv"] * 1e-3, tran["gate_mv"] * 1e-3, corner.temp)
             for corner, _, tran in found}
    best = None
    for slope_tc1 in TEMPERATURE_SLOPES:
        worst, fitted = 0.0, {}
        for corner, points, _ in found:
            slope_27 = steps[corner.name] / (1 + slope_tc1 * (corner.temp - 27))

            def scale_of(temp, slope_27=slope_27):
                return slope_27 * (1 + slope_tc1 * (temp - 27)) * thermal_voltage(temp)
            farads = detect_farads_for(points, scale_of)
            errors = [bandwidth_hz(point.detector / scale_of(point.temp), farads) / (point.bandwidth_khz * 1e3) - 1
                      for point in points]
            worst = max(worst, max(abs(error) for error in errors))
            fitted[corner.name] = (slope_27, farads, errors)
        if best is None or worst < best[0]:
            best = (worst, slope_tc1, fitted)
    _, slope_tc1, fitted = best

    models = []
    for corner, points, tran in found:
        slope_27, farads, errors = fitted[corner.name]
        detector = level_fit(points, "detector", True)
        total = level_fit(points, "total", True)
        gate = level_fit(points, "gate", False)
        env = level_fit(points, "env", False)
        parameters = {"supply_middle": middle}
        for name, fit in (("detector", detector), ("total", total), ("gate", gate), ("env", env)):
            unit = "current" if name in ("detector", "total") else "level"
            parameters[f"{name}_{unit}"], parameters[f"{name}_tc1"], parameters[f"{name}_tc2"], \
                parameters[f"{name}_supply"] = fit
        parameters["slope"] = slope_27
        parameters["slope_tc1"] = slope_tc1
        parameters["detect_cap"] = farads
        parameters["gate_cap"] = gate_farads(tran["gate_mv"] * 1e-3)
        parameters["bias_resistance"] = BIAS_OHMS
        parameters["post_resistance"] = POST_OHMS
        parameters["post_cap"] = POST_FARADS
        parameters["replica_resistance"] = slope_27 * thermal_voltage(27) / (detector[0] * REPLICA_SHARE)
        parameters["replica_cap"] = REPLICA_FARADS
        models.append(CornerModel(corner, parameters, tran["envelope_mv"], tran["gate_mv"], errors))
    return models


ORDER = ("supply_middle", "detector_current", "detector_tc1", "detector_tc2", "detector_supply",
         "total_current", "total_tc1", "total_tc2", "total_supply",
         "gate_level", "gate_tc1", "gate_tc2", "gate_supply",
         "env_level", "env_tc1", "env_tc2", "env_supply",
         "slope", "slope_tc1", "detect_cap", "gate_cap",
         "bias_resistance", "post_resistance", "post_cap", "replica_resistance", "replica_cap")


def parameter_text(models, commit):
    lines = [f"* generated by python3 -m sizing.model (sizing/model.py) from the run of "
             f"signoff run {CONFIGURATION} at {commit}. Do not edit by hand.",
             "* One section for each corner of the lock, taken with .lib FILE CORNER."]
    for model in models:
        lines.append("")
        lines.append(f".lib {model.corner.name}")
        for name in ORDER:
            lines.append(f".param model_{name}={model.parameters[name]:.6g}")
        lines.append(f".endl {model.corner.name}")
    return "\n".join(lines) + "\n"


def read_parameters(corner, path=PARAMETERS):
    """One corner's section of the parameter file, without the model_ prefix."""
    text = Path(path).read_text()
    found = re.search(rf"^\.lib {re.escape(corner)}\n(.*?)^\.endl {re.escape(corner)}$", text, re.M | re.S)
    if found is None:
        raise SizingError(f"{path} has no section {corner}")
    return {name: float(value) for name, value in re.findall(r"^\.param model_(\w+)=(\S+)$", found[1], re.M)}


def summary(models):
    lines = ["| corner | n at 27 C | detector node | gate | worst bandwidth fit |",
             "|---|---|---|---|---|"]
    for model in models:
        worst = max(model.errors, key=abs)
        lines.append(f"| {model.corner.name} | {model.parameters['slope']:.4f} "
                     f"| {model.parameters['detect_cap'] * 1e12:.3f} pF | {model.parameters['gate_cap'] * 1e15:.1f} fF "
                     f"| {worst * 100:+.2f}% |")
    lines.append(f"slope_tc1 = {models[0].parameters['slope_tc1']:g} per kelvin")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.model",
                                     description="writes the model's parameters from a signoff run of the block")
    parser.add_argument("signoff_dir", help="the run's folder, which holds report.json and spec/")
    parser.add_argument("--commit", required=True, help="the commit that the run judged")
    parser.add_argument("--output", default=str(PARAMETERS))
    options = parser.parse_args(arguments)
    try:
        found = report(options.signoff_dir)
        differing = differing_inputs(found, commit_reader(options.commit))
        if differing:
            raise SizingError(f"the run in {options.signoff_dir} is not of {options.commit}: "
                              + ", ".join(differing) + " differ")
        models = corner_models(options.signoff_dir)
    except SizingError as error:
        print(f"sizing.model: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(parameter_text(models, options.commit))
    print("\n".join(summary(models)))
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
