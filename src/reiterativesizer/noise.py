"""Noise breakdown by device and hand formula"""
import csv
import math
import os
import re
from pathlib import Path

import numpy as np

from . import corners, spice
from .compare import CompareError, read_predicted
from .smallsignal import SmallSignalError, degeneration, parallel
from .tables import DEVICES, TABLES, TableError, load, read_raw

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "noise.sp"
RAW = "noise.raw"
OP_RAW = "op.raw"

# Read-out points by column suffix, in Hz and as printed, the first one ranks the devices
POINTS = (("100k", 1e5, "100 kHz"), ("10", 10.0, "10 Hz"))
SUM_TOLERANCE = 0.01

KINDS = {"m": "mosfet", "r": "resistor", "d": "diode"}
COLUMNS = ("share", "thermal", "flicker")

# The trailing 1 asks for one summary point over the whole sweep, which keeps each device's spectra in noise1
NOISE_LINES = ("noise v(outp,outn) vac dec 10 10 100e3 1", "setplot noise1", f"write {RAW}")

# ngspice names a device's spectrum onoise.m.PATH (BSIM4) or onoise_r.PATH inside a subcircuit and onoise_NAME at
# the top level. BSIM4 generators follow after a dot, those of resistors and diodes after an underscore.
NESTED = re.compile(r"^onoise[._]([a-z])\.(\S+)$")
TOP = re.compile(r"^onoise[._](([a-z])[^.\s]*)$")
UNDERSCORE_PARTS = ("thermal", "1overf", "id", "rs")
OWN_VECTORS = ("frequency", "inoise_spectrum", "onoise_spectrum")

# Body noise companions of res_xhigh_po, one instance xnoise_PATH per kit resistor with the dots of PATH as underscores
COMPANION = "resnoise_xhigh_po"
COMPANION_PREFIX = "xnoise_"
KIT_RESISTOR = "res_xhigh_po"
# Kit resistors whose body noise ngspice gives itself, by the primitive inside the kit cell that carries the current
SIMULATED_RESISTORS = {"res_high_po": "x0.rbody", "res_generic_nd": "r0"}

UNIT = re.compile(r"_\d+$")
SIDES = {"p": "n", "n": "p"}


class NoiseError(Exception):
    pass


def hierarchy(*texts):
    """Subcircuit instances and primitives of netlist texts, by the subcircuit or "" for the top level."""
    instances, elements, defined, current = {"": {}}, {"": set()}, set(), ""
    ports = {"": {}}
    lines, control = [], False
    for text in texts:
        for line in text.lower().splitlines():
            line = line.split(";")[0].rstrip()
            if line.strip() == ".control":
                control = True
            elif line.strip() == ".endc":
                control = False
            elif control:
                continue
            elif line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            defined.add(current)
            instances.setdefault(current, {})
            elements.setdefault(current, set())
            ports.setdefault(current, {})
        elif words[0] == ".ends":
            current = ""
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
            if nodes:
                instances.setdefault(current, {})[words[0]] = nodes[-1]
                ports.setdefault(current, {})[words[0]] = nodes[:-1]
        elif not words[0].startswith("."):
            elements.setdefault(current, set()).add(words[0])
    design = {"instances": instances, "elements": elements, "defined": defined, "ports": ports}
    design["kit"] = kit_cells(design)
    return design


def kit_cells(design):
    """The kit cell of every kit instance below the top level, by its instance path."""
    found = {}

    def walk(context, prefix, stack):
        for name, cell in design["instances"].get(context, {}).items():
            path = prefix + name
            if cell not in design["defined"]:
                found[path] = cell
            elif cell in stack:
                raise NoiseError(f"subcircuit {cell} contains itself")
            else:
                walk(cell, path + ".", stack + (cell,))

    walk("", "", ())
    return found


def companion_of(name, design):
    """The kit resistor that a companion instance stands for."""
    flat = name[len(COMPANION_PREFIX):] if name.startswith(COMPANION_PREFIX) else None
    found = [path for path, cell in design["kit"].items()
             if flat and path.replace(".", "_") == flat and KIT_RESISTOR in cell]
    if len(found) != 1:
        raise NoiseError(f"companion {name} stands for {len(found)} res_xhigh_po of the netlist, not exactly one")
    return found[0]


