import shutil
import subprocess

import pytest

from figures import signoff_figures
from magic_batch import (EMPTY, NET_RULE, ROOT, TIMEOUT_S, accepted, assert_accepted,
                         assert_rejected, attempt, magic_command, rejected)

CALLER = "wake::resistor_array"
WIDTHS = ["0.35", "0.69", "1.41", "2.85", "5.73"]
FIGURES = ("ptat_kohm", "ctat_kohm")

# test cell of layout/resistor_array.tcl, each half four segments
SEGMENTS_PER_HALF = 4
WIDTH_UM = 0.35
LENGTH_UM = 17.0

# sky130_fd_pr__res_xhigh_po in libs.tech/combined, the model that signoff runs
SHEET_OHM = 2000.0
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
CROWDING_WIDTH_UM = 0.69
CROWDING_LOSS = 0.0672
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
TOLERANCE = 0.03


def segment_ohm(width, length):
    # The model narrows a 0.35 um body by a fifth, so plain drawn squares
    # would read 22% low and fail the comparison.
    width_effective = (width - WIDTH_LOSS_UM
                       - CROWDING_LOSS * max(CROWDING_WIDTH_UM - width, 0.0))
    length_effective = length - LENGTH_LOSS_UM
    body = SHEET_OHM * length_effective / width_effective
    head = HEAD_OHM_UM / (width_effective + HEAD_WIDTH_UM)
    return body + 2 * head


def half_kohm():
    return SEGMENTS_PER_HALF * segment_ohm(WIDTH_UM, LENGTH_UM) / 1000


def close_enough(measured, expected):
    return abs(measured - expected) <= TOLERANCE * expected


def bench_figures(stdout, bench="resistor", corner="tt"):
    return signoff_figures(stdout, bench, corner, FIGURES)


# hand calculation

def test_hand_calculation_of_one_segment():
    # 2000 * 16.9408 / 0.271152 for the body and 111.95 ohm for each head
    assert segment_ohm(0.35, 17) == pytest.approx(125178, abs=1)
    assert segment_ohm(5.73, 10) == pytest.approx(2000 * 9.9408 / 5.674 + 2 * 188.2 / 7.084)


@pytest.mark.parametrize(("factor", "accepted"), [
    (1.0, True), (1.0299, True), (0.9701, True), (1.0301, False), (0.9699, False),
    (0.75, False), (0.5, False), (2.0, False)])
def test_tolerance_catches_a_missing_segment(factor, accepted):
    assert close_enough(half_kohm() * factor, half_kohm()) is accepted


# reading the bench's figures

GOOD = ("resistor tt: ptat_kohm=500.7, ctat_kohm=500.7, ctat_over_ptat=1\n"
        "Not a sign-off. Extracted netlists; runs in build/signoff/x.sim.resistor/spec\n")


def test_figures_are_read():
    assert bench_figures(GOOD) == {"ptat_kohm": 500.7, "ctat_kohm": 500.7, "ctat_over_ptat": 1.0}


@pytest.mark.parametrize("stdout", [
    pytest.param("", id="empty"),
    pytest.param("resistor tt: ctat_kohm=500.7, ctat_over_ptat=1\n", id="figure-missing"),
    pytest.param("resistor tt: ptat_kohm=500.7x, ctat_kohm=500.7\n", id="value-garbled"),
    pytest.param("resistor tt: ptat_kohm=nan, ctat_kohm=500.7\n", id="value-nan"),
    pytest.param("resistor tt: ptat_kohm=, ctat_kohm=500.7\n", id="value-empty"),
    pytest.param("resistor tt: ptat_kohm 500.7, ctat_kohm=500.7\n", id="no-equals"),
    pytest.param("resistor ss_cold: ptat_kohm=575.8, ctat_kohm=575.8\n", id="other-corner"),
    pytest.param(GOOD + GOOD, id="line-twice"),
])
def test_unreadable_output_fails(stdout):
    with pytest.raises(ValueError):
        bench_figures(stdout)


