import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# the sizing package, also when pytest is started outside the project root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import SizingError  # noqa: E402
from sizing.characterise import characterise, devices  # noqa: E402
from sizing.compare import TOLERANCE, agrees, follower, mirror  # noqa: E402
from sizing.detector import (  # noqa: E402
    bandwidth_rule, cf_capacitance, centred_length, envelope_rule, envelope_step,
    envelope_step_square_law, m1_rule, mirror_units, sink_rule, size_detector, span_centre,
    stacked_length)
from sizing.extract import Device, ekv_ratio, extract, fraction_ic, slope_factor  # noqa: E402
from sizing.generate import GENERATED, outputs  # noqa: E402
from sizing.ngspice import figures, fill, kit_library  # noqa: E402
from sizing.targets import (  # noqa: E402
    DETECTOR_CURRENT, ENV_LOW, ENV_TYPICAL, M1_L, M1_UNITS, POLE_TARGET, SIZES_SPICE, SIZES_TCL,
    STACK_NARROWING, read_limits, thermal_voltage)
from sizing.sweep import SweepError, read_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
EKV_SWEEP = CASES / "sizing_ekv_sweep.txt"

# the values that tests/cases/sizing_ekv_sweep.txt was written with
EKV_N = 1.4
EKV_SPECIFIC = 8e-7
EKV_THRESHOLD = 0.45


def ekv_current(vgs, n, specific, threshold, squares, celsius):
    u = (vgs - threshold) / (2 * n * thermal_voltage(celsius))
    return specific * squares * np.log1p(np.exp(u)) ** 2


def require_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH", pytrace=False)
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set", pytrace=False)


# the kit's sweeps, one ngspice run for the module

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    require_tools()
    folder = tmp_path_factory.mktemp("sizing")
    sweeps = characterise(folder)
    extracted = devices(sweeps)
    design = size_detector(extracted["nfet_01v8_short"], extracted["nfet_01v8_long"],
                           read_limits())
    return folder, sweeps, extracted, design


@pytest.fixture(scope="module")
def follower_run(characterised):
    folder, sweeps, _, design = characterised
    return follower(design, sweeps["nfet_01v8_short"], folder)


# predictions against ngspice

@pytest.mark.parametrize("name", ["nfet_01v8_short", "nfet_01v8_long"])
def test_slope_factor_agrees_with_the_subthreshold_slope(characterised, name):
    _, sweeps, extracted, _ = characterised
    by_slope = slope_factor(sweeps[name], extracted[name])
    assert agrees(extracted[name].n, by_slope, TOLERANCE["n"]), (extracted[name].n, by_slope)


def test_envelope_step_agrees_with_the_follower(characterised, follower_run):
    design = characterised[3]
    predicted = design.figures["steps"][read_limits().temp]
    assert follower_run["step"] > 0
    assert agrees(predicted, follower_run["step"], TOLERANCE["step"]), (
        predicted, follower_run["step"])


def test_pole_agrees_with_the_follower(characterised, follower_run):
    design = characterised[3]
    assert agrees(design.figures["pole"], follower_run["pole"], TOLERANCE["pole"]), (
        design.figures["pole"], follower_run["pole"])


def test_follower_sits_at_the_planned_env_level(follower_run):
    assert follower_run["env_dc"] == pytest.approx(ENV_TYPICAL, abs=0.02)


def test_mirror_current_agrees_with_simulation(characterised):
    folder, _, _, design = characterised
    simulated = mirror(folder)
    assert agrees(design.figures["mirror_current"], simulated, TOLERANCE["mirror_current"]), (
        design.figures["mirror_current"], simulated)


def test_bench_without_its_sizes_fails(tmp_path):
    require_tools()
    with pytest.raises(SizingError, match="ngspice failed on"):
        mirror(tmp_path, sizes_path=tmp_path / "sizes.spice")


