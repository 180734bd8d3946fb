"""Noise breakdown by device"""
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from reiterativesizer import corners, spice
from reiterativesizer.cli import main
from reiterativesizer.noise import (NoiseError, breakdown, format_roles, format_table, hierarchy, read, roles,
                                    run_breakdown)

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
    assert main(["noise", "--corner", "tt", "--netlist", str(ROOT / "netlist"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "ngspice is not on PATH" in error


def test_the_total_at_tt_agrees_with_the_noise_bench(tmp_path):
    netlist = ROOT / "netlist"
    rows, totals = run_breakdown("tt", netlist, tmp_path / "breakdown")

    # Run the bench as the sign-off does, with its own control block
    header = corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"])
    text = spice.deck("noise at tt", header, [netlist / "ota.spice"], spice.bench_body(ROOT / "benches" / "noise.sp"))
    print("running the noise bench at tt")
    bench = spice.figures(spice.run(tmp_path / "bench", text), ["vn_100k_nv"])["vn_100k_nv"]
    total = totals["100k"]["total_nv"]
    print(f"breakdown {total:.4f} nV/rtHz, bench {bench:.4f} nV/rtHz at 100 kHz")
    assert (tmp_path / "breakdown" / "tt" / "breakdown.csv").is_file()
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
