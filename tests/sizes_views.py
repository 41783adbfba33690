import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES_SPICE = ROOT / "sizing" / "sizes.spice"
SIZES_TCL = ROOT / "sizing" / "sizes.tcl"
TOLERANCE = 1e-9

# capm2 of a stacked site is this much narrower than its capm
STACK_NARROWING = 1.64

# CF's sites, each a lower and an upper instance of one index
CF_SITES = (r"Xcf_lower(\d+)", r"Xcf_upper(\d+)")

# devices of the block that take a size of the sizing, by file and instance
ROLES = {
    "spice/envelope_detector.spice": {"m1": r"Xm1_\d+", "m2": r"Xm2_\d+", "cf": CF_SITES},
    "spice/bias_generator.spice": {"m1": r"Xgate_unit|Xreplica", "m2": r"Xreplica_sink",
                                   "reference": r"Xreference"},
    "spice/mirror_row.spice": {"m2": r"Xsink\d+|Xreplica", "reference": r"Xreference"},
}

# instance counts that the sizing sets, as a product of its entries, sites for a stacked role
COUNTS = {
    "spice/envelope_detector.spice": {"m1": ("m1", "units"), "m2": ("m2", "units"),
                                      "cf": ("cf", "rows", "columns")},
}

# layout scripts of the block's parts, which read sizing/sizes.tcl
LAYOUTS = ("layout/mirror_row.tcl",)
SIZE_OPTION = re.compile(r"-(w|l|rows|columns|reference|ratios)\s+\{?[0-9.]")


class SizesError(ValueError):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SizesError(f"{where}: {text!r} is not a number") from None


def spice_sizes(text):
    """Parameters of the generated .param lines, by device and key."""
    sizes = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            device, _, key = name.partition("_")
            if key in ("units", "w", "l", "rows", "columns", "upper_w"):
                sizes.setdefault(device, {})[key] = number(value, f"parameter {name}")
    if not sizes:
        raise SizesError("no size parameter in the sizing's SPICE file")
    return sizes


def tcl_sizes(text):
    """Entries of the dict wake::sizes in the generated Tcl file."""
    sizes = {}
    body = re.search(r"variable sizes \{(.*)\n    \}", text, re.S)
    if body is None:
        raise SizesError("no dict wake::sizes in the sizing's Tcl file")
    for device, entries in re.findall(r"^\s*(\w+) \{([^}]*)\}\s*$", body.group(1), re.M):
        words = entries.split()
        if len(words) % 2:
            raise SizesError(f"entry {device} of wake::sizes has an odd word count")
        sizes[device] = {key: value if key == "kind" else number(value, f"wake::sizes {device} {key}")
                         for key, value in zip(words[::2], words[1::2])}
    if not sizes:
        raise SizesError("wake::sizes holds no device")
    return sizes


def value(text, sizes, where):
    """A w= or l= value, literal or a parameter of the sizing in braces."""
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match is None:
        return number(text, where)
    device, _, key = match.group(1).partition("_")
    if key not in sizes.get(device, {}):
        raise SizesError(f"{where}: {text} is no parameter of the sizing")
    return sizes[device][key]


def size_misses(words, sizes, wanted, name):
    settings = dict(word.split("=", 1) for word in words if "=" in word)
    misses = []
    for key in ("w", "l"):
        if key not in settings:
            raise SizesError(f"{name}: {words[0]} has no {key}=")
        held = value(settings[key], sizes, f"{name}: {words[0]}")
        if abs(held - wanted[key]) > TOLERANCE * max(1.0, abs(wanted[key])):
            misses.append(f"{name}: {words[0]} has {key} {held:g}, the sizing {wanted[key]:g}")
    return misses


def netlist_misses(text, roles, counts, sizes, name):
    """Sizes and counts of the netlist that differ from the sizing.

    A role given as a pair of patterns is a stacked bank. Each of its sites
    holds a lower unit of the sizing's w and an upper unit STACK_NARROWING
    narrower, both of its l, and the counts take whole sites.
    """
    misses = []
    found = {role: 0 for role in roles}
    sites = {role: ({}, {}) for role, pattern in roles.items() if isinstance(pattern, tuple)}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        for role, pattern in roles.items():
            if role not in sites:
                if re.fullmatch(pattern, words[0]):
                    found[role] += 1
                    misses += size_misses(words, sizes, sizes[role], name)
                continue
            for upper, unit_pattern in enumerate(pattern):
                match = re.fullmatch(unit_pattern, words[0])
                if match is None:
                    continue
                sites[role][upper][match.group(1)] = words[0]
                wanted = dict(sizes[role])
                if upper:
                    wanted["w"] = sizes[role]["w"] - STACK_NARROWING
                misses += size_misses(words, sizes, wanted, name)

    # stacked sites, whole pairs only
    for role, (lowers, uppers) in sites.items():
        for index in sorted(set(lowers) ^ set(uppers), key=int):
            missing = "upper" if index in lowers else "lower"
            misses.append(f"{name}: site {index} of {role} has no {missing} unit")
        found[role] = len(set(lowers) & set(uppers))

    for role, count in found.items():
        if count == 0:
            misses.append(f"{name}: no instance of {role}")
    for role, (device, *keys) in counts.items():
        wanted = 1
        for key in keys:
            wanted *= sizes[device][key]
        if found[role] != wanted:
            unit = "sites" if role in sites else "instances"
            misses.append(f"{name}: {found[role]} {unit} of {role}, the sizing {wanted:g}")
    return misses


def layout_misses(text, name):
    return [f"{name}:{number}: a size written out, not read from the sizing: {line.strip()}"
            for number, line in enumerate(text.splitlines(), 1) if SIZE_OPTION.search(line)]


def without(sizes, key):
    return {device: {name: held for name, held in entries.items() if name != key}
            for device, entries in sizes.items()}


def block_misses(root=ROOT):
    sizes = spice_sizes((root / "sizing" / "sizes.spice").read_text())
    drawn = tcl_sizes((root / "sizing" / "sizes.tcl").read_text())
    if without(drawn, "kind") != without(sizes, "upper_w"):
        raise SizesError("sizing/sizes.spice and sizing/sizes.tcl give different sizes")
    if drawn.get("cf", {}).get("kind") != "stacked":
        raise SizesError("sizing/sizes.tcl does not give CF as stacked")
    upper = sizes["cf"].get("upper_w")
    if upper is None or abs(upper - (sizes["cf"]["w"] - STACK_NARROWING)) > TOLERANCE:
        raise SizesError(f"sizing/sizes.spice gives cf_upper_w {upper}, not cf_w less "
                         f"{STACK_NARROWING:g}")
    misses = []
    for name, roles in ROLES.items():
        misses += netlist_misses((root / name).read_text(), roles, COUNTS.get(name, {}), sizes, name)
    for name in LAYOUTS:
        misses += layout_misses((root / name).read_text(), name)
    return misses
