# ==============================================================================
# test_vco_table.py  VCO table reading, band sizing and candidate pick
# ==============================================================================

import dataclasses
import json
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from noatun import vcotable

CASES      = Path(__file__).parent / "cases"
SMALL      = CASES / "vco_table_small.toml"
SWAPPED    = CASES / "vco_table_swapped.toml"
RELATIVE   = 1e-9

# Sizing input of the hand-made tables
LEGS       = SimpleNamespace(groups={"legs": {"base_units": 5.0}})


def relative(value, expected):
    return abs(value - expected) <= RELATIVE * abs(expected)


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------

def linear_point(label_temp, needed_ua, centre_ua, slope_ua_per_v=50.0):
    """A ring linear through zero that needs needed_ua, a front of centre_ua at 0.6 V."""
    per_ua  = vcotable.TARGET_HZ / (needed_ua * 1e-6)
    rail    = numpy.array([1.0, 10.0, 100.0, 1000.0]) * 1e-6
    control = numpy.array([0.2, 0.6, 1.0])
    sums    = (centre_ua + slope_ua_per_v * (control - 0.6)) * 1e-6
    return vcotable.Point(process="tt", res="typ", vdd=1.2, temp=label_temp,
                          reference_a=18e-6, frequency_hz=per_ua * rail, control_v=control,
                          sum_a=numpy.array([sums]), branch_a=numpy.array([0.0]))


def linear_table(points):
    return vcotable.Table(source="synthetic", kit="ihp-sg13g2", diode_units=10,
                          rail_a=numpy.array([1.0, 10.0, 100.0, 1000.0]) * 1e-6,
                          control_ohm=(9000.0,), supply_ohm=(100000.0,),
                          sizes={"legs": {"base_units": 5.0}}, points=tuple(points))


def candidate(half_gain, held_margin, name):
    return vcotable.Candidate(control_ohm=name, supply_ohm=1.0, diode_units=10,
                              fast_margin=1.3, slow_margin=1.3, least_half_gain=half_gain,
                              least_held_margin=held_margin, points=[], held={})


# ------------------------------------------------------------------------------
# Pick on the small table
# ------------------------------------------------------------------------------
# The ring needs 40 uA at the cold end and 48 uA at the hot end, and the sum
# current is 32 and 30 uA at 0.6 V, so the rail scale must span 1.25 to 1.6.
# The codes span 5 to 19 half units, which centre on that span for a diode of
# sqrt(5 * 19 / (1.25 * 1.6)) = 6.89 half units, rounded to 7 in log.

def test_small_table_diode_and_margins():
    picked = vcotable.pick(vcotable.load(SMALL), LEGS)
    assert picked.diode_units == 7
    assert relative(picked.prediction["fast_margin"], 1.25 / (5 / 7))
    assert relative(picked.prediction["slow_margin"], (19 / 7) / 1.6)


def test_small_table_codes():
    # Cold end: 0.03 GHz/uA * 32 uA * (5 + 4)/7 = 1.234 GHz at code 2 against
    # 0.960 and 1.509 GHz at codes 1 and 3. Hot end: 0.025 GHz/uA * 30 uA *
    # (5 + 6)/7 = 1.179 GHz at code 3 against 0.964 and 1.393 GHz.
    points = vcotable.pick(vcotable.load(SMALL), LEGS).prediction["points"]
    assert [point["code"] for point in points] == [2, 3]
    assert relative(points[0]["f_centre_hz"], 0.03e9 * 32 * 9 / 7)
    assert relative(points[1]["f_centre_hz"], 0.025e9 * 30 * 11 / 7)


def test_small_table_lock_and_gain():
    # R_V = 6 kOhm: the cold front is 32 + 75 * (v - 0.6) uA and needs
    # 40 / (9/7) = 31.11 uA, at 0.5881 V. Gain = 0.03 GHz/uA * 9/7 * 75 uA/V.
    point = vcotable.pick(vcotable.load(SMALL), LEGS).prediction["points"][0]
    assert relative(point["lock_v"], 0.6 + (40 * 7 / 9 - 32) / 75)
    assert relative(point["gain_hz_per_v"], 0.03e9 * 9 / 7 * 75)
    assert relative(point["gain_low_hz_per_v"], 0.03e9 * 9 / 7 * 75)


def test_small_table_held_voltages():
    # Calibrated cold at code 2 and moved hot: 48 / (9/7) = 37.33 uA on
    # 30 + 75 * (v - 0.6) uA.
    prediction = vcotable.pick(vcotable.load(SMALL), LEGS).prediction
    held       = prediction["held"]["tt"]
    assert [entry["end"] for entry in held] == ["tt_1.32v_125c", "tt_1.08v_m40c"]
    assert relative(held[0]["held_v"], 0.6 + (48 * 7 / 9 - 30) / 75)
    assert relative(held[1]["held_v"], 0.6 + (40 * 7 / 11 - 32) / 75)
    assert relative(prediction["least_held_margin_v"], 0.9 - held[0]["held_v"])
    json.dumps(prediction)


