import math
from dataclasses import dataclass, field

import numpy as np

from . import SizingError
from .targets import (
    CARRIER_PEAK, CF_COLUMNS, CF_L_RANGE, CF_ROWS, CF_W, DETECTOR_CURRENT, ENV_LOW, M1_IC_MAX,
    M1_L, M1_START_W, M1_UNITS, MIM_CORNERS, POLE_TARGET, POLE_WINDOW, REFERENCE_CURRENT,
    SINK_L, SINK_START_W, SPAN_ENDS, STACK_GAP, STACK_NARROWING, STACK_PLATE_WIRING,
    STACK_SURROUND, TEMPERATURES, WIDTH_GRID, thermal_voltage)

HOT = max(TEMPERATURES)


@dataclass(frozen=True)
class Sizes:
    m1_units: int
    m1_w: float
    m1_l: float
    m2_units: int
    m2_w: float
    m2_l: float
    reference_units: int
    cf_rows: int
    cf_columns: int
    cf_w: float
    cf_l: float
    detector_current: float
    reference_current: float

    @property
    def m1_total_w(self):
        return self.m1_units * self.m1_w

    @property
    def cf_upper_w(self):
        return round(self.cf_w - STACK_NARROWING, 6)

    @property
    def cf(self):
        return stacked_capacitance(self.cf_rows, self.cf_columns, self.cf_w, self.cf_l)


@dataclass(frozen=True)
class Rule:
    name: str
    passed: bool
    text: str


@dataclass
class Design:
    sizes: Sizes
    figures: dict = field(default_factory=dict)
    rules: list = field(default_factory=list)

    @property
    def failed(self):
        return [rule for rule in self.rules if not rule.passed]


# device figures

def snap_up(width):
    return round(math.ceil(round(width / WIDTH_GRID, 6)) * WIDTH_GRID, 6)


def snap(width):
    return round(round(width / WIDTH_GRID) * WIDTH_GRID, 6)


def saturation_voltage(ic, celsius):
    return thermal_voltage(celsius) * (2 * math.sqrt(ic + 0.25) + 3)


def mim_capacitance(w, l, cap="nom"):
    area, growth = MIM_CORNERS[cap]
    return area * (w + growth) * (l + growth)


def stacked_capacitance(rows, columns, w, l, cap="nom"):
    site = mim_capacitance(w, l, cap) + mim_capacitance(w - STACK_NARROWING, l, cap)
    return rows * columns * site


def plate_wiring(rows, columns, w, l):
    width = columns * w + (columns - 1) * STACK_GAP + 2 * STACK_SURROUND
    length = rows * l + (rows - 1) * STACK_GAP + 2 * STACK_SURROUND
    return STACK_PLATE_WIRING * width * length


def cf_capacitance(l, cap="nom"):
    return stacked_capacitance(CF_ROWS, CF_COLUMNS, CF_W, l, cap)


def follower_conductance(current, n, celsius):
    return current / (n * thermal_voltage(celsius))


def envelope_step(amplitude, n, celsius):
    scale = n * thermal_voltage(celsius)
    return scale * float(np.log(np.i0(amplitude / scale)))


def envelope_step_square_law(amplitude, n, celsius):
    return amplitude ** 2 / (4 * n * thermal_voltage(celsius))


# rules

def m1_rule(ic):
    return Rule("m1_inversion", ic <= M1_IC_MAX,
                f"M1 at IC {ic:.4g}, at most {M1_IC_MAX:g}")


def sink_rule(vdsat):
    headroom = ENV_LOW - vdsat
    return Rule("m2_headroom", headroom >= 0,
                f"M2 saturates at {vdsat * 1e3:.1f} mV at {HOT:g} C, "
                f"{headroom * 1e3:.1f} mV below the lowest env of {ENV_LOW * 1e3:.0f} mV")


def envelope_rule(step, minimum):
    return Rule("envelope_hot", step >= minimum,
                f"predicted step {step * 1e3:.3f} mV at {HOT:g} C, "
                f"at least {minimum * 1e3:g} mV")


def bandwidth_rule(span, minimum, maximum):
    low, high = span
    return Rule("pole_spread", low >= minimum and high <= maximum,
                f"extracted bandwidth spreads over {low / 1e3:.1f} to {high / 1e3:.1f} kHz, "
                f"inside {minimum / 1e3:g} to {maximum / 1e3:g} kHz")


# sizing

def sink_ic_max():
    """Largest IC whose saturation voltage when hot fits under the lowest env."""
    root = (ENV_LOW / thermal_voltage(HOT) - 3) / 2
    if root <= 0.5:
        raise SizingError(f"no inversion level saturates below {ENV_LOW * 1e3:.0f} mV "
                          f"at {HOT:g} C")
    return root ** 2 - 0.25


