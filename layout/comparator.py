# Comparator layout: one transistor row in three groups, a metal4 bus above it, the enable resistor on top
import pya

output = globals().get("output", "build/gds/comparator.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("comparator")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0), "Metal4.text": (50, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

SLOT = 2.4        # row width of one transistor
SPACE = 1.0       # between transistors
TAP_STEP = 2.6    # row width of one tap
WELL_GAP = 4.0    # between groups
TRACK = 1.3       # bus pitch


def um(value):
    return "%gu" % value


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high + 1):
        square(METALS[level - 1], x, y, 0.2)
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.095)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Every terminal ends on a vertical wire that drops a via onto its net's bus track:
# metal3 from the row below the bus, metal5 from the resistor above it.
risers = []


class Row:
    def __init__(self):
        self.x = 0.0
        self.height = 0.0
        self.wells = []
        self.opened = None

    def transistor(self, kind, w, l, drain, gate, source):
        x0 = self.x
        pitch = l + 0.38
        place(kind, {"w": um(w), "l": um(l), "ng": "1"}, x0, 0)
        source_x = x0 + 0.15
        drain_x = source_x + pitch

        # source down to a metal1 bar
        rect("Metal1", x0, -1.4, x0 + SLOT, -1.0)
        rect("Metal1", source_x - 0.1, -1.0, source_x + 0.1, 0.3)
        stack(x0 + 0.4, -1.2, 1, 3)
        risers.append((source, x0 + 0.4, -1.2, "Metal3"))

        # drain through via1 to a metal2 bar
        drain_y = w - 0.3
        rect("Metal1", drain_x - 0.13, drain_y - 0.2, drain_x + 0.13, drain_y + 0.2)
        square("Via1", drain_x, drain_y, 0.095)
        rect("Metal2", x0, drain_y - 0.25, x0 + SLOT, drain_y + 0.25)
        stack(x0 + 1.2, drain_y, 2, 3)
        risers.append((drain, x0 + 1.2, drain_y, "Metal3"))

        # gate contacted above the finger
        gate_x = source_x + 0.19
        rect("GatPoly", gate_x, w, gate_x + l, w + 0.8)
        rect("GatPoly", gate_x - 0.1, w + 0.44, gate_x + l + 0.1, w + 0.8)
        square("Cont", gate_x + l / 2, w + 0.62, 0.08)
        rect("Metal1", x0, w + 0.46, x0 + SLOT, w + 0.78)
        stack(x0 + 2.0, w + 0.62, 1, 3)
        risers.append((gate, x0 + 2.0, w + 0.62, "Metal3"))

        self.x += SLOT + SPACE
        self.height = max(self.height, w + 0.8)

    def tap(self, kind, net, height):
        place(kind, {"w": "1u", "l": um(height)}, self.x + 0.3, 0)
        stack(self.x + 0.8, height - 0.6, 1, 3)
        risers.append((net, self.x + 0.8, height - 0.6, "Metal3"))
        self.x += TAP_STEP

    def open_well(self):
        self.opened = self.x

    def close_well(self):
        self.wells.append((self.opened, self.x - SPACE))

    def gap(self):
        self.x += WELL_GAP


row = Row()
pmos, nmos = "pmos", "nmos"

# Supply well: the ib mirror as dummy T B B T dummy, then the enable and the inverter pull-ups.
# xmt and xmb are drawn as two 4 um fingers each, the ng = 2 of the schematic.
row.open_well()
row.tap("ntap1", "vdd", 4)
row.transistor(pmos, 4, 0.5, "vdd", "vdd", "vdd")
row.transistor(pmos, 4, 0.5, "tail", "ib", "vdd")
row.transistor(pmos, 4, 0.5, "ib", "ib", "vdd")
row.transistor(pmos, 4, 0.5, "ib", "ib", "vdd")
row.transistor(pmos, 4, 0.5, "tail", "ib", "vdd")
row.transistor(pmos, 4, 0.5, "vdd", "vdd", "vdd")
row.tap("ntap1", "vdd", 4)
row.transistor(pmos, 2, 0.5, "en", "ib", "vdd")
row.transistor(pmos, 0.5, 0.13, "o1", "en", "vdd")
row.transistor(pmos, 0.5, 0.13, "o2", "o1", "vdd")
row.transistor(pmos, 4, 0.13, "out", "o2", "vdd")
row.tap("ntap1", "vdd", 4)
row.close_well()
row.gap()

