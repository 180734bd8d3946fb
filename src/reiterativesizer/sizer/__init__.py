"""Equation sizer of the amplifier and its boosters"""
# One module for each step: common (constants, errors, targets), kit (passives), devices (lookups on the tables),
# reference, bias (branches and currents), stack (operating points of one side), boosters (the boosters and the
# references of their levels), predict (figures of a design),
# foldcascode (widths from gm/ID and L), build (sizing), report (printed steps), files (design file and predictions).
# The small-signal formulas live in reiterativesizer.smallsignal; two of them are named here as before.
from ..smallsignal import cascode_resistance, degenerated_resistance
from .bias import BRANCH_UNITS, BOOSTER_BRANCHES, VBN_BRANCHES, VBP_BRANCHES, currents, resistance_of, startup_leak
from .build import (SIZED, check, check_fixed, check_supply, choose_partner, compensation, headroom_drops,
                    qref_length, size, size_with)
from .common import (BOLTZMANN, COLUMNS, DESIGN, FINGER, KELVIN, PREDICTED, READINGS, ROOT, Infeasible, SizeError,
                     label, limits, targets, worst)
from .devices import degenerated, density_for, drain_noise, gate_voltage, operating
from .files import design_text, run_size, write_predicted
from .foldcascode import counts
from .kit import CAPACITOR, capacitance, card_for, length_for, passives, resistance, side_for
from .predict import Context, gain, loop, noise_bound, noise_terms, predict_corner, swing
from .reference import REFERENCE_PAIR, pair_ohms, reference_current, reference_ohms, reference_pair
from .report import budget_lines, candidate, format_partners, format_predictions

__all__ = ["BOLTZMANN", "BOOSTER_BRANCHES", "BRANCH_UNITS", "CAPACITOR", "COLUMNS", "DESIGN", "FINGER", "KELVIN",
           "PREDICTED", "READINGS", "REFERENCE_PAIR", "ROOT", "SIZED", "VBN_BRANCHES", "VBP_BRANCHES", "budget_lines",
           "candidate", "capacitance", "card_for", "cascode_resistance", "check", "check_fixed", "check_supply",
           "choose_partner", "compensation", "Context", "counts", "currents", "degenerated", "degenerated_resistance",
           "density_for", "design_text", "drain_noise", "format_partners", "format_predictions", "gain", "gate_voltage",
           "headroom_drops", "Infeasible", "label", "length_for", "limits", "loop", "noise_bound", "noise_terms",
           "operating", "pair_ohms", "passives", "predict_corner", "qref_length", "reference_current", "reference_ohms",
           "reference_pair", "resistance", "resistance_of", "run_size", "side_for", "size", "size_with", "SizeError",
           "startup_leak", "swing", "targets", "worst", "write_predicted"]
