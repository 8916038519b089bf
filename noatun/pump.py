# ==============================================================================
# pump.py  Charge pump topology, sizing input and device sizes
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from noatun import design, loop, passives, sizing
from noatun.pfd import Cell, Device, nmos, pmos, ports

GRID           = 0.01
TOLERANCE      = 1e-6
FINGER_MINIMUM = 0.15
CODES          = 4

SECTIONS = {
    "kit":          None,
    "loop":         None,
    "trim":         ("nominal_code",),
    "mirror":       ("pmos_l_um", "pmos_ua_per_um", "nmos_l_um", "nmos_ua_per_um",
                     "pmos_fingers"),
    "switch":       ("up_w_um", "dn_w_um", "replica_up_w_um", "replica_dn_w_um", "l_um"),
    "amplifier":    ("p_tail_ratio", "n_tail_ratio", "n_pair_w_um", "n_pair_l_um",
                     "p_pair_w_um", "p_pair_l_um", "p_load_w_um", "p_load_l_um",
                     "n_load_w_um", "n_load_l_um"),
    "logic":        ("wn_um", "wp_um", "l_um"),
    "driver":       ("first_wn_um", "first_wp_um", "up_middle_wn_um", "up_middle_wp_um",
                     "up_last_wn_um", "up_last_wp_um", "dn_last_wn_um", "dn_last_wp_um"),
    "hold":         ("w_um", "l_um"),
    "floor":        ("current_ratio", "density_ratio", "follower_w_um", "follower_l_um"),
    "compensation": ("capacitance_pf", "resistance_kohm", "resistor_width_um"),
}


class PumpError(Exception):
    pass


def rppd(name, nets, size):
    return Device(name, "rppd", tuple(nets.split()), size)


def cmim(name, nets, size):
    return Device(name, "cap_cmim", tuple(nets.split()), size)


def rppd_series(name, start, end, size, count):
    """Segments name1, name2, ... of one resistor from start to end, body at vss."""
    nodes = [start, *(f"{name.lower()}{index}" for index in range(1, count)), end]
    return tuple(rppd(f"{name}{index + 1}", f"{nodes[index]} {nodes[index + 1]} vss", size)
                 for index in range(count))


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------
# Device nets are drain, gate, source and bulk; rppd takes its two ends and the
# body, cap_cmim its top and bottom plates. The last field names a size class.
#
# The amplifier holds the replica drain rep at the output voltage by setting the
# NMOS gates (nbias); the PMOS gates follow the reference diode. Each mirror row
# is common-centroid about the replica device, in the order
# dummy, leg 2, leg 1, unit, replica, unit, leg 1, leg 2, dummy.
#
# While UP and DN are both off, each leg joins its PMOS and NMOS mirror sources
# through a series pair, so that neither source floats into conduction and
# drains its charge into the output. The floor follower MNF keeps nbias at the
# gate voltage of MNFB, so that the amplifier can't switch the NMOS legs off
# when the control voltage reaches vdd and the replica can no longer follow.

