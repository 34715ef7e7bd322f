import argparse
import math
import pathlib
import re
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

BLOCK = "gon_fcap"

# rules, um
MIM_SPACE = 0.6     # MIM.b, and TopMetal1 to MIM (MIM.e)
TM1_SPACE = 1.64    # TM1.b
TM2_SPACE = 5.2     # TM2.bR: 5.0 between straps wider than 5 um that run side by side for 50 um
TM2_WIDE = 29.0     # under the 30 um that needs slits (Slt.c)
M5_WIDE = 0.65      # Mn.f (0.6), between plates and strips of Metal5
PLATE = 0.6         # MIM.c, Metal5 around a MIM
LINE_HALF = 0.825   # half of a gate line; 0.26 from a 0.21 um source line (Mn.e asks 0.24)
BAR_SIDE = 0.82     # row to ptap: poly end cap 0.18, gate bar 0.46, 0.18 to the ptap's Activ (pSD 0.79 from the gate)
ROW_SPACE = 0.5     # between the rows of neighbouring sites
LATCH = 20.0        # LU.b, from any N+ Activ to a ptap
OXIDE = 0.6         # thick-oxide box beyond the rows and taps

# floorplan, um
EDGE = 10.0         # the supply straps along the bottom edge
TOP = 5.0           # the vdd strip along the top, where the gates come up
COUPLING = 10.0     # from D, P and OUT's TopMetal2 to the nearest vdd TopMetal2
VIA_PITCH = 1.0     # single cuts along the source lines
SHEET_PITCH = 1.5   # Via4 from the vss Metal4 sheet to the plates
ISLAND = 3.0        # height of P's TopMetal1 island beside XCS


def grid_up(value, step=0.05):
    return round(math.ceil(value / step - 1e-6) * step, 4)


# the netlist

def netlist():
    found = kit.instances(BLOCK)
    sizes = kit.sizes(BLOCK)
    sites = sorted((name for name in found if re.fullmatch(r"XCD\d+", name)), key=lambda name: int(name[3:]))
    if not sites:
        raise ValueError(f"{BLOCK} has no decoupling sites XCDk")
    caps = {(sizes[name]["w"], sizes[name]["l"]) for name in sites}
    mos = set()
    for name in sites:
        device = "XMD" + name[3:]
        if device not in found:
            raise ValueError(f"site {name} has no {device} under it")
        values = dict(word.lower().split("=") for word in found[device] if "=" in word)
        if sizes[device]["ng"] != 1:
            raise ValueError(f"{device}: write one finger (ng=1) and the finger count as m")
        mos.add((sizes[device]["w"], sizes[device]["l"], int(values.get("m", 1))))
    if len(caps) != 1 or len(mos) != 1:
        raise ValueError(f"{BLOCK}'s sites differ: {sorted(caps)} {sorted(mos)}")
    filters = {name: (sizes[name]["w"], sizes[name]["l"]) for name in ("XC1", "XCS", "XCP", "XC2")}
    return len(sites), caps.pop(), mos.pop(), filters


# kit cells and their boxes

def cap_cell(w, l):
    cell = kit.device("cmim", w=f"{w:g}u", l=f"{l:g}u")
    mim, plate, top = (kit.boxes(cell, name)[0] for name in ("MIM", "Metal5", "TopMetal1"))
    return {"cell": cell, "mim": mim, "plate": plate, "top": top,
            "inset": min(top[0] - mim[0], top[1] - mim[1], mim[2] - top[2], mim[3] - top[3])}


def put_cap(cell, cap, x, y):
    # the MIM's lower left at x, y; its boxes in the cell
    dx, dy = x - cap["mim"][0], y - cap["mim"][1]
    kit.place(cell, cap["cell"], dx, dy)
    return {key: tuple(kit.snap(value + (dx, dy)[index % 2]) for index, value in enumerate(cap[key]))
            for key in ("mim", "plate", "top")}


def overlap(one, other):
    box = (max(one[0], other[0]), max(one[1], other[1]), min(one[2], other[2]), min(one[3], other[3]))
    return box if box[2] > box[0] and box[3] > box[1] else None


def grid(low, high, size, pitch):
    # cut positions from low to high at a pitch, centred
    count = max(0, int((high - low - size) / pitch + 1e-6) + 1)
    start = low + (high - low - size - (count - 1) * pitch) / 2
    return [kit.snap(start + index * pitch) for index in range(count)]


