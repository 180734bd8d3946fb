"""Supply sides of the folding and top arrays"""
import math
import os
import re
import statistics
import sys
from pathlib import Path

import jinja2

from . import spice
from .design import DesignError
from .design import load as load_design
from .render import environment

DESIGN = spice.ROOT / "design" / "ota.toml"
CLAMPS = spice.ROOT / "netlist" / "ota_clamps.spice"
SCHEMATIC = spice.ROOT / "netlist" / "ota.spice"

# Magic writes the wiring resistors without a temperature coefficient, so every drop is raised to the
# metal's resistance at 125 C
METAL_SCALE = 1.3

# Subcircuit, groups of resistors (figure prefix, supply net, and side and kind by the base name of the other end),
# feeds (transistors with a terminal on the supply and one on the named net), and the node of the OTA's
# operating-point deck that each port of the cell sits on
FOLD_ENDS = {"sfp": ("p", "main"), "sfn": ("n", "main"), "scp": ("p", "cmc"), "scn": ("n", "cmc")}
TOP_ENDS = {"stp": ("p", "main"), "stn": ("n", "main")}
FOLD_BIAS = {"fp": "xdut.fp", "fn": "xdut.fn", "outp": "outp", "outn": "outn", "bn_p": "xdut.bn_p", "bn_n": "xdut.bn_n",
             "vbnf": "xdut.vbnf", "cmc": "xdut.cmc", "vss": "vss"}
TOP_BIAS = {"qp": "xdut.qp", "qn": "xdut.qn", "outp": "outp", "outn": "outn", "bp_p": "xdut.bp_p", "bp_n": "xdut.bp_n",
            "vbpt": "xdut.vbpt", "vdd": "vdd", "vss": "vss"}
CELLS = {
    "fold": {"subckt": "ota_fold", "groups": [{"prefix": "", "supply": "vss", "ends": FOLD_ENDS}], "feeds": {},
             "bias": FOLD_BIAS},
    "top": {"subckt": "ota_top", "groups": [{"prefix": "", "supply": "vdd", "ends": TOP_ENDS}], "feeds": {},
            "bias": TOP_BIAS},
    "core": {"subckt": "ota_core",
             "groups": [{"prefix": "fold_", "supply": "vss", "ends": {f"xfold_{net}": kind for net, kind in FOLD_ENDS.items()}},
                        {"prefix": "top_", "supply": "vdd", "ends": {f"xtop_{net}": kind for net, kind in TOP_ENDS.items()}}],
             "feeds": {"tail": {"supply": "vdd", "other": "xin_cs"}},
             "bias": FOLD_BIAS | TOP_BIAS | {"inp": "inp", "inn": "inn", "vbp": "xdut.vbp"}},
}
INSTANCE = "xcell"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
BEGIN, END = "sides begin", "sides end"
NODE = re.compile(r"^v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")
CONTROL = re.compile(r"(?ms)^\.control\s*$.*?^\.endc\s*$")
PAIRS = {"(": ")", "{": "}", "[": "]"}


class SidesError(Exception):
    pass


def base(net):
    """The schematic name of an extracted net piece."""
    return net.lower().split("__", 1)[0]


def _balanced(line):
    stack, quoted = [], None
    for char in line:
        if quoted:
            if char == quoted:
                quoted = None
        elif char in "'\"":
            quoted = char
        elif char in PAIRS:
            stack.append(PAIRS[char])
        elif char in PAIRS.values():
            if not stack or stack.pop() != char:
                return False
    return not stack and quoted is None


def _logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise SidesError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def block(text, name):
    """The element lines and ports of one subcircuit; every other block is skipped."""
    found, ports, inside = None, None, False
    for number, line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SidesError(f"line {number}: .subckt inside {name}, which has no .ends before it")
            if len(words) < 2:
                raise SidesError(f"line {number}: .subckt without a name")
            if words[1].lower() == name:
                if found is not None:
                    raise SidesError(f"line {number}: a second subcircuit {name}")
                found, ports, inside = [], [word.lower() for word in words[2:]], True
            continue
        if keyword == ".ends":
            if inside and len(words) > 1 and words[1].lower() != name:
                raise SidesError(f"line {number}: .ends {words[1]} closes {name}")
            inside = False
            continue
        if inside:
            found.append((number, line.strip()))
    if inside:
        raise SidesError(f"{name} has no .ends")
    if found is None:
        raise SidesError(f"the netlist has no subcircuit {name}")
    return ports, found


