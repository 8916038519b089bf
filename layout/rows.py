# ==============================================================================
# rows.py  Device rows and channel routing of analog cells
# ==============================================================================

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

# Device name property, row tap marker and tap nets
DEVICE_KEY     = 1
TAP            = "tap"
TAP_NETS       = {"ntap1": "vdd", "ptap1": "vss"}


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


def tap_part(layout, kind):
    return Part(None, common.pcell(layout, kind, {"w": common.micron(TAP_SIZE), "l": common.micron(TAP_SIZE)}))


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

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
# Floorplan
# ------------------------------------------------------------------------------

class Floorplan:
    """Rows and routing channels of one cell, in stack from the top down.

    rows gives each row its tap kind, strip channel and gate channel. An
    auxiliary row is centred on its device in anchors, or else on its own
    middle. spacers gives levels without tracks their height. In mirror
    rows the strips of a net in drains go to its channel, a channel in
    track_order holds its nets on fixed tracks from the bottom, and a net
    in pair_jumpers takes the first tracks with its jumper on the device
    named there."""

    def __init__(self, name, stack, mirrors, auxiliary, rows, from_top, anchors=None, spacers=None,
                 drains=None, track_order=None, pair_jumpers=None):
        self.name         = name
        self.stack        = stack
        self.mirrors      = mirrors
        self.auxiliary    = auxiliary
        self.rows         = rows
        self.from_top     = from_top
        self.anchors      = anchors or {}
        self.spacers      = spacers or {}
        self.drains       = drains or {}
        self.track_order  = track_order or {}
        self.pair_jumpers = pair_jumpers or {}
        self.parts        = {}
        self.jumpers      = {}
        self.spans        = {}
        self.tracks       = {}
        self.levels       = {}

    def every_part(self):
        return [part for parts in self.parts.values() for part in parts]

    def place(self, layout, sizes, nets):
        """Mirror rows, then auxiliary rows, in x."""
        self.parts = {row: self.mirror_row(layout, sizes, nets, row) for row in self.mirrors}
        self.parts.update({row: self.auxiliary_row(layout, sizes, nets, row) for row in self.auxiliary})

    def device_part(self, layout, sizes, nets, name, mirrored=False):
        if name not in sizes or name not in nets:
            raise ValueError(f"{self.name}: device {name} lacks a size or a netlist line")
        return Part(name, common.mos_cell(layout, sizes[name]), nets[name], mirrored)

    def mirror_row(self, layout, sizes, nets, row):
        """Mirror row about the centre of its middle device, with a tap beyond each dummy."""
        names = self.mirrors[row]
        middle = len(names) // 2
        fingers = {sizes[name]["w"] / sizes[name]["ng"] for name in names}
        if len(fingers) != 1:
            raise ValueError(f"{self.name}: the {row} devices need one finger width")
        parts = [self.device_part(layout, sizes, nets, name, index > middle) for index, name in enumerate(names)]
        centre = parts[middle]
        centre.x = common.snap(-centre.width / 2)
        right = centre.x + centre.width
        for offset in range(1, middle + 1):
            left_part, right_part = parts[middle - offset], parts[middle + offset]
            if sizes[left_part.name] != sizes[right_part.name]:
                raise ValueError(f"{self.name}: {left_part.name} and {right_part.name} differ in size")
            right_part.x = common.snap(right + DEVICE_GAP)
            left_part.x = -right_part.x - left_part.width
            right = right_part.x + right_part.width

        # Taps beyond the dummies
        kind = self.rows[row][0]
        left_tap, right_tap = tap_part(layout, kind), tap_part(layout, kind)
        left_tap.x = parts[0].x - TAP_GAP - TAP_SIZE
        right_tap.x = right + TAP_GAP
        return [left_tap] + parts + [right_tap]

    def auxiliary_row(self, layout, sizes, nets, row):
        """Parts left to right, the anchor device or else the row centred on x = 0."""
        kind = self.rows[row][0]
        parts = [tap_part(layout, kind) if name == TAP else self.device_part(layout, sizes, nets, name)
                 for name in self.auxiliary[row]]
        x = 0.0
        for index, part in enumerate(parts):
            if index:
                x += TAP_GAP if None in (parts[index - 1].name, part.name) else DEVICE_GAP
            part.x = x
            x += part.width
        if row in self.anchors:
            anchor = next(part for part in parts if part.name == self.anchors[row])
            shift = common.snap(anchor.x + anchor.width / 2)
        else:
            shift = common.snap(x / 2)
        for part in parts:
            part.x = round(part.x - shift, 6)
        return parts

    def pins(self):
        """Strips, gates and taps of every row, each with its channel."""
        pins = []
        for row, parts in self.parts.items():
            kind, strip_channel, gate_channel = self.rows[row]
            drains = self.drains if row in self.mirrors else {}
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
                    channel = drains.get(net, strip_channel)
                    pins.append(Pin(net, channel, part.x + strip.center().x, "strip", part, strip))
                for box in unique_gates(part):
                    pins.append(Pin(gate, gate_channel, part.x + box.center().x, "gate", part, box))
        return pins

    def route(self, pins, left=float("-inf"), right=float("inf")):
        """Jumpers kept between x = left and x = right, their pins, then the
        tracks of each channel and the levels of the stack."""
        self.jumpers = self.place_jumpers(pins, left, right)
        for net, (x, channels) in self.jumpers.items():
            pins.extend(Pin(net, channel, x, "jumper") for channel in channels)
        self.spans = channel_spans(pins)
        self.tracks = {channel: self.assign_tracks(nets_here, self.track_order.get(channel))
                       for channel, nets_here in self.spans.items()}
        self.stack_levels()

    def place_jumpers(self, pins, left, right):
        """A Metal3 jumper for each net with pins in two or more channels: {net: (x, channels)}."""
        by_net, hints = {}, {}
        for pin in pins:
            by_net.setdefault(pin.net, {}).setdefault(pin.channel, []).append(pin.x)
            if pin.part is not None and pin.net in self.pair_jumpers \
                    and self.pair_jumpers[pin.net] == pin.part.name:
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
            preferred = min(max(preferred, left), right)
            levels = [self.stack.index(channel) for channel in channels]
            ordered = sorted(channels, key=self.stack.index)
            wanted.append((slack, net, preferred, min(levels), max(levels), ordered))

        # Most constrained nets first
        taken = []
        jumpers = {}
        for slack, net, preferred, top, bottom, channels in sorted(wanted, key=lambda item: (item[0], item[1])):
            step = 0
            while True:
                places = [preferred + step * JUMPER_PITCH, preferred - step * JUMPER_PITCH] if step \
                    else [preferred]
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

    def assign_tracks(self, spans, order=None):
        """Left-edge packing of net spans onto tracks, pair nets first: ({net: index}, track count)."""
        if order:
            missing = sorted(set(spans) - set(order))
            if missing:
                raise ValueError(f"{self.name}: no fixed track for {', '.join(missing)}")
            found = {net: order.index(net) for net in spans}
            return found, len(order)
        found, taken = {}, {}
        for net, (left, right) in sorted(spans.items(),
                                         key=lambda item: (item[0] not in self.pair_jumpers, item[1], item[0])):
            index = 0
            while any(left < end + TRACK_SPACE and start < right + TRACK_SPACE
                      for start, end in taken.get(index, [])):
                index += 1
            taken.setdefault(index, []).append((left, right))
            found[net] = index
        return found, max(1, len(taken))

    def stack_levels(self):
        """Levels from the bottom up, and each row against its strip channel."""
        self.levels = {}
        y = 0.0
        for name in reversed(self.stack):
            if name in self.parts:
                height = max(part.height for part in self.parts[name])
            elif name in self.spacers:
                height = self.spacers[name]
            else:
                height = 2 * TRACK_CLEAR + (self.tracks[name][1] - 1) * TRACK_PITCH
            self.levels[name] = (y, y + height)
            y = common.snap(y + height)
        for name, parts in self.parts.items():
            bottom, top = self.levels[name]
            above = self.stack.index(self.rows[name][1]) < self.stack.index(name)
            for part in parts:
                part.y = top - part.height if above else bottom

    def track_y(self, channel, net):
        offset = TRACK_CLEAR + self.tracks[channel][0][net] * TRACK_PITCH
        bottom, top = self.levels[channel]
        return common.snap(top - offset if channel in self.from_top else bottom + offset)

    def draw(self, cell, pins):
        """Devices and taps, their stubs, the tracks, the jumpers and the implants."""
        # Tagged devices and taps
        for part in self.every_part():
            draw_part(cell, part)

        # Stubs and vias
        landed = {}
        for pin in sorted((pin for pin in pins if pin.part is not None), key=lambda pin: pin.x):
            row = next(name for name, parts in self.parts.items() if pin.part in parts)
            vias = landed.setdefault((pin.channel, pin.net), [])
            near = [x for x in vias if abs(x - pin.x) < JOIN_DISTANCE]
            upward = self.stack.index(pin.channel) < self.stack.index(row)
            draw_pin(cell, pin, self.track_y(pin.channel, pin.net), upward, near[0] if near else None)
            if not near:
                vias.append(pin.x)

        # Tracks on Metal2
        half = common.METAL_WIDTH["Metal2"] / 2
        for channel, nets_here in self.spans.items():
            for net, (left, right) in nets_here.items():
                y = self.track_y(channel, net)
                common.box(cell, "Metal2", left, y - half, right, y + half)

        # Jumpers on Metal3
        for net, (x, channels) in self.jumpers.items():
            heights = [self.track_y(channel, net) for channel in channels]
            common.wire(cell, "Metal3", [(x, min(heights)), (x, max(heights))])
            for y in heights:
                common.via(cell, "Via2", x, y, lower="x", upper="y")

        # NWell over the PMOS rows
        wells = [row for row, (kind, _, _) in self.rows.items() if kind == "ntap1"]
        pmos_parts = [part for row in wells for part in self.parts[row]]
        common.box(cell, "NWell", min(part.x for part in pmos_parts) - common.NWELL_ENCLOSE,
                   min(self.levels[row][0] for row in wells) - common.NWELL_ENCLOSE,
                   max(part.x + part.width for part in pmos_parts) + common.NWELL_ENCLOSE,
                   max(self.levels[row][1] for row in wells) + common.NWELL_ENCLOSE)

        # pSD over each PMOS run
        for row in wells:
            for group in implant_groups(self.parts[row]):
                common.box(cell, "pSD", group[0].x - PSD_ENCLOSE, min(part.y for part in group) - PSD_REACH,
                           group[-1].x + group[-1].width + PSD_ENCLOSE,
                           max(part.y + part.height for part in group) + PSD_REACH)

    def finish(self, cell, ports):
        """Port labels on their tracks, then the cell moved to the origin."""
        for net, channel in ports.items():
            left, right = self.spans[channel][net]
            common.label(cell, "Metal2", net, common.snap((left + right) / 2), self.track_y(channel, net))
        bounds = cell.dbbox()
        cell.transform(pya.DTrans(pya.DVector(-bounds.left, -bounds.bottom)))
