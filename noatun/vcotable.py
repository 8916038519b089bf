# ==============================================================================
# vcotable.py  Ring characterisation table and band sizing
# ==============================================================================

import logging
import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from noatun import design, ngspice, passives, pumpcheck, schematic, sizing, vcomeasure

# vco imports this module to size the cell, so its names are read at call time
from noatun import vco as cell

RING_TEMPLATE          = "vco_ring.sp.j2"
FRONT_TEMPLATE         = "vco_front.sp.j2"
GENERATOR              = "noatun characterise vco"
BIAS_NETLIST           = Path("xschem") / "bias" / "bias.spice"

# Characterisation points, process with its res and cap corner
PROCESSES              = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
ENDS                   = tuple(vcomeasure.END_POINTS.values())

# Ring runs, the diode fed by an ideal current and every leg on
REFERENCE_DIODE_UNITS  = 10
RAIL_UA                = (5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80, 90, 100,
                          120, 150, 200)

# Run lengths come from a frequency per rail current under any the ring gives,
# so that slow rings still show enough edges inside the window.
ESTIMATE_HZ_PER_UA     = 16e6
SETTLE_PERIODS         = 3
WINDOW_PERIODS         = 8
SETTLE_MINIMUM_S       = 5e-9
STEPS_PER_PERIOD       = 250
EDGES_MINIMUM          = 4

# Front runs
CONTROL_KOHM           = (6.0, 9.0, 12.0)
SUPPLY_KOHM            = (50.0, 100.0, 200.0, 400.0)
CONTROL_START_V        = 0.15
CONTROL_FIRST_V        = 0.2
CONTROL_STEP_V         = 0.05

# A bias cell off by more than this from its sizing is on a wrong solution
REFERENCE_SPREAD       = (0.5, 2.0)
REFERENCE_FLATNESS     = 0.02

# Pick
TARGET_HZ              = vcomeasure.TARGET_HZ
CENTRE_V               = 0.6
LOW_V                  = 0.3
HIGH_V                 = 0.9
HALF_GAIN_MINIMUM      = 1.15e9
MARGIN_PLAN            = 1.2
MARGIN_MINIMUM         = 1.0

# The candidates' resistances are what the table varies, so they may differ
# from the sizing input without making the table stale.
VARIED                 = {("control", "resistance_kohm"), ("supply", "resistance_kohm")}
SIZE_TOLERANCE         = 1e-9

# Size classes of each run
RING_CLASSES           = {"diode", "leg_base", "leg_1", "leg_2", "leg_4", "switch", "ring_n",
                          "ring_p", "rail_n", "rail_p", "ratio_n", "ratio_p", "out_n", "out_p"}
REFERENCE_CLASSES      = {"reference_p", "reference_n"}
FRONT_CLASSES          = {"fixed", "control", "control_r", "cap", "diode"}
SUPPLY_CLASSES         = {"supply", "supply_r"}
SHARED_NETS            = {"vdd", "vss", "nf", "ivco", "vctrl"}
BAND_GATES             = {"bb0", "bb1", "bb2"}

WORKERS                = pumpcheck.WORKERS

TOP_FIELDS             = ("kit", "source", "diode_units", "rail_ua", "control_ohm",
                          "supply_ohm", "sizes", "point")
POINT_FIELDS           = ("process", "res", "vdd", "temp", "reference_ua", "frequency_ghz",
                          "control_v", "sum_ua", "branch_ua")

_logger = logging.getLogger(__name__)


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    process:      str
    res:          str
    vdd:          float
    temp:         float
    reference_a:  float
    frequency_hz: numpy.ndarray
    control_v:    numpy.ndarray
    sum_a:        numpy.ndarray
    branch_a:     numpy.ndarray

    @property
    def label(self):
        return point_label(self.process, self.vdd, self.temp)


@dataclass(frozen=True)
class Table:
    source:      str
    kit:         str
    diode_units: int
    rail_a:      numpy.ndarray
    control_ohm: tuple
    supply_ohm:  tuple
    sizes:       dict
    points:      tuple


def point_label(process, vdd, temp):
    return f"{process}_{vdd:g}v_{passives.temperature_label(round(temp))}c"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    data = design.read_toml(path, TableError)
    try:
        table = parse(data, design.source_name(path))
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    return table


