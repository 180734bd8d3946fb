"""Guard ring check of the input pair"""

import sys
import time
import traceback
from pathlib import Path

import klayout.db as db

# GDS layers of the SKY130 drawing
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
MET2_LABELS = ((69, 5), (69, 16))

# Conductors from poly up to met4 with the cut above each, pin shapes counted as drawn metal
CONDUCTORS = {
    "poly": ((66, 20), (66, 16)),
    "li": ((67, 20), (67, 16)),
    "met1": ((68, 20), (68, 16)),
    "met2": ((69, 20), (69, 16)),
    "met3": ((70, 20), (70, 16)),
    "met4": ((71, 20), (71, 16)),
}
CUTS = (
    ("poly", (66, 44), "li"),
    ("li", (67, 44), "met1"),
    ("met1", (68, 44), "met2"),
    ("met2", (69, 44), "met3"),
    ("met3", (70, 44), "met4"),
)
PAIR_NETS = ("inp", "inn")


class RingError(Exception):
    pass


def say(message):
    print(message, flush=True)


def um(value):
    return f"{value / 1000:.3f}"


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def read_cell(path, name):
    """Layout and cell of a GDS file, the cell flattened"""
    if not Path(path).is_file():
        raise RingError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingError(f"cannot read {path} as GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(name):
        raise RingError(f"no cell {name} in {path}")
    cell = layout.cell(name)
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def region(layout, cell, *pairs):
    """Merged shapes of some GDS layers of the cell"""
    shapes = db.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes += db.Region(cell.begin_shapes_rec(index))
    return shapes.merged()


def labels(layout, cell):
    """(text, point) of every label on met2"""
    found = []
    for layer, datatype in MET2_LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.append((text.string, text.position()))
    return found


def net_poly(layout, cell, points):
    """Poly of the net under each met2 point, traced down through the vias and contacts"""
    # Copy every conductor and cut into a scratch layer of its own
    scratch = {}
    for name, pairs in CONDUCTORS.items():
        scratch[name] = layout.insert_layer(db.LayerInfo(name))
        cell.shapes(scratch[name]).insert(region(layout, cell, *pairs))
    for lower, cut, upper in CUTS:
        scratch[cut] = layout.insert_layer(db.LayerInfo(f"{lower}-{upper}"))
        cell.shapes(scratch[cut]).insert(region(layout, cell, cut))

    # Connect them and extract the nets
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: netlist.make_polygon_layer(index, str(key)) for key, index in scratch.items()}
    for name in CONDUCTORS:
        netlist.connect(layers[name])
    for lower, cut, upper in CUTS:
        netlist.connect(layers[cut])
        netlist.connect(layers[lower], layers[cut])
        netlist.connect(layers[cut], layers[upper])
    netlist.extract_netlist()

    # Take the poly of the net under each point
    poly = []
    for point in points:
        net = netlist.probe_net(layers["met2"], point)
        poly.append(None if net is None else netlist.shapes_of_net(net, layers["poly"], True))
    return poly


def find_pair(layout, cell):
    """Gates on inp and inn, and every pfet gate on their diffusions"""
    texts = [(text, point) for text, point in labels(layout, cell) if text in PAIR_NETS]
    for net in PAIR_NETS:
        if not any(text == net for text, _ in texts):
            raise RingError(f"no pair found (no met2 label {net})")
    say(f"  {len(texts)} met2 labels of {' and '.join(PAIR_NETS)}")

    # Trace each label to its poly
    started = time.monotonic()
    traced = net_poly(layout, cell, [point for _, point in texts])
    poly = {net: db.Region() for net in PAIR_NETS}
    for (text, point), shapes in zip(texts, traced):
        if shapes is None:
            say(f"  label {text} at ({um(point.x)}, {um(point.y)}) um lies on no met2 shape")
            continue
        poly[text] += shapes
    say(f"  traced the labels to poly in {time.monotonic() - started:.1f} s")

    # Take the pfet gates on each net
    diff = region(layout, cell, DIFF)
    pfet = region(layout, cell, *CONDUCTORS["poly"]) & diff & region(layout, cell, NWELL) & region(layout, cell, PSDM)
    fingers = db.Region()
    for net in PAIR_NETS:
        gates = pfet.interacting(poly[net])
        if gates.is_empty():
            raise RingError(f"no pair found (no pfet gate on {net})")
        say(f"  {gates.count()} pfet gates on {net}")
        fingers += gates

    # Add the dummies, every pfet gate on a diffusion of a finger
    rows = diff.interacting(fingers)
    pair = pfet.interacting(rows)
    say(f"  {pair.count()} gates with the dummies on {rows.count()} diffusions, over {where(pair.bbox())}")
    return pair


def filled(piece):
    """A polygon with its holes filled"""
    return db.Region(db.Polygon(list(piece.each_point_hull())))


def holes(piece):
    return filled(piece) - db.Region(piece)


def check_ring(layout, cell, pair):
    """Summary of the closed n-tap ring around the pair, else RingError"""
    well = region(layout, cell, NWELL)
    tap = region(layout, cell, TAP)
    ntap = tap & region(layout, cell, NSDM) & well
    bounds = pair.bbox()
    total = pair.count()

    # Take the n-tap pieces that reach over the pair
    near = [piece for piece in ntap.each() if piece.bbox().overlaps(bounds)]
    say(f"  {ntap.count()} n-tap pieces, {len(near)} reaching over the pair")
    for piece in near:
        if pair.not_inside(holes(piece)).is_empty():
            return f"{total} gates inside a closed n-tap ring over {where(piece.bbox())}"

    # Tell an open ring from one that leaves fingers out
    if near:
        best = max(near, key=lambda piece: pair.inside(holes(piece)).count())
        outside = pair.not_inside(holes(best))
        if any(best.bbox().contains(gate.bbox().center()) for gate in outside.each()):
            first = min(outside.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
            raise RingError(
                f"the n-tap ring around the pair is open, a gap leaves {outside.count()} of {total} gates outside it "
                f"(the first over {where(first.bbox())})"
            )
        if outside.count() < total:
            first = min(outside.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
            raise RingError(
                f"the n-tap ring leaves {outside.count()} of {total} pair gates out (the first over {where(first.bbox())})"
            )

    # Name a p-tap ring on the pair's well
    ptap = tap & region(layout, cell, PSDM)
    pair_well = well.interacting(pair)
    for piece in ptap.interacting(pair_well).each():
        if piece.bbox().contains(bounds.p1) and piece.bbox().contains(bounds.p2):
            raise RingError(f"the ring around the pair is p-tap (tap with psdm over {where(piece.bbox())}), not n-tap")
    raise RingError("no n-tap ring around the pair")


def main(argv):
    if len(argv) != 3:
        print("usage: ring_check.py GDS CELL", file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]
    say(f"ring check: reading {name} from {path}")
    try:
        layout, cell = read_cell(path, name)
        pair = find_pair(layout, cell)
        summary = check_ring(layout, cell, pair)
    except RingError as error:
        say(f"ring check: {name}: {error}")
        return 1
    except Exception as error:
        # A crash fails the check with its cause, never passes it
        traceback.print_exc()
        say(f"ring check: {name}: the check stopped on {type(error).__name__}: {error}")
        return 1
    say(f"ring check: {name}: pass ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
