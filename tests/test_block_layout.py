import subprocess

import pytest

from magic_batch import CASES, ROOT, TIMEOUT_S, magic_command, tcl_word
from sizes_views import SIZES_TCL, tcl_sizes

BLOCK = ROOT / "layout" / "envelope_detector.tcl"


def magic(folder, script):
    try:
        completed = subprocess.run(
            magic_command() + [str(script)], cwd=folder, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic ran longer than {TIMEOUT_S} s on {script}", pytrace=False)
    return completed.stdout + completed.stderr


# the block built in its own folder around a stand-in generator
# two rectangles of the stand-in's free region, in um, as the real cell's
FREE_REGION = "0 70 46 118 55 60 81 118"


def build(folder, skip_port="", metal3_port="", obstacle_gap_um="", free_region=FREE_REGION):
    script = folder / "stand_in.tcl"
    script.write_text("\n".join([
        f"lappend auto_path {tcl_word(ROOT / 'tcl')}",
        "package require wake",
        f"set skip_port {tcl_word(skip_port)}",
        f"set metal3_port {tcl_word(metal3_port)}",
        f"set obstacle_gap_um {tcl_word(obstacle_gap_um)}",
        f"set free_region {tcl_word(free_region)}",
        f"source {tcl_word(CASES / 'generator_stand_in.tcl')}",
        "quit -noprompt",
        "",
    ]))
    transcript = magic(folder, script)
    assert (folder / "build" / "mag" / "bias_generator.mag").is_file(), transcript
    return magic(folder, BLOCK), (folder / "build" / "gds" / "envelope_detector.gds").is_file()


def test_stand_in_builds(tmp_path):
    transcript, written = build(tmp_path)
    assert written, transcript
    assert "envelope_detector: generator 90.00 x 120.00 um" in transcript, transcript


@pytest.mark.parametrize("port", ["vdd", "env_ref"])
def test_missing_port_fails(tmp_path, port):
    transcript, written = build(tmp_path, skip_port=port)
    assert not written, transcript
    assert f"envelope_detector: bias_generator has no port {port}" in transcript, transcript


def test_port_off_metal4_fails(tmp_path):
    transcript, written = build(tmp_path, metal3_port="vg1")
    assert not written, transcript
    assert "port vg1 of bias_generator is on metal3" in transcript, transcript


# The run keeps the kit's 0.3 um of met4 spacing from the bar.
@pytest.mark.parametrize("gap, passes", [(0.305, True), (0.295, False)])
def test_run_against_metal4(tmp_path, gap, passes):
    transcript, written = build(tmp_path, obstacle_gap_um=gap)
    assert written == passes, transcript
    if not passes:
        assert "the run of vg1" in transcript and "metal4" in transcript, transcript


def test_garbled_generator_fails(tmp_path):
    build(tmp_path)
    (tmp_path / "build" / "gds" / "envelope_detector.gds").unlink()
    (tmp_path / "build" / "mag" / "bias_generator.mag").write_text((CASES / "not_magic.txt").read_text())
    transcript = magic(tmp_path, BLOCK)
    assert not (tmp_path / "build" / "gds" / "envelope_detector.gds").is_file(), transcript
    assert "envelope_detector: bias_generator has no port vdd" in transcript, transcript


@pytest.mark.parametrize("free_region, message", [
    ("", "bias_generator publishes 0 free rectangles, the banks need two"),
    ("0 70 46 118", "bias_generator publishes 1 free rectangles, the banks need two"),
    ("0 70 46 118 55 50 81", "the free region of bias_generator is garbled"),
    ("0 70 46 118 55 50 81 x", "the free region of bias_generator is garbled"),
], ids=["none", "one", "short", "garbled"])
def test_free_region_must_hold_two_rectangles(tmp_path, free_region, message):
    transcript, written = build(tmp_path, free_region=free_region)
    assert not written, transcript
    assert message in transcript, transcript


# CF and CP stack from 0.4 um of met5 margin over the second rectangle's
# lower edge, with 1.2 um between them, and CR takes 45.18 um of width in
# the first. A stacked bank's extent is its rows of sites 1.2 um apart with
# 0.14 um of surround. The first rectangle reaches 3 um higher than the
# second, so that CR's run passes over CP.
def stacked_height(rows, length):
    return rows * length + (rows - 1) * 1.2 + 0.28


CF = tcl_sizes(SIZES_TCL.read_text())["cf"]
LOWEST = round(118 - (0.4 + stacked_height(int(CF["rows"]), CF["l"]) + 1.2 + stacked_height(1, 4.54)), 2)


@pytest.mark.parametrize("free_region, fits, name", [
    (f"0 70 46 121 55 {LOWEST} 81 118", True, ""),
    (f"0 70 46 121 55 {LOWEST + 0.01:.2f} 81 118", False, "cp"),
    ("0 70 45.2 118 55 60 81 118", True, ""),
    ("0 70 45.1 118 55 60 81 118", False, "cr"),
], ids=["cp-fits", "cp-short", "cr-fits", "cr-narrow"])
def test_banks_must_fit_their_rectangles(tmp_path, free_region, fits, name):
    transcript, written = build(tmp_path, free_region=free_region)
    assert written == fits, transcript
    if not fits:
        assert f"envelope_detector: {name}," in transcript and "does not fit in free rectangle" in transcript, transcript


# CP's top at 118 um puts CR's run 1.4 um above it, past the top of CR.
def test_run_of_cr_must_pass_over_cp(tmp_path):
    transcript, written = build(tmp_path, free_region=f"0 70 46 118 55 {LOWEST} 81 118")
    assert not written, transcript
    assert "CR's plate ends 1.6 um below the height of its run over CP" in transcript, transcript


# The met5 strap from CR's sheet to CF's is 1.8 um high, inside the heights
# that both sheets share. CR spans 91.92 um to 118 um.
@pytest.mark.parametrize("overlap, passes", [(1.8, True), (1.79, False)])
def test_strap_needs_the_sheets_to_overlap(tmp_path, overlap, passes):
    lower = round(118 - 26.08 + overlap - 0.4 - stacked_height(int(CF["rows"]), CF["l"]), 2)
    transcript, written = build(tmp_path, free_region=f"0 70 46 118 55 {lower} 81 118")
    assert written == passes, transcript
    if not passes:
        assert "the sheets of CR and CF overlap by 1.79 um in height, the met5 strap needs 1.8" in transcript, transcript
