# ==============================================================================
# bias.py  Bias cell topology, sizing input and device sizes
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from noatun import design, passives, pump
from noatun.pfd import Cell, nmos, pmos, ports

# NMOS mirror units, one finger each. The pump reference is PUMP_UNITS units,
# the reference device REFERENCE_UNITS, and the resistor branch carries one
# unit, so the pump reference is PUMP_UNITS times the gate voltage over R.
PUMP_UNITS      = 4
REFERENCE_UNITS = 2
RESISTOR_UNITS  = 1
PMOS_FINGERS    = 2
PULL_UP_UNITS   = 3

# Resistors are drawn as series segments of equal length, so that the layout
# folds them into one block of stripes
SEGMENTS        = {"core_r": 8, "filter_r": 4, "preset_r": 2}

SECTIONS = {
    "core":    ("gate_voltage_v", "nmos_l_um", "nmos_ua_per_um", "pmos_l_um", "pmos_ua_per_um",
                "cascode_w_um", "cascode_l_um", "cascode_bias_w_um", "cascode_bias_l_um",
                "resistor_width_um"),
    "filter":  ("resistance_kohm", "resistor_width_um", "cap_w_um", "cap_l_um", "cap_fingers"),
    "vco":     ("current_ua", "supply_coefficient_per_v"),
    "startup": ("inject_w_um", "inject_l_um", "keeper_w_um", "keeper_l_um", "sense_w_um",
                "sense_l_um", "inverter_wn_um", "inverter_wp_um", "inverter_lp_um",
                "cap_w_um", "cap_l_um", "l_um"),
    "preset":  ("resistance_kohm", "resistor_width_um", "switch_wn_um", "switch_wp_um",
                "inverter_wn_um", "inverter_wp_um", "l_um"),
}

SIGNED = {("vco", "supply_coefficient_per_v")}
COUNTS = {("filter", "cap_fingers")}


class BiasError(Exception):
    pass


def series(name, start, end, size):
    return pump.rppd_series(name, start, end, size, SEGMENTS[size])


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------
# The reference holds the gate voltage x of MN1 across RX. MN1 sinks the
# difference between the pull-up MPY and the diode MNY, MNR mirrors MNY into
# the PMOS diode MPD, and MPQ returns a copy into RX: a negative loop that
# settles where MN1 carries twice the resistor current. MN1 runs near its
# zero-temperature-coefficient point, so x, and with it the current, moves
# little over temperature, and the rppd corners follow the NMOS corners.
#
# MPY is fed through RF and CF, because its gate is a direct positive path
# from vbp to y that the loop through x must outrun. Outputs and the reference
# device are cascoded from vc, so that their drains do not follow the supply.
#
# The start-up latch injects into y and vc through MPST and MPSC while t is
# low. MNCS and MPCS lift st with the supply, MNSD pulls it down once x runs,
# and then the keeper MPSU and the injectors turn off and draw nothing.

BIAS = Cell(
    name    = "bias",
    ports   = ports("reset:in iref:inout ivco:inout preset:inout vdd:inout vss:inout"),
    devices = (
        # reference and its loop
        nmos("MN1",   "s1    x     vss   vss", "nmos_reference"),
        nmos("MN1C",  "y     vc    s1    vss", "cascode_reference"),
        nmos("MNY",   "y     y     vss   vss", "nmos_diode"),
        nmos("MNRA",  "r     y     vss   vss", "nmos_half_unit"),
        nmos("MNRB",  "r     y     vss   vss", "nmos_half_unit"),
        nmos("MNRC",  "vbp   vc    r     vss", "cascode_resistor"),
        pmos("MPD",   "vbp   vbp   vdd   vdd", "pmos_unit"),
        pmos("MPQA",  "x     vbp   vdd   vdd", "pmos_half"),
        pmos("MPQB",  "x     vbp   vdd   vdd", "pmos_half"),
        pmos("MPYA",  "y     vbpf  vdd   vdd", "pmos_pull_up_half"),
        pmos("MPYB",  "y     vbpf  vdd   vdd", "pmos_pull_up_half"),
        *series("RX", "x", "vss", "core_r"),
        *series("RF", "vbp", "vbpf", "filter_r"),
        pmos("MPCF",  "vdd   vbpf  vdd   vdd", "filter_cap"),
        # cascode bias
        pmos("MPCA",  "vc    vbp   vdd   vdd", "pmos_half"),
        pmos("MPCB",  "vc    vbp   vdd   vdd", "pmos_half"),
        nmos("MNCB",  "vc    vc    vss   vss", "cascode_bias"),
        # outputs
        nmos("MNOA",  "so    x     vss   vss", "nmos_pump_half"),
        nmos("MNOB",  "so    x     vss   vss", "nmos_pump_half"),
        nmos("MNOC",  "iref  vc    so    vss", "cascode_pump"),
        nmos("MNVA",  "sv    x     vss   vss", "nmos_vco_half"),
        nmos("MNVB",  "sv    x     vss   vss", "nmos_vco_half"),
        nmos("MNVC",  "ivco  vc    sv    vss", "cascode_vco"),
        # row end dummies
        nmos("MNXL",  "vss   vss   vss   vss", "nmos_unit"),
        nmos("MNXR",  "vss   vss   vss   vss", "nmos_unit"),
        nmos("MNYL",  "vss   vss   vss   vss", "nmos_half_unit"),
        nmos("MNYR",  "vss   vss   vss   vss", "nmos_half_unit"),
        pmos("MPDL",  "vdd   vdd   vdd   vdd", "pmos_half"),
        pmos("MPDR",  "vdd   vdd   vdd   vdd", "pmos_half"),
        # start-up latch
        pmos("MPST",  "y     t     vdd   vdd", "inject"),
        pmos("MPSC",  "vc    t     vdd   vdd", "inject"),
        pmos("MPSU",  "st    t     vdd   vdd", "keeper"),
        nmos("MNSD",  "st    x     vss   vss", "sense"),
        nmos("MNTI",  "t     st    vss   vss", "inverter_n"),
        pmos("MPTI",  "t     st    vdd   vdd", "inverter_p"),
        nmos("MNCS",  "st    vdd   st    vss", "startup_cap"),
        pmos("MPCS",  "vdd   st    vdd   vdd", "startup_cap"),
        # preset divider, on while reset is high
        nmos("MNRI",  "rb    reset vss   vss", "preset_logic_n"),
        pmos("MPRI",  "rb    reset vdd   vdd", "preset_logic_p"),
        pmos("MPPS",  "pt    rb    vdd   vdd", "preset_switch_p"),
        *series("RPT", "pt", "preset", "preset_r"),
        *series("RPB", "preset", "pb", "preset_r"),
        nmos("MNPS",  "pb    reset vss   vss", "preset_switch_n"),
    ),
)

