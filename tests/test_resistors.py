"""Kit resistor cards, the reference pair and the printed current budget"""
import os
import re
from pathlib import Path

import pytest

from reiterativesizer import corners, resistors, sizer, spice
from reiterativesizer.design import load as load_design
from reiterativesizer.spec import SpecError, load as load_spec

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ["PDK_ROOT"]
LIBRARY = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined"
DESIGN = ROOT / "design" / "ota.toml"
SPEC = ROOT / "spec" / "ota.toml"
TEMPS = (-40.0, 27.0, 125.0)

# The cards' coefficients as the kit's models_resistors.spice declares them, typed here for the hand figures
XHIGH_BODY = (lambda sheet: -1.47e-3 - 5e-7 * sheet, 2.7e-6, 25.0)
XHIGH_HEAD = (-4.3e-4, -1.3e-5, 25.0)
HIGH_BODY = (0.514e-3, 1.22e-6, 30.0)


def poly(tc, temp):
    tc1, tc2, nominal = tc
    return 1 + tc1 * (temp - nominal) + tc2 * (temp - nominal) ** 2


def hand_xhigh(length, temp, declared, sheet=2000.0, head=1.0, width=5.73):
    """One res_xhigh_po at tt's polysilicon, from its card by hand."""
    body_width = width - 0.056
    heads = 2 * 188.2 / (body_width + 1.41) * head * poly(XHIGH_HEAD, temp)
    tc = (XHIGH_BODY[0](sheet), XHIGH_BODY[1], XHIGH_BODY[2])
    return heads + sheet * (length - 0.0592) / body_width * (poly(tc, temp) if declared else 1.0)


def hand_high(length, temp, sheet=325.0, head=1.0, width=1.41, dw=0.0):
    """One res_high_po from its card by hand, dw the polysilicon's growth in um; ngspice applies its coefficient in
    both readings."""
    body_width = width - 0.001 + dw
    return 345.8312 * head / (body_width + 0.1558) + sheet * (length + 0.247) / body_width * poly(HIGH_BODY, temp)


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


def hand_pair(design, temp, declared):
    ref, partner = design["elements"]["ref"], design["elements"]["ref_partner"]
    assert ref["model"] == "res_xhigh_po_5p73" and partner["model"] == "res_high_po_1p41", \
        "the hand figures are written for res_xhigh_po_5p73 and res_high_po_1p41"
    return hand_xhigh(ref["l"], temp, declared) / ref["units"] + hand_high(partner["l"], temp)


# The cards against the kit's formulas by hand and against ngspice


def test_the_cards_read_the_declared_coefficients():
    for name, sheet in (("tt", 2000.0), ("ss_hot", 2300.0), ("ff_cold", 1700.0)):
        corner = corners.get(name)
        xhigh = resistors.read_card(resistors.XHIGH, corner)
        high = resistors.read_card(resistors.HIGH, corner)
        print(f"{name}: res_xhigh_po body {xhigh['body_tc']}, head {xhigh['head_tc']}; res_high_po body "
              f"{high['body_tc']}, head {high['head_tc']}")
        assert xhigh["sheet"] == sheet
        assert xhigh["body_tc"] == pytest.approx((XHIGH_BODY[0](sheet), XHIGH_BODY[1], XHIGH_BODY[2]))
        assert xhigh["head_tc"] == pytest.approx(XHIGH_HEAD)
        assert high["body_tc"] == pytest.approx(HIGH_BODY) and high["head_tc"] == (0.0, 0.0, 27.0)


def pair_deck(design, temp):
    ref, partner = design["elements"]["ref"], design["elements"]["ref_partner"]
    units = "".join(f"XA{index} a m 0 sky130_fd_pr__{ref['model']} l={ref['l']:g} mult=1\n"
                    for index in range(ref["units"]))
    return (f"V1 a 0 0.1\n{units}XB m 0 0 sky130_fd_pr__{partner['model']} l={partner['l']:g} mult=1\n"
            f".control\nop\nlet pair_ohm = -0.1/i(v1)\nprint pair_ohm\n.endc\n.end\n")


