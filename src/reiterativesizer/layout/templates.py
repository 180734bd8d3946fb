"""Transistor, resistor, tap and via templates"""

import numpy as np

import laygo2.object.database
import laygo2.object.physical
import laygo2.object.template

from reiterativesizer.tech import GRID, METALS, PITCHES, RULES, contact_row, snap

IMPLANT = {"pfet": "psdm", "pfet_lvt": "psdm", "nfet": "nsdm", "ntap": "nsdm", "ptap": "psdm"}
TIES = (None, "left", "right", "both")

# Resistor array pitch for the 1p41 width; implants of neighbours overlap at this pitch
RES_WIDTH = 1410
RES_GAP = RULES.res_space
RES_PITCH = RES_WIDTH + RES_GAP

# Vias between neighbouring metals, by lower metal
VIAS = {"met1": "via_m1_m2", "met2": "via_m2_m3", "met3": "via_m3_m4"}


def rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return laygo2.object.physical.Rect(
        xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, purpose]
    )


def pin(layer, x0, y0, x1, y1, netname):
    return laygo2.object.physical.Pin(
        xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
        layer=[layer, "drawing"],
        netname=netname,
    )


def virtual(name, cellname, elements, pins, transform, size):
    native = {f"{cellname}_{index}": element for index, element in enumerate(elements)}
    native.update(pins)
    return laygo2.object.physical.VirtualInstance(
        name=name,
        xy=np.array([0, 0]),
        libname="reiterativesizer",
        cellname=cellname,
        native_elements=native,
        transform=transform,
        unit_size=np.asarray(size),
        pins=pins,
    )


def length_nm(value, name, least):
    """A length in nm on the grid and at least least, else ValueError"""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer, float)) or value != value:
        raise ValueError(f"{name} = {value!r} is not a length in nm")
    if value < least:
        raise ValueError(f"{name} = {value} nm is under the least {least} nm")
    if value != int(value) or int(value) % GRID:
        raise ValueError(f"{name} = {value} nm is off the {GRID} nm grid")
    return int(value)