CHARGE_PUMP = Cell(
    name    = "charge_pump",
    ports   = ports("up:in dn:in pump0:in pump1:in iref:inout out:inout vdd:inout vss:inout"),
    devices = (
        # reference diode, behind a switch like those of the legs so that the
        # drop across the switches does not move the mirror ratio
        pmos("MPSR",  "pr    vss   vdd   vdd", "replica_up_switch"),
        pmos("MPR",   "iref  iref  pr    vdd", "pmos_full"),
        # replica slice
        pmos("MPSX",  "px    vss   vdd   vdd", "replica_up_switch"),
        pmos("MPX",   "rep   iref  px    vdd", "pmos_full"),
        nmos("MNX",   "rep   nbias nx    vss", "nmos_full"),
        nmos("MNSX",  "nx    vdd   vss   vss", "replica_dn_switch"),
        # unit leg, always on
        pmos("MPSU",  "pu    upb   vdd   vdd", "up_switch"),
        pmos("MPUA",  "out   iref  pu    vdd", "pmos_half"),
        pmos("MPUB",  "out   iref  pu    vdd", "pmos_half"),
        nmos("MNUA",  "out   nbias nu    vss", "nmos_half"),
        nmos("MNUB",  "out   nbias nu    vss", "nmos_half"),
        nmos("MNSU",  "nu    dnd   vss   vss", "dn_switch"),
        # leg of weight 1, pump0
        pmos("MPS1",  "p1    upb   vdd   vdd", "up_switch"),
        pmos("MP1A",  "out   pg0   p1    vdd", "pmos_half"),
        pmos("MP1B",  "out   pg0   p1    vdd", "pmos_half"),
        nmos("MN1A",  "out   ng0   n1    vss", "nmos_half"),
        nmos("MN1B",  "out   ng0   n1    vss", "nmos_half"),
        nmos("MNS1",  "n1    dnd   vss   vss", "dn_switch"),
        # leg of weight 2, pump1
        pmos("MPS2",  "p2    upb   vdd   vdd", "up_switch_double"),
        pmos("MP2A",  "out   pg1   p2    vdd", "pmos_full"),
        pmos("MP2B",  "out   pg1   p2    vdd", "pmos_full"),
        nmos("MN2A",  "out   ng1   n2    vss", "nmos_full"),
        nmos("MN2B",  "out   ng1   n2    vss", "nmos_full"),
        nmos("MNS2",  "n2    dnd   vss   vss", "dn_switch_double"),
        # row end dummies
        pmos("MPDL",  "vdd   vdd   vdd   vdd", "pmos_half"),
        pmos("MPDR",  "vdd   vdd   vdd   vdd", "pmos_half"),
        nmos("MNDL",  "vss   vss   vss   vss", "nmos_half"),
        nmos("MNDR",  "vss   vss   vss   vss", "nmos_half"),
        # source holds, on while UP and DN are both off
        pmos("MPHU",  "pu    dnd   hu    vdd", "hold"),
        nmos("MNHU",  "hu    upb   nu    vss", "hold"),
        pmos("MPH1",  "p1    dnd   h1    vdd", "hold"),
        nmos("MNH1",  "h1    upb   n1    vss", "hold"),
        pmos("MPH2",  "p2    dnd   h2    vdd", "hold_double"),
        nmos("MNH2",  "h2    upb   n2    vss", "hold_double"),
        # UP driver of three inverters and DN driver of two, each with the
        # same first stage
        nmos("MNVA",  "upx   up    vss   vss", "first_n"),
        pmos("MPVA",  "upx   up    vdd   vdd", "first_p"),
        nmos("MNVB",  "upy   upx   vss   vss", "up_middle_n"),
        pmos("MPVB",  "upy   upx   vdd   vdd", "up_middle_p"),
        nmos("MNVC",  "upb   upy   vss   vss", "up_last_n"),
        pmos("MPVC",  "upb   upy   vdd   vdd", "up_last_p"),
        nmos("MNWA",  "dnx   dn    vss   vss", "first_n"),
        pmos("MPWA",  "dnx   dn    vdd   vdd", "first_p"),
        nmos("MNWB",  "dnd   dnx   vss   vss", "dn_last_n"),
        pmos("MPWB",  "dnd   dnx   vdd   vdd", "dn_last_p"),
        # trim bit 0
        nmos("MNE0",  "en0b  pump0 vss   vss", "logic_n"),
        pmos("MPE0",  "en0b  pump0 vdd   vdd", "logic_p"),
        nmos("MNN0",  "ng0   pump0 nbias vss", "logic_n"),
        pmos("MPN0",  "ng0   en0b  nbias vdd", "logic_p"),
        nmos("MNO0",  "ng0   en0b  vss   vss", "logic_n"),
        nmos("MNP0",  "pg0   pump0 iref  vss", "logic_n"),
        pmos("MPP0",  "pg0   en0b  iref  vdd", "logic_p"),
        pmos("MPO0",  "pg0   pump0 vdd   vdd", "logic_p"),
        # trim bit 1
        nmos("MNE1",  "en1b  pump1 vss   vss", "logic_n"),
        pmos("MPE1",  "en1b  pump1 vdd   vdd", "logic_p"),
        nmos("MNN1",  "ng1   pump1 nbias vss", "logic_n"),
        pmos("MPN1",  "ng1   en1b  nbias vdd", "logic_p"),
        nmos("MNO1",  "ng1   en1b  vss   vss", "logic_n"),
        nmos("MNP1",  "pg1   pump1 iref  vss", "logic_n"),
        pmos("MPP1",  "pg1   en1b  iref  vdd", "logic_p"),
        pmos("MPO1",  "pg1   pump1 vdd   vdd", "logic_p"),
        # amplifier tails
        pmos("MPT",   "tp    iref  vdd   vdd", "p_tail"),
        pmos("MPB",   "nb    iref  vdd   vdd", "pmos_full"),
        nmos("MNB",   "nb    nb    vss   vss", "nmos_full"),
        nmos("MNT",   "tn    nb    vss   vss", "n_tail"),
        # NMOS pair, output mirrored both ways
        nmos("MNIA",  "da    rep   tn    vss", "n_pair"),
        nmos("MNIB",  "db    out   tn    vss", "n_pair"),
        pmos("MPLA",  "da    da    vdd   vdd", "p_load"),
        pmos("MPLB",  "db    db    vdd   vdd", "p_load"),
        pmos("MPOA",  "nbias da    vdd   vdd", "p_load"),
        pmos("MPOB",  "dc    db    vdd   vdd", "p_load"),
        nmos("MNLC",  "dc    dc    vss   vss", "n_load"),
        nmos("MNOC",  "nbias dc    vss   vss", "n_load"),
        # PMOS pair
        pmos("MPIA",  "pa    rep   tp    vdd", "p_pair"),
        pmos("MPIB",  "nbias out   tp    vdd", "p_pair"),
        nmos("MNLA",  "pa    pa    vss   vss", "n_load"),
        nmos("MNOA",  "nbias pa    vss   vss", "n_load"),
        # floor of nbias
        pmos("MPF",   "fg    iref  vdd   vdd", "floor_source"),
        nmos("MNFT",  "fg    fg    fm    vss", "floor_diode"),
        nmos("MNFB",  "fm    fm    vss   vss", "floor_bottom"),
        nmos("MNF",   "vdd   fg    nbias vss", "floor_follower"),
        # compensation from nbias to the replica drain
        cmim("CM",    "nbias zm",        "compensation_c"),
        rppd("RZ",    "zm    rep   vss", "compensation_r"),
    ),
)

