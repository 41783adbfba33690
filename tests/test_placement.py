import re
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import pytest

from magic_batch import CASES, run_script, tcl_word

GRID_UM = 0.005
SHIFT = 4
USE = re.compile(r"^use \S+ +(\S+)")
CALLER = "wake::check_placement: "



@dataclass
class Built:
    layout: Path
    gds: Path
    orders: list


# each case built once for the module
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    cells = {}

    def build_cell(name):
        if name not in cells:
            folder = tmp_path_factory.mktemp(name)
            outcome = run_script(
                f"wake::begin {name}\n"
                f"report {{row_orders [source {tcl_word(CASES / f'{name}.tcl')}]}}\n"
                f"wake::finish {name}", folder)
            assert not outcome.raised, outcome.message
            cells[name] = Built(folder / "build" / "mag" / f"{name}.mag",
                                folder / "build" / "gds" / f"{name}.gds",
                                outcome.message.split())
        return cells[name]

    return build_cell


# own reading of the .mag
def read_units(layout):
    units = {}
    name = transform = None
    for line in Path(layout).read_text().splitlines():
        match = USE.match(line)
        if match:
            name, transform = match.group(1), None
        elif name and line.startswith("transform "):
            transform = [int(word) for word in line.split()[1:]]
        elif name and line.startswith("box "):
            x1, y1, x2, y2 = (int(word) for word in line.split()[1:])
            a, b, c, d, e, f = transform
            units[name] = (a * (x1 + x2) + b * (y1 + y2) + 2 * c,
                           d * (x1 + x2) + e * (y1 + y2) + 2 * f)
            name = None
    return units


def token(name):
    device = re.sub(r"_\d+$", "", name)
    return device if device == "dummy" else device.upper()


def row_orders(units):
    rows = {}
    for name, (x, y) in units.items():
        rows.setdefault(y, []).append((x, token(name)))
    orders = []
    for y in sorted(rows, reverse=True):
        row = [device for x, device in sorted(rows[y])]
        assert row[0] == row[-1] == "dummy", row
        orders.append("".join(device for device in row if device != "dummy"))
    return orders


def centroid(units, device):
    points = [point for name, point in units.items() if token(name) == device]
    return tuple(Fraction(sum(axis), len(points)) for axis in zip(*points))


# centres are doubled internal units
def in_um(point):
    return tuple(float(value) * GRID_UM / 2 for value in point)


def edit_transform(text, instance, edit):
    lines = text.splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines)
                 if USE.match(line) and USE.match(line).group(1) == instance)
    at = next(index for index in range(start + 1, len(lines))
              if lines[index].startswith("transform "))
    words = lines[at].split()
    edit(words)
    lines[at] = " ".join(words) + "\n"
    return "".join(lines)


def last_instance_end(text):
    last_box = text.index("\nbox ", text.rindex("\nuse ")) + 1
    return text.index("\n", last_box)


def check(magic, layout, style, order=None):
    words = f"-layout {tcl_word(layout)} -style {style}"
    if order:
        words += f" -order {order}"
    return magic(f"report {{placement {words}}}")


def parse_placement(text):
    words = text.split()
    assert words[0] == "orders", text
    if "centroid" not in words:
        return words[1:], None
    at = words.index("centroid")
    return words[1:at], tuple(float(word) for word in words[at + 1:])


# orders and centroids
@pytest.mark.parametrize(("case", "order"), [
    ("pair_interdigitated", "ABBAABBA"),
    ("pair_interdigitated_ordered", "ABABBABA"),
])
def test_interdigitated_order(magic, build, case, order):
    built = build(case)
    assert built.orders == [order]
    assert row_orders(read_units(built.layout)) == [order]

    outcome = check(magic, built.layout, "interdigitated", order)
    assert not outcome.raised, outcome.message
    assert parse_placement(outcome.message) == ([order], None)


