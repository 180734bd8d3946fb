"""Operating-point margin report"""
import os
import re
from pathlib import Path

import pytest

from reiterativesizer import corners
from reiterativesizer.design import load
from reiterativesizer.margins import (FOLDING, LEVEL_LIMIT, LEVELS, MARGIN_MIN, STACK, MarginError, check_levels,
                                      devices, evaluate, folding_capacitance, format_levels, format_report, parse,
                                      parse_file, parse_levels, predicted_levels, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DESIGN_PATH = ROOT / "design" / "ota_hand.toml"
DESIGN = load(DESIGN_PATH)
MARGIN_DEVICES = [path for path, _ in STACK] + ["xcore.xin.xmt", "xbias.xmp"]
EXPECTED = [device["path"] for device in devices(DESIGN)]
LOG = (CASES / "op_tt.txt").read_text()
PREDICTED_CASE = CASES / "op_predicted.csv"
SIZE_COMMAND = "reiterativesizer size spec/ota.toml"
FOLDING_TOLERANCE = 0.30


def set_value(text, path, quantity, value, point="0.0"):
    """Replace one printed value at one point of the captured log."""
    head, _, rest = text.partition(f"point {point}\n")
    block, marker, tail = rest.partition("\npoint ")
    pattern = rf"(@m\.xdut\.{re.escape(path)}\.msky130_fd_pr__\w+\[{quantity}\] = )\S+"
    block, count = re.subn(pattern, rf"\g<1>{value!r}", block)
    assert count == 1
    return head + f"point {point}\n" + block + marker + tail


def vdsat_of(path, point=0.0):
    return parse(LOG, EXPECTED)[point][path]["vdsat"]


def flags_for(text):
    return evaluate(parse(text, EXPECTED), DESIGN)[1]


def report_of(text):
    points = parse(text, EXPECTED)
    rows, flags = evaluate(points, DESIGN)
    return rows, flags, format_report("tt", rows, flags, folding_capacitance(points))


def test_the_captured_tt_point_has_no_flag():
    rows, flags, report = report_of(LOG)
    print(report)
    assert len(rows) == 3 * (len(STACK) + 1)
    assert flags == []


def test_a_device_one_millivolt_past_its_margin_is_flagged():
    vds = vdsat_of("xcore.xfold.xmfp") + MARGIN_MIN - 0.001
    flags = flags_for(set_value(LOG, "xcore.xfold.xmfp", "vds", vds))
    print(flags)
    assert len(flags) == 1 and flags[0].startswith("xcore.xfold.xmfp at vod=0")


def test_a_device_one_millivolt_inside_its_margin_is_not_flagged():
    vds = vdsat_of("xcore.xfold.xmfp") + MARGIN_MIN + 0.001
    assert flags_for(set_value(LOG, "xcore.xfold.xmfp", "vds", vds)) == []


def test_a_reversed_device_is_flagged():
    flags = flags_for(set_value(LOG, "xcore.xfold.xmncp", "vds", -0.2))
    assert any(flag.startswith("xcore.xfold.xmncp") for flag in flags)


@pytest.mark.parametrize("first, second", [("xcore.xtop.xmtp", "xcore.xfold.xmfn"), ("xcore.xfold.xmfn", "xcore.xtop.xmtp")])
def test_the_worst_of_two_unequal_margins_is_reported_in_either_order(first, second):
    text = set_value(LOG, first, "vds", vdsat_of(first) + 0.060)
    text = set_value(text, second, "vds", vdsat_of(second) + 0.055)
    rows, flags = evaluate(parse(text, EXPECTED), DESIGN)
    low = worst(rows)
    print(f"{first} at 60 mV, {second} at 55 mV: worst {low['device']}")
    assert low["device"] == second and low["point"] == 0.0
    assert abs(low["margin"] - 0.055) < 1e-9
    assert flags == []


def test_a_tail_under_95_percent_of_its_mirror_is_flagged_with_ample_headroom():
    values = parse(LOG, EXPECTED)[0.0]
    mirrored = abs(values["xbias.xmp"]["id"]) * DESIGN["elements"]["tail"]["nf"] / DESIGN["elements"]["pb_diode"]["nf"]
    rows, flags, report = report_of(set_value(LOG, "xcore.xin.xmt", "id", 0.949 * mirrored))
    tail = next(row for row in rows if row["role"] == "tail" and row["point"] == 0.0)
    print(report)
    assert tail["margin"] > 3 * MARGIN_MIN
    assert tail["flag"]
    assert re.search(r"(?m)^\s+0\.00 xcore\.xin\.xmt .* LOW ", report)


def test_the_flag_gives_the_margin_in_millivolts():
    vds = vdsat_of("xcore.xfold.xmfp") + 0.030
    flags = flags_for(set_value(LOG, "xcore.xfold.xmfp", "vds", vds))
    print(flags)
    found = re.search(r"VDS - VDSAT = (-?\d+\.\d) mV", flags[0])
    assert found and float(found[1]) == pytest.approx(30.0, abs=0.05)


def test_a_missing_pdk_root_fails_with_a_clear_message(tmp_path, monkeypatch):
    from reiterativesizer.margins import run_report
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MarginError, match="PDK_ROOT is not set"):
        run_report("tt", ROOT / "design" / "ota.toml", ROOT / "netlist" / "ota.spice", tmp_path)
    assert not (tmp_path / "tt").exists()


