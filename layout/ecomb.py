import gdstk

import kit

WIDTH = 60.98
EDGE = 1.78
GAP = 0.8
CHANNEL = 1.5
LINE = (0.24, 0.70)
ROW_GAP = 2.5
SPACE = 0.9
PAD = (0.25, 0.57)
TRACK = (0.83, 1.13)
RAIL = 1.0
TAP_ROW = 1.2


def gate_line(cell, gates, below):
    # the kit's gate bar over a run of gates, widened so that a lone gate still takes a contact
    x0, y0, x1, y1 = gates[0][0], gates[0][1], gates[-1][2], gates[-1][3]
    if x1 - x0 < 0.5:
        centre = (x0 + x1) / 2
        x0, x1 = centre - 0.25, centre + 0.25
    kit.gate_bar(cell, {"gates": [(x0, y0, x1, y1)]}, below)
    return x0, x1


def drain_bus(cell, row, extend=0.0):
    x0, y0, x1, y1 = row["active"]
    kit.strips(cell, row["drains"], y0, y1)
    left, right = row["drains"][0] - 0.105, row["drains"][-1] + 0.105 + extend
    kit.rect(cell, "Metal2", left, y0, right, y1)
    return left, y0, right, y1


def strap(cell, x0, x1, lands):
    # Metal3 over the lands, each a (layer, y0, y1) band under it
    low = min(land[1] for land in lands)
    high = max(land[2] for land in lands)
    kit.rect(cell, "Metal3", x0, low, x1, high)
    for name, y0, y1 in lands:
        if name == "Metal1":
            kit.stack(cell, "Metal1", "Metal3", x0, y0, x1, y1)
        else:
            kit.vias(cell, "Metal2", x0, y0, x1, y1)


def free(taken, target, width):
    # the nearest centre to target whose strap keeps 0.3 um from those taken
    for step in range(400):
        for centre in (target + step * 0.05, target - step * 0.05):
            if all(abs(centre - other) >= (width + other_width) / 2 + 0.3 for _, other, other_width, _ in taken):
                return kit.snap(centre)
    raise ValueError(f"no room for a strap near {target}")


def jumper(cell, x0, x1, low, high):
    # Metal1 between the facing gate lines of a p and n pair
    kit.rect(cell, "Metal1", x0, low + 0.28, x1, high - 0.28)


