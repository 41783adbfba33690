import math
import sys

# how far a node may sit past vss or vdd, in volts
MARGIN = 0.3

# nodes named in a failure, the worst first
NAMED = 10

# columns that are no node voltage
SCALES = ("v-sweep", "i-sweep", "temp-sweep", "res-sweep")


class RailsError(Exception):
    pass


def voltage(name):
    return not (name.endswith("#branch") or name.startswith("@") or name in SCALES)


def read(text):
    """Names and rows of a wrdata table of all vectors, with vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RailsError("the operating point table is empty")
    names = lines[0]
    if "vdd" not in names:
        raise RailsError("the operating point table has no vdd column")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RailsError(f"line {number} holds {len(words)} values for {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RailsError(f"line {number} holds a word that is no number") from None
        rows.append(row)
    if not rows:
        raise RailsError("the operating point table has no row")
    return names, rows


def outside(names, rows, margin=MARGIN):
    """Each node past a rail, as (name, volts, bound), from its worst row,
    the node furthest out first."""
    supply = names.index("vdd")
    found = {}
    for row in rows:
        low = -margin
        high = row[supply] + margin
        for name, value in zip(names, row):
            if not voltage(name):
                continue
            if not math.isfinite(value):
                excess, bound = math.inf, "a finite value"
            elif value < low:
                excess, bound = low - value, f"{low:g} V"
            elif value > high:
                excess, bound = value - high, f"vdd + {margin:g} V = {high:g} V"
            else:
                continue
            if name not in found or excess > found[name][0]:
                found[name] = (excess, value, bound)
    worst = sorted(found.items(), key=lambda item: -item[1][0])
    return [(name, value, bound) for name, (_, value, bound) in worst]


def main(arguments):
    # The control section reads one word through backquotes, 0 when every
    # node lies inside the rails, and stops the run on anything else.
    if len(arguments) != 1:
        print("usage: rails.py OPERATING_POINT_TABLE", file=sys.stderr)
        print(1)
        return 1
    try:
        with open(arguments[0], encoding="utf-8", errors="replace") as stream:
            names, rows = read(stream.read())
    except (OSError, RailsError) as error:
        print(f"rails.py: {error}", file=sys.stderr)
        print(1)
        return 1
    found = outside(names, rows)
    for name, value, bound in found[:NAMED]:
        print(f"rails.py: node {name} at {value:g} V, past {bound}", file=sys.stderr)
    if len(found) > NAMED:
        print(f"rails.py: {len(found) - NAMED} more nodes outside the rails", file=sys.stderr)
    print(1 if found else 0)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