def test_a_tail_under_95_percent_of_its_mirror_is_flagged_and_one_over_is_not():
    values = parse(LOG, EXPECTED)[0.0]
    mirrored = abs(values["xbias.xmp"]["id"]) * DESIGN["elements"]["tail"]["nf"] / DESIGN["elements"]["pb_diode"]["nf"]
    low = flags_for(set_value(LOG, "xcore.xin.xmt", "id", 0.949 * mirrored))
    high = flags_for(set_value(LOG, "xcore.xin.xmt", "id", 0.951 * mirrored))
    print(low, high)
    assert len(low) == 1 and low[0].startswith("tail at vod=0")
    assert high == []


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("[vdsat] = 1.", "[vdsat] = x.", 1), "not a number"),
    (lambda text: text.replace("@m.xdut.xcore.xtop.xmtp.msky130_fd_pr__pfet_01v8[vds] =",
                               "@m.xdut.xcore.xtop.xmtp.msky130_fd_pr__pfet_01v8[vds] ~", 1), "cannot read"),
    (lambda text: "\n".join(line for line in text.splitlines() if "xcore.xfold.xmfcn" not in line) + "\n", "xcore.xfold.xmfcn"),
    (lambda text: text.replace("\nend", "\n"), "did not finish"),
    (lambda text: "", "did not finish"),
    (lambda text: "end\n", "no point"),
])
def test_a_garbled_or_cut_log_fails(damage, words):
    with pytest.raises(MarginError) as err:
        parse(damage(LOG), EXPECTED)
    print(err.value)
    assert words in str(err.value)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MarginError, match="not found"):
        parse_file(tmp_path / "op.log", EXPECTED)


def test_the_captured_log_reads_from_its_file():
    assert parse_file(CASES / "op_tt.txt", EXPECTED) == parse(LOG, EXPECTED)


def test_worst_of_nothing_fails():
    with pytest.raises(MarginError):
        worst([])


def test_a_corner_outside_the_specification_is_refused():
    with pytest.raises(corners.CornerError, match="not in the specification"):
        corners.get("ss_cold")


def test_a_specification_for_another_kit_is_refused():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.load(CASES / "limits_nokit.toml")


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="not found"):
        corners.load(tmp_path / "absent.toml")


def test_the_corner_header_names_the_corner_files():
    header = corners.model_header(corners.get("ss_hot"), os.environ["PDK_ROOT"])
    print(header)
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and ".param vdd=1.62" in header


def node_voltages(text):
    """Node voltages printed at each point of an op log"""
    points, current = {}, None
    for line in text.splitlines():
        found = re.match(r"^point\s+(\S+)$", line.strip())
        if found:
            current = points.setdefault(float(found[1]), {})
        found = re.match(r"^v\(([\w.]+)\)\s*=\s*(\S+)$", line.strip())
        if found and current is not None:
            current[found[1]] = float(found[2])
    return points


