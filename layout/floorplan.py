import argparse
import itertools
import math
import os
import pathlib
import sys
from dataclasses import dataclass, field, replace

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

TOP = "gon_top_floorplan"
BLOCKS = {"core": "gon_core", "fcap": "gon_fcap", "bsw": "gon_bsw"}
CHANNEL_NETS = ("D", "P", "OUT", "VDD", "VSS")
INPUTS = ("CK", "BAND")
LOADED = ("D", "OUT")

# inductors
SPEC = (0.4e-9, 1.5e-9)
MATCH = 0.03
TURN_SPACE = 2.1
KEEP_OUT = 30.0
MOST_TURNS = 5
DEFAULT_INDUCTOR = {"w": 2.0, "s": 2.1, "d": 15.48, "nr_r": 1}

# mA/um for 11 years at 105 C (SG13G2 Process Specification, section 2.15), held against pulse peaks
# as if they were dc
DENSITY = {"TopMetal1": 15.0, "TopMetal2": 16.0}
LEAST_WIDTH = {"TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"TopMetal1": 1.64, "TopMetal2": 2.0}
WIDE_SPACE = 5.0  # TM2.bR, beside a line over 5 um wide for more than 50 um
LOWER_SPACE = 0.5

# peak mA. The driver's current at D returns through VDD and VSS, and each drain inductor carries half
# of it. P and OUT are sized for the load's 19.7 mA at ff_hot (1.97 Vpp into 50 ohm).
PEAK = {"D": 120.0, "VDD": 120.0, "VSS": 120.0, "P": 20.0, "OUT": 20.0}
INDUCTOR_PEAK = {"D": 60.0, "P": 20.0}
SIGNAL_WIDTH = 1.0

# placement, um
GAP = 4.0
PAD = 2.5
LANDING = 2.0
MARGIN = PAD + 2.0
HOP_GAP = 9.0
CHANNEL_GUESS = 45.0
CANDIDATES = 60
SLACK = 0.05
FIRST, SECOND = "XL1", "XL2"

MAGIC_RULES = kit.KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
MAGIC_METALS = {"TopMetal1": "allm6", "TopMetal2": "allm7"}
# gdstk's order: mirror about the x axis first, then turn
ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                "MX": (0, True), "MXR90": (1, True), "MY": (2, True), "MYR90": (3, True)}


class FloorplanError(Exception):
    pass


# netlist

def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower().removesuffix("h")
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def inductors():
    found = {}
    for name, words in kit.instances("gon_bpf").items():
        if words[3] == "gon_ind":
            value = next(word.split("=")[1] for word in words if word.lower().startswith("l="))
            found[name] = {"nets": tuple(words[:2]), "value": parse_value(value)}
    if not found:
        raise FloorplanError("cells/gon_bpf.spice has no gon_ind instance")
    return found


def wire_loads():
    loads = {}
    for line in (kit.ROOT / "cells/gon_bpf.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) > 4 and words[3] == "cparasitic":
            loads[words[1]] = (words[0], parse_value(words[4].split("=")[1]))
    missing = [net for net in LOADED if net not in loads]
    if missing:
        raise FloorplanError(f"cells/gon_bpf.spice has no wire load on {', '.join(missing)}")
    return loads


# inductors

def estimate(turns, width, inner):
    # current-sheet expression for octagons (Mohan et al., IEEE JSSC 34, 1999), um flat to flat
    outer = outer_turn(turns, width, inner)
    average, fill = (inner + outer) / 2, (outer - inner) / (outer + inner)
    return 4e-7 * math.pi * turns**2 * average * 1e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill**2)


def outer_turn(turns, width, inner):
    return inner + 2 * turns * width + 2 * (turns - 1) * TURN_SPACE


def least_inner(width, turns):
    kit._pcell_library()
    from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD
    return inductor_minD(width, TURN_SPACE, turns, 0.01)


def design(value, width):
    # smallest outer turn that hits the value
    best = None
    for turns in range(1, MOST_TURNS + 1):
        low, high = least_inner(width, turns), 1000.0
        if estimate(turns, width, low) > value * (1 + MATCH):
            continue
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if estimate(turns, width, middle) < value else (low, middle)
        inner = round(low, 2)
        if best is None or outer_turn(turns, width, inner) < best["outer"]:
            best = {"w": width, "s": TURN_SPACE, "d": inner, "nr_r": turns,
                    "outer": outer_turn(turns, width, inner), "estimate": estimate(turns, width, inner)}
    if best is None:
        raise FloorplanError(f"no inductor2 {width:g} um wide reaches {value * 1e9:.3f} nH")
    return best


def pcell_parameters(choice):
    return {"w": f"{choice['w']:g}u", "s": f"{choice['s']:g}u", "d": f"{choice['d']:.2f}u",
            "nr_r": int(choice["nr_r"])}


def kit_estimate(choice):
    db = kit._pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("inductor2", "SG13_dev", pcell_parameters(choice))
    return parse_value(variant.pcell_parameters_by_name()["lEstim"])


