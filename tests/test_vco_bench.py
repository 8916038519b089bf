# ==============================================================================
# test_vco_bench.py  VCO benches, post scripts and measurement code
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noatun import vcomeasure as measure
from noatun.ngspice import SimulationError, parse_figures, run_deck

ROOT          = Path(__file__).resolve().parent.parent
CASES         = ROOT / "tests" / "cases"
VCO_DECK      = ROOT / "benches" / "vco.sp"
HELD_DECK     = ROOT / "benches" / "vco_held.sp"
VCO_POST      = ROOT / "benches" / "vco_post.py"
HELD_POST     = ROOT / "benches" / "vco_held_post.py"
STANDIN       = CASES / "vco_standin.spice"
STOPPED       = CASES / "vco_standin_stopped.spice"
GARBLED       = CASES / "vco_standin_garbled.spice"
IDEAL_BIAS    = CASES / "vco_bias_standin.spice"
BIAS_NETLIST  = ROOT / "xschem" / "bias" / "bias.spice"

MODELS        = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                 ".lib cornerCAP.lib cap_typ"]

# Stand-in values as in tests/cases/vco_standin.spice
CENTRE_HZ     = 1.15e9
GAIN_HZ_PER_V = 0.5e9
SUPPLY_PER_V  = 0.5
TEMP_PER_C    = -1e-3
LOAD_F        = 10e-15
IVCO_A        = 18e-6
TARGET_HZ     = 1.2e9
ENDS          = {"lc": (1.08, -40), "lh": (1.08, 125), "hc": (1.32, -40), "hh": (1.32, 125)}
GHZ           = 1e9


# ------------------------------------------------------------------------------
# Hand values of the stand-in
# ------------------------------------------------------------------------------

def scale(vdd, temp):
    return (1 + SUPPLY_PER_V * (vdd - 1.2)) * (1 + TEMP_PER_C * (temp - 27))


def law_hz(code, control, vdd=1.2, temp=27):
    return max(0.0, CENTRE_HZ * (1 + 0.1 * (code - 4))
               + GAIN_HZ_PER_V * (control - 0.6)) * scale(vdd, temp)


def hand_code(vdd, temp):
    return min(range(8), key=lambda code: (abs(law_hz(code, 0.6, vdd, temp) - TARGET_HZ), code))


def hand_held(code, vdd, temp):
    """Control voltage of 1.2 GHz, held to the ramp from 0.25 V to vdd."""
    crossing = 0.6 + (TARGET_HZ / scale(vdd, temp)
                      - CENTRE_HZ * (1 + 0.1 * (code - 4))) / GAIN_HZ_PER_V
    return min(max(crossing, measure.RAMP_START_V), vdd)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_header(vdd=1.2, temp=27):
    return [*MODELS, f".temp {temp}", f".param vdd={vdd}"]


def run(deck, folder, vco, bias=IDEAL_BIAS, vdd=1.2, temp=27, extra=()):
    run_deck(deck, folder, header=[*corner_header(vdd, temp), f".include {bias}",
                                   f".include {vco}", *extra])
    return folder


def post(script, folder, cwd=ROOT):
    return subprocess.run([sys.executable, str(script)], cwd=cwd, capture_output=True,
                          text=True, timeout=300,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures_of(result):
    assert result.returncode == 0, result.stderr
    found = parse_figures(result.stdout)
    assert all(len(values) == 1 for values in found.values())
    return {name: values[0] for name, values in found.items()}


def failed(result, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert not parse_figures(result.stdout)


@pytest.fixture(scope="module")
def vco_folder(tmp_path_factory):
    return run(VCO_DECK, tmp_path_factory.mktemp("vco") / "run", STANDIN)


@pytest.fixture(scope="module")
def vco_figures(vco_folder):
    return figures_of(post(VCO_POST, vco_folder))


@pytest.fixture(scope="module")
def held_folder(tmp_path_factory):
    return run(HELD_DECK, tmp_path_factory.mktemp("held") / "run", STANDIN)


@pytest.fixture(scope="module")
def held_figures(held_folder):
    return figures_of(post(HELD_POST, held_folder))


def copied(folder, tmp_path):
    target = tmp_path / "copy"
    shutil.copytree(folder, target)
    return target


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

SUPPLY        = 1.2
SETTLE        = measure.SETTLE_S
SPACING       = 10e-12
OFFSET        = 3.7e-12
EDGE          = 40e-12


def sampled(knots, stop, current=None):
    """A waveform of out through (time, fraction of the supply) knots."""
    time = np.arange(OFFSET, stop, SPACING)
    time = np.concatenate([[0.0], time, [stop]])
    knot_times, fractions = zip(*sorted(knots))
    out = SUPPLY * np.interp(time, knot_times, fractions)
    drawn = np.full(len(time), -1e-5) if current is None else current(time)
    return {"time": time, "v(out)": out, "v(vddv)": np.full(len(time), SUPPLY),
            "v(ctrl)": np.full(len(time), 0.6), "i(vsupv)": drawn}


def clock(rises, period):
    """Knots of a clock that rises through half the supply at the given times."""
    knots = [(0.0, 0.0)]
    for rise in rises:
        knots += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0),
                  (rise + period / 2 - EDGE / 2, 1.0), (rise + period / 2 + EDGE / 2, 0.0)]
    return knots


