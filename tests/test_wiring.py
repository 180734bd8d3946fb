"""Wiring resistance of an extracted cell"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reiterativesizer import wiring
from reiterativesizer.cli import main
from reiterativesizer.wiring import WiringError, effective_resistance, measure, read_extracted, report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LADDER = CASES / "wiring_ladder.spice"
HAND = ROOT / "design" / "ota_hand.toml"


def variant(tmp_path, old, new):
    """The hand network with one line changed"""
    text = LADDER.read_text()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def by_name(results):
    return {name: ohms for name, _, _, _, ohms in results}


def test_hand_network_reads_its_hand_resistances():
    extracted = read_extracted(LADDER)
    print(f"read {len(extracted.devices)} devices and {len(extracted.resistors)} resistors")
    found = by_name(measure(extracted))
    print(f"found {found}")
    # Feed: 1 A through 10 ohm, then 0.5 A through 4 ohm, to two sources: (10 + 12) / 2
    assert found["feed"] == pytest.approx(11.0, rel=1e-9)
    # Common source: each 6 ohm branch carries half the current
    assert found["common source"] == pytest.approx(3.0, rel=1e-9)
    # Well and ring: each 1 Gohm tie carries half
    assert found["well and ring"] == pytest.approx(5e8, rel=1e-6)


def test_dummies_and_other_nets_are_left_out():
    found = measure(read_extracted(LADDER))
    ends = {name: (start, end) for name, _, start, end, _ in found}
    print(f"ends {ends}")
    assert ends["feed"] == ("port vdd", "2 tail sources")
    assert ends["common source"] == ("2 tail drains", "2 input sources")
    assert ends["well and ring"] == ("2 input sources", "2 input bodies")


def test_a_longer_feed_reads_higher(tmp_path):
    path = variant(tmp_path, "Rw0 vdd vdd__s1 10", "Rw0 vdd vdd__s1 20")
    found = by_name(measure(read_extracted(path)))
    print(f"feed with 20 ohm: {found['feed']}")
    assert found["feed"] == pytest.approx(21.0, rel=1e-9)


@pytest.mark.parametrize("value", ["0.01k", "1e-5meg", "10000m"])
def test_scale_suffixes_read(tmp_path, value):
    path = variant(tmp_path, "Rw0 vdd vdd__s1 10", f"Rw0 vdd vdd__s1 {value}")
    found = by_name(measure(read_extracted(path)))
    print(f"feed with {value}: {found['feed']}")
    assert found["feed"] == pytest.approx(11.0, rel=1e-9)


def test_unequal_branches_weigh_by_even_current(tmp_path):
    # Sinks share the current evenly, so the mean drop is the mean of the two branch drops
    path = variant(tmp_path, "Rw4 cs__t1 cs__p2 6", "Rw4 cs__t1 cs__p2 2")
    extracted = read_extracted(path)
    ohms = effective_resistance(extracted, "cs", ["cs__t1", "cs__t1"], ["cs__p1", "cs__p2"])
    print(f"branches of 6 and 2 ohm: {ohms}")
    # Half an ampere through each branch: drops of 3 V and 1 V, whose mean is 2 V
    assert ohms == pytest.approx(2.0, rel=1e-9)
    reverse = effective_resistance(extracted, "cs", ["cs__p1", "cs__p2"], ["cs__t1", "cs__t1"])
    print(f"the same path walked backwards: {reverse}")
    assert reverse == pytest.approx(ohms, rel=1e-9)


def test_report_prints_drops_at_the_tail_current(capsys):
    report(LADDER, HAND)
    out = capsys.readouterr().out
    print(out)
    # 11 ohm at the hand design's 150 uA is 1.65 mV
    assert "1.65" in out.splitlines()[2]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Rw3 cs__t1 cs__p1 6", "Rw3 cs__t1 cs__p1", "unparsed line"),
        ("Rw3 cs__t1 cs__p1 6", "Rw3 cs__t1 cs__p1 six", "unreadable value"),
        ("Rw3 cs__t1 cs__p1 6", "Rw3 cs__t1 cs__p1 -6", "not a positive number"),
        ("Rw3 cs__t1 cs__p1 6", "Rw3 cs__t1 cs__p1 nan", "unreadable value"),
        ("Rw3 cs__t1 cs__p1 6", "Rw3 cs__t1 cs__p1 0", "not a positive number"),
        ("X3 fp inn cs__p1", "X3 fp inn cs__p1 ad=1", "unparsed device line"),
        (".ends ota_input", "", "no complete .subckt"),
        ("Cw1 fp fn 2e-16", "Cw1 fp fn 2e-16\n.ends ota_input\nRw9 a b 1", "outside the extracted subcircuit"),
        ("Rw4 cs__t1 cs__p2 6", "Rw4 cs__x1 cs__x2 6", "no resistive path"),
        ("vbp__g1", "vdd__s1", "gated by vbp"),
        ("inp inn fp fn vbp vdd vss", "inp inn fp fn vbp vcc vss", "no port vdd"),
    ],
)
def test_broken_netlists_fail(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    print(f"expecting '{message}' from {old!r} -> {new!r}")
    with pytest.raises(WiringError) as error:
        measure(read_extracted(path))
    print(f"refused: {error.value}")
    assert message in str(error.value)


def test_resistors_that_join_two_nets_are_left_out(tmp_path):
    # Two resistors through vdd__s1 would put a 2 ohm branch beside the 6 ohm one into cs__p1
    path = variant(tmp_path, "Rw8 vbp vbp__g1 20", "Rw8 vbp vbp__g1 20\nRx0 cs__t1 vdd__s1 1\nRx1 vdd__s1 cs__p1 1")
    found = by_name(measure(read_extracted(path)))
    print(f"with two resistors between cs and vdd: {found}")
    assert found["feed"] == pytest.approx(11.0, rel=1e-9)
    assert found["common source"] == pytest.approx(3.0, rel=1e-9)
    assert found["well and ring"] == pytest.approx(5e8, rel=1e-6)


def test_a_cell_without_known_paths_is_refused_naming_it(tmp_path, capsys):
    path = variant(tmp_path, ".subckt ota_input", ".subckt ota_fold")
    with pytest.raises(WiringError, match="^no wiring paths are known for cell ota_fold$"):
        measure(read_extracted(path))
    assert main(["wiring", "--netlist", str(path), "--design", str(HAND)]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert "cell ota_fold" in captured.err and captured.out == ""


@pytest.mark.parametrize("old, new", [("nf = 20\ncurrent_ua = 150.0\n", "nf = 20\n"),
                                      ("[device.tail]", "[device.tail_source]")])
def test_a_design_without_the_tail_current_is_refused_naming_the_key(tmp_path, capsys, old, new):
    text = HAND.read_text()
    assert text.count(old) == 1
    design = tmp_path / "design.toml"
    design.write_text(text.replace(old, new))
    with pytest.raises(WiringError, match=r"gives no current_ua in \[device\.tail\]$"):
        report(LADDER, design)
    assert main(["wiring", "--netlist", str(LADDER), "--design", str(design)]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert "current_ua" in captured.err


@pytest.mark.parametrize("answer", [np.nan, 0.0])
def test_a_solve_that_does_not_hold_fails(monkeypatch, answer):
    monkeypatch.setattr(wiring, "spsolve", lambda matrix, vector: np.full(vector.shape, answer))
    with pytest.raises(WiringError) as error:
        measure(read_extracted(LADDER))
    print(f"refused: {error.value}")
    assert "nodal solve" in str(error.value)


def test_a_netlist_without_wire_resistance_fails(tmp_path):
    text = "".join(line + "\n" for line in LADDER.read_text().splitlines() if not line.startswith("Rw"))
    path = tmp_path / "c_only.spice"
    path.write_text(text)
    with pytest.raises(WiringError) as error:
        measure(read_extracted(path))
    print(f"refused: {error.value}")
    assert 'parasitics = "rc"' in str(error.value)


def test_command_names_make_for_a_missing_netlist(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "reiterativesizer.cli", "wiring", "--netlist", str(tmp_path / "none.spice"), "--design", str(HAND)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "run make" in result.stderr