def draw_inductor(choice):
    # drawn here rather than by kit.device, which passes nr_r as a string, so the PCell fails and
    # leaves an empty cell
    params = pcell_parameters(choice)
    name = f"inductor2_w{params['w']}_d{params['d']}_n{params['nr_r']}".replace(".", "p")
    path = kit.CACHE / f"{name}.gds"
    if not path.exists():
        db = kit._pcell_library()
        layout = db.Layout()
        layout.dbu = 0.001
        variant = layout.create_cell("inductor2", "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            raise FloorplanError(f"the kit's inductor2 drew nothing for {params}")
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(cell.cell_index())
        kit.CACHE.mkdir(parents=True, exist_ok=True)
        layout.write(str(path), options)
    cell = next(each for each in gdstk.read_gds(str(path)).cells if each.name == name)
    cell.remove(*cell.labels)
    return cell


# kit figures

def capacitance_figures():
    # nominal section, aF/um2 of area and aF/um of edge
    if not MAGIC_RULES.exists():
        raise FloorplanError(f"the kit's extraction rules are missing: {MAGIC_RULES}")
    words, inside = [], False
    for line in MAGIC_RULES.read_text().splitlines():
        if line.split()[:1] == ["variants"]:
            inside = line.split()[1:] == ["()"]
        elif inside:
            words.append(line.split())
    figures = {}
    for metal, magic in MAGIC_METALS.items():
        area = [float(entry[3]) for entry in words if entry[:2] == ["defaultareacap", magic]]
        edge = [float(entry[3]) for entry in words if entry[:2] == ["defaultperimeter", magic]]
        if not area or not edge:
            raise FloorplanError(f"no nominal capacitance of {metal} in {MAGIC_RULES}")
        figures[metal] = (area[0], edge[0])
    return figures


def width_for(peak):
    return max(max(LEAST_WIDTH[metal], math.ceil(peak / DENSITY[metal])) for metal in DENSITY)


NET_WIDTH = {net: width_for(peak) for net, peak in PEAK.items()}


# parts

@dataclass
class Pin:
    net: str
    metal: str
    box: tuple
    reach: str = "edge"


@dataclass
class Part:
    name: str
    cell: gdstk.Cell
    pins: list
    inductor: bool = False
    keep_out: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)


def read_block(folder, block):
    # pins from the labels
    path = folder / f"{block}.gds"
    if not path.exists():
        raise FloorplanError(f"{path} is missing")
    library = gdstk.read_gds(str(path))
    cell = next((each for each in library.cells if each.name == block), None)
    if cell is None:
        raise FloorplanError(f"{path} has no cell {block}")
    names = {value: key for key, value in kit.LAYERS.items()}
    pins = []
    for label in cell.labels:
        metal, _, purpose = names.get((label.layer, label.texttype), "").partition(".")
        if purpose not in ("pin", "text"):
            continue
        boxes = []
        for kind in ("pin", "drawing"):
            number, datatype = kit.layer(metal, kind)
            boxes += [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)
                      if polygon.contain(label.origin)]
        if not boxes:
            raise FloorplanError(f"{block}'s label {label.text} lies on no {metal} shape")
        (x0, y0), (x1, y1) = boxes[0]
        pin = Pin(label.text.upper(), metal, (x0, y0, x1, y1))
        if pin not in pins:
            pins.append(pin)
    shapes = {metal: cell.get_polygons(layer=kit.layer(metal)[0], datatype=kit.layer(metal)[1])
              for metal in DENSITY}
    return Part(block, cell, pins, shapes=shapes), library


def inductor_part(name, cell, nets):
    keep_out = cell.get_polygons(layer=kit.layer("PWell", "block")[0], datatype=kit.layer("PWell", "block")[1])
    for metal in DENSITY:
        number, datatype = kit.layer(metal, "pin")
        boxes = sorted(polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype))
        if len(boxes) == 2 and keep_out:
            pins = [Pin(net, metal, (x0, y0, x1, y1)) for net, ((x0, y0), (x1, y1)) in zip(nets, boxes)]
            return Part(name, cell, pins, inductor=True, keep_out=keep_out)
    raise FloorplanError(f"{name}: the inductor cell has no two pins or no keep-out")


# orientation

@dataclass
class Placed:
    part: Part
    orientation: str
    width: float
    height: float
    shift: tuple
    pins: list
    shapes: dict
    keep_out: list
    row: int = 0
    x: float = 0.0
    y: float = 0.0
    sides: tuple = (0.0, 0.0)

    def box(self):
        return (self.x, self.y, self.x + self.width, self.y + self.height)

    def at(self, box):
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)


def turn(point, orientation):
    quarters, mirror = ORIENTATIONS[orientation]
    x, y = point[0], -point[1] if mirror else point[1]
    for _ in range(quarters):
        x, y = -y, x
    return x, y


def turn_box(box, orientation):
    (x0, y0), (x1, y1) = turn(box[:2], orientation), turn(box[2:], orientation)
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def oriented(part, orientation):
    (x0, y0), (x1, y1) = part.cell.bounding_box()
    box = turn_box((x0, y0, x1, y1), orientation)
    dx, dy = -box[0], -box[1]
    quarters, mirror = ORIENTATIONS[orientation]

    def moved(polygon):
        copy = polygon.copy()
        if mirror:
            copy.mirror((0, 0), (1, 0))
        if quarters:
            copy.rotate(quarters * math.pi / 2)
        return copy.translate(dx, dy)

    pins = []
    for pin in part.pins:
        turned = turn_box(pin.box, orientation)
        pins.append(Pin(pin.net, pin.metal, (turned[0] + dx, turned[1] + dy, turned[2] + dx, turned[3] + dy)))
    shapes = {metal: [moved(polygon) for polygon in polygons] for metal, polygons in part.shapes.items()}
    return Placed(part, orientation, box[2] - box[0], box[3] - box[1], (dx, dy), pins, shapes,
                  [moved(polygon) for polygon in part.keep_out])


def classify(item, up):
    # channel pins reached at the edge, over the cell or from a side gap
    pins, sides = [], [0.0, 0.0]
    for pin in item.pins:
        if pin.net not in CHANNEL_NETS:
            pins.append(pin)
            continue
        depth = item.height - pin.box[3] if up else pin.box[1]
        width = min(NET_WIDTH[pin.net], max(pin.box[2] - pin.box[0], LEAST_WIDTH["TopMetal2"]))
        middle = (pin.box[0] + pin.box[2]) / 2
        if depth < 0.01:
            reach = "edge"
        elif item.part.inductor:
            reach = ""
        elif pin.metal in DENSITY and straight_metals(item, pin, up, middle - width / 2, middle + width / 2):
            reach = "inner"
        elif pin.box[0] < 0.01 or item.width - pin.box[2] < 0.01:
            reach = "left" if pin.box[0] < 0.01 else "right"
            run = min(NET_WIDTH[pin.net], max(pin.box[3] - pin.box[1], LEAST_WIDTH["TopMetal2"]))
            sides[reach == "right"] += run + SPACE["TopMetal2"]
        else:
            reach = ""
        pins.append(replace(pin, reach=reach))
    return replace(item, pins=pins, sides=tuple(sides))


