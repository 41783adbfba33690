import pytest

from magic_batch import CASES, NET_RULE, assert_rejected, attempt, tcl_word

STACKED_SIDE = "3.64 to 30 um"

REJECTED = [
    # kind
    pytest.param("-kind m3_3", ("-kind", "m3_1, m3_2, stacked", "m3_3"), id="kind-unknown"),
    pytest.param("-kind M3_2", ("-kind", "m3_1, m3_2, stacked"), id="kind-upper-case"),
    pytest.param("-kind", ("-kind", "got ''"), id="kind-without-value"),

    # m3_2 sizes and counts
    pytest.param("-kind m3_2 -w 1.99", ("-w", "2 to 30 um"), id="m3_2-w-below"),
    pytest.param("-kind m3_2 -w 30.01", ("-w", "2 to 30 um"), id="m3_2-w-above"),
    pytest.param("-kind m3_2 -l 1.99", ("-l", "2 to 30 um"), id="m3_2-l-below"),
    pytest.param("-kind m3_2 -l 30.01", ("-l", "2 to 30 um"), id="m3_2-l-above"),
    pytest.param("-kind m3_2 -w 10.005", ("-w", "0.01 um grid"), id="m3_2-w-off-grid"),
    pytest.param("-kind m3_2 -rows 17", ("-rows", "1 to 16"), id="m3_2-rows-above"),
    pytest.param("-kind m3_2 -columns 0", ("-columns", "1 to 16"), id="m3_2-columns-below"),
    pytest.param("-kind m3_2 -dummies 1", ("-dummies", "0 with -kind m3_2"), id="m3_2-dummies"),

    # m3_2 nets
    pytest.param("-kind m3_2 -top ct -bottom cb -shield ct", ("-shield", "top net ct"),
                 id="m3_2-shield-on-top"),
    pytest.param("-kind m3_2 -shield _x", ("-shield", "_x", NET_RULE), id="m3_2-shield-garbled"),
    pytest.param("-kind m3_2 -top ct -bottom ct", ("-bottom", "other than -top"),
                 id="m3_2-top-is-bottom"),

    # stacked sizes and counts
    pytest.param("-kind stacked -w 3.63", ("-w", STACKED_SIDE, "3.63"), id="stacked-w-below"),
    pytest.param("-kind stacked -w 30.01", ("-w", STACKED_SIDE), id="stacked-w-above"),
    pytest.param("-kind stacked -l 1.99", ("-l", "2 to 30 um"), id="stacked-l-below"),
    pytest.param("-kind stacked -l 30.01", ("-l", "2 to 30 um"), id="stacked-l-above"),
    pytest.param("-kind stacked -w 12.005", ("-w", "0.01 um grid"), id="stacked-w-off-grid"),
    pytest.param("-kind stacked -rows 0", ("-rows", "1 to 16"), id="stacked-rows-below"),
    pytest.param("-kind stacked -columns 17", ("-columns", "1 to 16"), id="stacked-columns-above"),
    pytest.param("-kind stacked -dummies 1", ("-dummies", "0 with -kind stacked"),
                 id="stacked-dummies"),

    # stacked nets, whose outer plates are the shield
    pytest.param("-kind stacked -shield shield", ("-shield", "stacked"), id="stacked-shield"),
    pytest.param("-kind stacked -top ct -bottom cb -shield cb", ("-shield", "stacked"),
                 id="stacked-shield-on-bottom"),
    pytest.param("-kind stacked -shield", ("-shield", "stacked"), id="stacked-shield-without-value"),
    pytest.param("-kind stacked -top ct -bottom ct", ("-bottom", "other than -top"),
                 id="stacked-top-is-bottom"),
    pytest.param("-kind stacked -top 1ct", ("-top", "1ct", NET_RULE), id="stacked-top-garbled"),

    # leaving the shield out is an m3_2 choice only
    pytest.param("-shield none", ("-shield", "m3_2"), id="m3_1-shield-none"),
]

# instances, labels
ACCEPTED = [
    pytest.param("-kind m3_2 -w 2 -l 2", 16, 3, id="m3_2-size-minimum"),
    pytest.param("-kind m3_2 -w 30 -l 30 -rows 1 -columns 1", 1, 3, id="m3_2-size-maximum"),
    pytest.param("-kind m3_2 -w 2 -l 30 -rows 1 -columns 2", 2, 3, id="m3_2-size-unequal"),
    pytest.param("-kind m3_2 -w 2 -l 2 -rows 16 -columns 16", 256, 3, id="m3_2-count-maximum"),
    pytest.param("-kind m3_2 -top ct -bottom cb -shield cb", 16, 3, id="m3_2-shield-on-bottom"),
    pytest.param("-kind m3_2 -shield none", 16, 2, id="m3_2-shield-none"),
    pytest.param("-kind stacked -w 3.64 -l 2", 16, 2, id="stacked-size-minimum"),
    pytest.param("-kind stacked -w 30 -l 30 -rows 1 -columns 1", 1, 2, id="stacked-size-maximum"),
    pytest.param("-kind stacked -w 3.64 -l 30 -rows 1 -columns 2", 2, 2, id="stacked-size-unequal"),
    pytest.param("-kind stacked -w 3.64 -l 2 -rows 16 -columns 16", 256, 2,
                 id="stacked-count-maximum"),
    pytest.param("-kind m3_1", 16, 3, id="m3_1-named"),
]


