import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import SizingError  # noqa: E402
from sizing.budget import CONFIG, Run, ci_minutes, configuration, report_lines, sim_command, totals  # noqa: E402

CASES = ROOT / "tests" / "cases"


# configuration

def test_case_configuration():
    benches, corners, sampled = configuration(CASES / "budget.toml")
    assert benches == ["dc", "ac"]
    assert corners == ["tt", "ss_cold"]
    assert sampled == ["dc"]


def test_project_configuration_has_the_tran_bench():
    benches, corners, sampled = configuration(CONFIG)
    assert "tran" in benches and len(corners) == 6 and sampled == ["dc"]


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        configuration(tmp_path / "absent.toml")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[bench]\nname = \n")
    with pytest.raises(SizingError, match="cannot read"):
        configuration(path)


def test_configuration_without_benches_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('include = "tests/cases/budget_limits.toml"\n')
    with pytest.raises(SizingError, match="no bench"):
        configuration(path)


# sums

RUNS = [Run("tran", "tt", 600.0, 610.0), Run("tran", "ss_cold", 300.0, 305.0),
        Run("dc", "tt", 2.0, 3.0)]


def test_totals_by_bench():
    by_bench, total = totals(RUNS)
    assert by_bench == {"tran": 900.0, "dc": 2.0} and total == 902.0


def test_totals_in_either_order():
    assert totals(list(reversed(RUNS))) == totals(RUNS)


def test_two_cores_halve_the_minutes():
    # 7200 CPU seconds on two cores fill the 60 minutes of CI exactly
    assert ci_minutes(7200.0) == pytest.approx(60.0)
    assert ci_minutes(7200.0, cores=1) == pytest.approx(120.0)


@pytest.mark.parametrize("runs", [[], [Run("dc", "tt", -1.0, 1.0)], [Run("dc", "tt", 1.0, -1.0)]])
def test_no_or_negative_time_fails(runs):
    with pytest.raises(SizingError):
        totals(runs)


def test_no_cores_fails():
    with pytest.raises(SizingError):
        ci_minutes(1.0, cores=0)


def test_report_leaves_corners_without_a_run_blank():
    lines = report_lines(RUNS, ["tt", "ss_cold"])
    assert "| tran | 600 | 300 | 900 |" in lines
    assert "| dc | 2 |  | 2 |" in lines
    assert lines[-1] == "CPU seconds in all: 902, 7.5 minutes on 2 cores"


# signoff's command
def test_schematic_command_names_the_schematic():
    command = sim_command("loop", "tt", Path("out"))
    assert "--schematic" in command
    assert command[command.index("--corner") + 1] == "tt"
    assert command[-2:] == ["--samples", "0"]


def test_extracted_command_leaves_the_schematic_out():
    command = sim_command("loop", "ss_cold", Path("out"), schematic=False)
    assert "--schematic" not in command
    assert command[command.index("--corner") + 1] == "ss_cold"


def test_sampled_command_keeps_the_samples():
    assert "--samples" not in sim_command("dc", "tt", Path("out"), sampled=True)
