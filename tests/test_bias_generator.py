import math
import os
import shutil
import tomllib

import pytest

from sizing import bias

TEMPERATURES = (-40.0, 27.0, 125.0)

# synthetic unit currents, nA
# One PTAT and three CTAT units give exactly 30, 40 and 50 nA, which is -25%
# and +25% against 27 C. Two and two give 30, 40 and 48 nA.
FLAT_PTAT = (4.0, 10.0, 16.0)
FLAT_CTAT = (12.0, 10.0, 8.0)

# ngspice check of the PTAT prediction
PREDICTION_TOLERANCE = 0.1
PREDICTION_DECK = """\
ptat core alone

Vsupply vdd 0 1.8
Vground vss 0 0
Xdut vdd vss vg1 sink_gate env_ref bias_generator
Vprobe probe 0 0.1
Xresistor probe vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100

.control
setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
.include $ROOT/benches/xhigh_restore.inc
op
let ptat_na = @m.xdut.xptat_unit.msky130_fd_pr__nfet_01v8[id] * 1e9
let wide_gmbs_over_gm = @m.xdut.xptat_wide0.msky130_fd_pr__nfet_01v8[gmbs] / @m.xdut.xptat_wide0.msky130_fd_pr__nfet_01v8[gm]
let segment_ohm = 0.1 / abs(i(vprobe))
echo "ptat_na = $&ptat_na"
echo "wide_gmbs_over_gm = $&wide_gmbs_over_gm"
echo "segment_ohm = $&segment_ohm"
.endc
.end
"""


def scaled(values, factor=1e-9):
    return [value * factor for value in values]


# weight picker

def test_flat_case_is_picked():
    ptat = [10.0, 10.0, 10.0]
    ctat = [10.0, 10.0, 10.0]
    pick = bias.pick_weights(TEMPERATURES, scaled(ptat), scaled(ctat), units=4)
    assert pick.spread == 0


def test_pick_balances_the_slopes():
    # 4 + 3 * 12 = 40, 10 + 3 * 10 = 40, 16 + 3 * 8 = 40
    pick = bias.pick_weights(TEMPERATURES, scaled(FLAT_PTAT), scaled(FLAT_CTAT), units=4)
    assert (pick.ptat_units, pick.ctat_units) == (1, 3)
    assert pick.spread == pytest.approx(0, abs=1e-12)


def test_branches_swapped_swap_the_pick():
    pick = bias.pick_weights(TEMPERATURES, scaled(FLAT_CTAT), scaled(FLAT_PTAT), units=4)
    assert (pick.ptat_units, pick.ctat_units) == (3, 1)


@pytest.mark.parametrize(("hot", "passes"), [(43.9, True), (44.1, False)])
def test_limit_at_the_hot_end(hot, passes):
    # Only CTAT units count here, so the sum is 4 times the CTAT unit.
    ctat = [10.0, 10.0, hot / 4]
    ptat = [1.0, 10.0, 100.0]
    arguments = (TEMPERATURES, scaled(ptat), scaled(ctat))
    if passes:
        assert bias.pick_weights(*arguments, units=4).high == pytest.approx(hot / 40 - 1)
    else:
        with pytest.raises(bias.BiasError, match="beyond 10%"):
            bias.pick_weights(*arguments, units=4)


@pytest.mark.parametrize(("cold", "hot", "worst"), [
    pytest.param(36.2, 42.0, 0.095, id="cold-worse"),
    pytest.param(38.0, 43.8, 0.095, id="hot-worse")])
def test_worst_end_in_both_orders(cold, hot, worst):
    ctat = [cold / 4, 10.0, hot / 4]
    ptat = [1.0, 10.0, 100.0]
    pick = bias.pick_weights(TEMPERATURES, scaled(ptat), scaled(ctat), units=4)
    assert pick.spread == pytest.approx(worst)
    assert (pick.low, pick.high) == pytest.approx((cold / 40 - 1, hot / 40 - 1))


@pytest.mark.parametrize(("temperatures", "ptat", "ctat"), [
    pytest.param((-40.0, 125.0), (1.0, 2.0), (2.0, 1.0), id="no-room-temperature"),
    pytest.param(TEMPERATURES, (1.0, 2.0), (2.0, 1.0, 1.0), id="lengths-differ"),
    pytest.param(TEMPERATURES, (0.0, 2.0, 3.0), (2.0, 1.0, 1.0), id="dead-branch"),
    pytest.param(TEMPERATURES, (math.nan, 2.0, 3.0), (2.0, 1.0, 1.0), id="not-finite")])
