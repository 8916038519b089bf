# ==============================================================================
# vcomeasure.py  Frequency, tuning curve and held lock voltage of the VCO
# ==============================================================================

import math
import os
from pathlib import Path

import numpy as np

TARGET_HZ         = 1.2e9

# Waveform files, written by wrdata with one scale column and a header line
COLUMNS           = ("time", "v(out)", "v(vddv)", "v(ctrl)", "i(vsupv)")

# Crossings. A rising crossing counts once out has been under LOW_FRACTION of
# the supply and then passes HIGH_FRACTION of it, so that a glitch or a ring
# resting near vdd/2 gives no edge.
LOW_FRACTION      = 0.1
HIGH_FRACTION     = 0.9

# Fixed-point runs. The frequency is the mean over every whole period from
# the settle time to the end of the run. Fewer than MIN_EDGES rising
# crossings there, or a last one more than STALL_PERIODS mean periods before
# the end, is a stopped ring and reads 0 Hz, so in the 14 ns runs of the
# benches a ring under 0.33 GHz reads as stopped. Where the window holds
# SETTLED_PERIODS periods or more, the mean period of its first and second
# half must agree to within SETTLED_TOLERANCE.
SETTLE_S          = 8e-9
MIN_EDGES         = 3
STALL_PERIODS     = 2.0
SETTLED_PERIODS   = 4
SETTLED_TOLERANCE = 0.005

# Ramp runs. The control voltage rests at the start, ramps to the top, holds
# there and ramps back down by the end of the run.
RAMP_START_V      = 0.25
HOLD_SETTLE_S     = 4e-9
GAIN_WINDOW_V     = 0.05
MIN_FIT_POINTS    = 3

# A stretch shorter than this cannot give a frequency
MIN_WINDOW_S      = 3e-9

# Control voltages of a run must match the deck's intent to within this
MATCH_V           = 1e-3

# Bench points
CODES             = 8
MIDDLE_V          = 0.6
LOW_V             = 0.3
HIGH_V            = 0.9
LOCK_STEP_V       = 0.05
GHZ               = 1e9

# Ends of the operating range, supply in V and temperature in C, in the order
# of the held bench
END_POINTS        = {"lc": (1.08, -40), "lh": (1.08, 125), "hc": (1.32, -40),
                     "hh": (1.32, 125)}
ENDS              = {end: vdd for end, (vdd, _) in END_POINTS.items()}


