"""Behavioural loop of the extended-counting converter"""
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compare, corners
from .plots import PlotError, swing_curve
from .spec import SpecError
from .spec import load as load_spec

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "build" / "signoff" / "ota"
OUT = ROOT / "build" / "residue"
SPEC = ROOT / "spec" / "ota.toml"
MAKE_HINT = "run `make`, whose sign-off runs the swing and settle benches"
COLUMNS = ("corner", "steps", "bits", "epsilon_lsb", "eq6_lsb", "gain_lsb", "gain_hand_lsb", "worst_input",
           "gain_db", "settle_err_mv", "netlist", "over")


class ResidueError(Exception):
    pass


@dataclass
class Amplifier:
    """Incremental gain in dB against the differential output, and the fraction of each transfer that is lost."""

    vod: np.ndarray
    gain_db: np.ndarray
    shortfall: float

    def gain(self, state):
        if np.all(np.isinf(self.gain_db)):
            return np.full(np.shape(state), np.inf)
        return 10 ** (np.interp(state, self.vod, self.gain_db) / 20)


IDEAL = Amplifier(np.array([-1.0, 1.0]), np.array([math.inf, math.inf]), 0.0)


@dataclass
class Converter:
    ratio: float
    vref: float
    extended_bits: int
    epsilon_lsb: float

    @property
    def span(self):
        """The state's range, +/-(C2/C1) 2 Vref, over which the extended conversion quantises."""
        return 2 * self.ratio * self.vref

    @property
    def step(self):
        return 2 * self.span / 2 ** self.extended_bits

    def epsilon(self, vcount):
        """The extended conversion's own error, epsilon_lsb of its steps at the ends of the range, cubic between."""
        return self.epsilon_lsb * self.step * (np.asarray(vcount) / self.span) ** 3


def converter(spec):
    network, settings = spec["network"], spec["converter"]
    return Converter(network["c2_pf"] / network["c1_pf"], settings["vref_v"], settings["extended_bits"],
                     settings["epsilon_lsb"])


def counting(vin, steps, conv, amplifier, offset=0.0):
    """V_count, the sum of the decisions and the mean state of the counting mode, one conversion per input.

    Each step compares the state, with the comparator's offset, with zero, then moves C2/C1 of the input less the
    decision times Vref into it, short by the amplifier's shortfall, while a gain A at the state's level loses
    (C2/C1)/A of the state.
    """
    vin = np.asarray(vin, dtype=float)
    state, total, visited = np.zeros_like(vin), np.zeros_like(vin), np.zeros_like(vin)
    for _ in range(steps):
        decision = np.where(state + offset >= 0, 1.0, -1.0)
        leak = conv.ratio * state / amplifier.gain(state)
        state = state - leak + conv.ratio * (vin - decision * conv.vref) * (1 - amplifier.shortfall)
        total += decision
        visited += state
    return state, total, visited / steps


def digital(vin, steps, conv, amplifier, quantise=True, with_epsilon=True):
    """Eq. (5): the digital output in units of Vref, the extended conversion a quantiser plus epsilon."""
    vcount, total, _ = counting(vin, steps, conv, amplifier)
    extended = np.round(vcount / conv.step) * conv.step if quantise else vcount
    if with_epsilon:
        extended = extended + conv.epsilon(vcount)
    return (total + extended / (conv.ratio * conv.vref)) / steps


def full_range(count, steps):
    """Inputs in units of Vref over the range that N steps convert, +/-(N - 1)/N."""
    return np.linspace(-1, 1, count) * (1 - 1 / steps)


def worst(values, inputs):
    """The input where a term is largest in magnitude, and the term there."""
    index = int(np.argmax(np.abs(values)))
    return inputs[index], float(values[index])


def terms(steps, conv, amplifier, inputs, lsb):
    """The epsilon term beside Eq. (6), and the counting-mode error beside mean(V)/(A Vref), in LSB, at the worst
    inputs."""
    vin = inputs * conv.vref
    ideal = digital(vin, steps, conv, IDEAL, quantise=False, with_epsilon=False)
    with_epsilon = digital(vin, steps, conv, IDEAL, quantise=False, with_epsilon=True)
    vcount, _, _ = counting(vin, steps, conv, IDEAL)
    equation = conv.epsilon(vcount) / (conv.ratio * steps * conv.vref)
    epsilon_at, epsilon = worst((with_epsilon - ideal) / lsb, inputs)
    eq6 = float(equation[np.flatnonzero(inputs == epsilon_at)[0]] / lsb)

    # Counting-mode error of the amplifier, and its estimate by hand at the worst input: the leak of the mean state
    # that the conversion visits, mean(V)/(A Vref), which N does not divide, and the shortfall of the transfers,
    # which acts as a ratio error on V_count and is divided by N
    real = digital(vin, steps, conv, amplifier, quantise=False, with_epsilon=False)
    gain_at, gain = worst((real - inputs) / lsb, inputs)
    vcount, _, mean_state = counting(np.array([gain_at * conv.vref]), steps, conv, amplifier)
    level = float(amplifier.gain(mean_state)[0])
    leak = abs(mean_state[0]) / (level * conv.vref) if math.isfinite(level) else 0.0
    short = amplifier.shortfall * abs(vcount[0]) / (conv.ratio * conv.vref * steps)
    hand = (leak + short) / lsb
    return {"epsilon_lsb": epsilon, "eq6_lsb": eq6, "epsilon_input": epsilon_at, "gain_lsb": gain,
            "gain_hand_lsb": hand, "worst_input": gain_at,
            "gain_db": 20 * math.log10(level) if math.isfinite(level) else math.inf}


