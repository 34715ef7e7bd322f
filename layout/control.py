import gdstk

import kit

KINDS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV"}
RAILS = {"pmos": "VDD", "nmos": "VSS"}
# gate to gate beyond the half lengths: across one shared strip, or with the actives 0.21 apart
SHARED = 0.38
APART = 0.89
TRACK = 0.21
WIDE = 0.54
SLOT = 0.4
PAD = 0.3
CUT = 0.16
VIA = 0.19
REACH = 0.145
SIDE = 0.25


def nets(block):
    found = {}
    for name, words in kit.instances(block).items():
        plain = [word for word in words if "=" not in word]
        found[name] = (plain[:-1], plain[-1])
    return found


def supply_rails(cell, right, vss, vdd, well_bottom):
    # taps, contacts and vias keep off the sides so that the blocks of the row can abut
    # (Cnt.b, V1.b); the taps' pSD and nBuLay run on to the sides to merge with a neighbour's
    kit.place(cell, kit.device("ptap1", w=f"{right - 2 * SIDE:.3f}u", l=f"{vss[1] - vss[0]:.3f}u"), SIDE, vss[0])
    kit.rect(cell, "pSD", 0, vss[0] - 0.03, right, vss[1] + 0.03)
    tap = (vdd[0], vdd[0] + 1.0)
    kit.place(cell, kit.device("ntap1", w=f"{right - 2 * SIDE:.3f}u", l=f"{tap[1] - tap[0]:.3f}u"), SIDE, tap[0])
    kit.rect(cell, "nBuLay", 0, tap[0] - 0.24, right, tap[1] + 0.24)
    kit.rect(cell, "NWell", 0, well_bottom - 0.31, right, tap[1] + 0.24)
    for rail in (vss, vdd):
        kit.rect(cell, "Metal1", 0, rail[0], right, rail[1])
        kit.rect(cell, "Metal2", 0, rail[0], right, rail[1])
        kit.vias(cell, "Metal1", SIDE, rail[0], right - SIDE, rail[1])


def square(cell, name, x, y, size):
    kit.rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def plate_stack(cell, x, y):
    # Metal1 up to a Metal5 plate, flat enough to sit on one track
    kit.stack(cell, "Metal1", "Metal5", x - 0.345, y - TRACK / 2, x + 0.345, y + TRACK / 2)


def poly_pad(cell, x, y, width=PAD):
    kit.rect(cell, "GatPoly", x - width / 2, y - PAD / 2, x + width / 2, y + PAD / 2)
    square(cell, "Cont", x, y, CUT)


# gon_pgctl

# stick diagrams, PMOS row over NMOS row, one gate a pair, left to right: strip gate strip ...;
# "|" parts a run of shared strips, "." is a column with no device in that row
GATES = [
    ("VDD porn porb", "porb porn VSS"),
    ("VDD porb POR", "VSS porb POR"),
    ("VDD CK ckb1", "VSS CK ckb1"),
    ("VDD ckb1 ckd2", "VSS ckb1 ckd2"),
    ("VDD ckd2 ckdl", "VSS ckd2 ckdl"),
    ("VDD CK setb ckdl VDD", "setb CK sn ckdl VSS"),
    ("VDD setb set", "VSS setb set"),
    ("VDD set bp1 | bp1 GO gob", "gob set VSS | VSS GO gob"),
    ("VDD CKEND gp1 POR gp2 gob GO", "VSS CKEND GO POR VSS gob GO"),
    ("VDD ckdl ep1 CK VDD | ep1 GO ep2 CKEND ep3 POR enr", "VSS ckdl en0 CK enr | VSS GO enr CKEND VSS POR enr"),
    ("VDD enr en1", "VSS enr en1"),
    ("VDD en1 ENB en1 VDD .", "VSS en1 ENB en1 VSS en1 ENB"),
    ("VDD enr EN enr VDD enr EN enr VDD", ". EN enr VSS . ."),
]

