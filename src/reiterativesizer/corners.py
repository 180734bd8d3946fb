"""Process corners of the specification"""
from pathlib import Path

from .design import read_kit_file

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVES = {"typical", "high", "low"}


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


def model_header(corner, pdk_root):
    """Model includes of the combined sky130 library for one corner."""
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise CornerError(f"the sky130A combined models are not under {pdk_root}")
    process = corner["process"]
    rescap = f"res_{corner['res']}__cap_{corner['cap']}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{'nom' if corner['res'] == 'typical' else corner['res']}.spice",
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
        lines.append(f".include {lib / name}")
    lines.append(f".temp {corner['temp']:g}")
    lines.append(f".param vdd={corner['vdd']:g}")
    return "\n".join(lines) + "\n"
