import pytest

from magic_batch import NET_RULE, accepted, assert_accepted, assert_rejected, attempt, rejected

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
    rejected("wake::pair -gate_a vss -bulk vss", "-gate_a", "vss", id="pair-gate-on-bulk"),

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
    rejected("wake::mirror_row -gate 1g", "-gate", "1g", NET_RULE, id="mirror-net-gate"),
    rejected("wake::mirror_row -source 9s", "-source", "9s", NET_RULE, id="mirror-net-source"),
    rejected("wake::mirror_row -gate vss", "-gate", "vss", id="mirror-gate-on-bulk"),
    rejected("wake::mirror_row -units_a 2", "-units_a", "-ratios", id="mirror-unknown-option"),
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

    # mirror row, one reference unit and one output unit by default
    accepted("wake::mirror_row -w 0.42 -l 0.15", 4, id="mirror-size-minimum"),
    accepted("wake::mirror_row -ratios {32}", 35, id="mirror-ratio-maximum"),
    accepted("wake::mirror_row -ratios {1 1 1 1 1 1 1 1} -drains {a b c d e f g h}", 11,
             id="mirror-ratios-most"),
    accepted("wake::mirror_row -reference 16", 34, id="mirror-reference-maximum"),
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


# The kit's unit for -w 10.005 has all its corners on the 10 nm grid, and
# Magic saves such a cell without a magscale line.
def test_unit_saved_without_magscale_keeps_its_pitch(magic):
    outcome = magic("\n".join(
        f"wake::begin probe_{index}\nreport {{dict get [wake::pair -w {width}] pitch}}"
        for index, width in enumerate(["10", "10.005"])))
    (raised_even, even), (raised_odd, odd) = outcome.results
    assert not raised_even and not raised_odd, outcome.results
    assert odd == even, f"pitch {even} at -w 10, {odd} at -w 10.005"
