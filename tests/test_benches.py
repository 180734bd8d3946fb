"""Bench decks against stand-ins with hand figures"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from reiterativesizer import corners
from reiterativesizer.spice import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
LOOP_FIGURES = ["ugf_transfer_mhz", "ugf_hold_mhz", "pm_transfer_deg", "pm_hold_deg", "pm_deg", "lower_in_hold"]
SWING_FIGURES = ["swing_vpp", "gain_edge_db", "edge_pos", "edge_neg", "gain_pos", "gain_neg"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# MIM unit of the benches at tt, w = l = 22.21 um
MIM_AREA_CAP = 2e-15
MIM_DW = 0.15
MIM_SIDE = 22.21
MIM_UNIT = MIM_AREA_CAP * (MIM_SIDE + MIM_DW) ** 2

# Integrator network per side
FEEDBACK = 2 * MIM_UNIT
SAMPLING = MIM_UNIT
LOAD = 0.5e-12

# Swing bench
STEP = 0.02
EDGE = 0.8
LIMIT_DB = 80.0

# Tolerances
UGF_TOLERANCE = 0.03
PM_TOLERANCE = 2.0
GAIN_TOLERANCE = 0.1


def run_deck(bench, standin, folder):
    """Run one bench deck on a stand-in in its own folder, return the exit status and the log."""
    folder.mkdir(parents=True)
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    header = corners.model_header(corners.get("tt"), os.environ["PDK_ROOT"])
    deck = f"* {bench} on {Path(standin).name}\n{header}.include {CASES / standin}\n{body}"
    (folder / "deck.sp").write_text(deck)
    for include in BENCHES.glob("*.inc"):
        shutil.copy(include, folder)

    # Lay every netlist file that the bench includes, empty: a stand-in has no kit resistor to clamp, and it holds
    # the bench parts itself
    for name in re.findall(r"(?mi)^\.include\s+\.\./netlist/(ota_\w+\.spice)\s*$", body):
        laid = folder.parent / "netlist" / name
        laid.parent.mkdir(exist_ok=True)
        laid.write_text(f"* {name} for a stand-in, which holds its own parts and no kit resistor\n")
        print(f"laid an empty {laid}")

    (folder / ".spiceinit").write_text(SPICEINIT)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    print(f"running {bench} on {standin} in {folder}")
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    return run.returncode, log


def clean(log):
    """A log without the errors and failed measures that void a run in the sign-off."""
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(Error|ERROR|error:)", line) or re.search(r"failed!|No such file", line)]
    assert errors == [], errors[:3]


def figures(log):
    """Lines name = number of a log, by lower-case name."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def required(log, names):
    found = figures(log)
    missing = [name for name in names if name not in found]
    assert not missing, f"the log has no figure {', '.join(missing)}"
    return {name: found[name] for name in names}


def standin_values(standin):
    """Parameters on the .subckt ota statement of a stand-in."""
    lines = (CASES / standin).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt ota "))
    statement = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        statement.append(line[1:])
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(statement))
    assert pairs, f"{standin} has no parameters"
    return {name.lower(): float(value) for name, value in pairs}


def grounded_cap(values, phase):
    """Capacitance from one virtual ground to ground."""
    return values["cin"] + (SAMPLING if phase == "transfer" else 0.0)


def differential_parts(values, phase, frequency):
    """Return ratio of the differential half circuit and the impedances on each side of the break."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    grounded = grounded_cap(values, phase)
    feedback = FEEDBACK / (FEEDBACK + grounded)
    series = FEEDBACK * grounded / (FEEDBACK + grounded)

    # Keep the sense capacitors on the network side, where cmc is a virtual ground for a differential signal
    source = 1 / (1 / values["ro"] + s * values["co"])
    network = 1 / (s * (LOAD + values["cc"] + series))
    first = values[f"gm1_{phase}"] * values["ra"] / (1 + s * values["ra"] * values["ca"])
    forward = first * values["gm2"] * feedback
    return forward * source * network / (source + network), source, network


def differential_loop(values, phase, frequency):
    return differential_parts(values, phase, frequency)[0]


def voltage_only_loop(values, phase, frequency):
    """Loop gain that a voltage injection alone would read."""
    loop, source, network = differential_parts(values, phase, frequency)
    return loop * (1 + source / network) + source / network


def common_mode_loop(values, phase, frequency):
    """Return ratio of the common-mode half circuit through the sense capacitors."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    grounded = grounded_cap(values, phase)
    series = FEEDBACK * grounded / (FEEDBACK + grounded)
    sense = 2 * values["cc"] / (2 * values["cc"] + values["ccm"])
    sense_load = values["cc"] * values["ccm"] / (2 * values["cc"] + values["ccm"])
    output = 1 / (1 / values["ro"] + s * (values["co"] + LOAD + series + sense_load))
    pole = values["gmk"] * values["rk"] / (1 + s * values["rk"] * values["ck"])
    return values["gmo"] * output * sense * pole


