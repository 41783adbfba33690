import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import SizingError  # noqa: E402
from sizing.tran import NOISY_DECK, SEEDS, seeded_deck  # noqa: E402

DECK = """noisy case
.param noise_on = 1
.control
echo "envelope_noisy_mv = 1"
.endc
.end
"""


def test_seed_stands_below_the_title():
    assert seeded_deck(DECK, 3) == DECK.replace("noisy case\n", "noisy case\n.option seed=3\n")


def test_noisy_bench_takes_a_seed():
    text = seeded_deck(NOISY_DECK.read_text(), 2)
    assert text.split("\n")[1] == ".option seed=2"


def test_draws_hold_signoffs_seed_and_others():
    assert SEEDS[0] == 1 and len(set(SEEDS)) == len(SEEDS) > 1


@pytest.mark.parametrize(("text", "said"), [
    pytest.param("", "no title", id="empty"),
    pytest.param("noisy case", "no title", id="title-alone"),
    pytest.param(DECK.replace("noisy case\n", ".param noise_on = 1\n", 1), "no title", id="no-title"),
    pytest.param(DECK.replace(".end\n", ".option seed=5\n.end\n"), "seed of its own", id="own-seed"),
    pytest.param(DECK.replace(".end\n", ".OPTION reltol=1e-4 SEED=5\n.end\n"), "seed of its own",
                 id="own-seed-upper-case"),
])
def test_garbled_deck_fails(text, said):
    with pytest.raises(SizingError, match=said):
        seeded_deck(text, 2)
