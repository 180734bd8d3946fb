"""Layout templates"""

import gdstk
import numpy as np
import pytest

from reiterativesizer.layout.templates import (
    RES_GAP,
    RES_PITCH,
    RES_WIDTH,
    MosGeometry,
    ResGeometry,
    load_templates,
    res_geometry,
    via_stack,
)
from reiterativesizer.tech import GRID, METALS, RULES

TEMPLATES = load_templates()

CASES = [
    ("nfet", {"w": 5000, "l": 4000, "nf": 4}),
    ("nfet", {"w": 5000, "l": 4000, "nf": 1, "tie": "both"}),
    ("nfet", {"w": 1000, "l": 150, "nf": 1, "tie": "both"}),
    ("pfet", {"w": 5000, "l": 1000, "nf": 2, "tie": "left"}),
    ("pfet_lvt", {"w": 5000, "l": 500, "nf": 4}),
    ("pfet_lvt", {"w": 1000, "l": 350, "nf": 1, "tie": "both"}),
    ("res_high_po", {"w": 1410, "l": 23120}),
    ("res_high_po", {"w": 1410, "l": 28350}),
    ("ptap_ring", {"width": 20000, "height": 10000}),
    ("via_m1_m2", {}),
    ("via_m2_m3", {}),
    ("via_m3_m4", {}),
]


def drawn(template, params, x=0):
    """(layer, [[x0, y0], [x1, y1]]) of every rectangle a template draws, shifted by x"""
    instance = TEMPLATES[template].generate(name="I0", params=params)
    shapes = []
    for element in instance.native_elements.values():
        if element.__class__.__name__ == "Rect":
            shapes.append((element.layer[0], np.sort(np.asarray(element.xy), axis=0) + [x, 0]))
    return shapes, instance.pins


def merged(shapes, layer):
    rectangles = [gdstk.rectangle(tuple(xy[0]), tuple(xy[1])) for name, xy in shapes if name == layer]
    return gdstk.boolean(rectangles, [], "or")


def inside(outer, inner):
    return bool(np.all(outer[0] <= inner[0]) and np.all(inner[1] <= outer[1]))


@pytest.mark.parametrize("template, params", CASES, ids=[f"{name}-{index}" for index, (name, _) in enumerate(CASES)])
def test_shapes_on_grid(template, params):
    shapes, _ = drawn(template, params)
    print(f"{template} {params}: {len(shapes)} rectangles")
    assert shapes
    off = [(layer, xy.tolist()) for layer, xy in shapes if np.any(xy % GRID)]
    assert not off, f"off the {GRID} nm grid: {off[:3]}"


def test_metal_order():
    print(f"metals: {METALS}")
    assert METALS == ("li", "met1", "met2", "met3", "met4")


def test_resistor_pins_and_body():
    geometry = ResGeometry(1410, 23120)
    shapes, pins = drawn("res_high_po", {"w": 1410, "l": 23120})
    body = np.array([[0, 0], [1410, 23120]])
    print(f"pins: {sorted(pins)}")
    assert sorted(pins) == ["end0", "end1"]
    for name, pin in pins.items():
        xy = np.sort(np.asarray(pin.xy), axis=0)
        print(f"{name} on {pin.layer[0]} from {xy[0].tolist()} to {xy[1].tolist()}")
        assert pin.layer[0] == "met1"
        assert any(layer == "met1" and inside(shape, xy) for layer, shape in shapes)
        assert xy[1][1] <= 0 + RULES.res_head_overlap or xy[0][1] >= 23120 - RULES.res_head_overlap
    assert np.asarray(pins["end0"].xy)[:, 1].max() < np.asarray(pins["end1"].xy)[:, 1].min()
    polyres = [shape for layer, shape in shapes if layer == "polyres"]
    print(f"POLYRES {[shape.tolist() for shape in polyres]}")
    assert len(polyres) == 1 and np.array_equal(polyres[0], body)
    for layer in ("poly", "rpm", "psdm", "npc"):
        print(f"checking that {layer} covers the body")
        assert any(name == layer and inside(shape, body) for name, shape in shapes)
    head = geometry.head
    poly = [shape for layer, shape in shapes if layer == "poly"][0]
    assert poly[0][1] == -head and poly[1][1] == 23120 + head


