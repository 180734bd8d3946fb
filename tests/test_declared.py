"""Declared resistor coefficient, crossings and the study's inputs"""
import concurrent.futures
import os
import re
from pathlib import Path

import pytest

from reiterativesizer import corners, spice, study, tables
from reiterativesizer.cli import main
from reiterativesizer.study import StudyError

CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = os.environ["PDK_ROOT"]
KIT_RESISTORS = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "continuous"
TEMPS = (-40.0, 27.0, 125.0)
LENGTHS = (20, 10)
# Effective length of res_xhigh_po is l - 0.0592 um on the kit's card
LENGTH_CUT = 0.0592
SHEETS = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}


def resistor_body():
    sources = "".join(f"V{length} n{length} 0 1m\nX{length} n{length} 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}\n"
                      for length in LENGTHS)
    reads = "".join(f"let r{length}_ohm = -1m/i(v{length})\n" for length in LENGTHS)
    names = " ".join(f"r{length}_ohm" for length in LENGTHS)
    return f"{sources}.control\nop\n{reads}print {names}\n.endc\n.end\n"


def read_resistors(job):
    """Both resistors of one deck, in ohm."""
    corner, header, folder = job
    log = spice.run(folder, spice.deck(f"res_xhigh_po at {corner['name']}, {corner['temp']:g} C", header, [],
                                       resistor_body()))
    found = spice.figures(log, [f"r{length}_ohm" for length in LENGTHS])
    return {length: found[f"r{length}_ohm"] for length in LENGTHS}


