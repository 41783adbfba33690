import re
from pathlib import Path

import pytest

from magic_batch import (CASES, NET_RULE, accepted, assert_accepted, assert_rejected, attempt,
                         rejected, tcl_word)

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"]


REJECTED = [
    # pair, device and size
    rejected("wake::pair -device nokit", "-device", "nokit", *DEVICES, id="pair-device-nokit"),
    rejected("wake::pair -w 0.415", "-w", "0.42 to 50", id="pair-w-below"),
    rejected("wake::pair -w 50.005", "-w", "0.42 to 50", id="pair-w-above"),
    rejected("wake::pair -w 0.4225", "-w", "0.005 um grid", id="pair-w-off-grid"),
    rejected("wake::pair -l 0.145", "-l", "0.15 to 20", id="pair-l-below"),
    rejected("wake::pair -l 20.005", "-l", "0.15 to 20", id="pair-l-above"),
    rejected("wake::pair -device pfet_01v8_lvt -l 0.345", "-l", "0.35 to 20",
             id="pair-l-below-pfet-lvt"),
    rejected("wake::pair -nf 2 -l 0.255", "-l", "0.26 to 20", id="pair-l-below-nf2"),
    rejected("wake::pair -nf 0", "-nf", "1 to 2", id="pair-nf-below"),
    rejected("wake::pair -nf 3", "-nf", "1 to 2", id="pair-nf-above"),
    rejected("wake::pair -dummies 0", "-dummies", "1 to 4", id="pair-dummies-below"),
    rejected("wake::pair -dummies 5", "-dummies", "1 to 4", id="pair-dummies-above"),

    # pair, units and order
    rejected("wake::pair -units_a 0", "-units_a", "1 to 64", id="pair-units-a-below"),
    rejected("wake::pair -units_a 65", "-units_a", "1 to 64", id="pair-units-a-above"),
    rejected("wake::pair -units_b 0", "-units_b", "1 to 64", id="pair-units-b-below"),
    rejected("wake::pair -units_b 65", "-units_b", "1 to 64", id="pair-units-b-above"),
    rejected("wake::pair -style common_centroid -units_a 3 -units_b 4",
             "-units_a", "even", "2 to 64", id="pair-units-a-odd-centroid"),
    rejected("wake::pair -style common_centroid -units_a 4 -units_b 3",
             "-units_b", "even", "2 to 64", id="pair-units-b-odd-centroid"),
    rejected("wake::pair -style diagonal", "-style", "interdigitated", "common_centroid",
             id="pair-style-unknown"),
    rejected("wake::pair -units_a 4 -units_b 4 -order ABBAABB", "-order", "4 A and 4 B",
             id="pair-order-short"),
    rejected("wake::pair -units_a 4 -units_b 4 -order ABBAABBAA", "-order", "4 A and 4 B",
             id="pair-order-long"),
    rejected("wake::pair -units_a 2 -units_b 2 -order abba", "-order", "2 A and 2 B",
             id="pair-order-lower-case"),
    rejected("wake::pair -style common_centroid -order ABBA", "-order", "interdigitated",
             id="pair-order-with-centroid"),

    # pair, nets
    rejected("wake::pair -gate_a 1in", "-gate_a", "1in", NET_RULE, id="pair-net-leading-digit"),
    rejected("wake::pair -drain_b out-b", "-drain_b", "out-b", NET_RULE, id="pair-net-dash"),
    rejected("wake::pair -source_a _vss", "-source_a", "_vss", NET_RULE,
             id="pair-net-leading-underscore"),
    rejected("wake::pair -bulk {v dd}", "-bulk", "v dd", NET_RULE, id="pair-net-space"),
    rejected("wake::pair -gate_a vss -bulk vss", "-bulk vss", "-gate_a", id="pair-gate-on-bulk"),
    rejected("wake::pair -device pfet_01v8 -gate_b vdd", "-bulk vdd", "-gate_b",
             id="pair-gate-on-default-bulk"),
    rejected("wake::pair -drain_a x -source_a x", "-drain_a x", "-source_a",
             id="pair-drain-a-on-source"),
    rejected("wake::pair -drain_b source", "-drain_b source", "-source_b",
             id="pair-drain-b-on-default-source"),

    # single device
    rejected("wake::device -units 0", "-units", "1 to 64", id="device-units-below"),
    rejected("wake::device -units 65", "-units", "1 to 64", id="device-units-above"),
    rejected("wake::device -units three", "-units", "1 to 64", "three", id="device-units-garbled"),
    rejected("wake::device -drain x -source x", "-drain x", "bulk net vss",
             id="device-drain-on-source-off-bulk"),
    rejected("wake::device -device pfet_01v8 -drain vss -source vss", "-drain vss", "bulk net vdd",
             id="device-capacitor-on-other-bulk"),
    rejected("wake::device -gate 1g", "-gate", "1g", NET_RULE, id="device-net-leading-digit"),
    rejected("wake::device -w 0.415", "-w", "0.42 to 50", id="device-w-below"),
    rejected("wake::device -dummies 0", "-dummies", "1 to 4", "gate capacitor",
             id="device-dummies-zero-off-capacitor"),
    rejected("wake::device -dummies 0 -source vss", "-dummies", "gate capacitor",
             id="device-dummies-zero-drain-off-bulk"),
    rejected("wake::device -dummies 0 -drain vss -source x", "-dummies", "gate capacitor",
             id="device-dummies-zero-source-off-bulk"),
    rejected("wake::device -dummies -1 -drain vss -source vss", "-dummies", "1 to 4",
             id="device-dummies-below-zero"),
    rejected("wake::device -dummies 0.0 -drain vss -source vss", "-dummies", "1 to 4", "0.0",
             id="device-dummies-zero-garbled"),
    rejected("wake::device -dummies 5 -drain vss -source vss", "-dummies", "1 to 4",
             id="device-dummies-above"),

    # pair, garbled values
    rejected("wake::pair -w 1x", "-w", "0.42 to 50", "1x", id="pair-w-garbled"),
    rejected("wake::pair -w NaN", "-w", "0.42 to 50", id="pair-w-nan"),
    rejected("wake::pair -nf 1.5", "-nf", "1 to 2", "1.5", id="pair-nf-fraction"),
    rejected("wake::pair -units_a two", "-units_a", "1 to 64", "two", id="pair-units-a-garbled"),

    # pair, option list
    rejected("wake::pair -width 1", "-width", "-bulk", "-units_a", id="pair-unknown-option"),
    rejected("wake::pair -w", "-w", id="pair-w-without-value"),
    rejected("wake::pair -w", "-w", "0.42 to 50", id="pair-w-without-value-range"),
    rejected("wake::pair -w -l 0.5", "-w", id="pair-w-without-value-before-option"),
    rejected("wake::pair -w {}", "-w", id="pair-w-empty"),
    rejected("wake::pair -w {}", "-w", "0.42 to 50", id="pair-w-empty-range"),
    rejected("wake::pair -w 1 -w 2", "-w", "twice", id="pair-w-repeated"),
    rejected("wake::pair -w -w 2", "-w", "twice", id="pair-w-repeated-without-value"),
    rejected("wake::pair -gate_a g -l 0.5 -gate_a h", "-gate_a", "twice", id="pair-net-repeated"),

    # pair, site
    rejected("wake::pair -origin {1}", "-origin", "x and y", "-10000 to 10000", id="pair-origin-one"),
    rejected("wake::pair -origin {1 2 3}", "-origin", "x and y", id="pair-origin-three"),
    rejected("wake::pair -origin {}", "-origin", "x and y", id="pair-origin-empty"),
    rejected("wake::pair -origin", "-origin", "x and y", id="pair-origin-without-value"),
    rejected("wake::pair -origin {1 x}", "-origin", "'x'", id="pair-origin-garbled"),
    rejected('wake::pair -origin "\\{1 2"', "-origin", "x and y", id="pair-origin-unbalanced"),
    rejected("wake::pair -origin {10000.005 0}", "-origin", "-10000 to 10000",
             id="pair-origin-x-above"),
    rejected("wake::pair -origin {0 -10000.005}", "-origin", "-10000 to 10000",
             id="pair-origin-y-below"),
    rejected("wake::pair -origin {0.0025 0}", "-origin", "0.005 um grid", id="pair-origin-off-grid"),
    rejected("wake::pair -origin {0 0} -origin {5 0}", "-origin", "twice",
             id="pair-origin-repeated"),
    rejected("wake::pair -prefix 1a", "-prefix", "1a", "starting with a letter",
             id="pair-prefix-leading-digit"),
    rejected("wake::pair -prefix in-a", "-prefix", "in-a", id="pair-prefix-dash"),
    rejected("wake::pair -prefix _a", "-prefix", "_a", id="pair-prefix-leading-underscore"),

    # mirror row, device and size
    rejected("wake::mirror_row -device nokit", "-device", "nokit", *DEVICES,
             id="mirror-device-nokit"),
    rejected("wake::mirror_row -w 0.415", "-w", "0.42 to 50", id="mirror-w-below"),
    rejected("wake::mirror_row -l 0.145", "-l", "0.15 to 20", id="mirror-l-below"),
    rejected("wake::mirror_row -nf 3", "-nf", "1 to 2", id="mirror-nf-above"),
    rejected("wake::mirror_row -dummies 0", "-dummies", "1 to 4", id="mirror-dummies-below"),

    # mirror row, ratios and reference
    rejected("wake::mirror_row -ratios {11 1.5} -drains {a b}", "-ratios", "1 to 32", "1.5",
             id="mirror-ratio-fraction"),
    rejected("wake::mirror_row -ratios {11 x} -drains {a b}", "-ratios", "1 to 32", "x",
             id="mirror-ratio-garbled"),
    rejected("wake::mirror_row -ratios {33}", "-ratios", "1 to 32", id="mirror-ratio-above"),
    rejected("wake::mirror_row -ratios {0}", "-ratios", "1 to 32", id="mirror-ratio-below"),
    rejected("wake::mirror_row -ratios {}", "-ratios", id="mirror-ratios-empty"),
    rejected("wake::mirror_row -ratios {}", "-ratios", "1 to 8", id="mirror-ratios-empty-range"),
    rejected("wake::mirror_row -ratios {1 1 1 1 1 1 1 1 1} -drains {a b c d e f g h i}",
             "-ratios", "1 to 8", id="mirror-ratios-too-many"),
    rejected('wake::mirror_row -ratios "\\{1"', "-ratios", "1 to 8",
             id="mirror-ratios-unbalanced"),
    rejected("wake::mirror_row -ratios", "-ratios", id="mirror-ratios-without-value"),
    rejected("wake::mirror_row -ratios", "-ratios", "1 to 8",
             id="mirror-ratios-without-value-range"),
    rejected("wake::mirror_row -reference 0", "-reference", "1 to 16", id="mirror-reference-below"),
    rejected("wake::mirror_row -reference 17", "-reference", "1 to 16",
             id="mirror-reference-above"),
    rejected("wake::mirror_row -reference one", "-reference", "1 to 16", "one",
             id="mirror-reference-garbled"),

    # mirror row, nets and option list
    rejected("wake::mirror_row -ratios {1 1} -drains {a}", "-drains", "2 nets",
             id="mirror-drains-count"),
    rejected("wake::mirror_row -drains {gate}", "-drains", "distinct", id="mirror-drain-on-gate"),
    rejected("wake::mirror_row -drains {vss}", "-drains", "source net vss",
             id="mirror-drain-on-default-source"),
    rejected("wake::mirror_row -source src -ratios {1 1} -drains {out src}", "-drains",
             "source net src", id="mirror-drain-on-source"),
    rejected("wake::mirror_row -gate g -source g", "-source g", "-gate", id="mirror-gate-on-source"),
    rejected("wake::mirror_row -gate 1g", "-gate", "1g", NET_RULE, id="mirror-net-gate"),
    rejected("wake::mirror_row -source 9s", "-source", "9s", NET_RULE, id="mirror-net-source"),
    rejected("wake::mirror_row -gate vss", "-bulk vss", "-gate", id="mirror-gate-on-bulk"),
    rejected("wake::mirror_row -units_a 2", "-units_a", "-ratios", id="mirror-unknown-option"),
    rejected("wake::mirror_row -ratios {11} -ratios {11 1}", "-ratios", "twice",
             id="mirror-ratios-repeated"),
    rejected("wake::mirror_row -origin {0 0 0}", "-origin", "x and y", id="mirror-origin-three"),
    rejected("wake::mirror_row -prefix {m 1}", "-prefix", "m 1", id="mirror-prefix-space"),

    # mirror row, outputs by unit count
    rejected("wake::mirror_row -counts {2} -ratios {2}", "-counts", "-ratios", "exclude",
             id="mirror-counts-with-ratios"),
    rejected("wake::mirror_row -counts {65}", "-counts", "1 to 64", id="mirror-counts-above"),
    rejected("wake::mirror_row -counts {0}", "-counts", "1 to 64", id="mirror-counts-below"),
    rejected("wake::mirror_row -counts {}", "-counts", "1 to 8", id="mirror-counts-empty"),
    rejected("wake::mirror_row -counts {1 1 1 1 1 1 1 1 1} -drains {a b c d e f g h i}",
             "-counts", "1 to 8", id="mirror-counts-too-many"),
    rejected("wake::mirror_row -counts {2 x} -drains {a b}", "-counts", "1 to 64", "x",
             id="mirror-counts-garbled"),
    rejected("wake::mirror_row -counts {2 3}", "-drains", "2 nets", "each count",
             id="mirror-counts-drains-short"),
    rejected("wake::mirror_row -counts {2} -reference -1", "-reference", "0 to 16",
             id="mirror-counts-reference-below"),
    rejected("wake::mirror_row -counts {2} -reference 17", "-reference", "0 to 16",
             id="mirror-counts-reference-above"),
]