def parse(data, source):
    check_fields(data, TOP_FIELDS, "the table")
    if data["kit"] != ngspice.PDK_NAME:
        raise TableError(f"kit = {data['kit']!r} is not {ngspice.PDK_NAME!r}")
    if not isinstance(data["source"], str):
        raise TableError(f"source = {data['source']!r} is not a file name")
    diode = data["diode_units"]
    if isinstance(diode, bool) or not isinstance(diode, int) or diode < 1:
        raise TableError(f"diode_units = {diode!r} is not a count of half units")

    rail    = rising("rail_ua", numbers("rail_ua", data["rail_ua"], positive=True)) * 1e-6
    control = tuple(numbers("control_ohm", data["control_ohm"], positive=True))
    supply  = tuple(numbers("supply_ohm", data["supply_ohm"], positive=True))
    sizes   = parse_sizes(data["sizes"])

    entries = data["point"]
    if not isinstance(entries, list) or not entries or \
            not all(isinstance(entry, dict) for entry in entries):
        raise TableError("point must be a non-empty array of tables [[point]]")
    points = tuple(parse_point(entry, index, len(rail), len(control), len(supply))
                   for index, entry in enumerate(entries, start=1))
    labels = [point.label for point in points]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise TableError("points repeated: " + ", ".join(repeated))

    return Table(source=source, kit=data["kit"], diode_units=diode, rail_a=rail,
                 control_ohm=control, supply_ohm=supply, sizes=sizes, points=points)


def parse_point(entry, index, rails, controls, supplies):
    where = f"[[point]] entry {index}"
    try:
        check_fields(entry, POINT_FIELDS, where)
        for field in ("process", "res"):
            if not isinstance(entry[field], str) or not entry[field]:
                raise TableError(f"{where}: {field} = {entry[field]!r} is not a corner name")
        vdd         = number("vdd", entry["vdd"], positive=True)
        temp        = number("temp", entry["temp"])
        reference   = number("reference_ua", entry["reference_ua"], positive=True) * 1e-6
        frequency   = numbers("frequency_ghz", entry["frequency_ghz"], zero=True) * 1e9
        control     = rising("control_v", numbers("control_v", entry["control_v"]))
        sums        = rows("sum_ua", entry["sum_ua"], controls, len(control)) * 1e-6
        branch      = numbers("branch_ua", entry["branch_ua"], zero=True) * 1e-6
        if len(frequency) != rails:
            raise TableError(f"frequency_ghz has {len(frequency)} values for {rails} rail currents")
        if len(branch) != supplies:
            raise TableError(f"branch_ua has {len(branch)} values for {supplies} supply resistors")
        if len(control) < 2:
            raise TableError("control_v needs two values or more")
    except TableError as error:
        message = str(error)
        raise TableError(message if message.startswith(where) else f"{where}: {message}") from None
    return Point(process=entry["process"], res=entry["res"], vdd=vdd, temp=temp,
                 reference_a=reference, frequency_hz=frequency, control_v=control,
                 sum_a=sums, branch_a=branch)


def parse_sizes(sizes):
    if not isinstance(sizes, dict) or not sizes or \
            not all(isinstance(group, dict) for group in sizes.values()):
        raise TableError("sizes must hold one table [sizes.GROUP] per sizing input group")
    return {name: {field: number(f"sizes.{name}.{field}", value)
                   for field, value in group.items()}
            for name, group in sizes.items()}


def check_fields(table, fields, where):
    for field in fields:
        if field not in table:
            raise TableError(f"{where}: missing field {field}")
    for field in table:
        if field not in fields:
            raise TableError(f"{where}: unknown field {field}")


