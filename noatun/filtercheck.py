# ==============================================================================
# filtercheck.py  Extracted loop filter against the sizing tool
# ==============================================================================

import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from noatun import loop, loopcheck, ngspice, pumpcheck, schematic, sizing
from noatun.report import grid, heading

BENCH                = Path("benches") / "filter.sp"
TEMPLATE             = "filter_loop_ac.sp.j2"
CELL                 = "loop_filter"
CELLS                = ("bias", "charge_pump")
FIGURES              = ("r_kohm", "c1_pf", "c2_pf", "zero_mhz", "pole_mhz", "pump_up_ua",
                        "pump_dn_ua", "leakage_pin_low_na", "leakage_pin_high_na",
                        "gate_leakage_pct", "pin_load_pct", "force_ns")

# Agreement of the extracted values with the sizing tool's at each corner.
# C2 takes the pin gate, the plate straps and the resistor's end as well.
TOLERANCES           = {"r": 0.02, "c1": 0.02, "c2": 0.10}


class FilterCheckError(Exception):
    pass


@dataclass(frozen=True)
class Values:
    corner:    str
    predicted: dict
    measured:  dict

    @property
    def errors(self):
        return {name: self.measured[name] / self.predicted[name] - 1 for name in TOLERANCES}

    @property
    def misses(self):
        return [name for name, error in self.errors.items() if not abs(error) <= TOLERANCES[name]]

    @property
    def agrees(self):
        return not self.misses


@dataclass(frozen=True)
class Loop:
    corner:             str
    sized_crossover:    float
    sized_margin:       float
    pump:               float
    result:             loopcheck.Result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def single(figures, name, where):
    values = figures.get(name)
    if not values:
        raise FilterCheckError(f"{where}: the filter bench printed no {name}")
    if len(values) != 1:
        raise FilterCheckError(f"{where}: the filter bench printed {name} {len(values)} times")
    return values[0]


def compare(corner, figures, row):
    """Extracted R, C1 and C2 of one corner against the sizing tool's corner row."""
    measured  = {"r": single(figures, "r_kohm", corner) * 1e3,
                 "c1": single(figures, "c1_pf", corner) * 1e-12,
                 "c2": single(figures, "c2_pf", corner) * 1e-12}
    predicted = {"r": row["r_ohm"], "c1": row["c1_f"], "c2": row["c2_f"]}
    for kind, found in (("extracted", measured), ("sized", predicted)):
        for name, value in found.items():
            if not (math.isfinite(value) and value > 0):
                raise FilterCheckError(f"{corner}: {kind} {name} of {value!r} is not a positive value")
    return Values(corner=corner, predicted=predicted, measured=measured)


def pump_currents(path):
    """{corner: signed pump current} from the pump report."""
    path = Path(path)
    if not path.is_file():
        raise FilterCheckError(f"no pump report at {path}; run noatun pump first")
    try:
        rows = json.loads(path.read_text())["currents"]
        currents = {row["corner"]: float(row["signed_a"]) for row in rows}
    except (ValueError, KeyError, TypeError) as error:
        raise FilterCheckError(f"{path}: unreadable pump currents ({error})") from None
    return currents


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench(corner, netlists, folder):
    """Every figure of the filter bench at one corner, one value each."""
    try:
        figures = ngspice.run_deck(BENCH, folder, header=pumpcheck.header(corner, netlists),
                                   figures=FIGURES)
    except ngspice.SimulationError as error:
        raise FilterCheckError(f"filter bench at {corner.name}: {error}") from None
    return {name: single(figures, name, corner.name) for name in FIGURES}


def render_loop(corner, point, netlist, note):
    return schematic.templates().get_template(TEMPLATE).render(
        note              = note,
        point             = corner.name,
        process           = corner.process,
        res               = corner.res,
        cap               = corner.cap,
        temp              = f"{corner.temp:g}",
        netlist           = Path(netlist).resolve(),
        vdd               = f"{corner.vdd:g}",
        transconductance  = repr(point.sign * point.pump / (2 * math.pi)),
        vco_slope         = repr(2 * math.pi * point.vco_gain),
        divider_gain      = repr(1.0 / point.divide),
        points_per_decade = loopcheck.POINTS_PER_DECADE,
        start_hz          = loopcheck.START_HZ,
        stop_hz           = loopcheck.STOP_HZ,
    )


