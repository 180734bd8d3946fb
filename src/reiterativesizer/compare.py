"""Predicted against simulated figures"""
import csv
import math
from pathlib import Path

from . import corners

PREDICTED = "build/ota/predicted.csv"
VALUES = "build/signoff/ota/spec/values.csv"
PENDING = "signoff/pending"
PENDING_ROW = "sizer:compare"
SIZE_COMMAND = "reiterativesizer size spec/ota.toml"
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
REFERENCE_NETLIST = "schematic"

# Predicted column, sign-off row, unit, tolerance kind, tolerance
FIGURES = (
    ("gain_db", "dc_gain", "dB", "absolute", 3.0),
    ("ugf_mhz", "ugf", "MHz", "relative", 20.0),
    ("vn_100k_nv", "noise", "nV/rtHz", "relative", 20.0),
    ("vn_10_nv", "flicker_10hz", "nV/rtHz", "relative", 20.0),
    ("idd_ua", "supply_current", "uA", "relative", None),
    ("swing_vpp", "swing", "Vpp", "relative", None),
    ("gain_edge_db", "gain_edge", "dB", "absolute", 3.0),
    ("bn_gain_db", "boost_n_gain", "dB", "absolute", 3.0),
    ("bn_ugf_mhz", "boost_n_ugf", "MHz", "relative", 20.0),
    ("bp_gain_db", "boost_p_gain", "dB", "absolute", 3.0),
    ("bp_ugf_mhz", "boost_p_ugf", "MHz", "relative", 20.0),
)

# Predicted columns that no sign-off row holds, read but not compared
PREDICTED_ONLY = ("gain_pos_db", "gain_neg_db", "fold_net_v", "pcas_source_v")
# Columns of the predictions in their order
PREDICTED_COLUMNS = ("corner", "gain_db", "ugf_mhz", "vn_100k_nv", "vn_10_nv", "idd_ua", "swing_vpp", "gain_edge_db",
                     "gain_pos_db", "gain_neg_db", "bn_gain_db", "bn_ugf_mhz", "bp_gain_db", "bp_ugf_mhz",
                     "fold_net_v", "pcas_source_v")
UNITS = {figure[1]: figure[2] for figure in FIGURES}

# Rounding allowance, so that a figure exactly at its tolerance in decimal stays inside
ROUNDING = 1e-9


class CompareError(Exception):
    pass


def _spec_corners(limits):
    try:
        return list(corners.load(limits))
    except corners.CornerError as err:
        raise CompareError(str(err)) from None


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{where} has an unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise CompareError(f"{where} is {text!r}, not a finite number")
    return value


def _records(path, header, missing_hint):
    """Rows of a CSV file with exactly the named columns."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} not found, {missing_hint}")
    try:
        with path.open(newline="") as handle:
            table = list(csv.reader(handle, strict=True))
    except (OSError, UnicodeDecodeError, csv.Error) as err:
        raise CompareError(f"{path} cannot be read: {err}") from None
    if not table:
        raise CompareError(f"{path} is empty")

    # Check the header
    found = [name.strip() for name in table[0]]
    lacking = [name for name in header if name not in found]
    if lacking:
        raise CompareError(f"{path} has no column {', '.join(lacking)}, {missing_hint}")
    if len(set(found)) != len(found):
        raise CompareError(f"{path} repeats a column in its header")

    # Check the width of every line
    records = []
    for number, fields in enumerate(table[1:], 2):
        if not fields:
            continue
        if len(fields) != len(found):
            raise CompareError(f"{path} line {number} has {len(fields)} fields, not {len(found)}")
        records.append((number, dict(zip(found, (field.strip() for field in fields)))))
    return records


def read_predicted(path=PREDICTED, limits=corners.LIMITS):
    """The sizer's figures by corner and column."""
    path = Path(path)
    names = _spec_corners(limits)
    predicted = {}
    for number, record in _records(path, PREDICTED_COLUMNS, f"run `{SIZE_COMMAND}` first"):
        corner = record["corner"]
        if corner not in names:
            raise CompareError(f"{path} line {number}: corner {corner!r} is not in the specification, "
                               f"which has {', '.join(names)}")
        if corner in predicted:
            raise CompareError(f"{path} line {number}: corner {corner} appears twice")
        predicted[corner] = {column: _number(record[column], f"{path} line {number}, {column}")
                             for column in PREDICTED_COLUMNS[1:]}

    missing = [name for name in names if name not in predicted]
    if missing:
        raise CompareError(f"{path} has no row for {', '.join(missing)}, run `{SIZE_COMMAND}` again")
    return predicted


def signoff_values(path, units, names):
    """The sign-off's figures of the rows in units, at the named corners, by row, corner and netlist."""
    path = Path(path)
    values = {}
    for number, record in _records(path, VALUES_HEADER, "run `make` first"):
        row = record["row"]
        if row not in units:
            continue
        where = f"{path} line {number}, {row} at {record['where']}"
        if record["unit"] != units[row]:
            raise CompareError(f"{where} is in {record['unit']!r}, not {units[row]!r}")
        value = _number(record["value"], where)
        if record["where"] not in names:
            continue
        if not record["netlist"]:
            raise CompareError(f"{where} names no netlist")
        key = (row, record["where"], record["netlist"])
        if key in values:
            raise CompareError(f"{where} repeats the {record['netlist']} figure")
        values[key] = value
    return values


