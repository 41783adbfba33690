import math
from dataclasses import dataclass

import numpy as np

from .targets import thermal_voltage
from .sweep import SweepError

# Specific current from the point where gm/ID has fallen to half its peak.
# In the EKV model gm n UT / ID = (1 - exp(-sqrt(IC))) / sqrt(IC), so that
# point sits at a fixed inversion coefficient.
SPECIFIC_FRACTION = 0.5

# Threshold where IC = ln(2)^2, the EKV VT0, at which gm/ID is 0.5/ln(2) of its peak.
THRESHOLD_FRACTION = 0.5 / math.log(2)

PEAK_IC_MAX = 0.01
SLOPE_WINDOW = (1e-4, 1e-3)
SLOPE_POINTS = 5


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float
    temp: float
    n: float
    specific_current: float
    threshold: float

    def inversion_coefficient(self, current, w, l):
        return current / (self.specific_current * w / l)


def ekv_ratio(ic):
    root = np.sqrt(ic)
    return (1 - np.exp(-root)) / root


def fraction_ic(fraction):
    low, high = 1e-12, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ekv_ratio(middle) > fraction:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def falling_crossing(sweep, ratio, peak, level):
    """VGS and ID where gm/ID first falls to level past the peak, log-interpolated."""
    after = np.flatnonzero(ratio[peak:] <= level)
    if after.size == 0:
        raise SweepError(f"{sweep.path}: gm/ID never falls to {level / ratio[peak]:.2f} "
                         "of its peak, the sweep stops short of moderate inversion")
    high = peak + int(after[0])
    low = high - 1
    share = (level - ratio[low]) / (ratio[high] - ratio[low])
    vgs = sweep.vgs[low] + share * (sweep.vgs[high] - sweep.vgs[low])
    log_current = math.log(sweep.current[low]) + share * (
        math.log(sweep.current[high]) - math.log(sweep.current[low]))
    return float(vgs), math.exp(log_current)


def extract(sweep):
    thermal = thermal_voltage(sweep.temp)
    ratio = sweep.gm / sweep.current
    peak = int(np.argmax(ratio))
    n = float(1 / (ratio[peak] * thermal))

    _, current = falling_crossing(sweep, ratio, peak, SPECIFIC_FRACTION * ratio[peak])
    specific = current / fraction_ic(SPECIFIC_FRACTION) / sweep.squares
    threshold, _ = falling_crossing(sweep, ratio, peak, THRESHOLD_FRACTION * ratio[peak])

    # A sweep that starts too high has its largest gm/ID outside weak inversion.
    peak_ic = sweep.current[peak] / (specific * sweep.squares)
    if peak_ic > PEAK_IC_MAX:
        raise SweepError(f"{sweep.path}: gm/ID peaks at IC {peak_ic:.3g}, above "
                         f"{PEAK_IC_MAX}, so the sweep misses weak inversion")
    return Device(sweep.device, sweep.w, sweep.l, sweep.temp, n, specific, threshold)


def slope_factor(sweep, device):
    """n from a straight-line fit of ln ID over VGS, IC from 1e-4 to 1e-3."""
    ic = sweep.current / (device.specific_current * sweep.squares)
    window = (ic >= SLOPE_WINDOW[0]) & (ic <= SLOPE_WINDOW[1])
    if np.count_nonzero(window) < SLOPE_POINTS:
        raise SweepError(f"{sweep.path}: fewer than {SLOPE_POINTS} points between IC "
                         f"{SLOPE_WINDOW[0]:g} and {SLOPE_WINDOW[1]:g}")
    slope = np.polyfit(sweep.vgs[window], np.log(sweep.current[window]), 1)[0]
    return float(1 / (slope * thermal_voltage(sweep.temp)))
