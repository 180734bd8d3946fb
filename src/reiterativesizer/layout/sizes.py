"""Device sizes from a design file"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from reiterativesizer.tech import GRID, KIT

MODELS = {"pfet_01v8": "pfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class DesignError(ValueError):
    pass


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


def read_device(table, name):
    section = f"[device.{name}]"
    if name not in table:
        raise DesignError(f"the design file has no {section} section")
    entry = table[name]
    for key in ("model", "w", "l", "nf"):
        if key not in entry:
            raise DesignError(f"{section} has no '{key}'")
    model = str(entry["model"])
    if model not in MODELS:
        raise DesignError(f"{section} model '{model}' cannot be drawn; known models: {', '.join(sorted(MODELS))}")
    nf = entry["nf"]
    if not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{section} nf must be a positive integer, not {nf!r}")
    return Device(name, MODELS[model], to_nm(entry["w"], f"{section} w"), to_nm(entry["l"], f"{section} l"), nf)


def read_design(path):
    """Input pair and tail sizes of ota_input, checked against what the generator can draw"""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"design file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None

    kit = data.get("kit")
    if kit != KIT:
        raise DesignError(f"kit {kit!r} is not supported, the layout generator draws only {KIT!r}")

    devices = data.get("device", {})
    pair = read_device(devices, "input")
    tail = read_device(devices, "tail")

    # Each input device is split into four units of an even finger count, so units share their sources.
    if pair.nf % 8:
        raise DesignError(f"[device.input] nf = {pair.nf} must be a multiple of 8 (4 units per device, each an even number of fingers)")
    if tail.nf % 2:
        raise DesignError(f"[device.tail] nf = {tail.nf} must be even, so both row ends are sources")
    return pair, tail