# measured against the hand calculation

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on the PATH", pytrace=False)
    folder = tmp_path_factory.mktemp("resistor_hand")

    # The layout is built here, so that the check reads the code as it
    # stands and leaves the project's build folder alone.
    built = subprocess.run(
        magic_command() + [str(ROOT / "layout" / "resistor_array.tcl")], cwd=folder,
        stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
        timeout=TIMEOUT_S)
    gds = folder / "build" / "gds" / "resistor_array.gds"
    assert gds.is_file(), f"layout script wrote no GDS\n{built.stdout[-3000:]}{built.stderr[-3000:]}"

    config = folder / "resistor_hand.toml"
    config.write_text(
        'include = "signoff/primitives.limits.toml"\n\n'
        "[library]\n"
        'cells = ["resistor_array"]\n'
        f'layout = "{folder}/build/gds/{{cell}}.gds"\n'
        'schematic = "spice/{cell}.spice"\n\n'
        "[[bench]]\n"
        'name = "resistor"\n'
        'deck = "benches/resistor_array.sp"\n'
        'cell = "resistor_array"\n')
    run = subprocess.run(
        [signoff, "sim", str(config), "resistor", "--corner", "tt"], cwd=ROOT,
        stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
        timeout=TIMEOUT_S)
    assert run.returncode == 0, f"signoff sim failed\n{run.stdout[-3000:]}{run.stderr[-3000:]}"
    return bench_figures(run.stdout)


# Both halves run at 100 mV and 27 C. At that voltage the model's voltage
# terms move a segment by less than 0.01%, and ngspice leaves out the
# temperature coefficients of an expression-valued resistor.
@pytest.mark.parametrize("figure", FIGURES)
def test_half_matches_hand_calculation(measured, figure):
    expected = half_kohm()
    assert close_enough(measured[figure], expected), (
        f"{figure} is {measured[figure]} kOhm, the hand calculation gives {expected:.2f} kOhm")


# options

REJECTED = [
    # width
    rejected("wake::resistor_array -width 0.34", "-width", *WIDTHS, id="width-below"),
    rejected("wake::resistor_array -width 0.36", "-width", *WIDTHS, id="width-between"),
    rejected("wake::resistor_array -width 5.74", "-width", *WIDTHS, id="width-above"),
    rejected("wake::resistor_array -width 0p35", "-width", *WIDTHS, id="width-garbled"),
    rejected("wake::resistor_array -width NaN", "-width", *WIDTHS, id="width-nan"),
    rejected("wake::resistor_array -width", "-width", *WIDTHS, id="width-without-value"),

    # length
    rejected("wake::resistor_array -length 0.505", "-length", "0.51 to 100", id="length-below"),
    rejected("wake::resistor_array -length 100.005", "-length", "0.51 to 100", id="length-above"),
    rejected("wake::resistor_array -length 21.802", "-length", "0.005 um grid",
             id="length-off-grid"),
    rejected("wake::resistor_array -length 21.8um", "-length", "0.51 to 100", "21.8um",
             id="length-garbled"),
    rejected("wake::resistor_array -length Inf", "-length", "0.51 to 100", id="length-inf"),
    rejected("wake::resistor_array -length", "-length", "0.51 to 100",
             id="length-without-value"),
    rejected("wake::resistor_array -length -segments 8", "-length", "0.51 to 100",
             id="length-without-value-before-option"),
    rejected("wake::resistor_array -length {}", "-length", "0.51 to 100", id="length-empty"),

    # segments and dummies
    rejected("wake::resistor_array -segments 0", "-segments", "1 to 64", id="segments-zero"),
    rejected("wake::resistor_array -segments 65", "-segments", "1 to 64", id="segments-above"),
    rejected("wake::resistor_array -segments 2.5", "-segments", "1 to 64", "2.5",
             id="segments-fraction"),
    rejected("wake::resistor_array -segments eight", "-segments", "1 to 64", "eight",
             id="segments-garbled"),
    rejected("wake::resistor_array -segments 010", "-segments", "1 to 64", "010",
             id="segments-leading-zero"),
    rejected("wake::resistor_array -segments", "-segments", "1 to 64",
             id="segments-without-value"),
    rejected("wake::resistor_array -dummies 0", "-dummies", "1 to 4", id="dummies-below"),
    rejected("wake::resistor_array -dummies 5", "-dummies", "1 to 4", id="dummies-above"),

    # taps
    rejected("wake::resistor_array -segments 8 -taps {0 mid}", "-taps", "1 to 7",
             id="tap-joint-below"),
    rejected("wake::resistor_array -segments 8 -taps {8 mid}", "-taps", "1 to 7",
             id="tap-joint-above"),
    rejected("wake::resistor_array -segments 1 -taps {1 mid}", "-taps", "none with one segment",
             id="tap-on-one-segment"),
    rejected("wake::resistor_array -segments 8 -taps {x mid}", "-taps", "1 to 7", "x",
             id="tap-joint-garbled"),
    rejected("wake::resistor_array -segments 8 -taps {4}", "-taps", "1 to 7", id="tap-without-net"),
    rejected("wake::resistor_array -segments 8 -taps {4 mid 4 other}", "-taps", "joint 4 twice",
             id="tap-joint-twice"),
    rejected('wake::resistor_array -segments 8 -taps "\\{4 mid"', "-taps", "1 to 7",
             id="taps-unbalanced"),
    rejected("wake::resistor_array -segments 8 -taps", "-taps", "1 to 7",
             id="taps-without-value"),
    rejected("wake::resistor_array -segments 8 -taps {}", "-taps", "1 to 7", id="taps-empty"),

    # nets
    rejected("wake::resistor_array -segments 8 -taps {4 1mid}", "-taps", "1mid", NET_RULE,
             id="net-tap-leading-digit"),
    rejected("wake::resistor_array -first top-end", "-first", "top-end", NET_RULE,
             id="net-first-dash"),
    rejected("wake::resistor_array -last _b", "-last", "_b", NET_RULE,
             id="net-last-leading-underscore"),
    rejected("wake::resistor_array -bulk {v ss}", "-bulk", "v ss", NET_RULE, id="net-bulk-space"),
    rejected("wake::resistor_array -first", "-first", NET_RULE, id="net-first-without-value"),
    rejected("wake::resistor_array -first a -last a", "distinct", "a is named twice",
             id="net-ends-equal"),
    rejected("wake::resistor_array -segments 8 -first a -taps {4 a}", "distinct",
             "a is named twice", id="net-tap-on-end"),

    # option list
    rejected("wake::resistor_array -w 0.35", "-w", "-length", "-width", id="unknown-option"),
    rejected("wake::resistor_array -length 10 -segments 2 -length 20", "-length", "twice",
             id="length-repeated"),

    # site
    rejected("wake::resistor_array -origin {0}", "-origin", "x and y", id="origin-one"),
    rejected("wake::resistor_array -origin {0 10000.005}", "-origin", "-10000 to 10000",
             id="origin-y-above"),
    rejected("wake::resistor_array -prefix 9r", "-prefix", "9r", id="prefix-leading-digit"),
]

