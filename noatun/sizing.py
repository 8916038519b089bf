# ==============================================================================
# sizing.py  Loop sizing input, resizing and corner figures
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from noatun import design, loop, loopcheck, passives

MODELS           = Path("libs.tech") / "ngspice" / "models"
CORNER_FILES     = {"process": ("cornerMOSlv.lib", "mos_"),
                    "res":     ("cornerRES.lib",   "res_"),
                    "cap":     ("cornerCAP.lib",   "cap_")}
SECTION          = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

TYPICAL          = ("typ", 27)
BANDWIDTH_PART   = 10
SPAN_PERIODS     = 1000
SPREAD_TOLERANCE = 1e-9

SECTIONS         = {"kit", "loop", "vco", "passives", "filter", "target", "corner"}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str


@dataclass(frozen=True)
class Spec:
    source:      str
    kit:         str
    reference:   float
    divide:      int
    vco_gain:    float
    table:       Path
    width:       float
    unit_area:   float
    corners:     tuple
    filter:      loop.Filter | None = None
    bandwidth:   float | None = None
    margin:      float | None = None
    settle:      float | None = None
    capacitance: float | None = None
    gain_spread: tuple | None = None
    window:      tuple | None = None

    @property
    def resizes(self):
        return self.filter is None


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    data = design.read_toml(path, SizingError)
    try:
        return parse(data, path)
    except (SizingError, design.DesignError) as error:
        raise SizingError(f"{path}: {error}") from None


def parse(data, path):
    unknown(data, SECTIONS)
    kit = design.check_kit(data)

    loop_table = table(data, "loop")
    reference  = number(loop_table, "loop", "reference_mhz") * 1e6
    divide     = integer(loop_table, "loop", "divide")
    unknown(loop_table, {"reference_mhz", "divide"}, "loop")

    vco_table  = table(data, "vco")
    vco_gain   = number(vco_table, "vco", "gain_hz_per_v")
    unknown(vco_table, {"gain_hz_per_v"}, "vco")

    parts     = table(data, "passives")
    name      = text(parts, "passives", "table")
    width     = number(parts, "passives", "resistor_width_um")
    unit_area = number(parts, "passives", "unit_area_max_um2")
    unknown(parts, {"table", "resistor_width_um", "unit_area_max_um2"}, "passives")

    corners = parse_corners(data, kit)
    common  = dict(source=design.source_name(path), kit=kit, reference=reference,
                   divide=divide, vco_gain=vco_gain,
                   table=path.parent / name, width=width, unit_area=unit_area,
                   corners=corners)

    if ("filter" in data) == ("target" in data):
        raise SizingError("give either [filter] (a filter to analyse) or [target] "
                          "(a loop to resize), not both and not neither")
    if "filter" in data:
        return Spec(**common, filter=parse_filter(data))
    return Spec(**common, **parse_target(data, reference, corners))


def parse_filter(data):
    group = table(data, "filter")
    unknown(group, {"r_kohm", "c1_pf", "c2_pf"}, "filter")
    return loop.Filter(r=number(group, "filter", "r_kohm") * 1e3,
                       c1=number(group, "filter", "c1_pf") * 1e-12,
                       c2=number(group, "filter", "c2_pf") * 1e-12)


def parse_target(data, reference, corners):
    group  = table(data, "target")
    fields = {"bandwidth_mhz", "phase_margin_deg", "settle_us", "capacitance_pf",
              "gain_spread", "pump_spread", "vco_gain_spread", "control_window_v"}
    unknown(group, fields, "target")

    bandwidth = number(group, "target", "bandwidth_mhz") * 1e6
    if bandwidth > reference / BANDWIDTH_PART:
        raise SizingError(f"bandwidth {bandwidth / 1e6:g} MHz is above a tenth of the "
                          f"reference ({reference / BANDWIDTH_PART / 1e6:g} MHz)")

    low, high = pair(group, "target", "gain_spread")
    if not low <= 1 <= high:
        raise SizingError(f"[target] gain_spread = [{low:g}, {high:g}] must hold 1, "
                          "the calibrated loop gain")

    # The loop gain is pump current times VCO gain, so the spread must hold
    # the product of the two ranges
    pump_low, pump_high = pair(group, "target", "pump_spread")
    vco_low, vco_high = pair(group, "target", "vco_gain_spread")
    for name, (first, second) in (("pump_spread", (pump_low, pump_high)),
                                  ("vco_gain_spread", (vco_low, vco_high))):
        if not first <= 1 <= second:
            raise SizingError(f"[target] {name} = [{first:g}, {second:g}] must hold 1")
    product = (pump_low * vco_low, pump_high * vco_high)
    if product[0] < low - SPREAD_TOLERANCE or product[1] > high + SPREAD_TOLERANCE:
        raise SizingError(f"[target] gain_spread = [{low:g}, {high:g}] does not hold pump_spread "
                          f"times vco_gain_spread, [{product[0]:.4g}, {product[1]:.4g}]")

    window = pair(group, "target", "control_window_v")
    lowest = min(corner.vdd for corner in corners)
    if window[1] >= lowest:
        raise SizingError(f"[target] control_window_v reaches {window[1]:g} V, "
                          f"at or above the lowest corner supply {lowest:g} V")

    return dict(bandwidth=bandwidth,
                margin=number(group, "target", "phase_margin_deg"),
                settle=number(group, "target", "settle_us") * 1e-6,
                capacitance=number(group, "target", "capacitance_pf") * 1e-12,
                gain_spread=(low, high), window=window)


