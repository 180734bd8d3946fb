"""Gain boosters"""
import copy
import math
import re
from pathlib import Path

import pytest

from reiterativesizer import sizer
from reiterativesizer.cli import main
from reiterativesizer.design import load as load_design
from reiterativesizer.render import render
from reiterativesizer.sizer import boosters, predict
from reiterativesizer.sizer.bias import BOOSTERS, booster_currents, unit_currents
from reiterativesizer.sizer.devices import strength
from reiterativesizer.sizer.stack import stack
from reiterativesizer.spec import SpecError, load as load_spec

from checked import GOAL, prediction
from spec_copies import edited

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "ota.toml"
DESIGN = ROOT / "design" / "ota.toml"
HAND = ROOT / "design" / "ota_hand.toml"


def without_key(tmp_path, table, key):
    """A copy of the project's specification without one key of one table."""
    text = SPEC.read_text()
    start = text.index(f"[{table}]\n")
    end = text.find("\n[", start + 1)
    body = text[start:end if end >= 0 else len(text)]
    changed, count = re.subn(rf"(?m)^{re.escape(key)} = [^\n]*\n", "", body)
    assert count == 1, f"[{table}] has no {key}"
    target = tmp_path / "spec.toml"
    target.write_text(text[:start] + changed + text[start + len(body):])
    return target


# Output network, on flat made-up devices


FLAT = {"gm": 1e-3, "gmb": 1e-4, "gds": 1e-5, "gbd": 1e-12}
GAIN_N, GAIN_P = 300.0, 400.0


def flat_devices():
    devices = {role: dict(FLAT) for role in ("input", "fold", "foldc", "top", "ncas", "pcas")}
    devices["ohms"] = {"fold_res": 500.0, "foldc_res": 500.0, "top_res": 500.0}
    return devices


def booster_gains():
    return {"n": {"gain": GAIN_N}, "p": {"gain": GAIN_P}}


def test_the_network_with_both_sides_alike_is_the_input_gm_into_both_boosted_cascodes():
    devices = flat_devices()
    both = (devices["ncas"], devices["pcas"])
    found = predict.network_gain(devices, {"p": both, "n": both}, booster_gains())

    # Sources over 500 ohm: (1 + 1.1 mS * 500) / 10 uS + 500 = 155.5 kohm; the input pair gives 100 kohm
    source = (1 + 1.1e-3 * 500) / 1e-5 + 500
    below, above, ro = 1 / (1e-5 + 2 / source), source, 1e5

    # Each booster drives its cascode's gate and leaves its body term unboosted
    down = ro + below + (1e-3 * (1 + GAIN_N) + 1e-4) * ro * below
    up = ro + above + (1e-3 * (1 + GAIN_P) + 1e-4) * ro * above

    # Part of the input's current flows into the sources under the folding net, against the cascode's entry
    # conductance
    entry = 1e-3 * (1 + GAIN_N) + 1e-4 + 1e-5
    share = entry * below / (1 + entry * below)
    hand = 20 * math.log10(1e-3 * share / (1 / down + 1 / up + 2e-12))
    print(f"down {down / 1e9:.4f} Gohm, up {up / 1e9:.4f} Gohm, share {share:.8f}: network {found:.6f} dB, "
          f"by hand {hand:.6f} dB")
    assert found == pytest.approx(hand, rel=1e-9)
    assert sizer.gain(devices, booster_gains()) == pytest.approx(found, rel=1e-12)


