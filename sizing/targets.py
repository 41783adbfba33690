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
POLE_TARGET = 400e3
POLE_SPREAD = (0.45, 2.0)
TEMPERATURES = (-40.0, 27.0, 125.0)

# cap_mim_m3_1 of libs.tech/combined, nominal parameters
MIM_UNIT = 11.7
MIM_AREA_CAP = 2e-15
MIM_GROWTH = 0.15

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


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