def crossover(loop):
    """First falling crossing of |T| = 1 between 1 kHz and 10 GHz, in MHz, and its phase margin."""
    grid = np.logspace(3, 10, 1401)
    level = np.log(np.abs(loop(grid)))
    falling = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    assert len(falling), "the hand loop gain does not cross unity"
    low, high = np.log10(grid[falling[0]]), np.log10(grid[falling[0] + 1])
    frequency = 10 ** brentq(lambda x: np.log(np.abs(loop(10 ** x))), low, high, xtol=1e-12)

    # Unwrap the phase from 1 kHz up, as the bench does
    path = np.append(grid[grid < frequency], frequency)
    phase = np.degrees(np.unwrap(np.angle(loop(path))))[-1]
    return frequency * 1e-6, 180 + phase


def hand_loop(values, loop):
    return {phase: crossover(lambda f: loop(values, phase, f)) for phase in ("transfer", "hold")}


def compare_loop(bench, hand):
    for phase in ("transfer", "hold"):
        ugf, pm = hand[phase]
        got_ugf, got_pm = bench[f"ugf_{phase}_mhz"], bench[f"pm_{phase}_deg"]
        print(f"  {phase:8s} bench {got_ugf:7.3f} MHz {got_pm:6.2f} deg   hand {ugf:7.3f} MHz {pm:6.2f} deg")
    for phase in ("transfer", "hold"):
        ugf, pm = hand[phase]
        assert abs(bench[f"ugf_{phase}_mhz"] / ugf - 1) < UGF_TOLERANCE
        assert abs(bench[f"pm_{phase}_deg"] - pm) < PM_TOLERANCE


def check_lower(bench, lower):
    print(f"  pm_deg {bench['pm_deg']:.2f}, lower_in_hold {bench['lower_in_hold']:g}, expected {lower}")
    assert bench["pm_deg"] == min(bench["pm_transfer_deg"], bench["pm_hold_deg"])
    assert bench["lower_in_hold"] == (1.0 if lower == "hold" else 0.0)


def test_the_mim_unit_follows_the_kit_card():
    card = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    text = card.read_text()
    area = float(re.search(rf"sw_cap_mim_ca\s*=\s*{{({NUMBER})", text)[1])
    dw = float(re.search(rf"sw_cap_mim_dw\s*=\s*{{({NUMBER})", text)[1])
    print(f"sw_cap_mim_ca {area:g} F/um^2, sw_cap_mim_dw {dw:g} m, unit {MIM_UNIT * 1e15:.3f} fF")
    assert area == MIM_AREA_CAP
    assert dw * 1e6 == pytest.approx(MIM_DW, abs=1e-12)


@pytest.mark.parametrize("standin, lower", [
    ("standin_hold_lower.spice", "hold"),
    ("standin_transfer_lower.spice", "transfer"),
])
def test_the_loop_bench_matches_the_hand_margins_of_both_phases(standin, lower, tmp_path):
    values = standin_values(standin)
    hand = hand_loop(values, differential_loop)
    higher = "transfer" if lower == "hold" else "hold"
    assert hand[higher][1] - hand[lower][1] > 10

    status, log = run_deck("loop", standin, tmp_path / "loop")
    bench = required(log, LOOP_FIGURES)
    print(f"loop on {standin}, ngspice exited {status}")
    clean(log)
    compare_loop(bench, hand)
    assert status == 0
    check_lower(bench, lower)


