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
def build(folder, skip_port="", metal3_port="", obstacle_gap_um=""):
    script = folder / "stand_in.tcl"
    script.write_text("\n".join([
        f"lappend auto_path {tcl_word(ROOT / 'tcl')}",
        "package require wake",
        f"set skip_port {tcl_word(skip_port)}",
        f"set metal3_port {tcl_word(metal3_port)}",
        f"set obstacle_gap_um {tcl_word(obstacle_gap_um)}",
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
    assert "envelope_detector: generator 20.00 x 60.00 um" in transcript, transcript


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
