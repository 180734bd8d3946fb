"""Input pair and tail of the OTA"""

import numpy as np

import laygo2.object.database
import laygo2.object.physical

from reiterativesizer import tech
from reiterativesizer.layout.sizes import DesignError
from reiterativesizer.layout.templates import MosGeometry, load_templates, pin, rect
from reiterativesizer.tech import PITCHES, RULES

CELL = "ota_input"
PORTS = ("inp", "inn", "fp", "fn", "vbp", "vdd", "vss")
DRAIN = {"A": "fn", "B": "fp"}
GATE = {"A": "inp", "B": "inn"}


class Builder:
    """Places templates and routes on the project's grids"""

    def __init__(self):
        self.templates = load_templates()
        self.grids = tech.load_grids(self.templates)
        self.place_grid = self.grids["placement_basic"]
        self.route_grid = self.grids["routing_12_basic"]
        self.design = laygo2.object.database.Design(name=CELL, libname="reiterativesizer")
        self.count = 0

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, template, params, x, y, transform="R0"):
        if x % tech.GRID or y % tech.GRID:
            raise ValueError(f"{template} placed off grid at ({x}, {y})")
        instance = self.templates[template].generate(name=self.name("I"), params=params, transform=transform)
        self.design.place(instance, self.place_grid, tech.to_grid([x, y]))
        return instance

    def wire(self, start, stop, vias=(False, False)):
        """Straight met1 (vertical) or met2 (horizontal) wire with optional vias at its ends"""
        points = [tech.to_grid(start), tech.to_grid(stop)]
        direction = "vertical" if start[0] == stop[0] else "horizontal"
        self.design.route(grid=self.route_grid, mn=points, direction=direction, via_tag=list(vias))

    def via(self, x, y):
        self.design.via(grid=self.route_grid, mn=tech.to_grid([x, y]))

    def shape(self, layer, x0, y0, x1, y1):
        self.design.append(rect(layer, x0, y0, x1, y1))

    def port(self, layer, x0, y0, x1, y1, netname):
        self.design.append(pin(layer, x0, y0, x1, y1, netname))


def track_offsets(width, count, where):
    """Centers of met2 tracks spread evenly over a diffusion of the given width"""
    offsets = [tech.snap(width * (index + 1) / (count + 1)) for index in range(count)]
    if width // (count + 1) < PITCHES.track2:
        raise DesignError(f"{where} finger width {width / 1000} um is too small for {count} met2 tracks")
    return offsets