@pytest.mark.parametrize("standin", ["standin_hold_lower.spice", "standin_transfer_lower.spice"])
def test_the_loop_stand_ins_need_the_current_injection(standin):
    values = standin_values(standin)
    hand = hand_loop(values, differential_loop)
    for phase in ("transfer", "hold"):
        alone = 20 * np.log10(np.abs(voltage_only_loop(values, phase, hand[phase][0] * 1e6)))
        print(f"{standin} {phase}: at the crossover {hand[phase][0]:.2f} MHz a voltage injection alone reads {alone:.1f} dB")
        assert abs(alone) > 6


def test_the_cmloop_bench_matches_the_hand_margins_of_both_phases(tmp_path):
    standin = "standin_hold_lower.spice"
    values = standin_values(standin)
    hand = hand_loop(values, common_mode_loop)
    assert hand["transfer"][1] - hand["hold"][1] > 5

    status, log = run_deck("cmloop", standin, tmp_path / "cmloop")
    bench = required(log, LOOP_FIGURES)
    print(f"cmloop on {standin}, ngspice exited {status}")
    clean(log)
    compare_loop(bench, hand)
    assert status == 0
    check_lower(bench, "hold")


def last_step_inside(edge):
    return np.floor(edge / STEP + 1e-9) * STEP


def swing_gain_db(vod, level, a0):
    return 20 * np.log10(a0 * (1 - (vod / level) ** 2))


@pytest.mark.parametrize("standin, lower", [
    ("standin_swing_wide_positive.spice", "neg"),
    ("standin_swing_wide_negative.spice", "pos"),
    ("standin_swing_uneven.spice", "neg"),
])
def test_the_swing_bench_finds_the_hand_edges_and_the_lower_edge_gain(standin, lower, tmp_path):
    values = standin_values(standin)
    a0 = values["a0"]
    level = {"pos": values["vpos"], "neg": values["vneg"]}

    # Hand edges at 80 dB and the last 20 mV step inside each
    edge = {side: level[side] * np.sqrt(1 - 10 ** (LIMIT_DB / 20) / a0) for side in level}
    step = {side: last_step_inside(edge[side]) for side in level}
    gain = {side: swing_gain_db(EDGE, level[side], a0) for side in level}
    span = edge["pos"] + edge["neg"]
    for side in level:
        inside, outside = swing_gain_db(step[side], level[side], a0), swing_gain_db(step[side] + STEP, level[side], a0)
        print(f"{side}: hand edge {edge[side]:.4f} V, step {step[side]:.2f} V at {inside:.2f} dB, "
              f"next at {outside:.2f} dB, gain at {EDGE} V {gain[side]:.3f} dB")
        assert inside > LIMIT_DB + 0.5 and outside < LIMIT_DB - 0.5
    assert min(gain, key=gain.get) == lower

    status, log = run_deck("swing", standin, tmp_path / "swing")
    bench = required(log, SWING_FIGURES)
    print(f"swing on {standin}, ngspice exited {status}")
    clean(log)
    print(f"  edges bench {bench['edge_pos']:.4f} / {bench['edge_neg']:.4f} V, hand {edge['pos']:.4f} / {-edge['neg']:.4f} V")
    print(f"  span bench {bench['swing_vpp']:.4f} V, hand {span:.4f} V")
    print(f"  gain at +{EDGE} V bench {bench['gain_pos']:.3f} dB, hand {gain['pos']:.3f} dB")
    print(f"  gain at -{EDGE} V bench {bench['gain_neg']:.3f} dB, hand {gain['neg']:.3f} dB")
    print(f"  gain_edge_db bench {bench['gain_edge_db']:.3f} dB, hand {gain[lower]:.3f} dB")
    assert status == 0

    # Edges interpolated between the last step inside and the first outside, never past the hand edge
    assert step["pos"] <= bench["edge_pos"] <= edge["pos"]
    assert step["neg"] <= -bench["edge_neg"] <= edge["neg"]
    assert bench["swing_vpp"] == pytest.approx(bench["edge_pos"] - bench["edge_neg"], abs=1e-9)
    assert 0 <= span - bench["swing_vpp"] < STEP

    # Gains at the 0.8 V edges and the lower of the two
    assert abs(bench["gain_pos"] - gain["pos"]) < GAIN_TOLERANCE
    assert abs(bench["gain_neg"] - gain["neg"]) < GAIN_TOLERANCE
    assert bench["gain_edge_db"] == bench[f"gain_{lower}"]
    assert abs(bench["gain_edge_db"] - gain[lower]) < GAIN_TOLERANCE

    # Rows of swing.dat at the two 0.8 V edges
    rows = np.loadtxt(tmp_path / "swing" / "swing.dat", ndmin=2)
    for side, sign in (("pos", 1), ("neg", -1)):
        row = rows[np.abs(rows[:, 1] - sign * EDGE) < 1e-6]
        assert len(row) == 1 and row[0, 2] == pytest.approx(bench[f"gain_{side}"], abs=1e-6)


