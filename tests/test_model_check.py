import csv
import hashlib
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing.model import read_parameters, source_inputs  # noqa: E402
from sizing.model_check import (TOLERANCE, CheckError, Comparison, Key, compare, main,  # noqa: E402
                                read_values, required, run_model, worst)
from sizing.targets import thermal_voltage  # noqa: E402

EXTRACTED = ROOT / "tests" / "fixtures" / "wake_7d277d4_values.csv"
FIELDS = ["row", "where", "value", "unit", "netlist"]


def rows():
    with open(EXTRACTED, newline="") as stream:
        return list(csv.DictReader(stream))


def write(path, lines):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(lines)
    return path


def run_check(capsys, *arguments):
    status = main([str(argument) for argument in arguments])
    return status, capsys.readouterr()


def key(where="tt temp=27 vdd=1.2"):
    return Key("bandwidth", "tt", where)


# the 10% bound

@pytest.mark.parametrize("ratio, passed", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_bound_each_way(ratio, passed):
    item = Comparison(key(), 400.0 * ratio, 400.0)
    assert item.passed is passed
    assert abs(item.difference) == pytest.approx(abs(ratio - 1))


def test_bound_is_ten_percent():
    assert TOLERANCE == 0.10


@pytest.mark.parametrize("order", [(1.03, 0.92), (0.92, 1.03)])
def test_worst_of_unequal_differences(order):
    items = [Comparison(key(f"tt temp={temp} vdd=1.2"), 400.0 * ratio, 400.0)
             for temp, ratio in zip((-40, 125), order)]
    assert worst(items).difference == pytest.approx(-0.08)


def test_missing_figure_is_the_worst():
    items = [Comparison(key(), 480.0, 400.0), Comparison(key("tt temp=125 vdd=1.2"), None, 300.0)]
    assert worst(items).extracted == 300.0 and not worst(items).passed


# the values tables

def test_fixture_holds_every_figure():
    values = read_values(EXTRACTED)
    keys = required()
    assert len(keys) == 6 * 7
    assert all((item.row, item.where) in values for item in keys)


def test_model_equal_to_extracted_passes(capsys):
    status, out = run_check(capsys, "--values", EXTRACTED, "--model-values", EXTRACTED)
    assert status == 0
    assert out.out.splitlines()[-1] == "model against extracted: 42 passed, 0 failed"


def test_missing_corner_fails(tmp_path, capsys):
    table = write(tmp_path / "values.csv", [line for line in rows() if not line["where"].startswith("ss_cold")])
    status, out = run_check(capsys, "--values", table, "--model-values", EXTRACTED)
    assert status == 1
    assert "the values hold no figure of corner ss_cold" in out.out
    assert out.out.splitlines()[-1] == "model against extracted: 35 passed, 7 failed"


def test_missing_figure_fails(tmp_path, capsys):
    lines = [line for line in rows() if (line["row"], line["where"]) != ("bandwidth", "ff_hot temp=125 vdd=1.95")]
    table = write(tmp_path / "values.csv", lines)
    status, out = run_check(capsys, "--values", table, "--model-values", EXTRACTED)
    assert status == 1
    assert any(line.startswith("ff_hot ") and "temp=125 vdd=1.95" in line and "missing" in line
               for line in out.out.splitlines())
    assert out.out.splitlines()[-1] == "model against extracted: 41 passed, 1 failed"


def test_figure_just_outside_fails(tmp_path, capsys):
    lines = rows()
    for line in lines:
        if (line["row"], line["where"]) == ("envelope", "tt"):
            line["value"] = repr(float(line["value"]) / 1.101)
    table = write(tmp_path / "values.csv", lines)
    status, out = run_check(capsys, "--values", table, "--model-values", EXTRACTED)
    assert status == 1
    assert out.out.splitlines()[-1] == "model against extracted: 41 passed, 1 failed"


def test_garbled_value_fails(tmp_path, capsys):
    lines = rows()
    for line in lines:
        if line["row"] == "envelope" and line["where"] == "ff_hot":
            line["value"] = "1.08x"
    table = write(tmp_path / "values.csv", lines)
    status, out = run_check(capsys, "--values", table, "--model-values", EXTRACTED)
    assert status == 1
    assert "'1.08x', not a number" in out.err


def test_schematic_values_fail(tmp_path):
    lines = rows()
    next(line for line in lines if line["row"] == "bandwidth")["netlist"] = "schematic"
    with pytest.raises(CheckError, match="schematic netlist"):
        read_values(write(tmp_path / "values.csv", lines))


def test_missing_file_fails(tmp_path, capsys):
    status, out = run_check(capsys, "--values", tmp_path / "values.csv", "--model-values", EXTRACTED)
    assert status == 1
    assert "is missing" in out.err
    assert out.out.splitlines()[-1] == "model against extracted: 0 passed, 1 failed"


def test_compare_keeps_the_order_of_the_keys():
    keys = required(only=["tt"])
    values = read_values(EXTRACTED)
    assert [item.key for item in compare(keys, values, values)] == keys


# a live run's report

def live_run(folder, inputs):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_bytes(EXTRACTED.read_bytes())
    (folder / "report.json").write_text(json.dumps({"name": "wake", "inputs": inputs}))
    return folder


def present_inputs():
    names = ["benches/ac.sp", "benches/tran.sp", "spice/envelope_detector.spice", "spice/../sizing/sizes.spice"]
    return {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest() for name in names}


def test_run_of_this_tree_passes(tmp_path, capsys):
    folder = live_run(tmp_path / "wake", present_inputs())
    status, out = run_check(capsys, folder, "--model-values", EXTRACTED)
    assert status == 0, out.err


def test_run_of_another_commit_fails(tmp_path, capsys):
    inputs = present_inputs()
    inputs["benches/tran.sp"] = "0" * 64
    folder = live_run(tmp_path / "wake", inputs)
    status, out = run_check(capsys, folder, "--model-values", EXTRACTED)
    assert status == 1
    assert "from another commit: benches/tran.sp" in out.err


def test_run_without_report_fails(tmp_path, capsys):
    folder = live_run(tmp_path / "wake", present_inputs())
    (folder / "report.json").unlink()
    status, out = run_check(capsys, folder, "--model-values", EXTRACTED)
    assert status == 1
    assert "report.json is missing" in out.err


def test_values_written_after_the_report_fail(tmp_path, capsys):
    folder = live_run(tmp_path / "wake", present_inputs())
    later = (folder / "report.json").stat().st_mtime + 60
    os.utime(folder / "spec" / "values.csv", (later, later))
    status, out = run_check(capsys, folder, "--model-values", EXTRACTED)
    assert status == 1
    assert "newer than the run's report" in out.err


def test_report_paths_are_plain():
    assert source_inputs({"inputs": {"spice/../sizing/sizes.spice": "a", "build/gds/x.gds": "b"}}) == \
        {"sizing/sizes.spice": "a"}


# the model at tt, end to end

@pytest.fixture(scope="module")
def model_at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "envelope_detector.osdi"
    subprocess.run(["openvaf", str(ROOT / "models" / "envelope_detector.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    keys = required(only=["tt"])
    values, _ = run_model(keys, work=folder / "runs", osdi=osdi)
    return keys, values


def test_model_meets_extracted_at_tt(model_at_tt):
    keys, values = model_at_tt
    found = compare(keys, values, read_values(EXTRACTED))
    assert all(item.passed for item in found), [(item.key, item.difference) for item in found]


def test_hand_figures_at_tt(model_at_tt):
    _, values = model_at_tt
    parameters = read_parameters("tt")

    # step A^2 / (4 n UT) at 27 C, with the carrier divided onto the gate
    scale = parameters["slope"] * thermal_voltage(27)
    amplitude = 15.9e-3 * 10e-12 / (10e-12 + parameters["gate_cap"])
    step_mv = amplitude ** 2 / (4 * scale) * 1e3
    assert values["envelope", "tt"] == pytest.approx(step_mv, rel=0.05)

    # pole I / (n UT) over 2 pi (CF + CP) at 27 C and 1.2 V
    current = parameters["detector_current"] * (1 + parameters["detector_supply"]
                                                * (1.2 - parameters["supply_middle"]))
    pole_khz = current / scale / (2 * math.pi * (parameters["detect_cap"] + parameters["post_cap"])) / 1e3
    assert values["bandwidth", "tt temp=27 vdd=1.2"] == pytest.approx(pole_khz, rel=0.05)
