"""Device tables against direct runs"""
import concurrent.futures
import gzip
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from reiterativesizer import corners, tables
from reiterativesizer.tables import Table, TableError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = list(corners.load())

# A bias on both grids, and one between grid points in every axis
ON_GRID = {"nfet_01v8": dict(l=1.0, vds=0.6, vsb=0.0, vgs=0.8), "pfet_01v8": dict(l=1.0, vds=0.6, vsb=0.0, vgs=0.9),
           "pfet_01v8_lvt": dict(l=1.0, vds=0.6, vsb=0.0, vgs=0.7)}
BETWEEN = {"nfet_01v8": dict(l=0.6, vds=0.75, vsb=0.1, vgs=0.705), "pfet_01v8": dict(l=0.6, vds=0.75, vsb=0.1, vgs=0.805),
           "pfet_01v8_lvt": dict(l=0.6, vds=0.75, vsb=0.1, vgs=0.605)}
MULTIPLIER = 2


def direct_deck(device, corner):
    """One device at the grid bias with m = 2 and one at the bias between grid points, on the kit's library."""
    sign, model = tables.DEVICES[device], f"sky130_fd_pr__{device}"
    grid, between = ON_GRID[device], BETWEEN[device]
    library = Path(os.environ["PDK_ROOT"]) / tables.LIBRARY
    return f"""* direct run of {device} at {corner['name']}
.lib {library} {corner['process']}
.temp {corner['temp']:g}
Vg g 0 {sign * grid['vgs']:g} ac 1
Vd d 0 {sign * grid['vds']:g}
X1 d g 0 0 {model} w={tables.WIDTH:g} l={grid['l']:g} nf=1 m={MULTIPLIER}
Bout out 0 V = i(vd)
Vs2 s2 0 {sign * between['vsb']:g}
Vg2 g2 0 {sign * (between['vsb'] + between['vgs']):g}
Vd2 d2 0 {sign * (between['vsb'] + between['vds']):g}
X2 d2 g2 s2 0 {model} w={tables.WIDTH:g} l={between['l']:g} nf=1
.control
op
print @m.x1.m{model}[gm] @m.x1.m{model}[gds] @m.x1.m{model}[id]
print @m.x2.m{model}[gm] @m.x2.m{model}[gds] @m.x2.m{model}[id]
noise v(out) vg dec 1 1 1e6 1
setplot noise1
let thermal_sq = onoise.m.x1.m{model}[6]^2 - onoise.m.x1.m{model}.1overf[6]^2
let flicker_10 = onoise.m.x1.m{model}.1overf[1]
let flicker_100k = onoise.m.x1.m{model}.1overf[5]
print frequency[1] frequency[5] frequency[6] thermal_sq flicker_10 flicker_100k
.endc
.end
"""


def run_direct(device, corner, folder):
    folder.mkdir(parents=True)
    (folder / "direct.sp").write_text(direct_deck(device, corner))
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if found:
            values[found[1].lower()] = float(found[2].split(",")[0])
    return values


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Direct runs of both devices at every corner, in parallel."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = tmp_path_factory.mktemp("direct")
    jobs = {(device, name): root / f"{name}_{device}" for name in CORNERS for device in tables.DEVICES}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {key: pool.submit(run_direct, key[0], corners.get(key[1]), folder) for key, folder in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}
    print(f"ran {len(results)} direct decks")
    return results