def straight_metals(item, pin, up, x0, x1):
    # metals free of other nets' shapes between the edge and the pin
    depth = item.height - pin.box[3] if up else pin.box[1]
    reach = depth + min(pin.box[3] - pin.box[1], LANDING)
    y0, y1 = (item.height - reach, item.height) if up else (0.0, reach)
    path = gdstk.rectangle((x0, y0), (x1, y1))
    target = gdstk.rectangle(pin.box[:2], pin.box[2:])
    return tuple(metal for metal, polygons in item.shapes.items()
                 if not any(gdstk.boolean(polygon, path, "and") and not gdstk.boolean(polygon, target, "and")
                            for polygon in polygons))


def facing(part, up):
    # orientations that reach the most channel pins
    scored = []
    for orientation in ("MX", "R0") if part.inductor else ORIENTATIONS:
        item = classify(oriented(part, orientation), up)
        score = sum(1 for pin in item.pins if pin.net in CHANNEL_NETS and not pin.reach)
        scored.append((score, orientation, item))
    least = min(score for score, _, _ in scored)
    return [item for score, _, item in scored if score == least]


# placement: row 1 stands on the channel with its pins down, row 2 hangs under it with its pins up

def arrange(rows, flush):
    # rows from the left or flush at the right, with gaps widened for side stubs
    def gap(left, right):
        base = 0.0 if left.part.inductor and right.part.inductor else GAP
        return base + left.sides[1] + right.sides[0]

    lengths = [items[0].sides[0] + sum(item.width for item in items) + items[-1].sides[1] +
               sum(gap(items[index - 1], item) for index, item in enumerate(items) if index) for items in rows]
    placed = []
    for row, items in enumerate(rows, start=1):
        x = (max(lengths) - lengths[row - 1] if flush else 0.0) + items[0].sides[0]
        for index, item in enumerate(items):
            if index:
                x += gap(items[index - 1], item)
            placed.append(replace(item, row=row, x=x, y=0.0 if row == 1 else -item.height))
            x += item.width
    return assign_inductor_pins(placed)


def assign_inductor_pins(placed):
    # each end toward the rest of its net
    result = []
    for item in placed:
        if item.part.inductor:
            nets = [pin.net for pin in item.pins]
            pulls = []
            for net in nets:
                others = [other.at(pin.box) for other in placed if other is not item
                          for pin in other.pins if pin.net == net]
                pulls.append(sum((box[0] + box[2]) / 2 for box in others) / len(others) if others else 0.0)
            if pulls[0] > pulls[1]:
                nets.reverse()
            pins = sorted(item.pins, key=lambda pin: pin.box[0])
            item = replace(item, pins=[Pin(net, pin.metal, pin.box) for net, pin in zip(nets, pins)])
        result.append(item)
    return result


# channel: a trunk for each net in bands, and a straight stub from every pin to its trunk. A stub
# changes metal between two bands where a trunk on its own metal is in the way.

@dataclass
class Stub:
    net: str
    item: Placed
    pin: Pin
    x0: float
    x1: float
    top: bool
    layers: tuple
    depth: float
    jog: tuple = ()


def overlaps(first, second, gap):
    return first[0] < second[1] + gap and second[0] < first[1] + gap


def spacing(metal, first, second):
    return WIDE_SPACE if metal == "TopMetal2" and max(first, second) > 5.0 else SPACE[metal]


def channel_gap(item, box):
    # pin's distance from the channel
    return box[1] if item.row == 1 else item.height - box[3]


def stubs_of(placed, widths):
    # side runs are ordered by depth, the shallowest nearest the cell, so that no jog crosses a run
    found, stranded = [], []
    for item in placed:
        pins = [pin for pin in item.pins if pin.net in CHANNEL_NETS]
        taken = []
        for pin in sorted((pin for pin in pins if pin.reach in ("edge", "inner")),
                          key=lambda pin: pin.box[2] - pin.box[0]):
            x0, x1 = pin.box[0], pin.box[2]
            width = min(widths[pin.net], max(x1 - x0, LEAST_WIDTH["TopMetal2"]))
            middle = (x0 + x1) / 2
            if x1 - x0 > width:
                places = sorted((x0 + width / 2 + 0.5 * step for step in range(int((x1 - x0 - width) / 0.5) + 1)),
                                key=lambda place: abs(place - middle))
                middle = next((place for place in places if not any(
                    overlaps((place - width / 2, place + width / 2), other, SPACE["TopMetal2"]) for other in taken)),
                    middle)
            taken.append((middle - width / 2, middle + width / 2))
            depth = channel_gap(item, pin.box) + (0.0 if pin.reach == "edge" else min(pin.box[3] - pin.box[1], LANDING))
            stub = Stub(pin.net, item, pin, item.x + middle - width / 2, item.x + middle + width / 2,
                        item.row == 1, (), depth)
            stub.layers = tuple(DENSITY) if pin.reach == "edge" or item.part.inductor else \
                straight_metals(item, pin, item.row == 2, middle - width / 2, middle + width / 2)
            (found if stub.layers else stranded).append(stub)
        for side in ("left", "right"):
            offset = SPACE["TopMetal2"]
            for pin in sorted((pin for pin in pins if pin.reach == side), key=lambda pin: channel_gap(item, pin.box)):
                width = min(widths[pin.net], max(pin.box[3] - pin.box[1], LEAST_WIDTH["TopMetal2"]))
                if side == "left":
                    x1 = item.x - offset
                    x0, edge = x1 - width, item.x
                else:
                    x0 = item.x + item.width + offset
                    x1, edge = x0 + width, item.x + item.width
                offset += width + SPACE["TopMetal2"]
                box = item.at(pin.box)
                middle = min(max((box[1] + box[3]) / 2, box[1] + width / 2), box[3] - width / 2) \
                    if box[3] - box[1] >= width else (box[1] + box[3]) / 2
                grip = edge + LANDING if side == "left" else edge - LANDING
                jog = (min(x0, grip), middle - width / 2, max(x1, grip), middle + width / 2)
                depth = channel_gap(item, pin.box) + abs(edge - (x0 if side == "left" else x1))
                found.append(Stub(pin.net, item, pin, x0, x1, item.row == 1, tuple(DENSITY), depth, jog))
        stranded += [Stub(pin.net, item, pin, 0.0, 0.0, item.row == 1, (), 0.0) for pin in pins if not pin.reach]
    return found, stranded


