"""Operating-point margins of the stack devices"""
import os
import re
from pathlib import Path

from . import compare, corners, spice
from .design import load as load_design
from .render import environment

MARGIN_MIN = 0.050
TAIL_FRACTION_MIN = 0.95
POINTS = (0.0, 0.8, -0.8)
LEVEL_LIMIT = 0.010

# Predicted column, level, nets of the pair at vod = 0
LEVELS = (
    ("fold_net_v", "folding net", ("fp", "fn")),
    ("pcas_source_v", "pfet cascode source", ("qp", "qn")),
)

# Instance path inside the top cell, design role
STACK = (
    ("xcore.xtop.xmtp", "top"), ("xcore.xtop.xmtn", "top"),
    ("xcore.xtop.xmpcp", "pcas"), ("xcore.xtop.xmpcn", "pcas"),
    ("xcore.xfold.xmncp", "ncas"), ("xcore.xfold.xmncn", "ncas"),
    ("xcore.xfold.xmfp", "fold"), ("xcore.xfold.xmfn", "fold"),
    ("xcore.xfold.xmfcp", "foldc"), ("xcore.xfold.xmfcn", "foldc"),
)
TAIL = ("xcore.xin.xmt", "tail")
REFERENCE = ("xbias.xmp", "pb_diode")

# Devices with a terminal on the folding net fp: instance path, design role, terminal
FOLDING = (
    ("xcore.xfold.xmfp", "fold", "drain"), ("xcore.xfold.xmfcp", "foldc", "drain"), ("xcore.xin.xmb", "input", "drain"),
    ("xcore.xfold.xmncp", "ncas", "source"), ("xbn.xm1", "bn_in", "gate"),
)
# BSIM4 capacitances of one terminal with the others at AC ground. ngspice leaves the gate overlap
# capacitances out of every one of them, so the sum falls short of the node capacitance by the overlaps.
TERMINAL_CAPACITANCES = {"drain": ("cdd", "capbd"), "source": ("css", "capbs"), "gate": ("cgg",)}
CAPACITANCES = ("cdd", "capbd", "css", "capbs", "cgg")
QUANTITIES = ("vds", "vdsat", "id", "gm", "vgs", "vbs") + CAPACITANCES
LINE = re.compile(r"^@m\.xdut\.([\w.]+)\.msky130_fd_pr__\w+\[(\w+)\]\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^point\s+(\S+)\s*$")
NODE = re.compile(r"^v\(([\w.]+)\)\s*=\s*(\S+)\s*$")


class MarginError(Exception):
    pass


def devices(design):
    out = []
    seen = {path for path, _ in (*STACK, TAIL, REFERENCE)}
    folding = [(path, role) for path, role, _ in FOLDING if path not in seen]
    for path, role in (*STACK, TAIL, REFERENCE, *folding):
        element = design["elements"].get(role)
        if element is None:
            raise MarginError(f"the design file has no device '{role}'")
        out.append({"path": path, "role": role, "model": element["model"]})
    return out


def _point(match, line, number):
    """The differential output of a point line."""
    try:
        return float(match[1])
    except ValueError:
        raise MarginError(f"line {number}: unreadable point '{line}'") from None


def parse(text, expected):
    """Operating-point values by point and device from an ngspice log."""
    points, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        found = POINT.match(line)
        if found:
            current = _point(found, line, number)
            points[current] = {}
            continue
        if not line.startswith("@m.xdut."):
            continue
        found = LINE.match(line)
        if found is None or current is None:
            raise MarginError(f"line {number}: cannot read '{line}'")
        path, quantity, value = found.groups()
        try:
            points[current].setdefault(path, {})[quantity] = float(value)
        except ValueError:
            raise MarginError(f"line {number}: '{value}' is not a number") from None
    if "end" not in [line.strip() for line in text.splitlines()]:
        raise MarginError("the operating-point run did not finish")
    if not points:
        raise MarginError("the operating-point run printed no point")
    for point, values in points.items():
        for path in expected:
            missing = [q for q in QUANTITIES if q not in values.get(path, {})]
            if missing:
                raise MarginError(f"point {point:g}: no {', '.join(missing)} for {path}")
    return points


def parse_levels(text, point=0.0):
    """Voltages of the level nets at one point of an ngspice log, by net."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = POINT.match(line)
        if match:
            current = _point(match, line, number)
            continue
        if not line.startswith("v("):
            continue
        match = NODE.match(line)
        if match is None or current is None:
            raise MarginError(f"line {number}: cannot read '{line}'")
        try:
            value = float(match[2])
        except ValueError:
            raise MarginError(f"line {number}: '{match[2]}' is not a number") from None
        if current == point:
            found[match[1]] = value

    # Require every net of every level
    nets = [net for _, _, pair in LEVELS for net in pair]
    missing = [net for net in nets if f"xdut.{net}" not in found]
    if missing:
        raise MarginError(f"point {point:g}: no node voltage of {', '.join(f'xdut.{net}' for net in missing)}")
    return {net: found[f"xdut.{net}"] for net in nets}


def predicted_levels(path, corner_name, limits=corners.LIMITS):
    """The sizer's predicted levels at a corner, by predicted column."""
    try:
        predicted = compare.read_predicted(path, limits)
    except compare.CompareError as err:
        message = str(err)
        if compare.SIZE_COMMAND not in message:
            message += f", run `{compare.SIZE_COMMAND}` again"
        raise MarginError(message) from None
    return {column: predicted[corner_name][column] for column, _, _ in LEVELS}


