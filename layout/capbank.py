# Trim bank cells: the fixed cmim and five switched binary units over a row of NMOS switches
import os
import re

import pya

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "capbank.spice")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

GRID = 0.005
MARGIN = 1.0
GAP = 2.4
RING = 0.6
BUS = ["vss", "d4", "d3", "d2", "d1", "d0"]


def snap(value):
    return round(value / GRID) * GRID


# netlist values in um and pm2, as the PCells take them
def value(text):
    return float(text.rstrip("up"))


def pitch(params):
    return value(params["l"]) + 0.38


# Bank sizes from the generated netlist

def read_bank(name):
    with open(NETLIST) as netlist:
        text = netlist.read()
    found = re.search(r"^\.subckt capbank_%s ([^\n]*)\n(.*?)^\.ends" % name, text, re.M | re.S)
    if not found:
        raise ValueError("no capbank_%s in %s" % (name, NETLIST))
    if found.group(1).split() != ["a", "b", "d0", "d1", "d2", "d3", "d4", "vss"]:
        raise ValueError("capbank_%s has ports %s" % (name, found.group(1)))

    devices = {}
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        devices[words[0]] = (nodes, params)

    # The drawing assumes exactly this connection, so any change of topology stops here.
    expected = {"xc0": ["b", "a", "cap_cmim"]}
    for bit in range(1, 6):
        expected["xc%d" % bit] = ["a", "n%d" % bit, "cap_cmim"]
        expected["xm%d" % bit] = ["b", "d%d" % (bit - 1), "n%d" % bit, "vss", "sg13_lv_nmos"]
    if sorted(devices) != sorted(expected):
        raise ValueError("capbank_%s has devices %s" % (name, " ".join(sorted(devices))))
    for device, nodes in expected.items():
        if devices[device][0] != nodes:
            raise ValueError("capbank_%s: %s connects %s" % (name, device, " ".join(devices[device][0])))

    bank = {"c0": devices["xc0"][1], "units": [], "switches": []}
    for bit in range(1, 6):
        cap = devices["xc%d" % bit][1]
        switch = devices["xm%d" % bit][1]
        if cap["w"] != cap["l"] or bank["c0"]["w"] != bank["c0"]["l"]:
            raise ValueError("capbank_%s: plates must be square" % name)
        finger = value(switch["w"]) / int(switch["ng"]) * 100
        if int(switch["ng"]) % 2 or abs(finger - round(finger)) > 1e-6:
            raise ValueError("capbank_%s: xm%d needs an even ng and fingers on 10 nm" % (name, bit))
        bank["units"].append(cap)
        bank["switches"].append(switch)
    return bank


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)

    def square(self, name, x, y, half):
        self.rect(name, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        for level in range(low, high + 1):
            self.square(METALS[level - 1], x, y, 0.2)
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.095)

    def place(self, pcell, params, x, y):
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        return device

    def label(self, name, text, x, y):
        number = LAYERS[name][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))

    def extent(self, device, name):
        return device.dbbox_per_layer(self.layer(name))


# One switch with its active area on y = 0: gates joined below, drains
# (inner strips) on the b wire, sources joined above

def switch(canvas, params, x0, gate_track):
    ng = int(params["ng"])
    length = value(params["l"])
    finger = snap(value(params["w"]) / ng)
    canvas.place("nmos", {"w": params["w"], "l": params["l"], "ng": params["ng"]}, x0, 0)
    strips = [x0 + 0.15 + k * pitch(params) for k in range(ng + 1)]
    gates = [x0 + 0.34 + k * pitch(params) for k in range(ng)]
    centre = snap((strips[0] + strips[-1]) / 2)

    # sources
    for x in strips[0::2]:
        canvas.rect("Metal1", x - 0.08, 0, x + 0.08, finger + 0.8)
    canvas.rect("Metal1", strips[0] - 0.08, finger + 0.4, strips[-1] + 0.08, finger + 0.8)

    # drains
    for x in strips[1::2]:
        canvas.rect("Metal1", x - 0.13, 0, x + 0.13, 0.4)
        canvas.square("Via1", x, 0.2, 0.095)

    # gates
    for x in gates:
        canvas.rect("GatPoly", x, -0.8, x + length, 0)
        canvas.square("Cont", x + length / 2, -0.62, 0.08)
    canvas.rect("GatPoly", gates[0] - 0.1, -0.8, gates[-1] + length + 0.1, -0.44)
    canvas.rect("Metal1", gates[0] - 0.1, -0.78, gates[-1] + length + 0.1, -0.46)
    canvas.square("Via1", centre, -0.62, 0.095)
    canvas.rect("Metal2", centre - 0.15, gate_track - 0.2, centre + 0.15, -0.47)
    canvas.square("Via2", centre, gate_track, 0.095)

    return centre, finger