@pytest.fixture(scope="module")
def live_tt(tmp_path_factory):
    """The op command at tt on a fresh rendering of the design file, and the same deck printing the source nodes."""
    from reiterativesizer import spice
    from reiterativesizer.margins import run_report
    from reiterativesizer.render import render
    folder = tmp_path_factory.mktemp("op")
    render(DESIGN_PATH, folder / "netlist")
    status = run_report("tt", DESIGN_PATH, folder / "netlist" / "ota.spice", folder / "op",
                        predicted=PREDICTED_CASE)
    log = (folder / "op" / "tt" / "op.log").read_text()
    print(f"op at tt exited {status}")

    # Rerun the deck with the degenerated sources' nodes, which the op deck does not print
    sources = ("print v(xdut.xcore.xtop.stp) v(xdut.xcore.xtop.stn) v(xdut.xcore.xfold.sfp) v(xdut.xcore.xfold.sfn) "
               "v(xdut.xcore.xfold.scp) v(xdut.xcore.xfold.scn)")
    deck = (folder / "op" / "tt" / "op.sp").read_text()
    deck, count = re.subn(r"(?m)^(print v\(vdd\) .*)$", lambda found: found[1] + "\n" + sources, deck)
    assert count == 3, "the op deck no longer prints its node voltages at three points"
    print(f"running the op deck with the source nodes in {folder / 'sources'}")
    nodes = spice.run(folder / "sources", deck, name="op.sp")
    return {"status": status, "log": log, "report": (folder / "op" / "tt" / "margins.txt").read_text(),
            "nodes": node_voltages(nodes), "points": parse(log, EXPECTED)}


def test_margins_agree_with_node_voltages_and_a_hand_vdsat(live_tt):
    values, nodes, first = live_tt["points"], live_tt["nodes"], node_voltages(live_tt["log"])

    # The second run must settle where the first did
    for point, at in first.items():
        for node, voltage in at.items():
            assert abs(nodes[point][node] - voltage) < 1e-6, f"{node} at vod={point:g}"

    # Terminal voltages of each device from the node voltages
    for point, at in nodes.items():
        supply, cs = at["vdd"], at["xdut.xcore.xin.cs"]
        expected = {
            "xcore.xtop.xmtp": at["xdut.xcore.xtop.stp"] - at["xdut.qp"], "xcore.xtop.xmtn": at["xdut.xcore.xtop.stn"] - at["xdut.qn"],
            "xcore.xtop.xmpcp": at["xdut.qp"] - at["outp"], "xcore.xtop.xmpcn": at["xdut.qn"] - at["outn"],
            "xcore.xfold.xmncp": at["outp"] - at["xdut.fp"], "xcore.xfold.xmncn": at["outn"] - at["xdut.fn"],
            "xcore.xfold.xmfp": at["xdut.fp"] - at["xdut.xcore.xfold.sfp"], "xcore.xfold.xmfn": at["xdut.fn"] - at["xdut.xcore.xfold.sfn"],
            "xcore.xfold.xmfcp": at["xdut.fp"] - at["xdut.xcore.xfold.scp"], "xcore.xfold.xmfcn": at["xdut.fn"] - at["xdut.xcore.xfold.scn"],
            "xcore.xin.xmt": supply - cs,
        }
        for path, vds in expected.items():
            got = values[point][path]["vds"]
            print(f"vod={point:g} {path}: report {got:.4f} V, nodes {vds:.4f} V")
            assert abs(got - vds) < 1e-3

    # VDSAT against the hand estimate 2 ID/gm, which a factor of 2 would leave
    for path in MARGIN_DEVICES:
        device = values[0.0][path]
        hand = 2 * abs(device["id"]) / abs(device["gm"])
        ratio = abs(device["vdsat"]) / hand
        print(f"{path}: VDSAT {abs(device['vdsat']) * 1e3:.0f} mV, 2 ID/gm {hand * 1e3:.0f} mV, ratio {ratio:.2f}")
        assert 0.6 < ratio < 1.4


# Terminal of every device on fp and the op quantities that make its capacitance
FOLDING_TERMINALS = {"xcore.xfold.xmfp": ("cdd", "capbd"), "xcore.xfold.xmfcp": ("cdd", "capbd"), "xcore.xin.xmb": ("cdd", "capbd"),
                     "xcore.xfold.xmncp": ("css", "capbs"), "xbn.xm1": ("cgg",)}


