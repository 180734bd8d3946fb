"""Predicted against simulated figures"""
import re
from pathlib import Path

import pytest

from reiterativesizer import corners
from reiterativesizer.compare import (FIGURES, PREDICTED_COLUMNS, PREDICTED_ONLY, CompareError, compare, format_table,
                                      read_pending, read_predicted, read_values, run_compare)

CASES = Path(__file__).resolve().parent / "cases"
VALUES = read_values(CASES / "compare_values.csv")
PREDICTED = read_predicted(CASES / "compare_predicted.csv")
NAMES = list(corners.load())
COLUMNS = {row: column for column, row, *_ in FIGURES}


def one_figure(row, corner, guess):
    """The inside case with one figure replaced, compared."""
    predicted = {name: dict(figures) for name, figures in PREDICTED.items()}
    predicted[corner][COLUMNS[row]] = guess
    found = [entry for entry in compare(predicted, VALUES) if entry["figure"] == row and entry["corner"] == corner]
    assert len(found) == 1
    print(f"{row} at {corner}: predicted {guess!r}, simulated {found[0]['simulated']!r}, "
          f"difference {found[0]['difference']!r}, miss {found[0]['miss']}")
    return found[0]


# Inputs that read

def test_the_cases_read_and_hold_every_corner():
    print(f"corners {NAMES}")
    assert list(PREDICTED) == NAMES
    assert len(VALUES) == len(FIGURES) * len(NAMES)
    assert VALUES["ugf", "ss_hot", "schematic"] == 22.80328 and PREDICTED["ff_cold"]["vn_10_nv"] == 260.0
    assert VALUES["gain_edge", "ss_hot", "schematic"] == 98.4471 and PREDICTED["ss_hot"]["gain_edge_db"] == 100.1


def test_the_predicted_columns_keep_their_order_and_hold_the_compared_and_the_predicted_only_ones():
    print(f"predicted columns {PREDICTED_COLUMNS}")
    assert PREDICTED_COLUMNS == ("corner", "gain_db", "ugf_mhz", "vn_100k_nv", "vn_10_nv", "idd_ua", "swing_vpp",
                                 "gain_edge_db", "gain_pos_db", "gain_neg_db", "bn_gain_db", "bn_ugf_mhz", "bp_gain_db",
                                 "bp_ugf_mhz", "fold_net_v", "pcas_source_v")
    assert set(PREDICTED_COLUMNS) == {"corner"} | set(COLUMNS.values()) | set(PREDICTED_ONLY)
    assert len(set(PREDICTED_COLUMNS)) == len(PREDICTED_COLUMNS)
    assert PREDICTED_ONLY == ("gain_pos_db", "gain_neg_db", "fold_net_v", "pcas_source_v")
    assert COLUMNS["gain_edge"] == "gain_edge_db" and COLUMNS["boost_p_ugf"] == "bp_ugf_mhz"


def test_the_predicted_only_columns_are_read_and_never_compared():
    for name, figures in PREDICTED.items():
        print(f"{name}: " + ", ".join(f"{column} {figures[column]:g}" for column in PREDICTED_ONLY))
        assert list(figures) == list(PREDICTED_COLUMNS[1:])
    assert PREDICTED["tt"]["bn_gain_db"] == 65.2 and PREDICTED["ff_cold"]["pcas_source_v"] == 1.74
    assert PREDICTED["ss_hot"]["fold_net_v"] == 0.262
    compared = {row["column"] for row in compare(PREDICTED, VALUES)}
    assert compared == set(COLUMNS.values()) and not compared & set(PREDICTED_ONLY)


def test_the_inside_case_has_one_line_per_corner_and_figure_and_no_miss():
    rows = compare(PREDICTED, VALUES)
    table = format_table(rows)
    print(table)
    assert len(rows) == len(FIGURES) * len(NAMES) and not any(row["miss"] for row in rows)
    assert len(table.splitlines()) == 1 + len(rows) + 2
    assert table.splitlines()[-1] == "misses: 0 of 27 figures with a tolerance"


def test_supply_and_swing_are_printed_and_never_miss():
    for row in ("supply_current", "swing"):
        found = one_figure(row, "tt", VALUES[row, "tt", "schematic"] * 3)
        assert found["tolerance"] is None and not found["miss"]


# Tolerances

