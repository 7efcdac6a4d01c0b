#!/usr/bin/env python3
# Kit rule test layouts

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


def tie(x, y):
    """A 1 um substrate tie with its pSD at the lower left corner x, y."""
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def wide_pair(layer, x, width, space, run, neighbour=0.2, y=0.0):
    """A wide line and a narrow neighbour on its right at a space, both run um long."""
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + width + space + neighbour, y + run))]


# shapes of each case, drawn in the order listed
CASES = {
    # far end of the N+ area 19 and 21 um from the tie edge
    "lub_19": tie(0, 0) + [("Activ", (5, 0, 20, 1))],
    "lub_21": tie(0, 0) + [("Activ", (5, 0, 22, 1))],

    # the far area listed first and last
    "lub_order_a": tie(0, 0) + [("Activ", (5, 0, 22, 1)), ("Activ", (2, 3, 6, 4))],
    "lub_order_b": tie(0, 0) + [("Activ", (2, 3, 6, 4)), ("Activ", (5, 0, 22, 1))],

    # N+ in NWell is no N+ area and pSD in NWell no tie
    "lub_nwell": tie(0, 0) + [
        ("Activ", (5, 0, 20, 1)),
        ("NWell", (18, 3, 26, 9)), ("Activ", (19, 4, 21, 5)), ("pSD", (18.8, 3.8, 21.2, 5.2)),
        ("NWell", (50, -5, 90, 5)), ("Activ", (60, 0, 80, 1)),
    ],

    "lub_no_tie": [("Activ", (5, 0, 20, 1))],
    "no_activ": [("Metal1", (0, 0, 0.2, 5))],

    # Metal1 wide line beside 0.22 um
    "m1_above": wide_pair("Metal1", 0, 1, 0.23, 5),
    "m1_below": wide_pair("Metal1", 0, 1, 0.21, 5),

    # short runs of 0.9 and 1.0 um beside a long run at 0.5 um
    "m1_short_run": [
        ("Metal1", (0, 0, 1, 5)),
        ("Metal1", (1.2, 0, 1.4, 0.9)),
        ("Metal1", (1.19, 2, 1.39, 3)),
        ("Metal1", (-0.7, 0, -0.5, 5)),
    ],

    # lines of exactly 0.3 um are not wide
    "m1_narrow": wide_pair("Metal1", 0, 0.3, 0.2, 5),

    # a narrow arm of the wide line's own shape at 0.3 um
    "m1_notch": [("Metal1", (0, 0, 1, 5)), ("Metal1", (1, 4.5, 1.5, 5)), ("Metal1", (1.3, 0, 1.5, 5))],

    # two pairs, the nearer first and last, each pair drawn in both orders
    "m1_order_ab": wide_pair("Metal1", 0, 1, 0.25, 5) + wide_pair("Metal1", 10, 1, 0.4, 5),
    "m1_order_ba": list(reversed(wide_pair("Metal1", 0, 1, 0.25, 5) + wide_pair("Metal1", 10, 1, 0.4, 5))),

    # Metal2 wide line beside 0.24 um
    "m2_above": wide_pair("Metal2", 0, 1, 0.25, 5),
    "m2_below": wide_pair("Metal2", 0, 1, 0.23, 5),
    "m2_short_run": [
        ("Metal2", (0, 0, 1, 5)),
        ("Metal2", (1.2, 0, 1.4, 0.9)),
        ("Metal2", (-0.8, 0, -0.6, 5)),
    ],

    # two wide lines face each other
    "m2_both_wide": wide_pair("Metal2", 0, 1, 0.23, 5, neighbour=1),

    # Metal2 wider than 10 um beside 0.6 um
    "m2_wide10_above": wide_pair("Metal2", 0, 11, 0.61, 12, neighbour=1),
    "m2_wide10_below": wide_pair("Metal2", 0, 11, 0.59, 12, neighbour=1),

    # a 9 um run at 0.3 um and a 12 um run at 0.7 um
    "m2_wide10_short_run": [
        ("Metal2", (0, 0, 11, 12)),
        ("Metal2", (11.3, 0, 12.3, 9)),
        ("Metal2", (-1.7, 0, -0.7, 12)),
    ],

    # each upper metal at its own space, TopMetal1 as a decoy
    "upper_metals": (wide_pair("Metal3", 0, 1, 0.26, 5) + wide_pair("Metal4", 10, 1, 0.27, 5)
                     + wide_pair("Metal5", 20, 1, 0.28, 5) + wide_pair("TopMetal1", 30, 2, 0.1, 5)),

    # TopMetal2 wide line beside 5 um
    "tm2_above": wide_pair("TopMetal2", 0, 6, 5.05, 60, neighbour=2),
    "tm2_below": wide_pair("TopMetal2", 0, 6, 4.95, 60, neighbour=2),

    # a 40 um run at 3 um and a 60 um run at 6 um
    "tm2_short_run": [
        ("TopMetal2", (0, 0, 6, 60)),
        ("TopMetal2", (9, 0, 11, 40)),
        ("TopMetal2", (-8, 0, -6, 60)),
    ],

    # an inductor's TopMetal2 is not a wide line
    "tm2_inductor": wide_pair("TopMetal2", 0, 6, 4.95, 60, neighbour=2) + [("IND", (-1, -1, 7, 61))],
}


def write(layout, path):
    """Write through a temporary file, so a failed write leaves no GDS behind."""
    temporary = path + ".tmp"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(temporary, options)
    os.replace(temporary, path)


def draw(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(*box))
    write(layout, os.path.join(folder, name + ".gds"))


def draw_hierarchy(folder):
    """The N+ area of lub_19 in a placed child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lub_hierarchy")
    child = layout.create_cell("nplus")
    for layer, box in tie(0, 0):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    child.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 15, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 0))))
    write(layout, os.path.join(folder, "lub_hierarchy.gds"))


def draw_two_tops(folder):
    """Two unconnected top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, space in (("first", 0.23), ("second", 0.21)):
        cell = layout.create_cell(name)
        for layer, box in wide_pair("Metal1", 0, 1, space, 5):
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    write(layout, os.path.join(folder, "two_tops.gds"))


def main(arguments):
    if len(arguments) != 1 or not os.path.isdir(arguments[0]):
        sys.stderr.write("draw_rule_cases: usage: $PYTHON_EXE tests/draw_rule_cases.py FOLDER (an existing folder)\n")
        return 2
    folder = arguments[0]
    for name, shapes in CASES.items():
        draw(name, shapes, folder)
        print("drew %s" % name)
    draw_hierarchy(folder)
    print("drew lub_hierarchy")
    draw_two_tops(folder)
    print("drew two_tops")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
