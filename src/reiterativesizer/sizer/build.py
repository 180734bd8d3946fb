"""Sizing of the main amplifier and its bias"""
import math

from scipy.optimize import brentq

from .. import resistors
from ..design import KIT
from ..spec import SpecError
from .bias import BOOSTERS, BRANCH_UNITS, NFET_DIODE_FINGERS, currents, unit_currents
from .boosters import SIZED as BOOSTER_ROLES
from .boosters import least_headroom, place, place_references, size_boosters, size_vbnc, size_vbpc
from .common import READINGS, Infeasible, SizeError, label, targets, worst
from .foldcascode import MAIN_TABLES, _device, _resistor, counts, widths
from .kit import CAPACITOR, length_for, side_for
from .predict import noise_bound
from .reference import reference_current, reference_ohms, reference_pair
from .report import _over, _report_steps, candidate, format_partners
from .stack import sink_current, stack

# Roles that the sizer writes, in the design file's order
SIZED = ("input", "tail", "top", "top_res", "pcas", "ncas", "fold", "fold_res", "foldc", "foldc_res", "out_comp",
         "ref_unit", "ref_wide", "ref", "ref_partner", "pb_diode", "ref_feed", "ref_diode", "fold_feed", "fold_diode",
         "fold_bias_res", "top_feed", "top_diode", "top_bias_res", "vbc_src", "vbc_diode", "vbc_res", "qref",
         "qref_sink") + BOOSTER_ROLES
# Tail of each booster, in units, before the boosters are sized
PROVISIONAL_TAIL = 2
QREF_MODEL, QREF_WIDTH = "res_high_po_0p35", 0.35

# Least degeneration drop that the sizer accepts, under which the resistor would buy no noise
DROP_MIN = 0.02
STEPS_MAX = 40
REFERENCE_STEP = 0.1e-6


def check_fixed(spec):
    clash = sorted(set(spec["fixed"]) & set(SIZED))
    if clash:
        raise SpecError(f"{spec['path']}: fixed: {clash[0]} is a role that the sizer sizes")