@pytest.mark.parametrize("row", ["dc_gain", "gain_edge", "boost_n_gain", "boost_p_gain"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("offset, miss", [(2.99, False), (-2.99, False), (3.01, True), (-3.01, True)])
def test_gain_just_inside_and_just_past_three_db(row, corner, offset, miss):
    found = one_figure(row, corner, VALUES[row, corner, "schematic"] + offset)
    assert found["difference"] == pytest.approx(offset)
    assert found["miss"] is miss


@pytest.mark.parametrize("row", ["ugf", "noise", "flicker_10hz", "boost_n_ugf", "boost_p_ugf"])
@pytest.mark.parametrize("percent, miss", [(19.9, False), (-19.9, False), (20.1, True), (-20.1, True)])
def test_relative_figures_just_inside_and_just_past_twenty_percent(row, percent, miss):
    simulated = VALUES[row, "ss_hot", "schematic"]
    found = one_figure(row, "ss_hot", simulated * (1 + percent / 100))
    assert found["difference"] == pytest.approx(percent)
    assert found["miss"] is miss


@pytest.mark.parametrize("row, corner, guess", [
    ("dc_gain", "tt", 118.4046),
    ("dc_gain", "ss_hot", 109.9684),
    ("gain_edge", "tt", 104.8236),
    ("gain_edge", "ff_cold", 100.2905),
    # These two come out a few 1e-15 past 20 % in floating point
    ("noise", "tt", 11.09694814584),
    ("ugf", "ss_hot", 18.242624),
])
def test_a_figure_exactly_at_its_tolerance_is_inside(row, corner, guess):
    assert not one_figure(row, corner, guess)["miss"]


def test_the_extracted_and_schematic_figures_get_a_line_each():
    values = read_values(CASES / "compare_values_extracted.csv")
    rows = compare(PREDICTED, values)
    table = format_table(rows)
    print(table)
    gain = [row for row in rows if row["figure"] == "dc_gain" and row["corner"] == "tt"]
    assert [row["netlist"] for row in gain] == ["schematic", "extracted"]
    assert [row["miss"] for row in gain] == [False, True]
    assert len([line for line in table.splitlines() if line.startswith("tt       dc_gain ")]) == 2
    assert len(rows) == len(FIGURES) * len(NAMES) + 2


# Gating

@pytest.mark.parametrize("predicted, pending, status, message", [
    ("compare_predicted_miss.csv", "compare_pending_names_miss", 0, "1 miss listed under the pending row sizer:compare"),
    ("compare_predicted_miss.csv", "compare_pending_with_row", 1, "sizer:compare does not name dc_gain at ss_hot"),
    ("compare_predicted_miss.csv", "compare_pending_without_row", 1, "1 miss, and .* has no row sizer:compare"),
    ("compare_predicted.csv", "compare_pending_without_row", 0, "misses: 0 of 27"),
    ("compare_predicted.csv", "compare_pending_with_row", 0, "sizer:compare can be removed"),
])
def test_misses_gate_on_the_pending_row(capsys, predicted, pending, status, message):
    found = run_compare(CASES / predicted, CASES / "compare_values.csv", CASES / pending)
    printed = capsys.readouterr().out
    print(f"{predicted} with {pending}: status {found}\n{printed}")
    assert found == status and re.search(message, printed)
    marked = [line.split()[:2] for line in printed.splitlines() if line.endswith("  miss")]
    assert marked == ([["ss_hot", "dc_gain"]] if "miss" in predicted else [])


@pytest.mark.parametrize("pending, reason", [
    ("absent", "not found"),
    (".", "cannot be read"),
    ("compare_pending_no_reason", "gives no reason"),
])
def test_a_missing_or_unreadable_pending_list_fails(pending, reason):
    with pytest.raises(CompareError, match=reason) as caught:
        run_compare(CASES / "compare_predicted.csv", CASES / "compare_values.csv", CASES / pending)
    print(caught.value)


def test_the_pending_rows_are_read():
    rows = read_pending(CASES / "compare_pending_with_row")
    print(rows)
    assert rows["sizer:compare"] == "predicted figures are not printed beside simulated ones yet"
    assert "sizer:compare" not in read_pending(CASES / "compare_pending_without_row")


# Bad inputs

@pytest.mark.parametrize("case, reason", [
    ("absent.csv", r"not found, run `make` first"),
    ("compare_values_no_ugf.csv", r"no schematic figure of ugf at ss_hot, run `make` first"),
    ("compare_values_no_gain_edge.csv", r"no schematic figure of gain_edge at ss_hot, run `make` first"),
    ("compare_values_garbled.csv", r"noise at ss_hot has an unreadable value '11.O4315022'"),
    ("compare_values_nan.csv", r"flicker_10hz at ff_cold is 'nan', not a finite number"),
    ("compare_values_short_line.csv", r"line 12 has 4 fields, not 5"),
    ("compare_values_unclosed_quote.csv", r"cannot be read"),
    ("compare_values_wrong_unit.csv", r"ugf at ff_cold is in 'kHz', not 'MHz'"),
    ("compare_values_no_unit.csv", r"no column unit"),
])
def test_bad_signoff_values_fail(case, reason):
    with pytest.raises(CompareError, match=reason) as caught:
        read_values(CASES / case)
    print(caught.value)


@pytest.mark.parametrize("case, reason", [
    ("absent.csv", r"not found, run `reiterativesizer size spec/ota.toml` first"),
    ("compare_predicted_no_ss_hot.csv", r"no row for ss_hot"),
    ("compare_predicted_garbled.csv", r"line 4, ugf_mhz has an unreadable value '37.9MHz'"),
    ("compare_predicted_inf.csv", r"line 2, vn_100k_nv is 'inf', not a finite number"),
    ("compare_predicted_no_swing.csv", r"no column swing_vpp"),
    ("compare_predicted_no_gain_edge.csv", r"no column gain_edge_db, run"),
    ("compare_predicted_garbled_booster.csv", r"line 3, bn_gain_db has an unreadable value '63.8dB'"),
    ("compare_values.csv", r"no column corner, gain_db"),
])
def test_bad_predicted_figures_fail(case, reason):
    with pytest.raises(CompareError, match=reason) as caught:
        read_predicted(CASES / case)
    print(caught.value)


@pytest.mark.parametrize("column", PREDICTED_ONLY)
def test_a_predicted_file_without_a_predicted_only_column_fails(tmp_path, column):
    lines = [line.split(",") for line in (CASES / "compare_predicted.csv").read_text().splitlines()]
    index = lines[0].index(column)
    path = tmp_path / "predicted.csv"
    path.write_text("".join(",".join(line[:index] + line[index + 1:]) + "\n" for line in lines))
    print(f"predicted.csv without {column}")
    with pytest.raises(CompareError, match=rf"no column {column}, run `reiterativesizer size spec/ota.toml` first"):
        read_predicted(path)


def test_a_corner_twice_in_the_predicted_figures_fails(tmp_path):
    lines = (CASES / "compare_predicted.csv").read_text().splitlines(keepends=True)
    assert lines[2].startswith("ss_hot,")
    path = tmp_path / "predicted.csv"
    path.write_text("".join(lines))
    assert read_predicted(path) == PREDICTED
    path.write_text("".join(lines[:3] + [lines[2]] + lines[3:]))
    with pytest.raises(CompareError, match=r"predicted.csv line 4: corner ss_hot appears twice") as caught:
        read_predicted(path)
    print(caught.value)


def test_a_figure_twice_for_one_row_corner_and_netlist_fails(tmp_path):
    text = (CASES / "compare_values.csv").read_text()
    again = "ugf,ss_hot,22.80328,MHz,schematic\n"
    assert text.count(again) == 1 and text.endswith("\n")
    number = len(text.splitlines()) + 1
    path = tmp_path / "values.csv"
    path.write_text(text + again.replace("schematic", "extracted"))
    assert read_values(path) == VALUES | {("ugf", "ss_hot", "extracted"): 22.80328}
    path.write_text(text + again)
    with pytest.raises(CompareError, match=rf"values.csv line {number}, ugf at ss_hot repeats the schematic figure") \
            as caught:
        read_values(path)
    print(caught.value)


def test_a_missing_values_file_fails_before_the_table(capsys):
    with pytest.raises(CompareError, match="run `make` first"):
        run_compare(CASES / "compare_predicted.csv", CASES / "absent.csv", CASES / "compare_pending_with_row")
    printed = capsys.readouterr().out
    print(f"printed before the failure: {printed!r}")
    assert printed == ""


# The command line

@pytest.mark.parametrize("predicted, pending, status", [
    ("compare_predicted.csv", "compare_pending_without_row", 0),
    ("compare_predicted_miss.csv", "compare_pending_without_row", 1),
    ("compare_predicted_miss.csv", "compare_pending_names_miss", 0),
    ("compare_predicted_miss.csv", "compare_pending_with_row", 1),
    ("compare_predicted.csv", "compare_pending_absent", 1),
])
def test_the_compare_command_exits_with_the_gate(capsys, predicted, pending, status):
    from reiterativesizer.cli import main
    found = main(["compare", "--predicted", str(CASES / predicted), "--values", str(CASES / "compare_values.csv"),
                  "--pending", str(CASES / pending)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    print(f"{predicted} with {pending}: exit {found}")
    assert found == status