@pytest.mark.parametrize("cascode", [0, 1], ids=["ncas", "pcas"])
def test_a_side_with_a_weaker_cascode_lies_between_the_two_symmetric_gains(cascode):
    devices = flat_devices()
    alike = (dict(FLAT), dict(FLAT))
    weak = [dict(FLAT), dict(FLAT)]
    weak[cascode]["gds"] = 10 * FLAT["gds"]
    weak = tuple(weak)
    gain_alike = predict.network_gain(devices, {"p": alike, "n": alike}, booster_gains())
    gain_weak = predict.network_gain(devices, {"p": weak, "n": weak}, booster_gains())
    apart = predict.network_gain(devices, {"p": weak, "n": alike}, booster_gains())
    swapped = predict.network_gain(devices, {"p": alike, "n": weak}, booster_gains())
    print(f"both weak {gain_weak:.4f} dB, one side weak {apart:.4f} dB (swapped {swapped:.4f} dB), "
          f"both alike {gain_alike:.4f} dB")
    assert gain_weak < apart < gain_alike
    assert apart == pytest.approx(swapped, rel=1e-9)


def test_a_singular_network_fails():
    devices = flat_devices()
    dead = dict(FLAT, gm=0.0, gmb=0.0, gds=0.0, gbd=0.0)
    with pytest.raises(sizer.SizeError, match="no solution"):
        predict.network_gain(devices, {"p": (dead, dead), "n": (dead, dead)}, booster_gains())
    print("a network of dead cascodes is refused")


# Currents of a booster, on a made-up design

# Per-strength currents in powers of two, so that the sums below are exact
VBP, VBN = 2.0 ** -20, 2.0 ** -21


def made_up(**counts):
    fingers = {"bn_tail": 2, "bn_fold": 10, "bn_load": 3, "bn_cm_tail": 2,
               "bp_tail": 8, "bp_fold": 5, "bp_load": 4, "bp_cm_tail": 4} | counts
    shapes = {"bn_tail": (4.0, 1.0), "bn_fold": (2.0, 1.0), "bn_load": (1.0, 1.0), "bn_cm_tail": (2.0, 1.0),
              "bp_tail": (2.0, 1.0), "bp_fold": (1.0, 1.0), "bp_load": (2.0, 1.0), "bp_cm_tail": (1.0, 1.0)}
    return {"elements": {name: {"model": "nfet_01v8", "w": w, "l": l, "nf": fingers[name], "kind": "device"}
                         for name, (w, l) in shapes.items()}}


def test_the_currents_of_booster_n_follow_its_units_by_hand():
    found = booster_currents(made_up(), {"vbp": VBP, "vbn": VBN}, "n")
    # Tail 8 vbp strengths, folding 20 vbn, load 3 vbp and common-mode tail 4 vbn
    tail, fold, load, cm_tail = 8 * VBP, 20 * VBN, 3 * VBP, 4 * VBN
    hand = {"tail": tail, "input": tail / 2, "fold": fold, "load": load, "steered": fold - tail / 2 - load,
            "cascode": fold - tail / 2, "cm_tail": cm_tail}
    print(f"booster N in units of {VBP * 1e6:.4f} uA: " + ", ".join(f"{k} {v / VBP:g}" for k, v in found.items()))
    assert found == pytest.approx(hand, rel=1e-12)
    assert found["steered"] / VBP == 3 and found["cascode"] / VBP == 6


def test_the_currents_of_booster_p_follow_its_units_by_hand():
    found = booster_currents(made_up(), {"vbp": VBP, "vbn": VBN}, "p")
    # Tail 16 vbn strengths, folding 5 vbp, load 8 vbn and common-mode tail 4 vbn
    tail, fold, load, cm_tail = 16 * VBN, 5 * VBP, 8 * VBN, 4 * VBN
    hand = {"tail": tail, "input": tail / 2, "fold": fold, "load": load, "steered": tail / 2 + load - fold,
            "cascode": load, "cm_tail": cm_tail}
    print(f"booster P in units of {VBP * 1e6:.4f} uA: " + ", ".join(f"{k} {v / VBP:g}" for k, v in found.items()))
    assert found == pytest.approx(hand, rel=1e-12)
    assert found["steered"] / VBP == 3 and found["cascode"] / VBP == 4