# channel slots from the bottom, 0.4 um apart; slot 10 is level with gon_dline's GO input and slot 1
# with its CKEND output, so that the two blocks meet edge to edge; EN and ENB take two slots each,
# overlapping gon_psw's EN and ENB lines
TRACKS = {
    "porb": (0,), "ckd2": (0,), "setb": (0,), "en1": (0,),
    "ckb1": (1,), "set": (1,), "CKEND": (1,),
    "POR": (2,),
    "ckdl": (3,), "EN": (3, 4),
    "gob": (4,),
    "enr": (6,),
    "CK": (8,),
    "GO": (10,),
    "ENB": (15, 16),
    "porn": (19,), "bp1": (19,), "ep1": (19,),
}
GO_SLOT = 10


def segments(text):
    found, current = [], []
    for word in text.split() + ["|"]:
        if word in ("|", "."):
            if current:
                found.append(current)
            current = []
            if word == ".":
                found.append(None)
        else:
            current.append(word)
    return found


def stick_row(text, kind, devices, size):
    # columns as (device, run) or None, strips as {(run, boundary): net} with boundary = column -+ 0.5
    pool = {name: pins for name, (pins, model) in devices.items() if KINDS.get(model) == kind}
    columns, wires = [], {}
    for run, segment in enumerate(segments(text)):
        if segment is None:
            columns.append(None)
            continue
        strip_nets, gate_nets = segment[0::2], segment[1::2]
        if len(strip_nets) != len(gate_nets) + 1:
            raise ValueError(f"{kind} run {segment} does not end on a strip")
        first = len(columns)
        wires.update({(run, first + index - 0.5): net for index, net in enumerate(strip_nets)})
        index = 0
        while index < len(gate_nets):
            pair = {strip_nets[index], strip_nets[index + 1]}
            name = next((name for name, (drain, gate, source, _) in pool.items()
                         if gate == gate_nets[index] and {drain, source} == pair), None)
            if name is None:
                raise ValueError(f"no {kind} with gate {gate_nets[index]} between {sorted(pair)}")
            del pool[name]
            finger_width = size[name]["w"] / size[name]["ng"]
            if index and abs(finger_width - run_width) > 1e-6:
                raise ValueError(f"{name} shares a strip with a device of another width; part them with |")
            run_width = finger_width
            for finger in range(size[name]["ng"]):
                if {strip_nets[index + finger], strip_nets[index + finger + 1]} != pair:
                    raise ValueError(f"{name} has {size[name]['ng']} fingers in a row")
                columns.append((name, run))
            index += size[name]["ng"]
    return {"columns": columns, "wires": wires, "unplaced": sorted(pool)}


def column_positions(rows, size, start):
    # shared strips fix the pitch; elsewhere the actives keep 0.21 apart
    xs, last = [], {}
    for column in range(len(rows["pmos"]["columns"])):
        least, exact = xs[-1] + 0.48 if xs else start, []
        for kind, row in rows.items():
            entry = row["columns"][column]
            if entry is None:
                continue
            name, run = entry
            if kind not in last:
                least = max(least, start + size[name]["l"] / 2)
                continue
            before, before_run, before_column = last[kind]
            pitch = (size[before]["l"] + size[name]["l"]) / 2
            if before_run == run:
                exact.append(xs[before_column] + pitch + SHARED)
            else:
                least = max(least, xs[before_column] + pitch + APART)
        x = max([least] + exact)
        if any(abs(x - value) > 1e-6 for value in exact):
            raise ValueError(f"column {column} cannot keep its shared strip")
        xs.append(kit.snap(x))
        for kind, row in rows.items():
            if row["columns"][column] is not None:
                last[kind] = (*row["columns"][column], column)
    return xs


def slot_level(net, anchor):
    slots = TRACKS[net]
    return anchor + ((slots[0] + slots[-1]) / 2 - GO_SLOT) * SLOT


def place_rows(cell, rows, xs, size, n_top, p_bottom):
    # strips as {(kind, run, boundary): (x, y0, y1)}, the y span over every device that shares one
    strip_at = {}
    for kind, row in rows.items():
        for column, entry in enumerate(row["columns"]):
            if entry is None or (column and row["columns"][column - 1] == entry):
                continue
            name, run = entry
            part = kit.mos_part(kind, size[name])
            gate = part["gates"][0]
            y = p_bottom if kind == "pmos" else n_top - part["height"]
            placed = kit.mos_row(cell, part, xs[column] - (gate[0] + gate[2]) / 2 + part["active"][0], y)
            _, y0, _, y1 = placed["active"]
            for index, x in enumerate(sorted(placed["sources"] + placed["drains"])):
                key = (kind, run, column + index - 0.5)
                low, high = strip_at.get(key, (x, y0, y1))[1:]
                strip_at[key] = (kit.snap(x), min(low, y0), max(high, y1))
    return strip_at


