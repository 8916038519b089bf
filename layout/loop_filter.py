# ==============================================================================
# loop_filter.py  Passive loop filter and pin gate layout
# ==============================================================================

import os
import re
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
STACK_REACH    = 0.35
STACK_DROP     = 0.20
STACK_CLEAR    = 0.80
STRAP_WIDTH    = 1.64
RISER_CLEAR    = 1.64
UNIT_GAP       = 2.00
BAR_WIDTH      = 1.00

# The TopMetal1 plate of a cmim can reach 0.06 um past its MIM, so the buses
# keep 1.20 um from the Metal5 plates to stay 1.64 um (TM1.b) from every plate.
BUS_CLEAR      = 1.20

CELL_NAME      = "loop_filter"

# Rows and routing channels, top to bottom
STACK = ("gate_p", "aux_p", "strip_p", "strip_n", "aux_n", "gate_n")

# Pin gate rows, left to right
AUXILIARY = {
    "aux_p": (rows.TAP, "MPU", "MPG", "MPI", rows.TAP),
    "aux_n": (rows.TAP, "MNG1", "MNG2", "MNI", rows.TAP),
}

# Tap kind, strip and gate channels
ROWS = {
    "aux_p": ("ntap1", "strip_p", "gate_p"),
    "aux_n": ("ptap1", "strip_n", "gate_n"),
}

# Channels counted from the top
FROM_TOP       = ("strip_p", "gate_n")

# Passives and the channel of the filt end and the tie. C2 is placed next
# to the resistor, so that the filt bus under the block and the zr bus over
# it never pass a plate of the other net.
RESISTOR       = "R1"
NEAR_GROUP     = "C2"
FAR_GROUP      = "C1"
GROUND         = rows.TAP_NETS["ptap1"]
END_CHANNEL    = "strip_n"

# Port labels
PORTS = {
    "reset": "gate_n",
    "filt":  "strip_n",
    "vctrl": "strip_n",
    "vdd":   "strip_p",
    "vss":   "strip_n",
}


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

def group_units(nets, prefix):
    """Units of one capacitor group (C1A, C1B, ...) in order of their suffix."""
    found = [name for name in nets if re.fullmatch(prefix + "[A-Z]+", name)]
    return sorted(found, key=lambda name: (len(name), name))


def check_passives(sizes, nets):
    """The filt and zero nets, and the capacitor units from the resistor outwards."""
    if RESISTOR not in nets or RESISTOR not in sizes:
        raise ValueError(f"{CELL_NAME}: the resistor {RESISTOR} lacks a size or a netlist line")
    if sizes[RESISTOR]["model"] != "rppd" or len(nets[RESISTOR]) != 3:
        raise ValueError(f"{CELL_NAME}: {RESISTOR} is not a three-terminal rppd")
    first, second, body = nets[RESISTOR]
    if body != GROUND:
        raise ValueError(f"{CELL_NAME}: the body of {RESISTOR} is on {body}, not on {GROUND}")

    tops = {}
    units = []
    for group in (NEAR_GROUP, FAR_GROUP):
        names = group_units(nets, group)
        if not names:
            raise ValueError(f"{CELL_NAME}: the netlist has no {group} capacitor units")
        for name in names:
            if name not in sizes or sizes[name]["model"] != "cap_cmim":
                raise ValueError(f"{CELL_NAME}: {name} lacks a cap_cmim size")
            if len(nets[name]) != 2 or nets[name][1] != GROUND:
                raise ValueError(f"{CELL_NAME}: the bottom plate of {name} is not on {GROUND}")
        found = {nets[name][0] for name in names}
        if len(found) != 1:
            raise ValueError(f"{CELL_NAME}: the {group} units have top plates on {', '.join(sorted(found))}")
        tops[group] = found.pop()
        units.extend(names)

    filt, zero = tops[NEAR_GROUP], tops[FAR_GROUP]
    if filt == zero or {filt, zero} != {first, second}:
        raise ValueError(f"{CELL_NAME}: {RESISTOR} must join the {NEAR_GROUP} top plate to the {FAR_GROUP} one")
    if filt not in PORTS or zero in PORTS:
        raise ValueError(f"{CELL_NAME}: {NEAR_GROUP} must sit on a port and {FAR_GROUP} on an internal net")
    return filt, zero, units