# instances are the units plus the dummies at both ends of every row
ACCEPTED = [
    # pair, two A and two B units by default
    accepted("wake::pair -w 0.42", 6, id="pair-w-minimum"),
    accepted("wake::pair -w 0.425", 6, id="pair-w-first-grid-step"),
    accepted("wake::pair -w 50", 6, id="pair-w-maximum"),
    accepted("wake::pair -l 0.15", 6, id="pair-l-minimum"),
    accepted("wake::pair -l 20", 6, id="pair-l-maximum"),
    accepted("wake::pair -device nfet_01v8_lvt", 6, id="pair-device-nfet-lvt"),
    accepted("wake::pair -device pfet_01v8", 6, id="pair-device-pfet"),
    accepted("wake::pair -device pfet_01v8_lvt -l 0.35", 6, id="pair-l-minimum-pfet-lvt"),
    accepted("wake::pair -device pfet_01v8_hvt", 6, id="pair-device-pfet-hvt"),
    accepted("wake::pair -nf 2 -l 0.26", 6, id="pair-nf-maximum"),
    accepted("wake::pair -dummies 4", 12, id="pair-dummies-maximum"),
    accepted("wake::pair -units_a 1 -units_b 1", 4, id="pair-units-minimum"),
    accepted("wake::pair -units_a 64 -units_b 1", 67, id="pair-units-a-maximum"),
    accepted("wake::pair -units_a 1 -units_b 64", 67, id="pair-units-b-maximum"),
    accepted("wake::pair -style common_centroid -units_a 2 -units_b 2", 8,
             id="pair-centroid-minimum"),
    accepted("wake::pair -style common_centroid -units_a 64 -units_b 2", 70,
             id="pair-centroid-maximum"),
    accepted("wake::pair -units_a 2 -units_b 2 -order BAAB", 6, id="pair-order-given"),
    accepted("wake::pair -gate_a g -gate_b Gate_B2", 6, id="pair-net-names"),
    accepted("wake::pair -drain_a x -source_b x", 6, id="pair-drain-on-other-source"),
    accepted("wake::pair -origin {10000 -10000}", 6, id="pair-origin-corner"),
    accepted("wake::pair -origin {-10000 10000}", 6, id="pair-origin-other-corner"),
    accepted("wake::pair -origin {0.005 -0.005}", 6, id="pair-origin-first-grid-step"),
    accepted("wake::pair -prefix m1", 6, id="pair-prefix"),

    # single device, one unit and two dummies by default
    accepted("wake::device", 3, id="device-units-minimum"),
    accepted("wake::device -units 64", 66, id="device-units-maximum"),
    accepted("wake::device -gate vss", 3, id="device-gate-on-bulk"),
    accepted("wake::device -drain vss -source vss", 3, id="device-capacitor"),
    accepted("wake::device -device pfet_01v8 -drain vdd", 3, id="device-capacitor-default-source"),
    accepted("wake::device -dummies 0 -drain vss -source vss", 1, id="device-capacitor-bare"),
    accepted("wake::device -device pfet_01v8 -units 2 -dummies 0 -drain vdd", 2,
             id="device-capacitor-bare-default-source"),

    # mirror row, one reference unit and one output unit by default
    accepted("wake::mirror_row -w 0.42 -l 0.15", 4, id="mirror-size-minimum"),
    accepted("wake::mirror_row -ratios {32}", 35, id="mirror-ratio-maximum"),
    accepted("wake::mirror_row -ratios {1 1 1 1 1 1 1 1} -drains {a b c d e f g h}", 11,
             id="mirror-ratios-most"),
    accepted("wake::mirror_row -reference 16", 34, id="mirror-reference-maximum"),
    accepted("wake::mirror_row -source src -drains {vss}", 4, id="mirror-drain-on-bulk-apart"),
    accepted("wake::mirror_row -reference 0 -counts {1}", 3, id="mirror-counts-minimum"),
    accepted("wake::mirror_row -reference 0 -counts {64}", 66, id="mirror-counts-maximum"),
    accepted("wake::mirror_row -reference 0 -counts {1 1 1 1 1 1 1 1} -drains {a b c d e f g h}",
             10, id="mirror-counts-most"),
    accepted("wake::mirror_row -reference 2 -counts {3 1} -drains {a b}", 8,
             id="mirror-counts-with-reference"),
    accepted("wake::mirror_row -reference 16 -counts {2}", 20, id="mirror-counts-reference-maximum"),
]