def test_resistor_geometry_matches_pins():
    heads = res_geometry(1410, 23120)
    _, pins = drawn("res_high_po", {"w": 1410, "l": 23120})
    for name in ("end0", "end1"):
        xy = np.sort(np.asarray(pins[name].xy), axis=0)
        center = xy.mean(axis=0)
        print(f"{name}: centre {heads[name]}, pad {heads['pad']}")
        assert abs(center[1] - heads[name][1]) <= GRID
        assert tuple(xy[1] - xy[0]) == tuple(heads["pad"])
        via_pad = (RULES.via_size + 2 * RULES.met1_enclose_via, RULES.via_size + 2 * RULES.met1_enclose_via_end)
        assert heads["pad"][0] >= via_pad[0] and heads["pad"][1] >= via_pad[1]


def test_resistor_bbox_covers_shapes():
    shapes, _ = drawn("res_high_po", {"w": 1410, "l": 28350})
    box = TEMPLATES["res_high_po"].bbox(params={"w": 1410, "l": 28350})
    print(f"bbox {box.tolist()}")
    for layer, xy in shapes:
        assert inside(box, xy), f"{layer} {xy.tolist()} sticks out of the bbox"


def test_resistor_pitch():
    print(f"RES_PITCH = {RES_PITCH} nm for w = {RES_WIDTH} nm")
    assert RES_PITCH == RES_WIDTH + RES_GAP
    assert res_geometry(RES_WIDTH, 23120)["pitch"] == RES_PITCH
    left, _ = drawn("res_high_po", {"w": RES_WIDTH, "l": 23120})
    right, _ = drawn("res_high_po", {"w": RES_WIDTH, "l": 23120}, x=RES_PITCH)
    print("checking that bodies and heads of neighbours stay apart")
    assert not gdstk.boolean(merged(left, "poly"), merged(right, "poly"), "and")
    for layer in ("rpm", "psdm", "npc"):
        pieces = merged(left + right, layer)
        print(f"{layer}: {len(pieces)} piece(s) for two neighbours")
        assert len(pieces) == 1


def test_lvt_covers_every_gate():
    params = {"w": 5000, "l": 500, "nf": 4}
    geometry = MosGeometry(params["w"], params["l"], params["nf"])
    shapes, _ = drawn("pfet_lvt", params)
    lvtn = [shape for layer, shape in shapes if layer == "lvtn"]
    assert len(lvtn) == 1
    grow = RULES.lvtn_enclose_gate
    for index in range(params["nf"]):
        left, right = geometry.gate_x(index)
        gate = np.array([[left - grow, -grow], [right + grow, geometry.w + grow]])
        print(f"gate {index}: LVTN over {gate.tolist()}")
        assert inside(lvtn[0], gate)
    plain, _ = drawn("pfet", params)
    assert not [layer for layer, _ in plain if layer == "lvtn"]


def test_lvt_rows_abutted_merge():
    params = {"w": 5000, "l": 500, "nf": 2}
    pitch = MosGeometry(5000, 500, 2).pitch
    left, _ = drawn("pfet_lvt", params)
    right, _ = drawn("pfet_lvt", dict(params, nf=1, tie="both"), x=2 * pitch)
    pieces = merged(left + right, "lvtn")
    print(f"LVTN of two abutted rows: {len(pieces)} piece(s)")
    assert len(pieces) == 1


@pytest.mark.parametrize("l", [150, 350, 4000])
def test_tie_both_joins_gate_and_stripes(l):
    shapes, pins = drawn("nfet", {"w": 1000, "l": l, "nf": 1, "tie": "both"})
    metal = merged(shapes, "met1")
    print(f"l = {l} nm: met1 in {len(metal)} piece(s)")
    assert len(metal) == 1
    for name in ("gate", "sd0", "sd1"):
        center = np.asarray(pins[name].xy).mean(axis=0)
        assert metal[0].contain(tuple(center)), f"{name} is not on the joined met1"


