import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# signoff runs this file as a script, so the project's root is put on the
# path for the run settings that it shares with the sizing code
sys.path.insert(0, str(ROOT))
from sizing.bias import FAILURE, SPICEINIT, anchor_includes, ngspice  # noqa: E402

CELL = "bias_generator"

# testbench of each cell
TEMPLATES = {"bias_generator": ROOT / "benches" / "bias_loop.sp",
             "envelope_detector": ROOT / "benches" / "bias_loop_block.sp"}

# nets of the break
DRIVE = "ctat_drive"
GATE = "ctat_gate"
BREAK = "loop_gate"
TWIN = "loop_twin"
NFET = "sky130_fd_pr__nfet_01v8"
SEPARATORS = "_/."

# files in the run folder
CELLS = "loop_cells.spice"
DECK = "run.sp"
DATA = "loop.txt"
COLUMNS = ("frequency", f"v({DRIVE})", f"v({DRIVE})", f"v({BREAK})", f"v({BREAK})")


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Margins:
    dc_gain_db: float
    unity_hz: float
    phase_margin_deg: float
    crossover_hz: float | None
    gain_margin_db: float | None


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def on_net(node, net):
    # An extracted netlist with RC names a net's other pieces NET__*.
    node = node.lower()
    return node == net or node.startswith(net + "__")


def split_device(line):
    tokens = line.split()
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    ends = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if ends < 3:
        return None
    return tokens[0], tokens[1:ends - 1], tokens[ends - 1], tokens[ends:]