def test_the_report_gives_the_folding_net_at_every_point():
    points = parse(LOG, EXPECTED)
    report = report_of(LOG)[2]
    printed = [float(value) for value in re.findall(r"(?m)^\s+\S+ folding net fp: (\S+) fF", report)]
    print("\n".join(line for line in report.splitlines() if "folding" in line))
    assert len(printed) == len(points) == 3
    for point, value in zip(points, printed):
        total = sum(points[point][path][name] for path, names in FOLDING_TERMINALS.items() for name in names)
        assert value == pytest.approx(total * 1e15, abs=0.05)
    assert {path for path, _, _ in FOLDING} == set(FOLDING_TERMINALS)


@pytest.mark.parametrize("path, quantity", [("xcore.xfold.xmfp", "cdd"), ("xcore.xin.xmb", "capbd"), ("xcore.xfold.xmncp", "css"),
                                            ("xcore.xfold.xmncp", "capbs"), ("xbn.xm1", "cgg")])
def test_a_missing_capacitance_fails(path, quantity):
    text = "\n".join(line for line in LOG.splitlines()
                     if not re.match(rf"@m\.xdut\.{re.escape(path)}\.\S+\[{quantity}\] =", line)) + "\n"
    with pytest.raises(MarginError) as err:
        parse(text, EXPECTED)
    print(err.value)
    assert f"no {quantity} for {path}" in str(err.value)

    # The sum checks on its own as well
    points = parse(LOG, EXPECTED)
    del points[0.8][path][quantity]
    with pytest.raises(MarginError, match=f"no {quantity} for {re.escape(path)}"):
        folding_capacitance(points)


def test_a_report_without_the_folding_net_fails():
    points = parse(LOG, EXPECTED)
    rows, flags = evaluate(points, DESIGN)
    folding = folding_capacitance(points)
    del folding[-0.8]
    with pytest.raises(MarginError, match="no folding net capacitance at vod=-0.8"):
        format_report("tt", rows, flags, folding)


def test_the_folding_net_at_tt_agrees_with_a_hand_sum_from_the_tables(live_tt):
    """Hand sum at vod = 0: each device's per-um capacitance from the tt tables at its own VGS, VDS and VSB
    (VSB = -vbs as ngspice prints it) times w times nf of the design file. A drain counts cdd, the cascode's
    source counts cgs, which stands for css in saturation, and the booster's gate counts cgg. The tables hold
    no junction capacitance, so the hand sum leaves capbd and capbs out."""
    from reiterativesizer import tables
    per_um = {"drain": "cdd_per_um", "source": "cgs_per_um", "gate": "cgg_per_um"}
    values = live_tt["points"][0.0]
    hand = 0.0
    for path, role, terminal in FOLDING:
        element, bias = DESIGN["elements"][role], values[path]
        table = tables.load(element["model"], "tt")
        share = table.at(per_um[terminal], element["l"], bias["vgs"], bias["vds"], -bias["vbs"]) * element["w"] * element["nf"]
        print(f"{path} {terminal}: VGS {bias['vgs']:.3f} V, VDS {bias['vds']:.3f} V, VSB {-bias['vbs']:.3f} V, "
              f"{per_um[terminal]} x {element['w']:g} um x {element['nf']} = {share * 1e15:.1f} fF")
        hand += share
    printed = re.search(r"(?m)^\s+0\.00 folding net fp: (\S+) fF", live_tt["report"])
    assert printed, "the report gives no folding net at vod=0"
    report = float(printed[1]) * 1e-15
    print(f"folding net fp at tt: report {report * 1e15:.1f} fF, hand {hand * 1e15:.1f} fF, ratio {report / hand:.3f}")
    assert abs(report / hand - 1) < FOLDING_TOLERANCE


# Predicted levels at vod = 0

def set_node(text, net, value, point="0.0"):
    """Replace one printed node voltage at one point of the captured log."""
    head, _, rest = text.partition(f"point {point}\n")
    block, marker, tail = rest.partition("\npoint ")
    block, count = re.subn(rf"(?m)^(v\(xdut\.{net}\) = )\S+$", rf"\g<1>{value!r}", block)
    assert count == 1
    return head + f"point {point}\n" + block + marker + tail


