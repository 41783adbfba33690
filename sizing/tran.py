import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import SizingError
from . import bias

# the tran bench's time-step cap and the run that checks it
TRAN_DECK = bias.BENCHES / "tran.sp"
CAP = re.compile(r"^tran 1n (\S+) 0 (\d+)p$", re.MULTILINE)
NOISY_START = "* noisy run"
STEP_CORNERS = ("tt", "ss_hot_lowrc")
STEP_MOVE_MAX = 0.005
STEP_FIGURES = ("envelope_mv", "gate_mv", "residue_uv")


def tran_cap(text):
    """The stop time and the one cap in ps of the tran bench's runs."""
    found = CAP.findall(text)
    if not found:
        raise SizingError("the tran bench has no line 'tran 1n STOP 0 CAPp'")
    if len(set(found)) != 1:
        raise SizingError(f"the tran bench's runs differ in stop time or cap: {sorted(set(found))}")
    return found[0][0], int(found[0][1])


def noiseless_deck(text, cap_ps):
    """The tran bench without its noisy run, its time step capped at cap_ps."""
    stop, _ = tran_cap(text)
    start = text.find(NOISY_START)
    end = text.find("\n.endc")
    if start < 0 or end < start:
        raise SizingError(f"the tran bench has no '{NOISY_START}' ahead of .endc")
    text = text[:start] + text[end + 1:]
    return CAP.sub(f"tran 1n {stop} 0 {cap_ps}p", text)


def step_move(coarse, fine):
    """Relative move of the envelope from the coarse cap to the fine one."""
    if coarse <= 0 or fine <= 0:
        raise SizingError(f"an envelope of {coarse:g} or {fine:g} mV is no step")
    return abs(coarse / fine - 1)


def step_run(corner, cap_ps, text):
    folder = bias.WORK / "tran_step" / f"{corner.name}_{cap_ps}p"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "tran.sp"
    deck.write_text(noiseless_deck(text, cap_ps))
    log = bias.simulate("tran", corner, folder / "run", deck=deck,
                        netlist=bias.block_netlist(folder / "block"))
    return corner.name, cap_ps, bias.single(log, STEP_FIGURES)


def step():
    text = TRAN_DECK.read_text()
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


TASKS = {"step": step}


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