def draw_resistor(cell, resistor, place):
    """R1 above the filt track, its end stacks and the substrate tie along the body."""
    probe = common.outline(resistor)
    heads = sorted(probe.boxes("Metal1"), key=lambda box: box.bottom)
    near, far = heads[0], heads[-1]
    left = place["resistor_left"]
    filt_y = place["filt_y"]
    bottom = common.snap(filt_y + STACK_DROP - near.center().y)
    instance = cell.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DVector(left, bottom))))
    instance.set_property(rows.DEVICE_KEY, RESISTOR)

    # Stacks to TopMetal1 at both ends
    x = left + near.center().x
    zero_y = common.snap(bottom + far.center().y + STACK_DROP)
    common.via_stack(cell, "Metal1", "TopMetal1", x, filt_y)
    common.via_stack(cell, "Metal1", "TopMetal1", x, zero_y)

    # Substrate tie along the body
    tie = common.tap(cell, "ptap1", place["tie_left"], bottom, TIE_WIDTH, place["length"])
    strip = rows.bounding(tie.boxes("Metal1"))
    tie_x, tie_y = strip.center().x, place["tie_y"]
    reach = common.VIA_REACH
    common.box(cell, "Metal1", tie_x - rows.STUB_WIDTH / 2, min(strip.bottom, tie_y - reach),
               tie_x + rows.STUB_WIDTH / 2, max(strip.top, tie_y + reach))
    common.via(cell, "Via1", tie_x, tie_y, lower="y", upper="x")
    return {"x": x, "filt_y": filt_y, "zero_y": zero_y, "tie_x": tie_x, "tie": strip}


def place_units(layout, sizes, units, left, bottom):
    """Capacitor units left to right with their Metal5 plates bottom-aligned at y = bottom."""
    placed = []
    for name in units:
        size = sizes[name]
        child = common.pcell(layout, "cmim", {"w": common.micron(size["w"]), "l": common.micron(size["l"])})
        plate = rows.bounding(common.outline(child).boxes("Metal5"))
        origin = pya.DVector(common.snap(left - plate.left), common.snap(bottom - plate.bottom))
        placed.append((name, child, origin))
        left = origin.x + size["w"] + UNIT_GAP + plate.left
    return placed