def number(field, value, positive=False, zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{field} = {value!r} is not a number")
    if positive and value <= 0:
        raise TableError(f"{field} = {value!r} must be positive")
    if zero and value < 0:
        raise TableError(f"{field} = {value!r} must be zero or more")
    return float(value)


def numbers(field, values, positive=False, zero=False):
    if not isinstance(values, list) or not values:
        raise TableError(f"{field} must be a non-empty array of numbers")
    return numpy.array([number(f"{field}[{index}]", value, positive, zero)
                        for index, value in enumerate(values)])


def rows(field, values, count, length):
    if not isinstance(values, list) or len(values) != count:
        raise TableError(f"{field} must hold {count} arrays, one per control resistor")
    parsed = [numbers(f"{field}[{index}]", row) for index, row in enumerate(values)]
    for index, row in enumerate(parsed):
        if len(row) != length:
            raise TableError(f"{field}[{index}] has {len(row)} values for {length} control voltages")
    return numpy.array(parsed)


def rising(field, values):
    if numpy.any(numpy.diff(values) <= 0):
        raise TableError(f"{field} must rise from one value to the next")
    return values


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def crossing(xs, ys, level):
    """First x where the piecewise-linear curve rises through level, or None."""
    for index in range(len(xs) - 1):
        low, high = ys[index], ys[index + 1]
        if low <= level <= high and high > low:
            return float(xs[index] + (level - low) * (xs[index + 1] - xs[index]) / (high - low))
    return None


def segment(xs, x):
    return int(min(max(numpy.searchsorted(xs, x, side="right") - 1, 0), len(xs) - 2))


def slope(xs, ys, x):
    index = segment(xs, x)
    return float((ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index]))


def frequency(table, point, current):
    """Ring frequency at a rail current, inside the table only."""
    rail = table.rail_a
    if not rail[0] <= current <= rail[-1]:
        raise TableError(f"{point.label}: rail current {current * 1e6:.2f} uA is outside the "
                         f"ring table of {rail[0] * 1e6:g} to {rail[-1] * 1e6:g} uA")
    return float(numpy.interp(current, rail, point.frequency_hz))


def needed_current(table, point):
    """Rail current of the target frequency, from the low end of the ring table."""
    current = crossing(table.rail_a, point.frequency_hz, TARGET_HZ)
    if current is None:
        raise TableError(f"{point.label}: {TARGET_HZ / 1e9:g} GHz is outside the ring table, "
                         f"which spans {point.frequency_hz.min() / 1e9:.3f} to "
                         f"{point.frequency_hz.max() / 1e9:.3f} GHz")
    return current


def sum_at(point, sums, voltage):
    if not point.control_v[0] <= voltage <= point.control_v[-1]:
        raise TableError(f"{point.label}: {voltage:g} V is outside the front table of "
                         f"{point.control_v[0]:g} to {point.control_v[-1]:g} V")
    return float(numpy.interp(voltage, point.control_v, sums))


def held_voltage(point, sums, current):
    """Control voltage at which the sum current reaches current.

    The range end is given when the sum current stays on one side of it.
    """
    voltage = crossing(point.control_v, sums, current)
    if voltage is not None:
        return voltage
    if sums[0] >= current:
        return float(point.control_v[0])
    if sums.max() < current:
        return float(point.control_v[-1])
    raise TableError(f"{point.label}: the sum current falls through {current * 1e6:.2f} uA "
                     "without rising through it")


# ------------------------------------------------------------------------------
# Pick
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Picked:
    diode_units: int
    control_ohm: float
    supply_ohm:  float
    prediction:  dict


@dataclass(frozen=True)
class Candidate:
    control_ohm:       float
    supply_ohm:        float
    diode_units:       int
    fast_margin:       float
    slow_margin:       float
    least_half_gain:   float
    least_held_margin: float
    points:            list
    held:              dict


def band_scale(base, diode_units, code):
    on = sum(units for bit, units in enumerate(cell.LEG_HALF_UNITS) if code >> bit & 1)
    return (base + on) / diode_units


def centred_diode(base, span, low, high):
    """Whole half units that centre the codes' range on the needed range, in log."""
    exact   = math.sqrt(base * (base + span) / (low * high))
    options = sorted({max(1, math.floor(exact)), max(1, math.ceil(exact))})
    return min(options, key=lambda units: abs(math.log(exact / units)))


def nearest_code(frequencies):
    """Index of the frequency nearest the target, the lower code on a tie."""
    return vcomeasure.nearest_code(frequencies, TARGET_HZ)