def written(path, wave, names=measure.COLUMNS):
    lines = [" ".join(names)]
    lines += [" ".join(f"{wave[name][index]:.10e}" for name in names)
              for index in range(len(wave["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_waveform_file_reads_back(tmp_path):
    wave = sampled(clock([1e-9], 1e-9), 3e-9)
    found = measure.read_waveform(written(tmp_path / "wave.txt", wave))
    assert np.allclose(found["v(out)"], wave["v(out)"], atol=1e-9)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new, message", [
    ("0.0000000000e+00", "0.0000000000e+00 1.0", "fields under"),
    ("0.0000000000e+00", "zero", "not a number"),
    ("0.0000000000e+00", "nan", "not finite"),
])
def test_garbled_waveform_line_fails(tmp_path, old, new, message):
    path = written(tmp_path / "wave.txt", sampled(clock([1e-9], 1e-9), 3e-9))
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(path)


def test_waveform_without_a_column_fails(tmp_path):
    wave = sampled(clock([1e-9], 1e-9), 3e-9)
    path = written(tmp_path / "wave.txt", wave, names=measure.COLUMNS[:-1])
    with pytest.raises(measure.MeasureError, match=r"no column i\(vsupv\)"):
        measure.read_waveform(path)


def test_waveform_with_time_out_of_order_fails(tmp_path):
    wave = sampled(clock([1e-9], 1e-9), 3e-9)
    wave["time"][5] = wave["time"][3]
    with pytest.raises(measure.MeasureError, match="time does not rise"):
        measure.read_waveform(written(tmp_path / "wave.txt", wave))


def test_empty_waveform_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_waveform(tmp_path / "wave.txt")


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_edges_fall_between_samples():
    rises = [1.0123e-9, 2.0311e-9, 3.0577e-9]
    wave = sampled(clock(rises, 1e-9), 4e-9)
    edges = measure.rising_edges(wave["time"], wave["v(out)"], wave["v(vddv)"])
    assert edges == pytest.approx(rises, abs=1e-15)


@pytest.mark.parametrize("peak, counted", [(0.89, False), (0.91, True)])
def test_pulse_counts_only_past_the_high_threshold(peak, counted):
    knots = clock([1e-9], 1e-9) + [(2.5e-9, 0.0), (2.6e-9, peak), (2.65e-9, peak),
                                   (2.75e-9, 0.0)]
    wave = sampled(knots, 4e-9)
    edges = measure.rising_edges(wave["time"], wave["v(out)"], wave["v(vddv)"])
    assert len(edges) == (2 if counted else 1)


@pytest.mark.parametrize("floor, counted", [(0.11, False), (0.09, True)])
def test_dip_counts_only_past_the_low_threshold(floor, counted):
    knots = [(0.0, 0.0), (1e-9, 0.0), (1.04e-9, 1.0), (2e-9, 1.0), (2.1e-9, floor),
             (2.15e-9, floor), (2.25e-9, 1.0), (4e-9, 1.0)]
    wave = sampled(knots, 4e-9)
    edges = measure.rising_edges(wave["time"], wave["v(out)"], wave["v(vddv)"])
    assert len(edges) == (2 if counted else 1)


def test_output_resting_at_half_supply_has_no_edge():
    knots = [(0.0, 0.5)] + [(SETTLE + index * 1e-9, 0.5 + 1e-4 * (-1) ** index)
                            for index in range(5)]
    wave = sampled(knots, SETTLE + 4e-9)
    assert measure.frequency(wave) == 0.0


def test_frequency_is_the_mean_over_whole_periods():
    rises = SETTLE + 0.3e-9 + np.arange(6) * 0.8e-9
    rises[4] += 0.05e-9
    wave = sampled(clock(rises, 0.8e-9), rises[-1] + 0.5e-9)
    assert measure.frequency(wave) == pytest.approx(5 / (rises[-1] - rises[0]), rel=1e-9)


@pytest.mark.parametrize("count, running", [(measure.MIN_EDGES, True),
                                            (measure.MIN_EDGES - 1, False)])
def test_edge_count_just_at_and_under_the_limit(count, running):
    rises = SETTLE + 0.5e-9 + np.arange(count) * 1e-9
    wave = sampled(clock(rises, 1e-9), SETTLE + 3.5e-9)
    assert (measure.frequency(wave) > 0) == running


@pytest.mark.parametrize("window, measured", [(measure.MIN_WINDOW_S + 0.1e-9, True),
                                              (measure.MIN_WINDOW_S - 0.1e-9, False)])
def test_run_just_either_side_of_the_shortest_window(window, measured):
    rises = SETTLE + 0.2e-9 + np.arange(3) * 1e-9
    wave = sampled(clock(rises, 1e-9), SETTLE + window)
    if measured:
        assert measure.frequency(wave) == pytest.approx(1e9, rel=1e-9)
    else:
        with pytest.raises(measure.MeasureError, match="too short for a frequency"):
            measure.frequency(wave)


@pytest.mark.parametrize("shift, counted", [(-0.01e-9, False), (0.01e-9, True)])
def test_edge_just_either_side_of_the_settle_time(shift, counted):
    rises = SETTLE + shift + np.array([0.0, 0.8e-9, 1.8e-9, 2.8e-9])
    wave = sampled(clock(rises, 1e-9), rises[-1] + 0.9e-9)
    expected = 3 / (rises[3] - rises[0]) if counted else 2 / (rises[3] - rises[1])
    assert measure.frequency(wave) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("periods, running", [(1.99, True), (2.01, False)])
def test_ring_that_stops_just_past_the_stall_limit(periods, running):
    rises = SETTLE + 0.5e-9 + np.arange(5) * 1e-9
    wave = sampled(clock(rises, 1e-9), rises[-1] + periods * 1e-9)
    assert (measure.frequency(wave) > 0) == running


def drifting(drift, count):
    """Rises whose later half of periods is longer by drift."""
    half = count // 2
    periods = [1e-9] * (count - half) + [1e-9 * (1 + drift)] * half
    return SETTLE + 0.5e-9 + np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("drift", [0.0049, -0.0049])
def test_drift_just_inside_the_settled_tolerance(drift):
    rises = drifting(drift, measure.SETTLED_PERIODS)
    wave = sampled(clock(rises, 1e-9), rises[-1] + 0.9e-9)
    assert measure.frequency(wave) == pytest.approx(4 / (rises[-1] - rises[0]), rel=1e-9)


@pytest.mark.parametrize("drift", [0.0051, -0.0051])
def test_drift_just_past_the_settled_tolerance_fails(drift):
    rises = drifting(drift, measure.SETTLED_PERIODS)
    wave = sampled(clock(rises, 1e-9), rises[-1] + 0.9e-9)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.frequency(wave)


def test_drift_is_not_judged_on_fewer_periods():
    rises = drifting(0.05, measure.SETTLED_PERIODS - 1)
    wave = sampled(clock(rises, 1e-9), rises[-1] + 0.9e-9)
    assert measure.frequency(wave) == pytest.approx(3 / (rises[-1] - rises[0]), rel=1e-9)


def test_supply_current_over_whole_periods():
    period = 0.8e-9
    rises = SETTLE + 0.2e-9 + np.arange(7) * period

    def current(time):
        ripple = 5e-6 * np.sin(2 * np.pi * (time - rises[0]) / period)
        return np.where(time < SETTLE, -1e-3, -(20e-6 + ripple))

    wave = sampled(clock(rises, period), rises[-1] + 0.3e-9, current)
    assert measure.supply_current(wave) == pytest.approx(20e-6, rel=1e-4)


def test_supply_current_of_a_stopped_ring_after_the_settle_time():
    def current(time):
        return np.where(time < SETTLE - 0.5e-9, -1e-3,
                        -(10e-6 + 1e-6 * (time > SETTLE + 2e-9)))

    wave = sampled([(0.0, 0.0), (SETTLE + 4e-9, 0.0)], SETTLE + 4e-9, current)
    assert measure.supply_current(wave) == pytest.approx(10.5e-6, rel=1e-3)


def test_fixed_point_run_with_a_moving_control_fails():
    wave = sampled(clock([2.5e-9], 1e-9), 4e-9)
    wave["v(ctrl)"] = np.linspace(0.6, 0.61, len(wave["time"]))
    with pytest.raises(measure.MeasureError, match="moves"):
        measure.control(wave)


# ------------------------------------------------------------------------------
# Band pick and first reach
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies, code", [
    ([1.0e9, 1.15e9, 1.27e9], 1),
    ([1.0e9, 1.13e9, 1.25e9], 2),
    ([1.25e9, 1.13e9, 1.0e9], 0),
    ([1.27e9, 1.15e9, 1.0e9], 1),
])
def test_nearest_code_with_unequal_distances_in_both_orders(frequencies, code):
    assert measure.nearest_code(frequencies) == code