def find_cell(lines, cell):
    words = [line.lower().split() for line in lines]
    starts = [i for i, word in enumerate(words) if word[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if words[end][:1] == [".ends"]:
            return starts[0], end
        if words[end][:1] == [".subckt"]:
            break
    raise LoopError(f"the definition of {cell} has no .ends of its own")


def defined_cells(lines):
    return {words[1].lower() for words in (line.split() for line in lines)
            if len(words) > 1 and words[0].lower() == ".subckt"}


def header_ports(line):
    header = line.split()
    ports = [token for token in header[2:] if "=" not in token and token.lower() != "params:"]
    return header, ports


def cell_nets(lines, cell):
    start, end = find_cell(lines, cell)
    nets = {port.lower() for port in header_ports(lines[start])[1]}
    for index in range(start + 1, end):
        device = split_device(lines[index])
        if device is not None:
            nets.update(node.lower() for node in device[1])
    return nets


def loop_prefix(nodes):
    """The prefix of the loop's nets if the device is the 1/1 nfet, else None.

    A flattened netlist names the generator's nets after its instance, such
    as xbias_ctat_drive, so the gate's net fixes the prefix and a drain or
    source must lie on the gate net of the same prefix.
    """
    match = re.fullmatch(rf"(.*){DRIVE}(?:__.*)?", nodes[1].lower())
    if match is None:
        return None
    prefix = match.group(1)
    if prefix and prefix[-1] not in SEPARATORS:
        return None
    if on_net(nodes[0], prefix + GATE) or on_net(nodes[2], prefix + GATE):
        return prefix
    return None


def search(lines, cell, cells, path=()):
    """Each 1/1 nfet of the loop under cell, as the lines of the instances that
    lead to it and its own line, each with its cell, and its nets' prefix."""
    if cell in (outer for outer, _ in path):
        raise LoopError(f"{cell} holds itself")
    start, end = find_cell(lines, cell)
    found = []
    for index in range(start + 1, end):
        device = split_device(lines[index])
        if device is None:
            continue
        name, nodes, model, _ = device
        here = path + ((cell, index),)
        if model.lower() == NFET and len(nodes) == 4:
            prefix = loop_prefix(nodes)
            if prefix is not None:
                found.append((here, prefix))
        elif name[0].lower() == "x" and model.lower() in cells:
            found += search(lines, model.lower(), cells, here)
    return found


def instance_path(lines, path):
    return ".".join(split_device(lines[index])[0] for _, index in path)


def add_ports(lines, cell, nets):
    start, _ = find_cell(lines, cell)
    header, ports = header_ports(lines[start])
    taken = {port.lower() for port in ports}
    for net in nets:
        if net in taken:
            raise LoopError(f"{cell} already has a port {net}")
    lines[start] = " ".join(header[:2] + ports + list(nets) + header[2 + len(ports):])


def reroute(text, cell=CELL):
    """The netlist with the 1/1 nfet's gate on a new port, and its twin.

    The nfet is found by its nets, drain or source on ctat_gate and gate on
    ctat_drive, since an extracted netlist renumbers the devices. It may lie in
    cell itself, flat, or in a subcircuit below it, whose instances then pass
    ctat_drive, ctat_gate and loop_gate up to ports of cell.
    """
    lines = logical_lines(text)
    found = search(lines, cell, defined_cells(lines))
    if len(found) != 1:
        names = ", ".join(instance_path(lines, path) for path, _ in found) or "none"
        raise LoopError(f"{cell} needs one {NFET} from {GATE} with its gate on {DRIVE}, "
                        f"found {names}")
    path, prefix = found[0]

    # the break in the nfet's own cell
    inner, index = path[-1]
    if BREAK in cell_nets(lines, inner):
        raise LoopError(f"{inner} already has a net {BREAK}")
    name, nodes, model, parameters = split_device(lines[index])
    lines[index] = " ".join([name, nodes[0], BREAK, nodes[2], nodes[3], model, *parameters])
    add_ports(lines, inner, [prefix + DRIVE, prefix + GATE, BREAK])

    # the cells above it
    for outer, instance in reversed(path[:-1]):
        for net in (DRIVE, GATE, BREAK):
            if net in cell_nets(lines, outer):
                raise LoopError(f"{outer} already has a net {net}")
        device = split_device(lines[instance])
        lines[instance] = " ".join([device[0], *device[1], DRIVE, GATE, BREAK, device[2],
                                    *device[3]])
        add_ports(lines, outer, [DRIVE, GATE, BREAK])

    # twin
    drain_first = on_net(nodes[0], prefix + GATE)
    twin_nodes = ["drain", "gate", "source", "body"] if drain_first \
        else ["source", "gate", "drain", "body"]
    twin = [f".subckt {TWIN} drain gate source body",
            " ".join([name, *twin_nodes, model, *parameters]), f".ends {TWIN}"]
    return "\n".join(lines + twin) + "\n", instance_path(lines, path)


def deck(header, cells, template=TEMPLATES[CELL], root=ROOT):
    try:
        title, body = Path(template).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read the testbench {template}: {error}") from None

    # signoff writes the project's root in place of $ROOT, and so does this
    body = body.replace("$ROOT", str(root))
    return "\n".join([title, f".include {header}", f".include {cells}", body])


# ac output

def read_ac(path):
    """Frequencies and the complex response at ctat_drive over the gate drive."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"no ac output: {error}") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise LoopError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise LoopError(f"{path}, line {number}: {line.strip()!r} is not five finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise LoopError(f"{path} holds {len(rows)} frequencies, too few for a crossing")
    table = np.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path} has frequencies that are not positive and rising")
    gate = table[:, 3] + 1j * table[:, 4]
    if np.any(gate == 0):
        raise LoopError(f"{path} has no drive at the gate at some frequency")
    return frequency, (table[:, 1] + 1j * table[:, 2]) / gate


# margins

def crossings(log_frequency, values, level):
    """Where values reach level, as the log frequency, the point before and the
    share of the step after it."""
    found = []
    for i in range(len(values) - 1):
        before, after = values[i] - level, values[i + 1] - level
        if before == 0:
            share = 0.0
        elif after != 0 and (before > 0) != (after > 0):
            share = before / (before - after)
        else:
            continue
        step = log_frequency[i + 1] - log_frequency[i]
        found.append((log_frequency[i] + share * step, i, share))
    return found


def margins(frequency, response):
    """Phase and gain margin of the loop whose response at the break is given.

    The loop inverts, so the loop gain is minus the response. Where the gain
    crosses unity more than once, or the phase passes -180 degrees more than
    once, the smallest margin counts.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1 or frequency.size < 2:
        raise LoopError("frequencies and response differ in length or hold too few points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise LoopError("a frequency or a response is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies are not positive and rising")
    if np.any(response == 0):
        raise LoopError("the response is zero at some frequency")

    loop = -response
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    log_frequency = np.log10(frequency)
    if abs(phase_deg[0]) >= 90:
        raise LoopError(f"the loop does not invert at {frequency[0]:g} Hz "
                        f"(loop phase {phase_deg[0]:.1f} degrees)")
    if gain_db[0] <= 0:
        raise LoopError(f"the loop gain is {gain_db[0]:.1f} dB at {frequency[0]:g} Hz, "
                        "below unity")
    if gain_db[-1] >= 0:
        raise LoopError(f"the loop gain is still {gain_db[-1]:.1f} dB at {frequency[-1]:g} Hz")

    # unity gain
    unity = []
    for log_f, i, share in crossings(log_frequency, gain_db, 0.0):
        phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
        unity.append((180 + phase, 10 ** log_f))
    phase_margin, unity_hz = min(unity)

    # phase crossover, every odd multiple of 180 degrees
    crossover = []
    lowest = math.floor((phase_deg.min() - 180) / 360)
    highest = math.ceil((phase_deg.max() - 180) / 360)
    for turn in range(lowest, highest + 1):
        for log_f, i, share in crossings(log_frequency, phase_deg, 180 + 360 * turn):
            gain = gain_db[i] + share * (gain_db[i + 1] - gain_db[i])
            crossover.append((-gain, 10 ** log_f))
    gain_margin, crossover_hz = min(crossover) if crossover else (None, None)
    return Margins(float(gain_db[0]), float(unity_hz), float(phase_margin),
                   None if crossover_hz is None else float(crossover_hz),
                   None if gain_margin is None else float(gain_margin))


def figure_lines(result):
    lines = [f"dc_gain_db = {result.dc_gain_db:.4g}",
             f"unity_khz = {result.unity_hz / 1e3:.4g}",
             f"phase_margin_deg = {result.phase_margin_deg:.4g}"]
    if result.gain_margin_db is None:
        lines.append("the phase does not reach -180 degrees in the sweep, no gain margin")
    else:
        lines += [f"crossover_khz = {result.crossover_hz / 1e3:.4g}",
                  f"gain_margin_db = {result.gain_margin_db:.4g}"]
    return lines


# one run

def run(folder, header, netlist, cell=CELL):
    folder = Path(folder)
    if cell not in TEMPLATES:
        raise LoopError(f"no loop testbench for the cell {cell}")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LoopError(f"cannot read the netlist: {error}") from None
    cells, moved = reroute(anchor_includes(text, Path(netlist).parent), cell)
    (folder / CELLS).write_text(cells)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK).write_text(deck(header, CELLS, TEMPLATES[cell]))
    (folder / DATA).unlink(missing_ok=True)
    code, log = ngspice(folder, DECK, LoopError)
    (folder / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if code != 0 or failure:
        said = f" ({failure.group(0).strip()})" if failure else ""
        raise LoopError(f"ngspice failed on {folder / DECK}{said}")
    return moved, margins(*read_ac(folder / DATA))


def main(arguments=()):
    if len(arguments) > 1:
        print("usage: bias_loop.py [CELL]", file=sys.stderr)
        return 1
    cell = arguments[0] if arguments else CELL
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"bias_loop.py: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        moved, result = run(folder, header, netlist, cell)
    except LoopError as error:
        print(f"bias_loop.py: {error}", file=sys.stderr)
        return 1
    print(f"loop broken at the gate of {moved}")
    print("\n".join(figure_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
