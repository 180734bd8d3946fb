"""GDS export of laygo2 designs"""

from pathlib import Path

import gdstk
import numpy as np

import laygo2.object.physical as physical
import laygo2.util.transform as transform

from reiterativesizer.tech import DBU_UM, LAYERS


def layer_pair(layer):
    name, purpose = layer
    try:
        return LAYERS[name][purpose]
    except KeyError:
        raise ValueError(f"layer {name}/{purpose} has no GDS number") from None


def placed(xy, origin, orientation):
    """Rectangle corners after an instance's transform, sorted"""
    corners = origin + np.dot(np.asarray(xy), transform.Mt(orientation).T)
    return np.sort(corners, axis=0)


def shapes(obj, origin=np.array([0, 0]), orientation="R0"):
    """Yield (layer, purpose, corners) for every rectangle an object draws"""
    if isinstance(obj, physical.VirtualInstance):
        if obj.shape is not None and np.prod(obj.shape) != 1:
            raise ValueError(f"arrayed instance {obj.name} cannot be exported")
        for element in obj.native_elements.values():
            # Pins of a template repeat its drawn metal.
            if isinstance(element, physical.Pin):
                continue
            yield from shapes(element, obj.xy, obj.transform)
    elif isinstance(obj, physical.Rect):
        xy = np.sort(np.asarray(obj.xy), axis=0)
        xy = xy + np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]])
        yield obj.layer[0], obj.layer[1], placed(xy, origin, orientation)
    elif isinstance(obj, (physical.Pin, physical.Text)):
        return
    else:
        raise ValueError(f"cannot export {type(obj).__name__} {obj.name}")


def fill(cell, design):
    """Write a laygo2 design's pins (pin shape and label), texts and drawn shapes into a gdstk cell"""
    scale = DBU_UM
    for _, obj in design.items():
        if isinstance(obj, physical.Pin):
            corners = np.sort(np.asarray(obj.xy), axis=0)
            layer, datatype = layer_pair([obj.layer[0], "pin"])
            cell.add(gdstk.rectangle(tuple(corners[0] * scale), tuple(corners[1] * scale), layer=layer, datatype=datatype))
            layer, datatype = layer_pair([obj.layer[0], "label"])
            center = corners.mean(axis=0) * scale
            cell.add(gdstk.Label(obj.netname, tuple(center), layer=layer, texttype=datatype))
            continue
        if isinstance(obj, physical.Text):
            layer, datatype = layer_pair(obj.layer)
            xy = np.asarray(obj.xy).reshape(-1, 2)[0] * scale
            cell.add(gdstk.Label(obj.text, tuple(xy), layer=layer, texttype=datatype))
            continue
        for name, purpose, corners in shapes(obj):
            layer, datatype = layer_pair([name, purpose])
            cell.add(gdstk.rectangle(tuple(corners[0] * scale), tuple(corners[1] * scale), layer=layer, datatype=datatype))


def export(design, path, cellname, subcells=()):
    """Write one laygo2 design as the top cell of a GDS library

    subcells are (name, design, (x, y)) placed unrotated at their offsets in nm, each written as a cell of its own.
    """
    library = gdstk.Library(unit=1e-6, precision=DBU_UM * 1e-6)
    cell = library.new_cell(cellname)
    fill(cell, design)
    for name, subdesign, (x, y) in subcells:
        child = library.new_cell(name)
        fill(child, subdesign)
        cell.add(gdstk.Reference(child, (x * DBU_UM, y * DBU_UM)))

    # Save the library
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
