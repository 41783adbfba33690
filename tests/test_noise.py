import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sizing import bias
from sizing import noise
from sizing.targets import BOLTZMANN, read_limits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ENV_CASE = CASES / "noise_env.txt"
SEGMENT_CASE = CASES / "noise_segment.lis"
WITHOUT_BODIES = CASES / "noise_without_bodies.spice"
CONFIG = ROOT / "signoff" / "wake.toml"
SCHEMATICS = (ROOT / "spice" / "bias_generator.spice", ROOT / "spice" / "envelope_detector.spice")

POINTS_PER_DECADE = 50

# one 0.35 x 50 um segment at tt, as the case's body line gives it with every
# voltage at zero, and the model's tc1 and tc2 with the restore's dtemp of 2 C
SEGMENT_OHMS = 368360.1817430814
TC1 = -2.47e-3
TC2 = 2.7e-6

# A factor of sqrt(2) in a density is 41%.
HAND_TOLERANCE = 0.005
INJECTOR_TOLERANCE = 0.03
SPECTRUM_TOLERANCE = 0.05

# The heads of a segment, two plain resistors of 112 Ohm, are all that
# ngspice's .noise sees without the injector.
BARE_SEGMENT_MAX = 3e-9

# held source of the spectrum test, and the periodogram's segments
HELD_DENSITY = 150e-9
HELD_SEED = 7
SAMPLE_STEP = 10e-9
SEGMENT_SAMPLES = 4096
SEGMENTS = 32
SPECTRUM_BAND = (20e3, 1e6)


def load_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def grid(start=noise.BAND_LOW, stop=noise.BAND_HIGH):
    decades = round(math.log10(stop / start))
    return np.logspace(math.log10(start), math.log10(stop), decades * POINTS_PER_DECADE + 1)


def needs_tools():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the noise runs need ngspice on the PATH and PDK_ROOT")


def spice_init(folder):
    (folder / ".spiceinit").write_text(bias.SPICEINIT)


def run_deck(folder, name, text):
    spice_init(folder)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, errors="replace",
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    failure = bias.FAILURE.search(log)
    assert done.returncode == 0 and failure is None, failure.group(0) if failure else log[-2000:]
    return log


# band integration against hand figures

def test_white_density_through_one_pole():
    # S0^2 fp (atan(fH/fp) - atan(fL/fp)) in the band, and S0 back at the gate
    white, pole = 100e-9, 200e3
    frequency = grid()
    gain = 1 / np.sqrt(1 + (frequency / pole) ** 2)
    found = noise.spectrum(frequency, white * gain, np.full(frequency.shape, white))
    hand = white * math.sqrt(pole * (math.atan(noise.BAND_HIGH / pole)
                                     - math.atan(noise.BAND_LOW / pole))) * 1e6
    assert hand == pytest.approx(55.6021, rel=1e-4)
    assert noise.rms_uv(found) == pytest.approx(hand, rel=HAND_TOLERANCE)
    assert noise.gate_density(found) == pytest.approx(white, rel=HAND_TOLERANCE)


def test_first_order_density():
    # K^2 / f integrates to K^2 ln(fH / fL)
    level = 1e-6
    frequency = grid()
    density = level / np.sqrt(frequency)
    found = noise.spectrum(frequency, density, density)
    hand = level * math.sqrt(math.log(noise.BAND_HIGH / noise.BAND_LOW)) * 1e6
    assert noise.rms_uv(found) == pytest.approx(hand, rel=HAND_TOLERANCE)
    assert noise.spot_density(found) == pytest.approx(level / math.sqrt(noise.SPOT), rel=1e-4)


def test_gate_density_weighs_the_transfer():
    # output density 2 uV/sqrt(Hz) over 1 + j f/fp: the gate density is
    # sqrt(band of 4e-12) / sqrt(band of |H|^2), twice what the input
    # density of 1 uV/sqrt(Hz) alone would suggest at low frequency
    pole = 50e3
    frequency = grid()
    gain = 1 / np.sqrt(1 + (frequency / pole) ** 2)
    output = np.full(frequency.shape, 2e-6)
    found = noise.spectrum(frequency, output, output / gain)
    band = noise.BAND_HIGH - noise.BAND_LOW
    weight = pole * (math.atan(noise.BAND_HIGH / pole) - math.atan(noise.BAND_LOW / pole))
    assert noise.gate_density(found) == pytest.approx(2e-6 * math.sqrt(band / weight),
                                                      rel=HAND_TOLERANCE)