def read_values(path=VALUES, limits=corners.LIMITS):
    """The sign-off's figures of the compared rows by row, corner and netlist."""
    path = Path(path)
    names = _spec_corners(limits)
    values = signoff_values(path, UNITS, names)

    # Require the schematic figure everywhere, take other netlists where present
    missing = [f"{row} at {name}" for row in UNITS for name in names if (row, name, REFERENCE_NETLIST) not in values]
    if missing:
        raise CompareError(f"{path} has no {REFERENCE_NETLIST} figure of {', '.join(missing)}, run `make` first")
    return values


def read_pending(path=PENDING):
    """Reasons of the pending list by row name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"pending list {path} not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise CompareError(f"pending list {path} cannot be read: {err}") from None
    rows = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        rows[words[0]] = words[1].strip() if len(words) > 1 else ""
    if PENDING_ROW in rows and not rows[PENDING_ROW]:
        raise CompareError(f"pending list {path}: row {PENDING_ROW} gives no reason")
    return rows


def _netlist_order(netlist):
    return (netlist != REFERENCE_NETLIST, netlist)


def compare(predicted, values):
    """One row per corner, figure and netlist, with the difference and whether it misses."""
    rows = []
    for corner, figures in predicted.items():
        for column, figure, unit, kind, tolerance in FIGURES:
            netlists = sorted((key[2] for key in values if key[:2] == (figure, corner)), key=_netlist_order)
            if not netlists:
                raise CompareError(f"no simulated figure of {figure} at {corner}, run `make` first")
            for netlist in netlists:
                guess, simulated = figures[column], values[figure, corner, netlist]
                if kind == "absolute":
                    difference = guess - simulated
                elif simulated == 0:
                    raise CompareError(f"simulated {figure} at {corner} ({netlist}) is zero, "
                                       "so no relative difference can be taken")
                else:
                    difference = (guess - simulated) / abs(simulated) * 100
                miss = tolerance is not None and abs(difference) > tolerance * (1 + ROUNDING)
                rows.append({"corner": corner, "figure": figure, "column": column, "unit": unit,
                             "netlist": netlist, "predicted": guess, "simulated": simulated,
                             "difference": difference, "difference_unit": "dB" if kind == "absolute" else "%",
                             "tolerance": tolerance, "miss": miss})
    return rows


def format_table(rows):
    lines = [f"{'corner':<8} {'figure':<15} {'netlist':<10} {'unit':<8} {'predicted':>10} {'simulated':>10} "
             f"{'difference':>11} {'tolerance':>10}"]
    for row in rows:
        tolerance = "printed" if row["tolerance"] is None else f"{row['tolerance']:g} {row['difference_unit']}"
        difference = f"{row['difference']:+.2f} {row['difference_unit']}"
        lines.append(f"{row['corner']:<8} {row['figure']:<15} {row['netlist']:<10} {row['unit']:<8} "
                     f"{row['predicted']:10.3f} {row['simulated']:10.3f} {difference:>11} {tolerance:>10}"
                     f"{'  miss' if row['miss'] else ''}")
    misses = sum(row["miss"] for row in rows)
    judged = sum(row["tolerance"] is not None for row in rows)
    lines += ["", f"misses: {misses} of {judged} figures with a tolerance"]
    return "\n".join(lines) + "\n"


def _count(misses):
    return f"{misses} miss" if misses == 1 else f"{misses} misses"


def run_compare(predicted=PREDICTED, values=VALUES, pending=PENDING, limits=corners.LIMITS):
    """Print the table; the exit status after the pending list."""
    # Read every input before judging
    guesses = read_predicted(predicted, limits)
    simulated = read_values(values, limits)
    open_rows = read_pending(pending)
    rows = compare(guesses, simulated)
    print(format_table(rows), end="")

    # Gate on the misses
    misses = sum(row["miss"] for row in rows)
    if not misses:
        if PENDING_ROW in open_rows:
            print(f"note: nothing misses, so the pending row {PENDING_ROW} can be removed")
        return 0
    if PENDING_ROW not in open_rows:
        print(f"{_count(misses)}, and {pending} has no row {PENDING_ROW}")
        return 1

    # A miss is listed only where the row names its figure and corner, so that a new miss still fails
    reason = open_rows[PENDING_ROW]
    unlisted = [f"{row['figure']} at {row['corner']}" for row in rows
                if row["miss"] and f"{row['figure']} at {row['corner']}" not in reason]
    if unlisted:
        print(f"the pending row {PENDING_ROW} does not name {', '.join(unlisted)}")
        return 1
    print(f"{_count(misses)} listed under the pending row {PENDING_ROW}: {reason}")
    return 0
