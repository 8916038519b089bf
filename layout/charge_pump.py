# ==============================================================================
# charge_pump.py  Replica-biased charge pump layout
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import common
import rows

# Floorplan in um
EDGE_MARGIN    = 0.50
RESISTOR_GAP   = 1.00
TIE_WIDTH      = 0.50
TIE_GAP        = 0.60
STACK_GAP      = 1.00
STACK_REACH    = 0.35
STACK_DROP     = 0.20
PLATE_GAP      = 1.00
PLATE_MARGIN   = 0.60
STRAP_HALF     = 0.82
METAL5_SPACE   = 0.21

CELL_NAME      = "charge_pump"

# Rows and routing channels, top to bottom
STACK = ("gate_p", "aux_p", "strip_p", "source_p", "mirror_p", "drain",
         "mirror_n", "source_n", "strip_n", "aux_n", "gate_n")

# Mirror rows, as ROWS in noatun/pump.py
MIRRORS = {
    "mirror_p": ("MPDL", "MP2A", "MP1A", "MPUA", "MPX", "MPUB", "MP1B", "MP2B", "MPDR"),
    "mirror_n": ("MNDL", "MN2A", "MN1A", "MNUA", "MNX", "MNUB", "MN1B", "MN2B", "MNDR"),
}

# Other rows, left to right
AUXILIARY = {
    "aux_p": (rows.TAP, "MPSR", "MPR", "MPB", rows.TAP, "MPO0", "MPP0", "MPN0", "MPE0", "MPO1", "MPP1", "MPN1",
              "MPE1", "MPVA", "MPVB", "MPVC", "MPWA", "MPWB", rows.TAP, "MPH2", "MPH1", "MPHU", "MPS2",
              "MPS1", "MPSU", "MPSX", rows.TAP, "MPT", "MPIA", "MPIB", rows.TAP, "MPOA", "MPLA", "MPLB",
              "MPOB", "MPF", rows.TAP),
    "aux_n": (rows.TAP, "MNB", rows.TAP, "MNO0", "MNP0", "MNN0", "MNE0", "MNO1", "MNP1", "MNN1", "MNE1",
              "MNVA", "MNVB", "MNVC", "MNWA", "MNWB", rows.TAP, "MNH2", "MNH1", "MNHU", "MNS2", "MNS1",
              "MNSU", "MNSX", rows.TAP, "MNT", rows.TAP, "MNIA", "MNIB", "MNLA", "MNOA", "MNLC", "MNOC",
              "MNFT", "MNF", rows.TAP, "MNFB", rows.TAP),
}
ANCHORS        = {"aux_p": "MPSX", "aux_n": "MNSX"}

# Input pairs stacked
ALIGNED        = ("MPIA", "MNIA")

# Pair nets take the first tracks and put their jumpers on these devices,
# so that both devices of a pair reach one track the same way
PAIR_JUMPERS   = {"rep": "MNIA", "out": "MNIB", "da": "MPLA", "db": "MPLB", "pa": "MNLA", "dc": "MNLC"}

# Tap kind, strip and gate channels
ROWS = {
    "aux_p":    ("ntap1", "strip_p",  "gate_p"),
    "mirror_p": ("ntap1", "source_p", "source_p"),
    "mirror_n": ("ptap1", "source_n", "source_n"),
    "aux_n":    ("ptap1", "strip_n",  "gate_n"),
}

# Mirror drains on their own channel
DRAINS         = {"out": "drain", "rep": "drain"}

# Fixed track order, bottom to top: PMOS drains reach past out, NMOS drains past rep
TRACK_ORDER    = {"drain": ("rep", "out")}

# Channels counted from the top
FROM_TOP       = ("strip_p", "source_n", "gate_n")

