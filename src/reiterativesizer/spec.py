"""Sizing specification reader"""
import math
from pathlib import Path

from .design import CAPACITOR_MODELS, FET_MODELS, FREE_WIDTH_RESISTORS, RESISTOR_MODELS, DesignError, _element, read_kit_file


class SpecError(Exception):
    pass


XHIGH_MODELS = {model for model in RESISTOR_MODELS if model.startswith("res_xhigh_po_")}
# Partners of the reference's res_xhigh_po: resistors whose coefficient ngspice simulates
PARTNER_MODELS = RESISTOR_MODELS - XHIGH_MODELS


# Roles of a booster: gm/ID and L of its input pair, folding cascode, load cascode, common-mode sense pair and
# common-mode diode
BOOSTER = {
    "input_gm_id": (float, 3.0, 30.0),
    "input_l": (float, 0.15, 8.0),
    "cascode_gm_id": (float, 3.0, 30.0),
    "cascode_l": (float, 0.15, 8.0),
    "load_cascode_gm_id": (float, 3.0, 30.0),
    "load_cascode_l": (float, 0.35, 8.0),
    "sense_gm_id": (float, 3.0, 30.0),
    "sense_l": (float, 0.15, 8.0),
    "diode_gm_id": (float, 3.0, 30.0),
    "diode_l": (float, 0.35, 8.0),
}

# Every key of the specification file: kind, least and greatest value
SCHEMA = {
    "margin": {
        "noise": (float, 0.0, 0.5),
        "supply_current": (float, 0.0, 0.5),
        "swing": (float, 0.0, 0.5),
        "dc_gain_db": (float, 0.0, 40.0),
    },
    "network": {
        "c1_pf": (float, 0.1, 20.0),
        "c2_pf": (float, 0.1, 20.0),
        "cl_pf": (float, 0.0, 20.0),
    },
    "clock": {
        "frequency_mhz": (float, 0.01, 100.0),
        "nonoverlap_ns": (float, 0.0, 100.0),
    },
    "settling": {
        "linear_share": (float, 0.05, 1.0),
        "accuracy": (float, 1e-6, 0.1),
    },
    "conditions": {
        "vicm": (float, 0.0, 1.0),
        "vcm_ratio": (float, 0.2, 0.8),
    },
    "edge": {
        "vod": (float, 0.1, 2.0),
        "gain_db": (float, 40.0, 160.0),
        "margin_db": (float, 0.0, 20.0),
    },
    "booster": {
        "ugf_over_hold": (float, 0.05, 2.0),
        "ugf_under_pole": (float, 0.05, 1.0),
        "steered_share": (float, 0.05, 2.0),
        "comp_min_um": (float, 2.0, 100.0),
    },
    "booster_n": BOOSTER,
    "booster_p": BOOSTER,
    "reference": {
        "ratio": (int, 2, 64),
        "unit_fingers": (int, 1, 200),
        "l": (float, 0.15, 8.0),
        "pfet_unit_w": (float, 0.42, 100.0),
        "pfet_unit_l": (float, 0.15, 8.0),
        "nfet_unit_w": (float, 0.42, 100.0),
        "nfet_unit_l": (float, 0.15, 8.0),
        "xhigh": ("model", XHIGH_MODELS, None),
        "partners": ("models", PARTNER_MODELS, None),
        "partner_w": (float, 0.42, 20.0),
    },
    "degeneration": {
        "model": ("model", RESISTOR_MODELS - FREE_WIDTH_RESISTORS, None),
    },
    "input": {
        "gm_id": (float, 3.0, 30.0),
        "l": (float, 0.15, 8.0),
    },
    "tail": {
        "units": (int, 4, 400),
    },
    "fold": {
        "gm_id": (float, 3.0, 30.0),
        "l": (float, 0.15, 8.0),
        "margin_over_tail": (float, 0.0, 1.0),
        "cmc_units": (int, 1, 20),
        "stack_margin_mv": (float, 0.0, 300.0),
        "level_margin_mv": (float, 0.0, 300.0),
    },
    "top": {
        "gm_id": (float, 3.0, 30.0),
        "l": (float, 0.15, 8.0),
        "stack_margin_mv": (float, 0.0, 300.0),
    },
    "ncas": {
        "gm_id": (float, 3.0, 30.0),
        "l": (float, 0.15, 8.0),
        "stack_margin_mv": (float, 0.0, 300.0),
    },
    "pcas": {
        "gm_id": (float, 3.0, 30.0),
        "l": (float, 0.35, 8.0),
        "stack_margin_mv": (float, 0.0, 300.0),
    },
    "compensation": {
        "fold_pole_ratio": (float, 1.0, 20.0),
    },
    "converter": {
        "vref_v": (float, 0.1, 2.0),
        "steps": ("counts", 2, 4096),
        "bits": (int, 8, 24),
        "fine_bits": (int, 8, 24),
        "extended_bits": (int, 2, 20),
        "epsilon_lsb": (float, 0.0, 100.0),
        "inputs": (int, 3, 10001),
    },
}