def quantity(values, device, instance, name):
    return abs(values[f"@m.{instance}.msky130_fd_pr__{device}[{name}]"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_table_gm_gds_and_noise_agree_with_a_direct_run(direct, device, corner):
    table, values, bias = tables.load(device, corner), direct[(device, corner)], ON_GRID[device]
    width = MULTIPLIER * tables.WIDTH
    checks = {
        "gm": (table.at("gm_per_um", **bias) * width, quantity(values, device, "x1", "gm")),
        "gds": (table.at("gds_per_um", **bias) * width, quantity(values, device, "x1", "gds")),
        "thermal": (table.at("sid_thermal_per_um", **bias) * width, values["thermal_sq"]),
        "flicker 10 Hz": (table.at("sid_flicker_1hz_per_um", **bias) * width / 10 ** table.at("flicker_slope", **bias),
                          values["flicker_10"] ** 2),
        "flicker 100 kHz": (table.at("sid_flicker_1hz_per_um", **bias) * width / 1e5 ** table.at("flicker_slope", **bias),
                            values["flicker_100k"] ** 2),
    }
    assert values["frequency[1]"] == 10 and values["frequency[5]"] == 1e5 and values["frequency[6]"] == 1e6
    for name, (from_table, from_run) in checks.items():
        print(f"{device} {corner} {name}: table {from_table:.4e}, direct {from_run:.4e}, ratio {from_table / from_run:.4f}")
        assert from_table == pytest.approx(from_run, rel=0.02), name


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_interpolation_between_grid_points_agrees_with_a_direct_run(direct, device, corner):
    table, values, bias = tables.load(device, corner), direct[(device, corner)], BETWEEN[device]
    gm, gds, current = (table.at(f"{name}_per_um", **bias) for name in ("gm", "gds", "id"))
    direct_gm, direct_gds, direct_id = (quantity(values, device, "x2", name) for name in ("gm", "gds", "id"))
    for name, from_table, from_run in (("gm/ID", gm / current, direct_gm / direct_id), ("gm/gds", gm / gds, direct_gm / direct_gds)):
        print(f"{device} {corner} {name}: table {from_table:.3f}, direct {from_run:.3f}, ratio {from_table / from_run:.4f}")
        assert from_table == pytest.approx(from_run, rel=0.03), name


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_the_inverse_lookups_return_the_bias_and_width(device):
    table = tables.load(device, "tt")
    bias = {key: value for key, value in ON_GRID[device].items() if key != "vgs"}
    gm_id = table.at("gm_per_um", vgs=ON_GRID[device]["vgs"], **bias) / table.at("id_per_um", vgs=ON_GRID[device]["vgs"], **bias)
    vgs = table.vgs_for(gm_id, **bias)
    width = table.width_for(60e-6, gm_id, **bias)
    hand = 60e-6 / table.at("id_per_um", vgs=ON_GRID[device]["vgs"], **bias)
    print(f"{device}: gm/ID {gm_id:.2f} at VGS {vgs:.4f} V, 60 uA in {width:.2f} um, by hand {hand:.2f} um")
    assert vgs == pytest.approx(ON_GRID[device]["vgs"], abs=1e-3)
    assert width == pytest.approx(hand, rel=1e-3)


# A third bias: an L on a bin edge, a body bias between grid points, a VGS between the noise grid's points
BIN_EDGE = {"nfet_01v8": dict(l=0.5, vds=0.33, vsb=0.3, vgs=0.52), "pfet_01v8": dict(l=0.5, vds=0.33, vsb=0.3, vgs=0.62),
            "pfet_01v8_lvt": dict(l=0.5, vds=0.33, vsb=0.3, vgs=0.42)}


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_every_figure_at_once_equals_each_figure_alone(device):
    table = tables.load(device, "ss_hot")
    for bias in (ON_GRID[device], BETWEEN[device], BIN_EDGE[device]):
        found = table.figures(**bias)
        assert set(found) == set(tables.DC_COLUMNS[4:]) | set(tables.NOISE_COLUMNS[4:])
        for name, value in found.items():
            alone = table.at(name, **bias)
            assert value == pytest.approx(alone, rel=1e-12, abs=0.0), name
        print(f"{device} at {bias}: {len(found)} figures equal, gm {found['gm_per_um']:.6g} S/um")


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_a_sweep_equals_each_level_alone_and_is_kept(device):
    table = tables.load(device, "ff_cold")
    bias = {key: value for key, value in BIN_EDGE[device].items() if key != "vgs"}
    levels, current = table.sweep("id_per_um", **bias)
    for index in range(0, len(levels), 20):
        alone = table.at("id_per_um", vgs=float(levels[index]), **bias)
        assert current[index] == pytest.approx(alone, rel=1e-12, abs=0.0)
    again = table.sweep("id_per_um", **bias)[1]
    print(f"{device}: {len(levels)} levels, the second sweep is the kept one: {again is current}")
    assert again is current
    with pytest.raises(ValueError):
        current[0] = 0.0


def test_a_changed_figure_does_not_reach_the_next_lookup():
    table = tables.load("nfet_01v8", "tt")
    found = table.figures(**BETWEEN["nfet_01v8"])
    gm = found["gm_per_um"]
    found["gm_per_um"] = 0.0
    assert table.figures(**BETWEEN["nfet_01v8"])["gm_per_um"] == gm


@pytest.mark.parametrize("call, words", [
    (lambda table: table.at("gm_per_um", l=10.0, vgs=0.8, vds=0.6), "L = 10"),
    (lambda table: table.at("gm_per_um", l=0.1, vgs=0.8, vds=0.6), "L = 0.1"),
    (lambda table: table.at("gm_per_um", l=1.0, vgs=0.8, vds=1.7), "VDS = 1.7"),
    (lambda table: table.at("gm_per_um", l=1.0, vgs=0.8, vds=0.6, vsb=0.7), "VSB = 0.7"),
    (lambda table: table.at("gm_per_um", l=1.0, vgs=1.9, vds=0.6), "VGS = 1.9"),
    (lambda table: table.at("sid_thermal_per_um", l=1.0, vgs=0.05, vds=0.6), "VGS = 0.05"),
    (lambda table: table.vgs_for(60.0, l=1.0, vds=0.6), "gm/ID = 60"),
    (lambda table: table.vgs_for(0.5, l=1.0, vds=0.6), "gm/ID = 0.5"),
    (lambda table: table.at("noise_per_um", l=1.0, vgs=0.8, vds=0.6), "no quantity"),
    (lambda table: table.width_for(0.0, 15.0, l=1.0, vds=0.6), "no width"),
    (lambda table: table.figures(l=1.0, vgs=1.9, vds=0.6), "VGS = 1.9"),
    (lambda table: table.figures(l=1.0, vgs=0.8, vds=0.6, vsb=0.7), "VSB = 0.7"),
    (lambda table: table.sweep("id_per_um", l=10.0, vds=0.6), "L = 10"),
    (lambda table: table.sweep("sid_thermal_per_um", l=1.0, vds=0.6), "no DC quantity"),
])
def test_a_lookup_off_the_grid_fails(call, words):
    table = tables.load("nfet_01v8", "tt")
    with pytest.raises(TableError) as err:
        call(table)
    print(err.value)
    assert words in str(err.value)


def copy_table(tmp_path, device="nfet_01v8", corner="tt"):
    folder = tmp_path / corner / device
    shutil.copytree(tables.TABLES / corner / device, folder)
    return folder


def test_a_missing_table_names_make_tables(tmp_path):
    with pytest.raises(TableError, match="run `make tables`"):
        Table("nfet_01v8", "tt", root=tmp_path)
    folder = copy_table(tmp_path)
    (folder / "noise.csv.gz").unlink()
    with pytest.raises(TableError, match="noise.csv.gz is missing: run `make tables`"):
        Table("nfet_01v8", "tt", root=tmp_path)


def test_a_truncated_table_fails(tmp_path):
    folder = copy_table(tmp_path)
    data = (folder / "dc.csv.gz").read_bytes()
    (folder / "dc.csv.gz").write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="cannot be read"):
        Table("nfet_01v8", "tt", root=tmp_path)


def test_a_table_cut_short_at_a_row_fails(tmp_path):
    folder = copy_table(tmp_path)
    with gzip.open(folder / "dc.csv.gz", "rt") as handle:
        lines = handle.read().splitlines()
    with gzip.open(folder / "dc.csv.gz", "wt") as handle:
        handle.write("\n".join(lines[:-10]) + "\n")
    with pytest.raises(TableError, match="rows, expected"):
        Table("nfet_01v8", "tt", root=tmp_path)


def test_a_garbled_value_fails(tmp_path):
    folder = copy_table(tmp_path)
    with gzip.open(folder / "noise.csv.gz", "rt") as handle:
        lines = handle.read().splitlines()
    words = lines[5].split(",")
    words[4] = "garbage"
    lines[5] = ",".join(words)
    with gzip.open(folder / "noise.csv.gz", "wt") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="empty or non-numeric"):
        Table("nfet_01v8", "tt", root=tmp_path)