@pytest.mark.parametrize("key, name, fingers, steered", [
    ("n", "bn_fold", 7, "0.00"), ("n", "bn_fold", 6, "-0.95"), ("n", "bn_fold", 8, None),
    ("p", "bp_fold", 8, "0.00"), ("p", "bp_fold", 9, "-0.95"), ("p", "bp_fold", 7, None),
])
def test_a_booster_whose_loop_would_steer_nothing_fails(key, name, fingers, steered):
    # Folding fingers of one vbp unit each: booster N steers (fingers - 7) units, booster P (8 - fingers)
    design = made_up(**{name: fingers})
    if steered is None:
        amps = booster_currents(design, {"vbp": VBP, "vbn": VBN}, key)
        print(f"{BOOSTERS[key]['name']} with {fingers} folding fingers steers {amps['steered'] / VBP:g} units")
        assert amps["steered"] == VBP
        return
    with pytest.raises(sizer.SizeError, match=rf"^{BOOSTERS[key]['name']}: its common-mode loop would have to steer "
                                              rf"{steered} uA$") as err:
        booster_currents(design, {"vbp": VBP, "vbn": VBN}, key)
    print(err.value)


# Unit counts with the project's mirror units


def project_units(spec):
    r = spec["reference"]
    return {"vbp": {"model": "pfet_01v8", "w": r["pfet_unit_w"], "l": r["pfet_unit_l"], "kind": "device"},
            "vbn": {"model": "nfet_01v8", "w": r["nfet_unit_w"], "l": r["nfet_unit_l"], "kind": "device"}}


def per_strength(spec, reference=7.5e-6):
    """A pfet unit carries the reference, and an nfet unit two thirds of it: the reference feed is two pfet units into
    a diode of three nfet units."""
    units = project_units(spec)
    per = {"vbp": reference / strength(dict(units["vbp"], nf=1)),
           "vbn": 2 * reference / 3 / strength(dict(units["vbn"], nf=1))}
    committed = unit_currents(load_design(DESIGN), reference)
    assert committed == pytest.approx(per, rel=1e-12), "the committed design's mirror units are not the spec's"
    return per


def with_counts(key, units, number):
    prefix = BOOSTERS[key]["prefix"]
    return {"elements": {f"{prefix}_{role}": dict(units[source], nf=number[role])
                         for role, source in BOOSTERS[key]["units"].items()}}


@pytest.mark.parametrize("key", ["n", "p"])
@pytest.mark.parametrize("tail", range(1, 7))
def test_the_steered_current_stands_to_the_common_mode_tail_in_the_exact_ratio(spec, key, tail):
    units, per = project_units(spec), per_strength(spec)

    # Booster P at one tail unit: 1/3 of the reference in each input and 2/3 in a load leave less than one folding
    # unit (the reference) once the loop takes its share of a load
    if key == "p" and tail == 1:
        with pytest.raises(sizer.Infeasible, match="booster P: a tail of 1 units leaves no folding count") as err:
            boosters.counts(key, spec, per, units, tail)
        print(err.value)
        return
    number = boosters.counts(key, spec, per, units, tail)
    amps = booster_currents(with_counts(key, units, number), per, key)
    steering, diode = number["steer"]
    print(f"{BOOSTERS[key]['name']}, tail {tail}: {number}, steered {amps['steered'] * 1e6:.4f} uA against "
          f"{amps['cm_tail'] * 1e6:.4f} uA, {steering}:{diode}")
    assert number["tail"] == tail and number["load"] == 1
    assert amps["steered"] / amps["cm_tail"] == pytest.approx(steering / diode, rel=1e-9)
    assert amps["steered"] >= spec["booster"]["steered_share"] * amps["load"] * (1 - 1e-9)
    assert 1 <= diode <= 6 and steering >= 1