def trunk_spans(stubs, width):
    # OUT goes on to its pad at the nearer side
    spans = {}
    for net in CHANNEL_NETS:
        ends = [(stub.x0, stub.x1) for stub in stubs if stub.net == net]
        if not ends:
            raise FloorplanError(f"no pin of {net} faces the channel")
        x0, x1 = min(end[0] for end in ends), max(end[1] for end in ends)
        if net == "OUT":
            x0, x1 = (0.0, x1) if x0 < width - x1 else (x0, width)
        spans[net] = (x0, x1)
    return spans


def route(stubs, spans, widths, figures, loads):
    # every metal and band order, lowest channel first
    nets = list(spans)
    crossings = [{net: {metal: overlaps((stub.x0, stub.x1), spans[net], SPACE[metal]) for metal in DENSITY}
                  for net in nets if net != stub.net} for stub in stubs]
    close = []
    for first, second in itertools.combinations(range(len(stubs)), 2):
        if stubs[first].net == stubs[second].net:
            continue
        near = {metal for metal in DENSITY if overlaps((stubs[first].x0, stubs[first].x1),
                                                       (stubs[second].x0, stubs[second].x1), SPACE[metal])}
        if near:
            close.append((first, second, near))
    context = (stubs, spans, widths, figures, loads, crossings, close)
    orders = [bands for bands in itertools.product(range(len(nets)), repeat=len(nets))
              if sorted(set(bands)) == list(range(max(bands) + 1))]
    best = None
    for layers in itertools.product(DENSITY, repeat=len(nets)):
        for bands in orders:
            plan = check_plan(context, dict(zip(nets, layers)), dict(zip(nets, bands)))
            if plan and (best is None or plan["rank"] < best["rank"]):
                best = plan
    return best


def stub_path(stub, crossing, layer, band, count):
    # fewest metal changes on the way to its band
    own = band[stub.net]
    order = list(range(0, own + 1)) if stub.top else list(range(count - 1, own - 1, -1))
    blocked = []
    for index in order:
        if index == own:
            blocked.append({metal for metal in DENSITY if metal != layer[stub.net]})
        else:
            blocked.append({layer[net] for net, hit in crossing.items() if band[net] == index and hit[layer[net]]})
    costs = {metal: (0, (metal,)) for metal in DENSITY if metal in stub.layers and metal not in blocked[0]}
    for taken in blocked[1:]:
        step = {}
        for metal in DENSITY:
            options = [(cost + (previous != metal), path + (metal,)) for previous, (cost, path) in costs.items()]
            if metal not in taken and options:
                step[metal] = min(options)
        costs = step
    if not costs:
        return None
    return order, min(costs.values())[1]


def check_plan(context, layer, band):
    stubs, spans, widths, figures, loads, crossings, close = context
    nets = list(spans)
    for first, second in itertools.combinations(nets, 2):
        if band[first] == band[second] and layer[first] == layer[second] and \
                overlaps(spans[first], spans[second], spacing(layer[first], widths[first], widths[second])):
            return None

    count = max(band.values()) + 1
    paths, hops = [], set()
    for stub, crossing in zip(stubs, crossings):
        found = stub_path(stub, crossing, layer, band, count)
        if found is None:
            return None
        order, path = found
        changes = {min(order[index - 1], order[index]) for index in range(1, len(order))
                   if path[index] != path[index - 1]}
        hops |= changes
        paths.append((dict(zip(order, path)), changes))

    # neighbouring stubs of other nets
    for first, second, near in close:
        (one, first_hops), (two, second_hops) = paths[first], paths[second]
        common = set(one) & set(two)
        if any(one[index] == two[index] and one[index] in near for index in common):
            return None
        if stubs[first].top == stubs[second].top:
            side = min if stubs[first].top else max
            if one[side(one)] == two[side(two)] and one[side(one)] in near:
                return None
        if (first_hops | second_hops) & {index for index in common if index + 1 in common}:
            return None

    # bands, top down
    heights = [max(widths[net] for net in nets if band[net] == index) for index in range(count)]
    gaps = []
    for index in range(count - 1):
        gap = 2.0
        for upper in (net for net in nets if band[net] == index):
            for lower in (net for net in nets if band[net] == index + 1):
                if layer[upper] == layer[lower] and overlaps(spans[upper], spans[lower], 0.0):
                    gap = max(gap, spacing(layer[upper], widths[upper], widths[lower]))
        gaps.append(max(gap, HOP_GAP) if index in hops else gap)
    height = 2 * MARGIN + sum(heights) + sum(gaps)
    tops, y = [], height - MARGIN
    for index in range(count):
        tops.append(y)
        y -= heights[index] + (gaps[index] if index < count - 1 else 0.0)
    places = {}
    for net in nets:
        top = tops[band[net]] - (heights[band[net]] - widths[net]) / 2
        places[net] = (top - widths[net], top)

    # load of D and OUT
    excess = 0.0
    for net in LOADED:
        per_area, per_edge = figures[layer[net]]
        total = (spans[net][1] - spans[net][0]) * (widths[net] * per_area + 2 * per_edge)
        for stub in stubs:
            if stub.net == net:
                total += stub_length(stub, places, height) * ((stub.x1 - stub.x0) * per_area + 2 * per_edge)
        excess += max(0.0, total * 1e-18 - loads[net][1])
    return {"layer": layer, "band": band, "height": height, "places": places,
            "bands": [(tops[index] - heights[index], tops[index]) for index in range(count)],
            "paths": [path for path, _ in paths],
            "rank": (round(height, 3), femtofarads(excess), sum(len(found) for _, found in paths))}


