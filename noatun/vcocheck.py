# ==============================================================================
# vcocheck.py  VCO bench runs, gain prediction and loop product
# ==============================================================================

import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from noatun import filtercheck, loop, loopcheck, ngspice, pumpcheck, schematic, sizing
from noatun import vcomeasure, vcotable

BENCH_DECK        = Path("benches") / "vco.sp"
HELD_DECK         = Path("benches") / "vco_held.sp"
SAMPLE_TEMPLATE   = "vco_sample.sp.j2"
CELLS             = ("bias", "vco")

# The held bench sets the ends itself, so one corner of each process is run
HELD_CORNERS      = {"tt": "tt", "ss": "ss_hot", "ff": "ff_hot"}
ENDS              = tuple(vcomeasure.END_POINTS)
END_POINTS        = vcomeasure.END_POINTS

# Agreements and limits of the loop
GAIN_TOLERANCE    = 0.20
HAND_TOLERANCE    = 0.5
PUMP_CODES        = 4
NOMINAL_PUMP_CODE = 1
LOCK_LIMIT_S      = 3e-6
SAMPLED_MARGIN    = 35.0
SAMPLES           = 30
SAMPLE_CORNER     = "tt"
CONTROL_V         = 0.6
LOW_V             = 0.3
HIGH_V            = 0.9


class VcoCheckError(Exception):
    pass