def test_a_steered_share_past_the_last_folding_unit_of_booster_p_is_refused(spec):
    units, per = project_units(spec), per_strength(spec)
    # At two tail units each input carries 2/3 of the reference and the load 2/3, so one folding unit (the
    # reference) leaves 1/3, which is a share of 1 + (2/3 - 1) / (2/3) = 0.5 of the load
    edge = 1 + (2 / 3 - 1) / (2 / 3)
    at = copy.deepcopy(spec)
    at["booster"]["steered_share"] = edge
    number = boosters.counts("p", at, per, units, 2)
    print(f"share {edge:g}: {number}")
    assert number["fold"] == 1 and number["steer"] == (1, 2)
    past = copy.deepcopy(spec)
    past["booster"]["steered_share"] = edge * (1 + 1e-6)
    with pytest.raises(sizer.Infeasible, match=r"^booster P: a tail of 2 units leaves no folding count whose steered "
                                               r"current stands to its common-mode tails") as err:
        boosters.counts("p", past, per, units, 2)
    print(f"share {past['booster']['steered_share']:.7f}: {err.value}")


# Bandwidth window, on a stub


WINDOW_SPEC = {"booster": {"ugf_over_hold": 0.5, "ugf_under_pole": 0.4}}
SPEED = {"ugf_hold": 20e6, "ugf_transfer": 30e6, "fold_pole": 150e6, "fold_net": 1.2e-12}
MAIN = {"pcas": {"gm": 2e-4, "gmb": 4e-5, "cgs": 1e-13, "cgg": 1.5e-13}, "top": {"cdd": 2e-13},
        "ncas": {"gm": 1.0e-3, "gmb": 2e-4}}
# Capacitance of the booster's own gates on the node it senses
ON_SENSED = 3e-14


@pytest.mark.parametrize("key", ["n", "p"])
def test_the_window_holds_a_crossover_just_inside_and_refuses_one_just_outside(key):
    low, high, _ = boosters.window(WINDOW_SPEC, key, MAIN, SPEED, {"ugf": 1.0, "on_sensed": ON_SENSED})
    # Booster N senses the folding net, booster P the pfet cascode sources, each with the booster's gates on it
    pole = 1.2e-3 / (2 * math.pi * 1.23e-12) if key == "n" else 2.4e-4 / (2 * math.pi * 3.3e-13)
    print(f"{BOOSTERS[key]['name']}: window {low / 1e6:.3f} to {high / 1e6:.3f} MHz, by hand 10 to "
          f"{0.4 * pole / 1e6:.3f} MHz")
    assert low == pytest.approx(0.5 * 20e6, rel=1e-12) and high == pytest.approx(0.4 * pole, rel=1e-12)
    for ugf, inside in ((low * (1 - 1e-6), False), (low * (1 + 1e-6), True), (high * (1 - 1e-6), True),
                        (high * (1 + 1e-6), False)):
        edges = boosters.window(WINDOW_SPEC, key, MAIN, SPEED, {"ugf": ugf, "on_sensed": ON_SENSED})
        assert edges[2] == ugf
        assert (edges[0] <= edges[2] <= edges[1]) is inside, f"{ugf / 1e6:.6f} MHz"


# One booster at tt on the committed design


@pytest.fixture(scope="module")
def typical(context, spec):
    design = load_design(DESIGN)
    name = "tt"
    corner, tables_by_device, kit = context.corners[name], context.tables[name], context.kit[name]
    current = sizer.currents(design, sizer.reference_current(design, corner, tables_by_device, kit))
    main = stack(design, spec, corner, tables_by_device, kit, current)
    levels = predict.booster_levels(design, corner, tables_by_device, kit, current, main, "drawn")
    found = {key: boosters.predict_booster(key, design, corner, tables_by_device, kit, current, main, levels)
             for key in BOOSTERS}
    whole = predict.predict_corner(design, spec, corner, tables_by_device, kit)
    return {"design": design, "main": main, "current": current, "found": found, "tables": tables_by_device,
            "whole": whole}


def cascode(device, below):
    ro = 1 / device["gds"]
    return ro + below + (device["gm"] + device["gmb"]) * ro * below