def device_of(path, letter, design):
    """The instance path and kind of the device that a primitive belongs to, through the design's own subcircuits."""
    parts, context = path.split("."), ""
    for index, part in enumerate(parts):
        cell = design["instances"].get(context, {}).get(part)
        last = index == len(parts) - 1

        # Book a companion's resistor as the body of the kit resistor it stands for
        if cell == COMPANION:
            if last or letter != "r":
                raise NoiseError(f"noise vector of {path} is no resistor of a companion")
            return companion_of(part, design), "resistor body"
        if cell is None:
            if not last or part not in design["elements"].get(context, set()):
                raise NoiseError(f"noise vector of {path} names no device of the netlist")
            return ".".join(parts[:index + 1]), KINDS[letter]
        if cell not in design["defined"]:
            if last:
                raise NoiseError(f"noise vector of {path} names a kit cell, not one of its primitives")
            kind = "resistor head" if KIT_RESISTOR in cell and letter == "r" else KINDS[letter]
            return ".".join(parts[:index + 1]), kind
        context = cell
    raise NoiseError(f"noise vector of {path} names a subcircuit of the design, not a device")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"raw file {path} is missing")
    try:
        return read_raw(path)
    except (TableError, ValueError, IndexError) as err:
        raise NoiseError(f"raw file {path} is garbled: {err}") from None


def _vector(raw, name):
    if name not in raw:
        raise NoiseError(f"the noise plot has no vector {name}")
    values = np.asarray(raw[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"the noise vector {name} holds a value that is not a number")
    return values


def _parse(name):
    found = NESTED.match(name)
    if found:
        return found[1], found[2]
    found = TOP.match(name)
    if found:
        return found[2], found[1]
    return None


def spectra(raw, design):
    """Thermal and flicker output noise power of every device, summed over its primitives and generators."""
    names = set(raw)
    parts, totals = {}, []
    for name in sorted(names):
        if name in OWN_VECTORS:
            continue
        if _parse(name) is None:
            raise NoiseError(f"unparsed noise vector {name}")
        parent, _, generator = name.rpartition(".")
        if parent in names and _parse(parent):
            parts.setdefault(parent, []).append((generator, name))
            continue
        parent, _, generator = name.rpartition("_")
        if generator in UNDERSCORE_PARTS and parent in names:
            parts.setdefault(parent, []).append((generator, name))
            continue
        totals.append(name)

    # Refuse a generator of a known device whose name is not known, which would otherwise count twice
    known = set(totals)
    for name in totals:
        if name.rpartition("_")[0] in known or name.rpartition(".")[0] in known:
            raise NoiseError(f"unparsed noise vector {name}")

    devices = {}
    for name in totals:
        letter, path = _parse(name)
        if letter not in KINDS:
            raise NoiseError(f"unparsed noise vector {name}, of a device kind that the breakdown does not know")
        device, kind = device_of(path, letter, design)
        entry = devices.setdefault((device, kind), {"thermal": 0.0, "flicker": 0.0})

        # Split by the generator's name, and take a device without generators as thermal
        if name not in parts:
            entry["thermal"] = entry["thermal"] + _vector(raw, name) ** 2
            continue
        for generator, part in parts[name]:
            side = "flicker" if generator.endswith("1overf") else "thermal"
            entry[side] = entry[side] + _vector(raw, part) ** 2
    if not devices:
        raise NoiseError("the noise plot holds no device's noise, which ngspice keeps only when the noise command "
                         "gives a summary count")
    return devices


def _index(frequency, target):
    if len(frequency) == 0:
        raise NoiseError("the noise sweep has no point")
    found = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
    if len(found) != 1:
        raise NoiseError(f"{target:g} Hz is not a point of the noise sweep "
                         f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz, {len(frequency)} points)")
    return found[0]


def breakdown(raw, design, points=POINTS):
    """Rows of input-referred shares, largest first at the first point, and the totals at every point."""
    frequency = _vector(raw, "frequency")
    inoise, onoise = _vector(raw, "inoise_spectrum"), _vector(raw, "onoise_spectrum")
    devices = spectra(raw, design)
    indices = {label: _index(frequency, target) for label, target, _ in points}

    rows = [{"device": device, "kind": kind} for device, kind in devices]
    totals = {}
    for label, index in indices.items():
        if inoise[index] <= 0 or onoise[index] <= 0:
            raise NoiseError(f"the noise plot has no positive total at {frequency[index]:g} Hz")

        # Refer each device to the input by the gain onoise/inoise at this point
        input_total = inoise[index] ** 2
        power_gain = (onoise[index] / inoise[index]) ** 2
        share_sum = 0.0
        for row in rows:
            entry = devices[row["device"], row["kind"]]
            thermal = np.broadcast_to(entry["thermal"], frequency.shape)[index] / power_gain
            flicker = np.broadcast_to(entry["flicker"], frequency.shape)[index] / power_gain
            row[f"share_{label}"] = 100 * (thermal + flicker) / input_total
            row[f"thermal_{label}"] = 100 * thermal / input_total
            row[f"flicker_{label}"] = 100 * flicker / input_total
            row[f"vn_{label}_nv"] = np.sqrt(thermal + flicker) * 1e9
            share_sum += thermal + flicker
        if abs(share_sum / input_total - 1) > SUM_TOLERANCE:
            raise NoiseError(f"the devices' shares sum to {100 * share_sum / input_total:.2f} % of the total at "
                             f"{frequency[index]:g} Hz, more than {100 * SUM_TOLERANCE:g} % away")
        totals[label] = {"total_nv": np.sqrt(share_sum) * 1e9, "bench_nv": inoise[index] * 1e9,
                         "sum_pct": 100 * share_sum / input_total}

    first = points[0][0]
    rows.sort(key=lambda row: (-row[f"share_{first}"], row["device"], row["kind"]))
    return rows, totals


def role_of(device, stems):
    """A device path without its parallel unit's number, and without its side letter where the other side exists."""
    stem = UNIT.sub("", device)
    if stem[-1:] in SIDES and stem[:-1] + SIDES[stem[-1]] in stems:
        return stem[:-1]
    return stem


def roles(rows, points=POINTS):
    """Rows summed by role over both sides and every parallel unit, largest first at the first point."""
    stems = {UNIT.sub("", row["device"]) for row in rows}
    found = {}
    for row in rows:
        role = role_of(row["device"], stems)
        entry = found.setdefault(role, {"role": role, "kinds": set(), "rows": 0})
        entry["kinds"].add(row["kind"].split()[0])
        entry["rows"] += 1
        for label, _, _ in points:
            for column in COLUMNS:
                name = f"{column}_{label}"
                entry[name] = entry.get(name, 0.0) + row[name]
    result = []
    for entry in found.values():
        kinds = entry.pop("kinds")
        entry["kind"] = "/".join(sorted(kinds))
        result.append(entry)
    first = points[0][0]
    result.sort(key=lambda entry: (-entry[f"share_{first}"], entry["role"]))
    return result


def fields(points=POINTS):
    names = ["device", "kind"]
    for label, _, _ in points:
        names += [f"{column}_{label}" for column in COLUMNS] + [f"vn_{label}_nv"]
    return names


def write_csv(path, rows, points=POINTS):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields(points))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row[name] if isinstance(row[name], str) else f"{row[name]:.6g}"
                             for name in fields(points)})


