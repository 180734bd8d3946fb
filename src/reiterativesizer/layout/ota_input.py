"""Input pair and tail of the OTA"""

from reiterativesizer import tech
from reiterativesizer.layout import arrays
from reiterativesizer.layout.sizes import DesignError
from reiterativesizer.layout.templates import MosGeometry, contact_line, pin
from reiterativesizer.tech import PITCHES, RULES, contact_row

CELL = "ota_input"
PORTS = ("inp", "inn", "fp", "fn", "vbp", "vdd", "vss")
DRAIN = {"A": "fn", "B": "fp"}
GATE = {"A": "inp", "B": "inn"}

# Room between neighbouring wires beside the transistor rows, in nm
CLEARANCE = 400

# met3 columns that drop cs from the tail to the pair: count (even), width and pitch of the vias side by side
COLUMN_COUNT = 6
COLUMN_WIDTH = 1000
VIA2_STEP = 400

# Vias from each tail stripe to its strap
VIAS_PER_STRIPE = 4

# Width of the met3 column that feeds vdd on the axis
FEED_WIDTH = 4000


class Builder(arrays.Builder):
    """Places templates and routes on the project's grids"""

    def __init__(self):
        super().__init__(CELL)
        self.route_grid = self.grids["routing_12_basic"]

    def wire(self, start, stop, vias=(False, False)):
        """Straight met1 (vertical) or met2 (horizontal) wire with optional vias at its ends"""
        points = [tech.to_grid(start), tech.to_grid(stop)]
        direction = "vertical" if start[0] == stop[0] else "horizontal"
        self.design.route(grid=self.route_grid, mn=points, direction=direction, via_tag=list(vias))

    def route_via(self, x, y):
        self.design.via(grid=self.route_grid, mn=tech.to_grid([x, y]))

    def port(self, layer, x0, y0, x1, y1, netname):
        self.design.append(pin(layer, x0, y0, x1, y1, netname))


def track_offsets(width, count, section):
    """Centers of met2 tracks spread evenly over a diffusion of the given width"""
    if width // (count + 1) < PITCHES.track2:
        raise DesignError(f"{section} w = {width / 1000} um is too narrow for {count} met2 tracks over the fingers")
    return [tech.snap(width * (index + 1) / (count + 1)) for index in range(count)]


