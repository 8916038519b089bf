# ==============================================================================
# dff.py  Reset flip-flop layout and the gate-row generator
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import common

# Floorplan in um
TRACK_PITCH    = 0.50
TRACK_CLEAR    = 0.325
TRACK_SPACE    = 0.25
TRACK_MINIMUM  = 0.80
LABEL_INSET    = 0.10
STAGE_GAP      = 0.35
TAP_GAP        = 0.48
NTAP_WIDTH     = 0.60
NTAP_MINIMUM   = 0.60
RAIL_WIDTH     = 0.30
RAIL_DEPTH     = 0.50
STRIP_WIDTH    = 0.16
STRIP_LENGTH   = 0.57

# Gate pad geometry, as offsets from the gate centre
PAD_SHIFT      = 0.11
PAD_NEAR       = 0.03
PAD_FAR        = 0.35
BAND_PAD_HALF  = 0.16

SUPPLIES       = ("vdd", "vss")

# Stages left to right: (NMOS, PMOS) per column, (NMOS gate, PMOS gate) per
# column, then the NMOS and PMOS diffusion nodes between and beside the columns
DFF_STAGES = (
    ((("MN1", "MP1"),),                  (("clk", "clk"),),                    ("vss", "clkb"),     ("vdd", "clkb")),
    ((("MN2", "MP2"),),                  (("rstb", "rstb"),),                  ("vss", "rst"),      ("vdd", "rst")),
    ((("MN3", "MP3"), ("MN7", "MP7")),   (("clkb", "clk"), ("clk", "clkb")),   ("d", "m1", "m3"),   ("d", "m1", "m3")),
    ((("MN5", "MP5"), ("MN4", "MP4")),   (("rstb", "rstb"), ("m1", "m1")),     ("vss", "x1", "m2"), ("vdd", "m2", "vdd")),
    ((("MN6", "MP6"),),                  (("m2", "m2"),),                      ("vss", "m3"),       ("vdd", "m3")),
    ((("MN8", "MP8"), ("MN12", "MP12")), (("clk", "clkb"), ("clkb", "clk")),   ("m2", "s1", "s3"),  ("m2", "s1", "s3")),
    ((("MN9", "MP9"), ("MN10", "MP10")), (("s1", "s1"), ("rst", "rst")),       ("vss", "q", "vss"), ("q", "x2", "vdd")),
    ((("MN11", "MP11"),),                (("q", "q"),),                        ("vss", "s3"),       ("vdd", "s3")),
)
DFF_EDGES      = {"d": -1, "rstb": 1, "q": 1}
CLOCK          = ("clk", "clkb")

# Channel track count of each row drawn, for rows that must line up with it
TRACK_COUNTS   = {}


# ------------------------------------------------------------------------------
# Gate row
# ------------------------------------------------------------------------------

class Pin:
    def __init__(self, net, x, kind):
        self.net  = net
        self.x    = x
        self.kind = kind


def diffusion_groups(stages):
    """NMOS and PMOS devices of each stage, which share diffusion."""
    return [[pair[side] for pair in columns] for columns, _, _, _ in stages for side in (0, 1)]


def assign_tracks(spans, fixed, minimum):
    """Left-edge track assignment around fixed tracks: ({net: track index}, track count)."""
    found = dict(fixed)
    taken = {}
    for net, index in fixed.items():
        taken.setdefault(index, []).append(spans[net])
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        if net in found:
            continue
        index = 0
        while any(left < end + TRACK_SPACE and start < right + TRACK_SPACE for start, end in taken.get(index, [])):
            index += 1
        taken.setdefault(index, []).append((left, right))
        found[net] = index
    return found, max([minimum, *(index + 1 for index in found.values())])


