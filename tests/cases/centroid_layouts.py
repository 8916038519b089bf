# ==============================================================================
# centroid_layouts.py  Box-drawn transistor rows for the centroid check
# ==============================================================================

import pya

DBU            = 0.001
DEVICE_KEY     = 1
ACTIV          = (1, 0)
GATPOLY        = (5, 0)

# Row of the symmetric cases at y 0 and of the second pair at y 3.0, in um
SYMMETRIC_ROW  = (("MNDL", -3.0), ("MNUA", -1.5), ("MNX", 0.0), ("MNUB", 1.5), ("MNDR", 3.0))
SECOND_ROW_Y   = 3.0

# Shift of MNX from the centre, in um, per case
SHIFTS = {
    "shift_under":  0.005,
    "shift_limit":  0.010,
    "shift_past":   0.015,
}


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top))


def device_cells(layout):
    """NMOS, UNEVEN and POLY_ONLY, each drawn about its origin."""
    # NMOS: one gate of 0.20 x 1.00 at the origin
    nmos = layout.create_cell("NMOS")
    box(layout, nmos, ACTIV, -0.40, -0.50, 0.40, 0.50)
    box(layout, nmos, GATPOLY, -0.10, -0.68, 0.10, 0.68)

    # UNEVEN: gates of 0.20 and 0.40 by 1.00 centred at x -0.5 and 0.4,
    # their poly in a child cell and joined by a bar beyond the Activ
    uneven = layout.create_cell("UNEVEN")
    fingers = layout.create_cell("UNEVEN_POLY")
    box(layout, uneven, ACTIV, -0.80, -0.50, 0.80, 0.50)
    box(layout, fingers, GATPOLY, -0.60, -0.68, -0.40, 0.68)
    box(layout, fingers, GATPOLY, 0.20, -0.68, 0.60, 0.68)
    box(layout, fingers, GATPOLY, -0.60, 0.68, 0.60, 0.98)
    uneven.insert(pya.CellInstArray(fingers.cell_index(), pya.Trans()))

    # POLY_ONLY: a gate stripe with no Activ under it
    poly_only = layout.create_cell("POLY_ONLY")
    box(layout, poly_only, GATPOLY, -0.10, -0.68, 0.10, 0.68)
    return {"NMOS": nmos, "UNEVEN": uneven, "POLY_ONLY": poly_only}


def place(top, device, name, x, y=0.0, rotation=0):
    trans = pya.DCplxTrans(1.0, rotation, False, x, y)
    instance = top.insert(pya.DCellInstArray(device.cell_index(), trans))
    if name is not None:
        instance.set_property(DEVICE_KEY, name)


def row(top, device, entries, y=0.0):
    for name, x in entries:
        place(top, device, name, x, y)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def draw_cases(layout):
    devices = device_cells(layout)
    nmos = devices["NMOS"]

    # MNX between its halves MNUA and MNUB, dummies at both ends
    row(layout.create_cell("symmetric"), nmos, SYMMETRIC_ROW)

    # MNX moved right
    for case, shift in SHIFTS.items():
        row(layout.create_cell(case), nmos,
            [(name, x + shift if name == "MNX" else x) for name, x in SYMMETRIC_ROW])

    # No MNDR
    row(layout.create_cell("missing_dummy"), nmos,
        [(name, x) for name, x in SYMMETRIC_ROW if name != "MNDR"])

    # Spare device MNE beyond MNDR
    row(layout.create_cell("dummy_inside"), nmos, SYMMETRIC_ROW + (("MNE", 4.5),))

    # MNX tagged on a cell without Activ
    no_gate = layout.create_cell("no_gate")
    row(no_gate, nmos, [(name, x) for name, x in SYMMETRIC_ROW if name != "MNX"])
    place(no_gate, devices["POLY_ONLY"], "MNX", 0.0)

    # Two rows: nmos_unit off by 0.005 um, pmos_unit by 0.015 um
    two_pairs = layout.create_cell("two_pairs")
    for prefix, shift, y in (("MN", 0.005, 0.0), ("MP", 0.015, SECOND_ROW_Y)):
        row(two_pairs, nmos,
            [(prefix + name[2:], x + shift if name == "MNX" else x) for name, x in SYMMETRIC_ROW], y)

    # Unequal gates, an UNEVEN turned half round, an untagged instance
    weighted = layout.create_cell("weighted")
    row(weighted, nmos, (("MDL", -4.0), ("MBL", -2.5), ("MA", 0.0), ("MDR", 5.0)))
    place(weighted, devices["UNEVEN"], "MBR", 3.0, rotation=180)
    place(weighted, nmos, None, 7.0)


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

if "out" in globals():
    layout = pya.Layout()
    layout.dbu = DBU
    draw_cases(layout)
    layout.write(out)
