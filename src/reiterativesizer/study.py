"""Bench runs and the resistor coefficient study"""
import concurrent.futures
import csv
import os
from pathlib import Path

from . import corners, spice
from .compare import CompareError, signoff_values
from .design import read_kit_file

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("ota", "ota_input")
BENCH_RUNS = ROOT / "build" / "bench"
STUDY = ROOT / "build" / "study"
SIGNOFF = ROOT / "build" / "signoff" / "ota"
STUDY_ROWS = ("supply_current", "noise")
STUDY_CROSSINGS = ("ff_low_hot",)
WORKERS = 3


class StudyError(Exception):
    pass


def describe(corner, declared=False):
    words = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res {corner['res']}, cap {corner['cap']}"
    return words + (", declared resistor coefficient" if declared else "")


def run_bench(bench, name, netlist="netlist", out=BENCH_RUNS, temp=None, vdd=None, declared=False,
              limits=corners.LIMITS, pdk_root=None):
    """Run one bench at a corner or crossing as the sign-off does; the run folder and the printed figures."""
    corner = corners.case(name, limits)
    label = name
    if temp is not None:
        corner["temp"] = float(temp)
        label += f"_{temp:g}C"
    if vdd is not None:
        corner["vdd"] = float(vdd)
        label += f"_{vdd:g}V"
    if declared:
        label += "_declared"
    folder = Path(out) / bench / label

    # Check the inputs
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    netlists = [Path(netlist) / f"{cell}.spice" for cell in CELLS]
    for path in netlists:
        if not path.is_file():
            raise StudyError(f"netlist not found: {path}, run reiterativesizer render first")

    # Assemble and run the deck
    header = corners.model_header(corner, pdk_root, declared_tc_dir=folder if declared else None)
    header += ".option seed=1\n"
    body = spice.bench_body(spice.BENCHES / f"{bench}.sp", netlist=netlist)
    log = spice.run(folder, spice.deck(f"{bench} at {name}, {describe(corner, declared)}", header, netlists, body))
    found = spice.printed(log)
    if not found:
        raise StudyError(f"{bench} at {label} printed no figure, see {folder / 'run.log'}")
    return folder, found


def limit_rows(names=STUDY_ROWS, limits=corners.LIMITS):
    """The named rows of the specification with their bench, figure and limits."""
    spec = read_kit_file(limits, "specification", StudyError)
    rows = []
    for name in names:
        entry = next((item for item in spec.get("spec", []) if item.get("name") == name), None)
        if entry is None:
            raise StudyError(f"specification {limits} has no row {name}")
        bench, dot, figure = str(entry.get("figure", "")).partition(".")
        if not dot or not bench or not figure:
            raise StudyError(f"specification {limits}: row {name} has no figure of the form bench.name")
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise StudyError(f"specification {limits}: row {name} has no limit")
        rows.append({"row": name, "bench": bench, "figure": figure, "unit": entry.get("unit", ""),
                     "min": None if low is None else float(low), "max": None if high is None else float(high)})
    return rows


def misses(value, row):
    return (row["max"] is not None and value > row["max"]) or (row["min"] is not None and value < row["min"])


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"min {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"max {row['max']:g}")
    return " ".join(parts + [row["unit"]]).strip()


