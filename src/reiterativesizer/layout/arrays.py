"""Mirrored transistor rows and resistor arrays"""

from dataclasses import dataclass, field

import laygo2.object.database

from reiterativesizer import tech
from reiterativesizer.design import DesignError
from reiterativesizer.layout.templates import IMPLANT, MosGeometry, load_templates, pin, rect, res_geometry, via_stack
from reiterativesizer.tech import PITCHES, RULES, contact_row, snap

# Longest row and most rows of one device group, and the fingers of an island
ROW_LIMIT = 150_000
ROWS_MAX = 16
ISLAND_FINGERS = 6

# Stripe to stripe across a break in the diffusion between islands
ISLAND_GAP = snap(PITCHES.sd_width + RULES.difftap_space)

# met3 columns: width and centre-to-centre pitch
COLUMN_WIDTH = 800
COLUMN_PITCH = 1600

# Room between a tap bar and the poly of a row
TAP_CLEARANCE = 250


class Builder:
    """Places templates and draws shapes of one cell, in nm on the project's grids"""

    def __init__(self, name):
        self.templates = load_templates()
        self.grids = tech.load_grids(self.templates)
        self.place_grid = self.grids["placement_basic"]
        self.design = laygo2.object.database.Design(name=name, libname="reiterativesizer")
        self.count = 0

    def place(self, template, params, x, y, transform="R0"):
        if x % tech.GRID or y % tech.GRID:
            raise ValueError(f"{template} placed off grid at ({x}, {y})")
        self.count += 1
        instance = self.templates[template].generate(name=f"I{self.count}", params=params, transform=transform)
        self.design.place(instance, self.place_grid, tech.to_grid([x, y]))
        return instance

    def shape(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % tech.GRID:
                raise ValueError(f"{layer} shape off grid at ({x0}, {y0}, {x1}, {y1})")
        self.design.append(rect(layer, x0, y0, x1, y1))

    def port(self, layer, x0, y0, x1, y1, netname):
        self.shape(layer, x0, y0, x1, y1)
        self.design.append(pin(layer, x0, y0, x1, y1, netname))

    def via(self, bottom, top, x, y):
        via_stack(self.place, x, y, bottom, top, self.shape)


@dataclass(frozen=True)
class Island:
    """A run of fingers on one diffusion: side p or n, or a dummy"""

    side: str
    nf: int


@dataclass
class Group:
    """Fingers of one device a side, as the design file gives them"""

    key: str
    kind: str
    w: int
    l: int
    nf: int
    source: dict
    drain: dict
    gate: dict
    rows: int = 0
    half: int = 0


def split_rows(group, limit=ROW_LIMIT, rows_max=ROWS_MAX):
    """Rows and fingers a half row that hold a group's fingers a side, mirrored about the axis

    Each row holds as many fingers of side p as of side n, so the fingers a side
    must split into equal rows; the shortest such row under the limit is taken.
    """
    pitch = group.l + PITCHES.sd_width
    if not isinstance(group.nf, int) or isinstance(group.nf, bool) or group.nf < 1:
        raise DesignError(f"{group.key} nf = {group.nf!r} is not a finger count")
    for rows in range(1, rows_max + 1):
        if group.nf % rows:
            continue
        half = group.nf // rows
        islands = max(1, round(half / ISLAND_FINGERS))
        width = 2 * half * pitch + 2 * islands * ISLAND_GAP
        if width <= limit:
            group.rows, group.half = rows, half
            return rows, half
    raise DesignError(f"{group.key} nf = {group.nf} cannot be split into {rows_max} or fewer equal rows under "
                      f"{limit / 1000:g} um, each half of a row holding both sides")


def half_islands(half, first):
    """Islands of the left half from its outer end to the axis, sides alternating"""
    count = max(1, round(half / ISLAND_FINGERS))
    sizes = [half // count + (1 if index < half % count else 0) for index in range(count)]
    other = {"p": "n", "n": "p"}
    return [Island(first if index % 2 == 0 else other[first], size) for index, size in enumerate(sizes)]


def mirrored(left):
    """The whole row: the left half, then its mirror image with the sides swapped"""
    swap = {"p": "n", "n": "p"}
    return list(left) + [Island(swap[island.side], island.nf) for island in reversed(left)]


@dataclass
class Row:
    """A drawn row: stripes and gate bars with their nets, its track heights and its extent"""

    y0: int
    geometry: MosGeometry
    stripes: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    gate_tracks: dict = field(default_factory=dict)
    left: int = 0
    right: int = 0
    dummies: list = field(default_factory=list)


def island_nets(group, island, flipped):
    """Net of each stripe of an island, sources at the stripes of even index from its outer end"""
    nets = [group.source[island.side] if index % 2 == 0 else group.drain[island.side] for index in range(island.nf + 1)]
    return list(reversed(nets)) if flipped else nets


def row_nets(group, index):
    """Source and drain nets of a group's row, in the order of their tracks from the bottom

    Side n's tracks lie below side p's in every other row, so that both sides' nets have the same
    neighbours over the whole array.
    """
    first, second = ("p", "n") if index % 2 == 0 else ("n", "p")
    return [group.source[first], group.source[second], group.drain[first], group.drain[second]]


def draw_row(builder, group, islands, y0):
    """Place a row of islands centred on the axis, with a tied dummy at each end

    The left half runs from its outer end to the axis; islands of the right half
    are mirror images, so their stripe nets run the other way.
    """
    geometry = MosGeometry(group.w, group.l, 1)
    pitch = geometry.pitch
    half_count = len(islands) // 2
    widths = [island.nf * pitch for island in islands]
    left_width = sum(widths[:half_count]) + (half_count - 1) * ISLAND_GAP
    x = -ISLAND_GAP // 2 - left_width
    row = Row(y0=y0, geometry=geometry)
    params = {"w": geometry.w, "l": geometry.l}

    # Place the left dummy
    dummy_x = x - ISLAND_GAP - pitch
    builder.place(group.kind, dict(params, nf=1, tie="both"), dummy_x, y0)
    row.dummies.append(dummy_x)

    # Place the islands
    for index, island in enumerate(islands):
        if index == half_count:
            x = ISLAND_GAP // 2
        builder.place(group.kind, dict(params, nf=island.nf), x, y0)
        nets = island_nets(group, island, flipped=index >= half_count)
        row.stripes += [(x + stripe * pitch, net) for stripe, net in enumerate(nets)]
        middle = x + island.nf * pitch // 2
        middle -= middle % tech.GRID
        row.gates.append((group.gate[island.side], middle))
        x += island.nf * pitch + ISLAND_GAP

    # Place the right dummy
    builder.place(group.kind, dict(params, nf=1, tie="both"), x, y0)
    row.dummies.append(x)
    row.left, row.right = dummy_x - geometry.sd // 2, x + pitch + geometry.sd // 2

    # Fill the implants across the breaks, which are narrower than their least space
    grow = RULES.implant_enclose_diff
    builder.shape(IMPLANT[group.kind], row.left - grow, y0 - grow, row.right + grow, y0 + geometry.w + grow)
    if group.kind == "pfet_lvt":
        lvtn = RULES.lvtn_enclose_gate
        builder.shape("lvtn", row.left, y0 - lvtn, row.right, y0 + geometry.w + lvtn)
    return row


def track_heights(geometry, count):
    """Heights of met2 tracks spread over the diffusion"""
    low, high = geometry.sd_met1
    margin = RULES.met1_enclose_via_end + RULES.via_size // 2
    span = (high - margin) - (low + margin)
    if count > 1 and span // (count - 1) < PITCHES.track2:
        raise DesignError(f"w = {geometry.w / 1000:g} um is too narrow for {count} met2 tracks over the fingers")
    if count == 1:
        return [snap((low + high) / 2)]
    return [snap(low + margin + span * index / (count - 1)) for index in range(count)]


def route_row(builder, row, nets, gate_nets, span):
    """Strap every stripe to its net's met2 track and every gate bar to its gate track above the row

    Tracks run over the whole span (x0, x1), so that a met3 column anywhere in it can reach them.
    """
    geometry = row.geometry
    heights = track_heights(geometry, len(nets))
    half = PITCHES.wire2 // 2
    for net, height in zip(nets, heights):
        y = row.y0 + height
        row.tracks[net] = y
        builder.shape("met2", span[0], y - half, span[1], y + half)
        for x, stripe_net in row.stripes:
            if stripe_net == net:
                builder.place("via_m1_m2", {}, x, y)

    # Gate tracks above the row
    for index, net in enumerate(gate_nets):
        y = row.y0 + geometry.top + (index + 1) * PITCHES.track2
        row.gate_tracks[net] = y
        builder.shape("met2", span[0], y - half, span[1], y + half)
    half_wire = PITCHES.wire1 // 2
    for net, x in row.gates:
        y = row.gate_tracks[net]
        builder.shape("met1", x - half_wire, row.y0 + geometry.bar_met1[0], x + half_wire, y + half_wire)
        builder.place("via_m1_m2", {}, x, y)


def tie_dummies(builder, row, ring_x):
    """Join each dummy's gate bar to the ring's met1 on its side"""
    geometry = row.geometry
    low, high = row.y0 + geometry.bar_met1[0], row.y0 + geometry.bar_met1[1]
    half = PITCHES.wire2 // 2
    left, right = row.dummies
    builder.shape("met1", -ring_x - half, low, left + geometry.gate_center(0), high)
    builder.shape("met1", right + geometry.gate_center(0), low, ring_x + half, high)


def row_height(geometry, gate_count):
    """Height from a row's diffusion to the next row's, with a tap bar between them"""
    above = geometry.top + gate_count * PITCHES.track2 + PITCHES.wire2
    taps = geometry.top + TAP_CLEARANCE + PITCHES.tap_width + PITCHES.diff_space_tap
    return snap(max(above, taps))


def tap_bar_center(geometry, y0):
    """Centre of the tap bar above a row whose diffusion starts at y0"""
    return y0 + geometry.top + TAP_CLEARANCE + PITCHES.tap_width // 2 - (PITCHES.tap_width // 2) % tech.GRID


def column(builder, x, y0, y1, crossings):
    """A met3 column from y0 to y1 with via2 onto the met2 tracks that it crosses"""
    half = COLUMN_WIDTH // 2
    builder.shape("met3", x - half, y0, x + half, y1)
    for y in crossings:
        for offset in (-COLUMN_WIDTH // 4, COLUMN_WIDTH // 4):
            builder.place("via_m2_m3", {}, x + offset - (x + offset) % tech.GRID, y, "R90")


@dataclass
class ResistorArray:
    """A drawn resistor array: where the heads of each net are and the lines above it"""

    x: list
    nets: list
    bottom_pad: int
    top_pad: int
    lines: dict = field(default_factory=dict)
    left: int = 0
    right: int = 0
    bottom: int = 0
    top: int = 0


def check_resistors(key, count, pitch, limit=ROW_LIMIT):
    """Refuse an array of count resistors a side, with its two dummies, wider than a row"""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise DesignError(f"{key} units = {count!r} is not a resistor count")
    if (2 * count + 2) * pitch > limit:
        raise DesignError(f"{key} units = {count} needs an array of {2 * count + 2} resistors, wider than "
                          f"{limit / 1000:g} um")


def resistor_order(counts):
    """Resistors from the left end to the axis, sides alternating, each kind in turn; the right half mirrors them

    counts maps a kind to its resistors a side, from the outermost kind to the one nearest the axis.
    """
    left = []
    for kind, count in counts:
        left += [(kind, "p" if index % 2 == 0 else "n") for index in range(count)]
    swap = {"p": "n", "n": "p"}
    return left + [(kind, swap[side]) for kind, side in reversed(left)]


def draw_resistors(builder, order, nets, w, l, y0):
    """Place resistors with a tied dummy at each end, centred on the axis; bodies start at y0

    nets maps (kind, side) to the net of the far head; the near heads are the supply's.
    """
    geometry = res_geometry(w, l)
    pitch = geometry["pitch"]
    count = len(order) + 2
    centres = [snap((index - (count - 1) / 2) * pitch) for index in range(count)]
    xs = [centre - geometry["end0"][0] for centre in centres]
    for x in xs:
        builder.place("res_high_po", {"w": w, "l": l}, x - x % tech.GRID, y0)
    x0, y_low, x1, y_high = geometry["bbox"]
    array = ResistorArray(
        x=[centre for centre in centres], nets=[None] + [nets[item] for item in order] + [None],
        bottom_pad=y0 + geometry["end0"][1], top_pad=y0 + geometry["end1"][1],
        left=xs[0] + x0, right=xs[-1] + x1, bottom=y0 + y_low, top=y0 + y_high)

    # Tie each dummy's far head down to its near head over its body
    half = PITCHES.wire1 // 2
    for centre in (centres[0], centres[-1]):
        builder.shape("met1", centre - half, array.bottom_pad, centre + half, array.top_pad)
    return array


def resistor_lines(builder, array, line_nets, reach):
    """met2 lines above the far heads, one a net, each head strapped up to its own line in met1

    Each line runs from its heads out to the x that reach gives for its net, where its column lands.
    """
    half_line = PITCHES.wire2 // 2
    half_wire = PITCHES.wire1 // 2
    pad_top = array.top_pad + 1080
    for index, net in enumerate(line_nets):
        array.lines[net] = pad_top + (index + 1) * PITCHES.track2
    for centre, net in zip(array.x, array.nets):
        if net is None:
            continue
        y = array.lines[net]
        builder.shape("met1", centre - half_wire, array.top_pad, centre + half_wire, y + half_wire)
        builder.place("via_m1_m2", {}, centre, y)
    for net, y in array.lines.items():
        xs = [centre for centre, item in zip(array.x, array.nets) if item == net] + [reach[net]]
        builder.shape("met2", min(xs) - half_line, y - half_line, max(xs) + half_line, y + half_line)
    return max(array.lines.values()) + half_line


def supply_strap(builder, array, height):
    """met2 strap under the near heads of every resistor and dummy, with vias from each head"""
    y = array.bottom_pad
    builder.shape("met2", array.x[0] - 705, y - height // 2, array.x[-1] + 705, y + height // 2)
    size = RULES.via_size
    margin = RULES.met1_enclose_via_end
    for centre in array.x:
        for bottom in contact_row(y - height // 2, y + height // 2, size, RULES.via_space, margin):
            for left in contact_row(centre - 705, centre + 705, size, RULES.via_space, margin):
                builder.place("via_m1_m2", {}, left + size // 2, bottom + size // 2)
    return y - height // 2, y + height // 2


def column_x(slots, side_n):
    """x of every column by net from the slot of side p's column; side n mirrors it, and slot 0 is the axis"""
    xs = {}
    for net, slot in slots.items():
        xs.setdefault(net, []).append(slot * COLUMN_PITCH)
        if slot:
            xs.setdefault(side_n[net], []).append(-slot * COLUMN_PITCH)
    return xs


def stack_rows(builder, stack, y):
    """Draw the rows of (group, index) upward from y; each row starts with the other side than the one below

    Returns the rows as (group, row, gate nets, index), the tap bar centre above each row, and the height
    where a next row would start.
    """
    rows, bars = [], []
    for group, index in stack:
        first = "p" if index % 2 == 0 else "n"
        row = draw_row(builder, group, mirrored(half_islands(group.half, first)), y)
        gate_nets = list(dict.fromkeys(group.gate.values()))
        rows.append((group, row, gate_nets, index))
        bars.append(tap_bar_center(row.geometry, y))
        y += row_height(row.geometry, len(gate_nets))
    return rows, bars, y


def route_rows(builder, rows, ring_x):
    """Strap every row to its tracks and tie its dummies to the ring"""
    for group, row, gate_nets, index in rows:
        route_row(builder, row, row_nets(group, index), gate_nets, (row.left, row.right))
        tie_dummies(builder, row, ring_x)


def run_columns(builder, cell, columns, rows, array, ports, top_edge, down=(), bottom_edge=None):
    """Run each net's met3 columns over its tracks and resistor line; a port's columns reach the top edge,
    and those of the nets in down reach the bottom edge too"""
    for net, xs in columns.items():
        crossings = [row.tracks[net] for _, row, _, _ in rows if net in row.tracks]
        crossings += [row.gate_tracks[net] for _, row, _, _ in rows if net in row.gate_tracks]
        if net in array.lines:
            crossings.append(array.lines[net])
        if not crossings:
            raise DesignError(f"{cell} has no track of {net}")
        low = bottom_edge if net in down else snap(min(crossings) - PITCHES.wire2)
        high = top_edge if net in ports else max(crossings) + PITCHES.wire2
        for x in xs:
            column(builder, x, low, high, crossings)
            if net in ports:
                builder.port("met3", x - COLUMN_WIDTH // 2, high - 2 * PITCHES.track2, x + COLUMN_WIDTH // 2, high, net)
