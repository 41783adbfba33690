from .targets import CARRIER_PEAK, SPAN_ENDS, TEMPERATURES


def device_table(sweeps, extracted, slopes):
    lines = ["| sweep | w (um) | l (um) | vds (V) | n | n by slope | I_spec (nA per square) "
             "| Vth (mV) |", "|---|---|---|---|---|---|---|---|"]
    for name, sweep in sweeps.items():
        device = extracted[name]
        lines.append(
            f"| {sweep.device} | {sweep.w:g} | {sweep.l:g} | {sweep.vds:g} | {device.n:.4f} "
            f"| {slopes[name]:.4f} | {device.specific_current * 1e9:.1f} "
            f"| {device.threshold * 1e3:.1f} |")
    return lines


def design_table(design):
    sizes, figures = design.sizes, design.figures
    return [
        "| device | size | figure |", "|---|---|---|",
        f"| M1 | {sizes.m1_units} x {sizes.m1_w:g}/{sizes.m1_l:g} "
        f"({sizes.m1_total_w:g}/{sizes.m1_l:g} in all) "
        f"| IC {figures['m1_ic']:.4f} at {sizes.detector_current * 1e9:g} nA |",
        f"| M2 | {sizes.m2_units} x {sizes.m2_w:g}/{sizes.m2_l:g}, reference "
        f"{sizes.reference_units} x {sizes.m2_w:g}/{sizes.m2_l:g} "
        f"| IC {figures['m2_ic']:.3f} at {sizes.reference_current * 1e9:g} nA a unit, "
        f"saturation {figures['m2_vdsat'] * 1e3:.0f} mV when hot, "
        f"headroom {figures['m2_headroom'] * 1e3:.0f} mV |",
        f"| CF | {sizes.cf_rows} x {sizes.cf_columns} stacked sites, cap_mim_m3_1 of "
        f"{sizes.cf_w:g} x {sizes.cf_l:g} um under cap_mim_m3_2 of {sizes.cf_upper_w:g} x "
        f"{sizes.cf_l:g} um | {figures['cf'] * 1e12:.4f} pF, target "
        f"{figures['cf_target'] * 1e12:.4f} pF |",
    ]


def prediction_table(design):
    figures = design.figures
    lines = ["| prediction | value |", "|---|---|",
             f"| gm of M1 | {figures['gm'] * 1e6:.2f} uS |",
             f"| envelope pole on CF alone | {figures['pole'] * 1e-3:.1f} kHz |",
             *(f"| extracted bandwidth at {end.corner} | {pole * 1e-3:.1f} kHz |"
               for end, pole in zip(SPAN_ENDS, figures["span"])),
             f"| mirror current | {figures['mirror_current'] * 1e9:.1f} nA |"]
    for celsius in TEMPERATURES:
        lines.append(f"| step for {CARRIER_PEAK * 1e3:g} mV at {celsius:g} C "
                     f"| {figures['steps'][celsius] * 1e3:.3f} mV "
                     f"(square law {figures['square_law_steps'][celsius] * 1e3:.3f} mV) |")
    return lines


def rule_lines(design):
    return [f"{'pass' if rule.passed else 'FAIL'} {rule.name}: {rule.text}"
            for rule in design.rules]


def comparison_table(rows, env_dc):
    lines = ["| figure | check | predicted | simulated | tolerance | result |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        predicted = f"{row.predicted * row.scale:.4g} {row.unit}".strip()
        simulated = f"{row.simulated * row.scale:.4g} {row.unit}".strip()
        lines.append(f"| {row.name} | {row.check} | {predicted} | {simulated} "
                     f"| {row.tolerance:.0%} | {'pass' if row.passed else 'FAIL'} |")
    lines.append(f"\nThe follower's env sits at {env_dc * 1e3:.1f} mV without carrier.")
    return lines
