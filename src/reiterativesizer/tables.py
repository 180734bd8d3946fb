"""Device tables per corner"""
import concurrent.futures
import functools
import gzip
import io
import json
import math
import os
import re
import subprocess
import time
import zlib
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from . import corners
from .design import KIT
from .spice import SPICEINIT

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "tables"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

# Sweep grid; VGS runs over the supply of each corner
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1, "pfet_01v8_lvt": -1}
WIDTH = 5.0
# L: the edges of the kit's model bins, and geometric steps of at most 1.15 inside each bin
LENGTHS = (0.15, 0.164, 0.18, 0.201, 0.224, 0.25, 0.287, 0.33, 0.379, 0.435, 0.5, 0.574, 0.66, 0.758, 0.871, 1, 1.15, 1.32, 1.52, 1.74, 2, 2.3, 2.64, 3.03, 3.48, 4, 4.59, 5.28, 6.06, 6.96, 8)
# pfet_01v8_lvt has no bin under 0.35 um, and a bin edge at 1.5 um
LVT_LENGTHS = (0.35,) + tuple(1.5 if length == 1.52 else length for length in LENGTHS if length > 0.35)
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5)
VSB = (0.0, 0.2, 0.4, 0.6)
VGS_STEP = 0.01
NOISE_VGS_START = 0.1
NOISE_VGS_STEP = 0.05
LENGTHS_PER_BLOCK = 3

# Noise read-out frequencies in Hz
THERMAL_AT = 1e6
FLICKER_LOW, FLICKER_HIGH = 10.0, 1e5

# ngspice names of the saved quantities, and the table's names for them
QUANTITIES = {"id": "id", "gm": "gm", "gds": "gds", "gmbs": "gmb", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd",
              "cdd": "cdd", "gbd": "gbd", "vth": "vth", "vdsat": "vdsat"}
PER_UM = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "gbd")
DC_COLUMNS = ["l", "vds", "vsb", "vgs"] + [f"{name}_per_um" for name in PER_UM] + ["vth", "vdsat"]
NOISE_COLUMNS = ["l", "vds", "vsb", "vgs", "sid_thermal_per_um", "sid_flicker_1hz_per_um", "flicker_slope"]


class TableError(Exception):
    pass


def lengths(device):
    return LVT_LENGTHS if device == "pfet_01v8_lvt" else LENGTHS


def vgs_levels(vdd):
    count = int(round(vdd / VGS_STEP))
    return np.round(np.arange(count + 1) * VGS_STEP, 6)


def noise_levels(vdd):
    count = int(math.floor((vdd - NOISE_VGS_START) / NOISE_VGS_STEP + 1e-9))
    return np.round(NOISE_VGS_START + np.arange(count + 1) * NOISE_VGS_STEP, 6)