def run_resistors(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        return list(pool.map(read_resistors, jobs))


def at_temp(name, temp):
    corner = corners.case(name)
    corner["temp"] = temp
    return corner


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    """The two resistors at ss_hot's passives and three temperatures, as simulated and with the declared coefficient."""
    root = tmp_path_factory.mktemp("resistors")
    jobs, keys = [], []
    for declared in (False, True):
        for temp in TEMPS:
            corner = at_temp("ss_hot", temp)
            folder = root / f"{temp:g}C{'_declared' if declared else ''}"
            jobs.append((corner, corners.model_header(corner, PDK_ROOT, declared_tc_dir=folder if declared else None),
                         folder))
            keys.append((declared, temp))
    print(f"running res_xhigh_po at ss_hot's passives, {', '.join(f'{t:g}' for t in TEMPS)} C, in {root}")
    found = dict(zip(keys, run_resistors(jobs)))
    for (declared, temp), value in found.items():
        print(f"  {'declared ' if declared else 'simulated'} {temp:5g} C: l=20 {value[20]:.1f} ohm, l=10 {value[10]:.1f} ohm")
    return found


# Resistor coefficient as simulated and emulated

@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_ngspice_drops_the_declared_coefficient(readings, temp):
    ratio = readings[False, temp][20] / readings[False, 27.0][20]
    print(f"simulated R({temp:g} C)/R(27 C) = {ratio:.5f}")
    assert abs(ratio - 1) < 0.005, (
        f"res_xhigh_po now moves by {100 * (ratio - 1):.2f} % from 27 C to {temp:g} C as simulated, so the kit or "
        "ngspice applies its temperature coefficient; the emulation in corners.declared_resistors would then "
        "count it twice and must be dropped")


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_the_emulated_coefficient_follows_the_card(readings, temp):
    # Split the simulated 27 C device into body and heads from the two lengths
    simulated = readings[False, 27.0]
    per_um = (simulated[20] - simulated[10]) / (20 - 10)
    body = per_um * (20 - LENGTH_CUT)
    heads = simulated[20] - body

    # Take the heads' own coefficient from the simulated run, and scale only the body by the card
    sheet = SHEETS["high"]
    tc1, tc2 = -1.47e-3 - 5e-7 * sheet, 2.7e-6
    card = {t: 1 + tc1 * (t - 25) + tc2 * (t - 25) ** 2 for t in (temp, 27.0)}
    heads_at = readings[False, temp][20] - body
    expected = (body * card[temp] + heads_at) / (body * card[27.0] + heads)
    got = readings[True, temp][20] / readings[True, 27.0][20]
    print(f"body {body:.1f} ohm, heads {heads:.1f} ohm at 27 C; card body ratio {card[temp] / card[27.0]:.5f}")
    print(f"declared R({temp:g} C)/R(27 C) = {got:.5f}, expected {expected:.5f}")
    assert abs(got / expected - 1) < 0.03


def test_the_passive_corners_follow_their_res_corner(tmp_path):
    jobs = [(corner, corners.model_header(corner, PDK_ROOT), tmp_path / name) for name, corner in corners.load().items()]
    print(f"running res_xhigh_po at {', '.join(corner['name'] for corner, _, _ in jobs)}")
    found = {corner["name"]: (corner, value[20]) for (corner, _, _), value in zip(jobs, run_resistors(jobs))}
    typical = found["tt"][1]
    for name, (corner, value) in found.items():
        ratio, wanted = value / typical, SHEETS[corner["res"]] / SHEETS["typical"]
        print(f"  {name}: res {corner['res']}, {value:.1f} ohm, {ratio:.4f} of tt against {wanted:.2f}")
        assert abs(ratio - wanted) < 0.02, f"{name} reads {ratio:.4f} of tt, not the {corner['res']} passives"


def test_the_library_ss_section_would_fail_the_passive_check(tmp_path):
    corner = corners.get("ss_hot")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"] + tables.library_section("ss", PDK_ROOT)
    header = "\n".join(lines + [f".temp {corner['temp']:g}"]) + "\n"
    jobs = [(corner, header, tmp_path / "library_ss"),
            (corners.get("tt"), corners.model_header(corners.get("tt"), PDK_ROOT), tmp_path / "tt")]
    print("running res_xhigh_po on the library's ss section at 125 C and on the tt header")
    library, typical = (value[20] for value in run_resistors(jobs))
    ratio = library / typical
    print(f"  library ss: {ratio:.4f} of tt, where the high passives give {SHEETS['high'] / SHEETS['typical']:.2f}")
    assert abs(ratio - SHEETS["high"] / SHEETS["typical"]) >= 0.02


# Emulated parameter file

def fake_kit(tmp_path, edit):
    """A kit folder whose high resistor file is the kit's, changed by edit."""
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    text = (KIT_RESISTORS / "parameters_res_high.spice").read_text()
    (folder / "parameters_res_high.spice").write_text(edit(text))
    (folder / "models_resistors.spice").symlink_to(KIT_RESISTORS / "models_resistors.spice")
    return tmp_path


def scale_in(path):
    line = next(line for line in path.read_text().splitlines() if line.startswith(f".param {corners.SHEET_NAME}"))
    return float(re.search(r"\{([0-9.eE+-]+)\*", line)[1])


def test_the_emulated_file_changes_only_the_sheet_line(tmp_path):
    corner = corners.get("ss_hot")
    path = corners.declared_resistors(corner, PDK_ROOT, tmp_path)
    kit = (KIT_RESISTORS / "parameters_res_high.spice").read_text().splitlines()
    written = path.read_text().splitlines()
    print(f"wrote {path}: {written[0]}")
    assert written[0].startswith("* ") and len(written) == len(kit) + 1
    changed = [(old, new) for old, new in zip(kit, written[1:]) if old != new]
    assert len(changed) == 1 and corners.SHEET_NAME in changed[0][0]
    print(f"  {changed[0][1]}")
    # The card's coefficient by hand at the high sheet resistance, 100 K over its nominal 25 C
    hand = 1 + (-1.47e-3 - 5e-7 * 2300.0) * 100 + 2.7e-6 * 100 ** 2
    assert scale_in(path) == pytest.approx(hand, rel=1e-12)


def test_the_header_takes_the_emulated_file_in_place_of_the_kits(tmp_path):
    corner = corners.get("ff_cold")
    plain = corners.model_header(corner, PDK_ROOT).splitlines()
    declared = corners.model_header(corner, PDK_ROOT, declared_tc_dir=tmp_path).splitlines()
    changed = [(old, new) for old, new in zip(plain, declared) if old != new]
    print(f"ff_cold header: {changed}")
    assert len(plain) == len(declared) and len(changed) == 1
    assert changed[0][0].endswith("parameters_res_low.spice")
    assert changed[0][1] == f".include {(tmp_path / 'parameters_res_low_-40C.spice').resolve()}"


@pytest.mark.parametrize("temp, above", [(25.5, False), (24.5, True)])
def test_the_scale_falls_with_temperature_about_25_c(tmp_path, temp, above):
    corner = dict(corners.get("tt"), temp=temp)
    scale = scale_in(corners.declared_resistors(corner, PDK_ROOT, tmp_path))
    print(f"{temp} C: scale {scale!r}")
    assert (scale > 1) == above and scale != 1


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("{2000.0+corner_factor*300.0}", "{2000.0*corner_factor+300.0}"), "unrecognised"),
    (lambda text: text.replace("{2000.0+corner_factor*300.0}", "{20x0.0+corner_factor*300.0}"), "unrecognised"),
    (lambda text: text.replace("{2000.0+corner_factor*300.0} +", "{2000.0+corner_factor*300.0} *"), "unrecognised"),
    (lambda text: "\n".join(line for line in text.splitlines() if corners.SHEET_NAME not in line), "0 lines"),
    (lambda text: text + f".param {corners.SHEET_NAME} = {{2000.0+corner_factor*300.0}}\n", "2 lines"),
])
def test_a_garbled_or_missing_sheet_line_fails(tmp_path, edit, reason):
    kit = fake_kit(tmp_path, edit)
    with pytest.raises(corners.CornerError, match=reason) as caught:
        corners.declared_resistors(corners.get("ss_hot"), kit, tmp_path / "out")
    print(caught.value)


