# ==============================================================================
# bias.py  Reference, start-up and preset bias layout
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import common

# Floorplan in um
DEVICE_GAP     = 0.40
TAP_GAP        = 0.50
TAP_SIZE       = 1.00
WELL_GAP       = 1.00
TRACK_PITCH    = 0.50
TRACK_CLEAR    = 0.40
TRACK_SPACE    = 0.25
TRACK_MINIMUM  = 0.80
JUMPER_PITCH   = 0.50
JOIN_DISTANCE  = 0.45
POLY_PAD       = 0.15
GATE_PAD       = 0.16
STUB_WIDTH     = 0.16
PSD_ENCLOSE    = 0.18
PSD_REACH      = 0.30
BLOCK_GAP      = 1.00
STRIPE_PITCH   = 0.90
STRIPE_LIFT    = 0.80
TIE_WIDTH      = 0.50
TIE_GAP        = 0.60

CELL_NAME      = "bias"
DEVICE_KEY     = 1
TAP            = "tap"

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
    "aux_p": (TAP, "MPCS", "MPTI", "MPSU", "MPST", "MPSC", TAP, "MPCF", TAP, "MPRI", "MPPS", TAP),
    "aux_n": (TAP, "MNCS", "MNTI", "MNSD", TAP, "MNVC", "MNOC", "MN1C", "MNRC", "MNCB", TAP,
              "MNRI", "MNPS", TAP),
}

# Tap kind, strip and gate channels
ROWS = {
    "aux_p":    ("ntap1", "strip_p",   "gate_p"),
    "mirror_p": ("ntap1", "channel_p", "channel_p"),
    "mirror_y": ("ptap1", "channel_y", "channel_y"),
    "mirror_x": ("ptap1", "channel_x", "channel_x"),
    "aux_n":    ("ptap1", "strip_n",   "gate_n"),
}
TAP_NETS       = {"ntap1": "vdd", "ptap1": "vss"}

# Channels counted from the top
FROM_TOP       = ("strip_p", "channel_y", "gate_n")

# Levels without tracks
SPACERS        = {"well": WELL_GAP}

# Resistor stripes, left to right
STRIPES = ("RX1", "RX2", "RX3", "RX4", "RX5", "RX6", "RX7", "RX8", TAP,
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
# Parts and pins
# ------------------------------------------------------------------------------

class Part:
    """A transistor or tap of a row, with its shapes at the origin."""

    def __init__(self, name, child, nets=None, mirrored=False):
        self.name     = name
        self.child    = child
        self.probe    = common.outline(child)
        self.nets     = nets
        self.mirrored = mirrored
        activ         = self.probe.activ()
        self.width    = activ.width()
        self.height   = activ.height()
        self.x        = 0.0
        self.y        = 0.0

    def moved(self, box):
        return box.moved(pya.DVector(self.x, self.y))


class Pin:
    """A terminal taken to a track of a channel."""

    def __init__(self, net, channel, x, kind, part=None, box=None):
        self.net     = net
        self.channel = channel
        self.x       = x
        self.kind    = kind
        self.part    = part
        self.box     = box
        self.reach   = common.VIA_REACH


def read_netlist(path):
    """{device: nets} from the schematic netlist."""
    devices = {}
    with open(path) as file:
        for line in file:
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0][1:]] = tuple(plain[:-1])
    return devices


def unique_gates(part):
    boxes = {(box.left, box.bottom, box.right, box.top): box for box in part.probe.boxes("GatPoly")}
    return [boxes[key] for key in sorted(boxes)]


def bounding(boxes):
    result = pya.DBox()
    for box in boxes:
        result += box
    return result


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def device_part(layout, sizes, nets, name, mirrored=False):
    if name not in sizes or name not in nets:
        raise ValueError(f"{CELL_NAME}: device {name} lacks a size or a netlist line")
    return Part(name, common.mos_cell(layout, sizes[name]), nets[name], mirrored)


def tap_part(layout, kind):
    return Part(None, common.pcell(layout, kind, {"w": common.micron(TAP_SIZE), "l": common.micron(TAP_SIZE)}))


def mirror_row(layout, sizes, nets, row):
    """Mirror row about the centre of its middle device, with a tap beyond each dummy."""
    names = MIRRORS[row]
    middle = len(names) // 2
    fingers = {sizes[name]["w"] / sizes[name]["ng"] for name in names}
    if len(fingers) != 1:
        raise ValueError(f"{CELL_NAME}: the {row} devices need one finger width")
    parts = [device_part(layout, sizes, nets, name, index > middle) for index, name in enumerate(names)]
    centre = parts[middle]
    centre.x = common.snap(-centre.width / 2)
    right = centre.x + centre.width
    for offset in range(1, middle + 1):
        left_part, right_part = parts[middle - offset], parts[middle + offset]
        if sizes[left_part.name] != sizes[right_part.name]:
            raise ValueError(f"{CELL_NAME}: {left_part.name} and {right_part.name} differ in size")
        right_part.x = common.snap(right + DEVICE_GAP)
        left_part.x = -right_part.x - left_part.width
        right = right_part.x + right_part.width

    # Taps beyond the dummies
    kind = ROWS[row][0]
    left_tap, right_tap = tap_part(layout, kind), tap_part(layout, kind)
    left_tap.x = parts[0].x - TAP_GAP - TAP_SIZE
    right_tap.x = right + TAP_GAP
    return [left_tap] + parts + [right_tap]