def draw_capacitors(cell, placed, nets, ends, filt):
    """Units, their Metal5 joins and vss bar, and the TopMetal1 buses of both nets."""
    units = []
    for name, child, origin in placed:
        unit = common.place(cell, child, pya.DTrans(origin))
        unit.instance.set_property(rows.DEVICE_KEY, name)
        units.append((name, rows.bounding(unit.boxes("Metal5")), rows.bounding(unit.boxes("TopMetal1"))))

    # Bottom plates joined across each gap
    for (_, first, _), (_, second, _) in zip(units, units[1:]):
        common.box(cell, "Metal5", first.right, max(first.bottom, second.bottom), second.left,
                   min(first.top, second.top))

    # Bottom plates to the tie, clear of both end stacks
    plate, tie = units[0][1], ends["tie"]
    low = max(plate.bottom, tie.bottom, ends["filt_y"] + STACK_CLEAR) + BAR_WIDTH / 2
    high = min(plate.top, tie.top, ends["zero_y"] - STACK_CLEAR) - BAR_WIDTH / 2
    if low > high:
        raise ValueError(f"{CELL_NAME}: no room for the vss bar between the tie and the first capacitor")
    bar_y = common.snap((low + high) / 2)
    common.via_stack(cell, "Metal1", "Metal5", ends["tie_x"], bar_y)
    common.wire(cell, "Metal5", [(ends["tie_x"], bar_y), (plate.left, bar_y)], width=BAR_WIDTH)

    # filt bus under the block, zr bus over it
    half = STRAP_WIDTH / 2
    x = ends["x"]
    filt_y = ends["filt_y"]
    bus_y = common.snap(max(plate.top for _, plate, _ in units) + BUS_CLEAR + half)
    near = [top for name, _, top in units if nets[name][0] == filt]
    far = [top for name, _, top in units if nets[name][0] != filt]
    common.wire(cell, "TopMetal1", [(x, filt_y), (near[-1].center().x, filt_y)], width=STRAP_WIDTH)
    common.wire(cell, "TopMetal1", [(x, ends["zero_y"]), (x, bus_y), (far[-1].center().x, bus_y)],
                width=STRAP_WIDTH)
    for top in near:
        common.wire(cell, "TopMetal1", [(top.center().x, filt_y), (top.center().x, top.bottom + half)],
                    width=STRAP_WIDTH)
    for top in far:
        common.wire(cell, "TopMetal1", [(top.center().x, bus_y), (top.center().x, top.top - half)],
                    width=STRAP_WIDTH)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(layout, sizes, nets):
    cell = layout.create_cell(CELL_NAME)
    plan = rows.Floorplan(CELL_NAME, STACK, {}, AUXILIARY, ROWS, FROM_TOP)
    filt, zero, units = check_passives(sizes, nets)

    # Rows in x
    plan.place(layout, sizes, nets)
    every = plan.every_part()
    placed = {part.name for part in every} | {RESISTOR} | set(units)
    missing = sorted(name for name in nets if name not in placed)
    if missing:
        raise ValueError(f"{CELL_NAME}: no row places {', '.join(missing)}")
    core_left  = min(part.x for part in every)
    core_right = max(part.x + part.width for part in every)

    # Resistor column beside the core
    size = sizes[RESISTOR]
    resistor = common.pcell(layout, "rppd", {"w": common.micron(size["w"]), "l": common.micron(size["l"]),
                                              "b": str(size["b"])})
    near = min(common.outline(resistor).boxes("Metal1"), key=lambda box: box.bottom)
    tie_left = common.snap(core_right + EDGE_MARGIN + RESISTOR_GAP)
    resistor_left = common.snap(tie_left + TIE_WIDTH + TIE_GAP)
    resistor_x = resistor_left + near.center().x

    # Pins of the filt end and the tie
    pins = plan.pins()
    pins.append(rows.Pin(filt, END_CHANNEL, resistor_x, "passive", reach=STACK_REACH))
    pins.append(rows.Pin(GROUND, END_CHANNEL, tie_left + TIE_WIDTH / 2, "passive"))

    # Jumpers, tracks and levels
    plan.route(pins, core_left, core_right)

    # Rows and their routing
    plan.draw(cell, pins)

    # Resistor and tie
    ends = draw_resistor(cell, resistor, {"resistor_left": resistor_left, "tie_left": tie_left,
                                          "length": size["l"],
                                          "filt_y": plan.track_y(END_CHANNEL, filt),
                                          "tie_y": plan.track_y(END_CHANNEL, GROUND)})

    # Capacitor block beyond the resistor, above the filt bus
    block_left = common.snap(resistor_x + STRAP_WIDTH / 2 + RISER_CLEAR)
    block_bottom = common.snap(ends["filt_y"] + STRAP_WIDTH / 2 + BUS_CLEAR)
    draw_capacitors(cell, place_units(layout, sizes, units, block_left, block_bottom), nets, ends, filt)

    # Ports on their tracks
    plan.finish(cell, PORTS)
    return cell


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    layout = common.new_layout()
    netlist = os.path.join(os.path.dirname(sizes), "xschem", CELL_NAME, f"{CELL_NAME}.spice")
    cell = build(layout, common.read_sizes(sizes, CELL_NAME), rows.read_netlist(netlist))
    common.write(layout, cell, out)