def test_the_pair_reads_its_hand_resistance_in_ngspice_at_three_temperatures(design, tmp_path):
    tt = corners.get("tt")
    kit = sizer.passives(tt)
    for temp in TEMPS:
        corner = dict(tt, temp=temp)
        header = corners.model_header(corner, PDK_ROOT)
        log = spice.run(tmp_path / f"{temp:g}C", spice.deck(f"reference pair at tt, {temp:g} C", header, [],
                                                             pair_deck(design, temp)))
        simulated = spice.figures(log, ["pair_ohm"])["pair_ohm"]
        hand = hand_pair(design, temp, declared=False)
        tool = sum(resistors.element_ohms(sizer.card_for(kit, design["elements"][name]["model"]),
                                          design["elements"][name], temp=temp) for name in sizer.REFERENCE_PAIR)
        print(f"tt, {temp:g} C: pair {simulated:.1f} ohm in ngspice, {hand:.1f} by hand, {tool:.1f} by the tool; "
              f"with the declared coefficient {hand_pair(design, temp, True):.1f} by hand")
        assert simulated == pytest.approx(hand, rel=0.01)
        assert tool == pytest.approx(hand, rel=1e-6)


def test_the_pair_share_cancels_the_declared_change_by_hand(design):
    # The share of res_xhigh_po that makes the pair equal at -40 and 125 C, from the two cards by hand
    ref, partner = design["elements"]["ref"], design["elements"]["ref_partner"]
    x = [hand_xhigh(ref["l"], temp, True) / ref["units"] for temp in (-40.0, 27.0, 125.0)]
    p = [hand_high(partner["l"], temp) for temp in (-40.0, 27.0, 125.0)]
    rise_x, rise_p = (x[2] - x[0]) / x[1], (p[2] - p[0]) / p[1]
    share = rise_p / (rise_p - rise_x)
    drawn = x[1] / (x[1] + p[1])
    change = (x[2] + p[2] - x[0] - p[0]) / (x[1] + p[1])
    print(f"res_xhigh_po changes by {rise_x * 100:+.2f} %, res_high_po by {rise_p * 100:+.2f} % from -40 to 125 C; "
          f"share by hand {share * 100:.2f} %, drawn {drawn * 100:.2f} %; the pair changes by {change * 100:+.3f} %")
    assert rise_x < -0.3 and rise_p > 0.05
    # Lengths are drawn to 0.01 um, which moves the share by far less than 0.5 % of the pair
    assert drawn == pytest.approx(share, abs=0.005)
    assert abs(change) < 0.005


def test_the_share_moves_with_the_partners_coefficient():
    # n-diffusion rises about three times as fast as res_high_po, so it takes about twice the share of res_xhigh_po
    kit = sizer.passives(corners.get("tt"))
    spec = load_spec(SPEC)
    high = sizer.reference_pair(spec, kit, 6400.0, "res_high_po_1p41", -40.0, 125.0)[1]
    diffusion = sizer.reference_pair(spec, kit, 6400.0, "res_generic_nd", -40.0, 125.0)[1]
    print(f"share of res_xhigh_po: {high * 100:.1f} % with res_high_po_1p41, {diffusion * 100:.1f} % with "
          "res_generic_nd")
    assert 0.15 < high < 0.22 and 0.33 < diffusion < 0.42


# A card or model that is not there


def kit_copy(tmp_path, edit=None):
    """A PDK root of links to the kit, with one file of the library edited."""
    root = tmp_path / "pdk"
    library = root / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "rescap"):
        (library / folder).mkdir(parents=True)
        for path in (LIBRARY / folder).iterdir():
            (library / folder / path.name).symlink_to(path)
    if edit:
        name, old, new = edit
        target = library / name
        text = target.read_text()
        assert old in text, old
        target.unlink()
        target.write_text(text.replace(old, new))
    return root


def test_a_card_without_the_coefficient_fails_naming_it(tmp_path):
    root = kit_copy(tmp_path, ("continuous/models_resistors.spice",
                               "+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2", "+ tc2"))
    with pytest.raises(resistors.ResistorError) as err:
        resistors.read_card(resistors.HIGH, corners.get("tt"), root)
    print(err.value)
    assert "rbody_model of sky130_fd_pr__res_high_po declares no temperature coefficient tc1" in str(err.value)
    with pytest.raises(sizer.SizeError, match="rbody_model"):
        sizer.passives(corners.get("tt"), root)