def _element(number, line):
    """Name, nodes and model of a device line, or None for a wiring resistor or capacitor."""
    if not _balanced(line):
        raise SidesError(f"line {number}: unbalanced brackets or quotes: {line}")
    words = line.split()
    letter = words[0][0].lower()
    if letter in "rc":
        if len(words) < 4:
            raise SidesError(f"line {number}: too few fields for a wiring element: {line}")
        return None
    if letter not in "xm":
        raise SidesError(f"line {number}: cannot read: {line}")
    positional = [word for word in words if "=" not in word]
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if len(positional) != first_parameter:
        raise SidesError(f"line {number}: a field after the parameters: {line}")
    if len(positional) < 4:
        raise SidesError(f"line {number}: too few fields for a device: {line}")
    return {"name": words[0], "nodes": [node.lower() for node in positional[1:-1]], "model": positional[-1].lower(),
            "line": number}


def supplies(cell):
    return list(dict.fromkeys(group["supply"] for group in CELLS[cell]["groups"]))


def parse(text, cell):
    """Resistors, source transistors and feeds of one cell, with their group, side and kind."""
    layout = CELLS[cell]
    ports, lines = block(text, layout["subckt"])
    for supply in supplies(cell):
        if supply not in ports:
            raise SidesError(f"{layout['subckt']} has no port {supply}")
    ends = {net: (index, side_kind) for index, group in enumerate(layout["groups"]) for net, side_kind in group["ends"].items()}
    resistors, sources, feeds, dummies = [], [], [], []
    for number, line in lines:
        if line.startswith("*"):
            continue
        if line.startswith("."):
            raise SidesError(f"line {number}: cannot read inside {layout['subckt']}: {line}")
        device = _element(number, line)
        if device is None:
            continue
        nodes, model = device["nodes"], device["model"]

        # Sort each resistor by the net of its other end; a dummy has both ends on a supply and carries nothing
        if model.startswith(RESISTOR_MODEL):
            if len(nodes) != 3:
                raise SidesError(f"line {number}: {device['name']} has {len(nodes)} terminals, not two ends and a body")
            on_supply = [node for node in nodes[:2] if base(node) in supplies(cell)]
            if not on_supply:
                raise SidesError(f"line {number}: {device['name']} has neither end on {' or '.join(supplies(cell))}")
            if len(on_supply) == 2:
                dummies.append(device["name"])
                continue
            other = nodes[1] if base(nodes[0]) in supplies(cell) else nodes[0]
            if base(other) not in ends or layout["groups"][ends[base(other)][0]]["supply"] != base(on_supply[0]):
                raise SidesError(f"line {number}: {device['name']} ends on {other}, which is no side of "
                                 f"{layout['subckt']} on {base(on_supply[0])} ({', '.join(ends)})")
            index, (side, kind) = ends[base(other)]
            resistors.append({"name": device["name"], "end": on_supply[0], "other": other, "group": index, "side": side,
                              "kind": kind})
            continue

        # Take the source terminal of each source transistor, from either end because Magic may swap drain and source
        if "fet" in model:
            if len(nodes) != 4:
                raise SidesError(f"line {number}: {device['name']} has {len(nodes)} terminals, not four")
            terminal = next((node for node in (nodes[2], nodes[0]) if base(node) in ends), None)
            if terminal is not None:
                index, (side, kind) = ends[base(terminal)]
                sources.append({"name": device["name"], "node": terminal, "group": index, "side": side, "kind": kind})
            for name, feed in layout["feeds"].items():
                channel = {base(nodes[0]), base(nodes[2])}
                if channel == {feed["supply"], feed["other"]}:
                    node = nodes[0] if base(nodes[0]) == feed["supply"] else nodes[2]
                    feeds.append({"name": device["name"], "node": node, "feed": name})

    # Require a resistor on every side of every kind, and a transistor on every feed
    for index, group in enumerate(layout["groups"]):
        for side, kind in group["ends"].values():
            if not any(r["group"] == index and r["side"] == side and r["kind"] == kind for r in resistors):
                raise SidesError(f"{layout['subckt']}: side {side} {kind} has no resistor")
    for name, feed in layout["feeds"].items():
        if not any(item["feed"] == name for item in feeds):
            raise SidesError(f"{layout['subckt']}: no transistor between {feed['supply']} and {feed['other']} ({name})")
    return {"ports": ports, "resistors": resistors, "sources": sources, "feeds": feeds, "dummies": dummies}


