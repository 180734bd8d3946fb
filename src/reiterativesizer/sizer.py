"""Equation sizer of the main amplifier"""
import csv
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import corners, tables
from .design import KIT, DesignError, read_kit_file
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

# The resistor's body is the kit's own expression
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
PARAMETER_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}")

# Roles that the sizer writes, in the design file's order
SIZED = ("input", "tail", "top", "top_res", "pcas", "ncas", "fold", "fold_res", "foldc", "foldc_res", "out_comp",
         "ref_unit", "ref_wide", "ref", "pb_diode", "ref_feed", "ref_diode", "fold_feed", "fold_diode", "fold_bias_res",
         "top_feed", "top_diode", "top_bias_res", "vbc_src", "vbc_diode", "vbc_res", "qref")
QREF_MODEL, QREF_WIDTH = "res_xhigh_po_0p69", 0.69

# Least degeneration drop that the sizer accepts, under which the resistor would buy no noise
DROP_MIN = 0.02
STEPS_MAX = 40
REFERENCE_STEP = 0.1e-6


class SizeError(Exception):
    pass


class Infeasible(SizeError):
    pass


# Kit passives


def _parameters(path, names):
    """Parameters of a kit file at corner_factor = 1, as every model header sets it."""
    if not path.is_file():
        raise SizeError(f"model file missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = PARAMETER_LINE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2]) + float(match[3])
    missing = [name for name in names if name not in found]
    if missing:
        raise SizeError(f"{path} has no readable line of {missing[0]}")
    return found


def passives(corner, pdk_root=None):
    """Sheet and head resistance of res_xhigh_po and the MIM capacitance of a corner, from the kit's parameter files."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizeError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    res = {"typical": "nom"}.get(corner["res"], corner["res"])
    cap = {"typical": "nom"}.get(corner["cap"], corner["cap"])
    found = _parameters(folder / f"parameters_res_{res}.spice", ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res"))
    found |= _parameters(folder / f"parameters_cap_{cap}.spice", ("sw_cap_mim_ca", "sw_cap_mim_dw"))
    found |= _parameters(folder / f"parameters_fet_{corner['process']}.spice", ("sw_polycd",))
    return {"sheet": found["sw_sky130_fd_pr__res_xhigh_po_rs"], "head": found["sw_poly_head_res"],
            "polycd": found["sw_polycd"], "cap_area": found["sw_cap_mim_ca"],
            "cap_dw": found["sw_cap_mim_dw"] * 1e6, "temp": corner["temp"]}


def _body_width(kit, width):
    # The kit adds sw_polycd, given in metres, to a width in micrometres, and so does this
    effective = width - WIDTH_LOSS_UM + 2 * kit["polycd"]
    return effective - 0.0672 * max(0.69 - width, 0)


def resistance(kit, length, width=RESISTOR_WIDTH, declared=False):
    """Ohms of one res_xhigh_po; declared applies the model card's temperature coefficient, which ngspice drops."""
    body = _body_width(kit, width)
    sheet = kit["sheet"] * (corners.sheet_scale(kit["sheet"], kit["temp"]) if declared else 1.0)
    return 2 * HEAD_OHM_UM / (body + HEAD_WIDTH_UM) * kit["head"] + sheet * (length - LENGTH_LOSS_UM) / body


def length_for(kit, ohms, width=RESISTOR_WIDTH):
    """Length in um of one res_xhigh_po of a value, as ngspice simulates it."""
    body = _body_width(kit, width)
    heads = 2 * HEAD_OHM_UM / (body + HEAD_WIDTH_UM) * kit["head"]
    if ohms <= heads:
        raise SizeError(f"{ohms:.0f} ohm is less than the heads of one {RESISTOR} ({heads:.0f} ohm)")
    return (ohms - heads) * body / kit["sheet"] + LENGTH_LOSS_UM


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
    unit, wide, resistor, diode = (elements[name] for name in ("ref_unit", "ref_wide", "ref", "pb_diode"))
    nfet, pfet = tables_by_device["nfet_01v8"], tables_by_device["pfet_01v8"]
    ohms = resistance(kit, resistor["l"], _resistor_width(resistor), declared) / resistor["units"]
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


def _resistor_width(element):
    found = re.match(r"res_xhigh_po_(\d)p(\d+)$", element["model"])
    return float(f"{found[1]}.{found[2]}")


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
    return {"reference": reference, "tail": tail, "input": tail / 2, "fold": fold, "foldc": steered, "top": top,
            "cascode": top, "supply": supply, "vbnc_src": branch["vbnc_src"], "qref_sink": branch["qref_sink"]}


# Predicted figures of a design


def resistance_of(design, name, kit, declared=False):
    element = design["elements"][name]
    return resistance(kit, element["l"], _resistor_width(element), declared) / element["units"]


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
    qref = e["qref"]
    upper = corner["vdd"] - current["qref_sink"] * resistance(kit, qref["l"], _resistor_width(qref), declared) / qref["units"]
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


def _resistor(l, units=1):
    return {"model": RESISTOR, "l": round(l, 2), "units": units, "kind": "resistor"}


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


def build(spec, context, reference, rounded=True):
    """A design from a reference current at tt; widths in whole fingers when rounded."""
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
    elements["ref"] = _resistor(length_for(context.kit[tt["name"]], ohms))
    design = {"path": spec["path"], "kit": KIT, "conditions": dict(spec["conditions"]),
              "elements": {**spec["fixed"], **elements}}

    # Trim the resistor until the reference's own solve, with its real drain voltages, gives the current
    for _ in range(4):
        found = reference_current(design, tt, typical, context.kit[tt["name"]])
        ohms *= found / reference
        elements["ref"]["l"] = round(length_for(context.kit[tt["name"]], ohms), 2)

    # Degeneration drops from the headroom that the swing leaves at the corner where it is least
    placeholder = _resistor(length_for(context.kit[tt["name"]], 0.08 / branch))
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
    found = {}
    for name, corner in context.corners.items():
        kit, tabled = context.kit[name], context.tables[name]
        reference = reference_current(design, corner, tabled, kit)
        current = currents(design, reference)
        devices = stack(design, spec, corner, tabled, kit, current, levels="budget")
        vcm = devices["vcm"]
        margins = {role: spec[role]["stack_margin_mv"] * 1e-3 for role in ("fold", "top", "ncas", "pcas")}
        bottom = vcm - swing_target / 4
        roof = corner["vdd"] - vcm - swing_target / 4
        fold_drop = bottom - (devices["fold"]["vdsat"] + margins["fold"]) - (devices["ncas"]["vdsat"] + margins["ncas"])
        top_drop = roof - (devices["top"]["vdsat"] + margins["top"]) - (devices["pcas"]["vdsat"] + margins["pcas"])
        branch = BRANCH_UNITS * reference
        found[name] = {"fold_drop": fold_drop, "top_drop": top_drop, "branch": branch}
    fold_corner, fold_drop = worst({name: entry["fold_drop"] for name, entry in found.items()}, greatest=False)
    top_corner, top_drop = worst({name: entry["top_drop"] for name, entry in found.items()}, greatest=False)
    for role, corner, drop in (("fold", fold_corner, fold_drop), ("top", top_corner, top_drop)):
        if drop < DROP_MIN:
            raise Infeasible(f"headroom: the swing target of {swing_target:.3f} Vpp leaves the {role} source's "
                             f"resistor {drop * 1e3:.0f} mV at {corner}, under {DROP_MIN * 1e3:.0f} mV")
    return {
        "fold_drop": fold_drop, "fold_corner": fold_corner, "top_drop": top_drop, "top_corner": top_corner,
        "fold_length": length_for(context.kit[fold_corner], fold_drop / found[fold_corner]["branch"]),
        "top_length": length_for(context.kit[top_corner], top_drop / found[top_corner]["branch"]),
    }


def qref_length(design, spec, context):
    """Length of the vqref resistor that leaves the top source its saturation voltage plus margin at every corner."""
    lengths = {}
    for name, corner in context.corners.items():
        kit, tabled = context.kit[name], context.tables[name]
        current = currents(design, reference_current(design, corner, tabled, kit))
        devices = stack(design, spec, corner, tabled, kit, current, levels="budget")
        needed = corner["vdd"] - devices["upper"]
        lengths[name] = length_for(kit, needed / current["qref_sink"], QREF_WIDTH)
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
    """Size the main amplifier and its bias; the design and its predictions at every corner."""
    limit = context.limits
    goal = targets(spec, limit)
    report(f"targets: noise {goal['noise_nv']:.2f} nV/rtHz at 100 kHz, supply {goal['idd_ua']:.0f} uA, "
           f"swing {goal['swing_vpp']:.3f} Vpp, gain {goal['gain_db']:.0f} dB, transfer crossover "
           f"{goal['ugf_mhz']:.1f} MHz (settling in {spec['settling']['linear_share'] * goal['settle_window_ns']:.0f} ns "
           f"to {spec['settling']['accuracy']:g})")
    number = counts(spec)
    report(f"branches: tail {number['tail']} reference units, input {number['input']}, folding {number['folding']} "
           f"({number['fold']} from vbnf, {number['foldc']} from cmc), top {number['top']} bias branches of "
           f"{BRANCH_UNITS} units")

    def bound(reference):
        design = build(spec, context, reference, rounded=False)
        return noise_bound(context.predict(design, spec, levels="budget"))[0]

    # Search the reference current up to where the supply would reach twice its target
    nominal = 7.5e-6
    supply_corner, supply = worst({name: found["idd_ua"] for name, found in
                                   context.predict(build(spec, context, nominal, rounded=False), spec, levels="budget").items()})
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

    # Reference current that meets the noise target with every term at its worst corner
    reference = brentq(lambda value: bound(value) - goal["noise_nv"], low, high, xtol=1e-10) \
        if bound(low) > goal["noise_nv"] else low

    # Round the reference up to a step, so that the design currents are round figures
    reference = math.ceil(reference / REFERENCE_STEP - 1e-6) * REFERENCE_STEP

    # Refuse the supply before the drawn booster references are tried, since they may not fit so large a design
    solved = context.predict(build(spec, context, reference, rounded=False), spec, levels="budget")
    check_supply(solved, goal, noise_bound(solved)[1])

    # Whole fingers and the output capacitor, stepping the reference up until the rounded design holds the target
    for _ in range(STEPS_MAX):
        design = build(spec, context, reference)
        try:
            corner, side = compensation(design, spec, context)
        except SizeError as err:
            raise Infeasible(f"stack: the drawn booster references do not fit the sized stack ({err})") from None
        design["elements"]["out_comp"] = {"model": CAPACITOR, "w": round(side, 2), "l": round(side, 2), "kind": "capacitor"}
        predictions = context.predict(design, spec)
        noise, noise_at = noise_bound(predictions)
        if noise <= goal["noise_nv"] * (1 + 1e-9):
            break
        reference += REFERENCE_STEP
    else:
        raise Infeasible(f"noise: whole fingers keep the noise at {noise:.2f} nV/rtHz over {goal['noise_nv']:.2f}")
    design["compensation_corner"] = corner

    _report_steps(design, spec, context, predictions, goal, noise, noise_at, report)
    check(design, spec, context, predictions, goal, noise_at)
    return design, predictions


def _report_steps(design, spec, context, predictions, goal, noise, noise_at, report):
    e = design["elements"]
    tt = next(iter(predictions))
    first = predictions[tt]
    devices, current = first["devices"], first["currents"]

    def line(role, element, device, amps):
        report(f"{role}: gm/ID {device['gm'] / amps:.1f}, L {element['l']:g} um, {element['nf']} fingers of "
               f"{element['w']:g} um, {amps * 1e6:.1f} uA at {tt}")

    report(f"noise bound: {noise:.2f} nV/rtHz with each term at its worst corner "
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
               f"{e[name]['units']} units of {RESISTOR} l = {e[name]['l']:g} um, "
               f"{devices['ohms'][name]:.0f} ohm at {tt}")
    report(f"reference: {first['reference_ua']:.2f} uA at {tt}, {RESISTOR} l = {e['ref']['l']:g} um, ratio "
           f"{spec['reference']['ratio']}")
    declared = context.predict(design, spec, declared=True)
    for name, found in predictions.items():
        report(f"  {name}: reference {found['reference_ua']:.2f} uA ({found['reference_ua'] / first['reference_ua']:.3f}), "
               f"declared coefficient {declared[name]['reference_ua']:.2f} uA "
               f"({declared[name]['reference_ua'] / first['reference_ua']:.3f}); supply {found['idd_ua']:.0f} uA, "
               f"declared {declared[name]['idd_ua']:.0f} uA")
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


def check(design, spec, context, predictions, goal, noise_at):
    """Refuse a design whose predictions miss a target, naming the equation and its figures."""
    check_supply(predictions, goal, noise_at)
    for role, reference in (("fold", "booster N's reference vbnc"), ("top", "booster P's reference vqref")):
        corner, least = worst({name: _over(found, role) for name, found in predictions.items()}, greatest=False)
        if least < 0:
            raise Infeasible(f"stack: {reference} leaves the {role} source {least * 1e3:.0f} mV under its saturation "
                             f"voltage at {corner}")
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
