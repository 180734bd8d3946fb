"""Layout generation for SKY130"""

from pathlib import Path

from reiterativesizer.layout import ota_core, ota_fold, ota_top
from reiterativesizer.layout.export import export
from reiterativesizer.layout.ota_input import CELL, PORTS, build_design
from reiterativesizer.layout.sizes import DesignError, read_design

__all__ = ["CELL", "CELLS", "PORTS", "DesignError", "build", "build_cell"]


def build(design_file, out_dir):
    """Draw ota_input from a design file and write OUT_DIR/ota_input.gds"""
    pair, tail = read_design(design_file)
    design, size = build_design(pair, tail)
    path = export(design, Path(out_dir) / f"{CELL}.gds", CELL)
    return path, size


def _fold(design_file):
    return ota_fold.build_design(*ota_fold.read_design(design_file))


def _top(design_file):
    return ota_top.build_design(*ota_top.read_design(design_file))


def _input(design_file):
    return build_design(*read_design(design_file))


def _core(design_file):
    return ota_core.build_design(ota_core.read_design(design_file))


# Every drawn cell with its ports and its generator
CELLS = {
    CELL: (PORTS, _input),
    ota_fold.CELL: (ota_fold.PORTS, _fold),
    ota_top.CELL: (ota_top.PORTS, _top),
    ota_core.CELL: (ota_core.PORTS, _core),
}


def build_cell(name, design_file, out_dir):
    """Draw one cell from a design file and write OUT_DIR/NAME.gds"""
    if name not in CELLS:
        raise DesignError(f"no generator draws {name}; known cells: {', '.join(CELLS)}")
    design, size, *subcells = CELLS[name][1](design_file)
    path = export(design, Path(out_dir) / f"{name}.gds", name, *subcells)
    return path, size
