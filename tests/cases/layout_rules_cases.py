#!/usr/bin/env python3
# Writes the small GDS layouts that tests/layout_rules.test checks.

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
TEXT_ONLY = (63, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, cell)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# LU.b: a 1 um wide tie and an N+ area whose far edge is DISTANCE away
def latchup(distance):
    case = Case()
    case.tie(0, 0, 1, 10)
    case.nplus(10, 2, 1 + distance, 8)
    return case


def latchup_nwell():
    case = Case()
    case.box(NWELL, 0, 0, 10, 10)
    case.nplus(2, 2, 8, 8)
    return case


# a tie ring with its inner edges 19.5 um from the centre
def latchup_ring():
    case = Case()
    case.tie(-25, -25, 25, -19.5)
    case.tie(-25, 19.5, 25, 25)
    case.tie(-25, -19.5, -19.5, 19.5)
    case.tie(19.5, -19.5, 25, 19.5)
    case.nplus(-1, -1, 1, 1)
    return case


# ties in a child cell placed twice, each N+ area closest to one of them
def latchup_child():
    case = Case()
    child = case.layout.create_cell("tie")
    case.tie(0, 0, 1, 10, child)
    for offset in (0, 45):
        case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(offset, 0))))
    case.nplus(10, 2, 20.5, 8)
    case.nplus(30, 2, 40, 8)
    return case


# far edges 21 and 23 um from one tie, the worse one on either side
def latchup_order(reverse):
    case = Case()
    case.tie(-1, 0, 0, 10)
    if reverse:
        case.nplus(-24, 2, -12, 8)
        case.nplus(12, 2, 21, 8)
    else:
        case.nplus(12, 2, 23, 8)
        case.nplus(-22, 2, -10, 8)
    return case


# a wide line 3 um long and a 0.2 um neighbour above it
def spacing(layer, width, space, run=3.0, length=3.0):
    case = Case()
    case.box(layer, 0, 0, length, width)
    case.box(layer, 0, width + space, run, width + space + 0.2)
    return case


# two 0.5 um lines facing each other
def wide_pair(space):
    case = Case()
    case.box(METAL1, 0, 0, 3, 0.5)
    case.box(METAL1, 0, 0.5 + space, 3, 1 + space)
    return case


# the 10 um class: a 10.5 um line 12 um long
def spacing_ten(layer, space):
    case = Case()
    case.box(layer, 0, 0, 12, 10.5)
    case.box(layer, 0, 10.5 + space, 12, 10.5 + space + 0.5)
    return case


def spacing_topmetal2(space):
    case = Case()
    case.box(TOPMETAL2, 0, 0, 55, 5.5)
    case.box(TOPMETAL2, 0, 5.5 + space, 55, 5.5 + space + 2)
    return case


# 0.5 um wide for x < 3, 0.2 um wide beyond, both parts on y = 0
def partly_wide():
    case = Case()
    case.box(METAL1, 0, 0, 3, 0.5)
    case.box(METAL1, 3, 0, 6, 0.2)
    return case


def partly_wide_narrow_neighbour():
    case = partly_wide()
    case.box(METAL1, 3.3, 0.41, 6, 0.61)
    return case


def partly_wide_wide_neighbour():
    case = partly_wide()
    case.box(METAL1, 0, 0.71, 3, 0.91)
    return case


# a neighbour under the whole line, overlapping the wide part by OVERLAP
def partly_wide_below(overlap):
    case = partly_wide()
    case.box(METAL1, 3 - overlap, -0.41, 6, -0.21)
    return case


# Metal1 at 0.19 and 0.21 um, in either order
def spacing_order(reverse):
    case = Case()
    neighbours = [(0.19, 0), (0.21, 10)]
    if reverse:
        neighbours = [(0.21, 0), (0.19, 10)]
    for space, left in neighbours:
        case.box(METAL1, left, 0, left + 3, 0.5)
        case.box(METAL1, left, 0.5 + space, left + 3, 0.7 + space)
    return case


def text_only():
    case = Case()
    case.box(TEXT_ONLY, 0, 0, 1, 1)
    return case


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    cases = {
        "lub_19p5": latchup(19.5),
        "lub_20p0": latchup(20.0),
        "lub_20p5": latchup(20.5),
        "lub_nwell": latchup_nwell(),
        "lub_ring": latchup_ring(),
        "lub_child": latchup_child(),
        "lub_order_a": latchup_order(False),
        "lub_order_b": latchup_order(True),
        "m1_0p21": spacing(METAL1, 0.5, 0.21),
        "m1_0p22": spacing(METAL1, 0.5, 0.22),
        "m1_pair_0p21": wide_pair(0.21),
        "m1_width_0p30": spacing(METAL1, 0.3, 0.21),
        "m1_width_0p31": spacing(METAL1, 0.31, 0.21),
        "m1_run_0p99": spacing(METAL1, 0.5, 0.21, run=0.99),
        "m1_run_1p00": spacing(METAL1, 0.5, 0.21, run=1.0),
        "m1_run_1p01": spacing(METAL1, 0.5, 0.21, run=1.01),
        "m3_0p23": spacing(METAL3, 0.5, 0.23),
        "m3_0p24": spacing(METAL3, 0.5, 0.24),
        "m2_ten_0p59": spacing_ten(METAL2, 0.59),
        "m2_ten_0p60": spacing_ten(METAL2, 0.6),
        "tm2_4p99": spacing_topmetal2(4.99),
        "tm2_5p00": spacing_topmetal2(5.0),
        "partly_narrow": partly_wide_narrow_neighbour(),
        "partly_wide": partly_wide_wide_neighbour(),
        "partly_below_0p9": partly_wide_below(0.9),
        "partly_below_1p1": partly_wide_below(1.1),
        "m1_order_a": spacing_order(False),
        "m1_order_b": spacing_order(True),
        "text_only": text_only(),
        "no_cell": None,
    }
    for name, case in cases.items():
        if case is None:
            db.Layout().write(os.path.join(folder, name + ".gds"))
        else:
            case.write(folder, name)

    with open(os.path.join(folder, "garbage.gds"), "wb") as stream:
        stream.write(b"this is no GDS stream\n" * 20)
    open(os.path.join(folder, "empty.gds"), "wb").close()


if __name__ == "__main__":
    main()
