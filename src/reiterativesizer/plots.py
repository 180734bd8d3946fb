"""Plots of the bench data"""
import csv
from pathlib import Path

import numpy as np

from . import corners, tables

SIGNOFF = Path("build/signoff/ota")
PLOTS = Path("build/plots")
PHASES = ("transfer", "hold")


class PlotError(Exception):
    pass


def _how(bench):
    return (f"run `signoff run signoff/ota.toml`, or `signoff sim signoff/ota.toml {bench} --schematic`, "
            f"which writes the {bench} bench's data in its run folders")


def read_columns(path, bench, count):
    """The numeric columns of one wrdata file, which must hold count of them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data of the {bench} bench at {path}: {_how(bench)}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}, line {number}: cannot read '{line.strip()}'") from None
        if len(values) != count:
            raise PlotError(f"{path}, line {number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path} holds {len(rows)} rows, too few to plot")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not a finite number")
    return data


def loop_gain(folder, bench):
    """Frequency, magnitude in dB and phase in degrees of each phase's loop gain."""
    curves = {}
    for phase in PHASES:
        data = read_columns(Path(folder) / f"{bench}_{phase}.dat", bench, 4)
        if not np.array_equal(data[:, 0], data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
            raise PlotError(f"{folder}/{bench}_{phase}.dat: the frequency columns disagree or do not rise")
        curves[phase] = data[:, [0, 1, 3]]
    return curves


def swing_curve(folder):
    """Differential output and gain in dB of every step, sorted by output."""
    data = read_columns(Path(folder) / "swing.dat", "swing", 3)
    order = np.argsort(data[:, 1], kind="stable")
    return data[order][:, 1:]


def settle_trace(folder):
    """Time in us, the differential output, the folding nets and the four booster outputs of the settle bench."""
    data = read_columns(Path(folder) / "settle.dat", "settle", 14)
    if not all(np.array_equal(data[:, 0], data[:, column]) for column in range(2, 14, 2)):
        raise PlotError(f"{folder}/settle.dat: the time columns disagree")
    return np.column_stack([data[:, 0] * 1e6, data[:, 1::2]])


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def draw_loop(curves, title, target):
    plt = _figure()
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for name, data in curves.items():
        magnitude.semilogx(data[:, 0], data[:, 1], label=f"{name} phase")
        phase.semilogx(data[:, 0], data[:, 2], label=f"{name} phase")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(title)
    magnitude.legend()
    magnitude.grid(True, which="both", alpha=0.3)
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def draw_swing(data, title, target):
    plt = _figure()
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(data[:, 0], data[:, 1], marker=".")
    axes.axhline(80, color="grey", linewidth=0.8)
    for edge in (-0.8, 0.8):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("incremental gain (dB)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def draw_settle(data, title, target):
    plt = _figure()
    figure, (state, nets) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    state.plot(data[:, 0], data[:, 1])
    for column, name in enumerate(("fp", "fn", "bn_p", "bn_n", "bp_p", "bp_n"), 2):
        nets.plot(data[:, 0], data[:, column], label=name)
    state.set_ylabel("outp - outn (V)")
    nets.set_ylabel("node (V)")
    nets.set_xlabel("time (us)")
    state.set_title(title)
    nets.legend(ncol=3, fontsize="small")
    state.grid(True, alpha=0.3)
    nets.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def residue_rows(path):
    """Corner, N, and the epsilon term, Eq. (6) and the gain term in LSB, from the behavioural loop's table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no table of the behavioural loop at {path}: run `make`, or `reiterativesizer residue`")
    with path.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    rows = []
    for number, record in enumerate(records, 2):
        try:
            rows.append((record["corner"], int(record["steps"]), float(record["epsilon_lsb"]),
                         float(record["eq6_lsb"]), float(record["gain_lsb"])))
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}, line {number}: cannot read {record}") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def draw_residue(rows, target):
    plt = _figure()
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in dict.fromkeys(row[0] for row in rows):
        mine = [row for row in rows if row[0] == corner]
        steps = [row[1] for row in mine]
        axes.loglog(steps, [abs(row[2]) for row in mine], marker="o", label=f"epsilon term, {corner}")
        axes.loglog(steps, [abs(row[4]) for row in mine], marker="s", linestyle="--", label=f"gain term, {corner}")
    axes.set_xlabel("counting steps N")
    axes.set_ylabel("error (LSB, 18 bits at the largest N)")
    axes.set_title("behavioural loop")
    axes.legend(fontsize="small", ncol=2)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def draw_tables(table, target):
    """gm/ID against ID/W, gm/gds and fT against gm/ID, and flicker noise against gate area."""
    plt = _figure()
    figure, ((current, gain), (speed, area_axes)) = plt.subplots(2, 2, figsize=(11, 8))
    grid = tables.lengths(table.device)
    vds, shown = 0.6, [length for length in grid if length in (grid[0], 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)]
    for length in shown:
        density = table.sweep("id_per_um", length, vds)[1]
        gm = table.sweep("gm_per_um", length, vds)[1]
        gds = table.sweep("gds_per_um", length, vds)[1]
        cgg = table.sweep("cgg_per_um", length, vds)[1]
        peak = int(np.argmax(gm / density))
        density, gm, gds, cgg = density[peak:], gm[peak:], gds[peak:], cgg[peak:]
        gm_id = gm / density
        current.semilogx(density, gm_id, label=f"L = {length:g} um")
        gain.plot(gm_id, gm / gds, label=f"L = {length:g} um")
        speed.semilogy(gm_id, gm / (2 * np.pi * cgg), label=f"L = {length:g} um")
    area, noise = [], []
    for length in grid:
        try:
            vgs = table.vgs_for(12.0, length, vds)
            gm = table.at("gm_per_um", length, vgs, vds) * table.width
            flicker = table.at("sid_flicker_1hz_per_um", length, vgs, vds) * table.width
            slope = table.at("flicker_slope", length, vgs, vds)
        except tables.TableError:
            continue
        area.append(table.width * length)
        noise.append(np.sqrt(flicker / 1e5 ** slope) / gm)
    area_axes.loglog(area, np.array(noise) * 1e9, marker=".")
    current.set_xlabel("ID/W (A/um)")
    current.set_ylabel("gm/ID (1/V)")
    gain.set_xlabel("gm/ID (1/V)")
    gain.set_ylabel("gm/gds")
    speed.set_xlabel("gm/ID (1/V)")
    speed.set_ylabel("fT (Hz)")
    area_axes.set_xlabel(f"gate area W L (um2), W = {table.width:g} um")
    area_axes.set_ylabel("flicker at the gate, 100 kHz (nV/rtHz)")
    area_axes.set_title("gm/ID = 12")
    for axes in (current, gain, speed, area_axes):
        axes.grid(True, which="both", alpha=0.3)
    current.legend(fontsize=8)
    figure.suptitle(f"{table.device} at {table.corner}, VDS = {vds:g} V, VSB = 0")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_tables(root=tables.TABLES, out=PLOTS, limits=corners.LIMITS):
    """The table plots of both devices at every corner of the specification."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners.load(limits):
        for device in tables.DEVICES:
            table = tables.load(device, corner, Path(root))
            target = out / f"tables_{corner}_{device}.png"
            draw_tables(table, target)
            written.append(target)
            print(f"wrote {target}", flush=True)
    return written


def plot_benches(signoff=SIGNOFF, out=PLOTS, limits=corners.LIMITS):
    """Loop-gain, swing and settling plots at every corner of the specification, from the benches' run folders."""
    signoff, out = Path(signoff), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners.load(limits):
        for bench in ("loop", "cmloop"):
            curves = loop_gain(signoff / "spec" / bench / corner, bench)
            target = out / f"{bench}_{corner}.png"
            draw_loop(curves, f"{bench} at {corner}", target)
            written.append(target)
            print(f"wrote {target}", flush=True)
        target = out / f"swing_{corner}.png"
        draw_swing(swing_curve(signoff / "spec" / "swing" / corner), f"swing at {corner}", target)
        written.append(target)
        print(f"wrote {target}", flush=True)
        target = out / f"settle_{corner}.png"
        draw_settle(settle_trace(signoff / "spec" / "settle" / corner), f"settle at {corner}", target)
        written.append(target)
        print(f"wrote {target}", flush=True)
    return written