def auxiliary_row(layout, sizes, nets, row):
    """Parts left to right, the row centred on x = 0."""
    parts = [tap_part(layout, ROWS[row][0]) if name == TAP else device_part(layout, sizes, nets, name)
             for name in AUXILIARY[row]]
    x = 0.0
    for index, part in enumerate(parts):
        if index:
            x += TAP_GAP if None in (parts[index - 1].name, part.name) else DEVICE_GAP
        part.x = x
        x += part.width
    shift = common.snap(x / 2)
    for part in parts:
        part.x = round(part.x - shift, 6)
    return parts


def row_pins(row, parts):
    """Strips, gates and taps of a row, each with its channel."""
    kind, strip_channel, gate_channel = ROWS[row]
    pins = []
    for part in parts:
        if part.name is None:
            box = bounding(part.probe.boxes("Metal1"))
            pins.append(Pin(TAP_NETS[kind], strip_channel, part.x + box.center().x, "tap", part, box))
            continue
        drain, gate, source = part.nets[:3]
        strips = part.probe.terminals()
        last = len(strips) - 1
        for index, strip in enumerate(strips):
            net = source if (last - index if part.mirrored else index) % 2 == 0 else drain
            pins.append(Pin(net, strip_channel, part.x + strip.center().x, "strip", part, strip))
        for box in unique_gates(part):
            pins.append(Pin(gate, gate_channel, part.x + box.center().x, "gate", part, box))
    return pins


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
        if name == TAP:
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
    missing = [name for name in STRIPES if name != TAP and (name not in sizes or name not in nets)]
    if missing:
        raise ValueError(f"{CELL_NAME}: resistors {', '.join(missing)} lack a size or a netlist line")
    ends = stripe_ends(nets)
    stripes, tie_x, x = [], None, left
    for name in STRIPES:
        if name == TAP:
            tie_x = common.snap(stripes[-1].x + sizes[stripes[-1].name]["w"] + TIE_GAP)
            x = common.snap(tie_x + TIE_WIDTH + TIE_GAP)
            continue
        size = sizes[name]
        if nets[name][2] != TAP_NETS["ptap1"]:
            raise ValueError(f"{CELL_NAME}: the body of {name} is not on {TAP_NETS['ptap1']}")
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
    outer = others | set(PORTS) | set(TAP_NETS.values())
    pins = []
    for stripe in stripes:
        if stripe.top in outer:
            raise ValueError(f"{CELL_NAME}: {stripe.name} has the outer net {stripe.top} at its top end")
        if stripe.bottom in outer and stripe.name not in joined:
            head = stripe.head("bottom")
            pins.append(Pin(stripe.bottom, STRIPE_CHANNEL, stripe.x + head.center().x, "stripe", None, head))
    pins.append(Pin(TAP_NETS["ptap1"], STRIPE_CHANNEL, tie_x + TIE_WIDTH / 2, "tie"))
    return stripes, joins, tie_x, pins