@pytest.mark.parametrize("key", ["n", "p"])
def test_the_booster_gain_is_its_input_gm_into_both_cascodes_by_hand(typical, key):
    found = typical["found"][key]
    devices = found["devices"]

    # The steered devices sit beside the loads in booster N and beside the folding sources in booster P
    steered = devices["cm_load"]["gds"]
    below = 1 / (devices["fold"]["gds"] + devices["in"]["gds"] + (steered if key == "p" else 0.0))
    above = 1 / (devices["load"]["gds"] + (steered if key == "n" else 0.0))
    down, up = cascode(devices["cas"], below), cascode(devices["lcas"], above)
    hand = devices["in"]["gm"] * down * up / (down + up)
    print(f"{BOOSTERS[key]['name']} at tt: gm {devices['in']['gm'] * 1e6:.2f} uS, down {down / 1e6:.2f} Mohm, "
          f"up {up / 1e6:.2f} Mohm: {found['gain_db']:.2f} dB, by hand {20 * math.log10(hand):.2f} dB")
    assert found["gain"] == pytest.approx(hand, rel=1e-9)
    assert found["gain_db"] == pytest.approx(20 * math.log10(hand), rel=1e-9)
    assert typical["whole"][f"b{key}_gain_db"] == pytest.approx(found["gain_db"], rel=1e-12)

    # Each input carries half the tail, and the cascodes the folding current less the input's in booster N and the
    # load current in booster P
    amps = typical["current"][f"booster_{key}"]
    assert devices["in"]["id"] == pytest.approx(amps["tail"] / 2, rel=1e-12)
    assert devices["cas"]["id"] == pytest.approx(amps["fold"] - amps["tail"] / 2 if key == "n" else amps["load"],
                                                 rel=1e-12)


@pytest.mark.parametrize("key", ["n", "p"])
def test_the_booster_crossover_is_its_input_gm_into_its_load_by_hand(typical, key):
    found = typical["found"][key]
    devices = found["devices"]
    e = typical["design"]["elements"]
    own = e[f"{BOOSTERS[key]['prefix']}_comp"]
    # The MIM capacitor at tt: 2 fF/um^2 over each side grown by 0.15 um
    capacitor = 2e-15 * (own["w"] + 0.15) * (own["l"] + 0.15)
    driven = typical["main"]["ncas" if key == "n" else "pcas"]["cgg"]
    # Booster N's sense pairs have their gates on its outputs, booster P's on its inputs
    sense = found["sense"]["cgg"] if key == "n" else 0.0
    load = driven + capacitor + devices["cas"]["cdd"] + devices["lcas"]["cdd"] + sense
    hand = devices["in"]["gm"] / (2 * math.pi * load)
    print(f"{BOOSTERS[key]['name']} at tt: load {load * 1e15:.2f} fF ({driven * 1e15:.2f} fF of cascode gate, "
          f"{capacitor * 1e15:.2f} fF of capacitor): {found['ugf'] / 1e6:.3f} MHz, by hand {hand / 1e6:.3f} MHz")
    assert found["load"] == pytest.approx(load, rel=1e-6)
    assert found["ugf"] == pytest.approx(hand, rel=1e-6)
    assert typical["whole"][f"b{key}_ugf_mhz"] == pytest.approx(found["ugf"] / 1e6, rel=1e-12)


def test_booster_n_counts_the_sense_gates_on_its_outputs(typical, spec):
    found = typical["found"]["n"]
    e = typical["design"]["elements"]
    sense = e["bn_cm_in"]
    pair = sizer.operating(typical["tables"][sense["model"]], typical["current"]["booster_n"]["cm_tail"] / 2,
                           sense["w"] * sense["nf"], sense["l"], 0.6, 0.2)
    own = found["load"] - typical["main"]["ncas"]["cgg"] - 2e-15 * (e["bn_comp"]["w"] + 0.15) ** 2 \
        - found["devices"]["cas"]["cdd"] - found["devices"]["lcas"]["cdd"]
    # The source of each sense device follows about half of its gate, so at least cgg - cgs/2 loads the output
    wanted = pair["cgg"] - pair["cgs"] / 2
    print(f"load beyond the cascode gate, capacitor and drains {own * 1e15:.2f} fF, sense gate "
          f"{wanted * 1e15:.2f} fF")
    assert own >= 0.9 * wanted


