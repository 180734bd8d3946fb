"""Predictions that the sizer's check passes"""
from reiterativesizer.sizer.bias import BOOSTERS

GOAL = {"idd_ua": 570.0, "noise_nv": 10.8, "gain_db": 90.0, "ugf_mhz": 11.0, "swing_vpp": 1.648}
ROLES = ("in", "tail", "fold", "cas", "lcas", "load")


def prediction(**changed):
    """A prediction that every check passes, with figures changed."""
    found = {"idd_ua": 500.0, "gain_db": 120.0, "gain_edge_db": 110.0, "bn_gain_db": 60.0, "bp_gain_db": 62.0,
             "ugf_mhz": 20.0, "swing_vpp": 2.0, "currents": {"input": 75e-6},
             "devices": {role: {"vds": 0.3, "vdsat": 0.1} for role in ("fold", "top")},
             "boosters": {key: {"headroom": {role: 0.1 for role in ROLES + ("cm_load",)},
                                "window": (10e6, 100e6, 30e6)} for key in BOOSTERS}}
    return found | changed
