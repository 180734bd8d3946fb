"""Gain boosters and the references of their levels"""
import math

from scipy.optimize import brentq

from ..smallsignal import SmallSignalError, cascode_resistance, parallel
from .bias import BOOSTERS, booster_currents, currents
from .common import READINGS, Infeasible, SizeError, label, worst
from .devices import gate_voltage, operating, strength
from .foldcascode import _device, _fingers, role_devices
from .kit import CAPACITOR, capacitance, side_for
from .reference import reference_current
from .stack import drawn_levels

# Roles of one booster in the design file, after its prefix
ROLES = ("tail", "in", "fold", "cas", "load", "lcas", "cm_load", "cm_in", "cm_tail", "cm_diode", "comp")
SIZED = tuple(f"{BOOSTERS[key]['prefix']}_{role}" for key in BOOSTERS for role in ROLES) + \
    ("vbnc_src", "vbnc_diode", "vbnc_res", "vbpc_sink", "vbpc_diode", "vbpc_res")

# Resistor under the vbnc diode, of the same family as the degeneration so that the level follows its drop
REFERENCE_RESISTOR = "res_high_po_0p35"
# Bounds of the tables' bias grid
VDS_LOW, VDS_HIGH = 0.05, 1.5
VSB_HIGH = 0.6
# VDS of the common-mode sense pairs, whose gates load the nodes they sense
SENSE_VDS = 0.45
# Largest tail, in units, that the search tries, and the lengths that the vbpc resistor is tried at
TAIL_UNITS_MAX = 24
# Folding counts and common-mode tails that the search for an exact steering ratio tries, the most fingers of
# either side of that ratio, and how closely it must hold
FOLD_TRIES, CM_TAIL_MAX, RATIO_FINGERS_MAX, RATIO_TOLERANCE = 4, 3, 6, 1e-6
VBPC_SHORTEST, VBPC_LONGEST, VBPC_STEPS = 2.0, 200.0, 24


def _clamp(vds, vsb):
    return min(max(vds, VDS_LOW), VDS_HIGH), min(max(vsb, 0.0), VSB_HIGH)


def _op(table, current, element, vds, vsb=0.0):
    vds, vsb = _clamp(vds, vsb)
    return operating(table, current, element["w"] * element["nf"], element["l"], vds, vsb)


def _vgs(table, current, element, vds, vsb=0.0):
    vds, vsb = _clamp(vds, vsb)
    return gate_voltage(table, current, element["w"] * element["nf"], element["l"], vds, vsb)


# Levels


def cascode_gate_level(key, main):
    """Where a booster's output must sit so that the main cascode it drives holds its sensed node, from vss."""
    if key == "n":
        return main["node"] + main["ncas"]["vgs"]
    return main["upper"] - main["pcas"]["vgs"]


def _from_rail(key, level, vdd, rail="fold"):
    """A level in volts from vss as a distance from the booster's folding rail, or from its input rail."""
    from_vss = (BOOSTERS[key]["folds_to"] == "vss") == (rail == "fold")
    return level if from_vss else vdd - level


# Figures of one booster