def draw_ecomb(least=WIDTH):
    size = kit.sizes("gon_ecomb")
    cell = gdstk.Cell("gon_ecomb")

    # nor pull-ups: two-finger parts of XMNPB and XMNPA alternate, so every np strip
    # sits between one finger of each and carries their current straight across
    pull_b, pull_a = size["XMNPB"], size["XMNPA"]
    assert pull_b == pull_a and pull_b["ng"] % 2 == 0, "the interleaved rows need equal, even-fingered pull-ups"
    pair = kit.mos_part("pmos", {"w": pull_b["w"] * 2 / pull_b["ng"], "l": pull_b["l"], "ng": 2})
    count = pull_b["ng"]
    per_row = (count + 1) // 2
    row_part = dict(pair, parts=per_row, width=pair["active"][2] - pair["active"][0] + (per_row - 1) * pair["step"])
    width = max(least, row_part["width"] + 2 * EDGE)
    left = (width - row_part["width"]) / 2
    right = left + row_part["width"]

    # driver rows: p over the channel, n under it
    devices = {name: kit.mos_part("pmos" if name.endswith("P") else "nmos", size[name])
               for name in size if name.startswith("XM") and not name.startswith("XMNP")}
    rail = (0.0, RAIL)
    n_top = rail[1] + 0.5 + max(part["height"] for name, part in devices.items() if name.endswith("N"))
    p_bottom = n_top + CHANNEL
    p_top = p_bottom + max(part["height"] for name, part in devices.items() if name.endswith("P"))
    tap = (p_top + 0.74, p_top + 0.74 + TAP_ROW)
    nor_bottom = [tap[1] + LINE[1] + SPACE]
    nor_bottom.append(nor_bottom[0] + pair["height"] + ROW_GAP)
    top = nor_bottom[1] + pair["height"] + LINE[1] + SPACE + 1.0
    bb_bus = (top - 1.0, top)
    track = (n_top + TRACK[0], n_top + TRACK[1])
    pad = (n_top + PAD[0], n_top + PAD[1])

    # nor rows, a checkerboard of the two devices; the metal2 lines keep 0.9 um apart, as their
    # sidewalls along both rows would otherwise add 10 to 20 fF to each of a, bn and np
    middle = pair["height"] / 2
    vdd_band = (SPACE - LINE[0], middle - 0.95)
    np_band = (middle - 0.15, middle + 0.15)
    bb_band = (middle + 0.95, pair["height"] + LINE[0] - SPACE)
    nor = []
    for index, bottom in enumerate(nor_bottom):
        parts = per_row if index == 0 else count - per_row
        row = kit.mos_row(cell, dict(row_part, parts=parts), left, bottom)
        a_parts = [p for p in range(parts) if (p + index) % 2 == 1]
        bn_parts = [p for p in range(parts) if (p + index) % 2 == 0]
        y0, y1 = row["active"][1], row["active"][3]
        for centres, band in ((row["sources"], np_band),
                              ([row["drains"][p] for p in bn_parts], vdd_band),
                              ([row["drains"][p] for p in a_parts], bb_band)):
            for centre in centres:
                kit.rect(cell, "Metal1", centre - 0.105, y0 + band[0], centre + 0.105, y0 + band[1])
                kit.vias(cell, "Metal1", centre - 0.105, y0 + band[0], centre + 0.105, y0 + band[1])
        for members, below in ((a_parts, False), (bn_parts, True)):
            for p in members:
                gate_line(cell, row["gates"][2 * p:2 * p + 2], below)
            line = (y0 - 0.54, y0 - 0.28) if below else (y1 + 0.28, y1 + 0.54)
            kit.rect(cell, "Metal1", row["gates"][0][0], line[0], row["gates"][-1][2], line[1])
            kit.vias(cell, "Metal1", row["gates"][0][0], line[0], row["gates"][-1][2], line[1])
        kit.rect(cell, "Metal2", left, y1 + LINE[0], right, y1 + LINE[1])
        kit.rect(cell, "Metal2", left, y0 - LINE[1], right, y0 - LINE[0])
        kit.rect(cell, "Metal2", 0.3, y0 + vdd_band[0], width - 0.3, y0 + vdd_band[1])
        kit.rect(cell, "Metal2", left, y0 + np_band[0], right, y0 + np_band[1])
        kit.rect(cell, "Metal2", left, y0 + bb_band[0], right, y0 + bb_band[1])
        nor.append({"a": (y1 + LINE[0], y1 + LINE[1]), "bn": (y0 - LINE[1], y0 - LINE[0]),
                    "vdd": (y0 + vdd_band[0], y0 + vdd_band[1]), "np": (y0 + np_band[0], y0 + np_band[1]),
                    "bb": (y0 + bb_band[0], y0 + bb_band[1])})
    kit.rect(cell, "Metal2", left, bb_bus[0], right, bb_bus[1])

    # driver columns, left to right: a1, a2, a, the a pull-down, the resistor, b3, bn and the bn pull-down
    placed = {}

    def put(name, x):
        part = devices[name]
        y = p_bottom if name.endswith("P") else n_top - part["height"]
        placed[name] = kit.mos_row(cell, part, x, y)
        return x + part["width"]

    x = 1.4
    for names in (("XMA1P", "XMA1N"), ("XMA2P", "XMA2N"), ("XMA3P", "XMA3N")):
        x = max(put(name, x) for name in names) + GAP
    after_a = put("XMNNA", x)
    bb_a = (after_a + 0.24, after_a + 1.24)
    body = (bb_a[1] + 0.44, bb_a[1] + 2.44)
    x = body[1] + 0.2 + GAP
    x = put("XMB3P", x)
    put("XMB3N", placed["XMB3P"]["active"][0])
    x = put("XMB6P", x + GAP)
    after_bn = put("XMB6N", placed["XMB6P"]["active"][0])
    put("XMNNB", after_bn + GAP)
    # a driver row grown past the nor rows widens the block, and everything is drawn again
    if placed["XMNNB"]["active"][2] > width - 1.0:
        return draw_ecomb(kit.snap(placed["XMNNB"]["active"][2] + 1.0))

    # sources to the rails, drains onto metal2, gate lines into the channel
    buses, lines = {}, {}
    for name, row in placed.items():
        x0, y0, x1, y1 = row["active"]
        p_type = name.endswith("P")
        if name == "XMA1N":
            kit.strips(cell, row["sources"], y0, y1, reach=rail[0])
        else:
            kit.strips(cell, row["sources"], y0, y1, reach=tap[0] + 0.5 if p_type else rail[1] - 0.5,
                   width=devices[name]["strip"], up=False)
        buses[name] = drain_bus(cell, row, extend=bb_a[1] - row["drains"][-1] - 0.105 if name == "XMNNA" else 0.0)
        gates = row["gates"]
        if name.startswith("XMA1"):
            gates = [(x0 - 0.3,) + gates[0][1:]] + gates
        lines[name] = gate_line(cell, gates, below=p_type)
    for name in ("XMA1", "XMA2", "XMA3", "XMB3", "XMB6"):
        x0 = max(lines[name + "P"][0], lines[name + "N"][0])
        jumper(cell, x0, x0 + 0.3, n_top, p_bottom)
    a_bus = buses["XMA3P"]
    kit.rect(cell, "Metal2", a_bus[2], a_bus[1], bb_a[0] - 0.24, a_bus[3])

    # channel tracks, ckd from the bottom edge
    def spur(centre):
        kit.rect(cell, "Metal2", centre - 0.105, n_top, centre + 0.105, p_bottom)
        return centre

    def land(x0, x1):
        kit.rect(cell, "Metal2", x0, track[0], x1, track[1])

    ckd = (0.5, 0.9)
    kit.rect(cell, "Metal2", ckd[0], rail[0], ckd[1], track[1])
    jumper_a1 = lines["XMA1N"][0]
    land(ckd[0], jumper_a1 + 0.3)
    kit.vias(cell, "Metal1", jumper_a1, track[0], jumper_a1 + 0.3, track[1])

    a1 = spur(placed["XMA1N"]["drains"][0])
    jumper_a2 = max(lines["XMA2P"][0], lines["XMA2N"][0])
    land(a1 - 0.105, jumper_a2 + 0.3)
    kit.vias(cell, "Metal1", jumper_a2, track[0], jumper_a2 + 0.3, track[1])

    a2 = spur(placed["XMA2N"]["drains"][-1])
    drop = (body[0] + 0.05, body[0] + 0.45)
    land(a2 - 0.105, drop[1])
    jumper_a3 = max(lines["XMA3P"][0], lines["XMA3N"][0])
    kit.vias(cell, "Metal1", jumper_a3, track[0], jumper_a3 + 0.3, track[1])

    # tau resistor, a2 into its upper head and a3 out of its lower one
    resistor = kit.device("rppd", w=f"{size['XRTAU']['w']:g}u", l=f"{size['XRTAU']['l']:g}u")
    heads = kit.boxes(resistor, "Metal1")
    r_y = n_top - 1.5 - heads[-1][3]
    kit.place(cell, resistor, body[0], r_y)
    low_head, high_head = [(body[0] + h[0], r_y + h[1], body[0] + h[2], r_y + h[3]) for h in (heads[0], heads[-1])]
    kit.rect(cell, "Metal2", drop[0], high_head[1], drop[1], track[1])
    kit.vias(cell, "Metal1", drop[0], high_head[1], drop[1], high_head[3])
    rise = (body[1] + 0.32, body[1] + 0.72)
    kit.rect(cell, "Metal2", body[1] - 0.6, low_head[1], rise[1], low_head[3])
    kit.vias(cell, "Metal1", body[1] - 0.6, low_head[1], body[1] - 0.1, low_head[3])
    kit.rect(cell, "Metal2", rise[0], low_head[1], rise[1], track[1])
    jumper_b3 = max(lines["XMB3P"][0], lines["XMB3N"][0])
    land(rise[0], jumper_b3 + 0.3)
    kit.vias(cell, "Metal1", jumper_b3, track[0], jumper_b3 + 0.3, track[1])

    b3 = spur(placed["XMB3N"]["drains"][-1])
    jumper_b6 = max(lines["XMB6P"][0], lines["XMB6N"][0])
    land(b3 - 0.105, jumper_b6 + 0.3)
    kit.vias(cell, "Metal1", jumper_b6, track[0], jumper_b6 + 0.3, track[1])

    # vssv from xma1n's sources straight down to the bottom edge
    vssv = (placed["XMA1N"]["sources"][0] - 0.305, placed["XMA1N"]["sources"][-1] + 0.105)
    kit.rect(cell, "Metal2", vssv[0], rail[0], vssv[1], rail[1])
    vddv = (vssv[1] + 0.35, vssv[1] + 0.75)
    kit.rect(cell, "Metal2", vddv[0], rail[0], vddv[1], rail[1])

    # metal3 straps: a and bn from their drivers to both nor rows, bb from the pull-downs to the top bus
    def n_bus(name):
        return "Metal2", buses[name][1], buses[name][3]

    def nor_band(key):
        return [("Metal2",) + row[key] for row in nor]

    a_x = placed["XMA3N"]["active"]
    bn_x = placed["XMB6N"]["active"]
    a_gate = lines["XMNNA"]
    bn_gate = lines["XMNNB"]
    straps = []
    for fraction in (0.25, 0.75):
        centre = a_x[0] + fraction * (a_x[2] - a_x[0])
        straps.append(("A", centre, 0.8, [n_bus("XMA3N"), n_bus("XMA3P")] + nor_band("a")))
        centre = bn_x[0] + fraction * (bn_x[2] - bn_x[0])
        straps.append(("BN", centre, 0.8, [n_bus("XMB6N"), n_bus("XMB6P")] + nor_band("bn")))
    straps.append(("A", (a_gate[0] + a_gate[1]) / 2, 0.8, [("Metal1",) + pad, n_bus("XMA3P")] + nor_band("a")))
    straps.append(("BN", bn_gate[0] + 0.5, 0.8, [("Metal1",) + pad, n_bus("XMB6P")] + nor_band("bn")))
    to_top = nor_band("bb") + [("Metal2",) + bb_bus]
    straps.append(("BB", (bb_a[0] + bb_a[1]) / 2, 1.0, [n_bus("XMNNA")] + to_top))
    pull = placed["XMNNB"]["active"]
    for fraction in (0.3, 0.6, 0.9):
        centre = min(pull[0] + fraction * (pull[2] - pull[0]), right - 0.5)
        straps.append(("BB", centre, 1.0, [n_bus("XMNNB")] + to_top))
    for net, fractions, strap_width, lands in (("BB", (0.04, 0.19, 0.45, 0.66), 1.0, to_top),
                                                ("VDD", (0.08, 0.5, 0.77), 0.8, [("Metal2",) + tap] + nor_band("vdd")),
                                                ("np", (0.27, 0.54), 0.6, nor_band("np"))):
        for fraction in fractions:
            centre = free(straps, left + fraction * (right - left), strap_width)
            straps.append((net, centre, strap_width, lands))
    for _, centre, strap_width, lands in straps:
        strap(cell, kit.snap(centre - strap_width / 2), kit.snap(centre + strap_width / 2), lands)

    # ties, wells and rails
    # the tie's pSD reaches 0.03 um past its active, kept inside the bottom edge
    kit.place(cell, kit.device("ptap1", w=f"{width - 0.2:.3f}u", l=f"{RAIL - 0.06:.3f}u"), 0.1, rail[0] + 0.03)
    kit.rect(cell, "Metal1", 0.1, rail[0], width - 0.1, rail[1])
    vss_start = vddv[1] + 0.4
    kit.stack(cell, "Metal1", "Metal2", vss_start, rail[0], width - 0.1, rail[1])
    kit.place(cell, kit.device("ntap1", w=f"{width - 0.6:.3f}u", l=f"{TAP_ROW:.3f}u"), 0.3, tap[0])
    kit.stack(cell, "Metal1", "Metal2", 0.3, tap[0], width - 0.3, tap[1])
    for x0 in (0.3, width - 1.2):
        kit.rect(cell, "Metal2", x0, tap[0], x0 + 0.9, nor[1]["vdd"][1])
    kit.rect(cell, "NWell", 0.06, n_top + CHANNEL / 2, width - 0.06, nor_bottom[1] + pair["height"] + 0.9)

    ports = {"BB": [("Metal2", (left, bb_bus[0], right, bb_bus[1]))],
             "CKD": [("Metal2", (ckd[0], rail[0], ckd[1], rail[1]))],
             "VSSV": [("Metal2", (vssv[0], rail[0], vssv[1], rail[1]))],
             "VDDV": [("Metal2", (vddv[0], rail[0], vddv[1], rail[1]))],
             "VDD": [("Metal2", (0.3, tap[0], width - 0.3, tap[1]))]
             + [("Metal2", (0.3, row["vdd"][0], width - 0.3, row["vdd"][1])) for row in nor],
             "VSS": [("Metal2", (vss_start, rail[0], width - 0.1, rail[1]))]}
    return cell, ports
