# ==============================================================================
# test_sizing.py  Loop algebra, sizing input and the .ac loop check
# ==============================================================================

import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from noatun import cli, loop, loopcheck, ngspice, sizing

ROOT      = Path(__file__).resolve().parent.parent
DESIGN    = ROOT / "design"
CASES     = ROOT / "tests" / "cases"
REFERENCE = loop.Filter(r=7.96e3, c1=10e-12, c2=1e-12)

# Figures of the reference design, section Loop Filter
REFERENCE_ZERO_HZ  = 2.00e6
REFERENCE_POLE_HZ  = 21.99e6
REFERENCE_BEST_HZ  = 6.63e6
REFERENCE_BEST_DEG = 56.4


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(DESIGN, tmp_path / "design")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def edit(project, name, old, new):
    path = project / "design" / name
    text = path.read_text()
    assert old in text, f"case does not apply: {old!r}"
    path.write_text(text.replace(old, new, 1))


def refused(project, name, capsys, *words):
    status = cli.main(["size", f"design/{name}", "--build", "build"])
    message = capsys.readouterr().err
    assert status != 0
    assert not (project / "build").exists()
    for word in words:
        assert word in message, message
    return message


def designed():
    return loop.resize(8e6, 60.0, 9e-12, 6, 1.5e9)


# ------------------------------------------------------------------------------
# Loop algebra against a hand calculation
# ------------------------------------------------------------------------------

def test_reference_filter_against_hand_calculation():
    r, c1, c2 = REFERENCE.r, REFERENCE.c1, REFERENCE.c2
    zero      = 1 / (2 * math.pi * r * c1)
    pole      = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    ratio     = pole / zero
    margin    = math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio)))

    assert loop.zero_hz(REFERENCE) == pytest.approx(zero, rel=1e-9)
    assert loop.pole_hz(REFERENCE) == pytest.approx(pole, rel=1e-9)
    assert loop.best_crossover_hz(REFERENCE) == pytest.approx(math.sqrt(zero * pole), rel=1e-9)
    assert loop.best_margin_deg(REFERENCE) == pytest.approx(margin, abs=1e-9)

    assert loop.zero_hz(REFERENCE) == pytest.approx(REFERENCE_ZERO_HZ, rel=0.005)
    assert loop.pole_hz(REFERENCE) == pytest.approx(REFERENCE_POLE_HZ, rel=0.005)
    assert loop.best_crossover_hz(REFERENCE) == pytest.approx(REFERENCE_BEST_HZ, rel=0.005)
    assert loop.best_margin_deg(REFERENCE) == pytest.approx(REFERENCE_BEST_DEG, abs=0.1)


def test_gain_product_against_hand_calculation():
    # At the crossover of best margin |Z| = sqrt(pole / zero) / (w C), with C = C1 + C2
    best    = loop.best_crossover_hz(REFERENCE)
    omega   = 2 * math.pi * best
    ratio   = loop.pole_hz(REFERENCE) / loop.zero_hz(REFERENCE)
    product = 6 * omega ** 2 * (REFERENCE.c1 + REFERENCE.c2) / math.sqrt(ratio)
    assert loop.gain_product(REFERENCE, 6, best) == pytest.approx(product, rel=1e-9)

    pumped = loop.Loop(REFERENCE, pump=product / 1.5e9, vco_gain=1.5e9, divide=6)
    assert abs(loop.open_loop(pumped, best)) == pytest.approx(1.0, rel=1e-9)
    assert loop.crossover_hz(pumped) == pytest.approx(best, rel=1e-9)


def test_resize_places_crossover_and_margin():
    design = designed()
    assert loop.pole_zero_ratio(60.0) == pytest.approx((math.tan(math.pi / 3) + 2) ** 2)
    assert design.filter.c1 + design.filter.c2 == pytest.approx(9e-12)
    assert loop.crossover_hz(design) == pytest.approx(8e6, rel=1e-9)
    assert loop.margin_deg(design, 8e6) == pytest.approx(60.0, abs=1e-9)
    assert loop.best_crossover_hz(design.filter) == pytest.approx(8e6, rel=1e-9)


def test_sampling_lag_against_hand_calculation():
    # Half a reference period of delay at the crossover, w T / 2 in radians
    lag = 2 * math.pi * 8e6 * (1 / 200e6) / 2
    assert loop.sampling_lag_deg(8e6, 200e6) == pytest.approx(math.degrees(lag), rel=1e-12)
    assert math.degrees(lag) == pytest.approx(7.2)


