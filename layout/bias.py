# ==============================================================================
# bias.py  Reference, start-up and preset bias layout
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import common
import rows

# Floorplan in um
WELL_GAP       = 1.00
BLOCK_GAP      = 1.00
STRIPE_PITCH   = 0.90
STRIPE_LIFT    = 0.80
TIE_WIDTH      = 0.50
TIE_GAP        = 0.60

CELL_NAME      = "bias"

# Rows and routing channels, top to bottom
STACK = ("gate_p", "aux_p", "strip_p", "channel_p", "mirror_p", "well", "mirror_y", "channel_y",
         "channel_x", "mirror_x", "strip_n", "aux_n", "gate_n")

# Mirror rows, as ROWS in noatun/bias.py
MIRRORS = {
    "mirror_p": ("MPDL", "MPYA", "MPCA", "MPQA", "MPD", "MPQB", "MPCB", "MPYB", "MPDR"),
    "mirror_y": ("MNYL", "MNRA", "MNY", "MNRB", "MNYR"),
    "mirror_x": ("MNXL", "MNVA", "MNOA", "MN1", "MNOB", "MNVB", "MNXR"),
}

# Other rows, left to right
AUXILIARY = {
    "aux_p": (rows.TAP, "MPCS", "MPTI", "MPSU", "MPST", "MPSC", rows.TAP, "MPCF", rows.TAP, "MPRI", "MPPS",
              rows.TAP),
    "aux_n": (rows.TAP, "MNCS", "MNTI", "MNSD", rows.TAP, "MNVC", "MNOC", "MN1C", "MNRC", "MNCB", rows.TAP,
              "MNRI", "MNPS", rows.TAP),
}

# Tap kind, strip and gate channels
ROWS = {
    "aux_p":    ("ntap1", "strip_p",   "gate_p"),
    "mirror_p": ("ntap1", "channel_p", "channel_p"),
    "mirror_y": ("ptap1", "channel_y", "channel_y"),
    "mirror_x": ("ptap1", "channel_x", "channel_x"),
    "aux_n":    ("ptap1", "strip_n",   "gate_n"),
}

# Channels counted from the top
FROM_TOP       = ("strip_p", "channel_y", "gate_n")

# Levels without tracks
SPACERS        = {"well": WELL_GAP}

# Resistor stripes, left to right
STRIPES = ("RX1", "RX2", "RX3", "RX4", "RX5", "RX6", "RX7", "RX8", rows.TAP,
           "RF1", "RF2", "RF3", "RF4", "RPT1", "RPT2", "RPB1", "RPB2")
STRIPE_CHANNEL = "gate_n"

# Port labels
PORTS = {
    "reset":  "gate_n",
    "iref":   "strip_n",
    "ivco":   "strip_n",
    "preset": "gate_n",
    "vdd":    "strip_p",
    "vss":    "strip_n",
}


# ------------------------------------------------------------------------------
# Resistor block
# ------------------------------------------------------------------------------

class Stripe:
    """One rppd segment of the block, with the nets at its two ends."""

    def __init__(self, name, child, length, bottom, top):
        self.name   = name
        self.child  = child
        self.probe  = common.outline(child)
        self.length = length
        self.bottom = bottom
        self.top    = top
        self.x      = 0.0

    def head(self, end):
        """Metal1 pad of the bottom or top end."""
        heads = sorted(self.probe.boxes("Metal1"), key=lambda box: box.bottom)
        return heads[0] if end == "bottom" else heads[-1]


def stripe_ends(nets):
    """{stripe: (bottom net, top net)}. A chain starts at the bottom and each
    neighbour that shares a net puts it at the same end, so the segments fold."""
    ends, previous = {}, None
    for name in STRIPES:
        if name == rows.TAP:
            previous = None
            continue
        first, second = nets[name][:2]
        bottom, top = ends.get(previous, (None, None))
        if bottom in (first, second):
            ends[name] = (bottom, second if bottom == first else first)
        elif top in (first, second):
            ends[name] = (second if top == first else first, top)
        else:
            ends[name] = (first, second)
        previous = name
    return ends