def parse_corners(data, kit):
    rows = data.get("corner")
    if rows is None:
        raise SizingError("missing [[corner]] entries")
    if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
        raise SizingError("corner must be a list of [[corner]] tables")

    sections = {field: kit_sections(kit, *entry) for field, entry in CORNER_FILES.items()}
    corners  = []
    for index, row in enumerate(rows):
        where = f"corner {index + 1}"
        unknown(row, {"name", "process", "vdd", "temp", "res", "cap"}, where)
        corner = Corner(name=text(row, where, "name"), process=text(row, where, "process"),
                        vdd=number(row, where, "vdd"), temp=number(row, where, "temp", signed=True),
                        res=text(row, where, "res"), cap=text(row, where, "cap"))
        for field, names in sections.items():
            value = getattr(corner, field)
            if value not in names:
                raise SizingError(f"[{where}] {field} = {value!r} is not a corner of the kit "
                                  f"{kit} on this machine ({', '.join(sorted(names))})")
        corners.append(corner)

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SizingError("corner names repeat")
    if "tt" not in names:
        raise SizingError("no corner named tt, where the loop is designed")
    return tuple(corners)


def kit_sections(kit, file_name, prefix):
    path = Path(os.environ["PDK_ROOT"]) / kit / MODELS / file_name
    try:
        names = SECTION.findall(path.read_text())
    except OSError:
        raise SizingError(f"no corner file {file_name} in the kit {kit}") from None
    return {name[len(prefix):] for name in names
            if name.startswith(prefix) and "_" not in name[len(prefix):]}


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def table(data, name):
    if name not in data:
        raise SizingError(f"missing table [{name}]")
    if not isinstance(data[name], dict):
        raise SizingError(f"{name} must be a table [{name}]")
    return data[name]


def raw(group, where, field):
    if field not in group:
        raise SizingError(f"missing field {field} in [{where}]")
    return group[field]


def number(group, where, field, signed=False):
    value = raw(group, where, field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"[{where}] {field} = {value!r} is not a number")
    if not signed and value <= 0:
        raise SizingError(f"[{where}] {field} = {value!r} must be positive")
    return float(value)


def integer(group, where, field):
    value = raw(group, where, field)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"[{where}] {field} = {value!r} must be a whole number of at least 1")
    return value


def text(group, where, field):
    value = raw(group, where, field)
    if not isinstance(value, str) or not value:
        raise SizingError(f"[{where}] {field} = {value!r} must be a name")
    return value


def pair(group, where, field):
    value = raw(group, where, field)
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(item, bool) or not isinstance(item, (int, float))
                   or not math.isfinite(item) or item <= 0 for item in value)
            or value[0] > value[1]):
        raise SizingError(f"[{where}] {field} = {value!r} must be two positive numbers, "
                          "the smaller first")
    return float(value[0]), float(value[1])


def unknown(group, known, where=None):
    for key in group:
        if key not in known:
            place = f" in [{where}]" if where else ""
            raise SizingError(f"unknown field {key}{place}")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def margin_ceiling(capacitance, smallest):
    """Best margin of a filter whose C2 is the smallest capacitor there is."""
    return loop.best_margin_deg(loop.Filter(r=1.0, c1=capacitance - smallest, c2=smallest))