def test_bad_sweep_fails(temperatures, ptat, ctat):
    with pytest.raises(bias.BiasError):
        bias.pick_weights(temperatures, ptat, ctat)


# simulation output

GOOD = ("temp = -40\nptat_na = 13.9\nctat_na = 21.3\n"
        "temp = 27\nptat_na = 21.1\nctat_na = 20.1\n"
        "temp = 125\nptat_na = 36.1\nctat_na = 17.0\n")
NAMES = ("ptat_na", "ctat_na")


def test_blocks_are_read():
    table = bias.blocks(GOOD, NAMES)
    assert sorted(table) == [-40.0, 27.0, 125.0]
    assert table[125.0] == {"ptat_na": 36.1, "ctat_na": 17.0}


@pytest.mark.parametrize("log", [
    pytest.param("", id="empty"),
    pytest.param(GOOD.replace("ctat_na = 17.0\n", ""), id="figure-missing"),
    pytest.param(GOOD.replace("17.0", "17.O"), id="value-garbled"),
    pytest.param(GOOD.replace("17.0", "nan"), id="value-nan"),
    pytest.param(GOOD + "ctat_na = 17.0\n", id="figure-twice"),
    pytest.param("ptat_na = 1\n" + GOOD, id="figure-before-temperature"),
    pytest.param(GOOD + "temp = 27\nptat_na = 1\nctat_na = 1\n", id="temperature-twice"),
])
def test_unreadable_output_fails(log):
    with pytest.raises(bias.BiasError):
        bias.blocks(log, NAMES)


def test_single_figures_need_all_names():
    with pytest.raises(bias.BiasError, match="no settled_s"):
        bias.single("reference_na = 40\n", ("reference_na", "settled_s"))


# supply sweep and its total

SUPPLY_ROW = {"reference_min_na": 46.9, "reference_max_na": 48.2, "detector_min_na": 506.4,
              "detector_max_na": 521.1, "bias_max_na": 354.4, "total_max_na": 875.5,
              "ptat_max_na": 29.0, "ctat_max_na": 19.0, "startup_max_na": 0.0,
              "sense_min_us": 1.56, "sense_max_us": 1.69,
              "env_ref_min_mv": 239.0, "env_ref_max_mv": 250.0, "vg1_headroom_min_mv": 597.0}


def supply_log(**changes):
    row = SUPPLY_ROW | changes
    return "temp = 125\n" + "".join(f"{name} = {value}\n" for name, value in row.items())


def test_supply_rows_are_read():
    assert bias.supply_rows(supply_log())[125.0]["total_max_na"] == 875.5


@pytest.mark.parametrize(("total", "over"), [
    pytest.param(999.9, False, id="just-inside"),
    pytest.param(1000.1, True, id="just-past")])
def test_supply_budget(total, over):
    # a detector current that puts the total at the given figure
    log = supply_log(detector_max_na=total - 354.4, total_max_na=total)
    misses = bias.supply_misses("tt", bias.supply_rows(log))
    assert ("supply budget at tt, 125 C" in misses) is over


@pytest.mark.parametrize("log", [
    pytest.param(supply_log().replace("875.5", "875.S"), id="total-garbled"),
    pytest.param(supply_log().replace("total_max_na = 875.5\n", ""), id="total-missing"),
    # the bias current plus 440 nA, which is not what the supply delivers
    pytest.param(supply_log(total_max_na=794.4), id="total-below-its-parts"),
    pytest.param(supply_log(total_max_na=900.0), id="total-above-its-parts")])
def test_unreadable_total_fails(log):
    with pytest.raises(bias.BiasError):
        bias.supply_rows(log)


@pytest.mark.parametrize(("changes", "miss"), [
    pytest.param({"detector_min_na": 307.9}, "detector current", id="detector-low"),
    pytest.param({"detector_max_na": 572.1, "total_max_na": 926.0}, "detector current",
                 id="detector-high"),
    pytest.param({"startup_max_na": 1.1}, "start-up current", id="start-up")])
def test_supply_misses(changes, miss):
    misses = bias.supply_misses("tt", bias.supply_rows(supply_log(**changes)))
    assert misses == [f"{miss} at tt, 125 C"]


