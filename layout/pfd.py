# ==============================================================================
# pfd.py  Phase frequency detector layout, mirrored about its centre
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import common
import dff
import nand2

# Floorplan in um
NAND_GAP       = 0.70
EDGE_INSET     = 0.35
EDGE_REACH     = 0.45

# Output buffers: q -> b, b -> output, b -> NAND input
UP_STAGES = (
    ((("MN6", "MP6"),),   (("qu", "qu"),), ("vss", "ub"), ("vdd", "ub")),
    ((("MN7", "MP7"),),   (("ub", "ub"),), ("vss", "up"), ("vdd", "up")),
    ((("MN10", "MP10"),), (("ub", "ub"),), ("vss", "ua"), ("vdd", "ua")),
)
DN_STAGES = (
    ((("MN8", "MP8"),),   (("qd", "qd"),), ("vss", "db"), ("vdd", "db")),
    ((("MN9", "MP9"),),   (("db", "db"),), ("vss", "dn"), ("vdd", "dn")),
    ((("MN11", "MP11"),), (("db", "db"),), ("vss", "da"), ("vdd", "da")),
)

# Reset path: nr -> c1, rstb = nor(c1, reset)
RESET_STAGES = (
    ((("MN1", "MP1"),),                (("nr", "nr"),),                      ("vss", "c1"),          ("vdd", "c1")),
    ((("MN4", "MP4"), ("MN5", "MP5")), (("c1", "c1"), ("reset", "reset")),  ("vss", "rstb", "vss"), ("rstb", "x1", "vdd")),
)

MIRROR         = pya.DTrans(pya.DTrans.M90)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def track_index(y):
    return round((y - dff.TRACK_CLEAR) / dff.TRACK_PITCH)


def pin(cell, trans, name):
    """A subcell label as (layer, point) in the parent's coordinates."""
    layer, x, y = common.labels(cell)[name]
    return layer, trans * pya.DPoint(x, y)


