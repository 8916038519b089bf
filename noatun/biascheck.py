# ==============================================================================
# biascheck.py  Reference loop, start-up and current runs of the bias cell
# ==============================================================================

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from noatun import bias, loopcheck, ngspice, passives, pump, pumpcheck, schematic, sizing
from noatun.report import grid, heading

BIAS_DECK            = Path("benches") / "bias.sp"
TEMPLATE             = "bias_loop.sp.j2"

# Agreement of the reference at tt with the hand calculation
CURRENT_TOLERANCE    = 0.10

# Reference loop
MARGIN_MINIMUM       = 45.0
SUPPLIES             = (1.08, 1.32)
POINTS_PER_DECADE    = 40
START_HZ             = 1e2
STOP_HZ              = 1e10
DIODE_MIRROR         = ("XMNRA", "XMNRB")

# Figures of the bias bench kept in the report
FIGURES              = ("startup_ns_ramp1", "startup_ns_ramp2", "pump_ua_1v08", "pump_ua_1v32",
                        "pump_supply_pct", "vco_ua_1v08", "vco_ua_1v32", "vco_supply_pct",
                        "vco_temp_pct", "preset_ratio", "idd_ua_1v08", "idd_ua_1v32",
                        "idd_ua_reset", "pump_end_ua_ramp1")

WORKERS              = max(1, min(8, os.cpu_count() or 1))


class BiasCheckError(Exception):
    pass


@dataclass(frozen=True)
class Margin:
    corner:    str
    supply:    float
    crossover: float
    margin:    float

    @property
    def stable(self):
        return self.margin >= MARGIN_MINIMUM


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def broken_netlist(text):
    """The bias netlist with the diode mirror's gates on a port of their own."""
    try:
        return loopcheck.broken_netlist(text, bias.BIAS.name, DIODE_MIRROR, "y", "ya")
    except loopcheck.LoopCheckError as error:
        raise BiasCheckError(str(error)) from None


def render_loop(corner, supply, netlist, note):
    return schematic.templates().get_template(TEMPLATE).render(
        note              = note,
        point             = f"{corner.name} at {supply:g} V",
        process           = corner.process,
        res               = corner.res,
        cap               = corner.cap,
        temp              = f"{corner.temp:g}",
        netlist           = Path(netlist).resolve(),
        vdd               = f"{supply:g}",
        vbp               = f"{supply - 0.6:g}",
        points_per_decade = POINTS_PER_DECADE,
        start_hz          = START_HZ,
        stop_hz           = STOP_HZ,
    )


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def loop_margin(corner, supply, netlist, folder, note):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bias_loop.sp"
    deck.write_text(render_loop(corner, supply, netlist, note))
    try:
        ngspice.run_deck(deck, folder / "run")
        raw = folder / "run" / "bias_loop.raw"
        crossover, margin = loopcheck.crossover(*loopcheck.read_return_ratio(raw, "v(y)",
                                                                             "v(ya)"))
    except (ngspice.SimulationError, loopcheck.LoopCheckError) as error:
        raise BiasCheckError(f"bias loop at {corner.name}, {supply:g} V: {error}") from None
    return Margin(corner=corner.name, supply=supply, crossover=crossover, margin=margin)


def bench(corner, netlist, folder):
    """Figures of the bias bench on one corner."""
    try:
        figures = ngspice.run_deck(BIAS_DECK, folder,
                                   header=pumpcheck.header(corner, [netlist]),
                                   figures=FIGURES)
    except ngspice.SimulationError as error:
        raise BiasCheckError(f"bias bench at {corner.name}: {error}") from None
    where = f"bias bench at {corner.name}"
    try:
        return {name: pumpcheck.figure(figures, name, where) for name in FIGURES}
    except pumpcheck.PumpCheckError as error:
        raise BiasCheckError(str(error)) from None


def hand_current(sizes, gate_voltage, table):
    """Pump reference from the device widths and the drawn resistor, in A."""
    width = {name: device["w"] for name, device in sizes.items()}
    ohms  = sum(table.resistance(device["w"], device["l"], passives.SIZING_CORNER,
                                 passives.SIZING_TEMP)
                for name, device in sizes.items() if name.startswith("RX"))
    pull_up   = width["MPYA"] + width["MPYB"]
    returned  = width["MPQA"] + width["MPQB"]
    sink      = width["MNY"] / (width["MNRA"] + width["MNRB"])
    reference = (pull_up - width["MPD"] * sink) / returned
    mirror    = (width["MNOA"] + width["MNOB"]) / width["MN1"]
    return mirror * reference * gate_voltage / ohms


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(bias_input, sizes, figures, build, note):
    """Loop margins and bench figures at every corner, in a fresh run folder."""
    build   = Path(build)
    runs    = build / "sizing" / "runs" / "bias"
    netlist = build / "xschem" / "bias" / "bias.spice"
    if not netlist.is_file():
        raise BiasCheckError(f"no bias netlist at {netlist}")

    try:
        _, pump_input = bias.reference_current(bias_input)
        spec  = sizing.load(pump_input.loop)
        table = passives.load(spec.table)
    except (bias.BiasError, sizing.SizingError, passives.PassivesError) as error:
        raise BiasCheckError(str(error)) from None
    hand = hand_current(sizes[bias.BIAS.name], figures["gate_voltage_v"], table)

    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    broken = runs / "bias_broken.spice"
    broken.write_text(broken_netlist(netlist.read_text()))

    with ngspice.kit_environment():
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            margins = [pool.submit(loop_margin, corner, supply, broken,
                                   runs / "loop" / f"{corner.name}_{supply:g}", note)
                       for corner in spec.corners for supply in SUPPLIES]
            benches = {corner.name: pool.submit(bench, corner, netlist,
                                                runs / "bench" / corner.name)
                       for corner in spec.corners}
            margins = [job.result() for job in margins]
            benches = {name: job.result() for name, job in benches.items()}
    return hand, margins, benches


