"""Bias branches and currents of a design"""
import math

from .. import resistors, tables
from .common import SizeError
from .devices import strength
from .kit import card_for

# Every bias diode branch carries two reference units, because each feed is two pfet units
BRANCH_UNITS = 2
# Fingers of the booster bias diode, which the fixed booster devices' nfet units are counted against
NFET_DIODE_FINGERS = 3

# Branches from vdd that mirror the reference's pfet diode (vbp), and how many instances each role has
VBP_BRANCHES = (("pb_diode", 2), ("tail", 1), ("ref_feed", 1), ("fold_feed", 1), ("vbc_src", 1), ("vbnc_src", 1))
# Branches that mirror the booster bias diode (vbn), which carries the current of ref_feed
VBN_BRANCHES = (("top_feed", 1), ("qref_sink", 1), ("vbpc_sink", 1), ("bn_fold", 2), ("bn_cm_tail", 2),
                ("bp_tail", 1), ("bp_load", 2), ("bp_cm_tail", 2))
# Branches of the boosters and their references, by role and count, which the printed budget holds apart
BOOSTER_BRANCHES = (("vbnc_src", 1), ("qref_sink", 1), ("vbpc_sink", 1), ("bn_fold", 2), ("bn_cm_tail", 2),
                    ("bp_tail", 1), ("bp_load", 2), ("bp_cm_tail", 2))


# Each booster is a folded cascode with cascoded loads, sized by the same code for either input polarity. Levels
# are taken as distances from the booster's folding rail (vss for booster N, vdd for booster P) or from its input
# rail. A current source copies the pfet reference diode (vbp) or the booster bias diode (vbn).
BOOSTERS = {
    "n": {"name": "booster N", "prefix": "bn", "drives": "ncas", "folds_to": "vss",
          "tables": {"in": "pfet_01v8", "cas": "nfet_01v8", "lcas": "pfet_01v8", "cm_in": "nfet_01v8",
                     "cm_diode": "pfet_01v8"},
          "units": {"tail": "vbp", "fold": "vbn", "load": "vbp", "cm_tail": "vbn"},
          "cascode_gate": "vbnc", "load_cascode_gate": "vbpc"},
    "p": {"name": "booster P", "prefix": "bp", "drives": "pcas", "folds_to": "vdd",
          "tables": {"in": "nfet_01v8", "cas": "pfet_01v8", "lcas": "nfet_01v8", "cm_in": "nfet_01v8",
                     "cm_diode": "pfet_01v8_lvt"},
          "units": {"tail": "vbn", "fold": "vbp", "load": "vbn", "cm_tail": "vbn"},
          "cascode_gate": "vbpc", "load_cascode_gate": "vbnc"},
}


def booster_currents(design, per_strength, key):
    """Currents of one side of a booster, from the current of each bias diode per unit of W/L."""
    kind = BOOSTERS[key]
    e = design["elements"]
    amps = {role: per_strength[source] * strength(e[f"{kind['prefix']}_{role}"])
            for role, source in kind["units"].items()}
    inputs = amps["tail"] / 2

    # The common-mode loop steers the rest: beside the loads in booster N, beside the folding sources in booster P
    if key == "n":
        steered = amps["fold"] - inputs - amps["load"]
        cascode = amps["fold"] - inputs
    else:
        steered = inputs + amps["load"] - amps["fold"]
        cascode = amps["load"]
    if steered <= 0:
        raise SizeError(f"{kind['name']}: its common-mode loop would have to steer {steered * 1e6:.2f} uA")
    return {"tail": amps["tail"], "input": inputs, "fold": amps["fold"], "load": amps["load"], "steered": steered,
            "cascode": cascode, "cm_tail": amps["cm_tail"]}


# Currents of a design


def _copy_ratio(device, diode, resistor, diode_resistor, role):
    """Mirror ratio of a degenerated source over its bias diode, which must be units of the same device and resistor."""
    same = (device["model"], device["w"], device["l"]) == (diode["model"], diode["w"], diode["l"])
    same_resistor = (resistor["model"], resistor["l"]) == (diode_resistor["model"], diode_resistor["l"])
    ratio = device["nf"] / diode["nf"]
    if not same or not same_resistor or not math.isclose(ratio, resistor["units"] / diode_resistor["units"]):
        raise SizeError(f"{role} is not a unit copy of its bias diode and resistor")
    return ratio


def unit_currents(design, reference):
    """Current of the pfet reference diode (vbp) and of the booster bias diode (vbn) per unit of W/L."""
    e = design["elements"]
    unit = strength(e["pb_diode"])
    feed = reference * strength(e["ref_feed"]) / unit
    return {"vbp": reference / unit, "vbn": feed / strength(e["ref_diode"])}


def currents(design, reference):
    """Branch currents in A from a reference current, through the mirror ratios of the design."""
    e = design["elements"]
    unit = strength(e["pb_diode"])
    vbn_unit = unit_currents(design, reference)["vbn"]
    branch = {name: reference * strength(e[name]) / unit for name, _ in VBP_BRANCHES}
    branch |= {name: vbn_unit * strength(e[name]) for name, _ in VBN_BRANCHES}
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
    per = unit_currents(design, reference)
    return {"reference": reference, "tail": tail, "input": tail / 2, "fold": fold, "foldc": steered, "top": top,
            "cascode": top, "supply": supply, "vbnc_src": branch["vbnc_src"], "qref_sink": branch["qref_sink"],
            "vbpc_sink": branch["vbpc_sink"], "boosters": boosters,
            "booster_n": booster_currents(design, per, "n"), "booster_p": booster_currents(design, per, "p")}


def resistance_of(design, name, kit, declared=False):
    element = design["elements"][name]
    try:
        return resistors.element_ohms(card_for(kit, element["model"]), element, declared)
    except resistors.ResistorError as err:
        raise SizeError(f"{name}: {err}") from None


def startup_leak(design, corner, tables_by_device):
    """Current of the start-up load, a pfet with its gate on vss and its drain pulled to vss."""
    load = design["elements"]["start_load"]
    pfet = tables_by_device["pfet_01v8"]
    try:
        # The table stops at 1.5 V of VSD, and the device is saturated well before that
        return pfet.at("id_per_um", load["l"], corner["vdd"], min(corner["vdd"], 1.5), 0.0) * load["w"] * load["nf"]
    except tables.TableError as err:
        raise SizeError(str(err)) from None