@pytest.mark.parametrize("frequencies, code", [
    ([0.9e9, 1.1e9, 1.3e9], 1),
    ([1.3e9, 1.1e9, 0.9e9], 0),
    ([0.0, 0.0, 0.0], 0),
])
def test_nearest_code_on_a_tie_is_the_lower(frequencies, code):
    assert measure.nearest_code(frequencies) == code


def test_nearest_code_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code([])


def test_first_reach_interpolates_a_rising_curve():
    voltage, inside = measure.first_reach([0.3, 0.6, 0.9], [1.0e9, 1.15e9, 1.3e9], 0.3, 0.9)
    assert inside and voltage == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("frequencies, voltage", [
    ([1.0e9, 1.3e9, 1.1e9, 1.25e9], 0.3 + 0.1 * 2 / 3),
    ([1.0e9, 1.1e9, 1.25e9, 1.15e9], 0.4 + 0.1 * 2 / 3),
    ([1.0e9, 1.1e9, 1.15e9, 1.4e9], 0.5 + 0.1 * 0.2),
])
def test_first_reach_takes_the_first_crossing(frequencies, voltage):
    found, inside = measure.first_reach([0.3, 0.4, 0.5, 0.6], frequencies, 0.25, 1.2)
    assert inside and found == pytest.approx(voltage, abs=1e-12)