def build_row(layout, name, sizes, stages, edges, ports, fixed=None, minimum=0, taps=(True, True)):
    """A row of gates, NMOS below and PMOS above, wired on Metal2 tracks in the channel.

    Transmission-gate columns are contacted on clock tracks below and above
    the rows, driven by a first stage that is the clock inverter. edges
    takes nets to the left (-1), right (1) or both (0) edges, and fixed
    gives nets the track index of an abutted row. The origin is the left
    edge at the top of the NMOS row."""
    common.check_sizes(name, sizes, diffusion_groups(stages))
    cell = layout.create_cell(name)
    probe = common.outline(common.mos_cell(layout, sizes[stages[0][0][0][0]]))
    pitch = probe.terminals()[1].left - probe.terminals()[0].left
    gate_offset = probe.gates()[0].center().x
    strip_offset = probe.terminals()[0].center().x
    activ_width = probe.activ().width()
    counts = {}
    for columns, gates, nmos_nodes, pmos_nodes in stages:
        for net in {*nmos_nodes, *pmos_nodes, *(net for pair in gates for net in pair)}:
            counts[net] = counts.get(net, 0) + 1
    internal = {net for net, count in counts.items() if count == 1 and net not in (*SUPPLIES, *ports, *edges)}
    banded = any(nmos_gate != pmos_gate for _, gates, _, _ in stages for nmos_gate, pmos_gate in gates)

    # Column and node positions
    left_tap = common.NWELL_ENCLOSE
    x = left_tap + NTAP_WIDTH + TAP_GAP
    plan = []
    for columns, gates, nmos_nodes, pmos_nodes in stages:
        origins = [x + index * pitch for index in range(len(columns))]
        plan.append((origins, columns, gates, nmos_nodes, pmos_nodes))
        x = origins[-1] + activ_width + STAGE_GAP
    right_tap = x - STAGE_GAP + TAP_GAP
    width = common.snap(right_tap + NTAP_WIDTH + common.NWELL_ENCLOSE)

    # Channel pins
    pins = []
    for origins, columns, gates, nmos_nodes, pmos_nodes in plan:
        nodes = [origin + strip_offset for origin in origins] + [origins[-1] + pitch + strip_offset]
        for node_x, nmos_net, pmos_net in zip(nodes, nmos_nodes, pmos_nodes):
            if nmos_net == pmos_net and nmos_net not in SUPPLIES:
                pins.append(Pin(nmos_net, node_x, "strap"))
                continue
            for net, kind in ((nmos_net, "nmos"), (pmos_net, "pmos")):
                if net not in SUPPLIES and net not in internal:
                    pins.append(Pin(net, node_x, kind))
        for origin, (nmos_gate, pmos_gate) in zip(origins, gates):
            if nmos_gate == pmos_gate and nmos_gate not in CLOCK:
                pins.append(Pin(nmos_gate, origin + gate_offset, "pad"))

    # Tracks in the channel for nets with two or more pins, a gate or an edge
    spans = {}
    for pin in pins:
        reach = common.VIA_REACH + ((PAD_NEAR + PAD_FAR) / 2 if pin.kind == "pad" else 0)
        left, right = spans.get(pin.net, (pin.x - reach, pin.x + reach))
        spans[pin.net] = (min(left, pin.x - reach), max(right, pin.x + reach))
    spans = {net: span for net, span in spans.items()
             if net in edges or sum(pin.net == net for pin in pins) > 1 or any(pin.net == net and pin.kind == "pad" for pin in pins)}
    for net, (left, right) in spans.items():
        middle = (left + right) / 2
        spans[net] = (min(left, middle - TRACK_MINIMUM / 2), max(right, middle + TRACK_MINIMUM / 2))
    for net, side in edges.items():
        left, right = spans.get(net, (0.0, width))
        spans[net] = (0.0 if side <= 0 else left, width if side >= 0 else right)
    track_of, track_count = assign_tracks(spans, fixed or {}, minimum)
    TRACK_COUNTS[name] = track_count

    # Vertical plan: NMOS tops at y = 0, PMOS bottoms at pmos_bottom
    nmos_names = [pair[0] for stage in stages for pair in stage[0]]
    pmos_names = [pair[1] for stage in stages for pair in stage[0]]
    nmos_depth = max(sizes[device]["w"] for device in nmos_names)
    pmos_height = max(sizes[device]["w"] for device in pmos_names)
    track_y = [common.snap(TRACK_CLEAR + index * TRACK_PITCH) for index in range(track_count)]
    pmos_bottom = common.snap(max((track_y[-1] if track_y else 0) + TRACK_CLEAR, 2 * common.NWELL_ENCLOSE))
    vss_y = -RAIL_DEPTH / 2
    vdd_y = pmos_bottom + RAIL_DEPTH / 2
    band_low = -max(nmos_depth, RAIL_DEPTH) - TRACK_CLEAR
    band_high = pmos_bottom + max(pmos_height, RAIL_DEPTH) + TRACK_CLEAR
    clock_low = {"clkb": band_low, "clk": band_low - TRACK_PITCH}
    clock_high = {"clkb": band_high, "clk": band_high + TRACK_PITCH}
    net_y = {net: track_y[index] for net, index in track_of.items()}

    # Devices and gate poly
    band_pins = {"low": [], "high": []}
    for origins, columns, gates, nmos_nodes, pmos_nodes in plan:
        for origin, (nmos_name, pmos_name), (nmos_gate, pmos_gate) in zip(origins, columns, gates):
            nmos = common.mos(cell, sizes[nmos_name], origin, -sizes[nmos_name]["w"])
            pmos = common.mos(cell, sizes[pmos_name], origin, pmos_bottom)
            gate = nmos.gates()[0]
            if nmos_gate == pmos_gate:
                common.box(cell, "GatPoly", gate.left, 0, gate.right, pmos_bottom)
            if banded and (nmos_gate != pmos_gate or nmos_gate in CLOCK):
                low = clock_low[nmos_gate]
                high = clock_high[pmos_gate]
                common.box(cell, "GatPoly", gate.left, low, gate.right, nmos.activ().bottom)
                common.box(cell, "GatPoly", gate.left, pmos.activ().top, gate.right, high)
                band_pad(cell, gate.center().x, low)
                band_pad(cell, gate.center().x, high)
                band_pins["low"].append((nmos_gate, gate.center().x))
                band_pins["high"].append((pmos_gate, gate.center().x))

    # Supply nodes onto the rails
    for origins, columns, gates, nmos_nodes, pmos_nodes in plan:
        nodes = [origin + strip_offset for origin in origins] + [origins[-1] + pitch + strip_offset]
        for node_x, nmos_net, pmos_net in zip(nodes, nmos_nodes, pmos_nodes):
            if nmos_net == "vss":
                supply_via(cell, node_x, vss_y)
            if pmos_net == "vdd":
                supply_via(cell, node_x, vdd_y)
            if nmos_net in internal:
                common.box(cell, "Metal1", node_x - STRIP_WIDTH / 2, -STRIP_LENGTH, node_x + STRIP_WIDTH / 2, 0)
            if pmos_net in internal:
                common.box(cell, "Metal1", node_x - STRIP_WIDTH / 2, pmos_bottom, node_x + STRIP_WIDTH / 2,
                           pmos_bottom + STRIP_LENGTH)
            if banded and nmos_net == pmos_net == "clkb":
                common.box(cell, "Metal1", node_x - STRIP_WIDTH / 2, clock_low["clkb"], node_x + STRIP_WIDTH / 2, 0)
                common.box(cell, "Metal1", node_x - STRIP_WIDTH / 2, pmos_bottom, node_x + STRIP_WIDTH / 2, clock_high["clkb"])
                common.via(cell, "Via1", node_x, clock_low["clkb"], lower="y", upper="x")
                common.via(cell, "Via1", node_x, clock_high["clkb"], lower="y", upper="x")
                band_pins["low"].append(("clkb", node_x))
                band_pins["high"].append(("clkb", node_x))

    # Clock tracks
    if banded:
        for side, heights in (("low", clock_low), ("high", clock_high)):
            for net in CLOCK:
                xs = [x for pin_net, x in band_pins[side] if pin_net == net]
                start = 0.0 if (side, net) == ("low", "clk") else min(xs)
                half = common.METAL_WIDTH["Metal2"] / 2
                common.box(cell, "Metal2", start, heights[net] - half, max(xs), heights[net] + half)

    # Channel wiring
    half = common.VIA_REACH
    for pin in pins:
        if pin.kind == "strap":
            common.box(cell, "Metal1", pin.x - STRIP_WIDTH / 2, 0, pin.x + STRIP_WIDTH / 2, pmos_bottom)
        if pin.net not in net_y:
            continue
        y = net_y[pin.net]
        if pin.kind == "nmos":
            common.box(cell, "Metal1", pin.x - STRIP_WIDTH / 2, 0, pin.x + STRIP_WIDTH / 2, y + half)
        elif pin.kind == "pmos":
            common.box(cell, "Metal1", pin.x - STRIP_WIDTH / 2, y - half, pin.x + STRIP_WIDTH / 2, pmos_bottom)
        if pin.kind == "pad":
            channel_pad(cell, pin.x, y, pad_side(pin, pins, net_y, pitch, pmos_bottom))
        else:
            common.via(cell, "Via1", pin.x, y, lower="y", upper="x")
    for net, (left, right) in spans.items():
        half = common.METAL_WIDTH["Metal2"] / 2
        common.box(cell, "Metal2", left, net_y[net] - half, right, net_y[net] + half)

    # Taps and rails
    for tap_x, wanted in zip((left_tap, right_tap), taps):
        if not wanted:
            continue
        ptap_height = max(nmos_depth, common.PTAP_MINIMUM)
        common.tap(cell, "ptap1", tap_x, -ptap_height, common.PTAP_WIDTH, ptap_height)
        ntap_height = max(pmos_height, NTAP_MINIMUM)
        common.tap(cell, "ntap1", tap_x, pmos_bottom, NTAP_WIDTH, ntap_height)
        supply_via(cell, tap_x + common.PTAP_WIDTH / 2, vss_y, tap=True)
        supply_via(cell, tap_x + NTAP_WIDTH / 2, vdd_y, tap=True)
    for y in (vss_y, vdd_y):
        common.box(cell, "Metal2", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)

    # The deck gives a well of 3 um or more an nBuLay of its own, 1 um inside
    # its edge, which must keep 1.5 um from the nBuLay of the taps (NBL.b).
    # Each stage therefore has a well of its own height on a low strip.
    well_bottom = pmos_bottom - common.NWELL_ENCLOSE
    common.box(cell, "NWell", 0, well_bottom, width, pmos_bottom + NTAP_MINIMUM + common.NWELL_ENCLOSE)
    for tap_x, wanted in zip((left_tap, right_tap), taps):
        if wanted:
            common.box(cell, "NWell", tap_x - common.NWELL_ENCLOSE, well_bottom, tap_x + NTAP_WIDTH + common.NWELL_ENCLOSE,
                       pmos_bottom + max(pmos_height, NTAP_MINIMUM) + common.NWELL_ENCLOSE)
    for origins, columns, gates, nmos_nodes, pmos_nodes in plan:
        height = max(sizes[pmos]["w"] for _, pmos in columns)
        common.box(cell, "NWell", origins[0] - common.NWELL_ENCLOSE, well_bottom, origins[-1] + activ_width + common.NWELL_ENCLOSE,
                   pmos_bottom + height + common.NWELL_ENCLOSE)

    # Ports on the metal of the top cell
    straps = {pin.net: pin.x for pin in pins if pin.kind == "strap"}
    for net in ports:
        if net in SUPPLIES:
            common.label(cell, "Metal2", net, RAIL_WIDTH, vss_y if net == "vss" else vdd_y)
        elif banded and net == "clk":
            common.label(cell, "Metal2", net, LABEL_INSET, clock_low["clk"])
        elif net in spans:
            left, right = spans[net]
            x = right - LABEL_INSET if edges.get(net, -1) > 0 else left + LABEL_INSET
            common.label(cell, "Metal2", net, x, net_y[net])
        elif net in straps:
            common.label(cell, "Metal1", net, straps[net], pmos_bottom / 2)
        else:
            raise ValueError(f"{name}: port {net} has no metal to take its label")

    return cell