@dataclass(frozen=True)
class Product:
    corner: str
    end:    str
    target: str
    gain:   float
    code:   int
    pump:   float
    ratio:  float


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def netlists(build):
    paths   = [Path(build) / "xschem" / name / f"{name}.spice" for name in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise VcoCheckError(f"no netlist at {', '.join(missing)}")
    return paths


def sample_header(corner, paths):
    """The corner's header with the kit's mismatch sections."""
    return [f"{line}_mismatch" if line.startswith(".lib ") else line
            for line in pumpcheck.header(corner, paths)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plain(figures):
    """The figures as Python numbers, for decks and JSON."""
    return {name: float(value) for name, value in figures.items()}


def deck_figures(deck, read, corner, paths, folder):
    """Figures of one bench deck at one corner, read from its waveforms."""
    try:
        ngspice.run_deck(deck, folder, header=pumpcheck.header(corner, paths))
        return plain(read(folder))
    except (ngspice.SimulationError, vcomeasure.MeasureError) as error:
        raise VcoCheckError(f"{deck.stem} bench at {corner.name}: {error}") from None


def bench(corner, paths, folder):
    return deck_figures(BENCH_DECK, vcomeasure.bench_figures, corner, paths, folder)


def held(corner, paths, folder):
    return deck_figures(HELD_DECK, vcomeasure.held_figures, corner, paths, folder)


def render_sample(code, corner, note):
    return schematic.templates().get_template(SAMPLE_TEMPLATE).render(
        note    = note,
        point   = f"{corner.name} code {code} at {CONTROL_V:g} V",
        band0   = code & 1,
        band1   = code >> 1 & 1,
        band2   = code >> 2 & 1,
        control = f"{CONTROL_V:g}",
    )


def sample(corner, paths, code, seed, folder, note):
    """Frequency at 0.6 V of one mismatch sample at a fixed code, in Hz."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vco_sample.sp"
    deck.write_text(render_sample(code, corner, note))
    try:
        ngspice.run_deck(deck, folder / "run", header=sample_header(corner, paths), seed=seed)
        return float(vcomeasure.frequency(vcomeasure.read_waveform(folder / "run" / "sample.txt")))
    except (ngspice.SimulationError, vcomeasure.MeasureError) as error:
        raise VcoCheckError(f"mismatch sample {seed} at {corner.name}: {error}") from None


# ------------------------------------------------------------------------------
# Gain and loop product
# ------------------------------------------------------------------------------

def pump_code(gain, current, design_product, codes=PUMP_CODES, nominal=NOMINAL_PUMP_CODE):
    """(code, ratio) of the pump code whose product with the gain is nearest the design.

    current is the measured current of the nominal code; code k carries k + 1
    units. Nearest is taken on a log scale, the lower code on a tie.
    """
    if gain <= 0 or current <= 0 or design_product <= 0:
        raise VcoCheckError(f"gain {gain:g} Hz/V, pump {current:g} A and design product "
                            f"{design_product:g} must be positive")
    unit = current / (nominal + 1)
    ratios = [gain * unit * (code + 1) / design_product for code in range(codes)]
    code = min(range(codes), key=lambda index: (round(abs(math.log(ratios[index])), 9), index))
    return code, ratios[code]


def gain_agrees(measured, predicted, tolerance=GAIN_TOLERANCE):
    if predicted <= 0:
        raise VcoCheckError(f"predicted gain {predicted:g} Hz/V is not positive")
    return abs(measured / predicted - 1) <= tolerance


def hand_agrees(hand, gain, tolerance=HAND_TOLERANCE):
    """Whether two gains lie within a ratio of 1 + tolerance of each other."""
    if hand <= 0 or gain <= 0:
        return False
    return max(hand / gain, gain / hand) <= 1 + tolerance


def hand_gain(figures, low_v=LOW_V, high_v=HIGH_V):
    """Gain from the two frequencies at 0.3 V and 0.9 V, in Hz/V."""
    low, high = figures["low_ghz"], figures["high_ghz"]
    if low <= 0 or high <= low:
        raise VcoCheckError(f"frequencies of {low:g} GHz at {low_v:g} V and {high:g} GHz at "
                            f"{high_v:g} V give no gain")
    return (high - low) * 1e9 / (high_v - low_v)


def held_products(process, figures, current, design_product):
    """Loop product of the code picked at each end, at every end of one process."""
    products = []
    for end in ENDS:
        gain = figures[f"gain_{end}_{end}_ghz_per_v"] * 1e9
        code, _ = pump_code(gain, current, design_product)
        unit = current / (NOMINAL_PUMP_CODE + 1)
        for target in ENDS:
            held_gain = figures[f"gain_{end}_{target}_ghz_per_v"] * 1e9
            ratio = held_gain * unit * (code + 1) / design_product
            products.append(Product(corner=process, end=end, target=target, gain=held_gain,
                                    code=code, pump=unit * (code + 1), ratio=ratio))
    return products


def spread_rows(spec, ideal, devices, ratios):
    """Crossover, sampled margin and lock time at every corner and loop ratio."""
    parts = sizing.load_table(spec.table)
    rows  = []
    for corner in spec.corners:
        filter_ = sizing.filter_at(devices, parts, corner)
        for ratio in ratios:
            model = loop.scaled(ideal, filter=filter_, gain=ratio)
            try:
                crossover = loop.crossover_hz(model)
            except ValueError as error:
                raise VcoCheckError(f"corner {corner.name}, product x{ratio:.3f}: "
                                    f"{error}") from None
            margin  = loop.margin_deg(model, crossover)
            sampled = margin - loop.sampling_lag_deg(crossover, spec.reference)
            starts  = [corner.vdd / 2 - lock for lock in spec.window]
            lock    = max(loop.acquisition_time(model, spec.reference, start,
                                                sizing.SPAN_PERIODS / spec.reference)
                          for start in starts)
            rows.append(dict(corner=corner.name, ratio=ratio, crossover_hz=crossover,
                             margin_deg=margin, sampled_margin_deg=sampled, lock_time_s=lock,
                             holds=lock < LOCK_LIMIT_S and sampled >= SAMPLED_MARGIN))
    return rows


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(vco_input, figures, loop_input, build, note):
    """Every run of the VCO check and the figures derived from them."""
    build  = Path(build)
    paths  = netlists(build)
    filter_netlist = build / "extracted" / "loop_filter.spice"
    if not filter_netlist.is_file():
        raise VcoCheckError(f"no extracted filter netlist at {filter_netlist}")

    try:
        spec = sizing.load(loop_input)
        ideal, devices, _ = sizing.size(spec)
    except sizing.SizingError as error:
        raise VcoCheckError(str(error)) from None
    currents = filtercheck.pump_currents(build / "sizing" / "charge_pump.json")
    corners  = {corner.name: corner for corner in spec.corners}
    absent   = [name for name in corners if name not in currents]
    if absent:
        raise VcoCheckError(f"the pump report lacks the corners {', '.join(absent)}")
    design_product = ideal.pump * ideal.vco_gain

    runs = build / "sizing" / "runs" / "vco"
    shutil.rmtree(runs, ignore_errors=True)
    with ngspice.kit_environment(), ThreadPoolExecutor(max_workers=pumpcheck.WORKERS) as pool:
        benches = {name: pool.submit(bench, corner, paths, runs / "bench" / name)
                   for name, corner in corners.items()}
        helds   = {process: pool.submit(held, corners[name], paths, runs / "held" / process)
                   for process, name in HELD_CORNERS.items()}
        benches = {name: job.result() for name, job in benches.items()}
        helds   = {process: job.result() for process, job in helds.items()}

        code = int(benches[SAMPLE_CORNER]["code"])
        samples = [pool.submit(sample, corners[SAMPLE_CORNER], paths, code, seed,
                               runs / "samples" / f"seed{seed}", note)
                   for seed in range(1, SAMPLES + 1)]
        samples = [job.result() for job in samples]

        loops = {}
        for name, corner in corners.items():
            gain = benches[name]["lock_gain_ghz_per_v"] * 1e9
            pick, ratio = pump_code(gain, currents[name], design_product)
            pump = currents[name] / (NOMINAL_PUMP_CODE + 1) * (pick + 1)
            point = loopcheck.Point(name=name, res=corner.res, cap=corner.cap, temp=corner.temp,
                                    pump=pump, vco_gain=gain, divide=ideal.divide)
            loops[name] = (pick, ratio, pump, pool.submit(filtercheck.loop_run, corner, point,
                                                         filter_netlist, runs / "loop" / name,
                                                         note))
        loops = {name: (pick, ratio, pump, job.result())
                 for name, (pick, ratio, pump, job) in loops.items()}

    held_rows = [product for process, figures_ in helds.items()
                 for product in held_products(process, figures_,
                                              currents[HELD_CORNERS[process]], design_product)]
    ratios = [product.ratio for product in held_rows]
    spread = spread_rows(spec, ideal, devices, (min(ratios), max(ratios)))
    return dict(benches=benches, helds=helds, samples=samples, loops=loops,
                products=held_rows, spread=spread, design_product=design_product,
                ideal=ideal, currents=currents)


def corner_loop(spec, ideal, devices, corner, gain, pump):
    """Crossover and margin of the algebra with the measured gain and pump current."""
    parts = sizing.load_table(spec.table)
    model = loop.Loop(filter=sizing.filter_at(devices, parts, corner), pump=pump,
                      vco_gain=gain, divide=ideal.divide)
    try:
        crossover = loop.crossover_hz(model)
    except ValueError as error:
        raise VcoCheckError(f"loop at {corner.name}: {error}") from None
    return crossover, loop.margin_deg(model, crossover)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def results(vco_input, figures, loop_input, outcome, note):
    """The JSON report: bench figures, predictions, products and loop runs."""
    spec = sizing.load(loop_input)
    ideal, devices, _ = sizing.size(spec)
    corners = {corner.name: corner for corner in spec.corners}
    prediction = figures["prediction"]

    gains = []
    for process, held_figures in outcome["helds"].items():
        for end in ENDS:
            predicted = predicted_point(prediction, process, end)
            measured  = held_figures[f"gain_{end}_{end}_ghz_per_v"] * 1e9
            gains.append(dict(process=process, end=end, code=int(held_figures[f"code_{end}"]),
                              predicted_code=int(predicted["code"]),
                              measured_hz_per_v=measured,
                              predicted_hz_per_v=predicted["gain_hz_per_v"],
                              error_pct=100 * (measured / predicted["gain_hz_per_v"] - 1),
                              agrees=gain_agrees(measured, predicted["gain_hz_per_v"])))

    loops = []
    for name, (pick, ratio, pump, measured) in outcome["loops"].items():
        gain = outcome["benches"][name]["lock_gain_ghz_per_v"] * 1e9
        crossover, margin = corner_loop(spec, ideal, devices, corners[name], gain, pump)
        result = loopcheck.Result(point=name, predicted_crossover=crossover,
                                  measured_crossover=float(measured[0]),
                                  predicted_margin=margin, measured_margin=float(measured[1]))
        hand = hand_gain(outcome["benches"][name])
        loops.append(dict(corner=name, gain_hz_per_v=gain, hand_gain_hz_per_v=hand,
                          hand_agrees=hand_agrees(hand, gain),
                          pump_code=pick, pump_a=pump, ratio=ratio,
                          in_spread=spec.gain_spread[0] <= ratio <= spec.gain_spread[1],
                          predicted_crossover_hz=crossover, measured_crossover_hz=result.measured_crossover,
                          predicted_margin_deg=margin, measured_margin_deg=result.measured_margin,
                          agrees=result.agrees))

    samples = np.array(outcome["samples"])
    tt = outcome["benches"][SAMPLE_CORNER]
    code = int(tt["code"])
    neighbours = [tt[f"scan{index}_ghz"] for index in (code - 1, code, code + 1) if 0 <= index < 8]
    step = max(abs(math.log(b / a)) for a, b in zip(neighbours, neighbours[1:]) if a > 0 and b > 0)
    return {
        "note":       note,
        "source":     vco_input.source,
        "sizes":      {key: value for key, value in figures.items() if key != "prediction"},
        "prediction": prediction,
        "benches":    outcome["benches"],
        "helds":      outcome["helds"],
        "gains":      gains,
        "loops":      loops,
        "design_product": outcome["design_product"],
        "gain_spread": list(spec.gain_spread),
        "products":   [product.__dict__ for product in outcome["products"]],
        "spread":     outcome["spread"],
        "samples":    dict(corner=SAMPLE_CORNER, code=code, count=len(samples),
                           frequencies_hz=samples.tolist(), mean_hz=float(samples.mean()),
                           sigma_pct=float(100 * samples.std(ddof=1) / samples.mean()),
                           span_pct=float(100 * (samples.max() - samples.min()) / samples.mean()),
                           band_step_pct=100 * (math.exp(step) - 1)),
    }


def predicted_point(prediction, process, end):
    """The sizing tool's predicted calibration at one process and end."""
    vdd, temp = END_POINTS[end]
    label = vcotable.point_label(process, vdd, temp)
    for point in prediction.get("points", []):
        if point.get("point") == label:
            return point
    raise VcoCheckError(f"the sizing prediction has no point {label}")


def failures(data):
    """Lines naming every measurement that misses its agreement."""
    lines = []
    for row in data["gains"]:
        if not row["agrees"]:
            lines.append(f"gain at {row['process']} {row['end']}: {row['measured_hz_per_v'] / 1e9:.3f} "
                         f"GHz/V measured against {row['predicted_hz_per_v'] / 1e9:.3f} predicted, "
                         f"beyond {GAIN_TOLERANCE:.0%}")
    for row in data["loops"]:
        if not row["agrees"]:
            lines.append(f"loop at {row['corner']}: ngspice {row['measured_crossover_hz'] / 1e6:.3f} MHz "
                         f"and {row['measured_margin_deg']:.2f} deg against the algebra's "
                         f"{row['predicted_crossover_hz'] / 1e6:.3f} MHz and "
                         f"{row['predicted_margin_deg']:.2f} deg")
        if not row["hand_agrees"]:
            lines.append(f"gain at {row['corner']}: {row['gain_hz_per_v'] / 1e9:.3f} GHz/V against "
                         f"{row['hand_gain_hz_per_v'] / 1e9:.3f} from the frequencies at 0.3 V and 0.9 V")
    return lines


def misses(data):
    """Lines naming every design figure out of its bound."""
    lines = []
    low, high = data["gain_spread"]
    for name, figures in data["benches"].items():
        if not figures["lock_found"]:
            lines.append(f"the picked code at {name} does not reach 1.2 GHz within 0.3 V to 0.9 V")
    for row in data["loops"]:
        if not row["in_spread"]:
            lines.append(f"loop product at {row['corner']} is x{row['ratio']:.3f}, outside "
                         f"[{low:g}, {high:g}]")
    for row in data["spread"]:
        if not row["holds"]:
            lines.append(f"held product x{row['ratio']:.3f} at {row['corner']}: lock "
                         f"{row['lock_time_s'] * 1e6:.3f} us, {row['sampled_margin_deg']:.1f} deg "
                         "after the sampling lag")
    return lines


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule   = "  ".join("=" * width for width in widths)
    line   = lambda items: "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule, ""]


def text(data):
    title = f"VCO of {data['source']}"
    sizes = data["sizes"]
    lines = [f".. {data['note']}", "", title, "=" * len(title), "",
             f"The band diode has {sizes['diode_units']} half units, R_V is "
             f"{sizes['control_ohm'] / 1e3:.2f} kOhm and R_T {sizes['supply_ohm'] / 1e3:.2f} kOhm, "
             f"picked from the characterisation table. The cell holds {sizes['transistors']} "
             "transistors.", ""]

    lines += ["Table 1 gives benches/vco.sp on the schematics of the VCO and the bias cell at "
              "every corner: the picked band code, the frequencies at 0.3 V, 0.6 V, 0.9 V and "
              "vdd, the gain on each half, the lock point and its gain, and the VCO supply "
              "current.", ""]
    lines += table(("Corner", "Code", "0.3 V", "0.6 V", "0.9 V", "vdd", "Low GHz/V",
                    "High GHz/V", "Lock V", "Lock GHz/V", "Supply uA"),
                   [(name, int(row["code"]), f"{row['low_ghz']:.3f}", f"{row['mid_ghz']:.3f}",
                     f"{row['high_ghz']:.3f}", f"{row['vdd_ghz']:.3f}",
                     f"{row['gain_low_ghz_per_v']:.3f}", f"{row['gain_high_ghz_per_v']:.3f}",
                     f"{row['lock_v']:.3f}", f"{row['lock_gain_ghz_per_v']:.3f}",
                     f"{row['supply_ua']:.1f}")
                    for name, row in data["benches"].items()])

    lines += ["Table 2 gives the held lock voltage of benches/vco_held.sp: the code picked at "
              "each end (rows) and the control voltage at which it makes 1.2 GHz at each end "
              "(columns). The ends are 1.08 V and 1.32 V (l, h) at -40 C and 125 C (c, h).", ""]
    rows = []
    for process, held in data["helds"].items():
        for end in ENDS:
            rows.append((process, end, int(held[f"code_{end}"]),
                         *[f"{held[f'held_{end}_{target}_v']:.3f}" for target in ENDS],
                         f"{max(held[f'vdd_{end}_{target}_ghz'] for target in ENDS):.3f}"))
    lines += table(("Process", "Picked at", "Code", *ENDS, "Top GHz"), rows)

    lines += [f"Table 3 compares the gain at the lock point of the code picked at each end with "
              f"the sizing tool's prediction, which must agree within {GAIN_TOLERANCE:.0%}.", ""]
    lines += table(("Process", "End", "Code", "Predicted code", "Measured GHz/V",
                    "Predicted GHz/V", "Error %", "Verdict"),
                   [(row["process"], row["end"], row["code"], row["predicted_code"],
                     f"{row['measured_hz_per_v'] / 1e9:.3f}", f"{row['predicted_hz_per_v'] / 1e9:.3f}",
                     f"{row['error_pct']:+.1f}", "agrees" if row["agrees"] else "DISAGREES")
                    for row in data["gains"]])

    low, high = data["gain_spread"]
    lines += [f"Table 4 gives the loop at each corner: the gain at lock, the same gain from the "
              f"slope between the frequencies at 0.3 V and 0.9 V, the pump code whose product with the gain is "
              f"nearest the design product of {data['design_product'] * 1e-3:.1f} uA GHz/V "
              f"(bound {low:g} to {high:g}), and the .ac run of the loop on the extracted filter "
              "against the algebra.", ""]
    lines += table(("Corner", "GHz/V", "Two points", "Pump code", "Pump uA", "Product",
                    "Algebra MHz", "ngspice MHz", "Algebra deg", "ngspice deg", "Verdict"),
                   [(row["corner"], f"{row['gain_hz_per_v'] / 1e9:.3f}",
                     f"{row['hand_gain_hz_per_v'] / 1e9:.3f}", row["pump_code"],
                     f"{row['pump_a'] * 1e6:.2f}", f"{row['ratio']:.3f}",
                     f"{row['predicted_crossover_hz'] / 1e6:.3f}",
                     f"{row['measured_crossover_hz'] / 1e6:.3f}",
                     f"{row['predicted_margin_deg']:.2f}", f"{row['measured_margin_deg']:.2f}",
                     "agrees" if row["agrees"] else "DISAGREES")
                    for row in data["loops"]])

    ratios = [row["ratio"] for row in data["products"]]
    lines += [f"With the codes held, the loop product at the other ends spans x{min(ratios):.3f} "
              f"to x{max(ratios):.3f} of the design. Table 5 gives the sizing tool's corner check "
              f"at both ends of that span: lock must come within {LOCK_LIMIT_S * 1e6:g} us and "
              f"the margin after the sampling lag must reach {SAMPLED_MARGIN:g} deg.", ""]
    lines += table(("Corner", "Product", "Crossover MHz", "Margin deg", "Sampled deg", "Lock us",
                    "Verdict"),
                   [(row["corner"], f"{row['ratio']:.3f}", f"{row['crossover_hz'] / 1e6:.3f}",
                     f"{row['margin_deg']:.2f}", f"{row['sampled_margin_deg']:.2f}",
                     f"{row['lock_time_s'] * 1e6:.3f}", "holds" if row["holds"] else "MISSES")
                    for row in data["spread"]])

    samples = data["samples"]
    lines += [f"{samples['count']} mismatch samples at {samples['corner']}, code "
              f"{samples['code']}, 0.6 V, gave a mean of {samples['mean_hz'] / 1e9:.4f} GHz, a "
              f"sigma of {samples['sigma_pct']:.2f} % and a span of {samples['span_pct']:.2f} %, "
              f"against a band step of {samples['band_step_pct']:.1f} % there.", ""]
    missed = misses(data)
    if missed:
        lines += ["Design figures out of bound:", ""] + [f"- {line}" for line in missed] + [""]
    return "\n".join(lines)