def test_a_step_that_the_output_cannot_reach_ends_the_swing(tmp_path):
    values = standin_values("standin_swing_limited.spice")
    reach = np.sqrt(1 / 1.2)
    edge = values["vpos"] * np.sqrt(1 - 10 ** (LIMIT_DB / 20) / values["a0"])
    last = last_step_inside(reach)
    print(f"operating point up to {reach:.4f} V, 80 dB edge at {edge:.4f} V, last reachable step {last:.2f} V")
    assert reach < edge

    status, log = run_deck("swing", "standin_swing_limited.spice", tmp_path / "swing")
    bench = required(log, SWING_FIGURES)
    print(f"swing on standin_swing_limited.spice, ngspice exited {status}, edges {bench['edge_pos']:g} / {bench['edge_neg']:g} V")
    clean(log)
    assert f"the output did not reach {last + STEP:g} V" in log
    assert bench["edge_pos"] == pytest.approx(last, abs=1e-9)
    assert bench["edge_neg"] == pytest.approx(-last, abs=1e-9)
    assert bench["gain_edge_db"] == pytest.approx(swing_gain_db(EDGE, values["vpos"], values["a0"]), abs=GAIN_TOLERANCE)


@pytest.mark.parametrize("bench", ["loop", "cmloop", "swing"])
def test_a_stand_in_without_an_operating_point_gives_no_figure(bench, tmp_path):
    status, log = run_deck(bench, "standin_no_op.spice", tmp_path / bench)
    names = LOOP_FIGURES if bench != "swing" else SWING_FIGURES
    printed = [line.strip() for line in log.splitlines()
               if re.match(rf"\s*({'|'.join(names)})\s*=", line, re.IGNORECASE)]
    print(f"{bench} on standin_no_op.spice, ngspice exited {status}, figure lines {printed}")
    assert "operating point could not be simulated" in log
    assert printed == []


def test_a_missing_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on the path"):
        run_deck("loop", "standin_hold_lower.spice", tmp_path / "loop")


# Booster benches on stand-in cells with one-pole boosters, one-pole followers for the cascodes and two-pole
# common-mode loops

BOOST_FIGURES = ["gain_n_db", "gain_p_db", "ugf_n_mhz", "ugf_p_mhz"]
BOOSTCM_FIGURES = ["cm_ugf_n_mhz", "cm_ugf_p_mhz", "cm_pm_n_deg", "cm_pm_p_deg"]
BOOSTLOOP_FIGURES = ["ugf_n_mhz", "ugf_p_mhz", "pm_n_deg", "pm_p_deg", "pm_deg", "lower_in_p"]
BOOST_STANDIN = "standin_boost.spice"


def boost_values(path):
    """The .param values of the booster stand-in."""
    text = re.sub(r"\n\+", " ", path.read_text())
    return {name.lower(): float(value) for line in text.splitlines() if line.lower().startswith(".param")
            for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line)}


def one_pole_crossover(gain, pole):
    return pole * math.sqrt(gain ** 2 - 1)


def two_pole_margin(gain, first, second):
    """Crossover in Hz and phase margin in degrees of gain/((1 + jf/first)(1 + jf/second))."""
    def magnitude(frequency):
        return gain / math.hypot(1, frequency / first) / math.hypot(1, frequency / second) - 1
    crossover = brentq(magnitude, first, 1e12)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def boost_standin(tmp_path, **changed):
    """The booster stand-in with some of its parameters changed."""
    text = (CASES / BOOST_STANDIN).read_text()
    for name, value in changed.items():
        text, count = re.subn(rf"\b{name}=[-+.\deE]+", f"{name}={value:g}", text)
        assert count == 1, name
    path = tmp_path / "standin.spice"
    path.write_text(text)
    return path


