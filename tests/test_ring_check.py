"""Guard ring check of the input pair"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from reiterativesizer.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "ring_check.py"

# Two rows of a dummy, A B B A and a dummy, in um
ROWS = (0.0, -7.0)
GATES = (None, "inp", "inn", "inn", "inp", None)
TRACKS = {"inp": (3.3, 3.6), "inn": (4.0, 4.3)}
TRACK_SPAN = (-3.5, 13.5)

# Ring of tap 0.41 um wide around both rows, with a middle bar between them
TAP = 0.41
INNER = (-1.5, -7.6, 7.5, 4.8)
BAR = (-1.5, -1.5)
GAP_PLACES = {"top": 3.0, "bottom": 3.0, "left": 1.0, "right": -5.0, "bar": 3.0}
LEAST_GAP = 0.27


def layer(name, purpose="drawing"):
    number, datatype = LAYERS[name][purpose]
    return {"layer": number, "datatype": datatype}


def box(cell, name, x0, y0, x1, y1, purpose="drawing"):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **layer(name, purpose)))


def contact(cell, cut, x, y, size=0.17):
    box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_finger(cell, x, y0, net, vias):
    """One gate from x to x + 0.5 with its contact above the diffusion, up to its met2 track"""
    box(cell, "poly", x, y0 - 0.15, x + 0.5, y0 + 2.9)
    center = x + 0.25
    contact(cell, "licon", center, y0 + 2.685)
    box(cell, "li", center - 0.17, y0 + 2.52, center + 0.17, y0 + 2.85)
    if net is None:
        return
    contact(cell, "mcon", center, y0 + 2.685)
    low, high = TRACKS[net]
    box(cell, "met1", center - 0.15, y0 + 2.5, center + 0.15, y0 + high)
    if vias:
        contact(cell, "via", center, y0 + (low + high) / 2, 0.15)


def draw_row(cell, y0, vias=True):
    """Diffusion, gates and tracks of a row whose diffusion starts at y0"""
    box(cell, "diff", -0.25, y0, 6.25, y0 + 2.0)
    box(cell, "psdm", -0.375, y0 - 0.125, 6.375, y0 + 2.125)
    for index, net in enumerate(GATES):
        draw_finger(cell, index + 0.25, y0, net, vias)

    # Tie each dummy gate to its end stripe in li
    for stripe, finger in ((0.0, 0.5), (6.0, 5.5)):
        contact(cell, "licon", stripe, y0 + 1.085)
        box(cell, "li", min(stripe, finger) - 0.085, y0 + 0.9, max(stripe, finger) + 0.085, y0 + 2.85)

    # Draw the met2 tracks
    for low, high in TRACKS.values():
        box(cell, "met2", TRACK_SPAN[0], y0 + low, TRACK_SPAN[1], y0 + high)


def draw_labels(cell, y0, nets, purpose):
    """Labels of the tracks at their outer ends: on met2 as label or pin, or on met1 for a misplaced one"""
    metal, purpose = ("met1", "label") if purpose == "met1" else ("met2", purpose)
    for net in nets:
        low, high = TRACKS[net]
        x = TRACK_SPAN[0] + 0.3 if net == "inp" else TRACK_SPAN[1] - 0.3
        if purpose == "pin":
            box(cell, metal, x - 0.3, y0 + low, x + 0.3, y0 + high, "pin")
        number, datatype = LAYERS[metal][purpose]
        cell.add(gdstk.Label(net, (x, y0 + (low + high) / 2), layer=number, texttype=datatype))


def ring_sides(bottom_side):
    """Tap strips of the ring as name -> (x0, y0, x1, y1)"""
    left, bottom, right, top = INNER
    if bottom_side == "bar":
        bottom = BAR[1] + TAP
    sides = {
        "bottom": (left - TAP, bottom - TAP, right + TAP, bottom),
        "top": (left - TAP, top, right + TAP, top + TAP),
        "left": (left - TAP, bottom - TAP, left, top + TAP),
        "right": (right, bottom - TAP, right + TAP, top + TAP),
    }
    if bottom_side != "bar":
        sides["bar"] = (left, BAR[1], right, BAR[1] + TAP)
    return sides


def cut(strip, place, width):
    """A strip split in two by a gap of the given width centred on place"""
    x0, y0, x1, y1 = strip
    if x1 - x0 > y1 - y0:
        return [(x0, y0, place - width / 2, y1), (place + width / 2, y0, x1, y1)]
    return [(x0, y0, x1, place - width / 2), (x0, place + width / 2, x1, y1)]


def draw_ring(cell, kind, gap_side, gap_width, bottom_side):
    implant = "nsdm" if kind == "ntap" else "psdm"
    for name, strip in ring_sides(bottom_side).items():
        pieces = cut(strip, GAP_PLACES[name], gap_width) if name == gap_side else [strip]
        for x0, y0, x1, y1 in pieces:
            box(cell, "tap", x0, y0, x1, y1)
            box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def draw_pair(
    path,
    ring="ntap",
    gap_side=None,
    gap_width=LEAST_GAP,
    bottom_side="ring",
    stray=False,
    nets=("inp", "inn"),
    purpose="label",
    vias=True,
    nested=False,
):
    """Write a GDS with cell pair_test: two rows of the pair, their labels and, unless ring is None, their ring"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("pair_test")
    rows = library.new_cell("pair_rows") if nested else top
    for y0 in ROWS:
        draw_row(rows, y0, vias)
        draw_labels(rows, y0, nets, purpose)

    # Put a finger of inp on a diffusion of its own, right of the ring
    if stray:
        box(rows, "diff", 10.25, 0.0, 11.75, 2.0)
        box(rows, "psdm", 10.125, -0.125, 11.875, 2.125)
        draw_finger(rows, 10.75, 0.0, "inp", vias)

    # Draw the well and the ring
    box(top, "nwell", -2.3, -8.4, 12.5, 5.6)
    if ring is not None:
        draw_ring(top, ring, gap_side, gap_width, bottom_side)

    # Place the rows as a subcell, and the whole turned a quarter inside a holder cell
    if nested:
        top.add(gdstk.Reference(rows))
        holder = library.new_cell("pair_holder")
        holder.add(gdstk.Reference(top, origin=(40.0, -25.0), rotation=1.5707963267948966))
    library.write_gds(str(path))
    return path