def parse_file(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SidesError(f"netlist not found: {path}")
    return parse(path.read_text(errors="replace"), cell)


def probe(node, cell, ports):
    """The deck's name of a node of the cell; a port is the deck's own node of that name."""
    if node in ports:
        return node
    return f"{INSTANCE}.{node}"


def probes(found, cell):
    """Every node to print, the supplies first."""
    names = supplies(cell)
    for key in ("resistors", "sources", "feeds"):
        for item in found[key]:
            names.append(probe(item["end" if key == "resistors" else "node"], cell, found["ports"]))
    return list(dict.fromkeys(names))


def control(names, sources=()):
    lines = [".control", "op", f'echo "{BEGIN}"'] + [f"print v({name})" for name in names]
    lines += [f"print i({source})" for source in sources]
    return "\n".join(lines + [f'echo "{END}"', ".endc"])


def supply_current(log, source):
    """Current into the cell's supply port from the printed branch current of its source, in amperes"""
    found = re.search(rf"(?mi)^\s*i\({re.escape(source)}\)\s*=\s*(\S+)\s*$", log)
    if found is None:
        raise SidesError(f"the run printed no i({source})")
    try:
        value = float(found[1])
    except ValueError:
        raise SidesError(f"unreadable current of {source}: {found[1]}") from None
    if not math.isfinite(value):
        raise SidesError(f"the current of {source} is {value}")
    return value


def bias_deck(cell, header, corner, design_path=DESIGN, clamps=CLAMPS, schematic=SCHEMATIC):
    """The OTA's operating-point deck on its schematic, printing the node under every port of the cell"""
    try:
        design = load_design(design_path)
    except DesignError as err:
        raise SidesError(str(err)) from None
    if not Path(schematic).is_file():
        raise SidesError(f"schematic netlist not found: {schematic}")
    conditions = design["conditions"]
    try:
        text = environment().get_template("op.spice.j2").render(
            corner={"name": corner}, header=f".include {Path(header).resolve()}", netlist=Path(schematic).resolve(),
            vicm=conditions["vicm"], kcm=conditions["vcm_ratio"], points=(), devices=(), quantities=(),
            clamps=Path(clamps).resolve())
    except jinja2.TemplateError as err:
        raise SidesError(f"the operating-point template does not render: {err}") from None

    # Replace the title and the template's own control block
    _, body = text.split("\n", 1)
    body, count = CONTROL.subn(lambda _: control(list(dict.fromkeys(CELLS[cell]["bias"].values()))), body)
    if count != 1:
        raise SidesError("the operating-point template has no single .control block")
    return f"* sides: the OTA's operating point on its schematic at {corner}, for the ports of {CELLS[cell]['subckt']}\n" + body


def cell_deck(cell, found, header, netlist, bias, corner):
    """The cell alone with every port held at its voltage in the OTA, printing the supply ends"""
    layout = CELLS[cell]
    missing = [port for port in found["ports"] if port not in layout["bias"]]
    if missing:
        raise SidesError(f"{layout['subckt']} has ports that the OTA's deck does not bias: {', '.join(missing)}")
    lines = [f"* sides: {layout['subckt']} biased as in the OTA at {corner}",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f"{INSTANCE} {' '.join(found['ports'])} {layout['subckt']}"]
    for port in found["ports"]:
        lines.append(f"V_{port} {port} 0 {bias[layout['bias'][port]]:.10g}")
    # Tighten the tolerances, because the sides differ by nanovolts, under the default vntol of 1 uV
    lines.append(".options reltol=1e-6 vntol=1e-10 abstol=1e-15")
    lines.append(control(probes(found, cell), [f"V_{supply}" for supply in supplies(cell)]))
    return "\n".join(lines) + "\n.end\n"


def voltages(log, names):
    """Node voltages printed between the markers, by deck name; a missing or unreadable one is an error."""
    lines = [line.strip() for line in log.splitlines()]
    if BEGIN not in lines or END not in lines:
        raise SidesError("the run printed no node voltages")
    found = {}
    for line in lines[lines.index(BEGIN) + 1:lines.index(END)]:
        match = NODE.match(line)
        if match is None:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise SidesError(f"unreadable node voltage: {line}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if missing[1:] else ""
        raise SidesError(f"the run printed no v({missing[0]}){more}")
    return {name: found[name.lower()] for name in names}


def group(found, cell, values):
    """Supply-end and source voltages by group, side and kind, and feed voltages by feed."""
    ends, sources, feeds = {}, {}, {}
    for item in found["resistors"]:
        key = (item["group"], item["side"], item["kind"])
        ends.setdefault(key, []).append(values[probe(item["end"], cell, found["ports"])])
    for item in found["sources"]:
        key = (item["group"], item["side"], item["kind"])
        sources.setdefault(key, []).append(values[probe(item["node"], cell, found["ports"])])
    for item in found["feeds"]:
        feeds.setdefault(item["feed"], []).append(values[probe(item["node"], cell, found["ports"])])
    return ends, sources, feeds


def figures(ends, pin):
    """Side difference in uV and largest drop in mV, both scaled to the metal at 125 C."""
    if not math.isfinite(pin):
        raise SidesError(f"the pin voltage is {pin}")
    kinds = sorted({kind for _, kind in ends})
    if not kinds:
        raise SidesError("no resistor ends")
    differences, drops = [], []
    for kind in kinds:
        for side in ("p", "n"):
            values = ends.get((side, kind))
            if not values:
                raise SidesError(f"side {side} {kind} has no resistor end")
            if not all(math.isfinite(value) for value in values):
                raise SidesError(f"side {side} {kind} has an end voltage that is not a number")
            drops += [abs(value - pin) for value in values]
        differences.append(abs(statistics.fmean(ends[("p", kind)]) - statistics.fmean(ends[("n", kind)])))
    return {"sides_uv": max(differences) * METAL_SCALE * 1e6, "drop_mv": max(drops) * METAL_SCALE * 1e3}


def report(cell, found, values, currents):
    """The report's lines: per group the sides, their figures and the supply current, then the feeds"""
    layout = CELLS[cell]
    ends, sources, feeds = group(found, cell, values)
    lines = [f"note: drops scaled by {METAL_SCALE:g} for the metal at 125 C, because Magic writes the wiring "
             "resistors without a temperature coefficient (the side lines below are unscaled)"]
    for supply in supplies(cell):
        lines.append(f"pin {supply}: {values[supply]:.6f} V, supply current: {abs(currents[supply]) * 1e6:.3f} uA")
    results = []
    for index, group_layout in enumerate(layout["groups"]):
        pin = values[group_layout["supply"]]
        own = {(side, kind): found_values for (number, side, kind), found_values in ends.items() if number == index}
        for side, kind in dict.fromkeys(group_layout["ends"].values()):
            values_here = own.get((side, kind), [])
            if not values_here:
                continue
            mean = statistics.fmean(values_here)
            count = f"{len(values_here)} resistor" + ("s" if len(values_here) != 1 else "")
            line = (f"{group_layout['prefix']}side {side} {kind}: {count}, ends {(mean - pin) * 1e3:+.4f} mV from the "
                    f"pin, spread {(max(values_here) - min(values_here)) * 1e6:.2f} uV")
            source = sources.get((index, side, kind))
            line += f", sources at {statistics.fmean(source):.6f} V" if source else ", no source transistor found"
            lines.append(line)
        result = figures(own, pin)
        results += [f"{group_layout['prefix']}sides_uv = {result['sides_uv']:.4f}",
                    f"{group_layout['prefix']}drop_mv = {result['drop_mv']:.6f}"]
    for name, feed in layout["feeds"].items():
        drops = [abs(value - values[feed["supply"]]) for value in feeds[name]]
        lines.append(f"{name} feed: {len(drops)} terminals on {feed['supply']}, largest drop "
                     f"{max(drops) * 1e3:.4f} mV, unscaled")
        results.append(f"{name}_feed_mv = {statistics.fmean(drops) * METAL_SCALE * 1e3:.6f}")
    if found["dummies"]:
        lines.append(f"dummies left out, both ends on a supply: {len(found['dummies'])}")
    return "\n".join(lines + results)


def run(cell, header, netlist, folder, corner, design_path=DESIGN, clamps=CLAMPS, schematic=SCHEMATIC):
    """The OTA's operating point, then the cell alone at its port voltages; the report's lines"""
    if not Path(header).is_file():
        raise SidesError(f"model header not found: {header}")
    found = parse_file(netlist, cell)
    folder = Path(folder)

    # Bias the ports as the OTA does at this corner
    nodes = list(dict.fromkeys(CELLS[cell]["bias"].values()))
    log = spice.run(folder / "bias", bias_deck(cell, header, corner, design_path, clamps, schematic),
                    name=f"bias_{cell}.sp")
    bias = voltages(log, nodes)

    # Read the supply ends of the cell alone
    names = probes(found, cell)
    log = spice.run(folder / "cell", cell_deck(cell, found, header, netlist, bias, corner), name=f"sides_{cell}.sp")
    values = voltages(log, names)
    currents = {supply: supply_current(log, f"V_{supply}") for supply in supplies(cell)}
    for supply in supplies(cell):
        if not math.isfinite(values[supply]):
            raise SidesError(f"the pin voltage of {supply} is {values[supply]}")
    return report(cell, found, values, currents)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in CELLS:
        print(f"error: give one cell, {' or '.join(CELLS)}", file=sys.stderr)
        return 1
    cell = argv[0]
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as err:
        print(f"error: {err.args[0]} is not set; the sign-off runs this command", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "the corner")
    print(f"running the operating point of {CELLS[cell]['subckt']} at {corner} in {folder}", flush=True)
    try:
        lines = run(cell, header, netlist, folder, corner)
    except (SidesError, spice.SpiceError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
