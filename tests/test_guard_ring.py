import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from magic_batch import CASES, ROOT, run_script, tcl_word

CELL = "guard_ring"
RINGS = ROOT / "layout" / f"{CELL}.rings"
CHECKER = "wake::check_guard_rings: "
DRAWER = "wake::guard_ring: "
NET_RULE = "starting with a letter"
TAP = ("psubdiff", "psubdiffcont")
N_TAP = ("nsubdiff", "nsubdiffcont")
RING_LAYERS = "psd,psc,locali,viali,metal1"
N_RING_LAYERS = "nsd,nsc,locali,viali,metal1"
SIDES = ("left", "right", "bottom", "top")

# internal units of 5 nm
GAP = 200
CONTACT_PITCH = 68
OUTER_STEP = 900

# sets of the test cell
def read_sets():
    sets = {}
    for line in RINGS.read_text().splitlines():
        if line.strip():
            sets[line.split()[1]] = line.strip()
    return sets


SETS = read_sets()
INSTANCES = re.search(r"instances \{([^}]*)\}", SETS["outer"]).group(1)


def ring_set(name, rest, instances=INSTANCES):
    return f"{{name {name} instances {{{instances}}} {rest}}}"


# own reading of a .mag
@dataclass
class Layout:
    layers: dict
    labels: list
    instances: dict

    def rects(self, *layers):
        return [rect for layer in layers for rect in self.layers.get(layer, [])]


def read_layout(path):
    layers, labels, instances = {}, [], {}
    layer = name = transform = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        heading = re.match(r"^<< (\S+) >>$", line)
        if heading:
            layer = heading.group(1)
        elif words[:1] == ["rect"]:
            layers.setdefault(layer, []).append(tuple(int(word) for word in words[1:5]))
        elif words[:1] == ["rlabel"]:
            labels.append((words[7], tuple(int(word) for word in words[2:6])))
        elif words[:1] == ["use"]:
            name = words[2]
        elif words[:1] == ["transform"]:
            transform = [int(word) for word in words[1:]]
        elif words[:1] == ["box"] and name:
            x1, y1, x2, y2 = (int(word) for word in words[1:])
            a, b, c, d, e, f = transform
            corners = [(a * x + b * y + c, d * x + e * y + f) for x in (x1, x2) for y in (y1, y2)]
            xs, ys = zip(*corners)
            instances[name] = (min(xs), min(ys), max(xs), max(ys))
            name = None
    return Layout(layers, labels, instances)


def union(boxes):
    x1s, y1s, x2s, y2s = zip(*boxes)
    return (min(x1s), min(y1s), max(x2s), max(y2s))


# Rectangles that share an edge or overlap are one piece. Corners that only
# touch are not, as in Magic.
def joined(first, second):
    across = min(first[2], second[2]) - max(first[0], second[0])
    up = min(first[3], second[3]) - max(first[1], second[1])
    return across >= 0 and up >= 0 and (across > 0 or up > 0)


def pieces(rects):
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for first in range(len(rects)):
        for second in range(first + 1, len(rects)):
            if joined(rects[first], rects[second]):
                parent[root(first)] = root(second)
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return list(groups.values())


# Covered stretches of a line through the rectangles. The line sits a
# quarter unit off the grid, so that it never runs along an edge.
def spans(rects, horizontal, at):
    at += 0.25
    stretches = sorted((x1, x2) if horizontal else (y1, y2)
                       for x1, y1, x2, y2 in rects
                       if (y1 < at < y2 if horizontal else x1 < at < x2))
    merged = []
    for start, end in stretches:
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return [tuple(stretch) for stretch in merged]