def test_committed_sizes_match_the_sweep(characterised):
    design = characterised[3]
    assert not design.failed, [rule.text for rule in design.failed]
    for path, text in outputs(design.sizes).items():
        assert path.read_text() == text, f"{path.name} is stale, run python3 -m sizing"


# generated files

def test_generated_files_say_so():
    assert SIZES_SPICE.read_text().splitlines()[0] == f"* {GENERATED}"
    assert SIZES_TCL.read_text().splitlines()[0] == f"# {GENERATED}"


def test_spice_and_tcl_hold_one_sizing():
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on the PATH", pytrace=False)
    script = (f"source {{{SIZES_TCL}}}\n"
              "dict for {group values} $wake::sizes {\n"
              "    dict for {key value} $values { puts \"${group}_$key $value\" }\n"
              "}\n")
    done = subprocess.run([tclsh], input=script, capture_output=True, text=True, check=True)
    from_tcl = dict(line.split() for line in done.stdout.splitlines())
    from_spice = {name: float(value) for name, value in
                  re.findall(r"(\w+)=(\S+)", SIZES_SPICE.read_text())
                  if not name.endswith("_current")}
    assert from_tcl.pop("cf_kind") == "stacked"
    assert from_spice.pop("cf_upper_w") == pytest.approx(from_spice["cf_w"] - STACK_NARROWING)
    assert from_tcl
    assert {name: float(value) for name, value in from_tcl.items()} == from_spice


# extraction on the synthetic EKV sweep

def test_synthetic_case_follows_ekv():
    sweep = read_sweep(EKV_SWEEP)
    expected = ekv_current(sweep.vgs, EKV_N, EKV_SPECIFIC, EKV_THRESHOLD, sweep.squares,
                           sweep.temp)
    assert sweep.current == pytest.approx(expected, rel=1e-6)


def test_extraction_finds_the_known_values():
    device = extract(read_sweep(EKV_SWEEP))
    assert device.n == pytest.approx(EKV_N, rel=0.005)
    assert device.specific_current == pytest.approx(EKV_SPECIFIC, rel=0.01)
    assert device.threshold == pytest.approx(EKV_THRESHOLD, abs=0.002)


def test_slope_factor_finds_the_known_n():
    sweep = read_sweep(EKV_SWEEP)
    assert slope_factor(sweep, extract(sweep)) == pytest.approx(EKV_N, rel=0.02)


def test_fractions_of_the_ekv_curve():
    assert ekv_ratio(math.log(2) ** 2) == pytest.approx(0.5 / math.log(2))
    assert fraction_ic(0.5) == pytest.approx(2.54, abs=0.01)


def sweep_file(tmp_path, lines):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_that_starts_in_moderate_inversion_fails(tmp_path):
    lines = EKV_SWEEP.read_text().splitlines()
    with pytest.raises(SweepError, match="misses weak inversion"):
        extract(read_sweep(sweep_file(tmp_path, lines[:2] + lines[2 + 50:])))


def test_sweep_that_stops_in_weak_inversion_fails(tmp_path):
    lines = EKV_SWEEP.read_text().splitlines()
    with pytest.raises(SweepError, match="stops short"):
        extract(read_sweep(sweep_file(tmp_path, lines[:2 + 30])))


# sweep files that must fail

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="no such sweep file"):
        read_sweep(tmp_path / "nfet_01v8_short.txt")


def test_empty_sweep_fails():
    with pytest.raises(SweepError, match="empty"):
        read_sweep(CASES / "sizing_empty_sweep.txt")


def test_garbled_sweep_fails():
    with pytest.raises(SweepError, match=r":41: '3.80000000x-01' is not a number"):
        read_sweep(CASES / "sizing_garbled_sweep.txt")


