import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from figures import FigureError, read_figures, signoff_figures
from magic_batch import ROOT, TIMEOUT_S, magic_command

BENCH = "resistor_temperature"
BENCH_DECK = ROOT / "benches" / f"{BENCH}.sp"
HELPER = ROOT / "benches" / "xhigh_bodies.py"
RESTORE = ROOT / "benches" / "xhigh_restore.inc"
RESTORE_LINES = ("setcs xhigh_bodies =", ".include $ROOT/benches/xhigh_restore.inc")

# ngspice lowercases control lines, so the runs that restore the
# coefficients work in a copy of the project under this name.
CASE_FOLDER = "CaseCheck"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CELL = "resistor_array"
CHECKED_CORNERS = ("ss_cold", "ff_hot")

# res_xhigh_po body in continuous/models_resistors.spice of the combined
# library, the model file that signoff loads. tc1 follows the corner's sheet
# resistance in continuous/parameters_res_*.spice.
TC1_OFFSET = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
TNOM_C = 25.0
SHEET_OHM = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}

ROOM_C = 27.0
ENDS = {"cold": -40.0, "hot": 125.0}
TOLERANCE = 0.01
HELPER_TOLERANCE = 1e-3

# single resistors of the own run, the review's 120 um and the bias
# generator's segment
WIDTH_UM = 0.35
LENGTHS_UM = (120, 100)
TEST_VOLTS = 0.1
ITERATION_LIMIT = 100
SINGLE_FIGURES = ("ohm_cold", "ohm_room", "ohm_hot")
BENCH_FIGURES = ("ptat_kohm", "ctat_kohm", "ptat_over_27c", "ctat_over_27c", "model_over_27c")


def model_over_27c(temp, sheet_ohm=SHEET_OHM["typical"]):
    tc1 = TC1_OFFSET + TC1_PER_OHM * sheet_ohm

    def factor(t):
        step = t - TNOM_C
        return 1 + tc1 * step + TC2 * step * step

    return factor(temp) / factor(ROOM_C)


