import math
from dataclasses import dataclass
from pathlib import Path

from .ngspice import figures, run
from .targets import (
    BUILD, CARRIER_HZ, CARRIER_PEAK, ENV_TYPICAL, KIT, POLE_TARGET, SIZES_SPICE, read_limits)

# The prediction takes n from the peak of gm/ID. M1 runs a little below that
# peak and its gate capacitance loads env, so the follower's step reads about
# a tenth low and its pole a few percent low. Each tolerance still catches a
# factor of 2 and a swapped sign.
TOLERANCE = {"n": 0.05, "step": 0.2, "pole": 0.1, "mirror_current": 0.05}

# follower run, counted in carrier periods and pole time constants
TIME_STEP = 115e-12
LEAD_IN = 0.2e-6
SETTLE_CONSTANTS = 8
WINDOW_PERIODS = 868


@dataclass(frozen=True)
class Comparison:
    name: str
    check: str
    predicted: float
    simulated: float
    unit: str
    scale: float

    @property
    def tolerance(self):
        return TOLERANCE[self.name]

    @property
    def passed(self):
        return agrees(self.predicted, self.simulated, self.tolerance)


def agrees(predicted, simulated, tolerance):
    if predicted == 0 or predicted * simulated <= 0:
        return False
    return abs(simulated / predicted - 1) <= tolerance


def whole_periods(seconds):
    return math.ceil(seconds * CARRIER_HZ) / CARRIER_HZ


def bank_lines(sizes):
    """CF's stacked sites on env, sized by the sizes file."""
    lines = []
    for site in range(sizes.cf_rows * sizes.cf_columns):
        lines += [f"Xcf_lower{site} env 0 sky130_fd_pr__cap_mim_m3_1 w={{cf_w}} l={{cf_l}}",
                  f"Xcf_upper{site} 0 env sky130_fd_pr__cap_mim_m3_2 w={{cf_upper_w}} l={{cf_l}}"]
    return "\n".join(lines)


def follower(design, m1_sweep, folder=BUILD, sizes_path=SIZES_SPICE, kit=KIT):
    """Mean env with and without carrier, the ac pole and the DC level of env."""
    limits = read_limits()
    sizes = design.sizes
    density = sizes.detector_current / (sizes.m1_total_w / sizes.m1_l)
    gate = ENV_TYPICAL + m1_sweep.gate_voltage(density * m1_sweep.squares)

    window = WINDOW_PERIODS / CARRIER_HZ
    carrier_on = LEAD_IN + window
    on_from = carrier_on + whole_periods(SETTLE_CONSTANTS / (2 * math.pi * POLE_TARGET))
    log = run("follower.sp", {
        "sizes": Path(sizes_path).resolve(),
        "temp": f"{limits.temp:g}",
        "vdd": f"{limits.vdd:g}",
        "gate": f"{gate:.6g}",
        "bank": bank_lines(sizes),
        "carrier_peak": f"{CARRIER_PEAK:g}",
        "carrier_hz": f"{CARRIER_HZ:g}",
        "carrier_on": f"{carrier_on:.6g}",
        "time_step": f"{TIME_STEP:g}",
        "stop": f"{on_from + window:.6g}",
        "off_from": f"{LEAD_IN:.6g}",
        "off_to": f"{carrier_on:.6g}",
        "on_from": f"{on_from:.6g}",
        "on_to": f"{on_from + window:.6g}",
    }, Path(folder) / "follower", kit)
    return figures(log, ("env_dc", "pole", "step"))


def mirror(folder=BUILD, sizes_path=SIZES_SPICE, kit=KIT):
    limits = read_limits()
    log = run("mirror.sp", {
        "sizes": Path(sizes_path).resolve(),
        "temp": f"{limits.temp:g}",
        "env": f"{ENV_TYPICAL:g}",
    }, Path(folder) / "mirror", kit)
    return figures(log, ("mirror_current",))["mirror_current"]


def comparisons(design, sweeps, extracted, slopes, folder=BUILD, sizes_path=SIZES_SPICE,
                kit=KIT):
    limits = read_limits()
    run_follower = follower(design, sweeps["nfet_01v8_short"], folder, sizes_path, kit)
    rows = [Comparison("n", f"slope of ln ID, {sweeps[name].device} at l {sweeps[name].l:g}",
                       extracted[name].n, slopes[name], "", 1)
            for name in ("nfet_01v8_short", "nfet_01v8_long")]
    rows += [
        Comparison("step", "follower, transient", design.figures["steps"][limits.temp],
                   run_follower["step"], "mV", 1e3),
        Comparison("pole", "follower, ac", design.figures["pole"], run_follower["pole"],
                   "kHz", 1e-3),
        Comparison("mirror_current", "mirror, operating point",
                   design.figures["mirror_current"], mirror(folder, sizes_path, kit), "nA", 1e9),
    ]
    return rows, run_follower["env_dc"]