def run_check(path, cell="pair_test"):
    """Run the check with the Python that has klayout; returns (exit code, last line)"""
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is unset, so the ring check cannot run"
    print(f"checking {cell} in {path}")
    result = subprocess.run([python, str(CHECK), str(path), cell], capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines[-1] if lines else ""


def test_closed_ring_passes(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "closed.gds"))
    assert code == 0
    assert line.startswith("ring check: pair_test: pass (12 gates inside a closed n-tap ring")


def test_labels_on_the_pin_layer_pass(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "pin.gds", purpose="pin"))
    assert (code, line.split(" (")[0]) == (0, "ring check: pair_test: pass")


def test_pair_in_a_turned_subcell_passes(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "nested.gds", nested=True), "pair_holder")
    assert code == 0
    assert line.startswith("ring check: pair_holder: pass (12 gates")


def test_gap_in_the_middle_bar_passes(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "bar.gds", gap_side="bar"))
    assert code == 0, line


@pytest.mark.parametrize(
    "side, width, first",
    [
        ("top", LEAST_GAP, "(0.250, 0.000;"),
        ("bottom", LEAST_GAP, "(0.250, -7.000;"),
        ("left", LEAST_GAP, "(0.250, 0.000;"),
        ("right", LEAST_GAP, "(0.250, -7.000;"),
        ("top", 0.005, "(0.250, 0.000;"),
    ],
)
def test_gap_in_a_side_fails(tmp_path, side, width, first):
    code, line = run_check(draw_pair(tmp_path / f"gap_{side}.gds", gap_side=side, gap_width=width))
    assert code == 1
    assert line.startswith(f"ring check: pair_test: the n-tap ring around the pair is open, a gap leaves 6 of 12 gates outside it (the first over {first}")


def test_p_tap_ring_fails(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "ptap.gds", ring="ptap"))
    assert code == 1
    assert line.startswith("ring check: pair_test: the ring around the pair is p-tap")


