# ==============================================================================
# test_filter.py  Loop filter input, sizes, bench and extracted checks
# ==============================================================================

import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from noatun import cli, filter as filter_, filtercheck, loopcheck, sizing
from noatun.ngspice import SimulationError, run_deck

ROOT          = Path(__file__).resolve().parent.parent
CASES         = ROOT / "tests" / "cases"
DESIGN        = ROOT / "design"
FILTER_DECK   = ROOT / "benches" / "filter.sp"
TYPICAL       = [".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2"]
STANDIN       = CASES / "filter_standin.spice"

# Stand-in values as in tests/cases/filter_standin.spice
R1            = 10e3
C1            = 10e-12
C2            = 1e-12
PIN_RESISTOR  = 1e9
PROBE         = 10e-12
CROSSOVER_HZ  = 8e6
STEP_S        = 10.5e-9
WINDOW_S      = 4000e-9
BAND_V        = 6e-3


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """The filter input with its loop input and passives table, in a scratch folder."""
    folder = tmp_path / "design"
    folder.mkdir()
    for name in ("filter.toml", "pll.toml", "passives.toml"):
        shutil.copy(DESIGN / name, folder / name)
    monkeypatch.chdir(tmp_path)
    return folder


def edit(folder, old, new, name="filter.toml"):
    path = folder / name
    text = path.read_text()
    assert old in text, f"case does not apply: {old!r}"
    path.write_text(text.replace(old, new, 1))


def bench(tmp_path, name="run", **params):
    lines = [f".param {key}={value}" for key, value in params.items()]
    return run_deck(FILTER_DECK, tmp_path / name,
                    header=[*TYPICAL, f".include {CASES / 'bias_ideal.spice'}",
                            f".include {STANDIN}", *lines])


def only(found):
    return {name: values[0] for name, values in found.items()}


def filter_impedance(omega, resistor=R1, c1=C1, c2=C2):
    return 1 / (1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistor * c1))


def parallel(first, second):
    return first * second / (first + second)


# ------------------------------------------------------------------------------
# Sizing input and sizes
# ------------------------------------------------------------------------------

def test_sizes_are_those_of_the_resized_loop(inputs):
    topology, sizes, figures = filter_.size(filter_.load(inputs / "filter.toml"))
    _, (resistor, c1, c2), _ = sizing.size(sizing.load(inputs / "pll.toml"))
    devices = sizes["loop_filter"]
    assert devices["R1"] == {"model": "rppd", "w": resistor.width_um, "l": resistor.length_um, "b": 0}
    units = [name for name in devices if name.startswith("C1")]
    assert len(units) == c1.units and all(devices[name]["w"] == c1.side_um for name in units)
    assert [name for name in devices if name.startswith("C2")] == ["C2A"] * c2.units
    assert figures["zero_hz"] == pytest.approx(1 / (2 * math.pi * resistor.ohms * c1.farads))
    assert figures["pole_hz"] == pytest.approx(
        (c1.farads + c2.farads) / (2 * math.pi * resistor.ohms * c1.farads * c2.farads))
    assert topology.name == "loop_filter"


def test_gate_sizes_follow_the_input(inputs):
    edit(inputs, "pass_wn_um     = 1.0", "pass_wn_um     = 2.0")
    _, sizes, _ = filter_.size(filter_.load(inputs / "filter.toml"))
    assert sizes["loop_filter"]["MNG1"]["w"] == 2.0
    assert sizes["loop_filter"]["MNG2"]["w"] == 2.0
    assert sizes["loop_filter"]["MPG"]["w"] == 2.0


@pytest.mark.parametrize("old, new, message", [
    ("pass_wn_um     = 1.0", "pass_wn_um     = 0.14", "under 0.15 um"),
    ("pass_wn_um     = 1.0", "pass_wn_um     = 1.005", "off the 10 nm grid"),
    ("pass_wn_um     = 1.0", "pass_wn_um     = -1.0", "must be positive"),
    ("pass_l_um      = 0.5", "pass_l_um      = 0.12", "under the minimum length"),
    ("pass_l_um      = 0.5", 'pass_l_um      = "0.5"', "is not a number"),
    ("pull_w_um      = 0.3\n", "", "missing field pull_w_um"),
    ("[gate]\n", "[gate]\ncolour = 1\n", "unknown field colour"),
    ('loop = "pll.toml"', 'loop = "absent.toml"', "cannot read"),
    ('kit  = "ihp-sg13g2"', 'kit  = "nokit"', "nokit"),
])
def test_bad_input_is_refused(inputs, old, new, message):
    edit(inputs, old, new)
    with pytest.raises(filter_.FilterError, match=message):
        filter_.size(filter_.load(inputs / "filter.toml"))


