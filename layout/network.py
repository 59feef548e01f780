# Integrator networks net1 .. net5: resistor row, switch row, control bus, bank row
import os
import re
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import capbank

NETLIST = os.path.join(HERE, "..", "circuits", "network.spice")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
GRID = 0.005

TRACK = 1.0          # pitch of every Metal2 track
RESISTOR_GAP = 1.0   # between resistor bodies
TAP_GAP = 1.0        # between a ptap and a switch or resistor
GROUP_TAP = 1.5      # either side of the ptap in the middle of a branch pair
BANK_GAP = 2.0       # between the p and n bank of a pair
PAIR_GAP = 9.0       # between bank pairs, room for the a straps
STRAP = 2.0          # TopMetal1 width of an a strap


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_networks(path=NETLIST):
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
    networks = {}
    body = None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = networks.setdefault(words[1], {"ports": words[2:], "devices": {}})
        elif keyword == ".ends":
            body = None
        elif body is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            body["devices"][words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return networks


class Network:
    def __init__(self, layout, name, network):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.ports = network["ports"]
        self.devices = network["devices"]
        self.table = []
        self.reach = {}

    # Drawing primitives

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        for level in range(low, high + 1):
            half = 0.82 if level == 6 else 0.32 if level == 5 and high == 6 else 0.2
            self.square(METALS[level - 1], x, y, half)
        for level in range(low, high):
            self.square(VIAS[level - 1], x, y, 0.21 if level == 5 else 0.095)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, instance, pcell, params, x, y):
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        if instance:
            model = self.devices[instance]["model"] if instance in self.devices else pcell
            sizes = " ".join("%s=%s" % (key, params[key]) for key in ("w", "l", "ng") if key in params)
            self.table.append("%s %s %s %s" % (self.name, instance, model, sizes))
        return device

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y, layer):
        # vertical wire from (x, y) to the net's Metal2 track
        level = METALS.index(layer) + 1
        track = self.track[net]
        half = 0.15 if layer == "Metal1" else 0.2
        self.rect(layer, x - half, y, x + half, track)
        self.stack(x, track, min(level, 2), max(level, 2))
        self.touch(net, x)

    # Devices

    def resistor(self, instance, params, x, top):
        # vertical rppd centred on x with its body ending at top; returns the head centres
        width = microns(params["w"])
        length = microns(params["l"])
        self.place(instance, "rppd", {"w": params["w"], "l": params["l"], "b": "0"},
                   x - width / 2, top - length)
        return top - length - 0.28, top + 0.28

    def ptap(self, x, height):
        self.place(None, "ptap1", {"w": "1u", "l": "%gu" % height}, x, self.row)
        self.rect("Metal1", x + 0.35, self.row + height - 0.2, x + 0.65, self.track["vss"])
        self.stack(x + 0.5, self.track["vss"], 1, 2)
        return x + 1.0

    def switch(self, instance, x0, drain_side):
        params = self.devices[instance]["params"]
        ng = int(params["ng"])
        length = microns(params["l"])
        finger = microns(params["w"]) / ng
        pitch = length + 0.38
        width = ng * pitch + 0.30
        y0 = self.row
        self.place(instance, "nmos", {"w": params["w"], "l": params["l"], "ng": params["ng"]}, x0, y0)
        strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]

        # sources down to a Metal1 bar under the active area
        for x in strips[0::2]:
            self.rect("Metal1", x - 0.08, y0 - 1.0, x + 0.08, y0 + 0.3)
        self.rect("Metal1", x0, y0 - 1.4, x0 + width, y0 - 1.0)

        # drains (inner strips) on a Metal2 bar at the foot of the fingers
        drain_y = y0 + 0.5
        for x in strips[1::2]:
            self.rect("Metal1", x - 0.13, drain_y - 0.2, x + 0.13, drain_y + 0.2)
            self.square("Via1", x, drain_y, 0.095)
        self.rect("Metal2", x0, drain_y - 0.25, x0 + width, drain_y + 0.25)

        # gates joined by a contacted poly bar above
        head = y0 + finger
        gates = [x + 0.19 for x in strips[:-1]]
        for x in gates:
            self.rect("GatPoly", x, head, x + length, head + 0.8)
            self.square("Cont", x + length / 2, head + 0.62, 0.08)
        self.rect("GatPoly", gates[0] - 0.1, head + 0.44, gates[-1] + length + 0.1, head + 0.8)
        self.rect("Metal1", x0, head + 0.46, x0 + width, head + 0.78)
        middle = snap((x0 + x0 + width) / 2)
        gate = self.devices[instance]["nodes"][1]
        self.drop(gate, middle, head + 0.62, "Metal1")

        drain = strips[1] if drain_side < 0 else strips[-2]
        source = strips[0] if drain_side < 0 else strips[-1]
        return {"left": x0, "right": x0 + width, "drain": (drain, drain_y), "source": source,
                "bar": y0 - 1.2}

    def dummy(self, params, x, top):
        bottom, head = self.resistor("dummy", params, x, top)
        self.stack(x, bottom, 1, 3)
        self.stack(x, head, 1, 3)
        self.rect("Metal3", x - 0.2, bottom, x + 0.2, self.track["vss"])
        self.stack(x, self.track["vss"], 2, 3)

    # Input pair: its main resistors and 10 MHz branches, switches either side

    def branch_group(self, key, cursor):
        mains = ["xr%s%s" % (key, side) for side in "pn"]
        mains = mains if all(name in self.devices for name in mains) else []
        branches = ["xrb%s%s" % (key, side) for side in "pn"]
        switches = ["xmb%s%s" % (key, side) for side in "pn"]
        if not all(name in self.devices for name in branches + switches):
            return self.main_group(mains, cursor)

        p = self.switch(switches[0], cursor, -1)
        centre = p["right"] + GROUP_TAP + 0.5
        self.ptap(centre - 0.5, self.finger)
        n = self.switch(switches[1], centre + 0.5 + GROUP_TAP, +1)

        # D RBp [Rp Rn] RBn D, centred on the ptap
        order = [branches[0]] + mains + [branches[1]]
        pitch = 1.0 + RESISTOR_GAP
        first = centre - pitch * (len(order) + 1) / 2
        places = {name: first + pitch * (k + 1) for k, name in enumerate(order)}
        for name in order:
            device = self.devices[name]
            bottom, head = self.resistor(name, device["params"], places[name], self.top)
            x = places[name]
            self.drop(device["nodes"][0], x, bottom, "Metal1")
            if name in mains:
                self.drop(device["nodes"][1], x, head, "Metal1")
        for name, switch, sign in ((branches[0], p, -1), (branches[1], n, +1)):
            x = places[name]
            self.rect("Metal1", x - 0.15, self.top + 0.28, x + 0.15, switch["bar"] + 0.2)
            if sign < 0:
                self.rect("Metal1", switch["right"] - 0.1, switch["bar"] - 0.2, x + 0.3, switch["bar"] + 0.2)
            else:
                self.rect("Metal1", x - 0.3, switch["bar"] - 0.2, switch["left"] + 0.1, switch["bar"] + 0.2)
        # drains reach their summing track on Metal3, over the other track
        for name, switch in ((switches[0], p), (switches[1], n)):
            x, y = switch["drain"]
            self.stack(x, y, 2, 3)
            self.drop(self.devices[name]["nodes"][0], x, y, "Metal3")
        for name, x in ((branches[0], first), (branches[1], first + pitch * (len(order) + 1))):
            self.dummy(self.devices[name]["params"], x, self.top)
        return n["right"]

    # A main pair whose netlist has no 10 MHz branch beside it: D Rp Rn D

    def main_group(self, mains, cursor):
        pitch = 1.0 + RESISTOR_GAP
        first = cursor + GROUP_TAP
        for k, name in enumerate(mains):
            device = self.devices[name]
            x = first + pitch * (k + 1)
            bottom, head = self.resistor(name, device["params"], x, self.top)
            self.drop(device["nodes"][0], x, bottom, "Metal1")
            self.drop(device["nodes"][1], x, head, "Metal1")
        for x in (first, first + pitch * (len(mains) + 1)):
            self.dummy(self.devices[mains[0]]["params"], x, self.top)
        return first + pitch * (len(mains) + 1) + GROUP_TAP

    # Lead parts: xt ptap D xs xl | xl xs D ptap xt

    def lead(self, cursor):
        nets = {"p": {}, "n": {}}
        segment = self.devices["xsp"]["params"]
        width = microns(self.devices["xlp"]["params"]["w"])
        pitch = width + RESISTOR_GAP

        p = self.switch("xtp", cursor, +1)
        x = self.ptap(p["right"] + TAP_GAP, self.finger) + TAP_GAP
        places = {}
        for name in ("dummy_p", "xsp", "xlp", "xln", "xsn", "dummy_n"):
            places[name] = x + width / 2
            x += pitch
        x = self.ptap(x - RESISTOR_GAP + TAP_GAP, self.finger) + TAP_GAP
        n = self.switch("xtn", x, -1)
        self.centre = snap((places["xlp"] + places["xln"]) / 2)

        for side, switch in (("p", p), ("n", n)):
            xt = self.devices["xt" + side]
            xs = self.devices["xs" + side]
            xl = self.devices["xl" + side]
            k = xt["nodes"][0]

            # k: xt's drain up to the bank, xs's top end across to it on Metal4
            kx, ky = switch["drain"]
            self.stack(kx, ky, 2, 4)
            x = places["xs" + side]
            bottom, head = self.resistor("xs" + side, xs["params"], x, self.row + microns(xs["params"]["l"]))
            self.stack(x, head, 1, 4)
            self.rect("Metal4", kx, head - 0.2, x, head + 0.2)
            self.drop(xs["nodes"][1], x, bottom, "Metal1")
            nets[side]["k"] = (k, kx, ky)

            # g: xt's sources down to the summing track
            self.drop(xt["nodes"][2], switch["source"], switch["bar"], "Metal1")

            # l up to the bank, the output down to its input track
            x = places["xl" + side]
            bottom, head = self.resistor("xl" + side, xl["params"], x, self.row + microns(xl["params"]["l"]))
            outward = -1.0 if side == "p" else 1.0
            self.stack(x - outward, bottom, 1, 3)
            self.drop(xl["nodes"][0], x - outward, bottom, "Metal3")
            self.stack(x + outward, head, 1, 4)
            nets[side]["l"] = (xl["nodes"][1], x + outward, head)

        for name in ("dummy_p", "dummy_n"):
            self.dummy(segment, places[name], self.row + microns(segment["l"]))
        self.lead_nets = nets
        return n["right"]

    # Banks

    def pins(self, cell, transform):
        # every labelled port of a bank: its metal and the runs of that metal through the label
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != 25:
                continue
            region = pya.Region(cell.begin_shapes_rec(self.layout.find_layer(info.layer, 0))).merged()
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = pya.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                runs = []
                for probe in (pya.Box(-10**9, point.y - 5, 10**9, point.y + 5),
                              pya.Box(point.x - 5, -10**9, point.x + 5, 10**9)):
                    pieces = (region & pya.Region(probe)).each()
                    runs.append([part.bbox() for part in pieces if part.bbox().contains(point)][0])
                across = transform * runs[0].to_dtype(self.layout.dbu)
                along = transform * runs[1].to_dtype(self.layout.dbu)
                found[shape.text.string] = {"run": (across.left, across.right),
                                            "span": (along.bottom, along.top),
                                            "y": (along.bottom + along.top) / 2}
        return found

    def bank(self, instance, x, y, mirrored, flipped):
        # x is the left edge; y is the bottom edge, or the top edge of a flipped bank
        cell = capbank.draw(self.layout, self.devices[instance]["model"][len("capbank_"):])
        box = cell.dbbox()
        x0 = x + box.right if mirrored else x - box.left
        y0 = y + box.bottom if flipped else y - box.bottom
        angle = 180 if mirrored else 0
        transform = pya.DCplxTrans(1, angle, mirrored != flipped, snap(x0), snap(y0))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), transform))
        self.table.append("%s %s %s" % (self.name, instance, cell.name))
        return self.pins(cell, transform)

    def pair(self, p, n, x, y, flipped):
        width = self.boxes[p].width()
        left = self.bank(p, x, y, True, flipped)
        right = self.bank(n, x + width + BANK_GAP, y, False, flipped)
        return [(p, left, x, -1), (n, right, x + 2 * width + BANK_GAP, +1)]

    def draw(self):
        devices = self.devices
        # a resistor pair by its branch, or by its main resistor where the netlist has no branch
        keys = [found.group(1) for found in (re.match(r"xrb(\w+)p$", name) for name in devices) if found]
        keys += [found.group(1) for found in (re.match(r"xr(?!b)(\w+)p$", name) for name in devices)
                 if found and found.group(1) not in keys]
        feedforward = [name[:-1] for name in devices if re.match(r"xa\w+p$", name)]
        switches = [name for name, device in devices.items() if device["model"] == "sg13_lv_nmos"]
        self.finger = max(microns(devices[name]["params"]["w"]) / int(devices[name]["params"]["ng"])
                          for name in switches)
        one_um = [name for name in devices if name.startswith("xr")]
        longest = max(microns(devices[name]["params"]["l"]) for name in one_um)

        # Rows from the bottom: inputs, resistors, summing tracks, switches, control, banks
        driven = set(devices[name]["nodes"][0] for name in one_um + ["xlp", "xln"])
        driven |= set(devices[name + side]["nodes"][0] for name in feedforward for side in "pn")
        inputs = [port for port in self.ports if port in driven]
        self.track = {net: 1.0 + TRACK * k for k, net in enumerate(inputs)}
        self.boxes = {name: capbank.draw(self.layout, device["model"][len("capbank_"):]).dbbox()
                      for name, device in devices.items() if device["model"].startswith("capbank_")}
        tallest = max([self.boxes[name + "p"].height() for name in feedforward] + [0.0])
        self.top = snap(self.track[inputs[-1]] + max(longest + 1.5, tallest + 1.5))
        summing = [port for port in self.ports if re.match(r"g[pn]\d$", port)]
        self.track[summing[0]] = self.top + 1.4
        self.track[summing[1]] = self.top + 3.4
        self.row = snap(self.top + 5.4)
        lead = max(microns(devices[name]["params"]["l"]) for name in ("xlp", "xsp"))
        self.track["en10"] = snap(self.row + max(self.finger + 0.8, lead + 0.5) + 1.0)
        self.track["en10b"] = self.track["en10"] + TRACK
        self.track["vss"] = self.track["en10b"] + TRACK

        # Switch row with the resistor groups under it, the lead parts in the middle
        half = (len(keys) + 1) // 2
        cursor = self.ptap(0.0, self.finger) + TAP_GAP
        for key in keys[:half]:
            cursor = self.ptap(self.branch_group(key, cursor) + TAP_GAP, self.finger) + TAP_GAP
        cursor = self.ptap(self.lead(cursor) + TAP_GAP, self.finger) + TAP_GAP
        for key in keys[half:]:
            cursor = self.ptap(self.branch_group(key, cursor) + TAP_GAP, self.finger) + TAP_GAP
        row_right = cursor - TAP_GAP

        # The integrating pair above the control bus, centred on the lead parts
        width = self.boxes["xcp"].width()
        self.bank_y = snap(self.track["vss"] + 1.3 - self.boxes["xcp"].bottom)
        straps = self.pair("xcp", "xcn", self.centre - BANK_GAP / 2 - width, self.bank_y, False)
        bus = straps[0][1]
        jog = self.bank_y - 4.0
        for instance, pins, edge, sign in straps:
            side = instance[-1]

            # a: strap down the outer side and under the bank to the lead's l column
            rail = pins["a"]
            inner = edge + sign * 0.7
            outer = inner + sign * STRAP
            self.rect("TopMetal1", inner, jog - 0.82, outer, rail["span"][1])
            reach = rail["run"][0] + 1.0 if sign < 0 else rail["run"][1] - 1.0
            self.rect("TopMetal1", outer, rail["span"][0], reach, rail["span"][1])
            net, lx, ly = self.lead_nets[side]["l"]
            self.rect("TopMetal1", (inner + outer) / 2, jog - 0.82, lx, jog + 0.82)
            self.stack(lx, jog, 4, 6)
            self.rect("Metal4", lx - 0.2, ly, lx + 0.2, jog)
            self.label("Metal4", net, lx, ly)

            # b: the k column lands on the plate strip
            strip = pins["b"]
            net, kx, ky = self.lead_nets[side]["k"]
            if not strip["run"][0] + 1.0 <= kx <= strip["run"][1] - 1.0:
                raise ValueError("%s: k column at %g misses the b strip" % (self.name, kx))
            self.stack(kx, strip["y"], 4, 6)
            self.rect("Metal4", kx - 0.2, ky, kx + 0.2, strip["y"])
            self.label("Metal4", net, kx, ky)

        # Feedforward pairs flipped beside the resistor row, b strips just under the summing
        # tracks and a rails over the input bus; first pair right of the switch row, next left
        below = snap(self.top + 0.2)
        row_left = 0.0
        for count, name in enumerate(feedforward):
            width = 2 * self.boxes[name + "p"].width() + BANK_GAP
            if count % 2 == 0:
                x = row_right + PAIR_GAP
                row_right = x + width
            else:
                x = row_left - PAIR_GAP - width
                row_left = x
            straps = self.pair(name + "p", name + "n", x, below, True)
            for instance, pins, edge, sign in straps:
                a, b = devices[instance]["nodes"][:2]

                # a: a tab off the rail's outer end, down to its input track
                rail = pins["a"]
                reach = rail["run"][0] + 1.0 if sign < 0 else rail["run"][1] - 1.0
                tab = edge + sign * 1.7
                self.rect("TopMetal1", reach, rail["span"][0], tab + sign * 0.82, rail["span"][1])
                self.stack(tab, rail["y"], 4, 6)
                self.drop(a, tab, rail["y"], "Metal4")

                # b: up to its summing track, or a labelled port of its own
                strip = pins["b"]
                near = strip["run"][1] - 1.2 if sign < 0 else strip["run"][0] + 1.2
                self.stack(near, strip["y"], 4, 6)
                if b in self.track:
                    self.drop(b, near, strip["y"], "Metal4")
                else:
                    self.rect("TopMetal1", near - 0.82, strip["span"][0], near + 0.82, strip["span"][1])
                    self.label("TopMetal1", b, near, strip["y"])

            # its bus lines up to the main bus on Metal4, on the side away from the switch row
            lines = straps[0][1]
            outward = 1 if count % 2 == 0 else -1
            start = x + width + 4.0 if outward > 0 else x - 4.0
            for k, net in enumerate(("vss", "d4", "d3", "d2", "d1", "d0")):
                low, high = lines[net]["span"]
                column = start + outward * k * 1.0
                self.rect("Metal3", x if outward > 0 else x + width, low, column + outward * 0.5, high)
                self.stack(column, lines[net]["y"], 3, 4)
                self.rect("Metal4", column - 0.2, lines[net]["y"], column + 0.2, bus[net]["y"])
                self.stack(column, bus[net]["y"], 3, 4)

        # Tracks
        box = self.cell.dbbox()
        left = snap(box.left - 1.0)
        right = snap(box.right + 1.0)
        for net, y in self.track.items():
            low, high = (left, right) if net not in summing else self.reach[net]
            if net in summing:
                low, high = low - 1.0, high + 0.3
            half = 0.3 if net == "vss" else 0.2
            self.rect("Metal2", low, y - half, high, y + half)
            self.label("Metal2", net, low + 0.3, y)

        # Bank bus along the cell, joined to the vss track at both ends
        for net in ("d0", "d1", "d2", "d3", "d4", "vss"):
            low, high = bus[net]["span"]
            self.rect("Metal3", left, low, right, high)
            if net != "vss":
                self.label("Metal3", net, left + 0.3, bus[net]["y"])
        for x in (left + 1.0, right - 1.0):
            self.rect("Metal2", x - 0.2, self.track["vss"], x + 0.2, bus["vss"]["y"])
            self.stack(x, bus["vss"]["y"], 2, 3)


networks = read_networks()
names = [globals()["cell"]] if "cell" in globals() else sorted(networks)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
for name in names:
    network = Network(layout, name, networks[name])
    network.draw()
    if globals().get("table"):
        print("\n".join(network.table))
    else:
        output = globals().get("output", os.path.join("build", "gds", name + ".gds"))
        options = pya.SaveLayoutOptions()
        options.select_all_layers()
        options.clear_cells()
        options.add_cell(network.cell.cell_index())
        layout.write(output, options)