def test_a_booster_tail_short_of_the_window_names_the_corner_where_it_falls_short(context, spec, monkeypatch):
    design = load_design(DESIGN)
    e = design["elements"]
    reference = e["tail"]["current_ua"] * 1e-6 / spec["tail"]["units"]
    units, per = project_units(spec), unit_currents(design, reference)
    minimum = spec["booster"]["comp_min_um"]

    # Booster N at one tail unit and the smallest capacitor, and its crossover over the hold phase's at every corner
    boosters.place(design, spec, context.tables[context.typical], per, units, "n", 1)
    e["bn_comp"] = dict(e["bn_comp"], w=minimum, l=minimum)
    ratios = {name: found["boosters"]["n"]["ugf"] / found["loop"]["ugf_hold"]
              for name, found in context.predict(design, spec).items()}
    order = sorted(ratios, key=ratios.get)
    print("crossover over the hold phase's: " + ", ".join(f"{name} {ratios[name]:.4f}" for name in order))

    # The corner where it falls short last, and an edge between it and the next
    short = copy.copy(context)
    short.corners = {name: context.corners[name] for name in reversed(order)}
    edited_spec = copy.deepcopy(spec)
    edited_spec["booster"]["ugf_over_hold"] = (ratios[order[0]] + ratios[order[1]]) / 2
    monkeypatch.setattr(boosters, "TAIL_UNITS_MAX", 1)
    with pytest.raises(sizer.Infeasible, match=rf"^booster N: a tail of 1 units gives a unity-gain frequency of "
                                               rf"\S+ MHz at {order[0]}, under") as err:
        boosters.size_boosters(design, edited_spec, short, per, units)
    print(err.value)


# Refusals of the check


def window_at(key, ugf):
    """A prediction with one booster's unity-gain frequency moved inside its window of 10 to 100 MHz."""
    found = prediction()
    found["boosters"] = copy.deepcopy(found["boosters"])
    found["boosters"][key]["window"] = (10e6, 100e6, ugf)
    return found


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
@pytest.mark.parametrize("key, ugf, inside", [("n", 9.99e6, False), ("n", 10e6, True), ("p", 100e6, True),
                                              ("p", 100.01e6, False)])
def test_a_booster_crossover_outside_its_window_is_refused_at_its_corner(order, key, ugf, inside, spec):
    predictions = {order[0]: prediction(), order[1]: window_at(key, ugf)}
    if inside:
        sizer.check({}, spec, None, predictions, GOAL, {})
        print(f"{BOOSTERS[key]['name']} at {ugf / 1e6:.2f} MHz passes")
        return
    with pytest.raises(sizer.Infeasible, match=rf"^{BOOSTERS[key]['name']}: its unity-gain frequency of \S+ MHz at "
                                               rf"{order[1]} lies outside its window of 10\.0 to 100\.0 MHz") as err:
        sizer.check({}, spec, None, predictions, GOAL, {})
    print(err.value)


def headroom_under(key, role, by):
    """A prediction with one booster device at VDS = VDSAT - by."""
    found = prediction()
    found["boosters"] = copy.deepcopy(found["boosters"])
    found["boosters"][key]["headroom"][role] = (0.2 - by) - 0.2
    return found


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_an_edge_gain_under_its_margin_is_refused_at_its_corner(order, spec):
    edge = spec["edge"]["gain_db"] + spec["edge"]["margin_db"]
    predictions = {order[0]: prediction(), order[1]: prediction(gain_edge_db=edge - 0.01)}
    with pytest.raises(sizer.Infeasible, match=rf"^gain at the swing edge: \S+ dB at {order[1]} at \+/-0\.8 V against "
                                               r"95 dB and 3 dB of margin") as err:
        sizer.check({}, spec, None, predictions, GOAL, {})
    print(err.value)
    predictions[order[1]] = prediction(gain_edge_db=edge)
    sizer.check({}, spec, None, predictions, GOAL, {})
    print(f"{edge:g} dB at {order[1]} passes")