def stub_length(stub, places, height):
    low, high = places[stub.net]
    return (height - low if stub.top else high) + stub.depth


def femtofarads(excess):
    return math.ceil(excess * 1e15 - 1e-9)


# arrangements

@dataclass
class Plan:
    placed: list
    channel: float
    width: float
    low: float
    high: float
    route: dict
    stubs: list
    spans: dict
    stranded: list

    def area(self):
        return self.width * (self.high - self.low)


def candidates(parts, widths, figures, loads):
    # row splits and shapes within the slack of the least area, then every order and flip
    names = list(parts)
    faced = {(name, up): facing(parts[name], up) for name in names for up in (False, True)}
    per_length = {net: widths[net] * figures["TopMetal2"][0] + 2 * figures["TopMetal2"][1] for net in LOADED}
    shapes = {}
    for key, items in faced.items():
        shapes[key] = list({(item.width, item.height, item.sides): item for item in items}.values())
    compositions = []
    for count in range(1, len(names)):
        for upper in itertools.combinations(names, count):
            lower = tuple(name for name in names if name not in upper)
            keys = [(name, False) for name in upper] + [(name, True) for name in lower]
            for choice in itertools.product(*(shapes[key] for key in keys)):
                rows = (list(choice[:count]), list(choice[count:]))
                width = max(sum(item.width + sum(item.sides) + GAP for item in row) for row in rows)
                height = sum(max(item.height for item in row) for row in rows) + CHANNEL_GUESS
                compositions.append((width * height, upper, lower, choice))
    compositions.sort(key=lambda entry: entry[0])
    least = compositions[0][0]

    # a layout turned over is the same layout, so XL1 stays in the upper row and left of XL2
    found = []
    for size, upper, lower, choice in compositions:
        if size > least * (1 + SLACK):
            break
        if FIRST not in upper:
            continue
        variants = {}
        for name, item in zip(upper + lower, choice):
            row_key = (name, name in lower)
            variants[name] = [other for other in faced[row_key]
                              if (other.width, other.height, other.sides) == (item.width, item.height, item.sides)]
        for first in itertools.permutations(upper):
            if SECOND in first and first.index(SECOND) < first.index(FIRST):
                continue
            for second in itertools.permutations(lower):
                for items in itertools.product(*(variants[name] for name in first + second)):
                    rows = (list(items[:len(first)]), list(items[len(first):]))
                    for flush in (False, True):
                        found.append((guess(rows, flush, per_length, loads), rows, flush))
    found.sort(key=lambda entry: entry[0])
    return [(rows, flush) for _, rows, flush in found]


def guess(rows, flush, per_length, loads):
    placed = arrange(rows, flush)
    width = max(item.x + item.width + item.sides[1] for item in placed)
    height = sum(max(item.height for item in row) for row in rows) + CHANNEL_GUESS
    # the least area first, then the shortest D and OUT, whatever loads the netlist assumes
    wiring = 0.0
    for net in LOADED:
        ends = [(item.x + (pin.box[0] + pin.box[2]) / 2, pin.box[1] if item.row == 1 else item.height - pin.box[3])
                for item in placed for pin in item.pins if pin.net == net]
        xs = [x for x, _ in ends]
        span = max(xs) - min(xs) + (min(min(xs), width - max(xs)) if net == "OUT" else 0.0)
        length = span + sum(depth + CHANNEL_GUESS / 2 for _, depth in ends)
        wiring += length * per_length[net] * 1e-18
    return round(width * height), femtofarads(wiring)


def layout_plan(rows, flush, widths, figures, loads):
    placed = arrange(rows, flush)
    width = max(item.x + item.width + item.sides[1] for item in placed)
    stubs, stranded = stubs_of(placed, widths)
    spans = trunk_spans(stubs, width)
    found = route(stubs, spans, widths, figures, loads)
    if found is None:
        return None
    channel = found["height"]
    placed = [replace(item, y=channel if item.row == 1 else -item.height) for item in placed]
    high = channel + max((item.height for item in placed if item.row == 1), default=0.0)
    low = -max((item.height for item in placed if item.row == 2), default=0.0)
    stubs, stranded = stubs_of(placed, widths)
    return Plan(placed, channel, width, low, high, found, stubs, spans, stranded)


def best_plan(parts, widths, figures, loads):
    # the least area among the arrangements whose wires keep their spacing and keep-outs; the
    # wire loads only order the candidates, so that the chosen plan does not follow the netlist
    plans = []
    for rows, flush in candidates(parts, widths, figures, loads)[:CANDIDATES]:
        plan = layout_plan(rows, flush, widths, figures, loads)
        if plan is None:
            continue
        shapes, _ = wire_shapes(plan)
        faults = keep_out_faults(plan, shapes) + wire_faults(plan, shapes)
        plans.append((len(faults), plan.area(), plan))
    if not plans:
        raise FloorplanError(f"none of the first {CANDIDATES} arrangements could be routed")
    return min(plans, key=lambda entry: (entry[0], entry[1]))[2]


# wires

@dataclass
class Shape:
    net: str
    metal: str
    box: tuple
    owner: object = None


def wire_shapes(plan):
    layer, places = plan.route["layer"], plan.route["places"]
    shapes, stacks = [], []
    for net, (x0, x1) in plan.spans.items():
        low, high = places[net]
        shapes.append(Shape(net, layer[net], (x0, low, x1, high)))
    for stub, path in zip(plan.stubs, plan.route["paths"]):
        pieces, hops = stub_pieces(stub, path, plan)
        shapes += [Shape(stub.net, metal, box, stub.item) for metal, box in pieces]
        for box in hops:
            shapes += [Shape(stub.net, metal, box, stub.item) for metal in DENSITY]
            stacks.append(("TopMetal1", "TopMetal2", box))
        first = pieces[0][0]
        if stub.pin.metal != first:
            pads, vias = landing(stub)
            shapes += [Shape(stub.net, stub.pin.metal, pad, stub.item) for pad in pads]
            lower, upper = sorted((stub.pin.metal, first), key=kit.STACK.index)
            levels = kit.STACK[kit.STACK.index(lower):kit.STACK.index(upper) + 1]
            shapes += [Shape(stub.net, metal, vias, stub.item) for metal in levels]
            stacks.append((lower, upper, vias))
    for net, metal, boxes, _ in input_routes(plan):
        owner = next(item for item in plan.placed if any(pin.net == net for pin in item.pins))
        shapes += [Shape(net, metal, box, owner) for box in boxes]
    return shapes, stacks