# Tail well: the input pair as dummy A B B A dummy, bodies on the tail
row.open_well()
row.tap("ntap1", "tail", 4)
row.transistor(pmos, 4, 0.26, "tail", "tail", "tail")
row.transistor(pmos, 4, 0.26, "o1a", "inp", "tail")
row.transistor(pmos, 4, 0.26, "o1", "inn", "tail")
row.transistor(pmos, 4, 0.26, "o1", "inn", "tail")
row.transistor(pmos, 4, 0.26, "o1a", "inp", "tail")
row.transistor(pmos, 4, 0.26, "tail", "tail", "tail")
row.tap("ntap1", "tail", 4)
row.close_well()
row.gap()

# Substrate: the mirror load between dummies, the footer and the inverter pull-downs
row.tap("ptap1", "vss", 4)
row.transistor(nmos, 2, 0.5, "vss", "vss", "vss")
row.transistor(nmos, 2, 0.5, "o1a", "o1a", "foot")
row.transistor(nmos, 2, 0.5, "o1", "o1a", "foot")
row.transistor(nmos, 2, 0.5, "vss", "vss", "vss")
row.tap("ptap1", "vss", 4)
row.transistor(nmos, 2, 0.13, "foot", "en", "vss")
row.transistor(nmos, 4, 0.13, "o2", "o1", "vss")
row.transistor(nmos, 2, 0.13, "out", "o2", "vss")
row.tap("ptap1", "vss", 4)

for left, right in row.wells:
    rect("NWell", left - 1.0, -2.4, right + 1.0, row.height + 1.4)

# Bus

nets = ["inp", "inn", "tail", "o1a", "o1", "foot", "en", "o2", "out", "ib", "vss", "vdd"]
bus_bottom = row.height + 4.0
track = {net: bus_bottom + k * TRACK for k, net in enumerate(nets)}

# Enable pull-down above the bus, 389 um in ten serial segments turned to lie along it

width, segment = 0.5, 38.9
params = {"w": um(width), "l": um(segment), "b": "0", "NumberOfSegments": 10,
          "SegmentConnection": "Serial"}
cell = layout.create_cell("rppd", "SG13_dev", params)
turned = pya.DCplxTrans(1, 90, False, 0, 0) * cell.dbbox()
resistor_y = bus_bottom + len(nets) * TRACK + 4.0
transform = pya.DCplxTrans(1, 90, False, 1.0 - turned.left, resistor_y - turned.bottom)
top.insert(pya.DCellInstArray(cell.cell_index(), transform))

heads = []
for polygon in pya.Region(cell.begin_shapes_rec(layer["Metal1"])).merged().each():
    box = polygon.bbox().to_dtype(layout.dbu)
    if box.width() <= width + 0.1:
        heads.append(transform * box.center())
heads.sort(key=lambda point: point.y)

# Both heads sit at the same end, so the upper one steps aside before it drops past the lower one.
lower, upper = heads
stack(lower.x, lower.y, 1, 5)
risers.append(("vss", lower.x, lower.y, "Metal5"))
stack(upper.x, upper.y, 1, 5)
rect("Metal5", upper.x - 0.4, upper.y - 0.4, upper.x + 1.9, upper.y + 0.4)
risers.append(("en", upper.x + 1.5, upper.y, "Metal5"))

# Risers onto the tracks, then the tracks and the port labels

reach = {}
for net, x, y, metal in risers:
    level = track[net]
    if metal == "Metal3":
        rect(metal, x - 0.2, y, x + 0.2, level + 0.2)
        square("Via3", x, level, 0.095)
    else:
        rect(metal, x - 0.4, y, x + 0.4, level)
        square("Metal5", x, level, 0.2)
        square("Via4", x, level, 0.095)
    low, high = reach.get(net, (x, x))
    reach[net] = (min(low, x), max(high, x))

ports = ["inp", "inn", "out", "ib", "vdd", "vss"]
for net, (low, high) in reach.items():
    half = 0.5 if net in ("vdd", "vss") else 0.15
    rect("Metal4", low - 0.3, track[net] - half, high + 0.3, track[net] + half)
    if net in ports:
        top.shapes(layer["Metal4.text"]).insert(pya.DText(net, low, track[net]))

layout.write(output)
