"""Equation sizer of the main amplifier"""
import csv
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import corners, resistors, tables
from .design import FREE_WIDTH_RESISTORS, KIT, DesignError, read_kit_file
from .design import load as load_design
from .noise import degeneration, parallel
from .spec import SpecError
from .spec import load as load_spec

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "ota.toml"
PREDICTED = ROOT / "build" / "ota" / "predicted.csv"
COLUMNS = ("corner", "gain_db", "ugf_mhz", "vn_100k_nv", "vn_10_nv", "idd_ua", "swing_vpp")

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FINGER = tables.WIDTH
# The model that the resistance helpers take when none is named
RESISTOR = "res_xhigh_po_5p73"
RESISTOR_WIDTH = 5.73
CAPACITOR = "cap_mim_m3_1"
NOISE_POINTS = (("100k", 1e5), ("10", 10.0))

# Every bias diode branch carries two reference units, because each feed is two pfet units
BRANCH_UNITS = 2
# Fingers of the booster bias diode, which the fixed booster devices' nfet units are counted against
NFET_DIODE_FINGERS = 3

# Branches from vdd that mirror the reference's pfet diode (vbp), and how many instances each role has
VBP_BRANCHES = (("pb_diode", 2), ("tail", 1), ("ref_feed", 1), ("fold_feed", 1), ("vbc_src", 1), ("vbnc_src", 1))
# Branches that mirror the booster bias diode (vbn), which carries the current of ref_feed
VBN_BRANCHES = (("top_feed", 1), ("qref_sink", 1), ("vbpc_sink", 1), ("bn_fold", 2), ("bn_cm_tail", 2),
                ("bp_tail", 1), ("bp_load", 2), ("bp_cm_tail", 2))

# Roles that the sizer writes, in the design file's order
SIZED = ("input", "tail", "top", "top_res", "pcas", "ncas", "fold", "fold_res", "foldc", "foldc_res", "out_comp",
         "ref_unit", "ref_wide", "ref", "ref_partner", "pb_diode", "ref_feed", "ref_diode", "fold_feed", "fold_diode",
         "fold_bias_res", "top_feed", "top_diode", "top_bias_res", "vbc_src", "vbc_diode", "vbc_res", "qref")
QREF_MODEL, QREF_WIDTH = "res_high_po_0p35", 0.35

# The reference resistor: res_xhigh_po units in parallel, in series with a partner
REFERENCE_PAIR = ("ref", "ref_partner")
READINGS = (("simulated", False), ("declared", True))
# Branches of the boosters and their references, by role and count, which the printed budget holds apart
BOOSTER_BRANCHES = (("vbnc_src", 1), ("qref_sink", 1), ("vbpc_sink", 1), ("bn_fold", 2), ("bn_cm_tail", 2),
                    ("bp_tail", 1), ("bp_load", 2), ("bp_cm_tail", 2))

# Least degeneration drop that the sizer accepts, under which the resistor would buy no noise
DROP_MIN = 0.02
STEPS_MAX = 40
REFERENCE_STEP = 0.1e-6


class SizeError(Exception):
    pass


class Infeasible(SizeError):
    """A target that the design cannot meet; candidate holds the refused design's figures where it has them."""

    def __init__(self, message, candidate=None):
        super().__init__(message)
        self.candidate = candidate


# Kit passives


def passives(corner, pdk_root=None):
    """The MIM capacitance and the resistor cards of a corner, from the kit's parameter and model files."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizeError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    cap = {"typical": "nom"}.get(corner["cap"], corner["cap"])
    try:
        found = resistors.parameters(folder / f"parameters_cap_{cap}.spice", ("sw_cap_mim_ca", "sw_cap_mim_dw"))
        cards = {family: resistors.read_card(family, corner, pdk_root) for family in resistors.FAMILIES}
    except resistors.ResistorError as err:
        raise SizeError(str(err)) from None
    return {"cap_area": found["sw_cap_mim_ca"], "cap_dw": found["sw_cap_mim_dw"] * 1e6, "temp": corner["temp"],
            "cards": cards}


def card_for(kit, model):
    try:
        return kit["cards"][resistors.family_of(model)[0]]
    except resistors.ResistorError as err:
        raise SizeError(str(err)) from None


def resistance(kit, length, width=RESISTOR_WIDTH, declared=False, model=RESISTOR):
    """Ohms of one kit resistor; declared applies the model card's temperature coefficient, which ngspice drops
    for res_xhigh_po."""
    return resistors.resistance(card_for(kit, model), length, width, declared)


def length_for(kit, ohms, width=RESISTOR_WIDTH, model=RESISTOR, declared=False):
    """Length in um of one kit resistor of a value, as ngspice simulates it unless declared."""
    try:
        return resistors.length_for(card_for(kit, model), ohms, width, declared)
    except resistors.ResistorError as err:
        raise SizeError(str(err)) from None


def capacitance(kit, w, l):
    """Farads of one MIM capacitor."""
    return kit["cap_area"] * (w + kit["cap_dw"]) * (l + kit["cap_dw"])


def side_for(kit, farads):
    """Side in um of a square MIM capacitor of a value."""
    return math.sqrt(farads / kit["cap_area"]) - kit["cap_dw"]


# Devices on the tables


def gate_voltage(table, current, width, l, vds, vsb=0.0):
    """VGS of a device of a total width carrying a current."""
    if current <= 0 or width <= 0:
        raise SizeError(f"{table.device}: no operating point for {current * 1e6:.3g} uA in {width:.3g} um")
    try:
        levels, density = table.sweep("id_per_um", l, vds, vsb)
    except tables.TableError as err:
        raise SizeError(str(err)) from None
    density = np.maximum.accumulate(density)
    target = current / width
    if not density[0] < target < density[-1]:
        raise SizeError(f"{table.device} at {table.corner}: {target * 1e6:.3g} uA/um is outside the table at "
                        f"L = {l:g} um")
    return float(np.interp(math.log(target), np.log(density), levels))


def operating(table, current, width, l, vds, vsb=0.0):
    """Small-signal figures of a device of a total width carrying a current, all scaled to its width."""
    vgs = gate_voltage(table, current, width, l, vds, vsb)
    try:
        figures = {name[:-len("_per_um")]: table.at(name, l, vgs, vds, vsb) * width
                   for name in ("gm_per_um", "gds_per_um", "gmb_per_um", "cgg_per_um", "cgs_per_um", "cdd_per_um",
                                "sid_thermal_per_um", "sid_flicker_1hz_per_um")}
        figures |= {"vdsat": table.at("vdsat", l, vgs, vds, vsb), "slope": table.at("flicker_slope", l, vgs, vds, vsb)}
    except tables.TableError as err:
        raise SizeError(str(err)) from None
    figures |= {"vgs": vgs, "vds": vds, "vsb": vsb, "id": current, "w": width, "l": l}
    return figures


def density_for(table, gm_id, l, vds, vsb=0.0):
    """Current per um of width at a gm/ID."""
    try:
        return table.at_gm_id("id_per_um", gm_id, l, vds, vsb)
    except tables.TableError as err:
        raise SizeError(str(err)) from None


def drain_noise(device, frequency):
    """Drain current noise density in A^2/Hz."""
    return device["sid_thermal"] + device["sid_flicker_1hz"] / frequency ** device["slope"]


def degenerated(device, ohms, frequency, temp):
    """Output noise of a source over a resistor: the device's part and the resistor's part, in A^2/Hz."""
    own, body = degeneration(device["gm"], device["gmb"], device["gds"], ohms)
    return drain_noise(device, frequency) * own ** 2, 4 * BOLTZMANN * (temp + KELVIN) / ohms * body ** 2


def degenerated_resistance(device, ohms):
    """Output resistance of a source over a resistor."""
    return (1 + (device["gm"] + device["gmb"]) * ohms) / device["gds"] + ohms


def cascode_resistance(cascode, below, booster_gain):
    """Resistance looking into a boosted cascode over a source resistance."""
    ro = 1 / cascode["gds"]
    return ro + below + (cascode["gm"] + cascode["gmb"]) * ro * below * (1 + booster_gain)


def label(corner, reading):
    """A corner's name, with the reading after it unless it is the simulated one."""
    return corner if reading == "simulated" else f"{corner} {reading}"


