"""Bias branches and currents of a design"""
import math

from .. import resistors, tables
from .common import SizeError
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
