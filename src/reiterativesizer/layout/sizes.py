"""Device sizes from a design file"""

from dataclasses import dataclass

from reiterativesizer.design import DesignError, load
from reiterativesizer.tech import GRID

DRAWN = {"pfet_01v8": "pfet", "nfet_01v8": "nfet", "pfet_01v8_lvt": "pfet_lvt"}

# Widths of the res_high_po models in nm
RESISTOR_WIDTHS = {"res_high_po_1p41": 1410}


@dataclass(frozen=True)
class Resistor:
    name: str
    w: int  # nm
    l: int  # nm
    units: int


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: int  # finger width, nm
    l: int  # nm
    nf: int


def to_nm(value, where):
    nm = round(float(value) * 1000)
    if nm % GRID:
        raise DesignError(f"{where} = {value} um is off the {GRID} nm manufacturing grid")
    return nm


def read_device(elements, name):
    section = f"[device.{name}]"
    if name not in elements or elements[name]["kind"] != "device":
        raise DesignError(f"the design file has no {section} section")
    entry = elements[name]
    if entry["model"] not in DRAWN:
        raise DesignError(f"{section} model '{entry['model']}' cannot be drawn; known models: {', '.join(sorted(DRAWN))}")
    return Device(name, DRAWN[entry["model"]], to_nm(entry["w"], f"{section} w"), to_nm(entry["l"], f"{section} l"), entry["nf"])


def read_resistor(elements, name):
    section = f"[resistor.{name}]"
    if name not in elements or elements[name]["kind"] != "resistor":
        raise DesignError(f"the design file has no {section} section")
    entry = elements[name]
    if entry["model"] not in RESISTOR_WIDTHS:
        raise DesignError(f"{section} model '{entry['model']}' cannot be drawn; known models: {', '.join(sorted(RESISTOR_WIDTHS))}")
    return Resistor(name, RESISTOR_WIDTHS[entry["model"]], to_nm(entry["l"], f"{section} l"), entry["units"])


def read_design(path):
    """Input pair and tail sizes of ota_input, checked against what the generator can draw"""
    elements = load(path)["elements"]
    pair = read_device(elements, "input")
    tail = read_device(elements, "tail")

    # Each input device is split into four units of an even finger count, so units share their sources.
    if pair.nf % 8:
        raise DesignError(f"[device.input] nf = {pair.nf} must be a multiple of 8 (4 units per device, each an even number of fingers)")
    if tail.nf % 2:
        raise DesignError(f"[device.tail] nf = {tail.nf} must be even, so both row ends are sources")
    return pair, tail
