"""Predicted figures of a design"""
import math
from pathlib import Path

import numpy as np

from .. import corners, tables
from ..smallsignal import SmallSignalError, degenerated_resistance, parallel
from .bias import BOOSTERS, currents, startup_leak
from .common import READINGS, SizeError, label, limits, worst
from .boosters import VDS_HIGH, VDS_LOW, cascode_gate_level, predict_booster, window
from .devices import degenerated, drain_noise, operating
from .kit import capacitance, passives
from .reference import reference_current
from .stack import reference_levels, stack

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


def sides(devices):
    """Resistances under the nfet cascode and over the pfet cascode of one side."""
    try:
        below = parallel([1 / devices["input"]["gds"],
                          degenerated_resistance(devices["fold"], devices["ohms"]["fold_res"]),
                          degenerated_resistance(devices["foldc"], devices["ohms"]["foldc_res"])])
    except SmallSignalError as err:
        raise SizeError(str(err)) from None
    return below, degenerated_resistance(devices["top"], devices["ohms"]["top_res"])


def network_gain(devices, cascodes, boosters):
    """Incremental differential gain of the two output branches, each with its own cascodes (cascodes["p"] and
    cascodes["n"] hold the nfet and pfet cascode of one output), solved as one linear network.

    Each booster drives its two cascode gates apart in proportion to the difference of the nodes it senses and holds
    their common mode; booster P's common-mode loop holds the pfet cascode sources' common mode, and the CMFB holds
    the outputs' common mode with a current into both folding nets. The drain junctions of both cascodes load each
    output. With the two sides alike this is the input gm into both boosted cascodes in parallel; with them apart,
    the common-mode loops turn part of the signal back into a difference."""
    under, over = (1 / value for value in sides(devices))
    gain_n, gain_p = boosters["n"]["gain"], boosters["p"]["gain"]
    unknowns = ("vp", "vn", "fp", "fn", "qp", "qn", "gnp", "gnn", "gpp", "gpn", "ic")
    at = {name: index for index, name in enumerate(unknowns)}
    matrix = np.zeros((len(unknowns), len(unknowns)))
    drive = np.zeros(len(unknowns))
    gm1 = devices["input"]["gm"]
    for row, side, sign in ((0, "p", 1), (1, "n", -1)):
        ncas, pcas = cascodes[side]
        out, fold, source, ngate, pgate = (at[f"{name}{side}"] for name in ("v", "f", "q", "gn", "gp"))

        # Folding net: the nfet cascode's current in, the input's signal and the CMFB's current in, the sources out
        equation = 2 + row
        matrix[equation, ngate] += ncas["gm"]
        matrix[equation, fold] -= ncas["gm"] + ncas["gmb"] + ncas["gds"] + under
        matrix[equation, out] += ncas["gds"]
        matrix[equation, at["ic"]] += 1
        drive[equation] = -sign * gm1 / 2

        # Output: the pfet cascode's current in, the nfet cascode's current and both drain junctions out
        equation = row
        matrix[equation, source] += pcas["gm"] + pcas["gmb"] + pcas["gds"]
        matrix[equation, pgate] -= pcas["gm"]
        matrix[equation, out] -= pcas["gds"] + ncas["gds"] + ncas["gbd"] + pcas["gbd"]
        matrix[equation, ngate] -= ncas["gm"]
        matrix[equation, fold] += ncas["gm"] + ncas["gmb"] + ncas["gds"]

        # Pfet cascode source: the top source's conductance and the pfet cascode's current out
        equation = 4 + row
        matrix[equation, source] -= over + pcas["gm"] + pcas["gmb"] + pcas["gds"]
        matrix[equation, pgate] += pcas["gm"]
        matrix[equation, out] += pcas["gds"]

    # Boosters apart and their common modes, and the CMFB
    matrix[6, at["gnp"]], matrix[6, at["gnn"]], matrix[6, at["fp"]], matrix[6, at["fn"]] = 1, -1, gain_n, -gain_n
    matrix[7, at["gnp"]], matrix[7, at["gnn"]] = 1, 1
    matrix[8, at["gpp"]], matrix[8, at["gpn"]], matrix[8, at["qp"]], matrix[8, at["qn"]] = 1, -1, gain_p, -gain_p
    matrix[9, at["qp"]], matrix[9, at["qn"]] = 1, 1
    matrix[10, at["vp"]], matrix[10, at["vn"]] = 1, 1
    try:
        found = np.linalg.solve(matrix, drive)
    except np.linalg.LinAlgError as err:
        raise SizeError(f"the output network has no solution: {err}") from None
    return 20 * math.log10(abs(found[at["vp"]] - found[at["vn"]]))


