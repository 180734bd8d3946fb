"""Equation sizer"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from reiterativesizer import corners, sizer, tables
from reiterativesizer.cli import main
from reiterativesizer.design import load as load_design
from reiterativesizer.spec import SpecError, load as load_spec

from checked import GOAL, prediction
from spec_copies import edited

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "spec" / "ota.toml"
BOLTZMANN = 1.380649e-23


# Kit passives against the kit's formulas by hand


def head_factor(temp):
    """The declared coefficient of the res_xhigh_po heads, which ngspice applies."""
    return 1 - 4.3e-4 * (temp - 25) - 1.3e-5 * (temp - 25) ** 2


def test_the_resistor_follows_the_kit_expression_at_tt_and_ss_hot():
    for name, sheet, head in (("tt", 2000.0, 1.0), ("ss_hot", 2300.0, 1.125)):
        corner = corners.get(name)
        kit = sizer.passives(corner)
        body = 5.73 - 0.056
        hand = 2 * 188.2 / (body + 1.41) * head * head_factor(corner["temp"]) + sheet * (15.5 - 0.0592) / body
        found = sizer.resistance(kit, 15.5)
        print(f"{name}: res_xhigh_po_5p73 l = 15.5 um, {found:.2f} ohm, by hand {hand:.2f} ohm")
        assert found == pytest.approx(hand, rel=1e-6)
        assert sizer.length_for(kit, found) == pytest.approx(15.5, rel=1e-9)


def test_the_declared_coefficient_scales_the_body_only():
    kit = sizer.passives(corners.get("ss_hot"))
    body = 5.73 - 0.056
    scale = 1 + (-1.47e-3 - 5e-7 * 2300) * 100 + 2.7e-6 * 100 ** 2
    hand = 2 * 188.2 / (body + 1.41) * 1.125 * head_factor(125) + 2300 * scale * (15.5 - 0.0592) / body
    found = sizer.resistance(kit, 15.5, declared=True)
    print(f"ss_hot with the declared coefficient: {found:.2f} ohm, by hand {hand:.2f} ohm (scale {scale:.5f})")
    assert found == pytest.approx(hand, rel=1e-6)


def test_the_mim_capacitor_follows_the_kit_expression():
    for name, area, shrink in (("tt", 2e-15, 0.15), ("ff_cold", 1.78e-15, 0.055)):
        kit = sizer.passives(corners.get(name))
        hand = area * (22.21 + shrink) ** 2
        print(f"{name}: 22.21 um square, {sizer.capacitance(kit, 22.21, 22.21) * 1e15:.2f} fF, by hand {hand * 1e15:.2f} fF")
        assert sizer.capacitance(kit, 22.21, 22.21) == pytest.approx(hand, rel=1e-6)
        assert sizer.side_for(kit, hand) == pytest.approx(22.21, rel=1e-9)


def test_a_missing_kit_parameter_file_fails(tmp_path):
    with pytest.raises(sizer.SizeError, match="model file missing"):
        sizer.passives(corners.get("tt"), pdk_root=tmp_path)


# Devices on the tables


def test_the_width_that_carries_60_ua_at_gm_id_15_matches_a_hand_reading_of_the_table():
    table = tables.load("nfet_01v8", "tt")
    levels, density = table.sweep("id_per_um", 1.0, 0.6)
    gm = table.sweep("gm_per_um", 1.0, 0.6)[1]
    ratio = gm / density
    above = int(np.argmax(ratio))
    index = above + int(np.flatnonzero(ratio[above:] < 15)[0])
    fraction = (ratio[index - 1] - 15) / (ratio[index - 1] - ratio[index])
    vgs = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    hand = 60e-6 / table.at("id_per_um", 1.0, vgs, 0.6)
    found = 60e-6 / sizer.density_for(table, 15.0, 1.0, 0.6)
    print(f"60 uA at gm/ID 15, L = 1 um: {found:.2f} um, by hand {hand:.2f} um at VGS {vgs:.4f} V")
    assert found == pytest.approx(hand, rel=0.01)
    device = sizer.operating(table, 60e-6, found, 1.0, 0.6)
    print(f"  its operating point gives gm/ID {device['gm'] / 60e-6:.3f}")
    assert device["gm"] / 60e-6 == pytest.approx(15.0, rel=0.01)


def test_a_current_outside_the_table_fails():
    table = tables.load("nfet_01v8", "tt")
    with pytest.raises(sizer.SizeError, match="outside the table"):
        sizer.operating(table, 1.0, 5.0, 1.0, 0.6)
    with pytest.raises(sizer.SizeError, match="no operating point"):
        sizer.operating(table, -1e-6, 5.0, 1.0, 0.6)


def test_a_degenerated_source_passes_its_own_noise_and_its_resistor_by_hand():
    device = {"gm": 2e-3, "gmb": 4e-4, "gds": 1e-4, "sid_thermal": 4e-23, "sid_flicker_1hz": 1e-17, "slope": 1.0}
    ohms, temp = 500.0, 27.0
    loop = (2e-3 + 4e-4 + 1e-4) * 500
    own, body = sizer.degenerated(device, ohms, 1e5, temp)
    hand_own = (4e-23 + 1e-17 / 1e5) / (1 + loop) ** 2
    hand_body = 4 * BOLTZMANN * 300.15 / 500 * (loop / (1 + loop)) ** 2
    print(f"G*Rs = {loop}, device {own:.4e} against {hand_own:.4e}, resistor {body:.4e} against {hand_body:.4e} A^2/Hz")
    assert own == pytest.approx(hand_own, rel=1e-12) and body == pytest.approx(hand_body, rel=1e-12)


def test_the_noise_terms_are_referred_to_the_input_by_hand():
    flat = {"sid_thermal": 1e-23, "sid_flicker_1hz": 0.0, "slope": 1.0, "gm": 1e-3, "gmb": 0.0, "gds": 0.0}
    devices = {"input": dict(flat, gm=1e-3), "fold": dict(flat), "foldc": dict(flat), "top": dict(flat),
               "ohms": {"fold_res": 1000.0, "foldc_res": 1000.0, "top_res": 1000.0}}
    terms = sizer.noise_terms(devices, {"temp": 27.0})
    hand_input = 2 * 1e-23 / 1e-6
    hand_device = 2 * (1e-23 / 4) / 1e-6
    hand_resistor = 2 * (4 * BOLTZMANN * 300.15 / 1000 * 0.25) / 1e-6
    print(f"input {terms['100k']['input pair']:.4e} against {hand_input:.4e} V^2/Hz")
    assert terms["100k"]["input pair"] == pytest.approx(hand_input)
    assert terms["100k"]["fold device"] == pytest.approx(hand_device)
    assert terms["10"]["top resistor"] == pytest.approx(hand_resistor)


def test_the_crossover_follows_the_feedback_factor_and_load_by_hand(spec):
    kit = sizer.passives(corners.get("tt"))
    design = {"elements": {"out_comp": {"w": 20.0, "l": 20.0}, "cc": {"w": 10.0, "l": 10.0}, "cs": {"w": 5.0, "l": 5.0}}}
    devices = {"input": {"gm": 1e-3, "cgg": 1e-12, "cdd": 1e-13}, "ncas": {"cdd": 5e-14, "cgs": 5e-14, "gm": 1e-3,
               "gmb": 0.0}, "pcas": {"cdd": 5e-14}, "fold": {"cdd": 5e-13}, "foldc": {"cdd": 5e-14}}
    found = sizer.loop(devices, design, spec, kit)
    comp = 2e-15 * 20.15 ** 2
    own = 1e-13 + comp + 0.5e-12 + 2e-15 * 10.15 ** 2 + 2e-15 * 5.15 ** 2
    hand = (2 / 4) * 1e-3 / (2 * math.pi * (own + 2e-12 * 2e-12 / 4e-12))
    print(f"transfer crossover {found['ugf_transfer'] / 1e6:.3f} MHz, by hand {hand / 1e6:.3f} MHz")
    assert found["ugf_transfer"] == pytest.approx(hand, rel=1e-9)
    assert found["fold_pole"] == pytest.approx(1e-3 / (2 * math.pi * 7e-13), rel=1e-9)


def test_the_gain_is_the_input_gm_into_both_boosted_cascodes_by_hand():
    flat = {"gm": 1e-3, "gmb": 0.0, "gds": 1e-5, "gbd": 0.0}
    devices = {role: dict(flat) for role in ("input", "fold", "foldc", "top", "ncas", "pcas")}
    devices["ohms"] = {"fold_res": 500.0, "foldc_res": 500.0, "top_res": 500.0}
    for cascode in ("ncas", "pcas"):
        devices[cascode]["gbd"] = 1e-12
    boost_n, boost_p = 10 ** (50 / 20), 10 ** (51 / 20)
    boosters = {"n": {"gain": boost_n}, "p": {"gain": boost_p}}
    # Each source over 500 ohm gives (1 + 0.5) / 10 uS + 500 = 150.5 kohm, and the input pair 100 kohm; the two drain
    # junctions of 1 pS load the output beside both cascodes
    below = 1 / (1e-5 + 2 / 150500)
    down = 1e5 + below + 1e-3 * 1e5 * below * (1 + boost_n)
    up = 1e5 + 150500 + 1e-3 * 1e5 * 150500 * (1 + boost_p)

    # Part of the input's current flows into the sources under the folding net, against the boosted cascode's entry
    # conductance gm (1 + A) + gds
    entry = 1e-3 * (1 + boost_n) + 1e-5
    share = entry * below / (1 + entry * below)
    hand = 20 * math.log10(1e-3 * share / (1 / down + 1 / up + 2e-12))
    found = sizer.gain(devices, boosters)
    print(f"gain {found:.2f} dB, by hand {hand:.2f} dB")
    assert found == pytest.approx(hand, rel=1e-9)

    # A conductance under zero has no parallel value, which the sizer reports as its own error
    devices["input"]["gds"] = -1e-5
    with pytest.raises(sizer.SizeError, match="no parallel value"):
        sizer.gain(devices, boosters)


def test_the_swing_is_set_by_the_nearer_stack():
    devices = {"drop": {"fold": 0.1, "top": 0.1}, "fold": {"vdsat": 0.1}, "ncas": {"vdsat": 0.1},
               "top": {"vdsat": 0.1}, "pcas": {"vdsat": 0.2}, "vcm": 0.9}
    found = sizer.swing(devices, {"vdd": 1.8})
    print(f"edges 0.3 V and 1.4 V around 0.9 V: {found:.3f} Vpp, by hand {4 * 0.5:.3f}")
    assert found == pytest.approx(2.0)


def test_the_crossover_target_comes_from_the_settling_row(spec):
    limit = sizer.limits()
    found = sizer.targets(spec, limit)
    hand = math.log(1000) / (2 * math.pi * 0.4 * 250e-9) / 1e6
    print(f"crossover target {found['ugf_mhz']:.3f} MHz, by hand {hand:.3f} MHz; noise target {found['noise_nv']:.2f}")
    assert found["ugf_mhz"] == pytest.approx(hand)
    assert found["noise_nv"] == pytest.approx(12 * 0.92) and found["idd_ua"] == pytest.approx(600 * 0.95)


def test_the_branch_counts_round_the_folding_margin_up_once(spec):
    found = sizer.counts(spec)
    print(f"branches {found}")
    assert found == {"tail": 20, "input": 5, "folding": 11, "fold": 10, "foldc": 1, "top": 6}


# Reference, against the tables by hand and the hand design's supply bench


def test_the_reference_balances_its_two_gate_voltages(context, spec):
    design = load_design(ROOT / "design" / "ota_hand.toml")
    corner = context.corners["tt"]
    kit, found = context.kit["tt"], context.tables["tt"]
    current = sizer.reference_current(design, corner, found, kit)
    ohms = sizer.resistance(kit, 18.0)
    nfet = found["nfet_01v8"]
    vgs1 = sizer.gate_voltage(nfet, current, 75.0, 1.0, 0.55)
    vgs2 = sizer.gate_voltage(nfet, current, 300.0, 1.0, 0.85, current * ohms)
    print(f"reference {current * 1e6:.3f} uA: VGS1 {vgs1:.4f} V, VGS2 + IR {vgs2 + current * ohms:.4f} V")
    assert vgs1 == pytest.approx(vgs2 + current * ohms, abs=3e-3)

    # The hand design's supply bench read 7.48 uA in the reference at tt (xdut.xbias.xmp)
    assert current == pytest.approx(7.48e-6, rel=0.03)


# Picking the worst corner, in both orders


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_worst_corner_is_found_in_either_order(order):
    figures = {order[0]: 1.0, order[1]: 2.0}
    print(f"{figures}: greatest {sizer.worst(figures)}, least {sizer.worst(figures, greatest=False)}")
    assert sizer.worst(figures) == (order[1], 2.0)
    assert sizer.worst(figures, greatest=False) == (order[0], 1.0)


def test_no_corner_to_pick_from_fails():
    with pytest.raises(sizer.SizeError):
        sizer.worst({})


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_noise_bound_takes_each_term_at_its_own_worst_corner(order):
    predictions = {order[0]: {"terms": {"100k": {"a": 4e-18, "b": 1e-18}}},
                   order[1]: {"terms": {"100k": {"a": 1e-18, "b": 5e-18}}}}
    total, at = sizer.noise_bound(predictions)
    print(f"bound {total:.3f} nV/rtHz with {at}")
    assert total == pytest.approx(3.0) and at == {"a": order[0], "b": order[1]}


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_a_supply_over_its_target_is_refused_at_its_worst_corner(order, spec):
    goal = {"idd_ua": 570.0, "noise_nv": 10.8, "gain_db": 90.0, "ugf_mhz": 11.0, "swing_vpp": 1.648}
    headroom = {role: 0.1 for role in ("in", "tail", "fold", "cas", "lcas", "load", "cm_load")}
    found = {"idd_ua": 560.0, "gain_db": 100.0, "gain_edge_db": 100.0, "bn_gain_db": 50.0, "bp_gain_db": 50.0,
             "ugf_mhz": 20.0, "swing_vpp": 2.0, "currents": {"input": 75e-6},
             "boosters": {key: {"headroom": headroom, "window": (10e6, 100e6, 30e6)} for key in ("n", "p")},
             "devices": {role: {"vds": 0.3, "vdsat": 0.1} for role in ("fold", "top")}}
    predictions = {order[0]: dict(found), order[1]: dict(found, idd_ua=571.0)}
    with pytest.raises(sizer.Infeasible, match=rf"supply current at {order[1]} at 571 uA against 570 uA") as err:
        sizer.check({}, spec, None, predictions, goal, {"input pair": order[0]})
    print(err.value)
    predictions[order[1]]["idd_ua"] = 570.0
    sizer.check({}, spec, None, predictions, goal, {"input pair": order[0]})


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_a_source_out_of_saturation_is_refused_at_its_corner(order, spec):
    goal = {"idd_ua": 570.0, "noise_nv": 10.8, "gain_db": 90.0, "ugf_mhz": 11.0, "swing_vpp": 1.648}
    found = {"idd_ua": 500.0, "gain_db": 100.0, "ugf_mhz": 20.0, "swing_vpp": 2.0, "currents": {"input": 75e-6}}
    saturated = {"fold": {"vds": 0.3, "vdsat": 0.1}, "top": {"vds": 0.3, "vdsat": 0.1}}
    predictions = {order[0]: dict(found, devices=saturated),
                   order[1]: dict(found, devices=dict(saturated, fold={"vds": 0.099, "vdsat": 0.1}))}
    with pytest.raises(sizer.Infeasible, match=rf"fold source -1 mV under its saturation voltage at {order[1]}"):
        sizer.check({}, spec, None, predictions, goal, {})


# Refusals of the main amplifier's gain, crossover and swing, each just past and just at its target


REFUSALS = [
    ("gain_db", 95.0, 0.01, r"^gain: 90\.0 dB at {corner} against 90 dB, with boosters of 60\.0 and 62\.0 dB$"),
    ("ugf_mhz", 12.0, 0.01, r"^loop crossover: 11\.0 MHz at {corner} in the transfer phase against 11\.0 MHz that "
                            r"settling needs$"),
    ("swing_vpp", 1.7, 1e-4, r"^swing: 1\.648 Vpp at {corner} against 1\.648 Vpp$"),
]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
@pytest.mark.parametrize("figure, other, past, message", REFUSALS, ids=[refusal[0] for refusal in REFUSALS])
def test_a_figure_under_its_target_is_refused_at_its_corner_and_one_at_it_passes(order, figure, other, past, message,
                                                                                 spec):
    predictions = {order[0]: prediction(**{figure: other}), order[1]: prediction(**{figure: GOAL[figure] - past})}
    with pytest.raises(sizer.Infeasible, match=message.format(corner=order[1])) as err:
        sizer.check({}, spec, None, predictions, GOAL, {})
    print(err.value)
    predictions[order[1]] = prediction(**{figure: GOAL[figure]})
    sizer.check({}, spec, None, predictions, GOAL, {})
    print(f"{figure} {GOAL[figure]:g} at {order[1]} passes")


@pytest.mark.parametrize("figure, low", [("gain_db", 80.0), ("ugf_mhz", 5.0), ("swing_vpp", 1.0)])
def test_the_declared_reading_does_not_bind_gain_crossover_or_swing(figure, low, spec):
    predictions = {"tt": prediction(), "ss_hot": prediction(), "ss_hot declared": prediction(**{figure: low})}
    sizer.check({}, spec, None, predictions, GOAL, {})
    print(f"{figure} of {low:g} in the declared reading passes")


# Whole runs


def test_the_committed_design_is_what_the_specification_sizes(tmp_path, capsys):
    print("sizing spec/ota.toml into a scratch folder")
    status = main(["size", str(SPEC.relative_to(ROOT)), "--design", str(tmp_path / "ota.toml"),
                   "--predicted", str(tmp_path / "predicted.csv")])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert out.index("targets:") < out.index("input pair:") < out.index("predicted figures")
    committed = (ROOT / "design" / "ota.toml").read_text()
    assert (tmp_path / "ota.toml").read_text() == committed, "design/ota.toml is stale: run make"
    assert committed.splitlines()[0] == "# Generated by reiterativesizer size from spec/ota.toml, do not edit"
    lines = (tmp_path / "predicted.csv").read_text().splitlines()
    assert lines[0] == ",".join(sizer.COLUMNS) and [line.split(",")[0] for line in lines[1:]] == list(corners.load())


def test_an_unreachable_noise_target_names_the_binding_equation_and_writes_nothing(tmp_path, capsys):
    path = edited(tmp_path, "noise = 0.08", "noise = 0.35")
    print("sizing for 7.8 nV/rtHz")
    status = main(["size", str(path), "--design", str(tmp_path / "ota.toml"),
                   "--predicted", str(tmp_path / "predicted.csv")])
    err = capsys.readouterr().err
    print(err)
    assert status == 1
    assert re.search(r"the noise target of 7\.80 nV/rtHz needs (about )?[\d.]+ uA in each input device at [\w ]+, "
                     r"which puts the supply current at [\w ]+ at (about )?\d+ uA against 570 uA", err)
    assert not (tmp_path / "ota.toml").exists() and not (tmp_path / "predicted.csv").exists()


@pytest.mark.parametrize("old, new, message", [
    ("noise = 0.08", "noise = 0.10\nspare = 1", "margin.spare: unknown key"),
    ("[clock]\n", "[clocks]\n", "clocks: unknown key"),
    ("vicm = 0.15\n", "", "conditions.vicm: missing key"),
    ("[input]\ngm_id = 16.0", "[input]\ngm_id = 45.0", "input.gm_id: 45.0 is out of range"),
    ("units = 20", "units = 22", "tail.units: 22 is not a multiple of 4"),
    ("units = 20", 'units = "20"', "tail.units: expected a number"),
    ("cmc_units = 1", "cmc_units = 1.5", "fold.cmc_units: expected a whole number"),
    ('kit = "sky130"', 'kit = "nokit"', "kit 'nokit' is not supported"),
    ("[fixed.device.start_load]\nmodel", "[fixed.device.start_load]\nshape = 1\nmodel", "start_load.shape: unknown key"),
])
def test_a_bad_specification_fails_naming_its_key(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(SpecError) as err:
        load_spec(path)
    print(err.value)
    assert message in str(err.value)


def test_a_garbled_or_missing_specification_fails(tmp_path, capsys):
    with pytest.raises(SpecError, match="not valid TOML"):
        load_spec(CASES / "spec_garbled.toml")
    with pytest.raises(SpecError, match="not found"):
        load_spec(tmp_path / "none.toml")
    assert main(["size", str(tmp_path / "none.toml")]) == 1
    print(capsys.readouterr().err)


def test_a_fixed_device_that_the_sizer_sizes_is_refused(tmp_path, capsys):
    path = edited(tmp_path, "[fixed.device.start_load]\n", "[fixed.device.input]\nmodel = \"pfet_01v8\"\nw = 5.0\n"
                  "l = 1.0\nnf = 8\n\n[fixed.device.start_load]\n")
    assert main(["size", str(path), "--design", str(tmp_path / "ota.toml")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "fixed: input is a role that the sizer sizes" in err and not (tmp_path / "ota.toml").exists()


def test_missing_tables_fail_with_the_command_that_makes_them(tmp_path):
    with pytest.raises(sizer.SizeError, match="make tables"):
        sizer.Context(tables_root=tmp_path)
    print("an empty table folder is refused")
