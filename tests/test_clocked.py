"""Clocked integrator benches against stand-in amplifiers and hand figures"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from reiterativesizer import corners, count, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "standin_clocked.spice"

# MIM unit of the benches at tt, w = l = 22.21 um
MIM_UNIT = 2e-15 * (22.21 + 0.15) ** 2
C1, C2, LOAD = 2 * MIM_UNIT, MIM_UNIT, 0.5e-12
VREF = count.reference()
INPUTS = count.inputs(VREF)
SETTLE_FIGURES = ["settle_ns", "settle_up_ns", "settle_down_ns", "settle_err_mv", "settle_err_up_mv",
                  "settle_err_down_mv"]


def standin(tmp_path, **values):
    """The clocked stand-in with parameters of its .subckt line changed."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, replaced = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", text, count=1)
        assert replaced == 1, name
    path = tmp_path / "standin.spice"
    path.write_text(text)
    return path


def parameters(path):
    line = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt ota "))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def netlist_folder(tmp_path):
    """A netlist folder with an empty clamp file, because a stand-in has no kit resistor."""
    folder = tmp_path / "netlist"
    folder.mkdir(exist_ok=True)
    (folder / "ota_clamps.spice").write_text("* no kit resistor in a stand-in\n")
    return folder


def header_file(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"]))
    return path


def run_settle(tmp_path, path):
    """The settle deck on a stand-in at tt; the exit status and the log."""
    folder = tmp_path / "settle"
    body = spice.bench_body(BENCHES / "settle.sp", netlist=netlist_folder(tmp_path))
    text = f"* settle on {path.name}\n.include {header_file(tmp_path)}\n.include {path}\n{body}"
    folder.mkdir()
    (folder / "settle.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    print(f"running settle on {path.name} in {folder}")
    run = subprocess.run([shutil.which("ngspice"), "-b", "settle.sp"], cwd=folder, env=env, capture_output=True,
                         text=True)
    log = run.stdout + run.stderr
    (folder / "settle.log").write_text(log)
    return run.returncode, log


def printed(log):
    return {name.lower(): float(value) for name, value in spice.printed(log)}


def run_count(tmp_path, path):
    print(f"running three conversions on {path.name} in {tmp_path / 'count'}")
    return count.run(tmp_path / "count", header_file(tmp_path), path, netlist_folder(tmp_path))


# Settling


def hand_settling(values):
    """Settling time of the transfer to 0.5 mV, one stage of gm into its load, by hand.

    At the transfer's start the bottom plate jumps by 0.5 V on each side, and the charge sharing moves the output
    the wrong way before the stage acts; from there the output settles with tau = C_eff/(beta gm).
    """
    cin = values["cin"]
    jump = -0.5
    series_load = C1 * LOAD / (C1 + LOAD)
    virtual_ground = C2 * jump / (C2 + cin + series_load)
    start = C1 * virtual_ground / (C1 + LOAD)
    final = -(C2 / C1) * jump
    beta = C1 / (C1 + C2 + cin)
    tau = (LOAD + C1 * (C2 + cin) / (C1 + C2 + cin)) / (beta * values["gm"])
    return tau * math.log((final - start) / 0.25e-3) * 1e9


def test_a_slow_one_pole_amplifier_settles_in_its_hand_time(tmp_path):
    path = standin(tmp_path, gm=1e-4, ro=1e11)
    status, log = run_settle(tmp_path, path)
    assert status == 0, log[-2000:]
    found = printed(log)
    hand = hand_settling(parameters(path))
    print(f"settling up {found['settle_up_ns']:.2f} ns, down {found['settle_down_ns']:.2f} ns, by hand {hand:.2f} ns")
    assert found["settle_up_ns"] == pytest.approx(hand, rel=0.05)
    assert found["settle_down_ns"] == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("gmr, slower", [(2.0, "upward"), (0.5, "downward")])
def test_the_slower_direction_is_picked_in_either_order(tmp_path, gmr, slower):
    status, log = run_settle(tmp_path, standin(tmp_path, gm=2e-4, ro=1e11, gmr=gmr))
    assert status == 0, log[-2000:]
    found = printed(log)
    print(f"gmr {gmr}: up {found['settle_up_ns']:.2f} ns, down {found['settle_down_ns']:.2f} ns, "
          f"settle {found['settle_ns']:.2f} ns")
    assert found["settle_ns"] == max(found["settle_up_ns"], found["settle_down_ns"])
    assert f"the {slower} step settles slower" in log
    assert (found["settle_up_ns"] > found["settle_down_ns"]) == (slower == "upward")


def test_a_step_that_does_not_settle_in_its_phase_prints_no_settling_time(tmp_path):
    status, log = run_settle(tmp_path, standin(tmp_path, gm=2e-6, ro=1e11))
    found = printed(log)
    print(f"ngspice exited {status}; figures {sorted(found)}")
    assert "still outside 0.5 mV" in log
    assert "settle_ns" not in found


def test_a_transient_that_fails_prints_no_figure(tmp_path):
    status, log = run_settle(tmp_path, CASES / "standin_no_op.spice")
    found = printed(log)
    print(f"ngspice exited {status}; figures {sorted(found)}")
    assert not set(SETTLE_FIGURES) & set(found)


def test_the_settling_error_is_the_end_value_against_charge_conservation(tmp_path):
    # At 60 dB the packet falls short by about (C1 + C2 + Cin)/(A C1) and the held state leaks by C2/(A C1)
    path = standin(tmp_path, gm=1e-3, ro=1e6)
    status, log = run_settle(tmp_path, path)
    assert status == 0, log[-2000:]
    found = printed(log)
    values = parameters(path)
    gain = values["gm"] * values["ro"]
    held = {"up": -0.25, "down": 0.25}
    packet = {"up": 0.5, "down": -0.5}
    for side in ("up", "down"):
        hand = -(packet[side] * (C1 + C2 + values["cin"]) + held[side] * C2) / (gain * C1) * 1e3
        print(f"{side}: settling error {found[f'settle_err_{side}_mv']:.4f} mV, by hand {hand:.4f} mV")
        assert found[f"settle_err_{side}_mv"] == pytest.approx(hand, rel=0.2)
    assert found["settle_err_mv"] == max(abs(found["settle_err_up_mv"]), abs(found["settle_err_down_mv"]))


# Counting


def leaking_count(decisions, vin, values):
    """V_count of a leaking integrator of finite gain with the bench's decisions, and its Eq. (2) value."""
    gain, cin = values["gm"] * values["ro"], values["cin"]
    total = C1 + (C1 + cin + C2) / gain
    keep = (C1 + (C1 + cin) / gain) / total
    state = 0.0
    for decision in decisions:
        state = state * keep + C2 / total * (vin - decision * VREF)
    return state, count.STEPS * C2 / C1 * vin - C2 / C1 * VREF * sum(decisions)


def test_a_near_ideal_amplifier_leaves_the_count_error_under_a_tenth_of_a_millivolt(tmp_path):
    results = run_count(tmp_path, standin(tmp_path, gm=1e-3, ro=1e11))
    for name, found in results.items():
        print(f"{name}: V_count {found['vcount_mv']:.4f} mV, Eq. (2) {found['eq2_mv']:.4f} mV, "
              f"distance {found['dist_mv']:.4f} mV")
    error = count.count_error(results)
    print(f"count error {error:.4f} mV")
    assert error < 0.1


def test_an_eighty_db_amplifier_reads_the_leaking_integrator_within_twenty_percent(tmp_path):
    path = standin(tmp_path, gm=1e-3, ro=1e7)
    values = parameters(path)
    results = run_count(tmp_path, path)
    model = {}
    for name, found in results.items():
        state, equation = leaking_count(found["decisions"], INPUTS[name], values)
        model[name] = {"dist_mv": (state - equation) * 1e3}
        print(f"{name}: bench distance {found['dist_mv']:.4f} mV, model {model[name]['dist_mv']:.4f} mV")
    bench, hand = count.count_error(results), count.count_error(model)
    print(f"count error at 80 dB: bench {bench:.4f} mV, leaking integrator {hand:.4f} mV")
    assert bench == pytest.approx(hand, rel=0.2)


def test_the_equation_by_hand_from_the_bench_decisions_matches_the_printed_one(tmp_path):
    results = run_count(tmp_path, standin(tmp_path, gm=1e-3, ro=1e11))
    for name, found in results.items():
        decisions = found["decisions"]
        hand = (count.STEPS * 0.5 * INPUTS[name] - 0.5 * VREF * sum(decisions)) * 1e3
        print(f"{name}: {decisions.count(1.0)} decisions of +1, Eq. (2) by hand {hand:.4f} mV, "
              f"printed {found['eq2_mv']:.4f} mV, V_count {found['vcount_mv']:.4f} mV")
        assert found["eq2_mv"] == pytest.approx(hand, abs=1e-6)
        assert found["dsum"] == sum(decisions)
        assert found["vcount_mv"] == pytest.approx(hand, abs=0.1)


# Reading a conversion


def conversion_log(decisions):
    return "\n".join(f"decision {step} {value:g}" for step, value in enumerate(decisions, 1))


@pytest.mark.parametrize("order", [("pos", "neg"), ("neg", "pos")])
def test_the_count_error_takes_the_larger_full_scale_distance_after_the_zero_one(order):
    results = {"zero": {"dist_mv": 0.1}, order[0]: {"dist_mv": 0.5}, order[1]: {"dist_mv": -0.4}}
    print(f"{order}: {count.count_error(results):.3f} mV")
    assert count.count_error(results) == pytest.approx(0.5)


@pytest.mark.parametrize("damage, words", [
    (lambda decisions: decisions[:-1], "decisions of 63 steps"),
    (lambda decisions: decisions[:10] + [0.5] + decisions[11:], "not \\+1 or -1"),
    (lambda decisions: [], "decisions of 0 steps"),
])
def test_a_conversion_with_missing_or_garbled_decisions_fails(damage, words):
    good = [1.0, -1.0] * 32
    assert count.decisions(conversion_log(good)) == good
    with pytest.raises(count.CountError, match=words):
        count.decisions(conversion_log(damage(good)))


def test_a_count_deck_without_its_input_parameter_fails(tmp_path, monkeypatch):
    deck = tmp_path / "count.sp"
    deck.write_text((BENCHES / "count.sp").read_text().replace(" vin=0", ""))
    shutil.copy(BENCHES / "clocked.inc", tmp_path)
    monkeypatch.setattr(count, "DECK", deck)
    with pytest.raises(count.CountError, match="no .param line with vin"):
        count.deck(tmp_path / "header.spice", tmp_path / "ota.spice", 0.5, netlist_folder(tmp_path))


@pytest.mark.parametrize("deck", ["count.sp", "settle.sp"])
def test_the_clocked_decks_take_the_specification_s_vref(deck):
    from reiterativesizer.spec import load
    wanted = load(ROOT / "spec" / "ota.toml")["converter"]["vref_v"]
    found = count.reference(BENCHES / deck)
    print(f"{deck}: vref {found:g} V, specification {wanted:g} V")
    assert found == wanted


@pytest.mark.parametrize("text, words", [(".param vicm=0.15 vin=0\n", "no .param line with vref"),
                                         (".param vicm=0.15 vref=0.8V vin=0\n", "not a number")])
def test_a_count_deck_without_a_readable_vref_fails(tmp_path, text, words):
    deck = tmp_path / "count.sp"
    deck.write_text("* count\n" + text)
    with pytest.raises(count.CountError, match=words):
        count.reference(deck)


def test_the_command_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert count.main() == 1
    print(capsys.readouterr().err)
