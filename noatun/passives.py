# ==============================================================================
# passives.py  rppd and cap_cmim values, fits and sizes
# ==============================================================================

import logging
import math
import os
import resource
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from noatun import design, schematic
from noatun.ngspice import PDK_NAME, run_deck

TEMPLATE               = "passives.sp.j2"
GENERATOR              = "noatun characterise passives"

# Characterisation points, sizes in um
CORNERS                = ("typ", "wcs", "bcs")
TEMPERATURES           = (-40, 27, 125)
WIDTHS_UM              = (0.5, 1.0, 2.0)
LENGTHS_UM             = (10.0, 40.0)
SIDES_UM               = (5.0, 20.0, 50.0)
FREQUENCY_HZ           = 1000

# Sizing point
SIZING_CORNER          = "typ"
SIZING_TEMP            = 27

# Kit rules (rppd_minL, rppd_minW, cmim_minLW and cmim_maxC of the PCells, Mim.g)
GRID_UM                = 0.01
RPPD_LENGTH_MINIMUM    = 0.50
RPPD_WIDTH_MINIMUM     = 0.50
CMIM_SIDE_MINIMUM      = 1.14
CMIM_AREA_MAXIMUM      = 5625.0
CMIM_FARAD_MAXIMUM     = 8e-12
TOLERANCE              = 1e-6

# The cap_cmim model is exactly linear in area and perimeter, so points
# further than this from the fit mean a wrong deck, not noise.
FIT_RESIDUAL_MAXIMUM   = 1e-4

RPPD_FIELDS            = ("corner", "temp", "width_um", "ohm_per_um", "end_ohm")
CMIM_FIELDS            = ("corner", "temp", "ff_per_um2", "ff_per_um")

_logger = logging.getLogger(__name__)


class PassivesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RppdFit:
    ohm_per_um: float
    end_ohm:    float


@dataclass(frozen=True)
class CmimFit:
    ff_per_um2: float
    ff_per_um:  float


@dataclass(frozen=True)
class Table:
    source: str
    rppd:   dict
    cmim:   dict

    def rppd_fit(self, width_um, corner, temp):
        wanted = [("corner",   check_corner(corner)),
                  ("temp",     key_of(check_number("temp", temp))),
                  ("width_um", key_of(check_number("width_um", width_um)))]
        return self.lookup("rppd", self.rppd, wanted)

    def cmim_fit(self, corner, temp):
        wanted = [("corner",   check_corner(corner)),
                  ("temp",     key_of(check_number("temp", temp)))]
        return self.lookup("cmim", self.cmim, wanted)

    def resistance(self, width_um, length_um, corner, temp):
        """Ohm of one rppd of the given drawn size."""
        fit       = self.rppd_fit(width_um, corner, temp)
        _, length = check_rppd_size(width_um, length_um)
        return fit.ohm_per_um * length + fit.end_ohm

    def capacitance(self, side_w_um, side_l_um, corner, temp):
        """Farad of one cap_cmim of the given drawn size."""
        fit           = self.cmim_fit(corner, temp)
        width, length = check_cmim_size(side_w_um, side_l_um)
        return (fit.ff_per_um2 * width * length + fit.ff_per_um * 2 * (width + length)) * 1e-15

    def lookup(self, kind, entries, wanted):
        """The entry of a key, or an error naming the first field not found."""
        key = tuple(value for _, value in wanted)
        for depth, (field, value) in enumerate(wanted, start=1):
            if any(entry[:depth] == key[:depth] for entry in entries):
                continue
            present = sorted({entry[depth - 1] for entry in entries
                              if entry[:depth - 1] == key[:depth - 1]})
            listed  = ", ".join(str(item) for item in present) or "nothing"
            raise PassivesError(f"{self.source}: no [[{kind}]] entry with {field} = "
                                f"{value!r} (the table has {listed})")
        return entries[key]


def check_corner(corner):
    if not isinstance(corner, str):
        raise PassivesError(f"corner = {corner!r} is not a corner name")
    return corner