def test_ring_leaving_a_finger_out_fails(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "stray.gds", stray=True))
    assert code == 1
    assert "ring check: pair_test: the n-tap ring leaves 1 of 13 pair gates out (the first over (10.750, 0.000;" in line


def test_ring_leaving_a_row_out_fails(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "short.gds", bottom_side="bar"))
    assert code == 1
    assert "ring check: pair_test: the n-tap ring leaves 6 of 12 pair gates out" in line


def test_no_ring_fails(tmp_path):
    code, line = run_check(draw_pair(tmp_path / "bare.gds", ring=None))
    assert (code, line) == (1, "ring check: pair_test: no n-tap ring around the pair")


@pytest.mark.parametrize(
    "options, message",
    [
        ({"nets": ()}, "no met2 label inp"),
        ({"nets": ("inp",)}, "no met2 label inn"),
        ({"nets": ("inn",)}, "no met2 label inp"),
        ({"purpose": "met1"}, "no met2 label inp"),
        ({"vias": False}, "no pfet gate on inp"),
    ],
)
def test_no_pair_fails(tmp_path, options, message):
    code, line = run_check(draw_pair(tmp_path / "nopair.gds", **options))
    assert (code, line) == (1, f"ring check: pair_test: no pair found ({message})")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    code, line = run_check(path)
    assert (code, line) == (1, f"ring check: pair_test: no file {path}")


def test_missing_cell_fails(tmp_path):
    path = draw_pair(tmp_path / "closed.gds")
    code, line = run_check(path, "ota_core")
    assert (code, line) == (1, f"ring check: ota_core: no cell ota_core in {path}")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(draw_pair(tmp_path / "whole.gds").read_bytes()[:700])
    code, line = run_check(path)
    assert code == 1
    assert line.startswith(f"ring check: pair_test: cannot read {path} as GDS")


def test_drawn_ota_input_passes(tmp_path):
    print("drawing ota_input from design/ota.toml")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    drawn = subprocess.run(
        [sys.executable, "-m", "reiterativesizer.layout", str(ROOT / "design" / "ota.toml"), str(tmp_path), "--cell", "ota_input"],
        capture_output=True,
        text=True,
        cwd=ROOT,
        env=environment,
    )
    print(drawn.stdout, drawn.stderr)
    assert drawn.returncode == 0
    code, line = run_check(tmp_path / "ota_input.gds", "ota_input")
    assert code == 0
    assert line.startswith("ring check: ota_input: pass (")


def draw_two_rings(path, closed_row):
    """The pair with a ring of its own around each row, closed around one row and open in the outer side of the other"""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("pair_test")
    for y0 in ROWS:
        draw_row(top, y0)
        draw_labels(top, y0, ("inp", "inn"), "label")
    box(top, "nwell", -2.3, -8.4, 12.5, 5.6)
    left, right = INNER[0], INNER[2]
    for row, (bottom, inner_top) in enumerate(((-1.5 + TAP, INNER[3]), (INNER[1], -2.2))):
        strips = {
            "bottom": (left - TAP, bottom - TAP, right + TAP, bottom),
            "top": (left - TAP, inner_top, right + TAP, inner_top + TAP),
            "left": (left - TAP, bottom - TAP, left, inner_top + TAP),
            "right": (right, bottom - TAP, right + TAP, inner_top + TAP),
        }
        outer = "top" if row == 0 else "bottom"
        for name, strip in strips.items():
            pieces = cut(strip, 3.0, LEAST_GAP) if row != closed_row and name == outer else [strip]
            for x0, y0, x1, y1 in pieces:
                box(top, "tap", x0, y0, x1, y1)
                box(top, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("closed_row, first", [(0, "(0.250, -7.000;"), (1, "(0.250, 0.000;")])
def test_of_two_rings_the_one_holding_more_gates_is_reported(tmp_path, closed_row, first):
    # The closed ring holds one row and the open one none, in both places, so the message comes from the closed one
    code, line = run_check(draw_two_rings(tmp_path / f"two_{closed_row}.gds", closed_row))
    assert code == 1
    assert line.startswith(f"ring check: pair_test: the n-tap ring leaves 6 of 12 pair gates out (the first over {first}")
