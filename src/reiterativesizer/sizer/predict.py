"""Predicted figures of a design"""
import math
from pathlib import Path

from .. import corners, tables
from ..smallsignal import SmallSignalError, cascode_resistance, degenerated_resistance, parallel
from .bias import currents, startup_leak
from .common import READINGS, SizeError, label, limits, worst
from .devices import degenerated, drain_noise
from .kit import capacitance, passives
from .reference import reference_current
from .stack import stack

NOISE_POINTS = (("100k", 1e5), ("10", 10.0))


def noise_terms(devices, corner):
    """Input-referred noise power in V^2/Hz of each term of one side, both sides counted, at each noise point."""
    temp = corner["temp"]
    gm1 = devices["input"]["gm"]
    terms = {}
    for point, frequency in NOISE_POINTS:
        found = {"input pair": drain_noise(devices["input"], frequency)}
        for role, resistor in (("fold", "fold_res"), ("foldc", "foldc_res"), ("top", "top_res")):
            own, body = degenerated(devices[role], devices["ohms"][resistor], frequency, temp)
            found[f"{role} device"] = own
            found[f"{role} resistor"] = body
        terms[point] = {name: 2 * value / gm1 ** 2 for name, value in found.items()}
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
    try:
        below = parallel([1 / devices["input"]["gds"],
                          degenerated_resistance(devices["fold"], devices["ohms"]["fold_res"]),
                          degenerated_resistance(devices["foldc"], devices["ohms"]["foldc_res"])])
        above = degenerated_resistance(devices["top"], devices["ohms"]["top_res"])
        down = cascode_resistance(devices["ncas"], below, 10 ** (booster["gain_n_db"] / 20))
        up = cascode_resistance(devices["pcas"], above, 10 ** (booster["gain_p_db"] / 20))
        return 20 * math.log10(devices["input"]["gm"] * parallel([down, up]))
    except SmallSignalError as err:
        raise SizeError(str(err)) from None


def swing(devices, corner):
    """Differential span in Vpp with every stack device at its saturation voltage."""
    low = devices["drop"]["fold"] + devices["fold"]["vdsat"] + devices["ncas"]["vdsat"]
    high = corner["vdd"] - devices["drop"]["top"] - devices["top"]["vdsat"] - devices["pcas"]["vdsat"]
    return 4 * min(high - devices["vcm"], devices["vcm"] - low)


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