def build(spec, context, reference, rounded=True, partner=None, levels=True):
    """A design from a reference current at tt; widths in whole fingers when rounded. The boosters take a provisional
    tail, and the vbnc diode is sized when levels is set."""
    partner = partner or spec["reference"]["partners"][0]
    check_fixed(spec)
    tt = context.corners["tt"] if "tt" in context.corners else next(iter(context.corners.values()))
    typical = context.tables[tt["name"]]
    number = counts(spec)
    vdd = tt["vdd"]
    vcm = spec["conditions"]["vcm_ratio"] * vdd
    r = spec["reference"]
    pfet_unit = {"model": "pfet_01v8", "w": r["pfet_unit_w"], "l": r["pfet_unit_l"], "kind": "device"}
    nfet_unit = {"model": "nfet_01v8", "w": r["nfet_unit_w"], "l": r["nfet_unit_l"], "kind": "device"}

    # Widths from ID/W at each role's gm/ID and L, at the typical corner's budgeted bias
    elements, unit = widths(spec, number, typical, vdd, vcm, reference, pfet_unit, rounded)

    # Reference and bias branches, whose diodes are units of the sources that copy them
    elements |= {
        "ref_unit": _device("nfet_01v8", r["unit_fingers"], r["l"]),
        "ref_wide": _device("nfet_01v8", r["unit_fingers"] * r["ratio"], r["l"]),
        "pb_diode": dict(pfet_unit, nf=1),
        "ref_feed": dict(pfet_unit, nf=BRANCH_UNITS),
        "ref_diode": dict(nfet_unit, nf=NFET_DIODE_FINGERS),
        "fold_feed": dict(pfet_unit, nf=BRANCH_UNITS),
        "fold_diode": _device(MAIN_TABLES["fold"], unit["fold"], spec["fold"]["l"]),
        "top_feed": dict(nfet_unit, nf=NFET_DIODE_FINGERS),
        "top_diode": _device(MAIN_TABLES["top"], unit["top"], spec["top"]["l"]),
        "vbc_src": dict(pfet_unit, nf=BRANCH_UNITS),
        "vbc_diode": _device(MAIN_TABLES["fold"], unit["fold"], spec["fold"]["l"]),
    }
    ohms = reference_ohms(reference, spec, typical)
    temps = [corner["temp"] for corner in context.corners.values()]
    kit = context.kit[tt["name"]]
    pair, _ = reference_pair(spec, kit, ohms, partner, min(temps), max(temps))
    elements |= pair
    design = {"path": spec["path"], "kit": KIT, "conditions": dict(spec["conditions"]),
              "elements": {**spec["fixed"], **elements}}

    # Trim the pair until the reference's own solve, with its real drain voltages, gives the current
    for _ in range(4):
        found = reference_current(design, tt, typical, kit)
        ohms *= found / reference
        pair, share = reference_pair(spec, kit, ohms, partner, min(temps), max(temps))
        design["elements"] |= pair
    design["reference_share"] = share

    # Boosters at a provisional tail, and the references of their levels
    units = {"vbp": pfet_unit, "vbn": nfet_unit}
    per_strength = unit_currents(design, reference)
    place_references(design, spec, units)
    for key in BOOSTERS:
        place(design, spec, typical, per_strength, units, key, PROVISIONAL_TAIL)
    design["units"] = units

    # Degeneration drops from the headroom that the swing leaves at the corner where it is least
    branch = BRANCH_UNITS * reference
    model = spec["degeneration"]["model"]
    placeholder = _resistor(model, length_for(kit, 0.08 / branch, resistors.family_of(model)[1], model))
    for name, units in (("fold_res", number["fold"]), ("foldc_res", number["foldc"]), ("top_res", number["top"])):
        design["elements"][name] = dict(placeholder, units=units)
    for name in ("fold_bias_res", "vbc_res", "top_bias_res"):
        design["elements"][name] = dict(placeholder)
    design["elements"]["out_comp"] = {"model": CAPACITOR, "w": 20.0, "l": 20.0, "kind": "capacitor"}
    headroom = headroom_drops(design, spec, context)
    for roles, length in ((("fold_res", "foldc_res", "fold_bias_res", "vbc_res"), headroom["fold_length"]),
                          (("top_res", "top_bias_res"), headroom["top_length"])):
        for name in roles:
            design["elements"][name] = dict(design["elements"][name], l=round(length, 2))
    design["headroom"] = headroom

    # Booster P holds the pfet cascode sources at vqref, so its drop below vdd gives the top source its budget
    design["elements"]["qref"] = {"model": QREF_MODEL, "l": 10.0, "units": 1, "kind": "resistor"}
    design["elements"]["qref"]["l"] = round(qref_length(design, spec, context), 2)

    # Booster N holds the nfet cascodes' gates at vbnc, whose diode puts the folding net on its budget
    if levels:
        lift = (spec["fold"]["level_margin_mv"] - spec["fold"]["stack_margin_mv"]) * 1e-3
        budget = {name: found["devices"]["node"] + lift
                  for name, found in context.predict_both(design, spec, levels="budget").items()}
        design["vbnc"] = size_vbnc(design, spec, context, budget)

    # Main amplifier and bias first, in the order of the hand-sized file, then the fixed devices
    order = [name for name in SIZED if name in design["elements"]]
    design["elements"] = {name: design["elements"][name] for name in order + list(spec["fixed"])}
    return design


def headroom_drops(design, spec, context):
    """Resistor lengths that give each degenerated source the drop that the swing target leaves it."""
    limit = context.limits
    swing_target = limit["swing"] * (1 + spec["margin"]["swing"])
    model = spec["degeneration"]["model"]
    width = resistors.family_of(model)[1]
    found = {}
    for (name, corner), (reading, declared) in ((item, reading) for item in context.corners.items()
                                                for reading in READINGS):
        kit, tabled = context.kit[name], context.tables[name]
        reference = reference_current(design, corner, tabled, kit, declared)
        current = currents(design, reference)
        devices = stack(design, spec, corner, tabled, kit, current, declared, levels="budget")
        vcm = devices["vcm"]
        margins = {role: spec[role]["stack_margin_mv"] * 1e-3 for role in ("fold", "top", "ncas", "pcas")}
        bottom = vcm - swing_target / 4
        roof = corner["vdd"] - vcm - swing_target / 4
        fold_drop = bottom - (devices["fold"]["vdsat"] + margins["fold"]) - (devices["ncas"]["vdsat"] + margins["ncas"])
        top_drop = roof - (devices["top"]["vdsat"] + margins["top"]) - (devices["pcas"]["vdsat"] + margins["pcas"])
        branch = BRANCH_UNITS * reference
        entry = {"fold_drop": fold_drop, "top_drop": top_drop}
        for role, drop in (("fold", fold_drop), ("top", top_drop)):
            if drop < DROP_MIN:
                raise Infeasible(f"headroom: the swing target of {swing_target:.3f} Vpp leaves the {role} source's "
                                 f"resistor {drop * 1e3:.0f} mV at {label(name, reading)}, under "
                                 f"{DROP_MIN * 1e3:.0f} mV")
            entry[f"{role}_length"] = length_for(kit, drop / branch, width, model, declared)
        found[label(name, reading)] = entry

    # The shortest resistor that any corner and reading asks for
    result = {}
    for role in ("fold", "top"):
        corner, length = worst({name: entry[f"{role}_length"] for name, entry in found.items()}, greatest=False)
        result |= {f"{role}_length": length, f"{role}_corner": corner, f"{role}_drop": found[corner][f"{role}_drop"]}
    return result


