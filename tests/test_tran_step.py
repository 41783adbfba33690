import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import SizingError  # noqa: E402
from sizing.tran import (NOISY_DECK, RUN_INCLUDE, RUN_LINE, STEP_MOVE_MAX, TRAN_DECK,  # noqa: E402
                         capped_deck, step_move, tran_cap)

RUN = """setcs xhigh_bodies = $ROOT/benches/xhigh_bodies.py
tran 1n 32u 0 230p
.include $ROOT/benches/tran_windows.inc
"""

DECK = f"""tran case
.param noise_on = 0
.control
{RUN_LINE}
echo "envelope_mv = 1"
.endc
.end
"""


PAIRS = re.compile(r"^let pairs = (\d+)$", re.MULTILINE)


# the benches' cap and length

def test_run_has_one_cap():
    stop, cap = tran_cap(RUN_INCLUDE.read_text())
    assert stop == "$&stop_time" and 0 < cap < 1152 // 2


def test_run_lasts_the_decks_pairs():
    assert "let stop_time = pairs * 8e-6" in RUN_INCLUDE.read_text()


@pytest.mark.parametrize(("deck", "pairs"), [(TRAN_DECK, 2), (NOISY_DECK, 4)],
                         ids=["tran", "tran_noisy"])
def test_deck_sets_its_pairs_before_the_run(deck, pairs):
    text = deck.read_text()
    assert PAIRS.findall(text) == [str(pairs)]
    assert text.index("let pairs") < text.index(RUN_LINE)


def test_residue_window_follows_the_run():
    # a fixed window would miss the last carrier-on half-period of a shorter run
    assert not re.search(r"\b(from|to)=\d", TRAN_DECK.read_text())


@pytest.mark.parametrize("deck", [TRAN_DECK, NOISY_DECK], ids=["tran", "tran_noisy"])
def test_both_decks_take_the_shared_circuit_and_run(deck):
    # A transient of the deck's own could take another cap than the shared run's.
    text = deck.read_text()
    assert text.count(RUN_LINE) == 1
    assert text.count(".include $ROOT/benches/tran_circuit.inc") == 1
    with pytest.raises(SizingError, match="no line"):
        tran_cap(text)


def test_cap_of_the_case():
    assert tran_cap(RUN) == ("32u", 230)


def test_capped_deck_halves_the_cap_in_its_own_copy(tmp_path):
    deck = capped_deck(DECK, RUN, tmp_path, 115)
    run = tmp_path / RUN_INCLUDE.name
    assert deck.read_text() == DECK.replace(RUN_LINE, f".include {run}")
    text = run.read_text()
    assert "tran 1n 32u 0 115p" in text and "230p" not in text
    assert text == RUN.replace("230p", "115p")


@pytest.mark.parametrize(("deck", "run", "said"), [
    pytest.param(DECK, RUN.replace("tran 1n 32u 0 230p", "tran 1n 32u"), "no line", id="no-cap"),
    pytest.param(DECK, RUN + "tran 1n 32u 0 115p\n", "2 transients", id="two-transients"),
    pytest.param(DECK, "", "no line", id="empty-run"),
    pytest.param(DECK.replace(RUN_LINE, "tran 1n 32u 0 230p"), RUN, "shared run", id="no-include"),
    pytest.param(DECK.replace(RUN_LINE, RUN_LINE + "\n" + RUN_LINE), RUN, "shared run",
                 id="included-twice"),
    pytest.param("", RUN, "shared run", id="empty-deck"),
])
def test_garbled_deck_or_run_fails(tmp_path, deck, run, said):
    with pytest.raises(SizingError, match=said):
        capped_deck(deck, run, tmp_path, 115)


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