@pytest.mark.parametrize(("call", "fragments"), REJECTED)
def test_rejected_before_drawing(magic, call, fragments):
    assert_rejected(magic(attempt(call)), call, fragments)


@pytest.mark.parametrize(("call", "instances"), ACCEPTED)
def test_accepted_at_limit(magic, call, instances):
    assert_accepted(magic(attempt(call)), instances)


# An error on the leading zero is as good as ten A units.
def test_leading_zero_count_is_decimal(magic):
    outcome = magic(attempt("wake::pair -units_a 010 -units_b 2"))
    if outcome.raised:
        assert "-units_a" in outcome.message and "1 to 64" in outcome.message, outcome.message
    else:
        assert outcome.cell["instances"] == 10 + 2 + 2, outcome.cell


# a second primitive in a cell that already holds a case
def second(case, call, *fragments, id):
    return pytest.param(case, call, fragments, id=id)


def second_accepted(case, call, added, id):
    return pytest.param(case, call, added, id=id)


def after(case, call):
    return (f"wake::begin probe\nset first [source {tcl_word(CASES / f'{case}.tcl')}]\n"
            f"report_cell probe\nreport {{{call}}}\nreport_cell probe")


PAIR = "wake::pair -device nfet_01v8 -w 1 -l 0.5 -units_a 2 -units_b 2"
BANK = "wake::mim_array -w 5 -l 5 -rows 2 -columns 2 -top top -bottom bottom -shield bottom"
SMALL_BANK = "wake::mim_array -w 5 -l 5 -rows 1 -columns 1 -top top -bottom bottom -shield bottom"
TALL_BANK = "wake::mim_array -w 5 -l 5 -rows 8 -columns 1 -top top -bottom bottom -shield bottom"