CELLS = (BIAS,)

# Mirror rows, left to right, for the layout and the centroid check
ROWS = {
    "mirror_x": ("MNXL", "MNVA", "MNOA", "MN1", "MNOB", "MNVB", "MNXR"),
    "mirror_y": ("MNYL", "MNRA", "MNY", "MNRB", "MNYR"),
    "mirror_p": ("MPDL", "MPYA", "MPCA", "MPQA", "MPD", "MPQB", "MPCB", "MPYB", "MPDR"),
}


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class BiasInput:
    source:  str
    kit:     str
    pump:    Path
    groups:  dict


def is_bias_input(data):
    return "core" in data and "startup" in data


def load(path):
    path = Path(path)
    data = design.read_toml(path, BiasError)
    try:
        kit = design.check_kit(data)
        design.check_reference(data, "pump", "the pump sizing input whose reference "
                               "current the cell makes")
        groups = {name: design.check_group(data, name, fields, check_value)
                  for name, fields in SECTIONS.items()}
        design.check_unknown(data, ["kit", "pump", *SECTIONS])
    except (BiasError, design.DesignError) as error:
        raise BiasError(f"{path}: {error}") from None

    coefficient = groups["vco"]["supply_coefficient_per_v"]
    if coefficient != 0:
        raise BiasError(f"{path}: [vco] supply_coefficient_per_v = {coefficient:g}; only 0 "
                        "is built, because the VCO's supply branch follows the supply")
    return BiasInput(source=design.source_name(path), kit=kit, pump=path.parent / data["pump"],
                     groups=groups)


def check_value(group, field, value):
    return design.check_number(group, field, value, signed=(group, field) in SIGNED,
                               whole=(group, field) in COUNTS)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def reference_current(bias_input):
    """The pump's reference current, in A, and the pump input it came from."""
    try:
        pump_input = pump.load(bias_input.pump)
        _, figures = pump.size(pump_input)
    except pump.PumpError as error:
        raise BiasError(str(error)) from None
    return figures["reference_current_a"], pump_input


def vco_units(bias_input, unit):
    """Even number of NMOS units nearest to the VCO reference current."""
    current = bias_input.groups["vco"]["current_ua"] * 1e-6
    units   = 2 * round(current / unit / 2)
    if units < 2:
        raise BiasError(f"[vco] current_ua = {current * 1e6:g} is under two units of "
                        f"{unit * 1e6:.3f} uA")
    return units


def checked(label, width, fingers=1):
    try:
        return pump.check_width(label, width, fingers)
    except pump.PumpError as error:
        raise BiasError(str(error)) from None


