import ast
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# signoff runs this file as a script, so the project's root is put on the
# path for the conversion and run settings that it shares with the sizing
# code, and its own folder for the listing reader
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
import xhigh_bodies  # noqa: E402
from sizing import SizingError  # noqa: E402
from sizing import noise as conversion  # noqa: E402
from sizing.bias import FAILURE, SPICEINIT, anchor_includes, ngspice  # noqa: E402

TEMPLATE = HERE / "noise.sp"
SOURCE = "vseries"
POINTS_PER_DECADE = 50
OUTPUTS = {"env": "v(env)", "env_ref": "v(env_ref)", "difference": "v(env,env_ref)"}
COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")

# files in the run folder
CELLS = "noise_cells.spice"
LISTING_DECK = "bodies.sp"
# the listing that the restore writes
LISTING = "expanded.lis"
DECK = "run.sp"
# the outputs whose parts a study run writes, and their files
CONTRIBUTIONS = {"env": "parts_env.txt", "difference": "parts_difference.txt"}

# ngspice scales a behavioural source by tc1 and tc2 from 300.15 K, whatever
# the circuit's tnom, and the restore's dtemp moves that to the model's tnom
SOURCE_REFERENCE_C = 27.0

# body lines of the expanded listing
BODY = re.compile(r"(b\.(\S+)\.brbody)\s+(\S+)\s+(\S+)\s+i\s*=\s*(.*)", re.IGNORECASE)
OWN_VOLTAGE = re.compile(r"v\(\s*([^\s,()]+)\s*,\s*([^\s,()]+)\s*\)\s*/")
SETTING = re.compile(r"\s+\w+\s*=\s*\S+\s*$")
VOLTAGE = re.compile(r"\bv\([^()]*\)", re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "tanh": math.tanh, "exp": math.exp,
             "log": math.log, "min": min, "max": max}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
             ast.Pow: lambda a, b: a ** b}


class NoiseBenchError(conversion.NoiseError):
    pass


@dataclass(frozen=True)
class Injector:
    name: str
    body: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Measurement:
    spectra: dict
    injectors: list
    contributions: dict


# body values

