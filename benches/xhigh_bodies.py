import re
import sys

CARD = re.compile(r"\s*\d+\s*:\s*(.*)")
BODY = re.compile(r"b\.(.+)\.brbody")
MODEL = re.compile(r"\.model\s+(\S+):resbody\s+r\s+(.*)", re.IGNORECASE)
OPTION = re.compile(r"\.options?\s+(.*)", re.IGNORECASE)
SETTING = re.compile(r"(\w+)=(\S+)")

# ngspice's default, used unless the deck sets tnom
CIRCUIT_TNOM = 27.0


class ListingError(Exception):
    pass


def settings(text):
    return {key.lower(): value for key, value in SETTING.findall(re.sub(r"\s*=\s*", "=", text))}


def number(where, found, key):
    if key not in found:
        raise ListingError(f"{where} has no {key}")
    try:
        return float(found[key])
    except ValueError:
        raise ListingError(f"{where} has {key}={found[key]}, not a number") from None


def read(listing):
    bodies = []
    models = {}
    circuit_tnom = CIRCUIT_TNOM
    for line in listing.splitlines():
        card = CARD.fullmatch(line)
        if card is None or not card.group(1).strip():
            continue
        text = card.group(1).strip()

        # bodies and their models
        name = text.split()[0].lower()
        body = BODY.fullmatch(name)
        if body is not None:
            bodies.append((name, body.group(1)))
            continue
        model = MODEL.fullmatch(text)
        if model is not None:
            path = model.group(1).lower()
            found = settings(model.group(2))
            models[path] = tuple(number(f"model {path}:resbody", found, key)
                                 for key in ("tc1", "tc2", "tnom"))
            continue

        # circuit tnom
        option = OPTION.fullmatch(text)
        if option is not None and "tnom" in settings(option.group(1)):
            circuit_tnom = number("option line", settings(option.group(1)), "tnom")

    if not bodies:
        raise ListingError("no res_xhigh_po body (b.*.brbody) in the listing")
    coefficients = set()
    for name, path in bodies:
        if path not in models:
            raise ListingError(f"{name} has no model {path}:resbody in the listing")
        coefficients.add(models[path])

    # One set of coefficients serves all bodies, because the kit's tc1
    # follows the corner's sheet resistance and no geometry.
    if len(coefficients) != 1:
        raise ListingError(f"bodies differ in tc1, tc2 or tnom: {sorted(coefficients)}")
    tc1, tc2, tnom = coefficients.pop()
    return tc1, tc2, circuit_tnom - tnom, [name for name, _ in bodies]


def main(arguments):
    if len(arguments) != 1:
        print("usage: xhigh_bodies.py EXPANDED_LISTING", file=sys.stderr)
        return 1
    try:
        with open(arguments[0], encoding="utf-8", errors="replace") as stream:
            tc1, tc2, dtemp, names = read(stream.read())
    except (OSError, ListingError) as error:
        print(f"xhigh_bodies.py: {error}", file=sys.stderr)
        return 1

    # The control section reads these words through backquotes, the three
    # coefficients first. On an error nothing is printed, so that its alter
    # lines fail and signoff voids the run.
    print(" ".join([repr(tc1), repr(tc2), repr(dtemp), *names]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
