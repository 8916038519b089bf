# ==============================================================================
# charge_pump.py  Replica-biased charge pump layout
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
DEVICE_KEY     = 1
TAP            = "tap"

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
    "aux_p": (TAP, "MPR", "MPB", TAP, "MPO0", "MPP0", "MPN0", "MPE0", "MPO1", "MPP1", "MPN1", "MPE1",
              "MPI", "MPG", TAP, "MPS2", "MPS1", "MPSU", "MPSX", TAP, "MPT", "MPIA", "MPIB", TAP,
              "MPOA", "MPLA", "MPLB", "MPOB", TAP),
    "aux_n": (TAP, "MNB", TAP, "MNO0", "MNP0", "MNN0", "MNE0", "MNO1", "MNP1", "MNN1", "MNE1",
              "MNI", "MNG", TAP, "MNS2", "MNS1", "MNSU", "MNSX", TAP, "MNT", TAP, "MNIA", "MNIB",
              "MNLA", "MNOA", "MNLC", "MNOC", TAP),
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
DRAIN_NETS     = ("out", "rep")
TAP_NETS       = {"ntap1": "vdd", "ptap1": "vss"}

# Fixed track order, bottom to top: PMOS drains reach past out, NMOS drains past rep
TRACK_ORDER    = {"drain": ("rep", "out")}

# Channels counted from the top
FROM_TOP       = ("strip_p", "source_n", "gate_n")