def worst(figures, greatest=True):
    """The corner and figure of the greatest (or least) of figures by corner."""
    if not figures:
        raise SizeError("no corner to choose from")
    pick = max if greatest else min
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]


# Limits of the locked specification


def limits(path=corners.LIMITS):
    path = Path(path)
    raw = read_kit_file(path, "specification", SizeError)
    rows = {entry.get("name"): entry for entry in raw.get("spec", [])}
    wanted = {"noise": "max", "supply_current": "max", "swing": "min", "dc_gain": "min", "settling": "max"}
    found = {}
    for name, side in wanted.items():
        value = rows.get(name, {}).get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeError(f"specification {path}: row {name} has no {side} limit")
        found[name] = float(value)
    return found


def targets(spec, limit):
    margin = spec["margin"]
    clock = spec["clock"]
    window = min(limit["settling"], 1e3 / (2 * clock["frequency_mhz"]) - clock["nonoverlap_ns"])
    if window <= 0:
        raise Infeasible(f"settling: the clock's phase of {1e3 / (2 * clock['frequency_mhz']):.1f} ns leaves no time "
                         f"after {clock['nonoverlap_ns']:g} ns of non-overlap")
    linear = spec["settling"]["linear_share"] * window * 1e-9
    return {
        "noise_nv": limit["noise"] * (1 - margin["noise"]),
        "idd_ua": limit["supply_current"] * (1 - margin["supply_current"]),
        "swing_vpp": limit["swing"] * (1 + margin["swing"]),
        "gain_db": limit["dc_gain"] + margin["dc_gain_db"],
        "ugf_mhz": math.log(1 / spec["settling"]["accuracy"]) / (2 * math.pi * linear) / 1e6,
        "settle_window_ns": window,
    }


# Reference


def reference_current(design, corner, tables_by_device, kit, declared=False):
    """Current of the constant-gm reference: VGS of the unit diode equals VGS of the wide device plus I*R."""
    elements = design["elements"]
    unit, wide, diode = (elements[name] for name in ("ref_unit", "ref_wide", "pb_diode"))
    nfet, pfet = tables_by_device["nfet_01v8"], tables_by_device["pfet_01v8"]
    ohms = pair_ohms(design, kit, declared)
    unit_width, wide_width = unit["w"] * unit["nf"], wide["w"] * wide["nf"]

    def balance(current):
        vgs1 = gate_voltage(nfet, current, unit_width, unit["l"], 0.5, 0.0)
        vgs1 = gate_voltage(nfet, current, unit_width, unit["l"], min(max(vgs1, 0.05), 1.5), 0.0)
        vsg = gate_voltage(pfet, current, diode["w"] * diode["nf"], diode["l"], 0.9, 0.0)
        vsg = gate_voltage(pfet, current, diode["w"] * diode["nf"], diode["l"], min(vsg, 1.5), 0.0)
        vds2 = min(max(corner["vdd"] - vsg - current * ohms, 0.05), 1.5)
        return vgs1 - gate_voltage(nfet, current, wide_width, wide["l"], vds2, current * ohms) - current * ohms

    # Start from the current that the tables still hold, which a small resistor can put far out
    high, low = 0.6 / ohms * 0.999, 1e-7
    for _ in range(40):
        try:
            balance(high)
            break
        except SizeError:
            high = low + (high - low) / 2
    try:
        if balance(low) * balance(high) > 0:
            raise SizeError(f"the reference has no operating point at {corner['name']} with {ohms:.0f} ohm")
        return brentq(balance, low, high, xtol=1e-12, rtol=1e-10)
    except SizeError:
        raise
    except (ValueError, RuntimeError) as err:
        raise SizeError(f"the reference did not solve at {corner['name']}: {err}") from None


def reference_ohms(current, spec, tables_by_device):
    """Resistance that sets the reference at a current, from the unit and wide devices' VGS on the tables."""
    reference = spec["reference"]
    nfet = tables_by_device["nfet_01v8"]
    unit_width = FINGER * reference["unit_fingers"]
    vgs1 = gate_voltage(nfet, current, unit_width, reference["l"], 0.5, 0.0)
    vgs1 = gate_voltage(nfet, current, unit_width, reference["l"], vgs1, 0.0)
    ohms = 0.0
    for _ in range(8):
        vgs2 = gate_voltage(nfet, current, unit_width * reference["ratio"], reference["l"], 0.8, current * ohms)
        ohms = (vgs1 - vgs2) / current
    if ohms <= 0:
        raise Infeasible(f"reference: ratio {reference['ratio']} gives no voltage across the resistor")
    return ohms