def check_levels(voltages, prediction):
    """One row per level with its nets and the net furthest from the prediction, and the list of flags."""
    rows, flags = [], []
    for column, name, pair in LEVELS:
        predicted = prediction[column]
        nets = {net: voltages[net] for net in pair}
        worst_net = max(pair, key=lambda net: abs(nets[net] - predicted))
        difference = nets[worst_net] - predicted
        flagged = abs(difference) > LEVEL_LIMIT
        rows.append({"column": column, "level": name, "predicted": predicted, "nets": nets, "worst": worst_net,
                     "difference": difference, "flag": flagged})
        if flagged:
            flags.append(f"{name} at vod=0: {worst_net} at {nets[worst_net]:.4f} V is {difference * 1e3:+.1f} mV "
                         f"from the predicted {predicted:.4f} V, more than {LEVEL_LIMIT * 1e3:.0f} mV")
    return rows, flags


def format_levels(rows, flags):
    lines = ["levels at vod=0 against the sizer's prediction", "",
             f"{'net':<4} {'level':<20} {'predicted':>10} {'simulated':>10} {'difference':>11}  note"]
    for row in rows:
        for net, simulated in row["nets"].items():
            difference = simulated - row["predicted"]
            note = "FAR" if abs(difference) > LEVEL_LIMIT else ""
            lines.append(f"{net:<4} {row['level']:<20} {row['predicted']:8.4f} V {simulated:8.4f} V "
                         f"{difference * 1e3:+8.1f} mV  {note}".rstrip())
    lines.append("")
    lines += [f"FLAG {flag}" for flag in flags] or [f"every level within {LEVEL_LIMIT * 1e3:.0f} mV of its prediction"]
    return "\n".join(lines) + "\n"


def mirror_ratio(design):
    """Tail current over the current of the pfet bias diode that it mirrors."""
    tail, diode = design["elements"]["tail"], design["elements"][REFERENCE[1]]
    if (tail["w"], tail["l"], tail["model"]) != (diode["w"], diode["l"], diode["model"]):
        raise MarginError("the tail and the pfet bias diode are not drawn from the same unit device")
    return tail["nf"] / diode["nf"]


