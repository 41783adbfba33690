import math
import os
import shutil
import tomllib

import pytest

from sizing import bias

ROOT = bias.ROOT
CONFIG = ROOT / "signoff" / "wake.toml"
LIMITS = ROOT / "signoff" / "wake.limits.toml"
STAND_IN = ROOT / "tests" / "cases" / "bias_generator_stand_in.spice"
SUPPLY = "bias_generator_supply"
STARTUP = "bias_generator_startup"

SUPPLY_FIGURES = ("det_min_na", "det_max_na", "bias_max_na", "total_max_na", "env_ref_min_mv",
                  "env_ref_max_mv", "vg1_headroom_min_mv")
STARTUP_FIGURES = ("dc_det_na", "dc_bias_na", "det_na", "bias_na", "det_error_pct",
                   "bias_error_pct", "settled_us")

# stand-in's supply current at the operating point, nA
BIAS_NA = 250.0
RAMP_US = 1.0
SETTLE_TOLERANCE_US = 1.0
ERROR_TOLERANCE_PCT = 0.01


def needs_tools():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the generator's benches need ngspice on the PATH and PDK_ROOT")


def stand_in_run(folder, bench, bias_tau="20u", sink_tau="1u", bias_shift=0, ramp="1u"):
    needs_tools()
    parameters = {"bias_na": BIAS_NA, "bias_tau": bias_tau, "sink_tau": sink_tau,
                  "bias_shift": bias_shift}
    if bench == STARTUP:
        parameters["ramp"] = ramp
    return bias.simulate(bench, bias.corners()["tt"], folder, parameters, netlist=STAND_IN)


def rows(bench):
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])
            if row.get("figure", "").startswith(bench + ".")}


def locked(name):
    return next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name)


# rows against the block's

def test_supply_rows_hold_the_locked_bounds():
    found = rows("bias_supply")
    assert found["bias_supply_total"]["max"] == locked("supply_current")["max"]
    assert found["bias_supply_detector_low"]["min"] == locked("detector_current_low")["min"]
    assert found["bias_supply_detector_high"]["max"] == locked("detector_current_high")["max"]


def test_startup_rows_hold_the_block_bounds():
    found = rows("bias_startup")
    for name in ("bias_startup_detector", "bias_startup_supply"):
        assert (found[name]["min"], found[name]["max"]) == (-bias.STARTUP_ERROR_PCT,
                                                            bias.STARTUP_ERROR_PCT)
        assert sorted(found[name]["at"]["ramp"]) == sorted(bias.SETTLE_BOUNDS_US)
    assert {found[name]["at"]["ramp"]: found[name]["max"] for name in
            ("bias_startup_settle_fast", "bias_startup_settle_slow")} == bias.SETTLE_BOUNDS_US


# supply deck on the stand-in

def test_supply_reads_sources_and_ports(tmp_path):
    blocks = bias.blocks(stand_in_run(tmp_path, SUPPLY), SUPPLY_FIGURES)
    assert sorted(blocks) == [-40, 27, 125]
    for found in blocks.values():
        # The stand-in's current grows with the supply and is bias_na at 1.8 V.
        assert found["bias_max_na"] == pytest.approx(BIAS_NA * 1.95 / 1.8, rel=1e-4)
        # echoed to six digits, so the sum holds to about one part in 1e5
        assert found["total_max_na"] == pytest.approx(found["bias_max_na"] + found["det_max_na"],
                                                      rel=1e-5)
        assert found["det_max_na"] > found["det_min_na"] > 0
        assert found["env_ref_min_mv"] == pytest.approx(250.0)
        assert found["env_ref_max_mv"] == pytest.approx(250.0)
        assert found["vg1_headroom_min_mv"] == pytest.approx(300.0)


# start-up deck on the stand-in

def test_later_supply_current_sets_the_settling_time(tmp_path):
    # The row's current on a gate that settles within microseconds leaves the
    # band long before the supply current does.
    found = bias.printed(stand_in_run(tmp_path, STARTUP, bias_tau="100u"), STARTUP_FIGURES)
    expected = 100.0 * math.log(20) + RAMP_US / 2
    assert found["settled_us"] == pytest.approx(expected, abs=SETTLE_TOLERANCE_US)
    assert found["dc_bias_na"] == pytest.approx(BIAS_NA)


@pytest.mark.parametrize(("shift", "error", "missed"), [
    pytest.param(0.051, 5.1, True, id="supply-just-past"),
    pytest.param(-0.049, -4.9, False, id="supply-just-inside"),
    pytest.param(0.049, 4.9, False, id="supply-just-inside-above")])
def test_settled_supply_error_against_the_rows(tmp_path, shift, error, missed):
    found = bias.printed(stand_in_run(tmp_path, STARTUP, bias_shift=shift), STARTUP_FIGURES)
    assert found["bias_error_pct"] == pytest.approx(error, abs=ERROR_TOLERANCE_PCT)
    assert abs(found["det_error_pct"]) < ERROR_TOLERANCE_PCT
    row = rows("bias_startup")["bias_startup_supply"]
    assert (not row["min"] <= found["bias_error_pct"] <= row["max"]) is missed


@pytest.mark.parametrize("shift", [
    # the supply current is zero after the start, so it never enters the band
    pytest.param(-1, id="dead"),
    pytest.param(-0.051, id="supply-just-past-below")])
def test_current_below_the_band_fails(tmp_path, shift):
    with pytest.raises(bias.BiasError, match="settled_s"):
        stand_in_run(tmp_path, STARTUP, bias_shift=shift)


# figures that cannot be read

STARTUP_LOG = """\
dc_det_na = 432.14
dc_bias_na = 253.6
det_na              =  4.321400e+02 from=  9.010000e-04 to=  1.001000e-03
bias_na             =  2.536000e+02 from=  9.010000e-04 to=  1.001000e-03
det_error_pct = 0.0010182
bias_error_pct = 0
settled_us = 139.93
"""


def test_startup_figures_are_read():
    found = bias.printed(STARTUP_LOG, STARTUP_FIGURES)
    assert found["bias_na"] == 253.6 and found["settled_us"] == 139.93


@pytest.mark.parametrize("log", [
    pytest.param("", id="empty"),
    pytest.param(STARTUP_LOG.replace("settled_us = 139.93\n", ""), id="settling-missing"),
    pytest.param(STARTUP_LOG.replace("0.0010182", "0.OO10182"), id="error-garbled"),
    pytest.param(STARTUP_LOG + "settled_us = 12\n", id="settling-twice")])
def test_unreadable_startup_output_fails(log):
    with pytest.raises(bias.BiasError):
        bias.printed(log, STARTUP_FIGURES)
