import gdstk

import kit


def draw_cdrv():
    size = kit.sizes("gon_cdrv")
    cell = gdstk.Cell("gon_cdrv")
    switch, cascode = kit.mos_part("nmos", size["XM1"]), kit.mos_part("nmos", size["XM2"])
    width = max(switch["width"], cascode["width"])
    left = kit.TAP + 1.0
    right = left + width + 1.0 + kit.TAP

    # switch over its gate bus
    bus = (kit.TAP + 0.3, kit.TAP + 2.42)
    lower = kit.mos_row(cell, switch, left + kit.snap((width - switch["width"]) / 2), bus[1] + 0.28)
    sx0, sy0, sx1, sy1 = lower["active"]
    kit.gate_bar(cell, lower, below=True)
    kit.stack(cell, "Metal1", "Metal2", sx0, bus[0], sx1, bus[1])
    # the x bar is 2.4 um high for the 10 mA that spreads sideways to the wider cascode
    x_bar = (sy1 + 0.25, sy1 + 2.65)
    kit.strips(cell, lower["sources"], sy0, sy1)
    kit.strips(cell, lower["drains"], sy0, sy1, reach=x_bar[0], width=switch["strip"], up=False)

    # cascode over the x bar, its gate on vdd
    upper = kit.mos_row(cell, cascode, left + kit.snap((width - cascode["width"]) / 2), x_bar[1] + 0.25)
    cx0, cy0, cx1, cy1 = upper["active"]
    kit.strips(cell, upper["sources"], cy0, cy1, reach=x_bar[1], width=cascode["strip"], up=False)
    kit.strips(cell, upper["drains"], cy0, cy1)
    kit.stack(cell, "Metal1", "Metal3", min(sx0, cx0), x_bar[0], max(sx1, cx1), x_bar[1])
    kit.gate_bar(cell, upper, below=False)
    vdd = (cy1 + 0.28, cy1 + 1.1)
    kit.stack(cell, "Metal1", "Metal2", cx0, vdd[0], cx1, vdd[1])
    kit.rect(cell, "Metal2", 0, vdd[0], right, vdd[1])

    # substrate ring
    top = vdd[1] + 0.3 + kit.TAP
    kit.ptap_ring(cell, 0, 0, right, top)

    # source and drain plates, Metal3 to TopMetal1, 0.6 um off the x bar (Mn.f)
    vss = (0, x_bar[0] - 0.6)
    for centre in lower["sources"]:
        kit.vias(cell, "Metal2", centre - kit.STRIP / 2, sy0, centre + kit.STRIP / 2, vss[1])
    for x in (0, right - kit.TAP):
        kit.stack(cell, "Metal1", "Metal3", x, bus[0], x + kit.TAP, vss[1])
    # Metal3 keeps off the gate bus, which would gain 4 fF from it
    kit.rect(cell, "Metal3", 0, sy0, right, vss[1])
    kit.vias(cell, "Metal3", 0, sy0, right, vss[1])
    kit.stack(cell, "Metal4", "TopMetal1", 0, vss[0], right, vss[1])
    d = (x_bar[1] + 0.6, top)
    for centre in upper["drains"]:
        kit.vias(cell, "Metal2", centre - kit.STRIP / 2, d[0], centre + kit.STRIP / 2, cy1)
    kit.stack(cell, "Metal3", "TopMetal1", 0, d[0], right, d[1])

    ports = {"BB": [("Metal2", (sx0, bus[0], sx1, bus[1]))],
             "D": [("TopMetal1", (0, d[0], right, d[1])), ("Metal5", (0, d[0], right, d[1]))],
             "VDD": [("Metal2", (0, vdd[0], right, vdd[1]))],
             "VSS": [("TopMetal1", (0, vss[0], right, vss[1])), ("Metal5", (0, vss[0], right, vss[1]))]}
    return cell, ports
