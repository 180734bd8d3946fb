"""Printed steps and figures of the sizer"""
from .bias import BOOSTERS
from .common import label, worst
from .reference import pair_ohms


def candidate(design, both, status):
    """A design's figures for the comparison of partners: its predictions and its worst supply and noise."""
    return {"design": design, "both": both, "status": status,
            "predictions": {name: found for name, found in both.items() if not name.endswith(" declared")},
            "supply": worst({name: found["idd_ua"] for name, found in both.items()}),
            "noise_worst": worst({name: found["vn_100k_nv"] for name, found in both.items()})}


def format_partners(compared, goal, chosen=None):
    """The candidates of the reference's partner side by side, in both readings, each with its status."""
    lines = [f"reference partners compared (supply target {goal['idd_ua']:.0f} uA, noise target "
             f"{goal['noise_nv']:.2f} nV/rtHz; reference current against tt as simulated):",
             f"  {'partner':<18} {'xhigh share':>11} {'ref tt uA':>9} {'ss_hot sim/decl':>15} {'ff_cold sim/decl':>16} "
             f"{'worst supply uA':>22} {'worst noise nV':>22}"]
    for partner, found in compared.items():
        both, e = found["both"], found["design"]["elements"]
        tt = next(iter(found["predictions"]))
        base = both[tt]["reference_ua"]

        def ratios(corner):
            return (f"{both[corner]['reference_ua'] / base:.3f}/"
                    f"{both[label(corner, 'declared')]['reference_ua'] / base:.3f}") if corner in both else "-"

        supply_at, supply = found["supply"]
        noise_at, noise = found["noise_worst"]
        lines.append(f"  {partner:<18} {found['design']['reference_share'] * 100:10.1f}% {base:9.2f} "
                     f"{ratios('ss_hot'):>15} {ratios('ff_cold'):>16} {supply:7.1f} {supply_at:>14} "
                     f"{noise:6.2f} {noise_at:>15}")
        status = "chosen" if partner == chosen else found["status"]
        lines.append(f"  {'':<18} {e['ref']['units']} x {e['ref']['model']} l = {e['ref']['l']:g} um in series with "
                     f"{e['ref_partner']['model']} l = {e['ref_partner']['l']:g} um"
                     + (f" w = {e['ref_partner']['w']:g} um" if "w" in e["ref_partner"] else "") + f"; {status}")
    return "\n".join(lines)


def budget_lines(both, goal):
    """Reference, supply and the current left for the boosters at every corner and reading."""
    lines = [f"current budget against the supply target of {goal['idd_ua']:.0f} uA (boosters: both boosters and "
             "their references, as now drawn):"]
    for name, found in both.items():
        boosters = found["currents"]["boosters"] * 1e6
        rest = found["idd_ua"] - boosters
        lines.append(f"  {name:<18} reference {found['reference_ua']:6.2f} uA, supply {found['idd_ua']:6.1f} uA, "
                     f"of which boosters {boosters:5.1f} uA; left for the boosters {goal['idd_ua'] - rest:6.1f} uA")
    return lines


def _report_steps(design, spec, context, found, goal, report):
    predictions, both, noise, noise_at = found["predictions"], found["both"], found["noise"], found["noise_at"]
    e = design["elements"]
    tt = next(iter(predictions))
    first = predictions[tt]
    devices, current = first["devices"], first["currents"]

    def line(role, element, device, amps):
        report(f"{role}: gm/ID {device['gm'] / amps:.1f}, L {element['l']:g} um, {element['nf']} fingers of "
               f"{element['w']:g} um, {amps * 1e6:.1f} uA at {tt}")

    report(f"noise bound: {noise:.2f} nV/rtHz with each term at its worst corner and reading "
           f"({', '.join(sorted(set(noise_at.values())))})")
    line("input pair", e["input"], devices["input"], current["input"])
    report(f"tail: {e['tail']['nf']} fingers of {e['tail']['w']:g}/{e['tail']['l']:g} um, {current['tail'] * 1e6:.1f} uA")
    line("folding source", e["fold"], devices["fold"], current["fold"])
    line("cmc-steered source", e["foldc"], devices["foldc"], current["foldc"])
    line("top source", e["top"], devices["top"], current["top"])
    line("nfet cascode", e["ncas"], devices["ncas"], current["cascode"])
    line("pfet cascode", e["pcas"], devices["pcas"], current["cascode"])
    headroom = design["headroom"]
    for role, name in (("fold", "fold_res"), ("top", "top_res")):
        report(f"{role} degeneration: {headroom[role + '_drop'] * 1e3:.0f} mV at {headroom[role + '_corner']}, "
               f"{e[name]['units']} units of {e[name]['model']} l = {e[name]['l']:g} um, "
               f"{devices['ohms'][name]:.0f} ohm at {tt}")
    ref, partner = e["ref"], e["ref_partner"]
    report(f"reference: {first['reference_ua']:.2f} uA at {tt}, ratio {spec['reference']['ratio']}, "
           f"{ref['units']} x {ref['model']} l = {ref['l']:g} um ({design['reference_share'] * 100:.1f} % of the pair) "
           f"in series with {partner['model']} l = {partner['l']:g} um"
           + (f" w = {partner['w']:g} um" if "w" in partner else "")
           + f", {pair_ohms(design, context.kit[tt]):.0f} ohm at {tt}")
    for line_text in budget_lines(both, goal):
        report(line_text)
    report("stack levels from the drawn booster references (booster N: vbnc, booster P: vqref): " + ", ".join(
        f"{name} folding net {found['devices']['node']:.3f} V ({_over(found, 'fold') * 1e3:.0f} mV over VDSAT), "
        f"pfet cascode sources {found['devices']['upper']:.3f} V ({_over(found, 'top') * 1e3:.0f} mV)"
        for name, found in predictions.items()))
    speed = {name: found["loop"] for name, found in predictions.items()}
    report(f"output capacitor: {e['out_comp']['w']:g} um square, hold-phase crossover at 1/"
           f"{spec['compensation']['fold_pole_ratio']:g} of the folding pole at {design['compensation_corner']}; "
           + ", ".join(f"{name} {value['ugf_hold'] / 1e6:.1f}/{value['fold_pole'] / 1e6:.0f} MHz, "
                       f"about {value['pm_estimate']:.0f} deg" for name, value in speed.items()))
    for text in booster_lines(design, spec, predictions):
        report(text)