def _grid(entries, label_columns, figures, points):
    """Header and body lines of a table with label columns and one group of figures per frequency point."""
    widths = [max([len(name)] + [len(str(entry[key])) for entry in entries]) for name, key in label_columns]
    group = " ".join(f"{name:>9}" if name != "nV/rtHz" else f"{name:>8}" for name, _ in figures)
    top = "  " + " ".join(" " * width for width in widths)
    head = "  " + " ".join(f"{name:<{width}}" for (name, _), width in zip(label_columns, widths))
    for _, _, name in points:
        top += f" | {name:<{len(group)}}"
        head += f" | {group}"
    lines = [top.rstrip(), head]
    for entry in entries:
        line = "  " + " ".join(f"{str(entry[key]):<{width}}" for (_, key), width in zip(label_columns, widths))
        for label, _, _ in points:
            line += " | " + " ".join(f"{entry[key.format(label)]:{'8.3f' if name == 'nV/rtHz' else '9.2f'}}"
                                     for name, key in figures)
        lines.append(line)
    return lines


def format_table(title, rows, totals, points=POINTS):
    lines = [title]
    for label, _, name in points:
        total = totals[label]
        lines.append(f"  {name}: {total['total_nv']:.3f} nV/rtHz from the shares, {total['bench_nv']:.3f} nV/rtHz "
                     f"from the bench, shares sum to {total['sum_pct']:.2f} %")
    figures = [("share %", "share_{}"), ("thermal %", "thermal_{}"), ("flicker %", "flicker_{}"),
               ("nV/rtHz", "vn_{}_nv")]
    lines += _grid(rows, [("device", "device"), ("kind", "kind")], figures, points)
    return "\n".join(lines) + "\n"