def stub_pieces(stub, path, plan):
    # an inductor's stub stops where the keep-out starts
    item, box = stub.item, stub.item.at(stub.pin.box)
    low, high = plan.route["places"][stub.net]
    bands = plan.route["bands"]
    if stub.jog:
        start = (stub.jog[1] + stub.jog[3]) / 2
    else:
        inside = 1.0 if item.part.inductor else (0.0 if stub.pin.reach == "edge" else stub.depth)
        start = item.y + inside if stub.top else item.y + item.height - inside
    if stub.top:
        end, order = low, sorted(path)
        middles = [(bands[order[index - 1]][0] + bands[order[index]][1]) / 2 for index in range(1, len(order))]
    else:
        end, order = high, sorted(path, reverse=True)
        middles = [(bands[order[index - 1]][1] + bands[order[index]][0]) / 2 for index in range(1, len(order))]
    if stub.pin.reach == "edge" and not item.part.inductor and path[order[0]] == stub.pin.metal:
        grip = min(box[3] - box[1], LANDING)
        start = item.y + grip if stub.top else item.y + item.height - grip
    pieces, hops = [], []
    metal, begin = path[order[0]], start
    if stub.jog:
        pieces.append((metal, stub.jog))
    for index, middle in zip(order[1:], middles):
        if path[index] != metal:
            pieces.append((metal, (stub.x0, min(begin, middle), stub.x1, max(begin, middle))))
            hops.append((stub.x0, middle - 1.0, stub.x1, middle + 1.0))
            metal, begin = path[index], middle
    pieces.append((metal, (stub.x0, min(begin, end), stub.x1, max(begin, end))))
    return pieces, hops


def landing(stub):
    # vias onto an edge pin go on a pad in the channel's margin, clear of the cell
    item, box = stub.item, stub.item.at(stub.pin.box)
    if stub.jog:
        x0, x1 = max(stub.jog[0], box[0]), min(stub.jog[2], box[2])
        return [], (x0, stub.jog[1], x1, stub.jog[3])
    inside = 1.0 if item.part.inductor else min(box[3] - box[1], LANDING)
    x0, x1 = max(stub.x0, box[0]), min(stub.x1, box[2])
    if stub.pin.reach == "edge" or item.part.inductor:
        if stub.top:
            pads = [(stub.x0, item.y - PAD, stub.x1, item.y), (x0, item.y, x1, item.y + inside)]
        else:
            edge = item.y + item.height
            pads = [(stub.x0, edge, stub.x1, edge + PAD), (x0, edge - inside, x1, edge)]
        return pads, pads[0]
    y0, y1 = (box[1], box[1] + LANDING) if stub.top else (box[3] - LANDING, box[3])
    return [], (stub.x0, y0, stub.x1, y1)


def input_routes(plan):
    # out by the far side, or by a side gap, reached along the margin if need be
    routes = []
    for item in plan.placed:
        for pin in item.pins:
            if pin.net not in INPUTS:
                continue
            box, local = item.at(pin.box), pin.box
            half = SIGNAL_WIDTH / 2
            outer = plan.high if item.row == 1 else plan.low
            beyond = 1.0 if item.row == 1 else -1.0
            far = item.height - local[3] if item.row == 1 else local[1]
            sides = {"left": local[0], "right": item.width - local[2]}
            side = min(sides, key=sides.get)
            gap_x = item.x - item.sides[0] - GAP / 2 if side == "left" else \
                item.x + item.width + item.sides[1] + GAP / 2
            at_end = (side == "left" and item.x - item.sides[0] <= 0.01) or \
                (side == "right" and item.x + item.width + item.sides[1] >= plan.width - 0.01)
            middle = (box[0] + box[2]) / 2
            if far < 0.01:
                y = box[3] if item.row == 1 else box[1]
                run = (middle - half, min(y - beyond, outer), middle + half, max(y - beyond, outer))
                routes.append((pin.net, pin.metal, [run], edge_pin(run, outer, beyond)))
            elif sides[side] < 0.01:
                y = (box[1] + box[3]) / 2
                if at_end:
                    x = 0.0 if side == "left" else plan.width
                    jog = (min(x, box[0]), y - half, max(x, box[2]), y + half)
                    routes.append((pin.net, pin.metal, [jog], side_pin(jog, x)))
                    continue
                jog = (min(gap_x, box[0]) - half, y - half, max(gap_x, box[2]) + half, y + half)
                run = (gap_x - half, min(y, outer), gap_x + half, max(y, outer))
                routes.append((pin.net, pin.metal, [jog, run], edge_pin(run, outer, beyond)))
            else:
                edge = item.y if item.row == 1 else item.y + item.height
                y = edge - beyond * (PAD + 1.0)
                drop = (middle - half, min(y, box[1]), middle + half, max(y, box[3]))
                x = (0.0 if side == "left" else plan.width) if at_end else gap_x
                jog = (min(x, middle) - half, y - half, max(x, middle) + half, y + half)
                if at_end:
                    routes.append((pin.net, pin.metal, [drop, jog], side_pin(jog, x)))
                    continue
                run = (gap_x - half, min(y, outer), gap_x + half, max(y, outer))
                routes.append((pin.net, pin.metal, [drop, jog, run], edge_pin(run, outer, beyond)))
    return routes


def edge_pin(run, outer, beyond):
    return (run[0], outer - 1.0, run[2], outer) if beyond > 0 else (run[0], outer, run[2], outer + 1.0)