# Inputs from the sign-off


def figure_source(values, row, corner):
    """The extracted figure of a row at a corner where the sign-off has one, else the schematic's."""
    found = {key[2]: value for key, value in values.items() if key[:2] == (row, corner)}
    for netlist in sorted(found, key=lambda name: name == compare.REFERENCE_NETLIST):
        return found[netlist], netlist
    raise ResidueError(f"the sign-off's values have no {row} at {corner}; {MAKE_HINT}")


def amplifier(signoff, corner, values):
    """The amplifier at a corner: the swing bench's gain curve and the settle bench's settling error."""
    settle, netlist = figure_source(values, "settle_error", corner)
    try:
        curve = swing_curve(Path(signoff) / "spec" / "swing" / corner)
    except PlotError as err:
        raise ResidueError(f"{err}; {MAKE_HINT}") from None
    # Both sides of the sweep start at zero output, so a level may stand twice; take the mean gain there
    levels, where = np.unique(curve[:, 0], return_inverse=True)
    gains = np.bincount(where, weights=curve[:, 1]) / np.bincount(where)
    if len(levels) < 2 or levels[0] >= 0 or levels[-1] <= 0:
        raise ResidueError(f"the swing curve at {corner} does not reach both sides of zero; {MAKE_HINT}")
    return Amplifier(levels, gains, settle * 1e-3 / 0.5), netlist


def run_residue(spec_path=SPEC, signoff=SIGNOFF, out=OUT, limits=corners.LIMITS):
    """The table of both terms at every corner and every N; the rows written to residue.csv."""
    try:
        spec = load_spec(spec_path)
    except SpecError as err:
        raise ResidueError(str(err)) from None
    settings, conv = spec["converter"], converter(spec)
    names = list(corners.load(limits))
    try:
        values = compare.signoff_values(Path(signoff) / "spec" / "values.csv", {"settle_error": "mV"}, names)
    except compare.CompareError as err:
        raise ResidueError(str(err)) from None
    rows = []
    for corner in names:
        amp, netlist = amplifier(signoff, corner, values)
        for steps in settings["steps"]:
            bits = settings["fine_bits"] if steps == max(settings["steps"]) else settings["bits"]
            found = terms(steps, conv, amp, full_range(settings["inputs"], steps), 2.0 ** (1 - bits))
            rows.append({"corner": corner, "steps": steps, "bits": bits, **found,
                         "settle_err_mv": amp.shortfall * 500, "netlist": netlist,
                         "over": "yes" if abs(found["gain_lsb"]) > 1 else "no"})
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "residue.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], (str, int)) else f"{row[name]:.6g}" for name in COLUMNS])
    return rows


def format_rows(rows):
    lines = [f"{'corner':<8} {'N':>4} {'bits':>4} {'eps term':>9} {'Eq. (6)':>9} {'gain term':>10} "
             f"{'by hand':>9} {'at input':>9} {'gain there':>10} {'settle err':>11} {'netlist':<10}",
             f"{'':<8} {'':>4} {'':>4} {'(LSB)':>9} {'(LSB)':>9} {'(LSB)':>10} {'(LSB)':>9} {'(Vref)':>9} "
             f"{'(dB)':>10} {'(mV)':>11}"]
    for row in rows:
        lines.append(f"{row['corner']:<8} {row['steps']:>4} {row['bits']:>4} {row['epsilon_lsb']:>9.4f} "
                     f"{row['eq6_lsb']:>9.4f} {row['gain_lsb']:>10.4f} {row['gain_hand_lsb']:>9.4f} "
                     f"{row['worst_input']:>9.4f} {row['gain_db']:>10.2f} {row['settle_err_mv']:>11.4f} "
                     f"{row['netlist']:<10}{'  over 1 LSB' if row['over'] == 'yes' else ''}")
    return "\n".join(lines) + "\n"