def test_the_captured_levels_are_read_at_vod_zero():
    voltages = parse_levels(LOG)
    print(voltages)
    assert voltages == {"fp": 2.9102823134e-01, "fn": 2.9102823134e-01, "qp": 1.5529334445e+00, "qn": 1.5529334445e+00}
    assert parse_levels(LOG, 0.8)["fn"] == 2.9025433764e-01


def test_the_captured_tt_levels_are_within_the_limit_of_the_case_prediction():
    prediction = predicted_levels(PREDICTED_CASE, "tt")
    rows, flags = check_levels(parse_levels(LOG), prediction)
    table = format_levels(rows, flags)
    print(table)
    assert prediction == {"fold_net_v": 0.2935, "pcas_source_v": 1.548}
    assert flags == [] and not any(row["flag"] for row in rows)
    assert [line.split()[0] for line in table.splitlines()[3:7]] == ["fp", "fn", "qp", "qn"]
    assert table.splitlines()[-1] == "every level within 10 mV of its prediction"


@pytest.mark.parametrize("column, net", [("fold_net_v", "fp"), ("pcas_source_v", "qp")])
@pytest.mark.parametrize("offset, flagged", [(0.0105, True), (-0.0105, True), (0.0095, False), (-0.0095, False)])
def test_a_level_just_past_ten_millivolts_either_way_is_flagged(column, net, offset, flagged):
    voltages = parse_levels(LOG)
    prediction = predicted_levels(PREDICTED_CASE, "tt") | {column: voltages[net] - offset}
    rows, flags = check_levels(voltages, prediction)
    row = next(row for row in rows if row["column"] == column)
    print(f"{column} {offset * 1e3:+.1f} mV from the simulated level: {flags}")
    assert row["difference"] == pytest.approx(offset, abs=1e-12)
    assert row["flag"] is flagged
    assert len(flags) == flagged
    assert LEVEL_LIMIT == 0.010
    if flagged:
        assert flags[0].startswith(f"{row['level']} at vod=0: ") and f"{offset * 1e3:+.1f} mV" in flags[0]
        assert re.search(r"(?m)^\S+ .* FAR$", format_levels(rows, flags))


@pytest.mark.parametrize("column, first, second", [("fold_net_v", "fp", "fn"), ("fold_net_v", "fn", "fp"),
                                                   ("pcas_source_v", "qp", "qn"), ("pcas_source_v", "qn", "qp")])
@pytest.mark.parametrize("far, near, flagged", [(0.0105, 0.0095, True), (-0.0105, 0.0095, True),
                                                (0.0095, -0.0050, False)])
def test_the_worse_net_of_a_pair_decides_in_either_order(column, first, second, far, near, flagged):
    prediction = predicted_levels(PREDICTED_CASE, "tt")
    text = set_node(LOG, first, prediction[column] + far)
    text = set_node(text, second, prediction[column] + near)
    rows, flags = check_levels(parse_levels(text), prediction)
    row = next(row for row in rows if row["column"] == column)
    print(f"{first} {far * 1e3:+.1f} mV, {second} {near * 1e3:+.1f} mV: worst {row['worst']}, {flags}")
    assert row["worst"] == first and row["difference"] == pytest.approx(far, abs=1e-12)
    assert row["flag"] is flagged and len(flags) == flagged
    if flagged:
        assert f": {first} at " in flags[0]


def test_both_levels_can_flag_at_once():
    voltages = parse_levels(LOG)
    prediction = {"fold_net_v": voltages["fn"] + 0.020, "pcas_source_v": voltages["qn"] - 0.030}
    rows, flags = check_levels(voltages, prediction)
    print(format_levels(rows, flags))
    assert [flag.split(" at vod=0")[0] for flag in flags] == [name for _, name, _ in LEVELS]


