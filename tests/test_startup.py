import math
import os
import re
import shutil
import tomllib

import pytest

from sizing import bias

ROOT = bias.ROOT
CONFIG = ROOT / "signoff" / "wake.toml"
DECK = ROOT / "benches" / "startup.sp"
STAND_IN = ROOT / "tests" / "cases" / "startup_stand_in.spice"

# currents of the stand-in at the operating point, nA
DETECTOR_NA = 400.0
OTHER_NA = 200.0

# A first-order lag behind a 1 us ramp trails a step at half the ramp.
RAMP_US = 1.0
SETTLE_TOLERANCE_US = 1.0
ERROR_TOLERANCE_PCT = 0.01


def needs_tools():
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the start-up bench needs ngspice on the PATH and PDK_ROOT")


def stand_in_run(folder, det_tau="20u", other_tau="20u", det_shift=0, other_shift=0):
    needs_tools()
    parameters = {"ramp": "1u", "det_tau": det_tau, "other_tau": other_tau,
                  "det_shift": det_shift, "other_shift": other_shift}
    log = bias.simulate("startup", bias.corners()["tt"], folder, parameters, netlist=STAND_IN)
    return bias.printed(log, bias.BLOCK_STARTUP_FIGURES)


def band_exit_us(det_tau_us, other_tau_us, band=0.05):
    """Last time outside the band of the stand-in's total current, by bisection."""
    def outside(t):
        lag = t - RAMP_US / 2
        total = DETECTOR_NA * math.exp(-lag / det_tau_us) + OTHER_NA * math.exp(-lag / other_tau_us)
        return total / (DETECTOR_NA + OTHER_NA) - band
    low, high = RAMP_US, 100 * max(det_tau_us, other_tau_us)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if outside(middle) > 0 else (low, middle)
    return low


def rows():
    return tomllib.loads(CONFIG.read_text()).get("spec", [])


# rows and constants

def test_error_rows_hold_the_band():
    found = [row for row in rows() if row.get("figure") in
             ("startup.det_error_pct", "startup.total_error_pct")]
    assert len(found) == 2
    for row in found:
        assert (row["min"], row["max"]) == (-bias.STARTUP_ERROR_PCT, bias.STARTUP_ERROR_PCT)
        assert sorted(row["at"]["ramp"]) == sorted(bias.SETTLE_BOUNDS_US)


def test_settle_rows_hold_the_bounds():
    found = {row["at"]["ramp"]: row["max"] for row in rows()
             if row.get("figure") == "startup.settled_us"}
    assert found == bias.SETTLE_BOUNDS_US


def test_deck_band_is_the_rows():
    band = re.search(r"^\.param band = (\S+)$", DECK.read_text(), re.MULTILINE)
    assert band is not None and float(band.group(1)) * 100 == bias.STARTUP_ERROR_PCT


# the deck on a stand-in

@pytest.mark.parametrize(("det_tau", "other_tau"), [
    pytest.param(100.0, 50.0, id="detector-later"),
    pytest.param(50.0, 150.0, id="total-later")])
def test_later_current_sets_the_settling_time(tmp_path, det_tau, other_tau):
    found = stand_in_run(tmp_path, f"{det_tau:g}u", f"{other_tau:g}u")
    detector = det_tau * math.log(20) + RAMP_US / 2
    expected = max(detector, band_exit_us(det_tau, other_tau))
    assert found["settled_us"] == pytest.approx(expected, abs=SETTLE_TOLERANCE_US)
    assert found["dc_det_na"] == pytest.approx(DETECTOR_NA)
    assert found["dc_total_na"] == pytest.approx(DETECTOR_NA + OTHER_NA)


@pytest.mark.parametrize(("det_shift", "other_shift", "det_error", "total_error", "missed"), [
    pytest.param(0.051, 0, 5.1, 3.4, ["detector"], id="detector-just-past"),
    pytest.param(-0.049, 0, -4.9, -3.2667, [], id="detector-just-inside"),
    pytest.param(0, 0.153, 0, 5.1, ["total"], id="total-just-past"),
    pytest.param(0, -0.147, 0, -4.9, [], id="total-just-inside")])
def test_settled_error_against_the_rows(tmp_path, det_shift, other_shift, det_error,
                                        total_error, missed):
    found = stand_in_run(tmp_path, det_shift=det_shift, other_shift=other_shift)
    assert found["det_error_pct"] == pytest.approx(det_error, abs=ERROR_TOLERANCE_PCT)
    assert found["total_error_pct"] == pytest.approx(total_error, abs=ERROR_TOLERANCE_PCT)
    misses = bias.startup_misses("tt", "1u", found)
    assert [miss.split()[0] for miss in misses] == missed


@pytest.mark.parametrize(("det_shift", "other_shift"), [
    # the detector current is zero after the start, so it never enters the band
    pytest.param(-1, 0, id="dead"),
    pytest.param(-0.051, 0, id="detector-just-past-below"),
    pytest.param(0, -0.153, id="total-just-past-below")])
