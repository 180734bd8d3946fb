"""Behavioural loop of the extended-counting converter against Eq. (6) and hand figures"""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from reiterativesizer import residue
from reiterativesizer.cli import main
from reiterativesizer.residue import IDEAL, Amplifier, Converter, ResidueError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CONVERTER = Converter(ratio=0.5, vref=0.8, extended_bits=11, epsilon_lsb=1.0)
STEPS = (64, 128, 256, 512)
LSB16 = 2.0 ** -15


def flat(gain_db, shortfall=0.0):
    return Amplifier(np.array([-1.0, 1.0]), np.array([gain_db, gain_db]), shortfall)


def hand_count(vin, steps, gain=math.inf):
    """The counting mode step by step, written out apart from the module: V_count, decisions and mean |state|."""
    state, decisions, visited = 0.0, [], 0.0
    for _ in range(steps):
        decision = 1.0 if state >= 0 else -1.0
        state = state - 0.5 * state / gain + 0.5 * (vin - decision * 0.8)
        decisions.append(decision)
        visited += abs(state)
    return state, decisions, visited / steps


# The model


def test_an_ideal_amplifier_without_epsilon_gives_the_input_to_the_quantiser_step():
    inputs = residue.full_range(101, 64) * CONVERTER.vref
    found = residue.digital(inputs, 64, CONVERTER, IDEAL, quantise=True, with_epsilon=False)
    step = CONVERTER.step / (CONVERTER.ratio * CONVERTER.vref * 64)
    print(f"largest distance {np.abs(found - inputs / CONVERTER.vref).max():.3e} against half a step {step / 2:.3e}")
    assert np.abs(found - inputs / CONVERTER.vref).max() <= step / 2 * (1 + 1e-9)
    exact = residue.digital(inputs, 64, CONVERTER, IDEAL, quantise=False, with_epsilon=False)
    assert np.abs(exact - inputs / CONVERTER.vref).max() < 1e-12


@pytest.mark.parametrize("steps", STEPS)
def test_the_epsilon_term_is_eq_6_by_hand(steps):
    inputs = residue.full_range(41, steps)
    found = residue.terms(steps, CONVERTER, IDEAL, inputs, LSB16)
    vcount, _, _ = hand_count(found["epsilon_input"] * 0.8, steps)
    epsilon = 1.0 * (1.6 / 2 ** 11) * (vcount / 0.8) ** 3
    hand = (2.0 * epsilon / (steps * 0.8)) / LSB16
    print(f"N = {steps}: epsilon term {found['epsilon_lsb']:.5f} LSB, Eq. (6) by hand {hand:.5f} LSB")
    assert found["epsilon_lsb"] == pytest.approx(hand, rel=1e-6)
    assert found["eq6_lsb"] == pytest.approx(hand, rel=1e-6)


def test_a_doubled_epsilon_doubles_its_term():
    inputs = residue.full_range(41, 64)
    single = residue.terms(64, CONVERTER, IDEAL, inputs, LSB16)["epsilon_lsb"]
    double = residue.terms(64, Converter(0.5, 0.8, 11, 2.0), IDEAL, inputs, LSB16)["epsilon_lsb"]
    print(f"epsilon term {single:.5f} and doubled {double:.5f} LSB")
    assert abs(double) == pytest.approx(2 * abs(single), rel=1e-9)


def test_a_doubled_n_halves_the_epsilon_term_and_leaves_the_gain_term(monkeypatch):
    monkeypatch.setattr(Converter, "epsilon", lambda self, vcount: np.full(np.shape(vcount), 1e-3))
    found = {steps: residue.terms(steps, CONVERTER, flat(85.0), residue.full_range(81, steps), LSB16)
             for steps in (128, 256)}
    print({steps: (round(item["epsilon_lsb"], 4), round(item["gain_lsb"], 4)) for steps, item in found.items()})
    assert found[256]["epsilon_lsb"] == pytest.approx(found[128]["epsilon_lsb"] / 2, rel=1e-9)
    assert found[256]["gain_lsb"] == pytest.approx(found[128]["gain_lsb"], rel=0.05)


