# Test switches: transistor row over a Metal4 bus, resistor row under the bus, input bus at the foot
import os
import re

import pya

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "testsw.spice")
output = globals().get("output", "build/gds/testsw.gds")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
GRID = 0.005
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

DEVICE_GAP = 1.0
TAP_SLOT = 2.6
TAP_HEIGHT = 5.0
WELL_GAP = 4.0
RESISTOR_PITCH = 2.0
LINK_PITCH = 2.5
TRACK_SPACE = 0.6

# the series path, the outputs and the supplies get wide tracks
WIDE = {"m4p", "m4n", "m5p", "m5n", "f5p", "f5n", "s4p", "s4n", "s5p", "s5n", "x5p", "x5n", "vdd", "vss"}
PORTS = ["x3p", "x3n", "s4p", "s4n", "f5p", "f5n", "s5p", "s5n", "x5p", "x5n", "test", "vcm", "vdd", "vss"]


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return "%gu" % value


# Sizes from the circuit, its .param expressions worked out

def pairs(card):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", card)}


def evaluate(text, scope):
    plain = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[kmunpf])?(?!\w)",
                   lambda found: repr(float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)),
                   text.strip("{}"), flags=re.I)
    return eval(plain, {"__builtins__": {}}, dict(scope))


def read_circuit(path=NETLIST):
    cards = []
    with open(path) as netlist:
        for line in netlist:
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and cards:
                cards[-1] += " " + text[1:]
            else:
                cards.append(text)
    scope = {}
    found = {}
    inside = False
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "testsw":
            inside = True
            for key, value in pairs(card).items():
                scope[key] = evaluate(value, scope)
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == ".param":
            for key, value in pairs(card).items():
                scope[key] = evaluate(value, scope)
        elif inside and keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            sizes = {key: evaluate(value, scope) for key, value in pairs(card).items()}
            found[keyword] = {"nodes": nodes[:-1], "model": nodes[-1], "sizes": sizes}
    if not found:
        raise ValueError("no subcircuit testsw in %s" % path)
    return found


devices = read_circuit()

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("testsw")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def offsets(count):
    return [(k - (count - 1) / 2) * 0.45 for k in range(count)]