def library_section(process, pdk_root):
    """The cards of one section of the kit's combined library, with whole paths."""
    library = Path(pdk_root) / LIBRARY
    if not library.is_file():
        raise TableError(f"the combined sky130 library is not at {library}")
    found = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text())
    if found is None:
        raise TableError(f"{library} has no section {process!r}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith(".param "):
            lines.append(line)
    return lines


def _instance(index, vds, vsb):
    return f"xl{index}d{VDS.index(vds)}s{VSB.index(vsb)}"


def sweep_deck(device, corner, lengths, pdk_root):
    """The deck of one block: every VDS and VSB at each length, VGS swept, then .noise on the coarser VGS grid."""
    polarity, model = DEVICES[device], f"sky130_fd_pr__{device}"
    lines = [f"* table sweep of {device} at {corner['name']}, L = {' '.join(f'{l:g}' for l in lengths)} um"]
    lines += library_section(corner["process"], pdk_root)
    lines += [f".temp {corner['temp']:g}", "Vgs g0 0 0 ac 1"]
    sensed = []
    for vds in VDS:
        for vsb in VSB:
            group = f"d{VDS.index(vds)}s{VSB.index(vsb)}"
            lines += [f"Vs{group} s{group} 0 {polarity * vsb:g}",
                      f"Eg{group} g{group} s{group} g0 0 {polarity}",
                      f"Vd{group} d{group} s{group} {polarity * vds:g}"]
            sensed.append(f"i(vd{group})")
            for index, length in enumerate(lengths):
                lines.append(f"{_instance(index, vds, vsb)} d{group} g{group} s{group} 0 {model} "
                             f"w={WIDTH:g} l={length:g} nf=1")
    # The noise output sums every drain current, and ngspice reports each device's share of it
    lines.append("Bout out 0 V = " + " + ".join(sensed))

    # One save line a device, because ngspice drops a save line that grows too long
    lines.append(".control")
    lines += ["save " + " ".join(f"@m.{_instance(index, vds, vsb)}.m{model}[{name}]" for name in QUANTITIES)
              for index in range(len(lengths)) for vds in VDS for vsb in VSB]
    lines += [f"dc vgs 0 {corner['vdd']:g} {VGS_STEP:g}", "write dc.raw", "delete all"]
    for number, level in enumerate(noise_levels(corner["vdd"])):
        lines += [f"alter vgs dc = {level:g}", "noise v(out) vgs dec 1 1 1e6 1",
                  f"setplot noise{2 * number + 1}", f"write noise{number:03d}.raw"]
    lines += ["echo sweep done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Traces of a real-valued binary ngspice raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise TableError(f"{path} holds complex data")
    names = [line.split("\t")[2] for line in header[header.index("Variables:") + 1:] if line.startswith("\t")]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * points:
        raise TableError(f"{path} is cut short or garbled: {len(names)} of {count} names, {len(body)} bytes of data")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def _trace(raw, name, where):
    if name not in raw:
        raise TableError(f"{where} holds no trace {name}")
    return raw[name]


def read_block(folder, device, corner, lengths):
    """DC and noise rows of one finished block."""
    folder = Path(folder)
    model = f"sky130_fd_pr__{device}"
    levels = vgs_levels(corner["vdd"])
    dc = read_raw(folder / "dc.raw")
    sweep = _trace(dc, "v(v-sweep)", folder / "dc.raw")
    if len(sweep) != len(levels) or not np.allclose(sweep, levels, atol=1e-6):
        raise TableError(f"{folder / 'dc.raw'}: the VGS sweep has {len(sweep)} points, expected {len(levels)}")
    dc_rows = []
    for index, length in enumerate(lengths):
        for vds in VDS:
            for vsb in VSB:
                instance = _instance(index, vds, vsb)
                values = {}
                for name, column in QUANTITIES.items():
                    trace = f"@m.{instance}.m{model}[{name}]"
                    # ngspice's raw file wraps currents in i() and voltages in v()
                    wrapped = {"id": f"i({trace})", "vth": f"v({trace})", "vdsat": f"v({trace})"}.get(name, trace)
                    values[column] = np.abs(_trace(dc, wrapped, folder / "dc.raw"))
                block = {"l": length, "vds": vds, "vsb": vsb, "vgs": levels}
                block |= {f"{name}_per_um": values[name] / WIDTH for name in PER_UM}
                block |= {"vth": values["vth"], "vdsat": values["vdsat"]}
                dc_rows.append(pd.DataFrame(block))

    noise_rows = []
    for number, level in enumerate(noise_levels(corner["vdd"])):
        path = folder / f"noise{number:03d}.raw"
        raw = read_raw(path)
        frequency = _trace(raw, "frequency", path)
        spots = {}
        for target in (THERMAL_AT, FLICKER_LOW, FLICKER_HIGH):
            matches = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6))
            if len(matches) != 1:
                raise TableError(f"{path}: no noise point at {target:g} Hz")
            spots[target] = matches[0]
        for index, length in enumerate(lengths):
            for vds in VDS:
                for vsb in VSB:
                    stem = f"onoise.m.{_instance(index, vds, vsb)}.m{model}"
                    total, flicker = _trace(raw, stem, path), _trace(raw, f"{stem}.1overf", path)
                    thermal = total[spots[THERMAL_AT]] ** 2 - flicker[spots[THERMAL_AT]] ** 2
                    low, high = flicker[spots[FLICKER_LOW]] ** 2, flicker[spots[FLICKER_HIGH]] ** 2
                    if min(low, high) <= 0 or thermal <= 0:
                        raise TableError(f"{path}: {stem} has no positive noise density")
                    slope = math.log(low / high) / math.log(FLICKER_HIGH / FLICKER_LOW)
                    noise_rows.append({"l": length, "vds": vds, "vsb": vsb, "vgs": level,
                                       "sid_thermal_per_um": thermal / WIDTH,
                                       "sid_flicker_1hz_per_um": low * FLICKER_LOW ** slope / WIDTH,
                                       "flicker_slope": slope})
    return pd.concat(dc_rows, ignore_index=True), pd.DataFrame(noise_rows)


