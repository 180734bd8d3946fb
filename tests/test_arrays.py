"""Generators of the folding and top arrays"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from reiterativesizer.layout import CELLS, DesignError, arrays, build_cell
from reiterativesizer.layout.arrays import ROW_LIMIT, Group, split_rows
from reiterativesizer.tech import GRID, LAYERS, METALS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "ota.toml"
ARRAYS = ("ota_fold", "ota_top")
DRAWN = ARRAYS + ("ota_core",)


def with_value(tmp_path, section, key, value):
    """A copy of the signed-off design with one key of one section changed"""
    text = DESIGN.read_text()
    changed, count = re.subn(rf"(\[{re.escape(section)}\][^\[]*?\n{key} = )[^\n]+", rf"\g<1>{value}", text)
    assert count == 1, f"{section}.{key} not found"
    path = tmp_path / "design.toml"
    path.write_text(changed)
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    cells = {}
    for name in DRAWN:
        print(f"drawing {name} from {DESIGN.name}")
        path, size = build_cell(name, DESIGN, folder)
        print(f"{name}: {size[0] / 1000:.2f} um x {size[1] / 1000:.2f} um")
        library = gdstk.read_gds(str(path), unit=1e-9)
        (top,) = library.top_level()
        assert top.name == name
        cells[name] = top
    return cells


@pytest.mark.parametrize("name", DRAWN)
def test_every_shape_snaps_to_the_grid(drawn, name):
    points = [point for polygon in drawn[name].get_polygons() for point in polygon.points]
    print(f"{name}: {len(points)} vertices")
    off = [point for point in points if any(abs(value - round(value)) > 1e-6 or round(value) % GRID for value in point)]
    assert off == []


@pytest.mark.parametrize("name", DRAWN)
def test_every_port_is_labelled_on_drawn_metal(drawn, name):
    cell = drawn[name]
    labels = {(LAYERS[metal]["label"]): metal for metal in METALS}
    found = {}
    for label in cell.get_labels():
        metal = labels.get((label.layer, label.texttype))
        if metal:
            found.setdefault(label.text, []).append((metal, label.origin))
    for port in CELLS[name][0]:
        print(f"{name}: port {port} at {found.get(port)}")
        assert port in found
        for metal, origin in found[port]:
            layer = LAYERS[metal]["drawing"]
            assert any(polygon.contain(origin) for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]))


def boxes(cell, layer):
    number, datatype = LAYERS[layer]["drawing"]
    return {tuple(map(round, (*polygon.bounding_box()[0], *polygon.bounding_box()[1])))
            for polygon in cell.get_polygons(layer=number, datatype=datatype)}


@pytest.mark.parametrize("name", ARRAYS)
def test_the_devices_are_mirrored_about_the_axis(drawn, name):
    for layer in ("diff", "poly", "licon", "rpm", "polyres", "tap", "nwell"):
        shapes = boxes(drawn[name], layer)
        mirrored = {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in shapes}
        print(f"{name} {layer}: {len(shapes)} shapes, {len(shapes - mirrored)} without a mirror image")
        assert shapes == mirrored


@pytest.mark.parametrize("name", ARRAYS)
def test_each_half_holds_as_much_wiring_as_the_other(drawn, name):
    # The two sides' tracks swap heights from row to row, so the wiring is mirrored with the sides swapped
    # rather than shape for shape
    for layer in ("met1", "met2", "met3", "via", "via2"):
        shapes = boxes(drawn[name], layer)
        left = sorted((x1 - x0, y1 - y0) for x0, y0, x1, y1 in shapes if x0 + x1 < 0)
        right = sorted((x1 - x0, y1 - y0) for x0, y0, x1, y1 in shapes if x0 + x1 > 0)
        print(f"{name} {layer}: {len(left)} shapes left of the axis, {len(right)} right of it")
        assert len(left) == len(right)


def test_the_rows_interleave_both_sides_in_every_half():
    islands = arrays.half_islands(15, "p")
    row = arrays.mirrored(islands)
    print([(island.side, island.nf) for island in row])
    assert sum(island.nf for island in row if island.side == "p") == 15
    assert sum(island.nf for island in row if island.side == "n") == 15
    assert {island.side for island in row[:len(islands)]} == {"p", "n"}


def group(nf, l=4000):
    return Group("[device.fold]", "nfet", 5000, l, nf, {"p": "sfp", "n": "sfn"}, {"p": "fp", "n": "fn"},
                 {"p": "vbnf", "n": "vbnf"})


def test_a_finger_count_splits_into_the_shortest_rows_under_the_limit():
    print("150 fingers of 4 um a side")
    assert split_rows(group(150)) == (10, 15)


@pytest.mark.parametrize("nf", [151, 17 * 13])
def test_a_count_with_no_equal_rows_under_the_limit_is_refused(nf):
    with pytest.raises(DesignError, match=rf"\[device.fold\] nf = {nf} cannot be split") as caught:
        split_rows(group(nf))
    print(caught.value)


def test_a_row_just_over_the_limit_is_refused_and_one_just_under_it_is_drawn():
    pitch = 4000 + 370
    for nf, fits in ((15, True), (16, False)):
        limit = 2 * 15 * pitch + 2 * 2 * arrays.ISLAND_GAP
        print(f"{nf} fingers in one row against {limit} nm")
        if fits:
            assert split_rows(group(nf), limit=limit, rows_max=1) == (1, 15)
        else:
            with pytest.raises(DesignError):
                split_rows(group(nf), limit=limit, rows_max=1)


@pytest.mark.parametrize("count, fits", [(45, True), (46, False)])
def test_a_resistor_array_wider_than_a_row_is_refused(count, fits):
    pitch = 1620
    print(f"{count} resistors a side at {pitch} nm against {ROW_LIMIT} nm")
    if fits:
        arrays.check_resistors("[resistor.fold_res]", count, pitch)
    else:
        with pytest.raises(DesignError, match=r"\[resistor.fold_res\] units = 46"):
            arrays.check_resistors("[resistor.fold_res]", count, pitch)


@pytest.mark.parametrize("name, section, key, value, words", [
    ("ota_fold", "device.fold", "nf", "151", "[device.fold] nf = 151"),
    ("ota_fold", "device.foldc", "l", "2.0", "[device.foldc] must have the w and l of [device.fold]"),
    ("ota_fold", "resistor.foldc_res", "l", "20.0", "[resistor.foldc_res] must have the model and l"),
    ("ota_fold", "device.ncas", "model", '"pfet_01v8"', "[device.ncas] model must be nfet_01v8"),
    ("ota_fold", "resistor.fold_res", "units", "50", "[resistor.fold_res] with [resistor.foldc_res] units = 51"),
    ("ota_top", "device.top", "nf", "139", "[device.top] nf = 139"),
    ("ota_top", "resistor.top_res", "model", '"res_xhigh_po_5p73"', "[resistor.top_res] model 'res_xhigh_po_5p73'"),
])
def test_a_design_the_array_cannot_hold_is_refused_naming_its_key(tmp_path, name, section, key, value, words):
    path = with_value(tmp_path, section, key, value)
    print(f"{name} with {section}.{key} = {value}")
    with pytest.raises(DesignError) as caught:
        build_cell(name, path, tmp_path)
    print(caught.value)
    assert words in str(caught.value)
    assert not (tmp_path / f"{name}.gds").exists()


@pytest.mark.parametrize("name", ARRAYS)
@pytest.mark.parametrize("case", ["design_garbled.toml", "missing.toml"])
def test_a_missing_or_garbled_design_file_is_refused(tmp_path, name, case):
    print(f"{name} from {case}")
    with pytest.raises(DesignError) as caught:
        build_cell(name, CASES / case, tmp_path)
    print(caught.value)


def test_the_command_names_the_cell_it_refuses(tmp_path):
    path = with_value(tmp_path, "device.top", "nf", "139")
    result = subprocess.run([sys.executable, "-m", "reiterativesizer.layout", str(path), str(tmp_path), "--cell", "ota_top"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "error: ota_top: [device.top] nf = 139" in result.stderr


def test_the_core_places_its_three_cells_on_one_axis(drawn):
    core = drawn["ota_core"]
    children = {reference.cell.name: reference.origin for reference in core.references}
    print(children)
    assert set(children) == {"ota_input", "ota_fold", "ota_top"}
    assert all(abs(x) < 1e-9 for x, _ in children.values())
    assert children["ota_fold"][1] < children["ota_input"][1] < children["ota_top"][1]


def test_a_core_whose_input_stage_leaves_no_room_for_the_folding_nets_is_refused(tmp_path):
    path = with_value(tmp_path, "device.input", "nf", "104")
    print("ota_core with [device.input] nf = 104")
    with pytest.raises(DesignError, match="no room beside it") as caught:
        build_cell("ota_core", path, tmp_path)
    print(caught.value)
