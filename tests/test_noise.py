"""Noise breakdown by device"""
import csv
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from reiterativesizer import corners, spice
from reiterativesizer.cli import main
from reiterativesizer.compare import PREDICTED_COLUMNS
from reiterativesizer import noise
from reiterativesizer.noise import (NoiseError, agreement, breakdown, control, drain_noise, format_hand, format_roles,
                                    format_table, gamma, hand_figures, hierarchy, op_name, read, read_op,
                                    read_prediction, roles, run_noise, signal_path)
from reiterativesizer.tables import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23

# Hand-made network and its noise plot
NETLIST = """.subckt amp inp out vdd vss
xm1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xr1 out vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=10
d1 out vdd clamp_diode
.ends amp
.subckt resnoise_xhigh_po a b w=0.69 l=1
rn a b 30k
gn a b a b -33.3u
.ends resnoise_xhigh_po
xdut inp out vdd 0 amp
xnoise_xdut_xr1 xdut.out vdd resnoise_xhigh_po w=0.69 l=10
rload out 0 10k
dclamp_high_out out vdd clamp_diode
.model clamp_diode d is=1e-14
"""
DESIGN = hierarchy(NETLIST)
FREQUENCY = np.array([10.0, 1e3, 1e5])
GAIN = np.array([200.0, 150.0, 20.0])
MOSFET = "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8"
HEAD1, HEAD2 = "onoise_r.xdut.xr1.x0.rend1", "onoise_r.xdut.xr1.x0.rend2"
LOAD = "onoise_rload"

# Output densities in nV/rtHz of each generator at 10 Hz, 1 kHz and 100 kHz
GENERATORS = {
    MOSFET: {".id": [3, 3, 3], ".rd": [1, 1, 1], ".1overf": [40, 4, 0.4], ".igs": [0, 0, 0]},
    HEAD1: {"_thermal": [2, 2, 2], "_1overf": [0, 0, 0]},
    HEAD2: {"_thermal": [2, 2, 2], "_1overf": [0, 0, 0]},
    LOAD: {"_thermal": [5, 5, 5], "_1overf": [0, 0, 0]},
}


def plot(generators=GENERATORS, order=None, scale=1.0):
    """A noise1 plot from generator densities; scale sets what the devices' shares sum to."""
    raw, output = {"frequency": FREQUENCY}, np.zeros(len(FREQUENCY))
    for total in order or generators:
        power = np.zeros(len(FREQUENCY))
        for suffix, density in generators[total].items():
            raw[total + suffix] = np.array(density, dtype=float) * 1e-9
            power += raw[total + suffix] ** 2
        raw[total] = np.sqrt(power)
        output += power
    raw["onoise_spectrum"] = np.sqrt(output / scale)
    raw["inoise_spectrum"] = np.sqrt(output) / GAIN
    return raw