CELLS = (CHARGE_PUMP,)

# Mirror rows, left to right, for the layout and the centroid check
ROWS = {
    "pmos": ("MPDL", "MP2A", "MP1A", "MPUA", "MPX", "MPUB", "MP1B", "MP2B", "MPDR"),
    "nmos": ("MNDL", "MN2A", "MN1A", "MNUA", "MNX", "MNUB", "MN1B", "MN2B", "MNDR"),
}


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PumpInput:
    source:  str
    kit:     str
    loop:    Path
    groups:  dict


def is_pump_input(data):
    return "trim" in data and "mirror" in data


def load(path):
    path = Path(path)
    data = design.read_toml(path, PumpError)
    try:
        kit = design.check_kit(data)
        design.check_reference(data, "loop", "the loop sizing input of the pump current")
        groups = {}
        for name, fields in SECTIONS.items():
            if fields is None:
                continue
            groups[name] = design.check_group(data, name, fields, check_value)
        design.check_unknown(data, list(SECTIONS))
    except (PumpError, design.DesignError) as error:
        raise PumpError(f"{path}: {error}") from None

    code = groups["trim"]["nominal_code"]
    if code != int(code) or not 0 <= code < CODES:
        raise PumpError(f"{path}: [trim] nominal_code = {code:g} must be a code from 0 to {CODES - 1}")
    fingers = groups["mirror"]["pmos_fingers"]
    if fingers != int(fingers) or fingers % 2:
        raise PumpError(f"{path}: [mirror] pmos_fingers = {fingers:g} must be even, "
                        "so that a half leg has whole fingers")
    return PumpInput(source=design.source_name(path), kit=kit,
                     loop=path.parent / data["loop"], groups=groups)


