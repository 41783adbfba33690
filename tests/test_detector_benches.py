import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

# the sizing package, also when pytest is started outside the project root
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import bias  # noqa: E402
from sizing.compare import agrees  # noqa: E402
from sizing.detector import mim_capacitance  # noqa: E402
from sizing.targets import DETECTOR_CURRENT, REFERENCE_CURRENT, SIZES_SPICE  # noqa: E402

DETECTOR = ROOT / "spice" / "envelope_detector.spice"
GENERATOR = ROOT / "spice" / "bias_generator.spice"
NFET = "msky130_fd_pr__nfet_01v8"

# The hand figures leave out a few fF of junction capacitance on the
# detector node and
# read within 0.5% at tt. A factor of 2, a swapped ratio or gm + gmbs in
# place of gm (about 25% high) each fall far outside.
POLE_TOLERANCE = 0.02

# The sink row's drains sit at env, about 0.24 V below the drain of the
# reference diode, so the row carries about 3% less than the ratio says.
MIRROR_TOLERANCE = 0.05

BANDWIDTH_FIGURES = ("bandwidth_khz", "follower_gain_db", "psrr_db", "psrr_offset_db")
SUPPLY_FIGURES = ("total_max_na", "det_min_na", "det_max_na")
REFERENCE_FIGURES = ("reference_min_na", "reference_max_na")


# netlist and sizes

def parameters(path=SIZES_SPICE):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                found[name] = value
    return found


def size(name, path=SIZES_SPICE):
    table = parameters(path)
    if name not in table:
        raise AssertionError(f"{path} has no {name}")
    try:
        return float(table[name])
    except ValueError:
        raise AssertionError(f"{path} has {name}={table[name]}, not a number") from None


def units(prefix, netlist, w, l):
    """Instances named prefix*, each checked to take its size from w and l."""
    lines = [line for line in Path(netlist).read_text().splitlines()
             if line.lower().startswith(prefix.lower())]
    for line in lines:
        if f"w={{{w}}}" not in line or f"l={{{l}}}" not in line:
            raise AssertionError(f"{line!r} does not take w={{{w}}} l={{{l}}}")
    if not lines:
        raise AssertionError(f"{netlist} has no {prefix}* instance")
    return [line.split()[0].lower() for line in lines]


def mirror_ratio():
    sink = len(units("Xm2_", DETECTOR, "m2_w", "m2_l")) * size("m2_w") / size("m2_l")
    reference = len(units("Xreference ", GENERATOR, "reference_w", "reference_l")) \
        * size("reference_w") / size("reference_l")
    return sink / reference


def bank_capacitance():
    """CF, both MiMs of each stacked site."""
    lowers = units("Xcf_lower", DETECTOR, "cf_w", "cf_l")
    uppers = units("Xcf_upper", DETECTOR, "cf_upper_w", "cf_l")
    if len(lowers) != len(uppers):
        raise AssertionError(f"{DETECTOR} has {len(lowers)} lower and {len(uppers)} upper CF units")
    return (len(lowers) * mim_capacitance(size("cf_w"), size("cf_l"))
            + len(uppers) * mim_capacitance(size("cf_upper_w"), size("cf_l")))


def post_filter_capacitance():
    """The post-filter's MiMs on env, whose sizes the schematic gives in um."""
    lines = [line for line in DETECTOR.read_text().splitlines() if line.lower().startswith("xcp")]
    if not lines:
        raise AssertionError(f"{DETECTOR} has no Xcp instance")
    total = 0.0
    for line in lines:
        found = dict(re.findall(r"\b([wl])=([\d.]+)\b", line))
        if set(found) != {"w", "l"}:
            raise AssertionError(f"{line!r} gives no literal w and l")
        total += mim_capacitance(float(found["w"]), float(found["l"]))
    return total


# hand figures

def follower_pole(conductance, capacitance):
    return conductance / (2 * math.pi * capacitance)


def worst_miss(pairs):
    """Largest relative miss of simulated against predicted, over (predicted, simulated)."""
    if not pairs:
        raise ValueError("nothing to compare")
    for predicted, simulated in pairs:
        if predicted <= 0 or simulated <= 0:
            raise ValueError(f"{simulated:g} against {predicted:g} is no current")
    return max((abs(simulated / predicted - 1) for predicted, simulated in pairs))


# probed copies of the benches

def probe_lines(instances, quantities):
    lines = []
    for instance in instances:
        for quantity in quantities:
            lines += [f"let probe = @m.xdut.{instance}.{NFET}[{quantity}]",
                      f'echo "{instance}_{quantity} = $&probe"']
    return lines


