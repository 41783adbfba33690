import subprocess

import pytest

from magic_batch import CASES, ROOT, TIMEOUT_S, magic_command, tcl_word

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
FREE_REGION = "0 70 46 118 55 50 81 118"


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


# CF and CP together take 49.8 um of height in the second rectangle, over
# 0.4 um of met5 margin, and CR 45.18 um of width in the first. The first
# rectangle reaches 3 um higher, so that CR's run passes over CP.
@pytest.mark.parametrize("free_region, fits, name", [
    ("0 70 46 121 55 68.2 81 118", True, ""),
    ("0 70 46 121 55 68.3 81 118", False, "cp"),
    ("0 70 45.2 118 55 50 81 118", True, ""),
    ("0 70 45.1 118 55 50 81 118", False, "cr"),
], ids=["cp-fits", "cp-short", "cr-fits", "cr-narrow"])
def test_banks_must_fit_their_rectangles(tmp_path, free_region, fits, name):
    transcript, written = build(tmp_path, free_region=free_region)
    assert written == fits, transcript
    if not fits:
        assert f"envelope_detector: {name}," in transcript and "does not fit in free rectangle" in transcript, transcript


# CP's top at 118 um puts CR's run 1.4 um above it, past the top of CR.
def test_run_of_cr_must_pass_over_cp(tmp_path):
    transcript, written = build(tmp_path, free_region="0 70 46 118 55 68.2 81 118")
    assert not written, transcript
    assert "CR's plate ends 1.6 um below the height of its run over CP" in transcript, transcript