@pytest.mark.parametrize("device", [("n", "lcas"), ("p", "tail"), ("p", "cas")])
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt"), ("tt", "ss_hot declared")])
def test_a_booster_device_under_its_saturation_voltage_is_refused_naming_it(order, device, spec):
    key, role = device
    name = f"{BOOSTERS[key]['prefix']}_{role}"
    predictions = {order[0]: prediction(), order[1]: headroom_under(key, role, 1e-3)}
    with pytest.raises(sizer.Infeasible, match=rf"^boosters: {name} sits 1 mV under its saturation voltage at "
                                               rf"{order[1]}$") as err:
        sizer.check({}, spec, None, predictions, GOAL, {})
    print(err.value)
    predictions[order[1]] = headroom_under(key, role, 0.0)
    sizer.check({}, spec, None, predictions, GOAL, {})


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_least_headroom_of_two_devices_is_named(order, spec):
    found = prediction()
    found["boosters"] = copy.deepcopy(found["boosters"])
    found["boosters"]["n"]["headroom"]["in"] = -0.003
    found["boosters"]["p"]["headroom"]["load"] = -0.005
    predictions = {order[0]: prediction(), order[1]: found}
    with pytest.raises(sizer.Infeasible, match=rf"boosters: bp_load sits 5 mV under its saturation voltage at "
                                               rf"{order[1]}$") as err:
        sizer.check({}, spec, None, predictions, GOAL, {})
    print(err.value)


@pytest.mark.parametrize("key", ["n", "p"])
def test_a_steered_device_under_its_saturation_voltage_is_refused(key, spec):
    predictions = {"tt": prediction(), "ss_hot": headroom_under(key, "cm_load", 1e-3)}
    with pytest.raises(sizer.Infeasible, match=rf"{BOOSTERS[key]['prefix']}_cm_load sits 1 mV under"):
        sizer.check({}, spec, None, predictions, GOAL, {})


@pytest.mark.parametrize("missing", ["gain_edge_db", "boosters"])
def test_a_prediction_without_a_booster_figure_fails(missing, spec):
    predictions = {"tt": prediction(), "ss_hot": prediction()}
    del predictions["ss_hot"][missing]
    with pytest.raises((KeyError, sizer.SizeError)) as err:
        sizer.check({}, spec, None, predictions, GOAL, {})
    print(f"without {missing}: {err.type.__name__} {err.value}")


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
@pytest.mark.parametrize("garbled", ["edge", "headroom"])
def test_a_garbled_booster_figure_fails(order, garbled, spec):
    found = prediction(gain_edge_db=math.nan) if garbled == "edge" else headroom_under("p", "cas", math.nan)
    predictions = {order[0]: prediction(), order[1]: found}
    with pytest.raises(sizer.SizeError):
        sizer.check({}, spec, None, predictions, GOAL, {})


# Whole run


def test_an_unreachable_booster_window_is_refused_and_writes_nothing(tmp_path, capsys):
    path = edited(tmp_path, "ugf_under_pole = 0.5", "ugf_under_pole = 0.05")
    status = main(["size", str(path), "--design", str(tmp_path / "ota.toml"),
                   "--predicted", str(tmp_path / "predicted.csv")])
    err = capsys.readouterr().err
    print(f"sizing with each booster's crossover under 0.05 of its sensed pole exits {status}")
    print(err)
    assert status == 1
    assert re.search(r"booster [NP]", err) and re.search(r"window|unity-gain frequency", err)
    assert not (tmp_path / "ota.toml").exists() and not (tmp_path / "predicted.csv").exists()


# Specification


@pytest.mark.parametrize("table, key", [("edge", "gain_db"), ("booster", "comp_min_um"), ("booster_p", "cascode_l"),
                                        ("booster_n", "load_cascode_gm_id"), ("fold", "level_margin_mv")])