def pair_ohms(design, kit, declared=False):
    """Ohms of the reference resistor, the res_xhigh_po units and their partner in series."""
    e = design["elements"]
    return sum(resistance_of(design, name, kit, declared) for name in REFERENCE_PAIR if name in e)


def reference_pair(spec, kit, ohms, partner, cold, hot):
    """res_xhigh_po units and a partner in series, of ohms at the kit's corner as simulated, in the share that
    makes the pair's declared resistance equal at the cold and the hot temperature."""
    r = spec["reference"]
    xhigh = card_for(kit, r["xhigh"])
    other = card_for(kit, partner)
    xwidth = resistors.family_of(r["xhigh"])[1]
    pwidth = resistors.family_of(partner)[1] or r["partner_w"]
    share = 0.2
    for _ in range(8):
        # Parallel units, so that each res_xhigh_po body is at least one square long
        units = 1
        while length_for(kit, share * ohms * units, xwidth, r["xhigh"]) < xwidth:
            units += 1
        xlength = length_for(kit, share * ohms * units, xwidth, r["xhigh"])
        plength = length_for(kit, (1 - share) * ohms, pwidth, partner)
        rise_x = resistors.chord(xhigh, xwidth, xlength, cold, hot)
        rise_p = resistors.chord(other, pwidth, plength, cold, hot)
        if rise_p <= 0 or rise_x >= 0:
            raise Infeasible(f"reference: {partner} changes by {rise_p * 100:+.1f} % and {r['xhigh']} by "
                             f"{rise_x * 100:+.1f} % from {cold:g} to {hot:g} C, which cannot cancel")
        share = rise_p / (rise_p - rise_x)
    pair = {"ref": {"model": r["xhigh"], "l": round(xlength, 2), "units": units, "kind": "resistor"},
            "ref_partner": {"model": partner, "l": round(plength, 2), "units": 1, "kind": "resistor"}}
    if partner in FREE_WIDTH_RESISTORS:
        pair["ref_partner"]["w"] = pwidth
    return pair, share


# Currents of a design


def _strength(element):
    return element["nf"] * element["w"] / element["l"]


def _copy_ratio(device, diode, resistor, diode_resistor, role):
    """Mirror ratio of a degenerated source over its bias diode, which must be units of the same device and resistor."""
    same = (device["model"], device["w"], device["l"]) == (diode["model"], diode["w"], diode["l"])
    same_resistor = (resistor["model"], resistor["l"]) == (diode_resistor["model"], diode_resistor["l"])
    ratio = device["nf"] / diode["nf"]
    if not same or not same_resistor or not math.isclose(ratio, resistor["units"] / diode_resistor["units"]):
        raise SizeError(f"{role} is not a unit copy of its bias diode and resistor")
    return ratio


def currents(design, reference):
    """Branch currents in A from a reference current, through the mirror ratios of the design."""
    e = design["elements"]
    unit = _strength(e["pb_diode"])
    feed = reference * _strength(e["ref_feed"]) / unit
    vbn_unit = feed / _strength(e["ref_diode"])
    branch = {name: reference * _strength(e[name]) / unit for name, _ in VBP_BRANCHES}
    branch |= {name: vbn_unit * _strength(e[name]) for name, _ in VBN_BRANCHES}
    tail = branch["tail"]
    fold = branch["fold_feed"] * _copy_ratio(e["fold"], e["fold_diode"], e["fold_res"], e["fold_bias_res"], "fold")
    top = branch["top_feed"] * _copy_ratio(e["top"], e["top_diode"], e["top_res"], e["top_bias_res"], "top")
    _copy_ratio(e["foldc"], e["vbc_diode"], e["foldc_res"], e["vbc_res"], "foldc")

    # The CMFB sets the cmc-steered source to whatever balances the output branches
    steered = top + tail / 2 - fold
    if steered <= 0:
        raise SizeError(f"the cmc-steered source would carry {steered * 1e6:.1f} uA, because the folding source "
                        f"({fold * 1e6:.1f} uA) takes more than the top source and the input branch")
    supply = sum(branch[name] * count for name, count in VBP_BRANCHES + VBN_BRANCHES) + 2 * top
    boosters = sum(branch[name] * count for name, count in BOOSTER_BRANCHES)
    return {"reference": reference, "tail": tail, "input": tail / 2, "fold": fold, "foldc": steered, "top": top,
            "cascode": top, "supply": supply, "vbnc_src": branch["vbnc_src"], "qref_sink": branch["qref_sink"],
            "boosters": boosters}


# Predicted figures of a design


def resistance_of(design, name, kit, declared=False):
    element = design["elements"][name]
    try:
        return resistors.element_ohms(card_for(kit, element["model"]), element, declared)
    except resistors.ResistorError as err:
        raise SizeError(f"{name}: {err}") from None


def budget_levels(design, spec, tables_by_device, current, drop, width, vdd):
    """Folding net and pfet cascode sources at each source's saturation voltage plus its stack margin."""
    e = design["elements"]
    levels = {}
    for role, table, sign in (("fold", tables_by_device["nfet_01v8"], 1), ("top", tables_by_device["pfet_01v8"], -1)):
        vds = 0.2
        for _ in range(3):
            found = operating(table, current[role], width[role], e[role]["l"], vds, drop[role])
            vds = found["vdsat"] + spec[role]["stack_margin_mv"] * 1e-3
        levels[role] = drop[role] + vds if sign > 0 else vdd - drop[role] - vds
    return levels["fold"], levels["top"]


def drawn_levels(design, corner, tables_by_device, kit, current, width, vcm, declared):
    """Folding net and pfet cascode sources where the drawn booster references put them.

    Booster N holds the nfet cascodes' gates at vbnc, and booster P the pfet cascodes' sources at vqref.
    """
    e = design["elements"]
    nfet = tables_by_device["nfet_01v8"]
    vbnc = gate_voltage(nfet, current["vbnc_src"], e["vbnc_diode"]["w"] * e["vbnc_diode"]["nf"], e["vbnc_diode"]["l"],
                        0.6, 0.0)
    node = 0.25
    for _ in range(4):
        vgs = gate_voltage(nfet, current["cascode"], width["ncas"], e["ncas"]["l"], max(vcm - node, 0.05),
                           min(max(node, 0.0), 0.6))
        node = vbnc - vgs
    upper = corner["vdd"] - current["qref_sink"] * resistance_of(design, "qref", kit, declared)
    return node, upper


