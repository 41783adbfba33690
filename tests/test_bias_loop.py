import importlib.util
import math
import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing import bias

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
AC_CASE = CASES / "bias_loop_ac.txt"
EXTRACTED_CASE = CASES / "bias_loop_extracted.spice"
BLOCK_FLAT_CASE = CASES / "bias_loop_block_flat.spice"
BLOCK = "envelope_detector"
CONFIG = ROOT / "signoff" / "wake.toml"

# 100 points a decade, as fine as the interpolation needs for 0.01 degrees
POINTS_PER_DECADE = 100
PHASE_TOLERANCE = 0.01
GAIN_TOLERANCE = 0.01

# three equal poles at 10 kHz and a loop gain of 4, the committed ac case
# Unity gain falls where (1 + x^2)^1.5 = 4, x = sqrt(4^(2/3) - 1) = 1.23282,
# so the phase is -3 atan(x) = -152.858 degrees. The phase is -180 degrees
# at x = tan(60 degrees) = sqrt(3), where the gain is 4 / 8.
CASE_POLE = 1e4
CASE_PHASE_MARGIN = 27.1416
CASE_UNITY_HZ = 12328.19
CASE_CROSSOVER_HZ = 17320.51
CASE_GAIN_MARGIN = 6.0206
CASE_DC_GAIN = 12.0399
# The case holds 50 points a decade, so its crossings read this close.
CASE_PHASE_TOLERANCE = 0.05