FIXED = {
    "device": (FET_MODELS, (("w", float), ("l", float), ("nf", int))),
    "resistor": (RESISTOR_MODELS, (("l", float),)),
    "capacitor": (CAPACITOR_MODELS, (("w", float), ("l", float))),
}


def _model(where, raw, allowed):
    if not isinstance(raw, str) or raw not in allowed:
        raise SpecError(f"{where}: {raw!r} is not one of {', '.join(sorted(allowed))}")
    return raw


def _value(where, raw, kind, low, high):
    if kind == "model":
        return _model(where, raw, low)
    if kind == "models":
        if not isinstance(raw, list) or not raw:
            raise SpecError(f"{where}: expected a list of model names, got {raw!r}")
        if len(set(map(str, raw))) != len(raw):
            raise SpecError(f"{where}: a model is named twice in {raw!r}")
        return [_model(where, entry, low) for entry in raw]
    if kind == "counts":
        if not isinstance(raw, list) or not raw:
            raise SpecError(f"{where}: expected a list of whole numbers, got {raw!r}")
        values = [_value(where, entry, int, low, high) for entry in raw]
        if values != sorted(set(values)):
            raise SpecError(f"{where}: {raw!r} does not rise")
        return values
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise SpecError(f"{where}: expected a number, got {raw!r}")
    if kind is int and raw != int(raw):
        raise SpecError(f"{where}: expected a whole number, got {raw!r}")
    if not math.isfinite(raw) or not low <= raw <= high:
        raise SpecError(f"{where}: {raw!r} is out of range, {low:g} to {high:g}")
    return kind(raw)


def _fixed(raw):
    """Devices that the sizer copies unchanged, in the design file's own format."""
    if not isinstance(raw, dict):
        raise SpecError("fixed: expected a table of device, resistor and capacitor tables")
    elements = {}
    for section, entries in raw.items():
        if section not in FIXED:
            raise SpecError(f"fixed.{section}: unknown key, expected one of {', '.join(FIXED)}")
        if not isinstance(entries, dict):
            raise SpecError(f"fixed.{section}: expected a table")
        models, keys = FIXED[section]
        for name, entry in entries.items():
            if name in elements:
                raise SpecError(f"fixed.{section}.{name}: name used twice")
            allowed = {"model", *(key for key, _ in keys)} | ({"units", "w"} if section == "resistor" else set())
            unknown = sorted(set(entry) - allowed) if isinstance(entry, dict) else []
            if unknown:
                raise SpecError(f"fixed.{section}.{name}.{unknown[0]}: unknown key")
            try:
                elements[name] = dict(_element(f"fixed.{section}", name, entry, models, keys), kind=section)
            except DesignError as err:
                raise SpecError(str(err)) from None
            if section == "resistor":
                if elements[name]["model"] in FREE_WIDTH_RESISTORS:
                    elements[name]["w"] = _value(f"fixed.{section}.{name}.w", entry.get("w"), float, 0.42, 100.0)
                units = entry.get("units", 1)
                elements[name]["units"] = _value(f"fixed.{section}.{name}.units", units, int, 1, 1000)
    return elements


def load(path):
    """Read and check a sizing specification, every key named in its error."""
    path = Path(path)
    raw = read_kit_file(path, "specification file", SpecError)
    unknown = sorted(set(raw) - set(SCHEMA) - {"kit", "fixed"})
    if unknown:
        raise SpecError(f"{path}: {unknown[0]}: unknown key")
    spec = {"path": str(path)}
    for section, keys in SCHEMA.items():
        entry = raw.get(section)
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: {section}: missing table")
        extra = sorted(set(entry) - set(keys))
        if extra:
            raise SpecError(f"{path}: {section}.{extra[0]}: unknown key")
        spec[section] = {}
        for key, (kind, low, high) in keys.items():
            if key not in entry:
                raise SpecError(f"{path}: {section}.{key}: missing key")
            spec[section][key] = _value(f"{path}: {section}.{key}", entry[key], kind, low, high)
    if "fixed" not in raw:
        raise SpecError(f"{path}: fixed: missing table")
    spec["fixed"] = _fixed(raw["fixed"])

    # Every degenerated branch carries two reference units, so the input branch must be a whole number of them
    if spec["tail"]["units"] % 4:
        raise SpecError(f"{path}: tail.units: {spec['tail']['units']} is not a multiple of 4, so the input branch "
                        "is not a whole number of the bias diodes' current")
    return spec