def _run_block(job):
    device, corner, lengths, folder, pdk_root = job
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / "sweep.sp").write_text(sweep_deck(device, corner, lengths, pdk_root))
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "aborted" in line]
    if done.returncode != 0 or errors or "sweep done" not in log:
        raise TableError(f"ngspice failed on {device} at {corner['name']}, L = {lengths}: "
                         f"{errors[0] if errors else 'no end of run'}; see {folder / 'sweep.log'}")
    return read_block(folder, device, corner, lengths)


def _check_corner(name, limits):
    try:
        spec = corners.load(limits)
    except corners.CornerError as err:
        raise TableError(str(err)) from None
    if name not in spec:
        raise TableError(f"corner {name!r} is not in the specification, which has {', '.join(spec)}")
    return spec[name]


def _check_device(device):
    if device not in DEVICES:
        raise TableError(f"device {device!r} has no table; the tables hold {', '.join(DEVICES)}")


def metadata(device, corner):
    return {"kit": KIT, "device": device, "corner": corner["name"], "process": corner["process"],
            "vdd": corner["vdd"], "temp": corner["temp"], "width_um": WIDTH,
            "l": list(lengths(device)), "vds": list(VDS), "vsb": list(VSB), "vgs_step": VGS_STEP,
            "noise_vgs": [NOISE_VGS_START, NOISE_VGS_STEP]}


def _write_table(folder, results, meta):
    folder.mkdir(parents=True, exist_ok=True)
    for index, name in enumerate(("dc", "noise")):
        frame = pd.concat([part[index] for part in results]).sort_values(["l", "vds", "vsb", "vgs"])
        frame.to_csv(folder / f"{name}.csv.gz", index=False, compression={"method": "gzip", "compresslevel": 1})
    (folder / "meta.json").write_text(json.dumps(meta, indent=1) + "\n")
    return folder