def check_number(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PassivesError(f"{field} = {value!r} is not a number")
    if not math.isfinite(value):
        raise PassivesError(f"{field} = {value!r} is not finite")
    return float(value)


# Keys are rounded so that 27 and 27.0 or 1 and 1.0 find the same entry
def key_of(value):
    return round(value, 6)


def check_rppd_size(width_um, length_um):
    sizes = []
    for field, value, minimum in (("width_um",  width_um,  RPPD_WIDTH_MINIMUM),
                                  ("length_um", length_um, RPPD_LENGTH_MINIMUM)):
        size = check_number(field, value)
        if size < minimum - TOLERANCE:
            raise PassivesError(f"{field} = {size} is under the rppd minimum of {minimum} um")
        sizes.append(size)
    return sizes


def check_cmim_size(side_w_um, side_l_um):
    sides = []
    for field, value in (("side_w_um", side_w_um), ("side_l_um", side_l_um)):
        side = check_number(field, value)
        if side < CMIM_SIDE_MINIMUM - TOLERANCE:
            raise PassivesError(f"{field} = {side} is under the cap_cmim minimum "
                                f"of {CMIM_SIDE_MINIMUM} um")
        sides.append(side)
    if sides[0] * sides[1] > CMIM_AREA_MAXIMUM + TOLERANCE:
        raise PassivesError(f"cap_cmim area {sides[0] * sides[1]:.2f} um2 is over the "
                            f"Mim.g maximum of {CMIM_AREA_MAXIMUM} um2")
    return sides


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    data = design.read_toml(path, PassivesError)

    try:
        check_fields(data, ("kit", "rppd", "cmim"), "the table")
        if data["kit"] != PDK_NAME:
            raise PassivesError(f"kit = {data['kit']!r} is not {PDK_NAME!r}")
        rppd = {}
        for index, entry in enumerate(entry_list(data, "rppd"), start=1):
            where = f"[[rppd]] entry {index}"
            check_fields(entry, RPPD_FIELDS, where)
            key = (check_entry_corner(entry, where),
                   key_of(entry_number(entry, "temp", where, signed=True)),
                   key_of(entry_number(entry, "width_um", where, positive=True)))
            fit = RppdFit(ohm_per_um = entry_number(entry, "ohm_per_um", where, positive=True),
                          end_ohm    = entry_number(entry, "end_ohm", where))
            add_entry(rppd, key, fit, where)
        cmim = {}
        for index, entry in enumerate(entry_list(data, "cmim"), start=1):
            where = f"[[cmim]] entry {index}"
            check_fields(entry, CMIM_FIELDS, where)
            key = (check_entry_corner(entry, where),
                   key_of(entry_number(entry, "temp", where, signed=True)))
            fit = CmimFit(ff_per_um2 = entry_number(entry, "ff_per_um2", where, positive=True),
                          ff_per_um  = entry_number(entry, "ff_per_um", where))
            add_entry(cmim, key, fit, where)
    except PassivesError as error:
        raise PassivesError(f"{path}: {error}") from None

    return Table(source=str(path), rppd=rppd, cmim=cmim)


def check_fields(table, fields, where):
    for field in fields:
        if field not in table:
            raise PassivesError(f"{where}: missing field {field}")
    for field in table:
        if field not in fields:
            raise PassivesError(f"{where}: unknown field {field}")


def entry_list(data, kind):
    entries = data[kind]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PassivesError(f"{kind} must be an array of tables [[{kind}]]")
    return entries


def check_entry_corner(entry, where):
    corner = entry["corner"]
    if corner not in CORNERS:
        raise PassivesError(f"{where}: corner = {corner!r} is not one of "
                            + ", ".join(CORNERS))
    return corner


def entry_number(entry, field, where, positive=False, signed=False):
    try:
        value = check_number(field, entry[field])
    except PassivesError as error:
        raise PassivesError(f"{where}: {error}") from None
    if signed:
        return value
    if value < 0 or (positive and value == 0):
        raise PassivesError(f"{where}: {field} = {entry[field]!r} must be "
                            + ("positive" if positive else "zero or more"))
    return value


def add_entry(entries, key, fit, where):
    if key in entries:
        raise PassivesError(f"{where}: a second entry for {key}")
    entries[key] = fit


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    width_um:  float
    length_um: float
    squares:   float
    ohms:      float

    def at(self, table, corner, temp):
        return table.resistance(self.width_um, self.length_um, corner, temp)


@dataclass(frozen=True)
class Capacitor:
    units:    int
    side_um:  float
    area_um2: float
    farads:   float

    def at(self, table, corner, temp):
        return self.units * table.capacitance(self.side_um, self.side_um, corner, temp)


def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def check_target(field, value):
    value = check_number(field, value)
    if value <= 0:
        raise PassivesError(f"{field} = {value!r} must be positive")
    return value


def size_resistor(table, ohms, width_um):
    """One rppd of the given width, its length on the drawing grid."""
    ohms   = check_target("ohms", ohms)
    width  = check_target("width_um", width_um)
    fit    = table.rppd_fit(width, SIZING_CORNER, SIZING_TEMP)
    length = on_grid((ohms - fit.end_ohm) / fit.ohm_per_um)
    if length < RPPD_LENGTH_MINIMUM - TOLERANCE:
        raise PassivesError(f"{ohms:g} ohm at width {width} um needs a length of "
                            f"{length:.2f} um, under the rppd minimum of "
                            f"{RPPD_LENGTH_MINIMUM} um")

    return Resistor(width_um  = width,
                    length_um = length,
                    squares   = round(length / width, 6),
                    ohms      = table.resistance(width, length, SIZING_CORNER, SIZING_TEMP))


def square_side(fit, farads):
    """Side in um of one square of the given capacitance."""
    femtofarads = farads * 1e15
    return (-2 * fit.ff_per_um + math.sqrt(4 * fit.ff_per_um ** 2
                                           + fit.ff_per_um2 * femtofarads)) / fit.ff_per_um2


def size_capacitor(table, farads, unit_area_max_um2):
    """The fewest equal square cap_cmim units within the area and PCell limits."""
    farads    = check_target("farads", farads)
    area_max  = check_target("unit_area_max_um2", unit_area_max_um2)
    if area_max > CMIM_AREA_MAXIMUM + TOLERANCE:
        raise PassivesError(f"unit_area_max_um2 = {area_max} is over the Mim.g maximum "
                            f"of {CMIM_AREA_MAXIMUM} um2")

    fit       = table.cmim_fit(SIZING_CORNER, SIZING_TEMP)
    side_max  = math.sqrt(area_max)
    unit_max  = min(CMIM_FARAD_MAXIMUM,
                    (fit.ff_per_um2 * area_max + fit.ff_per_um * 4 * side_max) * 1e-15)

    # No fewer units can reach the target, and rounding may still need one more
    units = max(1, math.ceil(farads / unit_max * (1 - TOLERANCE)))
    while True:
        side = on_grid(square_side(fit, farads / units))
        if side < CMIM_SIDE_MINIMUM - TOLERANCE:
            raise PassivesError(f"{farads:g} F in {units} units needs a side of "
                                f"{side:.2f} um, under the cap_cmim minimum of "
                                f"{CMIM_SIDE_MINIMUM} um")
        if side * side <= area_max + TOLERANCE:
            unit = table.capacitance(side, side, SIZING_CORNER, SIZING_TEMP)
            if unit <= CMIM_FARAD_MAXIMUM * (1 + TOLERANCE):
                break
        units += 1

    return Capacitor(units    = units,
                     side_um  = side,
                     area_um2 = round(units * side * side, 6),
                     farads   = units * unit)


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def temperature_label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def note():
    return f"generated by noatun.passives from {TEMPLATE}, do not edit"


def simulate(folder, name, corner, temp, resistors=(), capacitors=()):
    """Run one deck and return ([ohm], [farad]) in the order given.

    resistors holds (width_um, length_um) pairs, capacitors (units, side_um)
    pairs of square units in parallel. The deck is written to folder/NAME.sp
    and run in folder/NAME.
    """
    if corner not in CORNERS:
        raise PassivesError(f"corner = {corner!r} is not one of " + ", ".join(CORNERS))
    check_number("temp", temp)
    if not resistors and not capacitors:
        raise PassivesError(f"{name}: no device to simulate")
    for width, length in resistors:
        check_rppd_size(width, length)
    for units, side in capacitors:
        check_cmim_size(side, side)
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise PassivesError(f"{name}: units = {units!r} is not a count")

    resistor_rows  = [{"name": f"r{index}", "width": schematic.micron(width),
                       "length": schematic.micron(length)}
                      for index, (width, length) in enumerate(resistors, start=1)]
    capacitor_rows = [{"name": f"c{index}", "units": units,
                       "side": schematic.micron(side)}
                      for index, (units, side) in enumerate(capacitors, start=1)]
    deck = schematic.templates().get_template(TEMPLATE).render(
        name       = name,
        note       = note(),
        frequency  = FREQUENCY_HZ,
        resistors  = resistor_rows,
        capacitors = capacitor_rows,
    )

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    header  = [f".lib cornerRES.lib res_{corner}",
               f".lib cornerCAP.lib cap_{corner}",
               f".temp {temp}"]
    names   = ([f"ohm_{row['name']}" for row in resistor_rows]
               + [f"farad_{row['name']}" for row in capacitor_rows])
    figures = run_deck(deck_path, folder / name, header=header, figures=names)

    values = []
    for figure in names:
        printed = figures[figure]
        if len(printed) != 1:
            raise PassivesError(f"{name}: {figure} printed {len(printed)} times")
        if printed[0] <= 0:
            raise PassivesError(f"{name}: {figure} = {printed[0]} is not positive")
        values.append(printed[0])
    return values[:len(resistor_rows)], values[len(resistor_rows):]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

RESISTOR_POINTS  = [(width, length) for width in WIDTHS_UM for length in LENGTHS_UM]
CAPACITOR_POINTS = [(1, side) for side in SIDES_UM]


def fit_resistors(corner, temp, ohms):
    """One line per width through the two lengths, which fix it exactly.

    The r3_cmc model of rppd is linear in length at zero bias, so nothing is
    left for a third length to average.
    """
    (short, long) = LENGTHS_UM
    entries       = []
    for index, width in enumerate(WIDTHS_UM):
        short_ohm  = ohms[index * 2]
        long_ohm   = ohms[index * 2 + 1]
        ohm_per_um = (long_ohm - short_ohm) / (long - short)
        end_ohm    = short_ohm - ohm_per_um * short
        if ohm_per_um <= 0 or end_ohm < 0:
            raise PassivesError(f"rppd {corner} {temp} C width {width} um: fit gives "
                                f"{ohm_per_um:g} ohm/um and {end_ohm:g} ohm at the ends")
        entries.append({"corner": corner, "temp": temp, "width_um": width,
                        "ohm_per_um": ohm_per_um, "end_ohm": end_ohm})
    return entries


def fit_capacitors(corner, temp, farads):
    """Least squares of C = ff_per_um2 * area + ff_per_um * perimeter."""
    sides     = numpy.array(SIDES_UM)
    measured  = numpy.array(farads) * 1e15
    matrix    = numpy.column_stack([sides ** 2, 4 * sides])
    solution  = numpy.linalg.lstsq(matrix, measured, rcond=None)[0]
    residual  = numpy.max(numpy.abs(matrix @ solution - measured) / measured)
    (area_density, perimeter_density) = (float(value) for value in solution)
    if residual > FIT_RESIDUAL_MAXIMUM or area_density <= 0 or perimeter_density < 0:
        raise PassivesError(f"cap_cmim {corner} {temp} C: fit gives {area_density:g} fF/um2 "
                            f"and {perimeter_density:g} fF/um, residual {residual:.2e}")
    return {"corner": corner, "temp": temp,
            "ff_per_um2": area_density, "ff_per_um": perimeter_density}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def number_text(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.9g}"))


def entry_text(kind, entry):
    width = max(len(field) for field in entry)
    lines = [f"[[{kind}]]"]
    lines += [f"{field:<{width}} = {number_text(value)}" for field, value in entry.items()]
    return "\n".join(lines) + "\n"


def table_text(rppd, cmim):
    lengths = " and ".join(f"{length:g}" for length in LENGTHS_UM)
    sides   = ", ".join(f"{side:g}" for side in SIDES_UM)
    lines   = [
        "# " + "=" * 78,
        "# passives.toml  Fitted rppd and cap_cmim values per corner",
        "# " + "=" * 78,
        f"# generated by `{GENERATOR}`, do not edit",
        "",
        f'kit = "{PDK_NAME}"',
        "",
        f"# rppd of lengths {lengths} um at {FREQUENCY_HZ} Hz and zero bias, body at ground.",
        "# R = ohm_per_um * l + end_ohm",
        "",
        *[entry_text("rppd", entry) for entry in rppd],
        f"# cap_cmim squares of {sides} um sides at {FREQUENCY_HZ} Hz.",
        "# C = ff_per_um2 * w * l + ff_per_um * 2 * (w + l)",
        "",
        *[entry_text("cmim", entry) for entry in cmim],
    ]
    return "\n".join(lines)


def write_atomically(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(scratch, 0o644)
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Characterisation:
    table:        Table
    runs:         int
    cpu_seconds:  float
    wall_seconds: float


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(output, run_root):
    """Run the decks of every corner and temperature and write the table.

    Raises SimulationError for a run that fails and PassivesError for a fit
    that fails its checks. The table is written only when every run passed.
    """
    output = Path(output)
    folder = Path(run_root) / "passives"

    # The runner refuses a used run folder, so earlier runs are removed first
    if folder.exists():
        shutil.rmtree(folder)

    # Resistor and capacitor corners of one name share a deck, because the
    # devices do not interact.
    wall_start = time.perf_counter()
    cpu_start  = children_cpu_seconds()
    rppd, cmim = [], []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            name          = f"passives_{corner}_{temperature_label(temp)}"
            ohms, farads  = simulate(folder, name, corner, temp,
                                     resistors=RESISTOR_POINTS, capacitors=CAPACITOR_POINTS)
            rppd         += fit_resistors(corner, temp, ohms)
            cmim.append(fit_capacitors(corner, temp, farads))
    runs       = len(CORNERS) * len(TEMPERATURES)
    cpu        = children_cpu_seconds() - cpu_start
    wall       = time.perf_counter() - wall_start

    write_atomically(output, table_text(rppd, cmim))
    _logger.info("%s: %d runs, %.2f s CPU, %.2f s wall", output, runs, cpu, wall)
    return Characterisation(table=load(output), runs=runs, cpu_seconds=cpu, wall_seconds=wall)