def stack(design, spec, corner, tables_by_device, kit, current, declared=False, levels="drawn"):
    """Operating points of every device of one side at a corner.

    The folding net and the pfet cascode sources sit where the booster references put them ("drawn"), or where
    the stack budget puts them ("budget"), which sizing uses before the references are known to fit.
    """
    e = design["elements"]
    nfet, pfet = tables_by_device["nfet_01v8"], tables_by_device["pfet_01v8"]
    vdd = corner["vdd"]
    vcm = spec["conditions"]["vcm_ratio"] * vdd
    vicm = spec["conditions"]["vicm"]
    ohms = {name: resistance_of(design, name, kit, declared) for name in ("fold_res", "foldc_res", "top_res")}
    drop = {"fold": current["fold"] * ohms["fold_res"], "foldc": current["foldc"] * ohms["foldc_res"],
            "top": current["top"] * ohms["top_res"]}
    width = {name: e[name]["w"] * e[name]["nf"] for name in ("input", "fold", "foldc", "top", "ncas", "pcas")}
    if levels == "budget":
        node, upper = budget_levels(design, spec, tables_by_device, current, drop, width, vdd)
    else:
        node, upper = drawn_levels(design, corner, tables_by_device, kit, current, width, vcm, declared)
    if not drop["fold"] + 0.05 <= node <= vcm - 0.05 or not vcm + 0.05 <= upper <= vdd - drop["top"] - 0.05:
        raise SizeError(f"at {corner['name']} the folding net sits at {node:.3f} V and the pfet cascode sources at "
                        f"{upper:.3f} V, which leave a source or cascode under 50 mV")
    fold = operating(nfet, current["fold"], width["fold"], e["fold"]["l"], node - drop["fold"], drop["fold"])
    foldc = operating(nfet, current["foldc"], width["foldc"], e["foldc"]["l"], node - drop["foldc"], drop["foldc"])
    top = operating(pfet, current["top"], width["top"], e["top"]["l"], vdd - drop["top"] - upper, drop["top"])

    ncas = operating(nfet, current["cascode"], width["ncas"], e["ncas"]["l"], vcm - node, node)
    pcas = operating(tables_by_device[e["pcas"]["model"]], current["cascode"], width["pcas"], e["pcas"]["l"],
                     upper - vcm, vdd - upper)
    vsg = gate_voltage(pfet, current["input"], width["input"], e["input"]["l"], 0.9, 0.0)
    source = vicm + vsg
    pair = operating(pfet, current["input"], width["input"], e["input"]["l"], source - node, 0.0)
    return {"input": pair, "fold": fold, "foldc": foldc, "top": top, "ncas": ncas, "pcas": pcas,
            "ohms": ohms, "drop": drop, "node": node, "upper": upper, "vcm": vcm}


def noise_terms(devices, corner):
    """Input-referred noise power in V^2/Hz of each term of one side, both sides counted, at each noise point."""
    temp = corner["temp"]
    gm1 = devices["input"]["gm"]
    terms = {}
    for label, frequency in NOISE_POINTS:
        found = {"input pair": drain_noise(devices["input"], frequency)}
        for role, resistor in (("fold", "fold_res"), ("foldc", "foldc_res"), ("top", "top_res")):
            own, body = degenerated(devices[role], devices["ohms"][resistor], frequency, temp)
            found[f"{role} device"] = own
            found[f"{role} resistor"] = body
        terms[label] = {name: 2 * value / gm1 ** 2 for name, value in found.items()}
    return terms


def loop(devices, design, spec, kit):
    """Crossovers of both phases, the folding pole and the estimated phase margin."""
    network = spec["network"]
    c1, c2, cl = (network[key] * 1e-12 for key in ("c1_pf", "c2_pf", "cl_pf"))
    e = design["elements"]
    cin = devices["input"]["cgg"]
    comp = capacitance(kit, e["out_comp"]["w"], e["out_comp"]["l"])
    # The CMFB's sense capacitor, and its switched one in the transfer phase, sit from each output to cmc,
    # which is a virtual ground for the differential signal
    sense = capacitance(kit, e["cc"]["w"], e["cc"]["l"])
    switched = capacitance(kit, e["cs"]["w"], e["cs"]["l"])
    own = devices["ncas"]["cdd"] + devices["pcas"]["cdd"] + comp + cl
    gm1 = devices["input"]["gm"]
    beta_transfer = c1 / (c1 + c2 + cin)
    load_transfer = own + sense + switched + c1 * (c2 + cin) / (c1 + c2 + cin)
    beta_hold = c1 / (c1 + cin)
    load_hold = own + sense + c1 * cin / (c1 + cin)
    fold_net = (devices["fold"]["cdd"] + devices["foldc"]["cdd"] + devices["input"]["cdd"]
                + devices["ncas"]["cgs"])
    fold_pole = (devices["ncas"]["gm"] + devices["ncas"]["gmb"]) / (2 * math.pi * fold_net)
    transfer = beta_transfer * gm1 / (2 * math.pi * load_transfer)
    hold = beta_hold * gm1 / (2 * math.pi * load_hold)
    return {"ugf_transfer": transfer, "ugf_hold": hold, "fold_pole": fold_pole, "fold_net": fold_net,
            "beta_hold": beta_hold, "load_hold_other": load_hold - comp, "cin": cin,
            "pm_estimate": 90 - math.degrees(math.atan(hold / fold_pole))}


def gain(devices, spec):
    booster = spec["booster"]
    below = parallel([1 / devices["input"]["gds"], degenerated_resistance(devices["fold"], devices["ohms"]["fold_res"]),
                      degenerated_resistance(devices["foldc"], devices["ohms"]["foldc_res"])])
    above = degenerated_resistance(devices["top"], devices["ohms"]["top_res"])
    down = cascode_resistance(devices["ncas"], below, 10 ** (booster["gain_n_db"] / 20))
    up = cascode_resistance(devices["pcas"], above, 10 ** (booster["gain_p_db"] / 20))
    return 20 * math.log10(devices["input"]["gm"] * parallel([down, up]))


def swing(devices, corner):
    """Differential span in Vpp with every stack device at its saturation voltage."""
    low = devices["drop"]["fold"] + devices["fold"]["vdsat"] + devices["ncas"]["vdsat"]
    high = corner["vdd"] - devices["drop"]["top"] - devices["top"]["vdsat"] - devices["pcas"]["vdsat"]
    return 4 * min(high - devices["vcm"], devices["vcm"] - low)


