"""Noise breakdown by device"""
import csv
import os
import re
from pathlib import Path

import numpy as np

from . import corners, spice
from .tables import TableError, read_raw

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "noise.sp"
RAW = "noise.raw"

# Read-out points by column suffix, in Hz and as printed, the first one ranks the devices
POINTS = (("100k", 1e5, "100 kHz"), ("10", 10.0, "10 Hz"))
SUM_TOLERANCE = 0.01

KINDS = {"m": "mosfet", "r": "resistor", "d": "diode"}
COLUMNS = ("share", "thermal", "flicker")

# The trailing 1 asks for one summary point over the whole sweep, which keeps each device's spectra in noise1
CONTROL = """.control
noise v(outp,outn) vac dec 10 10 100e3 1
setplot noise1
write noise.raw
.endc
"""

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

UNIT = re.compile(r"_\d+$")
SIDES = {"p": "n", "n": "p"}


class NoiseError(Exception):
    pass


def hierarchy(*texts):
    """Subcircuit instances and primitives of netlist texts, by the subcircuit or "" for the top level."""
    instances, elements, defined, current = {"": {}}, {"": set()}, set(), ""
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
        elif words[0] == ".ends":
            current = ""
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
            if nodes:
                instances.setdefault(current, {})[words[0]] = nodes[-1]
        elif not words[0].startswith("."):
            elements.setdefault(current, set()).add(words[0])
    design = {"instances": instances, "elements": elements, "defined": defined}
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


def run_breakdown(corner_name, netlist="netlist", out="build/noise", limits=corners.LIMITS):
    """Run the noise bench's network with per-device noise at one corner, print and write the breakdown."""
    corner = corners.get(corner_name, limits)
    if "PDK_ROOT" not in os.environ:
        raise NoiseError("PDK_ROOT is not set")
    cell = Path(netlist) / "ota.spice"
    if not cell.is_file():
        raise NoiseError(f"netlist {cell} not found")
    folder = Path(out) / corner_name
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the last run's files, so that a run that writes none cannot pass on them
    for name in (RAW, "breakdown.csv"):
        (folder / name).unlink(missing_ok=True)
    body = spice.bench_body(BENCH, control=CONTROL, netlist=netlist)
    header = corners.model_header(corner, os.environ["PDK_ROOT"])
    text = spice.deck(f"noise breakdown at {corner_name}", header, [cell], body)
    print(f"running the noise breakdown at {corner_name} in {folder}", flush=True)
    spice.run(folder, text)

    rows, totals = breakdown(read(folder / RAW), hierarchy(cell.read_text(), body))
    write_csv(folder / "breakdown.csv", rows)
    title = (f"noise at {corner_name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C), "
             f"input-referred power shares, largest first at {POINTS[0][2]}")
    print(format_table(title, rows, totals), end="")
    print(format_roles(f"roles at {corner_name}, both sides and every parallel unit summed, largest first at "
                       f"{POINTS[0][2]}", roles(rows)), end="")
    print(f"wrote {folder / 'breakdown.csv'}")
    return rows, totals
