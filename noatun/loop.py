# ==============================================================================
# loop.py  Charge-pump loop algebra and acquisition model
# ==============================================================================

import math
from dataclasses import dataclass
from functools import cache

import numpy as np
import sympy
from scipy import optimize

# Crossover search band in Hz
SEARCH_LOW_HZ   = 1.0
SEARCH_HIGH_HZ  = 1e12

# Acquisition model
LOCK_TOLERANCE  = 1e-3
STEPS_PER_CYCLE = 16


@dataclass(frozen=True)
class Filter:
    r:  float
    c1: float
    c2: float


@dataclass(frozen=True)
class Loop:
    filter:    Filter
    pump:      float
    vco_gain:  float
    divide:    int


# ------------------------------------------------------------------------------
# Symbolic derivation
# ------------------------------------------------------------------------------
# Units: pump current in A, the PFD and pump give Icp / 2 pi amperes per
# radian, the VCO gain is in Hz/V and the VCO integrates as 2 pi Kvco / s.

@cache
def algebra():
    s, omega             = sympy.symbols("s omega")
    r, c1, c2            = sympy.symbols("R C1 C2", positive=True)
    pump, gain, divide   = sympy.symbols("Icp Kvco N", positive=True)
    w, margin, root      = sympy.symbols("w phi x", positive=True)

    impedance = (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))
    open_loop = (pump / (2 * sympy.pi)) * impedance * (2 * sympy.pi * gain / s) / divide

    # Zero and pole, as positive angular frequencies
    numerator, denominator = sympy.fraction(sympy.together(impedance))
    zero = -sympy.solve(numerator, s)[0]
    pole = -[root_ for root_ in sympy.solve(denominator, s) if root_ != 0][0]

    # Phase lead of the filter and its maximum
    lead      = sympy.atan(w / zero) - sympy.atan(w / pole)
    best      = [value for value in sympy.solve(sympy.diff(lead, w), w) if value.is_positive]
    best      = sympy.simplify(best[0])
    best_lead = sympy.simplify(lead.subs(w, best))

    # Pump current times VCO gain that puts |L| = 1 at w
    magnitude = sympy.Abs(open_loop.subs(s, sympy.I * w))
    product   = sympy.solve(sympy.Eq(magnitude.subs(gain, 1) * gain, 1), gain)[0] * pump
    product   = sympy.simplify(product.subs(pump, 1))

    # Pole over zero for a wanted lead: tan(phi) = (x^2 - 1) / (2 x), x = sqrt(pole / zero)
    ratio = [value for value in sympy.solve(sympy.tan(margin) - (root ** 2 - 1) / (2 * root), root)
             if value.subs(margin, sympy.pi / 4).is_positive][0] ** 2

    symbols = (r, c1, c2)
    return {
        "zero":      sympy.lambdify(symbols, zero, "numpy"),
        "pole":      sympy.lambdify(symbols, pole, "numpy"),
        "best":      sympy.lambdify(symbols, best, "numpy"),
        "best_lead": sympy.lambdify(symbols, best_lead, "numpy"),
        "product":   sympy.lambdify((*symbols, divide, w), product, "numpy"),
        "open_loop": sympy.lambdify((*symbols, pump, gain, divide, s), open_loop, "numpy"),
        "ratio":     sympy.lambdify(margin, ratio, "numpy"),
    }


# ------------------------------------------------------------------------------
# Filter and loop figures
# ------------------------------------------------------------------------------

def zero_hz(filter):
    return float(algebra()["zero"](filter.r, filter.c1, filter.c2)) / (2 * math.pi)


def pole_hz(filter):
    return float(algebra()["pole"](filter.r, filter.c1, filter.c2)) / (2 * math.pi)


def best_crossover_hz(filter):
    return float(algebra()["best"](filter.r, filter.c1, filter.c2)) / (2 * math.pi)


def best_margin_deg(filter):
    return math.degrees(float(algebra()["best_lead"](filter.r, filter.c1, filter.c2)))


def gain_product(filter, divide, crossover_hz):
    """Icp times Kvco (A Hz/V) that puts the crossover at crossover_hz."""
    omega = 2 * math.pi * crossover_hz
    return float(algebra()["product"](filter.r, filter.c1, filter.c2, divide, omega))


def pole_zero_ratio(margin_deg):
    """Pole over zero frequency whose best phase lead is margin_deg."""
    return float(algebra()["ratio"](math.radians(margin_deg)))


