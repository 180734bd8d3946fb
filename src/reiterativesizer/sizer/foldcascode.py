"""Widths of a folded cascode from gm/ID and L"""
import math

from .bias import BRANCH_UNITS
from .common import FINGER, Infeasible
from .devices import density_for

# Table, and model, of each role of the main amplifier, whose input pair is pfet: the folding source (fold, and
# foldc beside it) and its cascode (ncas) sit on the opposite rail to the input, the top source and its cascode (pcas)
# on the input's rail
MAIN_TABLES = {"input": "pfet_01v8", "fold": "nfet_01v8", "top": "pfet_01v8", "ncas": "nfet_01v8",
               "pcas": "pfet_01v8_lvt"}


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


def densities(spec, tables_by_device, vdd, vcm, roles=MAIN_TABLES, polarity="pfet"):
    """ID/W of each role at its gm/ID and L, at the budgeted bias; polarity is the input pair's, and the voltages
    are magnitudes from the rail of each device's source."""
    # Folding net from the folding source's rail, and the output common mode from the same rail
    node = 0.25
    span = vcm if polarity == "pfet" else vdd - vcm
    found = {}
    for role, vds, vsb in (("input", 0.9, 0.0), ("fold", 0.2, 0.08), ("top", 0.2, 0.08), ("ncas", span - node, node),
                           ("pcas", vdd - span - 0.3, 0.3)):
        found[role] = density_for(tables_by_device[roles[role]], spec[role]["gm_id"], spec[role]["l"], vds, vsb)
    return found


def widths(spec, number, density, reference, tail_unit, rounded=True, roles=MAIN_TABLES):
    """The devices of the folded cascode from the densities at a reference current, in whole fingers when rounded,
    and the fingers of one bias branch of the folding and top sources, which their bias diodes copy.

    tail_unit is the unit device that the tail is made of, in reference units."""
    fingers = _fingers if rounded else (lambda width, multiple=1: width / FINGER)
    branch = BRANCH_UNITS * reference
    input_current = number["input"] * branch
    cascode_current = number["top"] * branch
    fold_unit = fingers(branch / density["fold"])
    top_unit = fingers(branch / density["top"])
    elements = {
        "input": _device(roles["input"], fingers(input_current / density["input"], 8), spec["input"]["l"]),
        "tail": dict(tail_unit, nf=number["tail"]),
        "top": _device(roles["top"], top_unit * number["top"], spec["top"]["l"]),
        "pcas": _device(roles["pcas"], fingers(cascode_current / density["pcas"]), spec["pcas"]["l"]),
        "ncas": _device(roles["ncas"], fingers(cascode_current / density["ncas"]), spec["ncas"]["l"]),
        "fold": _device(roles["fold"], fold_unit * number["fold"], spec["fold"]["l"]),
        "foldc": _device(roles["fold"], fold_unit * number["foldc"], spec["fold"]["l"]),
    }
    # Design currents at tt, which the margin report holds the tail against
    for role, amps in (("input", input_current), ("tail", number["tail"] * reference), ("top", cascode_current),
                       ("pcas", cascode_current), ("ncas", cascode_current), ("fold", number["fold"] * branch),
                       ("foldc", number["foldc"] * branch)):
        elements[role]["current_ua"] = round(amps * 1e6, 3)
    return elements, {"fold": fold_unit, "top": top_unit}
