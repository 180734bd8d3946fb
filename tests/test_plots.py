"""Plots of the bench data"""
import shutil
from pathlib import Path

import pytest

from reiterativesizer import corners
from reiterativesizer.plots import PlotError, loop_gain, plot_benches, read_columns, settle_trace, swing_curve

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def lay_out(root, skip=()):
    """A sign-off folder with the captured data at every corner."""
    for corner in corners.load():
        for bench in ("loop", "cmloop"):
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            for phase in ("transfer", "hold"):
                if (bench, corner, phase) not in skip:
                    shutil.copy(CASES / f"loop_{phase}.dat", folder / f"{bench}_{phase}.dat")
        folder = root / "spec" / "swing" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "swing.dat", folder / "swing.dat")
        folder = root / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        if ("settle", corner) not in skip:
            shutil.copy(CASES / "settle.dat", folder / "settle.dat")
    return root


def test_every_corner_gets_its_plots(tmp_path):
    written = plot_benches(lay_out(tmp_path / "signoff"), tmp_path / "plots")
    names = sorted(path.name for path in written)
    print(names)
    assert len(names) == 4 * len(corners.load())
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_the_loop_data_read_as_frequency_magnitude_and_phase():
    curves = loop_gain(CASES, "loop")
    hold = curves["hold"]
    print(hold[:3])
    assert hold.shape == (12, 3)
    assert hold[0, 0] == pytest.approx(1e3) and hold[0, 1] == pytest.approx(96.888151498)
    assert hold[0, 2] == pytest.approx(-76.215707511)


def test_the_swing_steps_are_sorted_by_output():
    data = swing_curve(CASES)
    print(data[:3])
    assert list(data[:, 0]) == sorted(data[:, 0])
    assert data[:, 0].min() < 0 < data[:, 0].max()


def test_a_missing_data_file_names_the_bench_to_run(tmp_path):
    root = lay_out(tmp_path / "signoff", skip={("cmloop", "ss_hot", "hold")})
    with pytest.raises(PlotError) as err:
        plot_benches(root, tmp_path / "plots")
    print(err.value)
    assert "cmloop bench" in str(err.value) and "signoff sim signoff/ota.toml cmloop" in str(err.value)


@pytest.mark.parametrize("text, words", [
    (" 1.0e+03 9.6e+01 1.0e+03\n 2.0e+03 9.0e+01 2.0e+03 -8.0e+01\n", "3 columns"),
    (" 1.0e+03 9.6e+01 1.0e+03 -7.6e+01\n 2.0e+03 nine 2.0e+03 -8.0e+01\n", "cannot read"),
    (" 1.0e+03 9.6e+01 1.0e+03 -7.6e+01\n", "too few"),
    ("", "too few"),
    (" 1.0e+03 9.6e+01 1.0e+03 -7.6e+01\n 2.0e+03 nan 2.0e+03 -8.0e+01\n", "not a finite number"),
])
def test_a_garbled_data_file_fails(tmp_path, text, words):
    path = tmp_path / "loop_hold.dat"
    path.write_text(text)
    with pytest.raises(PlotError) as err:
        read_columns(path, "loop", 4)
    print(err.value)
    assert words in str(err.value)


def test_frequency_columns_that_disagree_fail(tmp_path):
    shutil.copy(CASES / "loop_transfer.dat", tmp_path / "loop_transfer.dat")
    lines = (CASES / "loop_hold.dat").read_text().splitlines()
    words = lines[3].split()
    words[2] = "5.0e+03"
    lines[3] = " ".join(words)
    (tmp_path / "loop_hold.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="frequency columns"):
        loop_gain(tmp_path, "loop")


def test_the_cli_reports_missing_data_and_exits_nonzero(tmp_path, capsys):
    from reiterativesizer.cli import main
    assert main(["plots", "--signoff", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    assert "run `signoff run signoff/ota.toml`" in capsys.readouterr().err


def test_the_table_plot_of_one_device_is_drawn(tmp_path):
    from reiterativesizer import tables
    from reiterativesizer.plots import draw_tables
    target = tmp_path / "tables_tt_nfet_01v8.png"
    draw_tables(tables.load("nfet_01v8", "tt"), target)
    print(f"wrote {target}, {target.stat().st_size} bytes")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_table_plots_without_tables_name_make_tables(tmp_path):
    from reiterativesizer.plots import plot_tables
    from reiterativesizer.tables import TableError
    with pytest.raises(TableError, match="run `make tables`"):
        plot_tables(tmp_path / "none", tmp_path / "plots")


def test_the_settle_trace_reads_the_output_and_six_nets_against_time():
    data = settle_trace(CASES)
    print(data[:2])
    assert data.shape[1] == 8
    assert list(data[:, 0]) == sorted(data[:, 0]) and data[-1, 0] == pytest.approx(5.0, abs=0.05)
    assert data[:, 1].min() < -0.2 and data[:, 1].max() > 0.2


def test_a_missing_settle_file_names_the_bench_to_run(tmp_path):
    root = lay_out(tmp_path / "signoff", skip={("settle", "ff_cold")})
    with pytest.raises(PlotError) as err:
        plot_benches(root, tmp_path / "plots")
    print(err.value)
    assert "settle bench" in str(err.value) and "signoff sim signoff/ota.toml settle" in str(err.value)


def test_settle_data_whose_time_columns_disagree_fail(tmp_path):
    rows = [line.split() for line in (CASES / "settle.dat").read_text().splitlines()]
    rows[5][2] = str(float(rows[5][2]) + 1e-9)
    (tmp_path / "settle.dat").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(PlotError, match="time columns disagree"):
        settle_trace(tmp_path)