def evaluate(expression):
    """Value of an ngspice expression of numbers, arithmetic and the
    functions that the kit's resistor bodies use."""
    shown = " ".join(expression.split())
    shown = shown if len(shown) <= 80 else shown[:77] + "..."
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise NoiseBenchError(f"cannot read the expression {shown!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in FUNCTIONS and not node.keywords:
            return FUNCTIONS[node.func.id.lower()](*(value(part) for part in node.args))
        raise NoiseBenchError(f"the expression {shown!r} holds {type(node).__name__} "
                              f"{ast.unparse(node)[:40]!r}, which the bench does not evaluate")

    try:
        result = value(tree)
    except (ArithmeticError, ValueError, TypeError) as error:
        raise NoiseBenchError(f"cannot evaluate {shown!r}: {error}") from None
    if not math.isfinite(result):
        raise NoiseBenchError(f"{shown!r} is not finite")
    return result


def body_ohms(listing):
    """Each res_xhigh_po body with its nodes and its value with every voltage
    at zero, before the temperature factor."""
    found = {}
    for line in listing.splitlines():
        card = xhigh_bodies.CARD.fullmatch(line)
        match = BODY.fullmatch(card.group(1).strip()) if card else None
        if match is None:
            continue
        name, path, first, second, rest = match.groups()
        name = name.lower()
        own = OWN_VOLTAGE.match(rest)
        if own is None or (own.group(1).lower(), own.group(2).lower()) != \
                (first.lower(), second.lower()):
            raise NoiseBenchError(f"{name} is not a current of v({first},{second}) over "
                                  "a resistance")
        expression = rest[own.end():]
        while SETTING.search(expression):
            expression = SETTING.sub("", expression)
        ohms = evaluate(VOLTAGE.sub("(0)", expression))
        if ohms <= 0:
            raise NoiseBenchError(f"{name} has {ohms:g} Ohm at zero volts")
        found[name] = (path.lower(), first.lower(), second.lower(), ohms)
    return found


def injectors(listing, temp):
    """A noise injector for every res_xhigh_po body of the listing.

    ngspice makes each body a behavioural source, which carries no noise, so a
    plain resistor of the body's value at the circuit temperature gives its
    thermal current, 4kT/R, to a current source across the body.
    """
    try:
        tc1, tc2, dtemp, names = xhigh_bodies.read(listing)
    except xhigh_bodies.ListingError as error:
        raise NoiseBenchError(str(error)) from None
    bodies = body_ohms(listing)
    if set(names) != set(bodies):
        raise NoiseBenchError("the listing's bodies and their resistance lines differ: "
                              + ", ".join(sorted(set(names) ^ set(bodies))))
    # The resistor takes the body's value at zero volts times the factor that
    # the restore gives the behavioural source. The few tens of mV across a
    # body move its value by far less than a percent.
    step = temp + dtemp - SOURCE_REFERENCE_C
    factor = 1 + tc1 * step + tc2 * step * step
    if factor <= 0:
        raise NoiseBenchError(f"the temperature factor at {temp:g} C is {factor:g}")
    return [Injector(f"Rinject{index}", name, *bodies[name][1:3], bodies[name][3] * factor)
            for index, name in enumerate(names)]


def injector_lines(found):
    lines = ["* noise of each res_xhigh_po body"]
    for injector in found:
        number = injector.name[len("Rinject"):]
        lines += [f"* {injector.body}",
                  f"{injector.name} inject{number} 0 {injector.ohms:.10g}",
                  f"Vinject{number} inject{number} 0 0",
                  f"Finject{number} {injector.first} {injector.second} Vinject{number} 1"]
    return lines


def contribution(injector):
    """Name of an injector's part in ngspice's noise plot."""
    return f"onoise_{injector.name.lower()}"


# decks

def template(path=TEMPLATE, root=ROOT):
    try:
        title, body = Path(path).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise NoiseBenchError(f"cannot read the testbench {path}: {error}") from None

    # signoff writes the project's root in place of $ROOT, and so does this
    body = body.replace("$ROOT", str(root))
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NoiseBenchError(f"{path} needs one .control section")
    return title, lines[:starts[0]], lines[starts[0]:ends[0]]


def analysis_lines(contributions=False):
    lines = ["", "* noise over the envelope band"]
    for name, output in OUTPUTS.items():
        summary = " 1" if contributions and name in CONTRIBUTIONS else ""
        lines += [f"noise {output} {SOURCE} dec {POINTS_PER_DECADE} {conversion.BAND_LOW:g} "
                  f"{conversion.BAND_HIGH:g}{summary}",
                  "setplot previous",
                  f"wrdata {name}.txt {' '.join(COLUMNS[1:])}"]
        if contributions and name in CONTRIBUTIONS:
            lines.append(f"wrdata {CONTRIBUTIONS[name]} all")
    return lines


def listing_deck(header, cells, path=TEMPLATE):
    # The restore of the template writes the expanded listing, and the run
    # stops there.
    title, network, control = template(path)
    return "\n".join([title, f".include {header}", f".include {cells}", *network, *control,
                      "quit", ".endc", ".end"]) + "\n"


def noise_deck(header, cells, found, contributions=False, path=TEMPLATE):
    title, network, control = template(path)
    return "\n".join([title, f".include {header}", f".include {cells}", *network,
                      *injector_lines(found), "", *control, *analysis_lines(contributions),
                      ".endc", ".end"]) + "\n"


# outputs

def read_table(path, columns=None):
    """Names and rows of a wrdata file, every row of finite numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseBenchError(f"no noise output: {error}") from None
    if not lines:
        raise NoiseBenchError(f"{path} is empty")
    names = lines[0].split()
    if columns is not None and tuple(names) != tuple(columns):
        raise NoiseBenchError(f"{path} does not start with the columns {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.split():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseBenchError(f"{path}, line {number}: not a number in "
                                  f"{line.strip()!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise NoiseBenchError(f"{path}, line {number}: not {len(names)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise NoiseBenchError(f"{path} holds {len(rows)} frequencies, too few for a band")
    return names, np.array(rows)


def read_spectrum(path):
    _, table = read_table(path, COLUMNS)
    try:
        return conversion.spectrum(table[:, 0], table[:, 1], table[:, 2])
    except conversion.NoiseError as error:
        raise NoiseBenchError(f"{path}: {error}") from None


def read_contributions(path):
    """Frequencies and each noise part at an output. With one scale the
    first column is the frequency, and a second copy of it is dropped."""
    names, table = read_table(path)
    if names[0] != "frequency":
        raise NoiseBenchError(f"{path} does not start with the frequency")
    columns = {name: table[:, index] for index, name in enumerate(names)
               if index > 0 and name != "frequency"}
    return table[:, 0], columns


# one run

def simulate(folder, deck):
    code, log = ngspice(folder, deck, NoiseBenchError)
    (folder / (Path(deck).stem + ".log")).write_text(log)
    failure = FAILURE.search(log)
    if code != 0 or failure:
        # the listing reader says why the restore found nothing to alter
        said = [line.strip() for line in log.splitlines() if line.startswith("xhigh_bodies.py:")]
        said += [failure.group(0).strip()] if failure else []
        raise NoiseBenchError(f"ngspice failed on {folder / deck}"
                              + (f" ({'; '.join(said)})" if said else ""))


def measure(folder, header, netlist, temp, injectors_on=True, contributions=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NoiseBenchError(f"cannot read the netlist: {error}") from None
    (folder / CELLS).write_text(anchor_includes(text, Path(netlist).parent))
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in [LISTING, *CONTRIBUTIONS.values(), *(f"{output}.txt" for output in OUTPUTS)]:
        (folder / name).unlink(missing_ok=True)

    # bodies
    found = []
    if injectors_on:
        (folder / LISTING_DECK).write_text(listing_deck(header, CELLS))
        simulate(folder, LISTING_DECK)
        try:
            listing = (folder / LISTING).read_text(errors="replace")
        except OSError as error:
            raise NoiseBenchError(f"no expanded listing: {error}") from None
        found = injectors(listing, temp)

    # noise
    (folder / DECK).write_text(noise_deck(header, CELLS, found, contributions))
    simulate(folder, DECK)
    spectra = {name: read_spectrum(folder / f"{name}.txt") for name in OUTPUTS}
    parts = {name: read_contributions(folder / path) for name, path in CONTRIBUTIONS.items()} \
        if contributions else {}
    return Measurement(spectra, found, parts)


def figure_lines(found, pair, injected):
    lines = [f"{name} = {value:.4g}" for name, value in found.items()]
    lines += [f"{name} = {value:.4g}"
              for name, value in conversion.source_figures(pair).items()]
    lines += [f"injected_bodies = {injected}", pair.note]
    return lines


def main(arguments=()):
    if arguments:
        print("usage: noise.py", file=sys.stderr)
        return 1
    try:
        folder, header, netlist, temp = (os.environ[name] for name in (
            "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"))
    except KeyError as missing:
        print(f"noise.py: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        temp = float(temp)
    except ValueError:
        print(f"noise.py: SIGNOFF_TEMP is {temp!r}, not a number", file=sys.stderr)
        return 1
    try:
        result = measure(folder, header, netlist, temp)
        found = conversion.figures(result.spectra)
        pair = conversion.sources(found)
    except SizingError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(found, pair, len(result.injectors))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