@pytest.mark.parametrize(("start", "stop", "passes"), [
    pytest.param(noise.BAND_LOW, noise.BAND_HIGH, True, id="band-exact"),
    pytest.param(noise.BAND_LOW * (1 + 1e-7), noise.BAND_HIGH * (1 - 1e-7), True,
                 id="within-the-printed-digits"),
    pytest.param(noise.BAND_LOW * (1 + 1e-5), noise.BAND_HIGH, False, id="starts-past-1-khz"),
    pytest.param(noise.BAND_LOW, noise.BAND_HIGH * (1 - 1e-5), False, id="stops-short-of-10-mhz")])
def test_spectrum_must_span_the_band(start, stop, passes):
    frequency = np.logspace(math.log10(start), math.log10(stop), 201)
    found = noise.spectrum(frequency, np.full(201, 1e-7), np.full(201, 1e-7))
    if passes:
        assert noise.rms_uv(found) == pytest.approx(
            0.1 * math.sqrt(noise.BAND_HIGH - noise.BAND_LOW), rel=1e-4)
    else:
        with pytest.raises(noise.NoiseError, match="short of the band"):
            noise.rms_uv(found)


def test_spot_outside_the_spectrum_fails():
    frequency = grid(2e5, 2e7)
    found = noise.spectrum(frequency, np.ones(frequency.size), np.ones(frequency.size))
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.spot_density(found)


# held source

def flatness_bound(top):
    # the step at which sinc^2(top step) is 0.99
    low, high = 0.0, 1.0 / top
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if np.sinc(top * middle) ** 2 > 0.99 else (low, middle)
    return low


def test_flat_top_is_the_bandwidth_row():
    assert noise.flat_top() == read_limits().bandwidth_max == 1e6
    assert noise.check_step(noise.NOISE_STEP) == noise.NOISE_STEP


@pytest.mark.parametrize(("share", "passes"), [
    pytest.param(0.999, True, id="just-inside"), pytest.param(1.001, False, id="just-past")])
def test_step_against_the_flatness_bound(share, passes):
    bound = flatness_bound(1e6)
    assert bound == pytest.approx(55.2e-9, rel=1e-3)
    if passes:
        assert noise.check_step(bound * share, 1e6) == bound * share
    else:
        with pytest.raises(noise.NoiseError, match="more than 1%"):
            noise.check_step(bound * share, 1e6)


def test_gate_source_gives_its_density():
    source = noise.gate_source(HELD_DENSITY)
    assert source.amplitude == pytest.approx(HELD_DENSITY / math.sqrt(2 * 50e-9), rel=1e-12)
    assert noise.held_density(source.amplitude, source.step, 1.0) == \
        pytest.approx(HELD_DENSITY, rel=1e-9)
    flat = noise.held_density(source.amplitude, source.step, noise.flat_top()) / HELD_DENSITY
    assert 0.99 < flat ** 2 < 1


@pytest.mark.parametrize("density", [0.0, -1e-9, math.nan])
def test_gate_source_needs_a_density(density):
    with pytest.raises(noise.NoiseError, match="not a positive number"):
        noise.gate_source(density)


def env_ref_band_uv(source):
    frequency = np.logspace(3, 7, 40001)
    density = noise.held_density(source.amplitude, source.step, frequency)
    return math.sqrt(np.trapezoid(density ** 2, frequency)) * 1e6


def test_env_ref_source_makes_up_the_difference():
    found = {"env_uv": 80.0, "difference_uv": 100.0, "gate_density_nv": 120.0}
    pair = noise.sources(found)
    assert pair.gate.amplitude == pytest.approx(120e-9 / math.sqrt(2 * noise.NOISE_STEP))
    assert env_ref_band_uv(pair.env_ref) == pytest.approx(60.0, rel=1e-3)
    assert pair.note.startswith("env_ref source independent")


