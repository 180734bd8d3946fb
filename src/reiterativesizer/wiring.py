"""Wiring resistance of extracted cells"""
from collections import defaultdict, deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from .design import load

MAKE_HINT = "run make, whose sign-off extracts it with R and C"


class WiringError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


@dataclass(frozen=True)
class Extracted:
    name: str
    ports: tuple
    devices: tuple
    resistors: tuple


@dataclass(frozen=True)
class Terminals:
    """Device terminals on one net: the channel ends or the bodies of the devices whose gate is on gate_nets"""

    what: str
    gate_nets: tuple
    net: str
    body: bool = False


@dataclass(frozen=True)
class WirePath:
    name: str
    net: str
    start: object  # a port name or Terminals
    end: Terminals


TAIL_SOURCES = Terminals("tail sources", ("vbp",), "vdd")
TAIL_DRAINS = Terminals("tail drains", ("vbp",), "cs")
PAIR_SOURCES = Terminals("input sources", ("inp", "inn"), "cs")
PAIR_BODIES = Terminals("input bodies", ("inp", "inn"), "cs", body=True)

# Paths of each cell, from where the current enters to where it leaves
PATHS = {
    "ota_input": (
        WirePath("feed", "vdd", "vdd", TAIL_SOURCES),
        WirePath("common source", "cs", TAIL_DRAINS, PAIR_SOURCES),
        WirePath("well and ring", "cs", PAIR_SOURCES, PAIR_BODIES),
    ),
}


def net_of(node, ports):
    """The net of an extracted node: a port, or the name before the piece's '__' suffix"""
    if node in ports:
        return node
    return node.split("__", 1)[0]