def test_candidate_choice_both_orders():
    # R_V = 6 kOhm holds 0.698 V at worst, 9 kOhm 0.747 V, and both reach the
    # half gain, so 6 kOhm is picked whichever row comes first.
    for path in (SMALL, SWAPPED):
        picked = vcotable.pick(vcotable.load(path), LEGS)
        assert picked.control_ohm == 6000.0
        assert picked.supply_ohm == 100000.0
        assert picked.prediction["gain_qualified"]


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def test_nearest_code_both_orders():
    assert vcotable.nearest_code([1.1e9, 1.25e9]) == 1
    assert vcotable.nearest_code([1.25e9, 1.1e9]) == 0
    assert vcotable.nearest_code([1.3e9, 1.15e9]) == 1
    assert vcotable.nearest_code([1.15e9, 1.3e9]) == 0


def test_centred_diode_either_side_of_the_log_midpoint():
    # Between 6 and 7 half units the log midpoint is sqrt(42) = 6.481
    span = 5 * 19
    assert vcotable.centred_diode(5, 14, 1.0, span / 6.47 ** 2) == 6
    assert vcotable.centred_diode(5, 14, 1.0, span / 6.49 ** 2) == 7
    assert vcotable.centred_diode(5, 14, span / 6.49 ** 2, 1.0) == 7


def test_choose_held_margin_both_orders():
    wide   = candidate(2e9, 0.20, "wide")
    narrow = candidate(2e9, 0.10, "narrow")
    assert vcotable.choose([wide, narrow]) == (wide, True)
    assert vcotable.choose([narrow, wide]) == (wide, True)


def test_choose_half_gain_limit():
    # Just under the half gain limit a wider held margin does not count
    under = candidate(1.149e9, 0.25, "under")
    over  = candidate(1.151e9, 0.05, "over")
    assert vcotable.choose([under, over]) == (over, True)
    assert vcotable.choose([over, under]) == (over, True)


def test_choose_without_gain_takes_most_gain():
    low  = candidate(0.9e9, 0.25, "low")
    high = candidate(1.0e9, 0.05, "high")
    assert vcotable.choose([low, high]) == (high, False)
    assert vcotable.choose([high, low]) == (high, False)


def test_band_margin_just_inside():
    # Rail scales 1.002 and 3.79 on a diode of 5: margins 1.002 and 1.0026
    table  = linear_table([linear_point(-40, 30.06, 30.0), linear_point(125, 113.7, 30.0)])
    picked = vcotable.pick(table, LEGS)
    assert picked.diode_units == 5
    assert relative(picked.prediction["fast_margin"], 1.002)
    assert relative(picked.prediction["slow_margin"], 19 / 5 / 3.79)
    assert not picked.prediction["margins_met"]


def test_band_margin_just_past():
    # Rail scales 1.002 and 3.82 leave a slow margin of 0.995 on 5 half units
    table = linear_table([linear_point(-40, 30.06, 30.0), linear_point(125, 114.6, 30.0)])
    with pytest.raises(vcotable.TableError, match="band margins"):
        vcotable.pick(table, LEGS)


def test_held_voltage_interpolation():
    point = dataclasses.replace(linear_point(27, 40.0, 30.0),
                                control_v=numpy.array([0.2, 0.5, 0.8]))
    sums  = numpy.array([10.0, 20.0, 50.0]) * 1e-6
    assert relative(vcotable.held_voltage(point, sums, 35e-6), 0.65)
    assert relative(vcotable.held_voltage(point, sums, 15e-6), 0.35)
    assert vcotable.held_voltage(point, sums, 60e-6) == 0.8
    assert vcotable.held_voltage(point, sums, 5e-6) == 0.2


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_target_outside_ring_table():
    with pytest.raises(vcotable.TableError, match="1.2 GHz is outside the ring table"):
        vcotable.pick(vcotable.load(CASES / "vco_table_slow.toml"), LEGS)


def test_missing_table():
    with pytest.raises(vcotable.TableError, match="cannot read"):
        vcotable.load(CASES / "vco_table_absent.toml")


def test_garbled_table():
    with pytest.raises(vcotable.TableError, match="not valid TOML"):
        vcotable.load(CASES / "vco_table_garbled.toml")


def test_missing_field():
    with pytest.raises(vcotable.TableError, match="missing field branch_ua"):
        vcotable.load(CASES / "vco_table_missing_field.toml")


def test_wrong_kit(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(SMALL.read_text().replace('kit         = "ihp-sg13g2"',
                                              'kit         = "nokit"'))
    with pytest.raises(vcotable.TableError, match="nokit"):
        vcotable.load(path)


def test_text_in_array(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(SMALL.read_text().replace("[0.3, 0.6, 1.2, 2.4, 4.8]",
                                              '[0.3, 0.6, "1.2", 2.4, 4.8]'))
    with pytest.raises(vcotable.TableError, match="is not a number"):
        vcotable.load(path)


def test_stale_sizes():
    stale = SimpleNamespace(groups={"legs": {"base_units": 6.0}})
    with pytest.raises(vcotable.TableError, match="base_units"):
        vcotable.pick(vcotable.load(SMALL), stale)
