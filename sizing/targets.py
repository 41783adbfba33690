import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SizingError

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
DECKS = PACKAGE / "decks"
BUILD = ROOT / "build" / "sizing"
LIMITS = ROOT / "signoff" / "wake.limits.toml"
SIZES_SPICE = PACKAGE / "sizes.spice"
SIZES_TCL = PACKAGE / "sizes.tcl"
KIT = "sky130A"

# currents
DETECTOR_CURRENT = 440e-9
REFERENCE_CURRENT = 40e-9

# detector core, widths and lengths in um
M1_UNITS = 11
M1_START_W = 40.0
M1_L = 0.5
M1_IC_MAX = 0.1
SINK_START_W = 1.0
SINK_L = 4.0
WIDTH_GRID = 0.01

# env level, V
ENV_LOW = 0.2
ENV_TYPICAL = 0.3

# carrier and envelope
CARRIER_PEAK = 15.9e-3
CARRIER_HZ = 868e6
TEMPERATURES = (-40.0, 27.0, 125.0)

# extracted bandwidth, centred geometrically on the target
POLE_TARGET = 400e3
POLE_WINDOW = (200e3, 800e3)

# CF, stacked sites of a fixed count and width, lengths and widths in um
CF_ROWS = 2
CF_COLUMNS = 1
CF_W = 22.0
CF_L_RANGE = (2.0, 30.0)

# stacked site as wake::mim_array -kind stacked draws it
STACK_NARROWING = 1.64
STACK_GAP = 1.2
STACK_SURROUND = 0.14

# Magic's extraction adds the middle plate's met4 over the met3 sheet and the
# met5 sheet over it as wiring, although the models hold that field. F/um2.
STACK_PLATE_WIRING = (84.03 + 68.33) * 1e-18

# cap_mim_m3_1 and cap_mim_m3_2 of libs.tech/combined, area capacitance in
# F/um2 and side growth in um, at each MiM corner of parameters_cap_*.spice
MIM_CORNERS = {"nom": (2e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@dataclass(frozen=True)
class SpanEnd:
    corner: str
    cap: str
    conductance: float
    node: float
    wiring: float


# ends of the extracted bandwidth span
# Each end holds the node's conductance as a share of the sizing's gm at
# 27 C, the schematic's capacitance on the detector node besides CF (CP at
# the end's corner, M1's gate, the junctions) and the extracted wiring
# besides CF's plates. The first two are fitted to f = G/(CF + C) at each
# point of signoff sim build/cf_study/NAME/wake.toml ac --schematic -j 2 at
# 2e68b39, on copies of the schematic with CF of sixteen 11.7 um m3_1 units
# (4.494 pF) and of two stacked sites of 22 x 21 um (3.609 pF). The wiring is
# the extracted run at 09173b3 against the schematic run at 858e4d3
# (doc/envelope_detector.rst, Extracted against schematic), less the m3_1
# bank's plate and shield terms of 232.2 fF, with CP's plate term taken for
# its stacked site.
SPAN_ENDS = (
    SpanEnd(corner="ff_cold_highrc, 125 C, 1.2 V", cap="high", conductance=0.5772,
            node=530.2e-15, wiring=124.5e-15),
    SpanEnd(corner="ss_hot_lowrc, -40 C, 1.95 V", cap="low", conductance=1.4220,
            node=428.7e-15, wiring=122.9e-15),
)


@dataclass(frozen=True)
class Limits:
    vdd: float
    temp: float
    envelope_min: float
    bandwidth_min: float
    bandwidth_max: float


def limits_table(path=LIMITS):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {path}: {error}") from None


def read_limits(path=LIMITS):
    table = limits_table(path)
    corners = {corner.get("name"): corner for corner in table.get("corner", [])}
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        return Limits(
            vdd=float(corners["tt"]["vdd"]),
            temp=float(corners["tt"]["temp"]),
            envelope_min=float(rows["envelope"]["min"]) * 1e-3,
            bandwidth_min=float(rows["bandwidth"]["min"]) * 1e3,
            bandwidth_max=float(rows["bandwidth"]["max"]) * 1e3)
    except KeyError as error:
        raise SizingError(f"{path} lacks {error.args[0]!r} in the tt corner or the "
                          "envelope and bandwidth rows") from None