def test_a_missing_booster_key_fails_naming_it(tmp_path, table, key):
    assert key in load_spec(SPEC)[table]
    with pytest.raises(SpecError, match=rf"spec\.toml: {table}\.{key}: missing key$") as err:
        load_spec(without_key(tmp_path, table, key))
    print(err.value)


@pytest.mark.parametrize("old, new, message", [
    ("ugf_under_pole = 0.5", "ugf_under_pole = 1.01", "booster.ugf_under_pole: 1.01 is out of range, 0.05 to 1"),
    ("ugf_over_hold = 0.5", "ugf_over_hold = 0.04", "booster.ugf_over_hold: 0.04 is out of range, 0.05 to 2"),
    ("vod = 0.8", "vod = 0.09", "edge.vod: 0.09 is out of range, 0.1 to 2"),
    ("level_margin_mv = 100.0", "level_margin_mv = 300.5", "fold.level_margin_mv: 300.5 is out of range, 0 to 300"),
    ("comp_min_um = 8.0", 'comp_min_um = "8"', "booster.comp_min_um: expected a number"),
    ("comp_min_um = 8.0", "comp_min_um = 8.0\ngain_n_db = 50.0", "booster.gain_n_db: unknown key"),
])
def test_a_booster_key_out_of_range_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(SpecError) as err:
        load_spec(path)
    print(err.value)
    assert message in str(err.value)


def test_a_load_cascode_length_at_its_limit_reads(tmp_path):
    text = SPEC.read_text()
    start = text.index("[booster_n]\n")
    changed = text[:start] + text[start:].replace("load_cascode_l = 1.0", "load_cascode_l = 0.35", 1)
    (tmp_path / "spec.toml").write_text(changed)
    assert load_spec(tmp_path / "spec.toml")["booster_n"]["load_cascode_l"] == 0.35
    (tmp_path / "spec.toml").write_text(changed.replace("load_cascode_l = 0.35", "load_cascode_l = 0.34", 1))
    with pytest.raises(SpecError, match=r"booster_n\.load_cascode_l: 0\.34 is out of range, 0\.35 to 8") as err:
        load_spec(tmp_path / "spec.toml")
    print(err.value)


# Rendering


def cells(text):
    """Element lines of every subcircuit, by name, each split into words."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
    return found


def names(lines):
    return {words[0] for words in lines}


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    found = {}
    for name, design in (("sized", DESIGN), ("hand", HAND)):
        folder = tmp_path_factory.mktemp(name)
        print(f"rendering {design.name} into {folder}")
        render(design, folder)
        found[name] = cells((folder / "ota.spice").read_text())
    return found


def test_the_sized_boosters_have_load_cascodes_and_resistor_references(rendered):
    sized = rendered["sized"]
    for cell in ("ota_boostn", "ota_boostp"):
        print(f"{cell}: {' '.join(sorted(names(sized[cell])))}")
        assert {"XM13", "XM14", "XMY"} <= names(sized[cell])
    assert {"XRBN", "XRBP"} <= names(sized["ota_bias"])


def test_the_hand_boosters_keep_the_old_topology(rendered):
    hand = rendered["hand"]
    for cell in ("ota_boostn", "ota_boostp"):
        assert not {"XM13", "XM14", "XMY"} & names(hand[cell]), cell
    assert not {"XRBN", "XRBP"} & names(hand["ota_bias"])
    print("the hand design renders no load cascode, dummy diode or reference resistor")


def test_the_steered_devices_sit_where_the_gain_prediction_takes_them(rendered):
    """Beside the loads in booster N and beside the folding sources in booster P."""
    for cell, beside in (("ota_boostn", ("XM11", "XM12")), ("ota_boostp", ("XM5", "XM6"))):
        drains = {words[0]: words[1] for words in rendered["sized"][cell]}
        print(f"{cell}: XM9 on {drains['XM9']}, XM10 on {drains['XM10']}, {beside[0]} on {drains[beside[0]]}")
        assert (drains["XM9"], drains["XM10"]) == (drains[beside[0]], drains[beside[1]])