@pytest.mark.parametrize(
    "template, params",
    [
        ("nfet", {"w": 5000, "l": -500, "nf": 2}),
        ("nfet", {"w": 5003, "l": 500, "nf": 2}),
        ("nfet", {"w": 365, "l": 500, "nf": 2}),
        ("nfet", {"w": 5000, "l": 145, "nf": 2}),
        ("nfet", {"w": 5000, "l": 500, "nf": 0}),
        ("nfet", {"w": 5000, "l": 500, "nf": 2.5}),
        ("nfet", {"w": "5u", "l": 500, "nf": 2}),
        ("nfet", {"w": 5000, "l": 500, "nf": 1, "tie": "middle"}),
        ("pfet_lvt", {"w": 5000, "l": 345, "nf": 2}),
        ("res_high_po", {"w": 1410, "l": -23120}),
        ("res_high_po", {"w": 1412, "l": 23120}),
        ("res_high_po", {"w": 345, "l": 23120}),
        ("res_high_po", {"w": 1410, "l": 495}),
        ("res_high_po", {"w": float("nan"), "l": 23120}),
    ],
)
def test_garbled_params_refused(template, params):
    print(f"expecting {template} {params} to be refused")
    with pytest.raises(ValueError) as error:
        TEMPLATES[template].generate(name="I0", params=params)
    print(f"refused: {error.value}")


@pytest.mark.parametrize(
    "template, params",
    [
        ("nfet", {"w": 370, "l": 150, "nf": 1}),
        ("pfet_lvt", {"w": 5000, "l": 350, "nf": 2}),
        ("res_high_po", {"w": 350, "l": 500}),
    ],
)
def test_least_params_accepted(template, params):
    print(f"drawing {template} at its least sizes {params}")
    shapes, _ = drawn(template, params)
    assert shapes


def test_missing_param_refused():
    print("drawing a resistor without l")
    with pytest.raises(KeyError):
        TEMPLATES["res_high_po"].generate(name="I0", params={"w": 1410})


def test_via_stack_places_each_via_and_pads():
    placed, pads = [], []
    via_stack(lambda name, params, x, y: placed.append((name, x, y)), 1000, 2000, "met1", "met4", lambda *shape: pads.append(shape))
    print(f"placed {placed}, pads {pads}")
    assert placed == [("via_m1_m2", 1000, 2000), ("via_m2_m3", 1000, 2000), ("via_m3_m4", 1000, 2000)]
    assert [pad[0] for pad in pads] == ["met2", "met3"]
    for layer, x0, y0, x1, y1 in pads:
        assert (x1 - x0) * (y1 - y0) >= getattr(RULES, f"{layer}_area")
        assert (x0 + x1) // 2 == 1000 and (y0 + y1) // 2 == 2000


@pytest.mark.parametrize("bottom, top", [("met3", "met1"), ("met2", "met2"), ("li", "met2"), ("met1", "met5")])
def test_via_stack_refused(bottom, top):
    print(f"expecting a stack from {bottom} to {top} to be refused")
    with pytest.raises(ValueError):
        via_stack(lambda *args: None, 0, 0, bottom, top)


def test_via_m3_m4_enclosures():
    shapes, _ = drawn("via_m3_m4", {})
    by_layer = {layer: xy for layer, xy in shapes}
    cut = by_layer["via3"]
    print(f"via3 {cut.tolist()}, met3 {by_layer['met3'].tolist()}, met4 {by_layer['met4'].tolist()}")
    assert np.all(cut[1] - cut[0] == RULES.via3_size)
    met3 = np.concatenate([cut[0] - by_layer["met3"][0], by_layer["met3"][1] - cut[1]])
    met4 = np.concatenate([cut[0] - by_layer["met4"][0], by_layer["met4"][1] - cut[1]])
    assert met3.min() >= RULES.met3_enclose_via3 and met3.max() >= RULES.met3_enclose_via3_end
    assert met4.min() >= RULES.met4_enclose_via3