@pytest.mark.parametrize("frequencies, voltage, inside", [
    ([1.2e9, 1.3e9], 0.25, False),
    ([1.2001e9, 1.3e9], 0.25, False),
    ([1.1999e9, 1.3e9], 0.3 + 0.1 * 0.0001 / 0.1001, True),
    ([1.0e9, 1.1999e9], 1.2, False),
    ([1.0e9, 1.2e9], 0.4, True),
    ([1.3e9, 1.0e9], 0.25, False),
    ([1.1e9, 1.0e9], 1.2, False),
    ([], 1.2, False),
])
def test_first_reach_at_and_past_the_ends(frequencies, voltage, inside):
    controls = [0.3, 0.4][:len(frequencies)]
    found, found_inside = measure.first_reach(controls, frequencies, 0.25, 1.2)
    assert found == pytest.approx(voltage, abs=1e-9) and found_inside == inside


# ------------------------------------------------------------------------------
# Ramp and gain
# ------------------------------------------------------------------------------

def chirp(start_hz, slope_hz_per_s, begin=3e-9, stop=60e-9, step=2e-12):
    """A ramp run whose frequency rises linearly in time from begin."""
    time = np.arange(0.0, stop, step)
    since = np.clip(time - begin, 0.0, None)
    phase = start_hz * time + 0.5 * slope_hz_per_s * since ** 2
    out = 0.5 * SUPPLY * (1 + np.tanh(3 * np.sin(2 * np.pi * phase)))
    control = measure.RAMP_START_V + 0.02e9 * since
    return {"time": time, "v(out)": out, "v(vddv)": np.full(len(time), SUPPLY),
            "v(ctrl)": control, "i(vsupv)": np.zeros(len(time))}


def test_tuning_curve_assigns_mid_cycle_control():
    # 20 mV/ns and 15 MHz/ns make 0.75 GHz/V along the curve
    wave = chirp(0.8e9, 15e6 / 1e-9)
    controls, frequencies = measure.tuning_curve(wave, 3e-9, 60e-9)
    expected = 0.8e9 + 0.75e9 * (controls - measure.RAMP_START_V)
    assert len(controls) > 40
    assert frequencies == pytest.approx(expected, rel=2e-4)
    gain = measure.local_gain(controls, frequencies, 0.6)
    assert gain == pytest.approx(0.75e9, rel=2e-3)


