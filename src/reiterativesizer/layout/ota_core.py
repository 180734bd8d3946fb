"""Core of the main amplifier: the input stage and both arrays, wired"""

from dataclasses import dataclass

import laygo2.object.physical as physical
import numpy as np

from reiterativesizer.layout import arrays, ota_fold, ota_input, ota_top
from reiterativesizer.layout.arrays import COLUMN_PITCH, COLUMN_WIDTH, Builder
from reiterativesizer.layout.sizes import DesignError, read_design as read_input
from reiterativesizer.tech import PITCHES, RULES, snap

CELL = "ota_core"
PORTS = ("inp", "inn", "outp", "outn", "fp", "fn", "qp", "qn", "bn_p", "bn_n", "bp_p", "bp_n", "vbp", "vbpt", "vbnf",
         "cmc", "vdd", "vss")

# Tracks of the channel between ota_fold and the input stage, from the bottom
CHANNEL = ("drain", "booster", "vbnf", "cmc")

# Gap between the input stage and ota_top, which the vdd feed crosses
GAP = 1000

# Width of the met4 drops that join the outputs of ota_fold and ota_top over the input stage
OUTPUT_WIDTH = 800


@dataclass
class Placed:
    """A sub-cell's design, its offset in the core, and its pins and boundary in core coordinates"""

    name: str
    design: object
    y: int
    pins: dict
    box: tuple


def place(name, design, y):
    """Find a sub-cell's pins and boundary, shifted up by y"""
    pins, box = {}, None
    for _, obj in design.items():
        if isinstance(obj, physical.Pin):
            (x0, y0), (x1, y1) = np.sort(np.asarray(obj.xy), axis=0).tolist()
            pins.setdefault(obj.netname, []).append((obj.layer[0], int(x0), int(y0) + y, int(x1), int(y1) + y))
        elif isinstance(obj, physical.Rect) and obj.layer[0] == "boundary":
            (x0, y0), (x1, y1) = np.sort(np.asarray(obj.xy), axis=0).tolist()
            box = (int(x0), int(y0) + y, int(x1), int(y1) + y)
    if box is None:
        raise DesignError(f"{name} draws no boundary")
    return Placed(name, design, y, pins, box)


def pin(cell, net, layer=None):
    """The one pin of a net in a sub-cell, on a layer if given"""
    found = [item for item in cell.pins.get(net, []) if layer is None or item[0] == layer]
    if not found:
        raise DesignError(f"{cell.name} has no {layer or ''} pin {net}".replace("  ", " "))
    return found


def read_design(path):
    """Sizes of the three sub-cells, each checked by its own generator"""
    return read_input(path), ota_fold.read_design(path), ota_top.read_design(path)