def check_sizes(table, vco_input):
    for group, fields in vco_input.groups.items():
        for field, value in fields.items():
            if (group, field) in VARIED:
                continue
            recorded = table.sizes.get(group, {}).get(field)
            if recorded is None:
                raise TableError(f"{table.source} has no [sizes.{group}] {field}; run "
                                 f"`{GENERATOR}` again")
            if abs(recorded - value) > SIZE_TOLERANCE * max(1.0, abs(value)):
                raise TableError(f"{table.source} was run with [{group}] {field} = {recorded:g}, "
                                 f"the sizing input has {value:g}; run `{GENERATOR}` again")


def evaluate(table, base, needed, control_index, supply_index):
    """One candidate pair, or TableError naming why it cannot be built."""
    codes  = range(2 ** cell.BAND_BITS)
    span   = sum(cell.LEG_HALF_UNITS)
    sums   = {point.label: point.sum_a[control_index] - point.branch_a[supply_index]
              for point in table.points}

    # Diode
    ratios = {}
    for point in table.points:
        centre = sum_at(point, sums[point.label], CENTRE_V)
        if centre <= 0:
            raise TableError(f"sum current {centre * 1e6:.2f} uA at {CENTRE_V:g} V at "
                             f"{point.label}")
        ratios[point.label] = needed[point.label] / centre
    low, high = min(ratios.values()), max(ratios.values())
    diode     = centred_diode(base, span, low, high)
    fast      = low / band_scale(base, diode, 0)
    slow      = band_scale(base, diode, codes[-1]) / high
    if min(fast, slow) < MARGIN_MINIMUM:
        raise TableError(f"band margins {fast:.3f} fast and {slow:.3f} slow, under "
                         f"{MARGIN_MINIMUM:g}")

    # Calibration, lock and gain at each point
    rows, scales = [], {}
    for point in table.points:
        own     = sums[point.label]
        centre  = sum_at(point, own, CENTRE_V)
        code    = nearest_code([frequency(table, point, band_scale(base, diode, code) * centre)
                                for code in codes])
        scale   = band_scale(base, diode, code)
        spot    = {voltage: frequency(table, point, scale * sum_at(point, own, voltage))
                   for voltage in (LOW_V, CENTRE_V, HIGH_V)}
        lock    = held_voltage(point, own, needed[point.label] / scale)
        current = scale * sum_at(point, own, lock)
        gain    = (slope(table.rail_a, point.frequency_hz, current) * scale
                   * slope(point.control_v, own, lock))
        scales[point.label] = scale
        rows.append({"point":                point.label,
                     "code":                 code,
                     "rail_needed_ua":       needed[point.label] * 1e6,
                     "f_low_hz":             spot[LOW_V],
                     "f_centre_hz":          spot[CENTRE_V],
                     "f_high_hz":            spot[HIGH_V],
                     "lock_v":               lock,
                     "gain_hz_per_v":        gain,
                     "gain_low_hz_per_v":    (spot[CENTRE_V] - spot[LOW_V]) / (CENTRE_V - LOW_V),
                     "gain_high_hz_per_v":   (spot[HIGH_V] - spot[CENTRE_V]) / (HIGH_V - CENTRE_V)})

    # Held voltages, calibrated at one end and moved to another of its process
    held = {}
    for process in dict.fromkeys(point.process for point in table.points):
        members = [point for point in table.points if point.process == process]
        held[process] = [{"calibrated": start.label, "end": end.label,
                          "held_v": held_voltage(end, sums[end.label],
                                                 needed[end.label] / scales[start.label])}
                         for start in members for end in members if end is not start]
    voltages = ([row["lock_v"] for row in rows]
                + [entry["held_v"] for entries in held.values() for entry in entries])
    least_held = min(min(voltage - LOW_V, HIGH_V - voltage) for voltage in voltages)
    least_gain = min(min(row["gain_low_hz_per_v"], row["gain_high_hz_per_v"]) for row in rows)

    return Candidate(control_ohm=float(table.control_ohm[control_index]),
                     supply_ohm=float(table.supply_ohm[supply_index]), diode_units=diode,
                     fast_margin=fast, slow_margin=slow, least_half_gain=least_gain,
                     least_held_margin=least_held, points=rows, held=held)


def choose(candidates):
    """Widest held margin among candidates of enough gain, else the most gain."""
    qualified = [candidate for candidate in candidates
                 if candidate.least_half_gain >= HALF_GAIN_MINIMUM]
    if qualified:
        return max(qualified, key=lambda candidate: candidate.least_held_margin), True
    return max(candidates, key=lambda candidate: candidate.least_half_gain), False