def gain(devices, boosters):
    """DC differential gain with both outputs at the common mode."""
    both = (devices["ncas"], devices["pcas"])
    return network_gain(devices, {"p": both, "n": both}, boosters)


def edge_gain(design, corner, tables_by_device, current, devices, boosters, vod):
    """Incremental differential gain at a differential output of vod, each cascode at its own output's level.

    The boosters hold the folding nets and the pfet cascode sources, so only the cascodes move. The circuit is
    symmetric, so the gain at -vod equals the gain at +vod."""
    e = design["elements"]
    vdd = corner["vdd"]
    node, upper = devices["node"], devices["upper"]
    found = {}
    for side, sign in (("p", 1), ("n", -1)):
        level = devices["vcm"] + sign * vod / 2
        ncas = operating(tables_by_device[e["ncas"]["model"]], current["cascode"], e["ncas"]["w"] * e["ncas"]["nf"],
                         e["ncas"]["l"], min(max(level - node, VDS_LOW), VDS_HIGH), node)
        pcas = operating(tables_by_device[e["pcas"]["model"]], current["cascode"], e["pcas"]["w"] * e["pcas"]["nf"],
                         e["pcas"]["l"], min(max(upper - level, VDS_LOW), VDS_HIGH), vdd - upper)
        found[side] = (ncas, pcas)
    return network_gain(devices, found, boosters)


def booster_levels(design, corner, tables_by_device, kit, current, devices, levels, declared=False):
    """vbnc and vbpc: from their diodes, or vbnc where the stack budget wants the folding net ("budget")."""
    found = reference_levels(design, corner, tables_by_device, current, kit, declared)
    if levels == "budget":
        found["vbnc"] = cascode_gate_level("n", devices)
    return found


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
    levels_found = booster_levels(design, corner, tables_by_device, kit, current, devices, levels, declared)
    boosters = {key: predict_booster(key, design, corner, tables_by_device, kit, current, devices, levels_found)
                for key in BOOSTERS}
    for key, found in boosters.items():
        found["window"] = window(spec, key, devices, speed, found)
    vod = spec["edge"]["vod"]
    edge = edge_gain(design, corner, tables_by_device, current, devices, boosters, vod)
    return {
        "reference_ua": reference * 1e6,
        "currents": current,
        "devices": devices,
        "terms": terms,
        "loop": speed,
        "levels": levels_found,
        "boosters": boosters,
        "gain_db": gain(devices, boosters),
        "gain_pos_db": edge,
        "gain_neg_db": edge,
        "gain_edge_db": edge,
        "bn_gain_db": boosters["n"]["gain_db"],
        "bn_ugf_mhz": boosters["n"]["ugf"] / 1e6,
        "bp_gain_db": boosters["p"]["gain_db"],
        "bp_ugf_mhz": boosters["p"]["ugf"] / 1e6,
        "fold_net_v": devices["node"],
        "pcas_source_v": devices["upper"],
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

    @property
    def typical(self):
        """The typical corner's name, or the first corner's where none is named tt."""
        return "tt" if "tt" in self.corners else next(iter(self.corners))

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