def loop_run(corner, point, netlist, folder, note):
    """Crossover and margin of the loop around the extracted filter cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "filter_loop_ac.sp"
    deck.write_text(render_loop(corner, point, netlist, note))
    try:
        ngspice.run_deck(deck, folder / "run")
        return loopcheck.crossover(*loopcheck.read_loop(folder / "run" / "filter_loop_ac.raw"))
    except (ngspice.SimulationError, loopcheck.LoopCheckError) as error:
        raise FilterCheckError(f"loop at {corner.name}: {error}") from None


def predicted_loop(ideal, values, pump):
    """Crossover and margin from the extracted values and the measured pump current."""
    model = loop.scaled(ideal, filter=loop.Filter(r=values.measured["r"], c1=values.measured["c1"],
                                                  c2=values.measured["c2"]),
                        gain=pump / ideal.pump)
    try:
        crossover = loop.crossover_hz(model)
    except ValueError as error:
        raise FilterCheckError(f"loop at {values.corner}: {error}") from None
    return crossover, loop.margin_deg(model, crossover)


def corner_runs(corner, netlists, row, pump, ideal, folder, note):
    """Bench, value comparison and loop of one corner."""
    figures = bench(corner, netlists, folder / "bench")
    values  = compare(corner.name, {name: [value] for name, value in figures.items()}, row)
    if pump <= 0:
        raise FilterCheckError(f"pump at {corner.name} sinks on UP ({pump * 1e6:.3f} uA)")

    crossover, margin = predicted_loop(ideal, values, pump)
    point = loopcheck.Point(name=corner.name, res=corner.res, cap=corner.cap, temp=corner.temp,
                            pump=pump, vco_gain=ideal.vco_gain, divide=ideal.divide)
    measured = loop_run(corner, point, netlists[0], folder / "loop", note)
    result = loopcheck.Result(point=corner.name, predicted_crossover=crossover,
                              measured_crossover=float(measured[0]),
                              predicted_margin=margin, measured_margin=float(measured[1]))
    sized = Loop(corner=corner.name, sized_crossover=row["crossover_hz"],
                 sized_margin=row["margin_deg"], pump=pump, result=result)
    return figures, values, sized


def check(filter_input, netlist, build, note):
    """Bench and loop runs of the extracted filter at every corner of the loop input."""
    build   = Path(build)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FilterCheckError(f"no extracted filter netlist at {netlist}")
    netlists = [netlist, *[build / "xschem" / name / f"{name}.spice" for name in CELLS]]
    missing = [str(path) for path in netlists[1:] if not path.is_file()]
    if missing:
        raise FilterCheckError(f"no netlist at {', '.join(missing)}")

    try:
        spec = sizing.load(filter_input.loop)
        ideal, _, rows = sizing.size(spec)
    except sizing.SizingError as error:
        raise FilterCheckError(str(error)) from None
    currents = pump_currents(build / "sizing" / "charge_pump.json")
    absent = [corner.name for corner in spec.corners if corner.name not in currents]
    if absent:
        raise FilterCheckError(f"the pump report lacks the corners {', '.join(absent)}")

    runs = build / "sizing" / "runs" / CELL
    shutil.rmtree(runs, ignore_errors=True)
    with ngspice.kit_environment(), ThreadPoolExecutor(max_workers=pumpcheck.WORKERS) as pool:
        jobs = [pool.submit(corner_runs, corner, netlists,
                            next(row for row in rows if row["corner"] == corner.name
                                 and row["gain"] == 1.0),
                            currents[corner.name], ideal, runs / corner.name, note)
                for corner in spec.corners]
        return [job.result() for job in jobs]


def failures(outcomes):
    """Lines naming every value or loop that misses its agreement."""
    lines = []
    for _, values, sized in outcomes:
        for name in values.misses:
            lines.append(f"{name} at {values.corner}: {values.measured[name]:.4g} extracted against "
                         f"{values.predicted[name]:.4g} sized, beyond "
                         f"{TOLERANCES[name]:.0%}")
        result = sized.result
        if not result.agrees:
            lines.append(f"loop on the extracted filter at {result.point}: crossover "
                         f"{result.measured_crossover / 1e6:.3f} MHz and margin "
                         f"{result.measured_margin:.2f} deg against "
                         f"{result.predicted_crossover / 1e6:.3f} MHz and "
                         f"{result.predicted_margin:.2f} deg")
    return lines


def worst(outcomes, name, largest=True):
    """(corner, value) of the largest or least bench figure over the corners."""
    if not outcomes:
        raise FilterCheckError("no corner was run")
    pick = max if largest else min
    figures, values, _ = pick(outcomes, key=lambda outcome: outcome[0][name])
    return values.corner, figures[name]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def results(filter_input, netlist, outcomes, note):
    return {
        "note":    note,
        "source":  filter_input.source,
        "netlist": str(netlist),
        "corners": [dict(corner=values.corner, figures=figures,
                         predicted=values.predicted, measured=values.measured,
                         errors_pct={name: 100 * error for name, error in values.errors.items()},
                         agrees=values.agrees)
                    for figures, values, _ in outcomes],
        "loop":    [dict(corner=sized.corner, pump_a=sized.pump,
                         sized_crossover_hz=sized.sized_crossover,
                         sized_margin_deg=sized.sized_margin,
                         predicted_crossover_hz=sized.result.predicted_crossover,
                         measured_crossover_hz=sized.result.measured_crossover,
                         predicted_margin_deg=sized.result.predicted_margin,
                         measured_margin_deg=sized.result.measured_margin,
                         agrees=sized.result.agrees)
                    for _, _, sized in outcomes],
        "worst":   {name: dict(zip(("corner", "value"), worst(outcomes, name)))
                    for name in ("gate_leakage_pct", "pin_load_pct", "force_ns")},
    }


def text(data):
    values = [(row["corner"],
               f"{row['predicted']['r'] / 1e3:.3f}", f"{row['measured']['r'] / 1e3:.3f}",
               f"{row['predicted']['c1'] * 1e12:.3f}", f"{row['measured']['c1'] * 1e12:.3f}",
               f"{row['predicted']['c2'] * 1e12:.3f}", f"{row['measured']['c2'] * 1e12:.3f}",
               f"{row['figures']['zero_mhz']:.3f}", f"{row['figures']['pole_mhz']:.2f}",
               "agrees" if row["agrees"] else "DISAGREES")
              for row in data["corners"]]
    gate = [(row["corner"], f"{row['figures']['leakage_pin_low_na']:.3f}",
             f"{row['figures']['leakage_pin_high_na']:.3f}",
             f"{min(row['figures']['pump_up_ua'], row['figures']['pump_dn_ua']):.3f}",
             f"{row['figures']['gate_leakage_pct']:.4f}", f"{row['figures']['pin_load_pct']:.2e}",
             f"{row['figures']['force_ns']:.0f}")
            for row in data["corners"]]
    loops = [(row["corner"], f"{row['pump_a'] * 1e6:.3f}",
              f"{row['sized_crossover_hz'] / 1e6:.3f}", f"{row['sized_margin_deg']:.2f}",
              f"{row['predicted_crossover_hz'] / 1e6:.3f}", f"{row['predicted_margin_deg']:.2f}",
              f"{row['measured_crossover_hz'] / 1e6:.3f}", f"{row['measured_margin_deg']:.2f}",
              "agrees" if row["agrees"] else "DISAGREES")
             for row in data["loop"]]
    worst_rows = data["worst"]
    title = f"Loop filter of {data['source']}"
    return "\n".join([
        *heading(data["note"], title),
        f"The filter bench (benches/filter.sp) ran on the extracted netlist {data['netlist']} "
        "at each corner, with the schematics of the bias cell and the charge pump. "
        "Table 1 compares its R, C1 and C2, taken from the admittance at 1 MHz and 10 MHz, "
        "with the values that the sizing tool assumed at the corner, within "
        f"{TOLERANCES['r']:.0%} for R and C1 and {TOLERANCES['c2']:.0%} for C2.", "",
        grid(("Corner", "R sized kOhm", "R kOhm", "C1 sized pF", "C1 pF", "C2 sized pF", "C2 pF",
              "Zero MHz", "Pole MHz", "Verdict"), values), "",
        "Table 2 lists the pin gate figures. Leakage is the largest current into the filter "
        "node with filt at 0.3, 0.6 and 0.9 V and the pin at 0 V or at vdd, taken over the "
        "smaller pump current of code 0 at 0.6 V. The pin load is the change of the filter "
        "impedance at 8 MHz with 10 pF on the pin. The forcing time runs from a pin step to "
        "0.6 V from either rail until filt and the zero node stay within 6 mV.", "",
        grid(("Corner", "Pin 0 V nA", "Pin vdd nA", "Pump uA", "Leakage %", "Pin load %",
              "Forcing ns"), gate), "",
        "Table 3 repeats the .ac run of the linearised loop with the extracted filter cell "
        "itself and the signed pump current that noatun pump measured. It lists the sizing "
        "tool's figures, the prediction from the extracted R, C1 and C2 with that current, "
        f"and ngspice, which must agree with the prediction within "
        f"{loopcheck.CROSSOVER_TOLERANCE:.0%} of crossover and "
        f"{loopcheck.MARGIN_TOLERANCE:g} deg of margin.", "",
        grid(("Corner", "Pump uA", "Sized MHz", "Sized deg", "Predicted MHz", "Predicted deg",
              "ngspice MHz", "ngspice deg", "Verdict"), loops), "",
        "The largest leakage is {:.4f} % at {}, the largest pin load {:.2e} % at {} and the "
        "longest forcing time {:.0f} ns at {}.".format(
            worst_rows["gate_leakage_pct"]["value"], worst_rows["gate_leakage_pct"]["corner"],
            worst_rows["pin_load_pct"]["value"], worst_rows["pin_load_pct"]["corner"],
            worst_rows["force_ns"]["value"], worst_rows["force_ns"]["corner"]), "",
    ])