def format_roles(title, summary, points=POINTS):
    figures = [("share %", "share_{}"), ("thermal %", "thermal_{}"), ("flicker %", "flicker_{}")]
    lines = [title] + _grid(summary, [("role", "role"), ("kind", "kind"), ("rows", "rows")], figures, points)
    return "\n".join(lines) + "\n"


# Hand formula of the signal path
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
AGREEMENT = 0.15
KIT_PREFIX = "sky130_fd_pr__"
PREDICTED = ROOT / "build" / "ota" / "predicted.csv"
SIZE_COMMAND = "reiterativesizer size spec/ota.toml"

# Roles with the device of side p, which drives outp, and of side n; a source role also names its resistors
INPUT_ROLE = "input pair"
SIGNAL_PATH = (
    (INPUT_ROLE, None, {"p": "xdut.xcore.xin.xmb", "n": "xdut.xcore.xin.xma"}),
    ("folding sources", "folding resistors", {"p": "xdut.xcore.xfold.xmfp", "n": "xdut.xcore.xfold.xmfn"}),
    ("cmc-steered sources", "cmc-steered resistors", {"p": "xdut.xcore.xfold.xmfcp", "n": "xdut.xcore.xfold.xmfcn"}),
    ("top sources", "top resistors", {"p": "xdut.xcore.xtop.xmtp", "n": "xdut.xcore.xtop.xmtn"}),
)
MOSFET_QUANTITIES = ("gm", "gds", "gmbs", "id", "vgs", "vds", "vbs", "w", "l", "m")
COMPANION_RESISTOR = "rn"

# Breakdown rows outside the hand formula, by group
CASCODES = ("xdut.xcore.xfold.xmncp", "xdut.xcore.xfold.xmncn", "xdut.xcore.xtop.xmpcp", "xdut.xcore.xtop.xmpcn")
BOOSTERS = ("xdut.xbn.", "xdut.xbp.")
LEFT_OUT = ("cascodes", "boosters", "resistor heads", "other devices")

HAND_FIELDS = ("device", "role", "side", "kind", "units", "l_um", "w_um", "vgs_v", "vds_v", "vsb_v", "id_ua", "gm_us",
               "gds_us", "gmb_us", "r_ohm", "gamma", "gain")


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def _place(path, design):
    """The subcircuit that holds a kit instance, and the instance's own name."""
    if path not in design["kit"]:
        raise NoiseError(f"the netlist has no kit device {path}")
    context = ""
    for part in path.split(".")[:-1]:
        context = design["instances"][context][part]
    return context, path.rpartition(".")[2]


def companion(unit, design):
    """The bench's noise companion of a kit resistor, which must hold the plain resistor whose value is read."""
    name = COMPANION_PREFIX + unit.replace(".", "_")
    if design["instances"][""].get(name) != COMPANION:
        raise NoiseError(f"{unit} has no noise companion {name} in the bench, so its 4kT/R has no value")
    if COMPANION_RESISTOR not in design["elements"].get(COMPANION, set()):
        raise NoiseError(f"the companion {COMPANION} holds no plain resistor {COMPANION_RESISTOR}")
    return name


def signal_path(design):
    """The hand formula's devices by role and side, each with its table device and its degeneration units."""
    terms = []
    for role, resistor_role, sides in SIGNAL_PATH:
        for side, path in sides.items():
            context, name = _place(path, design)
            cell = design["kit"][path]
            device = cell.removeprefix(KIT_PREFIX)
            if device not in DEVICES:
                raise NoiseError(f"{path} is {cell}, which the device tables do not hold")
            nodes = design["ports"][context][name]
            if len(nodes) != 4:
                raise NoiseError(f"{path} has {len(nodes)} terminals, not drain, gate, source and body")

            # Take every kit resistor from the source to the body net as one unit of the degeneration
            units, family = [], None
            if resistor_role:
                source, body = nodes[2], nodes[3]
                parent = path.rpartition(".")[0]
                for unit, unit_cell in design["kit"].items():
                    if resistor_family(unit_cell) and unit.rpartition(".")[0] == parent:
                        ends = design["ports"][context][unit.rpartition(".")[2]][:2]
                        if sorted(ends) == sorted((source, body)):
                            units.append(unit)
                if not units:
                    raise NoiseError(f"{path} has no kit resistor between its source {source} and its body {body}")
                families = {resistor_family(design["kit"][unit]) for unit in units}
                if len(families) > 1:
                    raise NoiseError(f"{path} is degenerated by resistors of {len(families)} families, not one")
                family = families.pop()
                for unit in units:
                    if resistor_family(design["kit"][unit]) == KIT_RESISTOR:
                        companion(unit, design)
            terms.append({"role": role, "resistor_role": resistor_role, "side": side, "path": path, "cell": cell,
                          "device": device, "units": sorted(units, key=_natural), "family": family})
    return terms