SECOND_REJECTED = [
    # same place
    second("cell_with_pair", PAIR, "-origin {0 0}", "already in the edit cell", id="pair-on-pair"),
    second("cell_with_pair", f"{PAIR} -prefix second", "-origin {0 0}", id="pair-on-pair-prefixed"),
    second("cell_with_pair", "wake::mirror_row -prefix mirror", "-origin", id="mirror-on-pair"),
    second("cell_with_pair", "wake::resistor_array -prefix resistors", "-origin",
           id="resistors-on-pair"),
    second("cell_with_bank", f"{BANK} -prefix second", "-origin", "metal3", id="bank-on-bank"),

    # edges that touch
    second("cell_with_pair", f"{PAIR} -prefix second -origin [beside $first]", "-origin",
           id="pair-touching-right"),
    second("cell_with_pair", f"{PAIR} -prefix second -origin [beside $first 0 -1]", "-origin",
           id="pair-touching-left"),
    second("cell_with_pair", f"{PAIR} -prefix second -origin [beside $first -1]", "-origin",
           id="pair-one-step-over"),

    # A bank claims met2 and above, rows and arrays every layer. The array's
    # tracks both lie below it, where the tall bank reaches from -30 um.
    second("cell_with_pair", f"{SMALL_BANK} -prefix bank", "-origin", "metal2",
           id="bank-over-pair-tracks"),
    second("cell_with_bank", "wake::resistor_array -prefix resistors -origin [centre $first]",
           "-origin", id="resistors-under-bank"),
    second("cell_with_resistors",
           f"{TALL_BANK} -origin [list [lindex [centre $first] 0] -30] -prefix bank",
           "-origin", "metal2", id="bank-over-resistor-tracks"),

    # names
    second("cell_with_pair", f"{PAIR} -origin [beside $first 1]", "-prefix ''", "dummy_0",
           id="pair-names-taken"),
    second("cell_with_bank", f"{BANK} -origin {{50 0}}", "-prefix ''", "unit_0_0",
           id="bank-names-taken"),
    second("cell_with_resistors", "wake::resistor_array -origin {20 0}", "-prefix ''", "dummy_0",
           id="resistor-names-taken"),
]