def booster_lines(design, spec, predictions):
    """Each booster's devices, its gain and window at every corner, its references and the edge gain."""
    e = design["elements"]
    tt = next(iter(predictions))
    lines = []
    for key, kind in BOOSTERS.items():
        prefix = kind["prefix"]
        amps = predictions[tt]["currents"][f"booster_{key}"]
        devices = predictions[tt]["boosters"][key]["devices"]
        parts = ", ".join(f"{role} {e[f'{prefix}_{role}']['nf']} x {e[f'{prefix}_{role}']['w']:g}/"
                          f"{e[f'{prefix}_{role}']['l']:g} (gm/ID {devices[role]['gm'] / devices[role]['id']:.1f})"
                          for role in ("in", "cas", "lcas"))
        lines.append(f"{kind['name']}: tail {e[f'{prefix}_tail']['nf']} units, {amps['input'] * 1e6:.2f} uA in each "
                     f"input and {amps['cascode'] * 1e6:.2f} uA in each cascode at {tt} ({amps['steered'] * 1e6:.2f} uA "
                     f"steered by its common-mode loop); {parts}")
        lines.append(f"  {kind['name']} gain and unity-gain frequency in its window: " + ", ".join(
            f"{name} {found['boosters'][key]['gain_db']:.1f} dB, {found['boosters'][key]['ugf'] / 1e6:.1f} MHz in "
            f"{found['boosters'][key]['window'][0] / 1e6:.1f} to {found['boosters'][key]['window'][1] / 1e6:.1f} MHz"
            for name, found in predictions.items()))
    length, corner, height = design["vbnc"]
    lines.append(f"vbnc: {e['vbnc_diode']['nf']} x {e['vbnc_diode']['w']:g}/{e['vbnc_diode']['l']:g} um "
                 f"{e['vbnc_diode']['model']} over {e['vbnc_res']['model']} l = {length:g} um, which puts the folding "
                 f"net on its budget where it sits lowest and {height * 1e3:.1f} mV over it at {corner}")
    length, (corner, device, least) = design["vbpc"]
    lines.append(f"vbpc: {e['vbpc_diode']['nf']} x {e['vbpc_diode']['w']:g}/{e['vbpc_diode']['l']:g} um "
                 f"{e['vbpc_diode']['model']} under {e['vbpc_res']['model']} l = {length:g} um, least headroom "
                 f"{least * 1e3:.0f} mV over VDSAT ({device} at {corner})")
    edge = spec["edge"]
    lines.append(f"gain at +/-{edge['vod']:g} V against {edge['gain_db']:g} dB and {edge['margin_db']:g} dB of margin: "
                 + ", ".join(f"{name} {found['gain_edge_db']:.1f} dB" for name, found in predictions.items()))
    return lines


def _over(found, role):
    device = found["devices"][role]
    return device["vds"] - device["vdsat"]


def format_predictions(predictions):
    header = (f"  {'corner':<8} {'gain dB':>8} {'edge dB':>8} {'ugf MHz':>8} {'vn 100k':>8} {'vn 10':>8} "
              f"{'idd uA':>8} {'swing':>7} {'bn dB':>6} {'bn MHz':>7} {'bp dB':>6} {'bp MHz':>7}")
    lines = ["predicted figures (noise in nV/rtHz, swing in Vpp, boosters' DC gain and unity-gain frequency)", header]
    for name, found in predictions.items():
        lines.append(f"  {name:<8} {found['gain_db']:8.1f} {found['gain_edge_db']:8.1f} {found['ugf_mhz']:8.2f} "
                     f"{found['vn_100k_nv']:8.2f} {found['vn_10_nv']:8.1f} {found['idd_ua']:8.1f} "
                     f"{found['swing_vpp']:7.3f} {found['bn_gain_db']:6.1f} {found['bn_ugf_mhz']:7.1f} "
                     f"{found['bp_gain_db']:6.1f} {found['bp_ugf_mhz']:7.1f}")
    return "\n".join(lines) + "\n"