def failures(hand, margins, benches):
    missed = [f"bias loop margin {margin.margin:.1f} deg at {margin.corner}, "
              f"{margin.supply:g} V, under {MARGIN_MINIMUM:g} deg"
              for margin in margins if not margin.stable]
    typical = benches.get("tt")
    if typical is None:
        missed.append("no bias bench at tt")
    else:
        error = typical["pump_end_ua_ramp1"] * 1e-6 / hand - 1
        if abs(error) > CURRENT_TOLERANCE:
            missed.append(f"pump reference at tt is {typical['pump_end_ua_ramp1']:.3f} uA, "
                          f"{error:+.1%} from the hand calculation of {hand * 1e6:.3f} uA")
    return missed


def least_margin(margins):
    if not margins:
        raise BiasCheckError("no bias loop runs")
    return min(margins, key=lambda margin: margin.margin)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def results(bias_input, figures, hand, margins, benches, note):
    least = least_margin(margins)
    return {
        "note":     note,
        "source":   bias_input.source,
        "sizing":   figures,
        "hand_pump_a": hand,
        "loop":     [dict(corner=margin.corner, supply_v=margin.supply,
                          crossover_hz=margin.crossover, margin_deg=margin.margin,
                          stable=margin.stable) for margin in margins],
        "least_loop_margin": dict(corner=least.corner, supply_v=least.supply,
                                  margin_deg=least.margin),
        "bench":    benches,
    }


def text(data):
    sizing_ = data["sizing"]
    typical = data["bench"]["tt"]
    hand    = data["hand_pump_a"] * 1e6
    loops = [(row["corner"], f"{row['supply_v']:g}", f"{row['crossover_hz'] / 1e6:.2f}",
              f"{row['margin_deg']:.1f}", "stable" if row["stable"] else "UNSTABLE")
             for row in data["loop"]]
    benches = [(name, f"{row['startup_ns_ramp1']:.1f}", f"{row['startup_ns_ramp2']:.1f}",
                f"{row['pump_ua_1v08']:.3f}", f"{row['pump_ua_1v32']:.3f}",
                f"{row['pump_supply_pct']:.2f}", f"{row['vco_ua_1v08']:.3f}",
                f"{row['vco_supply_pct']:+.2f}", f"{row['vco_temp_pct']:+.2f}",
                f"{row['preset_ratio']:.4f}", f"{row['idd_ua_1v32']:.1f}")
               for name, row in data["bench"].items()]
    error = 100 * (typical["pump_end_ua_ramp1"] / hand - 1)
    title = f"Bias cell of {data['source']}"
    return "\n".join([
        *heading(data["note"], title),
        f"The pump reference of {sizing_['pump_source']} is "
        f"{sizing_['pump_reference_a'] * 1e6:.3f} uA, four NMOS units, and the VCO reference "
        f"{sizing_['vco_units']} units. From the device widths, the drawn resistor of "
        f"{sizing_['core_resistor_ohm'] / 1e3:.2f} kOhm and a gate voltage of "
        f"{sizing_['gate_voltage_v']:g} V, the hand calculation gives {hand:.3f} uA. The bias "
        f"bench at tt gave {typical['pump_end_ua_ramp1']:.3f} uA at 1.2 V, {error:+.2f} %, "
        f"which must lie within {CURRENT_TOLERANCE:.0%}.",
        "",
        "Table 1 gives the reference loop, broken at the gates of MNRA and MNRB, at every "
        "corner at 1.08 V and 1.32 V. Each margin must reach "
        f"{MARGIN_MINIMUM:g} deg.",
        "",
        grid(("Corner", "Supply V", "Crossover MHz", "Margin deg", "Verdict"), loops),
        "",
        "Table 2 gives the bias bench (benches/bias.sp) on the schematic at every corner: "
        "start-up after the 1 ns and the 10 us ramp, the pump reference at both supply ends "
        "and its change, the VCO reference at 1.08 V with its change over supply and over "
        "-40 C to 125 C at 1.2 V, the preset over the supply with reset high, and the supply "
        "current at 1.32 V with reset low.",
        "",
        grid(("Corner", "Start 1 ns", "Start 10 us", "Pump 1.08 V uA", "Pump 1.32 V uA",
              "Pump supply %", "VCO 1.08 V uA", "VCO supply %", "VCO temp %", "Preset",
              "Supply uA"), benches),
        "",
    ])