def supply_via(cell, x, y, tap=False):
    """Via1 from a source strip or a tap onto a rail, on a pad of the minimum Metal1 area."""
    half = common.VIA_REACH
    width = BAND_PAD_HALF
    if tap:
        half = common.snap(common.METAL_AREA["Metal1"] / (2 * STRIP_WIDTH) + common.GRID)
        width = STRIP_WIDTH / 2
    common.box(cell, "Metal1", x - width, y - half, x + width, y + half)
    common.via(cell, "Via1", x, y, lower="y", upper="x")


def band_pad(cell, x, y):
    common.poly_contact(cell, x, y, axis="y")
    common.box(cell, "Metal1", x - BAND_PAD_HALF, y - common.VIA_REACH, x + BAND_PAD_HALF, y + common.VIA_REACH)
    common.via(cell, "Via1", x, y, lower="y", upper="x")


def channel_pad(cell, x, y, side):
    """Gate contact moved off its column by side (-1 left, 1 right) to clear a busy neighbour."""
    half = common.VIA_REACH
    contact = x + side * PAD_SHIFT
    poly = common.CONTACT / 2 + common.POLY_ENCLOSURE
    common.box(cell, "GatPoly", contact - poly, y - poly, contact + poly, y + poly)
    common.box(cell, "Cont", contact - common.CONTACT / 2, y - common.CONTACT / 2,
               contact + common.CONTACT / 2, y + common.CONTACT / 2)
    common.box(cell, "Metal1", x + side * PAD_NEAR, y - half, x + side * PAD_FAR, y + half)
    common.via(cell, "Via1", x + side * (PAD_NEAR + PAD_FAR) / 2, y, lower="y", upper="x")


