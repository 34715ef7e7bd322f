import gdstk

import kit

ROW_GAP = 0.3
LANE = 0.8
LANE_PITCH = 2.5


def draw_psw():
    size = kit.sizes("gon_psw")
    cell = gdstk.Cell("gon_psw")
    headers = [kit.turned_part("pmosHV", size[f"XMH{index}"]) for index in range(1, 5)]
    footers = [kit.turned_part("nmosHV", size[f"XMF{index}"]) for index in range(1, 3)]
    keepers = {name: (kit.mos_part(kind, dict(size[device], w=size[device]["w"] / size[device]["ng"], ng=1)),
                      size[device]["ng"]) for name, kind, device in (("footers", "nmosHV", "XMK2"),
                                                                      ("headers", "pmosHV", "XMK1"))}
    caps = [kit.device("cmim", w=f"{size[name]['w']:g}u", l=f"{size[name]['l']:g}u") for name in ("XCD1", "XCD2")]
    plates = [kit.boxes(cap, "Metal5")[0] for cap in caps]

    # the switches lie turned, fingers along the rails, in a fixed room beside each gate line
    levels = kit.switch_levels()
    vss, en, vssv, vddv, enb, vdd = (levels[name] for name in ("VSS", "EN", "VSSV", "VDDV", "ENB", "VDD"))
    footer_y, header_y, tap = levels["footers"], levels["headers"], levels["tap"]

    # decaps side by side over the switches; their top plates reach the rails over TopMetal2
    # and islands at the ends, since TopMetal1 may not cross a MIM edge (MIM.e)
    # the islands keep 0.6 um of Metal5 and 1.64 um of TopMetal1 (TM1.b) from the caps
    inset = kit.boxes(caps[0], "TopMetal1")[0][0] - plates[0][0]
    margin = max(kit.ISLAND + 0.6, kit.ISLAND + 1.64 - inset)
    span = [margin]
    for x0, _, x1, _ in plates:
        span.append(span[-1] + x1 - x0 + 0.6)
    length = span[-1] - 0.6 + margin
    ends = ((vss, vddv, 0), (vssv, vdd, length - kit.ISLAND))
    for index, (cap, plate, (bottom_rail, top_rail, island)) in enumerate(zip(caps, plates, ends)):
        dx, dy = span[index] - plate[0], -plate[1]
        kit.place(cell, cap, dx, dy)
        kit.stack(cell, "Metal2", "Metal5", span[index], bottom_rail[0], span[index + 1] - 0.6, bottom_rail[1])
        x0, y0, x1, y1 = kit.boxes(cap, "TopMetal1")[0]
        via = dx + (x0 if index == 0 else x1 - kit.ISLAND)
        strap = min(max((top_rail[0] + top_rail[1] - kit.ISLAND) / 2, dy + y0), dy + y1 - kit.ISLAND)
        kit.stack(cell, "Metal2", "TopMetal1", island, top_rail[0], island + kit.ISLAND, top_rail[1])
        for x in (island, via):
            kit.stack(cell, "TopMetal1", "TopMetal2", x, strap, x + kit.ISLAND, strap + kit.ISLAND)
        kit.rect(cell, "TopMetal2", min(island, via), strap, max(island, via) + kit.ISLAND, strap + kit.ISLAND)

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
        if per_row < 1 or depth > kit.ROOM:
            raise ValueError(f"the {name} no longer fit between gon_psw's rails")
        pitch = (inner[1] - inner[0]) / per_row
        # the rows lie against their gate line, which leaves the keeper room on the rail side
        columns = {}
        for index, part in enumerate(group):
            x = kit.snap(inner[0] + (index % per_row + 0.5) * pitch - part["length"] / 2)
            level = index // per_row * (tallest + ROW_GAP)
            y = bottom + level if upward else bottom + kit.ROOM - tallest - level
            row = kit.turned_row(cell, part, x, kit.snap(y))
            x0, _, x1, _ = row["active"]
            for centre in row["sources"] + row["drains"]:
                kit.rect(cell, "Metal1", x0, centre - kit.STRIP / 2, x1, centre + kit.STRIP / 2)
            kit.gate_end(cell, row, line)
            columns.setdefault((x0, x1), []).append(row)
        lanes[name] = []
        for (x0, x1), stacked in columns.items():
            count = max(2, 2 * round((x1 - x0) / LANE_PITCH / 2))
            for index in range(count):
                left = kit.snap(x0 + (index + 0.5) * (x1 - x0) / count - LANE / 2)
                rail, key = (source, "sources") if index % 2 == 0 else (drain, "drains")
                centres = [centre for row in stacked for centre in row[key]]
                low, high = min(rail[0], min(centres) - kit.STRIP / 2), max(rail[1], max(centres) + kit.STRIP / 2)
                kit.rect(cell, "Metal2", left, low, left + LANE, high)
                for centre in centres:
                    kit.vias(cell, "Metal1", left, centre - kit.STRIP / 2, left + LANE, centre + kit.STRIP / 2)
                lanes[name].append((left, key, low, high))
        actives[name] = [row["active"] for stacked in columns.values() for row in stacked]

        # the keeper lies unturned beyond the rows, its gate along the rails and its bar toward the
        # rail, in the first column and so clear of the second decap's bottom-plate stack on vssv;
        # the room holds one finger's height, so each finger is a unit of its own in a gap between
        # two neighbouring lanes, from the left
        keeper, units = keepers[name]
        y = kit.snap(bottom + depth if upward else bottom + kit.ROOM - depth - keeper["height"])
        (_, oxide_low), (_, oxide_high) = keeper["cell"].bounding_box()
        if (tie - y - oxide_high if upward else y + oxide_low - tie) < 0.27:
            raise ValueError(f"the {name}' keeper comes within 0.27 um of its tap (TGO.b)")
        first = min(columns)
        own = [(left, key) for left, key, _, _ in lanes[name] if first[0] <= left < first[1]]
        pairs = sorted(((one, other) for one in own for other in own
                        if one[1] != other[1] and other[0] - one[0] >= keeper["step"]),
                       key=lambda pair: (pair[1][0] - pair[0][0], pair[0][1] != "sources", pair[0][0]))
        chosen = []
        for pair in pairs:
            if len(chosen) < units and all(pair[0][0] >= other[1][0] or pair[1][0] <= other[0][0] for other in chosen):
                chosen.append(pair)
        if len(chosen) < units:
            raise ValueError(f"gon_psw's {name} have room for {len(chosen)} of {units} keeper units")
        rows, top = [], y + keeper["height"]
        for (left_lane, left_key), (right_lane, right_key) in sorted(chosen):
            row = kit.mos_row(cell, keeper, kit.snap((left_lane + right_lane + LANE - keeper["width"]) / 2), y)
            rows.append(row)
            # each end runs out on Metal1 to its lane, the drain lanes drawn on to the keeper
            for centre, left, key in ((row["sources"][0], left_lane, left_key),
                                      (row["drains"][0], right_lane, right_key)):
                rail = source if key == "sources" else drain
                kit.rect(cell, "Metal1", min(left, centre - keeper["strip"] / 2), y,
                         max(left + LANE, centre + keeper["strip"] / 2), top)
                low, high = min(y, rail[0]), max(top, rail[1])
                kit.rect(cell, "Metal2", left, low, left + LANE, high)
                kit.vias(cell, "Metal1", left, y, left + LANE, top)
                lanes[name].append((left, key, low, high))
        # the bar runs on over the whole column, where the gate's Metal3 finds a free lane
        ends = (rows[0]["gates"][0], rows[-1]["gates"][-1])
        ends = ((min(first[0], ends[0][0]),) + ends[0][1:], ends[1][:2] + (max(first[1], ends[1][2]), ends[1][3]))
        bars[name] = kit.gate_bar(cell, {"gates": list(ends)}, below=not upward)
        # one thick-oxide box over the units, whose own boxes would stand too close apart
        if units > 1:
            oxide = kit.boxes(keeper["cell"], "ThickGateOx")[0]
            shift = (rows[0]["active"][0] - keeper["active"][0], y - keeper["active"][1])
            kit.rect(cell, "ThickGateOx", shift[0] + oxide[0], shift[1] + oxide[1],
                     rows[-1]["active"][0] - keeper["active"][0] + oxide[2], shift[1] + oxide[3])

    # each keeper's gate on Metal3 to the nearest source lane of the other room, between the
    # lanes that come within 0.21 um (M2.b) of its bar: xmk2's up to vdd over the headers, xmk1's
    # down to vss under the footers
    for name, other in (("footers", "headers"), ("headers", "footers")):
        x0, y0, x1, y1 = bars[name]
        crossing = [left for left, _, low, high in lanes[name] if low < y1 + 0.21 and high > y0 - 0.21]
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