def test_a_missing_kit_file_fails(tmp_path):
    kit = fake_kit(tmp_path, lambda text: text)
    with pytest.raises(corners.CornerError, match="model file missing") as caught:
        corners.declared_resistors(corners.get("tt"), kit, tmp_path / "out")
    print(caught.value)


# Crossings

def test_the_crossings_resolve():
    wanted = {
        "ss_low": ("ss", "low"), "ff_high": ("ff", "high"), "ss_cold": ("ss", "high"),
        "ff_hot_1v62": ("ff", None), "ff_low_hot": ("ff", "low"),
    }
    for name, (process, res) in wanted.items():
        case = corners.case(name)
        print(f"{name}: {corners.CROSSINGS[name]}")
        assert case["name"] == name and case["process"] == process and case["res"] == case["cap"]
        assert res is None or case["res"] == res
    assert corners.case("ss_cold")["temp"] == -40 and corners.case("ss_cold")["vdd"] == 1.62
    assert corners.case("ff_hot_1v62")["temp"] == 125 and corners.case("ff_hot_1v62")["vdd"] == 1.62
    assert (corners.case("ff_low_hot")["temp"], corners.case("ff_low_hot")["vdd"]) == (125, 1.98)
    assert corners.case("ss_hot") == corners.get("ss_hot")


def test_an_unknown_case_is_refused():
    with pytest.raises(corners.CornerError, match="neither") as caught:
        corners.case("ss_warm")
    print(caught.value)
    with pytest.raises(corners.CornerError, match="not in the specification"):
        corners.get("ff_low_hot")


def test_another_kit_is_refused_for_a_crossing():
    with pytest.raises(corners.CornerError, match="nokit") as caught:
        corners.case("ff_low_hot", CASES / "limits_nokit.toml")
    print(caught.value)


# Bench runner

def test_a_failed_bench_run_exits_1(tmp_path, capsys):
    status = main(["bench", "supply", "--corner", "tt", "--netlist", str(CASES / "netlist_broken"),
                   "--out", str(tmp_path)])
    message = capsys.readouterr().err
    print(f"bench on netlist_broken exited {status}: {message.strip()}")
    assert status == 1 and "ngspice failed" in message