def pick(table, vco_input):
    """Diode half units, R_V and R_T from the table, and the figures they predict."""
    check_sizes(table, vco_input)
    base   = int(vco_input.groups["legs"]["base_units"])
    needed = {point.label: needed_current(table, point) for point in table.points}

    candidates, rejected = [], []
    for control_index, control in enumerate(table.control_ohm):
        for supply_index, supply in enumerate(table.supply_ohm):
            try:
                candidates.append(evaluate(table, base, needed, control_index, supply_index))
            except TableError as error:
                rejected.append({"control_ohm": float(control), "supply_ohm": float(supply),
                                 "reason": str(error)})
    if not candidates:
        raise TableError(f"{table.source}: no R_V and R_T pair places {TARGET_HZ / 1e9:g} GHz "
                         "at 0.6 V inside the band at every point: "
                         + "; ".join(f"{entry['control_ohm']:g} and {entry['supply_ohm']:g} "
                                     f"ohm: {entry['reason']}" for entry in rejected))
    chosen, qualified = choose(candidates)

    note = (f"half gains reach {HALF_GAIN_MINIMUM / 1e9:g} GHz/V at every point" if qualified
            else f"no candidate reaches {HALF_GAIN_MINIMUM / 1e9:g} GHz/V of half gain at every "
                 "point, so the one of the most half gain is chosen")
    prediction = {
        "table":                  table.source,
        "target_hz":              TARGET_HZ,
        "control_ohm":            chosen.control_ohm,
        "supply_ohm":             chosen.supply_ohm,
        "diode_units":            chosen.diode_units,
        "fast_margin":            chosen.fast_margin,
        "slow_margin":            chosen.slow_margin,
        "margin_plan":            MARGIN_PLAN,
        "margins_met":            min(chosen.fast_margin, chosen.slow_margin) >= MARGIN_PLAN,
        "gain_qualified":         qualified,
        "note":                   note,
        "least_half_gain_hz_per_v": chosen.least_half_gain,
        "least_held_margin_v":    chosen.least_held_margin,
        "points":                 chosen.points,
        "held":                   chosen.held,
        "candidates":             [{"control_ohm":         candidate.control_ohm,
                                    "supply_ohm":          candidate.supply_ohm,
                                    "diode_units":         candidate.diode_units,
                                    "fast_margin":         candidate.fast_margin,
                                    "slow_margin":         candidate.slow_margin,
                                    "least_half_gain_hz_per_v": candidate.least_half_gain,
                                    "least_held_margin_v": candidate.least_held_margin}
                                   for candidate in candidates],
        "rejected":               rejected,
    }
    return Picked(diode_units=chosen.diode_units, control_ohm=float(chosen.control_ohm),
                  supply_ohm=float(chosen.supply_ohm), prediction=prediction)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def note(template):
    return f"generated by noatun.vcotable from {template}, do not edit"


def device_line(device, nets, mos, resistors, suffix=""):
    if device.model == "rppd":
        resistor = resistors[device.width]
        return (f"X{device.name}{suffix} {' '.join(nets)} rppd "
                f"w={schematic.micron(resistor.width_um)}u "
                f"l={schematic.micron(resistor.length_um)}u b=0")
    width, length, fingers = mos[device.width]
    return (f"X{device.name}{suffix} {' '.join(nets)} {device.model} "
            f"w={schematic.micron(width)}u l={schematic.micron(length)}u ng={fingers}")


def devices_of(classes):
    found = [device for device in cell.VCO.devices if device.width in classes]
    absent = classes - {device.width for device in found}
    if absent:
        raise TableError("the VCO cell has no device of the classes " + ", ".join(sorted(absent)))
    return found


def copied(nets, suffix):
    return [net if net in SHARED_NETS else f"{net}{suffix}" for net in nets]


def ring_lines(vco_input):
    mos   = cell.classes(vco_input, REFERENCE_DIODE_UNITS)
    lines = []
    for device in devices_of(RING_CLASSES):
        nets = ["vss" if net in BAND_GATES else net for net in device.nets]
        lines.append(device_line(device, nets, mos, {}))
    return lines