def draw(layout, name):
    existing = layout.cell("capbank_" + name)
    if existing is not None:
        return existing
    bank = read_bank(name)
    cell = layout.create_cell("capbank_" + name)
    canvas = Canvas(layout, cell)

    # Slots, left to right: c0, then c5 down to c1, each unit above its switch.
    # Everything but the bus stays MARGIN inside the cell's sides, so two banks
    # can abut, mirrored or not, and join only their bus tracks.

    order = [5, 4, 3, 2, 1]
    fingers = [value(params["w"]) / int(params["ng"]) for params in bank["switches"]]
    cap_y = snap(max(fingers) + 2.4)
    track = {net: -1.35 - k * 1.0 for k, net in enumerate(BUS)}

    cursor = MARGIN + RING
    c0_side = value(bank["c0"]["w"])
    c0_left = cursor
    cursor += c0_side + GAP
    units = []
    for bit in order:
        cap, params = bank["units"][bit - 1], bank["switches"][bit - 1]
        side = value(cap["w"])
        row = int(params["ng"]) * pitch(params) + 0.3
        span = max(side, row)
        units.append({"bit": bit, "cap": cap, "switch": params, "slot": cursor, "row": row,
                      "left": snap(cursor + (span - side) / 2), "row_left": snap(cursor + (span - row) / 2)})
        cursor += span + GAP
    width = snap(cursor - GAP + RING + MARGIN)

    # Capacitors
    def capacitor(cap, left):
        device = canvas.place("cmim", {"w": cap["w"], "l": cap["l"]}, left, cap_y)
        return canvas.extent(device, "TopMetal1").moved(pya.DVector(snap(left), cap_y))

    c0_plate = capacitor(bank["c0"], c0_left)
    plates = [capacitor(unit["cap"], unit["left"]) for unit in units]
    rail_bottom = cap_y + c0_side + 2.0

    # a: TopMetal1 rail over the caps, units' plates up to it, c0's Metal5 tab under it.
    # A unit with one via column gets a 1.26 um plate from the PCell, under TM1.a,
    # so its strip starts at the plate's foot and covers it.
    canvas.rect("TopMetal1", MARGIN, rail_bottom, width - MARGIN, rail_bottom + 2.0)
    canvas.label("TopMetal1", "a", MARGIN + 0.5, rail_bottom + 1.0)
    for plate in plates:
        middle = snap(plate.center().x)
        half = max(0.82, min(plate.width() / 2, 1.5))
        canvas.rect("TopMetal1", middle - half, plate.bottom, middle + half, rail_bottom + 0.1)
    tab = snap(c0_left + c0_side / 2)
    canvas.rect("Metal5", tab - 1.0, cap_y + c0_side, tab + 1.0, rail_bottom + 1.5)
    for x in (tab - 0.42, tab + 0.42):
        canvas.square("TopVia1", x, rail_bottom + 1.0, 0.21)

    # b: Metal2 wire through the drains, up under c0 to its plate, and a strip to the left side.
    # The strip keeps 1.7 um below c0's plate for TM1.b, since the PCell can
    # put the plate's edge 0.06 um outside the MIM.
    b_x = snap(c0_left + c0_side - 1.2)
    b_strip = snap(c0_plate.bottom - 1.7 - 0.82)
    canvas.stack(b_x, 0.2, 2, 5)
    canvas.rect("Metal5", b_x - 0.31, 0.0, b_x + 0.31, b_strip + 0.31)
    canvas.square("TopVia1", b_x, b_strip, 0.21)
    canvas.rect("TopMetal1", MARGIN, b_strip - 0.82, b_x + 0.82, b_strip + 0.82)
    canvas.rect("TopMetal1", b_x - 0.82, b_strip, b_x + 0.82, cap_y + 1.5)
    canvas.label("TopMetal1", "b", MARGIN + 0.5, b_strip)
    canvas.rect("Metal2", b_x - 0.2, 0.05, units[-1]["row_left"] + units[-1]["row"], 0.35)

    # switches, n1..n5 up to the units' bottom plates
    for unit in units:
        centre, finger = switch(canvas, unit["switch"], unit["row_left"], track["d%d" % (unit["bit"] - 1)])
        canvas.stack(centre, finger + 0.6, 1, 5)
        canvas.rect("Metal5", centre - 0.3, finger + 0.3, centre + 0.3, cap_y)

    # substrate tie along the row, on vss
    canvas.place("ptap1", {"w": "%.3fu" % (width - 2 * MARGIN), "l": "0.5u"}, MARGIN, -1.6)
    ties = [MARGIN + 0.5] + [snap(unit["slot"] - GAP / 2) for unit in units] + [width - MARGIN - 0.5]
    for x in ties:
        canvas.stack(x, track["vss"], 1, 3)

    # Bus
    for net in BUS:
        half = 0.3 if net == "vss" else 0.2
        canvas.rect("Metal3", 0, track[net] - half, width, track[net] + half)
        canvas.label("Metal3", net, 0.3, track[net])

    return cell


if __name__ == "__main__":
    if "name" not in globals():
        raise ValueError("give the bank as -rd name=c5")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout, name)
    layout.write(globals().get("output", "build/gds/capbank_%s.gds" % name))