BEGIN_S       = 4e-9
ARRIVE_S      = 64e-9
LEAVE_S       = 72e-9
FINISH_S      = 132e-9


def ramp_control(time, top=1.08):
    """Control voltage of the ramp runs of benches/vco_held.sp."""
    return np.interp(time, [0.0, BEGIN_S, ARRIVE_S, LEAVE_S, FINISH_S],
                     [measure.RAMP_START_V, measure.RAMP_START_V, top, top,
                      measure.RAMP_START_V])


def ramp_run(law, delay=0.0, top=1.08, step=2e-12):
    """A ramp run whose frequency follows law of the control voltage delay earlier."""
    time = np.arange(0.0, FINISH_S + step / 2, step)
    control = ramp_control(time, top)
    frequency = law(ramp_control(time - delay, top), time)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)])
    out = 0.5 * SUPPLY * (1 + np.tanh(3 * np.sin(2 * np.pi * phase)))
    return {"time": time, "v(out)": out, "v(vddv)": np.full(len(time), SUPPLY),
            "v(ctrl)": control, "i(vsupv)": np.zeros(len(time))}


def linear_law(control, time):
    return 0.9e9 + 0.6e9 * (control - measure.RAMP_START_V)


# 0.9 GHz at 0.25 V and 0.6 GHz/V reach 1.2 GHz at 0.75 V. The ramp runs at
# 0.83 V over 60 ns, so a 2 ns delay moves each curve by 27.7 mV.
@pytest.mark.parametrize("delay, lag", [(0.0, 0.0), (2e-9, 0.83 * 2 / 60)])
def test_ramp_mean_of_rise_and_fall_cancels_the_lag(delay, lag):
    held, gain, at_supply, found_lag = measure.ramp_figures(ramp_run(linear_law, delay), 1.08)
    assert held == pytest.approx(0.75, abs=1e-3)
    assert found_lag == pytest.approx(lag, abs=1e-3)
    assert gain == pytest.approx(0.6e9, rel=0.01)
    assert at_supply == pytest.approx(linear_law(1.08, 0.0), rel=1e-3)


@pytest.mark.parametrize("offset_hz, held", [(0.7e9, 0.25), (-0.7e9, 1.08)])
def test_ramp_past_either_end_is_clamped(offset_hz, held):
    def law(control, time):
        return linear_law(control, time) + offset_hz

    found, _, _, lag = measure.ramp_figures(ramp_run(law, 2e-9), 1.08)
    assert (found, lag) == (held, 0.0)


def test_ramp_clamped_at_opposite_ends_fails():
    def law(control, time):
        return np.where(time < LEAVE_S, 1.5e9, 0.9e9)

    with pytest.raises(measure.MeasureError, match="clamped at"):
        measure.ramp_figures(ramp_run(law), 1.08)