def test_length_just_at_the_minimum_is_accepted(inputs):
    edit(inputs, "pass_l_um      = 0.5", "pass_l_um      = 0.13")
    _, sizes, _ = filter_.size(filter_.load(inputs / "filter.toml"))
    assert sizes["loop_filter"]["MPG"]["l"] == 0.13


def test_garbled_input_is_refused(inputs):
    (inputs / "filter.toml").write_text("[gate\npass_wn_um = 1.0\n")
    with pytest.raises(filter_.FilterError, match="not valid TOML"):
        filter_.load(inputs / "filter.toml")


def test_fixed_filter_loop_is_refused(inputs):
    shutil.copy(DESIGN / "reference.toml", inputs / "reference.toml")
    edit(inputs, 'loop = "pll.toml"', 'loop = "reference.toml"')
    with pytest.raises(filter_.FilterError, match="resized loop"):
        filter_.size(filter_.load(inputs / "filter.toml"))


# ------------------------------------------------------------------------------
# Filter bench against the stand-in
# ------------------------------------------------------------------------------

def test_values_of_the_standin(tmp_path):
    found = only(bench(tmp_path))
    assert found["r_kohm"] == pytest.approx(R1 / 1e3, rel=1e-3)
    assert found["c1_pf"] == pytest.approx(C1 * 1e12, rel=1e-3)
    assert found["c2_pf"] == pytest.approx(C2 * 1e12, rel=1e-3)
    assert found["zero_mhz"] == pytest.approx(1e-6 / (2 * math.pi * R1 * C1), rel=1e-3)
    assert found["pole_mhz"] == pytest.approx(1e-6 * (C1 + C2) / (2 * math.pi * R1 * C1 * C2), rel=1e-3)


# A doubled resistor and exchanged capacitors are read as they are, so that
# the comparison with the sizing tool sees them.
def test_values_follow_a_doubled_resistor(tmp_path):
    found = only(bench(tmp_path, r1="20k"))
    assert found["r_kohm"] == pytest.approx(20.0, rel=1e-3)
    assert found["c1_pf"] == pytest.approx(10.0, rel=1e-3)


def test_values_follow_exchanged_capacitors(tmp_path):
    found = only(bench(tmp_path, c1="1p", c2="10p"))
    assert found["c1_pf"] == pytest.approx(1.0, rel=1e-3)
    assert found["c2_pf"] == pytest.approx(10.0, rel=1e-3)
    assert found["r_kohm"] == pytest.approx(10.0, rel=1e-3)


# The largest leak is at filt = 0.9 V with the pin at vdd in the first case
# and at filt = 0.3 V with the pin at 0 V in the second; the smaller pump
# current is UP in the first and DN in the second.
@pytest.mark.parametrize("params, low, high, pump", [
    (dict(leak_low="1n", leak_high="2n", rising=1, up_ua=10, dn_ua=12), 1.0, 2.0, 10.0),
    (dict(leak_low="2n", leak_high="1n", rising=0, up_ua=12, dn_ua=10), 2.0, 1.0, 10.0),
])
def test_leakage_takes_the_largest_over_the_smallest_pump(tmp_path, params, low, high, pump):
    found = only(bench(tmp_path, **params))
    assert found["leakage_pin_low_na"] == pytest.approx(low, rel=1e-3)
    assert found["leakage_pin_high_na"] == pytest.approx(high, rel=1e-3)
    assert found["gate_leakage_pct"] == pytest.approx(100 * 2e-9 / (pump * 1e-6), rel=1e-3)


def test_pin_load_against_hand_value(tmp_path):
    found = only(bench(tmp_path, rc="1meg"))
    omega = 2 * math.pi * CROSSOVER_HZ
    bare = filter_impedance(omega)
    probe = parallel(PIN_RESISTOR, 1 / (1j * omega * PROBE))
    open_pin = parallel(bare, 1e6 + PIN_RESISTOR)
    loaded = parallel(bare, 1e6 + probe)
    hand = 100 * abs(loaded - open_pin) / abs(open_pin)
    assert hand > 0.5
    assert found["pin_load_pct"] == pytest.approx(hand, rel=0.01)


