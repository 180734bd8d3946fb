"""Process corners of the specification and crossings"""
import re
from pathlib import Path

from . import resistors
from .design import read_kit_file

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVES = {"typical", "high", "low"}

# Crossings of the ranges, run outside the sign-off
CROSSINGS = {
    # The plan leaves supply and temperature open. ss_hot's 1.62 V and 125 C are kept, because low R
    # there gives the slow devices the most bias current and the degenerated sources the most noise.
    "ss_low": {"process": "ss", "vdd": 1.62, "temp": 125.0, "res": "low", "cap": "low"},
    # The plan leaves supply and temperature open. ff_cold's 1.98 V and -40 C are kept, because the
    # declared coefficient makes high R highest there, which leaves the fast devices the least current.
    "ff_high": {"process": "ff", "vdd": 1.98, "temp": -40.0, "res": "high", "cap": "high"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"},
    # The plan leaves the passives open. Low R and C are taken, so the most bias current meets the least headroom.
    "ff_hot_1v62": {"process": "ff", "vdd": 1.62, "temp": 125.0, "res": "low", "cap": "low"},
    "ff_low_hot": {"process": "ff", "vdd": 1.98, "temp": 125.0, "res": "low", "cap": "low"},
}

# Sheet resistance of the res_xhigh_po body, which the declared coefficient scales
SHEET_NAME = "sw_sky130_fd_pr__res_xhigh_po_rs"
SHEET_LINE = re.compile(rf"^\.param\s+{SHEET_NAME}\s*=\s*\{{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}}(.*)$")


class CornerError(Exception):
    pass


def load(limits=LIMITS):
    """Corners of the locked specification, by name."""
    path = Path(limits)
    spec = read_kit_file(path, "specification", CornerError)
    corners = {}
    for entry in spec.get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError) as err:
            raise CornerError(f"specification {path}: corner {entry!r} is incomplete") from err
        res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
        if process not in PROCESSES or res not in PASSIVES or cap not in PASSIVES:
            raise CornerError(f"specification {path}: corner {name} has an unknown process or passive corner")
        corners[name] = {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}
    if not corners:
        raise CornerError(f"specification {path} names no corner")
    return corners


def get(name, limits=LIMITS):
    corners = load(limits)
    if name not in corners:
        raise CornerError(f"corner {name!r} is not in the specification, which has {', '.join(corners)}")
    return corners[name]


def case(name, limits=LIMITS):
    """A corner of the specification or a crossing, by name."""
    spec = load(limits)
    if name in spec:
        return dict(spec[name])
    if name in CROSSINGS:
        return {"name": name, **CROSSINGS[name]}
    raise CornerError(f"{name!r} is neither a corner of the specification ({', '.join(spec)}) "
                      f"nor a crossing ({', '.join(CROSSINGS)})")


def sheet_scale(sheet, temp, pdk_root=None):
    """The card's resistance factor of the res_xhigh_po body at temp against its nominal temperature, with the
    coefficient that the kit's card declares at this sheet resistance."""
    try:
        return resistors.factor(resistors.body_coefficient(resistors.XHIGH, sheet, pdk_root), temp)
    except resistors.ResistorError as err:
        raise CornerError(str(err)) from None


def _models(pdk_root):
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise CornerError(f"the sky130A combined models are not under {pdk_root}")
    return lib


def _resistor_file(corner):
    return f"continuous/parameters_res_{'nom' if corner['res'] == 'typical' else corner['res']}.spice"


def declared_resistors(corner, pdk_root, folder):
    """Write the corner's resistor parameters with the res_xhigh_po sheet resistance scaled by the declared coefficient."""
    source = _models(pdk_root) / _resistor_file(corner)
    if not source.is_file():
        raise CornerError(f"model file missing: {source}")
    lines = source.read_text().splitlines()
    where = [index for index, line in enumerate(lines) if re.match(rf"\s*\.param\s+{SHEET_NAME}\b", line)]
    if len(where) != 1:
        raise CornerError(f"{source} has {len(where)} lines of {SHEET_NAME}, not one")
    unrecognised = f"unrecognised sheet resistance line in {source}: {lines[where[0]].strip()}"
    found = SHEET_LINE.match(lines[where[0]].strip())
    if found is None:
        raise CornerError(unrecognised)

    # Take the sheet value at corner_factor = 1, as every header sets it
    try:
        base, step = float(found[1]), float(found[2])
    except ValueError:
        raise CornerError(unrecognised) from None
    sheet = base + step
    scale = sheet_scale(sheet, corner["temp"], pdk_root)

    # Scale the whole line, the Monte Carlo term included
    rest = found[3].strip()
    if rest and not rest.startswith("+"):
        raise CornerError(unrecognised)
    rest = f" + {scale!r}*({rest[1:].strip()})" if rest else ""
    lines[where[0]] = f".param {SHEET_NAME} = {{{scale!r}*({found[1]}+corner_factor*{found[2]})}}{rest}"

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{source.stem}_{corner['temp']:g}C.spice"
    title = (f"* {source.name} with the res_xhigh_po sheet resistance of {sheet:g} ohm scaled by {scale:.6f} "
             f"for {corner['temp']:g} C, written by reiterativesizer.corners")
    target.write_text("\n".join([title] + lines) + "\n")
    return target


def model_header(corner, pdk_root, declared_tc_dir=None):
    """Model includes of the combined sky130 library for one corner, optionally with the declared resistor coefficient."""
    lib = _models(pdk_root)
    process = corner["process"]
    rescap = f"res_{corner['res']}__cap_{corner['cap']}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        _resistor_file(corner),
        f"continuous/parameters_cap_{'nom' if corner['cap'] == 'typical' else corner['cap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for name in files:
        if not (lib / name).is_file():
            raise CornerError(f"model file missing: {lib / name}")
        if declared_tc_dir is not None and name == _resistor_file(corner):
            lines.append(f".include {declared_resistors(corner, pdk_root, declared_tc_dir).resolve()}")
        else:
            lines.append(f".include {lib / name}")
    lines.append(f".temp {corner['temp']:g}")
    lines.append(f".param vdd={corner['vdd']:g}")
    return "\n".join(lines) + "\n"