def via_run(cell, bottom, x0, y0, x1, y1, pitch=VIA_PITCH):
    # single cuts along a narrow vertical line
    cut, size, _, _, endcap, _ = kit.CUTS[bottom]
    x = (x0 + x1 - size) / 2
    y = y0 + endcap
    while y + size <= y1 - endcap + 1e-6:
        kit.rect(cell, cut, x, y, x + size, y + size)
        y += pitch


# the decoupling site: rows of fingers between ptaps, a gate bar along both ends of each row

def site_plan(mos, pitch):
    w, l, m = mos
    probe = kit.device("nmosHV", w=f"{2 * w:g}u", l=f"{l:g}u", ng=2)
    strips = kit.boxes(probe, "Metal1")
    step = (strips[-1][0] - strips[0][0]) / 2
    active = max(kit.boxes(probe, "Activ"), key=lambda box: box[2] - box[0])
    ends = active[2] - active[0] - 2 * step
    per_row = int((pitch[0] - ROW_SPACE - ends) / step)
    row = kit.TAP + BAR_SIDE + w + BAR_SIDE
    rows = int(pitch[1] / row)
    if rows < 1:
        raise ValueError(f"fingers of {w:g} um do not fit under a site of {pitch[1]:g} um")
    tap_gap = BAR_SIDE + (pitch[1] - rows * row) / (2 * rows)
    if w / 2 + tap_gap > LATCH:
        raise ValueError(f"rows of {w:g} um fingers leave a finger's middle {w / 2 + tap_gap:.2f} um "
                         f"from the nearest ptap (LU.b, {LATCH:g})")
    if m % rows or m // rows > per_row:
        raise ValueError(f"m={m} does not fill {rows} rows of at most {per_row} fingers of {w:g} um "
                         f"under one site; the most is m={rows * per_row}")
    fingers = m // rows
    part = kit.mos_part("nmosHV", {"w": w * fingers, "l": l, "ng": fingers})
    return {"part": part, "rows": rows, "tap_gap": tap_gap, "w": w, "fingers": fingers}


def draw_site(cell, plan, x, y, last):
    # the site's rows from y, centred in its column from x, a ptap under each row and above the site if last
    part, w = plan["part"], plan["w"]
    left = kit.snap(x)
    rows, taps, bars = [], [], []
    cursor = y
    for _ in range(plan["rows"]):
        taps.append(cursor)
        cursor += kit.TAP + plan["tap_gap"]
        row = kit.mos_row(cell, part, left, kit.snap(cursor))
        bars += [kit.gate_bar(cell, row, below=True), kit.gate_bar(cell, row, below=False)]
        rows.append(row)
        cursor += w + plan["tap_gap"]
    if last:
        taps.append(cursor)
    for tap in taps:
        x0, x1 = left, left + part["width"]
        kit.place(cell, kit.device("ptap1", w=f"{x1 - x0:.3f}u", l=f"{kit.TAP:.3f}u"), x0, kit.snap(tap))
        kit.rect(cell, "Metal1", x0, tap, x1, tap + kit.TAP)
    for row in rows:
        _, y0, _, y1 = row["active"]
        for centre in row["sources"] + row["drains"]:
            kit.rect(cell, "Metal1", centre - kit.STRIP / 2, y0, centre + kit.STRIP / 2, y1)
    return rows, [(tap, tap + kit.TAP) for tap in taps], bars


# the filter strip

def filter_plan(filters, bottom, top):
    # caps bottom-up XC2, XCP, the P island, XCS, XC1, each MIM's left at 1.0 um; raises if they don't fit
    caps = {name: cap_cell(*size) for name, size in filters.items()}

    def gap(upper, lower, nets_differ):
        tm1 = TM1_SPACE - caps[upper]["inset"] - caps[lower]["inset"]
        return grid_up(max(MIM_SPACE, tm1, 2 * PLATE + M5_WIDE if nets_differ else 0))

    height = {name: cap["mim"][3] - cap["mim"][1] for name, cap in caps.items()}
    below_island = grid_up(max(MIM_SPACE, TM1_SPACE - caps["XCP"]["inset"], PLATE + M5_WIDE))
    above_island = grid_up(max(MIM_SPACE, TM1_SPACE - caps["XCS"]["inset"]))
    upper_group = height["XCP"] + below_island + ISLAND + above_island + height["XCS"] + \
        gap("XC1", "XCS", True) + height["XC1"]
    xc2_low = bottom + grid_up(max(MIM_SPACE, TM1_SPACE - caps["XC2"]["inset"]))
    xcp_low_min = xc2_low + height["XC2"] + gap("XCP", "XC2", False)
    xcp_low = top - PLATE - upper_group
    if xcp_low < xcp_low_min:
        raise ValueError(f"the filter strip needs {xcp_low_min - xcp_low:.1f} um more height")
    # XC2 halfway between the bottom strap and XCP, away from both
    xc2_low = kit.snap(max(xc2_low, (xc2_low + xcp_low - height["XC2"] - gap("XCP", "XC2", False)) / 2))
    lows = {"XC2": xc2_low, "XCP": xcp_low}
    island = (xcp_low + height["XCP"] + below_island, xcp_low + height["XCP"] + below_island + ISLAND)
    lows["XCS"] = island[1] + above_island
    lows["XC1"] = lows["XCS"] + height["XCS"] + gap("XC1", "XCS", True)
    return caps, {name: kit.snap(value) for name, value in lows.items()}, island