# instances added by the second call
SECOND_ACCEPTED = [
    second_accepted("cell_with_pair", f"{PAIR} -prefix second -origin [beside $first 1]", 6,
           id="pair-one-step-clear-right"),
    second_accepted("cell_with_pair", f"{PAIR} -prefix second -origin [beside $first 1 -1]", 6,
           id="pair-one-step-clear-left"),
    second_accepted("cell_with_resistors", f"{SMALL_BANK} -origin [centre $first] -prefix bank", 1,
           id="bank-over-resistors"),
    second_accepted("cell_with_bank", f"{BANK} -origin {{50 0}} -prefix second", 4, id="bank-beside-bank"),
]


@pytest.mark.parametrize(("case", "call", "fragments"), SECOND_REJECTED)
def test_second_call_rejected_before_drawing(magic, case, call, fragments):
    outcome = magic(after(case, call))
    assert outcome.raised, f"{call} was accepted: {outcome.message}"
    assert outcome.message.startswith(f"{call.split()[0]}: "), outcome.message
    for fragment in fragments:
        assert fragment in outcome.message, f"{fragment!r} is not in: {outcome.message}"
    before, after_call = outcome.cells
    assert before["instances"] > 0 and before == after_call, \
        f"{call} drew before it failed: {before} then {after_call}"


