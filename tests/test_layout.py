"""Layout generator for ota_input"""

import re
import subprocess
import tomllib
import sys
from pathlib import Path

import gdstk
import pytest

from reiterativesizer.layout import PORTS, DesignError, build
from reiterativesizer.tech import LAYERS, METALS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HAND = ROOT / "design" / "ota_hand.toml"


def metal_layers(purpose):
    return {LAYERS[metal][purpose]: metal for metal in METALS}


def read_top(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert len(tops) == 1, f"expected one top cell, found {[cell.name for cell in tops]}"
    return tops[0]


def covered(cell, layer, point):
    """True when a drawn shape on the layer contains the point"""
    shapes = [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == layer]
    return any(polygon.contain(point) for polygon in shapes)


@pytest.fixture(scope="module")
def hand_gds(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("gds")
    print(f"running the generator on {HAND.name}")
    result = subprocess.run(
        [sys.executable, "-m", "reiterativesizer.layout", str(HAND), str(out_dir), "--cell", "ota_input"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    return out_dir / "ota_input.gds"


def test_writes_top_cell(hand_gds):
    print(f"reading {hand_gds}")
    assert hand_gds.is_file()
    top = read_top(hand_gds)
    print(f"top cell {top.name}")
    assert top.name == "ota_input"


def test_ports_labelled_on_metal(hand_gds):
    top = read_top(hand_gds)
    label_layers = metal_layers("label")
    found = {}
    for label in top.get_labels():
        metal = label_layers.get((label.layer, label.texttype))
        if metal is not None:
            found[label.text] = (metal, label.origin)
    for port in PORTS:
        print(f"checking the label of {port}")
        assert port in found, f"port {port} has no label on a metal label layer"
        metal, origin = found[port]
        assert covered(top, LAYERS[metal]["drawing"], origin), f"label {port} is not over drawn {metal}"


def test_other_sizes_build(tmp_path):
    print("drawing the smaller case")
    path, (width, height) = build(CASES / "layout_small.toml", tmp_path)
    print(f"cell is {width / 1000} um x {height / 1000} um")
    assert read_top(path).name == "ota_input"


@pytest.mark.parametrize(
    "case, message",
    [
        ("layout_nf_not_multiple.toml", "nf = 6"),
        ("layout_no_tail.toml", "[device.tail]"),
        ("layout_nokit.toml", "'nokit' is not supported"),
    ],
)
def test_refused_design_files(case, message, tmp_path):
    print(f"expecting {case} to be refused")
    with pytest.raises(DesignError) as error:
        build(CASES / case, tmp_path)
    print(f"refused: {error.value}")
    assert message in str(error.value)
    assert not (tmp_path / "ota_input.gds").exists()


def test_command_reports_refusal(tmp_path):
    print("running the command on a design file without the tail")
    result = subprocess.run(
        [sys.executable, "-m", "reiterativesizer.layout", str(CASES / "layout_no_tail.toml"), str(tmp_path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no [device.tail] section" in result.stderr


def test_every_drawn_cell_is_extracted_with_r_and_c():
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    library = config["library"].get("parasitics")
    print(f"[library] parasitics = {library!r}")
    assert library == "rc"
    for cell in config.get("cell", []):
        print(f"[[cell]] {cell['name']}: parasitics = {cell.get('parasitics', library)!r}")
        assert cell.get("parasitics", library) == "rc"


def narrow_tail(tmp_path, w):
    text = (CASES / "layout_small.toml").read_text()
    narrow = re.sub(r"(\[device\.tail\][^\[]*?\nw = )[0-9.]+", rf"\g<1>{w}", text)
    assert narrow != text
    path = tmp_path / "narrow_tail.toml"
    path.write_text(narrow)
    return path


def test_a_tail_too_narrow_for_two_straps_is_refused(tmp_path):
    # At w = 1.045 um the straps would be under one met2 track wide; 1.05 um is the narrowest that fits
    with pytest.raises(DesignError) as error:
        build(narrow_tail(tmp_path, 1.045), tmp_path)
    print(f"refused: {error.value}")
    assert "too narrow for two straps" in str(error.value)
    assert not (tmp_path / "ota_input.gds").exists()


def test_the_narrowest_tail_with_two_straps_builds(tmp_path):
    path, (width, height) = build(narrow_tail(tmp_path, 1.05), tmp_path)
    print(f"cell is {width / 1000} um x {height / 1000} um")
    assert read_top(path).name == "ota_input"
