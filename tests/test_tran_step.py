import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import SizingError  # noqa: E402
from sizing.tran import STEP_MOVE_MAX, TRAN_DECK, noiseless_deck, step_move, tran_cap  # noqa: E402

CASE = """tran case
.control
tran 1n 32u 0 230p
echo "envelope_mv = 1"
* noisy run
alterparam noise_on = 1
reset
tran 1n 32u 0 230p
echo "envelope_noisy_mv = 1"
.endc
.end
"""


# the bench's cap

def test_bench_has_one_cap():
    stop, cap = tran_cap(TRAN_DECK.read_text())
    assert stop == "32u" and 0 < cap < 1152 // 2


def test_cap_of_the_case():
    assert tran_cap(CASE) == ("32u", 230)


def test_noiseless_deck_halves_the_cap_and_drops_the_noisy_run():
    text = noiseless_deck(CASE, 115)
    assert "tran 1n 32u 0 115p" in text
    assert "230p" not in text and "noise_on" not in text and "envelope_noisy_mv" not in text
    assert text.rstrip().endswith(".endc\n.end")


@pytest.mark.parametrize(("text", "said"), [
    pytest.param(CASE.replace("tran 1n 32u 0 230p", "tran 1n 32u"), "no line", id="no-cap"),
    pytest.param(CASE.replace("tran 1n 32u 0 230p\necho \"envelope_noisy",
                              "tran 1n 32u 0 115p\necho \"envelope_noisy"), "differ",
                 id="caps-differ"),
    pytest.param(CASE.replace("* noisy run", "* second run"), "noisy run", id="no-noisy-marker"),
    pytest.param("", "no line", id="empty"),
])
def test_garbled_deck_fails(text, said):
    with pytest.raises(SizingError, match=said):
        noiseless_deck(text, 115)


# the move when the cap is halved

@pytest.mark.parametrize(("coarse", "fine", "passed"), [
    (1.0, 1.0, True),
    (1.0049, 1.0, True),
    (0.9951, 1.0, True),
    (1.0051, 1.0, False),
    (0.9949, 1.0, False),
    (1.0, 1.0051, False),
    (2.0, 1.0, False),
])
def test_move_just_past_the_bound(coarse, fine, passed):
    assert (step_move(coarse, fine) < STEP_MOVE_MAX) is passed


@pytest.mark.parametrize(("coarse", "fine"), [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_no_step_fails(coarse, fine):
    with pytest.raises(SizingError, match="no step"):
        step_move(coarse, fine)