def resistor_family(cell):
    """The family of a kit resistor cell that the hand formula reads, or None."""
    for family in (KIT_RESISTOR, *SIMULATED_RESISTORS):
        if family in cell:
            return family
    return None


def unit_resistance(term, unit, design):
    """The ngspice expression of one degeneration unit's resistance at the operating point.

    A res_xhigh_po is read from its noise companion, whose plain resistor holds the kit's value. Any other kit
    resistor is read as the drop from the device's source to its body over the unit's own current, because the
    [resistance] of an ngspice resistor is its value at the nominal temperature.
    """
    family = resistor_family(design["kit"][unit])
    if family == KIT_RESISTOR:
        return f"@r.{companion(unit, design)}.{COMPANION_RESISTOR}[resistance]"
    return (f"abs(@m.{term['path']}.m{term['cell']}[vbs])/abs(@r.{unit}.{SIMULATED_RESISTORS[family]}[i])")


def bench_kind(term):
    """The breakdown's kind of a degeneration unit's 4kT/R: the companion of a res_xhigh_po, else the kit cell."""
    return "resistor body" if term.get("family") == KIT_RESISTOR else KINDS["r"]


def op_name(path, quantity):
    return "op_" + path.replace(".", "_") + "_" + quantity


def control(terms, design):
    """The control block: the operating point of the signal path into op.raw, then the noise run."""
    lines = [".control", "op"]
    for term in terms:
        lines += [f"let {op_name(term['path'], quantity)} = @m.{term['path']}.m{term['cell']}[{quantity}]"
                  for quantity in MOSFET_QUANTITIES]
        lines += [f"let {op_name(unit, 'r')} = {unit_resistance(term, unit, design)}" for unit in term["units"]]
    lines += [f"write {OP_RAW}", *NOISE_LINES, ".endc"]
    return "\n".join(lines) + "\n"


def read_op(raw, terms):
    """The operating-point figures of the signal path by vector name; a missing or unreadable one is an error."""
    names = [op_name(term["path"], quantity) for term in terms for quantity in MOSFET_QUANTITIES]
    names += [op_name(unit, "r") for term in terms for unit in term["units"]]
    found = {}
    for name in names:
        if name not in raw:
            raise NoiseError(f"the operating point gives no {name}")
        values = np.asarray(raw[name], dtype=float)
        if values.shape != (1,) or not np.isfinite(values[0]):
            raise NoiseError(f"the operating point's {name} is not one number")
        found[name] = float(values[0])
    return found


def bias_of(op, term):
    """A device's bias as the tables' magnitudes, with L and its whole width in um and its op conductances.

    BSIM4 reports vgs, vds and vbs of a pfet already multiplied by its type, so they need no sign change.
    """
    def get(quantity):
        return op[op_name(term["path"], quantity)]

    bias = {"l": get("l") * 1e6, "width": get("w") * 1e6 * get("m"), "vgs": get("vgs"), "vds": get("vds"),
            "vsb": -get("vbs"), "id": abs(get("id")), "gm": get("gm"), "gds": get("gds"), "gmb": get("gmbs")}
    for name in ("l", "width", "gm", "gds"):
        if not bias[name] > 0:
            raise NoiseError(f"{term['path']} has {name} = {bias[name]:g} at the operating point, not above zero")
    if bias["gmb"] < 0:
        raise NoiseError(f"{term['path']} has gmbs = {bias['gmb']:g} at the operating point, below zero")
    return bias


def _lookup(table, quantity, bias, path):
    try:
        return table.at(quantity, bias["l"], bias["vgs"], bias["vds"], bias["vsb"])
    except TableError as err:
        raise NoiseError(f"{path}: {err}") from None


def gamma(table, bias, kelvin, path=""):
    """The tables' thermal noise coefficient at a bias, the drain thermal density over 4kT·gm."""
    return (_lookup(table, "sid_thermal_per_um", bias, path)
            / (4 * BOLTZMANN * kelvin * _lookup(table, "gm_per_um", bias, path)))


