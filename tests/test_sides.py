"""Supply sides of the folding and top arrays"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from reiterativesizer import sides
from reiterativesizer.design import load as load_design
from reiterativesizer import corners
from reiterativesizer.sides import (METAL_SCALE, SidesError, bias_deck, cell_deck, figures, parse, parse_file, run,
                                     voltages)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "standin_sides_cells.spice"
HEADER = CASES / "standin_sides_header.spice"
FIGURE = re.compile(r"^(sides_uv|drop_mv) = (\S+)$", re.MULTILINE)
CORE_FIGURE = re.compile(r"^((?:fold|top)_(?:sides_uv|drop_mv)|tail_feed_mv) = (\S+)$", re.MULTILINE)
CORE = CASES / "standin_sides_core.spice"


def fold_ends(main_p, main_n, cmc_p=0.0, cmc_n=0.0):
    return {("p", "main"): main_p, ("n", "main"): main_n, ("p", "cmc"): [cmc_p], ("n", "cmc"): [cmc_n]}


def replace_line(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def run_command(tmp_path, cell, netlist=CELLS, header=HEADER):
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "reiterativesizer.sides", cell], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr, sep="\n")
    return done


# Parser on the stand-in cells

def test_the_stand_in_fold_gives_every_resistor_its_side():
    print("parsing the stand-in ota_fold")
    found = parse_file(CELLS, "fold")
    by_name = {item["name"]: (item["end"], item["side"], item["kind"]) for item in found["resistors"]}
    assert by_name == {
        "X0": ("vss__label3xt2", "p", "main"), "X1": ("vss__label3xt7", "p", "main"),
        "X2": ("vss__w_n410_n220t1", "n", "main"), "X3": ("vss__w_n410_n220t4", "n", "main"),
        "X6": ("vss__label3xt9", "p", "cmc"), "X7": ("vss", "n", "cmc")}
    sources = {item["name"]: item["node"] for item in found["sources"]}
    assert sources == {"X4": "sfp__a1", "X5": "sfn__b2", "X8": "scp__c1", "X9": "scn__d1"}


def test_the_stand_in_top_gives_every_resistor_its_side():
    print("parsing the stand-in ota_top")
    found = parse_file(CELLS, "top")
    assert [(item["end"], item["side"]) for item in found["resistors"]] == [
        ("vdd__label5xt1", "p"), ("vdd", "p"), ("vdd__label5xt2", "n"), ("vdd", "n")]
    assert {item["name"]: item["node"] for item in found["sources"]} == {"X4": "stp__e1", "X5": "stn__f1"}


def test_the_port_is_probed_as_the_parent_supply_net():
    print("naming the probes of the stand-in ota_fold")
    names = sides.probes(parse_file(CELLS, "fold"), "fold")
    assert names[0] == "vss"
    assert "xcell.vss__label3xt2" in names and "xcell.vss" not in names


@pytest.mark.parametrize("case, words", [
    ("standin_sides_no_cmc_n.spice", "side n cmc has no resistor"),
    ("standin_sides_no_fold.spice", "no subcircuit ota_fold"),
    ("standin_sides_garbled.spice", "too few fields"),
    ("standin_sides_unclosed.spice", ".subckt inside ota_fold"),
    ("standin_sides_missing.spice", "netlist not found"),
])
def test_a_broken_netlist_fails(case, words):
    print(f"parsing {case}")
    with pytest.raises(SidesError, match=re.escape(words)) as caught:
        parse_file(CASES / case, "fold")
    print(caught.value)


@pytest.mark.parametrize("old, new, words", [
    ("X2 sfn__b1 vss__w_n410_n220t1 vss", "X2 sfn__b1 fp__label1xt1 vss", "neither end on vss"),
    ("X6 scp__c1 vss__label3xt9 vss", "X6 vbnf__label4xt1 vss__label3xt9 vss", "ends on vbnf__label4xt1"),
    ("X6 scp__c1 vss__label3xt9 vss", "X6 vss__label3xt2 vss__label3xt9 vss", "side p cmc has no resistor"),
    ("X0 sfp__a1 vss__label3xt2 vss__label3xt2 sky130", "X0 sfp__a1 vss__label3xt2 sky130", "not two ends"),
    ("X8 fp__label1xt2 cmc__label6xt1 scp__c1 vss", "X8 fp__label1xt2 scp__c1 vss", "not four"),
    ("Rw5 sfp__a1 sfp__a2 0.8", "Rw5 sfp__a1 sfp__a2", "too few fields for a wiring element"),
    ("l=23.12\nX1", "l={23.12\nX1", "unbalanced"),
    ("Cw0 sfp__a1", "Q0 sfp__a1", "cannot read"),
    (".ends ota_fold", ".ends ota_top", "closes ota_fold"),
])
def test_an_unreadable_or_misplaced_line_fails(old, new, words):
    print(f"parsing the stand-in ota_fold with '{old}' as '{new}'")
    text = replace_line(CELLS.read_text(), old, new)
    with pytest.raises(SidesError, match=re.escape(words)) as caught:
        parse(text, "fold")
    print(caught.value)


def test_a_resistor_with_both_ends_on_the_supply_is_a_dummy():
    text = CELLS.read_text().replace(".ends ota_fold", "Xd vss__label3xt2 vss__label3xt9 vss sky130_fd_pr__res_high_po_1p41 l=23.12\n.ends ota_fold", 1)
    print("parsing the stand-in ota_fold with a dummy resistor added")
    found = parse(text, "fold")
    assert found["dummies"] == ["Xd"]
    assert "Xd" not in [item["name"] for item in found["resistors"]]


def test_the_schematic_puts_every_end_on_the_port():
    print("parsing the stand-in schematic")
    for cell, count in (("fold", 6), ("top", 4)):
        found = parse_file(CASES / "standin_sides_schematic.spice", cell)
        assert len(found["resistors"]) == count
        assert {item["end"] for item in found["resistors"]} == set(sides.supplies(cell))


# Figures from given voltages

@pytest.mark.parametrize("unscaled_uv, limit, over", [(7.70, 10, True), (7.69, 10, False),
                                                      (15.39, 20, True), (15.38, 20, False)])
def test_a_side_difference_just_past_its_limit_is_over_it(unscaled_uv, limit, over):
    result = figures(fold_ends([unscaled_uv * 1e-6], [0.0]), 0.0)
    print(f"{unscaled_uv} uV unscaled: sides_uv = {result['sides_uv']:.4f} against {limit}")
    assert (result["sides_uv"] > limit) is over


@pytest.mark.parametrize("main_p, main_n", [([30e-6, 50e-6], [10e-6]), ([10e-6], [30e-6, 50e-6])])
def test_unequal_sides_in_either_order_give_the_same_figure(main_p, main_n):
    result = figures(fold_ends(main_p, main_n), 0.0)
    print(f"p {main_p}, n {main_n}: {result}")
    assert result["sides_uv"] == pytest.approx(30 * METAL_SCALE)


@pytest.mark.parametrize("main, cmc, wanted_uv", [((50e-6, 10e-6), (0.0, 5e-6), 40),
                                                  ((0.0, 5e-6), (50e-6, 10e-6), 40)])
def test_the_larger_kind_sets_the_side_figure(main, cmc, wanted_uv):
    result = figures(fold_ends([main[0]], [main[1]], *cmc), 0.0)
    print(f"main {main}, cmc {cmc}: {result}")
    assert result["sides_uv"] == pytest.approx(wanted_uv * METAL_SCALE)


@pytest.mark.parametrize("main_p, main_n", [([1e-3, 2e-3], [0.5e-3]), ([0.5e-3], [2e-3, 1e-3])])
def test_the_largest_drop_is_picked_in_either_order(main_p, main_n):
    result = figures(fold_ends(main_p, main_n), 0.0)
    print(f"p {main_p}, n {main_n}: {result}")
    assert result["drop_mv"] == pytest.approx(2 * METAL_SCALE)


@pytest.mark.parametrize("ends", [[1.7985, 1.7990], [1.7990, 1.7985]])
def test_the_top_drop_is_taken_below_vdd(ends):
    result = figures({("p", "main"): ends, ("n", "main"): [1.7995]}, 1.8)
    print(f"ends {ends} under 1.8 V: {result}")
    assert result["drop_mv"] == pytest.approx(1.5 * METAL_SCALE)


@pytest.mark.parametrize("ends, words", [({("p", "main"): [0.0]}, "side n main has no resistor end"),
                                         (fold_ends([0.0], []), "side n main has no resistor end"),
                                         (fold_ends([float("nan")], [0.0]), "not a number"),
                                         ({}, "no resistor ends")])
def test_missing_or_unreadable_ends_fail(ends, words):
    print(f"figures of {ends}")
    with pytest.raises(SidesError, match=words):
        figures(ends, 0.0)


# Deck and log

def test_the_bias_deck_holds_the_operating_point_and_prints_every_port():
    print("writing the bias deck of the fold")
    text = bias_deck("fold", HEADER, "tt")
    assert text.startswith("* sides:")
    conditions = load_design(sides.DESIGN)["conditions"]
    assert f".param vicm={conditions['vicm']} kcm={conditions['vcm_ratio']} vod=0" in text
    assert "Lsv err srv 1G" in text and "Lcm cmh xdut.cmc 1G" in text
    assert f".include {sides.SCHEMATIC.resolve()}" in text
    assert re.findall(r"(?m)^op$", text) == ["op"]
    assert "alterparam" not in text
    for node in sides.CELLS["fold"]["bias"].values():
        assert f"print v({node})\n" in text


def test_the_cell_deck_holds_every_port_and_prints_every_end():
    print("writing the stand-in fold's own deck")
    found = parse_file(CELLS, "fold")
    bias = {node: 0.1 * index for index, node in enumerate(sides.CELLS["fold"]["bias"].values())}
    text = cell_deck("fold", found, HEADER, CELLS, bias, "tt")
    assert f"xcell {' '.join(found['ports'])} ota_fold" in text
    for port in found["ports"]:
        assert re.search(rf"(?m)^V_{port} {port} 0 \S+$", text)
    for name in sides.probes(found, "fold"):
        assert f"print v({name})\n" in text
    with pytest.raises(SidesError, match="does not bias: extra"):
        cell_deck("fold", dict(found, ports=found["ports"] + ["extra"]), HEADER, CELLS, bias, "tt")


def test_a_missing_or_unreadable_voltage_fails():
    print("reading hand-made logs")
    log = "sides begin\nv(vss) = 0.000000e+00\nv(xcell.sfp) = 1.0e-03\nsides end\n"
    assert voltages(log, ["vss", "xcell.sfp"]) == {"vss": 0.0, "xcell.sfp": 1e-3}
    with pytest.raises(SidesError, match=r"no v\(xcell.sfn\)"):
        voltages(log, ["vss", "xcell.sfn"])
    with pytest.raises(SidesError, match="unreadable"):
        voltages(log.replace("1.0e-03", "nan?"), ["vss"])
    with pytest.raises(SidesError, match="no node voltages"):
        voltages("v(vss) = 0\n", ["vss"])


# Whole measurement through ngspice

def run_stand_in(tmp_path, cell, netlist=CELLS, header=HEADER):
    """The measurement with the stand-in OTA of the cells file as the schematic that biases the cell"""
    lines = run(cell, header, netlist, tmp_path, "tt", schematic=CELLS)
    print(lines)
    return {name: float(value) for name, value in FIGURE.findall(lines)}


@pytest.mark.parametrize("cell", ["fold", "top"])
def test_the_stand_in_gives_both_figures(tmp_path, cell):
    print(f"measuring the stand-in {cell}")
    found = run_stand_in(tmp_path, cell)
    assert set(found) == {"sides_uv", "drop_mv"}
    assert found["sides_uv"] > 0 and found["drop_mv"] > 0


@pytest.mark.parametrize("cell", ["fold", "top"])
def test_the_schematic_gives_no_drop(tmp_path, cell):
    print(f"measuring the stand-in schematic of {cell}")
    assert run_stand_in(tmp_path, cell, netlist=CASES / "standin_sides_schematic.spice") == {"sides_uv": 0.0,
                                                                                             "drop_mv": 0.0}


def test_the_core_sorts_its_resistors_by_array_and_finds_the_tail():
    print("parsing the stand-in ota_core")
    found = parse_file(CORE, "core")
    groups = {item["name"]: (sides.CELLS["core"]["groups"][item["group"]]["supply"], item["side"], item["kind"])
              for item in found["resistors"]}
    assert groups == {"X0": ("vss", "p", "main"), "X1": ("vss", "n", "main"), "X2": ("vss", "p", "cmc"),
                      "X3": ("vss", "n", "cmc"), "X8": ("vdd", "p", "main"), "X9": ("vdd", "n", "main")}
    assert [(item["name"], item["node"]) for item in found["feeds"]] == [("X12", "vdd__b3")]
    assert found["dummies"] == ["X15"]


def test_a_core_resistor_on_the_other_arrays_supply_fails():
    text = replace_line(CORE.read_text(), "X8 vdd__b1 xtop_stp__d1", "X8 vss__a1 xtop_stp__d1")
    with pytest.raises(SidesError, match="ends on xtop_stp__d1, which is no side of ota_core on vss") as caught:
        parse(text, "core")
    print(caught.value)


def test_a_core_without_its_tail_fails():
    text = replace_line(CORE.read_text(), "X12 vdd__b3 vbp xin_cs__e1", "X12 vdd__b3 vbp vdd__b3")
    with pytest.raises(SidesError, match="no transistor between vdd and xin_cs") as caught:
        parse(text, "core")
    print(caught.value)


def test_the_stand_in_core_gives_both_arrays_and_the_tail_feed(tmp_path):
    print("measuring the stand-in core")
    lines = run("core", HEADER, CORE, tmp_path, "tt", schematic=CELLS)
    print(lines)
    found = {name: float(value) for name, value in CORE_FIGURE.findall(lines)}
    assert set(found) == {"fold_sides_uv", "fold_drop_mv", "top_sides_uv", "top_drop_mv", "tail_feed_mv"}
    assert all(value > 0 for value in found.values())


def test_a_failed_simulation_gives_no_figure(tmp_path):
    print("measuring with a header that lacks the resistor model")
    with pytest.raises(sides.spice.SpiceError, match="ngspice failed"):
        run_stand_in(tmp_path, "fold", header=CASES / "standin_sides_header_no_resistor.spice")


@pytest.mark.parametrize("cell", ["fold", "top"])
def test_the_command_biases_the_cell_from_the_schematic_at_tt(tmp_path, cell):
    header = tmp_path / "header.spice"
    header.write_text(corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"]))
    print(f"running the command on the stand-in {cell} with the kit's models at tt")
    done = run_command(tmp_path, cell, header=header)
    assert done.returncode == 0
    found = dict(FIGURE.findall(done.stdout))
    assert set(found) == {"sides_uv", "drop_mv"}
    assert float(found["drop_mv"]) > 0
    assert "note: drops scaled by 1.3" in done.stdout


def test_a_failed_command_exits_with_no_figure(tmp_path):
    print("running the command with a header that lacks the kit's models")
    done = run_command(tmp_path, "fold", header=CASES / "standin_sides_header_no_resistor.spice")
    assert done.returncode == 1
    assert FIGURE.findall(done.stdout) == []
    assert "error: ngspice failed" in done.stderr


def test_the_command_outside_the_sign_off_fails(monkeypatch, capsys):
    print("running the command without the sign-off's variables and with a wrong cell")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert sides.main(["fold"]) == 1
    assert sides.main(["input"]) == 1
    assert sides.main([]) == 1
    print(capsys.readouterr().err)


def test_a_missing_header_fails(tmp_path, monkeypatch, capsys):
    print("running the command with a header that does not exist")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sides.main(["fold"]) == 1
    captured = capsys.readouterr()
    assert "model header not found" in captured.err and "sides_uv" not in captured.out