def startup_leak(design, corner, tables_by_device):
    """Current of the start-up load, a pfet with its gate on vss and its drain pulled to vss."""
    load = design["elements"]["start_load"]
    pfet = tables_by_device["pfet_01v8"]
    try:
        # The table stops at 1.5 V of VSD, and the device is saturated well before that
        return pfet.at("id_per_um", load["l"], corner["vdd"], min(corner["vdd"], 1.5), 0.0) * load["w"] * load["nf"]
    except tables.TableError as err:
        raise SizeError(str(err)) from None


def predict_corner(design, spec, corner, tables_by_device, kit, declared=False, levels="drawn"):
    reference = reference_current(design, corner, tables_by_device, kit, declared)
    current = currents(design, reference)
    devices = stack(design, spec, corner, tables_by_device, kit, current, declared, levels)
    terms = noise_terms(devices, corner)
    speed = loop(devices, design, spec, kit)
    return {
        "reference_ua": reference * 1e6,
        "currents": current,
        "devices": devices,
        "terms": terms,
        "loop": speed,
        "gain_db": gain(devices, spec),
        "ugf_mhz": speed["ugf_transfer"] / 1e6,
        "vn_100k_nv": math.sqrt(sum(terms["100k"].values())) * 1e9,
        "vn_10_nv": math.sqrt(sum(terms["10"].values())) * 1e9,
        "idd_ua": (current["supply"] + startup_leak(design, corner, tables_by_device)) * 1e6,
        "swing_vpp": swing(devices, corner),
    }


class Context:
    """Corners, tables and kit passives of the specification."""

    def __init__(self, limits_path=corners.LIMITS, tables_root=tables.TABLES, pdk_root=None):
        try:
            self.corners = corners.load(limits_path)
        except corners.CornerError as err:
            raise SizeError(str(err)) from None
        self.limits = limits(limits_path)
        self.pdk_root = pdk_root
        self.tables, self.kit = {}, {}
        for name, corner in self.corners.items():
            try:
                self.tables[name] = {device: tables.load(device, name, Path(tables_root), Path(limits_path))
                                     for device in tables.DEVICES}
            except tables.TableError as err:
                raise SizeError(str(err)) from None
            self.kit[name] = passives(corner, pdk_root)

    def predict(self, design, spec, declared=False, levels="drawn"):
        return {name: predict_corner(design, spec, corner, self.tables[name], self.kit[name], declared, levels)
                for name, corner in self.corners.items()}

    def predict_both(self, design, spec, levels="drawn"):
        """Predictions at every corner in both readings, the declared ones named "CORNER declared"."""
        found = {}
        for reading, declared in READINGS:
            found |= {label(name, reading): value for name, value in self.predict(design, spec, declared, levels).items()}
        return found


def noise_bound(predictions, label="100k"):
    """Noise with every term at the corner where it is largest, and those corners."""
    names = next(iter(predictions.values()))["terms"][label]
    total, at = 0.0, {}
    for name in names:
        corner, value = worst({corner: found["terms"][label][name] for corner, found in predictions.items()})
        total += value
        at[name] = corner
    return math.sqrt(total) * 1e9, at


# Sizing


def _fingers(width, multiple=1):
    return max(multiple, multiple * math.ceil(width / FINGER / multiple - 1e-9))


def _device(model, nf, l, w=FINGER):
    return {"model": model, "w": w, "l": l, "nf": nf, "kind": "device"}


def _resistor(model, l, units=1):
    return {"model": model, "l": round(l, 2), "units": units, "kind": "resistor"}


def counts(spec):
    """Unit counts of the branches: tail in reference units, the rest in bias diode branches."""
    tail = spec["tail"]["units"]
    inputs = tail // (2 * BRANCH_UNITS)
    folding = math.ceil((1 + spec["fold"]["margin_over_tail"]) * 2 * inputs - 1e-9)
    steered = spec["fold"]["cmc_units"]
    if steered >= folding:
        raise Infeasible(f"fold.cmc_units: {steered} of {folding} folding units leaves the folding source nothing")
    return {"tail": tail, "input": inputs, "folding": folding, "fold": folding - steered, "foldc": steered,
            "top": folding - inputs}


def check_fixed(spec):
    clash = sorted(set(spec["fixed"]) & set(SIZED))
    if clash:
        raise SpecError(f"{spec['path']}: fixed: {clash[0]} is a role that the sizer sizes")


