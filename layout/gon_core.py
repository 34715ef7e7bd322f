import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
from control import draw_dline, draw_pgctl  # noqa: E402
from driver import draw_cdrv  # noqa: E402
from ecomb import draw_ecomb  # noqa: E402
from switches import draw_psw  # noqa: E402

# each drawer returns its cell and its ports as {port: [(metal, (x0, y0, x1, y1)), ...]} in the block's own um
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