def test_ramp_that_stops_reads_the_top():
    wave = ramp_run(linear_law)
    wave["v(out)"] = np.zeros(len(wave["time"]))
    assert measure.ramp_figures(wave, 1.08) == (1.08, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("where, change, top", [
    ("starts", lambda control: control + 0.05, 1.08),
    ("ends", lambda control: np.where(np.arange(len(control)) == len(control) - 1, 0.3,
                                      control), 1.08),
    ("turns", lambda control: control, 1.32),
])
def test_ramp_that_runs_elsewhere_fails(where, change, top):
    wave = ramp_run(linear_law, step=20e-12)
    wave["v(ctrl)"] = change(wave["v(ctrl)"])
    with pytest.raises(measure.MeasureError, match=f"the ramp {where} at"):
        measure.ramp_figures(wave, top)


def line(controls, gain=1e9, offset=0.5e9):
    controls = np.asarray(controls, dtype=float)
    return controls, offset + gain * controls


@pytest.mark.parametrize("distance, included", [(0.049, True), (0.051, False)])
def test_gain_fit_window_edge(distance, included):
    controls, frequencies = line([0.58, 0.59, 0.60, 0.61, 0.62, 0.6 + distance])
    frequencies[-1] += 0.2e9
    gain = measure.local_gain(controls, frequencies, 0.6)
    assert (abs(gain - 1e9) > 1e6) == included


def test_gain_fit_takes_the_nearest_cycles_where_few_lie_within():
    controls, frequencies = line([0.25, 0.27, 0.36, 0.45, 0.9])
    frequencies[-1] += 1e9
    assert measure.local_gain(controls, frequencies, 0.25) == pytest.approx(1e9, rel=1e-9)


def test_gain_of_a_curve_of_too_few_cycles_is_zero():
    controls, frequencies = line([0.5, 0.6])
    assert measure.local_gain(controls, frequencies, 0.55) == 0.0


def test_gain_fit_on_one_control_voltage_fails():
    with pytest.raises(measure.MeasureError, match="share one control voltage"):
        measure.local_gain([0.6, 0.6, 0.6], [1e9, 1.1e9, 1.2e9], 0.6)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def pairs(values):
    names = list(ENDS)
    return {(calibrated, target): values[index * 4 + column]
            for index, calibrated in enumerate(names) for column, target in enumerate(names)}


@pytest.mark.parametrize("low_first", [True, False])
def test_summary_in_both_orders_leaves_out_the_calibration_end(low_first):
    values = [0.6] * 16
    values[0], values[15] = 0.1, 1.3
    values[1], values[14] = (0.35, 0.85) if low_first else (0.85, 0.35)
    ceilings = pairs([1.5e9] * 16)
    ceilings[("hh", "hh")] = 2.5e9
    ceilings[("lc", "lh")] = 2.0e9
    least, greatest, ceiling = measure.summary(pairs(values), ceilings)
    assert (least, greatest, ceiling) == (0.35, 0.85, 2.5e9)


def test_summary_of_no_pair_fails():
    with pytest.raises(measure.MeasureError):
        measure.summary({("lc", "lc"): 0.6}, {("lc", "lc"): 1.5e9})


# ------------------------------------------------------------------------------
# Band and tuning bench on the stand-in
# ------------------------------------------------------------------------------

def test_band_scan_follows_the_stand_in(vco_figures):
    for code in range(8):
        assert vco_figures[f"scan{code}_ghz"] == pytest.approx(law_hz(code, 0.6) / GHZ, rel=1e-3)
    assert vco_figures["code"] == hand_code(1.2, 27) == 4


def test_tuning_points_and_gain_follow_the_stand_in(vco_figures):
    assert vco_figures["low_ghz"] == pytest.approx(law_hz(4, 0.3) / GHZ, rel=1e-3)
    assert vco_figures["mid_ghz"] == pytest.approx(law_hz(4, 0.6) / GHZ, rel=1e-3)
    assert vco_figures["high_ghz"] == pytest.approx(law_hz(4, 0.9) / GHZ, rel=1e-3)
    assert vco_figures["vdd_ghz"] == pytest.approx(law_hz(4, 1.2) / GHZ, rel=1e-3)
    assert vco_figures["gain_low_ghz_per_v"] == pytest.approx(0.5, rel=0.01)
    assert vco_figures["gain_high_ghz_per_v"] == pytest.approx(0.5, rel=0.01)


def test_lock_point_and_its_gain_follow_the_stand_in(vco_figures):
    assert vco_figures["lock_v"] == pytest.approx(hand_held(4, 1.2, 27), abs=2e-3)
    assert vco_figures["lock_v"] == pytest.approx(0.7, abs=2e-3)
    assert vco_figures["lock_found"] == 1
    assert vco_figures["lock_gain_ghz_per_v"] == pytest.approx(0.5, rel=0.01)
    assert vco_figures["lock_below_v"] == pytest.approx(vco_figures["lock_v"] - 0.05, abs=1e-5)
    assert vco_figures["lock_above_v"] == pytest.approx(vco_figures["lock_v"] + 0.05, abs=1e-5)
    assert vco_figures["lock_below_ghz"] == pytest.approx(
        law_hz(4, vco_figures["lock_below_v"]) / GHZ, rel=1e-3)
    assert vco_figures["lock_above_ghz"] == pytest.approx(
        law_hz(4, vco_figures["lock_above_v"]) / GHZ, rel=1e-3)


def test_supply_current_by_hand(vco_figures):
    # ivco current and the load's C vdd f at code 4 and 0.6 V
    hand = (IVCO_A + LOAD_F * 1.2 * law_hz(4, 0.6)) * 1e6
    assert vco_figures["supply_ua"] == pytest.approx(hand, rel=0.01)


def test_stopped_ring_reads_zero(tmp_path):
    figures = figures_of(post(VCO_POST, run(VCO_DECK, tmp_path / "run", STOPPED)))
    for name in [f"scan{code}_ghz" for code in range(8)] + ["low_ghz", "mid_ghz", "high_ghz",
                                                            "vdd_ghz", "lock_gain_ghz_per_v"]:
        assert figures[name] == 0.0
    assert figures["code"] == 0
    assert figures["lock_found"] == 0
    assert figures["supply_ua"] == pytest.approx(IVCO_A * 1e6, rel=0.01)


# With 0.1 GHz/V, code 4 makes 1.22 GHz at 0.3 V with a centre of 1.25 GHz,
# and 1.18 GHz at 0.9 V with a centre of 1.15 GHz
@pytest.mark.parametrize("centre_hz, clamp", [(1.25e9, 0.3), (1.15e9, 0.9)])
def test_lock_point_past_the_range_is_flagged(tmp_path, centre_hz, clamp):
    folder = run(VCO_DECK, tmp_path / "run", STANDIN,
                 extra=[f".param centre_hz={centre_hz} gain_hz_per_v=0.1e9"])
    figures = figures_of(post(VCO_POST, folder))
    assert figures["code"] == 4
    assert figures["lock_v"] == clamp
    assert figures["lock_found"] == 0
    assert figures["lock_gain_ghz_per_v"] == pytest.approx(0.1, rel=0.02)


def test_real_bias_cell_feeds_the_vco(tmp_path):
    figures = figures_of(post(VCO_POST, run(VCO_DECK, tmp_path / "run", STANDIN,
                                            bias=BIAS_NETLIST)))
    assert figures["mid_ghz"] == pytest.approx(law_hz(4, 0.6) / GHZ, rel=1e-3)
    assert figures["lock_v"] == pytest.approx(0.7, abs=2e-3)
    # The bias cell sinks its VCO reference through the VCO supply alone
    load = LOAD_F * 1.2 * law_hz(4, 0.6) * 1e6
    assert figures["supply_ua"] > load + 1.0


# ------------------------------------------------------------------------------
# Held lock voltage bench on the stand-in
# ------------------------------------------------------------------------------

def test_codes_follow_the_stand_in(held_figures):
    for end, (vdd, temp) in ENDS.items():
        assert held_figures[f"code_{end}"] == hand_code(vdd, temp)
    assert [held_figures[f"code_{end}"] for end in ENDS] == [4, 6, 3, 5]


def test_held_voltages_follow_the_stand_in(held_figures):
    clamped = set()
    for calibrated, (vdd_calibrated, temp_calibrated) in ENDS.items():
        code = hand_code(vdd_calibrated, temp_calibrated)
        for target, (vdd, temp) in ENDS.items():
            hand = hand_held(code, vdd, temp)
            found = held_figures[f"held_{calibrated}_{target}_v"]
            assert found == pytest.approx(hand, abs=2e-3), (calibrated, target)
            if hand in (measure.RAMP_START_V, vdd):
                clamped.add((calibrated, target, hand))
    # Both ways out of the range are among the pairs
    assert ("lh", "lc", 0.25) in clamped and ("lc", "lh", 1.08) in clamped


def test_held_gains_and_ceilings_follow_the_stand_in(held_figures):
    for calibrated, (vdd_calibrated, temp_calibrated) in ENDS.items():
        code = hand_code(vdd_calibrated, temp_calibrated)
        for target, (vdd, temp) in ENDS.items():
            gain = GAIN_HZ_PER_V * scale(vdd, temp) / GHZ
            assert held_figures[f"gain_{calibrated}_{target}_ghz_per_v"] == pytest.approx(
                gain, rel=0.01)
            assert held_figures[f"vdd_{calibrated}_{target}_ghz"] == pytest.approx(
                law_hz(code, vdd, vdd, temp) / GHZ, rel=1e-3)


def test_held_summary_follows_the_stand_in(held_figures):
    away = [hand_held(hand_code(*ENDS[calibrated]), *ENDS[target])
            for calibrated in ENDS for target in ENDS if calibrated != target]
    ceiling = max(law_hz(hand_code(*ENDS[calibrated]), ENDS[target][0], *ENDS[target])
                  for calibrated in ENDS for target in ENDS)
    assert held_figures["held_least_v"] == pytest.approx(min(away), abs=2e-3)
    assert held_figures["held_greatest_v"] == pytest.approx(max(away), abs=2e-3)
    assert held_figures["ceiling_ghz"] == pytest.approx(ceiling / GHZ, rel=1e-3)
    assert held_figures["lag_greatest_v"] < 1e-3


def test_ramp_agrees_with_fixed_points_at_the_same_code_and_end(held_figures, tmp_path):
    # The band bench at 1.08 V and -40 C picks the same code and interpolates
    # 1.2 GHz between fixed-point runs, a second simulation of the held voltage
    vdd, temp = ENDS["lc"]
    folder = run(VCO_DECK, tmp_path / "run", STANDIN, vdd=vdd, temp=temp)
    fixed = figures_of(post(VCO_POST, folder))
    assert fixed["code"] == held_figures["code_lc"]
    assert fixed["lock_found"] == 1
    assert held_figures["held_lc_lc_v"] == pytest.approx(fixed["lock_v"], abs=3e-3)
    assert held_figures["gain_lc_lc_ghz_per_v"] == pytest.approx(fixed["lock_gain_ghz_per_v"],
                                                                 rel=0.02)


def test_stopped_ring_holds_the_top_of_every_ramp(tmp_path):
    figures = figures_of(post(HELD_POST, run(HELD_DECK, tmp_path / "run", STOPPED)))
    for calibrated in ENDS:
        assert figures[f"code_{calibrated}"] == 0
        for target, (vdd, _) in ENDS.items():
            assert figures[f"held_{calibrated}_{target}_v"] == vdd
            assert figures[f"gain_{calibrated}_{target}_ghz_per_v"] == 0.0
            assert figures[f"vdd_{calibrated}_{target}_ghz"] == 0.0
    assert figures["ceiling_ghz"] == 0.0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", [VCO_DECK, HELD_DECK])
def test_missing_netlist_fails(tmp_path, deck):
    with pytest.raises(SimulationError, match="absent.spice"):
        run(deck, tmp_path / "run", tmp_path / "absent.spice")


@pytest.mark.parametrize("deck", [VCO_DECK, HELD_DECK])
def test_garbled_netlist_fails(tmp_path, deck):
    with pytest.raises(SimulationError):
        run(deck, tmp_path / "run", GARBLED)


@pytest.mark.parametrize("name", ["scan3.txt", "point4_0.3.txt", "lock4_above.txt"])
def test_missing_waveform_fails_the_post_script(vco_folder, tmp_path, name):
    folder = copied(vco_folder, tmp_path)
    (folder / name).unlink()
    failed(post(VCO_POST, folder), name)


def test_garbled_waveform_fails_the_post_script(vco_folder, tmp_path):
    folder = copied(vco_folder, tmp_path)
    path = folder / "point4_0.9.txt"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    lines[40] = " ".join([fields[0], "x", *fields[2:]])
    path.write_text("\n".join(lines) + "\n")
    failed(post(VCO_POST, folder), "point4_0.9.txt line 41: not a number")


def test_waveform_without_the_supply_current_fails_the_post_script(vco_folder, tmp_path):
    folder = copied(vco_folder, tmp_path)
    path = folder / "scan4.txt"
    path.write_text(path.read_text().replace("i(vsupv)", "i(vsup)", 1))
    failed(post(VCO_POST, folder), r"no column i(vsupv)")


def test_code_picked_apart_from_the_deck_fails(vco_folder, tmp_path):
    folder = copied(vco_folder, tmp_path)
    for path in folder.glob("*4_*.txt"):
        path.rename(path.with_name(path.name.replace("4_", "5_")))
    failed(post(VCO_POST, folder), "the deck ran another code than 4")


def test_missing_ramp_fails_the_post_script(held_folder, tmp_path):
    folder = copied(held_folder, tmp_path)
    (folder / "ramp_hh_3.txt").unlink()
    failed(post(HELD_POST, folder), "no ramp_hh_3.txt")


def test_garbled_ramp_fails_the_post_script(held_folder, tmp_path):
    folder = copied(held_folder, tmp_path)
    path = folder / "ramp_lc_6.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200] + [lines[200].split()[0]] + lines[201:]) + "\n")
    failed(post(HELD_POST, folder), "ramp_lc_6.txt line 201")


@pytest.mark.parametrize("script", [VCO_POST, HELD_POST])
def test_post_script_without_a_run_folder_fails(script, tmp_path):
    failed(post(script, ""), "SIGNOFF_DIR is not set")
    failed(post(script, tmp_path / "absent"), "no run folder")


def test_post_script_runs_in_a_copy_of_the_project(vco_folder, vco_figures, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "noatun", project / "noatun",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (project / "benches").mkdir()
    shutil.copy(VCO_POST, project / "benches")
    figures = figures_of(post(project / "benches" / "vco_post.py", vco_folder, cwd=tmp_path))
    assert figures == vco_figures