def build(spec, context, reference, rounded=True, partner=None):
    """A design from a reference current at tt; widths in whole fingers when rounded."""
    partner = partner or spec["reference"]["partners"][0]
    check_fixed(spec)
    tt = context.corners["tt"] if "tt" in context.corners else next(iter(context.corners.values()))
    typical = context.tables[tt["name"]]
    nfet, pfet = typical["nfet_01v8"], typical["pfet_01v8"]
    number = counts(spec)
    branch = BRANCH_UNITS * reference
    input_current = number["input"] * branch
    cascode_current = number["top"] * branch
    vdd = tt["vdd"]
    vcm = spec["conditions"]["vcm_ratio"] * vdd
    fingers = _fingers if rounded else (lambda width, multiple=1: width / FINGER)
    r = spec["reference"]
    pfet_unit = {"model": "pfet_01v8", "w": r["pfet_unit_w"], "l": r["pfet_unit_l"], "kind": "device"}
    nfet_unit = {"model": "nfet_01v8", "w": r["nfet_unit_w"], "l": r["nfet_unit_l"], "kind": "device"}

    # Widths from ID/W at each role's gm/ID and L, at the typical corner's budgeted bias
    node = 0.25
    input_density = density_for(pfet, spec["input"]["gm_id"], spec["input"]["l"], 0.9)
    fold_density = density_for(nfet, spec["fold"]["gm_id"], spec["fold"]["l"], 0.2, 0.08)
    top_density = density_for(pfet, spec["top"]["gm_id"], spec["top"]["l"], 0.2, 0.08)
    ncas_density = density_for(nfet, spec["ncas"]["gm_id"], spec["ncas"]["l"], vcm - node, node)
    pcas_density = density_for(typical["pfet_01v8_lvt"], spec["pcas"]["gm_id"], spec["pcas"]["l"], vdd - vcm - 0.3, 0.3)
    fold_unit = fingers(branch / fold_density)
    top_unit = fingers(branch / top_density)

    elements = {
        "input": _device("pfet_01v8", fingers(input_current / input_density, 8), spec["input"]["l"]),
        "tail": dict(pfet_unit, nf=number["tail"]),
        "top": _device("pfet_01v8", top_unit * number["top"], spec["top"]["l"]),
        "pcas": _device("pfet_01v8_lvt", fingers(cascode_current / pcas_density), spec["pcas"]["l"]),
        "ncas": _device("nfet_01v8", fingers(cascode_current / ncas_density), spec["ncas"]["l"]),
        "fold": _device("nfet_01v8", fold_unit * number["fold"], spec["fold"]["l"]),
        "foldc": _device("nfet_01v8", fold_unit * number["foldc"], spec["fold"]["l"]),
        "ref_unit": _device("nfet_01v8", r["unit_fingers"], r["l"]),
        "ref_wide": _device("nfet_01v8", r["unit_fingers"] * r["ratio"], r["l"]),
        "pb_diode": dict(pfet_unit, nf=1),
        "ref_feed": dict(pfet_unit, nf=BRANCH_UNITS),
        "ref_diode": dict(nfet_unit, nf=NFET_DIODE_FINGERS),
        "fold_feed": dict(pfet_unit, nf=BRANCH_UNITS),
        "fold_diode": _device("nfet_01v8", fold_unit, spec["fold"]["l"]),
        "top_feed": dict(nfet_unit, nf=NFET_DIODE_FINGERS),
        "top_diode": _device("pfet_01v8", top_unit, spec["top"]["l"]),
        "vbc_src": dict(pfet_unit, nf=BRANCH_UNITS),
        "vbc_diode": _device("nfet_01v8", fold_unit, spec["fold"]["l"]),
    }
    # Design currents at tt, which the margin report holds the tail against
    for role, amps in (("input", input_current), ("tail", number["tail"] * reference), ("top", cascode_current),
                       ("pcas", cascode_current), ("ncas", cascode_current), ("fold", number["fold"] * branch),
                       ("foldc", number["foldc"] * branch)):
        elements[role]["current_ua"] = round(amps * 1e6, 3)
    ohms = reference_ohms(reference, spec, typical)
    temps = [corner["temp"] for corner in context.corners.values()]
    kit = context.kit[tt["name"]]
    pair, _ = reference_pair(spec, kit, ohms, partner, min(temps), max(temps))
    elements |= pair
    design = {"path": spec["path"], "kit": KIT, "conditions": dict(spec["conditions"]),
              "elements": {**spec["fixed"], **elements}}

    # Trim the pair until the reference's own solve, with its real drain voltages, gives the current
    for _ in range(4):
        found = reference_current(design, tt, typical, kit)
        ohms *= found / reference
        pair, share = reference_pair(spec, kit, ohms, partner, min(temps), max(temps))
        design["elements"] |= pair
    design["reference_share"] = share

    # Degeneration drops from the headroom that the swing leaves at the corner where it is least
    model = spec["degeneration"]["model"]
    placeholder = _resistor(model, length_for(kit, 0.08 / branch, resistors.family_of(model)[1], model))
    for name, units in (("fold_res", number["fold"]), ("foldc_res", number["foldc"]), ("top_res", number["top"])):
        design["elements"][name] = dict(placeholder, units=units)
    for name in ("fold_bias_res", "vbc_res", "top_bias_res"):
        design["elements"][name] = dict(placeholder)
    design["elements"]["out_comp"] = {"model": CAPACITOR, "w": 20.0, "l": 20.0, "kind": "capacitor"}
    headroom = headroom_drops(design, spec, context)
    for roles, length in ((("fold_res", "foldc_res", "fold_bias_res", "vbc_res"), headroom["fold_length"]),
                          (("top_res", "top_bias_res"), headroom["top_length"])):
        for name in roles:
            design["elements"][name] = dict(design["elements"][name], l=round(length, 2))
    design["headroom"] = headroom

    # Booster P holds the pfet cascode sources at vqref, so its drop below vdd gives the top source its budget
    design["elements"]["qref"] = {"model": QREF_MODEL, "l": 10.0, "units": 1, "kind": "resistor"}
    design["elements"]["qref"]["l"] = round(qref_length(design, spec, context), 2)

    # Main amplifier and bias first, in the order of the hand-sized file, then the fixed devices
    order = [name for name in SIZED if name in design["elements"]]
    design["elements"] = {name: design["elements"][name] for name in order + list(spec["fixed"])}
    return design


def headroom_drops(design, spec, context):
    """Resistor lengths that give each degenerated source the drop that the swing target leaves it."""
    limit = context.limits
    swing_target = limit["swing"] * (1 + spec["margin"]["swing"])
    model = spec["degeneration"]["model"]
    width = resistors.family_of(model)[1]
    found = {}
    for (name, corner), (reading, declared) in ((item, reading) for item in context.corners.items()
                                                for reading in READINGS):
        kit, tabled = context.kit[name], context.tables[name]
        reference = reference_current(design, corner, tabled, kit, declared)
        current = currents(design, reference)
        devices = stack(design, spec, corner, tabled, kit, current, declared, levels="budget")
        vcm = devices["vcm"]
        margins = {role: spec[role]["stack_margin_mv"] * 1e-3 for role in ("fold", "top", "ncas", "pcas")}
        bottom = vcm - swing_target / 4
        roof = corner["vdd"] - vcm - swing_target / 4
        fold_drop = bottom - (devices["fold"]["vdsat"] + margins["fold"]) - (devices["ncas"]["vdsat"] + margins["ncas"])
        top_drop = roof - (devices["top"]["vdsat"] + margins["top"]) - (devices["pcas"]["vdsat"] + margins["pcas"])
        branch = BRANCH_UNITS * reference
        entry = {"fold_drop": fold_drop, "top_drop": top_drop}
        for role, drop in (("fold", fold_drop), ("top", top_drop)):
            if drop < DROP_MIN:
                raise Infeasible(f"headroom: the swing target of {swing_target:.3f} Vpp leaves the {role} source's "
                                 f"resistor {drop * 1e3:.0f} mV at {label(name, reading)}, under "
                                 f"{DROP_MIN * 1e3:.0f} mV")
            entry[f"{role}_length"] = length_for(kit, drop / branch, width, model, declared)
        found[label(name, reading)] = entry

    # The shortest resistor that any corner and reading asks for
    result = {}
    for role in ("fold", "top"):
        corner, length = worst({name: entry[f"{role}_length"] for name, entry in found.items()}, greatest=False)
        result |= {f"{role}_length": length, f"{role}_corner": corner, f"{role}_drop": found[corner][f"{role}_drop"]}
    return result


