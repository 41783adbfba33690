import re

import pytest

from symbol_netlist import (SUBCIRCUIT, VIEWS, SymbolError, netlist_misses, netlist_symbol,
                            read_netlist, subcircuit_ports, symbol_misses)

PORTS = subcircuit_ports(SUBCIRCUIT.read_text())
SYMBOL = VIEWS / "envelope_detector.sym"
PIN = re.compile(r"^B 5 (?P<box>[-0-9. ]+) \{name=(?P<name>\w+) ")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_symbol(tmp_path_factory.mktemp("symbol"))


def edited_views(folder, edit):
    views = folder / "views"
    views.mkdir()
    lines = SYMBOL.read_text().splitlines()
    pins = {PIN.match(line)["name"]: index for index, line in enumerate(lines) if PIN.match(line)}
    edit(lines, pins)
    (views / SYMBOL.name).write_text("\n".join(lines) + "\n")
    return views


# the symbol as drawn

def test_symbol_follows_the_subcircuit(tmp_path):
    assert symbol_misses(tmp_path) == []


def test_netlist_calls_the_block_once(netlist):
    calls = [line for line in netlist.splitlines() if line.startswith("X1 ")]
    assert calls == ["X1 " + " ".join(PORTS) + " envelope_detector"], netlist


# planted faults in a copy of the symbol

def swap_positions(first, second):
    def edit(lines, pins):
        a, b = pins[first], pins[second]
        box_a, box_b = PIN.match(lines[a])["box"], PIN.match(lines[b])["box"]
        lines[a] = lines[a].replace(box_a, box_b, 1)
        lines[b] = lines[b].replace(box_b, box_a, 1)
    return edit


def swap_names(first, second):
    def edit(lines, pins):
        a, b = pins[first], pins[second]
        lines[a] = lines[a].replace(f"name={first} ", f"name={second} ")
        lines[b] = lines[b].replace(f"name={second} ", f"name={first} ")
    return edit


def swap_order(first, second):
    def edit(lines, pins):
        a, b = pins[first], pins[second]
        lines[a], lines[b] = lines[b], lines[a]
    return edit


def delete_pin(name):
    def edit(lines, pins):
        del lines[pins[name]]
    return edit


@pytest.mark.parametrize("edit, misses", [
    (swap_positions("vdd", "vdd_det"), ["X1 swaps vdd and vdd_det"]),
    (swap_positions("env", "env_ref"), ["X1 swaps env and env_ref"]),
    (swap_names("vdd", "vss"), ["the symbol swaps vdd and vss"]),
    (swap_order("env", "env_ref"), ["X1 swaps env and env_ref", "the symbol swaps env and env_ref"]),
    (delete_pin("vdd_det"), ["X1 has 5 pins, envelope_detector has 6 ports",
                             "the symbol has 5 pins, envelope_detector has 6 ports"]),
], ids=["positions-supplies", "positions-outputs", "names", "order", "deleted"])
def test_edited_symbol_fails(tmp_path, edit, misses):
    views = edited_views(tmp_path, edit)
    assert symbol_misses(tmp_path, views=views) == misses


# netlists that cannot be checked

def test_netlist_without_the_call_fails(netlist):
    without = "\n".join(line for line in netlist.splitlines() if not line.startswith("X1 "))
    with pytest.raises(SymbolError, match="the netlist holds no call of X1"):
        netlist_misses(without, PORTS)


def test_call_of_another_cell_fails(netlist):
    other = netlist.replace(" envelope_detector\n", " bias_generator\n", 1)
    assert netlist_misses(other, PORTS) == ["X1 calls bias_generator, not envelope_detector"]


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:text.index("X1 ") + 12], "does not end in .end"),
    (lambda text: re.sub(r"^X1 .*$", "X1", text, flags=re.M), "the call of X1 names no subcircuit"),
    (lambda text: re.sub(r"^\.subckt envelope_detector .*\n", "", text, flags=re.M),
     "no .subckt envelope_detector line with the symbol's pins"),
], ids=["cut-short", "bare-call", "no-subckt"])
def test_garbled_netlist_fails(netlist, cut, message):
    with pytest.raises(SymbolError, match=re.escape(message)):
        netlist_misses(cut(netlist), PORTS)


@pytest.mark.parametrize("content, message", [
    (b"\x89PNG\r\n\x1a\n\xff\xfe\x00", "is not text"),
    (b"\n \n", "xschem wrote an empty netlist"),
], ids=["binary", "empty"])
def test_unreadable_netlist_fails(tmp_path, content, message):
    path = tmp_path / "envelope_detector_symbol.spice"
    path.write_bytes(content)
    with pytest.raises(SymbolError, match=message):
        read_netlist(path)


# the tool

def test_missing_xschem_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SymbolError, match="xschem is not on the PATH"):
        netlist_symbol(tmp_path)


# A stand-in xschem that writes nothing must not let the check pass.
@pytest.mark.parametrize("status, message", [
    (0, "xschem wrote no netlist"),
    (3, "xschem exited with 3"),
])
def test_silent_xschem_fails(tmp_path, monkeypatch, status, message):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "xschem"
    stand_in.write_text(f"#!/bin/sh\nexit {status}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    with pytest.raises(SymbolError, match=message):
        netlist_symbol(tmp_path)
