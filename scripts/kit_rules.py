#!/usr/bin/env python3
# Latch-up and wide-metal margins

import json
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("kit_rules: this Python has no klayout module, run it with $PYTHON_EXE\n")
    sys.exit(2)

# layers, GDS layer and datatype
# Checked against the kit's layer properties and the layer definitions of its DRC deck.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Spaces are searched from this distance and doubled up to the limit.
SEARCH_START_UM = 0.5
SEARCH_LIMIT_UM = 100.0

# Vertices of the round sizing shape, 0.4 nm short of the circle at 20 um.
DISK_VERTICES = 512


class Unusable(Exception):
    pass


def progress(message):
    sys.stderr.write("kit_rules: %s\n" % message)
    sys.stderr.flush()


def read_rule_values():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Unusable("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise Unusable("cannot read the kit's rule values from %s: %s" % (path, error))
    keys = ["LU_b", "M1_e", "M1_e_w", "M1_e_cr", "Mn_e", "Mn_e_w", "Mn_e_cr",
            "Mn_f", "Mn_f_w", "Mn_f_cr", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"]
    missing = [key for key in keys if key not in rules]
    if missing:
        raise Unusable("%s lacks the rule values %s" % (path, ", ".join(missing)))
    return {key: float(rules[key]) for key in keys}


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise Unusable("no such file: %s" % path)
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise Unusable("cannot read %s: %s" % (path, error))

    # GDSII opens with a HEADER record, six bytes long
    if header != b"\x00\x06\x00\x02":
        raise Unusable("%s is not a GDS file, it does not open with a GDSII header record" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable("cannot read %s as GDS: %s" % (path, str(error).strip()))

    # pick the top cell
    tops = [cell.name for cell in layout.top_cells()]
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise Unusable("%s has no cell %s, its top cells are %s" % (path, top_name, ", ".join(tops) or "none"))
    else:
        if not tops:
            raise Unusable("%s has no top cell" % path)
        if len(tops) > 1:
            raise Unusable("%s has several top cells (%s), name one" % (path, ", ".join(tops)))
        cell = layout.cell(tops[0])
    return layout, cell


def shapes_of(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, micrometres):
    return int(round(micrometres / layout.dbu))


def disk(radius):
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES))),
                       int(round(radius * math.sin(2 * math.pi * k / DISK_VERTICES))))
              for k in range(DISK_VERTICES)]
    return db.Polygon(points)


def latchup_distance(layout, cell):
    """Largest distance from N+ Activ outside a well to the nearest substrate tie, or None and a reason."""
    activ = shapes_of(layout, cell, "Activ")
    if activ.is_empty():
        return None, "no Activ in the layout, so there is no N+ area to measure"

    # kit derivations of N+ area and substrate tie
    # As the kit's deck: PWell is the layout's extent less PWell:block, NWell and the edge of DigiSub,
    # N+ Activ is Activ outside pSD and nSD:block, and a tie is pSD Activ in PWell without a contact demand.
    digisub = shapes_of(layout, cell, "DigiSub")
    digisub_edge = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = (db.Region(cell.bbox()) - shapes_of(layout, cell, "PWell.block")
             - shapes_of(layout, cell, "NWell") - digisub_edge)
    psd = shapes_of(layout, cell, "pSD")
    nplus = (activ - (psd + shapes_of(layout, cell, "nSD.block"))) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return None, "no N+ Activ outside NWell"
    if ties.is_empty():
        return None, "no substrate tie (pSD Activ outside NWell), so no N+ area has one in reach"

    # search the sizing distance that covers every N+ area
    # Binary search on d, each step growing the ties by a round shape of radius d (a Minkowski sum), to one
    # database unit. The kit's deck only flags an N+ area that no part of reaches a grown tie, and this
    # figure takes the farthest point of any N+ area, as the rule's text reads.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, None


