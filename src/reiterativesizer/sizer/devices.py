"""Devices of the sizer on the tables"""
import math

import numpy as np

from .. import tables
from ..smallsignal import degeneration
from .common import BOLTZMANN, KELVIN, SizeError

# Table quantities that scale with a device's width
SCALED = ("gm_per_um", "gds_per_um", "gmb_per_um", "cgg_per_um", "cgs_per_um", "cdd_per_um", "gbd_per_um",
          "sid_thermal_per_um", "sid_flicker_1hz_per_um")


def strength(element):
    """W/L of a device over all its fingers."""
    return element["nf"] * element["w"] / element["l"]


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
        found = table.figures(l, vgs, vds, vsb)
    except tables.TableError as err:
        raise SizeError(str(err)) from None
    figures = {name[:-len("_per_um")]: found[name] * width for name in SCALED}
    figures |= {"vdsat": found["vdsat"], "slope": found["flicker_slope"]}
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
