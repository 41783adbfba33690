from decimal import Decimal

import pytest

from magic_batch import assert_accepted, assert_rejected, attempt, run_script

# The bounds are the widths that the row code gives for these rows. Magic's
# full rules pass each row drawn at its bound and fail it one grid step wider.
REPORTED = ("wake::pair -device nfet_01v8 -l 20 -units_a 1 -units_b 1 "
            "-source_a vss -source_b vss -bulk vss")
ROWS = [
    pytest.param(REPORTED, "25.36", "LU.2", 4, id="interdigitated-nfet"),
    pytest.param("wake::pair -device pfet_01v8 -l 20 -units_a 1 -units_b 1",
                 "24.52", "LU.3", 4, id="interdigitated-pfet"),
    pytest.param("wake::pair -device nfet_01v8 -l 20 -style common_centroid -units_a 2 -units_b 2",
                 "12.23", "LU.2", 8, id="common-centroid-nfet"),
    pytest.param("wake::pair -device pfet_01v8 -l 20 -style common_centroid -units_a 2 -units_b 2",
                 "12.05", "LU.3", 8, id="common-centroid-pfet"),
    pytest.param("wake::mirror_row -device nfet_01v8 -l 20", "25.96", "LU.2", 4, id="mirror-nfet"),
    pytest.param("wake::mirror_row -device pfet_01v8 -l 20", "25.72", "LU.3", 4, id="mirror-pfet"),
]
STEP = Decimal("0.005")


def past(bound):
    return str(Decimal(bound) + STEP)


@pytest.mark.parametrize(("call", "bound", "rule", "instances"), ROWS)
def test_one_step_past_bound_is_rejected(magic, call, bound, rule, instances):
    wider = f"{call} -w {past(bound)}"
    assert_rejected(magic(attempt(wider)), wider,
                    ("-w", f"at most {bound} um", "15 um", f"latch-up rule {rule}", f"got {past(bound)}"))


@pytest.mark.parametrize(("call", "bound", "rule", "instances"), ROWS)
def test_bound_is_accepted(magic, call, bound, rule, instances):
    assert_accepted(magic(attempt(f"{call} -w {bound}")), instances)


def test_reported_call_is_rejected(magic):
    call = f"{REPORTED} -w 50"
    assert_rejected(magic(attempt(call)), call, ("-w", "at most 25.36 um", "LU.2", "got 50"))


# The ring's left and right sides reach every diffusion of a short row.
def test_short_row_takes_widest_unit(magic):
    assert_accepted(magic(attempt("wake::pair -device pfet_01v8 -w 50")), 6)


# A refused row keeps a unit that an earlier row of the session placed.
def test_refusal_keeps_shared_unit(magic):
    outcome = magic("wake::begin first\nwake::pair -w 30\n"
                    "wake::begin second\nreport {wake::pair -w 30 -units_a 16 -units_b 16}\n"
                    "report {cellname list children first}\nreport_cell second")
    assert len(outcome.results) == 2, outcome.stdout
    (raised, message), (_, children) = outcome.results
    assert raised and "LU.2" in message, message
    assert len(children.split()) == 1, children
    assert outcome.cell["paint"] == 0 and outcome.cell["instances"] == 0, outcome.cell


# Magic's full rules on each row at its bound, and with the bound lifted
# one grid step wider
@pytest.fixture(scope="module")
def marks(tmp_path_factory):
    lines = []
    for lifted in (False, True):
        if lifted:
            lines.append('proc wake::latchup_height {args} {return ""}')
        for index, row in enumerate(ROWS):
            call, bound = row.values[:2]
            name = f"{'past' if lifted else 'inside'}_{index}"
            width = past(bound) if lifted else bound
            lines += [f"wake::begin {name}", f"report {{{call} -w {width}}}",
                      f"wake::finish {name}", f"report {{drc_marks {name}}}"]
    outcome = run_script("\n".join(lines), tmp_path_factory.mktemp("latchup"))
    assert len(outcome.results) == 4 * len(ROWS), outcome.stdout
    for raised, message in outcome.results:
        assert not raised, message
    found = [message for _, message in outcome.results[1::2]]
    return found[:len(ROWS)], found[len(ROWS):]


@pytest.mark.parametrize("index", range(len(ROWS)), ids=[row.id for row in ROWS])
def test_bound_passes_magic_rules(marks, index):
    inside, _ = marks
    assert inside[index] == "", inside[index]


@pytest.mark.parametrize("index", range(len(ROWS)), ids=[row.id for row in ROWS])
def test_one_step_past_bound_fails_latchup_rule(marks, index):
    _, wider = marks
    rule = ROWS[index].values[2]
    reasons = [mark for mark in wider[index].split("; ") if mark]
    assert reasons, "no marks one grid step past the bound"
    assert all(f"({rule})" in reason for reason in reasons), reasons
