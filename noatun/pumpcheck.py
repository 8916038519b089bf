# ==============================================================================
# pumpcheck.py  Pump current, replica loop and offset runs of the pump
# ==============================================================================

import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from noatun import loop, loopcheck, ngspice, pump, schematic, sizing

PUMP_DECK            = Path("benches") / "pump.sp"

# Inner nets of the bias cell that the pump bench sets with .nodeset
STARTED_NETS         = ("x", "y", "vbp", "vc", "st", "t")
OFFSET_DECK          = Path("benches") / "offset.sp"
TEMPLATE             = "replica_ac.sp.j2"

# Agreement of the DC run with the predicted pump current
CURRENT_TOLERANCE    = 0.10

# Replica loop
MARGIN_MINIMUM       = 45.0
CONTROLS             = (0.3, 0.6, 0.9)
STATES               = ("up", "dn")
POINTS_PER_DECADE    = 40
START_HZ             = 1e2
STOP_HZ              = 1e10
INPUT_DEVICES        = ("XMNIA", "XMPIA")

WORKERS              = max(1, min(8, os.cpu_count() or 1))


class PumpCheckError(Exception):
    pass


@dataclass(frozen=True)
class Current:
    corner:    str
    predicted: float
    up:        float
    dn:        float

    @property
    def signed(self):
        """Pump current of the linearised loop, positive when UP sources."""
        return (self.up + self.dn) / 2

    @property
    def errors(self):
        return (self.up / self.predicted - 1, self.dn / self.predicted - 1)

    @property
    def agrees(self):
        return all(abs(error) <= CURRENT_TOLERANCE for error in self.errors)


@dataclass(frozen=True)
class Margin:
    corner:    str
    code:      int
    control:   float
    state:     str
    crossover: float
    margin:    float

    @property
    def stable(self):
        return self.margin >= MARGIN_MINIMUM


# ------------------------------------------------------------------------------
# Decks and headers
# ------------------------------------------------------------------------------

