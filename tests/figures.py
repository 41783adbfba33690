import math
import re


class FigureError(ValueError):
    pass


def read_figures(items, names=()):
    found = {}
    for item in items:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", item)
        if match is None:
            raise FigureError(f"unreadable figure {item.strip()!r}")
        name, text = match.groups()
        if name in found:
            raise FigureError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"missing figures: {', '.join(missing)}")
    return found


def signoff_figures(output, bench, corner, names=()):
    """Figures of one signoff sim line, such as 'bench corner: a=1, b=2'."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise FigureError(f"expected one line starting {prefix!r}, got {len(lines)}")
    return read_figures(lines[0][len(prefix):].split(","), names)