def settle_time(ron, start, target=0.6):
    """Last time after the step that filt or zr lies outside the band, from
    the two-node network solved by its eigenvalues."""
    conductance = np.array([[1 / ron + 1 / R1, -1 / R1], [-1 / R1, 1 / R1]])
    capacitance = np.diag([C2, C1])
    matrix = -np.linalg.solve(capacitance, conductance)
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([start - target, start - target]))
    times = np.arange(0, WINDOW_S, 0.1e-9)
    error = (vectors @ (weights[:, None] * np.exp(np.outer(values, times)))).real
    outside = np.nonzero(np.any(np.abs(error) > BAND_V, axis=0))[0]
    return times[outside[-1]] + STEP_S - 10e-9


def test_forcing_time_against_hand_value(tmp_path):
    found = only(bench(tmp_path, ron="20k"))
    hand = max(settle_time(20e3, 0.0), settle_time(20e3, 1.2))
    assert found["force_ns"] == pytest.approx(hand * 1e9, abs=5.0)


def test_forcing_that_never_settles_prints_the_window(tmp_path):
    found = only(bench(tmp_path, ron="10meg"))
    assert found["force_ns"] == pytest.approx(WINDOW_S * 1e9, abs=3.0)


def test_bench_without_the_filter_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(FILTER_DECK, tmp_path / "run",
                 header=[*TYPICAL, f".include {CASES / 'bias_ideal.spice'}",
                         f".include {CASES / 'offset_standin.spice'}"])


def test_bench_with_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STANDIN.read_text().replace("c1     zr   vss   {c1}", "c1     zr"))
    with pytest.raises(SimulationError):
        run_deck(FILTER_DECK, tmp_path / "run",
                 header=[*TYPICAL, f".include {CASES / 'bias_ideal.spice'}", f".include {garbled}"])


# ------------------------------------------------------------------------------
# Comparison with the sizing tool
# ------------------------------------------------------------------------------

ROW = {"r_ohm": 9000.0, "c1_f": 8e-12, "c2_f": 0.6e-12}


def figures(r_kohm=9.0, c1_pf=8.0, c2_pf=0.6):
    return {"r_kohm": [r_kohm], "c1_pf": [c1_pf], "c2_pf": [c2_pf]}


@pytest.mark.parametrize("measured, agrees", [
    (figures(), True),
    (figures(r_kohm=9.0 * 1.0199), True),
    (figures(r_kohm=9.0 * 1.0201), False),
    (figures(r_kohm=9.0 * 0.9799), False),
    (figures(c1_pf=8.0 * 1.0201), False),
    (figures(c1_pf=8.0 * 0.9801), True),
    (figures(c2_pf=0.6 * 1.0999), True),
    (figures(c2_pf=0.6 * 1.1001), False),
    (figures(c2_pf=0.6 * 0.8999), False),
    (figures(r_kohm=18.0), False),
    (figures(c1_pf=0.6, c2_pf=8.0), False),
])
def test_agreement_limits(measured, agrees):
    assert filtercheck.compare("tt", measured, ROW).agrees == agrees


def test_misses_name_the_value():
    values = filtercheck.compare("tt", figures(c1_pf=0.6, c2_pf=8.0), ROW)
    assert values.misses == ["c1", "c2"]


@pytest.mark.parametrize("measured, message", [
    ({"r_kohm": [9.0], "c1_pf": [8.0]}, "no c2_pf"),
    ({"r_kohm": [9.0, 9.1], "c1_pf": [8.0], "c2_pf": [0.6]}, "2 times"),
    (figures(c2_pf=-0.6), "not a positive value"),
    (figures(r_kohm=float("nan")), "not a positive value"),
])
def test_bad_figures_fail(measured, message):
    with pytest.raises(filtercheck.FilterCheckError, match=message):
        filtercheck.compare("tt", measured, ROW)


def outcome(corner, **figures_):
    values = filtercheck.compare(corner, figures(), ROW)
    return figures_, values, None