def draw_block(cell, stripes, joins, tie_x, pins, bottom, track_y):
    """Stripes from y = bottom, their Metal1 joins, the tie, and stubs to the channel."""
    for stripe in stripes:
        instance = cell.insert(pya.DCellInstArray(stripe.child.cell_index(),
                                                  pya.DTrans(pya.DVector(stripe.x, bottom))))
        instance.set_property(DEVICE_KEY, stripe.name)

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
            cover = bounding(box.moved(pya.DVector(stripe.x, bottom)) for stripe in group
                             for box in stripe.probe.boxes(name))
            common.box(cell, name, cover.left, cover.bottom, cover.right, cover.top)

    # Substrate tie along the block
    length = max(stripe.length for stripe in stripes)
    tie = common.tap(cell, "ptap1", tie_x, bottom, TIE_WIDTH, length)
    strip = bounding(tie.boxes("Metal1"))

    # Stubs down to the tracks
    for pin in pins:
        y = track_y(pin.channel, pin.net)
        top = bottom + pin.box.bottom if pin.box is not None else strip.bottom
        common.box(cell, "Metal1", pin.x - STUB_WIDTH / 2, y, pin.x + STUB_WIDTH / 2, top)
        common.via(cell, "Via1", pin.x, y, lower="y", upper="x")


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def place_jumpers(pins, left, right):
    """A Metal3 jumper for each net with pins in two or more channels, kept
    between x = left and x = right: {net: (x, channels)}."""
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, {}).setdefault(pin.channel, []).append(pin.x)
    wanted = []
    for net, channels in by_net.items():
        if len(channels) < 2:
            continue
        low = max(min(xs) for xs in channels.values())
        high = min(max(xs) for xs in channels.values())
        if low <= high:
            preferred, slack = (low + high) / 2, high - low
        else:
            centres = [(min(xs) + max(xs)) / 2 for xs in channels.values()]
            preferred, slack = sum(centres) / len(centres), float("inf")
        preferred = min(max(preferred, left), right)
        levels = [STACK.index(channel) for channel in channels]
        wanted.append((slack, net, preferred, min(levels), max(levels), sorted(channels, key=STACK.index)))

    # Most constrained nets first
    taken = []
    jumpers = {}
    for slack, net, preferred, top, bottom, channels in sorted(wanted, key=lambda item: (item[0], item[1])):
        step = 0
        while True:
            places = [preferred + step * JUMPER_PITCH, preferred - step * JUMPER_PITCH] if step else [preferred]
            free = [x for x in places
                    if all(abs(x - other) >= JUMPER_PITCH or top > other_bottom or bottom < other_top
                           for other, other_top, other_bottom in taken)]
            if free:
                break
            step += 1
        x = common.snap(free[0])
        taken.append((x, top, bottom))
        jumpers[net] = (x, channels)
    return jumpers