def test_current_below_the_band_fails(tmp_path, det_shift, other_shift):
    # A current that rises into its end short of the band never crosses it,
    # so the run prints no settling time and fails.
    with pytest.raises(bias.BiasError, match="settled_s"):
        stand_in_run(tmp_path, det_shift=det_shift, other_shift=other_shift)


# figures and misses

STARTUP_LOG = """\
dc_det_na = 431.45
dc_total_na = 674.99
det_na              =  4.314481e+02 from=  9.010000e-04 to=  1.001000e-03
total_na            =  6.750013e+02 from=  9.010000e-04 to=  1.001000e-03
det_error_pct = -0.000437
total_error_pct = 0.001669
det_settled_s       =  1.783628e-04
total_settled_s     =  1.723085e-04
settled_us = 178.363
"""


def test_echo_and_meas_figures_are_read():
    found = bias.printed(STARTUP_LOG, bias.BLOCK_STARTUP_FIGURES)
    assert found["det_na"] == 431.4481 and found["settled_us"] == 178.363


@pytest.mark.parametrize("log", [
    pytest.param("", id="empty"),
    pytest.param(STARTUP_LOG.replace("settled_us = 178.363\n", ""), id="settling-missing"),
    pytest.param(STARTUP_LOG.replace("settled_us = 178.363", "settled_us = "),
                 id="settling-empty"),
    pytest.param(STARTUP_LOG.replace("-0.000437", "-0.OOO437"), id="error-garbled"),
    pytest.param(STARTUP_LOG.replace("674.99", "inf"), id="not-finite"),
    pytest.param(STARTUP_LOG + "settled_us = 12\n", id="settling-twice")])
def test_unreadable_startup_output_fails(log):
    with pytest.raises(bias.BiasError):
        bias.printed(log, bias.BLOCK_STARTUP_FIGURES)


def startup_row(**changes):
    return {"det_error_pct": 0.0, "total_error_pct": 0.0, "settled_us": 100.0} | changes


@pytest.mark.parametrize(("ramp", "settled", "missed"), [
    pytest.param("1u", 499.9, False, id="fast-just-inside"),
    pytest.param("1u", 500.1, True, id="fast-just-past"),
    pytest.param("1m", 1499.9, False, id="slow-just-inside"),
    pytest.param("1m", 1500.1, True, id="slow-just-past")])
def test_settling_bound(ramp, settled, missed):
    misses = bias.startup_misses("tt", ramp, startup_row(settled_us=settled))
    assert bool(misses) is missed


@pytest.mark.parametrize(("changes", "count"), [
    pytest.param({"det_error_pct": 5.01, "total_error_pct": 4.99}, 1, id="detector-worse"),
    pytest.param({"det_error_pct": 4.99, "total_error_pct": -5.01}, 1, id="total-worse"),
    pytest.param({"det_error_pct": -5.01, "total_error_pct": 5.01}, 2, id="both")])
def test_error_misses(changes, count):
    assert len(bias.startup_misses("tt", "1u", startup_row(**changes))) == count


@pytest.mark.parametrize(("changes", "miss"), [
    pytest.param({"det_na": 307.9}, "detector current", id="detector-low"),
    pytest.param({"det_na": 572.1}, "detector current", id="detector-high"),
    pytest.param({"total_na": 1000.1}, "supply budget", id="total-high")])
def test_dc_misses(changes, miss):
    row = {"det_na": 440.0, "total_na": 700.0} | changes
    misses = bias.dc_misses("tt", row)
    assert len(misses) == 1 and misses[0].startswith(miss)


def test_dc_inside_the_rows():
    assert bias.dc_misses("tt", {"det_na": 308.1, "total_na": 999.9}) == []


# crossings and the block's netlist

def test_crossings_name_the_lock_corners_they_repeat():
    found = {corner.name: locked for corner, locked in bias.block_crossing_corners()}
    assert found == {"ss_hot_lowrc": "ss_hot_lowrc", "sf_hot_lowrc": None,
                     "ff_cold_highrc": "ff_cold_highrc", "fs_cold_highrc": None}


def test_block_netlist_holds_both_cells(tmp_path):
    text = bias.block_netlist(tmp_path).read_text()
    assert re.findall(r"^\.subckt (\w+)", text, re.MULTILINE) == \
        ["bias_generator", "envelope_detector"]
    includes = re.findall(r"^\.include (\S+)$", text, re.MULTILINE)
    assert includes and all(os.path.isfile(path) and os.path.isabs(path) for path in includes)


def test_missing_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bias, "BLOCK_SCHEMATICS", (tmp_path / "nothing.spice",))
    with pytest.raises(bias.BiasError, match="cannot read"):
        bias.block_netlist(tmp_path)