def resistor_block(layout, sizes, nets, left):
    """Stripes and the tie from x = left, the joins of neighbours, and the
    pins of the outer ends."""
    missing = [name for name in STRIPES if name != rows.TAP and (name not in sizes or name not in nets)]
    if missing:
        raise ValueError(f"{CELL_NAME}: resistors {', '.join(missing)} lack a size or a netlist line")
    ends = stripe_ends(nets)
    stripes, tie_x, x = [], None, left
    for name in STRIPES:
        if name == rows.TAP:
            tie_x = common.snap(stripes[-1].x + sizes[stripes[-1].name]["w"] + TIE_GAP)
            x = common.snap(tie_x + TIE_WIDTH + TIE_GAP)
            continue
        size = sizes[name]
        if nets[name][2] != rows.TAP_NETS["ptap1"]:
            raise ValueError(f"{CELL_NAME}: the body of {name} is not on {rows.TAP_NETS['ptap1']}")
        child = common.pcell(layout, "rppd", {"w": common.micron(size["w"]), "l": common.micron(size["l"]),
                                              "b": str(size["b"])})
        stripe = Stripe(name, child, size["l"], *ends[name])
        stripe.x = x
        stripes.append(stripe)
        x = common.snap(x + STRIPE_PITCH)

    # Joins of neighbours
    joins = [(first, second, end) for first, second in zip(stripes, stripes[1:]) for end in ("bottom", "top")
             if getattr(first, end) == getattr(second, end)]
    joined = {second.name for first, second, end in joins if end == "bottom"}

    # Pins of the outer ends
    others = {net for name, terminals in nets.items() if name not in ends for net in terminals}
    outer = others | set(PORTS) | set(rows.TAP_NETS.values())
    pins = []
    for stripe in stripes:
        if stripe.top in outer:
            raise ValueError(f"{CELL_NAME}: {stripe.name} has the outer net {stripe.top} at its top end")
        if stripe.bottom in outer and stripe.name not in joined:
            head = stripe.head("bottom")
            pins.append(rows.Pin(stripe.bottom, STRIPE_CHANNEL, stripe.x + head.center().x, "stripe", None, head))
    pins.append(rows.Pin(rows.TAP_NETS["ptap1"], STRIPE_CHANNEL, tie_x + TIE_WIDTH / 2, "tie"))
    return stripes, joins, tie_x, pins


def draw_block(cell, stripes, joins, tie_x, pins, bottom, track_y):
    """Stripes from y = bottom, their Metal1 joins, the tie, and stubs to the channel."""
    for stripe in stripes:
        instance = cell.insert(pya.DCellInstArray(stripe.child.cell_index(),
                                                  pya.DTrans(pya.DVector(stripe.x, bottom))))
        instance.set_property(rows.DEVICE_KEY, stripe.name)

    # Joins at alternate ends
    for first, second, end in joins:
        near, far = first.head(end), second.head(end)
        common.box(cell, "Metal1", first.x + near.left, bottom + near.bottom,
                   second.x + far.right, bottom + far.top)

    # Each side of the tie gets one pSD and one EXTBlock box, because the
    # gaps between the boxes of neighbouring stripes break pSD.b and EXTB.b.
    left = [stripe for stripe in stripes if stripe.x < tie_x]
    right = [stripe for stripe in stripes if stripe.x > tie_x]
    for group in (left, right):
        for name in ("pSD", "EXTBlock"):
            cover = rows.bounding(box.moved(pya.DVector(stripe.x, bottom)) for stripe in group
                                  for box in stripe.probe.boxes(name))
            common.box(cell, name, cover.left, cover.bottom, cover.right, cover.top)

    # Substrate tie along the block
    length = max(stripe.length for stripe in stripes)
    tie = common.tap(cell, "ptap1", tie_x, bottom, TIE_WIDTH, length)
    strip = rows.bounding(tie.boxes("Metal1"))

    # Stubs down to the tracks
    for pin in pins:
        y = track_y(pin.channel, pin.net)
        top = bottom + pin.box.bottom if pin.box is not None else strip.bottom
        common.box(cell, "Metal1", pin.x - rows.STUB_WIDTH / 2, y, pin.x + rows.STUB_WIDTH / 2, top)
        common.via(cell, "Via1", pin.x, y, lower="y", upper="x")


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(layout, sizes, nets):
    cell = layout.create_cell(CELL_NAME)
    plan = rows.Floorplan(CELL_NAME, STACK, MIRRORS, AUXILIARY, ROWS, FROM_TOP, spacers=SPACERS)

    # Rows in x
    plan.place(layout, sizes, nets)
    every = plan.every_part()
    placed = {part.name for part in every} | set(STRIPES)
    missing = sorted(name for name in nets if name not in placed)
    if missing:
        raise ValueError(f"{CELL_NAME}: no row places {', '.join(missing)}")
    core_left  = min(part.x for part in every)
    core_right = max(part.x + part.width for part in every)

    # Resistor block beside the core
    stripes, joins, tie_x, block_pins = resistor_block(layout, sizes, nets, common.snap(core_right + BLOCK_GAP))

    # Jumpers, tracks and levels
    pins = plan.pins() + block_pins
    plan.route(pins, core_left, core_right)

    # Rows and their routing
    plan.draw(cell, pins)

    # Resistor block above its channel
    draw_block(cell, stripes, joins, tie_x, block_pins, common.snap(plan.levels[STRIPE_CHANNEL][1] + STRIPE_LIFT),
               plan.track_y)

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