def assign_tracks(spans):
    """Left-edge packing of net spans onto tracks: ({net: index}, track count)."""
    found, taken = {}, {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        index = 0
        while any(left < end + TRACK_SPACE and start < right + TRACK_SPACE for start, end in taken.get(index, [])):
            index += 1
        taken.setdefault(index, []).append((left, right))
        found[net] = index
    return found, max(1, len(taken))


def channel_spans(pins):
    """{channel: {net: (left, right)}} over the pins, each at least the minimum track length."""
    spans = {}
    for pin in pins:
        nets = spans.setdefault(pin.channel, {})
        left, right = nets.get(pin.net, (pin.x - pin.reach, pin.x + pin.reach))
        nets[pin.net] = (min(left, pin.x - pin.reach), max(right, pin.x + pin.reach))
    for nets in spans.values():
        for net, (left, right) in nets.items():
            middle = common.snap((left + right) / 2)
            nets[net] = (min(left, middle - TRACK_MINIMUM / 2), max(right, middle + TRACK_MINIMUM / 2))
    return spans


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_part(cell, part):
    instance = cell.insert(pya.DCellInstArray(part.child.cell_index(), pya.DTrans(pya.DVector(part.x, part.y))))
    if part.name is not None:
        instance.set_property(DEVICE_KEY, part.name)


def draw_pin(cell, pin, y, upward, joined=None):
    """Metal1 stub or poly line from the terminal to its track, then the via,
    or a Metal1 bar to the via of a pin of the net at x = joined."""
    box = pin.part.moved(pin.box)
    x = pin.x
    start = box.top if upward else box.bottom
    if pin.kind == "gate":
        end = y + POLY_PAD if upward else y - POLY_PAD
        common.box(cell, "GatPoly", box.left, start, box.right, end)
        common.box(cell, "GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
        half = common.CONTACT / 2
        common.box(cell, "Cont", x - half, y - half, x + half, y + half)
        common.box(cell, "Metal1", x - GATE_PAD, y - common.VIA_REACH, x + GATE_PAD, y + common.VIA_REACH)
        lower = "x"
    else:
        common.box(cell, "Metal1", x - STUB_WIDTH / 2, start, x + STUB_WIDTH / 2, y)
        lower = "y"
    if joined is None:
        common.via(cell, "Via1", x, y, lower=lower, upper="x")
    else:
        half = STUB_WIDTH / 2
        common.box(cell, "Metal1", min(x - half, joined), y - common.VIA_REACH, max(x + half, joined),
                   y + common.VIA_REACH)


def implant_groups(parts):
    """Runs of PMOS parts between taps, which share one pSD box."""
    groups, run = [], []
    for part in parts + [None]:
        if part is not None and part.name is not None and "pmos" in part.child.name:
            run.append(part)
            continue
        if run:
            groups.append(run)
        run = []
    return groups


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(layout, sizes, nets):
    cell = layout.create_cell(CELL_NAME)

    # Rows in x
    rows = {row: mirror_row(layout, sizes, nets, row) for row in MIRRORS}
    rows.update({row: auxiliary_row(layout, sizes, nets, row) for row in AUXILIARY})
    every = [part for parts in rows.values() for part in parts]
    placed = {part.name for part in every} | set(STRIPES)
    missing = sorted(name for name in nets if name not in placed)
    if missing:
        raise ValueError(f"{CELL_NAME}: no row places {', '.join(missing)}")
    core_left  = min(part.x for part in every)
    core_right = max(part.x + part.width for part in every)

    # Resistor block beside the core
    stripes, joins, tie_x, block_pins = resistor_block(layout, sizes, nets, common.snap(core_right + BLOCK_GAP))

    # Jumpers, then tracks
    pins = [pin for row, parts in rows.items() for pin in row_pins(row, parts)] + block_pins
    jumpers = place_jumpers(pins, core_left, core_right)
    for net, (x, channels) in jumpers.items():
        pins.extend(Pin(net, channel, x, "jumper") for channel in channels)
    spans = channel_spans(pins)
    tracks = {channel: assign_tracks(nets_here) for channel, nets_here in spans.items()}

    # Levels, bottom to top
    levels = {}
    y = 0.0
    for name in reversed(STACK):
        if name in rows:
            height = max(part.height for part in rows[name])
        elif name in SPACERS:
            height = SPACERS[name]
        else:
            height = 2 * TRACK_CLEAR + (tracks[name][1] - 1) * TRACK_PITCH
        levels[name] = (y, y + height)
        y = common.snap(y + height)
    for name, parts in rows.items():
        bottom, top = levels[name]
        above = STACK.index(ROWS[name][1]) < STACK.index(name)
        for part in parts:
            part.y = top - part.height if above else bottom

    def track_y(channel, net):
        offset = TRACK_CLEAR + tracks[channel][0][net] * TRACK_PITCH
        bottom, top = levels[channel]
        return common.snap(top - offset if channel in FROM_TOP else bottom + offset)

    # Tagged devices and taps
    for part in every:
        draw_part(cell, part)

    # Stubs and vias
    landed = {}
    for pin in sorted((pin for pin in pins if pin.part is not None), key=lambda pin: pin.x):
        row = next(name for name, parts in rows.items() if pin.part in parts)
        vias = landed.setdefault((pin.channel, pin.net), [])
        near = [x for x in vias if abs(x - pin.x) < JOIN_DISTANCE]
        draw_pin(cell, pin, track_y(pin.channel, pin.net), STACK.index(pin.channel) < STACK.index(row),
                 near[0] if near else None)
        if not near:
            vias.append(pin.x)

    # Tracks on Metal2
    half = common.METAL_WIDTH["Metal2"] / 2
    for channel, nets_here in spans.items():
        for net, (left, right) in nets_here.items():
            y = track_y(channel, net)
            common.box(cell, "Metal2", left, y - half, right, y + half)

    # Jumpers on Metal3
    for net, (x, channels) in jumpers.items():
        heights = [track_y(channel, net) for channel in channels]
        common.wire(cell, "Metal3", [(x, min(heights)), (x, max(heights))])
        for y in heights:
            common.via(cell, "Via2", x, y, lower="x", upper="y")

    # NWell over the PMOS rows
    pmos_parts = rows["aux_p"] + rows["mirror_p"]
    common.box(cell, "NWell", min(part.x for part in pmos_parts) - common.NWELL_ENCLOSE,
               levels["mirror_p"][0] - common.NWELL_ENCLOSE,
               max(part.x + part.width for part in pmos_parts) + common.NWELL_ENCLOSE,
               levels["aux_p"][1] + common.NWELL_ENCLOSE)

    # pSD over each PMOS run
    for row in ("aux_p", "mirror_p"):
        for group in implant_groups(rows[row]):
            common.box(cell, "pSD", group[0].x - PSD_ENCLOSE, min(part.y for part in group) - PSD_REACH,
                       group[-1].x + group[-1].width + PSD_ENCLOSE,
                       max(part.y + part.height for part in group) + PSD_REACH)

    # Resistor block above its channel
    draw_block(cell, stripes, joins, tie_x, block_pins, common.snap(levels[STRIPE_CHANNEL][1] + STRIPE_LIFT),
               track_y)

    # Ports on their tracks
    for net, channel in PORTS.items():
        left, right = spans[channel][net]
        common.label(cell, "Metal2", net, common.snap((left + right) / 2), track_y(channel, net))

    bounds = cell.dbbox()
    cell.transform(pya.DTrans(pya.DVector(-bounds.left, -bounds.bottom)))
    return cell


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    layout = common.new_layout()
    netlist = os.path.join(os.path.dirname(sizes), "xschem", CELL_NAME, f"{CELL_NAME}.spice")
    cell = build(layout, common.read_sizes(sizes, CELL_NAME), read_netlist(netlist))
    common.write(layout, cell, out)