def stack(x, y, low, high, across=1, along=None):
    # across by along vias a level
    spread_x = offsets(across)
    spread_y = offsets(across if along is None else along)
    half_x = 0.2 + spread_x[-1]
    half_y = 0.2 + spread_y[-1]
    for level in range(low, high + 1):
        rect(METALS[level - 1], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(low, high):
        for dx in spread_x:
            for dy in spread_y:
                square(VIAS[level - 1], x + dx, y + dy, 0.095)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    transform = pya.DTrans(pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell, transform


def microns(instance, key, segments=1):
    return snap(devices[instance]["sizes"][key] * 1e6 / segments)


# Every terminal ends on a vertical wire to its net's track: Metal3 from the transistor row,
# Metal5 up from the resistor row, Metal1 down to the input bus.
columns = []


def column(net, x, y, kind):
    columns.append((net, snap(x), snap(y), kind))


# Tracks, each list from the one nearest the transistor row

def tracks(nets, start, step):
    found = {}
    level = start
    previous = None
    for net in nets:
        half = 0.4 if net in WIDE else 0.15
        if previous is not None:
            level += step * (previous + TRACK_SPACE + half)
        found[net] = (snap(level), half)
        previous = half
    return found


bus = tracks(["m4p", "m4n", "f5p", "f5n", "m5p", "m5n", "test_b", "test", "vcm", "l5p", "l5n", "q5p",
              "q5n", "g5p", "g5n", "e5p", "e5n", "vdd", "x5p", "x5n", "vss"], 0.0, -1)


# Transistor row

row_y = 3.6
row_x = 0.0
fingers = []
wells = []
centres = {}
bars = {}


def mos(instance):
    global row_x
    device = devices[instance]
    drain, gate, source = device["nodes"][:3]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    w = microns(instance, "w")
    l = microns(instance, "l")
    ng = int(device["sizes"]["ng"])
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.30
    slot = max(width, 2.4)
    x0 = row_x
    y0 = row_y
    place(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x0, y0)
    strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]

    # sources down to a Metal1 bar under the active area
    rect("Metal1", x0, y0 - 1.6, x0 + slot, y0 - 1.0)
    for x in strips[0::2]:
        rect("Metal1", x - 0.1, y0 - 1.0, x + 0.1, y0 + 0.3)

    # drains on a Metal2 bar at the top of the fingers, next to the summing tracks
    drain_y = y0 + finger - 0.3
    rect("Metal2", x0, drain_y - 0.25, x0 + slot, drain_y + 0.25)
    for x in strips[1::2]:
        rect("Metal1", x - 0.13, drain_y - 0.2, x + 0.13, drain_y + 0.2)
        square("Via1", x, drain_y, 0.095)

    # gates joined by a contacted poly bar above
    head = y0 + finger
    gates = [x + 0.19 for x in strips[:-1]]
    for x in gates:
        rect("GatPoly", x, head, x + l, head + 0.8)
        square("Cont", x + l / 2, head + 0.62, 0.08)
    rect("GatPoly", gates[0] - 0.1, head + 0.44, gates[-1] + l + 0.1, head + 0.8)
    rect("Metal1", x0, head + 0.46, x0 + slot, head + 0.78)

    # A wide switch takes a source and a drain column every 4 um, so that its bars add
    # little to the on-resistance.
    if slot > 6.0:
        gate_x = x0 + 0.4
        starts = [x0 + 1.2 + 4.0 * k for k in range(int((slot - 2.3) / 4.0) + 1)]
    else:
        gate_x = x0 + 2.0
        starts = [x0 + 0.4]
    stack(gate_x, head + 0.62, 1, 3)
    column(gate, gate_x, head + 0.62, "transistor")
    for x in starts:
        stack(x, y0 - 1.3, 1, 3, 1, 2)
        column(source, x, y0 - 1.3, "transistor")
        stack(x + 0.8, drain_y, 2, 3, 1, 2)
        column(drain, x + 0.8, drain_y, "transistor")

    fingers.append(finger)
    centres[instance] = x0 + slot / 2
    bars[instance] = (x0, slot, starts)
    row_x += slot + DEVICE_GAP


def tap(kind, net, height):
    global row_x
    place(kind, {"w": "1u", "l": um(height)}, row_x + 0.3, row_y)
    stack(row_x + 0.8, row_y + height - 0.6, 1, 3)
    column(net, row_x + 0.8, row_y + height - 0.6, "transistor")
    row_x += TAP_SLOT


def well(net, instance):
    # an ntap on the well's own net and one PMOS
    global row_x
    row_x += WELL_GAP
    start = row_x
    tap("ntap1", net, max(microns(instance, "w") / int(devices[instance]["sizes"]["ng"]), 2.0))
    mos(instance)
    wells.append((start, row_x - DEVICE_GAP))


# The V3 pair, the hold switches, the feedforward and termination pairs and the small test
# devices between ptaps, then the inverter's PMOS and the two limiter PMOS in wells of their own
tap("ptap1", "vss", TAP_HEIGHT)
for name in ("xs4p", "xs4n"):
    mos(name)
    tap("ptap1", "vss", TAP_HEIGHT)
for name in ("xh4p", "xh4n", "xh5fp", "xh5fn"):
    mos(name)
tap("ptap1", "vss", TAP_HEIGHT)
for name in ("xs5fp", "xs5fn", "xs5tp", "xs5tn"):
    mos(name)
    tap("ptap1", "vss", TAP_HEIGHT)
for name in ("xsnp", "xsnn", "xslp", "xsln", "xsdp", "xsdn", "xinvn"):
    mos(name)
tap("ptap1", "vss", TAP_HEIGHT)
well("vdd", "xinvp")
well("x5n", "xlimp")
well("x5p", "xlimn")
row_height = max(fingers) + 0.8

for x1, x2 in wells:
    rect("NWell", x1 - 1.0, row_y - 2.4, x2 + 1.0, row_y + row_height + 1.4)

summing = tracks(["s4p", "s4n", "s5p", "s5n"], row_y + row_height + 2.6, +1)


# Resistor row, tops aligned under the bus

resistor_top = snap(min(level - half for level, half in bus.values()) - 3.4)


def resistor(instance, x, segments=1):
    # rppd centred on x, body ending at resistor_top; its free heads, bottom first
    w = microns(instance, "w")
    length = microns(instance, "l", segments)
    params = {"w": um(w), "l": um(length), "b": "0"}
    if segments > 1:
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial"})
    cell, transform = place("rppd", params, x - w / 2, resistor_top - length)
    heads = []
    metal = pya.Region(cell.begin_shapes_rec(index["Metal1"])).merged()
    for polygon in metal.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.width() <= w + 0.1:
            centre = transform * box.center()
            heads.append(pya.DPoint(snap(centre.x), snap(centre.y)))
    if len(heads) != 2:
        raise ValueError("%s: found %d free heads" % (instance, len(heads)))
    return sorted(heads, key=lambda point: point.y)


def up(net, point):
    stack(point.x, point.y, 1, 5)
    column(net, point.x, point.y, "resistor")


def down(net, point):
    column(net, point.x, point.y, "input")


def riser(head, switch):
    # Metal2 from a top head straight up under the row, then across to a Metal2 strap over the
    # switch's source bar. Only two via levels lie between the resistor and the switch, where
    # the bus would take eight.
    x0, slot, starts = bars[switch]
    y = head.y + 1.0
    rect("Metal1", head.x - 0.425, head.y - 0.15, head.x + 0.425, y)
    stack(head.x, y, 1, 2, 2)
    jog = snap(row_y - 2.6)
    target = snap(min(max(head.x, x0 + 0.6), x0 + slot - 0.6))
    rect("Metal2", head.x - 0.5, y, head.x + 0.5, jog + 0.4)
    rect("Metal2", min(head.x, target) - 0.5, jog - 0.4, max(head.x, target) + 0.5, jog + 0.4)
    rect("Metal2", target - 0.5, jog, target + 0.5, row_y - 1.3)
    rect("Metal2", x0, row_y - 1.6, x0 + slot, row_y - 1.0)
    x = x0 + 0.3
    while x < x0 + slot - 0.2:
        if all(abs(x - start) > 0.5 for start in starts):
            square("Via1", x, row_y - 1.3, 0.095)
        x += 0.9


def resistor_pair(p, n, centre, switches):
    # D Rp Rn D with the dummies shorted to vss. The top ends rise to their switches, and each
    # foot drops to a Metal3 strap 1.5 um (p) or 3 um (n) below it; returns the straps' ends.
    first = snap(centre - 1.5 * RESISTOR_PITCH)
    straps = {}
    for k, name in enumerate((p, p, n, n)):
        x = first + k * RESISTOR_PITCH
        bottom, head = resistor(name, x)
        if k in (0, 3):
            rect("Metal1", x - 0.15, bottom.y - 0.2, x + 0.15, bottom.y + 0.2)
            square("Via1", x, bottom.y, 0.095)
            rect("Metal2", x - 0.2, bottom.y - 0.2, x + 0.2, head.y)
            up("vss", head)
        else:
            low_net = devices[name]["nodes"][0]
            riser(head, switches[name])
            y = bottom.y - (1.5 if name == p else 3.0)
            rect("Metal1", x - 0.425, y, x + 0.425, bottom.y)
            stack(x, y, 1, 3, 2)
            straps[low_net] = pya.DPoint(x, y)
    return straps, first + 3 * RESISTOR_PITCH


def jumper(layer, a, b, offset):
    # joins two heads at the same height, offset away from the bodies
    y = a.y + offset
    sign = 1 if offset > 0 else -1
    for point in (a, b):
        if layer == "Metal2":
            rect("Metal1", point.x - 0.15, point.y, point.x + 0.15, y + sign * 0.2)
            square("Via1", point.x, y, 0.095)
        else:
            rect("Metal1", point.x - 0.15, point.y, point.x + 0.15, y + sign * 0.15)
    half = 0.2 if layer == "Metal2" else 0.15
    rect(layer, a.x - half, y - half, b.x + half, y + half)


# The V3 inputs and the outputs enter at the block's left side, straight onto the feet of
# their resistors, and the outputs' other loads hang on links up to the bus.
inlets, cursor = resistor_pair("xr4p", "xr4n", (centres["xs4p"] + centres["xs4n"]) / 2,
                               {"xr4p": "xs4p", "xr4n": "xs4n"})
outlets, cursor = resistor_pair("xrtp", "xrtn", (centres["xs5tp"] + centres["xs5tn"]) / 2,
                                {"xrtp": "xs5tp", "xrtn": "xs5tn"})
links = {}
for net in ("e5p", "x5p", "x5n", "e5n"):
    cursor += LINK_PITCH
    links[net] = cursor
for net, point in outlets.items():
    rect("Metal3", point.x - 0.425, point.y - 0.5, links[net] + 0.425, point.y + 0.5)
    stack(links[net], point.y, 3, 5, 2)
cursor += LINK_PITCH

# Negative resistor, p and n segments interleaved. Both chains start and end at the top: the
# p chain turns on Metal2 jumpers 0.8 um out from the heads, the n chain on Metal1 ones 1.6 um out.
chains = {"p": [], "n": []}
for k in range(1, 9):
    for side in "pn":
        chains[side].append(resistor("xrn%s%d" % (side, k), cursor))
        cursor += RESISTOR_PITCH
for side, layer, offset in (("p", "Metal2", 0.8), ("n", "Metal1", 1.6)):
    heads = chains[side]
    for k in range(0, 8, 2):
        jumper(layer, heads[k][0], heads[k + 1][0], -offset)
    for k in range(1, 7, 2):
        jumper(layer, heads[k][1], heads[k + 1][1], offset)
    up(devices["xrn%s1" % side]["nodes"][0], heads[0][1])
    up(devices["xrn%s8" % side]["nodes"][1], heads[7][1])

# Limiter dividers: the long bottom resistor in three segments, the gate node at the top
for top_name, bottom_name in (("xdtp", "xdbp"), ("xdtn", "xdbn")):
    low, high = resistor(bottom_name, cursor, 3)
    gate, end = devices[bottom_name]["nodes"][:2]
    down(end, low)
    up(gate, high)
    cursor += 3 * RESISTOR_PITCH
    low, high = resistor(top_name, cursor)
    output_net, gate = devices[top_name]["nodes"][:2]
    down(output_net, low)
    up(gate, high)
    cursor += RESISTOR_PITCH

lowest = [y for net, x, y, kind in columns if kind == "input"]
lowest += [chains[side][k][0].y - 1.6 for side in "pn" for k in range(8)]
lowest += [point.y - 0.5 for point in list(inlets.values()) + list(outlets.values())]
inputs = tracks(["e5p", "x5p", "x5n", "e5n"], snap(min(lowest) - 2.0), -1)

for net, x in links.items():
    level = inputs[net][0]
    stack(x, level, 2, 5)
    rect("Metal5", x - 0.2, level, x + 0.2, bus[net][0] + 0.2)
    square("Via4", x, bus[net][0], 0.095)


# Columns and tracks

reach = {}
for net, x, y, kind in columns:
    if kind == "transistor":
        level, half = summing[net] if net in summing else bus[net]
        spread = offsets(2 if half > 0.2 else 1)
        rect("Metal3", x - 0.2, min(y, level - 0.2 + spread[0]), x + 0.2, max(y, level + 0.2 + spread[-1]))
        for dy in spread:
            square("Via3", x, level + dy, 0.095)
        where = "summing" if net in summing else "bus"
    elif kind == "resistor":
        level = bus[net][0]
        rect("Metal5", x - 0.2, y, x + 0.2, level + 0.2)
        square("Via4", x, level, 0.095)
        where = "bus"
    else:
        level = inputs[net][0]
        rect("Metal1", x - 0.15, level - 0.2, x + 0.15, y)
        square("Via1", x, level, 0.095)
        where = "inputs"
    low, high = reach.get((where, net), (x, x))
    reach[(where, net)] = (min(low, x), max(high, x))
for net, x in links.items():
    for where in ("inputs", "bus"):
        low, high = reach[(where, net)]
        reach[(where, net)] = (min(low, x), max(high, x))

# The supplies, test, vcm and the feedforward ports run the block's full width on the bus, so
# the level above can reach them from either side. Each summing node is labelled at the middle
# of its track, and the inputs and outputs at the left end of their straps.
box = top.dbbox()
left = snap(box.left - 1.0)
right = snap(box.right + 1.0)
edge = set(inlets) | set(outlets)
for where, found, layer in (("summing", summing, "Metal4"), ("bus", bus, "Metal4"), ("inputs", inputs, "Metal2")):
    for net, (level, half) in found.items():
        low, high = reach[(where, net)]
        low, high = low - 1.0, high + 1.0
        if where == "bus" and net in PORTS and net not in edge:
            low, high = left, right
            label(layer, net, low + 0.5, level)
        elif where == "summing":
            label(layer, net, (low + high) / 2, level)
        rect(layer, low, level - half, high, level + half)
for net, point in list(inlets.items()) + list(outlets.items()):
    rect("Metal3", left, point.y - 0.5, point.x + 0.425, point.y + 0.5)
    label("Metal3", net, left + 0.5, point.y)

layout.write(output)