# loop bench output

LOOP_GOOD = ("loop broken at the gate of Xctat_gain\ndc_gain_db = 63.72\nunity_khz = 36.85\n"
             "phase_margin_deg = 81.45\ncrossover_khz = 295.7\ngain_margin_db = 18.1\n")


def test_loop_figures_are_read():
    found = bias.loop_figures(LOOP_GOOD)
    assert found["phase_margin_deg"] == 81.45 and found["gain_margin_db"] == 18.1


def test_loop_without_crossover_reads_none():
    output = LOOP_GOOD.replace("crossover_khz = 295.7\ngain_margin_db = 18.1\n", "")
    found = bias.loop_figures(output)
    assert found["crossover_khz"] is None and found["gain_margin_db"] is None


@pytest.mark.parametrize("output", [
    pytest.param("", id="empty"),
    pytest.param(LOOP_GOOD.replace("phase_margin_deg = 81.45\n", ""), id="margin-missing"),
    pytest.param(LOOP_GOOD.replace("81.45", "81.4S"), id="margin-garbled"),
    pytest.param(LOOP_GOOD.replace("gain_margin_db = 18.1\n", ""), id="crossover-alone"),
    pytest.param(LOOP_GOOD + "phase_margin_deg = 12\n", id="margin-twice")])
def test_unreadable_loop_output_fails(output):
    with pytest.raises(bias.BiasError):
        bias.loop_figures(output)


def test_phase_margin_limit_is_the_row():
    rows = tomllib.loads((bias.ROOT / "signoff" / "wake.toml").read_text())["spec"]
    assert [row["min"] for row in rows if row["name"] == "loop_phase_margin"] == \
        [bias.PHASE_MARGIN_MIN]


@pytest.mark.parametrize("name", [name for name in bias.ATTEMPT_ORDER if name != "netlist"])
def test_attempts_apply_to_the_netlist(tmp_path, name):
    if shutil.which("patch") is None:
        pytest.fail("the attempts need patch on the PATH")
    copy = bias.attempt_netlist(name, tmp_path)
    assert copy.read_text() != bias.NETLIST.read_text()


UNSETTLED = ("reference_na = 2.69641\n meas tran settled_s when near=0 fall=last failed!\n"
             "settled_s = \nError: measure  settled_s  when(WHEN) : out of interval\n"
             "Error: &settled_s: no such variable.\n")


@pytest.mark.parametrize(("may_fail", "count"), [
    pytest.param((), 2, id="strict"),
    pytest.param(("settled_s",), 0, id="settling-excused"),
    pytest.param(("settled",), 2, id="other-name")])
def test_failed_measure_is_excused_by_name(may_fail, count):
    assert len(bias.failures(UNSETTLED, may_fail)) == count


def test_excused_measure_keeps_other_errors():
    log = UNSETTLED + "Error: no such vector reference\n"
    assert bias.failures(log, ("settled_s",)) == ["Error: no such vector reference"]


def test_unknown_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bias.BiasError, match="nokit"):
        bias.header(bias.corners()["tt"], kit="nokit")


def test_corner_header_follows_res_and_cap():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    lines = bias.header(bias.corners()["ss_cold"])
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("parameters_res_high.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)


def test_netlist_weights_are_read():
    assert sum(bias.netlist_weights()) == bias.OUTPUT_UNITS


# prediction against ngspice

def test_ptat_current_against_ngspice(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the prediction needs ngspice on the PATH and PDK_ROOT")
    bench = tmp_path / "ptat_check.sp"
    bench.write_text(PREDICTION_DECK)
    monkeypatch.setattr(bias, "BENCHES", tmp_path)
    log = bias.simulate("ptat_check", bias.corners()["tt"], tmp_path / "run")
    found = bias.single(log, ("ptat_na", "wide_gmbs_over_gm", "segment_ohm"))

    # slope factor of the 8-unit side, four segments in its source
    # n is taken as 1 + gmbs/gm at the operating point. The peak of gm/ID of
    # the sizing sweep gives 1.49 and reads about 14% high here.
    slope_factor = 1 + found["wide_gmbs_over_gm"]
    resistance = 4 * found["segment_ohm"]
    predicted = bias.ptat_prediction(slope_factor, resistance)
    assert found["ptat_na"] * 1e-9 == pytest.approx(predicted, rel=PREDICTION_TOLERANCE)