# Passive channels and port labels
TIE_CHANNEL    = "source_n"
PLATE_CHANNEL  = "strip_p"
PORTS = {
    "up":    "gate_p",
    "dn":    "gate_p",
    "pump0": "gate_p",
    "pump1": "gate_p",
    "iref":  "source_p",
    "out":   "drain",
    "vdd":   "strip_p",
    "vss":   "strip_n",
}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def align(plan):
    """Shift the rest of one auxiliary row right so that the ALIGNED devices share a centre."""
    found = {}
    for row in AUXILIARY:
        for index, part in enumerate(plan.parts[row]):
            if part.name in ALIGNED:
                found[part.name] = (row, index, part.x + part.width / 2)
    (first_row, first_index, first_x), (second_row, second_index, second_x) = (found[name] for name in ALIGNED)
    row, index, shift = (first_row, first_index, second_x - first_x) if first_x < second_x \
        else (second_row, second_index, first_x - second_x)
    for part in plan.parts[row][index:]:
        part.x = common.snap(part.x + shift)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(layout, sizes, nets):
    cell = layout.create_cell(CELL_NAME)
    plan = rows.Floorplan(CELL_NAME, STACK, MIRRORS, AUXILIARY, ROWS, FROM_TOP, anchors=ANCHORS, drains=DRAINS,
                          track_order=TRACK_ORDER, pair_jumpers=PAIR_JUMPERS)

    # Rows in x
    plan.place(layout, sizes, nets)
    align(plan)
    every = plan.every_part()
    placed = {part.name for part in every}
    missing = sorted(name for name, terminals in nets.items() if len(terminals) == 4 and name not in placed)
    if missing:
        raise ValueError(f"{CELL_NAME}: no row places {', '.join(missing)}")
    core_right = max(part.x + part.width for part in every) + EDGE_MARGIN

    # Passives beside the core
    size = sizes["RZ"]
    resistor = common.pcell(layout, "rppd", {"w": common.micron(size["w"]), "l": common.micron(size["l"]),
                                              "b": str(size["b"])})
    tie_left = common.snap(core_right + RESISTOR_GAP)
    resistor_left = tie_left + TIE_WIDTH + TIE_GAP
    stack_x = common.snap(resistor_left + size["w"] + STACK_GAP + STACK_REACH)
    place = {"resistor": resistor, "length": size["l"], "tie_left": tie_left, "resistor_left": resistor_left,
             "stack_x": stack_x, "plate_left": stack_x + STACK_REACH + PLATE_GAP + PLATE_MARGIN}

    # Pins, tie and top plate
    pins = plan.pins()
    resistor_nets = nets["RZ"]
    capacitor_nets = nets["CM"]
    pins.append(rows.Pin(resistor_nets[2], TIE_CHANNEL, tie_left + TIE_WIDTH / 2, "passive"))
    pins.append(rows.Pin(capacitor_nets[0], PLATE_CHANNEL, stack_x, "passive", reach=STACK_REACH))

    # Jumpers, tracks and levels
    plan.route(pins)

    # Rows and their routing
    plan.draw(cell, pins)

    # Passives
    jumper_x, channels = plan.jumpers[resistor_nets[1]]
    place.update(resistor_y=plan.track_y(channels[0], resistor_nets[1]), jumper_x=jumper_x,
                 tie_y=plan.track_y(TIE_CHANNEL, resistor_nets[2]),
                 plate_y=plan.track_y(PLATE_CHANNEL, capacitor_nets[0]))
    draw_passives(cell, sizes["CM"], place)

    # Ports on their tracks
    plan.finish(cell, PORTS)
    return cell


def draw_passives(cell, capacitor_size, place):
    """RZ with its substrate tie, and CM reached by via stacks."""
    layout = cell.layout()
    resistor = place["resistor"]
    probe = common.outline(resistor)
    heads = sorted(probe.boxes("Metal1"), key=lambda box: box.bottom)
    near, far = heads[0], heads[-1]

    # RZ on Metal4 from the top of the rep jumper, which keeps the gate
    # tracks of the input pairs free of the resistor's wire
    left = place["resistor_left"]
    resistor_y = place["resistor_y"]
    bottom = common.snap(resistor_y - STACK_DROP - far.center().y)
    cell.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DVector(left, bottom))))
    far_x = left + far.center().x
    common.via_stack(cell, "Metal1", "Metal4", far_x, resistor_y)
    common.via(cell, "Via3", place["jumper_x"], resistor_y, lower="y", upper="x")
    common.wire(cell, "Metal4", [(place["jumper_x"], resistor_y), (far_x, resistor_y)])

    # Substrate tie along the body
    tie = common.tap(cell, "ptap1", place["tie_left"], bottom, TIE_WIDTH, place["length"])
    strip = rows.bounding(tie.boxes("Metal1"))
    x, y = strip.center().x, place["tie_y"]
    reach = common.VIA_REACH
    common.box(cell, "Metal1", x - rows.STUB_WIDTH / 2, min(strip.bottom, y - reach),
               x + rows.STUB_WIDTH / 2, max(strip.top, y + reach))
    common.via(cell, "Via1", x, y, lower="y", upper="x")

    # Bottom plate from the near head
    zm_x = left + near.center().x
    zm_y = common.snap(bottom + near.center().y - STACK_DROP)
    zm_stack = common.via_stack(cell, "Metal1", "Metal5", zm_x, zm_y)
    pad = rows.bounding(zm_stack.boxes("Metal5"))
    if abs(place["plate_y"] - zm_y) < pad.height() + METAL5_SPACE:
        raise ValueError(f"{CELL_NAME}: the plate stack and the RZ stack overlap on Metal5")
    capacitor = common.pcell(layout, "cmim", {"w": common.micron(capacitor_size["w"]),
                                              "l": common.micron(capacitor_size["l"])})
    plate_bottom = pad.bottom + PLATE_MARGIN
    placed = common.place(cell, capacitor, pya.DTrans(pya.DVector(place["plate_left"], plate_bottom)))
    common.box(cell, "Metal5", pad.left, pad.bottom, place["plate_left"], pad.top)

    # Top plate strap
    stack_x, plate_y = place["stack_x"], place["plate_y"]
    common.via_stack(cell, "Metal2", "TopMetal1", stack_x, plate_y)
    top = rows.bounding(placed.boxes("TopMetal1"))
    strap_y = min(max(plate_y, top.bottom + STRAP_HALF), top.top - STRAP_HALF)
    common.box(cell, "TopMetal1", stack_x - STRAP_HALF, min(plate_y, strap_y) - STRAP_HALF,
               stack_x + STRAP_HALF, max(plate_y, strap_y) + STRAP_HALF)
    common.box(cell, "TopMetal1", stack_x, strap_y - STRAP_HALF, top.left + STRAP_HALF, strap_y + STRAP_HALF)


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    layout = common.new_layout()
    netlist = os.path.join(os.path.dirname(sizes), "xschem", CELL_NAME, f"{CELL_NAME}.spice")
    cell = build(layout, common.read_sizes(sizes, CELL_NAME), rows.read_netlist(netlist))
    common.write(layout, cell, out)
