"""Design file reader"""
import tomllib
from pathlib import Path

KIT = "sky130"
FET_MODELS = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"}
RESISTOR_MODELS = ({f"res_{family}_{w}" for family in ("xhigh_po", "high_po")
                    for w in ("0p35", "0p69", "1p41", "2p85", "5p73")} | {"res_generic_nd"})
# Resistors whose kit cell takes any width, which the element then gives as w
FREE_WIDTH_RESISTORS = {"res_generic_nd"}
CAPACITOR_MODELS = {"cap_mim_m3_1"}


class DesignError(Exception):
    pass


def _positive(where, entry, key, kind=float):
    if key not in entry:
        raise DesignError(f"{where}: missing '{key}'")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key}: expected a number, got {value!r}")
    if kind is int and value != int(value):
        raise DesignError(f"{where}.{key}: expected a whole number, got {value!r}")
    if value <= 0:
        raise DesignError(f"{where}.{key}: must be positive, got {value!r}")
    return kind(value)


def _element(section, name, entry, models, keys):
    if not isinstance(entry, dict):
        raise DesignError(f"{section}.{name}: expected a table")
    model = entry.get("model")
    if model not in models:
        raise DesignError(f"{section}.{name}: model {model!r} is not one of {sorted(models)}")
    out = dict(entry)
    for key, kind in keys:
        out[key] = _positive(f"{section}.{name}", entry, key, kind)
    return out


def read_kit_file(path, what, error):
    """A TOML file of this kit, or the given error naming what it is."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} not found: {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise error(f"{what} {path} is not valid TOML: {err}") from err
    if raw.get("kit") != KIT:
        raise error(f"{what} {path}: kit {raw.get('kit')!r} is not supported, only {KIT!r}")
    return raw


def load(path):
    """Read and check a design file, returning a dict of conditions and elements."""
    path = Path(path)
    raw = read_kit_file(path, "design file", DesignError)

    conditions = raw.get("conditions")
    if not isinstance(conditions, dict):
        raise DesignError(f"design file {path}: missing [conditions]")
    for key in ("vicm", "vcm_ratio"):
        _positive("conditions", conditions, key)

    elements = {}
    groups = (
        ("device", FET_MODELS, (("w", float), ("l", float), ("nf", int))),
        ("resistor", RESISTOR_MODELS, (("l", float),)),
        ("capacitor", CAPACITOR_MODELS, (("w", float), ("l", float))),
    )
    for section, models, keys in groups:
        for name, entry in raw.get(section, {}).items():
            if name in elements:
                raise DesignError(f"{section}.{name}: name used twice")
            elements[name] = _element(section, name, entry, models, keys)
            elements[name]["kind"] = section
            if section == "resistor":
                if elements[name]["model"] in FREE_WIDTH_RESISTORS:
                    elements[name]["w"] = _positive(f"{section}.{name}", entry, "w")
                # Parallel units of one drawn resistor
                units = entry.get("units", 1)
                elements[name]["units"] = _positive(f"{section}.{name}", {"units": units}, "units", int)

    return {"path": str(path), "kit": KIT, "conditions": conditions, "elements": elements}