def check_margin(margin, capacitance, smallest):
    ceiling = margin_ceiling(capacitance, smallest)
    if not 0 < margin < ceiling:
        raise SizingError(f"phase margin {margin:g} deg can't be reached by a second-order "
                          f"filter of {capacitance * 1e12:g} pF: C2 would fall under the "
                          f"smallest MIM capacitor ({smallest * 1e15:.2f} fF), which allows "
                          f"at most {ceiling:.2f} deg")


def slowest(rows):
    """The row with the longest lock time; the first of equals."""
    return max(rows, key=lambda row: row["lock_time_s"])


def least_margin(rows):
    """The row with the smallest phase margin; the first of equals."""
    return min(rows, key=lambda row: row["margin_deg"])


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def filter_at(devices, parts, corner):
    resistor, c1, c2 = devices
    return loop.Filter(r=resistor.at(parts, corner.res, corner.temp),
                       c1=c1.at(parts, corner.cap, corner.temp),
                       c2=c2.at(parts, corner.cap, corner.temp))


def size(spec):
    """Loop, drawn devices, corner figures and the points for the .ac check."""
    parts = load_table(spec.table)

    if spec.resizes:
        # The smallest MIM capacitor bounds C2 from below
        side     = passives.CMIM_SIDE_MINIMUM
        smallest = parts.capacitance(side, side, *TYPICAL)
        check_margin(spec.margin, spec.capacitance, smallest)
        ideal = loop.resize(spec.bandwidth, spec.margin, spec.capacitance,
                            spec.divide, spec.vco_gain)
    else:
        product = loop.gain_product(spec.filter, spec.divide, loop.best_crossover_hz(spec.filter))
        ideal   = loop.Loop(filter=spec.filter, pump=product / spec.vco_gain,
                            vco_gain=spec.vco_gain, divide=spec.divide)

    try:
        devices = (passives.size_resistor(parts, ideal.filter.r, spec.width),
                   passives.size_capacitor(parts, ideal.filter.c1, spec.unit_area),
                   passives.size_capacitor(parts, ideal.filter.c2, spec.unit_area))
    except passives.PassivesError as error:
        raise SizingError(str(error)) from None

    rows = corner_rows(spec, ideal, devices, parts)
    if spec.resizes:
        worst = slowest(rows)
        if worst["lock_time_s"] > spec.settle:
            raise SizingError(
                f"lock takes {worst['lock_time_s'] * 1e6:.3g} us at corner {worst['corner']} "
                f"with loop gain x{worst['gain']:g}, over the {spec.settle * 1e6:g} us "
                "settling target")
    return ideal, devices, rows


def load_table(path):
    try:
        return passives.load(path)
    except passives.PassivesError as error:
        raise SizingError(str(error)) from None


def corner_rows(spec, ideal, devices, parts):
    gains = (spec.gain_spread[0], 1.0, spec.gain_spread[1]) if spec.resizes else (1.0,)
    rows  = []
    for corner in spec.corners:
        filter = filter_at(devices, parts, corner)
        for gain in gains:
            point = loop.scaled(ideal, filter=filter, gain=gain)
            try:
                crossover = loop.crossover_hz(point)
            except ValueError as error:
                raise SizingError(f"corner {corner.name}, gain x{gain:g}: {error}") from None
            margin = loop.margin_deg(point, crossover)
            row = dict(corner=corner.name, gain=gain, r_ohm=filter.r, c1_f=filter.c1,
                       c2_f=filter.c2, crossover_hz=crossover, margin_deg=margin,
                       sampled_margin_deg=margin - loop.sampling_lag_deg(crossover, spec.reference))
            if spec.resizes:
                starts = [corner.vdd / 2 - lock for lock in spec.window]
                row["lock_time_s"] = max(
                    loop.acquisition_time(point, spec.reference, start,
                                          SPAN_PERIODS / spec.reference)
                    for start in starts)
            rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Points of the .ac check
# ------------------------------------------------------------------------------

def check_points(spec, ideal, rows):
    """One point a corner at the calibrated gain, with its predicted figures."""
    points = []
    for corner in spec.corners:
        row   = next(row for row in rows if row["corner"] == corner.name and row["gain"] == 1.0)
        point = loopcheck.Point(name=corner.name, res=corner.res, cap=corner.cap,
                                temp=corner.temp, pump=ideal.pump,
                                vco_gain=ideal.vco_gain, divide=ideal.divide)
        points.append((point, (row["crossover_hz"], row["margin_deg"])))
    return points