def predict_booster(key, design, corner, tables_by_device, kit, current, main, levels):
    """One booster at a corner: operating points, DC gain, unity-gain frequency into its load and the headroom of
    every device. main holds the main amplifier's devices and the levels of the nodes that the boosters sense."""
    kind = BOOSTERS[key]
    e = design["elements"]
    vdd = corner["vdd"]
    element = {role: e[f"{kind['prefix']}_{role}"] for role in ROLES}
    table = {role: tables_by_device[element[role]["model"]] for role in ROLES if role != "comp"}
    amps = current[f"booster_{key}"]

    # Levels from the folding rail: the sensed node, the cascode gates and the output
    sensed = _from_rail(key, main["node"] if key == "n" else main["upper"], vdd)
    cascode_gate = _from_rail(key, levels[kind["cascode_gate"]], vdd)
    load_gate = _from_rail(key, levels[kind["load_cascode_gate"]], vdd, rail="input")
    output = _from_rail(key, cascode_gate_level(key, main), vdd)

    # Folding net under the booster's own cascode
    net = cascode_gate - 0.5
    for _ in range(5):
        net = cascode_gate - _vgs(table["cas"], amps["cascode"], element["cas"], output - net, net)

    # Input pair: the pfet pair's body is its source, the nfet pair's body is vss
    source = sensed + 0.7
    for _ in range(5):
        body = 0.0 if key == "n" else vdd - source
        source = sensed + _vgs(table["in"], amps["input"], element["in"], source - net, body)
    body = 0.0 if key == "n" else vdd - source
    devices = {
        "in": _op(table["in"], amps["input"], element["in"], source - net, body),
        "tail": _op(table["tail"], amps["tail"], element["tail"], vdd - source),
        "fold": _op(table["fold"], amps["fold"], element["fold"], net),
        "cas": _op(table["cas"], amps["cascode"], element["cas"], output - net, net),
    }

    # Load side, from the input's rail
    far = vdd - output
    inner = load_gate - 0.5
    for _ in range(5):
        inner = load_gate - _vgs(table["lcas"], amps["cascode"], element["lcas"], far - inner, inner)
    devices["lcas"] = _op(table["lcas"], amps["cascode"], element["lcas"], far - inner, inner)
    devices["load"] = _op(table["load"], amps["load"], element["load"], inner)
    devices["cm_load"] = _op(table["cm_load"], amps["steered"], element["cm_load"], inner if key == "n" else net)

    # Output resistance: the steered device sits beside the loads in N and beside the folding sources in P
    try:
        beside = [1 / devices["cm_load"]["gds"]]
        below = parallel([1 / devices["fold"]["gds"], 1 / devices["in"]["gds"]] + (beside if key == "p" else []))
        above = parallel([1 / devices["load"]["gds"]] + (beside if key == "n" else []))
        resistance = parallel([cascode_resistance(devices["cas"], below, 0.0),
                               cascode_resistance(devices["lcas"], above, 0.0)])
    except SmallSignalError as err:
        raise SizeError(f"{kind['name']} at {corner['name']}: {err}") from None
    gain = devices["in"]["gm"] * resistance

    # Common-mode sense pairs: on booster N's outputs, on booster P's inputs
    sensed_level = output if key == "n" else sensed
    gate = sensed_level if key == "n" else vdd - sensed_level
    sense_source = gate - _vgs(table["cm_in"], amps["cm_tail"] / 2, element["cm_in"], SENSE_VDS, gate - 0.7)
    sense = _op(table["cm_in"], amps["cm_tail"] / 2, element["cm_in"], SENSE_VDS, sense_source)

    # Its load: the gate of the main cascode it drives, its own capacitor, its output drains and, in booster N,
    # the sense pairs' gates
    own = e[f"{kind['prefix']}_comp"]
    comp = capacitance(kit, own["w"], own["l"])
    load = main[kind["drives"]]["cgg"] + comp + devices["cas"]["cdd"] + devices["lcas"]["cdd"]
    load += sense["cgg"] if key == "n" else 0.0
    on_sensed = devices["in"]["cgg"] + (sense["cgg"] if key == "p" else 0.0)
    return {"devices": devices, "gain": gain, "gain_db": 20 * math.log10(gain),
            "ugf": devices["in"]["gm"] / (2 * math.pi * load), "load": load, "net": net, "sense": sense,
            "on_sensed": on_sensed,
            "headroom": {role: device["vds"] - device["vdsat"] for role, device in devices.items()}}


def sensed_pole(key, main, speed, found):
    """Pole of the node that a booster senses, with the booster's own gates on it: the folding net for booster N, the
    pfet cascode sources for P."""
    if key == "n":
        ncas = main["ncas"]
        return (ncas["gm"] + ncas["gmb"]) / (2 * math.pi * (speed["fold_net"] + found["on_sensed"]))
    pcas, top = main["pcas"], main["top"]
    return (pcas["gm"] + pcas["gmb"]) / (2 * math.pi * (top["cdd"] + pcas["cgs"] + found["on_sensed"]))


