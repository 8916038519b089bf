# ==============================================================================
# filter.py  Loop filter topology, sizing input and device sizes
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from noatun import design, loop, passives, pump, sizing
from noatun.pfd import Cell, nmos, pmos, ports

SECTIONS = {
    "gate": ("pass_wn_um", "pass_wp_um", "pass_l_um", "pull_w_um", "pull_l_um",
             "inverter_wn_um", "inverter_wp_um", "inverter_l_um"),
}

WIDTH_FIELDS = ("pass_wn_um", "pass_wp_um", "pull_w_um", "inverter_wn_um", "inverter_wp_um")


class FilterError(Exception):
    pass


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------
# R runs from filt to the zero node zr, C1 from zr to vss and C2 from filt to
# vss, with the bottom plates on vss. The pin gate joins filt to vctrl while
# reset is high. While reset is low MPU holds the middle gm of the NMOS pair at
# vdd, so MNG1 sees its gate under its source, and MNG2 leaks from vdd into the
# pin rather than from the filter. The bias cell's preset drives the same vctrl
# net in the PLL, and reaches filt through this gate.

def units(prefix, nets, size, count):
    """Capacitor units named prefix plus A, B, ... in parallel."""
    return tuple(pump.cmim(f"{prefix}{chr(ord('A') + index)}", nets, size) for index in range(count))


def cell(c1_count, c2_count):
    return Cell(
        name    = "loop_filter",
        ports   = ports("reset:in filt:inout vctrl:inout vdd:inout vss:inout"),
        devices = (
            # filter
            pump.rppd("R1", "filt zr vss", "r"),
            *units("C1", "zr vss", "c1", c1_count),
            *units("C2", "filt vss", "c2", c2_count),
            # pin gate
            nmos("MNG1",  "filt  reset gm    vss", "pass_n"),
            nmos("MNG2",  "gm    reset vctrl vss", "pass_n"),
            pmos("MPU",   "gm    reset vdd   vdd", "pull"),
            pmos("MPG",   "filt  rb    vctrl vdd", "pass_p"),
            nmos("MNI",   "rb    reset vss   vss", "inverter_n"),
            pmos("MPI",   "rb    reset vdd   vdd", "inverter_p"),
        ),
    )


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class FilterInput:
    source:  str
    kit:     str
    loop:    Path
    groups:  dict


def is_filter_input(data):
    return "gate" in data and "loop" in data


def load(path):
    path = Path(path)
    data = design.read_toml(path, FilterError)
    try:
        kit = design.check_kit(data)
        design.check_reference(data, "loop", "the loop sizing input whose filter is drawn")
        groups = {name: design.check_group(data, name, fields, check_value)
                  for name, fields in SECTIONS.items()}
        design.check_unknown(data, ["kit", "loop", *SECTIONS])
    except (FilterError, design.DesignError, pump.PumpError) as error:
        raise FilterError(f"{path}: {error}") from None
    return FilterInput(source=design.source_name(path), kit=kit, loop=path.parent / data["loop"],
                       groups=groups)


def check_value(group, field, value):
    value = design.check_number(group, field, value)
    if field in WIDTH_FIELDS:
        pump.check_width(f"[{group}] {field}", value)
    elif value < design.LENGTH_MINIMUM - design.TOLERANCE:
        raise design.DesignError(f"[{group}] {field} = {value:g} is under the minimum length "
                                 f"of {design.LENGTH_MINIMUM} um")
    return value


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def drawn(filter_input):
    """The resized loop's drawn R, C1 and C2, and the loop input they came from."""
    try:
        spec = sizing.load(filter_input.loop)
    except sizing.SizingError as error:
        raise FilterError(str(error)) from None
    if not spec.resizes:
        raise FilterError(f"{spec.source} analyses a fixed filter; the loop filter is drawn "
                          "from a resized loop")
    try:
        ideal, devices, _ = sizing.size(spec)
    except (sizing.SizingError, passives.PassivesError) as error:
        raise FilterError(str(error)) from None
    return ideal, devices, spec


def size(filter_input):
    """Device sizes of the loop filter and the figures they were sized from."""
    ideal, (resistor, c1, c2), spec = drawn(filter_input)
    gate = filter_input.groups["gate"]
    mos = {
        "pass_n":     (gate["pass_wn_um"],     gate["pass_l_um"]),
        "pass_p":     (gate["pass_wp_um"],     gate["pass_l_um"]),
        "pull":       (gate["pull_w_um"],      gate["pull_l_um"]),
        "inverter_n": (gate["inverter_wn_um"], gate["inverter_l_um"]),
        "inverter_p": (gate["inverter_wp_um"], gate["inverter_l_um"]),
    }

    topology = cell(c1.units, c2.units)
    devices = {}
    for device in topology.devices:
        if device.model == "rppd":
            devices[device.name] = {"model": "rppd", "w": resistor.width_um,
                                    "l": resistor.length_um, "b": 0}
        elif device.model == "cap_cmim":
            side = (c1 if device.width == "c1" else c2).side_um
            devices[device.name] = {"model": "cap_cmim", "w": side, "l": side}
        else:
            width, length = mos[device.width]
            devices[device.name] = {"model": device.model, "w": round(width, 6),
                                    "l": length, "ng": 1}

    drawn_filter = loop.Filter(r=resistor.ohms, c1=c1.farads, c2=c2.farads)
    figures = {
        "loop_source": spec.source,
        "r_ohm":       resistor.ohms,
        "c1_f":        c1.farads,
        "c2_f":        c2.farads,
        "c1_units":    c1.units,
        "c2_units":    c2.units,
        "zero_hz":     loop.zero_hz(drawn_filter),
        "pole_hz":     loop.pole_hz(drawn_filter),
    }
    return topology, {topology.name: devices}, figures
