"""Folding sources, their resistors and the nfet cascodes"""

from reiterativesizer.design import load
from reiterativesizer.layout import arrays
from reiterativesizer.layout.arrays import COLUMN_WIDTH, Builder, Group
from reiterativesizer.layout.sizes import DesignError, read_device, read_resistor
from reiterativesizer.layout.templates import res_geometry
from reiterativesizer.tech import GRID, PITCHES, RULES, snap

CELL = "ota_fold"
PORTS = ("fp", "fn", "outp", "outn", "bn_p", "bn_n", "vbnf", "cmc", "vss")

# met3 columns by net: slot of side p's column, right of the axis (side n mirrors it), or 0 on the axis
COLUMNS = {"vbnf": 0, "cmc": 1, "fp": 2, "outp": 3, "bn_p": 4, "sfp": 6, "scp": 7}
SIDE_N = {"cmc": "cmc", "fp": "fn", "outp": "outn", "bn_p": "bn_n", "sfp": "sfn", "scp": "scn"}

# Height of the supply strap under the resistors' near heads
STRAP_HEIGHT = 1800


def read_design(path):
    """Groups and resistors of ota_fold, checked against what the generator can draw"""
    elements = load(path)["elements"]
    fold, foldc, ncas = (read_device(elements, name) for name in ("fold", "foldc", "ncas"))
    fold_res, foldc_res = read_resistor(elements, "fold_res"), read_resistor(elements, "foldc_res")
    for device in (fold, foldc, ncas):
        if device.kind != "nfet":
            raise DesignError(f"[device.{device.name}] model must be nfet_01v8 in ota_fold")
    if (fold_res.w, fold_res.l) != (foldc_res.w, foldc_res.l):
        raise DesignError("[resistor.foldc_res] must have the model and l of [resistor.fold_res], to share its array")
    groups = {
        "fold": Group("[device.fold]", "nfet", fold.w, fold.l, fold.nf, {"p": "sfp", "n": "sfn"}, {"p": "fp", "n": "fn"},
                      {"p": "vbnf", "n": "vbnf"}),
        "foldc": Group("[device.foldc]", "nfet", foldc.w, foldc.l, foldc.nf, {"p": "scp", "n": "scn"},
                       {"p": "fp", "n": "fn"}, {"p": "cmc", "n": "cmc"}),
        "ncas": Group("[device.ncas]", "nfet", ncas.w, ncas.l, ncas.nf, {"p": "fp", "n": "fn"}, {"p": "outp", "n": "outn"},
                      {"p": "bn_p", "n": "bn_n"}),
    }
    if fold.l != foldc.l or fold.w != foldc.w:
        raise DesignError("[device.foldc] must have the w and l of [device.fold], to share its rows")
    for group in groups.values():
        arrays.split_rows(group)
    pitch = res_geometry(fold_res.w, fold_res.l)["pitch"]
    arrays.check_resistors("[resistor.fold_res] with [resistor.foldc_res]", fold_res.units + foldc_res.units, pitch)
    return groups, fold_res, foldc_res


def build_design(groups, fold_res, foldc_res):
    """Draw ota_fold; returns the laygo2 design and the cell size in nm"""
    builder = Builder(CELL)
    tap = PITCHES.tap_width
    columns = arrays.column_x(COLUMNS, SIDE_N)
    fold, foldc, ncas = groups["fold"], groups["foldc"], groups["ncas"]

    # Place the resistor array, the two sides interleaved and mirrored, cmc-steered units by the axis
    order = arrays.resistor_order([("main", fold_res.units), ("cmc", foldc_res.units)])
    nets = {("main", "p"): "sfp", ("main", "n"): "sfn", ("cmc", "p"): "scp", ("cmc", "n"): "scn"}
    geometry = res_geometry(fold_res.w, fold_res.l)
    ring_bottom = 0
    body_y = snap(ring_bottom + tap + geometry["tap_space"] - geometry["pads"]["end0"][1])
    body_y = max(body_y, snap(ring_bottom + tap + PITCHES.track2 - geometry["end0"][1] + STRAP_HEIGHT // 2))
    array = arrays.draw_resistors(builder, order, nets, fold_res.w, fold_res.l, body_y)
    reach = {net: xs[0] for net, xs in columns.items() if net in ("sfp", "sfn", "scp", "scn")}
    lines_top = arrays.resistor_lines(builder, array, ["scp", "scn", "sfp", "sfn"], reach)
    strap = arrays.supply_strap(builder, array, STRAP_HEIGHT)

    # Stack the folding rows, the cmc-steered rows in the middle, and the cascode row on top
    stack = []
    for index in range(fold.rows):
        stack.append((fold, index))
        if index == fold.rows // 2 - 1 or fold.rows == 1:
            stack += [(foldc, row) for row in range(foldc.rows)]
    stack += [(ncas, row) for row in range(ncas.rows)]
    first_bar = lines_top + PITCHES.track2
    rows, bars, y = arrays.stack_rows(builder, stack, snap(first_bar + tap // 2 + PITCHES.diff_space_tap))
    bars = [first_bar] + bars

    # Place the p-tap ring around everything, with bars between the rows
    widest = max(max(-row.left, row.right) for _, row, _, _ in rows)
    half_width = max(widest, -array.left, array.right, max(abs(x) for xs in columns.values() for x in xs) + COLUMN_WIDTH)
    ring_half = snap(half_width + PITCHES.diff_space_tap + tap)
    ring_top = y
    ring_height = ring_top + tap - ring_bottom
    builder.place("ptap_ring", {"width": 2 * ring_half, "height": ring_height,
                                "bars": tuple(center - ring_bottom for center in bars[:-1]), "bar_metal": False},
                  -ring_half, ring_bottom)
    ring_x = ring_half - tap // 2

    # Route the rows and run the met3 columns
    arrays.route_rows(builder, rows, ring_x)
    arrays.run_columns(builder, CELL, columns, rows, array, PORTS, ring_top + tap)

    # Feed vss from the ring's pin on the axis, where the strap meets the ring and nowhere else
    ring_center = ring_bottom + tap // 2
    feed = 2 * PITCHES.track2
    builder.shape("met2", -feed, ring_center - PITCHES.wire2 // 2, feed, strap[0] + PITCHES.wire2)
    for offset in range(-feed + 2 * PITCHES.track2 // 2, feed, PITCHES.track2):
        builder.place("via_m1_m2", {}, offset - offset % GRID, ring_center, "R90")
    builder.port("met2", -feed, ring_center - PITCHES.wire2 // 2, feed, ring_center + PITCHES.wire2 // 2, "vss")

    # Draw the boundary
    margin = RULES.implant_enclose_diff
    builder.shape("boundary", -ring_half - margin, ring_bottom - margin, ring_half + margin, ring_top + tap + margin)
    return builder.design, (2 * (ring_half + margin), ring_height + 2 * margin)
