"""SKY130 technology for layout generation"""

from dataclasses import dataclass

import numpy as np

import laygo2.object.database
import laygo2.object.grid


# Database unit is 1 nm, so every coordinate below is an integer in nm.
DBU_UM = 0.001
GRID = 5

# GDS layer and datatype for each purpose
LAYERS = {
    "nwell": {"drawing": (64, 20), "label": (64, 5), "pin": (64, 16)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20), "label": (66, 5), "pin": (66, 16)},
    "licon": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "hvtp": {"drawing": (78, 44)},
    "lvtn": {"drawing": (125, 44)},
    "rpm": {"drawing": (86, 20)},
    "polyres": {"drawing": (66, 13)},
    "li": {"drawing": (67, 20), "label": (67, 5), "pin": (67, 16)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16)},
    "via3": {"drawing": (70, 44)},
    "met4": {"drawing": (71, 20), "label": (71, 5), "pin": (71, 16)},
    "boundary": {"drawing": (235, 4)},
}

METALS = ("li", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Rules:
    """Minimum dimensions in nm, named after the periphery rules"""

    nwell_width: int = 840  # nwell.1
    nwell_space: int = 1270  # nwell.2a
    nwell_enclose_pdiff: int = 180  # diff/tap.8
    nwell_enclose_ntap: int = 180  # diff/tap.10
    ptap_space_nwell: int = 130  # diff/tap.11
    diff_width: int = 150  # diff/tap.1
    difftap_space: int = 270  # diff/tap.3
    tap_enclose_licon: int = 120  # licon.7
    poly_width: int = 150  # poly.1a
    poly_space: int = 210  # poly.2
    poly_space_diff: int = 75  # poly.4
    diff_past_gate: int = 250  # poly.7
    poly_past_gate: int = 130  # poly.8
    implant_width: int = 380
    implant_space: int = 380
    implant_enclose_diff: int = 125  # nsd.5a, psd.5a
    licon_size: int = 170  # licon.1
    licon_space: int = 170  # licon.2
    diff_enclose_licon: int = 40  # licon.5a
    diff_enclose_licon_end: int = 60  # licon.5c
    poly_enclose_licon: int = 50  # licon.8
    poly_enclose_licon_end: int = 80  # licon.8a
    licon_space_gate: int = 55  # licon.11
    poly_licon_space_pdiff: int = 235  # licon.9
    npc_enclose_licon: int = 100
    npc_width: int = 270  # npc.1
    npc_space: int = 270  # npc.2
    li_width: int = 170  # li.1
    li_space: int = 170  # li.3
    li_enclose_licon_end: int = 80  # li.5
    li_area: int = 56100  # li.6, nm2
    mcon_size: int = 170  # ct.1
    mcon_space: int = 190  # ct.2
    met1_width: int = 140  # met1.1
    met1_space: int = 140  # met1.2
    met1_enclose_mcon: int = 30  # met1.4
    met1_enclose_mcon_end: int = 60  # met1.5
    met1_area: int = 83000  # met1.6, nm2
    via_size: int = 150  # via.1a
    via_space: int = 170  # via.2
    met1_enclose_via: int = 55  # via.4a
    met1_enclose_via_end: int = 85  # via.5a
    met2_width: int = 140  # met2.1
    met2_space: int = 140  # met2.2
    met2_enclose_via: int = 55  # met2.4
    met2_enclose_via_end: int = 85  # met2.5
    met2_area: int = 67600  # met2.6, nm2
    via2_size: int = 200  # via2.1a
    via2_space: int = 200  # via2.2
    met2_enclose_via2: int = 40  # via2.4
    met2_enclose_via2_end: int = 85  # via2.5
    met3_enclose_via2: int = 65  # met3.4
    met3_width: int = 300  # met3.1
    met3_space: int = 300  # met3.2
    met3_area: int = 240000  # met3.6, nm2
    via3_size: int = 200  # via3.1
    via3_space: int = 200  # via3.2
    met3_enclose_via3: int = 60  # via3.4
    met3_enclose_via3_end: int = 90  # via3.5
    met4_enclose_via3: int = 65  # met4.3
    met4_width: int = 300  # met4.1
    met4_space: int = 300  # met4.2
    met4_area: int = 240000  # met4.4a, nm2
    lvtn_enclose_gate: int = 180  # lvtn.4b
    lvtn_width: int = 380  # lvtn.1a
    lvtn_space: int = 380  # lvtn.2
    lvt_pfet_length: int = 350  # poly.1b
    res_width: int = 350  # poly.1a for the precision resistor
    res_length: int = 500  # least l of the kit generator
    res_space: int = 210  # poly.2 between precision resistors
    res_space_diff: int = 480  # poly.9
    res_head: int = 2160  # licon.1c + li.5, counted from the body as Magic reads it
    res_head_overlap: int = 80  # Magic grows a head this far back into POLYRES
    res_slot_width: int = 190  # licon.1b
    res_slot_length: int = 2000  # licon.1c
    res_slot_space: int = 520  # licon.2b is 350; the kit's generator keeps 520
    poly_enclose_res_slot: int = 80
    rpm_enclose_poly: int = 200  # rpm.3
    rpm_width: int = 1270  # rpm.1a
    rpm_space: int = 840  # rpm.2
    psdm_enclose_res: int = 110
    npc_enclose_res: int = 95


RULES = Rules()


def snap(value, grid=GRID):
    """Round a length in nm up to the manufacturing grid"""
    return int(-(-int(round(value)) // grid) * grid)


@dataclass(frozen=True)
class Pitches:
    """Layout dimensions derived from the rules, in nm"""

    contact_gap: int  # licon to gate edge inside a source or drain
    sd_width: int  # diffusion between two gates
    tap_width: int
    via_landing: int  # metal width that lands a via on both sides
    wire1: int
    wire2: int
    track2: int  # met2 track pitch
    tap_space_well: int  # tap ring to the edge of a well of other potential
    diff_space_tap: int  # transistor diffusion to a tap of the other implant


def derive(rules=RULES):
    """Compute the dimensions used by every template once"""
    contact_gap = snap(max(rules.licon_space_gate, 100))
    via_landing = snap(rules.via_size + 2 * max(rules.met1_enclose_via, rules.met2_enclose_via))
    wire2 = snap(max(via_landing, 300))
    # Implants of both kinds must clear each other, which sets the distance from a tap to other diffusion.
    implant_gap = rules.implant_space + 2 * rules.implant_enclose_diff
    return Pitches(
        contact_gap=contact_gap,
        sd_width=snap(rules.licon_size + 2 * contact_gap),
        tap_width=snap(rules.licon_size + 2 * rules.tap_enclose_licon),
        via_landing=via_landing,
        wire1=snap(max(via_landing, rules.mcon_size + 2 * rules.met1_enclose_mcon)),
        wire2=wire2,
        track2=snap(wire2 + 2 * rules.met2_space),
        tap_space_well=snap(max(rules.ptap_space_nwell, implant_gap - rules.nwell_enclose_ntap)),
        diff_space_tap=snap(max(rules.difftap_space, implant_gap)),
    )


PITCHES = derive()


def contact_count(length, size, space, margin):
    """Number of cuts of one size that fit in a length with a margin at each end"""
    room = length - 2 * margin
    if room < size:
        return 0
    return (room - size) // (size + space) + 1


def contact_row(start, stop, size, space, margin):
    """Lower edges of cuts centered in the span from start to stop"""
    count = contact_count(stop - start, size, space, margin)
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2
    first -= first % GRID
    return [first + index * (size + space) for index in range(count)]


# Grid definitions in laygo2's technology format
GRID_PARAMS = {
    "placement_basic": {
        "type": "placement",
        "vertical": {"scope": [0, GRID], "elements": [0]},
        "horizontal": {"scope": [0, GRID], "elements": [0]},
    },
    "routing_12_basic": {
        "type": "routing",
        "primary_grid": "horizontal",
        "vertical": {
            "scope": [0, GRID],
            "elements": [0],
            "width": [PITCHES.wire1],
            "extension": [RULES.met1_enclose_via_end + RULES.via_size // 2],
            "extension0": [RULES.met1_enclose_via_end + RULES.via_size // 2],
            "layer": [["met1", "drawing"]],
            "pin_layer": [["met1", "pin"]],
            "xcolor": [None],
        },
        "horizontal": {
            "scope": [0, GRID],
            "elements": [0],
            "width": [PITCHES.wire2],
            "extension": [RULES.met2_enclose_via_end + RULES.via_size // 2],
            "extension0": [RULES.met2_enclose_via_end + RULES.via_size // 2],
            "layer": [["met2", "drawing"]],
            "pin_layer": [["met2", "pin"]],
            "ycolor": [None],
        },
        "via": {"map": [["via_m1_m2"]]},
    },
}


def load_grids(templates):
    """Build laygo2 grids, taking vias from a template library"""
    library = laygo2.object.database.GridLibrary(name="sky130_grids")
    for name, params in GRID_PARAMS.items():
        vertical = laygo2.object.grid.OneDimGrid(
            name=name + "_v", scope=params["vertical"]["scope"], elements=params["vertical"]["elements"]
        )
        horizontal = laygo2.object.grid.OneDimGrid(
            name=name + "_h", scope=params["horizontal"]["scope"], elements=params["horizontal"]["elements"]
        )
        if params["type"] == "placement":
            library.append(laygo2.object.grid.PlacementGrid(name=name, vgrid=vertical, hgrid=horizontal))
            continue

        def mapping(key, direction, dtype=int):
            return laygo2.object.grid.CircularMapping(elements=params[direction][key], dtype=dtype)

        vias = [[templates[cell] for cell in row] for row in params["via"]["map"]]
        library.append(
            laygo2.object.grid.RoutingGrid(
                name=name,
                vgrid=vertical,
                hgrid=horizontal,
                vwidth=mapping("width", "vertical"),
                hwidth=mapping("width", "horizontal"),
                vextension=mapping("extension", "vertical"),
                hextension=mapping("extension", "horizontal"),
                vextension0=mapping("extension0", "vertical"),
                hextension0=mapping("extension0", "horizontal"),
                vlayer=mapping("layer", "vertical", object),
                hlayer=mapping("layer", "horizontal", object),
                pin_vlayer=mapping("pin_layer", "vertical", object),
                pin_hlayer=mapping("pin_layer", "horizontal", object),
                xcolor=mapping("xcolor", "vertical", object),
                ycolor=mapping("ycolor", "horizontal", object),
                viamap=laygo2.object.grid.CircularMappingArray(elements=vias, dtype=object),
                primary_grid=params["primary_grid"],
            )
        )
    return library


def to_grid(xy):
    """Convert nm coordinates to indices on the basic grids"""
    return (np.asarray(xy) // GRID).astype(int)