def qref_length(design, spec, context):
    """Length of the vqref resistor that leaves the top source its saturation voltage plus margin at every corner."""
    lengths = {}
    for name, corner in context.corners.items():
        kit, tabled = context.kit[name], context.tables[name]
        for reading, declared in READINGS:
            current = currents(design, reference_current(design, corner, tabled, kit, declared))
            devices = stack(design, spec, corner, tabled, kit, current, declared, levels="budget")
            needed = corner["vdd"] - devices["upper"]
            amps = sink_current(design, tabled, current, devices["upper"])
            lengths[label(name, reading)] = length_for(kit, needed / amps, QREF_WIDTH, QREF_MODEL, declared)
    return worst(lengths)[1]


def compensation(design, spec, context):
    """Side of the square output capacitor that holds the hold-phase crossover under the folding pole by the ratio."""
    ratio = spec["compensation"]["fold_pole_ratio"]
    sides = {}
    for name, found in context.predict(design, spec).items():
        speed, gm1 = found["loop"], found["devices"]["input"]["gm"]
        needed = speed["beta_hold"] * gm1 * ratio / (2 * math.pi * speed["fold_pole"]) - speed["load_hold_other"]
        sides[name] = side_for(context.kit[name], needed) if needed > 0 else 0.0
    corner, side = worst(sides)
    return corner, max(side, 1.0)


def size(spec, context, report=print):
    """Size the main amplifier and its bias with each partner of the reference resistor; the design that holds every
    target with the least supply current in either reading, and its predictions at every corner as simulated."""
    goal = targets(spec, context.limits)
    report(f"targets: noise {goal['noise_nv']:.2f} nV/rtHz at 100 kHz, supply {goal['idd_ua']:.0f} uA, "
           f"swing {goal['swing_vpp']:.3f} Vpp, gain {goal['gain_db']:.0f} dB, transfer crossover "
           f"{goal['ugf_mhz']:.1f} MHz (settling in {spec['settling']['linear_share'] * goal['settle_window_ns']:.0f} ns "
           f"to {spec['settling']['accuracy']:g}); supply and noise in both readings of the resistors' coefficient")
    number = counts(spec)
    report(f"branches: tail {number['tail']} reference units, input {number['input']}, folding {number['folding']} "
           f"({number['fold']} from vbnf, {number['foldc']} from cmc), top {number['top']} bias branches of "
           f"{BRANCH_UNITS} units")

    # Every resistor model that the design may use must be in the kit
    reference = spec["reference"]
    for model in dict.fromkeys([reference["xhigh"], *reference["partners"], spec["degeneration"]["model"], QREF_MODEL]):
        try:
            resistors.check_model(model, context.pdk_root)
        except resistors.ResistorError as err:
            raise SizeError(str(err)) from None
    sized, refused, compared = {}, {}, {}
    for partner in spec["reference"]["partners"]:
        try:
            sized[partner] = compared[partner] = size_with(spec, context, goal, partner)
        except Infeasible as err:
            refused[partner] = str(err)
            if err.candidate:
                compared[partner] = err.candidate
    for partner, reason in refused.items():
        report(f"reference with {partner} refused: {reason}")
    chosen = choose_partner(sized) if sized else None
    if compared:
        report(format_partners(compared, goal, chosen))
    if not sized:
        if len(refused) == 1:
            raise Infeasible(next(iter(refused.values())))
        raise Infeasible("; ".join(f"with {partner}, {reason}" for partner, reason in refused.items()))
    found = sized[chosen]
    report(f"chosen partner: {chosen}, whose design draws {found['supply'][1]:.1f} uA at {found['supply'][0]}")
    _report_steps(found["design"], spec, context, found, goal, report)
    return found["design"], found["predictions"]