def test_the_boost_benches_read_the_hand_gains_crossovers_and_common_mode_margins(tmp_path):
    values = boost_values(CASES / BOOST_STANDIN)
    found = {}
    for bench, names in (("boost", BOOST_FIGURES), ("boostcm", BOOSTCM_FIGURES)):
        status, log = run_deck(bench, BOOST_STANDIN, tmp_path / bench)
        assert status == 0, log[-2000:]
        clean(log)
        found |= required(log, names)
    hand = {"gain_n_db": 20 * math.log10(values["an"]), "gain_p_db": 20 * math.log10(values["ap"]),
            "ugf_n_mhz": one_pole_crossover(values["an"], values["pan"]) / 1e6,
            "ugf_p_mhz": one_pole_crossover(values["ap"], values["pap"]) / 1e6}
    for side in ("n", "p"):
        crossover, margin = two_pole_margin(values[f"t{side}"], values[f"p{side}1"], values[f"p{side}2"])
        hand |= {f"cm_ugf_{side}_mhz": crossover / 1e6, f"cm_pm_{side}_deg": margin}
    for name in BOOST_FIGURES + BOOSTCM_FIGURES:
        print(f"{name}: bench {found[name]:.4f}, hand {hand[name]:.4f}")
    for name in ("gain_n_db", "gain_p_db"):
        assert found[name] == pytest.approx(hand[name], abs=GAIN_TOLERANCE)
    for name in ("ugf_n_mhz", "ugf_p_mhz", "cm_ugf_n_mhz", "cm_ugf_p_mhz"):
        assert found[name] == pytest.approx(hand[name], rel=UGF_TOLERANCE)
    for name in ("cm_pm_n_deg", "cm_pm_p_deg"):
        assert found[name] == pytest.approx(hand[name], abs=PM_TOLERANCE)


@pytest.mark.parametrize("poles, lower", [({"fcn": 30e6, "fcp": 50e6}, "n"), ({"fcn": 100e6, "fcp": 10e6}, "p")])
def test_the_boostloop_bench_reads_the_hand_margins_and_picks_the_lower(tmp_path, poles, lower):
    standin = boost_standin(tmp_path, **poles)
    values = boost_values(standin)
    status, log = run_deck("boostloop", standin, tmp_path / "boostloop")
    assert status == 0, log[-2000:]
    clean(log)
    found = required(log, BOOSTLOOP_FIGURES)
    hand = {}
    for side, gain, pole, follower in (("n", "an", "pan", "fcn"), ("p", "ap", "pap", "fcp")):
        crossover, margin = two_pole_margin(values[gain], values[pole], values[follower])
        hand |= {f"ugf_{side}_mhz": crossover / 1e6, f"pm_{side}_deg": margin}
    for name in ("ugf_n_mhz", "ugf_p_mhz", "pm_n_deg", "pm_p_deg"):
        print(f"{name}: bench {found[name]:.4f}, hand {hand[name]:.4f}")
        tolerance = {"rel": UGF_TOLERANCE} if name.startswith("ugf") else {"abs": PM_TOLERANCE}
        assert found[name] == pytest.approx(hand[name], **tolerance)
    assert found["pm_deg"] == min(found["pm_n_deg"], found["pm_p_deg"])
    assert found["lower_in_p"] == (1.0 if lower == "p" else 0.0)
    assert f"lower margin in booster {lower.upper()}'s loop" in log


def test_a_booster_that_never_reaches_its_crossover_leaves_only_that_figure_out(tmp_path):
    standin = boost_standin(tmp_path, an=0.5)
    status, log = run_deck("boost", standin, tmp_path / "boost")
    assert status == 0, log[-2000:]
    found = figures(log)
    print({name: found.get(name) for name in BOOST_FIGURES})
    assert found["gain_n_db"] == pytest.approx(20 * math.log10(0.5), abs=GAIN_TOLERANCE)
    assert "ugf_n_mhz" not in found
    assert set(BOOST_FIGURES) - set(found) == {"ugf_n_mhz"}