def front_lines(vco_input, resistors):
    """Reference mirror, one front per R_V and one supply branch per R_T."""
    mos       = cell.classes(vco_input, REFERENCE_DIODE_UNITS)
    reference = [device_line(device, device.nets, mos, {})
                 for device in devices_of(REFERENCE_CLASSES)]

    fronts = []
    for index, (ohms, resistor) in enumerate(resistors["control_r"], start=1):
        suffix = f"_{index}"
        lines  = []
        for device in devices_of(FRONT_CLASSES):
            nets = copied(device.nets, suffix)
            if device.width == "diode":
                nets[2] = f"sense{suffix}"
            lines.append(device_line(device, nets, mos, {"control_r": resistor}, suffix))
        fronts.append({"index": index, "ohms": f"{ohms:g}", "devices": lines})

    branches = []
    for index, (ohms, resistor) in enumerate(resistors["supply_r"], start=1):
        suffix = f"_{index}"
        lines  = []
        for device in devices_of(SUPPLY_CLASSES):
            nets = copied(device.nets, suffix)
            if device.model != "rppd" and device.nets[0] == "pb":
                nets[0] = f"drain{suffix}"
            lines.append(device_line(device, nets, mos, {"supply_r": resistor}, suffix))
        branches.append({"index": index, "ohms": f"{ohms:g}", "devices": lines})
    return reference, fronts, branches


def header(process, res, vdd, temp, netlists=()):
    """The corner header of the benches, at a process with its passives corner."""
    point = sizing.Corner(name=point_label(process, vdd, temp), process=process, vdd=vdd,
                          temp=temp, res=res, cap=res)
    return pumpcheck.header(point, netlists)


def rail_half_units(vco_input):
    return int(vco_input.groups["legs"]["base_units"]) + sum(cell.LEG_HALF_UNITS)


def ring_points(vco_input):
    """Diode current, step and times of each rail current."""
    points = []
    for rail in RAIL_UA:
        period = 1 / (ESTIMATE_HZ_PER_UA * rail)
        start  = max(SETTLE_MINIMUM_S, SETTLE_PERIODS * period)
        diode  = rail * REFERENCE_DIODE_UNITS / rail_half_units(vco_input)
        points.append({"rail_ua": rail,
                       "diode":   f"{diode:.6g}u",
                       "step":    f"{period / STEPS_PER_PERIOD * 1e12:.4g}p",
                       "start":   f"{start * 1e9:.4g}n",
                       "stop":    f"{(start + WINDOW_PERIODS * period) * 1e9:.4g}n"})
    return points


def control_stop(vdd):
    """Last sweep step at or under the supply."""
    steps = math.floor((vdd - CONTROL_START_V) / CONTROL_STEP_V + 1e-6)
    return round(CONTROL_START_V + steps * CONTROL_STEP_V, 6)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def render(template, name, folder, **fields):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(schematic.templates().get_template(template).render(
        name=name, note=note(template), **fields))
    return path


def run_ring(vco_input, corner, folder):
    """Frequency of out at each rail current of one point, 0 where it stops."""
    process, res, vdd, temp = corner
    name   = f"ring_{point_label(process, vdd, temp)}"
    deck   = render(RING_TEMPLATE, name, folder, devices=ring_lines(vco_input),
                    points=ring_points(vco_input), edges_minimum=EDGES_MINIMUM)
    found  = ngspice.run_deck(deck, folder / name, header=header(process, res, vdd, temp),
                              figures=["frequency_hz"])
    values = found["frequency_hz"]
    if len(values) != len(RAIL_UA):
        raise TableError(f"{name}: frequency_hz printed {len(values)} times for "
                         f"{len(RAIL_UA)} rail currents")
    if any(value < 0 for value in values):
        raise TableError(f"{name}: a negative frequency in {values}")
    return values


