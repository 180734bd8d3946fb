"""Kit passives of the sizer"""
import math
import os
from pathlib import Path

from .. import resistors
from .common import SizeError

# The model that the resistance helpers take when none is named
RESISTOR = "res_xhigh_po_5p73"
RESISTOR_WIDTH = 5.73
CAPACITOR = "cap_mim_m3_1"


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