def test_wrong_expected_order_fails(magic, build):
    built = build("pair_interdigitated_ordered")
    outcome = check(magic, built.layout, "interdigitated", "ABBAABBA")
    assert outcome.raised, outcome.message
    assert outcome.message.startswith(CALLER), outcome.message
    assert "ABBAABBA" in outcome.message and "ABABBABA" in outcome.message, outcome.message


def test_common_centroid(magic, build):
    built = build("pair_common_centroid")
    units = read_units(built.layout)
    rows = row_orders(units)
    assert rows == built.orders
    assert [Counter(row) for row in rows] == [Counter(A=2, B=2)] * 2
    assert centroid(units, "A") == centroid(units, "B")

    outcome = check(magic, built.layout, "common_centroid")
    assert not outcome.raised, outcome.message
    orders, found = parse_placement(outcome.message)
    assert orders == rows
    assert found == pytest.approx(in_um(centroid(units, "A")), abs=1e-4)


def test_mirror_row(magic, build):
    built = build("mirror_row")
    [order] = built.orders
    tokens = re.findall(r"REFERENCE|OUTPUT\d+", order)
    assert "".join(tokens) == order
    assert Counter(tokens) == Counter(REFERENCE=1, OUTPUT1=11, OUTPUT2=1)
    assert tokens[len(tokens) // 2] == "REFERENCE"
    assert row_orders(read_units(built.layout)) == [order]

    outcome = check(magic, built.layout, "interdigitated", order)
    assert not outcome.raised, outcome.message
    assert parse_placement(outcome.message) == ([order], None)


# outputs by unit count and no reference, dealt from the centre
def test_mirror_row_counts(magic, build):
    built = build("mirror_row_counts")
    [order] = built.orders
    tokens = re.findall(r"REFERENCE|OUTPUT\d+", order)
    assert "".join(tokens) == order
    assert Counter(tokens) == Counter(OUTPUT1=4, OUTPUT2=7, OUTPUT3=7)
    assert tokens[:9].count("OUTPUT1") == tokens[9:].count("OUTPUT1") == 2
    assert row_orders(read_units(built.layout)) == [order]

    outcome = check(magic, built.layout, "interdigitated", order)
    assert not outcome.raised, outcome.message
    assert parse_placement(outcome.message) == ([order], None)


@pytest.mark.parametrize(("style", "units_a", "units_b"), [
    ("interdigitated", 2, 4),
    ("interdigitated", 4, 2),
    ("common_centroid", 2, 4),
    ("common_centroid", 4, 2),
])
def test_unequal_counts(magic, build, style, units_a, units_b):
    built = build(f"pair_{style}_{units_a}a_{units_b}b")
    units = read_units(built.layout)
    rows = row_orders(units)
    assert rows == built.orders
    assert Counter("".join(rows)) == Counter(A=units_a, B=units_b)

    if style == "interdigitated":
        outcome = check(magic, built.layout, style, rows[0])
        assert not outcome.raised, outcome.message
        assert parse_placement(outcome.message) == (rows, None)
    else:
        assert len(rows) == 2
        assert centroid(units, "A") == centroid(units, "B")
        outcome = check(magic, built.layout, style)
        assert not outcome.raised, outcome.message
        orders, found = parse_placement(outcome.message)
        assert orders == rows
        assert found == pytest.approx(in_um(centroid(units, "A")), abs=1e-4)


# edited copies of built cells
@pytest.mark.parametrize(("case", "style", "instance"), [
    ("pair_interdigitated", "interdigitated", "a_1"),
    ("pair_common_centroid", "common_centroid", "a_2"),
])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_shifted_unit_fails(magic, build, tmp_path, case, style, instance, axis):
    text = build(case).layout.read_text()
    original = tmp_path / "original.mag"
    original.write_text(text)

    def shift(words):
        at = 3 if axis == "x" else 6
        words[at] = str(int(words[at]) + SHIFT)

    shifted = tmp_path / "shifted.mag"
    shifted.write_text(edit_transform(text, instance, shift))
    outcome = magic(f"report {{placement -layout {tcl_word(original)} -style {style}}}\n"
                    f"report {{placement -layout {tcl_word(shifted)} -style {style}}}")
    (original_raised, original_text), (shifted_raised, shifted_text) = outcome.results
    assert not original_raised, original_text
    assert shifted_raised, f"{instance} moved {SHIFT} units in {axis} passed: {shifted_text}"
    assert shifted_text.startswith(CALLER), shifted_text


def missing_layout(built, folder):
    return folder / "absent.mag", "absent.mag"


def netlist(built, folder):
    return CASES / "not_magic.txt", "not_magic.txt"


def stream_file(built, folder):
    return built.gds, built.gds.name


def layout_without_units(built, folder):
    return CASES / "no_units.mag", "no_units.mag"


def garbled_transform(built, folder):
    def garble(words):
        words[3] += "x"

    layout = folder / "garbled.mag"
    layout.write_text(edit_transform(built.layout.read_text(), "a_1", garble))
    return layout, "a_1"


@pytest.mark.parametrize("prepare", [
    missing_layout, netlist, stream_file, layout_without_units, garbled_transform,
], ids=lambda prepare: prepare.__name__)
def test_unusable_layout_fails(magic, build, tmp_path, prepare):
    layout, named = prepare(build("pair_interdigitated"), tmp_path)
    outcome = check(magic, layout, "interdigitated")
    assert outcome.raised, outcome.message
    assert outcome.message.startswith(CALLER), outcome.message
    assert named in outcome.message, outcome.message


# Every cut from the first use line up to the end of the last box line is
# checked in one Magic run, about a thousand files a cell.
@pytest.mark.parametrize(("case", "style"), [
    ("pair_interdigitated", "interdigitated"),
    ("pair_common_centroid", "common_centroid"),
])
def test_cut_inside_instances_fails(magic, build, tmp_path, case, style):
    text = build(case).layout.read_text()
    cuts = tmp_path / "cuts"
    cuts.mkdir()
    paths = []
    for at in range(text.index("\nuse ") + 1, last_instance_end(text)):
        path = cuts / f"cut_{at}.mag"
        path.write_text(text[:at])
        paths.append(path)
    listing = tmp_path / "cuts.txt"
    listing.write_text("\n".join(str(path) for path in paths))

    outcome = magic(f"set handle [open {tcl_word(listing)}]\n"
                    "foreach path [split [read $handle] \\n] {\n"
                    f"    report {{placement -layout $path -style {style}}}\n"
                    "}\n"
                    "close $handle")
    assert len(outcome.results) == len(paths)
    passed = [path.name for path, (raised, _) in zip(paths, outcome.results) if not raised]
    assert not passed, f"{len(passed)} of {len(paths)} cuts passed, the first {passed[0]}"
    for raised, message in outcome.results:
        assert message.startswith(CALLER), message


@pytest.mark.parametrize(("case", "style"), [
    ("pair_interdigitated", "interdigitated"),
    ("pair_common_centroid", "common_centroid"),
])
def test_cut_after_last_instance_fails(magic, build, tmp_path, case, style):
    text = build(case).layout.read_text()
    layout = tmp_path / "cut.mag"
    layout.write_text(text[:last_instance_end(text) + 1])
    outcome = check(magic, layout, style)
    assert outcome.raised, f"a .mag without labels and end line passed: {outcome.message}"


def test_use_line_with_folder_is_read(magic, build, tmp_path):
    text = build("pair_interdigitated").layout.read_text()
    layout = tmp_path / "units_elsewhere.mag"
    layout.write_text(re.sub(r"(?m)^(use \S+ +\S+)$", r"\1 units", text))
    outcome = check(magic, layout, "interdigitated", "ABBAABBA")
    assert not outcome.raised, outcome.message


def test_unit_cells_are_written_beside_the_cell(build):
    layout = build("pair_interdigitated").layout
    cells = {line.split()[1] for line in layout.read_text().splitlines()
             if line.startswith("use ")}
    absent = sorted(cell for cell in cells if not (layout.parent / f"{cell}.mag").is_file())
    assert not absent, f"not written beside {layout.name}: {absent}"