@pytest.mark.parametrize(("env", "difference"), [
    pytest.param(100.0, 80.0, id="difference-below-env"),
    pytest.param(100.0, 100.0, id="difference-equal-to-env")])
def test_env_ref_source_off_below_env(env, difference):
    pair = noise.sources({"env_uv": env, "difference_uv": difference, "gate_density_nv": 120.0})
    assert pair.env_ref.amplitude == 0.0
    assert pair.note.startswith("env_ref source off")
    assert f"{env / difference:.2f} times" in pair.note


@pytest.mark.parametrize(("densities", "picked"), [
    pytest.param({"ss_cold": 99.2, "ff_hot_low": 151.9}, "ff_hot_low", id="noisier-last"),
    pytest.param({"ff_hot_low": 151.9, "ss_cold": 99.2}, "ff_hot_low", id="noisier-first")])
def test_noisiest_corner_is_picked(densities, picked):
    found = {name: {"gate_density_nv": value} for name, value in densities.items()}
    assert noise.noisiest(found) == picked


@pytest.mark.parametrize("found", [
    pytest.param({}, id="no-corner"),
    pytest.param({"tt": {"env_uv": 80.0}}, id="no-density"),
    pytest.param({"tt": {"gate_density_nv": math.nan}}, id="not-finite")])
def test_noisiest_corner_needs_densities(found):
    with pytest.raises(noise.NoiseError):
        noise.noisiest(found)


def test_committed_source_file():
    lines = noise.SOURCE_FILE.read_text().splitlines()
    assert lines[0] == f"* {noise.GENERATED}"
    values = {}
    for line in lines:
        match = re.fullmatch(r"\.param (\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert set(values) == {"noise_amplitude", "noise_step", "env_ref_noise_amplitude",
                           "env_ref_noise_step"}
    assert noise.check_step(values["noise_step"]) and noise.check_step(values["env_ref_noise_step"])
    assert values["noise_amplitude"] > 0 and values["env_ref_noise_amplitude"] >= 0


def test_held_source_spectrum(tmp_path):
    # trrandom of type 2 alone, its periodogram averaged over 32 segments
    needs_tools()
    source = noise.gate_source(HELD_DENSITY)
    stop = SAMPLE_STEP * (SEGMENT_SAMPLES * SEGMENTS + 1)
    run_deck(tmp_path, "held.sp", "\n".join([
        "held noise source", f".option seed={HELD_SEED}",
        f"Vheld held 0 dc 0 trrandom(2 {source.step:g} 0 {source.amplitude:.6g} 0)",
        "Rload held 0 1k", ".control", f"tran {SAMPLE_STEP:g} {stop:g}", "linearize v(held)",
        "set wr_singlescale", "set wr_vecnames", "wrdata held.txt v(held)", ".endc", ".end"]))
    table = np.loadtxt(tmp_path / "held.txt", skiprows=1)
    assert np.allclose(np.diff(table[:, 0]), SAMPLE_STEP, rtol=1e-6)
    values = table[1:, 1]
    window = np.hanning(SEGMENT_SAMPLES)
    power = np.zeros(SEGMENT_SAMPLES // 2 + 1)
    for index in range(SEGMENTS):
        part = values[index * SEGMENT_SAMPLES:(index + 1) * SEGMENT_SAMPLES]
        spectrum = np.fft.rfft((part - part.mean()) * window)
        power += 2 * np.abs(spectrum) ** 2 * SAMPLE_STEP / np.sum(window ** 2)
    power /= SEGMENTS
    frequency = np.fft.rfftfreq(SEGMENT_SAMPLES, SAMPLE_STEP)
    inside = (frequency >= SPECTRUM_BAND[0]) & (frequency <= SPECTRUM_BAND[1])
    sized = noise.held_density(source.amplitude, source.step, frequency[inside])
    measured = math.sqrt(power[inside].mean() / np.mean(sized ** 2))
    assert measured == pytest.approx(1.0, rel=SPECTRUM_TOLERANCE)


# wrdata output

def test_env_case_is_read():
    found = bench.read_spectrum(ENV_CASE)
    assert found.frequency[0] == noise.BAND_LOW and found.frequency[-1] == noise.BAND_HIGH
    assert found.frequency.size == 4 * POINTS_PER_DECADE + 1
    assert noise.rms_uv(found) == pytest.approx(86.09, rel=1e-3)


def garble(text, kind):
    lines = text.splitlines()
    if kind == "empty":
        return ""
    if kind == "header-only":
        return lines[0] + "\n"
    if kind == "one-row":
        return "\n".join(lines[:2]) + "\n"
    if kind == "other-columns":
        return lines[0].replace("inoise_spectrum", "onoise_total") + "\n" + "\n".join(lines[1:])
    if kind == "number-garbled":
        lines[50] = lines[50].replace("e-0", "e-O", 1)
    elif kind == "number-nan":
        lines[50] = " ".join(lines[50].split()[:-1] + ["nan"])
    elif kind == "density-negative":
        words = lines[50].split()
        lines[50] = " ".join([words[0], "-" + words[1], words[2]])
    elif kind == "density-zero":
        words = lines[50].split()
        lines[50] = " ".join([words[0], "0", words[2]])
    elif kind == "column-missing":
        lines[50] = " ".join(lines[50].split()[:-1])
    elif kind == "frequency-repeated":
        lines[51] = lines[50]
    elif kind == "band-cut":
        lines = lines[:-10]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["empty", "header-only", "one-row", "other-columns",
                                  "number-garbled", "number-nan", "density-negative",
                                  "density-zero", "column-missing", "frequency-repeated"])
