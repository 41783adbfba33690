import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from figures import FigureError, signoff_figures
from magic_batch import NET_RULE, ROOT, assert_rejected, attempt, magic_command

CELL = "mim_array"
BENCH = "mim"
UNITS = 16
UNIT_W_UM = 11.7
UNIT_L_UM = 11.7
TARGET_PF = 4.5
SIGNOFF_TIMEOUT_S = 600
BUILD_TIMEOUT_S = 300

# MiM model of the combined library that signoff simulates, nominal corner
# (continuous/parameters_cap_nom.spice): C = CA (w + DW) (l + DW). The
# perimeter term is CA DW (w + l), 0.15 fF for each um of perimeter. The
# libs.ref model (2.0 fF/um2, 0.19 fF/um of perimeter, sides 0.025 um short)
# gives 4.504 pF for this bank, 0.2% above.
MIM_AREA_FF_PER_UM2 = 2.0
MIM_SIDE_GROWTH_UM = 0.15

# Magic's extraction adds the top plate's met4 over the met3 bottom plate as
# wiring on top of the device, although the kit's model already holds that
# field. The hand figure of the extracted bank adds the same term, with the
# coefficients of sky130A.tech, so that the tolerance can stay below one unit.
M4_OVER_M3_AF_PER_UM2 = 84.03
M4_EDGE_OVER_M3_AF_PER_UM = 70.52
M3_OVER_M2_AF_PER_UM2 = 86.19
# The generator insets the plate contact 0.2 um from each capacitor edge and
# lets met4 stand 0.005 um beyond it.
PLATE_INSET_UM = 0.2 - 0.005

DEVICE_TOLERANCE = 0.01
EXTRACTED_TOLERANCE = 0.02
SHIELD_TOLERANCE = 0.05

SHIELD_LAYER = "metal2"
BANK_LAYERS = {"metal2", "metal3", "metal4", "via3", "mimcap", "mimcapcontact"}


# figures of a signoff sim line
def figures(output, bench=BENCH, corner="tt"):
    return signoff_figures(output, bench, corner)


def figure(output, name):
    found = figures(output)
    if name not in found:
        raise FigureError(f"{name} is missing, found {', '.join(sorted(found)) or 'nothing'}")
    return found[name]


# hand figures
def device_ff(w, l):
    return MIM_AREA_FF_PER_UM2 * (w + MIM_SIDE_GROWTH_UM) * (l + MIM_SIDE_GROWTH_UM)


def plate_wiring_ff(w, l):
    side_w = w - 2 * PLATE_INSET_UM
    side_l = l - 2 * PLATE_INSET_UM
    area = M4_OVER_M3_AF_PER_UM2 * side_w * side_l
    edges = M4_EDGE_OVER_M3_AF_PER_UM * 2 * (side_w + side_l)
    return (area + edges) / 1000


def hand_device_pf():
    return UNITS * device_ff(UNIT_W_UM, UNIT_L_UM) / 1000


def hand_extracted_pf():
    return UNITS * (device_ff(UNIT_W_UM, UNIT_L_UM) + plate_wiring_ff(UNIT_W_UM, UNIT_L_UM)) / 1000


# layout read back from Magic's files, in um
def read_mag(path):
    scale = 0.01
    layers, uses, labels = {}, [], []
    layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = 0.01 * int(words[1]) / int(words[2])
        elif (match := re.fullmatch(r"<< (\S+) >>", line)):
            layer = match[1]
        elif words[0] == "rect" and layer not in (None, "checkpaint"):
            layers.setdefault(layer, []).append([int(word) * scale for word in words[1:5]])
        elif words[0] == "use":
            uses.append({"cell": words[1]})
        elif words[0] == "transform":
            uses[-1]["transform"] = [int(word) for word in words[1:7]]
        elif words[0] == "rlabel":
            labels.append((words[1], words[-1]))
    return {"scale": scale, "layers": layers, "uses": uses, "labels": labels}


def flat_layers(folder, cell):
    top = read_mag(folder / f"{cell}.mag")
    flat = {layer: list(rects) for layer, rects in top["layers"].items()}
    for use in top["uses"]:
        a, b, c, d, e, f = use["transform"]
        child = read_mag(folder / f"{use['cell']}.mag")
        if child["uses"]:
            raise AssertionError(f"{use['cell']} holds cells of its own")
        offset_x, offset_y = c * top["scale"], f * top["scale"]
        for layer, rects in child["layers"].items():
            for x1, y1, x2, y2 in rects:
                xs = (a * x1 + b * y1 + offset_x, a * x2 + b * y2 + offset_x)
                ys = (d * x1 + e * y1 + offset_y, d * x2 + e * y2 + offset_y)
                flat.setdefault(layer, []).append([min(xs), min(ys), max(xs), max(ys)])
    return top, flat


def bounds(rects):
    return [min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects)]