def window(spec, key, main, speed, found):
    """The bandwidth window of a booster at a corner and its unity-gain frequency: over a fraction of the hold-phase
    crossover and under a fraction of the pole of the node that it senses."""
    booster = spec["booster"]
    low = booster["ugf_over_hold"] * speed["ugf_hold"]
    high = booster["ugf_under_pole"] * sensed_pole(key, main, speed, found)
    return low, high, found["ugf"]


# Sizing


def counts(key, spec, per_strength, units, tail):
    """Unit counts of one booster for a tail of a number of units: one load unit, folding units that leave the
    common-mode loop at least its share of a load unit, and common-mode tails whose current stands to the steered
    current in a ratio of small whole numbers, which the steered devices and the common-mode diode then copy exactly.

    The ratio must be exact, because any error in it unbalances the sense pairs and moves the level that the
    common-mode loop holds."""
    kind = BOOSTERS[key]
    share = spec["booster"]["steered_share"]
    amps = {role: per_strength[source] * strength(dict(units[source], nf=1)) for role, source in kind["units"].items()}
    inputs = tail * amps["tail"] / 2
    load = amps["load"]
    if key == "n":
        first = math.ceil((inputs + load * (1 + share)) / amps["fold"] - 1e-9)
        folds = range(first, first + FOLD_TRIES)
    else:
        first = math.floor((inputs + load * (1 - share)) / amps["fold"] + 1e-9)
        folds = range(first, max(first - FOLD_TRIES, 0), -1)
    for fold in folds:
        steered = fold * amps["fold"] - inputs - load if key == "n" else inputs + load - fold * amps["fold"]
        for cm_tail in range(1, CM_TAIL_MAX + 1):
            ratio = steered / (cm_tail * amps["cm_tail"])
            for diode in range(1, RATIO_FINGERS_MAX + 1):
                steering = round(ratio * diode)
                if steering >= 1 and abs(steering / diode - ratio) <= RATIO_TOLERANCE * ratio:
                    return {"tail": tail, "fold": fold, "load": 1, "cm_tail": cm_tail, "steer": (steering, diode)}
    raise Infeasible(f"{kind['name']}: a tail of {tail} units leaves no folding count whose steered current stands "
                     f"to its common-mode tails in a ratio of whole numbers up to {RATIO_FINGERS_MAX}")


def place(design, spec, typical, per_strength, units, key, tail):
    """One booster for a tail of a number of units: its current sources as unit copies, and its signal devices in
    fingers at each role's gm/ID and L from its currents at tt."""
    kind = BOOSTERS[key]
    own = spec[f"booster_{key}"]
    prefix = kind["prefix"]
    e = design["elements"]
    number = counts(key, spec, per_strength, units, tail)
    for role in kind["units"]:
        e[f"{prefix}_{role}"] = dict(units[kind["units"][role]], nf=number[role])
    amps = booster_currents(design, per_strength, key)
    roles = {role: (kind["tables"][role], current, own[gm_id], own[length], vds, vsb, 1)
             for role, current, gm_id, length, vds, vsb in (
                 ("in", amps["input"], "input_gm_id", "input_l", 0.4, 0.0),
                 ("cas", amps["cascode"], "cascode_gm_id", "cascode_l", 0.4, 0.2),
                 ("lcas", amps["cascode"], "load_cascode_gm_id", "load_cascode_l", 0.4, 0.2),
                 ("cm_in", amps["cm_tail"] / 2, "sense_gm_id", "sense_l", 0.6, 0.2),
                 ("cm_diode", amps["cm_tail"], "diode_gm_id", "diode_l", 0.6, 0.0))}
    e |= {f"{prefix}_{role}": device for role, device in role_devices(typical, roles).items()}

    # The steered devices copy the common-mode diode in the ratio of their currents, so the loop balances with its
    # sense pairs even
    steering, diode = number["steer"]
    scale = math.ceil(e[f"{prefix}_cm_diode"]["nf"] / diode - 1e-9)
    e[f"{prefix}_cm_diode"] = dict(e[f"{prefix}_cm_diode"], nf=scale * diode)
    e[f"{prefix}_cm_load"] = dict(e[f"{prefix}_cm_diode"], nf=scale * steering)