def test_margin_sense():
    design  = designed()
    swapped = loop.Loop(design.filter, -design.pump, design.vco_gain, design.divide)
    assert loop.margin_deg(swapped, 8e6) == pytest.approx(60.0 - 180.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Acquisition model
# ------------------------------------------------------------------------------

def test_lock_time_edges():
    edges = np.array([5e-9, 10e-9, 15e-9, 20e-9])
    assert loop.lock_time(edges, np.array([2e-3, 1.0001e-3, 0.5e-3, 0.9999e-3])) == 10e-9
    assert loop.lock_time(edges, np.array([0.9999e-3, 0, 0, 0])) == 0.0
    assert loop.lock_time(edges, np.array([0, 0, 0, 1.0001e-3])) == math.inf
    assert loop.lock_time(edges, np.array([0, -1.0001e-3, 0, 0])) == 10e-9


def settle(times):
    """Lock time from the phase error at each reference edge."""
    edges, phase = times
    return loop.lock_time(edges[1:], np.diff(phase) / (2 * math.pi))


@pytest.mark.parametrize("start", [-0.15, 0.02])
def test_acquisition_against_ngspice(tmp_path, start):
    design    = designed()
    reference = 200e6
    span      = 2e-6
    f         = design.filter
    header = [f".param r={f.r!r} c1={f.c1!r} c2={f.c2!r} icp={design.pump!r}",
              f".param kvco={design.vco_gain!r} divide={design.divide} start={start!r}",
              f".param span={span!r}"]
    ngspice.run_deck(CASES / "acquisition.sp", tmp_path / "run", header=header)

    raw   = RawRead(str(tmp_path / "run" / "acquisition.raw"), traces_to_read="*", verbose=False)
    time  = np.real(np.asarray(raw.get_axis()))
    theta = np.real(np.asarray(raw.get_trace("v(theta)").get_wave()))
    edges = np.arange(0.0, span + 1e-12, 1 / reference)
    spice = settle((edges, np.interp(edges, time, theta)))

    python = loop.acquisition_time(design, reference, start, span)
    assert math.isfinite(python) and python > 20 / reference
    assert python == pytest.approx(spice, abs=2 / reference)

    # A loop gain of twice or half moves the lock by far more than two periods
    for factor in (0.5, 2.0):
        other = loop.acquisition_time(loop.scaled(design, gain=factor), reference, start, span)
        assert abs(other - spice) > 4 / reference


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

def test_slowest_in_both_orders():
    fast = {"corner": "a", "lock_time_s": 2e-7, "margin_deg": 50.0}
    slow = {"corner": "b", "lock_time_s": 3e-7, "margin_deg": 60.0}
    assert sizing.slowest([fast, slow]) is slow
    assert sizing.slowest([slow, fast]) is slow
    assert sizing.least_margin([fast, slow]) is fast
    assert sizing.least_margin([slow, fast]) is fast


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

def test_missing_field(project, capsys):
    edit(project, "pll.toml", "bandwidth_mhz    = 8.0\n", "")
    refused(project, "pll.toml", capsys, "missing field bandwidth_mhz")


def test_garbled_toml(project, capsys):
    edit(project, "pll.toml", "divide        = 6", "divide        = = 6")
    refused(project, "pll.toml", capsys, "not valid TOML")


def test_garbled_number(project, capsys):
    edit(project, "pll.toml", "settle_us        = 0.6", 'settle_us        = "0.6"')
    refused(project, "pll.toml", capsys, "settle_us", "not a number")


def test_missing_file(project, capsys):
    status = cli.main(["size", "design/absent.toml", "--build", "build"])
    assert status != 0
    assert "cannot read" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_both_filter_and_target(project, capsys):
    text = (project / "design" / "reference.toml").read_text()
    (project / "design" / "reference.toml").write_text(
        text + "\n[target]\nbandwidth_mhz = 8.0\n")
    refused(project, "reference.toml", capsys, "not both")


def test_kit_not_on_this_machine(project, capsys):
    edit(project, "pll.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    refused(project, "pll.toml", capsys, "nokit", "not installed")


def test_process_not_on_this_machine(project, capsys):
    edit(project, "pll.toml", 'process = "ss"', 'process = "nokit"')
    refused(project, "pll.toml", capsys, "nokit", "process")


def test_resistor_corner_not_on_this_machine(project, capsys):
    edit(project, "pll.toml", 'res     = "wcs"', 'res     = "nokit"')
    refused(project, "pll.toml", capsys, "nokit", "res")


def test_bandwidth_just_past_a_tenth_of_the_reference(project, capsys):
    edit(project, "pll.toml", "bandwidth_mhz    = 8.0", "bandwidth_mhz    = 20.01")
    refused(project, "pll.toml", capsys, "above a tenth of the reference")


def test_bandwidth_at_a_tenth_of_the_reference(project):
    edit(project, "pll.toml", "bandwidth_mhz    = 8.0", "bandwidth_mhz    = 20.0")
    assert sizing.load("design/pll.toml").bandwidth == 20e6


def test_margin_ceiling():
    smallest = 2e-15
    ceiling  = sizing.margin_ceiling(9e-12, smallest)
    ratio    = 9e-12 / smallest
    assert ceiling == pytest.approx(math.degrees(math.atan(math.sqrt(ratio))
                                                 - math.atan(1 / math.sqrt(ratio))))
    sizing.check_margin(ceiling - 0.01, 9e-12, smallest)
    with pytest.raises(sizing.SizingError, match="can't be reached"):
        sizing.check_margin(ceiling + 0.01, 9e-12, smallest)
    with pytest.raises(sizing.SizingError, match="can't be reached"):
        sizing.check_margin(90.0, 9e-12, smallest)


def test_margin_out_of_reach(project, capsys):
    edit(project, "pll.toml", "phase_margin_deg = 60.0", "phase_margin_deg = 89.0")
    refused(project, "pll.toml", capsys, "can't be reached")


def test_gain_spread_must_hold_the_calibrated_gain(project, capsys):
    edit(project, "pll.toml", "gain_spread      = [0.6, 1.6]", "gain_spread      = [1.01, 1.6]")
    refused(project, "pll.toml", capsys, "gain_spread")


def test_gain_spread_and_window_just_inside(project):
    edit(project, "pll.toml", "gain_spread      = [0.6, 1.6]", "gain_spread      = [1.0, 1.6]")
    edit(project, "pll.toml", "pump_spread      = [0.67, 1.27]", "pump_spread      = [1.0, 1.27]")
    edit(project, "pll.toml", "vco_gain_spread  = [0.9, 1.25]", "vco_gain_spread  = [1.0, 1.25]")
    edit(project, "pll.toml", "control_window_v = [0.45, 0.75]", "control_window_v = [0.45, 1.07]")
    spec = sizing.load("design/pll.toml")
    assert spec.gain_spread == (1.0, 1.6)
    assert spec.window == (0.45, 1.07)


def test_control_window_just_past_the_lowest_supply(project, capsys):
    edit(project, "pll.toml", "control_window_v = [0.45, 0.75]", "control_window_v = [0.45, 1.08]")
    refused(project, "pll.toml", capsys, "lowest corner supply")


def test_settle_target_just_past_the_slowest_corner(project, capsys):
    spec = sizing.load("design/pll.toml")
    _, _, rows = sizing.size(dataclasses.replace(spec, settle=1.0))
    worst = sizing.slowest(rows)["lock_time_s"]

    sizing.size(dataclasses.replace(spec, settle=worst * 1.001))
    with pytest.raises(sizing.SizingError, match="settling target"):
        sizing.size(dataclasses.replace(spec, settle=worst * 0.999))


# ------------------------------------------------------------------------------
# The .ac check
# ------------------------------------------------------------------------------

def test_crossover_reading_against_the_algebra():
    design    = designed()
    frequency = np.logspace(3, 10, 7 * loopcheck.POINTS_PER_DECADE + 1)
    found, margin = loopcheck.crossover(frequency, loop.open_loop(design, frequency))
    assert found == pytest.approx(8e6, rel=1e-3)
    assert margin == pytest.approx(60.0, abs=0.05)


def test_crossover_reading_refuses_a_gain_without_crossing():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(loopcheck.LoopCheckError, match="0 dB"):
        loopcheck.crossover(frequency, 0.5 / frequency)
    with pytest.raises(loopcheck.LoopCheckError, match="0 dB"):
        loopcheck.crossover(frequency, 1e12 / frequency)


def test_missing_and_garbled_raw(tmp_path):
    with pytest.raises(loopcheck.LoopCheckError, match="no raw file"):
        loopcheck.read_loop(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(loopcheck.LoopCheckError, match="unreadable|no .ac traces"):
        loopcheck.read_loop(garbled)


@pytest.mark.parametrize("crossover, margin, agrees", [
    (1.049, 0.0, True), (1.051, 0.0, False), (0.951, 0.0, True), (0.949, 0.0, False),
    (1.0, 2.99, True), (1.0, 3.01, False), (1.0, -2.99, True), (1.0, -3.01, False),
])
def test_agreement_limits(crossover, margin, agrees):
    result = loopcheck.Result("tt", 8e6, 8e6 * crossover, 60.0, 60.0 + margin)
    assert result.agrees is agrees


def typical_check(tmp_path, **change):
    spec = sizing.load(DESIGN / "pll.toml")
    ideal, devices, rows = sizing.size(dataclasses.replace(spec, settle=1.0))
    point, predicted = sizing.check_points(spec, ideal, rows)[0]
    assert point.name == "tt"
    point = dataclasses.replace(point, **{key: value(point) for key, value in change.items()})
    return loopcheck.check(point, predicted, *devices, tmp_path / "tt", "test")


def test_check_agrees_on_the_design(tmp_path):
    assert typical_check(tmp_path).agrees


@pytest.mark.parametrize("change", [
    {"pump":     lambda point: 2 * point.pump},
    {"vco_gain": lambda point: point.vco_gain / (2 * math.pi)},
    {"sign":     lambda point: -point.sign},
], ids=["pump_doubled", "vco_gain_over_2pi", "sign_swapped"])
def test_check_fails_on_a_wrong_loop(tmp_path, change):
    result = typical_check(tmp_path, **change)
    assert not result.agrees
    assert abs(result.crossover_error) > 0.2 or abs(result.margin_error) > 90


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_reference_reproduced(project):
    assert cli.main(["size", "design/reference.toml", "--build", "build"]) == 0
    data = json.loads((project / "build" / "sizing" / "reference.json").read_text())
    assert data["filter"]["zero_hz"] == pytest.approx(2.0e6, rel=0.01)
    assert data["filter"]["pole_hz"] == pytest.approx(22.0e6, rel=0.01)
    assert data["filter"]["best_crossover_hz"] == pytest.approx(REFERENCE_BEST_HZ, rel=0.01)
    assert data["filter"]["best_margin_deg"] == pytest.approx(REFERENCE_BEST_DEG, abs=0.1)
    assert all(check["agrees"] for check in data["check"])
    assert (project / "build" / "sizing" / "reference.rst").read_text().startswith(
        ".. generated by noatun size from design/reference.toml")


def test_resized_loop_written_and_checked(project):
    assert cli.main(["size", "design/pll.toml", "--build", "build"]) == 0
    data = json.loads((project / "build" / "sizing" / "pll.json").read_text())
    assert data["mode"] == "resize"
    assert len(data["check"]) == 5 and all(check["agrees"] for check in data["check"])
    target = sizing.load("design/pll.toml").bandwidth
    assert data["loop"]["crossover_hz"] == pytest.approx(target, rel=0.02)
    assert data["extremes"]["least_margin_deg"] == min(row["margin_deg"] for row in data["corners"])
    assert data["extremes"]["lock_time_s"] == max(row["lock_time_s"] for row in data["corners"])
    drawn = data["devices"]
    assert drawn["mim_area_um2"] == pytest.approx(
        sum(drawn[part]["units"] * drawn[part]["side_um"] ** 2 for part in ("c1", "c2")))


# 0.67 times 0.9 is 0.603 and 1.27 times 1.25 is 1.5875, so the loop
# input holds the product with 0.003 and 0.0125 to spare.
@pytest.mark.parametrize("old, new", [
    ("gain_spread      = [0.6, 1.6]", "gain_spread      = [0.6031, 1.6]"),
    ("gain_spread      = [0.6, 1.6]", "gain_spread      = [0.6, 1.5874]"),
    ("pump_spread      = [0.67, 1.27]", "pump_spread      = [0.6666, 1.27]"),
    ("vco_gain_spread  = [0.9, 1.25]", "vco_gain_spread  = [0.9, 1.2599]"),
])
def test_gain_spread_just_short_of_the_product(project, capsys, old, new):
    edit(project, "pll.toml", old, new)
    refused(project, "pll.toml", capsys, "does not hold pump_spread")


def test_gain_spread_just_holding_the_product(project):
    edit(project, "pll.toml", "gain_spread      = [0.6, 1.6]", "gain_spread      = [0.603, 1.5875]")
    assert sizing.load("design/pll.toml").gain_spread == (0.603, 1.5875)


@pytest.mark.parametrize("old, new", [
    ("pump_spread      = [0.67, 1.27]", "pump_spread      = [1.01, 1.27]"),
    ("vco_gain_spread  = [0.9, 1.25]", "vco_gain_spread  = [0.9, 0.99]"),
])
def test_part_spread_must_hold_one(project, capsys, old, new):
    edit(project, "pll.toml", old, new)
    refused(project, "pll.toml", capsys, "must hold 1")


def test_part_spread_missing(project, capsys):
    edit(project, "pll.toml", "pump_spread      = [0.67, 1.27]\n", "")
    refused(project, "pll.toml", capsys, "pump_spread")
