# ==============================================================================
# nand2.py  Symmetric two-input NAND layout
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import common

# Floorplan in um
METAL_SPACE    = 0.18
NWELL_SPACE    = 0.31
NWELL_MARGIN   = 0.24
SELECT_GAP     = 0.48
PTAP_GAP       = 0.30
NTAP_HEIGHT    = 0.60
RAIL_WIDTH     = 0.26
LINE_WIDTH     = 0.16

# Columns left to right, each with its NMOS and the PMOS that shares its poly
NMOS_COLUMNS   = ("MN2", "MN1", "MN3", "MN4")
PMOS_UPPER     = ("MP1", "MP2")
PMOS_LOWER     = ("MP3", "MP4")

HALF_TURN      = pya.DTrans(2, False, 0, 0)

# Offsets from the centre of the cell last drawn, for the cells that place it
GEOMETRY       = {}


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def build(layout, sizes):
    """The nand2 cell, drawn about its centre so that a half turn maps a onto b."""
    common.check_sizes("nand2", sizes, (NMOS_COLUMNS, PMOS_UPPER + PMOS_LOWER))
    cell = layout.create_cell("nand2")

    # NMOS row, centred on y = 0, columns b a b a
    first = common.outline(common.mos_cell(layout, sizes["MN1"]))
    strips = first.terminals()
    pitch = strips[1].left - strips[0].left
    gate_offset = first.gates()[0].center().x
    gates = [(column - 1.5) * pitch for column in range(4)]
    nmos = [common.mos(cell, sizes[name], x - gate_offset, -sizes[name]["w"] / 2)
            for name, x in zip(NMOS_COLUMNS, gates)]
    nmos_top = max(device.activ().top for device in nmos)
    nmos_right = max(device.activ().right for device in nmos)

    # Vertical plan of the upper half
    plan = {"gates": gates, "nmos_top": nmos_top, "strip_x": nmos[-1].terminals()[-1].center().x}
    plan["contact_y"] = common.snap(nmos_top + METAL_SPACE + common.VIA_REACH)
    plan["pmos_bottom"] = common.snap(max(plan["contact_y"] + common.VIA_REACH + METAL_SPACE,
                                          nmos_top + NWELL_SPACE + common.NWELL_ENCLOSE))
    plan["pmos_top"] = plan["pmos_bottom"] + max(sizes[name]["w"] for name in PMOS_UPPER + PMOS_LOWER)
    plan["ntap_bottom"] = common.snap(plan["pmos_top"] + SELECT_GAP)
    plan["rail_y"] = plan["ntap_bottom"] + NTAP_HEIGHT / 2
    plan["ptap_left"] = common.snap(nmos_right + PTAP_GAP)
    plan["supply_x"] = plan["ptap_left"] + common.PTAP_WIDTH / 2
    plan["half_width"] = common.snap(plan["ptap_left"] + common.PTAP_WIDTH + NWELL_MARGIN)

    # The a side pad sits off its column to clear the output line at x = 0
    plan["pad_shift"] = common.snap(max(0.0, common.VIA_ACROSS + METAL_SPACE + LINE_WIDTH / 2 - pitch / 2))

    for trans, names in ((pya.DTrans(), PMOS_UPPER), (HALF_TURN, PMOS_LOWER)):
        draw_half(cell, sizes, names, trans, plan)

    # Output line through the centre of all three rows
    common.box(cell, "Metal1", -LINE_WIDTH / 2, -plan["pmos_bottom"], LINE_WIDTH / 2, plan["pmos_bottom"])

    # Series nodes n1 and n2 widened to the minimum Metal1 area
    for strip in (nmos[0].terminals()[1], nmos[-1].terminals()[0]):
        half = common.snap(max(strip.width(), common.METAL_AREA["Metal1"] / strip.height() + common.GRID) / 2)
        common.box(cell, "Metal1", strip.center().x - half, strip.bottom, strip.center().x + half, strip.top)

    # vss line joining both ends of the NMOS row
    strip_x = plan["strip_x"]
    common.wire(cell, "Metal2", [(-strip_x, 0), (strip_x, 0)])
    for x in (-strip_x, strip_x):
        common.via(cell, "Via1", x, 0, lower="y", upper="x")

    # Ports
    pad_x = gates[1] - plan["pad_shift"]
    common.label(cell, "Metal2", "a", pad_x, plan["contact_y"])
    common.label(cell, "Metal2", "b", -pad_x, -plan["contact_y"])
    common.label(cell, "Metal1", "y", 0, 0)
    common.label(cell, "Metal1", "vdd", 0, plan["rail_y"])
    common.label(cell, "Metal2", "vss", strip_x / 2, 0)

    bounds = cell.dbbox()
    cell.transform(pya.DTrans(pya.DVector(-bounds.left, -bounds.bottom)))
    GEOMETRY.update(centre=pya.DPoint(-bounds.left, -bounds.bottom),
                    output_y=(plan["pmos_bottom"] + plan["pmos_top"]) / 2,
                    supply_x=plan["supply_x"], ground_x=strip_x, rail_y=plan["rail_y"])
    return cell


