"""Constants, errors and targets of the sizer"""
import math
from pathlib import Path

from .. import corners, tables
from ..compare import PREDICTED_COLUMNS
from ..design import read_kit_file

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "design" / "ota.toml"
PREDICTED = ROOT / "build" / "ota" / "predicted.csv"
COLUMNS = PREDICTED_COLUMNS

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FINGER = tables.WIDTH

# Both readings of the resistors' temperature coefficient: as ngspice simulates it, and as the cards declare it
READINGS = (("simulated", False), ("declared", True))


class SizeError(Exception):
    pass


class Infeasible(SizeError):
    """A target that the design cannot meet; candidate holds the refused design's figures where it has them."""

    def __init__(self, message, candidate=None):
        super().__init__(message)
        self.candidate = candidate


def label(corner, reading):
    """A corner's name, with the reading after it unless it is the simulated one."""
    return corner if reading == "simulated" else f"{corner} {reading}"


def worst(figures, greatest=True):
    """The corner and figure of the greatest (or least) of figures by corner."""
    if not figures:
        raise SizeError("no corner to choose from")
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        raise SizeError(f"the figure at {broken[0]} is {figures[broken[0]]}, not a number")
    pick = max if greatest else min
    corner = pick(figures, key=lambda name: figures[name])
    return corner, figures[corner]


# Limits of the locked specification


def limits(path=corners.LIMITS):
    path = Path(path)
    raw = read_kit_file(path, "specification", SizeError)
    rows = {entry.get("name"): entry for entry in raw.get("spec", [])}
    wanted = {"noise": "max", "supply_current": "max", "swing": "min", "dc_gain": "min", "settling": "max"}
    found = {}
    for name, side in wanted.items():
        value = rows.get(name, {}).get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizeError(f"specification {path}: row {name} has no {side} limit")
        found[name] = float(value)
    return found


def targets(spec, limit):
    margin = spec["margin"]
    clock = spec["clock"]
    window = min(limit["settling"], 1e3 / (2 * clock["frequency_mhz"]) - clock["nonoverlap_ns"])
    if window <= 0:
        raise Infeasible(f"settling: the clock's phase of {1e3 / (2 * clock['frequency_mhz']):.1f} ns leaves no time "
                         f"after {clock['nonoverlap_ns']:g} ns of non-overlap")
    linear = spec["settling"]["linear_share"] * window * 1e-9
    return {
        "noise_nv": limit["noise"] * (1 - margin["noise"]),
        "idd_ua": limit["supply_current"] * (1 - margin["supply_current"]),
        "swing_vpp": limit["swing"] * (1 + margin["swing"]),
        "gain_db": limit["dc_gain"] + margin["dc_gain_db"],
        "ugf_mhz": math.log(1 / spec["settling"]["accuracy"]) / (2 * math.pi * linear) / 1e6,
        "settle_window_ns": window,
    }