def test_garbled_noise_output_fails(tmp_path, kind):
    path = tmp_path / "env.txt"
    path.write_text(garble(ENV_CASE.read_text(), kind))
    with pytest.raises(noise.NoiseError):
        bench.read_spectrum(path)


def test_cut_noise_output_fails_at_the_band(tmp_path):
    path = tmp_path / "env.txt"
    path.write_text(garble(ENV_CASE.read_text(), "band-cut"))
    with pytest.raises(noise.NoiseError, match="short of the band"):
        noise.rms_uv(bench.read_spectrum(path))


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise output"):
        bench.read_spectrum(tmp_path / "env.txt")


def test_figures_need_every_output():
    found = bench.read_spectrum(ENV_CASE)
    with pytest.raises(noise.NoiseError, match="no spectrum at difference"):
        noise.figures({"env": found, "env_ref": found})


# body values

def test_segment_body_is_read():
    bodies = bench.body_ohms(SEGMENT_CASE.read_text())
    assert list(bodies) == ["b.x1.x0.brbody"]
    path, first, second, ohms = bodies["b.x1.x0.brbody"]
    assert (path, first, second) == ("x1.x0", "x1.x0.t1", "x1.x0.t2")
    assert ohms == pytest.approx(SEGMENT_OHMS, rel=1e-12)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_injector_takes_the_restored_value(temp):
    (injector,) = bench.injectors(SEGMENT_CASE.read_text(), temp)
    step = temp - 25.0
    assert injector.ohms == pytest.approx(SEGMENT_OHMS * (1 + TC1 * step + TC2 * step ** 2),
                                          rel=1e-9)
    assert (injector.first, injector.second) == ("x1.x0.t1", "x1.x0.t2")


def test_injector_lines():
    (injector,) = bench.injectors(SEGMENT_CASE.read_text(), 27.0)
    assert bench.injector_lines([injector])[1:] == [
        "* b.x1.x0.brbody", f"Rinject0 inject0 0 {injector.ohms:.10g}", "Vinject0 inject0 0 0",
        "Finject0 x1.x0.t1 x1.x0.t2 Vinject0 1"]
    assert bench.contribution(injector) == "onoise_rinject0"


@pytest.mark.parametrize(("old", "new", "message"), [
    pytest.param(") ) reciproctc=1", ") reciproctc=1", "cannot read", id="truncated"),
    pytest.param("tanh (", "sinh (", "does not evaluate", id="unknown-function"),
    pytest.param("i= v(x1.x0.t1,x1.x0.t2) /", "i= v(x1.x0.t2,x1.x0.t1) /",
                 "not a current of", id="other-voltage"),
    pytest.param("(    3.683601817430814e+05    )", "(    __import__('os')    )",
                 "does not evaluate", id="not-a-number"),
    pytest.param("(    3.683601817430814e+05    )", "(    -3.683601817430814e+05    )",
                 "Ohm at zero volts", id="negative"),
    pytest.param(".model x1.x0:resbody", ".model x1.x9:resbody", "no model", id="no-model")])