def draw_decay(cell, size, rows, strip_at, vss, vdd):
    # the long hv nmos lies under the small gates, its gate tied to vdd by a Metal2 lane up the left edge
    decay = kit.mos_part("nmosHV", size["XMRC"])
    low = kit.snap(vss[1] + 0.8)
    placed = kit.mos_row(cell, decay, 0.75, low)
    drain_x, source_x = sorted(placed["sources"] + placed["drains"])
    oxide = kit.boxes(decay["cell"], "ThickGateOx")[0]
    span = (placed["active"][0] + oxide[0] - 0.27, placed["active"][0] + oxide[2] + 0.27)
    for (kind, _, _), (x, y0, _) in strip_at.items():
        if kind == "nmos" and span[0] < x < span[1] and y0 < low + oxide[3] + 0.27:
            raise ValueError(f"the nmos at x {x} comes too close to the thick oxide")

    gate_x = placed["gates"][0][0]
    kit.rect(cell, "GatPoly", gate_x, low - 0.47, gate_x + PAD, low - 0.17)
    square(cell, "Cont", gate_x + PAD / 2, low - 0.32, CUT)
    kit.rect(cell, "Metal1", 0, low - 0.45, gate_x + PAD / 2 + CUT / 2 + 0.05, low - 0.24)
    square(cell, "Via1", 0.15, low - 0.345, VIA)
    kit.rect(cell, "Metal2", 0, low - 0.5, 0.3, vdd[0] + 0.3)

    kit.rect(cell, "Metal1", drain_x - 0.08, low + 0.2, drain_x + 0.08, low + 0.6)
    plate_stack(cell, drain_x, low + 0.5)
    # the source merges with any vss strip that passes too close to it
    near = [x for (kind, run, boundary), (x, _, _) in strip_at.items()
            if kind == "nmos" and abs(x - source_x) < 0.5 and rows[kind]["wires"][run, boundary] == "VSS"]
    kit.rect(cell, "Metal1", min([source_x] + near) - 0.08, vss[1] - 0.3, max([source_x] + near) + 0.08, low + 0.3)