@pytest.mark.parametrize(("case", "call", "added"), SECOND_ACCEPTED)
def test_second_call_accepted(magic, case, call, added):
    outcome = magic(after(case, call))
    assert not outcome.raised, outcome.message
    before, after_call = outcome.cells
    assert after_call["instances"] == before["instances"] + added, (before, after_call)
    assert after_call["paint"] > before["paint"], (before, after_call)


# The block's floorplan sets banks over resistor arrays, so the pair of them
# must pass Magic's full rules as the placement check lets them stand.
def test_bank_over_resistors_passes_drc(magic):
    outcome = magic(after("cell_with_resistors",
                          f"{SMALL_BANK} -origin [centre $first] -prefix bank") +
                    "\nreport {drc_marks probe}")
    placed, errors = outcome.results
    assert not placed[0], placed[1]
    assert errors == (False, ""), errors


# a primitive drawn at an origin is the one drawn at 0 0, moved
MOVE_UM = (12.345, -6.78)
MOVED = {
    "pair": PAIR + " -style common_centroid",
    "mirror": "wake::mirror_row -device pfet_01v8 -ratios {2 1} -drains {out_a out_b}",
    "resistors": "wake::resistor_array -segments 4 -taps {2 mid}",
    "bank": BANK + " -dummies 1",
}


