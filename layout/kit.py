import hashlib
import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import gdstk

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH = KIT / "libs.tech/klayout"
ROOT = pathlib.Path(__file__).resolve().parent.parent
CACHE = ROOT / "build/gds/devices"
GRID = 0.005


def instances(block):
    # device lines of the block's netlist by instance name; estimated wire loads are not drawn
    found, inside = {}, False
    for line in (ROOT / "cells" / f"{block}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == block
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "cparasitic" not in words:
            found[words[0].upper()] = words[1:]
    return found


def _layer_map():
    layers = {}
    for entry in ElementTree.parse(TECH / "tech/sg13g2.lyp").iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "." in name and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name] = (int(number), int(datatype))
    return layers


LAYERS = _layer_map()

# bottom to top; each cut: size, space, space in arrays over 3 by 3, endcap and side enclosure
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {
    "GatPoly": ("Cont", 0.16, 0.18, 0.20, 0.07, 0.07),
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.01),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.005),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.005),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.005),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 1.06, 0.50, 0.50),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def layer(name, purpose="drawing"):
    return LAYERS[f"{name}.{purpose}"]


def rect(cell, name, x0, y0, x1, y1, purpose="drawing"):
    number, datatype = layer(name, purpose)
    box = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype)
    cell.add(box)
    return box


def boxes(cell, name, purpose="drawing"):
    number, datatype = layer(name, purpose)
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(snap(value) for value in (x0, y0, x1, y1)))
    return sorted(set(found))


# kit devices, one cell for each parameter set

_devices = {}


def _pcell_library():
    for folder in (TECH / "python", TECH / "python/pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    return klayout.db


def device(kind, **params):
    params = {key: str(value) for key, value in params.items()}
    words = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = f"{kind}_{words}".replace(".", "p")
    if len(name) > 60:
        name = f"{kind}_{hashlib.sha1(words.encode()).hexdigest()[:10]}"
    if name in _devices:
        return _devices[name]

    path = CACHE / f"{name}.gds"
    if not path.exists():
        db = _pcell_library()
        layout = db.Layout()
        layout.dbu = 0.001
        variant = layout.create_cell(kind, "SG13_dev", params)
        if variant is None:
            raise ValueError(f"the kit has no PCell {kind}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(cell.cell_index())
        CACHE.mkdir(parents=True, exist_ok=True)
        layout.write(str(path), options)

    cell = next(each for each in gdstk.read_gds(str(path)).cells if each.name == name)
    # the kit's labels (well, sub!, model names) would rename nets in the extraction
    cell.remove(*cell.labels)
    _devices[name] = cell
    return cell


def place(cell, child, x, y, mirror_x=False):
    if mirror_x:
        reference = gdstk.Reference(child, (snap(x), snap(y)), rotation=math.pi, x_reflection=True)
    else:
        reference = gdstk.Reference(child, (snap(x), snap(y)))
    cell.add(reference)
    return reference


# wiring

def _array(low, high, size, pitch):
    count = max(0, int((high - low - size) / pitch + 1e-6) + 1)
    start = low + snap((high - low - size - (count - 1) * pitch) / 2)
    return [snap(start + index * pitch) for index in range(count)]


def vias(cell, bottom, x0, y0, x1, y1):
    # densest array of the cut above bottom, endcap enclosure along the box's length
    cut, size, space, wide_space, endcap, side = CUTS[bottom]
    margin_x, margin_y = (endcap, side) if x1 - x0 >= y1 - y0 else (side, endcap)
    xs = _array(x0 + margin_x, x1 - margin_x, size, size + space)
    ys = _array(y0 + margin_y, y1 - margin_y, size, size + space)
    if len(xs) > 3 and len(ys) > 3:
        ys = _array(y0 + margin_y, y1 - margin_y, size, size + wide_space)
    for x in xs:
        for y in ys:
            rect(cell, cut, x, y, x + size, y + size)
    return len(xs) * len(ys)


def stack(cell, bottom, top, x0, y0, x1, y1):
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for name in levels:
        if name != "GatPoly":
            rect(cell, name, x0, y0, x1, y1)
    for name in levels[:-1]:
        if not vias(cell, name, x0, y0, x1, y1):
            raise ValueError(f"no room for a via above {name} in {x0, y0, x1, y1}")


def pin(cell, name, text, x0, y0, x1, y1):
    # pin shape and text both, for the kit's LVS and for Magic
    rect(cell, name, x0, y0, x1, y1, "pin")
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    for purpose in ("pin", "text"):
        number, datatype = layer(name, purpose)
        cell.add(gdstk.Label(text, centre, layer=number, texttype=datatype))