def test_a_garbled_coefficient_fails_naming_it(tmp_path):
    root = kit_copy(tmp_path, ("continuous/models_resistors.spice", "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}",
                               "tc1 = {-1.47e-3-5e-7*sw_unknown_rs}"))
    with pytest.raises(resistors.ResistorError, match="names sw_unknown_rs, which has no value"):
        resistors.read_card(resistors.XHIGH, corners.get("tt"), root)


def test_a_partner_missing_from_the_kit_fails_naming_it(tmp_path):
    root = kit_copy(tmp_path, ("rescap/sky130_fd_pr__model__res.model.spice",
                               ".subckt sky130_fd_pr__res_high_po_1p41 ", ".subckt sky130_fd_pr__res_high_po_1p41_gone "))
    with pytest.raises(resistors.ResistorError) as err:
        resistors.check_model("res_high_po_1p41", root)
    print(err.value)
    assert "the kit defines no sky130_fd_pr__res_high_po_1p41" in str(err.value)
    resistors.check_model("res_high_po_5p73", root)


def test_the_sizer_refuses_a_partner_missing_from_the_kit(tmp_path, monkeypatch, capsys):
    root = kit_copy(tmp_path, ("rescap/sky130_fd_pr__model__res.model.spice",
                               ".subckt sky130_fd_pr__res_high_po_1p41 ", ".subckt sky130_fd_pr__res_high_po_1p41_gone "))
    context = sizer.Context(pdk_root=root)
    with pytest.raises(sizer.SizeError, match="the kit defines no sky130_fd_pr__res_high_po_1p41"):
        sizer.size(load_spec(SPEC), context, report=lambda text: None)


@pytest.mark.parametrize("model", ["res_high_po_7p00", "res_generic_xx", "", None])
def test_a_model_name_outside_the_families_fails(model):
    with pytest.raises(resistors.ResistorError) as err:
        resistors.family_of(model)
    print(err.value)


@pytest.mark.parametrize("old, new, message", [
    ('partners = ["res_high_po_1p41", "res_generic_nd"]', 'partners = ["res_xhigh_po_1p41"]',
     "reference.partners: 'res_xhigh_po_1p41' is not one of"),
    ('partners = ["res_high_po_1p41", "res_generic_nd"]', "partners = []", "expected a list of model names"),
    ('partners = ["res_high_po_1p41", "res_generic_nd"]', 'partners = ["res_generic_nd", "res_generic_nd"]',
     "named twice"),
    ('model = "res_high_po_1p41"', 'model = "res_generic_nd"', "degeneration.model: 'res_generic_nd' is not one of"),
    ('xhigh = "res_xhigh_po_5p73"', 'xhigh = "res_high_po_5p73"', "reference.xhigh: 'res_high_po_5p73' is not one of"),
])
def test_a_bad_resistor_choice_fails_naming_its_key(tmp_path, old, new, message):
    text = SPEC.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpecError) as err:
        load_spec(path)
    print(err.value)
    assert message in str(err.value)


# The printed budget against a hand sum