def test_garbled_body_fails(old, new, message):
    text = SEGMENT_CASE.read_text()
    assert old in text
    with pytest.raises(noise.NoiseError, match=message):
        bench.injectors(text.replace(old, new, 1), 27.0)


def test_listing_without_bodies_fails():
    text = "\n".join(line for line in SEGMENT_CASE.read_text().splitlines()
                     if "brbody" not in line)
    with pytest.raises(noise.NoiseError, match="no res_xhigh_po body"):
        bench.injectors(text, 27.0)


def test_segment_noise_with_and_without_its_injector(tmp_path):
    # thermal noise 4kTR of a segment at 125 C, R from the operating point
    needs_tools()
    temp = 125.0
    header = noise.header_file(bias.Corner("tt_hot", "tt", 1.8, temp, None, None), tmp_path)
    circuit = [".include " + str(header),
               "Iwith 0 with 10n ac 1",
               "Xwith with 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50",
               "Iwithout 0 without 0 ac 1",
               "Xwithout without 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50"]
    restore = [".control", f"setcs xhigh_bodies = {ROOT}/benches/xhigh_bodies.py",
               f".include {ROOT}/benches/xhigh_restore.inc"]
    run_deck(tmp_path, "bodies.sp", "\n".join(["segment bodies", *circuit, *restore, "quit",
                                               ".endc", ".end"]))
    found = [injector for injector in bench.injectors((tmp_path / bench.LISTING).read_text(), temp)
             if injector.body == "b.xwith.x0.brbody"]
    assert len(found) == 1
    log = run_deck(tmp_path, "noise.sp", "\n".join([
        "segment noise", *circuit, *bench.injector_lines(found), *restore, "op", "let ohms = v(with) / 10n", 'echo "ohms = $&ohms"',
        "noise v(with) iwith lin 1 10k 10k", 'echo "with_density = $&onoise_spectrum"',
        "noise v(without) iwithout lin 1 10k 10k", 'echo "without_density = $&onoise_spectrum"',
        ".endc", ".end"]))
    found = bias.single(log, ("ohms", "with_density", "without_density"))
    thermal = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * found["ohms"])
    assert found["ohms"] == pytest.approx(SEGMENT_OHMS * (1 + TC1 * 100 + TC2 * 1e4), rel=0.01)
    assert found["with_density"] == pytest.approx(thermal, rel=INJECTOR_TOLERANCE)
    # the model fact, the body silent in .noise
    assert found["without_density"] < BARE_SEGMENT_MAX


# RB in the study

RB_CASE = ROOT / "tests" / "cases" / "rb_four_segments.spice"


def test_rb_of_the_block_is_one_chain():
    text = "".join(path.read_text() for path in SCHEMATICS)
    assert noise.built_segments(noise.rb_netlist(text, 3)) == 3


def test_rb_patch_keeps_the_ends():
    text = RB_CASE.read_text()
    assert noise.built_segments(text) == 4
    two = noise.rb_netlist(text, 2)
    assert noise.built_segments(two) == 2
    assert "Xrb0 vg1 rb_1 vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50" in two
    assert "Xrb1 rb_1 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50" in two
    twelve = noise.rb_netlist(text, 12).splitlines()
    assert "Xrb11 rb_11 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50" in twelve
    changed = [line for line in twelve if line not in text.splitlines()]
    assert len(changed) == 9


@pytest.mark.parametrize(("old", "new", "message"), [
    pytest.param("Xrb", "Xrc", "no RB segment", id="no-rb"),
    pytest.param("Xrb2 ", "Xrb5 ", "without a gap", id="gap"),
    pytest.param("Xrb2 rb_2 rb_3", "Xrb2 rb_2 rb_9", "one chain", id="broken-chain"),
    pytest.param("Xrb3 rb_3 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=50",
                 "Xrb3 rb_3 rf_in vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=40",
                 "differ", id="sizes-differ")])