def header(corner, netlists):
    """Models, supply, temperature and cells of one corner."""
    return [f".lib cornerMOSlv.lib mos_{corner.process}",
            f".lib cornerRES.lib res_{corner.res}",
            f".lib cornerCAP.lib cap_{corner.cap}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            *[f".include {Path(path).resolve()}" for path in netlists]]


def broken_netlist(text):
    """The pump netlist with the amplifier's replica inputs on a port of their own."""
    try:
        return loopcheck.broken_netlist(text, pump.CHARGE_PUMP.name, INPUT_DEVICES, "rep", "repa")
    except loopcheck.LoopCheckError as error:
        raise PumpCheckError(str(error)) from None


def render_replica(corner, code, control, state, netlist, reference, note):
    high = corner.vdd
    return schematic.templates().get_template(TEMPLATE).render(
        note              = note,
        point             = f"{corner.name} code {code} {state} at {control:g} V",
        process           = corner.process,
        res               = corner.res,
        cap               = corner.cap,
        temp              = f"{corner.temp:g}",
        netlist           = Path(netlist).resolve(),
        vdd               = f"{high:g}",
        reference         = repr(reference),
        control           = f"{control:g}",
        up                = f"{high:g}" if state == "up" else "0",
        dn                = f"{high:g}" if state == "dn" else "0",
        pump0             = f"{high * (code & 1):g}",
        pump1             = f"{high * (code >> 1):g}",
        points_per_decade = POINTS_PER_DECADE,
        start_hz          = START_HZ,
        stop_hz           = STOP_HZ,
    )


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figure(figures, name, where):
    values = figures.get(name)
    if not values:
        raise PumpCheckError(f"{where}: the deck printed no {name}")
    if len(values) != 1:
        raise PumpCheckError(f"{where}: the deck printed {name} {len(values)} times")
    return values[0]


def pump_current(corner, netlists, predicted, folder):
    """UP and DN current at 0.6 V and the nominal code, from the pump bench."""
    try:
        figures = ngspice.run_deck(PUMP_DECK, folder, header=header(corner, netlists),
                                   figures=("up_ua", "dn_ua"))
    except ngspice.SimulationError as error:
        raise PumpCheckError(f"pump bench at {corner.name}: {error}") from None
    where = f"pump bench at {corner.name}"
    return Current(corner=corner.name, predicted=predicted,
                   up=figure(figures, "up_ua", where) * 1e-6,
                   dn=figure(figures, "dn_ua", where) * 1e-6)


def read_replica(raw):
    """Frequencies and return ratio -v(rep)/v(repa) of the replica loop."""
    try:
        return loopcheck.read_return_ratio(raw, "v(rep)", "v(repa)")
    except loopcheck.LoopCheckError as error:
        raise PumpCheckError(str(error)) from None


def replica_margin(corner, code, control, state, netlist, reference, folder, note):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replica_ac.sp"
    deck.write_text(render_replica(corner, code, control, state, netlist, reference, note))
    try:
        ngspice.run_deck(deck, folder / "run")
        crossover, margin = loopcheck.crossover(*read_replica(folder / "run" / "replica_ac.raw"))
    except (ngspice.SimulationError, loopcheck.LoopCheckError) as error:
        raise PumpCheckError(f"replica loop at {corner.name}, code {code}, {state} at "
                             f"{control:g} V: {error}") from None
    return Margin(corner=corner.name, code=code, control=control, state=state,
                  crossover=crossover, margin=margin)


def offset(corner, netlists, folder):
    """Net pump charge per period and the offset it implies, ref and fb in phase."""
    try:
        figures = ngspice.run_deck(OFFSET_DECK, folder, header=header(corner, netlists),
                                   figures=("charge_fc", "settle_fc", "offset_ps"))
    except ngspice.SimulationError as error:
        raise PumpCheckError(f"offset bench at {corner.name}: {error}") from None
    where = f"offset bench at {corner.name}"
    return {name: figure(figures, name, where) for name in ("charge_fc", "settle_fc", "offset_ps")}


def ideal_bias(current, note):
    """A bias cell that sinks exactly the given reference current, in A."""
    nets = "".join(f"r{net} {net} vss 1g\n" for net in STARTED_NETS)
    return (f"* {note}\n"
            f"* Ideal reference in place of the bias cell, so that the pump is held\n"
            f"* to its own prediction. The nets that the bench starts are tied off.\n"
            f".subckt bias reset iref ivco preset vdd vss\n"
            f"iref iref vss {current:.6e}\n"
            f"{nets}"
            f".ends\n")


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def run_all(spec, netlist, broken, cells, figures, reference, runs, note):
    """Current, replica loop and offset runs, side by side."""
    ideal = runs / "ideal_bias.spice"
    ideal.write_text(ideal_bias(reference, note))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        currents = {corner.name: pool.submit(pump_current, corner, [ideal, netlist],
                                             figures["pump_current_a"],
                                             runs / "current" / corner.name)
                    for corner in spec.corners}
        margins  = [pool.submit(replica_margin, corner, code, control, state, broken,
                                reference, runs / "replica" /
                                f"{corner.name}_{code}_{state}_{control:g}", note)
                    for corner in spec.corners for code in range(pump.CODES)
                    for control in CONTROLS for state in STATES]
        typical  = next(corner for corner in spec.corners if corner.name == "tt")
        early    = pool.submit(offset, typical, cells, runs / "offset")
        currents = {name: job.result() for name, job in currents.items()}
        margins  = [job.result() for job in margins]
        early    = early.result()
    return currents, margins, early


def check(pump_input, figures, build, note):
    """Every run of the pump report, in a fresh run folder under build."""
    build     = Path(build)
    runs      = build / "sizing" / "runs" / "charge_pump"
    xschem    = build / "xschem"
    netlist   = xschem / "charge_pump" / "charge_pump.spice"
    if not netlist.is_file():
        raise PumpCheckError(f"no pump netlist at {netlist}")

    spec = sizing.load(pump_input.loop)
    ideal, devices, _ = sizing.size(spec)
    reference = figures["unit_current_a"]

    broken = runs / "charge_pump_broken.spice"
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    broken.write_text(broken_netlist(netlist.read_text()))
    cells = [netlist, *[xschem / name / f"{name}.spice"
                        for name in ("bias", "pfd", "dff", "nand2", "loop_filter")]]

    # Each run sets PDK for its own span and restores it after, which races
    # between threads unless it is already set to the same value.
    with ngspice.kit_environment():
        currents, margins, early = run_all(spec, netlist, broken, cells, figures, reference,
                                           runs, note)

    # The prediction takes the measured current, so that the run checks the
    # algebra on the block's own figure; its sign is held by the current check.
    parts = sizing.load_table(spec.table)
    loops = []
    for corner in spec.corners:
        signed = currents[corner.name].signed
        if signed <= 0:
            raise PumpCheckError(f"pump at {corner.name} sinks on UP ({signed * 1e6:.3f} uA), "
                                 "so the loop has no negative feedback")
        model = loop.scaled(ideal, filter=sizing.filter_at(devices, parts, corner),
                            gain=signed / ideal.pump)
        crossover = loop.crossover_hz(model)
        point = loopcheck.Point(name=corner.name, res=corner.res, cap=corner.cap,
                                temp=corner.temp, pump=signed,
                                vco_gain=ideal.vco_gain, divide=ideal.divide)
        loops.append(loopcheck.check(point, (crossover, loop.margin_deg(model, crossover)),
                                     *devices, runs / "loop" / corner.name, note))
    return list(currents.values()), margins, early, loops


def failures(currents, margins, loops):
    """Lines naming every figure that misses its agreement or limit."""
    lines = []
    for current in currents:
        if not current.agrees:
            lines.append(f"pump current at {current.corner}: UP {current.up * 1e6:.3f} uA and "
                         f"DN {current.dn * 1e6:.3f} uA against {current.predicted * 1e6:.3f} uA "
                         f"predicted, beyond {CURRENT_TOLERANCE:.0%}")
    for margin in margins:
        if not margin.stable:
            lines.append(f"replica loop at {margin.corner}, code {margin.code}, {margin.state} at "
                         f"{margin.control:g} V: margin {margin.margin:.1f} deg, under "
                         f"{MARGIN_MINIMUM:g} deg")
    for result in loops:
        if not result.agrees:
            lines.append(f"loop with the measured pump at {result.point}: crossover "
                         f"{result.measured_crossover / 1e6:.3f} MHz and margin "
                         f"{result.measured_margin:.2f} deg against "
                         f"{result.predicted_crossover / 1e6:.3f} MHz and "
                         f"{result.predicted_margin:.2f} deg")
    return lines


def least_margin(margins):
    if not margins:
        raise PumpCheckError("no replica loop point was run")
    return min(margins, key=lambda margin: margin.margin)