def run_front(vco_input, corner, resistors, held_index, reference_a, netlist, folder):
    """Reference, sum currents and branch currents over the control sweep."""
    process, res, vdd, temp = corner
    name  = f"front_{point_label(process, vdd, temp)}"
    reference, fronts, branches = front_lines(vco_input, resistors)
    deck  = render(FRONT_TEMPLATE, name, folder, reference=reference, fronts=fronts,
                   branches=branches, held_index=held_index + 1,
                   held_ohms=fronts[held_index]["ohms"], start=CONTROL_START_V,
                   stop=control_stop(vdd), step=CONTROL_STEP_V)
    names = (["control_v", "reference_a"]
             + [f"sum_{front['index']}_a" for front in fronts]
             + [f"branch_{branch['index']}_a" for branch in branches])
    found = ngspice.run_deck(deck, folder / name, header=header(process, res, vdd, temp, [netlist]),
                             figures=names)

    counts = {figure: len(found[figure]) for figure in names}
    if len(set(counts.values())) != 1:
        raise TableError(f"{name}: figures printed unequal times: {counts}")
    control = numpy.array(found["control_v"])
    if abs(control[0] - CONTROL_FIRST_V) > 1e-6 or \
            numpy.any(numpy.abs(numpy.diff(control) - CONTROL_STEP_V) > 1e-6):
        raise TableError(f"{name}: the sweep gave {control[0]:g} to {control[-1]:g} V, not "
                         f"{CONTROL_STEP_V:g} V steps from {CONTROL_FIRST_V:g} V")

    # A bias cell in its zero-current state or jumping between states
    measured = numpy.array(found["reference_a"])
    low, high = REFERENCE_SPREAD
    if not (low * reference_a <= measured.min() and measured.max() <= high * reference_a) or \
            measured.max() - measured.min() > REFERENCE_FLATNESS * measured.mean():
        raise TableError(f"{name}: the VCO reference runs {measured.min() * 1e6:.3f} to "
                         f"{measured.max() * 1e6:.3f} uA against {reference_a * 1e6:.3f} uA sized")

    # Branch currents at the centre voltage
    branch = [float(numpy.interp(CENTRE_V, control, found[f"branch_{entry['index']}_a"]))
              for entry in branches]
    return {"reference_a": float(measured.mean()),
            "control_v":   control,
            "sum_a":       [numpy.array(found[f"sum_{front['index']}_a"]) for front in fronts],
            "branch_a":    branch}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.6g}"))


def array_text(values):
    return "[" + ", ".join(value_text(float(value)) for value in values) + "]"


def block_text(fields):
    width = max(len(field) for field in fields)
    return [f"{field:<{width}} = {text}" for field, text in fields.items()]


def point_text(point):
    rows = ",\n".join("    " + array_text(numpy.array(row) * 1e6) for row in point["sum_a"])
    fields = {"process":       value_text(point["process"]),
              "res":           value_text(point["res"]),
              "vdd":           value_text(point["vdd"]),
              "temp":          value_text(point["temp"]),
              "reference_ua":  value_text(point["reference_a"] * 1e6),
              "frequency_ghz": array_text(numpy.array(point["frequency_hz"]) / 1e9),
              "control_v":     array_text(point["control_v"]),
              "sum_ua":        "[\n" + rows + ",\n]",
              "branch_ua":     array_text(numpy.array(point["branch_a"]) * 1e6)}
    return "\n".join(["[[point]]", *block_text(fields)]) + "\n"


def sizes_text(vco_input):
    blocks = []
    for group, fields in vco_input.groups.items():
        kept = {field: value_text(value) for field, value in fields.items()
                if (group, field) not in VARIED}
        blocks.append("\n".join([f"[sizes.{group}]", *block_text(kept)]) + "\n")
    return blocks


