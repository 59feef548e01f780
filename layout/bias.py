# Bias block: mirror row under a metal4 bus, cascode and PMOS row over it, passives on top
import pya

output = globals().get("output", "build/gds/bias.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bias")

layers = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "Metal4.text": (50, 25),
}
index = {name: layout.layer(*number) for name, number in layers.items()}

metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
vias = ["Via1", "Via2", "Via3", "Via4"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high + 1):
        square(metals[level - 1], x, y, 0.2)
    for level in range(low, high):
        square(vias[level - 1], x, y, 0.095)


def um(value):
    return "%gu" % value


def place(name, params, x, y, angle=0, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    transform = pya.DCplxTrans(1, angle, mirror, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell, transform


# Transistor rows. Each row is drawn in its own frame with the gates towards the
# bus; the upper row is the lower one mirrored. Every terminal ends on a metal3
# column that drops onto its net's track in the row's own half of the bus.

class Row:
    def __init__(self, sign):
        self.sign = sign
        self.y0 = 0.0
        self.x = 0.0
        self.reach = 0.0
        self.shapes = []
        self.columns = []

    def y(self, local):
        return self.y0 + self.sign * local

    # shapes wait for draw(), once the bus has set y0
    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append(lambda: rect(layer, x1, self.y(y1), x2, self.y(y2)))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        self.shapes.append(lambda: stack(x, self.y(y), low, high))

    def place(self, name, params, x, y):
        self.shapes.append(lambda: place(name, params, x, self.y(y), mirror=self.sign < 0))

    def column(self, net, x, y):
        self.columns.append((net, x, y))

    def draw(self):
        for shape in self.shapes:
            shape()
        return [(net, snap(x), snap(self.y(y))) for net, x, y in self.columns]

    def mos(self, kind, w, l, ng, drain, gate, source):
        finger = w / ng
        pitch = l + 0.38
        width = ng * pitch + 0.30
        x0 = self.x
        self.place(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x0, 0)
        slot = max(width, 2.4)
        strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]

        # sources down to a metal1 bar
        self.rect("Metal1", x0, -1.4, x0 + slot, -1.0)
        for x in strips[0::2]:
            self.rect("Metal1", x - 0.1, -1.0, x + 0.1, 0.3)

        # drains through via1 to a metal2 bar
        drain_y = finger - 0.3
        self.rect("Metal2", x0, drain_y - 0.25, x0 + slot, drain_y + 0.25)
        for x in strips[1::2]:
            self.rect("Metal1", x - 0.13, drain_y - 0.2, x + 0.13, drain_y + 0.2)
            self.square("Via1", x, drain_y, 0.095)

        # gates joined by a contacted poly bar
        gates = [x + 0.19 for x in strips[:-1]]
        for x in gates:
            self.rect("GatPoly", x, finger, x + l, finger + 0.8)
            self.square("Cont", x + l / 2, finger + 0.62, 0.08)
        self.rect("GatPoly", gates[0] - 0.1, finger + 0.44, gates[-1] + l + 0.1, finger + 0.8)
        self.rect("Metal1", x0, finger + 0.46, x0 + slot, finger + 0.78)

        self.stack(x0 + 0.4, -1.2, 1, 3)
        self.column(source, x0 + 0.4, -1.2)
        self.stack(x0 + 1.2, drain_y, 2, 3)
        self.column(drain, x0 + 1.2, drain_y)
        self.stack(x0 + 2.0, finger + 0.62, 1, 3)
        self.column(gate, x0 + 2.0, finger + 0.62)

        self.x += slot + 1.0
        self.reach = max(self.reach, finger + 0.8)

    def ntap(self, net, height):
        self.place("ntap1", {"w": "1u", "l": um(height)}, self.x + 0.3, 0)
        self.stack(self.x + 0.8, height - 0.6, 1, 3)
        self.column(net, self.x + 0.8, height - 0.6)
        self.x += 2.6

    # NMOS groups sit over a ptap strip that runs under their source bars,
    # tied to vss at both ends
    def substrate(self, start, end):
        self.place("ptap1", {"w": um(snap(end - start)), "l": "0.8u"}, start, -2.8)
        for x in (start + 0.5, end - 0.5):
            self.stack(x, -2.4, 1, 3)
            self.column("vss", x, -2.4)

    def nmos_group(self, devices):
        start = self.x
        self.x += 1.5
        for device in devices:
            self.mos("nmos", *device)
        self.substrate(start, self.x)
        self.x += 1.0

    def pmos_group(self, items):
        start = self.x
        height = 0.0
        for item in items:
            if item[0] == "tap":
                self.ntap(item[1], item[2])
            else:
                self.mos("pmos", *item)
                height = max(height, item[0] / item[2] + 0.8)
        self.rect("NWell", start - 1.0, -2.4, self.x, height + 1.4)
        self.x += 4.0


def finger_rows(devices, dummy):
    # one finger of every device each side of the middle pair, mirrored, so
    # every device has its centroid on the row's middle
    half = list(devices.values())
    return [dummy] + half, list(reversed(half)) + [dummy]


# Lower row: the sinks' mirror devices with the switches and start-up devices
# on their gates, then the mode logic

mirror = {"xmn5": ("nc5", "nbo", "vss"), "xmn3": ("nc3", "nbo", "vss"),
          "xmn1": ("nc1", "nbo", "vss"), "xmn0": ("nc0", "nb", "vss"),
          "xmnc": ("ncc", "nb", "nsw"), "xmn6": ("nc6", "nb", "vss"),
          "xmn2": ("nc2", "nbo", "vss"), "xmn4": ("nc4", "nbo", "vss")}
cascode = {"xmnc5": ("ib5", "nco", "nc5"), "xmnc3": ("ib3", "nco", "nc3"),
           "xmnc1": ("ib1", "nco", "nc1"), "xmnc0": ("nb", "iref", "nc0"),
           "xmncc": ("ibc", "iref", "ncc"), "xmnc6": ("pa", "iref", "nc6"),
           "xmnc2": ("ib2", "nco", "nc2"), "xmnc4": ("ib4", "nco", "nc4")}

lower = Row(1)
upper = Row(-1)


def draw_lower():
    left, right = finger_rows(mirror, ("vss", "vss", "vss"))
    fingers = [(4, 1, 1) + nets for nets in left]
    fingers += [(4, 1, 1, "rc1", "rn", "vss"), (4, 1, 1, "rc2", "rn", "vss")]
    fingers += [(4, 1, 1) + nets for nets in right]
    lower.nmos_group(fingers + [
        (2, 0.13, 1, "nbo", "en10b", "nb"),
        (2, 0.13, 1, "nbo", "en10", "rn"),
        (2, 0.5, 1, "sn", "rn", "vss"),
        (1, 0.5, 1, "ra", "sn", "vss"),
    ])
    lower.x += 3.0
    lower.pmos_group([
        ("tap", "vdd", 4),
        (4, 0.13, 1, "nbo", "en10", "nb"),
        (4, 0.13, 1, "nbo", "en10b", "rn"),
        ("tap", "vdd", 4),
        (1, 0.13, 1, "testb", "test", "vdd"),
        (1, 0.13, 1, "e0", "bw10", "vdd"),
        (1, 0.13, 1, "e0", "testb", "vdd"),
        (1, 0.13, 1, "e1", "e0", "vdd"),
        (4, 0.13, 1, "en10", "e0", "vdd"),
        (4, 0.13, 1, "en10b", "e1", "vdd"),
        ("tap", "vdd", 4),
        (0.5, 20, 1, "sn", "vss", "vdd"),
        ("tap", "vdd", 4),
    ])
    lower.nmos_group([
        (10, 0.13, 2, "nsw", "test", "vss"),
        (0.5, 0.13, 1, "testb", "test", "vss"),
        (1, 0.13, 1, "e0", "bw10", "lx"),
        (1, 0.13, 1, "lx", "testb", "vss"),
        (0.5, 0.13, 1, "e1", "e0", "vss"),
        (2, 0.13, 1, "en10", "e0", "vss"),
        (2, 0.13, 1, "en10b", "e1", "vss"),
    ])


# Upper row: the cascodes over their mirror devices with the switches on their
# gates, the constant-gm pair, then the PMOS reference and vcm source. xmr1 and
# xmr2 sit side by side in wells of their own, xmr2's tied to its source.

def draw_upper():
    left, right = finger_rows(cascode, ("vss", "vss", "vss"))
    fingers = [(4, 0.5, 1) + nets for nets in left]
    fingers += [(4, 0.5, 1, "ra", "rt", "rc1"), (4, 0.5, 1, "rn", "rt", "rc2")]
    fingers += [(4, 0.5, 1) + nets for nets in right]
    upper.nmos_group(fingers + [
        (2, 0.13, 1, "nco", "en10b", "iref"),
        (2, 0.13, 1, "nco", "en10", "rt"),
    ])
    upper.x += 3.0
    upper.pmos_group([
        ("tap", "vdd", 4),
        (4, 0.13, 1, "nco", "en10", "iref"),
        (4, 0.13, 1, "nco", "en10b", "rt"),
        ("tap", "vdd", 4),
    ])
    upper.pmos_group([
        ("tap", "vdd", 4.5),
        (13.5, 0.5, 3, "ra", "ra", "vdd"),
    ])
    upper.pmos_group([
        (54, 0.5, 12, "rt", "ra", "rs"),
        ("tap", "rs", 4.5),
    ])
    upper.pmos_group([
        ("tap", "vdd", 4),
        (8, 0.5, 2, "pc", "pb", "vdd"),
        (8, 0.5, 2, "pd1", "pb", "vdd"),
        (8, 0.5, 2, "pd1", "pb", "vdd"),
        (8, 0.5, 2, "pc", "pb", "vdd"),
        ("tap", "vdd", 4),
        (8, 0.3, 2, "pb", "pa", "pc"),
        (8, 0.3, 2, "vcm", "pa", "pd1"),
        (8, 0.3, 2, "vcm", "pa", "pd1"),
        (8, 0.3, 2, "pb", "pa", "pc"),
        ("tap", "vdd", 4),
    ])


draw_lower()
draw_upper()

# Passives above the upper row, horizontal rppd stacked shortest first with
# their ends staggered, so no head column lands on another head; xcv beside them

resistors = [(1, 26, "vdd", "rs"), (1, 28.8, "pb", "pa"), (1, 38.4, "iref", "nb"),
             (0.5, 38.4, "rn", "rt"), (1, 77.1, "vcm", "vss")]
plates = {"top": "vcm", "bottom": "vss"}
passive_nets = {net for _, _, first, second in resistors for net in (first, second)}
passive_nets |= set(plates.values())

# Bus: the lower row's tracks, then the upper row's. A net with tracks in both
# halves gets a metal5 link between them.

lower_nets = list(dict.fromkeys(net for net, _, _ in lower.columns))
upper_nets = list(dict.fromkeys([net for net, _, _ in upper.columns] + sorted(passive_nets)))
shared = [net for net in lower_nets if net in upper_nets]
pitch = 1.0

# The gate buses and the reference's nodes take the tracks next to their rows,
# which keeps their columns short. The mode switch settles on nco's capacitance
# above all, so its track also keeps a free track either side.
near = ["nco", "nbo", "rt", "iref"]
quiet = ["nco"]
lower_only = sorted((net for net in lower_nets if net not in shared),
                    key=lambda net: near.index(net) if net in near else len(near))
upper_only = sorted((net for net in upper_nets if net not in shared),
                    key=lambda net: (net in near, -near.index(net) if net in near else 0))


def tracks(order, y):
    placed = {}
    for net in order:
        y += pitch if net in quiet else 0.0
        placed[net] = y
        y += 2 * pitch if net in quiet else pitch
    return placed, y


lower_track, y = tracks(lower_only + shared, snap(lower.reach + 2.5))
upper_track, y = tracks(shared + upper_only, y + 1.0)
upper.y0 = snap(y - pitch + 2.5 + upper.reach)

spans = {}


def reach_track(half, net, x):
    low, high = spans.get((half, net), (x, x))
    spans[(half, net)] = (min(low, x), max(high, x))


for row, half, track in ((lower, "lower", lower_track), (upper, "upper", upper_track)):
    for net, x, y in row.draw():
        level = track[net]
        rect("Metal3", x - 0.2, min(y, level - 0.2), x + 0.2, max(y, level + 0.2))
        square("Via3", x, level, 0.095)
        reach_track(half, net, x)

drops = []


def drop(net, x, y):
    level = upper_track[net]
    rect("Metal5", x - 0.4, level, x + 0.4, y)
    square("Via4", x, level, 0.095)
    square("Metal5", x, level, 0.2)
    reach_track("upper", net, x)
    drops.append(x)


# Starting at x = 30 puts the heads of xrn and xrrn over the cascode row's
# middle, where iref, nb, rt and rn are used.
passive_y = snap(upper.y0 + 4.0)
passive_x = 30.0
for k, (w, l, first, second) in enumerate(resistors):
    x = passive_x + 2.0 * k
    y = passive_y + 3.0 * k
    cell, transform = place("rppd", {"w": um(w), "l": um(l), "b": "0"}, x + l, y, 90)
    heads = []
    metal = pya.Region(cell.begin_shapes_rec(index["Metal1"])).merged()
    for polygon in metal.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.width() <= w + 0.1:
            heads.append(transform * box.center())
    heads.sort(key=lambda point: point.x)
    for point, net in zip(heads, (first, second)):
        stack(point.x, point.y, 1, 5)
        drop(net, point.x, point.y)
right = max(drops) + 5.0

size = 57.7
x = snap(right)
y = passive_y + 1.0
place("cmim", {"w": um(size), "l": um(size)}, x, y)
drop(plates["bottom"], x + size / 2, y - 0.4)
rect("TopMetal1", x + size - 1.0, y + 0.5, x + size + 3.2, y + 2.3)
square("TopVia1", x + size + 2.2, y + 1.4, 0.21)
square("Metal5", x + size + 2.2, y + 1.4, 0.4)
drop(plates["top"], x + size + 2.2, y + 1.4)

# Links, each inside both of its net's spans where it can be, kept clear of the
# passives' drops and of each other
taken = list(drops)
for net in shared:
    low = max(spans[("lower", net)][0], spans[("upper", net)][0])
    high = min(spans[("lower", net)][1], spans[("upper", net)][1])
    x = snap((low + high) / 2)
    step = 0
    while any(abs(x + step - other) < 1.6 for other in taken):
        step = -step if step > 0 else -step + 0.4
    x = snap(x + step)
    taken.append(x)
    rect("Metal5", x - 0.4, lower_track[net], x + 0.4, upper_track[net])
    for level in (lower_track[net], upper_track[net]):
        square("Via4", x, level, 0.095)
        square("Metal5", x, level, 0.2)
    reach_track("lower", net, x)
    reach_track("upper", net, x)

# Tracks and port labels
ports = ["iref", "ib1", "ib2", "ib3", "ib4", "ib5", "ibc", "vcm", "test", "bw10",
         "en10", "en10b", "vdd", "vss"]
for (half, net), (low, high) in spans.items():
    level = (lower_track if half == "lower" else upper_track)[net]
    width = 0.3 if net in ("vdd", "vss") else 0.15
    rect("Metal4", low - 0.3, level - width, high + 0.3, level + width)
for net in ports:
    half = "upper" if net in upper_track else "lower"
    level = (lower_track if half == "lower" else upper_track)[net]
    top.shapes(index["Metal4.text"]).insert(pya.DText(net, snap(spans[(half, net)][0]), snap(level)))

layout.write(output)