def place_references(design, spec, units):
    """The references of the boosters' levels, each fed by one unit and each a diode over a resistor: vbnc a copy of
    the main nfet cascode, vbpc a copy of the boosters' pfet cascodes, both sized later."""
    e = design["elements"]
    e |= {"vbnc_src": dict(units["vbp"], nf=1), "vbpc_sink": dict(units["vbn"], nf=1),
          "qref_sink": dict(units["vbn"], nf=1),
          "vbnc_diode": _device(e["ncas"]["model"], 1, e["ncas"]["l"]),
          "vbnc_res": {"model": REFERENCE_RESISTOR, "l": 10.0, "units": 1, "kind": "resistor"},
          "vbpc_diode": _device(BOOSTERS["p"]["tables"]["cas"], 1, spec["booster_p"]["cascode_l"]),
          "vbpc_res": {"model": REFERENCE_RESISTOR, "l": 10.0, "units": 1, "kind": "resistor"}}
    side = spec["booster"]["comp_min_um"]
    for kind in BOOSTERS.values():
        e[f"{kind['prefix']}_comp"] = {"model": CAPACITOR, "w": side, "l": side, "kind": "capacitor"}


def size_vbnc(design, spec, context, budget):
    """The length of the vbnc resistor that puts the folding net at its budgeted level where it sits lowest over the
    corners and readings; budget holds the budgeted folding net by corner label. Returns the length, and the
    corner and height over the budget where the folding net sits highest."""
    e = design["elements"]
    cases = {}
    for name, corner in context.corners.items():
        for reading, declared in READINGS:
            tables_by_device, kit = context.tables[name], context.kit[name]
            current = currents(design, reference_current(design, corner, tables_by_device, kit, declared))
            cases[label(name, reading)] = (corner, tables_by_device, kit, current, declared)
    vcm_ratio = spec["conditions"]["vcm_ratio"]
    width = {"ncas": e["ncas"]["w"] * e["ncas"]["nf"]}

    # The diode copies the nfet cascode at its current density
    amps = cases[context.typical][3]
    density = amps["cascode"] / width["ncas"]
    e["vbnc_diode"] = dict(e["vbnc_diode"], nf=_fingers(amps["vbnc_src"] / density))

    def heights(length):
        e["vbnc_res"] = dict(e["vbnc_res"], l=length)
        found = {}
        for name, (corner, tables_by_device, kit, current, declared) in cases.items():
            node, _ = drawn_levels(design, corner, tables_by_device, kit, current, width, vcm_ratio * corner["vdd"],
                                   declared)
            found[name] = node - budget[name]
        return found

    def lowest(length):
        return worst(heights(length), greatest=False)[1]

    short, long = 1.0, 400.0
    if lowest(long) < 0:
        corner, height = worst(heights(long), greatest=False)
        raise Infeasible(f"vbnc: a {REFERENCE_RESISTOR} of {long:g} um puts the folding net {-height * 1e3:.0f} mV "
                         f"under its budget at {corner}")
    length = long if lowest(short) > 0 else brentq(lowest, short, long, xtol=1e-3)
    length = math.ceil(length * 100) / 100
    corner, height = worst(heights(length))
    return length, corner, height


def size_vbpc(design, spec, context, current):
    """The vbpc diode at the current density of booster P's cascodes, and the length of its resistor that gives the
    least headroom of the devices that vbpc stacks (booster P's folding side and cascodes, booster N's loads and load
    cascodes) its greatest value over the corners and readings. current is the typical corner's."""
    e = design["elements"]
    cascode = e["bp_cas"]
    density = current["booster_p"]["cascode"] / (cascode["w"] * cascode["nf"])
    e["vbpc_diode"] = dict(e["vbpc_diode"], model=cascode["model"], l=cascode["l"],
                           nf=_fingers(current["vbpc_sink"] / density))
    roles = (("p", "fold"), ("p", "cm_load"), ("p", "cas"), ("n", "load"), ("n", "cm_load"), ("n", "lcas"))
    best = None
    for step in range(VBPC_STEPS + 1):
        length = round(VBPC_SHORTEST * (VBPC_LONGEST / VBPC_SHORTEST) ** (step / VBPC_STEPS), 2)
        e["vbpc_res"] = dict(e["vbpc_res"], l=length)
        try:
            least = least_headroom(context.predict_both(design, spec), roles)
        except SizeError:
            continue
        if best is None or least[2] > best[1][2]:
            best = (length, least)
    if best is None:
        raise Infeasible(f"vbpc: no {REFERENCE_RESISTOR} of {VBPC_SHORTEST:g} to {VBPC_LONGEST:g} um gives the "
                         "boosters an operating point at every corner")
    e["vbpc_res"] = dict(e["vbpc_res"], l=best[0])
    return best