def drain_noise(table, bias, kelvin, frequency, path=""):
    """Thermal and flicker drain noise current densities in A²/Hz of a device at its bias."""
    thermal = gamma(table, bias, kelvin, path) * 4 * BOLTZMANN * kelvin * bias["gm"]
    slope = _lookup(table, "flicker_slope", bias, path)
    flicker = _lookup(table, "sid_flicker_1hz_per_um", bias, path) * bias["width"] / frequency ** slope
    return thermal, flicker


def _table_loader(corner, root, limits):
    def table_of(device):
        try:
            return load(device, corner["name"], Path(root), Path(limits))
        except TableError as err:
            raise NoiseError(str(err)) from None
    return table_of


def _bench_rows(rows):
    return {(row["device"], row["kind"]): row for row in rows}


def _bench_power(found, keys, label):
    missing = [key for key in keys if key not in found]
    if missing:
        raise NoiseError(f"the breakdown has no row of {missing[0][0]} as {missing[0][1]}")
    return sum((found[key][f"vn_{label}_nv"] * 1e-9) ** 2 for key in keys)


def hand_figures(op, terms, corner, rows, totals, points=POINTS, table_of=None, root=TABLES, limits=corners.LIMITS):
    """Hand terms of the signal path from the operating point and the tables, input-referred, beside the breakdown.

    Each side's drain noise currents reach its output through the boosted cascodes, so the differential density
    is vn² = (S_p + S_n)/gm1², with S the sum of one side's output noise currents and gm1 the mean op gm of the
    input pair.
    """
    table_of = table_of or _table_loader(corner, root, limits)
    kelvin = corner["temp"] + ZERO_CELSIUS
    found = _bench_rows(rows)
    entries, gm_input = [], {}
    for term in terms:
        path, bias = term["path"], bias_of(op, term)
        table = table_of(term["device"])
        if term["role"] == INPUT_ROLE:
            gm_input[term["side"]] = bias["gm"]
        entry = {"device": path, "role": term["role"], "side": term["side"], "kind": "mosfet", "units": 1,
                 "l_um": bias["l"], "w_um": bias["width"], "vgs_v": bias["vgs"], "vds_v": bias["vds"],
                 "vsb_v": bias["vsb"], "id_ua": bias["id"] * 1e6, "gm_us": bias["gm"] * 1e6,
                 "gds_us": bias["gds"] * 1e6, "gmb_us": bias["gmb"] * 1e6, "r_ohm": "",
                 "gamma": gamma(table, bias, kelvin, path), "gain": 1.0, "bench": [(path, "mosfet")]}
        resistor = None
        if term["units"]:
            try:
                resistance = parallel([op[op_name(unit, "r")] for unit in term["units"]])
            except SmallSignalError as err:
                raise NoiseError(str(err)) from None
            entry["gain"], resistor_gain = degeneration(bias["gm"], bias["gmb"], bias["gds"], resistance)
            entry["r_ohm"] = resistance
            stems = sorted({UNIT.sub("", unit) for unit in term["units"]})
            resistor = {"device": " ".join(stems), "role": term["resistor_role"], "side": term["side"],
                        "kind": "resistor", "units": len(term["units"]), "r_ohm": resistance, "gain": resistor_gain,
                        "bench": [(unit, bench_kind(term)) for unit in term["units"]]}
            resistor.update({name: "" for name in HAND_FIELDS if name not in resistor})
        for label, frequency, _ in points:
            thermal, flicker = drain_noise(table, bias, kelvin, frequency, path)
            entry[f"power_{label}"] = entry["gain"] ** 2 * (thermal + flicker)
            entry[f"flicker_{label}_pct"] = 100 * flicker / (thermal + flicker)
            if resistor:
                resistor[f"power_{label}"] = resistor["gain"] ** 2 * 4 * BOLTZMANN * kelvin / resistance
                resistor[f"flicker_{label}_pct"] = 0.0
        entries += [entry] + ([resistor] if resistor else [])

    # Refer the output currents to the input by the pair's mean gm
    if set(gm_input) != {"p", "n"}:
        raise NoiseError("the hand formula needs the input device of both sides")
    gm1 = (gm_input["p"] + gm_input["n"]) / 2
    result = {"rows": entries, "gm1_us": gm1 * 1e6, "totals": {}}
    for label, _, _ in points:
        hand_power = 0.0
        for entry in entries:
            power = entry[f"power_{label}"] / gm1 ** 2
            entry[f"vn_{label}_nv"] = math.sqrt(power) * 1e9
            entry[f"bench_{label}_nv"] = math.sqrt(_bench_power(found, entry["bench"], label)) * 1e9
            hand_power += power
        hand_nv, bench_nv = math.sqrt(hand_power) * 1e9, totals[label]["bench_nv"]
        result["totals"][label] = {"hand_nv": hand_nv, "bench_nv": bench_nv, "ratio": hand_nv / bench_nv}

    # Sum both sides of every role, in the formula's order
    result["roles"] = []
    for name in dict.fromkeys(entry["role"] for entry in entries):
        members = [entry for entry in entries if entry["role"] == name]
        summary = {"role": name}
        for label, _, _ in points:
            hand = sum(entry[f"vn_{label}_nv"] ** 2 for entry in members)
            bench = sum(entry[f"bench_{label}_nv"] ** 2 for entry in members)
            summary[f"hand_{label}_nv"] = math.sqrt(hand)
            summary[f"hand_{label}_pct"] = 100 * hand / result["totals"][label]["hand_nv"] ** 2
            summary[f"bench_{label}_nv"] = math.sqrt(bench)
            summary[f"bench_{label}_pct"] = 100 * bench / result["totals"][label]["bench_nv"] ** 2
        result["roles"].append(summary)
    result["left_out"] = left_out(rows, entries, points)
    return result