def qref_length(design, spec, context):
    """Length of the vqref resistor that leaves the top source its saturation voltage plus margin at every corner."""
    lengths = {}
    for name, corner in context.corners.items():
        kit, tabled = context.kit[name], context.tables[name]
        for reading, declared in READINGS:
            current = currents(design, reference_current(design, corner, tabled, kit, declared))
            devices = stack(design, spec, corner, tabled, kit, current, declared, levels="budget")
            needed = corner["vdd"] - devices["upper"]
            lengths[label(name, reading)] = length_for(kit, needed / current["qref_sink"], QREF_WIDTH, QREF_MODEL,
                                                       declared)
    return worst(lengths)[1]


def compensation(design, spec, context):
    """Side of the square output capacitor that holds the hold-phase crossover under the folding pole by the ratio."""
    ratio = spec["compensation"]["fold_pole_ratio"]
    sides = {}
    for name, found in context.predict(design, spec).items():
        speed, gm1 = found["loop"], found["devices"]["input"]["gm"]
        needed = speed["beta_hold"] * gm1 * ratio / (2 * math.pi * speed["fold_pole"]) - speed["load_hold_other"]
        sides[name] = side_for(context.kit[name], needed) if needed > 0 else 0.0
    corner, side = worst(sides)
    return corner, max(side, 1.0)


def size(spec, context, report=print):
    """Size the main amplifier and its bias with each partner of the reference resistor; the design that holds every
    target with the least supply current in either reading, and its predictions at every corner as simulated."""
    goal = targets(spec, context.limits)
    report(f"targets: noise {goal['noise_nv']:.2f} nV/rtHz at 100 kHz, supply {goal['idd_ua']:.0f} uA, "
           f"swing {goal['swing_vpp']:.3f} Vpp, gain {goal['gain_db']:.0f} dB, transfer crossover "
           f"{goal['ugf_mhz']:.1f} MHz (settling in {spec['settling']['linear_share'] * goal['settle_window_ns']:.0f} ns "
           f"to {spec['settling']['accuracy']:g}); supply and noise in both readings of the resistors' coefficient")
    number = counts(spec)
    report(f"branches: tail {number['tail']} reference units, input {number['input']}, folding {number['folding']} "
           f"({number['fold']} from vbnf, {number['foldc']} from cmc), top {number['top']} bias branches of "
           f"{BRANCH_UNITS} units")

    # Every resistor model that the design may use must be in the kit
    reference = spec["reference"]
    for model in dict.fromkeys([reference["xhigh"], *reference["partners"], spec["degeneration"]["model"], QREF_MODEL]):
        try:
            resistors.check_model(model, context.pdk_root)
        except resistors.ResistorError as err:
            raise SizeError(str(err)) from None
    sized, refused, compared = {}, {}, {}
    for partner in spec["reference"]["partners"]:
        try:
            sized[partner] = compared[partner] = size_with(spec, context, goal, partner)
        except Infeasible as err:
            refused[partner] = str(err)
            if err.candidate:
                compared[partner] = err.candidate
    for partner, reason in refused.items():
        report(f"reference with {partner} refused: {reason}")
    chosen = choose_partner(sized) if sized else None
    if compared:
        report(format_partners(compared, goal, chosen))
    if not sized:
        if len(refused) == 1:
            raise Infeasible(next(iter(refused.values())))
        raise Infeasible("; ".join(f"with {partner}, {reason}" for partner, reason in refused.items()))
    found = sized[chosen]
    report(f"chosen partner: {chosen}, whose design draws {found['supply'][1]:.1f} uA at {found['supply'][0]}")
    _report_steps(found["design"], spec, context, found, goal, report)
    return found["design"], found["predictions"]


def choose_partner(sized):
    """The partner whose design draws the least supply current at its worst corner and reading."""
    corner, _ = worst({partner: found["supply"][1] for partner, found in sized.items()}, greatest=False)
    return corner


def size_with(spec, context, goal, partner):
    """The design with one partner in the reference resistor, sized so that supply and noise hold their targets at
    every corner in both readings."""
    number = counts(spec)

    def bound(reference):
        design = build(spec, context, reference, rounded=False, partner=partner)
        return noise_bound(context.predict_both(design, spec, levels="budget"))[0]

    # Search the reference current up to where the supply would reach twice its target
    nominal = 7.5e-6
    supply_corner, supply = worst({name: found["idd_ua"] for name, found in context.predict_both(
        build(spec, context, nominal, rounded=False, partner=partner), spec, levels="budget").items()})
    low, high = nominal / 8, nominal * 2 * goal["idd_ua"] / supply
    try:
        at_high = bound(high)
    except SizeError as err:
        raise Infeasible(f"noise: the design leaves the tables at {high * 1e6:.1f} uA of reference ({err})") from None
    if at_high > goal["noise_nv"]:
        needed = high * (at_high / goal["noise_nv"]) ** 2
        amps = needed * BRANCH_UNITS * number["input"] * 1e6
        raise Infeasible(f"supply: the noise target of {goal['noise_nv']:.2f} nV/rtHz needs about {amps:.0f} uA in "
                         f"each input device at tt, which puts the supply current at {supply_corner} at about "
                         f"{supply * needed / nominal:.0f} uA against {goal['idd_ua']:.0f} uA")

    # Reference current that meets the noise target with every term at its worst corner and reading
    reference = brentq(lambda value: bound(value) - goal["noise_nv"], low, high, xtol=1e-10) \
        if bound(low) > goal["noise_nv"] else low

    # Round the reference up to a step, so that the design currents are round figures
    reference = math.ceil(reference / REFERENCE_STEP - 1e-6) * REFERENCE_STEP

    # Refuse the supply before the drawn booster references are tried, since they may not fit so large a design
    unrounded = build(spec, context, reference, rounded=False, partner=partner)
    solved = context.predict_both(unrounded, spec, levels="budget")
    try:
        check_supply(solved, goal, noise_bound(solved)[1])
    except Infeasible as err:
        raise Infeasible(str(err), candidate(unrounded, solved, "refused, before whole fingers and at the budget's stack levels")) from None

    # Whole fingers and the output capacitor, stepping the reference up until the rounded design holds the target
    for _ in range(STEPS_MAX):
        design = build(spec, context, reference, partner=partner)
        try:
            corner, side = compensation(design, spec, context)
        except SizeError as err:
            raise Infeasible(f"stack: the drawn booster references do not fit the sized stack ({err})") from None
        design["elements"]["out_comp"] = {"model": CAPACITOR, "w": round(side, 2), "l": round(side, 2), "kind": "capacitor"}
        try:
            both = context.predict_both(design, spec)
        except SizeError as err:
            raise Infeasible(f"stack: the drawn booster references do not fit the sized stack ({err})") from None
        noise, noise_at = noise_bound(both)
        if noise <= goal["noise_nv"] * (1 + 1e-9):
            break
        reference += REFERENCE_STEP
    else:
        raise Infeasible(f"noise: whole fingers keep the noise at {noise:.2f} nV/rtHz over {goal['noise_nv']:.2f}")
    design["compensation_corner"] = corner
    check(design, spec, context, both, goal, noise_at)
    return candidate(design, both, "sized") | {"noise": noise, "noise_at": noise_at}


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