def test_a_table_of_other_conditions_fails(tmp_path):
    folder = copy_table(tmp_path)
    meta = (folder / "meta.json").read_text().replace('"temp": 27', '"temp": 25')
    (folder / "meta.json").write_text(meta)
    with pytest.raises(TableError, match="other conditions"):
        Table("nfet_01v8", "tt", root=tmp_path)


def test_a_corner_outside_the_specification_is_refused():
    with pytest.raises(TableError, match="not in the specification"):
        Table("nfet_01v8", "ss_cold")


def test_a_device_without_a_table_is_refused():
    with pytest.raises(TableError, match="has no table"):
        Table("nfet_01v8_lvt", "tt")


def test_a_specification_for_another_kit_is_refused():
    with pytest.raises(TableError, match="nokit"):
        Table("nfet_01v8", "tt", limits=CASES / "limits_nokit.toml")


def test_the_library_section_of_a_missing_process_fails():
    with pytest.raises(TableError, match="no section 'nokit'"):
        tables.library_section("nokit", os.environ["PDK_ROOT"])


def test_the_grid_covers_the_asked_ranges():
    for name in corners.load():
        vdd = corners.get(name)["vdd"]
        levels = tables.vgs_levels(vdd)
        print(f"{name}: VGS 0 to {levels[-1]:g} V in {len(levels)} steps, noise at {len(tables.noise_levels(vdd))} levels")
        assert levels[0] == 0 and abs(levels[-1] - vdd) < 1e-9 and math.isclose(levels[1] - levels[0], 0.01)
    assert len(tables.LENGTHS) >= 10 and tables.LENGTHS[0] == 0.15 and tables.LENGTHS[-1] == 8.0
    assert len(tables.VDS) >= 5 and len(tables.VSB) >= 3