def choose_partner(sized):
    """The partner whose design draws the least supply current at its worst corner and reading."""
    corner, _ = worst({partner: found["supply"][1] for partner, found in sized.items()}, greatest=False)
    return corner


def size_with(spec, context, goal, partner):
    """The design with one partner in the reference resistor, sized so that supply and noise hold their targets at
    every corner in both readings."""
    number = counts(spec)

    def bound(reference):
        design = build(spec, context, reference, rounded=False, partner=partner, levels=False)
        return noise_bound(context.predict_both(design, spec, levels="budget"))[0]

    # Search the reference current up to where the supply would reach twice its target
    nominal = 7.5e-6
    supply_corner, supply = worst({name: found["idd_ua"] for name, found in context.predict_both(
        build(spec, context, nominal, rounded=False, partner=partner, levels=False), spec, levels="budget").items()})
    low, high = nominal / 8, nominal * 2 * goal["idd_ua"] / supply
    try:
        at_high = bound(high)
    except SizeError as err:
        raise Infeasible(f"noise: the design leaves the tables at {high * 1e6:.1f} uA of reference ({err})") from None
    if at_high > goal["noise_nv"]:
        needed = high * (at_high / goal["noise_nv"]) ** 2
        amps = needed * BRANCH_UNITS * number["input"] * 1e6
        raise Infeasible(f"supply: the noise target of {goal['noise_nv']:.2f} nV/rtHz needs about {amps:.0f} uA in "
                         f"each input device at tt, which puts the supply current at {supply_corner} at about "
                         f"{supply * needed / nominal:.0f} uA against {goal['idd_ua']:.0f} uA")

    # Reference current that meets the noise target with every term at its worst corner and reading
    reference = brentq(lambda value: bound(value) - goal["noise_nv"], low, high, xtol=1e-10) \
        if bound(low) > goal["noise_nv"] else low

    # Round the reference up to a step, so that the design currents are round figures
    reference = math.ceil(reference / REFERENCE_STEP - 1e-6) * REFERENCE_STEP

    # Refuse the supply before the drawn booster references are tried, since they may not fit so large a design
    unrounded = build(spec, context, reference, rounded=False, partner=partner)
    try:
        _, side = compensation(unrounded, spec, context)
        unrounded["elements"]["out_comp"] = {"model": CAPACITOR, "w": side, "l": side, "kind": "capacitor"}
        size_boosters(unrounded, spec, context, unit_currents(unrounded, reference), unrounded["units"])
    except Infeasible:
        raise
    except SizeError as err:
        raise Infeasible(f"boosters: {err}") from None
    solved = context.predict_both(unrounded, spec, levels="budget")
    try:
        check_supply(solved, goal, noise_bound(solved)[1])
    except Infeasible as err:
        raise Infeasible(str(err), candidate(unrounded, solved, "refused, before whole fingers and at the budget's stack levels")) from None

    # Whole fingers and the output capacitor, stepping the reference up until the rounded design holds the target
    for _ in range(STEPS_MAX):
        design = build(spec, context, reference, partner=partner)
        try:
            corner, side = compensation(design, spec, context)
        except SizeError as err:
            raise Infeasible(f"stack: the drawn booster references do not fit the sized stack ({err})") from None
        design["elements"]["out_comp"] = {"model": CAPACITOR, "w": round(side, 2), "l": round(side, 2), "kind": "capacitor"}

        # Boosters against the output capacitor's crossover, then vbpc for the devices it stacks
        design["booster_tails"] = size_boosters(design, spec, context, unit_currents(design, reference),
                                                design["units"])
        typical = context.corners[context.typical]
        amps = currents(design, reference_current(design, typical, context.tables[context.typical],
                                                  context.kit[context.typical]))
        design["vbpc"] = size_vbpc(design, spec, context, amps)
        try:
            both = context.predict_both(design, spec)
        except SizeError as err:
            raise Infeasible(f"stack: the drawn booster references do not fit the sized stack ({err})") from None
        noise, noise_at = noise_bound(both)
        if noise <= goal["noise_nv"] * (1 + 1e-9):
            break
        reference += REFERENCE_STEP
    else:
        raise Infeasible(f"noise: whole fingers keep the noise at {noise:.2f} nV/rtHz over {goal['noise_nv']:.2f}")
    design["compensation_corner"] = corner
    check(design, spec, context, both, goal, noise_at)
    return candidate(design, both, "sized") | {"noise": noise, "noise_at": noise_at}


