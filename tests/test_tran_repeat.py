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
from sizing.tran import CAP, TRAN_DECK, tran_cap  # noqa: E402

FIGURES = ("envelope_mv", "envelope_noisy_mv")

# The repeat is a property of the noise source under its seed, not of the
# carrier, so the bench runs here with the carrier at zero and its time step
# left to the noise source's own breakpoints. That takes seconds where the
# 868 MHz run takes many minutes.
QUIET_CAP_PS = 5000


def quiet_deck(folder, seed):
    text = TRAN_DECK.read_text()
    stop, _ = tran_cap(text)
    text = CAP.sub(f"tran 1n {stop} 0 {QUIET_CAP_PS}p", text)
    title, body = text.split("\n", 1)
    deck = folder / f"tran_seed_{seed}.sp"
    deck.write_text(f"{title}\n.option seed={seed}\n{body}")
    return deck


def run(folder, seed, name):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the repeat runs need ngspice and PDK_ROOT", pytrace=False)
    deck = quiet_deck(folder, seed)
    log = bias.simulate("tran", bias.corners()["tt"], folder / name, deck=deck,
                        parameters={"carrier_peak": "0"},
                        netlist=bias.block_netlist(folder / f"block_{name}"))
    return bias.single(log, FIGURES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("repeat")
    jobs = [(7, "first"), (7, "second")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = list(pool.map(lambda job: run(folder, *job), jobs))
    return dict(zip(("first", "second"), found))


def test_one_seed_gives_equal_figures(runs):
    assert runs["first"] == runs["second"]


def test_noise_reaches_env(runs):
    # Without a carrier the noiseless run has no step, and the noisy one
    # carries only the noise left after averaging four pairs.
    assert abs(runs["first"]["envelope_mv"]) < 1e-3
    assert runs["first"]["envelope_noisy_mv"] != runs["first"]["envelope_mv"]