def draw_half(cell, sizes, names, trans, plan):
    """PMOS pair, gate strap, ntap and rail above the NMOS row; the half turn draws the other."""
    layout = cell.layout()
    gates, nmos_top, pmos_bottom = plan["gates"], plan["nmos_top"], plan["pmos_bottom"]
    contact_y, rail_y, half_width = plan["contact_y"], plan["rail_y"], plan["half_width"]
    supply_x = plan["supply_x"]
    gate_offset = common.outline(common.mos_cell(layout, sizes[names[0]])).gates()[0].center().x
    length = sizes[names[0]]["l"]
    pad_length = common.snap(common.METAL_AREA["Metal1"] / (2 * common.VIA_REACH) - common.VIA_ACROSS + common.GRID)

    # PMOS on the two middle columns
    places = [(sizes[name], x - gate_offset) for name, x in zip(names, gates[1:3])]
    for size, x in places:
        common.mos(cell, size, x, pmos_bottom, trans)
    for x in gates[1:3]:
        common.box(cell, "GatPoly", x - length / 2, nmos_top, x + length / 2, pmos_bottom, trans)

    # Supply strips up to the rail
    for (size, x), strip in zip(places, (0, -1)):
        local = common.outline(common.mos_cell(layout, size), pya.DTrans(pya.DVector(x, pmos_bottom)))
        box = local.terminals()[strip]
        common.box(cell, "Metal1", box.left, box.bottom, box.right, rail_y, trans)

    # Gate strap on the second and fourth columns
    left = gates[1] - plan["pad_shift"]
    right = gates[3]
    common.box(cell, "GatPoly", right - length / 2, nmos_top, right + length / 2, contact_y, trans)
    for x, outward in ((left, -1), (right, 1)):
        common.poly_contact(cell, x, contact_y, axis="y", trans=trans)
        common.via(cell, "Via1", x, contact_y, lower="y", upper="x", trans=trans)
        common.box(cell, "Metal1", x, contact_y - common.VIA_REACH, x + outward * pad_length,
                   contact_y + common.VIA_REACH, trans)
    common.wire(cell, "Metal2", [(left, contact_y), (right, contact_y)], trans=trans)

    # NWell tie and vdd rail
    common.tap(cell, "ntap1", -half_width + NWELL_MARGIN, plan["ntap_bottom"],
               2 * (half_width - NWELL_MARGIN), NTAP_HEIGHT, trans)
    common.box(cell, "Metal1", -half_width, rail_y - RAIL_WIDTH / 2, half_width, rail_y + RAIL_WIDTH / 2, trans)
    common.box(cell, "NWell", -half_width, pmos_bottom - common.NWELL_ENCLOSE, half_width,
               plan["ntap_bottom"] + NTAP_HEIGHT + NWELL_MARGIN, trans)

    # Substrate tie at the row end, joined to the end strip
    tie_height = max(2 * nmos_top, common.PTAP_MINIMUM)
    common.tap(cell, "ptap1", plan["ptap_left"], -tie_height / 2, common.PTAP_WIDTH, tie_height, trans)
    common.box(cell, "Metal1", plan["strip_x"], -LINE_WIDTH / 2, supply_x, LINE_WIDTH / 2, trans)

    # vdd line over the tie, from rail to rail
    common.wire(cell, "Metal2", [(supply_x, -rail_y), (supply_x, rail_y)], trans=trans)
    for y in (-rail_y, rail_y):
        common.via(cell, "Via1", supply_x, y, lower="x", upper="y", trans=trans)


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    layout = common.new_layout()
    cell = build(layout, common.read_sizes(sizes, "nand2"))
    common.write(layout, cell, out)