def build(out=TABLES, workers=None, limits=corners.LIMITS, pdk_root=None):
    """Sweep every device at every corner of the specification, a pool of single-thread ngspice runs."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    out = Path(out)
    spec = corners.load(limits)
    workers = len(os.sched_getaffinity(0)) if workers is None else workers
    if workers < 1:
        raise TableError(f"a pool of {workers} workers runs nothing")
    blocks = {device: [lengths(device)[start:start + LENGTHS_PER_BLOCK]
                       for start in range(0, len(lengths(device)), LENGTHS_PER_BLOCK)] for device in DEVICES}
    jobs = [(device, corner, block, out / "runs" / f"{name}_{device}_{number}", pdk_root)
            for name, corner in spec.items() for device in DEVICES for number, block in enumerate(blocks[device])]
    print(f"sweeping {len(DEVICES)} devices at {len(spec)} corners in {len(jobs)} blocks, {workers} workers", flush=True)
    start, parts = time.monotonic(), {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(_run_block, job): job for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(running), 1):
            device, corner, block, _, _ = running[future]
            parts.setdefault((corner["name"], device), []).append(future.result())
            print(f"[{done}/{len(jobs)}] {device} at {corner['name']}, L = {', '.join(f'{l:g}' for l in block)} um, "
                  f"{time.monotonic() - start:.0f} s", flush=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        writes = [pool.submit(_write_table, out / name / device, results, metadata(device, spec[name]))
                  for (name, device), results in sorted(parts.items())]
        written = [future.result() for future in writes]
    for folder in written:
        print(f"wrote {folder}", flush=True)
    (out / "index.json").write_text(json.dumps([str(folder.relative_to(out)) for folder in written], indent=1) + "\n")
    return written


def _read_csv(path, columns):
    if not path.is_file():
        raise TableError(f"table {path} is missing: run `make tables`")
    # Decompress in one call and parse the bytes, which is about twice as fast as parsing a text stream
    try:
        frame = pd.read_csv(io.BytesIO(gzip.decompress(path.read_bytes())))
    except (OSError, EOFError, zlib.error, UnicodeDecodeError, pd.errors.ParserError, pd.errors.EmptyDataError) as err:
        raise TableError(f"table {path} cannot be read ({err}): run `make tables` again") from None
    if list(frame.columns) != columns:
        raise TableError(f"table {path} has the columns {list(frame.columns)}, expected {columns}")
    numbers = frame.apply(pd.to_numeric, errors="coerce")
    if numbers.isna().any().any() or not np.isfinite(numbers.to_numpy(dtype=float)).all():
        raise TableError(f"table {path} holds an empty or non-numeric value")
    frame = numbers
    return frame


class Grid:
    """Every quantity of one table on its grid, interpolated linearly, and in the logarithm of the per-um ones.

    The quantities stand on the last axis of one array, so that one interpolation gives them all at a bias. Each
    quantity also has an interpolator of its own on a view of that array, and one over L, VDS and VSB alone that
    gives a whole VGS sweep at once; sweeps are kept for reuse.
    """

    KEPT = 65536

    def __init__(self, axes, columns):
        self.names = tuple(columns)
        self.index = {name: number for number, name in enumerate(self.names)}
        self.logarithmic = tuple(name.endswith("_per_um") for name in self.names)
        values = np.stack([np.log(np.maximum(columns[name], 1e-300)) if logarithmic else columns[name]
                           for name, logarithmic in zip(self.names, self.logarithmic)], axis=-1)
        self._every = RegularGridInterpolator(axes, values)
        self._one = {name: RegularGridInterpolator(axes, values[..., number]) for name, number in self.index.items()}
        self._sweeps = {name: RegularGridInterpolator(axes[:3], values[..., number])
                        for name, number in self.index.items()}
        self._kept = functools.lru_cache(maxsize=self.KEPT)(self._sweep)

    def one(self, name, point):
        value = float(self._one[name]([point])[0])
        return math.exp(value) if self.logarithmic[self.index[name]] else value

    def every(self, point):
        values = self._every([point])[0]
        return {name: math.exp(value) if logarithmic else float(value)
                for name, value, logarithmic in zip(self.names, values.tolist(), self.logarithmic)}

    def sweep(self, name, point):
        return self._kept(name, point)

    def _sweep(self, name, point):
        values = self._sweeps[name]([point])[0]
        if self.logarithmic[self.index[name]]:
            values = np.exp(values)
        values.flags.writeable = False
        return values


class Table:
    """Lookups in one device's tables at one corner.

    Interpolation is linear in log L, VDS, VSB and VGS, and in the logarithm of every
    positive quantity, which follows the exponential rise of current in weak inversion.
    """

    def __init__(self, device, corner, root=TABLES, limits=corners.LIMITS):
        _check_device(device)
        spec = _check_corner(corner, limits)
        folder = Path(root) / corner / device
        meta_path = folder / "meta.json"
        if not meta_path.is_file():
            raise TableError(f"table {folder} is missing: run `make tables`")
        try:
            meta = json.loads(meta_path.read_text())
        except json.JSONDecodeError as err:
            raise TableError(f"{meta_path} cannot be read ({err}): run `make tables` again") from None
        if meta != metadata(device, spec):
            raise TableError(f"table {folder} was built for other conditions or another grid: run `make tables` again")
        self.device, self.corner, self.width = device, corner, WIDTH
        self.vdd = spec["vdd"]
        self.dc = _read_csv(folder / "dc.csv.gz", DC_COLUMNS)
        self.noise = _read_csv(folder / "noise.csv.gz", NOISE_COLUMNS)
        self._dc_axes = (np.log(lengths(device)), np.array(VDS), np.array(VSB), vgs_levels(self.vdd))
        self._noise_axes = (np.log(lengths(device)), np.array(VDS), np.array(VSB), noise_levels(self.vdd))
        self._dc = self._grid(self.dc, self._dc_axes, folder / "dc.csv.gz")
        self._noise = self._grid(self.noise, self._noise_axes, folder / "noise.csv.gz")

        # The sizer asks for the same bias many times over, so whole biases are kept for reuse
        self._figures = functools.lru_cache(maxsize=Grid.KEPT)(self._figures_at)

    @staticmethod
    def _grid(frame, axes, path):
        shape = tuple(len(axis) for axis in axes)
        if len(frame) != math.prod(shape):
            raise TableError(f"table {path} has {len(frame)} rows, expected {math.prod(shape)}: run `make tables` again")
        frame = frame.sort_values(["l", "vds", "vsb", "vgs"])
        for column, axis in zip(("l", "vds", "vsb", "vgs"), axes):
            values = np.unique(frame[column].to_numpy())
            expected = np.exp(axis) if column == "l" else axis
            if len(values) != len(expected) or not np.allclose(values, expected, rtol=1e-6, atol=1e-9):
                raise TableError(f"table {path} does not hold the grid of {column}: run `make tables` again")
        return Grid(axes, {column: frame[column].to_numpy().reshape(shape) for column in frame.columns[4:]})

    def _point(self, axes, l, vds, vsb, vgs):
        point = (math.log(l) if l > 0 else -math.inf, vds, vsb, vgs)
        for name, value, axis in zip(("L", "VDS", "VSB", "VGS"), point, axes):
            low, high = axis[0], axis[-1]
            if not (low - 1e-9 <= value <= high + 1e-9):
                shown = (math.exp(low), math.exp(high)) if name == "L" else (low, high)
                raise TableError(f"{self.device} at {self.corner}: {name} = {math.exp(value) if name == 'L' else value:g} "
                                 f"is outside the table, {shown[0]:g} to {shown[1]:g}")
        return tuple(min(max(value, axis[0]), axis[-1]) for value, axis in zip(point, axes))

    def _grid_of(self, quantity):
        if quantity in self._dc.index:
            return self._dc, self._dc_axes
        if quantity in self._noise.index:
            return self._noise, self._noise_axes
        raise TableError(f"no quantity {quantity!r} in the tables")

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        """One quantity of the table at a bias; per-um quantities are per um of width."""
        grid, axes = self._grid_of(quantity)
        return grid.one(quantity, self._point(axes, l, vds, vsb, vgs))

    def figures(self, l, vgs, vds, vsb=0.0):
        """Every quantity of both tables at one bias, by name; per-um quantities are per um of width."""
        return dict(self._figures(l, vgs, vds, vsb))

    def _figures_at(self, l, vgs, vds, vsb):
        found = self._dc.every(self._point(self._dc_axes, l, vds, vsb, vgs))
        return found | self._noise.every(self._point(self._noise_axes, l, vds, vsb, vgs))

    def sweep(self, quantity, l, vds, vsb=0.0):
        """VGS over the supply and one DC quantity at each level, at one L, VDS and VSB."""
        if quantity not in self._dc.index:
            raise TableError(f"no DC quantity {quantity!r} in the tables")
        levels = self._dc_axes[3]
        first = self._point(self._dc_axes, l, vds, vsb, levels[0])
        return levels, self._dc.sweep(quantity, tuple(first[:3]))

    def gm_id_curve(self, l, vds, vsb=0.0):
        """VGS and gm/ID over the supply at one L, VDS and VSB."""
        levels, gm = self.sweep("gm_per_um", l, vds, vsb)
        return levels, gm / self.sweep("id_per_um", l, vds, vsb)[1]

    def vgs_for(self, gm_id, l, vds, vsb=0.0):
        """The VGS that gives a gm/ID, on the side of the curve above its weak-inversion peak."""
        levels, curve = self.gm_id_curve(l, vds, vsb)
        peak = int(np.argmax(curve))
        levels, curve = levels[peak:], curve[peak:]
        if np.any(np.diff(curve) > 0):
            curve = np.minimum.accumulate(curve)
        if not (curve[-1] <= gm_id <= curve[0]):
            raise TableError(f"{self.device} at {self.corner}: gm/ID = {gm_id:g} /V is outside the table at L = {l:g} um, "
                             f"{curve[-1]:.2f} to {curve[0]:.2f}")
        return float(np.interp(gm_id, curve[::-1], levels[::-1]))

    def at_gm_id(self, quantity, gm_id, l, vds, vsb=0.0):
        return self.at(quantity, l, self.vgs_for(gm_id, l, vds, vsb), vds, vsb)

    def width_for(self, current, gm_id, l, vds, vsb=0.0):
        """Width in um that carries a current in A at a gm/ID."""
        if current <= 0:
            raise TableError(f"a current of {current:g} A has no width")
        return current / self.at_gm_id("id_per_um", gm_id, l, vds, vsb)


@functools.lru_cache(maxsize=None)
def load(device, corner, root=TABLES, limits=corners.LIMITS):
    """One device's tables at one corner, read once a process."""
    return Table(device, corner, root, limits)