def side_pin(jog, x):
    return (0.0, jog[1], 1.0, jog[3]) if x <= 0.0 else (x - 1.0, jog[1], x, jog[3])


def macro_pins(plan):
    layer, places = plan.route["layer"], plan.route["places"]
    pins = [(net, metal, pin) for net, metal, _, pin in input_routes(plan)]
    x0, x1 = plan.spans["OUT"]
    low, high = places["OUT"]
    edge = x0 if x0 <= 0.0 else x1 - 2.0
    pins.append(("OUT", layer["OUT"], (edge, low, edge + 2.0, high)))
    for net in ("VDD", "VSS"):
        middle = sum(plan.spans[net]) / 2
        pins.append((net, layer[net], (middle - 5.0, places[net][0], middle + 5.0, places[net][1])))
    return pins


# drawing

def draw(plan, libraries, inductor_cells):
    top = gdstk.Cell(TOP)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    taken = {}
    for source in libraries:
        merge(library, taken, source.cells)
    merge(library, taken, inductor_cells)

    for item in plan.placed:
        quarters, mirror = ORIENTATIONS[item.orientation]
        origin = (item.x + item.shift[0], item.y + item.shift[1])
        top.add(gdstk.Reference(item.part.cell, origin, rotation=quarters * math.pi / 2, x_reflection=mirror))
    shapes, stacks = wire_shapes(plan)
    for shape in shapes:
        kit.rect(top, shape.metal, *shape.box)
    for lower, upper, box in stacks:
        kit.stack(top, lower, upper, *box)
    for net, metal, box in macro_pins(plan):
        kit.pin(top, metal, net, *box)
    return library, shapes


def merge(library, taken, cells):
    # cached kit devices appear in more than one file
    kept = {}
    for cell in cells:
        other = taken.get(cell.name)
        if other is not None and other.bounding_box() == cell.bounding_box() and \
                len(other.polygons) == len(cell.polygons):
            kept[id(cell)] = other
            continue
        if other is not None:
            cell.name = f"{cell.name}_{len(taken)}"
        taken[cell.name] = cell
        library.add(cell)
    for cell in cells:
        for reference in cell.references:
            if id(reference.cell) in kept:
                reference.cell = kept[id(reference.cell)]


# checks

def box_polygon(box):
    return gdstk.rectangle(box[:2], box[2:])


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def keep_out_faults(plan, shapes):
    faults = []
    for item in plan.placed:
        if not item.part.inductor:
            continue
        zone = [polygon.copy().translate(item.x, item.y) for polygon in item.keep_out]
        for other in plan.placed:
            if other is item:
                continue
            if other.part.inductor:
                others = [polygon.copy().translate(other.x, other.y) for polygon in other.keep_out]
            else:
                others = [box_polygon(other.box())]
            if area(gdstk.boolean(zone, others, "and")) > 1e-6:
                faults.append(f"{other.part.name} lies under {item.part.name}'s keep-out")
        for net in CHANNEL_NETS + INPUTS:
            pieces = [box_polygon(shape.box) for shape in shapes if shape.net == net]
            if pieces and area(gdstk.boolean(zone, pieces, "and")) > 1e-6:
                faults.append(f"the {net} wire enters {item.part.name}'s keep-out")
    return faults


def wire_faults(plan, shapes):
    faults = []
    for shape in shapes:
        for item in plan.placed:
            if item is not shape.owner and \
                    area(gdstk.boolean(box_polygon(shape.box), box_polygon(item.box()), "and")) > 1e-6:
                faults.append(f"the {shape.net} wire crosses {item.part.name}")
    metals = sorted({shape.metal for shape in shapes})
    for first, second in itertools.combinations(CHANNEL_NETS + INPUTS, 2):
        for metal in metals:
            reach = SPACE.get(metal, LOWER_SPACE) / 2 - 0.001
            one = [box_polygon(shape.box) for shape in shapes if shape.net == first and shape.metal == metal]
            two = [box_polygon(shape.box) for shape in shapes if shape.net == second and shape.metal == metal]
            if one and two and area(gdstk.boolean(gdstk.offset(one, reach), gdstk.offset(two, reach), "and")) > 1e-6:
                faults.append(f"{first} and {second} come too close on {metal}")
    for stub in plan.stranded:
        faults.append(f"{stub.item.part.name}'s {stub.net} pin, on {stub.pin.metal} inside the cell, "
                      f"cannot be reached from the channel")
    return sorted(set(faults))


def net_capacitance(shapes, net, figures):
    total = 0.0
    for metal, (per_area, per_edge) in figures.items():
        pieces = [box_polygon(shape.box) for shape in shapes if shape.net == net and shape.metal == metal]
        if pieces:
            merged = gdstk.boolean(pieces, [], "or")
            total += sum(polygon.area() * per_area + polygon.perimeter() * per_edge for polygon in merged)
    return total * 1e-18


# the run