def draw_pgctl():
    block = "gon_pgctl"
    size, devices = kit.sizes(block), nets(block)
    levels = kit.switch_levels()
    vss, vdd = levels["VSS"], levels["VDD"]
    anchor = (levels["VSSV"][1] + levels["VDDV"][0]) / 2
    cell = gdstk.Cell(block)

    # columns from the stick diagrams
    rows = {kind: stick_row(" | ".join(pair[index] for pair in GATES), kind, devices, size)
            for index, kind in enumerate(("pmos", "nmos"))}
    if len(rows["pmos"]["columns"]) != len(rows["nmos"]["columns"]):
        raise ValueError("the two rows differ in columns")
    unplaced = rows["pmos"]["unplaced"] + rows["nmos"]["unplaced"]
    if unplaced:
        raise ValueError(f"not in the stick diagrams: {unplaced}")
    xs = column_positions(rows, size, 1.6)
    gate_of = []
    for column in range(len(xs)):
        found = {devices[row["columns"][column][0]][0][1] for row in rows.values() if row["columns"][column]}
        if len(found) != 1:
            raise ValueError(f"column {column} joins gates {sorted(found)}")
        gate_of.append(found.pop())

    # nmos hang from the channel and pmos stand on it
    tallest = {kind: max(size[entry[0]]["w"] / size[entry[0]]["ng"] for entry in row["columns"] if entry)
               for kind, row in rows.items()}
    n_top = kit.snap(vss[1] + 0.35 + tallest["nmos"])
    p_bottom = kit.snap(vdd[0] - 0.4 - tallest["pmos"])
    strip_at = place_rows(cell, rows, xs, size, n_top, p_bottom)

    # what each net reaches in the channel; a strip shared inside a run needs no track
    terminals = {}
    for (kind, run, boundary), (x, _, _) in strip_at.items():
        net = rows[kind]["wires"][run, boundary]
        if net != RAILS[kind]:
            terminals.setdefault(net, []).append(("strip", x))
    for column, net in enumerate(gate_of):
        terminals.setdefault(net, []).append(("gate", xs[column]))
    for net in [net for net, found in terminals.items() if len(found) == 1 and found[0][0] == "strip"]:
        del terminals[net]
    # porn rises to the cap plate beside its contact
    terminals["porn"].append(("stack", terminals["porn"][0][1] - 0.6))
    missing = sorted(set(terminals) - set(TRACKS))
    if missing:
        raise ValueError(f"no channel slot for {missing}")
    level = {net: kit.snap(slot_level(net, anchor)) for net in terminals}
    width = {net: WIDE if len(TRACKS[net]) > 1 else TRACK for net in terminals}
    if min(level.values()) - 0.22 < n_top or max(level.values()) + 0.22 > p_bottom:
        raise ValueError("the rows have grown over the channel slots")

    # block width: the row with room for the port stacks, or the cap with its island
    cap = kit.device("cmim", w=f"{size['XCRC']['w']:g}u", l=f"{size['XCRC']['l']:g}u")
    plate = kit.boxes(cap, "Metal5")[0]
    top_plate = [value - plate[index % 2] for index, value in enumerate(kit.boxes(cap, "TopMetal1")[0])]
    edge = max(x for x, _, _ in strip_at.values()) + kit.STRIP / 2 + 0.21
    right = kit.snap(max(edge + 1.2, plate[2] - plate[0] + max(0.6, 1.64 - top_plate[0]) + kit.ISLAND))

    # Metal2 from the strips to the tracks, where two nets may not meet
    verticals = []
    for (kind, run, boundary), (x, y0, y1) in strip_at.items():
        net = rows[kind]["wires"][run, boundary]
        if net in terminals:
            verticals.append((x, level[net] - REACH, y1, net) if kind == "pmos" else (x, y0, level[net] + REACH, net))
    for index, (x, y0, y1, net) in enumerate(verticals):
        for other_x, other_y0, other_y1, other in verticals[index + 1:]:
            near = abs(x - other_x) < kit.STRIP + 0.21 and y0 < other_y1 + 0.21 and other_y0 < y1 + 0.21
            if near and (net != other or x != other_x):
                raise ValueError(f"{net} and {other} meet on Metal2 near x {x}")

    # strips
    for (kind, run, boundary), (x, y0, y1) in strip_at.items():
        net = rows[kind]["wires"][run, boundary]
        if net == RAILS[kind]:
            if kind == "pmos":
                kit.rect(cell, "Metal1", x - 0.08, y1, x + 0.08, vdd[0] + 0.3)
            else:
                kit.rect(cell, "Metal1", x - 0.08, vss[1] - 0.3, x + 0.08, y0)
        elif net in terminals:
            kit.strips(cell, [x], y0, y1, reach=level[net] + (-REACH if kind == "pmos" else REACH))
            square(cell, "Via1", x, level[net], VIA)
            # a short strip grows away from the channel to the least Metal1 area (M1.d)
            short = max(0.0, 0.09 / kit.STRIP - (y1 - y0))
            kit.rect(cell, "Metal1", x - kit.STRIP / 2, y0 - (0 if kind == "pmos" else short),
                     x + kit.STRIP / 2, y1 + (short if kind == "pmos" else 0))

    # gates, one poly line a column with its contact on the track
    for column, net in enumerate(gate_of):
        entries = {kind: row["columns"][column] for kind, row in rows.items()}
        poly = min(size[entry[0]]["l"] for entry in entries.values() if entry)
        bottom = n_top + 0.1 if entries["nmos"] else level[net] - PAD / 2
        top = p_bottom - 0.1 if entries["pmos"] else level[net] + PAD / 2
        kit.rect(cell, "GatPoly", xs[column] - poly / 2, bottom, xs[column] + poly / 2, top)
        poly_pad(cell, xs[column], level[net], max(PAD, poly))

    # tracks; at the right edge GO stays on Metal1 to pass between gon_dline's gated rails,
    # CKEND meets gon_dline's Metal2, and EN and ENB also rise to Metal3 short of the edge
    ports = {}
    for net, found in terminals.items():
        spots = [x for _, x in found]
        x0 = 0 if net == "CK" else min(spots) - 0.2
        x1 = right if net in ("GO", "CKEND", "EN", "ENB") else max(spots) + 0.2
        y0, y1 = level[net] - width[net] / 2, level[net] + width[net] / 2
        kit.rect(cell, "Metal1", x0, y0, x1, y1)
        if net == "CK":
            ports[net] = [("Metal1", (0, y0, 1.0, y1))]
        elif net == "GO":
            ports[net] = [("Metal1", (edge, y0, right, y1))]
        elif net == "CKEND":
            kit.stack(cell, "Metal1", "Metal2", edge, y0, right, y1)
            ports[net] = [("Metal2", (edge, y0, right, y1)), ("Metal1", (edge, y0, right, y1))]
        elif net in ("EN", "ENB"):
            kit.stack(cell, "Metal1", "Metal3", edge, y0, right - 0.3, y1)
            ports[net] = [("Metal1", (edge, y0, right, y1)), ("Metal3", (edge, y0, right - 0.3, y1))]
    plate_stack(cell, terminals["porn"][-1][1], level["porn"])
    draw_decay(cell, size, rows, strip_at, vss, vdd)

    supply_rails(cell, right, vss, vdd, p_bottom)

    # timing cap over the whole block with porn on its Metal5 plate; vdd reaches the top plate over
    # TopMetal2 from an island on the vdd rail, since TopMetal1 may not cross the MIM edge (MIM.e)
    kit.place(cell, cap, -plate[0], -plate[1])
    island = right - kit.ISLAND
    via = top_plate[2] - kit.ISLAND
    strap = min(max((vdd[0] + vdd[1] - kit.ISLAND) / 2, top_plate[1]), top_plate[3] - kit.ISLAND)
    kit.stack(cell, "Metal2", "TopMetal1", island, vdd[0], right, vdd[1])
    for x in (island, via):
        kit.stack(cell, "TopMetal1", "TopMetal2", x, strap, x + kit.ISLAND, strap + kit.ISLAND)
    kit.rect(cell, "TopMetal2", via, strap, right, strap + kit.ISLAND)

    ports.update({"VDD": [("Metal2", (0, vdd[0], right, vdd[1]))], "VSS": [("Metal2", (0, vss[0], right, vss[1]))]})
    return cell, ports