@pytest.mark.parametrize(("options", "fragments"), REJECTED)
def test_rejected_before_drawing(magic, options, fragments):
    call = f"wake::mim_array {options}"
    assert_rejected(magic(attempt(call)), call, fragments)


@pytest.mark.parametrize(("options", "instances", "labels"), ACCEPTED)
def test_accepted_at_limit(magic, options, instances, labels):
    outcome = magic(attempt(f"wake::mim_array {options}"))
    assert not outcome.raised, outcome.message
    assert outcome.cell["instances"] == instances, outcome.cell
    assert outcome.cell["labels"] == labels and outcome.cell["others"] == 1, outcome.cell


# Magic's full rules at the corners of the allowed sizes, and at sizes
# between them that the test cells do not use
DRAWN = [
    pytest.param("-kind m3_2 -w 2 -l 2 -rows 2 -columns 2", id="m3_2-minimum"),
    pytest.param("-kind m3_2 -w 30 -l 30 -rows 2 -columns 1", id="m3_2-maximum"),
    pytest.param("-kind m3_2 -w 2 -l 30 -rows 2 -columns 2 -shield bottom", id="m3_2-narrow-tied"),
    pytest.param("-kind m3_2 -w 30 -l 2 -rows 2 -columns 2 -shield none", id="m3_2-short-bare"),
    pytest.param("-kind m3_2 -w 7.33 -l 4.71 -rows 3 -columns 2", id="m3_2-odd"),
    pytest.param("-kind stacked -w 3.64 -l 2 -rows 2 -columns 2", id="stacked-minimum"),
    pytest.param("-kind stacked -w 30 -l 30 -rows 1 -columns 2", id="stacked-maximum"),
    pytest.param("-kind stacked -w 3.64 -l 30 -rows 2 -columns 2", id="stacked-narrow"),
    pytest.param("-kind stacked -w 30 -l 2 -rows 2 -columns 2", id="stacked-short"),
    pytest.param("-kind stacked -w 9.17 -l 5.53 -rows 3 -columns 2", id="stacked-odd"),
]


@pytest.mark.parametrize("options", DRAWN)
def test_drawn_bank_passes_drc(magic, options):
    outcome = magic(f"wake::begin probe\nreport {{wake::mim_array {options}}}\n"
                    "report {drc_marks probe}")
    drawn, errors = outcome.results
    assert not drawn[0], drawn[1]
    assert errors == (False, ""), errors


# An m3_2 or stacked bank claims met3 and above, so that it stands over the
# met1 and met2 tracks of a row, which an m3_1 bank's met2 shield refuses.
def after(case, call):
    return (f"wake::begin probe\nset first [source {tcl_word(CASES / f'{case}.tcl')}]\n"
            f"report_cell probe\nreport {{{call}}}\nreport_cell probe")


OVER = "-w 5 -l 5 -rows 1 -columns 1 -top ct -bottom cb -prefix bank -origin [centre $first]"


@pytest.mark.parametrize(("call", "added"), [
    pytest.param(f"wake::mim_array -kind m3_2 {OVER} -shield cb", 1, id="m3_2-over-pair"),
    pytest.param(f"wake::mim_array -kind stacked {OVER}", 1, id="stacked-over-pair"),
])
def test_upper_bank_over_row(magic, call, added):
    outcome = magic(after("cell_with_pair", call) + "\nreport {drc_marks probe}")
    placed, errors = outcome.results
    assert not placed[0], placed[1]
    before, after_call = outcome.cells
    assert after_call["instances"] == before["instances"] + added, (before, after_call)
    assert errors == (False, ""), errors


@pytest.mark.parametrize("call", [
    pytest.param(f"wake::mim_array -kind m3_2 {OVER}", id="m3_2-on-bank"),
    pytest.param(f"wake::mim_array -kind stacked {OVER}", id="stacked-on-bank"),
])
def test_upper_bank_on_bank_rejected(magic, call):
    outcome = magic(after("cell_with_bank", call))
    assert outcome.raised, f"{call} was accepted: {outcome.message}"
    assert "-origin" in outcome.message and "metal3" in outcome.message, outcome.message
    before, after_call = outcome.cells
    assert before == after_call, (before, after_call)
