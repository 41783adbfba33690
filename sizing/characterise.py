from pathlib import Path

from .extract import extract, slope_factor
from .ngspice import run
from .targets import (
    BUILD, ENV_TYPICAL, KIT, M1_L, M1_START_W, M1_UNITS, SINK_L, SINK_START_W, read_limits)
from .detector import snap
from .sweep import read_sweep

DECK = "characterise.sp"
SWEEPS = ("nfet_01v8_short", "nfet_01v8_long", "pfet_01v8_short", "pfet_01v8_long")
VGS_STEP = 0.005


def characterise(folder=BUILD, kit=KIT):
    folder = Path(folder)
    limits = read_limits()

    # Stale tables would hide a run that wrote none, so they go first.
    for name in SWEEPS:
        (folder / f"{name}.txt").unlink(missing_ok=True)

    # short is M1's unit at its drain voltage, long the sink row's unit at env
    run(DECK, {
        "temp": f"{limits.temp:g}",
        "short_w": f"{snap(M1_START_W / M1_UNITS):g}",
        "short_l": f"{M1_L:g}",
        "short_vds": f"{limits.vdd - ENV_TYPICAL:g}",
        "long_w": f"{SINK_START_W:g}",
        "long_l": f"{SINK_L:g}",
        "long_vds": f"{ENV_TYPICAL:g}",
        "vgs_stop": f"{limits.vdd:g}",
        "vgs_step": f"{VGS_STEP:g}",
    }, folder, kit)
    return {name: read_sweep(folder / f"{name}.txt") for name in SWEEPS}


def devices(sweeps):
    return {name: extract(sweep) for name, sweep in sweeps.items()}


def slope_factors(sweeps, extracted):
    return {name: slope_factor(sweeps[name], extracted[name]) for name in sweeps}