def stack(cell, x, y):
    """Via2 with its Metal2 and Metal3 pads."""
    common.via(cell, "Via2", x, y, lower="x", upper="y")


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(layout, sizes):
    flop = dff.build(layout, sizes["dff"])
    gate = nand2.build(layout, sizes["nand2"])
    geometry = dict(nand2.GEOMETRY)
    own = sizes["pfd"]

    # Rows that abut the flip-flops take their q and rstb tracks
    marks = common.labels(flop)
    fixed = {"rstb": track_index(marks["rstb"][2])}
    minimum = dff.TRACK_COUNTS["dff"]
    up = dff.build_row(layout, "pfd_up", own, UP_STAGES, {"qu": -1, "rstb": 0, "ua": 1},
                       ("qu", "up", "ua", "rstb", "vdd", "vss"),
                       fixed | {"qu": track_index(marks["q"][2])}, minimum, (False, False))
    down = dff.build_row(layout, "pfd_dn", own, DN_STAGES, {"qd": -1, "rstb": 0, "da": 1},
                         ("qd", "dn", "da", "rstb", "vdd", "vss"),
                         fixed | {"qd": track_index(marks["q"][2])}, minimum, (False, False))
    reset = dff.build_row(layout, "pfd_reset", own, RESET_STAGES, {"rstb": 0},
                          ("nr", "reset", "rstb", "vdd", "vss"), fixed, minimum, (False, False))
    counts = {dff.TRACK_COUNTS[name] for name in ("dff", "pfd_up", "pfd_dn", "pfd_reset")}
    if len(counts) != 1:
        raise ValueError("the PFD rows need different channel heights")

    cell = layout.create_cell("pfd")

    # Main row, mirrored about x = 0
    reset_width = reset.dbbox().right
    buffer_width = up.dbbox().right
    flop_width = flop.dbbox().right
    inner = reset_width / 2
    places = {
        "reset":     (reset, pya.DTrans(pya.DVector(-inner, 0))),
        "up":        (up,    pya.DTrans(pya.DVector(-inner - buffer_width, 0))),
        "flop_up":   (flop,  pya.DTrans(pya.DVector(-inner - buffer_width - flop_width, 0))),
        "down":      (down,  pya.DTrans(pya.DVector(inner + buffer_width, 0)) * MIRROR),
        "flop_down": (flop,  pya.DTrans(pya.DVector(inner + buffer_width + flop_width, 0)) * MIRROR),
    }
    for child, trans in places.values():
        cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    # NAND2 above the reset row, centred on x = 0
    row_top = max(row.dbbox().top for row in (reset, up, down))
    centre_y = common.snap(row_top + NAND_GAP + geometry["centre"].y)
    gate_trans = pya.DTrans(pya.DVector(-geometry["centre"].x, centre_y - geometry["centre"].y))
    cell.insert(pya.DCellInstArray(gate.cell_index(), gate_trans))
    _, a_pin = pin(gate, gate_trans, "a")
    _, b_pin = pin(gate, gate_trans, "b")

    # ua and da onto the NAND2 straps, images of each other
    for name, row, strap in (("ua", "up", a_pin), ("da", "down", b_pin)):
        child, trans = places[row]
        _, start = pin(child, trans, name)
        side = 1 if start.x > 0 else -1
        x = side * (inner + EDGE_REACH)
        stack(cell, x, start.y)
        stack(cell, strap.x, strap.y)
        common.wire(cell, "Metal3", [(x, start.y), (x, strap.y), (strap.x, strap.y)])

    # NAND2 output to the far end of the nr track, with an unused image above
    # so that a and b keep the same neighbours
    reset_child, reset_trans = places["reset"]
    _, input_pin = pin(reset_child, reset_trans, "nr")
    track_end = input_pin.x - dff.LABEL_INSET + dff.TRACK_MINIMUM
    target_x = track_end - common.VIA_REACH
    for side in (-1, 1):
        y = centre_y + side * geometry["output_y"]
        x = target_x if side < 0 else -target_x
        common.via(cell, "Via1", 0, y, lower="y", upper="x")
        common.wire(cell, "Metal2", [(0, y), (x, y)])
        stack(cell, x, y)
        end = input_pin.y if side < 0 else centre_y + geometry["centre"].y
        common.wire(cell, "Metal3", [(x, y), (x, end)])
    stack(cell, target_x, input_pin.y)

    # NAND2 vss down to the row rail, with its image above
    _, vss_pin = pin(reset_child, reset_trans, "vss")
    for side in (-1, 1):
        x = side * geometry["ground_x"]
        stack(cell, x, centre_y)
        end = vss_pin.y if side < 0 else centre_y + geometry["centre"].y
        common.wire(cell, "Metal3", [(x, centre_y), (x, end)])
    stack(cell, -geometry["ground_x"], vss_pin.y)

    # NAND2 vdd lines down to the row rail
    _, vdd_pin = pin(reset_child, reset_trans, "vdd")
    for side in (-1, 1):
        x = side * geometry["supply_x"]
        common.wire(cell, "Metal2", [(x, vdd_pin.y), (x, centre_y - geometry["rail_y"])])

    # Flip-flop d inputs tied to vdd at the outer edges
    for row in ("flop_up", "flop_down"):
        child, trans = places[row]
        _, d_pin = pin(child, trans, "d")
        _, supply = pin(child, trans, "vdd")
        side = 1 if d_pin.x > 0 else -1
        x = d_pin.x - side * EDGE_INSET
        stack(cell, x, d_pin.y)
        stack(cell, x, supply.y)
        common.wire(cell, "Metal3", [(x, d_pin.y), (x, supply.y)])

    # Ports and probed nets
    for text, row, name in (("ref", "flop_up", "clk"), ("fb", "flop_down", "clk"), ("reset", "reset", "reset"),
                            ("up", "up", "up"), ("dn", "down", "dn"), ("vdd", "reset", "vdd"),
                            ("vss", "reset", "vss"), ("qu", "up", "qu"), ("qd", "down", "qd"),
                            ("rstb", "reset", "rstb")):
        child, trans = places[row]
        layer, point = pin(child, trans, name)
        common.label(cell, layer, text, point.x, point.y)
    return cell


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    layout = common.new_layout()
    cell = build(layout, {name: common.read_sizes(sizes, name) for name in ("nand2", "dff", "pfd")})
    common.write(layout, cell, out)