def test_worst_in_both_orders():
    first  = outcome("tt", force_ns=500.0, gate_leakage_pct=0.02)
    second = outcome("ff_hot", force_ns=900.0, gate_leakage_pct=0.01)
    for order in ([first, second], [second, first]):
        assert filtercheck.worst(order, "force_ns") == ("ff_hot", 900.0)
        assert filtercheck.worst(order, "gate_leakage_pct") == ("tt", 0.02)
        assert filtercheck.worst(order, "force_ns", largest=False) == ("tt", 500.0)


def test_worst_of_nothing_fails():
    with pytest.raises(filtercheck.FilterCheckError, match="no corner"):
        filtercheck.worst([], "force_ns")


def test_pump_currents_of_a_missing_report_fail(tmp_path):
    with pytest.raises(filtercheck.FilterCheckError, match="no pump report"):
        filtercheck.pump_currents(tmp_path / "charge_pump.json")


def test_pump_currents_of_a_garbled_report_fail(tmp_path):
    report = tmp_path / "charge_pump.json"
    report.write_text('{"currents": [{"corner": "tt"}]}')
    with pytest.raises(filtercheck.FilterCheckError, match="unreadable"):
        filtercheck.pump_currents(report)


def test_filter_command_without_a_netlist_fails(inputs, capsys):
    assert cli.main(["filter", "design/filter.toml", "--netlist", "absent.spice",
                     "--build", "build"]) == 1
    assert "no extracted filter netlist" in capsys.readouterr().err


# The loop run of the extracted cell is checked on the stand-in: its
# crossover and margin must be those of the loop algebra with the same
# values and current.
def test_loop_run_on_the_standin_against_the_algebra(tmp_path):
    spec = sizing.load(DESIGN / "pll.toml")
    ideal, _, _ = sizing.size(spec)
    corner = next(corner for corner in spec.corners if corner.name == "tt")
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STANDIN.read_text().replace("r1=10k c1=10p c2=1p", "r1=8887 c1=8.353p c2=0.646p"))
    point = loopcheck.Point(name="tt", res=corner.res, cap=corner.cap, temp=corner.temp,
                            pump=ideal.pump, vco_gain=ideal.vco_gain, divide=ideal.divide)
    crossover, margin = filtercheck.loop_run(corner, point, netlist, tmp_path / "loop", "test")
    model = filtercheck.loop.scaled(ideal, filter=filtercheck.loop.Filter(r=8887, c1=8.353e-12,
                                                                         c2=0.646e-12))
    predicted = filtercheck.loop.crossover_hz(model)
    assert crossover == pytest.approx(predicted, rel=0.01)
    assert margin == pytest.approx(filtercheck.loop.margin_deg(model, predicted), abs=0.5)


def test_prediction_follows_the_pump_current():
    ideal, _, _ = sizing.size(sizing.load(DESIGN / "pll.toml"))
    values = filtercheck.compare("tt", figures(), ROW)
    nominal = filtercheck.predicted_loop(ideal, values, ideal.pump)
    doubled = filtercheck.predicted_loop(ideal, values, 2 * ideal.pump)
    assert doubled[0] > 1.5 * nominal[0]


def test_prediction_without_a_crossover_fails():
    ideal, _, _ = sizing.size(sizing.load(DESIGN / "pll.toml"))
    values = filtercheck.compare("tt", figures(), ROW)
    with pytest.raises(filtercheck.FilterCheckError, match="loop at tt"):
        filtercheck.predicted_loop(ideal, values, 1e-30)


# ------------------------------------------------------------------------------
# Rows of this revision
# ------------------------------------------------------------------------------

ROWS = {"filter_r": ("r_ohm", 1e3, "r"), "filter_c1": ("c1_f", 1e-12, "c1"), "filter_c2": ("c2_f", 1e-12, "c2")}


@pytest.mark.parametrize("name", sorted(ROWS))
def test_value_rows_span_the_sized_corners(name):
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    key, scale, tolerance = ROWS[name]
    sized = json.loads((ROOT / "build" / "sizing" / "pll.json").read_text())["corners"]
    values = [row[key] / scale for row in sized]
    allowance = filtercheck.TOLERANCES[tolerance]
    assert rows[name]["min"] == pytest.approx(min(values) * (1 - allowance), abs=1e-3)
    assert rows[name]["max"] == pytest.approx(max(values) * (1 + allowance), abs=1e-3)