def test_the_gain_term_is_the_mean_state_over_a_vref_by_hand():
    # At 85 dB and 63/64 of Vref the plan's leaking integrator gave 0.91 LSB for N = 128
    gain = 10 ** (85 / 20)
    found = residue.terms(128, CONVERTER, flat(85.0), np.array([63 / 64]), LSB16)
    _, _, mean_state = hand_count(63 / 64 * 0.8, 128, gain)
    hand = mean_state / (gain * 0.8) / LSB16
    print(f"gain term {found['gain_lsb']:.4f} LSB, mean(V)/(A Vref) by hand {hand:.4f} LSB")
    assert abs(found["gain_lsb"]) == pytest.approx(hand, rel=0.02)
    assert 0.88 < abs(found["gain_lsb"]) < 0.93


@pytest.mark.parametrize("order", [(1.0, -3.0), (-3.0, 1.0)])
def test_the_worst_input_is_picked_in_either_order(order):
    inputs = np.array([0.25, 0.75])
    at, value = residue.worst(np.array(order), inputs)
    print(f"{order}: {value} at {at}")
    assert value == -3.0 and at == inputs[list(order).index(-3.0)]


def one_lsb_gain():
    """The flat gain at which the counting error over the full range reaches one LSB at 16 bits for N = 64."""
    def excess(gain_db):
        return abs(residue.terms(64, CONVERTER, flat(gain_db), residue.full_range(41, 64), LSB16)["gain_lsb"]) - 1
    low, high = 60.0, 120.0
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return high


@pytest.mark.parametrize("past, over", [(-0.01, "yes"), (0.01, "no")])
def test_a_gain_just_past_one_lsb_is_reported_over_it(tmp_path, monkeypatch, past, over):
    limit = one_lsb_gain()
    print(f"one LSB at 16 bits for N = 64 is reached at {limit:.3f} dB")
    monkeypatch.setattr(residue, "amplifier", lambda signoff, corner, values: (flat(limit + past), "schematic"))
    rows = residue.run_residue(signoff=signoff_folder(tmp_path), out=tmp_path / "out")
    row = next(row for row in rows if row["corner"] == "tt" and row["steps"] == 64)
    print(residue.format_rows([row]))
    assert row["over"] == over


# Inputs


def signoff_folder(tmp_path, settle="settle_error,{corner},0.05,mV,schematic\n", swing=True):
    """A sign-off folder with the settle figure and the captured swing curve at every corner."""
    root = tmp_path / "signoff"
    (root / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [settle.format(corner=corner).strip()
                                                for corner in ("tt", "ss_hot", "ff_cold") if settle]
    (root / "spec" / "values.csv").write_text("\n".join(line for line in lines if line) + "\n")
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = root / "spec" / "swing" / corner
        folder.mkdir(parents=True)
        if swing:
            shutil.copy(CASES / "plots" / "swing.dat", folder / "swing.dat")
    return root


def test_the_table_reads_the_sign_off_and_names_the_netlist(tmp_path, capsys):
    root = signoff_folder(tmp_path)
    assert main(["residue", "--signoff", str(root), "--out", str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert (tmp_path / "out" / "residue.csv").is_file()
    assert printed.count("schematic") == 12


@pytest.mark.parametrize("order", [("schematic", "extracted"), ("extracted", "schematic")])
def test_the_extracted_figure_is_taken_where_there_is_one(order):
    values = {("settle_error", "tt", order[0]): 0.1, ("settle_error", "tt", order[1]): 0.2}
    found = residue.figure_source(values, "settle_error", "tt")
    print(found)
    assert found[1] == "extracted" and found[0] == values["settle_error", "tt", "extracted"]


@pytest.mark.parametrize("settle, swing, words", [
    ("", True, "no settle_error at tt; run `make`"),
    ("settle_error,{corner},fast,mV,schematic\n", True, "unreadable value"),
    ("settle_error,{corner},0.05,V,schematic\n", True, "not 'mV'"),
    ("settle_error,{corner},0.05,mV,schematic\n", False, "no data of the swing bench"),
])
def test_a_missing_or_garbled_input_fails_naming_make(tmp_path, settle, swing, words):
    root = signoff_folder(tmp_path, settle, swing)
    with pytest.raises(ResidueError, match=words) as err:
        residue.run_residue(signoff=root, out=tmp_path / "out")
    print(err.value)