def open_loop(loop, frequency_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    f = loop.filter
    return algebra()["open_loop"](f.r, f.c1, f.c2, loop.pump, loop.vco_gain, loop.divide, s)


def crossover_hz(loop):
    """Frequency where |L| falls through 1; |L| of this loop falls monotonically."""
    def level(log_frequency):
        return math.log(abs(open_loop(loop, math.exp(log_frequency))))

    low, high = math.log(SEARCH_LOW_HZ), math.log(SEARCH_HIGH_HZ)
    if level(low) <= 0 or level(high) >= 0:
        raise ValueError("the loop gain does not cross 1 between "
                         f"{SEARCH_LOW_HZ:g} Hz and {SEARCH_HIGH_HZ:g} Hz")
    return math.exp(optimize.brentq(level, low, high, xtol=1e-12))


def phase_deg(value):
    """Phase of an open loop gain in (-360, 0] degrees."""
    phase = math.degrees(np.angle(value))
    return phase - 360.0 if phase > 0 else phase


def margin_deg(loop, frequency_hz):
    return 180.0 + phase_deg(open_loop(loop, frequency_hz))


def sampling_lag_deg(crossover, reference_hz):
    """Phase lag of the PFD's half-period sampling delay at the crossover."""
    return 180.0 * crossover / reference_hz


# ------------------------------------------------------------------------------
# Resizing
# ------------------------------------------------------------------------------

def resize(crossover, margin, capacitance, divide, vco_gain):
    """Filter and pump current for a crossover, a margin and a total capacitance.

    The zero and pole sit a factor sqrt(ratio) below and above the crossover,
    where the filter gives its largest lead.
    """
    ratio  = pole_zero_ratio(margin)
    c1     = capacitance * (ratio - 1) / ratio
    c2     = capacitance / ratio
    zero   = 2 * math.pi * crossover / math.sqrt(ratio)
    filter = Filter(r=1 / (zero * c1), c1=c1, c2=c2)
    pump   = gain_product(filter, divide, crossover) / vco_gain
    return Loop(filter=filter, pump=pump, vco_gain=vco_gain, divide=divide)


def scaled(loop, filter=None, gain=1.0):
    """The loop with other passives, and its pump current times gain."""
    return Loop(filter=filter or loop.filter, pump=loop.pump * gain,
                vco_gain=loop.vco_gain, divide=loop.divide)


# ------------------------------------------------------------------------------
# Acquisition
# ------------------------------------------------------------------------------
# Averaged model from reset release: the PFD and pump give Icp times the phase
# error in cycles, held at Icp beyond one cycle, the filter is the real R, C1
# and C2 and the VCO runs Kvco times the control error off its lock frequency.
# Each feedback period is judged at the reference edges, as the lock row
# judges it.

def period_errors(loop, reference_hz, start_error_v, span_s):
    """Edge times and the relative error of each feedback period.

    Fixed-step fourth-order Runge-Kutta, STEPS_PER_CYCLE steps a reference
    period, far below the filter's shortest time constant.
    """
    f, period = loop.filter, 1.0 / reference_hz
    step      = period / STEPS_PER_CYCLE
    cycles    = int(round(span_s / period))
    turn      = -2 * math.pi * loop.vco_gain / loop.divide

    def slope(control, held, phase):
        pump    = loop.pump * min(1.0, max(-1.0, phase / (2 * math.pi)))
        through = (control - held) / f.r
        return (pump - through) / f.c2, through / f.c1, turn * control

    state  = (start_error_v, start_error_v, 0.0)
    phases = [0.0]
    for _ in range(cycles):
        for _ in range(STEPS_PER_CYCLE):
            k1 = slope(*state)
            k2 = slope(*(x + step / 2 * k for x, k in zip(state, k1)))
            k3 = slope(*(x + step / 2 * k for x, k in zip(state, k2)))
            k4 = slope(*(x + step * k for x, k in zip(state, k3)))
            state = tuple(x + step / 6 * (a + 2 * b + 2 * c + d)
                          for x, a, b, c, d in zip(state, k1, k2, k3, k4))
        if not all(math.isfinite(x) for x in state):
            raise ValueError("acquisition model diverged")
        phases.append(state[2])

    edges = period * np.arange(1, cycles + 1)
    return edges, np.diff(phases) / (2 * math.pi)


def lock_time(edges, errors, tolerance=LOCK_TOLERANCE):
    """First edge after which every period is within tolerance, inf if none."""
    outside = np.nonzero(np.abs(errors) >= tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(errors) - 1:
        return math.inf
    return float(edges[last])


def acquisition_time(loop, reference_hz, start_error_v, span_s):
    edges, errors = period_errors(loop, reference_hz, start_error_v, span_s)
    return lock_time(edges, errors)
