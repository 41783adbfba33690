import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
KIT = "sky130A"
END = "SCRIPT END"
TIMEOUT_S = 300


def tcl_word(value):
    return "{" + str(value) + "}"


@dataclass
class Outcome:
    stdout: str
    stderr: str
    results: list = field(default_factory=list)
    cells: list = field(default_factory=list)

    # counts of the last cell reported
    @property
    def cell(self):
        return self.cells[-1] if self.cells else None

    def only(self):
        assert len(self.results) == 1, (
            f"expected one RESULT or ERROR line, got {len(self.results)}\n{self.stdout}")
        return self.results[0]

    @property
    def raised(self):
        return self.only()[0]

    @property
    def message(self):
        return self.only()[1]


def magic_command():
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on the PATH", pytrace=False)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set", pytrace=False)
    rcfile = Path(pdk_root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"no Magic set-up at {rcfile}", pytrace=False)
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def parse(stdout, stderr):
    outcome = Outcome(stdout, stderr)
    for line in stdout.splitlines():
        if line.startswith("RESULT ok"):
            outcome.results.append((False, line[len("RESULT ok"):].strip()))
        elif line.startswith("ERROR "):
            outcome.results.append((True, line[len("ERROR "):].strip()))
        elif line.startswith("CELL "):
            words = line.split()[1:]
            outcome.cells.append({key: int(value) for key, value in zip(words[::2], words[1::2])})
    return outcome


def run_script(body, folder):
    command = magic_command()
    folder = Path(folder)
    script = folder / "script.tcl"
    script.write_text("\n".join([
        f"lappend auto_path {tcl_word(ROOT / 'tcl')}",
        "package require wake",
        f"source {tcl_word(TESTS / 'magic_batch.tcl')}",
        body,
        f'puts "{END}"',
        "quit -noprompt",
        "",
    ]))

    try:
        completed = subprocess.run(
            command + [script.name], cwd=folder, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic ran longer than {TIMEOUT_S} s on {script}", pytrace=False)

    # Magic leaves a script at its first uncaught error and still exits with
    # status 0, so the end marker is what shows that the whole script ran.
    transcript = (f"--- {script}\n{script.read_text()}--- stdout\n{completed.stdout[-4000:]}"
                  f"--- stderr\n{completed.stderr[-4000:]}")
    outcome = parse(completed.stdout, completed.stderr)
    if completed.returncode != 0:
        pytest.fail(f"Magic exited with {completed.returncode}\n{transcript}", pytrace=False)
    if END not in completed.stdout.splitlines():
        pytest.fail(f"script stopped before its end\n{transcript}", pytrace=False)
    if not outcome.results:
        pytest.fail(f"script printed neither RESULT nor ERROR\n{transcript}", pytrace=False)
    return outcome


# option cases shared by the primitives' tests
NET_RULE = "starting with a letter"
EMPTY = {"paint": 0, "instances": 0, "labels": 0, "others": 0}


def attempt(call):
    return f"wake::begin probe\nreport {{{call}}}\nreport_cell probe"


def rejected(call, *fragments, id, marks=()):
    return pytest.param(call, fragments, id=id, marks=marks)


def accepted(call, instances, id):
    return pytest.param(call, instances, id=id)


def assert_rejected(outcome, call, fragments):
    assert outcome.raised, f"{call} was accepted: {outcome.message}"
    caller = call.split()[0]
    assert outcome.message.startswith(f"{caller}: "), outcome.message
    for fragment in fragments:
        assert fragment in outcome.message, f"{fragment!r} is not in: {outcome.message}"
    assert outcome.cell == EMPTY, f"{call} drew before it failed: {outcome.cell}"


def assert_accepted(outcome, instances):
    assert not outcome.raised, outcome.message
    assert outcome.cell["instances"] == instances, outcome.cell
    assert outcome.cell["paint"] > 0 and outcome.cell["labels"] > 0, outcome.cell