def check_value(group, field, value):
    return design.check_number(group, field, value, zero=field == "nominal_code")


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def on_grid(value, step=GRID):
    return round(round(value / step) * step, 6)


def check_width(label, width, fingers=1):
    if abs(width / fingers / GRID - round(width / fingers / GRID)) > TOLERANCE:
        raise PumpError(f"{label} = {width:g} um is off the {GRID * 1000:.0f} nm grid "
                        f"for {fingers} finger(s)")
    if width / fingers < FINGER_MINIMUM - TOLERANCE:
        raise PumpError(f"{label} = {width:g} um gives fingers under {FINGER_MINIMUM} um")
    return width


def pump_current(pump_input):
    """Pump current of the resized loop, in A."""
    try:
        spec = sizing.load(pump_input.loop)
    except sizing.SizingError as error:
        raise PumpError(str(error)) from None
    if not spec.resizes:
        raise PumpError(f"{spec.source} analyses a fixed filter; the pump is sized "
                        "from a resized loop")
    ideal = loop.resize(spec.bandwidth, spec.margin, spec.capacitance, spec.divide,
                        spec.vco_gain)
    return ideal.pump, spec


def unit_current(pump_input, current):
    return current / (pump_input.groups["trim"]["nominal_code"] + 1)


def classes(pump_input, unit):
    """Size of every size class: model kind, total width, length, fingers."""
    mirror, switch = pump_input.groups["mirror"], pump_input.groups["switch"]
    amplifier, logic = pump_input.groups["amplifier"], pump_input.groups["logic"]
    driver, hold, floor = (pump_input.groups[name] for name in ("driver", "hold", "floor"))
    compensation = pump_input.groups["compensation"]
    microamps = unit * 1e6

    # Mirror widths follow the unit current at the stated density. A half leg
    # is one finger of the NMOS row, so widths are set on twice the grid.
    pmos_fingers = int(mirror["pmos_fingers"])
    nmos_full = on_grid(microamps / mirror["nmos_ua_per_um"], 2 * GRID)
    pmos_full = on_grid(microamps / mirror["pmos_ua_per_um"], 2 * pmos_fingers * GRID)

    # The follower carries the amplifier's whole pull-down at the floor, the
    # sum of both tails, at the density of the diode above MNFB.
    pulled_down = amplifier["p_tail_ratio"] + amplifier["n_tail_ratio"]
    sizes = {
        "pmos_full":        (pmos_full,     mirror["pmos_l_um"], pmos_fingers),
        "pmos_half":        (pmos_full / 2, mirror["pmos_l_um"], pmos_fingers // 2),
        "nmos_full":        (nmos_full,     mirror["nmos_l_um"], 2),
        "nmos_half":        (nmos_full / 2, mirror["nmos_l_um"], 1),
        "up_switch":        (switch["up_w_um"],     switch["l_um"], 1),
        "up_switch_double": (2 * switch["up_w_um"], switch["l_um"], 2),
        "dn_switch":        (switch["dn_w_um"],     switch["l_um"], 1),
        "replica_up_switch": (switch["replica_up_w_um"], switch["l_um"], 1),
        "replica_dn_switch": (switch["replica_dn_w_um"], switch["l_um"], 1),
        "dn_switch_double": (2 * switch["dn_w_um"], switch["l_um"], 2),
        "first_n":          (driver["first_wn_um"], logic["l_um"], 1),
        "first_p":          (driver["first_wp_um"], logic["l_um"], 1),
        "up_middle_n":      (driver["up_middle_wn_um"], logic["l_um"], 1),
        "up_middle_p":      (driver["up_middle_wp_um"], logic["l_um"], 1),
        "up_last_n":        (driver["up_last_wn_um"], logic["l_um"], 1),
        "up_last_p":        (driver["up_last_wp_um"], logic["l_um"], 1),
        "dn_last_n":        (driver["dn_last_wn_um"], logic["l_um"], 1),
        "dn_last_p":        (driver["dn_last_wp_um"], logic["l_um"], 1),
        "hold":             (hold["w_um"],     hold["l_um"], 1),
        "hold_double":      (2 * hold["w_um"], hold["l_um"], 2),
        "floor_source":     (on_grid(pmos_full * floor["current_ratio"]), mirror["pmos_l_um"], 1),
        "floor_diode":      (floor["follower_w_um"], floor["follower_l_um"], 1),
        "floor_bottom":     (on_grid(nmos_full * floor["current_ratio"] * floor["density_ratio"]),
                             mirror["nmos_l_um"], 1),
        "floor_follower":   (on_grid(floor["follower_w_um"] * pulled_down / floor["current_ratio"]),
                             floor["follower_l_um"], 1),
        "logic_n":          (logic["wn_um"],       logic["l_um"], 1),
        "logic_p":          (logic["wp_um"],       logic["l_um"], 1),
        "p_tail":           (on_grid(pmos_full * amplifier["p_tail_ratio"]), mirror["pmos_l_um"], 1),
        "n_tail":           (on_grid(nmos_full * amplifier["n_tail_ratio"]), mirror["nmos_l_um"], 1),
        "n_pair":           (amplifier["n_pair_w_um"], amplifier["n_pair_l_um"], 1),
        "p_pair":           (amplifier["p_pair_w_um"], amplifier["p_pair_l_um"], 1),
        "p_load":           (amplifier["p_load_w_um"], amplifier["p_load_l_um"], 1),
        "n_load":           (amplifier["n_load_w_um"], amplifier["n_load_l_um"], 1),
    }
    for name, (width, _, fingers) in sizes.items():
        check_width(name, width, fingers)
    for name in ("pmos_full", "nmos_full"):
        if sizes[name][0] <= 0:
            raise PumpError(f"{name} width rounds to zero at {microamps:g} uA")

    compensation_sizes = {
        "capacitance_f":     compensation["capacitance_pf"] * 1e-12,
        "resistance_ohm":    compensation["resistance_kohm"] * 1e3,
        "resistor_width_um": compensation["resistor_width_um"],
    }
    return sizes, compensation_sizes


def size(pump_input):
    """Device sizes of the charge pump and the figures they were sized from."""
    current, spec = pump_current(pump_input)
    unit          = unit_current(pump_input, current)
    mos, values   = classes(pump_input, unit)

    try:
        table    = passives.load(spec.table)
        resistor = passives.size_resistor(table, values["resistance_ohm"],
                                          values["resistor_width_um"])
        capacitor = passives.size_capacitor(table, values["capacitance_f"],
                                            spec.unit_area)
    except passives.PassivesError as error:
        raise PumpError(str(error)) from None
    if capacitor.units != 1:
        raise PumpError(f"compensation capacitor needs {capacitor.units} units; "
                        "the cell draws one")

    devices = {}
    for device in CHARGE_PUMP.devices:
        if device.model == "rppd":
            devices[device.name] = {"model": "rppd", "w": resistor.width_um,
                                    "l": resistor.length_um, "b": 0}
        elif device.model == "cap_cmim":
            devices[device.name] = {"model": "cap_cmim", "w": capacitor.side_um,
                                    "l": capacitor.side_um}
        else:
            width, length, fingers = mos[device.width]
            devices[device.name] = {"model": device.model, "w": round(width, 6),
                                    "l": length, "ng": fingers}

    figures = {
        "loop_source":      spec.source,
        "pump_current_a":   current,
        "unit_current_a":   unit,
        "nominal_code":     int(pump_input.groups["trim"]["nominal_code"]),
        "code_currents_a":  [unit * (code + 1) for code in range(CODES)],
        "reference_current_a": unit,
        "compensation_f":   capacitor.farads,
        "compensation_ohm": resistor.ohms,
    }
    return {CHARGE_PUMP.name: devices}, figures