def _over(found, role):
    device = found["devices"][role]
    return device["vds"] - device["vdsat"]


def check_supply(predictions, goal, noise_at):
    supply_corner, supply = worst({name: found["idd_ua"] for name, found in predictions.items()})
    if supply > goal["idd_ua"]:
        noise_corner = noise_at.get("input pair", supply_corner)
        amps = predictions[noise_corner]["currents"]["input"] * 1e6
        raise Infeasible(f"supply: the noise target of {goal['noise_nv']:.2f} nV/rtHz needs {amps:.1f} uA in each "
                         f"input device at {noise_corner}, which puts the supply current at {supply_corner} at "
                         f"{supply:.0f} uA against {goal['idd_ua']:.0f} uA")


def check(design, spec, context, both, goal, noise_at):
    """Refuse a design whose predictions miss a target, naming the equation and its figures.

    Supply, noise and the stack levels are held in both readings; gain, crossover and swing as simulated, which is
    how the sign-off's benches read them."""
    check_supply(both, goal, noise_at)
    for role, reference in (("fold", "booster N's reference vbnc"), ("top", "booster P's reference vqref")):
        corner, least = worst({name: _over(found, role) for name, found in both.items()}, greatest=False)
        if least < 0:
            raise Infeasible(f"stack: {reference} leaves the {role} source {least * 1e3:.0f} mV under its saturation "
                             f"voltage at {corner}")
    predictions = {name: found for name, found in both.items() if not name.endswith(" declared")}
    gain_corner, least_gain = worst({name: found["gain_db"] for name, found in predictions.items()}, greatest=False)
    if least_gain < goal["gain_db"]:
        raise Infeasible(f"gain: {least_gain:.1f} dB at {gain_corner} against {goal['gain_db']:.0f} dB, with boosters "
                         f"of {spec['booster']['gain_n_db']:g} and {spec['booster']['gain_p_db']:g} dB")
    ugf_corner, least_ugf = worst({name: found["ugf_mhz"] for name, found in predictions.items()}, greatest=False)
    if least_ugf < goal["ugf_mhz"]:
        raise Infeasible(f"loop crossover: {least_ugf:.1f} MHz at {ugf_corner} in the transfer phase against "
                         f"{goal['ugf_mhz']:.1f} MHz that settling needs")
    swing_corner, least_swing = worst({name: found["swing_vpp"] for name, found in predictions.items()}, greatest=False)
    if least_swing < goal["swing_vpp"] * (1 - 1e-6):
        raise Infeasible(f"swing: {least_swing:.3f} Vpp at {swing_corner} against {goal['swing_vpp']:.3f} Vpp")


# Files


def design_text(design, spec_path):
    """The design file of a sized design, in the hand-sized file's format."""
    e = design["elements"]
    lines = [f"# Generated by reiterativesizer size from {spec_path}, do not edit", f'kit = "{KIT}"', "",
             "[conditions]"]
    lines += [f"{key} = {value:g}" for key, value in design["conditions"].items()]
    for name, element in e.items():
        lines.append("")
        lines.append(f"[{element['kind']}.{name}]")
        lines.append(f'model = "{element["model"]}"')
        if element["kind"] == "device":
            lines += [f"w = {_number(element['w'])}", f"l = {_number(element['l'])}", f"nf = {int(element['nf'])}"]
            if "current_ua" in element:
                lines.append(f"current_ua = {_number(element['current_ua'])}")
        elif element["kind"] == "resistor":
            if element["model"] in FREE_WIDTH_RESISTORS:
                lines.append(f"w = {_number(element['w'])}")
            lines.append(f"l = {_number(element['l'])}")
            if element.get("units", 1) != 1:
                lines.append(f"units = {int(element['units'])}")
        else:
            lines += [f"w = {_number(element['w'])}", f"l = {_number(element['l'])}"]
    return "\n".join(lines) + "\n"


def _number(value):
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def write_predicted(path, predictions):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for name, found in predictions.items():
            writer.writerow([name] + [f"{found[column]:.6g}" for column in COLUMNS[1:]])
    return path


def format_predictions(predictions):
    header = f"  {'corner':<8} {'gain dB':>8} {'ugf MHz':>8} {'vn 100k':>8} {'vn 10':>8} {'idd uA':>8} {'swing':>7}"
    lines = ["predicted figures (noise in nV/rtHz, swing in Vpp)", header]
    for name, found in predictions.items():
        lines.append(f"  {name:<8} {found['gain_db']:8.1f} {found['ugf_mhz']:8.2f} {found['vn_100k_nv']:8.2f} "
                     f"{found['vn_10_nv']:8.1f} {found['idd_ua']:8.1f} {found['swing_vpp']:7.3f}")
    return "\n".join(lines) + "\n"


def _write_if_changed(path, text):
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


def run_size(spec_path, design_path=DESIGN, predicted_path=PREDICTED, limits_path=corners.LIMITS,
             tables_root=tables.TABLES):
    """The size command: print the steps, write the design file and the predictions."""
    spec = load_spec(spec_path)
    check_fixed(spec)
    print(f"sizing from {spec_path}", flush=True)
    context = Context(limits_path, tables_root)
    design, predictions = size(spec, context, report=lambda text: print(text, flush=True))

    # Read the written file back, so that what is predicted is exactly what render will see
    text = design_text(design, spec_path)
    changed = _write_if_changed(design_path, text)
    try:
        written = load_design(design_path)
    except DesignError as err:
        raise SizeError(f"the written design file does not read back: {err}") from None
    predictions = context.predict(written, spec)
    print(format_predictions(predictions), end="")
    print(f"{'wrote' if changed else 'unchanged'} {design_path}")
    print(f"wrote {write_predicted(predicted_path, predictions)}")
    return design, predictions