def pad_side(pad, pins, net_y, pitch, pmos_bottom):
    """The side of a gate pad whose neighbouring node leaves the pad's height free."""
    half = common.VIA_REACH
    y = net_y[pad.net]
    low, high = y - half - common.METAL_SPACE["Metal1"], y + half + common.METAL_SPACE["Metal1"]
    for side in (-1, 1):
        node_x = pad.x + side * pitch / 2
        busy = False
        for pin in pins:
            if abs(pin.x - node_x) > 1e-6 or pin.kind == "pad":
                continue
            if pin.net not in net_y and pin.kind != "strap":
                continue
            top = pmos_bottom if pin.kind in ("strap", "pmos") else net_y[pin.net] + half
            bottom = 0 if pin.kind in ("strap", "nmos") else net_y[pin.net] - half
            busy = busy or (bottom < high and top > low)
        if not busy:
            return side
    raise ValueError(f"gate pad of {pad.net} at x = {pad.x:.3f} has no free side")


# ------------------------------------------------------------------------------
# Flip-flop
# ------------------------------------------------------------------------------

def build(layout, sizes):
    return build_row(layout, "dff", sizes, DFF_STAGES, DFF_EDGES, ("d", "clk", "rstb", "q", "vdd", "vss"))


if __name__ == "__main__":
    layout = common.new_layout()
    cell = build(layout, common.read_sizes(sizes, "dff"))
    common.write(layout, cell, out)