def test_rb_patch_needs_one_chain(old, new, message):
    text = RB_CASE.read_text()
    assert old in text
    with pytest.raises(noise.NoiseError, match=message):
        noise.rb_netlist(text.replace(old, new), 2)


# the bench as signoff runs it

def bench_run(folder, netlist, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = noise.header_file(corner, folder)
    settings = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                "SIGNOFF_CORNER": corner.name, "SIGNOFF_TEMP": f"{corner.temp:g}",
                "SIGNOFF_VDD": f"{corner.vdd:g}"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          env=os.environ | {key: str(value) for key, value in settings.items()})


def test_bench_on_the_block(tmp_path):
    needs_tools()
    netlist = bias.block_netlist(tmp_path / "cells")
    done = bench_run(tmp_path / "run", netlist, bias.corners()["ss_cold"])
    assert done.returncode == 0, done.stderr
    names = noise.FIGURES + noise.SOURCE_FIGURES + ("injected_bodies",)
    found = bias.single(done.stdout, names)
    bodies = sum(len(re.findall(r"^Xr\w+ .*sky130_fd_pr__res_xhigh_po", path.read_text(),
                                re.MULTILINE)) for path in SCHEMATICS)
    assert found["injected_bodies"] == bodies
    assert found["difference_uv"] < found["pair_independent_uv"]
    assert found["noise_step_ns"] == noise.NOISE_STEP * 1e9


def test_bench_fails_without_bodies(tmp_path):
    needs_tools()
    done = bench_run(tmp_path, WITHOUT_BODIES, bias.corners()["tt"])
    assert done.returncode == 1
    assert "no res_xhigh_po body" in done.stderr


@pytest.mark.parametrize(("name", "value", "message"), [
    pytest.param("SIGNOFF_TEMP", None, "SIGNOFF_TEMP is not set", id="no-temperature"),
    pytest.param("SIGNOFF_TEMP", "hot", "not a number", id="garbled-temperature"),
    pytest.param("SIGNOFF_DIR", None, "SIGNOFF_DIR is not set", id="no-folder")])
def test_bench_needs_its_variables(monkeypatch, capsys, tmp_path, name, value, message):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(variable, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert bench.main() == 1
    assert message in capsys.readouterr().err


def test_bench_is_listed():
    benches = tomllib.loads(CONFIG.read_text()).get("bench", [])
    (entry,) = [entry for entry in benches if entry["name"] == "noise"]
    assert entry == {"name": "noise", "command": "python3 benches/noise.py",
                     "cell": "envelope_detector"}


# gate line without CG

def test_unfiltered_netlist_drops_cg_alone():
    text = "".join(path.read_text() for path in SCHEMATICS)
    unfiltered = noise.unfiltered_netlist(text)
    assert "Xcgate" not in unfiltered
    assert len(text.splitlines()) - len(unfiltered.splitlines()) == 4


def cg_site(number):
    return (f"Xcgate_lower{number} sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5\n",
            f"Xcgate_upper{number} vss sink_gate sky130_fd_pr__cap_mim_m3_2 w=17.86 l=19.5\n")


@pytest.mark.parametrize("sites", [1, 3])
def test_unfiltered_netlist_takes_whole_sites(sites):
    lines = [line for number in range(sites) for line in cg_site(number)]
    unfiltered = noise.unfiltered_netlist("Xother a b c\n" + "".join(lines))
    assert unfiltered == "Xother a b c\n"


@pytest.mark.parametrize(("lines", "count"), [
    pytest.param((), 0, id="none"),
    pytest.param(cg_site(0)[:1], 1, id="lower-alone"),
    pytest.param(cg_site(0) + cg_site(1)[1:], 3, id="half-site"),
    pytest.param(cg_site(0) * 2, 4, id="site-repeated"),
    pytest.param(cg_site(1), 2, id="not-from-zero")])
def test_unfiltered_netlist_needs_whole_cg_sites(lines, count):
    with pytest.raises(noise.NoiseError, match=f"{count} units of CG"):
        noise.unfiltered_netlist("Xother a b c\n" + "".join(lines))