def mirror_units(detector_current, reference_current):
    ratio = detector_current / reference_current
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise SizingError(f"the detector current is {ratio:.4g} reference units, "
                          "not a whole number")
    return round(ratio)


def extracted_span(gm, l):
    """Lowest and highest extracted bandwidth with CF's sites of length l."""
    wiring = plate_wiring(CF_ROWS, CF_COLUMNS, CF_W, l)
    return tuple(end.conductance * gm
                 / (2 * math.pi * (cf_capacitance(l, end.cap) + wiring + end.node + end.wiring))
                 for end in SPAN_ENDS)


def span_centre(gm, l):
    low, high = extracted_span(gm, l)
    return math.sqrt(low * high)


def centred_length(gm):
    """Length, off the grid, that centres the extracted span on the target."""
    shortest, longest = CF_L_RANGE
    if not span_centre(gm, longest) <= POLE_TARGET <= span_centre(gm, shortest):
        raise SizingError(f"no CF length from {shortest:g} to {longest:g} um centres the "
                          f"extracted bandwidth on {POLE_TARGET / 1e3:g} kHz")
    for _ in range(60):
        middle = (shortest + longest) / 2
        if span_centre(gm, middle) > POLE_TARGET:
            shortest = middle
        else:
            longest = middle
    return (shortest + longest) / 2


def stacked_length(capacitance):
    """Length on the grid whose CF is nearest the capacitance."""
    first, last = (round(length / WIDTH_GRID) for length in CF_L_RANGE)
    lengths = [round(step * WIDTH_GRID, 6) for step in range(first, last + 1)]
    return min(lengths, key=lambda l: abs(cf_capacitance(l) - capacitance))


def size_detector(m1_device, sink_device, limits):
    # M1, eleven units of the starting width, wider only if the IC rule asks
    least_w = DETECTOR_CURRENT * M1_L / (M1_IC_MAX * m1_device.specific_current)
    m1_w = max(snap(M1_START_W / M1_UNITS), snap_up(least_w / M1_UNITS))
    m1_ic = m1_device.inversion_coefficient(DETECTOR_CURRENT, M1_UNITS * m1_w, M1_L)

    # M2, the sink row, wider only if it would leave saturation when hot
    # The 27 C specific current stands in when hot. The kit's nfet_01v8
    # carries more at 125 C, so the headroom is understated.
    least_w = REFERENCE_CURRENT * SINK_L / (sink_ic_max() * sink_device.specific_current)
    m2_w = max(SINK_START_W, snap_up(least_w))
    m2_ic = sink_device.inversion_coefficient(REFERENCE_CURRENT, m2_w, SINK_L)
    m2_vdsat = saturation_voltage(m2_ic, HOT)
    m2_units = mirror_units(DETECTOR_CURRENT, REFERENCE_CURRENT)

    # CF, the stacked length that centres the extracted span, M1's body on its source
    gm = follower_conductance(DETECTOR_CURRENT, m1_device.n, limits.temp)
    cf_target = cf_capacitance(centred_length(gm))
    cf_l = stacked_length(cf_target)
    span = extracted_span(gm, cf_l)

    sizes = Sizes(
        m1_units=M1_UNITS, m1_w=m1_w, m1_l=M1_L,
        m2_units=m2_units, m2_w=m2_w, m2_l=SINK_L, reference_units=1,
        cf_rows=CF_ROWS, cf_columns=CF_COLUMNS, cf_w=CF_W, cf_l=cf_l,
        detector_current=DETECTOR_CURRENT, reference_current=REFERENCE_CURRENT)
    pole = gm / (2 * math.pi * sizes.cf)
    steps = {celsius: envelope_step(CARRIER_PEAK, m1_device.n, celsius)
             for celsius in TEMPERATURES}

    design = Design(sizes)
    design.figures.update(
        m1_ic=m1_ic, m2_ic=m2_ic, m2_vdsat=m2_vdsat, m2_headroom=ENV_LOW - m2_vdsat,
        gm=gm, cf=sizes.cf, cf_target=cf_target, pole=pole, span=span,
        mirror_current=REFERENCE_CURRENT * m2_units / sizes.reference_units,
        steps=steps,
        square_law_steps={celsius: envelope_step_square_law(CARRIER_PEAK, m1_device.n, celsius)
                          for celsius in TEMPERATURES})
    design.rules += [
        m1_rule(m1_ic),
        sink_rule(m2_vdsat),
        envelope_rule(steps[HOT], limits.envelope_min),
        bandwidth_rule(span, max(POLE_WINDOW[0], limits.bandwidth_min),
                       min(POLE_WINDOW[1], limits.bandwidth_max))]
    return design