def close_enough(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


# reading figures

def ngspice_figures(output, names=SINGLE_FIGURES):
    """Figures that a deck echoed as 'name = value'. An error line voids them all."""
    lines = output.splitlines()
    errors = [line for line in lines if re.match(r"\s*(error\b|fatal\b)", line, re.IGNORECASE)]
    if errors:
        raise FigureError(f"ngspice reported: {errors[0].strip()}")
    pattern = re.compile(r"\s*(" + "|".join(map(re.escape, names)) + r")\s*=")
    return read_figures([line for line in lines if pattern.match(line)], names)


def bench_figures(output, corner, names=BENCH_FIGURES):
    return signoff_figures(output, BENCH, corner, names)


def load_helper():
    spec = importlib.util.spec_from_file_location("xhigh_bodies", HELPER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# model's factors

def test_model_factors_at_the_ends():
    # (1 + 0.16055 + 0.0114075) and (1 - 0.247 + 0.027) over 0.9950708 at 27 C
    assert model_over_27c(ENDS["cold"]) == pytest.approx(1.177763, abs=1e-6)
    assert model_over_27c(ENDS["hot"]) == pytest.approx(0.783864, abs=1e-6)
    assert model_over_27c(ROOM_C) == 1


@pytest.mark.parametrize(("factor", "accepted"), [
    (1.0, True), (1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_tolerance(factor, accepted):
    expected = model_over_27c(ENDS["cold"])
    assert close_enough(expected * factor, expected) is accepted


# reading ngspice's and signoff's output

SINGLE_GOOD = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
               "ohm_cold = 1.03702E+06\nohm_room = 880539\nohm_hot = 690232\n")


def test_ngspice_figures_are_read():
    assert ngspice_figures(SINGLE_GOOD) == {
        "ohm_cold": 1.03702e6, "ohm_room": 880539.0, "ohm_hot": 690232.0}


@pytest.mark.parametrize("output", [
    pytest.param("", id="empty"),
    pytest.param(SINGLE_GOOD.replace("ohm_hot = 690232\n", ""), id="figure-missing"),
    pytest.param(SINGLE_GOOD.replace("690232", "69O232"), id="value-garbled"),
    pytest.param(SINGLE_GOOD.replace("690232", "nan"), id="value-nan"),
    pytest.param(SINGLE_GOOD.replace("690232", ""), id="value-empty"),
    pytest.param(SINGLE_GOOD + "ohm_hot = 690232\n", id="figure-twice"),
    pytest.param(SINGLE_GOOD + "Error: no assignment found.\n", id="error-line"),
])
def test_unreadable_ngspice_output_fails(output):
    with pytest.raises(FigureError):
        ngspice_figures(output)


BENCH_GOOD = (
    "resistor_temperature ss_cold: ptat_kohm=680.2, ctat_kohm=680.2, ptat_over_27c=1.1875, "
    "ctat_over_27c=1.1875, model_over_27c=1.1879, ptat_over_model=0.99968, "
    "ctat_over_model=0.99968\n"
    "Not a sign-off. Extracted netlists; runs in build/signoff/x.sim.resistor_temperature/spec\n")


def test_bench_figures_are_read():
    found = bench_figures(BENCH_GOOD, "ss_cold")
    assert found["ptat_over_27c"] == 1.1875 and found["model_over_27c"] == 1.1879


@pytest.mark.parametrize("output", [
    pytest.param("", id="empty"),
    pytest.param(BENCH_GOOD.replace("ss_cold", "ff_hot"), id="other-corner"),
    pytest.param(BENCH_GOOD.replace("ctat_over_27c=1.1875, ", ""), id="figure-missing"),
    pytest.param(BENCH_GOOD.replace("=1.1879", "=1.18x"), id="value-garbled"),
    pytest.param("resistor_temperature ss_cold: ngspice: Error: no assignment found., "
                 "Error: no assignment found. and 1 more; see run.log\n", id="run-void"),
    pytest.param(BENCH_GOOD + BENCH_GOOD, id="line-twice"),
])
def test_unreadable_signoff_output_fails(output):
    with pytest.raises(FigureError):
        bench_figures(output, "ss_cold")


# reading the expanded listing

LISTING = """\t* run at tt
  7262 : vdrive drive 0 0.1
  3416 : b.xr.x0.brbody xr.x0.t1 xr.x0.t2 i= v(xr.x0.t1,xr.x0.t2) / ( 8.8e5 ) reciproctc=1
  3418 : .model xr.x0:resbody r tc1=   -2.470000000000000e-03     tc2=2.7e-6 tnom=25
  3419 : .model xr.x0:reshead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25
  5620 : .end
"""


def test_listing_gives_coefficients_and_bodies():
    tc1, tc2, dtemp, bodies = load_helper().read(LISTING)
    assert (tc1, tc2, dtemp, bodies) == (-2.47e-3, 2.7e-6, 2.0, ["b.xr.x0.brbody"])


def test_listing_follows_the_circuit_tnom():
    listing = LISTING.replace("  5620 : .end", "  5619 : .options tnom=25\n  5620 : .end")
    assert load_helper().read(listing)[2] == 0.0


@pytest.mark.parametrize("listing", [
    pytest.param("", id="empty"),
    pytest.param(LISTING.replace("b.xr.x0.brbody", "b.xr.x0.bother"), id="no-body"),
    pytest.param(LISTING.replace(":resbody", ":other"), id="body-without-model"),
    pytest.param(LISTING.replace("2.470000000000000e-03", "2.47x"), id="tc1-garbled"),
    pytest.param(LISTING.replace(" tnom=25\n  3419", "\n  3419"), id="tnom-missing"),
    pytest.param(LISTING + "  3500 : b.xs.x0.brbody a b i= v(a,b)\n"
                 "  3501 : .model xs.x0:resbody r tc1=-2.62e-3 tc2=2.7e-6 tnom=25\n",
                 id="bodies-differ"),
])
def test_unreadable_listing_fails(listing):
    helper = load_helper()
    with pytest.raises(helper.ListingError):
        helper.read(listing)


def test_helper_prints_nothing_on_failure(tmp_path):
    listing = tmp_path / "expanded.lis"
    listing.write_text(LISTING.replace(":resbody", ":other"))
    completed = subprocess.run(
        ["python3", str(HELPER), str(listing)], stdin=subprocess.DEVNULL,
        capture_output=True, text=True)
    assert completed.returncode == 1 and completed.stdout == "", completed
    assert "no model" in completed.stderr, completed.stderr


# own run of one 0.35 x 120 um resistor

def restore_lines(root):
    """The bench's own restore lines, with the project's root set to root."""
    lines = [line for line in BENCH_DECK.read_text().splitlines()
             if line.startswith(RESTORE_LINES)]
    if [line.split()[0] for line in lines] != ["setcs", ".include"]:
        raise AssertionError(f"{BENCH_DECK} does not name the listing reader and include "
                             f"{RESTORE.name} once each: {lines}")
    return [line.replace("$ROOT", str(root)) for line in lines]


def case_copy(folder):
    """Benches, schematics and limits copied under a folder named in capitals."""
    copy = folder / CASE_FOLDER
    for part in ("benches", "spice"):
        shutil.copytree(ROOT / part, copy / part)
    (copy / "signoff").mkdir()
    shutil.copy(LIMITS, copy / "signoff" / LIMITS.name)
    return copy


def single_deck(restored, root, length):
    library = os.path.join(os.environ.get("PDK_ROOT", ""), LIBRARY)
    # the tt section loads the same model files as signoff's header
    lines = [
        f"one {WIDTH_UM} x {length} um res_xhigh_po at three temperatures",
        f".lib {library} tt",
        f".option seed=1 itl1={ITERATION_LIMIT}",
        f"Vdrive drive 0 {TEST_VOLTS}",
        "Vsense drive top 0",
        f"Xresistor top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}",
        ".control",
        *(restore_lines(root) if restored else []),
    ]
    for label, temp in (("cold", ENDS["cold"]), ("room", ROOM_C), ("hot", ENDS["hot"])):
        lines += [f"set temp = {temp:g}", "op", "let ohm = v(drive) / i(vsense)",
                  f'echo "ohm_{label} = $&ohm"']
    return "\n".join([*lines, ".endc", ".end", ""])


def run_single(folder, restored, length):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH", pytrace=False)
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not os.path.isfile(os.path.join(pdk_root, LIBRARY)):
        pytest.fail(f"no {LIBRARY} under PDK_ROOT", pytrace=False)

    # ngspice reads .spiceinit from its working folder. These lines match
    # the start-up file that signoff writes for sky130.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = folder / "single.sp"
    deck.write_text(single_deck(restored, case_copy(folder), length))
    completed = subprocess.run(
        [ngspice, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, errors="replace",
        env=os.environ | {"OMP_NUM_THREADS": "1"})
    transcript = (f"--- {deck}\n{deck.read_text()}--- output\n"
                  f"{completed.stdout[-4000:]}{completed.stderr[-4000:]}")
    if completed.returncode != 0:
        pytest.fail(f"ngspice exited with {completed.returncode}\n{transcript}", pytrace=False)
    try:
        return ngspice_figures(completed.stdout + completed.stderr)
    except FigureError as error:
        pytest.fail(f"{error}\n{transcript}", pytrace=False)


@pytest.fixture(scope="module", params=LENGTHS_UM, ids=lambda length: f"{length}um")
def plain(tmp_path_factory, request):
    return run_single(tmp_path_factory.mktemp("plain"), False, request.param)


@pytest.fixture(scope="module", params=LENGTHS_UM, ids=lambda length: f"{length}um")
def restored(tmp_path_factory, request):
    return run_single(tmp_path_factory.mktemp("restored"), True, request.param)


def hold_against_model(figures, end):
    measured = figures[f"ohm_{end}"] / figures["ohm_room"]
    expected = model_over_27c(ENDS[end])
    assert close_enough(measured, expected), (
        f"R({ENDS[end]:g} C) / R(27 C) is {measured:.5f}, "
        f"the model's tc1 and tc2 give {expected:.5f}")


# Only an AssertionError counts as the known miss, so that a broken run
# still fails rather than passing as expected.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="known miss: ngspice drops tc1 and tc2 of res_xhigh_po")
@pytest.mark.parametrize("end", ENDS)
def test_plain_resistor_follows_model(plain, end):
    hold_against_model(plain, end)


@pytest.mark.parametrize("end", ENDS)
def test_restored_resistor_follows_model(restored, end):
    hold_against_model(restored, end)


# bench on the extracted test cell, through signoff sim

def corners():
    with LIMITS.open("rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on the PATH", pytrace=False)
    folder = tmp_path_factory.mktemp("resistor_temperature")

    # The layout is built here, so that the bench reads the code as it
    # stands and leaves the project's build folder alone.
    built = subprocess.run(
        magic_command() + [str(ROOT / "layout" / f"{CELL}.tcl")], cwd=folder,
        stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
        timeout=TIMEOUT_S)
    gds = folder / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"layout script wrote no GDS\n{built.stdout[-3000:]}{built.stderr[-3000:]}",
                    pytrace=False)

    copy = case_copy(folder)
    config = copy / "resistor_temperature_check.toml"
    config.write_text(
        f'include = "{LIMITS.relative_to(ROOT)}"\n\n'
        "[library]\n"
        f'cells = ["{CELL}"]\n'
        f'layout = "{folder}/build/gds/{{cell}}.gds"\n'
        'schematic = "spice/{cell}.spice"\n\n'
        "[[bench]]\n"
        f'name = "{BENCH}"\n'
        f'deck = "{BENCH_DECK.relative_to(ROOT)}"\n'
        f'cell = "{CELL}"\n')

    # The bench finds its helper through $ROOT, so signoff starts in the
    # copy's root.
    run = subprocess.run(
        [signoff, "sim", str(config), BENCH, "--corner", ",".join(CHECKED_CORNERS)], cwd=copy,
        stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
        env=os.environ | {"OMP_NUM_THREADS": "1"})
    if run.returncode != 0:
        pytest.fail(f"signoff sim failed\n{run.stdout[-3000:]}{run.stderr[-3000:]}", pytrace=False)
    return run.stdout


@pytest.mark.parametrize("corner", CHECKED_CORNERS)
@pytest.mark.parametrize("half", ["ptat", "ctat"])
def test_bench_halves_follow_model(bench_output, corner, half):
    setting = corners()[corner]
    expected = model_over_27c(setting["temp"], SHEET_OHM[setting.get("res", "typical")])
    found = bench_figures(bench_output, corner)
    measured = found[f"{half}_over_27c"]
    assert close_enough(measured, expected), (
        f"{half} at {corner} is {measured} times its 27 C value, the model gives {expected:.5f}")
    assert close_enough(found["model_over_27c"], expected, HELPER_TOLERANCE), (
        f"the bench's model_over_27c is {found['model_over_27c']}, the kit gives {expected:.5f}")


# one copy of the restore

def test_restore_loop_stands_once():
    # every deck, test and sizing script that restores the coefficients
    # includes the one loop, and none holds a copy of it
    users = []
    for path in sorted(ROOT.glob("*/**/*")):
        if path.suffix not in (".sp", ".py", ".inc") or path in (RESTORE, Path(__file__).resolve()) \
                or "build" in path.relative_to(ROOT).parts:
            continue
        text = path.read_text()
        assert "alter $body" not in text and "listing expand" not in text, (
            f"{path.relative_to(ROOT)} holds its own copy of the restore loop")
        if "xhigh_bodies.py" in text and path != HELPER and path.suffix == ".sp":
            users.append(path.name)
            assert all(line in text for line in RESTORE_LINES), (
                f"{path.relative_to(ROOT)} names the listing reader without the shared lines")
    assert {"resistor_temperature.sp", "bias_supply.sp", "bias_startup.sp",
            "bias_temperature.sp", "bias_loop.sp"} <= set(users), users
