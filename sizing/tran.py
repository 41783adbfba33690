import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import SizingError
from . import bias

# the tran benches' shared run and its time-step cap
TRAN_DECK = bias.BENCHES / "tran.sp"
NOISY_DECK = bias.BENCHES / "tran_noisy.sp"
RUN_INCLUDE = bias.BENCHES / "tran_run.inc"
RUN_LINE = ".include $ROOT/benches/tran_run.inc"
CAP = re.compile(r"^tran 1n (\S+) 0 (\d+)p$", re.MULTILINE)
STEP_CORNERS = ("tt", "ss_hot_lowrc")
STEP_MOVE_MAX = 0.005
STEP_FIGURES = ("envelope_mv", "gate_mv", "residue_uv")

# draws of the noisy bench at tt
# Seed 1 is the one that signoff sets, so its run checks this one against
# signoff's.
SEEDS = (1, 2, 3, 4)
SEED_CORNER = "tt"


def tran_cap(text):
    """The stop time and the cap in ps of the one transient of the tran run."""
    found = CAP.findall(text)
    if not found:
        raise SizingError("the tran run has no line 'tran 1n STOP 0 CAPp'")
    if len(found) > 1:
        raise SizingError(f"the tran run holds {len(found)} transients, not one")
    return found[0][0], int(found[0][1])


def capped_deck(deck_text, run_text, folder, cap_ps, name="tran.sp"):
    """A tran deck written into folder with its own copy of the shared run,
    the time step of that copy capped at cap_ps."""
    if deck_text.count(RUN_LINE) != 1:
        raise SizingError(f"the deck does not include the shared run once with '{RUN_LINE}'")
    stop, _ = tran_cap(run_text)
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / RUN_INCLUDE.name
    run.write_text(CAP.sub(f"tran 1n {stop} 0 {cap_ps}p", run_text))
    deck = folder / name
    deck.write_text(deck_text.replace(RUN_LINE, f".include {run}"))
    return deck


def seeded_deck(deck_text, seed):
    """The deck with ngspice's seed set below its title."""
    title, newline, body = deck_text.partition("\n")
    if not newline or not title.strip() or title.startswith((".", "*")):
        raise SizingError("the deck has no title line")
    if re.search(r"^\.option.*\bseed\b", body, re.MULTILINE | re.IGNORECASE):
        raise SizingError("the deck sets a seed of its own")
    return f"{title}\n.option seed={seed}\n{body}"


def step_move(coarse, fine):
    """Relative move of the envelope from the coarse cap to the fine one."""
    if coarse <= 0 or fine <= 0:
        raise SizingError(f"an envelope of {coarse:g} or {fine:g} mV is no step")
    return abs(coarse / fine - 1)


def step_run(corner, cap_ps, run_text):
    folder = bias.WORK / "tran_step" / f"{corner.name}_{cap_ps}p"
    deck = capped_deck(TRAN_DECK.read_text(), run_text, folder, cap_ps)
    log = bias.simulate("tran", corner, folder / "run", deck=deck,
                        netlist=bias.block_netlist(folder / "block"))
    return corner.name, cap_ps, bias.single(log, STEP_FIGURES)


def step():
    text = RUN_INCLUDE.read_text()
    _, cap = tran_cap(text)
    table = bias.corners()
    jobs = [(table[name], ps) for name in STEP_CORNERS for ps in (cap, cap // 2)]
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        runs = list(pool.map(lambda job: step_run(*job, text), jobs))

    found = {(name, ps): figures for name, ps, figures in runs}
    lines = ["| corner | cap (ps) | envelope (mV) | gate (mV) | residue (uV) | move |",
             "|---|---|---|---|---|---|"]
    misses = []
    for name in STEP_CORNERS:
        coarse, fine = found[(name, cap)], found[(name, cap // 2)]
        move = step_move(coarse["envelope_mv"], fine["envelope_mv"])
        for ps, figures, shown in ((cap, coarse, ""), (cap // 2, fine, f"{move:.3%}")):
            lines.append(f"| {name} | {ps} | {figures['envelope_mv']:.4f} "
                         f"| {figures['gate_mv']:.3f} | {figures['residue_uv']:.2f} | {shown} |")
        if move >= STEP_MOVE_MAX:
            misses.append(f"the envelope at {name} moves by {move:.2%} when the cap is halved")
    bias.write_report("tran_step.txt", lines, misses)
    if misses:
        raise SizingError("; ".join(misses))


def seed_run(corner, seed):
    folder = bias.WORK / "tran_seeds" / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / NOISY_DECK.name
    deck.write_text(seeded_deck(NOISY_DECK.read_text(), seed))
    log = bias.simulate("tran_noisy", corner, folder / "run", deck=deck,
                        netlist=bias.block_netlist(folder / "block"))
    return seed, bias.single(log, ("envelope_noisy_mv",))["envelope_noisy_mv"]


def noiseless_run(corner):
    folder = bias.WORK / "tran_seeds" / "noiseless"
    log = bias.simulate("tran", corner, folder / "run", deck=TRAN_DECK,
                        netlist=bias.block_netlist(folder / "block"))
    return bias.single(log, ("envelope_mv",))["envelope_mv"]


def seeds():
    corner = bias.corners()[SEED_CORNER]
    with ThreadPoolExecutor(max_workers=min(len(SEEDS) + 1, os.cpu_count() or 1)) as pool:
        noiseless = pool.submit(noiseless_run, corner)
        draws = list(pool.map(lambda seed: seed_run(corner, seed), SEEDS))
        envelope = noiseless.result()

    lines = [f"noiseless envelope at {SEED_CORNER}: {envelope:.4f} mV", "",
             "| seed | noisy envelope (mV) | above the noiseless (uV) |", "|---|---|---|"]
    lines += [f"| {seed} | {noisy:.4f} | {(noisy - envelope) * 1000:.1f} |" for seed, noisy in draws]
    bias.write_report("tran_seeds.txt", lines, [])


TASKS = {"step": step, "seeds": seeds}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tran")
    parser.add_argument("task", choices=tuple(TASKS))
    task = parser.parse_args(arguments).task
    try:
        TASKS[task]()
    except SizingError as error:
        print(f"sizing.tran: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