# instances are the segments plus the dummies at both ends
ACCEPTED = [
    accepted("wake::resistor_array", 4, id="defaults"),
    *[accepted(f"wake::resistor_array -width {width} -length 2", 4, id=f"width-{width}")
      for width in WIDTHS],
    accepted("wake::resistor_array -width 0.350", 4, id="width-as-number"),
    accepted("wake::resistor_array -length 0.51", 4, id="length-minimum"),
    accepted("wake::resistor_array -length 100", 4, id="length-maximum"),
    accepted("wake::resistor_array -segments 1", 3, id="segments-minimum"),
    accepted("wake::resistor_array -length 1 -segments 64", 66, id="segments-maximum"),
    accepted("wake::resistor_array -dummies 4", 10, id="dummies-maximum"),
    accepted("wake::resistor_array -segments 8 -taps {1 a 7 b}", 10, id="tap-joints-at-limits"),
    accepted("wake::resistor_array -segments 8 -taps {4 vss} -first ptat -last ctat", 10,
             id="tap-on-bulk"),
    accepted("wake::resistor_array -segments 3 -first vss -taps {2 mid}", 5, id="end-on-bulk"),
    accepted("wake::resistor_array -origin {-3.5 2.005} -prefix ptat", 4, id="origin-and-prefix"),
]


@pytest.mark.parametrize(("call", "fragments"), REJECTED)
def test_rejected_before_drawing(magic, call, fragments):
    assert_rejected(magic(attempt(call)), call, fragments)


@pytest.mark.parametrize(("call", "instances"), ACCEPTED)
def test_accepted_at_limit(magic, call, instances):
    assert_accepted(magic(attempt(call)), instances)


def test_joints_and_nets(magic):
    outcome = magic(attempt(
        "dict get [wake::resistor_array -segments 8 -taps {4 common} -first ptat -last ctat] joints"))
    assert outcome.message == "0 ptat 4 common 8 ctat"


def test_generator_missing_is_named(magic):
    outcome = magic(
        "wake::begin probe\n"
        "rename ::sky130::sky130_fd_pr__res_xhigh_po_0p69_draw {}\n"
        "report {wake::resistor_array -width 0.69}\n"
        "report_cell probe")
    assert outcome.raised
    assert "-width 0.69 has no generator loaded" in outcome.message, outcome.message
    assert outcome.cell == EMPTY, outcome.cell