# Passive channels and port labels
TIE_CHANNEL    = "source_n"
PLATE_CHANNEL  = "strip_p"
PORTS = {
    "up":    "gate_p",
    "dn":    "strip_p",
    "pump0": "gate_p",
    "pump1": "gate_p",
    "iref":  "source_p",
    "out":   "drain",
    "vdd":   "strip_p",
    "vss":   "strip_n",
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

    def __init__(self, net, channel, x, kind, part=None, box=None, reach=common.VIA_REACH):
        self.net     = net
        self.channel = channel
        self.x       = x
        self.kind    = kind
        self.part    = part
        self.box     = box
        self.reach   = reach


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
    """Parts left to right, the anchor device centred on x = 0."""
    parts = [tap_part(layout, ROWS[row][0]) if name == TAP else device_part(layout, sizes, nets, name)
             for name in AUXILIARY[row]]
    x = 0.0
    for index, part in enumerate(parts):
        if index:
            x += TAP_GAP if None in (parts[index - 1].name, part.name) else DEVICE_GAP
        part.x = x
        x += part.width
    anchor = next(part for part in parts if part.name == ANCHORS[row])
    shift = common.snap(anchor.x + anchor.width / 2)
    for part in parts:
        part.x = round(part.x - shift, 6)
    return parts


def align(rows):
    """Shift the rest of one auxiliary row right so that the ALIGNED devices share a centre."""
    found = {}
    for row in AUXILIARY:
        for index, part in enumerate(rows[row]):
            if part.name in ALIGNED:
                found[part.name] = (row, index, part.x + part.width / 2)
    (first_row, first_index, first_x), (second_row, second_index, second_x) = (found[name] for name in ALIGNED)
    row, index, shift = (first_row, first_index, second_x - first_x) if first_x < second_x \
        else (second_row, second_index, first_x - second_x)
    for part in rows[row][index:]:
        part.x = common.snap(part.x + shift)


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
            channel = "drain" if row in MIRRORS and net in DRAIN_NETS else strip_channel
            pins.append(Pin(net, channel, part.x + strip.center().x, "strip", part, strip))
        for box in unique_gates(part):
            pins.append(Pin(gate, gate_channel, part.x + box.center().x, "gate", part, box))
    return pins


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def place_jumpers(pins):
    """A Metal3 jumper for each net with pins in two or more channels: {net: (x, channels)}."""
    by_net, hints = {}, {}
    for pin in pins:
        by_net.setdefault(pin.net, {}).setdefault(pin.channel, []).append(pin.x)
        if pin.part is not None and pin.net in PAIR_JUMPERS and PAIR_JUMPERS[pin.net] == pin.part.name:
            hints.setdefault(pin.net, pin.x)
    wanted = []
    for net, channels in by_net.items():
        if len(channels) < 2:
            continue
        low = max(min(xs) for xs in channels.values())
        high = min(max(xs) for xs in channels.values())
        if net in hints:
            preferred, slack = hints[net], -1.0
        elif low <= high:
            preferred, slack = (low + high) / 2, high - low
        else:
            centres = [(min(xs) + max(xs)) / 2 for xs in channels.values()]
            preferred, slack = sum(centres) / len(centres), float("inf")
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


def assign_tracks(spans, order=None):
    """Left-edge packing of net spans onto tracks, pair nets first: ({net: index}, track count)."""
    if order:
        missing = sorted(set(spans) - set(order))
        if missing:
            raise ValueError(f"{CELL_NAME}: no fixed track for {', '.join(missing)}")
        found = {net: order.index(net) for net in spans}
        return found, len(order)
    found, taken = {}, {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[0] not in PAIR_JUMPERS, item[1])):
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
    align(rows)
    every = [part for parts in rows.values() for part in parts]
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
    pins = [pin for row, parts in rows.items() for pin in row_pins(row, parts)]
    resistor_nets = nets["RZ"]
    capacitor_nets = nets["CM"]
    pins.append(Pin(resistor_nets[2], TIE_CHANNEL, tie_left + TIE_WIDTH / 2, "passive"))
    pins.append(Pin(capacitor_nets[0], PLATE_CHANNEL, stack_x, "passive", reach=STACK_REACH))

    # Jumpers, then tracks
    jumpers = place_jumpers(pins)
    for net, (x, channels) in jumpers.items():
        pins.extend(Pin(net, channel, x, "jumper") for channel in channels)
    spans = channel_spans(pins)
    tracks = {channel: assign_tracks(nets_here, TRACK_ORDER.get(channel)) for channel, nets_here in spans.items()}

    # Levels, bottom to top
    levels = {}
    y = 0.0
    for name in reversed(STACK):
        if name in rows:
            height = max(part.height for part in rows[name])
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

    # Passives
    jumper_x, channels = jumpers[resistor_nets[1]]
    place.update(resistor_y=track_y(channels[0], resistor_nets[1]), jumper_x=jumper_x,
                 tie_y=track_y(TIE_CHANNEL, resistor_nets[2]),
                 plate_y=track_y(PLATE_CHANNEL, capacitor_nets[0]))
    draw_passives(cell, sizes["CM"], place)

    # Ports on their tracks
    for net, channel in PORTS.items():
        left, right = spans[channel][net]
        common.label(cell, "Metal2", net, common.snap((left + right) / 2), track_y(channel, net))

    bounds = cell.dbbox()
    cell.transform(pya.DTrans(pya.DVector(-bounds.left, -bounds.bottom)))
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
    strip = bounding(tie.boxes("Metal1"))
    x, y = strip.center().x, place["tie_y"]
    reach = common.VIA_REACH
    common.box(cell, "Metal1", x - STUB_WIDTH / 2, min(strip.bottom, y - reach),
               x + STUB_WIDTH / 2, max(strip.top, y + reach))
    common.via(cell, "Via1", x, y, lower="y", upper="x")

    # Bottom plate from the near head
    zm_x = left + near.center().x
    zm_y = common.snap(bottom + near.center().y - STACK_DROP)
    zm_stack = common.via_stack(cell, "Metal1", "Metal5", zm_x, zm_y)
    pad = bounding(zm_stack.boxes("Metal5"))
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
    top = bounding(placed.boxes("TopMetal1"))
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
    cell = build(layout, common.read_sizes(sizes, CELL_NAME), read_netlist(netlist))
    common.write(layout, cell, out)