def mos_row(builder, kind, geometry, pattern, unit, x0, y0, transform, tie):
    """Dummy, units in the given letter order, dummy; returns stripe and gate-bar positions"""
    params = {"w": geometry.w, "l": geometry.l}
    sign = 1 if transform == "R0" else -1
    builder.place(kind, dict(params, nf=1, tie="left"), x0, y0, transform)
    stripes = {0: tie, len(pattern) * unit + 2: tie}
    bars = []
    for position, letter in enumerate(pattern):
        start = 1 + position * unit
        builder.place(kind, dict(params, nf=unit), x0 + start * geometry.pitch, y0, transform)
        for offset in range(unit + 1):
            stripes[start + offset] = letter if offset % 2 else tie
        center = x0 + (start + unit // 2) * geometry.pitch
        bars.append((letter, center, y0 + sign * geometry.bar_center))
    end = 1 + len(pattern) * unit
    builder.place(kind, dict(params, nf=1, tie="right"), x0 + end * geometry.pitch, y0, transform)
    return {x0 + index * geometry.pitch: net for index, net in stripes.items()}, bars


def build_design(pair, tail):
    """laygo2 design of ota_input for the given input pair and tail devices"""
    builder = Builder()
    tap = PITCHES.tap_width
    gap = PITCHES.diff_space_tap
    track = PITCHES.track2
    half_wire = PITCHES.wire1 // 2
    ring_metal = tap // 2

    # Pair rows: ABBA above BAAB, mirrored about the middle tap bar at y = 0
    unit = pair.nf // 4
    mos = MosGeometry(pair.w, pair.l, unit)
    stripes_count = 4 * unit + 2
    x0 = -(stripes_count * mos.pitch) // 2
    row_bottom = tap // 2 + gap
    offsets = track_offsets(mos.w, 3, "[device.input]")
    rows = []
    for pattern, transform, y0 in (("ABBA", "R0", row_bottom), ("BAAB", "MX", -row_bottom)):
        stripes, bars = mos_row(builder, pair.kind, mos, pattern, unit, x0, y0, transform, "cs")
        sign = 1 if transform == "R0" else -1
        tracks = {
            "cs": y0 + sign * offsets[0],
            DRAIN[pattern[0]]: y0 + sign * offsets[1],
            DRAIN[pattern[1]]: y0 + sign * offsets[2],
        }
        gate_inner = y0 + sign * (mos.top + track)
        gate_outer = gate_inner + sign * track
        rows.append({"pattern": pattern, "stripes": stripes, "bars": bars, "tracks": tracks, "inner": gate_inner, "outer": gate_outer, "sign": sign})
    top_row, bottom_row = rows

    # Connectors beside the array: drains nearer, gates outside
    diff_left = x0 - mos.sd // 2
    drain_x = x0 - half_wire - 400 - half_wire
    gate_x = drain_x - PITCHES.wire1 - 400
    ring_inner = min(diff_left - gap, gate_x - half_wire - RULES.met1_space - 400 + 55)
    ring_inner -= ring_inner % tech.GRID
    ring_left = ring_inner - tap
    ring_top_inner = top_row["outer"] + track
    ring_height = 2 * (ring_top_inner + tap)
    ring_width = -2 * ring_left
    builder.place("ntap_ring", {"width": ring_width, "height": ring_height, "bars": (ring_height // 2,)}, ring_left, -ring_height // 2)
    ring_x = ring_left + ring_metal
    pair_well = (ring_left - RULES.nwell_enclose_ntap, -ring_height // 2 - RULES.nwell_enclose_ntap, -ring_left + RULES.nwell_enclose_ntap, ring_height // 2 + RULES.nwell_enclose_ntap)
    builder.shape("nwell", *pair_well)

    # Source and drain tracks
    stripe_span = (x0, x0 + stripes_count * mos.pitch)
    ends = {}
    for row in rows:
        for net, y in row["tracks"].items():
            xs = [x for x, letter in row["stripes"].items() if DRAIN.get(letter, letter) == net]
            for x in xs:
                builder.via(x, y)
            if net == "cs":
                builder.wire((-ring_x, y), (ring_x, y), vias=(True, True))
            else:
                ends[(row["pattern"], net)] = (min(xs), max(xs), y)

    # Drain connectors, fn on the left and fp on the right, each leaving from one row
    left_edge_fn, _, fn_top = ends[("ABBA", "fn")]
    _, right_fn_top, _ = ends[("ABBA", "fn")]
    _, right_fn_bottom, fn_bottom = ends[("BAAB", "fn")]
    builder.wire((drain_x, fn_bottom), (drain_x, fn_top), vias=(True, True))
    builder.wire((drain_x, fn_bottom), (right_fn_bottom, fn_bottom))
    left_fp_top, _, fp_top = ends[("ABBA", "fp")]
    left_fp_bottom, right_edge_fp, fp_bottom = ends[("BAAB", "fp")]
    builder.wire((-drain_x, fp_bottom), (-drain_x, fp_top), vias=(True, True))
    builder.wire((left_fp_top, fp_top), (-drain_x, fp_top))
    exits = {"fn": (fn_top, right_fn_top, -1), "fp": (fp_bottom, left_fp_bottom, 1)}

    # Gate tracks and connectors, inp on the left and inn on the right
    gate_tracks = {}
    for row in rows:
        for letter, x, y in row["bars"]:
            net = GATE[letter]
            outer = row["pattern"].index(letter) == 0
            track_y = row["outer"] if outer else row["inner"]
            builder.wire((x, y), (x, track_y), vias=(False, True))
            gate_tracks.setdefault((net, track_y), []).append(x)
    inp_tracks = sorted(y for net, y in gate_tracks if net == "inp")
    inn_tracks = sorted(y for net, y in gate_tracks if net == "inn")
    builder.wire((gate_x, inp_tracks[0]), (gate_x, inp_tracks[1]), vias=(True, True))
    builder.wire((-gate_x, inn_tracks[0]), (-gate_x, inn_tracks[1]), vias=(True, True))
    for (net, y), xs in gate_tracks.items():
        if net == "inp":
            builder.wire((gate_x, y), (max(xs), y))
        else:
            builder.wire((min(xs), y), (-gate_x, y))
    exits["inp"] = (top_row["outer"], max(gate_tracks[("inp", top_row["outer"])]), -1)
    exits["inn"] = (bottom_row["outer"], min(gate_tracks[("inn", bottom_row["outer"])]), 1)

    # Tail row above the pair in its own well
    tail_mos = MosGeometry(tail.w, tail.l, tail.nf)
    tail_count = tail.nf + 2
    tail_x0 = -(tail_count * tail_mos.pitch) // 2
    pair_top = ring_height // 2
    ptap_bar = pair_well[3] + PITCHES.tap_space_well
    tail_well_bottom = ptap_bar + tap + PITCHES.tap_space_well
    tail_ring_bottom = tail_well_bottom + RULES.nwell_enclose_ntap
    tail_y0 = tail_ring_bottom + tap + gap
    builder.place(tail.kind, {"w": tail_mos.w, "l": tail_mos.l, "nf": 1, "tie": "left"}, tail_x0, tail_y0)
    builder.place(tail.kind, {"w": tail_mos.w, "l": tail_mos.l, "nf": tail.nf}, tail_x0 + tail_mos.pitch, tail_y0)
    builder.place(tail.kind, {"w": tail_mos.w, "l": tail_mos.l, "nf": 1, "tie": "right"}, tail_x0 + (tail.nf + 1) * tail_mos.pitch, tail_y0)
    tail_offsets = track_offsets(tail_mos.w, 2, "[device.tail]")
    tail_cs, tail_vdd = (tail_y0 + offset for offset in tail_offsets)
    tail_stripes = [tail_x0 + index * tail_mos.pitch for index in range(tail_count + 1)]
    vdd_stripes = tail_stripes[:2] + tail_stripes[1:-1:2] + tail_stripes[-1:]
    cs_stripes = tail_stripes[2:-1:2]

    tail_diff_left = tail_x0 - tail_mos.sd // 2
    vbp_y = tail_y0 + tail_mos.top + track
    tail_ring_inner = min(tail_diff_left - gap, ring_inner)
    tail_ring_left = tail_ring_inner - tap
    tail_ring_top = vbp_y + track + tap
    tail_ring_height = tail_ring_top - tail_ring_bottom
    builder.place("ntap_ring", {"width": -2 * tail_ring_left, "height": tail_ring_height}, tail_ring_left, tail_ring_bottom)
    tail_ring_x = tail_ring_left + ring_metal
    tail_well = (tail_ring_left - RULES.nwell_enclose_ntap, tail_well_bottom, -tail_ring_left + RULES.nwell_enclose_ntap, tail_ring_top + RULES.nwell_enclose_ntap)
    builder.shape("nwell", *tail_well)

    # Tail tracks, gate and the drops of cs onto the pair ring
    for x in sorted(set(vdd_stripes)):
        builder.via(x, tail_vdd)
    builder.wire((-tail_ring_x, tail_vdd), (tail_ring_x, tail_vdd), vias=(True, True))
    for x in cs_stripes:
        builder.via(x, tail_cs)
    builder.wire((min(cs_stripes), tail_cs), (max(cs_stripes), tail_cs))
    builder.wire((0, tail_y0 + tail_mos.bar_center), (0, vbp_y), vias=(False, True))
    pair_ring_top = pair_top - ring_metal
    # Drop cs in met2, since the tail ring and the substrate bar below carry met1.
    # A rotated copy of each landing on the lower ring side keeps inp and inn loaded alike.
    half = PITCHES.wire2 // 2
    for x in (cs_stripes[0], cs_stripes[-1]):
        builder.via(x, pair_ring_top)
        builder.shape("met2", x - half, pair_ring_top - half, x + half, tail_cs)
        builder.via(-x, -pair_ring_top)
        builder.shape("met2", -x - half, -(ptap_bar + tap), -x + half, -pair_ring_top + half)
    exits["vbp"] = (vbp_y, 0, -1)

    # Substrate ring around both wells with a bar between them
    well_left = min(pair_well[0], tail_well[0])
    outer_left = well_left - PITCHES.tap_space_well - tap
    outer_bottom = pair_well[1] - PITCHES.tap_space_well - tap
    outer_top = tail_well[3] + PITCHES.tap_space_well + tap
    outer_height = outer_top - outer_bottom
    builder.place(
        "ptap_ring",
        {"width": -2 * outer_left, "height": outer_height, "bars": (ptap_bar + tap // 2 - outer_bottom,), "bar_metal": True},
        outer_left,
        outer_bottom,
    )

    # Boundary and ports
    margin = RULES.implant_enclose_diff
    edge = outer_left - margin
    builder.shape("boundary", edge, outer_bottom - margin, -edge, outer_top + margin)
    pin_length = 2 * track
    extension = tech.GRID_PARAMS["routing_12_basic"]["horizontal"]["extension"][0]
    for net, (y, x_inner, side) in exits.items():
        x_edge = edge if side < 0 else -edge
        builder.wire((x_edge - side * extension, y), (x_inner, y))
        x_pin = x_edge if side < 0 else x_edge - pin_length
        builder.port("met2", x_pin, y - PITCHES.wire2 // 2, x_pin + pin_length, y + PITCHES.wire2 // 2, net)
    builder.port("met1", outer_left + ring_metal - half, 0, outer_left + ring_metal + half, pin_length, "vss")
    tail_mid = tail_ring_bottom + tail_ring_height // 2
    builder.port("met1", tail_ring_x - half, tail_mid, tail_ring_x + half, tail_mid + pin_length, "vdd")
    return builder.design, (-2 * edge, outer_top - outer_bottom + 2 * margin)
