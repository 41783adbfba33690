import argparse
import sys

from . import SizingError
from .characterise import characterise, devices, slope_factors
from .compare import comparisons
from .detector import size_detector
from .generate import outputs
from .targets import BUILD, ROOT, read_limits
from .report import comparison_table, design_table, device_table, prediction_table, rule_lines


def design_from_sweeps():
    sweeps = characterise()
    extracted = devices(sweeps)
    slopes = slope_factors(sweeps, extracted)
    design = size_detector(extracted["nfet_01v8_short"], extracted["nfet_01v8_long"],
                           read_limits())
    return sweeps, extracted, slopes, design


def write(sweeps, extracted, slopes, design):
    report = "\n".join(device_table(sweeps, extracted, slopes) + [""] + design_table(design)
                       + [""] + prediction_table(design) + [""] + rule_lines(design)) + "\n"
    (BUILD / "report.txt").write_text(report)
    print(report, end="")
    if design.failed:
        raise SizingError("rules failed: " + ", ".join(rule.name for rule in design.failed))
    for path, text in outputs(design.sizes).items():
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")


def check(design):
    stale = [path for path, text in outputs(design.sizes).items()
             if not path.is_file() or path.read_text() != text]
    if stale:
        names = ", ".join(str(path.relative_to(ROOT)) for path in stale)
        raise SizingError(f"{names} differ from the sweep; run python3 -m sizing")
    print("sizing: committed sizes match the sweep")


def compare(sweeps, extracted, slopes, design):
    rows, env_dc = comparisons(design, sweeps, extracted, slopes)
    print("\n".join(comparison_table(rows, env_dc)))
    failed = [row.name for row in rows if not row.passed]
    if failed:
        raise SizingError("predictions off: " + ", ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("action", nargs="?", default="write", choices=("write", "check", "compare"),
                        help="write the sizes (default), check the committed ones, "
                             "or compare the predictions with ngspice")
    action = parser.parse_args(argv).action
    try:
        BUILD.mkdir(parents=True, exist_ok=True)
        sweeps, extracted, slopes, design = design_from_sweeps()
        if action == "write":
            write(sweeps, extracted, slopes, design)
        elif action == "check":
            check(design)
        else:
            compare(sweeps, extracted, slopes, design)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main())