@pytest.fixture(scope="module")
def small_raw(tmp_path_factory):
    """A binary raw file of a short DC sweep with device quantities."""
    folder = tmp_path_factory.mktemp("raw")
    header = corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"])
    (folder / "sweep.sp").write_text(f"""* raw reader check
{header}Vg g 0 0
Vd d 0 0.6
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
.control
save @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[id] @m.x1.msky130_fd_pr__nfet_01v8[vth]
dc vg 0 1.8 0.1
write sweep.raw
.endc
.end
""")
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True, check=True)
    return folder / "sweep.raw"


def test_the_raw_reader_agrees_with_spicelib(small_raw):
    from spicelib import RawRead
    own, other = tables.read_raw(small_raw), RawRead(str(small_raw), verbose=False)
    print(f"{len(own)} traces: {', '.join(own)}")
    assert sorted(own) == sorted(other.get_trace_names())
    for name, values in own.items():
        assert list(values) == list(other.get_trace(name).get_wave()), name
    assert len(own["v(v-sweep)"]) == 19


@pytest.mark.parametrize("damage, words", [
    (lambda data: data[:-8], "cut short or garbled"),
    (lambda data: data.replace(b"No. Points: 19", b"No. Points: 20"), "cut short or garbled"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "not a binary raw file"),
    (lambda data: data.replace(b"No. Variables:", b"Variables count:"), "no variable or point count"),
])
def test_a_damaged_raw_file_fails(small_raw, tmp_path, damage, words):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage(small_raw.read_bytes()))
    with pytest.raises(TableError) as err:
        tables.read_raw(path)
    print(err.value)
    assert words in str(err.value)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.read_raw(tmp_path / "absent.raw")


def fake_ngspice(folder, text):
    """A stand-in for ngspice on the path that prints a fixed log."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("text, words", [
    ("Error: unknown subckt: sky130_fd_pr__nfet_01v8\nsweep done", "unknown subckt"),
    ("dc simulation(s) aborted\nsweep done", "aborted"),
    ("no end of this run", "no end of run"),
])
def test_a_failed_sweep_fails(tmp_path, monkeypatch, text, words):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', text)}:{os.environ['PATH']}")
    job = ("nfet_01v8", corners.get("tt"), (1.0,), tmp_path / "run", os.environ["PDK_ROOT"])
    with pytest.raises(TableError) as err:
        tables._run_block(job)
    print(err.value)
    assert words in str(err.value)


def test_a_sweep_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    job = ("nfet_01v8", corners.get("tt"), (1.0,), tmp_path / "run", os.environ["PDK_ROOT"])
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        tables._run_block(job)


def test_a_sweep_that_wrote_no_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', 'sweep done')}:{os.environ['PATH']}")
    job = ("nfet_01v8", corners.get("tt"), (1.0,), tmp_path / "run", os.environ["PDK_ROOT"])
    with pytest.raises(TableError, match="dc.raw is missing"):
        tables._run_block(job)


def test_a_pool_without_workers_is_refused(tmp_path):
    with pytest.raises(TableError, match="0 workers"):
        tables.build(tmp_path, workers=0)
