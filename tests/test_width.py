import difflib
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import SizingError, width  # noqa: E402
from sizing.bias import BLOCK_SCHEMATICS  # noqa: E402
from sizing.targets import SIZES_SPICE  # noqa: E402

POINTS = [{"temp": temp, "vdd": vdd} for temp in (-40.0, 27.0, 125.0) for vdd in (1.2, 1.95)]


def changed_lines(before, after):
    return [line for line in difflib.ndiff(before.splitlines(), after.splitlines())
            if line.startswith(("- ", "+ "))]


def corner_log(corner, envelope="1.4407", residue="6.1392", gate="15.758", low=261.25):
    lines = [f"tran {corner}: on_mean=0.31146..0.31147, envelope_mv={envelope}, "
             f"gate_mv={gate}, residue_uv={residue}, carrier_us=16"]
    for index, point in enumerate(POINTS):
        lines.append(f"ac {corner} temp={point['temp']:g} vdd={point['vdd']:g}: "
                     f"bandwidth_khz={low + 10 * index:g}, psrr_db=48.1")
    lines.append(f"ac {corner}: bandwidth_khz=352.91, psrr_db=50.463")
    lines.append(f"row envelope, met on the schematic: {envelope} mV (at least 1) at {corner}")
    return "\n".join(lines) + "\n"


# copies

def test_sizes_copy_changes_m1_w_only():
    text = SIZES_SPICE.read_text()
    assert changed_lines(text, width.sized(text, 4.55)) == [
        "- .param m1_units=11 m1_w=3.64 m1_l=0.5", "+ .param m1_units=11 m1_w=4.55 m1_l=0.5"]


def test_copies_point_at_the_sizes_copy(tmp_path):
    config = width.write_copies(2.73, tmp_path)
    sizes = tmp_path / SIZES_SPICE.name
    assert changed_lines(SIZES_SPICE.read_text(), sizes.read_text()) == [
        "- .param m1_units=11 m1_w=3.64 m1_l=0.5", "+ .param m1_units=11 m1_w=2.73 m1_l=0.5"]
    for path in BLOCK_SCHEMATICS:
        assert changed_lines(path.read_text(), (tmp_path / path.name).read_text()) == [
            "- .include ../sizing/sizes.spice", f"+ .include {sizes}"]
    schematics = {cell["name"]: cell["schematic"]
                  for cell in tomllib.loads(config.read_text())["cell"]}
    assert schematics == {path.stem: str(tmp_path / path.name) for path in BLOCK_SCHEMATICS}


@pytest.mark.parametrize("text", [".param m2_w=1 m2_l=4\n", ".param m1_w=3.64\n.param m1_w=4\n"],
                         ids=["absent", "twice"])
def test_sizes_without_one_m1_w_fail(text):
    with pytest.raises(SizingError, match="m1_w"):
        width.sized(text, 3.64)


def test_schematic_without_the_sizes_fails(tmp_path):
    path = tmp_path / "envelope_detector.spice"
    path.write_text("* envelope_detector\n.subckt envelope_detector a b\n.ends\n")
    with pytest.raises(SizingError, match="does not include"):
        width.pointed(path, tmp_path / "sizes.spice")


# widths

@pytest.mark.parametrize("text", ["0", "-1.82", "wide", "nan", "inf"])
def test_unknown_width_fails(text, capsys):
    with pytest.raises(SystemExit) as exit:
        width.main([text])
    assert exit.value.code == 2
    assert "no width" in capsys.readouterr().err


def test_width_given_twice_fails():
    with pytest.raises(SystemExit):
        width.main(["3.64", "3.640"])


# report

@pytest.mark.parametrize("order", [("tt", "ff_hot_low"), ("ff_hot_low", "tt")])
def test_table_holds_both_corners(order):
    log = "".join(corner_log(corner, envelope="1.0971" if corner == "ff_hot_low" else "1.4407")
                  for corner in order)
    table = width.read_report(log, 3.64, width.CORNERS, POINTS)
    assert table["tt"] == width.Figures(1.4407, 6.1392, 261.25, 311.25, 15.758)
    assert table["ff_hot_low"].envelope_mv == 1.0971
    lines = width.report_lines([(3.64, table, [])], width.CORNERS)
    assert [line.split(" | ")[1] for line in lines[2:]] == ["tt", "ff_hot_low"]


def test_bandwidth_points_are_those_of_the_row():
    assert width.bandwidth_points() == POINTS


def test_missing_figure_fails():
    log = corner_log("tt") + corner_log("ff_hot_low").replace("residue_uv=6.1392, ", "")
    with pytest.raises(SizingError, match="width 3.64 um at ff_hot_low, tran, prints no residue_uv"):
        width.read_report(log, 3.64, width.CORNERS, POINTS)


def test_missing_corner_fails():
    with pytest.raises(SizingError, match="at ff_hot_low: 0 lines of tran"):
        width.read_report(corner_log("tt"), 3.64, width.CORNERS, POINTS)


def test_missing_bandwidth_point_fails():
    log = corner_log("tt").replace("ac tt temp=125 vdd=1.95", "ac tt temp=125 vdd=1.8")
    with pytest.raises(SizingError, match="0 lines of ac figures at temp=125 vdd=1.95"):
        width.read_report(log, 3.64, ("tt",), POINTS)


@pytest.mark.parametrize("garbled", ["1.44x", "1.4406..1.4408", "nan"])
def test_garbled_figure_fails(garbled):
    log = corner_log("tt", envelope=garbled) + corner_log("ff_hot_low")
    with pytest.raises(SizingError, match="width 1.82 um at tt, tran, prints envelope_mv"):
        width.read_report(log, 1.82, width.CORNERS, POINTS)


def test_gate_is_optional():
    log = corner_log("tt").replace("gate_mv=15.758, ", "")
    assert width.read_report(log, 3.64, ("tt",), POINTS)["tt"].gate_mv is None


# runs, with signoff's answer given

def answered(monkeypatch, tmp_path, code, log):
    monkeypatch.setattr(width, "WORK", tmp_path)
    monkeypatch.setattr(width.subprocess, "run", lambda command, **options:
                        subprocess.CompletedProcess(command, code, log, ""))


def test_failed_run_names_its_width(monkeypatch, tmp_path):
    answered(monkeypatch, tmp_path, 2, "SIGNOFF ERROR: cannot read\n")
    with pytest.raises(SizingError, match="width 5.46 um exited with 2"):
        width.width_run(5.46, width.CORNERS, POINTS)


def test_missed_row_is_a_result(monkeypatch, tmp_path):
    miss = "row envelope, missed on the schematic: 0.98 mV (at least 1) at ff_hot_low\n"
    answered(monkeypatch, tmp_path, 1, corner_log("tt") + corner_log("ff_hot_low") + miss)
    _, table, unmet = width.width_run(7.28, width.CORNERS, POINTS)
    assert set(table) == {"tt", "ff_hot_low"} and unmet == [miss.strip()]
    assert (tmp_path / "7.28" / "signoff.log").is_file()


def test_run_without_figures_fails(monkeypatch, tmp_path):
    answered(monkeypatch, tmp_path, 1, corner_log("tt"))
    with pytest.raises(SizingError, match="width 7.28 um at ff_hot_low"):
        width.width_run(7.28, width.CORNERS, POINTS)