def build_design(sizes):
    """Draw ota_core; returns its own design, the cell size and the sub-cells with their offsets"""
    (pair, tail), fold_sizes, top_sizes = sizes
    fold_design, _ = ota_fold.build_design(*fold_sizes)
    input_design, _ = ota_input.build_design(pair, tail)
    top_design, _ = ota_top.build_design(*top_sizes)
    builder = Builder(CELL)
    track = PITCHES.track2
    half_track = PITCHES.wire2 // 2

    # Stack ota_fold, the channel, the input stage, the gap and ota_top on one axis
    fold = place("ota_fold", fold_design, 0)
    channel_bottom = fold.box[3]
    heights = {name: snap(channel_bottom + (index + 1) * track) for index, name in enumerate(CHANNEL)}
    channel_top = snap(channel_bottom + (len(CHANNEL) + 1) * track)
    probe = place("ota_input", input_design, 0)
    stage = place("ota_input", input_design, channel_top - probe.box[1])
    probe = place("ota_top", top_design, 0)
    top = place("ota_top", top_design, stage.box[3] + GAP - probe.box[1])
    left = min(fold.box[0], stage.box[0], top.box[0])
    right = max(fold.box[2], stage.box[2], top.box[2])
    bottom, ceiling = fold.box[1], top.box[3]

    # Join the folding nets of the input stage to those of ota_fold in met3 beside the input stage
    margin_x = snap(stage.box[2] + COLUMN_PITCH)
    if margin_x + COLUMN_WIDTH // 2 + RULES.met3_space > right:
        raise DesignError("the input stage leaves no room beside it for the folding nets")
    ports = {}
    for net, side in (("fp", 1), ("fn", -1)):
        (_, x0, y0, x1, y1), = pin(stage, net, "met2")
        exit_y = (y0 + y1) // 2
        column_x = side * margin_x
        edge = x1 if side > 0 else x0
        reach = column_x + side * COLUMN_WIDTH // 2
        builder.shape("met2", min(edge, reach), exit_y - half_track, max(edge, reach), exit_y + half_track)
        stub(builder, fold, net, heights["drain"], reach)
        arrays.column(builder, column_x, heights["drain"] - PITCHES.wire2, exit_y + PITCHES.wire2, [heights["drain"], exit_y])
        ports[net] = ("met3", column_x - COLUMN_WIDTH // 2, exit_y - track, column_x + COLUMN_WIDTH // 2, exit_y)

    # Take the boosters' outputs, vbnf and cmc of ota_fold to the core's edges
    for net, track_name, x_edge in (("bn_p", "booster", right), ("bn_n", "booster", left), ("vbnf", "vbnf", left),
                                    ("cmc", "cmc", right)):
        ports[net] = stub(builder, fold, net, heights[track_name], x_edge)

    # Join the outputs of ota_fold and ota_top in met4 over the input stage
    for net in ("outp", "outn"):
        (_, x0, _, x1, y_fold), = [item for item in pin(fold, net, "met3")]
        column_x = (x0 + x1) // 2
        y_low = snap(channel_bottom + track // 2)
        builder.shape("met3", x0, y_fold - track, x1, y_low + track // 2)
        top_low = top.box[1] + 2 * track
        half = OUTPUT_WIDTH // 2
        builder.shape("met4", column_x - half, y_low - half, column_x + half, top_low + half)
        builder.via("met3", "met4", column_x, y_low)
        builder.via("met3", "met4", column_x, top_low)
        ports[net] = top_port(top, net)

    # Feed vdd on the axis: the input stage's column reaches the pin of ota_top and is labelled between them
    (_, x0, y0, x1, y1), = pin(stage, "vdd", "met3")
    (_, _, pad_low, _, pad_high), = pin(top, "vdd", "met2")
    pad_y = (pad_low + pad_high) // 2
    builder.shape("met3", x0, y1 - track, x1, pad_high + RULES.met3_enclose_via2)
    for x in range(-2 * RULES.via2_size * 2, 2 * RULES.via2_size * 2 + 1, 2 * RULES.via2_size):
        builder.place("via_m2_m3", {}, x, pad_y, "R90")
    ports["vdd"] = ("met3", x0, y1, x1, y1 + GAP)

    # Label the ports that the sub-cells bring to the core's edges
    for net in ("qp", "qn", "bp_p", "bp_n", "vbpt"):
        ports[net] = top_port(top, net)
    ports["vss"] = pin(fold, "vss", "met2")[0]
    for net, x_edge in (("inp", left), ("inn", right), ("vbp", left)):
        (_, x0, y0, x1, y1), = pin(stage, net, "met2")
        builder.shape("met2", min(x0, x_edge), y0, max(x1, x_edge), y1)
        ports[net] = ("met2", x_edge, y0, x_edge + 2 * track, y1) if x_edge == left else ("met2", x_edge - 2 * track, y0, x_edge, y1)
    missing = [net for net in PORTS if net not in ports]
    if missing:
        raise DesignError(f"ota_core labels no port {', '.join(missing)}")
    for net, (layer, x0, y0, x1, y1) in ports.items():
        builder.port(layer, x0, y0, x1, y1, net)

    # Draw the boundary
    builder.shape("boundary", left, bottom, right, ceiling)
    subcells = [(cell.name, cell.design, (0, cell.y)) for cell in (fold, stage, top)]
    return builder.design, (right - left, ceiling - bottom), subcells


def stub(builder, fold, net, height, x_end):
    """Extend the pin columns of a net of ota_fold up to a channel track, and the track to x_end; returns a port at x_end"""
    half_track = PITCHES.wire2 // 2
    xs = []
    for _, x0, _, x1, y_top in pin(fold, net, "met3"):
        column_x = (x0 + x1) // 2
        builder.shape("met3", x0, y_top - PITCHES.track2, x1, height + half_track + RULES.met3_enclose_via2)
        builder.place("via_m2_m3", {}, column_x, height, "R90")
        xs.append(column_x)
    builder.shape("met2", min(xs + [x_end]), height - half_track, max(xs + [x_end]), height + half_track)
    length = 2 * PITCHES.track2
    low = x_end if x_end < min(xs) else x_end - length
    return ("met2", low, height - half_track, low + length, height + half_track)


def top_port(top, net):
    """A port of the core over a pin of ota_top at its top edge"""
    (layer, x0, y0, x1, y1), = [item for item in pin(top, net, "met3") if item[4] == top.box[3] - RULES.implant_enclose_diff]
    return (layer, x0, y0, x1, y1)