@pytest.mark.parametrize("damage, words", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("v(xdut.fn)")) + "\n",
     "no node voltage of xdut.fn"),
    (lambda text: text.replace("v(xdut.qp) = 1.5529334445e+00", "", 1), "no node voltage of xdut.qp"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("v(")) + "\n",
     "no node voltage of xdut.fp, xdut.fn, xdut.qp, xdut.qn"),
    (lambda text: text.replace("v(xdut.fp) = 2.9102823134e-01", "v(xdut.fp) = x.9102823134e-01", 1), "not a number"),
    (lambda text: text.replace("v(xdut.qn) = 1.5529334445e+00", "v(xdut.qn) : 1.5529334445e+00", 1), "cannot read"),
    (lambda text: "v(xdut.fp) = 2.9e-01\n" + text, "line 1: cannot read"),
    (lambda text: "", "no node voltage"),
])
def test_a_log_without_a_readable_level_fails(damage, words):
    with pytest.raises(MarginError) as err:
        parse_levels(damage(LOG))
    print(err.value)
    assert words in str(err.value)


def test_a_damaged_node_line_at_another_point_fails_too():
    with pytest.raises(MarginError, match="not a number"):
        parse_levels(LOG.replace("v(xdut.fn) = 2.9025433764e-01", "v(xdut.fn) = nan?", 1))


@pytest.mark.parametrize("name, change, words", [
    ("absent", None, "not found, run"),
    ("empty", lambda text: "", "is empty"),
    ("garbled level", lambda text: text.replace("0.2935", "0.29x5"), "fold_net_v has an unreadable value '0.29x5'"),
    ("garbled booster", lambda text: text.replace("65.0", "sixty-five"), "bn_gain_db has an unreadable value"),
    ("no level columns", lambda text: "\n".join(",".join(line.split(",")[:-2]) for line in text.splitlines()) + "\n",
     "no column fold_net_v, pcas_source_v"),
    ("no tt row", lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tt,")) + "\n",
     "no row for tt"),
    ("foreign corner", lambda text: text.replace("ss_hot,", "ss_cold,"), "corner 'ss_cold' is not in the specification"),
])
def test_a_missing_or_garbled_prediction_fails_and_names_the_sizer(tmp_path, name, change, words):
    path = tmp_path / "predicted.csv"
    if change:
        path.write_text(change(PREDICTED_CASE.read_text()))
    with pytest.raises(MarginError) as err:
        predicted_levels(path, "tt")
    print(f"{name}: {err.value}")
    assert words in str(err.value) and f"`{SIZE_COMMAND}`" in str(err.value)


def test_the_op_command_fails_on_a_missing_prediction_before_its_run(tmp_path, capsys):
    from reiterativesizer.cli import main
    status = main(["op", "--corner", "tt", "--design", str(DESIGN_PATH),
                   "--netlist", str(ROOT / "netlist" / "ota.spice"), "--out", str(tmp_path / "op"),
                   "--predicted", str(tmp_path / "absent.csv")])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and SIZE_COMMAND in error and "absent.csv" in error
    assert not (tmp_path / "op").exists()


def test_the_live_level_table_gives_the_logged_nodes(live_tt):
    voltages = parse_levels(live_tt["log"])
    report = live_tt["report"]
    print(report[report.index("levels at vod=0"):])
    for net, value in voltages.items():
        found = re.search(rf"(?m)^{net} +.* V +(\S+) V +\S+ mV", report)
        assert found and float(found[1]) == pytest.approx(value, abs=5e-5)
    flagged = bool(check_levels(voltages, predicted_levels(PREDICTED_CASE, "tt"))[1])
    assert ("FLAG" in report.split("levels at vod=0")[1]) is flagged


@pytest.mark.parametrize("moved, folder", [({"temp": 40.0}, "tt_temp40"), ({"vdd": 1.7}, "tt_vdd1.7"),
                                           ({"vicm": 0.2}, "tt_vicm0.2")])
def test_a_moved_corner_skips_only_the_level_table(tmp_path, moved, folder):
    from reiterativesizer.margins import run_report
    from reiterativesizer.render import render
    render(DESIGN_PATH, tmp_path / "netlist")
    (name, value), = moved.items()
    print(f"op at tt with {name}={value:g} and no prediction file")
    run_report("tt", DESIGN_PATH, tmp_path / "netlist" / "ota.spice", tmp_path / "op",
               predicted=tmp_path / "absent.csv", **moved)
    report = (tmp_path / "op" / folder / "margins.txt").read_text()
    print(report)
    assert f"level table skipped: the sizer predicts the levels at tt itself, not with {name}={value:g}" in report
    assert "levels at vod=0" not in report
    assert "least margin:" in report and "folding net fp:" in report
