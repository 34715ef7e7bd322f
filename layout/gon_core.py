import argparse
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

MOST_FINGERS = 40
STRIP = 0.21
BAR = 0.46
RAIL = 1.64
ISLAND = 2.5
TAP = 0.78
ROOM = 5.0
ROW_GAP = 0.3
LANE = 0.8
LANE_PITCH = 2.5


def sizes(block):
    scale = {"u": 1.0, "n": 1e-3}
    found = {}
    for name, words in kit.instances(block).items():
        values = dict(word.lower().split("=") for word in words if "=" in word)
        size = {key: float(values[key][:-1]) * scale[values[key][-1]] for key in ("w", "l") if key in values}
        size["ng"] = int(values.get("ng", 1))
        found[name] = size
    return found


# transistor rows

def mos_part(kind, size):
    parts = next(count for count in range(1, size["ng"] + 1)
                 if size["ng"] % count == 0 and size["ng"] // count <= MOST_FINGERS)
    cell = kit.device(kind, w=f"{size['w'] / parts:g}u", l=f"{size['l']:g}u", ng=size["ng"] // parts)
    active = max(kit.boxes(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    metal = kit.boxes(cell, "Metal1")
    centres = [(box[0] + box[2]) / 2 for box in metal]
    step = centres[-1] - centres[0]
    return {"cell": cell, "parts": parts, "odd": size["ng"] // parts % 2 == 1, "active": active,
            "centres": centres, "gates": kit.boxes(cell, "GatPoly"), "step": step,
            "strip": metal[0][2] - metal[0][0], "width": active[2] - active[0] + (parts - 1) * step,
            "height": active[3] - active[1]}


def mos_row(cell, part, x, y):
    # parts abut on shared end strips; with odd fingers every other part is mirrored so that they match
    x0, y0, x1, _ = part["active"]
    centres, gates = [], []
    for index in range(part["parts"]):
        left = x - x0 + index * part["step"]
        mirrored = part["odd"] and index % 2 == 1
        kit.place(cell, part["cell"], left + x0 + x1 if mirrored else left, y - y0, mirror_x=mirrored)
        centres += [kit.snap(left + centre) for centre in part["centres"][1 if index else 0:]]
        gates += [(left + g0, y - y0 + g1, left + g2, y - y0 + g3) for g0, g1, g2, g3 in part["gates"]]
    return {"sources": centres[0::2], "drains": centres[1::2], "gates": gates,
            "active": (x, y, x + part["width"], y + part["height"])}


def strips(cell, centres, y0, y1, reach=None, width=STRIP, up=True):
    # Metal1 and Metal2 with vias if up, else Metal1 alone; the upper one goes on to reach
    top = "Metal2" if up else "Metal1"
    for centre in centres:
        x0, x1 = centre - width / 2, centre + width / 2
        kit.stack(cell, "Metal1", top, x0, y0, x1, y1)
        if reach is not None:
            kit.rect(cell, top, x0, min(y0, reach), x1, max(y1, reach))


def turned_part(kind, size):
    # every finger in one cell, turned a quarter so that the fingers run along x
    cell = kit.device(kind, w=f"{size['w']:g}u", l=f"{size['l']:g}u", ng=size["ng"])
    active = max(kit.boxes(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return {"cell": cell, "active": active, "strips": [(box[0] + box[2]) / 2 for box in kit.boxes(cell, "Metal1")],
            "gates": kit.boxes(cell, "GatPoly"), "length": active[3] - active[1], "height": active[2] - active[0]}


def turned_row(cell, part, x, y):
    ax0, ay0, ax1, ay1 = part["active"]
    ox, oy = kit.snap(x + ay1), kit.snap(y - ax0)
    cell.add(gdstk.Reference(part["cell"], (ox, oy), rotation=math.pi / 2))
    centres = [kit.snap(oy + centre) for centre in part["strips"]]
    return {"sources": centres[0::2], "drains": centres[1::2],
            "gates": [(ox - g3, oy + g0, ox - g1, oy + g2) for g0, g1, g2, g3 in part["gates"]],
            "active": (x, y, x + ay1 - ay0, y + ax1 - ax0)}


def gate_end(cell, row, line):
    # a poly bar across the finger ends on the left, its Metal1 carried on to the gate line
    x1 = row["gates"][0][0]
    x0, y0, y1 = x1 - BAR, row["gates"][0][1], row["gates"][-1][3]
    kit.rect(cell, "GatPoly", x0, y0, x1, y1)
    kit.vias(cell, "GatPoly", x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    kit.rect(cell, "Metal1", middle - 0.13, min(y0, line[0]), middle + 0.13, max(y1, line[1]))


def gate_bar(cell, row, below):
    # the contacts' Metal1 then lies 0.28 to 0.54 from the active edge
    x0, x1 = row["gates"][0][0], row["gates"][-1][2]
    y = row["gates"][0][1] - BAR if below else row["gates"][0][3]
    kit.rect(cell, "GatPoly", x0, y, x1, y + BAR)
    kit.vias(cell, "GatPoly", x0, y, x1, y + BAR)
    kit.rect(cell, "Metal1", x0, y + BAR / 2 - 0.13, x1, y + BAR / 2 + 0.13)
    return x0, y + BAR / 2 - 0.13, x1, y + BAR / 2 + 0.13


def ptap_ring(cell, x0, y0, x1, y1):
    inner = (y0 + TAP, y1 - TAP)
    for box in ((x0, y0, x1, inner[0]), (x0, inner[1], x1, y1),
                (x0, inner[0], x0 + TAP, inner[1]), (x1 - TAP, inner[0], x1, inner[1])):
        kit.place(cell, kit.device("ptap1", w=f"{box[2] - box[0]:.3f}u", l=f"{box[3] - box[1]:.3f}u"), *box[:2])
        kit.rect(cell, "Metal1", *box)


# blocks

def draw_cdrv():
    size = sizes("gon_cdrv")
    cell = gdstk.Cell("gon_cdrv")
    switch, cascode = mos_part("nmos", size["XM1"]), mos_part("nmos", size["XM2"])
    width = max(switch["width"], cascode["width"])
    left = TAP + 1.0
    right = left + width + 1.0 + TAP

    # switch over its gate bus
    bus = (TAP + 0.3, TAP + 2.42)
    lower = mos_row(cell, switch, left + kit.snap((width - switch["width"]) / 2), bus[1] + 0.28)
    sx0, sy0, sx1, sy1 = lower["active"]
    gate_bar(cell, lower, below=True)
    kit.stack(cell, "Metal1", "Metal2", sx0, bus[0], sx1, bus[1])
    # the x bar is 2.4 um high for the 10 mA that spreads sideways to the wider cascode
    x_bar = (sy1 + 0.25, sy1 + 2.65)
    strips(cell, lower["sources"], sy0, sy1)
    strips(cell, lower["drains"], sy0, sy1, reach=x_bar[0], width=switch["strip"], up=False)

    # cascode over the x bar, its gate on vdd
    upper = mos_row(cell, cascode, left + kit.snap((width - cascode["width"]) / 2), x_bar[1] + 0.25)
    cx0, cy0, cx1, cy1 = upper["active"]
    strips(cell, upper["sources"], cy0, cy1, reach=x_bar[1], width=cascode["strip"], up=False)
    strips(cell, upper["drains"], cy0, cy1)
    kit.stack(cell, "Metal1", "Metal3", min(sx0, cx0), x_bar[0], max(sx1, cx1), x_bar[1])
    gate_bar(cell, upper, below=False)
    vdd = (cy1 + 0.28, cy1 + 1.1)
    kit.stack(cell, "Metal1", "Metal2", cx0, vdd[0], cx1, vdd[1])
    kit.rect(cell, "Metal2", 0, vdd[0], right, vdd[1])

    # substrate ring
    top = vdd[1] + 0.3 + TAP
    ptap_ring(cell, 0, 0, right, top)

    # source and drain plates, Metal3 to TopMetal1, 0.6 um off the x bar (Mn.f)
    vss = (0, x_bar[0] - 0.6)
    for centre in lower["sources"]:
        kit.vias(cell, "Metal2", centre - STRIP / 2, sy0, centre + STRIP / 2, vss[1])
    for x in (0, right - TAP):
        kit.stack(cell, "Metal1", "Metal3", x, bus[0], x + TAP, vss[1])
    # Metal3 keeps off the gate bus, which would gain 4 fF from it
    kit.rect(cell, "Metal3", 0, sy0, right, vss[1])
    kit.vias(cell, "Metal3", 0, sy0, right, vss[1])
    kit.stack(cell, "Metal4", "TopMetal1", 0, vss[0], right, vss[1])
    d = (x_bar[1] + 0.6, top)
    for centre in upper["drains"]:
        kit.vias(cell, "Metal2", centre - STRIP / 2, d[0], centre + STRIP / 2, cy1)
    kit.stack(cell, "Metal3", "TopMetal1", 0, d[0], right, d[1])

    ports = {"BB": [("Metal2", (sx0, bus[0], sx1, bus[1]))],
             "D": [("TopMetal1", (0, d[0], right, d[1])), ("Metal5", (0, d[0], right, d[1]))],
             "VDD": [("Metal2", (0, vdd[0], right, vdd[1]))],
             "VSS": [("TopMetal1", (0, vss[0], right, vss[1])), ("Metal5", (0, vss[0], right, vss[1]))]}
    return cell, ports


def draw_psw():
    size = sizes("gon_psw")
    cell = gdstk.Cell("gon_psw")
    headers = [turned_part("pmosHV", size[f"XMH{index}"]) for index in range(1, 5)]
    footers = [turned_part("nmosHV", size[f"XMF{index}"]) for index in range(1, 3)]
    keepers = {"footers": mos_part("nmosHV", size["XMK2"]), "headers": mos_part("pmosHV", size["XMK1"])}
    caps = [kit.device("cmim", w=f"{size[name]['w']:g}u", l=f"{size[name]['l']:g}u") for name in ("XCD1", "XCD2")]
    plates = [kit.boxes(cap, "Metal5")[0] for cap in caps]

    # rails and gate lines, bottom to top; gon_pgctl and gon_dline are drawn to these heights,
    # so the switches lie turned, fingers along the rails, in a fixed room beside each gate line
    vss = (0, 1.0)
    footer_y = vss[1] + 0.8
    en = (footer_y + ROOM + 0.28, footer_y + ROOM + 0.7)
    vssv = (en[1] + 0.4, en[1] + 0.4 + RAIL)
    vddv = (vssv[1] + 0.4, vssv[1] + 0.4 + RAIL)
    enb = (vddv[1] + 0.12, vddv[1] + 0.54)
    header_y = enb[1] + 0.28
    tap = (header_y + ROOM + 0.9, header_y + ROOM + 1.9)
    vdd = (tap[0], tap[0] + RAIL)

    # decaps side by side over the switches; their top plates reach the rails over TopMetal2
    # and islands at the ends, since TopMetal1 may not cross a MIM edge (MIM.e)
    # the islands keep 0.6 um of Metal5 and 1.64 um of TopMetal1 (TM1.b) from the caps
    inset = kit.boxes(caps[0], "TopMetal1")[0][0] - plates[0][0]
    margin = max(ISLAND + 0.6, ISLAND + 1.64 - inset)
    span = [margin]
    for x0, _, x1, _ in plates:
        span.append(span[-1] + x1 - x0 + 0.6)
    length = span[-1] - 0.6 + margin
    ends = ((vss, vddv, 0), (vssv, vdd, length - ISLAND))
    for index, (cap, plate, (bottom_rail, top_rail, island)) in enumerate(zip(caps, plates, ends)):
        dx, dy = span[index] - plate[0], -plate[1]
        kit.place(cell, cap, dx, dy)
        kit.stack(cell, "Metal2", "Metal5", span[index], bottom_rail[0], span[index + 1] - 0.6, bottom_rail[1])
        x0, y0, x1, y1 = kit.boxes(cap, "TopMetal1")[0]
        via = dx + (x0 if index == 0 else x1 - ISLAND)
        strap = min(max((top_rail[0] + top_rail[1] - ISLAND) / 2, dy + y0), dy + y1 - ISLAND)
        kit.stack(cell, "Metal2", "TopMetal1", island, top_rail[0], island + ISLAND, top_rail[1])
        for x in (island, via):
            kit.stack(cell, "TopMetal1", "TopMetal2", x, strap, x + ISLAND, strap + ISLAND)
        kit.rect(cell, "TopMetal2", min(island, via), strap, max(island, via) + ISLAND, strap + ISLAND)

    # footers and headers spread along the rails in as few rows as the span allows, each column
    # joined to its rails by Metal2 lanes across the fingers, source and drain in turn
    inner = (span[0], span[-1] - 0.6)
    actives, lanes, bars = {}, {}, {}
    for name, group, bottom, source, drain, line, tie in (("footers", footers, footer_y, vss, vssv, en, vss[1]),
                                                          ("headers", headers, header_y, vdd, vddv, enb, tap[0])):
        upward = line[1] <= bottom
        longest = max(part["length"] for part in group)
        tallest = max(part["height"] for part in group)
        # each device takes 1.3 um more for its gate bar and poly ends
        per_row = min(len(group), int((inner[1] - inner[0]) / (longest + 1.3)))
        rows = -(-len(group) // max(per_row, 1))
        depth = rows * (tallest + ROW_GAP)
        if per_row < 1 or depth > ROOM:
            raise ValueError(f"the {name} no longer fit between gon_psw's rails")
        pitch = (inner[1] - inner[0]) / per_row
        # the rows lie against their gate line, which leaves the keeper room on the rail side
        columns = {}
        for index, part in enumerate(group):
            x = kit.snap(inner[0] + (index % per_row + 0.5) * pitch - part["length"] / 2)
            level = index // per_row * (tallest + ROW_GAP)
            y = bottom + level if upward else bottom + ROOM - tallest - level
            row = turned_row(cell, part, x, kit.snap(y))
            x0, _, x1, _ = row["active"]
            for centre in row["sources"] + row["drains"]:
                kit.rect(cell, "Metal1", x0, centre - STRIP / 2, x1, centre + STRIP / 2)
            gate_end(cell, row, line)
            columns.setdefault((x0, x1), []).append(row)
        lanes[name] = []
        for (x0, x1), stacked in columns.items():
            count = max(2, 2 * round((x1 - x0) / LANE_PITCH / 2))
            for index in range(count):
                left = kit.snap(x0 + (index + 0.5) * (x1 - x0) / count - LANE / 2)
                rail, key = (source, "sources") if index % 2 == 0 else (drain, "drains")
                centres = [centre for row in stacked for centre in row[key]]
                low, high = min(rail[0], min(centres) - STRIP / 2), max(rail[1], max(centres) + STRIP / 2)
                kit.rect(cell, "Metal2", left, low, left + LANE, high)
                for centre in centres:
                    kit.vias(cell, "Metal1", left, centre - STRIP / 2, left + LANE, centre + STRIP / 2)
                lanes[name].append((left, key, low, high))
        actives[name] = [row["active"] for stacked in columns.values() for row in stacked]

        # the keeper lies unturned beyond the rows, its long gate along the rails and its bar toward
        # the rail, in the first column and so clear of the second decap's bottom-plate stack on vssv
        keeper = keepers[name]
        y = kit.snap(bottom + depth if upward else bottom + ROOM - depth - keeper["height"])
        (_, oxide_low), (_, oxide_high) = keeper["cell"].bounding_box()
        if (tie - y - oxide_high if upward else y + oxide_low - tie) < 0.27:
            raise ValueError(f"the {name}' keeper comes within 0.27 um of its tap (TGO.b)")
        first = min(columns)
        own = [(left, key) for left, key, _, _ in lanes[name] if first[0] <= left < first[1]]
        pairs = [(source_lane, drain_lane) for source_lane, key in own if key == "sources"
                 for drain_lane, other in own if other == "drains" and drain_lane - source_lane >= keeper["step"]]
        if not pairs:
            raise ValueError(f"no pair of lanes in gon_psw's {name} spans the keeper")
        source_lane, drain_lane = min(pairs, key=lambda pair: (pair[1] - pair[0], pair[0]))
        row = mos_row(cell, keeper, kit.snap((source_lane + drain_lane + LANE - keeper["width"]) / 2), y)
        bars[name] = gate_bar(cell, row, below=not upward)
        # source and drain run out on Metal1 to their lanes, the drain lane drawn on to the keeper
        top = y + keeper["height"]
        for centre, left, rail, key in ((row["sources"][0], source_lane, source, "sources"),
                                        (row["drains"][0], drain_lane, drain, "drains")):
            kit.rect(cell, "Metal1", min(left, centre - keeper["strip"] / 2), y,
                     max(left + LANE, centre + keeper["strip"] / 2), top)
            low, high = min(y, rail[0]), max(top, rail[1])
            kit.rect(cell, "Metal2", left, low, left + LANE, high)
            kit.vias(cell, "Metal1", left, y, left + LANE, top)
            lanes[name].append((left, key, low, high))

    # each keeper's gate on Metal3 to the nearest source lane of the other room, between the
    # lanes that cross its bar: xmk2's up to vdd over the headers, xmk1's down to vss under the footers
    for name, other in (("footers", "headers"), ("headers", "footers")):
        x0, y0, x1, y1 = bars[name]
        crossing = [left for left, _, low, high in lanes[name] if low < y1 + 0.3 and high > y0 - 0.3]
        free = [(left, low, high) for left, key, low, high in lanes[other]
                if key == "sources" and x0 <= left and left + LANE <= x1
                and all(abs(left - busy) >= LANE + 0.3 for busy in crossing)]
        if not free:
            raise ValueError(f"no lane takes the gate of gon_psw's {name}' keeper")
        left, low, high = min(free, key=lambda lane: abs(lane[0] + LANE / 2 - (x0 + x1) / 2))
        land = (low, low + 0.5) if low > y1 else (high - 0.5, high)
        kit.stack(cell, "Metal1", "Metal3", left, y0, left + LANE, y1)
        kit.rect(cell, "Metal3", left, min(y0, land[0]), left + LANE, max(y1, land[1]))
        kit.vias(cell, "Metal2", left, land[0], left + LANE, land[1])

    # one well and one thick-oxide box over the headers, the well tied to vdd; the box fills the
    # slot, narrower than the oxide spacing, that the devices' own oxide leaves between two columns.
    # the pmos keeper's own well falls inside this one and its oxide overlaps the box
    well = (min(box[0] for box in actives["headers"]) - 0.62, max(box[2] for box in actives["headers"]) + 0.62)
    oxide = (min(box[1] for box in actives["headers"]) - 0.62, max(box[3] for box in actives["headers"]) + 0.62)
    kit.rect(cell, "NWell", well[0], oxide[0], well[1], tap[1] + 0.24)
    kit.rect(cell, "ThickGateOx", well[0], oxide[0], well[1], oxide[1])
    kit.place(cell, kit.device("ntap1", w=f"{well[1] - well[0] - 0.48:.3f}u", l=f"{tap[1] - tap[0]:.3f}u"),
              well[0] + 0.24, tap[0])
    kit.place(cell, kit.device("ptap1", w=f"{length:.3f}u", l=f"{vss[1] - vss[0]:.3f}u"), 0, vss[0])

    for rail in (vss, vdd):
        kit.stack(cell, "Metal1", "Metal2", 0, rail[0], length, rail[1])
    for rail in (vssv, vddv):
        kit.rect(cell, "Metal2", 0, rail[0], length, rail[1])
    for line in (en, enb):
        kit.rect(cell, "Metal1", 0, line[0], length, line[1])

    ports = {name: [(metal, (0, low, length, high))] for name, metal, (low, high) in
             (("EN", "Metal1", en), ("ENB", "Metal1", enb), ("VDDV", "Metal2", vddv),
              ("VSSV", "Metal2", vssv), ("VDD", "Metal2", vdd), ("VSS", "Metal2", vss))}
    # the first decap's bottom-plate stack, where straps from above can land on vss
    ports["VSS"].append(("Metal4", (span[0], vss[0], span[1] - 0.6, vss[1])))
    return cell, ports


# gon_pgctl, gon_dline and gon_ecomb join here; each drawer returns its cell and its ports
# as {port: [(metal, (x0, y0, x1, y1)), ...]} in the block's own um
from ecomb import draw_ecomb  # noqa: E402
from control import draw_dline, draw_pgctl  # noqa: E402
BLOCKS = {"gon_cdrv": draw_cdrv, "gon_psw": draw_psw, "gon_ecomb": draw_ecomb,
          "gon_pgctl": draw_pgctl, "gon_dline": draw_dline}


# top level

ROW = ("gon_pgctl", "gon_dline", "gon_psw")
# the row's caps reach 20.05 on both top metals: 1.0 keeps TopMetal2 2.0 clear of them (TM2.b)
GAP = 1.0
KEEP = 0.3
TOP_SPACE = 1.64
STRIP_HEIGHT = 2.0
STRAP = 2.4
STRAPS = 6
LADDER = 6.0


def free_spans(low, high, taken, keep=KEEP):
    spans, start = [], low
    for x0, x1 in sorted(taken):
        if x0 - keep > start:
            spans.append((start, x0 - keep))
        start = max(start, x1 + keep)
    if high > start:
        spans.append((start, high))
    return spans


def draw_core():
    cells, ports = {}, {}
    for name, drawer in BLOCKS.items():
        cells[name], ports[name] = drawer()
    core = gdstk.Cell("gon_core")
    origin = {}

    def moved(block, box):
        dx, dy = origin[block]
        return tuple(kit.snap(value + (dx, dy)[index % 2]) for index, value in enumerate(box))

    def port(block, net, metal=None, index=0):
        found = [box for layer, box in ports[block][net] if metal in (None, layer)]
        return moved(block, found[index])

    def shapes(block, metal):
        return [moved(block, box) for box in kit.boxes(cells[block], metal)]

    # floorplan: the row abutted, gon_ecomb over its right end, gon_cdrv on gon_ecomb
    x = 0.0
    for name in ROW:
        origin[name] = (x, 0.0)
        x = kit.snap(x + ports[name]["VSS"][0][1][2])
    width = x
    row_top = max(cells[name].bounding_box()[1][1] for name in ROW)
    ecomb_width = cells["gon_ecomb"].bounding_box()[1][0]
    ecomb_top = ports["gon_ecomb"]["BB"][0][1][3]
    cdrv_width = ports["gon_cdrv"]["VDD"][0][1][2]
    origin["gon_ecomb"] = (kit.snap(width - ecomb_width), kit.snap(row_top + GAP))
    origin["gon_cdrv"] = (kit.snap(origin["gon_ecomb"][0] + (ecomb_width - cdrv_width) / 2),
                          kit.snap(origin["gon_ecomb"][1] + ecomb_top))
    for name, (x, y) in origin.items():
        kit.place(core, cells[name], x, y)

    # en and enb over gon_dline on Metal4, landing on gon_psw's lines clear of its vddv island
    psw_x = origin["gon_psw"][0]
    landing = (psw_x + 0.3, psw_x + 2.3)
    near = [box for box in shapes("gon_psw", "Metal4") if box[0] < landing[1] + KEEP and box[2] > landing[0] - KEEP]
    for net in ("EN", "ENB"):
        source = port("gon_pgctl", net, "Metal3")
        line = port("gon_psw", net)
        low = min(source[1], line[1])
        high = low + source[3] - source[1]
        for box in near:
            if box[1] < high + KEEP and box[3] > low - KEEP:
                low, high = box[3] + KEEP, box[3] + KEEP + high - low
        overlap = (max(low, source[1]), min(high, source[3]))
        if low >= line[3] or not kit.vias(core, "Metal3", source[0], overlap[0], source[2], overlap[1]):
            raise ValueError(f"no room for {net} between the blocks")
        kit.rect(core, "Metal4", source[0], low, landing[1], high)
        kit.stack(core, "Metal1", "Metal4", landing[0], low, landing[1], high)

    # ckd from gon_dline's strap over a Metal4 jog into gon_ecomb
    strap = port("gon_dline", "CKD")
    pin = port("gon_ecomb", "CKD")
    jog = (strap[3] + 0.5, strap[3] + 1.0)
    kit.rect(core, "Metal3", strap[0], strap[1], strap[2], jog[1])
    kit.vias(core, "Metal3", strap[0], jog[0], strap[2], jog[1])
    kit.rect(core, "Metal4", pin[0], jog[0], strap[2], jog[1])
    kit.rect(core, "Metal4", pin[0], jog[0], pin[2], pin[3])
    kit.stack(core, "Metal2", "Metal4", *pin)

    # gated rails straight up from gon_dline into gon_ecomb on Metal3
    dline = port("gon_dline", "VSS")
    for net in ("VSSV", "VDDV"):
        rail = port("gon_dline", net)
        pin = port("gon_ecomb", net)
        if pin[0] < dline[0] or pin[2] > dline[2]:
            raise ValueError(f"gon_ecomb's {net} is not over gon_dline")
        kit.rect(core, "Metal3", pin[0], rail[1], pin[2], pin[3])
        kit.vias(core, "Metal2", pin[0], rail[1], pin[2], rail[3])
        kit.vias(core, "Metal2", *pin)

    # bb: the two gate buses joined edge to edge on Metal2
    upper = port("gon_cdrv", "BB")
    lower = port("gon_ecomb", "BB")
    bb = (max(upper[0], lower[0]), lower[1], min(upper[2], lower[2]), upper[3])
    kit.rect(core, "Metal2", *bb)

    # straps over gon_psw's vss decap, vss from its rail up to gon_ecomb's and vdd from the row's
    # rail up to the vdd plate, in turn
    base = port("gon_psw", "VSS", "Metal4")
    pitch = (base[2] - base[0]) / STRAPS
    straps = [("VSS" if index % 2 == 0 else "VDD", kit.snap(base[0] + (index + 0.5) * pitch - STRAP / 2))
              for index in range(STRAPS)]
    vss_rail = port("gon_ecomb", "VSS")
    row_vdd = port("gon_psw", "VDD")
    strip = (vss_rail[0], vss_rail[1], vss_rail[2], vss_rail[1] + STRIP_HEIGHT)
    plate_bottom = strip[3] + TOP_SPACE
    for net, x0 in straps:
        if net == "VSS":
            kit.rect(core, "Metal4", x0, base[1], x0 + STRAP, vss_rail[3])
        else:
            kit.stack(core, "Metal2", "Metal4", x0, row_vdd[1], x0 + STRAP, row_vdd[3])
            kit.rect(core, "Metal4", x0, row_vdd[1], x0 + STRAP, plate_bottom + 2.0)
            kit.stack(core, "Metal4", "TopMetal1", x0, plate_bottom + 0.4, x0 + STRAP, plate_bottom + 2.0)

    # vss: gon_ecomb's rail up to a TopMetal1 strip between the vdd straps, then a TopMetal2
    # ladder to gon_cdrv's plate; a whole plate would be wider than 30 um both ways (Slt.c)
    vdd_straps = [(x0, x0 + STRAP) for net, x0 in straps if net == "VDD"]
    for x0, x1 in free_spans(vss_rail[0], vss_rail[2], vdd_straps):
        kit.stack(core, "Metal2", "Metal5", x0, vss_rail[1], x1, vss_rail[3])
    kit.stack(core, "Metal5", "TopMetal2", *strip)
    plate = port("gon_cdrv", "VSS", "TopMetal1")
    kit.stack(core, "TopMetal1", "TopMetal2", *plate)
    left, right = max(strip[0], plate[0]), min(strip[2], plate[2])
    for x0 in (left, (left + right - LADDER) / 2, right - LADDER):
        kit.rect(core, "TopMetal2", x0, strip[1], x0 + LADDER, plate[3])

    # vdd: a TopMetal1 plate over gon_ecomb and a column beside gon_cdrv, the pin
    drain = port("gon_cdrv", "D", "TopMetal1")
    column = (0, strip[1], plate[0] - TOP_SPACE, drain[3])
    band = (0, plate_bottom, width, plate[1] - TOP_SPACE)
    number, datatype = kit.layer("TopMetal1")
    core.add(*gdstk.boolean(gdstk.rectangle(column[:2], column[2:]), gdstk.rectangle(band[:2], band[2:]),
                            "or", layer=number, datatype=datatype))

    # vdd down to gon_ecomb's tap rail and its pull-up rows, between its Metal3 straps
    straps_above = shapes("gon_ecomb", "Metal3")
    for index in range(len(ports["gon_ecomb"]["VDD"])):
        x0, y0, x1, y1 = port("gon_ecomb", "VDD", index=index)
        taken = [(box[0], box[2]) for box in straps_above if box[1] < y1 + KEEP and box[3] > y0 - KEEP]
        middle = (y0 + y1) / 2
        for low, high in free_spans(x0, x1, taken):
            if high - low >= 1.3:
                kit.stack(core, "Metal2", "Metal5", low, y0, high, y1)
                kit.stack(core, "Metal5", "TopMetal1", low, middle - 0.65, high, middle + 0.65)

    # cascode gate from the column
    gate = port("gon_cdrv", "VDD")
    middle = (gate[1] + gate[3]) / 2
    kit.rect(core, "Metal2", plate[0] - 4.3, middle - 1.1, gate[0] - 0.3, middle + 1.1)
    kit.rect(core, "Metal2", gate[0] - 0.3, gate[1], gate[0] + 0.5, gate[3])
    kit.stack(core, "Metal2", "TopMetal1", plate[0] - 4.3, middle - 1.1, plate[0] - 1.7, middle + 1.1)

    kit.pin(core, "Metal1", "CK", *port("gon_pgctl", "CK"))
    kit.pin(core, "TopMetal1", "D", *drain)
    kit.pin(core, "Metal2", "BB", *bb)
    kit.pin(core, "TopMetal1", "VDD", *column)
    kit.pin(core, "TopMetal2", "VSS", *plate)
    return core


def picture(gds, png, width=800):
    import klayout.lay
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.TECH / "tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw gon_core, or one of its blocks alone.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--block", choices=sorted(BLOCKS), help="write this block as the top cell, its ports labelled")
    parser.add_argument("--png", type=pathlib.Path, help="also draw the written layout into this picture")
    arguments = parser.parse_args()

    if arguments.block:
        cell, ports = BLOCKS[arguments.block]()
        for name, places in ports.items():
            kit.pin(cell, places[0][0], name, *places[0][1])
    else:
        cell = draw_core()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.gds)
    if arguments.png:
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