@pytest.mark.parametrize("args", [["nosuch", "--corner", "tt"], ["supply", "--corner", "ss_warm"]])
def test_an_unknown_bench_or_case_exits_1(tmp_path, capsys, args):
    status = main(["bench", *args, "--out", str(tmp_path)])
    print(f"bench {' '.join(args)} exited {status}: {capsys.readouterr().err.strip()}")
    assert status == 1


def test_a_failed_study_run_fails_and_leaves_no_table(tmp_path):
    signoff = tmp_path / "signoff"
    (signoff / "spec").mkdir(parents=True)
    (signoff / "spec" / "values.csv").write_text((CASES / "signoff_values.csv").read_text())
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "resistor_tc.csv").write_text("old\n")
    print("running the study on netlist_broken")
    with pytest.raises(StudyError, match="runs failed"):
        study.study_tc(CASES / "netlist_broken", signoff, tmp_path / "out")
    assert not (tmp_path / "out" / "resistor_tc.csv").exists()


# Sign-off values and limits

ROWS = study.limit_rows()
NAMES = list(corners.load())


def test_the_limits_come_from_the_specification():
    print(ROWS)
    assert [(row["bench"], row["figure"]) for row in ROWS] == [("supply", "idd_ua"), ("noise", "vn_100k_nv")]
    assert all(row["max"] is not None for row in ROWS)


def test_the_signoff_values_are_read():
    found = study.read_signoff(CASES / "signoff_values.csv", ROWS, NAMES)
    print(found)
    assert found["supply_current", "ss_hot"] == 324.91109734 and found["noise", "ff_cold"] == 11.826214552


@pytest.mark.parametrize("case, reason", [
    ("absent.csv", "run make"),
    ("signoff_values_no_noise.csv", "0 schematic rows of noise at ss_hot.*make"),
    ("signoff_values_garbled.csv", "unreadable value"),
    ("signoff_values_wrong_unit.csv", "uV/rtHz"),
])
def test_bad_signoff_values_fail(case, reason):
    with pytest.raises(StudyError, match=reason) as caught:
        study.read_signoff(CASES / case, ROWS, NAMES)
    print(caught.value)


def study_results(row, value):
    """Study results with one row's figure at value in every run, the other rows' at half their limit."""
    figures = {other["bench"]: {other["figure"]: value if other is row else other["max"] / 2} for other in ROWS}
    return {(bench, name, declared): dict(found) for bench, found in figures.items()
            for name in ("past", "inside") for declared in (False, True)}


@pytest.mark.parametrize("row", ROWS, ids=[row["row"] for row in ROWS])
def test_a_figure_just_past_its_limit_is_a_miss(row):
    past, inside = row["max"] * (1 + 1e-6), row["max"] * (1 - 1e-6)
    print(f"{row['row']}: {past!r} and {inside!r} against max {row['max']:g}")
    assert study.misses(past, row) and not study.misses(inside, row)

    # Mark the past case in every column, the sign-off's included, and nothing of the inside case
    results = study_results(row, past)
    results.update({key: value for key, value in study_results(row, inside).items() if key[1] == "inside"})
    signed = {(row["row"], "past"): past, (row["row"], "inside"): inside}
    table = study.gather(["past", "inside"], ROWS, results, signed)
    print(study.format_table(table, ROWS), end="")
    assert table[0]["misses"] == [f"{row['figure']}_{model}" for model in ("simulated", "declared", "signoff")]
    assert table[1]["misses"] == []
    counts = {line.split()[0]: line.split().count("miss") for line in study.format_table(table, ROWS).splitlines()[2:]}
    assert counts == {"past": 3, "inside": 0}


def test_a_study_figure_that_was_not_printed_fails():
    results = study_results(ROWS[0], 1.0)
    del results["noise", "past", True]["vn_100k_nv"]
    with pytest.raises(StudyError, match="printed no vn_100k_nv") as caught:
        study.gather(["past"], ROWS, results, {})
    print(caught.value)