def left_out(rows, entries, points=POINTS):
    """The breakdown's shares of the rows outside the hand formula, by group."""
    covered = {key for entry in entries for key in entry["bench"]}
    units = {device for device, kind in covered if kind == "resistor body"}
    groups = {name: {"group": name, "rows": 0, **{f"share_{label}": 0.0 for label, _, _ in points}}
              for name in LEFT_OUT}
    for row in rows:
        if (row["device"], row["kind"]) in covered:
            continue
        if row["device"] in units and row["kind"] == "resistor head":
            name = "resistor heads"
        elif row["device"] in CASCODES:
            name = "cascodes"
        elif row["device"].startswith(BOOSTERS):
            name = "boosters"
        else:
            name = "other devices"
        groups[name]["rows"] += 1
        for label, _, _ in points:
            groups[name][f"share_{label}"] += row[f"share_{label}"]
    return list(groups.values())


def agreement(hand_nv, bench_nv, tolerance=None):
    """The hand total over the bench's; NoiseError when the two densities are further apart than the tolerance."""
    tolerance = AGREEMENT if tolerance is None else tolerance
    if not (hand_nv > 0 and bench_nv > 0):
        raise NoiseError(f"no agreement check on a hand total of {hand_nv:g} and a bench figure of {bench_nv:g}")
    ratio = hand_nv / bench_nv
    if abs(ratio - 1) > tolerance:
        raise NoiseError(f"the hand total of {hand_nv:.3f} nV/rtHz is {100 * (ratio - 1):+.1f} % from the bench's "
                         f"{bench_nv:.3f} nV/rtHz at {POINTS[0][2]}, more than {100 * tolerance:g} %")
    return ratio


