# ==============================================================================
# vco.py  Ring VCO topology, sizing input and device sizes
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from noatun import bias, design, passives, pump, vcotable
from noatun.pfd import Cell, nmos, pmos, ports

BAND_BITS       = 3
LEG_HALF_UNITS  = (2, 4, 8)
STAGES          = 5

SECTIONS = {
    "reference": ("pmos_w_um", "pmos_l_um", "nmos_w_um", "nmos_l_um"),
    "band":      ("fixed_units", "cap_units", "cap_fingers"),
    "control":   ("w_um", "l_um", "fingers", "resistance_kohm", "resistor_width_um"),
    "supply":    ("w_um", "l_um", "resistance_kohm", "resistor_width_um"),
    "legs":      ("half_unit_w_um", "l_um", "base_units", "switch_w_um", "switch_l_um",
                  "inverter_wn_um", "inverter_wp_um", "inverter_l_um"),
    "ring":      ("wn_um", "wp_um", "l_um"),
    "restorer":  ("rail_wn_um", "rail_wp_um", "ratio_wn_um", "ratio_wp_um", "out_wn_um",
                  "out_wp_um", "l_um"),
}

COUNTS   = {("band", "cap_fingers"), ("control", "fingers"), ("legs", "base_units")}

# The supply branch's resistor is long, so it is drawn as equal segments
SEGMENTS = {"control_r": 1, "supply_r": 4}


class VcoError(Exception):
    pass


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------
# The bias cell sinks its VCO reference out of ivco. MPF copies it into the
# NMOS band unit MNF, from which MNX takes the fixed band current and MNK caps
# the control current of the V-to-I MNV. Both sink from the sum node pb, and
# MPTC sources the supply branch's current into it. MPB mirrors the sum into
# the ring rail vr through the base leg and the switched legs of the band
# bits. The ring of five inverters runs on vr alone, so its frequency follows
# the rail current and not the supply. The restorer brings the rail swing to
# full-rail edges.

def stage(index):
    before = f"n{STAGES if index == 1 else index - 1}"
    return (pmos(f"MPD{index}", f"n{index} {before} vr    vr",  "ring_p"),
            nmos(f"MND{index}", f"n{index} {before} vss   vss", "ring_n"))


def rppd_segments(name, start, end, size):
    return pump.rppd_series(name, start, end, size, SEGMENTS[size])


VCO = Cell(
    name    = "vco",
    ports   = ports("band0:in band1:in band2:in vctrl:in ivco:inout out:out vdd:inout vss:inout"),
    devices = (
        # reference and band unit
        pmos("MPR",  "ivco  ivco  vdd   vdd", "reference_p"),
        pmos("MPF",  "nf    ivco  vdd   vdd", "reference_p"),
        nmos("MNF",  "nf    nf    vss   vss", "reference_n"),
        nmos("MNX",  "pb    nf    vss   vss", "fixed"),
        # V-to-I, its resistor and its cap
        nmos("MNV",  "pb    vctrl sv    vss", "control"),
        *rppd_segments("RV", "sv", "cv", "control_r"),
        nmos("MNK",  "cv    nf    vss   vss", "cap"),
        # supply branch
        pmos("MPT",  "pt    pt    vdd   vdd", "supply"),
        *rppd_segments("RT", "pt", "vss", "supply_r"),
        pmos("MPTC", "pb    pt    vdd   vdd", "supply"),
        # sum diode and band legs
        pmos("MPB",  "pb    pb    vdd   vdd", "diode"),
        pmos("MPL0", "vr    pb    vdd   vdd", "leg_base"),
        pmos("MPL1", "m1    pb    vdd   vdd", "leg_1"),
        pmos("MPL2", "m2    pb    vdd   vdd", "leg_2"),
        pmos("MPL4", "m4    pb    vdd   vdd", "leg_4"),
        pmos("MPW1", "vr    bb0   m1    vdd", "switch"),
        pmos("MPW2", "vr    bb1   m2    vdd", "switch"),
        pmos("MPW4", "vr    bb2   m4    vdd", "switch"),
        # band bit inverters
        nmos("MNC0", "bb0   band0 vss   vss", "inverter_n"),
        pmos("MPC0", "bb0   band0 vdd   vdd", "inverter_p"),
        nmos("MNC1", "bb1   band1 vss   vss", "inverter_n"),
        pmos("MPC1", "bb1   band1 vdd   vdd", "inverter_p"),
        nmos("MNC2", "bb2   band2 vss   vss", "inverter_n"),
        pmos("MPC2", "bb2   band2 vdd   vdd", "inverter_p"),
        # ring
        *(device for index in range(1, STAGES + 1) for device in stage(index)),
        # restorer
        pmos("MPE1", "r1    n{0}  vr    vr".format(STAGES), "rail_p"),
        nmos("MNE1", "r1    n{0}  vss   vss".format(STAGES), "rail_n"),
        pmos("MPE2", "r2    r1    vdd   vdd", "ratio_p"),
        nmos("MNE2", "r2    r1    vss   vss", "ratio_n"),
        pmos("MPE3", "out   r2    vdd   vdd", "out_p"),
        nmos("MNE3", "out   r2    vss   vss", "out_n"),
    ),
)