# SPICE scale suffixes, longest first so that meg is not read as m
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def _value(text, where):
    """A positive element value with an optional scale suffix"""
    lower, factor = text.lower(), 1.0
    for suffix, scale in SCALES:
        if lower.endswith(suffix):
            lower, factor = lower[: -len(suffix)], scale
            break
    try:
        value = float(lower) * factor
    except ValueError:
        raise WiringError(f"{where}: unreadable value {text!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise WiringError(f"{where}: value {text!r} is not a positive number")
    return value


def read_extracted(path):
    """The one subcircuit of a netlist that the sign-off extracted"""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} not found, {MAKE_HINT}")
    name, ports, devices, resistors, ended = None, (), [], [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".global":
            continue
        head = words[0].lower()
        if head == ".subckt" and name is None and len(words) >= 2:
            name, ports = words[1], tuple(words[2:])
        elif head == ".ends" and name is not None and not ended:
            ended = True
        elif name is None or ended:
            raise WiringError(f"{where}: line outside the extracted subcircuit: {line[:60]!r}")
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3 or any("=" not in word for word in words[len(nodes) + 1:]):
                raise WiringError(f"{where}: unparsed device line {line[:60]!r}")
            devices.append(Device(words[0], tuple(nodes[:-1]), nodes[-1]))
        elif head[0] == "r" and len(words) == 4:
            resistors.append((words[1], words[2], _value(words[3], where)))
        elif head[0] == "c" and len(words) == 4:
            _value(words[3], where)
        else:
            raise WiringError(f"{where}: unparsed line {line[:60]!r}")
    if name is None or not ended:
        raise WiringError(f"{path} holds no complete .subckt, {MAKE_HINT}")
    return Extracted(name, ports, tuple(devices), tuple(resistors))


def terminals(extracted, role):
    """Nodes of the role's terminals, one entry a finger, in netlist order"""
    ports = set(extracted.ports)
    found = []
    for device in extracted.devices:
        if len(device.nodes) != 4 or net_of(device.nodes[1], ports) not in role.gate_nets:
            continue
        drain, _, source, body = device.nodes
        if role.body:
            if net_of(source, ports) == role.net or net_of(drain, ports) == role.net:
                found.append(body)
            continue
        found += [node for node in (drain, source) if net_of(node, ports) == role.net]
    if not found:
        where = "bodies" if role.body else "channel ends"
        raise WiringError(f"{extracted.name}: no {where} on net {role.net} of devices gated by {' or '.join(role.gate_nets)}")
    return found


def effective_resistance(extracted, net, sources, sinks):
    """Mean voltage of the sources over that of the sinks when 1 A enters evenly at the sources and leaves evenly at the sinks"""
    ports = set(extracted.ports)
    links = [(a, b, ohms) for a, b, ohms in extracted.resistors if net_of(a, ports) == net and net_of(b, ports) == net and a != b]
    if not links:
        raise WiringError(f"{extracted.name}: net {net} has no wire resistance; extract with parasitics = \"rc\"")

    # Keep the part of the net that the sources reach
    around = defaultdict(list)
    for a, b, _ in links:
        around[a].append(b)
        around[b].append(a)
    reached, queue = {sources[0]}, deque([sources[0]])
    while queue:
        for other in around[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    lost = sorted({node for node in (*sources, *sinks) if node not in reached})
    if lost:
        raise WiringError(f"{extracted.name}: no resistive path in net {net} to {', '.join(lost[:3])}")

    # Solve the nodal equations with the first sink as reference
    index = {node: number for number, node in enumerate(sorted(reached))}
    rows, cols, values = [], [], []
    for a, b, ohms in links:
        if a in reached:
            i, j, g = index[a], index[b], 1.0 / ohms
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [g, g, -g, -g]
    size = len(index)
    conductance = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
    current = np.zeros(size)
    for node in sources:
        current[index[node]] += 1.0 / len(sources)
    for node in sinks:
        current[index[node]] -= 1.0 / len(sinks)
    keep = np.arange(size) != index[sinks[0]]
    reduced = conductance[keep][:, keep]
    voltage = np.zeros(size)
    voltage[keep] = spsolve(reduced.tocsc(), current[keep])
    # Judge the residual against the largest branch current, because the net holds milliohms beside gigaohms
    residual = np.abs(conductance @ voltage - current).max()
    scale = max(1.0, float((abs(conductance) @ np.abs(voltage)).max()))
    if not np.all(np.isfinite(voltage)) or residual > 1e-9 * scale:
        raise WiringError(f"{extracted.name}: the nodal solve of net {net} failed (residual {residual:.3g} A)")
    return float(np.mean([voltage[index[node]] for node in sources]) - np.mean([voltage[index[node]] for node in sinks]))


def measure(extracted):
    """(path, net, from, to, ohms) of every path of the cell"""
    if extracted.name not in PATHS:
        raise WiringError(f"no wiring paths are known for cell {extracted.name}")
    results = []
    for path in PATHS[extracted.name]:
        if isinstance(path.start, str):
            if path.start not in extracted.ports:
                raise WiringError(f"{extracted.name} has no port {path.start}")
            sources, start = [path.start], f"port {path.start}"
        else:
            sources = terminals(extracted, path.start)
            start = f"{len(sources)} {path.start.what}"
        sinks = terminals(extracted, path.end)
        ohms = effective_resistance(extracted, path.net, sources, sinks)
        results.append((path.name, path.net, start, f"{len(sinks)} {path.end.what}", ohms))
    return results


def tail_current(design_file):
    """Design current of the tail at tt in A"""
    elements = load(design_file)["elements"]
    tail = elements.get("tail")
    if tail is None or "current_ua" not in tail:
        raise WiringError(f"{design_file} gives no current_ua in [device.tail]")
    return float(tail["current_ua"]) * 1e-6


def report(netlist, design_file):
    """Print the resistance of every path and its drop at the tail current"""
    extracted = read_extracted(netlist)
    amps = tail_current(design_file)
    results = measure(extracted)
    print(f"wiring of {extracted.name} from {netlist}, {len(extracted.resistors)} resistors")
    print(f"{'path':<15} {'net':<4} {'from':<30} {'to':<30} {'R (ohm)':>10} {'drop (mV)':>10}")
    for name, net, start, end, ohms in results:
        print(f"{name:<15} {net:<4} {start:<30} {end:<30} {ohms:>10.4g} {ohms * amps * 1e3:>10.4g}")
    print(f"drops at the tail's design current of {amps * 1e6:.1f} uA; the well and ring carry only junction leakage")
    return results