def draw_filter(cell, caps, lows, island, bottom_bar):
    left = 1.0
    placed = {name: put_cap(cell, caps[name], left, lows[name]) for name in lows}
    xcs, xcp, xc1, xc2 = (placed[name] for name in ("XCS", "XCP", "XC1", "XC2"))

    # P: XCS's bottom plate on down to an island, up through TopMetal1 to P's TopMetal2
    land = (left, island[0], xcs["mim"][2], island[1])
    kit.rect(cell, "Metal5", xcs["plate"][0], island[0], xcs["plate"][2], xcs["plate"][1])
    kit.stack(cell, "Metal5", "TopMetal1", *land)
    wires = {}
    wires["P"] = (0, xcp["top"][1], max(land[2], xcp["top"][2]), land[3])
    wires["D"] = (0, land[3] + kit.snap(TM2_SPACE), max(xc1["top"][2], xcs["top"][2]), xc1["top"][3])
    wires["OUT"] = (0, xc2["top"][1], xc2["top"][2], xc2["top"][3])
    # no wider than slits allow (Slt.c), from the left edge
    wires = {net: (x0, y0, min(x1, TM2_WIDE), y1) for net, (x0, y0, x1, y1) in wires.items()}
    for wire in wires.values():
        kit.rect(cell, "TopMetal2", *wire)
    for name, net in (("XC1", "D"), ("XCS", "D"), ("XCP", "P"), ("XC2", "OUT")):
        kit.vias(cell, "TopMetal1", *overlap(placed[name]["top"], wires[net]))
    kit.vias(cell, "TopMetal1", *overlap(land, wires["P"]))

    # the vss plates of XCP and XC2 down to the bottom strap's Metal5
    width = xc2["plate"][2] - xc2["plate"][0]
    kit.rect(cell, "Metal5", xc2["plate"][0], xc2["plate"][3] - 0.1, xc2["plate"][0] + width, xcp["plate"][1] + 0.1)
    kit.rect(cell, "Metal5", xc2["plate"][0], bottom_bar - 0.1, xc2["plate"][0] + width, xc2["plate"][1] + 0.1)
    return placed, wires


# the cell