def test_the_printed_budget_is_the_hand_sum_of_the_branches_at_tt(design, context):
    spec = load_spec(SPEC)
    both = context.predict_both(design, spec)
    e = design["elements"]

    def units(name):
        return e[name]["nf"] * e[name]["w"] / e[name]["l"]

    reference = both["tt"]["reference_ua"]
    # Every pfet on vbp carries the reference current per unit of its diode; every nfet on vbn the booster
    # bias diode's share of ref_feed
    per_pfet = reference / units("pb_diode")
    per_nfet = per_pfet * units("ref_feed") / units("ref_diode")
    boosters = (per_pfet * units("vbnc_src") + per_nfet * (units("qref_sink") + units("vbpc_sink") + 2 * units("bn_fold")
                + 2 * units("bn_cm_tail") + units("bp_tail") + 2 * units("bp_load") + 2 * units("bp_cm_tail")))
    top = per_nfet * units("top_feed") * e["top"]["nf"] / e["top_diode"]["nf"]
    pfets = per_pfet * (2 * units("pb_diode") + units("tail") + units("ref_feed") + units("fold_feed")
                        + units("vbc_src") + units("vbnc_src"))
    nfets = per_nfet * (units("top_feed") + units("qref_sink") + units("vbpc_sink") + 2 * units("bn_fold")
                        + 2 * units("bn_cm_tail") + units("bp_tail") + 2 * units("bp_load") + 2 * units("bp_cm_tail"))
    leak = sizer.startup_leak(design, context.corners["tt"], context.tables["tt"]) * 1e6
    supply = pfets + nfets + 2 * top + leak
    goal = sizer.targets(spec, context.limits)
    lines = sizer.budget_lines(both, goal)
    line = next(line for line in lines if line.strip().startswith("tt "))
    print("\n".join(lines))
    print(f"by hand at tt: supply {supply:.1f} uA, boosters {boosters:.1f} uA, left {goal['idd_ua'] - supply + boosters:.1f} uA")
    found = re.search(r"supply\s+([\d.]+) uA, of which boosters\s+([\d.]+) uA; left for the boosters\s+([\d.]+) uA", line)
    assert found, line
    assert float(found[1]) == pytest.approx(supply, abs=0.1)
    assert float(found[2]) == pytest.approx(boosters, abs=0.1)
    assert float(found[3]) == pytest.approx(goal["idd_ua"] - supply + boosters, abs=0.1)


# The reference current at ss_hot in both readings: the balance by hand beside ngspice


def bias_deck(vdd):
    return (f"Vdd vdd 0 {vdd:g}\n"
            "xb vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd 0 ota_bias\n"
            ".control\nop\n"
            "let vgs_unit = v(xb.vbr)\nlet vgs_wide = v(xb.vbr) - v(xb.sr)\nlet drop = v(xb.sr)\n"
            "let ref_ua = @m.xb.xm2.msky130_fd_pr__nfet_01v8[id]*1e6\n"
            "print vgs_unit vgs_wide drop ref_ua\n.endc\n.end\n")


@pytest.mark.parametrize("declared", [False, True], ids=["simulated", "declared"])
def test_the_reference_current_at_ss_hot_is_the_balance_over_the_hand_pair(design, context, declared, tmp_path):
    corner = corners.get("ss_hot")
    header = corners.model_header(corner, PDK_ROOT, declared_tc_dir=tmp_path if declared else None)
    log = spice.run(tmp_path, spice.deck(f"ota_bias at ss_hot, {'declared' if declared else 'simulated'}", header,
                                         [ROOT / "netlist" / "ota.spice"], bias_deck(corner["vdd"])))
    found = spice.figures(log, ["vgs_unit", "vgs_wide", "drop", "ref_ua"])

    # The pair at ss_hot by hand: high sheet and head resistance, and ss polysilicon 5.5 nm wider on each side
    ref, partner = design["elements"]["ref"], design["elements"]["ref_partner"]
    xhigh = hand_xhigh(ref["l"], 125.0, declared, sheet=2300.0, head=1.125) / ref["units"]
    high = hand_high(partner["l"], 125.0, sheet=370.0, head=1.125, dw=2 * 5.5e-3)
    pair = xhigh + high
    balance = (found["vgs_unit"] - found["vgs_wide"]) / pair * 1e6
    tool = sizer.reference_current(design, corner, context.tables["ss_hot"], context.kit["ss_hot"], declared) * 1e6
    print(f"ss_hot {'declared' if declared else 'simulated'}: pair {pair:.1f} ohm by hand, "
          f"{found['drop'] / found['ref_ua'] * 1e6:.1f} ohm in ngspice; VGS {found['vgs_unit']:.4f} - "
          f"{found['vgs_wide']:.4f} V; reference {found['ref_ua']:.3f} uA in ngspice, {balance:.3f} uA by hand from "
          f"the balance, {tool:.3f} uA from the sizer's tables")
    assert balance == pytest.approx(found["ref_ua"], rel=0.01)
    assert tool == pytest.approx(found["ref_ua"], rel=0.03)