def edit(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


@pytest.mark.parametrize(("change", "message"), [
    pytest.param(lambda lines: lines[:1], "expected the columns", id="header-only-settings"),
    pytest.param(lambda lines: lines[:21], "19 rows, at least", id="too-few-rows"),
    pytest.param(lambda lines: edit(lines, 0, "* ekv w=4 l=0.5 vds=1.5 temp=27"), "missing vsb",
                 id="setting-missing"),
    pytest.param(lambda lines: edit(lines, 0, "* ekv w=4 l=0.5 vds=1.5 vsb=0 temp=27 m=2"),
                 "unexpected setting", id="setting-unknown"),
    pytest.param(lambda lines: edit(lines, 0, "ekv w=4 l=0.5 vds=1.5 vsb=0 temp=27"),
                 "expected '\\* DEVICE", id="settings-garbled"),
    pytest.param(lambda lines: edit(lines, 0, "* ekv w=four l=0.5 vds=1.5 vsb=0 temp=27"),
                 "'four' is not a number", id="setting-not-a-number"),
    pytest.param(lambda lines: edit(lines, 1, " v-sweep id gm"), "expected the columns",
                 id="header-renamed"),
    pytest.param(lambda lines: edit(lines, 10, " 8.0e-02 nan 1.0e-09"), "not finite",
                 id="value-nan"),
    pytest.param(lambda lines: edit(lines, 10, " 8.0e-02 1.0e-09"), "expected 3 numbers",
                 id="two-columns"),
    pytest.param(lambda lines: edit(lines, 10, ""), ":11: expected 3 numbers",
                 id="blank-line"),
    pytest.param(lambda lines: lines + [""], "expected 3 numbers", id="trailing-blank-line"),
    pytest.param(lambda lines: edit(lines, 10, " 0.0 1.0e-10 1.0e-09"), "vgs does not rise",
                 id="vgs-falls"),
    pytest.param(lambda lines: edit(lines, 10, " 8.0e-02 0.0 1.0e-09"),
                 ":11: the drain current must be positive", id="current-zero"),
])
def test_unreadable_sweep_fails(tmp_path, change, message):
    path = sweep_file(tmp_path, change(EKV_SWEEP.read_text().splitlines()))
    with pytest.raises(SweepError, match=message):
        read_sweep(path)


# sizing rules, each at and just past its limit

@pytest.mark.parametrize(("ic", "passed"), [(0.05, True), (0.1, True), (0.1001, False)])
def test_m1_inversion_rule(ic, passed):
    assert m1_rule(ic).passed is passed


def test_m1_is_widened_when_the_starting_width_misses_the_rule():
    squares = M1_UNITS * 3.64 / M1_L
    specific = DETECTOR_CURRENT / (0.1001 * squares)
    device = Device("ekv", 3.64, M1_L, 27.0, 1.4, specific, 0.45)
    assert not m1_rule(device.inversion_coefficient(DETECTOR_CURRENT, M1_UNITS * 3.64, M1_L)).passed
    design = size_detector(device, device, read_limits())
    assert design.sizes.m1_w == pytest.approx(3.65)
    assert design.figures["m1_ic"] <= 0.1
    assert design.rules[0].passed


@pytest.mark.parametrize(("vdsat", "passed"), [
    (ENV_LOW - 1e-4, True), (ENV_LOW, True), (ENV_LOW + 1e-4, False)])
def test_sink_headroom_rule(vdsat, passed):
    assert sink_rule(vdsat).passed is passed


@pytest.mark.parametrize(("step", "passed"), [(1.1e-3, True), (1.0e-3, True), (0.999e-3, False)])
def test_envelope_rule(step, passed):
    assert envelope_rule(step, read_limits().envelope_min).passed is passed


@pytest.mark.parametrize(("span", "passed"), [
    ((228e3, 702e3), True), ((200e3, 800e3), True), ((199.9e3, 702e3), False),
    ((228e3, 800.1e3), False)])
def test_pole_spread_rule(span, passed):
    assert bandwidth_rule(span, 200e3, 800e3).passed is passed


def test_mirror_is_one_to_eleven():
    assert mirror_units(440e-9, 40e-9) == 11
    with pytest.raises(SizingError, match="not a whole number"):
        mirror_units(440e-9, 30e-9)


# CF's stacked length

@pytest.mark.parametrize(("share", "length"), [
    (0.0, 20.26), (0.49, 20.26), (0.51, 20.27), (-0.49, 20.26), (-0.51, 20.25)])
def test_stacked_length_is_the_nearest_on_the_grid(share, length):
    step = cf_capacitance(20.27) - cf_capacitance(20.26)
    assert stacked_length(cf_capacitance(20.26) + share * step) == length


def test_stacked_length_stays_in_the_kit_range():
    assert stacked_length(0.0) == 2.0
    assert stacked_length(1.0) == 30.0


def test_centred_length_centres_the_extracted_span():
    gm = 11.69e-6
    assert span_centre(gm, centred_length(gm)) == pytest.approx(POLE_TARGET, rel=1e-9)
    assert centred_length(1.2 * gm) > centred_length(gm)


def test_no_length_for_a_far_conductance_fails():
    with pytest.raises(SizingError, match="no CF length"):
        centred_length(1e-3)


def test_sized_cf_lies_within_half_a_grid_step_of_its_target(characterised):
    design = characterised[3]
    length = design.sizes.cf_l
    half_step = (cf_capacitance(length + 0.01) - cf_capacitance(length)) / 2
    assert abs(design.sizes.cf - design.figures["cf_target"]) <= half_step * 1.000001
    low, high = design.figures["span"]
    assert math.sqrt(low * high) == pytest.approx(POLE_TARGET, rel=0.001)


# envelope step

def test_step_matches_a_numerical_average_over_one_period():
    n, celsius, amplitude = 1.45, 27.0, 15.9e-3
    scale = n * thermal_voltage(celsius)
    phase = np.linspace(0, 2 * np.pi, 20001)[:-1]
    averaged = scale * math.log(np.mean(np.exp(amplitude * np.cos(phase) / scale)))
    assert envelope_step(amplitude, n, celsius) == pytest.approx(averaged, rel=1e-9)


def test_step_is_near_the_square_law_and_falls_with_n_and_heat():
    square_law = envelope_step_square_law(15.9e-3, 1.45, 27.0)
    assert envelope_step(15.9e-3, 1.45, 27.0) == pytest.approx(square_law, rel=0.02)
    assert envelope_step(15.9e-3, 1.45, 27.0) < square_law
    assert envelope_step(15.9e-3, 1.6, 27.0) < envelope_step(15.9e-3, 1.45, 27.0)
    assert envelope_step(15.9e-3, 1.45, 125.0) < envelope_step(15.9e-3, 1.45, -40.0)


# comparison tolerance

@pytest.mark.parametrize(("simulated", "passed"), [
    (1.0, True), (1.099, True), (0.901, True), (1.101, False), (0.899, False),
    (2.0, False), (0.5, False), (-1.0, False), (0.0, False)])
def test_agreement_catches_a_factor_of_two_and_a_swapped_sign(simulated, passed):
    assert agrees(1.0, simulated, 0.1) is passed


# ngspice runner

def test_kit_that_is_not_installed_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="kit nokit has no combined model library"):
        kit_library("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        kit_library()


def test_deck_placeholders_must_all_be_filled():
    assert fill("Vd d 0 @vds@", {"vds": "1.5"}) == "Vd d 0 1.5"
    with pytest.raises(SizingError, match="no value for @vds@"):
        fill("Vd d 0 @vds@", {})
    with pytest.raises(SizingError, match="no place for temp"):
        fill("Vd d 0 @vds@", {"vds": "1.5", "temp": "27"})


def test_printed_figures_must_all_be_there():
    assert figures("step = 1.47e-03\npole = 3.88e+05\n", ("step", "pole")) == {
        "step": 1.47e-3, "pole": 3.88e5}
    with pytest.raises(SizingError, match="printed no pole"):
        figures("step = 1.47e-03\n", ("step", "pole"))
    with pytest.raises(SizingError, match="not a number"):
        figures("step = 1.4x7\n", ("step",))
