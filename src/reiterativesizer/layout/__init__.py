"""Layout generation for SKY130"""

from pathlib import Path

from reiterativesizer.layout.export import export
from reiterativesizer.layout.ota_input import CELL, PORTS, build_design
from reiterativesizer.layout.sizes import DesignError, read_design

__all__ = ["CELL", "PORTS", "DesignError", "build"]


def build(design_file, out_dir):
    """Draw ota_input from a design file and write OUT_DIR/ota_input.gds"""
    pair, tail = read_design(design_file)
    design, size = build_design(pair, tail)
    path = export(design, Path(out_dir) / f"{CELL}.gds", CELL)
    return path, size