def read_signoff(path, rows, names):
    """The sign-off's schematic figures of the rows at the named corners, from its values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"the sign-off's values are not at {path}, run make first")
    try:
        values = signoff_values(path, {row["row"]: row["unit"] for row in rows}, names)
    except CompareError as err:
        raise StudyError(str(err)) from None
    found = {}
    for row in rows:
        for name in names:
            if (row["row"], name, "schematic") not in values:
                raise StudyError(f"{path} has 0 schematic rows of {row['row']} at {name}, not one; "
                                 "run make to refresh it")
            found[row["row"], name] = values[row["row"], name, "schematic"]
    return found


def _study_run(job):
    bench, name, declared, netlist, out = job
    folder, found = run_bench(bench, name, netlist, out, declared=declared)
    return folder, found


def study_tc(netlist="netlist", signoff=SIGNOFF, out=STUDY, limits=corners.LIMITS, workers=WORKERS):
    """Supply and noise at the corners and ff_low_hot, as simulated and with the declared coefficient."""
    rows = limit_rows(limits=limits)
    spec_corners = list(corners.load(limits))
    names = spec_corners + list(STUDY_CROSSINGS)
    signed = read_signoff(Path(signoff) / "spec" / "values.csv", rows, spec_corners)

    # Drop an old table, so that a failed run leaves none
    out = Path(out)
    table_path = out / "resistor_tc.csv"
    table_path.unlink(missing_ok=True)

    # Run every bench, case and resistor model in the pool
    jobs = [(bench, name, declared, str(netlist), str(out / "runs"))
            for bench in dict.fromkeys(row["bench"] for row in rows) for name in names for declared in (False, True)]
    results, failures = {}, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, WORKERS, len(jobs))) as pool:
        pending = {pool.submit(_study_run, job): job for job in jobs}
        for future in concurrent.futures.as_completed(pending):
            bench, name, declared = pending[future][:3]
            model = "declared" if declared else "simulated"
            try:
                folder, found = future.result()
            except (spice.SpiceError, corners.CornerError, StudyError) as err:
                failures.append(f"{bench} at {name} {model}: {err}")
                print(f"failed {bench} at {name} {model}: {err}", flush=True)
                continue
            results[bench, name, declared] = dict((key, float(value)) for key, value in found)
            print(f"ran {bench} at {name} {model} in {folder}", flush=True)
    if failures:
        raise StudyError(f"{len(failures)} of {len(jobs)} runs failed: " + "; ".join(failures))

    table = gather(names, rows, results, signed)
    print(format_table(table, rows), end="", flush=True)
    write_table(table_path, table, rows)
    print(f"wrote {table_path}")
    return table


def gather(names, rows, results, signed):
    """Table lines of the study, each figure past its limit named in the line's misses."""
    table = []
    for name in names:
        line = {"case": name, "misses": []}
        for row in rows:
            for model, declared in (("simulated", False), ("declared", True)):
                value = results[row["bench"], name, declared].get(row["figure"])
                if value is None:
                    raise StudyError(f"{row['bench']} at {name} {model} printed no {row['figure']}")
                line[f"{row['figure']}_{model}"] = value
            line[f"{row['figure']}_signoff"] = signed.get((row["row"], name))
            for model in ("simulated", "declared", "signoff"):
                value = line[f"{row['figure']}_{model}"]
                if value is not None and misses(value, row):
                    line["misses"].append(f"{row['figure']}_{model}")
        table.append(line)
    return table


def columns(rows):
    return [f"{row['figure']}_{model}" for row in rows for model in ("simulated", "declared", "signoff")]


def format_table(table, rows):
    heads = ["case"] + [f"{row['figure']} {model}" for row in rows for model in ("simulated", "declared", "signoff")]
    cells = [heads, ["limit"] + [limit_text(row) for row in rows for _ in range(3)]]
    for line in table:
        cells.append([line["case"]] + [
            "-" if line[key] is None else f"{line[key]:.3f}" + (" miss" if key in line["misses"] else "")
            for key in columns(rows)])
    widths = [max(len(cells[index][column]) for index in range(len(cells))) for column in range(len(heads))]
    return "".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() + "\n" for line in cells)


def write_table(path, table, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["case"] + columns(rows) + [f"{row['figure']}_limit" for row in rows] + ["misses"]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for line in table:
            writer.writerow([line["case"]] + ["" if line[key] is None else repr(line[key]) for key in columns(rows)]
                            + [limit_text(row) for row in rows] + [" ".join(line["misses"])])
