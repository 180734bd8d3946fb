"""Supply strap of the folding array against a hand sum"""

import os
import re
import shutil
import subprocess

import pytest

from reiterativesizer import corners, sides
from reiterativesizer.layout import arrays, build_cell, ota_fold
from reiterativesizer.layout.sizes import read_resistor
from reiterativesizer.layout.templates import res_geometry
from reiterativesizer.design import load
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota.toml"

# Magic's sheet resistance of met2 in the kit's extraction style, ohm a square
MET2_OHM = 0.125
AGREEMENT = 0.05


def hand_spread(positions, currents, pitch, height, near, far):
    """Drop along the strap from the end at |x| = near to the end at |x| = far, both on the right half

    positions and currents are the resistors of the right half from the axis out; each strap segment between
    two resistors carries the current of every resistor beyond it.
    """
    drop = 0.0
    for index in range(len(positions) - 1):
        start, stop = positions[index], positions[index + 1]
        if near <= start and stop <= far:
            squares = (stop - start) / height
            drop += MET2_OHM * squares * sum(currents[index + 1:])
    return drop


def test_one_sides_strap_drop_agrees_with_the_hand_sum_at_tt(tmp_path):
    # Draw and extract ota_fold in a copy of the project's configuration
    project = tmp_path / "project"
    for folder in ("signoff", "netlist"):
        shutil.copytree(ROOT / folder, project / folder)
    print("drawing ota_fold")
    build_cell("ota_fold", DESIGN, project / "build" / "gds")
    print("extracting ota_fold with the sign-off")
    done = subprocess.run(["signoff", "extract", "signoff/ota.toml", "ota_fold"], cwd=project, capture_output=True,
                          text=True, timeout=600)
    print(done.stdout.strip(), done.stderr.strip())
    assert done.returncode == 0
    netlist = project / "build" / "extracted" / "ota_fold.spice"

    # Measure at tt
    header = tmp_path / "header.spice"
    header.write_text(corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"]))
    lines = sides.run("fold", header, netlist, tmp_path / "run", "tt")
    print(lines)
    spread = float(re.search(r"(?m)^side p main: .*spread (\S+) uV", lines)[1]) * 1e-6
    total = float(re.search(r"(?m)^pin vss: .*supply current: (\S+) uA", lines)[1]) * 1e-6

    # Sum the strap by hand: every resistor carries an equal share at this design (15 uA main and cmc)
    elements = load(DESIGN)["elements"]
    fold_res, foldc_res = read_resistor(elements, "fold_res"), read_resistor(elements, "foldc_res")
    order = arrays.resistor_order([("main", fold_res.units), ("cmc", foldc_res.units)])
    pitch = res_geometry(fold_res.w, fold_res.l)["pitch"]
    count = len(order)
    right = order[count // 2:]
    positions = [(index + 0.5) * pitch for index in range(len(right))]
    currents = [total / count] * len(right)
    far = max(abs((index - (count - 1) / 2) * pitch) for index, item in enumerate(order) if item == ("main", "p"))
    near = min(abs((index - (count - 1) / 2) * pitch) for index, item in enumerate(order) if item == ("main", "p"))
    hand = hand_spread(positions, currents, pitch, ota_fold.STRAP_HEIGHT, near, far)
    print(f"side p main: ends {near / 1000:.2f} to {far / 1000:.2f} um from the axis, {total * 1e6:.1f} uA in all; "
          f"simulated spread {spread * 1e6:.2f} uV, hand sum {hand * 1e6:.2f} uV")
    assert spread == pytest.approx(hand, rel=AGREEMENT)


def test_the_hand_sum_counts_each_segment_with_the_current_beyond_it():
    # Three resistors of 1 uA at 1, 2 and 3 um: 1 um segments of 1 square carry 2 uA, then 1 uA
    drop = hand_spread([1000, 2000, 3000], [1e-6] * 3, 1000, 1000, 1000, 3000)
    print(f"{drop * 1e6:.4f} uV")
    assert drop == pytest.approx(MET2_OHM * (2e-6 + 1e-6))