CELLS = (VCO,)


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class VcoInput:
    source: str
    kit:    str
    bias:   Path
    table:  Path
    groups: dict


def is_vco_input(data):
    return "ring" in data and "legs" in data


def load(path):
    path = Path(path)
    data = design.read_toml(path, VcoError)
    try:
        kit = design.check_kit(data)
        design.check_reference(data, "bias", "the bias sizing input whose VCO reference feeds "
                               "the cell")
        design.check_reference(data, "table", "the characterisation table of the ring")
        groups = {name: design.check_group(data, name, fields, check_value)
                  for name, fields in SECTIONS.items()}
        design.check_unknown(data, ["kit", "bias", "table", *SECTIONS])
    except (VcoError, design.DesignError) as error:
        raise VcoError(f"{path}: {error}") from None
    return VcoInput(source=design.source_name(path), kit=kit, bias=path.parent / data["bias"],
                    table=path.parent / data["table"], groups=groups)


def check_value(group, field, value):
    return design.check_number(group, field, value, whole=(group, field) in COUNTS)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def checked(label, width, fingers=1):
    try:
        return pump.check_width(label, round(width, 6), fingers)
    except pump.PumpError as error:
        raise VcoError(str(error)) from None


def classes(vco_input, diode_units):
    """Total width, length and fingers of every MOS class."""
    groups    = vco_input.groups
    reference = groups["reference"]
    band      = groups["band"]
    control   = groups["control"]
    supply    = groups["supply"]
    legs      = groups["legs"]
    ring      = groups["ring"]
    restorer  = groups["restorer"]
    half      = legs["half_unit_w_um"]
    unit_n    = reference["nmos_w_um"]
    base      = int(legs["base_units"])

    sizes = {
        "reference_p": (reference["pmos_w_um"],               reference["pmos_l_um"], 1),
        "reference_n": (unit_n,                               reference["nmos_l_um"], 1),
        "fixed":       (pump.on_grid(band["fixed_units"] * unit_n), reference["nmos_l_um"], 1),
        "cap":         (pump.on_grid(band["cap_units"] * unit_n, band["cap_fingers"] * pump.GRID),
                        reference["nmos_l_um"], int(band["cap_fingers"])),
        "control":     (control["w_um"],                      control["l_um"], int(control["fingers"])),
        "supply":      (supply["w_um"],                       supply["l_um"], 1),
        "diode":       (diode_units * half,                   legs["l_um"], diode_units),
        "leg_base":    (base * half,                          legs["l_um"], base),
        "leg_1":       (LEG_HALF_UNITS[0] * half,             legs["l_um"], LEG_HALF_UNITS[0]),
        "leg_2":       (LEG_HALF_UNITS[1] * half,             legs["l_um"], LEG_HALF_UNITS[1]),
        "leg_4":       (LEG_HALF_UNITS[2] * half,             legs["l_um"], LEG_HALF_UNITS[2]),
        "switch":      (legs["switch_w_um"],                  legs["switch_l_um"], 1),
        "inverter_n":  (legs["inverter_wn_um"],               legs["inverter_l_um"], 1),
        "inverter_p":  (legs["inverter_wp_um"],               legs["inverter_l_um"], 1),
        "ring_n":      (ring["wn_um"],                        ring["l_um"], 1),
        "ring_p":      (ring["wp_um"],                        ring["l_um"], 1),
        "rail_n":      (restorer["rail_wn_um"],               restorer["l_um"], 1),
        "rail_p":      (restorer["rail_wp_um"],               restorer["l_um"], 1),
        "ratio_n":     (restorer["ratio_wn_um"],              restorer["l_um"], 1),
        "ratio_p":     (restorer["ratio_wp_um"],              restorer["l_um"], 1),
        "out_n":       (restorer["out_wn_um"],                restorer["l_um"], 1),
        "out_p":       (restorer["out_wp_um"],                restorer["l_um"], 1),
    }
    return {name: (checked(name, width, fingers), length, fingers)
            for name, (width, length, fingers) in sizes.items()}