def wide_space(layout, cell, layer, width, run, exclude=None):
    """Smallest space beside a wide part of a layer, or None and a reason."""
    metal = shapes_of(layout, cell, layer)
    source = metal - shapes_of(layout, cell, exclude) if exclude else metal

    # wide parts, as the kit's deck finds them
    # Sizing down and up by half the width keeps the parts strictly wider than it.
    half = to_dbu(layout, width / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        what = "%s outside %s" % (layer, exclude) if exclude else layer
        return None, "no %s wider than %g um" % (what, width)

    # find the nearest facing shape
    # Projection metrics measure only where the edges face each other, and the run must exceed the rule's
    # by one database unit as in the kit's deck. The deck checks with shielding, and there a wide neighbour,
    # present in both inputs, hides every space to it. Without shielding this figure also takes the space
    # between two wide lines and a notch beside a wide part of one shape.
    least_run = to_dbu(layout, run) + 1
    distance = SEARCH_START_UM
    while True:
        pairs = metal.separation_check(wide, to_dbu(layout, distance), False, db.Metrics.Projection,
                                       None, least_run, None, False)
        spaces = [pair.distance() for pair in pairs if pair.distance() > 0]
        if spaces:
            return min(spaces) * layout.dbu, None
        if distance >= SEARCH_LIMIT_UM:
            return None, "no other %s faces a wide part within %g um over a run above %g um" % (
                layer, SEARCH_LIMIT_UM, run)
        distance = min(2 * distance, SEARCH_LIMIT_UM)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise Unusable("usage: $PYTHON_EXE scripts/kit_rules.py LAYOUT.gds [TOPCELL]")
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    rules = read_rule_values()
    progress("reading %s" % path)
    layout, cell = read_layout(path, top_name)
    lines = ["# margins to two kit rules in %s, top cell %s, judged by the kit's DRC deck" % (path, cell.name)]

    def figure(name, value, digits, comment, reason):
        lines.append("# " + comment)
        if value is None:
            lines.append("%s = none" % name)
            lines.append("# " + reason)
        else:
            lines.append("%s = %.*f" % (name, digits, value))

    # latch-up tie distance
    progress("measuring LU.b")
    value, reason = latchup_distance(layout, cell)
    figure("lub_max_distance_um", value, 2,
           "LU.b rule %g um, farthest N+ Activ outside NWell from a substrate tie" % rules["LU_b"], reason)

    # wide Metal1
    progress("measuring M1.e")
    value, reason = wide_space(layout, cell, "Metal1", rules["M1_e_w"], rules["M1_e_cr"])
    figure("m1_wide_space_um", value, 3,
           "M1.e rule %g um, space beside Metal1 wider than %g um over a run above %g um"
           % (rules["M1_e"], rules["M1_e_w"], rules["M1_e_cr"]), reason)

    # wide Metal2 to Metal5
    for number in range(2, 6):
        layer = "Metal%d" % number
        progress("measuring M%d.e and M%d.f" % (number, number))
        value, reason = wide_space(layout, cell, layer, rules["Mn_e_w"], rules["Mn_e_cr"])
        figure("m%d_wide_space_um" % number, value, 3,
               "M%d.e rule %g um, space beside %s wider than %g um over a run above %g um"
               % (number, rules["Mn_e"], layer, rules["Mn_e_w"], rules["Mn_e_cr"]), reason)
        value, reason = wide_space(layout, cell, layer, rules["Mn_f_w"], rules["Mn_f_cr"])
        figure("m%d_wide10_space_um" % number, value, 3,
               "M%d.f rule %g um, space beside %s wider than %g um over a run above %g um"
               % (number, rules["Mn_f"], layer, rules["Mn_f_w"], rules["Mn_f_cr"]), reason)

    # wide TopMetal2
    # The kit's deck leaves inductors out of the wide shapes.
    progress("measuring TM2.bR")
    value, reason = wide_space(layout, cell, "TopMetal2", rules["TM2_bR_w"], rules["TM2_bR_cr"], exclude="IND")
    figure("tm2_wide_space_um", value, 3,
           "TM2.bR rule %g um, space beside TopMetal2 wider than %g um over a run above %g um"
           % (rules["TM2_bR"], rules["TM2_bR_w"], rules["TM2_bR_cr"]), reason)

    # print only once every figure is measured
    sys.stdout.write("\n".join(lines) + "\n")
    progress("done")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Unusable as error:
        sys.stderr.write("kit_rules: %s\n" % error)
        sys.exit(2)