def least_headroom(predictions, roles):
    """The corner, device and VDS over VDSAT of the booster device with the least of it."""
    found = {}
    for name, found_at in predictions.items():
        for key, role in roles:
            found[(name, f"{BOOSTERS[key]['prefix']}_{role}")] = found_at["boosters"][key]["headroom"][role]
    (corner, device), least = worst(found, greatest=False)
    return corner, device, least


def size_boosters(design, spec, context, per_strength, units):
    """Each booster's tail at the fewest units whose unity-gain frequency clears the lower edge of its window at every
    corner with the smallest output capacitor, then its output capacitor grown until the unity-gain frequency sits
    under the window's geometric centre, or under its upper edge where the centre would leave the lower one."""
    typical = context.tables[context.typical]
    minimum = spec["booster"]["comp_min_um"]
    chosen = {}
    for key, kind in BOOSTERS.items():
        prefix = kind["prefix"]
        for tail in range(1, TAIL_UNITS_MAX + 1):
            try:
                place(design, spec, typical, per_strength, units, key, tail)
            except Infeasible:
                continue
            design["elements"][f"{prefix}_comp"] = dict(design["elements"][f"{prefix}_comp"], w=minimum, l=minimum)
            windows = {name: (found["boosters"][key], context.kit[name])
                       for name, found in context.predict(design, spec).items()}
            if all(found["window"][2] >= found["window"][0] for found, _ in windows.values()):
                break
        else:
            corner = min(windows, key=lambda name: windows[name][0]["window"][2] / windows[name][0]["window"][0])
            low, _, ugf = windows[corner][0]["window"]
            raise Infeasible(f"{kind['name']}: a tail of {TAIL_UNITS_MAX} units gives a unity-gain frequency of "
                             f"{ugf / 1e6:.1f} MHz at {corner}, under {low / 1e6:.1f} MHz, "
                             f"{spec['booster']['ugf_over_hold']:g} of the hold-phase crossover")

        # Side that each corner asks for at the centre and at the upper edge, against the largest it allows
        wanted = {}
        for name, (found, kit) in windows.items():
            low, high, ugf = found["window"]
            gm = ugf * 2 * math.pi * found["load"]
            rest = found["load"] - capacitance(kit, minimum, minimum)
            wanted[name] = tuple(side_for(kit, max(gm / (2 * math.pi * frequency) - rest, 1e-18))
                                 for frequency in (math.sqrt(low * high), high, low))
        allowed = min(entry[2] for entry in wanted.values())
        centre = max(minimum, max(entry[0] for entry in wanted.values()))
        edge = max(minimum, max(entry[1] for entry in wanted.values()))
        if edge > allowed:
            corner = max(wanted, key=lambda name: wanted[name][1])
            low, high, ugf = windows[corner][0]["window"]
            raise Infeasible(f"{kind['name']}: its window of {low / 1e6:.1f} to {high / 1e6:.1f} MHz at {corner} "
                             f"leaves no output capacitor that holds its unity-gain frequency inside it at every corner "
                             f"({spec['booster']['ugf_over_hold']:g} of the hold-phase crossover, "
                             f"{spec['booster']['ugf_under_pole']:g} of the pole of the node it senses)")
        side = round(min(centre, allowed), 2)
        design["elements"][f"{prefix}_comp"] = dict(design["elements"][f"{prefix}_comp"], w=side, l=side)
        chosen[key] = tail
    return chosen