def area_um2(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


# test cell and signoff, in a folder of their own
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH", pytrace=False)
    folder = tmp_path_factory.mktemp("mim_array")
    script = ROOT / "layout" / f"{CELL}.tcl"
    completed = subprocess.run(
        magic_command() + [str(script)], cwd=folder, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, errors="replace", timeout=BUILD_TIMEOUT_S)
    gds = folder / "build" / "gds" / f"{CELL}.gds"
    if not gds.is_file():
        pytest.fail(f"{script} wrote no {gds}\n{completed.stdout[-4000:]}{completed.stderr[-4000:]}",
                    pytrace=False)
    config = folder / "mim.toml"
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
    return completed.stdout


@pytest.fixture(scope="module")
def extracted(built):
    return simulate(built)


@pytest.fixture(scope="module")
def schematic(built):
    return simulate(built, "--schematic")


def measured(output, name):
    try:
        return figure(output, name)
    except FigureError as error:
        pytest.fail(f"{error}\n{output[-4000:]}", pytrace=False)


# hand figures against the target and the kit
def test_hand_figure_is_the_filter_size():
    assert abs(hand_device_pf() / TARGET_PF - 1) < DEVICE_TOLERANCE, hand_device_pf()


def test_kit_coefficients_are_the_hand_figures():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set", pytrace=False)
    path = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
            / "continuous" / "parameters_cap_nom.spice")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {name} = \{{([-+.0-9e]+)\+corner_factor\*0\.0\}}", text, re.M)
        assert match, f"{name} has no nominal value in {path}"
        values[name] = float(match[1])
    assert values["sw_cap_mim_ca"] == pytest.approx(MIM_AREA_FF_PER_UM2 * 1e-15, rel=1e-9)
    assert values["sw_cap_mim_dw"] == pytest.approx(MIM_SIDE_GROWTH_UM * 1e-6, rel=1e-9)


# measured against hand
def test_schematic_capacitance(schematic):
    value = measured(schematic, "capacitance_pf")
    assert abs(value / hand_device_pf() - 1) < DEVICE_TOLERANCE, (value, hand_device_pf())


def test_extracted_capacitance(extracted):
    value = measured(extracted, "capacitance_pf")
    assert abs(value / hand_extracted_pf() - 1) < EXTRACTED_TOLERANCE, (value, hand_extracted_pf())


def test_extracted_shield_coupling(built, extracted):
    folder, _ = built
    _, flat = flat_layers(folder / "build" / "mag", CELL)
    sheet = bounds(flat["metal3"])
    hand = M3_OVER_M2_AF_PER_UM2 * area_um2(sheet) / 1000
    value = measured(extracted, "bottom_to_shield_ff")
    assert abs(value / hand - 1) < SHIELD_TOLERANCE, (value, hand)
    assert measured(extracted, "top_to_shield_ff") < value / 10


# shield under the whole bank, nothing else there
def test_shield_covers_the_bank(built):
    folder, _ = built
    top, flat = flat_layers(folder / "build" / "mag", CELL)
    assert set(flat) <= BANK_LAYERS, f"layers other than the bank's: {set(flat) - BANK_LAYERS}"
    assert len(flat[SHIELD_LAYER]) == 1, flat[SHIELD_LAYER]
    shield = flat[SHIELD_LAYER][0]
    for layer, rects in flat.items():
        x1, y1, x2, y2 = bounds(rects)
        assert shield[0] <= x1 and shield[1] <= y1 and x2 <= shield[2] and y2 <= shield[3], \
            f"{layer} reaches past the shield {shield}: {[x1, y1, x2, y2]}"
    assert sorted(top["labels"]) == sorted([("metal4", "env"), ("metal3", "vss"), ("metal2", "shield")])
    assert len(top["uses"]) == UNITS


# parser on bad output
@pytest.mark.parametrize("output", [
    "",
    "Not a sign-off.",
    "mim ss_cold: capacitance_pf=4.7",
    "mim tt: capacitance_pf=4.7\nmim tt: capacitance_pf=4.8",
    "mim tt: capacitance_pf=",
    "mim tt: capacitance_pf=4.7pF",
    "mim tt: capacitance_pf=nan",
    "mim tt: capacitance_pf=4,7",
    "mim tt: top_to_shield_ff=2.1",
], ids=["empty", "no-line", "other-corner", "two-lines", "no-value", "unit-suffix", "nan",
        "decimal-comma", "figure-missing"])
def test_bad_output_fails(output):
    with pytest.raises(FigureError):
        figure(output, "capacitance_pf")


def test_good_output_reads():
    output = "mim tt: capacitance_pf=4.7236, top_to_shield_ff=2.0924, bottom_to_shield_ff=273.55\n"
    assert figure(output, "capacitance_pf") == 4.7236
    assert figure(output, "bottom_to_shield_ff") == 273.55


# options, under Magic in batch