def read_prediction(path, corner_name, points=POINTS):
    """The sizer's predicted densities at a corner by point, or None when the sizer has written no prediction."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        predicted = read_predicted(path)
    except CompareError as err:
        raise NoiseError(f"prediction {path} is garbled: {err}") from None
    if corner_name not in predicted:
        raise NoiseError(f"prediction {path} has no row of corner {corner_name}")
    prediction = {}
    for label, _, _ in points:
        value = predicted[corner_name][f"vn_{label}_nv"]
        if value <= 0:
            raise NoiseError(f"prediction {path} is garbled: vn_{label}_nv at {corner_name} is {value!r}")
        prediction[label] = value
    return prediction


def write_hand(path, figures, points=POINTS):
    names = list(HAND_FIELDS)
    for label, _, _ in points:
        names += [f"vn_{label}_nv", f"flicker_{label}_pct", f"bench_{label}_nv"]
    total = {name: "" for name in names} | {"device": "total", "role": "hand formula"}
    for label, _, _ in points:
        total[f"vn_{label}_nv"] = figures["totals"][label]["hand_nv"]
        total[f"bench_{label}_nv"] = figures["totals"][label]["bench_nv"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for entry in figures["rows"] + [total]:
            writer.writerow({name: entry[name] if isinstance(entry[name], str) else f"{entry[name]:.6g}"
                             for name in names})


def format_hand(title, figures, prediction, predicted_path, points=POINTS):
    lines = [title]
    for label, _, name in points:
        total = figures["totals"][label]
        line = (f"  {name}: hand {total['hand_nv']:.3f} nV/rtHz, bench {total['bench_nv']:.3f} nV/rtHz, "
                f"hand/bench {total['ratio']:.3f}")
        if prediction is not None:
            line += f", sizer {prediction[label]:.3f} nV/rtHz"
        lines.append(line)
    if prediction is None:
        lines.append(f"  no sizer prediction: {predicted_path} is missing, `{SIZE_COMMAND}` writes it")
    lines.append(f"  gm1 {figures['gm1_us']:.1f} uS, the mean op gm of the input pair")
    lines.append("  terms by role, both sides summed, with the bench's figures of the same devices")
    figures_columns = [("hand nV", "hand_{}_nv"), ("hand %", "hand_{}_pct"), ("bench nV", "bench_{}_nv"),
                       ("bench %", "bench_{}_pct")]
    lines += _grid(figures["roles"], [("role", "role")], figures_columns, points)
    lines.append("  left out of the hand formula, with their shares of the bench's noise power")
    lines += _grid(figures["left_out"], [("group", "group"), ("rows", "rows")], [("bench %", "share_{}")], points)
    return "\n".join(lines) + "\n"


def run_noise(corner_name, netlist="netlist", out="build/noise", limits=corners.LIMITS, predicted=PREDICTED,
              root=TABLES):
    """Run the noise bench's network at one corner; print and write the breakdown and the hand formula."""
    corner = corners.get(corner_name, limits)
    if "PDK_ROOT" not in os.environ:
        raise NoiseError("PDK_ROOT is not set")
    cell = Path(netlist) / "ota.spice"
    if not cell.is_file():
        raise NoiseError(f"netlist {cell} not found")
    folder = Path(out) / corner_name
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the last run's files, so that a run that writes none cannot pass on them
    for name in (RAW, OP_RAW, "breakdown.csv", "hand.csv"):
        (folder / name).unlink(missing_ok=True)

    # Read the prediction and the tables first, so that a bad one fails before the run
    prediction = read_prediction(predicted, corner_name)
    design = hierarchy(cell.read_text(), spice.bench_body(BENCH, control="", netlist=netlist))
    terms = signal_path(design)
    table_of = _table_loader(corner, root, limits)
    for device in sorted({term["device"] for term in terms}):
        table_of(device)

    body = spice.bench_body(BENCH, control=control(terms, design), netlist=netlist)
    header = corners.model_header(corner, os.environ["PDK_ROOT"])
    text = spice.deck(f"noise breakdown at {corner_name}", header, [cell], body)
    print(f"running the noise breakdown at {corner_name} in {folder}", flush=True)
    spice.run(folder, text)

    rows, totals = breakdown(read(folder / RAW), design)
    write_csv(folder / "breakdown.csv", rows)
    title = (f"noise at {corner_name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C), "
             f"input-referred power shares, largest first at {POINTS[0][2]}")
    print(format_table(title, rows, totals), end="")
    print(format_roles(f"roles at {corner_name}, both sides and every parallel unit summed, largest first at "
                       f"{POINTS[0][2]}", roles(rows)), end="")
    print(f"wrote {folder / 'breakdown.csv'}")

    op = read_op(read(folder / OP_RAW), terms)
    figures = hand_figures(op, terms, corner, rows, totals, table_of=table_of)
    figures["prediction"] = prediction
    write_hand(folder / "hand.csv", figures)
    print(format_hand(f"hand formula at {corner_name} from the operating point and the device tables, "
                      f"input-referred", figures, prediction, predicted), end="")
    ratio = figures["totals"][POINTS[0][0]]["ratio"]
    verdict = "within" if abs(ratio - 1) <= AGREEMENT else "outside"
    print(f"hand/bench {ratio:.3f} at {POINTS[0][2]}, {verdict} {100 * AGREEMENT:g} %")
    print(f"wrote {folder / 'hand.csv'}")
    return rows, totals, figures


def run_breakdown(corner_name, netlist="netlist", out="build/noise", limits=corners.LIMITS, predicted=PREDICTED,
                  root=TABLES):
    """The noise command: run_noise, failing when the hand total misses the bench by more than the tolerance."""
    rows, totals, figures = run_noise(corner_name, netlist, out, limits, predicted, root)
    total = figures["totals"][POINTS[0][0]]
    agreement(total["hand_nv"], total["bench_nv"])
    return rows, totals, figures