def size_inductors(parts, failures):
    print("XL1 and XL2 stay two 0.6 nH inductors in parallel for the 0.3 nH at D, because the "
          "specification allows each inductor 0.4 to 1.5 nH.")
    default = kit_estimate(DEFAULT_INDUCTOR)
    print(f"Inductance is estimated with the current-sheet expression for octagonal spirals (Mohan et al., "
          f"IEEE JSSC, 1999). It gives {estimate(1, 2.0, 15.48) * 1e12:.1f} pH for the kit's default inductor2, "
          f"whose lEstim is {default * 1e12:.1f} pH.")
    cells, kit_values = [], {default}
    for name, entry in inductors().items():
        value = entry["value"]
        if not SPEC[0] <= value <= SPEC[1]:
            failures.append(f"{name} is {value * 1e9:.3f} nH, outside 0.4 to 1.5 nH")
        carried = INDUCTOR_PEAK["D"] if "D" in entry["nets"] else INDUCTOR_PEAK["P"]
        choice = design(value, width_for(carried))
        kit_value = kit_estimate(choice)
        kit_values.add(kit_value)
        cell = draw_inductor(choice)
        (x0, _), (x1, _) = cell.bounding_box()
        if abs(x1 - x0 - choice["outer"] - 2 * KEEP_OUT) > 0.5:
            raise FloorplanError(f"{name}: the drawn inductor is {x1 - x0:.2f} um wide, not "
                                 f"{choice['outer'] + 2 * KEEP_OUT:.2f} um")
        cells.append(cell)
        parts[name] = inductor_part(name, cell, entry["nets"])
        print(f"{name}, {value * 1e9:.3f} nH from {entry['nets'][0]} to {entry['nets'][1]}, {carried:g} mA: "
              f"w {choice['w']:g}u s {choice['s']:g}u d {choice['d']:.2f}u nr_r {choice['nr_r']}, outer turn "
              f"{choice['outer']:.1f} um, cell {x1 - x0:.1f} um; estimate {choice['estimate'] * 1e9:.3f} nH "
              f"({(choice['estimate'] / value - 1) * 100:+.1f}%), lEstim {kit_value * 1e12:.3f} pH "
              f"({(kit_value / value - 1) * 100:+.0f}%)")
        if abs(choice["estimate"] / value - 1) > MATCH:
            failures.append(f"{name}: the estimate, {choice['estimate'] * 1e9:.3f} nH, is not within 3% of "
                            f"{value * 1e9:.3f} nH")
    # this install's inductor2 has no parameter callbacks, so its lEstim stays at the default
    if len(kit_values) == 1:
        print("Not checked: the kit's inductor2 keeps its default lEstim whatever its geometry, so lEstim "
              "cannot confirm an inductance, and the spirals are sized by the estimate alone.")
    return cells


def report(plan, shapes, widths, figures, loads):
    print(f"Macro: {plan.width:.1f} um by {plan.high - plan.low:.1f} um, {plan.area() * 1e-6:.4f} mm2 "
          f"(bounding box).")
    rows = {row: [item.part.name for item in plan.placed if item.row == row] for row in (1, 2)}
    print(f"Upper row, left to right: {', '.join(rows[1])}. Lower row: {', '.join(rows[2])}. "
          f"Channel between them: {plan.channel:.1f} um.")
    total = 0.0
    for item in plan.placed:
        total += item.width * item.height
        print(f"  {item.part.name} ({item.orientation}): {item.width:.1f} um by {item.height:.1f} um, "
              f"{item.width * item.height * 1e-6:.4f} mm2")
    print(f"  parts together: {total * 1e-6:.4f} mm2, the rest is channel and gaps")

    layer, places = plan.route["layer"], plan.route["places"]
    print(f"Widths are for peak currents at {DENSITY['TopMetal2']:g} mA/um of TopMetal2 and "
          f"{DENSITY['TopMetal1']:g} mA/um of TopMetal1 (SG13G2 Process Specification, section 2.15).")
    for net in CHANNEL_NETS:
        x0, x1 = plan.spans[net]
        pieces = [f"trunk {x1 - x0:.1f} um"] + [
            f"{stub.item.part.name} {stub_length(stub, places, plan.channel):.1f} um"
            for stub in plan.stubs if stub.net == net]
        print(f"{net} on {layer[net]}, {widths[net]:g} um for {PEAK[net]:g} mA: {', '.join(pieces)}")
    for net in INPUTS:
        length = sum(max(box[2] - box[0], box[3] - box[1]) for name, _, boxes, _ in input_routes(plan)
                     if name == net for box in boxes)
        print(f"{net} on its pin's metal, {SIGNAL_WIDTH:g} um: {length:.1f} um to the macro's edge")
    for metal, (per_area, per_edge) in figures.items():
        print(f"{metal} to the substrate: {per_area:g} aF/um2 of area and {per_edge:g} aF/um of edge "
              f"(the kit's Magic extraction rules, nominal capacitances).")
    for net in LOADED:
        value = net_capacitance(shapes, net, figures)
        name, load = loads[net]
        print(f"{net} wire: {value * 1e15:.1f} fF, against the netlist's {load * 1e15:.0f} fF ({name})")
        if value > load:
            print(f"  The {net} wire is over the wire load that the netlist assumes.")
    print("The capacitances count the wires alone, over bare substrate with no fill under them.")


def main():
    parser = argparse.ArgumentParser(description="Place gon_top's drawn cells and inductors, for area and wiring.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--png", type=pathlib.Path, help="also draw the floorplan into this picture")
    parser.add_argument("--blocks", type=pathlib.Path, default=kit.ROOT / "build/gds",
                        help="folder of gon_core.gds, gon_fcap.gds and gon_bsw.gds")
    arguments = parser.parse_args()

    print("Floorplan of gon_top. It is not a signed-off cell, and no DRC, LVS or extraction is run on it.")
    failures = []
    parts = {}
    inductor_cells = size_inductors(parts, failures)
    libraries = []
    for name, block in BLOCKS.items():
        parts[name], library = read_block(arguments.blocks, block)
        libraries.append(library)
        nets = sorted({pin.net for pin in parts[name].pins})
        print(f"{block}: pins {', '.join(nets)} from {arguments.blocks / (block + '.gds')}")

    figures = capacitance_figures()
    widths = NET_WIDTH
    loads = wire_loads()
    plan = best_plan(parts, widths, figures, loads)
    library, shapes = draw(plan, libraries, inductor_cells)
    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.gds)
    report(plan, shapes, widths, figures, loads)

    faults = keep_out_faults(plan, shapes)
    if not faults:
        print("No drawn cell, inductor or wire lies under an inductor's keep-out.")
    faults += wire_faults(plan, shapes)
    failures += faults

    if arguments.png:
        from gon_core import picture
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        picture(arguments.gds, arguments.png)
        size = os.path.getsize(arguments.png)
        print(f"{arguments.png}: {size / 1024:.0f} kB")
        if size > 200 * 1024:
            failures.append(f"{arguments.png} is over 200 kB")

    if failures:
        print("Failed:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        sys.exit(1)