def table_text(vco_input, held_ohms, points):
    rails    = ", ".join(f"{rail:g}" for rail in RAIL_UA)
    controls = ", ".join(f"{kohm:g}" for kohm in CONTROL_KOHM)
    supplies = ", ".join(f"{kohm:g}" for kohm in SUPPLY_KOHM)
    lines = [
        "# " + "=" * 78,
        "# vco_table.toml  Ring frequency and front currents per corner",
        "# " + "=" * 78,
        f"# generated by `{GENERATOR}`, do not edit",
        "",
        f'kit         = "{ngspice.PDK_NAME}"',
        f'source      = "{vco_input.source}"',
        "",
        f"# Ring runs: a diode of {REFERENCE_DIODE_UNITS} half units fed by an ideal current, every leg",
        "# on. frequency_ghz is the frequency of out against the rail current, which",
        "# is the diode current times the legs' half units over the diode's, and 0",
        "# where out stops.",
        f"diode_units = {REFERENCE_DIODE_UNITS}",
        f"rail_ua     = [{rails}]",
        "",
        "# Front runs: DC sweeps with the bias cell feeding ivco. sum_ua holds the",
        "# diode current of the front without the supply branch, one row per R_V of",
        f"# {controls} kOhm. branch_ua is the supply branch current at {CENTRE_V:g} V, one per",
        f"# R_T of {supplies} kOhm, its mirror drain held at the diode voltage of",
        f"# the front of R_V = {held_ohms / 1e3:g} kOhm.",
        f"control_ohm = {array_text([ohms * 1e3 for ohms in CONTROL_KOHM])}",
        f"supply_ohm  = {array_text([ohms * 1e3 for ohms in SUPPLY_KOHM])}",
        "",
        "# Sizes the runs were built from",
        "",
        *sizes_text(vco_input),
        *[point_text(point) for point in points],
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Characterisation:
    table:        Table
    runs:         int
    cpu_seconds:  float
    wall_seconds: float


def corners():
    return [(process, res, vdd, temp) for process, res in PROCESSES for vdd, temp in ENDS]


def sized_resistors(vco_input, parts):
    """rppd of each candidate, split in the segments the cell draws."""
    widths = {"control_r": vco_input.groups["control"]["resistor_width_um"],
              "supply_r":  vco_input.groups["supply"]["resistor_width_um"]}
    kohms  = {"control_r": CONTROL_KOHM, "supply_r": SUPPLY_KOHM}
    try:
        return {name: [(ohms * 1e3,
                        passives.size_resistor(parts, ohms * 1e3 / cell.SEGMENTS[name],
                                               widths[name]))
                       for ohms in kohms[name]]
                for name in kohms}
    except passives.PassivesError as error:
        raise TableError(str(error)) from None


def characterise(vco_input_path, output_path, build_folder, bias_netlist=None):
    """Run the ring and front decks of every point and write the table.

    build_folder is BUILD/characterise as the command line passes it, and the
    bias netlist is read from BUILD/xschem/bias/bias.spice unless given.
    Raises SimulationError for a run that fails and TableError for figures
    that fail their checks. The table is written only when every run passed.
    """
    output  = Path(output_path)
    folder  = Path(build_folder) / "vco"
    netlist = Path(bias_netlist) if bias_netlist else Path(build_folder).parent / BIAS_NETLIST
    if not netlist.is_file():
        raise TableError(f"no bias netlist at {netlist}; build it with `make views`")

    try:
        vco_input          = cell.load(vco_input_path)
        reference_a, spec  = cell.reference_current(vco_input)
        parts              = passives.load(spec.table)
    except (cell.VcoError, passives.PassivesError) as error:
        raise TableError(str(error)) from None
    resistors = sized_resistors(vco_input, parts)
    wanted    = vco_input.groups["control"]["resistance_kohm"]
    held      = min(range(len(CONTROL_KOHM)), key=lambda index: abs(CONTROL_KOHM[index] - wanted))

    # The runner refuses a used run folder, so earlier runs are removed first
    if folder.exists():
        shutil.rmtree(folder)

    wall_start = time.perf_counter()
    cpu_start  = passives.children_cpu_seconds()
    with ngspice.kit_environment(), ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rings  = [pool.submit(run_ring, vco_input, corner, folder) for corner in corners()]
        fronts = [pool.submit(run_front, vco_input, corner, resistors, held, reference_a,
                              netlist, folder) for corner in corners()]
        rings  = [job.result() for job in rings]
        fronts = [job.result() for job in fronts]
    runs = len(rings) + len(fronts)
    cpu  = passives.children_cpu_seconds() - cpu_start
    wall = time.perf_counter() - wall_start

    points = [{"process": process, "res": res, "vdd": vdd, "temp": temp,
               "frequency_hz": ring, **front}
              for (process, res, vdd, temp), ring, front in zip(corners(), rings, fronts)]
    passives.write_atomically(output, table_text(vco_input, CONTROL_KOHM[held] * 1e3, points))
    _logger.info("%s: %d runs, %.2f s CPU, %.2f s wall", output, runs, cpu, wall)
    return Characterisation(table=load(output), runs=runs, cpu_seconds=cpu, wall_seconds=wall)
