import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import level  # noqa: E402
from sizing.bias import NETLIST, BiasError  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def level_line(line):
    return line.startswith(("Xrlevel", "Xlevel_"))


# netlist copies

@pytest.mark.parametrize("name", sorted(level.CANDIDATES))
def test_candidate_takes_the_place_of_the_resistor(name):
    text = NETLIST.read_text()
    drawn = device_lines(text)
    copy = device_lines(level.level_netlist(text, level.CANDIDATES[name]))
    first = next(index for index, line in enumerate(drawn) if level_line(line))
    kept = [line for line in drawn if not level_line(line)]
    assert copy == kept[:first] + level.CANDIDATES[name] + kept[first:]


def test_copy_of_the_drawn_candidate_is_the_netlist():
    # the element as drawn comes back with its unit numbered, and nothing of it twice
    text = NETLIST.read_text()
    copy = device_lines(level.level_netlist(text, level.CANDIDATES["gated_0p42x8_resistor_4x100"]))
    assert [line.replace("Xlevel_gate0 ", "Xlevel_gate ", 1) for line in copy] == device_lines(text)


@pytest.mark.parametrize("name", sorted(level.CANDIDATES))
def test_candidate_joins_level_to_vss(name):
    # every node of the candidate but level and vss is inner, on two terminals at least
    terminals = [node for line in level.CANDIDATES[name] for node in line.split()[1:5]]
    inner = set(terminals) - {"level", "vss", "vg1"}
    assert "level" in terminals and "vss" in terminals
    assert all(terminals.count(node) >= 2 for node in inner)


def test_netlist_without_the_resistor_fails():
    with pytest.raises(BiasError, match="no level element"):
        level.level_netlist("* empty\n.end\n", level.CANDIDATES["resistor_10x100"])


def test_segments_are_counted_and_sized():
    lines = level.segments(10, 100)
    assert len(lines) == 10 and all(line.endswith("w=0.35 l=100") for line in lines)
    assert lines[0].split()[1] == "level" and lines[-1].split()[2] == "vss"


# configuration copy

def test_configuration_points_at_the_copies(tmp_path):
    netlist = level.write_copies("gated_1x20_resistor_4x100", tmp_path)
    config = tomllib.loads((tmp_path / "wake.toml").read_text())
    schematics = {cell["name"]: cell["schematic"] for cell in config["cell"]}
    assert schematics == {"bias_generator": str(netlist),
                          "envelope_detector": str(tmp_path / "envelope_detector.spice")}
    assert Path(config["include"]).is_file()
    assert "../sizing" not in netlist.read_text()


def test_configuration_without_the_schematic_fails(tmp_path):
    with pytest.raises(BiasError, match="no line"):
        level.configuration('include = "signoff/wake.limits.toml"\n', tmp_path)


# report

def synthetic_runs(level_mv, headroom):
    row = {"level_mv": level_mv, "env_ref_mv": level_mv + 8, "level_min_mv": level_mv - 5,
           "level_max_mv": level_mv + 5, "env_ref_min_mv": level_mv + 3,
           "env_ref_max_mv": level_mv + 13, "vg1_headroom_min_mv": headroom}
    return {temp: dict(row, env_ref_mv=row["env_ref_mv"] - temp / 10) for temp in TEMPERATURES}


def test_summary_spans_every_corner():
    runs = {"tt": synthetic_runs(300.0, 400.0), "ss_cold": synthetic_runs(350.0, 290.0)}
    line = level.summary("candidate", runs)
    assert line == ("| candidate | 300.0 | 305.3 | 303.0 to 363.0 | -16.5 "
                    "| 290.0 at ss_cold, -40 C |")
