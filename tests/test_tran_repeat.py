import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import bias  # noqa: E402
from sizing.tran import NOISY_DECK, RUN_INCLUDE, TRAN_DECK, capped_deck, seeded_deck  # noqa: E402

CIRCUIT_LINE = ".include $ROOT/benches/tran_circuit.inc"

# The repeat is a property of the noise source under its seed, not of the
# carrier, so the benches run here with the carrier at zero and their time
# step left to the noise source's own breakpoints. That takes seconds where
# the 868 MHz run takes many minutes.
QUIET_CAP_PS = 5000


def quiet_deck(folder, deck, seed):
    # The carrier's parameters stand in the shared circuit, so the zero goes
    # after its include, since ngspice takes the last .param of a name.
    text = deck.read_text()
    assert text.count(CIRCUIT_LINE) == 1, f"{deck.name} does not include the shared circuit once"
    text = text.replace(CIRCUIT_LINE, f"{CIRCUIT_LINE}\n.param carrier_peak = 0")
    return capped_deck(seeded_deck(text, seed), RUN_INCLUDE.read_text(),
                       folder / f"deck_{deck.stem}_{seed}", QUIET_CAP_PS, deck.name)


def run(folder, deck, seed, name, figure):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the repeat runs need ngspice and PDK_ROOT", pytrace=False)
    log = bias.simulate("tran", bias.corners()["tt"], folder / name,
                        deck=quiet_deck(folder / name, deck, seed),
                        netlist=bias.block_netlist(folder / f"block_{name}"))
    return bias.single(log, (figure,))[figure]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("repeat")
    jobs = [(NOISY_DECK, 7, "first", "envelope_noisy_mv"),
            (NOISY_DECK, 7, "second", "envelope_noisy_mv"),
            (TRAN_DECK, 7, "noiseless", "envelope_mv")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda job: run(folder, *job), jobs))
    return dict(zip(("first", "second", "noiseless"), found))


def test_one_seed_gives_equal_figures(runs):
    assert runs["first"] == runs["second"]


def test_noise_reaches_env(runs):
    # Without a carrier the noiseless bench has no step, and the noisy one
    # carries only the noise left after averaging four pairs.
    assert abs(runs["noiseless"]) < 1e-3
    assert runs["first"] != runs["noiseless"]
