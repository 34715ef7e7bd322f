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

MOST_FINGERS = 40
STRIP = 0.21
BAR = 0.46
RAIL = 1.64
ISLAND = 2.5
TAP = 0.78
ROOM = 5.0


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


# block sizes

def sizes(block):
    scale = {"u": 1.0, "n": 1e-3}
    found = {}
    for name, words in instances(block).items():
        values = dict(word.lower().split("=") for word in words if "=" in word)
        size = {key: float(values[key][:-1]) * scale[values[key][-1]] for key in ("w", "l") if key in values}
        size["ng"] = int(values.get("ng", 1))
        found[name] = size
    return found


# transistor rows

def mos_part(kind, size):
    parts = next(count for count in range(1, size["ng"] + 1)
                 if size["ng"] % count == 0 and size["ng"] // count <= MOST_FINGERS)
    cell = device(kind, w=f"{size['w'] / parts:g}u", l=f"{size['l']:g}u", ng=size["ng"] // parts)
    active = max(boxes(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    metal = boxes(cell, "Metal1")
    centres = [(box[0] + box[2]) / 2 for box in metal]
    step = centres[-1] - centres[0]
    return {"cell": cell, "parts": parts, "odd": size["ng"] // parts % 2 == 1, "active": active,
            "centres": centres, "gates": boxes(cell, "GatPoly"), "step": step,
            "strip": metal[0][2] - metal[0][0], "width": active[2] - active[0] + (parts - 1) * step,
            "height": active[3] - active[1]}


def mos_row(cell, part, x, y):
    # parts abut on shared end strips; with odd fingers every other part is mirrored so that they match
    x0, y0, x1, _ = part["active"]
    centres, gates = [], []
    for index in range(part["parts"]):
        left = x - x0 + index * part["step"]
        mirrored = part["odd"] and index % 2 == 1
        place(cell, part["cell"], left + x0 + x1 if mirrored else left, y - y0, mirror_x=mirrored)
        centres += [snap(left + centre) for centre in part["centres"][1 if index else 0:]]
        gates += [(left + g0, y - y0 + g1, left + g2, y - y0 + g3) for g0, g1, g2, g3 in part["gates"]]
    return {"sources": centres[0::2], "drains": centres[1::2], "gates": gates,
            "active": (x, y, x + part["width"], y + part["height"])}


def strips(cell, centres, y0, y1, reach=None, width=STRIP, up=True):
    # Metal1 and Metal2 with vias if up, else Metal1 alone; the upper one goes on to reach
    top = "Metal2" if up else "Metal1"
    for centre in centres:
        x0, x1 = centre - width / 2, centre + width / 2
        stack(cell, "Metal1", top, x0, y0, x1, y1)
        if reach is not None:
            rect(cell, top, x0, min(y0, reach), x1, max(y1, reach))


def turned_part(kind, size):
    # every finger in one cell, turned a quarter so that the fingers run along x
    cell = device(kind, w=f"{size['w']:g}u", l=f"{size['l']:g}u", ng=size["ng"])
    active = max(boxes(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return {"cell": cell, "active": active, "strips": [(box[0] + box[2]) / 2 for box in boxes(cell, "Metal1")],
            "gates": boxes(cell, "GatPoly"), "length": active[3] - active[1], "height": active[2] - active[0]}


def turned_row(cell, part, x, y):
    ax0, ay0, ax1, ay1 = part["active"]
    ox, oy = snap(x + ay1), snap(y - ax0)
    cell.add(gdstk.Reference(part["cell"], (ox, oy), rotation=math.pi / 2))
    centres = [snap(oy + centre) for centre in part["strips"]]
    return {"sources": centres[0::2], "drains": centres[1::2],
            "gates": [(ox - g3, oy + g0, ox - g1, oy + g2) for g0, g1, g2, g3 in part["gates"]],
            "active": (x, y, x + ay1 - ay0, y + ax1 - ax0)}


def gate_end(cell, row, line):
    # a poly bar across the finger ends on the left, its Metal1 carried on to the gate line
    x1 = row["gates"][0][0]
    x0, y0, y1 = x1 - BAR, row["gates"][0][1], row["gates"][-1][3]
    rect(cell, "GatPoly", x0, y0, x1, y1)
    vias(cell, "GatPoly", x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    rect(cell, "Metal1", middle - 0.13, min(y0, line[0]), middle + 0.13, max(y1, line[1]))


def gate_bar(cell, row, below):
    # the contacts' Metal1 then lies 0.28 to 0.54 from the active edge
    x0, x1 = row["gates"][0][0], row["gates"][-1][2]
    y = row["gates"][0][1] - BAR if below else row["gates"][0][3]
    rect(cell, "GatPoly", x0, y, x1, y + BAR)
    vias(cell, "GatPoly", x0, y, x1, y + BAR)
    rect(cell, "Metal1", x0, y + BAR / 2 - 0.13, x1, y + BAR / 2 + 0.13)
    return x0, y + BAR / 2 - 0.13, x1, y + BAR / 2 + 0.13


def ptap_ring(cell, x0, y0, x1, y1):
    inner = (y0 + TAP, y1 - TAP)
    for box in ((x0, y0, x1, inner[0]), (x0, inner[1], x1, y1),
                (x0, inner[0], x0 + TAP, inner[1]), (x1 - TAP, inner[0], x1, inner[1])):
        place(cell, device("ptap1", w=f"{box[2] - box[0]:.3f}u", l=f"{box[3] - box[1]:.3f}u"), *box[:2])
        rect(cell, "Metal1", *box)


# gon_psw's rails and gate lines, bottom to top, as (y0, y1) in um; gon_pgctl and gon_dline are
# drawn to the same heights so that the row abuts

def switch_levels():
    vss = (0, 1.0)
    footers = vss[1] + 0.8
    en = (footers + ROOM + 0.28, footers + ROOM + 0.7)
    vssv = (en[1] + 0.4, en[1] + 0.4 + RAIL)
    vddv = (vssv[1] + 0.4, vssv[1] + 0.4 + RAIL)
    enb = (vddv[1] + 0.12, vddv[1] + 0.54)
    headers = enb[1] + 0.28
    tap = (headers + ROOM + 0.9, headers + ROOM + 1.9)
    vdd = (tap[0], tap[0] + RAIL)
    return {"VSS": vss, "EN": en, "VSSV": vssv, "VDDV": vddv, "ENB": enb, "VDD": vdd,
            "footers": footers, "headers": headers, "tap": tap}
