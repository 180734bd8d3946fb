"""Small-signal formulas of the sizer and the noise command"""


class SmallSignalError(Exception):
    pass


def degeneration(gm, gmb, gds, resistance):
    """Current gains into a drain held at AC ground, of the device's own noise current and of its source resistor's.

    With the drain at AC ground the source node gives i = i_d - (gm + gmb + gds)·v_s and v_s = (i - i_r)·Rs, so
    i = (i_d + G·Rs·i_r)/(1 + G·Rs) with G = gm + gmb + gds.
    """
    loop = (gm + gmb + gds) * resistance
    return 1 / (1 + loop), loop / (1 + loop)


def parallel(values):
    if not values or min(values) <= 0:
        raise SmallSignalError(f"resistor values {values} have no parallel value")
    return 1 / sum(1 / value for value in values)


def degenerated_resistance(device, ohms):
    """Output resistance of a source over a resistor."""
    return (1 + (device["gm"] + device["gmb"]) * ohms) / device["gds"] + ohms


def cascode_resistance(cascode, below, booster_gain):
    """Resistance looking into a boosted cascode over a source resistance. The booster drives the gate only, so
    the body's share is not boosted."""
    ro = 1 / cascode["gds"]
    return ro + below + (cascode["gm"] * (1 + booster_gain) + cascode["gmb"]) * ro * below