def contact_column(x_center, y0, y1, size, space, margin):
    """Square cuts in a column centered on x_center"""
    return [(x_center - size // 2, bottom, x_center + size // 2, bottom + size) for bottom in contact_row(y0, y1, size, space, margin)]


def contact_line(y_center, x0, x1, size, space, margin):
    """Square cuts in a row centered on y_center"""
    return [(left, y_center - size // 2, left + size, y_center + size // 2) for left in contact_row(x0, x1, size, space, margin)]


class MosGeometry:
    """Dimensions of a transistor row with vertical fingers and its gate bar on top

    Stripe i (source or drain) is centered on x = i * pitch, so rows of
    fingers abut by sharing their end stripes. The diffusion spans y = 0 to w.
    """

    def __init__(self, w, l, nf):
        self.w = length_nm(w, "w", 2 * (RULES.li_enclose_licon_end + 20) + RULES.licon_size)
        self.l = length_nm(l, "l", RULES.poly_width)
        if isinstance(nf, bool) or not isinstance(nf, (int, np.integer)) or nf < 1:
            raise ValueError(f"nf = {nf!r} must be a whole number of fingers, at least 1")
        self.nf = int(nf)
        self.sd = PITCHES.sd_width
        self.pitch = self.l + self.sd
        half_wire = PITCHES.wire1 // 2

        # Stack the source and drain contacts
        self.inset = RULES.li_enclose_licon_end + 20
        self.sd_licon = contact_row(0, self.w, RULES.licon_size, RULES.licon_space, self.inset)
        li_bottom = self.sd_licon[0] - RULES.li_enclose_licon_end
        li_top = self.sd_licon[-1] + RULES.licon_size + RULES.li_enclose_licon_end
        self.sd_li = (li_bottom, li_top)
        self.sd_mcon = contact_row(li_bottom, li_top, RULES.mcon_size, RULES.mcon_space, 0)
        self.sd_met1 = (
            self.sd_mcon[0] - RULES.met1_enclose_mcon_end,
            self.sd_mcon[-1] + RULES.mcon_size + RULES.met1_enclose_mcon_end,
        )

        # Stack the gate bar above the diffusion
        bar_enclose = RULES.poly_enclose_licon_end + 20
        licon_gap = max(RULES.poly_licon_space_pdiff, self.sd_met1[1] - self.w + RULES.met1_space + half_wire - RULES.licon_size // 2)
        self.bar_licon = snap(self.w + licon_gap)
        self.bar_poly = (self.bar_licon - bar_enclose, self.bar_licon + RULES.licon_size + bar_enclose)
        center = self.bar_licon + RULES.licon_size // 2
        self.bar_center = center
        self.bar_li = (self.bar_licon - 20, self.bar_licon + RULES.licon_size + 20)
        self.bar_met1 = (center - half_wire, center + half_wire)
        self.top = max(self.bar_poly[1], self.bar_met1[1])
        self.bottom = -RULES.poly_past_gate

    def stripe_x(self, index):
        return index * self.pitch

    def gate_x(self, index):
        left = index * self.pitch + self.sd // 2
        return left, left + self.l

    def gate_center(self, index):
        left, _ = self.gate_x(index)
        return left + self.l // 2 - (self.l // 2) % GRID


def mos_elements(kind, w, l, nf, tie=None):
    """Shapes and pins of a transistor row

    tie = "left" or "right" shorts the gate to that end stripe, and "both"
    joins the gate and every stripe, for a dummy whose terminals are one net.
    """
    if kind not in ("nfet", "pfet", "pfet_lvt"):
        raise ValueError(f"unknown transistor kind {kind!r}")
    if tie not in TIES:
        raise ValueError(f"tie = {tie!r} is none of {TIES}")
    geometry = MosGeometry(w, l, nf)
    if kind == "pfet_lvt" and geometry.l < RULES.lvt_pfet_length:
        raise ValueError(f"l = {geometry.l} nm is under the least {RULES.lvt_pfet_length} nm of an LVT pfet")
    sd, pitch = geometry.sd, geometry.pitch
    elements = []
    pins = {}

    # Draw the diffusion and implant
    x_left, x_right = -sd // 2, nf * pitch + sd // 2
    elements.append(rect("diff", x_left, 0, x_right, geometry.w))
    grow = RULES.implant_enclose_diff
    elements.append(rect(IMPLANT[kind], x_left - grow, -grow, x_right + grow, geometry.w + grow))

    # Cover the gates with LVTN out to the diffusion ends, so that abutted rows merge it
    if kind == "pfet_lvt":
        lvtn = RULES.lvtn_enclose_gate
        elements.append(rect("lvtn", x_left, -lvtn, x_right, geometry.w + lvtn))

    # Draw the source and drain stripes
    half_wire = PITCHES.wire1 // 2
    for index in range(nf + 1):
        x = geometry.stripe_x(index)
        for cut in contact_column(x, 0, geometry.w, RULES.licon_size, RULES.licon_space, geometry.inset):
            elements.append(rect("licon", *cut))
        elements.append(rect("li", x - RULES.li_width // 2, geometry.sd_li[0], x + RULES.li_width // 2, geometry.sd_li[1]))
        for bottom in geometry.sd_mcon:
            elements.append(rect("mcon", x - RULES.mcon_size // 2, bottom, x + RULES.mcon_size // 2, bottom + RULES.mcon_size))
        elements.append(rect("met1", x - half_wire, geometry.sd_met1[0], x + half_wire, geometry.sd_met1[1]))
        pins[f"sd{index}"] = pin("met1", x - half_wire, geometry.sd_met1[0], x + half_wire, geometry.sd_met1[1], f"sd{index}")

    # Draw the gate fingers
    for index in range(nf):
        left, right = geometry.gate_x(index)
        elements.append(rect("poly", left, geometry.bottom, right, geometry.bar_poly[1]))

    # Draw the gate bar with its contacts
    first_left, _ = geometry.gate_x(0)
    _, last_right = geometry.gate_x(nf - 1)
    licon_x = [geometry.gate_center(index) for index in range(nf)]
    half_cut = RULES.licon_size // 2
    overhang = max(0, RULES.poly_enclose_licon - (geometry.l - RULES.licon_size) // 2)
    elements.append(rect("poly", first_left - overhang, geometry.bar_poly[0], last_right + overhang, geometry.bar_poly[1]))
    for x in licon_x:
        elements.append(rect("licon", x - half_cut, geometry.bar_licon, x + half_cut, geometry.bar_licon + RULES.licon_size))
        elements.append(rect("mcon", x - half_cut, geometry.bar_licon, x + half_cut, geometry.bar_licon + RULES.mcon_size))

    # Run the nitride cut from end stripe to end stripe so that abutted rows merge it.
    npc = RULES.npc_enclose_licon
    npc_left = min(geometry.stripe_x(0), licon_x[0] - half_cut - npc)
    npc_right = max(geometry.stripe_x(nf), licon_x[-1] + half_cut + npc)
    elements.append(rect("npc", npc_left, geometry.bar_licon - npc, npc_right, geometry.bar_licon + RULES.licon_size + npc))
    li_end = RULES.li_enclose_licon_end
    elements.append(rect("li", licon_x[0] - half_cut - li_end, geometry.bar_li[0], licon_x[-1] + half_cut + li_end, geometry.bar_li[1]))
    met1_end = RULES.met1_enclose_mcon_end
    bar_left = licon_x[0] - half_cut - met1_end
    bar_right = licon_x[-1] + half_cut + met1_end

    # Join every stripe and the gate of a dummy
    if tie == "both":
        elements += tie_both(geometry)

    # Tie a dummy gate to an end stripe
    if tie in ("left", "right"):
        x = geometry.stripe_x(0 if tie == "left" else nf)
        bar_left, bar_right = min(bar_left, x - half_wire), max(bar_right, x + half_wire)
        elements.append(rect("met1", x - half_wire, geometry.sd_met1[1] - half_wire, x + half_wire, geometry.bar_met1[1]))
    elements.append(rect("met1", bar_left, geometry.bar_met1[0], bar_right, geometry.bar_met1[1]))
    pins["gate"] = pin("met1", bar_left, geometry.bar_met1[0], bar_right, geometry.bar_met1[1], "gate")
    return geometry, elements, pins


def tie_both(geometry):
    """met1 that joins all stripes of a row below and its gate through the first channel

    The strap from the gate bar runs down the middle of the first gate rather
    than out to a stripe, to keep clear of the gate bar of an abutted row.
    A gate too short for a strap between two stripes gets its channel filled.
    """
    half_wire = PITCHES.wire1 // 2
    low, high = geometry.sd_met1
    center = geometry.gate_center(0)
    half_strap = RULES.met1_width // 2
    elements = [rect("met1", -half_wire, low, geometry.stripe_x(geometry.nf) + half_wire, min(high, low + PITCHES.wire1))]
    left_room = center - half_strap - half_wire
    right_room = geometry.stripe_x(1) - half_wire - center - half_strap
    if min(left_room, right_room) < RULES.met1_space:
        elements.append(rect("met1", -half_wire, low, geometry.stripe_x(1) + half_wire, high))
    elements.append(rect("met1", center - half_strap, low, center + half_strap, geometry.bar_met1[1]))
    return elements


def mos_template(kind):
    """laygo2 template of a transistor row; kind nfet, pfet or pfet_lvt; params: w, l, nf (nm, nm, count), tie"""

    def bbox(params):
        geometry = MosGeometry(params["w"], params["l"], params["nf"])
        return np.array([[0, geometry.bottom], [params["nf"] * geometry.pitch, geometry.top]])

    def pins(params):
        return mos_elements(kind, params["w"], params["l"], params["nf"], params.get("tie"))[2]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        geometry, elements, mos_pins = mos_elements(kind, params["w"], params["l"], params["nf"], params.get("tie"))
        size = [params["nf"] * geometry.pitch, geometry.top - geometry.bottom]
        return virtual(name, kind, elements, mos_pins, transform, size)

    return laygo2.object.template.UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


class ResGeometry:
    """Dimensions of a res_high_po with its body from y = 0 to l and x = 0 to w

    POLYRES covers exactly the body. Magic grows each head back over the body
    by res_head_overlap and adds as much to the length it extracts, so the
    extracted l equals the drawn body.
    """

    def __init__(self, w, l):
        self.w = length_nm(w, "w", RULES.res_width)
        self.l = length_nm(l, "l", RULES.res_length)
        self.head = RULES.res_head - RULES.res_head_overlap
        self.poly = (0, -self.head, self.w, self.l + self.head)

        # Place the contact slots from the body edge, where POLYRES ends
        margin = RULES.poly_enclose_res_slot
        self.slot_x = contact_row(0, self.w, RULES.res_slot_width, RULES.res_slot_space, margin)
        if not self.slot_x:
            raise ValueError(f"w = {self.w} nm has no room for a contact slot")
        length = RULES.res_slot_length
        self.slots = [(-length, 0), (self.l, self.l + length)]

        # Cover each head with li and a met1 pad
        overlap = RULES.res_head_overlap
        self.pads = [(0, -self.head, self.w, overlap), (0, self.l - overlap, self.w, self.l + self.head)]
        self.pad_size = (self.w, self.head + overlap)
        self.pad_y = [(bottom + top) // 2 for _, bottom, _, top in self.pads]

        # Grow implants past the poly by the kit's enclosure, and across by half the array gap
        half_gap = snap(RES_GAP / 2 + 1)
        self.implants = {
            "rpm": RULES.rpm_enclose_poly,
            "psdm": max(RULES.psdm_enclose_res, half_gap),
            "npc": max(RULES.npc_enclose_res, half_gap),
        }
        grow = max(self.implants.values())
        self.bbox = (-grow, self.poly[1] - grow, self.w + grow, self.poly[3] + grow)

        # Keep taps clear of the poly (poly.9) and the tap's implant clear of the resistor's
        implant_clear = self.implants["psdm"] + RULES.implant_space + RULES.implant_enclose_diff
        self.tap_space = snap(max(RULES.res_space_diff, implant_clear))


def res_geometry(w, l):
    """Head pads of a res_high_po: {"end0": (x, y), "end1": (x, y)} pad centres, pad (width, height), and the rest"""
    geometry = ResGeometry(w, l)
    x = geometry.w // 2 - (geometry.w // 2) % GRID
    return {
        "end0": (x, geometry.pad_y[0]),
        "end1": (x, geometry.pad_y[1]),
        "pad": geometry.pad_size,
        "pads": {"end0": geometry.pads[0], "end1": geometry.pads[1]},
        "bbox": geometry.bbox,
        "pitch": geometry.w + RES_GAP,
        "tap_space": geometry.tap_space,
        "geometry": geometry,
    }


def res_elements(w, l):
    """Shapes and pins of one res_high_po"""
    geometry = ResGeometry(w, l)
    elements = [rect("poly", *geometry.poly), rect("polyres", 0, 0, geometry.w, geometry.l)]

    # Draw the implants over body and heads
    x0, y0, x1, y1 = geometry.poly
    for layer, grow in geometry.implants.items():
        elements.append(rect(layer, x0 - grow, y0 - grow, x1 + grow, y1 + grow))

    # Draw the contact slots, li and the met1 pads
    pins = {}
    for name, (bottom, top), pad in zip(("end0", "end1"), geometry.slots, geometry.pads):
        for left in geometry.slot_x:
            elements.append(rect("licon", left, bottom, left + RULES.res_slot_width, top))
        elements.append(rect("li", *pad))
        pad_x0, pad_y0, pad_x1, pad_y1 = pad
        size, space, margin = RULES.mcon_size, RULES.mcon_space, RULES.met1_enclose_mcon_end
        for left in contact_row(pad_x0, pad_x1, size, space, margin):
            for low in contact_row(pad_y0, pad_y1, size, space, margin):
                elements.append(rect("mcon", left, low, left + size, low + size))
        elements.append(rect("met1", *pad))
        pins[name] = pin("met1", *pad, name)
    return geometry, elements, pins


def res_template(kind):
    """laygo2 template of a precision poly resistor; kind res_high_po; params: w, l (nm)"""
    if kind != "res_high_po":
        raise ValueError(f"unknown resistor kind {kind!r}")

    def bbox(params):
        x0, y0, x1, y1 = ResGeometry(params["w"], params["l"]).bbox
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        return res_elements(params["w"], params["l"])[2]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        geometry, elements, res_pins = res_elements(params["w"], params["l"])
        x0, y0, x1, y1 = geometry.bbox
        return virtual(name, kind, elements, res_pins, transform, [x1 - x0, y1 - y0])

    return laygo2.object.template.UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


def tap_strip(kind, x0, y0, x1, y1, metal=True, contacts=None):
    """Shapes of one straight tap strip; contacts limits the span that gets cuts"""
    # Draw the tap and implant
    elements = [rect("tap", x0, y0, x1, y1)]
    grow = RULES.implant_enclose_diff
    elements.append(rect(IMPLANT[kind], x0 - grow, y0 - grow, x1 + grow, y1 + grow))

    # Draw the contacts and li along the strip
    horizontal = (x1 - x0) >= (y1 - y0)
    start, stop = contacts if contacts is not None else ((x0, x1) if horizontal else (y0, y1))
    center = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
    half_width = ((y1 - y0) if horizontal else (x1 - x0)) // 2
    place = contact_line if horizontal else contact_column
    licons = place(center, start, stop, RULES.licon_size, RULES.licon_space, RULES.tap_enclose_licon)
    elements += [rect("licon", *cut) for cut in licons]
    li_side = half_width - 50
    span = (x0, x1) if horizontal else (y0, y1)
    if horizontal:
        elements.append(rect("li", span[0], center - li_side, span[1], center + li_side))
    else:
        elements.append(rect("li", center - li_side, span[0], center + li_side, span[1]))
    if not metal:
        return elements

    # Draw the met1 strap
    mcons = place(center, start, stop, RULES.mcon_size, RULES.mcon_space, RULES.tap_enclose_licon)
    elements += [rect("mcon", *cut) for cut in mcons]
    half_wire = PITCHES.wire2 // 2
    if horizontal:
        elements.append(rect("met1", span[0], center - half_wire, span[1], center + half_wire))
    else:
        elements.append(rect("met1", center - half_wire, span[0], center + half_wire, span[1]))
    return elements


def ring_elements(kind, width, height, bars=(), bar_metal=False):
    """Shapes of a tap ring with outer size width x height and optional horizontal bars at the given centers"""
    tap = PITCHES.tap_width
    corner = tap + RULES.tap_enclose_licon
    elements = []
    elements += tap_strip(kind, 0, 0, width, tap)
    elements += tap_strip(kind, 0, height - tap, width, height)
    elements += tap_strip(kind, 0, 0, tap, height, contacts=(corner, height - corner))
    elements += tap_strip(kind, width - tap, 0, width, height, contacts=(corner, height - corner))
    for center in bars:
        elements += tap_strip(kind, 0, center - tap // 2, width, center + tap // 2, metal=bar_metal, contacts=(corner, width - corner))
    half = tap // 2
    pins = {"ring": pin("met1", half - PITCHES.wire2 // 2, 0, half + PITCHES.wire2 // 2, height, "ring")}
    return elements, pins


def ring_template(kind):
    """laygo2 template of a tap guard ring; params: width, height (outer tap edges, nm), bars, bar_metal"""

    def bbox(params):
        return np.array([[0, 0], [params["width"], params["height"]]])

    def pins(params):
        return ring_elements(kind, params["width"], params["height"], params.get("bars", ()), params.get("bar_metal", False))[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, ring_pins = ring_elements(kind, params["width"], params["height"], params.get("bars", ()), params.get("bar_metal", False))
        return virtual(name, kind + "_ring", elements, ring_pins, transform, [params["width"], params["height"]])

    return laygo2.object.template.UserDefinedTemplate(name=kind + "_ring", bbox_func=bbox, pins_func=pins, generate_func=generate)


def via_elements(cut_layer, bottom, top, size, bottom_enclosure, top_enclosure):
    """Via with the wider enclosure of the bottom metal along y and of the top metal along x"""
    half = size // 2
    bottom_x, bottom_y = bottom_enclosure
    top_x, top_y = top_enclosure
    return [
        rect(cut_layer, -half, -half, half, half),
        rect(bottom, -half - bottom_x, -half - bottom_y, half + bottom_x, half + bottom_y),
        rect(top, -half - top_x, -half - top_y, half + top_x, half + top_y),
    ]


def via_template(cellname, elements):
    """laygo2 template of a via centered on its origin"""

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return virtual(name, cellname, elements, {}, transform, [0, 0])

    return laygo2.object.template.UserDefinedTemplate(
        name=cellname, bbox_func=lambda params: np.array([[0, 0], [0, 0]]), pins_func=lambda params: {}, generate_func=generate
    )


def via_stack(place, x, y, bottom, top, shape=None):
    """Place the vias from metal bottom up to metal top at (x, y) with place(template, params, x, y)

    With shape(layer, x0, y0, x1, y1), each metal between the two also gets a
    square pad of its least area, which the via pads alone do not reach.
    """
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"no via stack from {bottom!r} up to {top!r}")
    metals = METALS[METALS.index(bottom) : METALS.index(top) + 1]
    if any(metal not in VIAS for metal in metals[:-1]):
        raise ValueError(f"no via template from {metals[0]} up to {metals[1]}")
    placed = [place(VIAS[metal], {}, x, y) for metal in metals[:-1]]
    if shape is not None:
        for metal in metals[1:-1]:
            half = snap(getattr(RULES, f"{metal}_area") ** 0.5 / 2)
            shape(metal, x - half, y - half, x + half, y + half)
    return placed


def load_templates():
    """Template library of the project's own SKY130 primitives"""
    library = laygo2.object.database.TemplateLibrary(name="sky130_templates")
    library.append(mos_template("pfet"))
    library.append(mos_template("nfet"))
    library.append(mos_template("pfet_lvt"))
    library.append(res_template("res_high_po"))
    library.append(ring_template("ntap"))
    library.append(ring_template("ptap"))
    library.append(
        via_template(
            "via_m1_m2",
            via_elements(
                "via",
                "met1",
                "met2",
                RULES.via_size,
                (RULES.met1_enclose_via, RULES.met1_enclose_via_end),
                (RULES.met2_enclose_via_end, RULES.met2_enclose_via),
            ),
        )
    )
    library.append(
        via_template(
            "via_m2_m3",
            via_elements(
                "via2",
                "met2",
                "met3",
                RULES.via2_size,
                (RULES.met2_enclose_via2, RULES.met2_enclose_via2_end),
                (RULES.met3_enclose_via2 + 5, RULES.met3_enclose_via2 + 5),
            ),
        )
    )
    library.append(
        via_template(
            "via_m3_m4",
            via_elements(
                "via3",
                "met3",
                "met4",
                RULES.via3_size,
                (RULES.met3_enclose_via3, RULES.met3_enclose_via3_end),
                (RULES.met4_enclose_via3, RULES.met4_enclose_via3),
            ),
        )
    )
    return library