def tail_straps(mos, y0):
    """(bottom, top) of the drain and source straps over a tail row whose diffusion starts at y0"""
    margin = RULES.met1_enclose_via_end + RULES.via_size // 2
    low, high = y0 + mos.sd_met1[0] + margin, y0 + mos.sd_met1[1] - margin
    middle = tech.snap((low + high) // 2)
    gap = PITCHES.track2 - PITCHES.wire2
    cs = (low - margin, middle - gap // 2)
    vdd = (middle + gap // 2, high + margin)
    if min(cs[1] - cs[0], vdd[1] - vdd[0]) < PITCHES.wire2:
        raise DesignError(f"[device.tail] w = {mos.w / 1000} um is too narrow for two straps over its fingers")
    return cs, vdd


def spread(low, high, count):
    """Centers of count equal parts of a span, on the grid"""
    return [tech.snap(low + (high - low) * (2 * index + 1) / (2 * count)) for index in range(count)]


def stripe_vias(builder, x, strap):
    """Vias from a met1 stripe to the met2 strap across it"""
    margin = RULES.met1_enclose_via_end + RULES.via_size // 2
    count = min(VIAS_PER_STRIPE, (strap[1] - strap[0] - 2 * margin) // (RULES.via_size + RULES.via_space) + 1)
    for y in spread(strap[0] + margin, strap[1] - margin, count):
        builder.place("via_m1_m2", {}, x, y)


def strap_via2(builder, x, strap):
    """Two columns of via2 at their least pitch from the met2 strap up to a met3 column"""
    size = RULES.via2_size
    for bottom in contact_row(strap[0], strap[1], size, RULES.via2_space, RULES.met2_enclose_via2_end):
        for offset in (-VIA2_STEP // 2, VIA2_STEP // 2):
            builder.place("via_m2_m3", {}, x + offset, bottom + size // 2)


def column_centers(x0):
    """x of the met3 columns: the middles of equal shares of a pair row that spans x0 to -x0, mirrored exactly"""
    right = spread(0, -x0, COLUMN_COUNT // 2)
    return [-x for x in reversed(right)] + right


def bar_metal(builder, x0):
    """met1 over the middle tap bar of the pair's ring, between the rows' ends"""
    half = PITCHES.wire2 // 2
    margin = RULES.met1_enclose_mcon_end
    for cut in contact_line(0, x0, -x0, RULES.mcon_size, RULES.mcon_space, margin):
        builder.shape("mcon", *cut)
    builder.shape("met1", x0, -half, -x0, half)


def mos_row(builder, kind, geometry, pattern, unit, x0, y0, transform, tie):
    """Place a dummy, one unit per letter of the pattern and a dummy

    Returns the net of every stripe by x and the gate bars as (letter, x, y).
    Stripes of the dummies and the sources carry the net tie.
    """
    params = {"w": geometry.w, "l": geometry.l}
    sign = 1 if transform == "R0" else -1
    last = len(pattern) * unit + 2
    stripes = {0: tie, last: tie}
    bars = []
    builder.place(kind, dict(params, nf=1, tie="left"), x0, y0, transform)
    for position, letter in enumerate(pattern):
        start = 1 + position * unit
        builder.place(kind, dict(params, nf=unit), x0 + start * geometry.pitch, y0, transform)
        for offset in range(unit + 1):
            stripes[start + offset] = letter if offset % 2 else tie
        bars.append((letter, x0 + (start + unit // 2) * geometry.pitch, y0 + sign * geometry.bar_center))
    builder.place(kind, dict(params, nf=1, tie="right"), x0 + (last - 1) * geometry.pitch, y0, transform)
    return {x0 + index * geometry.pitch: net for index, net in stripes.items()}, bars


def build_design(pair, tail):
    """Draw ota_input; returns the laygo2 design and the cell size in nm

    The pair is a common-centroid array, ABBA over BAAB, whose routing is
    symmetric under a half turn about the origin, which swaps A and B.
    """
    builder = Builder()
    tap = PITCHES.tap_width
    gap = PITCHES.diff_space_tap
    track = PITCHES.track2
    half_wire = PITCHES.wire1 // 2
    half_track = PITCHES.wire2 // 2
    ring_metal = tap // 2

    # Place the pair rows about the middle tap bar
    unit = pair.nf // 4
    mos = MosGeometry(pair.w, pair.l, unit)
    stripe_count = 4 * unit + 2
    x0 = -(stripe_count * mos.pitch) // 2
    row_edge = tap // 2 + gap
    offsets = track_offsets(mos.w, 3, "[device.input]")
    rows = []
    for pattern, transform, y0 in (("ABBA", "R0", row_edge), ("BAAB", "MX", -row_edge)):
        stripes, bars = mos_row(builder, pair.kind, mos, pattern, unit, x0, y0, transform, "cs")
        sign = 1 if transform == "R0" else -1
        tracks = {
            "cs": y0 + sign * offsets[0],
            DRAIN[pattern[0]]: y0 + sign * offsets[1],
            DRAIN[pattern[1]]: y0 + sign * offsets[2],
        }
        inner = y0 + sign * (mos.top + track)
        rows.append({"pattern": pattern, "stripes": stripes, "bars": bars, "tracks": tracks, "inner": inner, "outer": inner + sign * track})
    top_row, bottom_row = rows

    # Place the pair's n-tap ring and well
    drain_x = x0 - half_wire - CLEARANCE - half_wire
    gate_x = drain_x - 2 * half_wire - CLEARANCE
    ring_inner = min(x0 - mos.sd // 2 - gap, gate_x - half_wire - CLEARANCE)
    ring_left = ring_inner - ring_inner % tech.GRID - tap
    ring_height = 2 * (top_row["outer"] + track + tap)
    builder.place("ntap_ring", {"width": -2 * ring_left, "height": ring_height, "bars": (ring_height // 2,)}, ring_left, -ring_height // 2)
    ring_x = ring_left + ring_metal
    well = RULES.nwell_enclose_ntap
    pair_well = (ring_left - well, -ring_height // 2 - well, -ring_left + well, ring_height // 2 + well)
    builder.shape("nwell", *pair_well)

    # Route sources to the ring and collect drain track ends
    ends = {}
    for row in rows:
        for net, y in row["tracks"].items():
            xs = [x for x, letter in row["stripes"].items() if DRAIN.get(letter, letter) == net]
            for x in xs:
                builder.route_via(x, y)
            if net == "cs":
                builder.wire((ring_x, y), (-ring_x, y), vias=(True, True))
            else:
                ends[(row["pattern"], net)] = (min(xs), max(xs), y)

    # Join the drains, fn on the left and fp on the right
    _, fn_top_right, fn_top = ends[("ABBA", "fn")]
    _, fn_bottom_right, fn_bottom = ends[("BAAB", "fn")]
    builder.wire((drain_x, fn_bottom), (drain_x, fn_top), vias=(True, True))
    builder.wire((drain_x, fn_bottom), (fn_bottom_right, fn_bottom))
    fp_top_left, _, fp_top = ends[("ABBA", "fp")]
    fp_bottom_left, _, fp_bottom = ends[("BAAB", "fp")]
    builder.wire((-drain_x, fp_bottom), (-drain_x, fp_top), vias=(True, True))
    builder.wire((fp_top_left, fp_top), (-drain_x, fp_top))
    exits = {"fn": (fn_top, fn_top_right, -1), "fp": (fp_bottom, fp_bottom_left, 1)}

    # Join the gates, inp on the left and inn on the right
    gate_tracks = {}
    for row in rows:
        for letter, x, y in row["bars"]:
            track_y = row["outer"] if row["pattern"][0] == letter else row["inner"]
            builder.wire((x, y), (x, track_y), vias=(False, True))
            gate_tracks.setdefault((GATE[letter], track_y), []).append(x)
    for net, x in (("inp", gate_x), ("inn", -gate_x)):
        low, high = sorted(y for name, y in gate_tracks if name == net)
        builder.wire((x, low), (x, high), vias=(True, True))
    for (net, y), xs in gate_tracks.items():
        if net == "inp":
            builder.wire((gate_x, y), (max(xs), y))
        else:
            builder.wire((min(xs), y), (-gate_x, y))
    exits["inp"] = (top_row["outer"], max(gate_tracks[("inp", top_row["outer"])]), -1)
    exits["inn"] = (bottom_row["outer"], min(gate_tracks[("inn", bottom_row["outer"])]), 1)

    # Place the tail row above the pair in its own well
    tail_mos = MosGeometry(tail.w, tail.l, tail.nf)
    tail_params = {"w": tail_mos.w, "l": tail_mos.l}
    tail_x0 = -((tail.nf + 2) * tail_mos.pitch) // 2
    ptap_bar = pair_well[3] + PITCHES.tap_space_well
    tail_well_bottom = ptap_bar + tap + PITCHES.tap_space_well
    tail_ring_bottom = tail_well_bottom + well
    tail_y0 = tail_ring_bottom + tap + gap
    builder.place(tail.kind, dict(tail_params, nf=1, tie="left"), tail_x0, tail_y0)
    builder.place(tail.kind, dict(tail_params, nf=tail.nf), tail_x0 + tail_mos.pitch, tail_y0)
    builder.place(tail.kind, dict(tail_params, nf=1, tie="right"), tail_x0 + (tail.nf + 1) * tail_mos.pitch, tail_y0)
    tail_stripes = [tail_x0 + index * tail_mos.pitch for index in range(tail.nf + 3)]
    vdd_stripes = [tail_stripes[0]] + tail_stripes[1:-1:2] + [tail_stripes[-1]]
    cs_stripes = tail_stripes[2:-1:2]

    # Place the tail's n-tap ring and well
    vbp_y = tail_y0 + tail_mos.top + track
    tail_ring_left = min(tail_x0 - tail_mos.sd // 2 - gap, ring_inner) - tap
    tail_ring_left -= tail_ring_left % tech.GRID
    tail_ring_height = vbp_y + track + tap - tail_ring_bottom
    builder.place("ntap_ring", {"width": -2 * tail_ring_left, "height": tail_ring_height}, tail_ring_left, tail_ring_bottom)
    tail_ring_x = tail_ring_left + ring_metal
    tail_well = (tail_ring_left - well, tail_well_bottom, -tail_ring_left + well, tail_ring_bottom + tail_ring_height + well)
    builder.shape("nwell", *tail_well)

    # Strap the drains over the lower half of the tail and the sources over the upper half
    cs_strap, vdd_strap = tail_straps(tail_mos, tail_y0)
    for x in vdd_stripes:
        stripe_vias(builder, x, vdd_strap)
    for x in cs_stripes:
        stripe_vias(builder, x, cs_strap)
    builder.wire((0, tail_y0 + tail_mos.bar_center), (0, vbp_y), vias=(False, True))
    exits["vbp"] = (vbp_y, 0, -1)

    # Drop cs to both pair rows and the middle tap bar in met3 columns, symmetric under a half turn
    columns = column_centers(x0)
    strap_half = max(max(columns) + COLUMN_WIDTH // 2, max(cs_stripes) + PITCHES.wire1 // 2)
    builder.shape("met2", -strap_half, cs_strap[0], strap_half, cs_strap[1])
    bar_metal(builder, x0)
    for x in columns:
        builder.shape("met3", x - COLUMN_WIDTH // 2, -ring_height // 2, x + COLUMN_WIDTH // 2, cs_strap[1])
        strap_via2(builder, x, cs_strap)
        for row in rows:
            for offset in (-VIA2_STEP // 2, VIA2_STEP // 2):
                builder.place("via_m2_m3", {}, x + offset, row["tracks"]["cs"], "R90")
        pad = VIA2_STEP // 2 + RULES.via2_size // 2 + RULES.met2_enclose_via2_end
        builder.shape("met2", x - pad, -PITCHES.wire2 // 2, x + pad, PITCHES.wire2 // 2)
        for offset in (-VIA2_STEP // 2, VIA2_STEP // 2):
            builder.place("via_m1_m2", {}, x + offset, 0, "R90")
            builder.place("via_m2_m3", {}, x + offset, 0, "R90")

    # Place the substrate ring around both wells
    outer_left = min(pair_well[0], tail_well[0]) - PITCHES.tap_space_well - tap
    outer_bottom = pair_well[1] - PITCHES.tap_space_well - tap
    outer_top = tail_well[3] + PITCHES.tap_space_well + tap
    builder.place(
        "ptap_ring",
        {"width": -2 * outer_left, "height": outer_top - outer_bottom, "bars": (ptap_bar + tap // 2 - outer_bottom,), "bar_metal": True},
        outer_left,
        outer_bottom,
    )

    # Draw the boundary and the ports
    margin = RULES.implant_enclose_diff
    edge = outer_left - margin
    builder.shape("boundary", edge, outer_bottom - margin, -edge, outer_top + margin)
    extension = tech.GRID_PARAMS["routing_12_basic"]["horizontal"]["extension"][0]
    pin_length = 2 * track
    for net, (y, x_inner, side) in exits.items():
        x_edge = edge if side < 0 else -edge
        builder.wire((x_edge - side * extension, y), (x_inner, y))
        x_pin = x_edge if side < 0 else x_edge - pin_length
        builder.port("met2", x_pin, y - half_track, x_pin + pin_length, y + half_track, net)
    builder.port("met1", outer_left + ring_metal - half_track, 0, outer_left + ring_metal + half_track, pin_length, "vss")

    # Feed vdd on the axis from the top edge in a met3 column, which alone ties the tail's ring
    top_edge = outer_top + margin
    half_feed = FEED_WIDTH // 2
    builder.shape("met2", tail_ring_x, vdd_strap[0], -tail_ring_x, vdd_strap[1])
    builder.shape("met3", -half_feed, vdd_strap[0], half_feed, top_edge)
    size, space = RULES.via2_size, RULES.via2_space
    for bottom in contact_row(vdd_strap[0], vdd_strap[1], size, space, RULES.met2_enclose_via2_end):
        for left in contact_row(-half_feed, half_feed, size, space, RULES.met3_enclose_via2):
            builder.place("via_m2_m3", {}, left + size // 2, bottom + size // 2)
    ring_top = tail_ring_bottom + tail_ring_height - tap // 2
    builder.via("met1", "met3", 0, ring_top - ring_top % tech.GRID)
    builder.port("met3", -half_feed, top_edge - pin_length, half_feed, top_edge, "vdd")
    return builder.design, (-2 * edge, outer_top - outer_bottom + 2 * margin)