def probed(bench, before=None, extra_save=None, after=()):
    """The bench's own deck with probe lines, saves ahead of the line starting before."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if text.count("\n.endc") != 1:
        raise AssertionError(f"benches/{bench}.sp has no single .endc")
    if before is not None:
        lines = text.splitlines()
        places = [index for index, line in enumerate(lines) if line.startswith(before)]
        if len(places) != 1:
            raise AssertionError(f"benches/{bench}.sp has {len(places)} lines starting {before!r}")
        lines.insert(places[0], extra_save)
        text = "\n".join(lines) + "\n"
    return text.replace("\n.endc", "\n" + "\n".join(after) + "\n.endc")


def require_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("the hand checks need ngspice on the PATH", pytrace=False)
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("the hand checks need PDK_ROOT", pytrace=False)


def run_probed(folder, name, text):
    """One ngspice run of a probed deck at tt, on both schematics."""
    require_tools()
    netlist = folder / "block.spice"
    netlist.write_text(f".include {GENERATOR}\n.include {DETECTOR}\n")
    (folder / f"{name}.sp").write_text(text)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bias, "BENCHES", folder)
        return bias.simulate(name, bias.corners()["tt"], folder / "run", netlist=netlist)


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    m1 = units("Xm1_", DETECTOR, "m1_w", "m1_l")
    m2 = units("Xm2_", DETECTOR, "m2_w", "m2_l")
    lines = probe_lines(m1, ("gm", "gmbs", "gds", "cgg")) + probe_lines(m2, ("gds",))
    log = run_probed(tmp_path_factory.mktemp("ac"), "ac_probed", probed("ac", after=lines))
    names = [f"{instance}_{quantity}" for instance in m1 for quantity in ("gm", "gmbs", "gds", "cgg")]
    names += [f"{instance}_gds" for instance in m2]
    return m1, m2, bias.single(log, (*BANDWIDTH_FIGURES, *names))


@pytest.fixture(scope="module")
def supply_run(tmp_path_factory):
    reference = f"@m.xdut.xbias.xreference.{NFET}[id]"
    lines = [f"let reference = {reference} * 1e9",
             "let reference_min_na = vecmin(reference)",
             "let reference_max_na = vecmax(reference)",
             'echo "reference_min_na = $&reference_min_na"',
             'echo "reference_max_na = $&reference_max_na"']
    text = probed("supply", before="dc ", extra_save=f"save all {reference}", after=lines)
    log = run_probed(tmp_path_factory.mktemp("supply"), "supply_probed", text)
    return bias.single(log, (*SUPPLY_FIGURES, *REFERENCE_FIGURES))


# bandwidth against gm / (2 pi C)

def pole_parts(m1, m2, found):
    def total(instances, quantity):
        return sum(found[f"{instance}_{quantity}"] for instance in instances)
    return {"gm": total(m1, "gm"), "gmbs": total(m1, "gmbs"),
            "gds": total(m1, "gds") + total(m2, "gds"), "gate": total(m1, "cgg")}


def test_bandwidth_is_gm_over_the_env_capacitance(ac_run):
    # With the body on the source, vbs stays zero and gmbs does not act, so
    # the source presents gm, with the output conductances of M1 and M2
    # beside it. The whole gate capacitance of M1 lies between rf_in and the
    # detector node and loads it next to the bank. Near the envelope pole
    # the post-filter's resistor is a short against its capacitor, which
    # adds to the bank.
    m1, m2, found = ac_run
    parts = pole_parts(m1, m2, found)
    load = bank_capacitance() + post_filter_capacitance() + parts["gate"]
    predicted = follower_pole(parts["gm"] + parts["gds"], load)
    simulated = found["bandwidth_khz"] * 1e3
    assert agrees(predicted, simulated, POLE_TOLERANCE), (predicted, simulated, parts)


def test_bandwidth_is_not_the_grounded_body_figure(ac_run):
    # gm + gmbs is the source conductance with the body on vss
    m1, m2, found = ac_run
    parts = pole_parts(m1, m2, found)
    grounded = follower_pole(parts["gm"] + parts["gmbs"] + parts["gds"],
                             bank_capacitance() + post_filter_capacitance() + parts["gate"])
    assert not agrees(grounded, found["bandwidth_khz"] * 1e3, POLE_TOLERANCE), grounded


def test_bank_is_the_planned_filter():
    # two stacked sites of 22 um, a 20.36 um m3_2 over each m3_1, 2 fF/um2, about 3.5 pF
    length = size("cf_l") + 0.15
    assert bank_capacitance() == pytest.approx(2 * 2e-15 * (22.15 + 20.51) * length, rel=1e-9)
    assert bank_capacitance() == pytest.approx(3.5e-12, rel=0.02)


@pytest.mark.parametrize(("factor", "accepted"), [
    (1.0, True), (1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
    (2.0, False), (0.5, False)])
def test_pole_tolerance(factor, accepted):
    predicted = follower_pole(10.9e-6, 4.56e-12)
    assert agrees(predicted, predicted * factor, POLE_TOLERANCE) is accepted


def test_pole_of_known_parts():
    # 2 pi x 1 uS over 1 pF is 159.155 kHz
    assert follower_pole(1e-6, 1e-12) == pytest.approx(159154.94, rel=1e-7)


# detector current against the mirror

def test_mirror_is_eleven_to_one():
    assert mirror_ratio() == DETECTOR_CURRENT / REFERENCE_CURRENT == 11


def test_detector_current_is_the_mirrored_reference(supply_run):
    ratio = mirror_ratio()
    pairs = [(ratio * supply_run["reference_min_na"], supply_run["det_min_na"]),
             (ratio * supply_run["reference_max_na"], supply_run["det_max_na"])]
    assert worst_miss(pairs) <= MIRROR_TOLERANCE, (pairs, supply_run)


@pytest.mark.parametrize(("factor", "accepted"), [
    (1.0, True), (1.0499, True), (0.9501, True), (1.0501, False), (0.9499, False),
    (12 / 11, False), (10 / 11, False), (1 / 11, False)])
def test_mirror_tolerance(factor, accepted):
    pairs = [(440.0, 440.0 * factor), (430.0, 430.0)]
    assert (worst_miss(pairs) <= MIRROR_TOLERANCE) is accepted


@pytest.mark.parametrize("pairs", [
    pytest.param([(440.0, 462.0), (430.0, 430.0)], id="worst-first"),
    pytest.param([(430.0, 430.0), (440.0, 462.0)], id="worst-last"),
    pytest.param([(430.0, 430.0), (440.0, 418.0)], id="worst-low")])
def test_worst_miss_in_either_order(pairs):
    assert worst_miss(pairs) == pytest.approx(0.05)


@pytest.mark.parametrize("pairs", [
    pytest.param([], id="empty"),
    pytest.param([(440.0, 0.0)], id="dead-row"),
    pytest.param([(-440.0, -440.0)], id="reversed-current")])
def test_worst_miss_refuses_no_current(pairs):
    with pytest.raises(ValueError):
        worst_miss(pairs)


# reading the probed runs

SUPPLY_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "total_max_na = 678.62\ndet_min_na = 423.01\ndet_max_na = 433.26\n"
              "reference_min_na = 39.9\nreference_max_na = 40.3\n")
NAMES = (*SUPPLY_FIGURES, *REFERENCE_FIGURES)


def test_probed_figures_are_read():
    assert bias.single(SUPPLY_LOG, NAMES)["reference_max_na"] == 40.3


@pytest.mark.parametrize("log", [
    pytest.param("", id="empty"),
    pytest.param(SUPPLY_LOG.replace("det_max_na = 433.26\n", ""), id="figure-missing"),
    pytest.param(SUPPLY_LOG.replace("433.26", ""), id="value-empty"),
    pytest.param(SUPPLY_LOG.replace("433.26", "433.2b"), id="value-garbled"),
    pytest.param(SUPPLY_LOG.replace("433.26", "nan"), id="value-nan"),
    pytest.param(SUPPLY_LOG + "reference_min_na = 39.9\n", id="figure-twice")])
def test_unreadable_probed_run_fails(log):
    with pytest.raises(bias.BiasError):
        bias.single(log, NAMES)


def test_probe_needs_its_anchor():
    with pytest.raises(AssertionError, match="0 lines"):
        probed("supply", before="tran ", extra_save="save all")


def test_sizes_without_a_width_fail(tmp_path):
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(".param m2_units=11 m2_l=4\n")
    with pytest.raises(AssertionError, match="no m2_w"):
        size("m2_w", sizes)


def test_garbled_size_fails(tmp_path):
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(".param m2_units=11 m2_w=1u0 m2_l=4\n")
    with pytest.raises(AssertionError, match="not a number"):
        size("m2_w", sizes)


def test_literal_unit_size_fails(tmp_path):
    netlist = tmp_path / "detector.spice"
    netlist.write_text("Xm2_0 env sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l={m2_l}\n")
    with pytest.raises(AssertionError, match="does not take"):
        units("Xm2_", netlist, "m2_w", "m2_l")