def read_cell(path):
    shapes, uses, labels = [], [], []
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if (match := re.fullmatch(r"<< (\S+) >>", line)):
            layer = match[1]
        elif words[:1] == ["rect"] and layer != "checkpaint":
            shapes.append((layer, *map(int, words[1:5])))
        elif words[:1] == ["use"]:
            uses.append([words[2]])
        elif words[:1] == ["transform"]:
            uses[-1].extend(map(int, words[1:7]))
        elif words[:1] == ["rlabel"]:
            labels.append((words[1], *map(int, words[2:6]), words[-1]))
    return sorted(shapes), sorted(map(tuple, uses)), sorted(labels)


def moved(reading, dx, dy):
    shapes, uses, labels = reading
    return (sorted((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for layer, x1, y1, x2, y2 in shapes),
            sorted((name, a, b, c + dx, d, e, f + dy) for name, a, b, c, d, e, f in uses),
            sorted((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy, text)
                   for layer, x1, y1, x2, y2, text in labels))


@pytest.mark.parametrize("call", MOVED.values(), ids=MOVED.keys())
def test_origin_moves_the_whole_primitive(magic, tmp_path, call):
    origin = " ".join(map(str, MOVE_UM))
    outcome = magic(f"wake::begin here\nreport {{{call}}}\nreport_cell here\n"
                    f"wake::begin there\nreport {{{call} -origin {{{origin}}}}}\nreport_cell there")
    (here_raised, here), (there_raised, there) = outcome.results
    assert not here_raised and not there_raised, (here, there)
    dx, dy = (round(value / 0.005) for value in MOVE_UM)
    shapes, uses, labels = read_cell(tmp_path / "here.mag")
    assert shapes and uses and labels, "nothing read from here.mag"
    assert read_cell(tmp_path / "there.mag") == moved((shapes, uses, labels), dx, dy)
    for key in ("ring", "extent", "shield", "bank"):
        if f" {key} " in f" {here} ":
            found = re.search(rf"\b{key} \{{([-0-9 ]+)\}}", here)[1].split()
            expected = [int(value) + (dx, dy)[index % 2] for index, value in enumerate(found)]
            assert re.search(rf"\b{key} \{{([-0-9 ]+)\}}", there)[1].split() == \
                [str(value) for value in expected], key


# The kit's unit for -w 10.005 has all its corners on the 10 nm grid, and
# Magic saves such a cell without a magscale line.
def test_unit_saved_without_magscale_keeps_its_pitch(magic):
    outcome = magic("\n".join(
        f"wake::begin probe_{index}\nreport {{dict get [wake::pair -w {width}] pitch}}"
        for index, width in enumerate(["10", "10.005"])))
    (raised_even, even), (raised_odd, odd) = outcome.results
    assert not raised_even and not raised_odd, outcome.results
    assert odd == even, f"pitch {even} at -w 10, {odd} at -w 10.005"
