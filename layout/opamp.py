# Op-amp layout: one row of transistors, a metal4 bus above it, passives above the bus
import pya

output = globals().get("output", "build/gds/opamp.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("opamp")

layers = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "Metal4.text": (50, 25),
}
index = {name: layout.layer(*number) for name, number in layers.items()}

metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
vias = ["Via1", "Via2", "Via3", "Via4"]


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high + 1):
        square(metals[level - 1], x, y, 0.2)
    for level in range(low, high):
        square(vias[level - 1], x, y, 0.095)


def um(value):
    return "%gu" % value


def place(name, params, x, y, angle=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    transform = pya.DCplxTrans(1, angle, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell, transform


# Every terminal ends on a vertical wire (metal3 from below the bus, metal5
# from above) that drops a via onto its net's metal4 track.
columns = []


def column(net, x, y, layer):
    columns.append((net, x, y, layer))


# Transistor row

row_x = 0.0
row_height = 0.0
wells = []


def mos(kind, w, l, ng, drain, gate, source):
    global row_x, row_height
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.30
    x0 = row_x
    place(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x0, 0)
    slot = max(width, 2.4)
    strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]

    # source strips down to a metal1 bar
    rect("Metal1", x0, -1.4, x0 + slot, -1.0)
    for x in strips[0::2]:
        rect("Metal1", x - 0.1, -1.0, x + 0.1, 0.3)

    # drain strips up through via1 to a metal2 bar
    drain_y = finger - 0.3
    rect("Metal2", x0, drain_y - 0.25, x0 + slot, drain_y + 0.25)
    for x in strips[1::2]:
        rect("Metal1", x - 0.13, drain_y - 0.2, x + 0.13, drain_y + 0.2)
        square("Via1", x, drain_y, 0.095)

    # gates joined by a contacted poly bar
    gates = [x + 0.19 for x in strips[:-1]]
    for x in gates:
        rect("GatPoly", x, finger, x + l, finger + 0.8)
        square("Cont", x + l / 2, finger + 0.62, 0.08)
    rect("GatPoly", gates[0] - 0.1, finger + 0.44, gates[-1] + l + 0.1, finger + 0.8)
    rect("Metal1", x0, finger + 0.46, x0 + slot, finger + 0.78)

    stack(x0 + 0.4, -1.2, 1, 3)
    column(source, x0 + 0.4, -1.2, "Metal3")
    stack(x0 + 1.2, drain_y, 2, 3)
    column(drain, x0 + 1.2, drain_y, "Metal3")
    stack(x0 + 2.0, finger + 0.62, 1, 3)
    column(gate, x0 + 2.0, finger + 0.62, "Metal3")

    row_x += slot + 1.0
    row_height = max(row_height, finger + 0.8)


def tap(kind, net, height):
    global row_x
    place(kind, {"w": "1u", "l": um(height)}, row_x + 0.3, 0)
    stack(row_x + 0.8, height - 0.6, 1, 3)
    column(net, row_x + 0.8, height - 0.6, "Metal3")
    row_x += 2.6


def well_start():
    return row_x


def well_end(start):
    wells.append((start, row_x - 1.0))


def gap():
    global row_x
    row_x += 4.0


nmos = "nmos"
pmos = "pmos"

# Current sources from ib, symmetric about the bias diode. Every finger of
# this mirror is 16 um wide like the diode, because the kit's PMOS model
# loses current per width quickly above 14 um a finger.
start = well_start()
tap("ntap1", "vdd", 16)
mos(pmos, 80, 0.5, 5, "outp", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "outn", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "outp", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "outn", "ib", "vdd")
tap("ntap1", "vdd", 16)
mos(pmos, 80, 0.5, 5, "tail", "ib", "vdd")
mos(pmos, 4, 0.5, 1, "pcas", "ib", "vdd")
mos(pmos, 16, 0.5, 1, "ib", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "ctail", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "tail", "ib", "vdd")
tap("ntap1", "vdd", 16)
mos(pmos, 80, 0.5, 5, "outn", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "outp", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "outn", "ib", "vdd")
mos(pmos, 80, 0.5, 5, "outp", "ib", "vdd")
tap("ntap1", "vdd", 16)
well_end(start)
gap()

# second-stage sinks, first-stage loads and the load reference
tap("ptap1", "vss", 24)
mos(nmos, 40, 0.4, 2, "outp", "o1a", "vss")
mos(nmos, 40, 0.4, 2, "outn", "o1b", "vss")
mos(nmos, 16, 0.5, 1, "ya", "cmb", "vss")
mos(nmos, 16, 0.5, 1, "yb", "cmb", "vss")
tap("ptap1", "vss", 24)
mos(nmos, 24, 0.5, 1, "o1a", "cmx", "ya")
mos(nmos, 24, 0.5, 1, "o1b", "cmx", "yb")
mos(nmos, 24, 0.5, 1, "cmb", "cmx", "xd1")
mos(nmos, 16, 0.5, 1, "xd1", "cmb", "vss")
tap("ptap1", "vss", 24)
mos(nmos, 16, 0.5, 1, "xd2", "cmc", "vss")
mos(nmos, 24, 0.5, 1, "cmc", "cmy", "xd2")
mos(nmos, 24, 0.5, 1, "o1b", "cmx", "yb")
mos(nmos, 24, 0.5, 1, "o1a", "cmx", "ya")
tap("ptap1", "vss", 24)
mos(nmos, 16, 0.5, 1, "yb", "cmb", "vss")
mos(nmos, 16, 0.5, 1, "ya", "cmb", "vss")
mos(nmos, 40, 0.4, 2, "outn", "o1b", "vss")
mos(nmos, 40, 0.4, 2, "outp", "o1a", "vss")
tap("ptap1", "vss", 24)
gap()

# input pair, start-up helpers and cascodes in the tail well, common centroid,
# with fingers of 10 um
start = well_start()
tap("ntap1", "tail", 16)
mos(pmos, 15, 0.5, 1, "tail", "tail", "tail")
mos(pmos, 60, 0.3, 6, "o1a", "pcas", "da")
mos(pmos, 60, 0.3, 6, "o1b", "pcas", "db")
mos(pmos, 60, 0.5, 6, "da", "inp", "tail")
mos(pmos, 60, 0.5, 6, "db", "inn", "tail")
tap("ntap1", "tail", 16)
mos(pmos, 6, 0.5, 1, "da", "vcm", "tail")
mos(pmos, 6, 0.5, 1, "db", "vcm", "tail")
mos(pmos, 6, 0.5, 1, "db", "vcm", "tail")
mos(pmos, 6, 0.5, 1, "da", "vcm", "tail")
tap("ntap1", "tail", 16)
mos(pmos, 60, 0.5, 6, "db", "inn", "tail")
mos(pmos, 60, 0.5, 6, "da", "inp", "tail")
mos(pmos, 60, 0.3, 6, "o1b", "pcas", "db")
mos(pmos, 60, 0.3, 6, "o1a", "pcas", "da")
mos(pmos, 15, 0.5, 1, "tail", "tail", "tail")
tap("ntap1", "tail", 16)
well_end(start)
gap()

# common-mode amplifier pair in its own well
start = well_start()
tap("ntap1", "ctail", 16)
mos(pmos, 15, 0.3, 1, "ctail", "ctail", "ctail")
mos(pmos, 30, 0.3, 2, "cmx", "cmg", "ctail")
mos(pmos, 30, 0.3, 2, "cmy", "vcm", "ctail")
mos(pmos, 30, 0.3, 2, "cmy", "vcm", "ctail")
mos(pmos, 30, 0.3, 2, "cmx", "cmg", "ctail")
mos(pmos, 15, 0.3, 1, "ctail", "ctail", "ctail")
tap("ntap1", "ctail", 16)
well_end(start)

for x1, x2 in wells:
    rect("NWell", x1 - 1.0, -2.4, x2 + 1.0, row_height + 1.4)

# Passive row above the bus

nets = ["o1a", "o1b", "outp", "outn", "da", "db", "ya", "yb", "tail", "inp", "inn",
        "cmx", "cmy", "cmb", "cmc", "xd1", "xd2", "ctail", "ib", "pcas", "vcm",
        "cmg", "cms", "ccaz", "ccbz", "vss", "vdd"]
pitch = 1.3
bus_bottom = row_height + 4.0
track = {net: bus_bottom + k * pitch for k, net in enumerate(nets)}
passive_y = bus_bottom + len(nets) * pitch + 4.0
passive_x = 0.0


def resistor(w, l, segments, first, second, horizontal=False):
    global passive_x
    params = {"w": um(w), "l": um(l), "b": "0"}
    if segments > 1:
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial"})
    if horizontal:
        cell, transform = place("rppd", params, passive_x + l + 0.7, passive_y, 90)
    else:
        cell, transform = place("rppd", params, passive_x + 0.5, passive_y + 1.0)
    heads = []
    metal = pya.Region(cell.begin_shapes_rec(index["Metal1"])).merged()
    for polygon in metal.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.width() <= w + 0.1:
            heads.append(transform * box.center())
    heads.sort(key=lambda point: point.x)
    for point, net in zip(heads, (first, second)):
        stack(point.x, point.y, 1, 5)
        column(net, point.x, point.y, "Metal5")
    passive_x += (transform * cell.dbbox()).width() + 3.0


def capacitor(size, plate, bottom):
    global passive_x
    x = passive_x + 0.6
    y = passive_y + 3.0
    place("cmim", {"w": um(size), "l": um(size)}, x, y)
    column(bottom, x + size / 2, y - 0.4, "Metal5")
    rect("TopMetal1", x + size - 1.0, y + 0.5, x + size + 3.2, y + 2.3)
    square("TopVia1", x + size + 2.2, y + 1.4, 0.21)
    square("Metal5", x + size + 2.2, y + 1.4, 0.4)
    column(plate, x + size + 2.2, y + 1.4, "Metal5")
    passive_x += size + 5.0


def miller_zero():
    resistor(1, 3.5, 1, "outp", "ccaz", horizontal=True)


def miller_zero_mirror():
    resistor(1, 3.5, 1, "ccbz", "outn", horizontal=True)


resistor(1, 25.75, 6, "pcas", "vss")
capacitor(18, "pcas", "vss")
resistor(1, 14, 1, "cmx", "cmb", horizontal=True)
resistor(1, 14, 1, "cmy", "cmc", horizontal=True)
resistor(1, 3.6, 1, "cms", "cmg", horizontal=True)
resistor(0.5, 38.5, 10, "outp", "cms")
capacitor(10, "outp", "cms")
miller_zero()
capacitor(28, "ccaz", "o1a")
capacitor(28, "ccbz", "o1b")
miller_zero_mirror()
capacitor(10, "outn", "cms")
resistor(0.5, 38.5, 10, "outn", "cms")

# Bus

ends = {}
for net, x, y, layer in columns:
    level = track[net]
    half = 0.2 if layer == "Metal3" else 0.4
    if layer == "Metal3":
        rect(layer, x - half, y, x + half, level + 0.2)
        square("Via3", x, level, 0.095)
    else:
        rect(layer, x - half, y, x + half, level)
        square("Via4", x, level, 0.095)
        square("Metal5", x, level, 0.2)
    low, high = ends.get(net, (x, x))
    ends[net] = (min(low, x), max(high, x))

labels = ["inp", "inn", "outp", "outn", "vcm", "ib", "vdd", "vss", "cms", "cmg"]
for net, (low, high) in ends.items():
    half = 0.5 if net in ("vdd", "vss") else 0.15
    rect("Metal4", low - 0.3, track[net] - half, high + 0.3, track[net] + half)
    if net in labels:
        top.shapes(index["Metal4.text"]).insert(pya.DText(net, low, track[net]))

layout.write(output)