def classes(bias_input, unit, vco):
    """Model-free size of every MOS class: total width, length, fingers."""
    core, startup = bias_input.groups["core"], bias_input.groups["startup"]
    preset, filtered = bias_input.groups["preset"], bias_input.groups["filter"]
    microamps = unit * 1e6

    # The diode row splits a unit in two fingers, so units are set on twice the grid
    finger   = pump.on_grid(microamps / core["nmos_ua_per_um"], 2 * pump.GRID)
    pmos_w   = pump.on_grid(microamps / core["pmos_ua_per_um"], PMOS_FINGERS * pump.GRID)
    nmos_l   = core["nmos_l_um"]
    pmos_l   = core["pmos_l_um"]
    cascode  = core["cascode_w_um"]
    cascode_l = core["cascode_l_um"]
    sizes = {
        "nmos_unit":          (finger,                        nmos_l, 1),
        "nmos_half_unit":     (finger / 2,                    nmos_l, 1),
        "nmos_diode":         (finger,                        nmos_l, 2),
        "nmos_reference":     (REFERENCE_UNITS * finger,      nmos_l, REFERENCE_UNITS),
        "nmos_pump_half":     (PUMP_UNITS // 2 * finger,      nmos_l, PUMP_UNITS // 2),
        "nmos_vco_half":      (vco // 2 * finger,             nmos_l, vco // 2),
        "pmos_unit":          (pmos_w,                        pmos_l, PMOS_FINGERS),
        "pmos_half":          (pmos_w / 2,                    pmos_l, PMOS_FINGERS // 2),
        "pmos_pull_up_half":  (PULL_UP_UNITS * pmos_w / 2,    pmos_l, PULL_UP_UNITS),
        "cascode_reference":  (REFERENCE_UNITS * cascode,     cascode_l, REFERENCE_UNITS),
        "cascode_resistor":   (RESISTOR_UNITS * cascode,      cascode_l, RESISTOR_UNITS),
        "cascode_pump":       (PUMP_UNITS * cascode,          cascode_l, PUMP_UNITS),
        "cascode_vco":        (vco * cascode,                 cascode_l, vco),
        "cascode_bias":       (core["cascode_bias_w_um"],     core["cascode_bias_l_um"], 1),
        "filter_cap":         (filtered["cap_w_um"],          filtered["cap_l_um"],
                               int(filtered["cap_fingers"])),
        "inject":             (startup["inject_w_um"],        startup["inject_l_um"], 1),
        "keeper":             (startup["keeper_w_um"],        startup["keeper_l_um"], 1),
        "sense":              (startup["sense_w_um"],         startup["sense_l_um"], 1),
        "inverter_n":         (startup["inverter_wn_um"],     startup["l_um"], 1),
        "inverter_p":         (startup["inverter_wp_um"],     startup["inverter_lp_um"], 1),
        "startup_cap":        (startup["cap_w_um"],           startup["cap_l_um"], 1),
        "preset_logic_n":     (preset["inverter_wn_um"],      preset["l_um"], 1),
        "preset_logic_p":     (preset["inverter_wp_um"],      preset["l_um"], 1),
        "preset_switch_n":    (preset["switch_wn_um"],        preset["l_um"], 1),
        "preset_switch_p":    (preset["switch_wp_um"],        preset["l_um"], 1),
    }
    for name, (width, _, fingers) in sizes.items():
        checked(name, round(width, 6), fingers)
    return {name: (round(width, 6), length, fingers)
            for name, (width, length, fingers) in sizes.items()}


def size(bias_input):
    """Device sizes of the bias cell and the figures they were sized from."""
    current, pump_input = reference_current(bias_input)
    unit    = current / PUMP_UNITS
    vco     = vco_units(bias_input, unit)
    mos     = classes(bias_input, unit, vco)
    core    = bias_input.groups["core"]
    target  = core["gate_voltage_v"] / (RESISTOR_UNITS * unit)
    filtered, preset = bias_input.groups["filter"], bias_input.groups["preset"]
    wanted  = {"core_r":   (target, core["resistor_width_um"]),
               "filter_r": (filtered["resistance_kohm"] * 1e3, filtered["resistor_width_um"]),
               "preset_r": (preset["resistance_kohm"] * 1e3, preset["resistor_width_um"])}

    try:
        spec  = pump.pump_current(pump_input)[1]
        table = passives.load(spec.table)
        resistors = {name: passives.size_resistor(table, ohms / SEGMENTS[name], width)
                     for name, (ohms, width) in wanted.items()}
    except (passives.PassivesError, pump.PumpError) as error:
        raise BiasError(str(error)) from None

    devices = {}
    for device in BIAS.devices:
        if device.model == "rppd":
            resistor = resistors[device.width]
            devices[device.name] = {"model": "rppd", "w": resistor.width_um,
                                    "l": resistor.length_um, "b": 0}
        else:
            width, length, fingers = mos[device.width]
            devices[device.name] = {"model": device.model, "w": width, "l": length,
                                    "ng": fingers}

    drawn = resistors["core_r"].ohms * SEGMENTS["core_r"]
    figures = {
        "pump_source":          pump_input.source,
        "unit_current_a":       unit,
        "pump_reference_a":     current,
        "vco_units":            vco,
        "vco_reference_a":      vco * unit,
        "gate_voltage_v":       core["gate_voltage_v"],
        "core_resistor_ohm":    drawn,
        "predicted_pump_a":     PUMP_UNITS * core["gate_voltage_v"] / drawn,
        "predicted_vco_a":      vco * core["gate_voltage_v"] / drawn,
        "filter_resistor_ohm":  resistors["filter_r"].ohms * SEGMENTS["filter_r"],
        "preset_resistor_ohm":  resistors["preset_r"].ohms * SEGMENTS["preset_r"],
    }
    return {BIAS.name: devices}, figures