class MeasureError(Exception):
    """A waveform or curve that cannot give its figure."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_waveform(path, columns=COLUMNS):
    """Named columns of a wrdata file, as float arrays, in time order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path.name}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields "
                               f"under {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: "
                               f"{line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number}: not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: fewer than two samples")

    table = np.array(rows)
    time = table[:, names.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: time does not rise")
    return {name: table[:, names.index(name)] for name in columns}


def run_folder():
    """The run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def rising_edges(time, out, supply):
    """Times at which out rises through half the supply, full swings only."""
    time   = np.asarray(time, dtype=float)
    level  = np.asarray(out, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    low    = np.asarray(out) < LOW_FRACTION * np.asarray(supply)
    high   = np.asarray(out) > HIGH_FRACTION * np.asarray(supply)

    edges = []
    armed = False
    crossing = None
    for index in range(len(time)):
        if low[index]:
            armed = True
            crossing = None
        if armed and index > 0 and level[index - 1] < 0 <= level[index]:
            share = -level[index - 1] / (level[index] - level[index - 1])
            crossing = time[index - 1] + share * (time[index] - time[index - 1])
        if armed and high[index] and crossing is not None:
            edges.append(crossing)
            armed = False
            crossing = None
    return np.array(edges)


def edge_frequency(edges, start, stop):
    """Mean frequency of the edges within [start, stop], 0 for a stopped ring."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < MIN_EDGES:
        return 0.0
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    if stop - edges[-1] > STALL_PERIODS / frequency:
        return 0.0

    periods = np.diff(edges)
    if len(periods) >= SETTLED_PERIODS:
        half = len(periods) // 2
        drift = np.mean(periods[-half:]) / np.mean(periods[:half]) - 1
        if abs(drift) > SETTLED_TOLERANCE:
            raise MeasureError(f"the period moves by {drift:+.2%} from the first to the second "
                               f"half of {start * 1e9:.3g} ns to {stop * 1e9:.3g} ns, so the "
                               "ring has not settled")
    return frequency


def frequency(wave, start=SETTLE_S, stop=None):
    """Frequency of out over a stretch at fixed conditions, in Hz.

    The stretch runs from start to stop, or to the end of the run.
    """
    stop = wave["time"][-1] if stop is None else stop
    if stop - start < MIN_WINDOW_S:
        raise MeasureError(f"the stretch from {start * 1e9:.3g} ns to {stop * 1e9:.3g} ns is "
                           f"under {MIN_WINDOW_S * 1e9:g} ns, too short for a frequency")
    edges = rising_edges(wave["time"], wave["v(out)"], wave["v(vddv)"])
    return edge_frequency(edges, start, stop)


def mean_between(time, values, start, stop):
    """Mean of a sampled waveform over [start, stop], linear between samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no samples over {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def supply_current(wave, settle=SETTLE_S):
    """Mean current drawn from the VCO supply, over whole periods after settle.

    A stopped ring is averaged over the whole time after settle.
    """
    time = wave["time"]
    edges = rising_edges(time, wave["v(out)"], wave["v(vddv)"])
    edges = edges[edges >= settle]
    if edge_frequency(edges, settle, time[-1]) > 0:
        start, stop = edges[0], edges[-1]
    else:
        start, stop = settle, time[-1]
    return -mean_between(time, wave["i(vsupv)"], start, stop)


def control(wave):
    """Control voltage of a fixed-point run, which must not move."""
    values = wave["v(ctrl)"]
    if np.ptp(values) > MATCH_V:
        raise MeasureError(f"the control voltage moves by {np.ptp(values):.4g} V "
                           "in a fixed-point run")
    return float(values[-1])


def check_control(wave, intended, what):
    found = control(wave)
    if abs(found - intended) > MATCH_V:
        raise MeasureError(f"{what} ran at {found:.4f} V, not at {intended:.4f} V")
    return found


# ------------------------------------------------------------------------------
# Band pick and lock point
# ------------------------------------------------------------------------------

def nearest_code(frequencies, target=TARGET_HZ):
    """Code whose frequency is nearest the target, the lower code on a tie."""
    if len(frequencies) == 0:
        raise MeasureError("no band frequencies to pick from")
    gaps = [abs(value - target) for value in frequencies]
    return min(range(len(gaps)), key=lambda code: (gaps[code], code))


def first_reach(controls, frequencies, start_v, top_v, target=TARGET_HZ):
    """Control voltage at which a curve first reaches the target.

    Linear between points, in the order given. A curve that is at or over the
    target at its first point gives start_v, and one that never reaches it,
    or has no point, gives top_v. The second value is False for both.
    """
    controls    = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(controls) != len(frequencies):
        raise MeasureError("a curve needs one frequency for each control voltage")
    reached = np.flatnonzero(frequencies >= target)
    if len(reached) == 0:
        return top_v, False
    index = reached[0]
    if index == 0:
        return start_v, False
    below, above = frequencies[index - 1], frequencies[index]
    share = (target - below) / (above - below)
    return float(controls[index - 1] + share * (controls[index] - controls[index - 1])), True


# ------------------------------------------------------------------------------
# Tuning curve of a ramp
# ------------------------------------------------------------------------------

def ramp_times(wave, start_v, top_v):
    """Start of the rise, arrival at the top, start of the fall and end of a ramp run."""
    time, values = wave["time"], wave["v(ctrl)"]
    for where, value in (("starts", values[0]), ("ends", values[-1])):
        if abs(value - start_v) > MATCH_V:
            raise MeasureError(f"the ramp {where} at {value:.4f} V, not at {start_v:.4f} V")
    if abs(values.max() - top_v) > MATCH_V:
        raise MeasureError(f"the ramp turns at {values.max():.4f} V, not at {top_v:.4f} V")

    top = np.flatnonzero(values >= values.max() - 1e-6)
    resting = np.flatnonzero(values[:top[0]] <= values[0] + 1e-6)
    begin, arrive, leave = time[resting[-1]], time[top[0]], time[top[-1]]
    if not begin < arrive < leave < time[-1]:
        raise MeasureError("the ramp has no rise, hold and fall")
    return begin, arrive, leave, time[-1]


def tuning_curve(wave, begin, finish):
    """Per-cycle frequency against the control voltage at mid-cycle.

    Each cycle lies between two successive rising crossings, both within
    [begin, finish]. The points are in the order of the control voltage.
    """
    edges = rising_edges(wave["time"], wave["v(out)"], wave["v(vddv)"])
    edges = edges[(edges >= begin) & (edges <= finish)]
    middles = 0.5 * (edges[1:] + edges[:-1])
    controls = np.interp(middles, wave["time"], wave["v(ctrl)"])
    order = np.argsort(controls, kind="stable")
    return controls[order], (1 / np.diff(edges))[order]


def local_gain(controls, frequencies, centre, window=GAIN_WINDOW_V):
    """Slope of a straight-line fit of the curve about centre, in Hz/V.

    The fit takes the cycles within window of centre, or the MIN_FIT_POINTS
    cycles nearest it where fewer lie within. A curve of fewer cycles than
    that is a stopped ring, of gain 0.
    """
    controls    = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(controls) < MIN_FIT_POINTS:
        return 0.0
    distance = np.abs(controls - centre)
    near = distance <= window
    if np.count_nonzero(near) < MIN_FIT_POINTS:
        near = np.zeros(len(controls), dtype=bool)
        near[np.argsort(distance, kind="stable")[:MIN_FIT_POINTS]] = True
    if np.ptp(controls[near]) <= 0:
        raise MeasureError(f"the cycles nearest {centre:.4f} V share one control voltage")
    slope, _ = np.polyfit(controls[near], frequencies[near], 1)
    return float(slope)


def ramp_figures(wave, top_v, target=TARGET_HZ):
    """Held voltage, gain there, frequency at vdd and lag of one ramp run.

    The ring lags the control voltage, which moves the curve of the rise up
    and that of the fall down by the same voltage, so the held voltage and
    the gain are the means over the two and the lag is half their distance.
    Where either curve is clamped at an end of the ramp, the held voltage is
    that end and the lag is 0.
    """
    begin, arrive, leave, finish = ramp_times(wave, RAMP_START_V, top_v)
    held, gains = [], []
    for start, stop in ((begin, arrive), (leave, finish)):
        controls, frequencies = tuning_curve(wave, start, stop)
        voltage, inside = first_reach(controls, frequencies, RAMP_START_V, top_v, target)
        held.append((voltage, inside))
        gains.append(local_gain(controls, frequencies, voltage))

    (rise, _), (fall, _) = held
    clamps = {voltage for voltage, inside in held if not inside}
    if len(clamps) > 1:
        raise MeasureError(f"the rise and the fall are clamped at {rise:.3f} V and {fall:.3f} V")
    if clamps:
        voltage, lag = clamps.pop(), 0.0
    else:
        voltage, lag = 0.5 * (rise + fall), 0.5 * (rise - fall)
    at_supply = frequency(wave, arrive + HOLD_SETTLE_S, leave)
    return voltage, float(np.mean(gains)), at_supply, lag


# ------------------------------------------------------------------------------
# Band and tuning bench
# ------------------------------------------------------------------------------

def bench_figures(folder):
    """Every figure of one run of benches/vco.sp, from the waveforms it wrote."""
    folder = Path(folder)

    # Band scan
    scans = [read_waveform(folder / f"scan{code}.txt") for code in range(CODES)]
    for code, wave in enumerate(scans):
        check_control(wave, MIDDLE_V, f"scan of code {code}")
    scanned = [frequency(wave) for wave in scans]
    code = nearest_code(scanned)

    # Points of the picked code. The deck picks the code on its own, so a
    # missing file here means the two picks differ.
    def point(name, intended):
        path = folder / f"{name}.txt"
        if not path.is_file():
            raise MeasureError(f"no {path.name}: the deck ran another code than {code}")
        wave = read_waveform(path)
        return frequency(wave), check_control(wave, intended, name)

    low, _ = point(f"point{code}_{LOW_V:g}", LOW_V)
    high, _ = point(f"point{code}_{HIGH_V:g}", HIGH_V)
    top, _ = point(f"point{code}_supply", float(scans[code]["v(vddv)"][-1]))
    at = {LOW_V: low, MIDDLE_V: scanned[code], HIGH_V: high}

    # Lock point and the gain about it
    lock_v, found = first_reach(list(at), list(at.values()), LOW_V, HIGH_V)
    below, below_v = point(f"lock{code}_below", lock_v - LOCK_STEP_V)
    above, above_v = point(f"lock{code}_above", lock_v + LOCK_STEP_V)

    figures = {"code": code}
    figures.update({f"scan{index}_ghz": value / GHZ for index, value in enumerate(scanned)})
    figures.update({
        "low_ghz":             low / GHZ,
        "mid_ghz":             scanned[code] / GHZ,
        "high_ghz":            high / GHZ,
        "gain_low_ghz_per_v":  (scanned[code] - low) / (MIDDLE_V - LOW_V) / GHZ,
        "gain_high_ghz_per_v": (high - scanned[code]) / (HIGH_V - MIDDLE_V) / GHZ,
        "vdd_ghz":             top / GHZ,
        "supply_ua":           supply_current(scans[code]) * 1e6,
        "lock_v":              lock_v,
        "lock_found":          1 if found else 0,
        "lock_below_v":        below_v,
        "lock_above_v":        above_v,
        "lock_below_ghz":      below / GHZ,
        "lock_above_ghz":      above / GHZ,
        "lock_gain_ghz_per_v": (above - below) / (above_v - below_v) / GHZ,
    })
    return figures


# ------------------------------------------------------------------------------
# Held lock voltage bench
# ------------------------------------------------------------------------------

def end_code(folder, end):
    """Band code of one calibration end, from its scan at 0.6 V."""
    scanned = []
    for code in range(CODES):
        wave = read_waveform(folder / f"scan_{end}_{code}.txt")
        check_control(wave, MIDDLE_V, f"scan of code {code} at {end}")
        scanned.append(frequency(wave))
    return nearest_code(scanned)


def end_ramp(folder, end, code):
    """Held voltage, gain, frequency at vdd and lag of one code at one end."""
    path = folder / f"ramp_{end}_{code}.txt"
    if not path.is_file():
        raise MeasureError(f"no {path.name}: the deck picked other codes")
    wave = read_waveform(path)
    supply = float(wave["v(vddv)"][-1])
    if abs(supply - ENDS[end]) > MATCH_V:
        raise MeasureError(f"{path.name} ran at {supply:.4f} V, not at {ENDS[end]} V")
    try:
        return ramp_figures(wave, ENDS[end])
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def held_figures(folder):
    """Every figure of one run of benches/vco_held.sp, from the waveforms it wrote."""
    folder = Path(folder)
    codes = {end: end_code(folder, end) for end in ENDS}

    figures = {}
    held = {}
    ceilings = {}
    lags = []
    for calibrated, code in codes.items():
        figures[f"code_{calibrated}"] = code
        for target in ENDS:
            voltage, gain, at_supply, lag = end_ramp(folder, target, code)
            held[calibrated, target] = voltage
            ceilings[calibrated, target] = at_supply
            lags.append(abs(lag))
            figures[f"held_{calibrated}_{target}_v"] = voltage
            figures[f"gain_{calibrated}_{target}_ghz_per_v"] = gain / GHZ
            figures[f"vdd_{calibrated}_{target}_ghz"] = at_supply / GHZ

    least, greatest, ceiling = summary(held, ceilings)
    figures["held_least_v"] = least
    figures["held_greatest_v"] = greatest
    figures["ceiling_ghz"] = ceiling / GHZ
    figures["lag_greatest_v"] = max(lags)
    return figures


# ------------------------------------------------------------------------------
# Summary over the ends
# ------------------------------------------------------------------------------

def summary(held, ceilings):
    """Least and greatest held voltage away from the calibration end, and ceiling.

    held maps (calibration end, target end) to a voltage and ceilings maps the
    same pairs to the frequency at vdd.
    """
    away = [value for (calibrated, target), value in held.items() if calibrated != target]
    if not away or not ceilings:
        raise MeasureError("no tuning curve away from its calibration end")
    return min(away), max(away), max(ceilings.values())


def print_figures(figures, stream=None):
    """One `name = number` line for each figure."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        print(f"{name} = {value:.9g}", file=stream)