def write_raw(path, raw):
    names = list(raw)
    header = ["Title: * hand-made noise plot", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(raw[names[0]])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([raw[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def by_device(rows):
    return {row["device"]: row for row in rows}


def test_contributions_are_grouped_by_instance_and_split_by_vector_name():
    rows, totals = breakdown(plot(), DESIGN)
    print(format_table("hand-made plot", rows, totals), end="")
    found = by_device(rows)
    assert set(found) == {"xdut.xm1", "xdut.xr1", "rload"}
    assert found["xdut.xm1"]["kind"] == "mosfet" and found["rload"]["kind"] == "resistor"
    assert found["xdut.xr1"]["kind"] == "resistor head"

    # Check the split at 100 kHz against the generators' squares
    output = 3 ** 2 + 1 ** 2 + 0.4 ** 2 + 2 * 2 ** 2 + 5 ** 2
    mosfet = found["xdut.xm1"]
    assert mosfet["thermal_100k"] == pytest.approx(100 * (3 ** 2 + 1 ** 2) / output)
    assert mosfet["flicker_100k"] == pytest.approx(100 * 0.4 ** 2 / output)
    assert found["xdut.xr1"]["thermal_100k"] == pytest.approx(100 * 2 * 2 ** 2 / output)
    assert found["xdut.xr1"]["flicker_100k"] == 0
    assert mosfet["vn_100k_nv"] == pytest.approx(math.sqrt(3 ** 2 + 1 ** 2 + 0.4 ** 2) / GAIN[2])
    assert totals["100k"]["total_nv"] == pytest.approx(math.sqrt(output) / GAIN[2])
    assert totals["10"]["sum_pct"] == pytest.approx(100)


def test_unequal_shares_rank_the_same_in_both_orders():
    # The load leads at 100 kHz and the mosfet at 10 Hz, and the 100 kHz share ranks
    forward = [row["device"] for row in breakdown(plot(), DESIGN)[0]]
    backward = [row["device"] for row in breakdown(plot(order=list(GENERATORS)[::-1]), DESIGN)[0]]
    print(f"forward {forward}, backward {backward}")
    assert forward == backward == ["rload", "xdut.xm1", "xdut.xr1"]

    # Swap the load's and the mosfet's thermal parts, and the order follows
    swapped = {**GENERATORS, MOSFET: {**GENERATORS[MOSFET], ".id": [5, 5, 5], ".rd": [0, 0, 0]},
               LOAD: {"_thermal": [3.1, 3.1, 3.1], "_1overf": [0, 0, 0]}}
    for order in (list(swapped), list(swapped)[::-1]):
        ranked = [row["device"] for row in breakdown(plot(swapped, order=order), DESIGN)[0]]
        print(f"swapped {ranked}")
        assert ranked == ["xdut.xm1", "rload", "xdut.xr1"]


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_shares_must_sum_to_the_total_within_one_percent(scale, passes):
    print(f"shares summing to {100 * scale:.2f} % of the total")
    if passes:
        totals = breakdown(plot(scale=scale), DESIGN)[1]
        assert totals["100k"]["sum_pct"] == pytest.approx(100 * scale)
    else:
        with pytest.raises(NoiseError, match="sum to"):
            breakdown(plot(scale=scale), DESIGN)


@pytest.mark.parametrize("missing", ["frequency", "inoise_spectrum", "onoise_spectrum"])
def test_a_missing_vector_fails(missing):
    raw = plot()
    del raw[missing]
    print(f"plot without {missing}")
    with pytest.raises(NoiseError, match=missing):
        breakdown(raw, DESIGN)


def test_a_plot_without_device_spectra_fails():
    raw = {name: plot()[name] for name in ("frequency", "inoise_spectrum", "onoise_spectrum")}
    with pytest.raises(NoiseError, match="no device"):
        breakdown(raw, DESIGN)


@pytest.mark.parametrize("name, message", [
    ("onoise_total", "unparsed noise vector onoise_total"),
    ("onoise_q.xdut.q1", "unparsed noise vector onoise_q.xdut.q1"),
    ("onoise_rload_shot", "unparsed noise vector onoise_rload_shot"),
    ("onoise_dnone", "names no device"),
    ("onoise_r.xdut.xr7.x0.rend1", "names no device"),
])
def test_an_unknown_vector_fails(name, message):
    print(f"plot with {name}")
    raw = plot() | {name: np.ones(len(FREQUENCY))}
    with pytest.raises(NoiseError, match=message):
        breakdown(raw, DESIGN)


def test_diodes_are_devices_of_their_own():
    diodes = {"onoise_dclamp_high_out": {"_rs": [0.5, 0.5, 0.5], "_id": [1, 1, 1], "_1overf": [6, 0.6, 0.06]},
              "onoise_d.xdut.d1": {"_rs": [0, 0, 0], "_id": [2, 2, 2], "_1overf": [0, 0, 0]}}
    rows, totals = breakdown(plot(GENERATORS | diodes), DESIGN)
    found = by_device(rows)
    print(f"diode rows {[(row['device'], row['kind']) for row in rows if row['kind'] == 'diode']}")
    assert found["dclamp_high_out"]["kind"] == found["xdut.d1"]["kind"] == "diode"

    output = 3 ** 2 + 1 ** 2 + 0.4 ** 2 + 2 * 2 ** 2 + 5 ** 2 + 0.5 ** 2 + 1 ** 2 + 0.06 ** 2 + 2 ** 2
    assert found["dclamp_high_out"]["thermal_100k"] == pytest.approx(100 * (0.5 ** 2 + 1 ** 2) / output)
    assert found["dclamp_high_out"]["flicker_100k"] == pytest.approx(100 * 0.06 ** 2 / output)
    assert found["xdut.d1"]["share_100k"] == pytest.approx(100 * 2 ** 2 / output)
    assert totals["100k"]["sum_pct"] == pytest.approx(100)


def test_a_companion_counts_as_the_body_of_its_kit_resistor():
    companion = {"onoise_r.xnoise_xdut_xr1.rn": {"_thermal": [4, 4, 4], "_1overf": [0, 0, 0]}}
    rows, totals = breakdown(plot(GENERATORS | companion), DESIGN)
    found = {(row["device"], row["kind"]): row for row in rows}
    print(f"resistor rows {[key for key in found if key[0] == 'xdut.xr1']}")
    assert {kind for device, kind in found if device == "xdut.xr1"} == {"resistor head", "resistor body"}

    output = 3 ** 2 + 1 ** 2 + 0.4 ** 2 + 2 * 2 ** 2 + 5 ** 2 + 4 ** 2
    assert found["xdut.xr1", "resistor body"]["thermal_100k"] == pytest.approx(100 * 4 ** 2 / output)
    assert found["xdut.xr1", "resistor head"]["thermal_100k"] == pytest.approx(100 * 2 * 2 ** 2 / output)
    assert totals["100k"]["sum_pct"] == pytest.approx(100)


def test_a_companion_of_no_kit_resistor_fails():
    design = hierarchy(NETLIST + "xnoise_xdut_xr9 xdut.out vdd resnoise_xhigh_po w=0.69 l=10\n")
    stray = {"onoise_r.xnoise_xdut_xr9.rn": {"_thermal": [4, 4, 4], "_1overf": [0, 0, 0]}}
    print("companion xnoise_xdut_xr9 without xdut.xr9")
    with pytest.raises(NoiseError, match="xnoise_xdut_xr9 stands for 0 res_xhigh_po"):
        breakdown(plot(GENERATORS | stray), design)

    # Name a second kit resistor whose path flattens to the same companion name
    design = hierarchy(NETLIST + "xdut_xr1 out vdd 0 sky130_fd_pr__res_xhigh_po_0p69 l=10\n")
    own = {"onoise_r.xnoise_xdut_xr1.rn": {"_thermal": [4, 4, 4], "_1overf": [0, 0, 0]}}
    print("companion xnoise_xdut_xr1 with both xdut.xr1 and xdut_xr1")
    with pytest.raises(NoiseError, match="xnoise_xdut_xr1 stands for 2 res_xhigh_po"):
        breakdown(plot(GENERATORS | own), design)



def test_a_subcircuit_that_contains_itself_fails():
    print("subcircuit loop inside itself")
    with pytest.raises(NoiseError, match="loop contains itself"):
        hierarchy(".subckt loop a\nxinner a loop\n.ends loop\nxtop n loop\n")


# Hand-made folding stage with two sides, parallel resistor units and a lone device whose name ends in p
FOLD = hierarchy(""".subckt fold inp inn outp outn vss
xmfp outp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmfn outn inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xrfp_0 outp vss vss sky130_fd_pr__res_xhigh_po_5p73 l=10
xrfp_1 outp vss vss sky130_fd_pr__res_xhigh_po_5p73 l=10
xrfn_0 outn vss vss sky130_fd_pr__res_xhigh_po_5p73 l=10
xrfn_1 outn vss vss sky130_fd_pr__res_xhigh_po_5p73 l=10
xmp outp outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends fold
xdut inp inn outp outn 0 fold
""")


def fold(lone=5.0, side=4.0, unit=2.6):
    """Generators of the folding stage, flat in frequency but for the sides' flicker noise."""
    generators = {f"onoise.m.xdut.xmf{letter}.msky130_fd_pr__nfet_01v8": {".id": [side] * 3, ".1overf": [side, 0, 0]}
                  for letter in "pn"}
    generators |= {f"onoise_r.xdut.xrf{letter}_{index}.x0.rend1": {"_thermal": [unit] * 3, "_1overf": [0] * 3}
                   for letter in "pn" for index in range(2)}
    generators["onoise.m.xdut.xmp.msky130_fd_pr__nfet_01v8"] = {".id": [lone] * 3, ".1overf": [0] * 3}
    return generators


def test_roles_sum_both_sides_and_every_unit():
    rows, totals = breakdown(plot(fold()), FOLD)
    summary = roles(rows)
    print(format_roles("folding stage", summary), end="")
    found = {entry["role"]: entry for entry in summary}
    assert set(found) == {"xdut.xmf", "xdut.xrf", "xdut.xmp"}
    assert (found["xdut.xmf"]["rows"], found["xdut.xrf"]["rows"], found["xdut.xmp"]["rows"]) == (2, 4, 1)
    assert found["xdut.xrf"]["kind"] == "resistor"

    # Check every column against the rows of the role
    for role, members in [("xdut.xmf", {"xdut.xmfp", "xdut.xmfn"}), ("xdut.xmp", {"xdut.xmp"}),
                          ("xdut.xrf", {"xdut.xrfp_0", "xdut.xrfp_1", "xdut.xrfn_0", "xdut.xrfn_1"})]:
        for column in ("share_100k", "thermal_100k", "flicker_100k", "share_10", "thermal_10", "flicker_10"):
            expected = sum(row[column] for row in rows if row["device"] in members)
            assert found[role][column] == pytest.approx(expected)
    assert found["xdut.xmf"]["flicker_10"] > 0
    assert sum(entry["share_100k"] for entry in summary) == pytest.approx(totals["100k"]["sum_pct"])


@pytest.mark.parametrize("lone, expected", [(5.0, ["xdut.xmf", "xdut.xrf", "xdut.xmp"]),
                                            (5.8, ["xdut.xmp", "xdut.xmf", "xdut.xrf"])])
def test_unequal_role_sums_rank_the_same_in_both_orders(lone, expected):
    # The lone device leads every single row, and the sides and units lead only once summed
    generators = fold(lone=lone)
    for order in (list(generators), list(generators)[::-1]):
        rows = breakdown(plot(generators, order=order), FOLD)[0]
        for listed in (rows, rows[::-1]):
            ranked = [entry["role"] for entry in roles(listed)]
            print(f"lone device at {lone} nV/rtHz, roles {ranked}")
            assert ranked == expected
    assert rows[0]["device"] == "xdut.xmp"


def test_a_zero_total_fails():
    raw = plot()
    raw["inoise_spectrum"][2] = 0
    with pytest.raises(NoiseError, match="no positive total at 100000 Hz"):
        breakdown(raw, DESIGN)


def test_a_point_outside_the_sweep_fails():
    raw = plot() | {"frequency": np.array([10.0, 1e3, 0.99e5])}
    with pytest.raises(NoiseError, match="100000 Hz is not a point"):
        breakdown(raw, DESIGN)


def test_a_raw_file_reads_back(tmp_path):
    rows = breakdown(read(write_raw(tmp_path / "noise.raw", plot())), DESIGN)[0]
    print(f"read back {[row['device'] for row in rows]}")
    assert [row["device"] for row in rows] == ["rload", "xdut.xm1", "xdut.xr1"]


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        read(tmp_path / "none.raw")

    whole = write_raw(tmp_path / "noise.raw", plot()).read_bytes()
    for name, data in [("cut", whole[:-5]), ("header", b"Title: x\nVariables:\n\tnot a line\nBinary:\n" + whole[-64:]),
                       ("text", b"no raw file at all\n")]:
        print(f"garbled raw file: {name}")
        (tmp_path / f"{name}.raw").write_bytes(data)
        with pytest.raises(NoiseError, match="garbled"):
            read(tmp_path / f"{name}.raw")

    raw = plot()
    raw["onoise_spectrum"][1] = np.nan
    with pytest.raises(NoiseError, match="not a number"):
        breakdown(read(write_raw(tmp_path / "nan.raw", raw)), DESIGN)


def test_the_command_fails_on_a_wrong_corner_and_without_ngspice(tmp_path, monkeypatch, capsys):
    assert main(["noise", "--corner", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err

    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["noise", "--corner", "tt", "--netlist", str(ROOT / "netlist"), "--out", str(tmp_path),
                 "--predicted", str(CASES / "noise_predicted.csv")]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "ngspice is not on PATH" in error


@pytest.fixture(scope="module")
def corner_run(tmp_path_factory):
    """The noise command's run at a corner on the committed netlist, made once a module."""
    done = {}

    def run(corner):
        if corner not in done:
            folder = tmp_path_factory.mktemp(f"noise_{corner}")
            print(f"running the noise command at {corner} in {folder}")
            done[corner] = (folder, run_noise(corner, ROOT / "netlist", folder, predicted=folder / "none.csv"))
        return done[corner]
    return run


def test_the_total_at_tt_agrees_with_the_noise_bench(tmp_path, corner_run):
    folder, (rows, totals, figures) = corner_run("tt")

    # Run the bench as the sign-off does, with its own control block
    netlist = ROOT / "netlist"
    header = corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"])
    text = spice.deck("noise at tt", header, [netlist / "ota.spice"], spice.bench_body(ROOT / "benches" / "noise.sp"))
    print("running the noise bench at tt")
    bench = spice.figures(spice.run(tmp_path / "bench", text), ["vn_100k_nv"])["vn_100k_nv"]
    total = totals["100k"]["total_nv"]
    print(f"breakdown {total:.4f} nV/rtHz, bench {bench:.4f} nV/rtHz at 100 kHz")
    assert (folder / "tt" / "breakdown.csv").is_file()
    assert total == pytest.approx(bench, rel=0.005)


@pytest.fixture(scope="module")
def xhigh_po(tmp_path_factory):
    """Figures of the res_xhigh_po_0p69 deck at tt, with the run's temperature in K."""
    header = corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"])
    text = spice.deck("res_xhigh_po_0p69 noise at tt", header, [], spice.bench_body(CASES / "xhigh_po_companion.sp"))
    print("running the res_xhigh_po_0p69 deck at tt")
    log = spice.run(tmp_path_factory.mktemp("xhigh_po"), text)
    found = spice.figures(log, ["va", "vb", "r_formula", "vn_kit", "vn_companion"])
    temperature = re.search(r"Doing analysis at TEMP = (\S+)", log)
    assert temperature, "the log names no analysis temperature"
    found["kelvin"] = float(temperature[1]) + 273.15
    found["r_dc"] = found["va"] / 1e-6
    print(f"kit resistor {found['r_dc']:.1f} ohm from its DC voltage, {found['r_formula']:.1f} ohm by the formula, "
          f"{found['kelvin']:.2f} K")
    return found


def test_the_kit_resistor_body_has_no_noise(xhigh_po):
    thermal = math.sqrt(4 * BOLTZMANN * xhigh_po["kelvin"] * xhigh_po["r_formula"])
    print(f"kit resistor alone {xhigh_po['vn_kit'] * 1e9:.3f} nV/rtHz, 4kTR gives {thermal * 1e9:.3f} nV/rtHz")
    assert xhigh_po["vn_kit"] < thermal / 4, (
        "res_xhigh_po_0p69 now shows its body's thermal noise, so a kit update that adds the body noise was seen: "
        "remove the noise bench's resistor companions")


def test_the_companion_adds_4ktr_and_keeps_the_dc_voltage(xhigh_po):
    thermal = math.sqrt(4 * BOLTZMANN * xhigh_po["kelvin"] * xhigh_po["r_formula"])
    added = math.sqrt(xhigh_po["vn_companion"] ** 2 - xhigh_po["vn_kit"] ** 2)
    shift = xhigh_po["vb"] / xhigh_po["va"] - 1
    print(f"companion adds {added * 1e9:.3f} nV/rtHz against {thermal * 1e9:.3f} nV/rtHz by hand, "
          f"DC shift {shift:.2e}")
    assert abs(shift) < 1e-6
    assert added == pytest.approx(thermal, rel=0.05)
    assert xhigh_po["r_dc"] == pytest.approx(xhigh_po["r_formula"], rel=0.05)


# Hand-made signal path with the instance names of ota and its core; xrfp_1 is drawn the other way round,
# and xrx sits beside the source net of xmfp without degenerating it
SIGNAL = """.subckt ota_input inp inn fp fn vbp vdd vss
xmt cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=20
xma fn inp cs cs sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=40
xmb fp inn cs cs sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=40
.ends ota_input
.subckt ota_top qp qn outp outn bp vbpt vdd vss
xrtp_0 vdd stp vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xrtn_0 vdd stn vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xmtp qp vbpt stp vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=30
xmtn qn vbpt stn vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=30
xmpcp outp bp qp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=12
.ends ota_top
.subckt ota_fold fp fn vbnf cmc vss
xmfp fp vbnf sfp vss sky130_fd_pr__nfet_01v8 w=15 l=4 m=40
xmfn fn vbnf sfn vss sky130_fd_pr__nfet_01v8 w=15 l=4 m=40
xrfp_0 sfp vss vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xrfp_1 vss sfp vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xrfn_0 sfn vss vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xrfn_1 sfn vss vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xmfcp fp cmc scp vss sky130_fd_pr__nfet_01v8 w=15 l=4 m=4
xmfcn fn cmc scn vss sky130_fd_pr__nfet_01v8 w=15 l=4 m=4
xrfcp scp vss vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xrfcn scn vss vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
xrx sfp fp vss sky130_fd_pr__res_xhigh_po_5p73 l=15.5
.ends ota_fold
.subckt ota_core inp inn outp outn vdd vss
xin inp inn fp fn vbp vdd vss ota_input
xtop qp qn outp outn bp vbpt vdd vss ota_top
xfold fp fn vbnf cmc vss ota_fold
.ends ota_core
.subckt ota vdd vss inp inn outp outn
xcore inp inn outp outn vdd vss ota_core
.ends ota
.subckt resnoise_xhigh_po a b w=0.69 l=1
rn a b 30k
gn a b a b -33.3u
.ends resnoise_xhigh_po
xdut vdd 0 inp inn outp outn ota
"""
UNITS = ["xdut.xcore.xtop.xrtp_0", "xdut.xcore.xtop.xrtn_0", "xdut.xcore.xfold.xrfp_0", "xdut.xcore.xfold.xrfp_1", "xdut.xcore.xfold.xrfn_0",
         "xdut.xcore.xfold.xrfn_1", "xdut.xcore.xfold.xrfcp", "xdut.xcore.xfold.xrfcn", "xdut.xcore.xfold.xrx"]
KELVIN_TT = 27.0 + 273.15
FOUR_KT = 4 * BOLTZMANN * KELVIN_TT


def signal(text=SIGNAL, units=UNITS):
    return hierarchy(text + "".join(f"xnoise_{unit.replace('.', '_')} a b resnoise_xhigh_po w=5.73 l=15.5\n"
                                    for unit in units))


# Operating point of the hand-made path; the input devices differ on purpose
MOSFETS = {
    "xdut.xcore.xin.xmb": dict(gm=1.2e-3, gds=2.6e-6, gmbs=3.3e-4, id=7.4e-5, vgs=1.03, vds=0.89, vbs=0.0, w=12.5e-6,
                         l=1e-6, m=40),
    "xdut.xcore.xin.xma": dict(gm=1.0e-3, gds=2.4e-6, gmbs=3.0e-4, id=6.2e-5, vgs=1.01, vds=0.90, vbs=0.0, w=12.5e-6,
                         l=1e-6, m=40),
    "xdut.xcore.xfold.xmfp": dict(gm=2.6e-3, gds=2.6e-5, gmbs=6.0e-4, id=1.5e-4, vgs=0.64, vds=0.21, vbs=-0.08, w=15e-6,
                            l=4e-6, m=40),
    "xdut.xcore.xfold.xmfcp": dict(gm=2.6e-4, gds=2.6e-6, gmbs=6.0e-5, id=1.5e-5, vgs=0.64, vds=0.21, vbs=-0.08, w=15e-6,
                             l=4e-6, m=4),
    "xdut.xcore.xtop.xmtp": dict(gm=1.2e-3, gds=3.3e-5, gmbs=3.1e-4, id=8.8e-5, vgs=1.13, vds=0.17, vbs=-0.08, w=16e-6,
                            l=2e-6, m=30),
}
MOSFETS |= {"xdut.xcore.xfold.xmfn": MOSFETS["xdut.xcore.xfold.xmfp"], "xdut.xcore.xfold.xmfcn": MOSFETS["xdut.xcore.xfold.xmfcp"],
            "xdut.xcore.xtop.xmtn": MOSFETS["xdut.xcore.xtop.xmtp"]}
RESISTORS = {"xdut.xcore.xfold.xrfp_0": 1100.0, "xdut.xcore.xfold.xrfp_1": 1100.0, "xdut.xcore.xfold.xrfn_0": 1100.0,
             "xdut.xcore.xfold.xrfn_1": 1100.0, "xdut.xcore.xfold.xrfcp": 5500.0, "xdut.xcore.xfold.xrfcn": 5500.0,
             "xdut.xcore.xtop.xrtp_0": 900.0, "xdut.xcore.xtop.xrtn_0": 900.0}
NFET = {"sid_thermal_per_um": 2.0e-25, "gm_per_um": 6.0e-6, "sid_flicker_1hz_per_um": 2.0e-21, "flicker_slope": 0.9}
PFET = {"sid_thermal_per_um": 1.0e-25, "gm_per_um": 4.0e-6, "sid_flicker_1hz_per_um": 5.0e-22, "flicker_slope": 1.0}


def op_figures():
    op = {op_name(path, quantity): value for path, figures in MOSFETS.items() for quantity, value in figures.items()}
    return op | {op_name(unit, "r"): value for unit, value in RESISTORS.items()}


class Stub:
    """A device table with fixed figures, which records every bias asked."""

    def __init__(self, figures):
        self.figures, self.asked = figures, []

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        self.asked.append((quantity, l, vgs, vds, vsb))
        return self.figures[quantity]


def bench_rows():
    """Breakdown rows of the hand-made path at 3 and 1 nV/rtHz, and one row of each group left out."""
    rows = [{"device": path, "kind": "mosfet", "vn_100k_nv": 3.0, "vn_10_nv": 100.0, "share_100k": 10.0,
             "share_10": 10.0} for path in MOSFETS]
    rows += [{"device": unit, "kind": "resistor body", "vn_100k_nv": 1.0, "vn_10_nv": 1.0, "share_100k": 1.0,
              "share_10": 0.0} for unit in RESISTORS]
    for device, kind, share in [("xdut.xcore.xfold.xrfp_0", "resistor head", 0.3), ("xdut.xcore.xtop.xmpcp", "mosfet", 0.01),
                                ("xdut.xbn.xm5", "mosfet", 1.2), ("xdut.xbp.xm1", "mosfet", 0.4),
                                ("xdut.xcore.xin.xmt", "mosfet", 0.02), ("dclamp_low_xdut_xcore_sfp", "diode", 0.001)]:
        rows.append({"device": device, "kind": kind, "vn_100k_nv": 0.1, "vn_10_nv": 0.1, "share_100k": share,
                     "share_10": 2 * share})
    return rows


BENCH_TOTALS = {"100k": {"bench_nv": 9.0}, "10": {"bench_nv": 300.0}}


def stub_figures():
    tables = {"nfet_01v8": Stub(NFET), "pfet_01v8": Stub(PFET)}
    terms = signal_path(signal())
    figures = hand_figures(op_figures(), terms, {"name": "tt", "temp": 27.0}, bench_rows(), BENCH_TOTALS,
                           table_of=tables.__getitem__)
    return figures, tables


def test_the_signal_path_is_found_by_name_and_its_degeneration_by_net():
    terms = {term["path"]: term for term in signal_path(signal())}
    for path, term in terms.items():
        print(f"{term['role']:<20} side {term['side']} {path:<14} {term['device']:<10} units {term['units']}")
    assert terms["xdut.xcore.xin.xmb"]["side"] == "p" and terms["xdut.xcore.xin.xma"]["side"] == "n"
    assert terms["xdut.xcore.xin.xmb"]["units"] == []
    assert terms["xdut.xcore.xfold.xmfp"]["units"] == ["xdut.xcore.xfold.xrfp_0", "xdut.xcore.xfold.xrfp_1"]
    assert terms["xdut.xcore.xfold.xmfcn"]["units"] == ["xdut.xcore.xfold.xrfcn"]
    assert terms["xdut.xcore.xtop.xmtp"]["units"] == ["xdut.xcore.xtop.xrtp_0"]
    assert terms["xdut.xcore.xtop.xmtp"]["device"] == "pfet_01v8"

    # Ask the op for every quantity and for each companion's plain resistor
    block = control(list(terms.values()), signal())
    assert "let op_xdut_xcore_xfold_xmfp_gmbs = @m.xdut.xcore.xfold.xmfp.msky130_fd_pr__nfet_01v8[gmbs]" in block
    assert "let op_xdut_xcore_xfold_xrfp_1_r = @r.xnoise_xdut_xcore_xfold_xrfp_1.rn[resistance]" in block
    assert block.index("write op.raw") < block.index("noise v(outp,outn)")


@pytest.mark.parametrize("text, units, message", [
    (SIGNAL.replace("xmfcn fn cmc scn vss sky130_fd_pr__nfet_01v8 w=15 l=4 m=4\n", ""), UNITS,
     "no kit device xdut.xcore.xfold.xmfcn"),
    (SIGNAL.replace("stn vdd sky130_fd_pr__pfet_01v8 ", "stn vdd sky130_fd_pr__pfet_g5v0d10v5 "), UNITS,
     "xdut.xcore.xtop.xmtn is sky130_fd_pr__pfet_g5v0d10v5, which the device tables do not hold"),
    (SIGNAL.replace("xrfcp scp vss vss", "xrfcp scp fp vss"), UNITS,
     "xdut.xcore.xfold.xmfcp has no kit resistor between its source scp and its body vss"),
    (SIGNAL, [unit for unit in UNITS if unit != "xdut.xcore.xfold.xrfp_1"], "xdut.xcore.xfold.xrfp_1 has no noise companion"),
    (SIGNAL.replace("xmfp fp vbnf sfp vss sky130", "xmfp fp vbnf sfp sky130"), UNITS,
     "xdut.xcore.xfold.xmfp has 3 terminals"),
])
def test_a_signal_path_that_does_not_fit_fails(text, units, message):
    print(f"expecting: {message}")
    with pytest.raises(NoiseError, match=message):
        signal_path(signal(text, units))


def test_thermal_and_flicker_noise_of_one_device_by_hand():
    table = Stub(NFET)
    bias = {"l": 4.0, "vgs": 0.64, "vds": 0.21, "vsb": 0.08, "width": 600.0, "gm": 2.6e-3}
    coefficient = gamma(table, bias, KELVIN_TT)
    thermal, flicker = drain_noise(table, bias, KELVIN_TT, 1e5)
    print(f"gamma {coefficient:.4f}, thermal {thermal:.4e} A2/Hz, flicker {flicker:.4e} A2/Hz at 100 kHz")

    # gamma = 2e-25/(4kT·6e-6); thermal = 2e-25·2.6e-3/6e-6; flicker = 2e-21·600/1e5^0.9
    assert coefficient == pytest.approx(2.0e-25 / (FOUR_KT * 6.0e-6))
    assert thermal == pytest.approx(8.6667e-23, rel=1e-4)
    assert flicker == pytest.approx(3.7947e-23, rel=1e-4)
    assert table.asked[0][1:] == (4.0, 0.64, 0.21, 0.08)


def test_gamma_at_one_bias_from_two_table_rows():
    # Take the two rows of a grid point, away from the interpolation
    table = load("nfet_01v8", "tt")
    point = {"l": 4.0, "vds": 0.2, "vsb": 0.0, "vgs": 0.65}

    def row(frame):
        found = frame[np.isclose(frame["l"], point["l"]) & np.isclose(frame["vds"], point["vds"])
                      & np.isclose(frame["vsb"], point["vsb"]) & np.isclose(frame["vgs"], point["vgs"])]
        assert len(found) == 1
        return found.iloc[0]

    noise_row, dc_row = row(table.noise), row(table.dc)
    by_hand = noise_row["sid_thermal_per_um"] / (FOUR_KT * dc_row["gm_per_um"])
    bias = point | {"width": 600.0, "gm": 2.6e-3}
    found = gamma(table, bias, KELVIN_TT)
    thermal, flicker = drain_noise(table, bias, KELVIN_TT, 10.0)
    print(f"gamma {found:.4f} by the lookups, {by_hand:.4f} from the rows")
    assert found == pytest.approx(by_hand, rel=1e-9)
    assert thermal == pytest.approx(by_hand * FOUR_KT * 2.6e-3, rel=1e-9)
    assert flicker == pytest.approx(noise_row["sid_flicker_1hz_per_um"] * 600 / 10 ** noise_row["flicker_slope"],
                                    rel=1e-9)


def test_a_bias_outside_the_tables_or_missing_tables_fail(tmp_path):
    bias = {"l": 4.0, "vds": 0.01, "vsb": 0.0, "vgs": 0.65, "width": 600.0, "gm": 2.6e-3}
    with pytest.raises(NoiseError, match="xdut.xcore.xfold.xmfp: nfet_01v8 at tt: VDS = 0.01 is outside the table"):
        gamma(load("nfet_01v8", "tt"), bias, KELVIN_TT, "xdut.xcore.xfold.xmfp")
    loader = noise._table_loader(corners.get("tt"), tmp_path, corners.LIMITS)
    with pytest.raises(NoiseError, match="missing"):
        loader("nfet_01v8")


def test_the_hand_total_sums_both_sides_over_the_mean_input_gm():
    figures, tables = stub_figures()
    print(format_hand("hand-made path", figures, None, "build/ota/predicted.csv"), end="")
    rows = {row["device"]: row for row in figures["rows"]}

    # Folding source at 100 kHz by hand: thermal 8.6667e-23 and flicker 3.7947e-23 A2/Hz, gain 1/2.7743
    gm1 = (1.2e-3 + 1.0e-3) / 2
    source = math.sqrt((8.6667e-23 + 3.7947e-23) / 2.7743 ** 2) / gm1 * 1e9
    resistor = math.sqrt(FOUR_KT / 550 * (1.7743 / 2.7743) ** 2) / gm1 * 1e9
    print(f"folding source {rows['xdut.xcore.xfold.xmfp']['vn_100k_nv']:.4f} against {source:.4f} nV/rtHz, "
          f"its resistors {rows['xdut.xcore.xfold.xrfp']['vn_100k_nv']:.4f} against {resistor:.4f} nV/rtHz")
    assert rows["xdut.xcore.xfold.xmfp"]["vn_100k_nv"] == pytest.approx(source, rel=1e-4)
    assert rows["xdut.xcore.xfold.xrfp"]["vn_100k_nv"] == pytest.approx(resistor, rel=1e-4)
    assert rows["xdut.xcore.xfold.xrfp"]["units"] == 2 and rows["xdut.xcore.xfold.xrfp"]["r_ohm"] == pytest.approx(550.0)

    # Add up every device of both sides by hand
    def drain(path, frequency):
        figures_of = MOSFETS[path]
        pfets = ("xdut.xcore.xin.xma", "xdut.xcore.xin.xmb", "xdut.xcore.xtop.xmtp", "xdut.xcore.xtop.xmtn")
        table = PFET if path in pfets else NFET
        width = figures_of["w"] * 1e6 * figures_of["m"]
        return (table["sid_thermal_per_um"] / table["gm_per_um"] * figures_of["gm"]
                + table["sid_flicker_1hz_per_um"] * width / frequency ** table["flicker_slope"])

    for label, frequency in (("100k", 1e5), ("10", 10.0)):
        power = drain("xdut.xcore.xin.xma", frequency) + drain("xdut.xcore.xin.xmb", frequency)
        for path, resistance in (("xdut.xcore.xfold.xmfp", 550.0), ("xdut.xcore.xfold.xmfcp", 5500.0), ("xdut.xcore.xtop.xmtp", 900.0)):
            figures_of = MOSFETS[path]
            loop = (figures_of["gm"] + figures_of["gmbs"] + figures_of["gds"]) * resistance
            power += 2 * (drain(path, frequency) / (1 + loop) ** 2 + FOUR_KT / resistance * (loop / (1 + loop)) ** 2)
        expected = math.sqrt(power) / gm1 * 1e9
        print(f"{label}: hand total {figures['totals'][label]['hand_nv']:.4f}, by hand {expected:.4f} nV/rtHz")
        assert figures["totals"][label]["hand_nv"] == pytest.approx(expected, rel=1e-9)
        assert figures["totals"][label]["ratio"] == pytest.approx(expected / BENCH_TOTALS[label]["bench_nv"])
        assert sum(role[f"hand_{label}_pct"] for role in figures["roles"]) == pytest.approx(100)

    # The pfet top source is looked up at its own L and VSB
    assert any(asked[0] == "sid_thermal_per_um" and asked[1:] == pytest.approx((2.0, 1.13, 0.17, 0.08))
               for asked in tables["pfet_01v8"].asked)


def test_the_bench_side_and_what_is_left_out():
    figures = stub_figures()[0]
    rows = {row["device"]: row for row in figures["rows"]}
    assert rows["xdut.xcore.xfold.xrfp"]["bench_100k_nv"] == pytest.approx(math.sqrt(2))
    assert rows["xdut.xcore.xtop.xmtp"]["bench_10_nv"] == pytest.approx(100.0)
    groups = {group["group"]: group for group in figures["left_out"]}
    print({name: (group["rows"], group["share_100k"]) for name, group in groups.items()})
    assert groups["resistor heads"]["share_100k"] == pytest.approx(0.3)
    assert groups["cascodes"]["share_100k"] == pytest.approx(0.01)
    assert groups["boosters"]["share_100k"] == pytest.approx(1.6) and groups["boosters"]["rows"] == 2
    assert groups["other devices"]["share_10"] == pytest.approx(0.042) and groups["other devices"]["rows"] == 2

    # A device of the hand formula that the breakdown lacks cannot be compared
    rows = [row for row in bench_rows() if row["device"] != "xdut.xcore.xfold.xmfcn"]
    with pytest.raises(NoiseError, match="no row of xdut.xcore.xfold.xmfcn as mosfet"):
        hand_figures(op_figures(), signal_path(signal()), {"name": "tt", "temp": 27.0}, rows, BENCH_TOTALS,
                     table_of={"nfet_01v8": Stub(NFET), "pfet_01v8": Stub(PFET)}.__getitem__)


def test_a_missing_or_unreadable_op_figure_fails(tmp_path):
    terms = signal_path(signal())
    raw = {name: np.array([value]) for name, value in op_figures().items()}
    assert read_op(read(write_raw(tmp_path / "op.raw", raw)), terms)["op_xdut_xcore_xfold_xmfp_gm"] == pytest.approx(2.6e-3)
    for name, change, message in [("op_xdut_xcore_xfold_xmfp_gds", None, "gives no op_xdut_xcore_xfold_xmfp_gds"),
                                  ("op_xdut_xcore_xfold_xrfcn_r", None, "gives no op_xdut_xcore_xfold_xrfcn_r"),
                                  ("op_xdut_xcore_xtop_xmtp_vbs", np.array([np.nan]),
                                   "op_xdut_xcore_xtop_xmtp_vbs is not one number"),
                                  ("op_xdut_xcore_xin_xma_gm", np.array([1e-3, 1e-3]),
                                   "op_xdut_xcore_xin_xma_gm is not one")]:
        print(f"operating point with {name} {'missing' if change is None else change}")
        broken = dict(raw)
        if change is None:
            del broken[name]
        else:
            broken[name] = change
        with pytest.raises(NoiseError, match=message):
            read_op(broken, terms)

    # A conductance that is not above zero stops the formula
    op = op_figures() | {"op_xdut_xcore_xfold_xmfn_gds": 0.0}
    with pytest.raises(NoiseError, match="xdut.xcore.xfold.xmfn has gds = 0"):
        hand_figures(op, terms, {"name": "tt", "temp": 27.0}, bench_rows(), BENCH_TOTALS,
                     table_of={"nfet_01v8": Stub(NFET), "pfet_01v8": Stub(PFET)}.__getitem__)

    # So does a degeneration unit of no resistance, which has no parallel value with the others
    op = op_figures() | {"op_xdut_xcore_xfold_xrfp_1_r": 0.0}
    print("operating point with op_xdut_xcore_xfold_xrfp_1_r = 0")
    with pytest.raises(NoiseError, match=r"resistor values \[1100.0, 0.0\] have no parallel value"):
        hand_figures(op, terms, {"name": "tt", "temp": 27.0}, bench_rows(), BENCH_TOTALS,
                     table_of={"nfet_01v8": Stub(NFET), "pfet_01v8": Stub(PFET)}.__getitem__)


@pytest.mark.parametrize("ratio, passes", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_the_hand_total_must_be_within_fifteen_percent_of_the_bench(ratio, passes):
    print(f"hand over bench {ratio}")
    if passes:
        assert agreement(10.0 * ratio, 10.0) == pytest.approx(ratio)
    else:
        with pytest.raises(NoiseError, match="more than 15 %"):
            agreement(10.0 * ratio, 10.0)
    with pytest.raises(NoiseError, match="no agreement check"):
        agreement(0.0, 10.0)


def test_the_prediction_is_read_by_corner(tmp_path):
    found = read_prediction(CASES / "noise_predicted.csv", "ss_hot")
    print(f"prediction at ss_hot {found}")
    assert found == {"100k": 11.2, "10": 340.0}
    assert read_prediction(tmp_path / "none.csv", "tt") is None

    text = format_hand("hand-made path", stub_figures()[0], found, CASES / "noise_predicted.csv")
    assert "sizer 11.200 nV/rtHz" in text and "no sizer prediction" not in text
    text = format_hand("hand-made path", stub_figures()[0], None, tmp_path / "none.csv")
    assert "no sizer prediction" in text and "reiterativesizer size spec/ota.toml" in text


@pytest.mark.parametrize("name, change, message", [
    ("empty", lambda text: "", "is empty"),
    ("header", lambda text: text.replace("vn_10_nv", "vn_10"), "no column vn_10_nv"),
    ("short line", lambda text: text.replace("ss_hot,97.2,", "ss_hot,"), f"line 3 has {len(PREDICTED_COLUMNS) - 1} fields"),
    ("word", lambda text: text.replace("11.2", "eleven"), "vn_100k_nv has an unreadable value 'eleven'"),
    ("negative", lambda text: text.replace("340.0", "-340.0"), "vn_10_nv at ss_hot is -340.0"),
    ("no row", lambda text: text.replace("ss_hot", "ss_cold"), "corner 'ss_cold' is not in the specification"),
    ("two rows", lambda text: text + text.splitlines()[2] + "\n", "corner ss_hot appears twice"),
])
def test_a_garbled_prediction_fails(tmp_path, name, change, message):
    path = tmp_path / "predicted.csv"
    path.write_text(change((CASES / "noise_predicted.csv").read_text()))
    print(f"prediction with {name}")
    with pytest.raises(NoiseError, match=message):
        read_prediction(path, "ss_hot")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_the_hand_total_agrees_with_the_bench_at_100k(corner_run, corner):
    folder, (rows, totals, figures) = corner_run(corner)
    for label, total in figures["totals"].items():
        print(f"{corner} {label}: hand {total['hand_nv']:.3f}, bench {total['bench_nv']:.3f} nV/rtHz, "
              f"ratio {total['ratio']:.3f}")
    for role in figures["roles"]:
        print(f"  {role['role']:<22} hand {role['hand_100k_nv']:.3f}, bench {role['bench_100k_nv']:.3f} nV/rtHz")
    total = figures["totals"]["100k"]
    assert total["bench_nv"] == pytest.approx(totals["100k"]["bench_nv"])
    agreement(total["hand_nv"], total["bench_nv"])

    # The file carries every term and the total
    with open(folder / corner / "hand.csv", newline="") as handle:
        written = list(csv.DictReader(handle))
    assert len(written) == len(figures["rows"]) + 1
    assert float(written[-1]["vn_100k_nv"]) == pytest.approx(total["hand_nv"], rel=1e-5)


def test_one_folding_source_of_the_tt_run_by_hand(corner_run):
    folder, (_, _, figures) = corner_run("tt")
    raw = read(folder / "tt" / "op.raw")

    def op(path, quantity):
        return float(raw[op_name(path, quantity)][0])

    # Recompute xdut.xcore.xfold.xmfp and its resistors from the run's operating point and two table lookups
    l, vgs, vds = op("xdut.xcore.xfold.xmfp", "l") * 1e6, op("xdut.xcore.xfold.xmfp", "vgs"), op("xdut.xcore.xfold.xmfp", "vds")
    vsb = -op("xdut.xcore.xfold.xmfp", "vbs")
    table = load("nfet_01v8", "tt")
    coefficient = (table.at("sid_thermal_per_um", l, vgs, vds, vsb)
                   / (FOUR_KT * table.at("gm_per_um", l, vgs, vds, vsb)))
    gm = op("xdut.xcore.xfold.xmfp", "gm")
    loop_g = gm + op("xdut.xcore.xfold.xmfp", "gmbs") + op("xdut.xcore.xfold.xmfp", "gds")
    width = op("xdut.xcore.xfold.xmfp", "w") * 1e6 * op("xdut.xcore.xfold.xmfp", "m")
    flicker = (table.at("sid_flicker_1hz_per_um", l, vgs, vds, vsb) * width
               / 1e5 ** table.at("flicker_slope", l, vgs, vds, vsb))
    resistance = 1 / sum(1 / op(f"xdut.xcore.xfold.xrfp_{index}", "r") for index in range(10))
    gm1 = (op("xdut.xcore.xin.xma", "gm") + op("xdut.xcore.xin.xmb", "gm")) / 2
    source = math.sqrt((coefficient * FOUR_KT * gm + flicker)) / (1 + loop_g * resistance) / gm1 * 1e9
    resistor = math.sqrt(FOUR_KT / resistance) * loop_g * resistance / (1 + loop_g * resistance) / gm1 * 1e9
    rows = {row["device"]: row for row in figures["rows"]}
    print(f"xdut.xcore.xfold.xmfp: gamma {coefficient:.3f}, Rs {resistance:.1f} ohm, {source:.4f} nV/rtHz by hand, "
          f"{rows['xdut.xcore.xfold.xmfp']['vn_100k_nv']:.4f} by the command; resistors {resistor:.4f} and "
          f"{rows['xdut.xcore.xfold.xrfp']['vn_100k_nv']:.4f}")
    assert rows["xdut.xcore.xfold.xmfp"]["vn_100k_nv"] == pytest.approx(source, rel=1e-9)
    assert rows["xdut.xcore.xfold.xrfp"]["vn_100k_nv"] == pytest.approx(resistor, rel=1e-9)
    assert rows["xdut.xcore.xfold.xrfp"]["bench_100k_nv"] == pytest.approx(resistor, rel=0.01)


def test_a_garbled_prediction_stops_the_command_before_its_run(tmp_path):
    path = tmp_path / "predicted.csv"
    path.write_text((CASES / "noise_predicted.csv").read_text().replace("9.1", "nine"))
    print("noise command with a garbled prediction")
    with pytest.raises(NoiseError, match="vn_100k_nv has an unreadable value 'nine'"):
        run_noise("tt", ROOT / "netlist", tmp_path / "runs", predicted=path)
    assert not (tmp_path / "runs" / "tt" / "run.sp").exists()


def test_the_command_fails_when_the_hand_total_misses(tmp_path, monkeypatch, capsys):
    # Narrow the tolerance so that the tt run misses it
    monkeypatch.setattr(noise, "AGREEMENT", 1e-6)
    print("noise command at tt with a tolerance of 1e-4 %")
    assert main(["noise", "--corner", "tt", "--netlist", str(ROOT / "netlist"), "--out", str(tmp_path),
                 "--predicted", str(CASES / "noise_predicted.csv")]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "more than 0.0001 %" in error
    assert (tmp_path / "tt" / "hand.csv").is_file()


def test_a_res_high_po_degeneration_is_read_from_its_own_drop_and_current():
    text = SIGNAL.replace("sky130_fd_pr__res_xhigh_po_5p73 l=15.5", "sky130_fd_pr__res_high_po_1p41 l=24")
    terms = {term["path"]: term for term in signal_path(signal(text, []))}
    print({path: (term["family"], term["units"]) for path, term in terms.items() if term["units"]})
    assert terms["xdut.xcore.xfold.xmfp"]["family"] == "res_high_po"
    assert terms["xdut.xcore.xfold.xmfp"]["units"] == ["xdut.xcore.xfold.xrfp_0", "xdut.xcore.xfold.xrfp_1"]
    block = control(list(terms.values()), signal(text, []))
    assert ("let op_xdut_xcore_xfold_xrfp_1_r = abs(@m.xdut.xcore.xfold.xmfp.msky130_fd_pr__nfet_01v8[vbs])/abs(@r.xdut.xcore.xfold.xrfp_1.x0.rbody[i])"
            in block)
    assert "xnoise_" not in block


def test_a_source_over_resistors_of_two_families_fails():
    text = SIGNAL.replace("xrfp_1 vss sfp vss sky130_fd_pr__res_xhigh_po_5p73", "xrfp_1 vss sfp vss sky130_fd_pr__res_high_po_1p41")
    with pytest.raises(NoiseError, match="xdut.xcore.xfold.xmfp is degenerated by resistors of 2 families, not one") as err:
        signal_path(signal(text, [unit for unit in UNITS if unit != "xdut.xcore.xfold.xrfp_1"]))
    print(err.value)