@dataclass
class Ring:
    outer: tuple
    inner: tuple

    # band of one side
    def band(self, side):
        x1, y1, x2, y2 = self.outer
        left, bottom, right, top = self.inner
        return {"left": (x1, bottom, left, top), "right": (right, bottom, x2, top),
                "bottom": (x1, y1, x2, bottom), "top": (x1, top, x2, y2)}[side]

    # tap along the band's middle
    def closed_on(self, rects, side):
        x1, y1, x2, y2 = self.band(side)
        if side in ("bottom", "top"):
            along, low, high = spans(rects, True, (y1 + y2) // 2), x1, x2
        else:
            along, low, high = spans(rects, False, (x1 + x2) // 2), y1, y2
        return any(start <= low and end >= high for start, end in along)

    # cut a quarter along a side
    def cut(self, side, length):
        x1, y1, x2, y2 = self.band(side)
        left, bottom, right, top = self.inner
        if side in ("bottom", "top"):
            start = left + (right - left) // 4
            return (start, y1, start + length, y2)
        start = bottom + (top - bottom) // 4
        return (x1, start, x2, start + length)


def measure(rects):
    x1, y1, x2, y2 = union(rects)
    left, right = spans(rects, True, (y1 + y2) // 2)
    bottom, top = spans(rects, False, (x1 + x2) // 2)
    assert left[0] == x1 and right[1] == x2 and bottom[0] == y1 and top[1] == y2, rects
    return Ring((x1, y1, x2, y2), (left[1], bottom[1], right[0], top[0]))


def inside(point, rect):
    x, y = point
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


# tap rings under a net's labels
def rings_on(layout, net, tap=TAP):
    spots = [((x1 + x2) / 2, (y1 + y2) / 2) for text, (x1, y1, x2, y2) in layout.labels if text == net]
    return [measure(piece) for piece in pieces(layout.rects(*tap))
            if any(inside(spot, rect) for spot in spots for rect in piece)]


def contacts_in(layout, box):
    return [rect for rect in layout.rects("psubdiffcont")
            if rect[0] >= box[0] and rect[1] >= box[1] and rect[2] <= box[2] and rect[3] <= box[3]]


def outer_ring(layout):
    rings = rings_on(layout, "vss")
    assert len(rings) == 1, f"expected one p-tap ring under a vss label, found {len(rings)}"
    return rings[0]


def margins(ring, box):
    left, bottom, right, top = ring.inner
    return (box[0] - left, box[1] - bottom, right - box[2], top - box[3])


# cells built once
@dataclass
class Built:
    layout: Path
    reading: Layout


# The layout script ends with quit, which is held back while it runs so
# that the runner still prints its end marker.
def build_layout(folder):
    script = ROOT / "layout" / f"{CELL}.tcl"
    outcome = run_script("rename quit held_quit\n"
                         "proc quit {args} {}\n"
                         f"report {{source {tcl_word(script)}}}\n"
                         "rename quit {}\n"
                         "rename held_quit quit", folder)
    assert not outcome.raised, outcome.message
    return folder / "build" / "mag" / f"{CELL}.mag"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    layout = build_layout(tmp_path_factory.mktemp(CELL))
    return Built(layout, read_layout(layout))


@pytest.fixture(scope="module")
def other_net(tmp_path_factory):
    name = "guard_ring_other_net"
    folder = tmp_path_factory.mktemp(name)
    outcome = run_script(f"wake::begin {name}\n"
                         f"report {{source {tcl_word(CASES / f'{name}.tcl')}}}\n"
                         f"wake::finish {name}", folder)
    assert not outcome.raised, outcome.message
    layout = folder / "build" / "mag" / f"{name}.mag"
    return Built(layout, read_layout(layout))


# an n-tap ring around a pair, with Magic's full rules run on it
N_PAIR = "guard_ring_n_pair"
WELL_WIDTH = 168
WELL_OVERLAP = 40


@pytest.fixture(scope="module")
def n_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp(N_PAIR)
    outcome = run_script(f"wake::begin {N_PAIR}\n"
                         f"report {{source {tcl_word(CASES / f'{N_PAIR}.tcl')}}}\n"
                         f"wake::finish {N_PAIR}\n"
                         f"report {{drc_marks {N_PAIR}}}", folder)
    assert len(outcome.results) == 2, outcome.stdout
    (raised, message), (drc_raised, marks) = outcome.results
    assert not raised, message
    assert not drc_raised, marks
    layout = folder / "build" / "mag" / f"{N_PAIR}.mag"
    return Built(layout, read_layout(layout)), marks


def test_n_ring_passes_magic_rules(n_pair):
    _, marks = n_pair
    assert marks == "", marks


def test_n_ring_band_is_one_well_wide(n_pair):
    built, _ = n_pair
    [band] = [measure(piece) for piece in pieces(built.reading.rects("nwell"))]
    [tap] = rings_on(built.reading, "vdd", N_TAP)
    widths = [abs(inner - outer) for inner, outer in zip(band.inner, band.outer)]
    assert min(widths) >= WELL_WIDTH, widths
    margins = [abs(well - ring) for well, ring in zip(band.inner, tap.inner)]
    assert margins == [WELL_OVERLAP] * 4, margins


# damage plans, steps of (command, layers, box)
def damages(reading):
    outer = outer_ring(reading)
    plans = {
        "missing": [("erase", RING_LAYERS + ",labels", outer.band(side)) for side in SIDES],
        "gap": [("erase", RING_LAYERS, outer.cut("right", GAP))],
    }
    x1, y1, x2, y2 = union(reading.rects("dnwell"))
    plans["no_deep_well"] = [("erase", "dnwell", (x1, y1, x2, y2))]
    plans["half_deep_well"] = [("erase", "dnwell", (x1, y1, (x1 + x2) // 2, y2))]
    for side in SIDES:
        plans[f"short_{side}"] = [("erase", RING_LAYERS, outer.cut(side, CONTACT_PITCH))]
    [well_ring] = rings_on(reading, "vdd", N_TAP)
    plans["well_ring_gap"] = [("erase", N_RING_LAYERS, well_ring.cut("left", CONTACT_PITCH))]

    # Erasing a contact takes its diffusion and li with it, so both are
    # painted back and only the cuts are gone.
    cuts = union(contacts_in(reading, outer.band("left")))
    plans["no_contacts"] = [("erase", "psc,viali", cuts), ("paint", "psd", cuts),
                            ("paint", "locali", cuts)]
    return plans


# damaged copies beside the cell
@pytest.fixture(scope="module")
def damaged(built):
    folder = built.layout.parent
    plans = damages(built.reading)
    lines = [f"path search [concat {tcl_word(folder)} [path search]]"]
    for name, steps in plans.items():
        copy = f"{CELL}_{name}"
        lines += [f"load {CELL}", "units internal"]
        for command, layers, box in steps:
            lines += ["box values {} {} {} {}".format(*box), f"{command} {layers}"]
        lines += [f"cellname rename {CELL} {copy}", f"cellname filepath {copy} {tcl_word(folder)}",
                  f"report {{writeall force {copy}}}"]
    outcome = run_script("\n".join(lines), folder.parent.parent)
    for raised, message in outcome.results:
        assert not raised, message
    copies = {name: folder / f"{CELL}_{name}.mag" for name in plans}
    return {name: Built(path, read_layout(path)) for name, path in copies.items()}


# check runs, batched and kept
RINGS_PROC = """proc rings {layout listing} {
    set handle [open $listing]
    set sets [read -nonewline $handle]
    close $handle
    concat {*}[wake::check_guard_rings -layout $layout -sets $sets]
}"""


class Checker:
    def __init__(self, folder):
        self.folder = folder
        self.verdicts = {}

    def __call__(self, layout, *sets):
        return self.batch([(layout, sets)])[0]

    def batch(self, requests):
        keys = [(str(layout), tuple(sets)) for layout, sets in requests]
        fresh = list(dict.fromkeys(key for key in keys if key not in self.verdicts))
        if fresh:
            lines = [RINGS_PROC]
            for index, (layout, sets) in enumerate(fresh, start=len(self.verdicts)):
                listing = self.folder / f"sets_{index}.txt"
                listing.write_text("\n".join(sets))
                lines.append(f"report {{rings {tcl_word(layout)} {tcl_word(listing)}}}")
            outcome = run_script("\n".join(lines), self.folder)
            assert len(outcome.results) == len(fresh), outcome.stdout
            self.verdicts.update(zip(fresh, outcome.results))
        return [self.verdicts[key] for key in keys]


@pytest.fixture(scope="module")
def check(tmp_path_factory):
    return Checker(tmp_path_factory.mktemp("check"))


def failure(verdict):
    raised, message = verdict
    assert raised, f"passed: {message}"
    assert message.startswith(CHECKER), message
    return message


def triples(message):
    words = message.split()
    return [tuple(words[at:at + 3]) for at in range(0, len(words), 3)]


# clean cell
@pytest.mark.parametrize("order", [("pocket", "outer"), ("outer", "pocket")], ids="-".join)
def test_clean_cell_passes(built, check, order):
    raised, message = check(built.layout, *(SETS[name] for name in order))
    assert not raised, message
    rings = {"pocket": [("pocket", "p", "body"), ("pocket", "n", "vdd")],
             "outer": [("outer", "p", "vss")]}
    assert triples(message) == [ring for name in order for ring in rings[name]]


# The outer ring is taken from the tap under the vss label and measured
# apart from the check. layout/guard_ring.tcl draws it 4.5 um further out
# than the pocket's p-tap ring, which is the larger of the two under body.
def test_outer_ring_by_hand(built, check):
    reading = built.reading
    bounds = union([reading.instances[name] for name in INSTANCES.split()])
    outer = outer_ring(reading)
    tap = reading.rects(*TAP)
    for side in SIDES:
        assert outer.closed_on(tap, side), side
        assert contacts_in(reading, outer.band(side)), side
    found = margins(outer, bounds)
    assert min(found) > 0, f"the ring's inner edge {outer.inner} cuts the set {bounds}"
    assert len(set(found)) == 1, found

    pocket = max(rings_on(reading, "body"), key=lambda ring: ring.outer[2] - ring.outer[0])
    steps = [far - near for far, near in zip(found, margins(pocket, bounds))]
    assert steps == [OUTER_STEP] * 4, steps

    raised, message = check(built.layout, SETS["outer"])
    assert not raised, message
    assert triples(message) == [("outer", "p", "vss")]


# damaged copies
def test_missing_ring_fails(built, damaged, check):
    copy = damaged["missing"]
    outer = outer_ring(built.reading)
    tap = copy.reading.rects(*TAP)
    assert not any(outer.closed_on(tap, side) for side in SIDES)
    assert not rings_on(copy.reading, "vss")
    message = failure(check(copy.layout, SETS["pocket"], SETS["outer"]))
    assert "set outer" in message and "missing" in message, message
    assert "set pocket" not in message, message


def test_gap_fails(built, damaged, check):
    copy = damaged["gap"]
    outer = outer_ring(built.reading)
    tap = copy.reading.rects(*TAP)
    assert [side for side in SIDES if not outer.closed_on(tap, side)] == ["right"]
    message = failure(check(copy.layout, SETS["pocket"], SETS["outer"]))
    assert "set outer" in message, message
    assert "set pocket" not in message, message


@pytest.mark.parametrize("side", SIDES)
def test_one_contact_pitch_gap_fails(built, damaged, check, side):
    copy = damaged[f"short_{side}"]
    outer = outer_ring(built.reading)
    tap = copy.reading.rects(*TAP)
    assert [other for other in SIDES if not outer.closed_on(tap, other)] == [side]
    message = failure(check(copy.layout, SETS["outer"]))
    assert "set outer" in message, message


# The pocket's n-tap ring is the only n-tap ring of the cell, so that its
# gap is named as such.
def test_gap_in_only_ring_of_its_type_is_named(built, damaged, check):
    copy = damaged["well_ring_gap"]
    [well_ring] = rings_on(built.reading, "vdd", N_TAP)
    tap = copy.reading.rects(*N_TAP)
    assert [side for side in SIDES if not well_ring.closed_on(tap, side)] == ["left"]
    message = failure(check(copy.layout, SETS["pocket"]))
    assert "set pocket: the n-tap ring on vdd has a gap" in message, message


@pytest.mark.parametrize("copy", ["gap", *(f"short_{side}" for side in SIDES)])
def test_gap_is_named(damaged, check, copy):
    message = failure(check(damaged[copy].layout, SETS["outer"]))
    assert "set outer: the p-tap ring on vss has a gap" in message, message


def test_ring_on_other_net_fails(other_net, check):
    message = failure(check(other_net.layout, ring_set("outer", "type p net vss")))
    assert "set outer" in message and "missing" in message, message
    assert "gnd" in message, message

    raised, message = check(other_net.layout, ring_set("gnd_ring", "type p net gnd"),
                            ring_set("vdd_ring", "type n net vdd"))
    assert not raised, message
    assert triples(message) == [("gnd_ring", "p", "gnd"), ("vdd_ring", "n", "vdd")]


def test_side_without_contacts_fails(built, damaged, check):
    copy = damaged["no_contacts"]
    outer = outer_ring(built.reading)
    tap = copy.reading.rects(*TAP)
    assert all(outer.closed_on(tap, side) for side in SIDES)
    assert [side for side in SIDES if not contacts_in(copy.reading, outer.band(side))] == ["left"]
    message = failure(check(copy.layout, SETS["outer"]))
    assert "set outer" in message and "no contacts on its left side" in message, message


@pytest.mark.parametrize("copy", ["no_deep_well", "half_deep_well"])
def test_deep_set_without_deep_well_fails(damaged, check, copy):
    reading = damaged[copy].reading
    bounds = union([reading.instances[name] for name in INSTANCES.split()])
    assert not any(inside(bounds[:2], rect) and inside(bounds[2:], rect)
                   for rect in reading.rects("dnwell"))
    message = failure(check(damaged[copy].layout, SETS["pocket"], SETS["outer"]))
    assert "set pocket" in message and "deep n-well" in message, message
    assert "set outer" not in message, message


# unusable layouts and sets
def missing_layout(built):
    return built.layout.parent / "absent.mag", "absent.mag"


def netlist(built):
    return CASES / "not_magic.txt", "not a Magic layout"


def stream_file(built):
    return built.layout.parent.parent / "gds" / f"{CELL}.gds", "not a Magic layout"


UNUSABLE = [missing_layout, netlist, stream_file]


@pytest.mark.parametrize("prepare", UNUSABLE, ids=lambda prepare: prepare.__name__)
def test_unusable_layout_fails(built, refusals, check, prepare):
    layout, named = prepare(built)
    message = failure(check(layout, SETS["outer"]))
    assert named in message, message


BAD_SETS = [
    pytest.param([], ["-sets", "1 or more"], id="empty"),
    pytest.param(["{name outer"], ["-sets", "1 or more"], id="unbalanced-brace"),
    pytest.param([ring_set("outer", "type p net")], ["not a list of keys and values"],
                 id="odd-word-count"),
    pytest.param([ring_set("outer", "type q net vss")], ["set outer", "'q'", "p, n, deep"],
                 id="unknown-type"),
    pytest.param([ring_set("outer", "type p")], ["has no net"], id="no-net"),
    pytest.param(["{name outer type p net vss}"], ["has no instances"], id="no-instances"),
    pytest.param([f"{{instances {{{INSTANCES}}} type p net vss}}"], ["has no name"], id="no-name"),
    pytest.param([ring_set("pocket", "type deep net body")], ["set pocket", "no well_net"],
                 id="deep-without-well-net"),
    pytest.param([ring_set("outer", "type p net vss side left")],
                 ["set outer", "unknown key 'side'"], id="unknown-key"),
    pytest.param([SETS["outer"], SETS["outer"]], ["set outer", "twice"], id="duplicate-name"),
    pytest.param([ring_set("outer", "type p net vss", "a_0 c_0")], ["set outer", "c_0", CELL],
                 id="absent-instance"),
]


# every refusal in one Magic run
@pytest.fixture(scope="module")
def refusals(built, check):
    requests = [(prepare(built)[0], [SETS["outer"]]) for prepare in UNUSABLE]
    requests += [(built.layout, param.values[0]) for param in BAD_SETS]
    check.batch(requests)


@pytest.mark.parametrize(("sets", "fragments"), BAD_SETS)
def test_bad_sets_fail(built, refusals, check, sets, fragments):
    message = failure(check(built.layout, *sets))
    for fragment in fragments:
        assert fragment in message, f"{fragment!r} is not in: {message}"


# wake::guard_ring options
@dataclass
class Attempt:
    raised: bool
    message: str
    before: dict
    after: dict


def cell_counts(line):
    words = line.split()[1:]
    return {key: int(value) for key, value in zip(words[::2], words[1::2])}


# cells that a call is tried on
NFET_PAIR = "wake::pair -units_a 1 -units_b 1"
PFET_PAIR = "wake::pair -device pfet_01v8 -units_a 1 -units_b 1"
LONE_NFET = f"source {tcl_word(CASES / 'guard_ring_lone_nfet.tcl')}"


def rejected(options, *fragments, id, cell=NFET_PAIR):
    return pytest.param(cell, f"wake::guard_ring {options}", fragments, id=id)


def accepted(options, id, cell=NFET_PAIR):
    return pytest.param(cell, f"wake::guard_ring {options}", id=id)


REJECTED = [
    # clearance
    rejected("-instances {a_0 b_0} -net vss -clearance 0.335", "-clearance", "0.34 to 20 um",
             id="clearance-below"),
    rejected("-instances {a_0 b_0} -net vss -clearance 20.005", "-clearance", "0.34 to 20 um",
             id="clearance-above"),
    rejected("-instances {a_0 b_0} -net vss -clearance 0.3425", "-clearance", "0.005 um grid",
             id="clearance-off-grid"),
    rejected("-instances {a_0 b_0} -net vss -clearance 0.5x", "-clearance", "0.34 to 20 um",
             "0.5x", id="clearance-garbled"),
    rejected("-instances {a_0 b_0} -net vss -clearance", "-clearance", "0.34 to 20 um",
             id="clearance-without-value"),
    rejected("-instances {a_0 b_0} -clearance -net vss", "-clearance", "0.34 to 20 um",
             id="clearance-without-value-before-option"),
    rejected("-instances {a_0 b_0} -type n -net vdd -clearance 0.535", "-clearance",
             "0.54 to 20 um for -type n", id="n-clearance-below"),
    rejected("-instances {a_0 b_0} -type n -net vdd -clearance 0.54x", "-clearance",
             "0.54 to 20 um for -type n", "0.54x", id="n-clearance-garbled"),

    # type
    rejected("-instances {a_0 b_0} -type nokit -net vss", "-type", "p, n, deep", "nokit",
             id="type-nokit"),
    rejected("-instances {a_0 b_0} -net vss -type", "-type", "p, n, deep",
             id="type-without-value"),

    # instances
    rejected("-instances {} -net vss", "-instances", "1 or more", id="instances-empty"),
    rejected("-net vss", "-instances", "1 or more", id="instances-not-given"),
    rejected("-instances {a_0 c_0} -net vss", "-instances", "c_0", "not an instance",
             id="instances-absent"),
    rejected('-instances "\\{a_0" -net vss', "-instances", "1 or more", id="instances-unbalanced"),

    # nets
    rejected("-instances {a_0 b_0}", "-net", NET_RULE, id="net-not-given"),
    rejected("-instances {a_0 b_0} -net 1vss", "-net", "1vss", NET_RULE, id="net-leading-digit"),
    rejected("-instances {a_0 b_0} -net {v ss}", "-net", "v ss", NET_RULE, id="net-space"),
    rejected("-instances {a_0 b_0} -net v-ss", "-net", "v-ss", NET_RULE, id="net-dash"),
    rejected("-instances {a_0 b_0} -type deep -net body -well_net _vdd", "-well_net", "_vdd",
             NET_RULE, id="well-net-leading-underscore"),
    rejected("-instances {a_0 b_0} -type deep -net body -well_net body", "-well_net", "-net body",
             "deep", id="well-net-on-net"),
    rejected("-instances {a_0 b_0} -net vss -well_net x", "-well_net", "'x'", "-type deep only",
             id="p-well-net"),
    rejected("-instances {a_0 b_0} -net vss -well_net", "-well_net", "-type deep only",
             id="p-well-net-without-value"),
    rejected("-instances {a_0 b_0} -type n -net vdd -well_net vdd", "-well_net", "-type deep only",
             id="n-well-net", cell=PFET_PAIR),

    # n-diffusion in an n-tap ring with no p-tap inside
    rejected("-instances nfet_0 -type n -net vdd", "LU.2", "nfet_0", "no p-tap",
             id="n-lone-nfet", cell=LONE_NFET),
    rejected("-instances {a_0 b_0} -type n -net vdd", "LU.2", "a_0", "no p-tap", id="n-nfet-pair"),

    # option list
    rejected("-instances {a_0 b_0} -net vss -margin 1", "-margin", "-clearance",
             id="unknown-option"),
    rejected("-instances {a_0 b_0} -net vss -net vdd", "-net", "twice", id="net-repeated"),
]


ACCEPTED = [
    accepted("-instances {a_0 b_0} -net vss", id="p-default"),
    accepted("-instances {a_0 b_0} -net vss -clearance 0.34", id="p-clearance-minimum"),
    accepted("-instances {a_0 b_0} -net vss -clearance 20", id="p-clearance-maximum"),
    accepted("-instances {a_0 b_0} -type deep -net body", id="deep-default"),
    accepted("-instances {a_0 b_0} -type deep -net body -well_net vdd -clearance 0.34",
             id="deep-clearance-minimum"),
    accepted("-instances nfet_0 -type deep -net body -well_net vdd", id="deep-lone-nfet",
             cell=LONE_NFET),
    accepted("-instances {a_0 b_0} -type n -net vdd -clearance 0.54", id="n-clearance-minimum",
             cell=PFET_PAIR),
    accepted("-instances {a_0 b_0} -type n -net vdd", id="n-clearance-default", cell=PFET_PAIR),

    # the nfet pair's own p-tap ring lies inside
    accepted("-instances {a_0 b_0} -type n -net vdd -clearance 3.84", id="n-nfet-pair-tapped"),
]


# every call on its own cell, in one Magic run
@pytest.fixture(scope="module")
def attempts(tmp_path_factory):
    tries = [tuple(param.values[:2]) for param in REJECTED + ACCEPTED]
    lines = []
    for index, (cell, call) in enumerate(tries):
        lines += [f"wake::begin probe_{index}", cell,
                  f"report_cell probe_{index}", f"report {{{call}}}", f"report_cell probe_{index}"]
    outcome = run_script("\n".join(lines), tmp_path_factory.mktemp("attempts"))
    counts = [cell_counts(line) for line in outcome.stdout.splitlines() if line.startswith("CELL ")]
    assert len(outcome.results) == len(tries) and len(counts) == 2 * len(tries), outcome.stdout
    return {attempt: Attempt(raised, message, counts[2 * index], counts[2 * index + 1])
            for index, (attempt, (raised, message)) in enumerate(zip(tries, outcome.results))}


@pytest.mark.parametrize(("cell", "call", "fragments"), REJECTED)
def test_rejected_before_drawing(attempts, cell, call, fragments):
    attempt = attempts[cell, call]
    assert attempt.raised, f"{call} was accepted: {attempt.message}"
    assert attempt.message.startswith(DRAWER), attempt.message
    for fragment in fragments:
        assert fragment in attempt.message, f"{fragment!r} is not in: {attempt.message}"
    assert attempt.before == attempt.after, \
        f"{call} drew before it failed: {attempt.before} then {attempt.after}"


@pytest.mark.parametrize(("cell", "call"), ACCEPTED)
def test_accepted_at_limit(attempts, cell, call):
    attempt = attempts[cell, call]
    assert not attempt.raised, attempt.message
    assert attempt.after["paint"] > attempt.before["paint"], (attempt.before, attempt.after)
    assert attempt.after["labels"] > attempt.before["labels"], (attempt.before, attempt.after)
