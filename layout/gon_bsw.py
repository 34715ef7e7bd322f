import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

EDGE_RAIL = 3.5
TIE = 1.0
ROW_GAP = 0.3
REACH = 0.6
MARGIN = 0.3
PLATE_EDGE = 0.4
PLATE_SPACE = 0.6
WIDE_SPACE = 0.6
SPINE = (0.5, 1.3)
TOPMETAL1_SPACE = 1.7
TOPMETAL2_SPACE = 2.0
BRIDGE = 4.0
PAD = 0.5


def devices():
    found = {}
    for name, words in kit.instances("gon_bsw").items():
        model = next(word for word in words if "=" not in word and word.startswith(("sg13_", "cap_")))
        found[name] = KINDS.get(model, model)
    return found


def moved(box, x, mirrored=False):
    x0, y0, x1, y1 = box
    if mirrored:
        x0, x1 = x - x1, x - x0
    else:
        x0, x1 = x + x0, x + x1
    return tuple(kit.snap(value) for value in (x0, y0, x1, y1))


def overlap(one, other):
    return (max(one[0], other[0]), max(one[1], other[1]), min(one[2], other[2]), min(one[3], other[3]))


def pad(cell, top, x, y, bottom="Metal1", size=PAD):
    box = (x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    kit.stack(cell, bottom, top, *box)
    return box


def gate_line(cell, row, below):
    # a lone gate's bar is widened so that it takes a contact
    x0, y0, x1, y1 = row["gates"][0][0], row["gates"][0][1], row["gates"][-1][2], row["gates"][-1][3]
    if x1 - x0 < 0.5:
        centre = (x0 + x1) / 2
        x0, x1 = centre - 0.25, centre + 0.25
    return kit.gate_bar(cell, {"gates": [(x0, y0, x1, y1)]}, below)


def single(cell, kind, size, x, top=None, bottom=None):
    # one device with its whole diffusion top or bottom at the given height, strips as drawn
    part = kit.mos_part(kind, size)
    if part["parts"] != 1:
        raise ValueError(f"gon_bsw draws {kind} {size} as one part only")
    activ = kit.boxes(part["cell"], "Activ")
    low, high = min(box[1] for box in activ), max(box[3] for box in activ)
    ax0, ay0 = part["active"][:2]
    y = kit.snap(top - high + ay0 if top is not None else bottom - low + ay0)
    row = kit.mos_row(cell, part, x, y)
    dx, dy = x - ax0, y - ay0
    row["strips"] = [(dx + b[0], dy + b[1], dx + b[2], dy + b[3]) for b in kit.boxes(part["cell"], "Metal1")]
    row["extent"] = (x, dy + low, x + part["width"], dy + high)
    return row


# bank: cap_cmim over its switch, the switch in two rows against the rails

def draw_bank(name, cap_size, switch_size, kind, height):
    cell = gdstk.Cell(name)
    cap = kit.device("cmim", w=f"{cap_size['w']:g}u", l=f"{cap_size['l']:g}u")
    plate = kit.boxes(cap, "Metal5")[0]
    counts = [switch_size["ng"] - switch_size["ng"] // 2, switch_size["ng"] // 2]
    parts = [kit.mos_part(kind, {"w": switch_size["w"] * count / switch_size["ng"], "l": switch_size["l"], "ng": count})
             for count in counts]
    span = max([part["width"] for part in parts] + [plate[2] - plate[0]])

    # sources straight into the rails; the drains' Metal3 and Metal4 fill the bank under the cap
    # and keep 0.6 um off the rails, as wide metal must (Mn.f)
    rows, lines = [], []
    for index, part in enumerate(parts):
        x = kit.snap(MARGIN + (span - part["width"]) / 2)
        bottom = index == 0
        y = EDGE_RAIL + ROW_GAP if bottom else height - EDGE_RAIL - ROW_GAP - part["height"]
        row = kit.mos_row(cell, part, x, kit.snap(y))
        x0, y0, x1, y1 = row["active"]
        rail = EDGE_RAIL - REACH if bottom else height - EDGE_RAIL + REACH
        # Metal2 on the half of each source toward its rail only: it carries most of the current
        # there, and a whole strip beside each drain would add 30 fF to the open plate
        middle = kit.snap((y0 + y1) / 2)
        for centre in row["sources"]:
            kit.rect(cell, "Metal1", centre - kit.STRIP / 2, min(y0, rail), centre + kit.STRIP / 2, max(y1, rail))
        kit.strips(cell, row["sources"], y0 if bottom else middle, middle if bottom else y1, reach=rail)
        kit.strips(cell, row["drains"], y0, y1)
        low, high = (y0 + WIDE_SPACE - ROW_GAP, y1) if bottom else (y0, y1 - WIDE_SPACE + ROW_GAP)
        for centre in row["drains"]:
            kit.vias(cell, "Metal2", centre - kit.STRIP / 2, low, centre + kit.STRIP / 2, high)
        lines.append(kit.gate_bar(cell, row, below=not bottom))
        rows.append(row)
    fill = (min(row["active"][0] for row in rows), rows[0]["active"][1] + WIDE_SPACE - ROW_GAP,
            max(row["active"][2] for row in rows), rows[1]["active"][3] - WIDE_SPACE + ROW_GAP)
    kit.stack(cell, "Metal3", "Metal4", *fill)

    # the cap centred over the rows, its bottom plate on the fill
    px0 = MARGIN + (span - (plate[2] - plate[0])) / 2
    py0 = (height - (plate[3] - plate[1])) / 2
    shift = (px0 - plate[0], py0 - plate[1])
    kit.place(cell, cap, *shift)
    top_plate = tuple(kit.snap(value + shift[index % 2]) for index, value in enumerate(kit.boxes(cap, "TopMetal1")[0]))
    bottom_plate = (px0, py0, px0 + plate[2] - plate[0], py0 + plate[3] - plate[1])
    kit.vias(cell, "Metal4", *overlap(fill, bottom_plate))
    x_low, x_high = min(px0, fill[0]), max(bottom_plate[2], fill[2])

    # gate spine beside the rows, joining both bars
    right = max(row["active"][2] for row in rows)
    spine = (right + SPINE[0], lines[0][1], right + SPINE[1], lines[1][3])
    for line in lines:
        kit.rect(cell, "Metal1", line[2], line[1], spine[2], line[3])
        kit.vias(cell, "Metal1", spine[0], line[1], spine[2], line[3])
    return cell, {"plate": (x_low, bottom_plate[1], x_high, bottom_plate[3]), "top_plate": top_plate,
                  "spine": spine, "upper": rows[1]["active"]}


# plate bias: the diode outside, the follower toward the middle, the plate pad between them

def drains_to(cell, inverter, names, level):
    # each drain strip on Metal2 up or down to a Metal3 line at level, with its vias
    for name in names:
        for centre in inverter[name]["drains"]:
            x0, x1 = centre - kit.STRIP / 2, centre + kit.STRIP / 2
            y0, y1 = inverter[name]["active"][1], inverter[name]["active"][3]
            kit.rect(cell, "Metal2", x0, min(y0, level[0]), x1, max(y1, level[1]))
            kit.vias(cell, "Metal2", x0, level[0], x1, level[1])


def draw_bias(follower_size, diode_size, kind, level, vdd_level, bandb_level):
    cell = gdstk.Cell("gon_bsw_bias")
    diode = single(cell, kind, diode_size, 0.0, top=level)
    follower = single(cell, kind, follower_size, kit.snap(diode["extent"][2] + 1.0), top=level)

    # diode source up to the rail; its gate, drain and the follower's source on the plate
    ground = diode["strips"][0]
    centre = (ground[0] + ground[2]) / 2
    kit.rect(cell, "Metal1", centre - kit.STRIP / 2, ground[1], centre + kit.STRIP / 2, level + EDGE_RAIL)
    plate_strip, source = diode["strips"][-1], follower["strips"][0]
    diode_line = gate_line(cell, diode, below=True)
    kit.rect(cell, "Metal1", diode_line[2], diode_line[1], plate_strip[2], plate_strip[3])
    kit.rect(cell, "Metal1", plate_strip[0], plate_strip[1], source[2], plate_strip[3])
    plate_pad = pad(cell, "Metal4", kit.snap((plate_strip[2] + source[0]) / 2), kit.snap(level - PAD / 2 - 0.05))

    # follower gate to bandb below, drain to vdd beside it
    line = gate_line(cell, follower, below=True)
    middle = kit.snap((line[0] + line[2]) / 2)
    bandb = pad(cell, "Metal3", middle, kit.snap(line[1] - 0.12))
    kit.rect(cell, "Metal3", bandb[0], bandb_level[0], bandb[2], bandb[3])
    drain = follower["strips"][-1]
    lane = (kit.snap(drain[2] + 0.4), kit.snap(drain[2] + 0.9))
    kit.rect(cell, "Metal1", drain[0], drain[1], lane[1], drain[3])
    kit.vias(cell, "Metal1", lane[0], drain[1], lane[1], drain[3])
    kit.rect(cell, "Metal2", lane[0], vdd_level[0], lane[1], drain[3])

    # one thick-oxide box over both devices and their bars
    kit.rect(cell, "ThickGateOx", diode["extent"][0] - 0.37, min(diode_line[1], line[1]) - 0.4,
             follower["extent"][2] + 0.37, max(diode["extent"][3], follower["extent"][3]) + 0.52)
    return cell, {"plate": plate_pad, "bandb": (bandb[0], bandb_level[0], bandb[2], bandb[3]),
                  "vdd": (lane[0], vdd_level[0], lane[1], vdd_level[1])}


def draw_bsw():
    size = kit.sizes("gon_bsw")
    kinds = devices()
    top = gdstk.Cell("gon_bsw")

    # height from the gate capacitor, whose plate overlaps both rails
    gate_cap = kit.device("cmim", w=f"{size['XCG']['w']:g}u", l=f"{size['XCG']['l']:g}u")
    gate_plate = kit.boxes(gate_cap, "Metal5")[0]
    height = kit.snap(gate_plate[3] - gate_plate[1] + 2 * PLATE_EDGE)

    bank_d, at_d = draw_bank("gon_bsw_bank_d", size["XCBD"], size["XMSD"], kinds["XMSD"], height)
    bank_p, at_p = draw_bank("gon_bsw_bank_p", size["XCBP"], size["XMSP"], kinds["XMSP"], height)

    # floorplan: d bank, the gate island, the gate capacitor, p bank mirrored
    kit.place(top, bank_d, 0, 0)
    inset = kit.boxes(gate_cap, "TopMetal1")[0][0] - gate_plate[0]
    island_x = kit.snap(max(at_d["plate"][2] + PLATE_SPACE, at_d["top_plate"][2] + TOPMETAL1_SPACE))
    gx0 = kit.snap(island_x + kit.ISLAND + max(PLATE_SPACE, TOPMETAL1_SPACE - inset))
    gx1 = kit.snap(gx0 + gate_plate[2] - gate_plate[0])
    width = kit.snap(gx1 + PLATE_SPACE + at_p["plate"][2])
    kit.place(top, bank_p, width, 0, mirror_x=True)
    kit.place(top, gate_cap, gx0 - gate_plate[0], PLATE_EDGE - gate_plate[1])
    d = {key: moved(value, 0) for key, value in at_d.items()}
    p = {key: moved(value, width, True) for key, value in at_p.items()}
    gate_top = tuple(kit.snap(value + (gx0 - gate_plate[0], PLATE_EDGE - gate_plate[1])[index % 2])
                     for index, value in enumerate(kit.boxes(gate_cap, "TopMetal1")[0]))

    # rails, both vss; the bottom one leaves Metal2 windows for band and vdd, beside the inverters
    band_x = kit.snap(gx0 + 9.4)
    column_a = kit.snap(band_x + 0.6)
    column_b = kit.snap(column_a + 2.5)
    widest = max(kit.mos_part(kinds[name], size[name])["width"] for name in ("XMI2N", "XMI2P"))
    vdd_x = kit.snap(column_b + widest + 1.2)
    windows = [(band_x - 0.4, band_x + 0.8), (vdd_x - 0.4, vdd_x + 1.4)]
    for low, high, tie in ((0, EDGE_RAIL, 0.03), (height - EDGE_RAIL, height, height - 0.03 - TIE)):
        kit.place(top, kit.device("ptap1", w=f"{width - 0.2:.3f}u", l=f"{TIE:.3f}u"), 0.1, tie)
        kit.rect(top, "Metal1", 0, low, width, high)
        kit.stack(top, "Metal3", "Metal4", 0, low, width, high)
        pieces = [(0, width)] if low else [(0, windows[0][0]), (windows[0][1], windows[1][0]), (windows[1][1], width)]
        for x0, x1 in pieces:
            kit.stack(top, "Metal1", "Metal3", x0, low, x1, high)
    # Metal5 on the rails too, joined by the gate capacitor's bottom plate
    reach = kit.snap(min(d["plate"][1], p["plate"][1]) - WIDE_SPACE)
    for low, high, rail in ((0, reach, (0, EDGE_RAIL)), (height - reach, height, (height - EDGE_RAIL, height))):
        kit.rect(top, "Metal5", 0, low, width, high)
        kit.vias(top, "Metal4", 0, max(low, rail[0]), width, min(high, rail[1]))

    # inverters: nmos on the bottom rail, pmos under the vdd tap, the channel between their bars
    n_top = EDGE_RAIL + ROW_GAP + max(size[name]["w"] / size[name]["ng"] for name in ("XMI1N", "XMI2N"))
    gate_level = (kit.snap(n_top + 0.9), kit.snap(n_top + 1.4))
    bandb_level = (kit.snap(n_top + 1.7), kit.snap(n_top + 2.1))
    p_bottom = kit.snap(n_top + 2.94)
    inverter = {}
    for name, x in (("XMI1N", column_a), ("XMI2N", column_b)):
        inverter[name] = single(top, kinds[name], size[name], x, top=n_top)
    for name, x in (("XMI1P", column_a), ("XMI2P", column_b)):
        inverter[name] = single(top, kinds[name], size[name], x, bottom=p_bottom)
    pmos_top = max(inverter[name]["extent"][3] for name in ("XMI1P", "XMI2P"))
    tap = (kit.snap(pmos_top + 1.0), kit.snap(pmos_top + 2.0))

    lines = {}
    for name, row in inverter.items():
        x0, y0, x1, y1 = row["active"]
        low = name.endswith("N")
        supply = EDGE_RAIL - REACH if low else tap[0] + 0.5
        for centre in row["sources"]:
            kit.rect(top, "Metal1", centre - kit.STRIP / 2, min(y0, supply), centre + kit.STRIP / 2, max(y1, supply))
        kit.strips(top, row["drains"], y0, y1)
        lines[name] = gate_line(top, row, below=not low)
    for first, second, column in (("XMI1N", "XMI1P", column_a), ("XMI2N", "XMI2P", column_b)):
        jumper = (column - 0.6, column - 0.3)
        for name in (first, second):
            kit.rect(top, "Metal1", jumper[0], lines[name][1], lines[name][2], lines[name][3])
        kit.rect(top, "Metal1", jumper[0], lines[first][1], jumper[1], lines[second][3])

    # band up from its pin to the first jumper
    band = (column_a - 0.65, column_a - 0.25)
    kit.vias(top, "Metal1", column_a - 0.6, gate_level[0] - 0.45, column_a - 0.3, gate_level[0] - 0.05)
    kit.rect(top, "Metal2", band[0], 0, band[1], gate_level[0] - 0.05)

    # bandb: first inverter's drains and the second jumper on a Metal3 line
    drains_to(top, inverter, ("XMI1N", "XMI1P"), bandb_level)
    kit.stack(top, "Metal1", "Metal3", column_b - 0.7, bandb_level[0], column_b - 0.3, bandb_level[1])

    # gate: second inverter's drains onto the Metal3 gate line
    drains_to(top, inverter, ("XMI2N", "XMI2P"), gate_level)

    # plate bias at both ends, the followers' gates on the bandb line
    bias, at_bias = draw_bias(size["XMBD"], size["XMDD"], kinds["XMBD"], height - EDGE_RAIL - 0.6, tap, bandb_level)
    bias_x = (kit.snap(gx0 + 1.0), kit.snap(gx1 - 1.0))
    kit.place(top, bias, bias_x[0], 0)
    kit.place(top, bias, bias_x[1], 0, mirror_x=True)
    bias_d = {key: moved(value, bias_x[0]) for key, value in at_bias.items()}
    bias_p = {key: moved(value, bias_x[1], True) for key, value in at_bias.items()}
    kit.rect(top, "Metal3", bias_d["bandb"][0], bandb_level[0], bias_p["bandb"][2], bandb_level[1])

    # vdd tap and well, and the Metal4 lane down to the pin
    tap_x = (kit.snap(bias_d["vdd"][0] - 0.3), kit.snap(bias_p["vdd"][2] + 0.3))
    kit.place(top, kit.device("ntap1", w=f"{tap_x[1] - tap_x[0]:.3f}u", l=f"{tap[1] - tap[0]:.3f}u"), tap_x[0], tap[0])
    kit.rect(top, "Metal1", tap_x[0], tap[0], tap_x[1], tap[1])
    for lane in (bias_d["vdd"], bias_p["vdd"]):
        kit.vias(top, "Metal1", lane[0], tap[0], lane[2], tap[1])
    well_bottom = min(inverter[name]["active"][1] for name in ("XMI1P", "XMI2P")) - 0.31
    kit.rect(top, "NWell", tap_x[0] - 0.24, well_bottom, tap_x[1] + 0.24, tap[1] + 0.24)
    kit.rect(top, "Metal2", vdd_x, 0, vdd_x + 1.0, EDGE_RAIL + 1.3)
    kit.stack(top, "Metal2", "Metal4", vdd_x, EDGE_RAIL + 0.5, vdd_x + 1.0, EDGE_RAIL + 1.3)
    kit.rect(top, "Metal4", vdd_x, EDGE_RAIL + 0.5, vdd_x + 1.0, tap[1])
    kit.stack(top, "Metal1", "Metal4", vdd_x, tap[0], vdd_x + 1.0, tap[1])

    # gate line from spine to spine, under the island
    kit.rect(top, "Metal3", d["spine"][0], gate_level[0], p["spine"][2], gate_level[1])
    for spine in (d["spine"], p["spine"]):
        kit.rect(top, "Metal2", spine[0], min(spine[1], gate_level[0]), spine[2], spine[3])
        kit.vias(top, "Metal2", spine[0], gate_level[0], spine[2], gate_level[1])

    # the gate capacitor's top plate reaches the island over TopMetal2, since TopMetal1 may not
    # cross a MIM edge (MIM.e)
    middle = (gate_level[0] + gate_level[1]) / 2
    island = (island_x, kit.snap(middle - BRIDGE / 2), island_x + kit.ISLAND, kit.snap(middle + BRIDGE / 2))
    kit.stack(top, "Metal3", "TopMetal2", *island)
    bridge = (island[0], island[1], kit.snap(gate_top[0] + 3.0), island[3])
    kit.rect(top, "TopMetal2", *bridge)
    kit.vias(top, "TopMetal1", *overlap(bridge, gate_top))

    # plates to their bias devices on Metal4
    for upper, plate_pad in ((d["upper"], bias_d["plate"]), (p["upper"], bias_p["plate"])):
        kit.rect(top, "Metal4", min(upper[0], plate_pad[0]), plate_pad[1], max(upper[2], plate_pad[2]), plate_pad[3])

    # d and p out to the edges on TopMetal2
    d_strap = (0, d["top_plate"][1], min(d["top_plate"][2], island[0] - TOPMETAL2_SPACE), d["top_plate"][3])
    p_strap = (p["top_plate"][0], p["top_plate"][1], width, p["top_plate"][3])
    for plate, strap in ((d["top_plate"], d_strap), (p["top_plate"], p_strap)):
        kit.rect(top, "TopMetal2", *strap)
        kit.vias(top, "TopMetal1", *overlap(plate, strap))

    ports = {"BAND": ("Metal2", (band[0], 0, band[1], EDGE_RAIL)),
             "D": ("TopMetal2", d_strap), "P": ("TopMetal2", p_strap),
             "VDD": ("Metal2", (vdd_x, 0, vdd_x + 1.0, EDGE_RAIL)),
             "VSS": ("Metal5", (0, 0, width, reach))}
    return top, ports


def main():
    parser = argparse.ArgumentParser(description="Draw gon_bsw, the band-2 banks and their switches.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--png", type=pathlib.Path, help="also draw the written layout into this picture")
    arguments = parser.parse_args()

    cell, ports = draw_bsw()
    for name, (metal, box) in ports.items():
        kit.pin(cell, metal, name, *box)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"gon_bsw {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if arguments.png:
        from gon_core import picture
        picture(arguments.gds, arguments.png, width=1000)


if __name__ == "__main__":
    main()