# Choosing the partner, and a partner that cannot cancel


@pytest.mark.parametrize("order", [("res_high_po_1p41", "res_generic_nd"), ("res_generic_nd", "res_high_po_1p41")])
def test_the_partner_with_the_least_worst_supply_is_chosen_in_either_order(order):
    sized = {order[0]: {"supply": ("ss_hot declared", 569.8)}, order[1]: {"supply": ("ss_hot declared", 569.9)}}
    print(f"{sized}: chosen {sizer.choose_partner(sized)}")
    assert sizer.choose_partner(sized) == order[0]


def test_a_partner_whose_coefficient_cannot_cancel_is_refused():
    kit = sizer.passives(corners.get("tt"))
    spec = load_spec(SPEC)
    card = dict(kit["cards"][resistors.HIGH], body_tc=(-0.514e-3, 1.22e-6, 30.0))
    falling = dict(kit, cards=dict(kit["cards"], res_high_po=card))
    with pytest.raises(sizer.Infeasible, match="res_high_po_1p41 changes by -[\\d.]+ % .* which cannot cancel") as err:
        sizer.reference_pair(spec, falling, 6400.0, "res_high_po_1p41", -40.0, 125.0)
    print(err.value)


# A partner whose kit cell takes any width


def test_an_n_diffusion_partner_is_rendered_with_its_width(design):
    from reiterativesizer.render import render_cell
    changed = dict(design, elements=dict(design["elements"], ref_partner={
        "model": "res_generic_nd", "w": 1.0, "l": 34.5, "units": 1, "kind": "resistor"}))
    lines = [line for line in render_cell(changed, "ota").splitlines() if line.startswith("XRT ")]
    print(lines)
    assert lines == ["XRT rm vss vss sky130_fd_pr__res_generic_nd w=1 l=34.5 mult=1"]


def test_an_n_diffusion_resistor_without_its_width_is_refused(tmp_path):
    from reiterativesizer.design import DesignError
    text = DESIGN.read_text()
    old = '[resistor.ref_partner]\nmodel = "res_high_po_1p41"\n'
    assert old in text
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, '[resistor.ref_partner]\nmodel = "res_generic_nd"\n'))
    with pytest.raises(DesignError, match="resistor.ref_partner: missing 'w'") as err:
        load_design(path)
    print(err.value)
    path.write_text(text.replace(old, '[resistor.ref_partner]\nmodel = "res_generic_nd"\nw = 1.0\n'))
    assert load_design(path)["elements"]["ref_partner"]["w"] == 1.0


def test_the_comparison_prints_each_candidate_with_its_ratios_and_status():
    def fake(share, ratios, supply, status):
        both = {"tt": {"reference_ua": 7.5}, "tt declared": {"reference_ua": 7.5}}
        for corner, (simulated, declared) in ratios.items():
            both |= {corner: {"reference_ua": 7.5 * simulated}, f"{corner} declared": {"reference_ua": 7.5 * declared}}
        elements = {"ref": {"units": 2, "model": "res_xhigh_po_5p73", "l": 6.5},
                    "ref_partner": {"model": "res_high_po_1p41", "l": 21.5}}
        return {"design": {"elements": elements, "reference_share": share}, "both": both, "status": status,
                "predictions": {"tt": both["tt"]}, "supply": ("ss_hot declared", supply),
                "noise_worst": ("ss_hot", 11.0)}

    compared = {"res_high_po_1p41": fake(0.182, {"ss_hot": (1.076, 1.122), "ff_cold": (1.007, 0.977)}, 569.8, "sized"),
                "res_generic_nd": fake(0.38, {"ss_hot": (1.078, 1.18), "ff_cold": (0.991, 0.931)}, 623.5, "refused")}
    text = sizer.format_partners(compared, {"idd_ua": 570.0, "noise_nv": 11.04}, "res_high_po_1p41")
    print(text)
    lines = text.splitlines()
    assert "1.076/1.122" in lines[2] and "1.007/0.977" in lines[2] and "569.8" in lines[2]
    assert lines[3].endswith("; chosen") and lines[5].endswith("; refused")
    assert "1.078/1.180" in lines[4] and "623.5" in lines[4]
