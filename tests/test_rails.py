import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "benches" / "rails.py"
OPERATING_POINT = ROOT / "benches" / "operating_point.inc"
OPERATING_POINT_LINE = ".include $ROOT/benches/operating_point.inc"
RAILS_LINE = ".include $ROOT/benches/rails.inc"

# DC-started decks of the two blocks, those that signoff runs and those of
# the sizing code's own runs
SIGNOFF_CONFIG = ROOT / "signoff" / "wake.toml"
OWN_DECKS = ("bias_supply.sp", "bias_temperature.sp", "bias_startup.sp", "noise.sp",
             "bias_loop.sp", "bias_loop_block.sp")
SWEEP_DECKS = ("supply.sp", "bias_supply.sp", "bias_generator_supply.sp")

ANALYSIS = re.compile(r"^\s*(op|dc|ac|tran|noise)\b", re.IGNORECASE)


def load_check():
    spec = importlib.util.spec_from_file_location("rails", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rails = load_check()


def table(names, *rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def check(text):
    return rails.outside(*rails.read(text))


# bounds

@pytest.mark.parametrize("value, past", [(-0.301, True), (-0.299, False), (-0.3, False),
                                         (2.101, True), (2.099, False), (2.1, False)],
                         ids=["below-vss", "inside-vss", "at-vss", "above-vdd", "inside-vdd",
                              "at-vdd"])
def test_bounds(value, past):
    found = check(table(["vdd", "node"], [1.8, value]))
    assert [name for name, _, _ in found] == (["node"] if past else [])


def test_sweep_row_takes_its_own_supply():
    # 1.6 V lies inside at vdd = 1.95 V and above the rail at vdd = 1.2 V.
    found = check(table(["v-sweep", "vdd", "node"], [1.2, 1.2, 1.6], [1.95, 1.95, 1.6]))
    assert found == [("node", 1.6, "vdd + 0.3 V = 1.5 V")]


def test_currents_and_device_figures_are_no_nodes():
    found = check(table(["vdd", "vsupply#branch", "@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]"],
                        [1.8, -5.0, 7.0]))
    assert found == []


def test_node_names_the_bound():
    found = check(table(["vdd", "xdut.xbias.ctat_top"], [1.8, -2010.6]))
    assert found == [("xdut.xbias.ctat_top", -2010.6, "-0.3 V")]


@pytest.mark.parametrize("first, second", [(-1.0, -5.0), (-5.0, -1.0)], ids=["worse-last", "worse-first"])
def test_worst_row_of_a_node(first, second):
    found = check(table(["vdd", "node"], [1.8, first], [1.8, second]))
    assert found == [("node", -5.0, "-0.3 V")]


@pytest.mark.parametrize("first, second", [(-1.0, -5.0), (-5.0, -1.0)], ids=["worse-last", "worse-first"])
def test_furthest_node_first(first, second):
    found = check(table(["vdd", "a", "b"], [1.8, first, second]))
    assert [name for name, _, _ in found] == (["b", "a"] if second < first else ["a", "b"])


def test_not_a_number_is_outside():
    found = check("vdd node\n1.8 nan\n")
    assert found == [("node", pytest.approx(float("nan"), nan_ok=True), "a finite value")]


# garbled tables

@pytest.mark.parametrize("text, fragment", [
    ("", "empty"),
    ("vdd node\n", "no row"),
    ("supply node\n1.8 0.3\n", "no vdd column"),
    ("vdd node\n1.8\n", "1 values for 2 names"),
    ("vdd node\n1.8 abc\n", "no number"),
], ids=["empty", "no-row", "no-vdd", "short-row", "word"])
def test_garbled_table_fails(text, fragment):
    with pytest.raises(rails.RailsError, match=fragment):
        rails.read(text)


def run_main(tmp_path, text, arguments=None):
    path = tmp_path / "rails.txt"
    if text is not None:
        path.write_text(text)
    done = subprocess.run(["python3", str(CHECK), *(arguments or [str(path)])],
                          capture_output=True, text=True)
    return done.returncode, done.stdout.split(), done.stderr


def test_main_word_inside(tmp_path):
    assert run_main(tmp_path, table(["vdd", "node"], [1.8, 0.5]))[:2] == (0, ["0"])


def test_main_word_outside(tmp_path):
    code, words, said = run_main(tmp_path, table(["vdd", "node"], [1.8, 2.2]))
    assert (code, words) == (1, ["1"]) and "node node at 2.2 V" in said


@pytest.mark.parametrize("case", ["missing", "garbled", "no-argument"])
def test_main_word_on_a_bad_table(tmp_path, case):
    text = {"missing": None, "garbled": "vdd node\n1.8 x\n", "no-argument": ""}[case]
    code, words, said = run_main(tmp_path, text, [] if case == "no-argument" else None)
    assert (code, words) == (1, ["1"]) and said


# the include in ngspice

def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("the operating point include needs ngspice on the PATH")


def forced_deck(volts):
    # An ideal source holds one node at the given voltage, so the check sees a
    # DC solution with that node where the case puts it.
    return f"""rails case
Vsupply vdd 0 1.8
Vforced forced 0 {volts}
Rload forced vdd 1meg
.control
setcs rails = $ROOT/benches/rails.py
{OPERATING_POINT_LINE}
echo "reached = 1"
.endc
.end
"""


@pytest.mark.parametrize("volts, passes", [(-0.31, False), (-0.29, True), (2.11, False), (2.09, True)],
                         ids=["below", "inside-low", "above", "inside-high"])
def test_include_stops_a_run_outside_the_rails(tmp_path, volts, passes):
    needs_ngspice()
    (tmp_path / "run.sp").write_text(forced_deck(volts))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    if passes:
        assert done.returncode == 0 and "reached = 1" in log, log[-2000:]
    else:
        assert done.returncode != 0 and "reached = 1" not in log, log[-2000:]
        assert f"rails.py: node forced at {volts:g} V" in log


def floating_deck(shunt):
    # A plate cut off by a layout fault hangs on capacitors alone.
    deck = forced_deck(0.9).replace("Rload forced vdd 1meg\n", "Rload forced vdd 1meg\nCplate plate forced 1p\n")
    return deck.replace(OPERATING_POINT_LINE, shunt + "\n" + OPERATING_POINT_LINE)


def ac_shunt_line():
    lines = [line for line in (ROOT / "benches" / "ac.sp").read_text().splitlines()
             if line.startswith("option rshunt")]
    assert len(lines) == 1, "the ac bench sets no single shunt"
    return lines[0]


def run_deck(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1"))
    return done.returncode, done.stdout + done.stderr


def test_ac_shunt_gives_a_floating_node_a_level(tmp_path):
    needs_ngspice()
    code, log = run_deck(tmp_path, floating_deck(ac_shunt_line()))
    assert code == 0 and "reached = 1" in log, log[-2000:]


def test_floating_node_without_the_shunt_fails_the_run(tmp_path):
    needs_ngspice()
    code, log = run_deck(tmp_path, floating_deck(""))
    assert code != 0 and "reached = 1" not in log, log[-2000:]


def test_ac_shunt_comes_before_the_operating_point():
    lines = [line.strip() for line in (ROOT / "benches" / "ac.sp").read_text().splitlines()]
    assert lines.index(ac_shunt_line()) < lines.index(OPERATING_POINT_LINE)


def test_include_skips_the_direct_try_and_the_transient_fallback():
    # The direct try found the false solutions, and ngspice's transient
    # operating point ends in a state that is no DC solution, so a failed
    # search must fail the run.
    lines = [line.split() for line in OPERATING_POINT.read_text().splitlines()
             if line.startswith("optran")]
    assert len(lines) == 1
    noopiter, gmin_steps, source_steps, step = lines[0][1:5]
    assert (noopiter, gmin_steps, source_steps, step) == ("0", "1", "1", "0")


# every DC-started deck takes it

def signoff_decks():
    table = tomllib.loads(SIGNOFF_CONFIG.read_text())
    return sorted(Path(bench["deck"]).name for bench in table["bench"] if "deck" in bench)


def expanded(name):
    text = (ROOT / "benches" / name).read_text()
    # the tran decks run through the shared include
    return text.replace(".include $ROOT/benches/tran_run.inc", (ROOT / "benches" / "tran_run.inc").read_text())


@pytest.mark.parametrize("name", sorted(set(signoff_decks()) | set(OWN_DECKS)))
def test_first_analysis_is_the_operating_point(name):
    lines = expanded(name).split(".control", 1)[-1].splitlines()
    first = next(index for index, line in enumerate(lines)
                 if ANALYSIS.match(line) or line.strip() == OPERATING_POINT_LINE)
    assert lines[first].strip() == OPERATING_POINT_LINE, f"{name} starts with {lines[first]!r}"
    assert any(line.startswith("setcs rails = $ROOT/benches/rails.py") for line in lines[:first])


@pytest.mark.parametrize("name", SWEEP_DECKS)
def test_sweeps_are_checked(name):
    lines = [line.strip() for line in (ROOT / "benches" / name).read_text().splitlines()]
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc ")]
    assert sweeps and all(lines[index + 1] == RAILS_LINE for index in sweeps)
