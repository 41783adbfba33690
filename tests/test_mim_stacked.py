import shutil
import subprocess

import pytest

from figures import FigureError, signoff_figures
from magic_batch import ROOT, magic_command
from test_mim_array import MIM_AREA_FF_PER_UM2, MIM_SIDE_GROWTH_UM, area_um2, read_mag

CELL = "mim_stacked"
BENCH = "mim_stacked"
SITES = 4
LOWER_W_UM = 12
LOWER_L_UM = 12
UPPER_W_UM = 10.36
UPPER_L_UM = 12
SIGNOFF_TIMEOUT_S = 600
BUILD_TIMEOUT_S = 300

# Both kit models share the form of cap_mim_m3_1, C = CA (w + DW) (l + DW).
# Magic adds the middle plate's met4 over the met3 sheet and the met5 sheet
# over the middle plate as wiring, with the overlap coefficients of
# sky130A.tech, although the models already hold that field.
M4_OVER_M3_AF_PER_UM2 = 84.03
M5_OVER_M4_AF_PER_UM2 = 68.33

DEVICE_TOLERANCE = 0.01
EXTRACTED_TOLERANCE = 0.02


def device_ff(w, l):
    return MIM_AREA_FF_PER_UM2 * (w + MIM_SIDE_GROWTH_UM) * (l + MIM_SIDE_GROWTH_UM)


def hand_device_pf():
    return SITES * (device_ff(LOWER_W_UM, LOWER_L_UM) + device_ff(UPPER_W_UM, UPPER_L_UM)) / 1000


def middle_plate_um2(folder):
    top = read_mag(folder / "build" / "mag" / f"{CELL}.mag")
    return max(area_um2(rect) for rect in top["layers"]["metal4"])


def hand_extracted_pf(plate_um2):
    wiring_ff = (M4_OVER_M3_AF_PER_UM2 + M5_OVER_M4_AF_PER_UM2) * plate_um2 / 1000
    return hand_device_pf() + wiring_ff / 1000


def build(folder, script, cell):
    completed = subprocess.run(
        magic_command() + [str(script)], cwd=folder, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, errors="replace", timeout=BUILD_TIMEOUT_S)
    gds = folder / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{script} wrote no {gds}\n{completed.stdout[-4000:]}{completed.stderr[-4000:]}",
                    pytrace=False)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH", pytrace=False)
    folder = tmp_path_factory.mktemp("mim_stacked")
    build(folder, ROOT / "layout" / f"{CELL}.tcl", CELL)
    config = folder / "stacked.toml"
    config.write_text(f"""include = "{ROOT / 'signoff' / 'primitives.limits.toml'}"

[library]
cells = ["{CELL}"]
layout = "build/gds/{{cell}}.gds"
schematic = "{ROOT / 'spice'}/{{cell}}.spice"

[[bench]]
name = "{BENCH}"
deck = "{ROOT / 'benches' / f'{CELL}.sp'}"
cell = "{CELL}"
""")
    return folder, config


def simulate(built, *options):
    folder, config = built
    command = ["signoff", "sim", str(config), BENCH, "--corner", "tt", *options]
    completed = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                               text=True, errors="replace", timeout=SIGNOFF_TIMEOUT_S)
    if completed.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited with {completed.returncode}\n"
                    f"{completed.stdout[-4000:]}{completed.stderr[-4000:]}", pytrace=False)
    try:
        return signoff_figures(completed.stdout, BENCH, "tt", ["capacitance_pf"])["capacitance_pf"]
    except FigureError as error:
        pytest.fail(f"{error}\n{completed.stdout[-4000:]}", pytrace=False)


# hand figures of the stacked test cell against ngspice
def test_schematic_capacitance(built):
    value = simulate(built, "--schematic")
    assert abs(value / hand_device_pf() - 1) < DEVICE_TOLERANCE, (value, hand_device_pf())


def test_extracted_capacitance(built):
    folder, _ = built
    hand = hand_extracted_pf(middle_plate_um2(folder))
    value = simulate(built)
    assert abs(value / hand - 1) < EXTRACTED_TOLERANCE, (value, hand)


# Without the wiring the hand figure misses by more than the tolerance, so
# the extracted check above does rest on it.
def test_wiring_term_is_needed(built):
    folder, _ = built
    assert hand_extracted_pf(middle_plate_um2(folder)) / hand_device_pf() - 1 > EXTRACTED_TOLERANCE


# sign-off's DRC and LVS at sizes that no test cell uses
PROBES = {
    "probe_stacked": ("-kind stacked -w 9.17 -l 5.53 -rows 3 -columns 2",
                      [("m3_1", "ct cb", 9.17, 5.53), ("m3_2", "cb ct", 7.53, 5.53)], 6, "ct cb"),
    "probe_m3_2": ("-kind m3_2 -w 7.33 -l 4.71 -rows 3 -columns 2 -shield cb",
                   [("m3_2", "ct cb", 7.33, 4.71)], 6, "ct cb"),
}


def test_odd_sizes_pass_drc_and_lvs(tmp_path):
    for cell, (options, devices, sites, ports) in PROBES.items():
        script = tmp_path / f"{cell}.tcl"
        script.write_text(f"lappend auto_path {{{ROOT / 'tcl'}}}\npackage require wake\n"
                          f"wake::begin {cell}\n"
                          f"wake::mim_array {options} -top ct -bottom cb\n"
                          f"wake::finish {cell}\nquit -noprompt\n")
        build(tmp_path, script, cell)
        lines = [f"* {cell}", f".subckt {cell} {ports}"]
        for site in range(sites):
            for index, (kind, nets, w, l) in enumerate(devices):
                lines.append(f"X{index}_{site} {nets} sky130_fd_pr__cap_mim_{kind} w={w} l={l}")
        (tmp_path / f"{cell}.spice").write_text("\n".join(lines + [".ends", ""]))
    config = tmp_path / "probe.toml"
    config.write_text(f"""include = "{ROOT / 'signoff' / 'primitives.limits.toml'}"

[library]
cells = [{", ".join(f'"{cell}"' for cell in PROBES)}]
layout = "build/gds/{{cell}}.gds"
schematic = "{{cell}}.spice"
""")
    completed = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], cwd=tmp_path,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               errors="replace", timeout=SIGNOFF_TIMEOUT_S)
    lines = completed.stdout.splitlines()
    for check in ("lvs", "drc"):
        assert any(line.startswith("PASS") and line.split()[1] == check for line in lines), \
            completed.stdout[-4000:]
    assert lines and lines[-1].startswith("SIGNOFF PARTIAL"), completed.stdout[-4000:]
