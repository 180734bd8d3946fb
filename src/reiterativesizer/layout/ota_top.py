"""Top sources, their resistors and the pfet cascodes"""

from reiterativesizer.design import load
from reiterativesizer.layout import arrays
from reiterativesizer.layout.arrays import COLUMN_PITCH, COLUMN_WIDTH, Builder, Group
from reiterativesizer.layout.sizes import DesignError, read_device, read_resistor
from reiterativesizer.layout.templates import res_geometry
from reiterativesizer.tech import GRID, PITCHES, RULES, snap

CELL = "ota_top"
PORTS = ("qp", "qn", "outp", "outn", "bp_p", "bp_n", "vbpt", "vdd", "vss")

# met3 columns by net: slot of side p's column, right of the axis (side n mirrors it), or 0 on the axis; the
# outputs' columns stand over those of ota_fold and also run down to the bottom edge, where ota_core joins them
COLUMNS = {"vbpt": 0, "qp": 1, "bp_p": 2, "outp": 3, "stp": 5}
DOWN = ("outp", "outn")
SIDE_N = {"qp": "qn", "outp": "outn", "bp_p": "bp_n", "stp": "stn"}

# Height of the supply strap under the resistors' near heads, and room between the resistors and the well
STRAP_HEIGHT = 1800
WELL_CLEARANCE = 2000


def read_design(path):
    """Groups and resistors of ota_top, checked against what the generator can draw"""
    elements = load(path)["elements"]
    top, pcas = read_device(elements, "top"), read_device(elements, "pcas")
    top_res = read_resistor(elements, "top_res")
    if top.kind not in ("pfet", "pfet_lvt") or pcas.kind not in ("pfet", "pfet_lvt"):
        raise DesignError("[device.top] and [device.pcas] must be pfets in ota_top")
    groups = {
        "top": Group("[device.top]", top.kind, top.w, top.l, top.nf, {"p": "stp", "n": "stn"}, {"p": "qp", "n": "qn"},
                     {"p": "vbpt", "n": "vbpt"}),
        "pcas": Group("[device.pcas]", pcas.kind, pcas.w, pcas.l, pcas.nf, {"p": "qp", "n": "qn"},
                      {"p": "outp", "n": "outn"}, {"p": "bp_p", "n": "bp_n"}),
    }
    for group in groups.values():
        arrays.split_rows(group)
    arrays.check_resistors("[resistor.top_res]", top_res.units, res_geometry(top_res.w, top_res.l)["pitch"])
    return groups, top_res


def build_design(groups, top_res):
    """Draw ota_top; returns the laygo2 design and the cell size in nm"""
    builder = Builder(CELL)
    tap = PITCHES.tap_width
    columns = arrays.column_x(COLUMNS, SIDE_N)
    top, pcas = groups["top"], groups["pcas"]

    # Place the resistor array on the substrate, the two sides interleaved and mirrored
    order = arrays.resistor_order([("main", top_res.units)])
    nets = {("main", "p"): "stp", ("main", "n"): "stn"}
    geometry = res_geometry(top_res.w, top_res.l)
    ring_bottom = 0
    body_y = snap(ring_bottom + tap + geometry["tap_space"] - geometry["pads"]["end0"][1] + 2 * PITCHES.track2)
    array = arrays.draw_resistors(builder, order, nets, top_res.w, top_res.l, body_y)
    reach = {net: xs[0] for net, xs in columns.items() if net in ("stp", "stn")}
    lines_top = arrays.resistor_lines(builder, array, ["stp", "stn"], reach)
    strap = arrays.supply_strap(builder, array, STRAP_HEIGHT)

    # Stack the top source rows and the cascode rows above them in the well
    well_bottom = snap(lines_top + WELL_CLEARANCE)
    nring_bottom = well_bottom + RULES.nwell_enclose_ntap
    stack = [(top, index) for index in range(top.rows)] + [(pcas, index) for index in range(pcas.rows)]
    rows, bars, y = arrays.stack_rows(builder, stack, snap(nring_bottom + tap + PITCHES.diff_space_tap))
    bars = [nring_bottom + tap // 2] + bars
    nring_top = y

    # Place the n-tap ring on vdd in its well, with bars between the rows
    widest = max(max(-row.left, row.right) for _, row, _, _ in rows)
    half_width = max(widest, max(abs(x) for xs in columns.values() for x in xs) + COLUMN_WIDTH)
    nring_half = snap(half_width + PITCHES.diff_space_tap + tap)
    nring_height = nring_top + tap - nring_bottom
    builder.place("ntap_ring", {"width": 2 * nring_half, "height": nring_height,
                                "bars": tuple(center - nring_bottom for center in bars[1:-1]), "bar_metal": False},
                  -nring_half, nring_bottom)
    well = RULES.nwell_enclose_ntap
    builder.shape("nwell", -nring_half - well, well_bottom, nring_half + well, nring_top + tap + well)
    ring_x = nring_half - tap // 2

    # Route the rows and tie their dummies to the n-tap ring
    arrays.route_rows(builder, rows, ring_x)

    # Place the p-tap ring around the well and the resistors
    ring_half = snap(max(nring_half + well + PITCHES.tap_space_well, -array.left + geometry["tap_space"]) + tap)
    ring_top = snap(nring_top + tap + well + PITCHES.tap_space_well)
    ring_height = ring_top + tap - ring_bottom
    builder.place("ptap_ring", {"width": 2 * ring_half, "height": ring_height}, -ring_half, ring_bottom)

    # Run the met3 columns
    margin = RULES.implant_enclose_diff
    arrays.run_columns(builder, CELL, columns, rows, array, PORTS, ring_top + tap, DOWN, ring_bottom - margin)

    # Feed vdd at the pin on the axis under the resistors; the n-tap ring reaches it in met4 and meets the strap only there
    pin_y = snap(ring_bottom + tap + PITCHES.track2)
    feed = 2 * PITCHES.track2
    builder.shape("met2", -feed, pin_y - PITCHES.wire2 // 2, feed, strap[0] + PITCHES.wire2)
    builder.port("met2", -feed, pin_y - PITCHES.wire2 // 2, feed, pin_y + PITCHES.wire2 // 2, "vdd")
    ring_y = nring_bottom + tap // 2
    half = COLUMN_WIDTH // 2
    builder.shape("met4", -half, pin_y - half, half, ring_y + half)
    builder.via("met2", "met4", 0, pin_y)
    for x in (-COLUMN_PITCH // 2, 0, COLUMN_PITCH // 2):
        builder.via("met1", "met4", x, ring_y)
    builder.shape("met4", -COLUMN_PITCH // 2 - half, ring_y - half, COLUMN_PITCH // 2 + half, ring_y + half)

    # Label vss on the axis of the p-tap ring, which only ties the substrate under the resistors
    ring_center = ring_bottom + tap // 2
    builder.port("met1", -feed, ring_center - PITCHES.wire2 // 2, feed, ring_center + PITCHES.wire2 // 2, "vss")

    # Draw the boundary
    builder.shape("boundary", -ring_half - margin, ring_bottom - margin, ring_half + margin, ring_top + tap + margin)
    return builder.design, (2 * (ring_half + margin), ring_height + 2 * margin)
