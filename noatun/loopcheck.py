# ==============================================================================
# loopcheck.py  ngspice .ac run of the linearised loop
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from noatun import loop, ngspice, schematic

TEMPLATE          = "loop_ac.sp.j2"
POINTS_PER_DECADE = 200
START_HZ          = 1e3
STOP_HZ           = 1e10

# Agreement of ngspice with the prediction
CROSSOVER_TOLERANCE = 0.05
MARGIN_TOLERANCE    = 3.0


class LoopCheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name:     str
    res:      str
    cap:      str
    temp:     float
    pump:     float
    vco_gain: float
    divide:   int
    sign:     int = 1


@dataclass(frozen=True)
class Result:
    point:               str
    predicted_crossover: float
    measured_crossover:  float
    predicted_margin:    float
    measured_margin:     float

    @property
    def crossover_error(self):
        return self.measured_crossover / self.predicted_crossover - 1

    @property
    def margin_error(self):
        return self.measured_margin - self.predicted_margin

    @property
    def agrees(self):
        return (abs(self.crossover_error) <= CROSSOVER_TOLERANCE
                and abs(self.margin_error) <= MARGIN_TOLERANCE)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def render(point, resistor, c1, c2, note):
    return schematic.templates().get_template(TEMPLATE).render(
        note              = note,
        point             = point.name,
        res               = point.res,
        cap               = point.cap,
        temp              = point.temp,
        transconductance  = repr(point.sign * point.pump / (2 * math.pi)),
        resistor          = resistor,
        c1                = c1,
        c2                = c2,
        vco_slope         = repr(2 * math.pi * point.vco_gain),
        divider_gain      = repr(1.0 / point.divide),
        points_per_decade = POINTS_PER_DECADE,
        start_hz          = START_HZ,
        stop_hz           = STOP_HZ,
    )


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def broken_netlist(text, cell, devices, net, injected):
    """The netlist of cell with the gates of devices moved from net to a new port."""
    lines, found = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            words[1] = f"{cell}_broken"
            line = " ".join(words + [net, injected])
            found.append(words[1])
        elif words and words[0] in devices:
            if words[2] != net:
                raise LoopCheckError(f"{words[0]} has gate {words[2]}, not {net}")
            words[2] = injected
            line = " ".join(words)
            found.append(words[0])
        lines.append(line)
    missing = {f"{cell}_broken", *devices} - set(found)
    if missing or len(found) != 1 + len(devices):
        raise LoopCheckError(f"{cell} netlist lacks {', '.join(sorted(missing)) or 'a single copy'} "
                             "of the loop's break points")
    return "\n".join(lines) + "\n"


def read_return_ratio(raw, output, injected):
    """Frequencies and the return ratio -output/injected of an .ac raw file."""
    raw = Path(raw)
    if not raw.is_file():
        raise LoopCheckError(f"ngspice wrote no raw file at {raw}")
    try:
        data = RawRead(str(raw), traces_to_read="*", verbose=False)
    except Exception as error:
        raise LoopCheckError(f"{raw.name}: unreadable raw file ({error})") from None
    try:
        frequency = np.real(np.asarray(data.get_axis()))
        returned  = np.asarray(data.get_trace(output).get_wave())
        applied   = np.asarray(data.get_trace(injected).get_wave())
    except (IndexError, KeyError, ValueError, SpiceReadException) as error:
        raise LoopCheckError(f"{raw.name}: no .ac traces {output} and {injected} ({error})") from None
    if len(frequency) < 2 or not np.all(np.isfinite(returned)) or np.any(applied == 0):
        raise LoopCheckError(f"{raw.name}: the .ac run holds no usable points")
    return frequency, -returned / applied


def read_loop(raw):
    """Frequencies and open loop gain -v(div)/v(in) of a raw file."""
    return read_return_ratio(raw, "v(div)", "v(in)")


def crossover(frequency, gain):
    """0 dB frequency and phase margin, interpolated in log frequency."""
    level = np.log(np.abs(gain))
    below = np.nonzero(level <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopCheckError("the loop gain does not fall through 0 dB inside the sweep "
                             f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    if np.any(level[below[0]:] > 0):
        raise LoopCheckError("the loop gain crosses 0 dB more than once")
    index    = below[0]
    share    = level[index - 1] / (level[index - 1] - level[index])
    log_f    = np.log(frequency[index - 1:index + 1])
    found    = math.exp(log_f[0] + share * (log_f[1] - log_f[0]))

    phase    = np.degrees(np.unwrap(np.angle(gain)))
    phase   += loop.phase_deg(gain[0]) - phase[0]
    at_cross = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return found, float(180.0 + at_cross)


def run(point, resistor, c1, c2, folder, note):
    """Measured crossover in Hz and phase margin in degrees of one point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop_ac.sp"
    deck.write_text(render(point, resistor, c1, c2, note))
    try:
        ngspice.run_deck(deck, folder / "run")
    except ngspice.SimulationError as error:
        raise LoopCheckError(f"point {point.name}: {error}") from None
    return crossover(*read_loop(folder / "run" / "loop_ac.raw"))


def check(point, predicted, resistor, c1, c2, folder, note):
    """Compare ngspice with a predicted (crossover, margin) at one point."""
    measured = run(point, resistor, c1, c2, folder, note)
    return Result(point=point.name,
                  predicted_crossover=float(predicted[0]), measured_crossover=float(measured[0]),
                  predicted_margin=float(predicted[1]), measured_margin=float(measured[1]))