REJECTED = [
    pytest.param("-w 1.99", ("-w", "2 to 30 um"), id="w-below"),
    pytest.param("-w 30.01", ("-w", "2 to 30 um"), id="w-above"),
    pytest.param("-w 11.705", ("-w", "0.01 um grid", "2 to 30 um"), id="w-off-grid"),
    pytest.param("-l 1.99", ("-l", "2 to 30 um"), id="l-below"),
    pytest.param("-l 30.01", ("-l", "2 to 30 um"), id="l-above"),
    pytest.param("-rows 0", ("-rows", "1 to 16"), id="rows-below"),
    pytest.param("-rows 17", ("-rows", "1 to 16"), id="rows-above"),
    pytest.param("-columns 0", ("-columns", "1 to 16"), id="columns-below"),
    pytest.param("-columns 17", ("-columns", "1 to 16"), id="columns-above"),
    pytest.param("-dummies 2", ("-dummies", "0 to 1"), id="dummies-above"),
    pytest.param("-dummies -1", ("-dummies", "0 to 1", "-1"), id="dummies-negative"),
    pytest.param("-top 1env", ("-top", "1env", NET_RULE), id="top-leading-digit"),
    pytest.param("-bottom {v ss}", ("-bottom", "v ss", NET_RULE), id="bottom-space"),
    pytest.param("-shield _vss", ("-shield", "_vss", NET_RULE), id="shield-leading-underscore"),
    pytest.param("-top vss -bottom vss", ("-bottom", "other than -top", "vss"), id="top-is-bottom"),
    pytest.param("-w", ("-w", "got ''", "2 to 30 um"), id="w-without-value"),
    pytest.param("-w -l 5", ("-w", "got ''", "2 to 30 um"), id="w-without-value-before-option"),
    pytest.param("-rows {}", ("-rows", "got ''", "1 to 16"), id="rows-empty"),
    pytest.param("-top", ("-top", "got ''", "net name"), id="top-without-value"),
    pytest.param("-w 11.7um", ("-w", "2 to 30 um", "11.7um"), id="w-garbled"),
    pytest.param("-w NaN", ("-w", "2 to 30 um", "NaN"), id="w-nan"),
    pytest.param("-l -5", ("-l", "2 to 30 um", "-5"), id="l-negative"),
    pytest.param("-rows four", ("-rows", "1 to 16", "four"), id="rows-garbled"),
    pytest.param("-rows 010", ("-rows", "1 to 16", "010"), id="rows-leading-zero"),
    pytest.param("-columns 2.5", ("-columns", "1 to 16", "2.5"), id="columns-fraction"),
    pytest.param("-units 4", ("-units", "-columns", "-rows"), id="unknown-option"),
    pytest.param("-w 5 -l 5 -w 6", ("-w", "twice"), id="w-repeated"),
    pytest.param("-w 5 -l 5 -rows 2 -columns 2 -top ct -bottom cb -shield ct",
                 ("-shield", "top net ct"), id="shield-on-top"),
    pytest.param("-top ct -bottom cb -shield ct -dummies 1", ("-shield", "top net ct"),
                 id="shield-on-top-with-dummies"),
    pytest.param("-origin {0 0 0}", ("-origin", "x and y"), id="origin-three"),
    pytest.param("-origin {-10000.005 0}", ("-origin", "-10000 to 10000"), id="origin-x-below"),
    pytest.param("-prefix c-f", ("-prefix", "c-f"), id="prefix-dash"),
]

# instances are the units, and with -dummies 1 a ring around them
ACCEPTED = [
    pytest.param("-w 2 -l 2", 16, id="size-minimum"),
    pytest.param("-w 30 -l 30 -rows 1 -columns 1", 1, id="size-maximum"),
    pytest.param("-w 2 -l 30 -rows 1 -columns 3", 3, id="size-unequal"),
    pytest.param("-rows 1 -columns 1", 1, id="count-minimum"),
    pytest.param("-rows 16 -columns 16 -w 2 -l 2", 256, id="count-maximum"),
    pytest.param("-rows 2 -columns 3 -dummies 1", 20, id="dummy-ring"),
    pytest.param("-top env -bottom vss -shield vss", 16, id="shield-on-bottom"),
    pytest.param("-origin {-20 35.505} -prefix filter", 16, id="origin-and-prefix"),
]


@pytest.mark.parametrize(("options", "fragments"), REJECTED)
def test_rejected_before_drawing(magic, options, fragments):
    call = f"wake::mim_array {options}"
    assert_rejected(magic(attempt(call)), call, fragments)


@pytest.mark.parametrize(("options", "instances"), ACCEPTED)
def test_accepted_at_limit(magic, options, instances):
    outcome = magic(attempt(f"wake::mim_array {options}"))
    assert not outcome.raised, outcome.message
    assert outcome.cell["instances"] == instances, outcome.cell
    assert outcome.cell["labels"] == 3 and outcome.cell["others"] == 1, outcome.cell