def check_supply(predictions, goal, noise_at):
    supply_corner, supply = worst({name: found["idd_ua"] for name, found in predictions.items()})
    if supply > goal["idd_ua"]:
        noise_corner = noise_at.get("input pair", supply_corner)
        amps = predictions[noise_corner]["currents"]["input"] * 1e6
        raise Infeasible(f"supply: the noise target of {goal['noise_nv']:.2f} nV/rtHz needs {amps:.1f} uA in each "
                         f"input device at {noise_corner}, which puts the supply current at {supply_corner} at "
                         f"{supply:.0f} uA against {goal['idd_ua']:.0f} uA")


def check(design, spec, context, both, goal, noise_at):
    """Refuse a design whose predictions miss a target, naming the equation and its figures.

    Supply, noise and the stack levels are held in both readings; gain, crossover and swing as simulated, which is
    how the sign-off's benches read them."""
    check_supply(both, goal, noise_at)
    for role, reference in (("fold", "booster N's reference vbnc"), ("top", "booster P's reference vqref")):
        corner, least = worst({name: _over(found, role) for name, found in both.items()}, greatest=False)
        if least < 0:
            raise Infeasible(f"stack: {reference} leaves the {role} source {least * 1e3:.0f} mV under its saturation "
                             f"voltage at {corner}")
    predictions = {name: found for name, found in both.items() if not name.endswith(" declared")}
    gain_corner, least_gain = worst({name: found["gain_db"] for name, found in predictions.items()}, greatest=False)
    if least_gain < goal["gain_db"]:
        found = predictions[gain_corner]
        raise Infeasible(f"gain: {least_gain:.1f} dB at {gain_corner} against {goal['gain_db']:.0f} dB, with boosters "
                         f"of {found['bn_gain_db']:.1f} and {found['bp_gain_db']:.1f} dB")
    edge = spec["edge"]
    edge_corner, least_edge = worst({name: found["gain_edge_db"] for name, found in predictions.items()},
                                    greatest=False)
    if least_edge < edge["gain_db"] + edge["margin_db"]:
        found = predictions[edge_corner]
        raise Infeasible(f"gain at the swing edge: {least_edge:.2f} dB at {edge_corner} at +/-{edge['vod']:g} V "
                         f"against {edge['gain_db']:g} dB and {edge['margin_db']:g} dB of margin, with booster N at "
                         f"{found['bn_gain_db']:.1f} dB and booster P at {found['bp_gain_db']:.1f} dB")
    corner, device, least = least_headroom(both, [(key, role) for key in BOOSTERS
                                                  for role in ("in", "tail", "fold", "cas", "lcas", "load", "cm_load")])
    if least < 0:
        raise Infeasible(f"boosters: {device} sits {-least * 1e3:.0f} mV under its saturation voltage at {corner}")
    for key, kind in BOOSTERS.items():
        for name, found in predictions.items():
            low, high, ugf = found["boosters"][key]["window"]
            if not low <= ugf <= high:
                raise Infeasible(f"{kind['name']}: its unity-gain frequency of {ugf / 1e6:.1f} MHz at {name} lies "
                                 f"outside its window of {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
    ugf_corner, least_ugf = worst({name: found["ugf_mhz"] for name, found in predictions.items()}, greatest=False)
    if least_ugf < goal["ugf_mhz"]:
        raise Infeasible(f"loop crossover: {least_ugf:.1f} MHz at {ugf_corner} in the transfer phase against "
                         f"{goal['ugf_mhz']:.1f} MHz that settling needs")
    swing_corner, least_swing = worst({name: found["swing_vpp"] for name, found in predictions.items()}, greatest=False)
    if least_swing < goal["swing_vpp"] * (1 - 1e-6):
        raise Infeasible(f"swing: {least_swing:.3f} Vpp at {swing_corner} against {goal['swing_vpp']:.3f} Vpp")
