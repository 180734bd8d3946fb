"""Constant-gm reference of the sizer"""
from scipy.optimize import brentq

from .. import resistors
from ..design import FREE_WIDTH_RESISTORS
from .bias import resistance_of
from .common import FINGER, Infeasible, SizeError
from .devices import gate_voltage
from .kit import card_for, length_for

# The reference resistor: res_xhigh_po units in parallel, in series with a partner
REFERENCE_PAIR = ("ref", "ref_partner")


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
