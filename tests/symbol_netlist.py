import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
SUBCIRCUIT = ROOT / "spice" / "envelope_detector.spice"
CASE = ROOT / "tests" / "cases" / "envelope_detector_symbol.sch"
CELL = "envelope_detector"
INSTANCE = "X1"
NETLIST = "envelope_detector_symbol.spice"
TIMEOUT_S = 120


class SymbolError(ValueError):
    pass


def spice_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text, cell=CELL):
    """Ports of the first .subckt line of cell, in order."""
    for line in spice_lines(text):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            return [word for word in words[2:] if "=" not in word and word != "params:"]
    raise SymbolError(f"no .subckt {cell} line")


def order_misses(found, ports, what, cell=CELL):
    if len(found) != len(ports):
        return [f"{what} has {len(found)} pins, {cell} has {len(ports)} ports"]
    wrong = [index for index, (net, port) in enumerate(zip(found, ports)) if net != port]
    if len(wrong) == 2:
        first, second = (ports[index] for index in wrong)
        if sorted(found[index] for index in wrong) == sorted((first, second)):
            return [f"{what} swaps {first} and {second}"]
    return [f"{what} has {found[index]} where {cell} has {ports[index]}" for index in wrong]


def netlist_misses(netlist, ports, instance=INSTANCE, cell=CELL):
    """How the call of instance and the symbol's own .subckt line stray from ports.

    The case puts every pin on a net of its port's name, so that the call
    carries the ports' names in the symbol's pin order.
    """
    lines = spice_lines(netlist)
    if not any(line.strip().lower() == ".end" for line in lines):
        raise SymbolError("the netlist does not end in .end, it is cut short or not xschem's")
    calls = [line.split() for line in lines if line.split()[:1] == [instance]]
    if not calls:
        raise SymbolError(f"the netlist holds no call of {instance}")
    if len(calls) > 1:
        raise SymbolError(f"the netlist holds {len(calls)} calls of {instance}")
    if len(calls[0]) < 2:
        raise SymbolError(f"the call of {instance} names no subcircuit")
    *nets, called = calls[0][1:]
    if called.lower() != cell:
        return [f"{instance} calls {called}, not {cell}"]

    # xschem finds no schematic behind the symbol and writes an empty
    # .subckt with the symbol's pin names, which shows a swap of two names
    # that leaves the call as it was
    misses = order_misses([net.lower() for net in nets], ports, instance, cell)
    try:
        pins = subcircuit_ports(netlist, cell)
    except SymbolError:
        raise SymbolError(f"the netlist holds no .subckt {cell} line with the symbol's pins") from None
    return misses + order_misses(pins, ports, "the symbol", cell)


def netlist_symbol(folder, views=VIEWS, case=CASE):
    """Netlist the case with xschem in batch mode in folder and return the netlist."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SymbolError("xschem is not on the PATH")
    folder = Path(folder)
    home = folder / "home"
    home.mkdir(exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH {{{views}:{Path(case).parent}}}\n"
                      "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)

    # xschem reads and writes under HOME/.xschem, so the run gets a HOME of
    # its own and neither a user's set-up nor an empty HOME in CI reaches it
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
               "-o", str(folder), "-N", NETLIST, str(case)]
    try:
        completed = subprocess.run(
            command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            errors="replace", timeout=TIMEOUT_S, env={**os.environ, "HOME": str(home)})
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem ran longer than {TIMEOUT_S} s on {case}") from None
    transcript = f"{' '.join(command)}\n{completed.stdout[-2000:]}{completed.stderr[-2000:]}"

    # xschem exits with 10 when its netlister finds an undriven input, so
    # the case drives rf_in from an ipin rather than a bare label
    if completed.returncode != 0:
        raise SymbolError(f"xschem exited with {completed.returncode}\n{transcript}")
    return read_netlist(netlist, transcript)


def read_netlist(netlist, transcript=""):
    if not netlist.is_file():
        raise SymbolError(f"xschem wrote no netlist {netlist}\n{transcript}")
    try:
        text = netlist.read_text()
    except UnicodeDecodeError:
        raise SymbolError(f"the netlist {netlist} is not text") from None
    if not text.strip():
        raise SymbolError(f"xschem wrote an empty netlist {netlist}\n{transcript}")
    return text


def symbol_misses(folder, views=VIEWS, case=CASE, subcircuit=SUBCIRCUIT):
    ports = subcircuit_ports(Path(subcircuit).read_text())
    return netlist_misses(netlist_symbol(folder, views, case), ports)
