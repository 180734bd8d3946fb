"""Deck assembly and log reading of the project's own runs"""
import pytest

from reiterativesizer import spice


def write_bench(folder, body):
    (folder / "benches").mkdir()
    deck = folder / "benches" / "bench.sp"
    deck.write_text("* title\n" + body)
    return deck


def test_a_netlist_folder_replaces_the_benches_netlist_includes(tmp_path):
    deck = write_bench(tmp_path, ".include ../netlist/parts.spice\n.include local.inc\n.end\n")
    (tmp_path / "benches" / "local.inc").write_text("* local part\n")
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "parts.spice").write_text("* committed parts\n")
    (tmp_path / "variant").mkdir()
    (tmp_path / "variant" / "parts.spice").write_text("* variant parts\n")
    print("reading the bench with and without a netlist folder")
    assert "* committed parts" in spice.bench_body(deck)
    body = spice.bench_body(deck, netlist=tmp_path / "variant")
    assert "* variant parts" in body and "* committed parts" not in body
    assert "* local part" in body


def test_a_missing_include_fails(tmp_path):
    deck = write_bench(tmp_path, ".include ../netlist/parts.spice\n.end\n")
    (tmp_path / "variant").mkdir()
    print("reading a bench whose include is missing from the netlist folder")
    with pytest.raises(spice.SpiceError, match="included file not found"):
        spice.bench_body(deck, netlist=tmp_path / "variant")


def test_a_control_block_without_its_end_fails(tmp_path):
    deck = write_bench(tmp_path, ".control\nop\n.end\n")
    print("reading a bench whose control block is not closed")
    with pytest.raises(spice.SpiceError, match="without .endc"):
        spice.bench_body(deck, control=".control\nop\n.endc\n")


def test_figures_must_be_printed_and_readable():
    print("reading figures from hand-made logs")
    assert spice.figures("idd_ua = 5.0e+02\nother = 1\n", ["idd_ua"]) == {"idd_ua": 500.0}
    with pytest.raises(spice.SpiceError, match="prints no idd_ua"):
        spice.figures("other = 1\n", ["idd_ua"])
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.figures("idd_ua = nonsense\n", ["idd_ua"])