# gon_dline: one row of inverters between four rails at gon_psw's heights, nmos between vss and vssv,
# pmos between vddv and vdd, so that each source reaches its rail straight; gates and outputs cross
# the gated rails on Metal1 and GatPoly, each input jogging over from the output before it

def draw_dline():
    block = "gon_dline"
    size, devices = kit.sizes(block), nets(block)
    levels = kit.switch_levels()
    vss, vssv, vddv, vdd = (levels[name] for name in ("VSS", "VSSV", "VDDV", "VDD"))
    anchor = (vssv[1] + vddv[0]) / 2
    ckend = kit.snap(anchor + (TRACKS["CKEND"][0] - GO_SLOT) * SLOT)
    n_top, p_bottom = vssv[0] - 0.3, vddv[1] + 0.3
    cell = gdstk.Cell(block)
    ports = {}

    # stages in chain order
    before, drain_before, right = None, 0.0, 0.0
    for stage in sorted({int(name[2:-1]) for name in size}):
        names = {"pmos": f"XM{stage}P", "nmos": f"XM{stage}N"}
        length = size[names["pmos"]]["l"]
        gate_x = 0.69 + length / 2 if before is None else before + (length + before_length) / 2 + APART
        lines, last_gate = {}, gate_x
        for kind, name in names.items():
            part = kit.mos_part(kind, size[name])
            gate = part["gates"][0]
            y = p_bottom if kind == "pmos" else n_top - part["height"]
            placed = kit.mos_row(cell, part, gate_x - (gate[0] + gate[2]) / 2 + part["active"][0], y)
            _, y0, x1, y1 = placed["active"]
            source = devices[name][0][2]
            lines[kind] = placed["drains"]
            for centre in placed["sources"]:
                if source == RAILS[kind]:
                    kit.rect(cell, "Metal1", centre - 0.08, y1 if kind == "pmos" else vss[1] - 0.3,
                             centre + 0.08, vdd[0] + 0.3 if kind == "pmos" else y0)
                else:
                    rail_y = vddv[1] - REACH if kind == "pmos" else vssv[0] + REACH
                    kit.rect(cell, "Metal1", centre - kit.STRIP / 2, min(rail_y - REACH, y0 + 0.1),
                             centre + kit.STRIP / 2, max(rail_y + REACH, y1 - 0.1))
                    square(cell, "Via1", centre, rail_y, VIA)
            # fingers share one poly bar on the channel side
            gates = placed["gates"]
            if len(gates) > 1:
                bar = (p_bottom - 0.31, p_bottom - 0.1) if kind == "pmos" else (n_top + 0.1, n_top + 0.31)
                kit.rect(cell, "GatPoly", gates[0][0], bar[0], gates[-1][2], bar[1])
            right = max(right, x1)
            last_gate = max(last_gate, (gates[-1][0] + gates[-1][2]) / 2)
        if lines["pmos"] != lines["nmos"]:
            raise ValueError(f"stage {stage} has its drains out of line")
        output = devices[names["pmos"]][0][0]
        source_x = kit.snap(gate_x - length / 2 - 0.19)
        drain_x = lines["pmos"][0]

        # input: poly across the gated rails, a contact left of the gate, a jog from the last output
        kit.rect(cell, "GatPoly", gate_x - length / 2, n_top + 0.1, gate_x + length / 2, p_bottom - 0.1)
        kit.rect(cell, "GatPoly", source_x - PAD / 2, anchor - PAD / 2, gate_x + length / 2, anchor + PAD / 2)
        square(cell, "Cont", source_x, anchor, CUT)
        kit.rect(cell, "Metal1", drain_before - (0.08 if before else 0), anchor - TRACK / 2,
                 source_x + CUT / 2 + 0.05, anchor + TRACK / 2)
        if before is None:
            ports[devices[names["pmos"]][0][1]] = [("Metal1", (0, anchor - TRACK / 2, 0.3, anchor + TRACK / 2))]

        # output line from drain to drain
        for centre in lines["pmos"]:
            kit.rect(cell, "Metal1", centre - 0.08, n_top - 0.1, centre + 0.08, p_bottom + 0.1)
        if output == "CKD":
            top = p_bottom + size[names["pmos"]]["w"] / size[names["pmos"]]["ng"]
            kit.stack(cell, "Metal1", "Metal3", drain_x - kit.STRIP / 2, p_bottom + 0.1, drain_x + kit.STRIP / 2, top - 0.1)
            kit.rect(cell, "Metal3", drain_x - 0.21, p_bottom + 0.1, drain_x + 0.21, vdd[1])
            ports["CKD"] = [("Metal3", (drain_x - 0.21, vdd[1] - 1.0, drain_x + 0.21, vdd[1]))]
        if output == "CKEND":
            kit.rect(cell, "Metal1", drain_x - kit.STRIP / 2, ckend - REACH, drain_x + kit.STRIP / 2, n_top - 0.3)
            square(cell, "Via1", drain_x, ckend, VIA)
            kit.rect(cell, "Metal2", 0, ckend - TRACK / 2, drain_x + REACH, ckend + TRACK / 2)
            ports["CKEND"] = [("Metal2", (0, ckend - TRACK / 2, 0.3, ckend + TRACK / 2))]
        before, before_length, drain_before = last_gate, length, drain_x

    right = kit.snap(right + 0.5)
    supply_rails(cell, right, vss, vdd, p_bottom)
    for rail in (vssv, vddv):
        kit.rect(cell, "Metal2", 0, rail[0], right, rail[1])
    ports.update({name: [("Metal2", (0, low, right, high))] for name, (low, high) in
                  (("VDD", vdd), ("VDDV", vddv), ("VSSV", vssv), ("VSS", vss))})
    return cell, ports