def draw_fcap(rows=None):
    count, (cap_w, cap_l), mos, filters = netlist()
    site_cap = cap_cell(cap_w, cap_l)
    mim_gap = grid_up(max(MIM_SPACE, TM1_SPACE - 2 * site_cap["inset"]))
    pitch = (kit.snap(cap_w + mim_gap), kit.snap(cap_l + mim_gap))
    plan = site_plan(mos, pitch)

    # the filter strip's width, then the array beside it, as many site rows as give the least area
    probe = {name: cap_cell(*size) for name, size in filters.items()}
    filter_tm2 = 1.0 + max(cap["top"][2] - cap["mim"][0] for cap in probe.values())
    x_array = kit.snap(filter_tm2 + COUPLING - mim_gap / 2 - site_cap["inset"])
    low_mim = kit.snap(EDGE + grid_up(max(MIM_SPACE, TM1_SPACE - site_cap["inset"])))

    def outline(site_rows):
        columns = -(-count // site_rows)
        top_mim = low_mim + site_rows * pitch[1] - mim_gap
        strip = (top_mim + PLATE + M5_WIDE, top_mim + PLATE + M5_WIDE + TOP)
        width = x_array + columns * pitch[0] + PLATE - mim_gap / 2
        return columns, top_mim, strip, kit.snap(width), kit.snap(strip[1])

    choices = []
    for site_rows in ([rows] if rows else range(1, count + 1)):
        columns, top_mim, strip, width, height = outline(site_rows)
        try:
            filter_plan(filters, EDGE, height)
        except ValueError:
            continue
        choices.append((width * height, site_rows))
    if not choices:
        raise ValueError("the filter strip fits beside no array of the sites")
    site_rows = min(choices)[1]
    columns, top_mim, strip, width, height = outline(site_rows)

    cell = gdstk.Cell(BLOCK)
    caps, lows, island = filter_plan(filters, EDGE, height)
    placed, wires = draw_filter(cell, caps, lows, island, EDGE)

    # the sites, column by column from the bottom
    sites = [(index // site_rows, index % site_rows) for index in range(count)]
    plates, column_rows, column_taps, column_bars, column_top = [], {}, {}, {}, {}
    row_left = (pitch[0] - plan["part"]["width"]) / 2
    for column, row in sites:
        x = x_array + column * pitch[0]
        plates.append(put_cap(cell, site_cap, x + mim_gap / 2, low_mim + row * pitch[1]))
        column_top[column] = max(column_top.get(column, 0), plates[-1]["plate"][3])
        last = (column, row + 1) not in sites
        # the site's rows, centred under its MIM
        y = low_mim + row * pitch[1] + cap_l / 2 - pitch[1] / 2
        found, taps, bars = draw_site(cell, plan, x + row_left, y, last)
        column_rows.setdefault(column, []).extend(found)
        column_taps.setdefault(column, []).extend(taps)
        column_bars.setdefault(column, []).extend(bars)

    # the straps are not extracted for resistance. From the typical sheet and via figures of the kit's
    # magic rules they come to about 6 to 17 mohm of vss and 2 to 5 mohm of vdd from the pins to a site,
    # and the gate lines to about 0.05 to 0.2 ohm a site, under the model's own 1 ohm of gate

    # vss: Metal5 from the plates down to the bottom strap, TopMetal1 over it, the filter's XC1 across
    plate_low = low_mim - PLATE
    plate_top = top_mim + PLATE
    array = (kit.snap(x_array + mim_gap / 2 - PLATE), kit.snap(x_array + columns * pitch[0] - mim_gap / 2 + PLATE))
    kit.rect(cell, "Metal5", 0, 0, width, EDGE)
    kit.rect(cell, "Metal5", array[0], EDGE - 0.1, array[1], plate_low + 0.1)
    kit.stack(cell, "Metal5", "TopMetal1", 0, 0, width, EDGE)
    xc1 = placed["XC1"]["plate"]
    kit.rect(cell, "Metal5", xc1[2] - 0.1, xc1[1], array[0] + 0.1, min(xc1[3], plate_top - 0.1))

    # vdd: the strip along the top, where the gate lines come up
    kit.rect(cell, "Metal5", array[0], strip[0], width, strip[1])
    strip_tm1 = (kit.snap(top_mim + grid_up(max(MIM_SPACE, TM1_SPACE - site_cap["inset"]))), strip[1])
    kit.stack(cell, "Metal5", "TopMetal1", array[0], strip_tm1[0], width, strip_tm1[1])

    # vss: a Metal4 sheet under the Metal5 plates, cut over gate lines into strips narrow enough to
    # need no slits, and joined to the plates by a grid of Via4
    sheet_top = kit.snap(plate_top - 0.1)
    cuts = [array[0]]
    for column in sorted(column_rows):
        gates = sorted((g0 + g2) / 2 for g0, _, g2, _ in column_rows[column][0]["gates"])
        pieces = math.ceil(pitch[0] / TM2_WIDE)
        cuts += [gates[round(len(gates) * piece / pieces)] for piece in range(1, pieces)]
        cuts.append(x_array + (column + 1) * pitch[0] if column + 1 < columns else array[1])
    vss_m5 = [(array[0], 0, array[1], plate_low + 0.1)] + [plate["plate"] for plate in plates]
    size = kit.CUTS["Metal4"][1]
    for left, right in zip(cuts, cuts[1:]):
        x0 = left if left == array[0] else left + M5_WIDE / 2
        x1 = right if right == array[1] else right - M5_WIDE / 2
        kit.rect(cell, "Metal4", x0, 0.5, x1, sheet_top)
        for x in grid(x0 + 0.1, x1 - 0.1, size, SHEET_PITCH):
            for y in grid(0.6, sheet_top - 0.1, size, SHEET_PITCH):
                if any(b[0] + 0.1 <= x and x + size <= b[2] - 0.1 and b[1] + 0.1 <= y and y + size <= b[3] - 0.1
                       for b in vss_m5):
                    kit.rect(cell, "Via4", x, y, x + size, y + size)

    # source lines (vss) and gate lines (vdd) on Metal2 and Metal3 over each column of sites; the
    # gate lines rise to Metal5 in the vdd strip at the top
    for column, found in column_rows.items():
        bottom_row = min(found, key=lambda row: row["active"][1])
        sources = sorted(set(bottom_row["sources"] + bottom_row["drains"]))
        gates = [((g0 + g2) / 2) for g0, _, g2, _ in bottom_row["gates"]]
        taps = column_taps[column]
        low, high = min(tap[0] for tap in taps), max(tap[1] for tap in taps)
        for centre in sources:
            x0, x1 = centre - kit.STRIP / 2, centre + kit.STRIP / 2
            for metal in ("Metal2", "Metal3"):
                kit.rect(cell, metal, x0, low, x1, high)
            for row in found:
                via_run(cell, "Metal1", x0, row["active"][1], x1, row["active"][3])
            for tap in taps:
                via_run(cell, "Metal1", x0, tap[0], x1, tap[1])
            via_run(cell, "Metal2", x0, low, x1, high)
            via_run(cell, "Metal3", x0, low, x1, min(high, sheet_top))
        bars = column_bars[column]
        first = min(bar[1] for bar in bars)
        for centre in gates:
            x0, x1 = centre - LINE_HALF, centre + LINE_HALF
            for metal in ("Metal2", "Metal3"):
                kit.rect(cell, metal, x0, first, x1, strip[1] - 0.2)
            for _, y0, _, y1 in bars:
                for metal in ("Metal1", "Metal2"):
                    kit.vias(cell, metal, x0, y0, x1, y1)
            kit.stack(cell, "Metal2", "Metal5", x0, strip[0] + 0.2, x1, strip[1] - 0.2)

    # one thick-oxide box over all the rows and taps
    every = [row["active"] for found in column_rows.values() for row in found]
    taps = [tap for found in column_taps.values() for tap in found]
    kit.rect(cell, "ThickGateOx", min(box[0] for box in every) - OXIDE, min(tap[0] for tap in taps) - OXIDE,
             max(box[2] for box in every) + OXIDE, max(tap[1] for tap in taps) + OXIDE)

    # TopMetal2: vdd straps over the columns from the bottom edge strap to the top strip, the vss
    # edge strap on TopMetal1 under the vdd one
    tops = [plate["top"] for plate in plates]
    span = (kit.snap(filter_tm2 + COUPLING), max(top[2] for top in tops))
    straps = max(1, math.ceil((span[1] - span[0] + TM2_SPACE) / (TM2_WIDE + TM2_SPACE)))
    strap = kit.snap((span[1] - span[0] - (straps - 1) * TM2_SPACE) / straps)
    vdd_edge = (span[0], 0, width, EDGE)
    kit.rect(cell, "TopMetal2", *vdd_edge)
    kit.rect(cell, "TopMetal2", span[0], strip_tm1[0], width, strip_tm1[1])
    kit.vias(cell, "TopMetal1", span[0], strip_tm1[0], width, strip_tm1[1])
    for index in range(straps):
        x0 = kit.snap(span[0] + index * (strap + TM2_SPACE))
        kit.rect(cell, "TopMetal2", x0, 0, x0 + strap, height)
        for top in tops:
            landing = overlap(top, (x0, 0, x0 + strap, height))
            if landing and landing[2] - landing[0] >= 1.9:
                kit.vias(cell, "TopMetal1", *landing)

    ports = {"VDD": ("TopMetal2", vdd_edge), "VSS": ("TopMetal1", (0, 0, width, EDGE))}
    for net, wire in wires.items():
        ports[net] = ("TopMetal2", (0, wire[1], 2.0, wire[3]))
    for net, (metal, box) in ports.items():
        kit.pin(cell, metal, net, *box)
    facts = {"width": width, "height": height, "rows": site_rows, "columns": columns, "sites": count,
             "fingers": plan["fingers"] * plan["rows"], "w": plan["w"], "ports": ports,
             "straps": (straps, strap)}
    return cell, facts


def main():
    parser = argparse.ArgumentParser(description="Draw gon_fcap from cells/gon_fcap.spice.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--png", type=pathlib.Path, help="also draw the written layout into this picture")
    parser.add_argument("--rows", type=int, help="site rows (default: the least area)")
    arguments = parser.parse_args()

    cell, facts = draw_fcap(arguments.rows)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.gds)
    print(f"{BLOCK}: {facts['width']:.2f} x {facts['height']:.2f} um = {facts['width'] * facts['height']:.0f} um2, "
          f"{facts['sites']} sites in {facts['rows']} rows of {facts['columns']}, "
          f"{facts['fingers']} fingers of {facts['w']:g} um a site, "
          f"{facts['straps'][0]} vdd straps of {facts['straps'][1]:g} um")
    for net, (metal, box) in facts["ports"].items():
        print(f"  {net}: {metal} {tuple(round(value, 3) for value in box)}")
    if arguments.png:
        from gon_core import picture
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