def load_bench():
    spec = importlib.util.spec_from_file_location("bias_loop", ROOT / "benches" / "bias_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_bench()


def sweep(start, stop):
    decades = round(math.log10(stop / start))
    return np.logspace(math.log10(start), math.log10(stop), decades * POINTS_PER_DECADE + 1)


def two_poles(unity_hz, first=100.0, second=1e5):
    """Response at the break of a loop with two poles and unity gain at unity_hz."""
    frequency = sweep(1.0, 1e9)
    gain = math.hypot(1, unity_hz / first) * math.hypot(1, unity_hz / second)
    return frequency, -gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def shaped(gain_knots, gains_db, phase_knots, phases_deg, start=1.0, stop=1e6):
    """Response whose gain and phase run straight in log frequency between knots."""
    frequency = sweep(start, stop)
    position = np.log10(frequency)
    gain = 10 ** (np.interp(position, gain_knots, gains_db) / 20)
    phase = np.radians(np.interp(position, phase_knots, phases_deg))
    return frequency, -gain * np.exp(1j * phase)


def row_minimum(figure="loop.phase_margin_deg"):
    rows = tomllib.loads(CONFIG.read_text()).get("spec", [])
    found = [row for row in rows if row.get("figure") == figure]
    assert len(found) == 1, f"signoff/wake.toml needs one row on {figure}"
    return found[0]["min"]


def block_schematic():
    # both cells, as signoff hands the block's schematic to a bench
    return "".join((ROOT / "spice" / name).read_text()
                   for name in ("bias_generator.spice", "envelope_detector.spice"))


# margins of known loops

def test_two_poles_with_unity_gain_at_the_second_pole():
    # 180 - atan(1000) - 45 degrees
    result = loop.margins(*two_poles(1e5))
    assert result.phase_margin_deg == pytest.approx(45.0573, abs=PHASE_TOLERANCE)
    assert result.unity_hz == pytest.approx(1e5, rel=1e-4)
    assert result.gain_margin_db is None and result.crossover_hz is None


@pytest.mark.parametrize(("unity_hz", "margin", "passes"), [
    pytest.param(1e5, 45.0573, True, id="just-inside"),
    # 180 - atan(1010) - atan(1.01) degrees
    pytest.param(1.01e5, 44.7717, False, id="just-past")])
def test_margin_against_the_row(unity_hz, margin, passes):
    limit = row_minimum()
    assert limit == row_minimum("loop_block.phase_margin_deg") == bias.PHASE_MARGIN_MIN == 45
    result = loop.margins(*two_poles(unity_hz))
    assert result.phase_margin_deg == pytest.approx(margin, abs=PHASE_TOLERANCE)
    assert (result.phase_margin_deg >= limit) is passes


def test_three_poles_give_both_margins():
    frequency = sweep(1.0, 1e8)
    result = loop.margins(frequency, -4 / (1 + 1j * frequency / CASE_POLE) ** 3)
    assert result.phase_margin_deg == pytest.approx(CASE_PHASE_MARGIN, abs=PHASE_TOLERANCE)
    assert result.unity_hz == pytest.approx(CASE_UNITY_HZ, rel=1e-3)
    assert result.gain_margin_db == pytest.approx(CASE_GAIN_MARGIN, abs=GAIN_TOLERANCE)
    assert result.crossover_hz == pytest.approx(CASE_CROSSOVER_HZ, rel=1e-3)


# unity gain at 10^1.6, 10^2.5 and 10^3.5 Hz
UNITY_KNOTS = (0, 2, 3, 4, 6)
UNITY_GAINS = (40, -10, 10, -10, -40)


@pytest.mark.parametrize("phases", [
    pytest.param((0, -90, -140, -110, -100, -170), id="worse-first"),
    pytest.param((0, -90, -100, -110, -140, -170), id="worse-last")])
def test_worst_unity_crossing_counts(phases):
    # margins of 40, 70 and 80 degrees in one order or the other
    frequency, response = shaped(UNITY_KNOTS, UNITY_GAINS, (0, 1, 1.6, 2.5, 3.5, 6), phases)
    result = loop.margins(frequency, response)
    assert result.phase_margin_deg == pytest.approx(40, abs=PHASE_TOLERANCE)
    assert result.unity_hz == pytest.approx(10 ** (1.6 if phases[2] == -140 else 3.5), rel=1e-3)


# phase at -180 degrees at 10^2 and 10^4 Hz
CROSSOVER_KNOTS = (0, 1, 2, 3, 4, 5, 6)
CROSSOVER_PHASES = (0, -90, -180, -270, -180, -90, -90)


@pytest.mark.parametrize("gains", [
    pytest.param((30, 10, -4, -8, -12, -30, -40), id="worse-first"),
    pytest.param((30, 10, -12, -8, -4, -30, -40), id="worse-last")])
def test_worst_phase_crossover_counts(gains):
    frequency, response = shaped(CROSSOVER_KNOTS, gains, CROSSOVER_KNOTS, CROSSOVER_PHASES)
    result = loop.margins(frequency, response)
    assert result.gain_margin_db == pytest.approx(4, abs=GAIN_TOLERANCE)
    assert result.crossover_hz == pytest.approx(100 if gains[2] == -4 else 1e4, rel=1e-3)


@pytest.mark.parametrize(("frequency", "response", "message"), [
    pytest.param(np.logspace(0, 6, 61), -0.5 / (1 + 1j * np.logspace(0, 6, 61)), "below unity",
                 id="never-above-unity"),
    pytest.param(np.logspace(0, 6, 61), -1e3 * np.ones(61, dtype=complex), "still",
                 id="never-below-unity"),
    pytest.param(np.logspace(0, 6, 61), 1e3 / (1 + 1j * np.logspace(0, 6, 61)), "does not invert",
                 id="no-inversion"),
    pytest.param(np.logspace(0, 6, 61), np.ones(60, dtype=complex), "length",
                 id="lengths-differ"),
    pytest.param(np.logspace(0, 6, 61)[::-1], -1e3 / (1 + 1j * np.logspace(0, 6, 61)),
                 "rising", id="falling-frequency"),
    pytest.param(np.logspace(0, 6, 61), np.full(61, complex(math.nan, 0)), "finite",
                 id="not-finite")])
def test_unmeasurable_loop_fails(frequency, response, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.margins(frequency, response)


# ac output

def test_ac_case_is_read():
    result = loop.margins(*loop.read_ac(AC_CASE))
    assert result.dc_gain_db == pytest.approx(CASE_DC_GAIN, abs=GAIN_TOLERANCE)
    assert result.phase_margin_deg == pytest.approx(CASE_PHASE_MARGIN, abs=CASE_PHASE_TOLERANCE)
    assert result.gain_margin_db == pytest.approx(CASE_GAIN_MARGIN, abs=GAIN_TOLERANCE)
    assert result.unity_hz == pytest.approx(CASE_UNITY_HZ, rel=1e-3)
    assert result.crossover_hz == pytest.approx(CASE_CROSSOVER_HZ, rel=1e-3)


def garble(text, kind):
    lines = text.splitlines()
    if kind == "empty":
        return ""
    if kind == "header-only":
        return lines[0] + "\n"
    if kind == "other-columns":
        return lines[0].replace("v(loop_gate)", "v(ctat_gate)") + "\n" + "\n".join(lines[1:])
    if kind == "number-garbled":
        lines[50] = lines[50].replace("e+0", "e+O", 1)
    elif kind == "number-nan":
        lines[50] = " ".join(lines[50].split()[:-1] + ["nan"])
    elif kind == "column-missing":
        lines[50] = " ".join(lines[50].split()[:-1])
    elif kind == "frequency-repeated":
        lines[51] = lines[50]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["empty", "header-only", "other-columns", "number-garbled",
                                  "number-nan", "column-missing", "frequency-repeated"])
def test_garbled_ac_output_fails(tmp_path, kind):
    path = tmp_path / "loop.txt"
    path.write_text(garble(AC_CASE.read_text(), kind))
    with pytest.raises(loop.LoopError):
        loop.read_ac(path)


def test_missing_ac_output_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no ac output"):
        loop.read_ac(tmp_path / "loop.txt")


# the break in the netlist

def test_schematic_is_broken_at_the_gain_nfet():
    text = (ROOT / "spice" / "bias_generator.spice").read_text()
    broken, moved = loop.reroute(text)
    assert moved == "Xctat_gain"
    before = text.splitlines()
    after = broken.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [
        (".subckt bias_generator vdd vss vg1 sink_gate env_ref",
         ".subckt bias_generator vdd vss vg1 sink_gate env_ref ctat_drive ctat_gate loop_gate"),
        ("Xctat_gain ctat_gate ctat_drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=1",
         "Xctat_gain ctat_gate loop_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1")]
    assert after[len(before):] == [
        ".subckt loop_twin drain gate source body",
        "Xctat_gain drain gate source body sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends loop_twin"]


def test_extracted_netlist_is_broken_by_nets():
    broken, moved = loop.reroute(EXTRACTED_CASE.read_text())
    assert moved == "X1"
    lines = broken.splitlines()
    assert "X1 vss loop_gate ctat_gate vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 " \
           "ps=2.58 w=1 l=1" in lines
    assert "X1 source gate drain body sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 " \
           "ps=2.58 w=1 l=1" in lines


@pytest.mark.parametrize(("old", "new", "message"), [
    pytest.param("X1 vss ctat_drive__2", "X1 vss ptat_gate", "found none", id="no-gain-nfet"),
    pytest.param("R0 ", "X6 vss ctat_drive ctat_gate vss sky130_fd_pr__nfet_01v8 w=1 l=1\nR0 ",
                 "found X1, X6", id="two-gain-nfets"),
    pytest.param(".subckt bias_generator", ".subckt other_cell", "0 definitions",
                 id="no-cell"),
    pytest.param(".ends", "", "no .ends", id="no-ends"),
    pytest.param("X5 ctat_top", "X5 loop_gate", "already has a net loop_gate",
                 id="break-net-taken"),
    pytest.param("env_ref\n", "env_ref ctat_drive\n", "already has a port", id="port-taken")])
def test_netlist_without_one_break_fails(old, new, message):
    text = EXTRACTED_CASE.read_text()
    assert old in text
    with pytest.raises(loop.LoopError, match=message):
        loop.reroute(text.replace(old, new, 1))


# the break in the block

def test_block_is_broken_through_the_generator_instance():
    text = block_schematic()
    broken, moved = loop.reroute(text, BLOCK)
    assert moved == "Xbias.Xctat_gain"
    changed = [(old, new) for old, new in zip(text.splitlines(), broken.splitlines())
               if old != new]
    assert changed == [
        (".subckt bias_generator vdd vss vg1 sink_gate env_ref",
         ".subckt bias_generator vdd vss vg1 sink_gate env_ref ctat_drive ctat_gate loop_gate"),
        ("Xctat_gain ctat_gate ctat_drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=1",
         "Xctat_gain ctat_gate loop_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
        (".subckt envelope_detector vdd vdd_det vss rf_in env env_ref",
         ".subckt envelope_detector vdd vdd_det vss rf_in env env_ref ctat_drive ctat_gate "
         "loop_gate"),
        ("Xbias vdd vss vg1 sink_gate env_ref bias_generator",
         "Xbias vdd vss vg1 sink_gate env_ref ctat_drive ctat_gate loop_gate bias_generator")]


def test_flat_block_is_broken_by_its_prefixed_nets():
    broken, moved = loop.reroute(BLOCK_FLAT_CASE.read_text(), BLOCK)
    assert moved == "X1"
    lines = broken.splitlines()
    assert ".subckt envelope_detector vdd vdd_det vss rf_in env env_ref xbias_ctat_drive " \
           "xbias_ctat_gate loop_gate" in lines
    assert "X1 vss loop_gate xbias_ctat_gate vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 " \
           "as=0.29 ps=2.58 w=1 l=1" in lines
    assert "X1 source gate drain body sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 " \
           "ps=2.58 w=1 l=1" in lines


@pytest.mark.parametrize(("old", "new", "message"), [
    pytest.param("Xbias vdd vss vg1 sink_gate env_ref bias_generator\n",
                 "Xbias vdd vss vg1 sink_gate env_ref bias_generator\n"
                 "Xbias2 vdd vss vg1_2 sink_gate_2 env_ref_2 bias_generator\n",
                 "found Xbias.Xctat_gain, Xbias2.Xctat_gain", id="two-generators"),
    pytest.param(".subckt bias_generator", ".subckt other_generator", "found none",
                 id="generator-not-defined"),
    pytest.param("Xrb0 vg1 rb_1 ", "Xrb0 vg1 ctat_drive ", "envelope_detector already has a net "
                 "ctat_drive", id="drive-net-taken"),
    pytest.param("Xcr_lower0 env_ref ", "Xcr_lower0 loop_gate ", "envelope_detector already has a net "
                 "loop_gate", id="break-net-taken"),
    pytest.param("Xbias vdd vss vg1 sink_gate env_ref bias_generator\n",
                 "Xbias vdd vss vg1 sink_gate env_ref bias_generator\n"
                 "Xself vdd vdd_det vss rf_in env env_ref envelope_detector\n",
                 "holds itself", id="cell-holds-itself")])
def test_block_without_one_break_fails(old, new, message):
    text = block_schematic()
    assert old in text
    with pytest.raises(loop.LoopError, match=message):
        loop.reroute(text.replace(old, new, 1), BLOCK)


@pytest.mark.parametrize(("old", "new", "message"), [
    pytest.param("X1 vss xbias_ctat_drive__2", "X1 vss xbias_ptat_gate", "found none",
                 id="no-gain-nfet"),
    pytest.param("R0 ", "X8 vss xbias_ctat_drive xbias_ctat_gate vss sky130_fd_pr__nfet_01v8 "
                 "w=1 l=1\nR0 ", "found X1, X8", id="two-gain-nfets"),
    pytest.param("xbias_ctat_drive__2 xbias_ctat_gate vss", "xbias_ctat_drive__2 "
                 "xother_ctat_gate vss", "found none", id="prefixes-differ"),
    pytest.param("xbias_", "xbias", "found none", id="prefix-without-separator"),
    pytest.param("env_ref\n", "env_ref xbias_ctat_gate\n", "already has a port",
                 id="port-taken")])
def test_flat_block_without_one_break_fails(old, new, message):
    text = BLOCK_FLAT_CASE.read_text()
    assert old in text
    changed = text.replace(old, new) if old == "xbias_" else text.replace(old, new, 1)
    with pytest.raises(loop.LoopError, match=message):
        loop.reroute(changed, BLOCK)


# runs of the bench

def needs_tools():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the loop bench needs ngspice on the PATH and PDK_ROOT")


def test_bench_fails_without_its_variables(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_fails_for_a_cell_without_a_testbench(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert loop.main(["other_cell"]) == 1
    assert "no loop testbench for the cell other_cell" in capsys.readouterr().err


def test_bench_takes_one_cell(capsys):
    assert loop.main([BLOCK, "bias_generator"]) == 1
    assert "usage" in capsys.readouterr().err


def test_netlist_holds_its_margin(tmp_path):
    needs_tools()
    _, found = bias.loop_run(bias.corners()["ss_cold"], tmp_path)
    assert found["phase_margin_deg"] >= bias.PHASE_MARGIN_MIN


def test_lost_margin_is_caught(tmp_path):
    # attempt 2, a bare Miller capacitor on a single sense unit
    needs_tools()
    netlist = bias.attempt_netlist("attempt_2", tmp_path / "copy")
    _, found = bias.loop_run(bias.corners()["ss_cold"], tmp_path / "loop", netlist)
    assert found["phase_margin_deg"] < bias.PHASE_MARGIN_MIN


def test_block_holds_its_margin(tmp_path):
    needs_tools()
    netlist = bias.block_netlist(tmp_path / "cells")
    _, found = bias.loop_run(bias.corners()["ss_cold"], tmp_path / "loop", netlist, cell=BLOCK)
    assert found["phase_margin_deg"] >= bias.PHASE_MARGIN_MIN


def test_includes_follow_the_netlist(tmp_path):
    # the run deck lies in another folder than the netlist it copies
    text = ".include ../sizing/sizes.spice\n.include /kit/models.spice\n"
    assert loop.anchor_includes(text, tmp_path / "spice") == \
        f".include {tmp_path / 'sizing' / 'sizes.spice'}\n.include /kit/models.spice\n"