def rail_scale(vco_input, diode_units, code):
    """Rail current over the sum current at a band code, from the leg widths."""
    base = int(vco_input.groups["legs"]["base_units"])
    on   = sum(units for bit, units in enumerate(LEG_HALF_UNITS) if code >> bit & 1)
    return (base + on) / diode_units


def reference_current(vco_input):
    """The bias cell's VCO reference in A, as its sizing predicts it."""
    try:
        bias_input  = bias.load(vco_input.bias)
        _, figures  = bias.size(bias_input)
        _, spec     = pump.pump_current(pump.load(bias_input.pump))
    except (bias.BiasError, pump.PumpError) as error:
        raise VcoError(str(error)) from None
    return figures["vco_reference_a"], spec


def size(vco_input):
    """Device sizes of the VCO and the figures they were sized from."""
    reference, spec = reference_current(vco_input)
    try:
        table  = vcotable.load(vco_input.table)
        picked = vcotable.pick(table, vco_input)
    except vcotable.TableError as error:
        raise VcoError(f"{vco_input.source}: {error}") from None
    mos = classes(vco_input, picked.diode_units)

    control, supply = vco_input.groups["control"], vco_input.groups["supply"]
    wanted = {"control_r": (picked.control_ohm, control["resistor_width_um"]),
              "supply_r":  (picked.supply_ohm, supply["resistor_width_um"])}
    try:
        parts     = passives.load(spec.table)
        resistors = {name: passives.size_resistor(parts, ohms / SEGMENTS[name], width)
                     for name, (ohms, width) in wanted.items()}
    except passives.PassivesError as error:
        raise VcoError(str(error)) from None

    devices = {}
    for device in VCO.devices:
        if device.model == "rppd":
            resistor = resistors[device.width]
            devices[device.name] = {"model": "rppd", "w": resistor.width_um,
                                    "l": resistor.length_um, "b": 0}
        else:
            width, length, fingers = mos[device.width]
            devices[device.name] = {"model": device.model, "w": width, "l": length,
                                    "ng": fingers}

    figures = {
        "bias_source":        str(vco_input.bias),
        "reference_a":        reference,
        "diode_units":        picked.diode_units,
        "control_ohm":        resistors["control_r"].ohms * SEGMENTS["control_r"],
        "supply_ohm":         resistors["supply_r"].ohms * SEGMENTS["supply_r"],
        "transistors":        sum(1 for device in VCO.devices if device.model != "rppd"),
        "prediction":         picked.prediction,
    }
    return {VCO.name: devices}, figures