def parse_file(path, expected):
    """Operating-point values from an ngspice log file."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"operating-point log not found: {path}")
    return parse(path.read_text(errors="replace"), expected)


def evaluate(points, design):
    """Rows of the margin report, and the list of flags."""
    tail_design = design["elements"]["tail"].get("current_ua")
    if not tail_design:
        raise MarginError("the design file gives no current_ua for the tail")
    ratio = mirror_ratio(design)
    rows, flags = [], []
    for point, values in points.items():
        for path, role in STACK:
            # ngspice reports both types with the sign of normal operation, so a reversed device goes negative
            vds, vdsat = values[path]["vds"], abs(values[path]["vdsat"])
            margin = vds - vdsat
            flagged = margin < MARGIN_MIN
            rows.append({"point": point, "device": path, "role": role, "vds": vds, "vdsat": vdsat,
                         "margin": margin, "flag": flagged})
            if flagged:
                flags.append(f"{path} at vod={point:g}: VDS - VDSAT = {margin * 1e3:.1f} mV, under {MARGIN_MIN * 1e3:.0f} mV")
        # The reference scales with the corner, so the tail is judged against its own mirror
        tail = values[TAIL[0]]
        vsd, current = tail["vds"], abs(tail["id"]) * 1e6
        mirrored = abs(values[REFERENCE[0]]["id"]) * 1e6 * ratio
        margin = vsd - abs(tail["vdsat"])
        fraction = current / mirrored
        flagged = fraction < TAIL_FRACTION_MIN or margin < MARGIN_MIN
        rows.append({"point": point, "device": TAIL[0], "role": "tail", "vds": vsd, "vdsat": abs(tail["vdsat"]),
                     "margin": margin, "current_ua": current, "mirrored_ua": mirrored, "fraction": fraction,
                     "nominal": current / tail_design, "flag": flagged})
        if fraction < TAIL_FRACTION_MIN:
            flags.append(f"tail at vod={point:g}: {current:.1f} uA, {fraction * 100:.1f} % of the {mirrored:.1f} uA that its mirror sets")
        if margin < MARGIN_MIN:
            flags.append(f"tail at vod={point:g}: VSD - VSDAT = {margin * 1e3:.1f} mV, under {MARGIN_MIN * 1e3:.0f} mV")
    return rows, flags


def folding_capacitance(points):
    """Capacitance of the folding net fp in F at each point, in total and by device."""
    found = {}
    for point, values in points.items():
        parts = {}
        for path, _, terminal in FOLDING:
            device = values.get(path)
            if device is None:
                raise MarginError(f"point {point:g}: no values for {path}, which loads the folding net")
            missing = [name for name in TERMINAL_CAPACITANCES[terminal] if name not in device]
            if missing:
                raise MarginError(f"point {point:g}: no {', '.join(missing)} for {path}")
            parts[path] = sum(device[name] for name in TERMINAL_CAPACITANCES[terminal])
        found[point] = {"total": sum(parts.values()), "parts": parts}
    return found


def worst(rows):
    """The stack or tail row with the least margin."""
    if not rows:
        raise MarginError("no rows to rank")
    return min(rows, key=lambda row: row["margin"])


def format_report(corner, rows, flags, folding):
    lines = [f"operating-point margins at {corner}", "",
             f"{'vod':>6} {'device':<9} {'role':<6} {'VDS':>7} {'VDSAT':>7} {'margin':>8}  note"]
    for index, row in enumerate(rows):
        note = "LOW" if row["flag"] else ""
        if row["role"] == "tail":
            note = (note + f" {row['current_ua']:.1f} uA, {row['fraction'] * 100:.1f} % of its mirror's"
                    f" {row['mirrored_ua']:.1f} uA, {row['nominal'] * 100:.1f} % of the design value").strip()
        lines.append(f"{row['point']:>6.2f} {row['device']:<9} {row['role']:<6} {row['vds']:7.3f} "
                     f"{row['vdsat']:7.3f} {row['margin'] * 1e3:7.1f}m  {note}")

        # Folding net after the last row of each point
        if index + 1 == len(rows) or rows[index + 1]["point"] != row["point"]:
            if row["point"] not in folding:
                raise MarginError(f"no folding net capacitance at vod={row['point']:g}")
            net = folding[row["point"]]
            parts = ", ".join(f"{path} {value * 1e15:.1f} fF" for path, value in net["parts"].items())
            lines.append(f"{row['point']:>6.2f} folding net fp: {net['total'] * 1e15:.1f} fF ({parts})")
    low = worst(rows)
    lines += ["", f"least margin: {low['device']} at vod={low['point']:g}, {low['margin'] * 1e3:.1f} mV"]
    lines += [f"FLAG {flag}" for flag in flags] or ["no device under its margin"]
    return "\n".join(lines) + "\n"


def run_report(corner_name, design_path, netlist, out_dir, limits=corners.LIMITS, temp=None, vdd=None, vicm=None,
               predicted=compare.PREDICTED):
    corner = dict(corners.get(corner_name, limits))
    design = load_design(design_path)
    label = corner_name
    if temp is not None:
        corner["temp"] = temp
        label += f" temp={temp:g}"
    if vdd is not None:
        corner["vdd"] = vdd
        label += f" vdd={vdd:g}"
    if vicm is not None:
        label += f" vicm={vicm:g}"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MarginError("PDK_ROOT is not set")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise MarginError(f"netlist not found: {netlist}, run reiterativesizer render first")

    # Read the prediction before the run, so that a bad file fails early
    moved = [f"{name}={value:g}" for name, value in (("temp", temp), ("vdd", vdd), ("vicm", vicm)) if value is not None]
    prediction = None if moved else predicted_levels(predicted, corner_name, limits)

    folder = Path(out_dir) / label.replace(" ", "_").replace("=", "")
    folder.mkdir(parents=True, exist_ok=True)
    found = devices(design)
    deck = environment().get_template("op.spice.j2").render(
        corner=corner, header=corners.model_header(corner, pdk_root), netlist=netlist,
        vicm=design["conditions"]["vicm"] if vicm is None else vicm, kcm=design["conditions"]["vcm_ratio"],
        points=POINTS, devices=found, quantities=QUANTITIES, clamps=netlist.parent / "ota_clamps.spice")
    print(f"running the operating point at {label} in {folder}", flush=True)
    try:
        spice.run(folder, deck, name="op.sp", timeout=600)
    except spice.SpiceError as err:
        raise MarginError(str(err)) from None
    log = folder / "op.log"
    points = parse_file(log, [d["path"] for d in found])
    voltages = parse_levels(log.read_text(errors="replace"))
    rows, flags = evaluate(points, design)
    report = format_report(label, rows, flags, folding_capacitance(points))

    # Compare the levels only at the corner that the sizer predicted
    if prediction is None:
        level_flags = []
        report += (f"\nlevel table skipped: the sizer predicts the levels at {corner_name} itself, "
                   f"not with {', '.join(moved)}\n")
    else:
        level_rows, level_flags = check_levels(voltages, prediction)
        report += "\n" + format_levels(level_rows, level_flags)

    (folder / "margins.txt").write_text(report)
    print(report, end="")
    return 1 if flags or level_flags else 0
