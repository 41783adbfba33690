import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import seeds  # noqa: E402

CONFIG = ROOT / "signoff" / "wake.toml"
BLOCK_GDS = ROOT / "build" / "gds" / "envelope_detector.gds"

# Seeds at which plain Newton found false operating points at tt, the first
# three on the schematic and the last two on the extracted block.
SCHEMATIC_SEEDS = (70039, 70069, 70279)
EXTRACTED_SEEDS = (70008, 70157)

# the window of a normal sample
ENV_LOW_MV = 250.0
ENV_HIGH_MV = 360.0
TOTAL_MAX_NA = 1000.0

HEADER = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=1 
.temp 27
"""


# the seed line

def test_seed_line_is_replaced():
    text = seeds.seeded(HEADER, 70039)
    assert ".option seed=70039\n" in text and "seed=1 " not in text


@pytest.mark.parametrize("text", [HEADER.replace(".option seed=1 \n", ""), HEADER + ".option seed=2\n"],
                         ids=["none", "two"])
def test_deck_without_one_seed_line_fails(text):
    with pytest.raises(seeds.SeedError, match="seed="):
        seeds.seeded(text, 70039)


# figures of a log

def test_figures_are_read():
    assert seeds.figures("Note: x\nenv_mv = 302.4\ntotal_na = 660.9\n") == {"env_mv": 302.4, "total_na": 660.9}


@pytest.mark.parametrize("log", ["env_mv = abc\n", "env_mv = nan\n"], ids=["word", "nan"])
def test_garbled_figure_fails(log):
    with pytest.raises(seeds.SeedError, match="env_mv"):
        seeds.figures(log)


def test_missing_sample_folder_fails(tmp_path):
    with pytest.raises(seeds.SeedError, match="cannot read"):
        seeds.run(tmp_path / "none", 1, tmp_path / "run")


def test_sample_without_signoff_settings_fails(tmp_path):
    sample = tmp_path / "signoff" / "spec" / "dc" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "run.sp").write_text("case\n.option seed=1\n.end\n")
    (sample / "cells.spice").write_text("")
    with pytest.raises(seeds.SeedError, match="spiceinit"):
        seeds.run(sample, 2, tmp_path / "run")


# summary

def results(*values):
    return [(seed, {"env_mv": value}) for seed, value in enumerate(values, start=1)]


@pytest.mark.parametrize("value, outside", [(249.9, True), (250.0, False), (360.0, False), (360.1, True)],
                         ids=["below", "at-low", "at-high", "above"])
def test_window_edges(value, outside):
    found = seeds.summary(results(300.0, value), "env_mv", ENV_LOW_MV, ENV_HIGH_MV)
    assert found["outside"] == ([(2, value)] if outside else [])


@pytest.mark.parametrize("values", [(290.0, 310.0), (310.0, 290.0)], ids=["rising", "falling"])
def test_least_and_greatest_in_either_order(values):
    found = seeds.summary(results(*values), "env_mv", ENV_LOW_MV, ENV_HIGH_MV)
    assert (found["least"], found["greatest"]) == (290.0, 310.0)
    assert found["sigma"] == pytest.approx(14.142135, rel=1e-6)


def test_failed_seed_is_listed_and_kept_out():
    found = seeds.summary([(1, {"env_mv": 300.0}), (2, "seed 2: ngspice exit code 1"),
                           (3, {"env_mv": 302.0}), (4, {"total_na": 600.0})],
                          "env_mv", ENV_LOW_MV, ENV_HIGH_MV)
    assert found["failed"] == [2, 4] and found["count"] == 2


def test_too_few_values_fail():
    with pytest.raises(seeds.SeedError, match="too few"):
        seeds.summary([(1, {"env_mv": 300.0}), (2, "failed")], "env_mv", ENV_LOW_MV, ENV_HIGH_MV)


# the seeds of the false operating points

def needs_tools():
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"the seed cases need {tool} on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("the seed cases need PDK_ROOT")


def sample_folder(tmp_path, schematic):
    # signoff writes its mismatch header into each sample's deck, and the
    # seed runs take the first sample's deck with its seed changed. The
    # sigma of two samples may miss the output_sigma row, and signoff sim
    # then exits 1, so the run is judged by its summary line instead.
    command = ["signoff", "sim", str(CONFIG), "dc", "--corner", "tt", "--samples", "2", "-j", "2",
               "--out", str(tmp_path / "signoff")]
    done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode in (0, 1) and "dc tt mismatch:" in done.stdout, \
        f"signoff sim failed\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    folder = tmp_path / "signoff" / "spec" / "dc" / "tt_sample_1"
    assert (folder / "run.sp").is_file(), f"signoff sim left no sample deck in {folder}"
    return folder


def held(tmp_path, sample, chosen):
    # The seeds were found in ngspice's default mode, which draws other
    # mismatch than signoff's settings, so each runs in both.
    settings = (sample.parent.parent.parent / "spice" / ".spiceinit").read_text()
    for mode in (True, False):
        work = tmp_path / f"seeds_{mode}"
        for seed, found in seeds.run_all(sample, chosen, work, jobs=2, settings=mode):
            assert not isinstance(found, str), found
            init = work / f"seed_{seed}" / ".spiceinit"
            assert (init.read_text() == settings) if mode else not init.exists()
            assert ENV_LOW_MV <= found["env_mv"] <= ENV_HIGH_MV, f"seed {seed}: env {found['env_mv']} mV"
            assert found["total_na"] < TOTAL_MAX_NA, f"seed {seed}: total {found['total_na']} nA"


def test_schematic_seeds_start_normally(tmp_path):
    needs_tools()
    held(tmp_path, sample_folder(tmp_path, schematic=True), SCHEMATIC_SEEDS)


def test_extracted_seeds_start_normally(tmp_path):
    needs_tools()
    if not BLOCK_GDS.is_file():
        done = subprocess.run(["make", str(BLOCK_GDS.relative_to(ROOT))], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 0, f"the block's layout did not build\n{done.stdout[-3000:]}"
    held(tmp_path, sample_folder(tmp_path, schematic=False), EXTRACTED_SEEDS)
