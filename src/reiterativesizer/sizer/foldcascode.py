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


def role_devices(tables_by_device, roles, rounded=True):
    """Devices of a folded cascode of either input polarity at each role's gm/ID and L, in whole fingers of the
    tables' width when rounded. roles maps a role to its model, current, gm/ID, L, the VDS and VSB at which its
    density is read (magnitudes from the rail of its source) and the multiple of fingers it is drawn in."""
    fingers = _fingers if rounded else (lambda width, multiple=1: width / FINGER)
    found = {}
    for role, (model, current, gm_id, length, vds, vsb, multiple) in roles.items():
        density = density_for(tables_by_device[model], gm_id, length, vds, vsb)
        found[role] = _device(model, fingers(current / density, multiple), length)
    return found


def widths(spec, number, tables_by_device, vdd, vcm, reference, tail_unit, rounded=True, roles=MAIN_TABLES):
    """The devices of the main amplifier, whose input pair is pfet, at a reference current, and the fingers of one
    bias branch of the folding and top sources, which their bias diodes copy.

    The densities are read at the budgeted bias: the folding net near 0.25 V, the output at vcm.
    tail_unit is the unit device that the tail is made of, in reference units."""
    branch = BRANCH_UNITS * reference
    input_current = number["input"] * branch
    cascode_current = number["top"] * branch
    node = 0.25

    def role(name, current, vds, vsb, multiple=1):
        return roles[name], current, spec[name]["gm_id"], spec[name]["l"], vds, vsb, multiple

    found = role_devices(tables_by_device, {
        "input": role("input", input_current, 0.9, 0.0, 8),
        "fold": role("fold", branch, 0.2, 0.08),
        "top": role("top", branch, 0.2, 0.08),
        "ncas": role("ncas", cascode_current, vcm - node, node),
        "pcas": role("pcas", cascode_current, vdd - vcm - 0.3, 0.3),
    }, rounded)
    fold_unit, top_unit = found["fold"]["nf"], found["top"]["nf"]
    elements = {
        "input": found["input"],
        "tail": dict(tail_unit, nf=number["tail"]),
        "top": dict(found["top"], nf=top_unit * number["top"]),
        "pcas": found["pcas"],
        "ncas": found["ncas"],
        "fold": dict(found["fold"], nf=fold_unit * number["fold"]),
        "foldc": dict(found["fold"], nf=fold_unit * number["foldc"]),
    }
    # Design currents at tt, which the margin report holds the tail against
    for name, amps in (("input", input_current), ("tail", number["tail"] * reference), ("top", cascode_current),
                       ("pcas", cascode_current), ("ncas", cascode_current), ("fold", number["fold"] * branch),
                       ("foldc", number["foldc"] * branch)):
        elements[name]["current_ua"] = round(amps * 1e6, 3)
    return elements, {"fold": fold_unit, "top": top_unit}
