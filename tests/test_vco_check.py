# ==============================================================================
# test_vco_check.py  Pump code, gain agreement and loop product of the VCO check
# ==============================================================================

import math
from pathlib import Path

import pytest

from noatun import loop, sizing, vcocheck

ROOT       = Path(__file__).resolve().parent.parent
LOOP_INPUT = ROOT / "design" / "pll.toml"

# Design product of 24.4 uA and 1.5 GHz/V
DESIGN     = 24.4e-6 * 1.5e9


# ------------------------------------------------------------------------------
# Pump code
# ------------------------------------------------------------------------------

def test_pump_code_matches_the_design_gain():
    code, ratio = vcocheck.pump_code(1.5e9, 24.4e-6, DESIGN)
    assert code == 1
    assert ratio == pytest.approx(1.0)


def test_pump_code_follows_the_gain_both_ways():
    # Twice the gain takes code 0 (half the current), half the gain code 3
    assert vcocheck.pump_code(3.0e9, 24.4e-6, DESIGN)[0] == 0
    assert vcocheck.pump_code(0.75e9, 24.4e-6, DESIGN)[0] == 3


def test_pump_code_ratio_by_hand():
    # 2.2 GHz/V at 12.2 uA a unit: code 0 gives 2.2 * 12.2 / 36.6 = 0.733,
    # code 1 gives 1.467; |log| picks code 0 (0.310 against 0.383)
    code, ratio = vcocheck.pump_code(2.2e9, 24.4e-6, DESIGN)
    assert code == 0
    assert ratio == pytest.approx(2.2 * 12.2 / 36.6, rel=1e-9)


def test_pump_code_takes_the_lower_code_on_a_tie():
    # Code 0 and code 1 give ratios 1/sqrt(2) and sqrt(2)
    gain = DESIGN / (12.2e-6 * math.sqrt(2))
    assert vcocheck.pump_code(gain, 24.4e-6, DESIGN)[0] == 0


@pytest.mark.parametrize("gain, current, product", [(0.0, 24.4e-6, DESIGN),
                                                    (1.5e9, -1e-6, DESIGN),
                                                    (1.5e9, 24.4e-6, 0.0)])
def test_pump_code_refuses_a_value_that_is_not_positive(gain, current, product):
    with pytest.raises(vcocheck.VcoCheckError, match="must be positive"):
        vcocheck.pump_code(gain, current, product)


# ------------------------------------------------------------------------------
# Gain agreement and the gain from two frequencies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("measured, agrees", [(1.199e9, True), (1.201e9, False),
                                              (0.801e9, True), (0.799e9, False)])
def test_gain_agreement_limit_both_ways(measured, agrees):
    assert vcocheck.gain_agrees(measured, 1.0e9) is agrees


def test_gain_agreement_refuses_a_prediction_that_is_not_positive():
    with pytest.raises(vcocheck.VcoCheckError, match="not positive"):
        vcocheck.gain_agrees(1e9, 0.0)


def test_hand_gain_by_hand():
    figures = {"low_ghz": 0.60, "high_ghz": 1.80}
    assert vcocheck.hand_gain(figures) == pytest.approx(2.0e9, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1.80, 0.60), (0.0, 1.2)])
def test_hand_gain_refuses_frequencies_that_give_no_gain(low, high):
    with pytest.raises(vcocheck.VcoCheckError, match="give no gain"):
        vcocheck.hand_gain({"low_ghz": low, "high_ghz": high})


@pytest.mark.parametrize("factor", [2.0, 0.5, 2 * math.pi, 1 / (2 * math.pi)])
def test_hand_gain_catches_a_factor(factor):
    assert not vcocheck.hand_agrees(factor * 1.8e9, 1.8e9)


@pytest.mark.parametrize("factor, agrees", [(1.49, True), (1.51, False),
                                            (1 / 1.49, True), (1 / 1.51, False)])
def test_hand_agreement_limit_both_ways(factor, agrees):
    assert vcocheck.hand_agrees(factor * 1.8e9, 1.8e9) is agrees


# ------------------------------------------------------------------------------
# Held products
# ------------------------------------------------------------------------------

def held_figures(gains):
    figures = {}
    for end in vcocheck.ENDS:
        for target in vcocheck.ENDS:
            figures[f"gain_{end}_{target}_ghz_per_v"] = gains[(end, target)]
    return figures


def test_held_products_keep_the_code_of_the_calibrating_end():
    gains = {(end, target): 1.5 for end in vcocheck.ENDS for target in vcocheck.ENDS}
    gains[("lc", "hh")] = 3.0
    products = vcocheck.held_products("tt", held_figures(gains), 24.4e-6, DESIGN)
    assert len(products) == 16
    moved = next(row for row in products if row.end == "lc" and row.target == "hh")
    assert moved.code == 1
    assert moved.ratio == pytest.approx(2.0)
    assert all(row.ratio == pytest.approx(1.0) for row in products if row is not moved)


def test_held_products_pick_by_the_calibrating_gain_in_both_orders():
    low  = {(end, target): 1.5 for end in vcocheck.ENDS for target in vcocheck.ENDS}
    high = dict(low)
    low[("lc", "lc")]  = 3.0
    high[("hh", "hh")] = 3.0
    first  = vcocheck.held_products("tt", held_figures(low), 24.4e-6, DESIGN)
    second = vcocheck.held_products("tt", held_figures(high), 24.4e-6, DESIGN)
    assert {row.code for row in first if row.end == "lc"} == {0}
    assert {row.code for row in first if row.end == "hh"} == {1}
    assert {row.code for row in second if row.end == "hh"} == {0}
    assert {row.code for row in second if row.end == "lc"} == {1}


# ------------------------------------------------------------------------------
# Corner check of the held spread
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized():
    spec = sizing.load(LOOP_INPUT)
    ideal, devices, rows = sizing.size(spec)
    return spec, ideal, devices, rows


def test_spread_rows_repeat_the_sizing_tool_at_the_design_product(sized):
    spec, ideal, devices, rows = sized
    checked = vcocheck.spread_rows(spec, ideal, devices, (1.0,))
    for row in checked:
        sized_row = next(item for item in rows if item["corner"] == row["corner"]
                         and item["gain"] == 1.0)
        assert row["crossover_hz"] == pytest.approx(sized_row["crossover_hz"], rel=1e-9)
        assert row["sampled_margin_deg"] == pytest.approx(sized_row["sampled_margin_deg"], rel=1e-9)
        assert row["lock_time_s"] == pytest.approx(sized_row["lock_time_s"], rel=1e-9)


def test_spread_rows_sampled_margin_by_hand(sized):
    spec, ideal, devices, _ = sized
    row = vcocheck.spread_rows(spec, ideal, devices, (2.0,))[0]
    parts = sizing.load_table(spec.table)
    model = loop.scaled(ideal, filter=sizing.filter_at(devices, parts, spec.corners[0]), gain=2.0)
    crossover = loop.crossover_hz(model)
    assert row["sampled_margin_deg"] == pytest.approx(
        loop.margin_deg(model, crossover) - 180 * crossover / spec.reference, rel=1e-9)


def test_spread_rows_fail_a_product_far_past_the_spread(sized):
    spec, ideal, devices, _ = sized
    rows = vcocheck.spread_rows(spec, ideal, devices, (8.0,))
    assert not any(row["holds"] for row in rows)
    assert all(row["sampled_margin_deg"] < vcocheck.SAMPLED_MARGIN for row in rows)


# ------------------------------------------------------------------------------
# Prediction lookup, headers and reports
# ------------------------------------------------------------------------------

def test_predicted_point_is_found_by_process_and_end():
    prediction = {"points": [{"point": "ss_1.08v_125c", "code": 3},
                             {"point": "ss_1.32v_m40c", "code": 5}]}
    assert vcocheck.predicted_point(prediction, "ss", "hc")["code"] == 5
    assert vcocheck.predicted_point(prediction, "ss", "lh")["code"] == 3


def test_predicted_point_missing_fails():
    with pytest.raises(vcocheck.VcoCheckError, match="no point tt_1.08v_m40c"):
        vcocheck.predicted_point({"points": []}, "tt", "lc")


def test_sample_header_takes_the_mismatch_sections(sized):
    spec = sized[0]
    header = vcocheck.sample_header(spec.corners[0], [])
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in header
    assert ".lib cornerRES.lib res_typ_mismatch" in header


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vcocheck.VcoCheckError, match="no netlist"):
        vcocheck.netlists(tmp_path)


def test_failures_and_misses_name_each_case():
    data = {"gains": [dict(process="ss", end="lh", measured_hz_per_v=1.3e9,
                           predicted_hz_per_v=1.0e9, agrees=False)],
            "loops": [dict(corner="tt", agrees=True, hand_agrees=False, gain_hz_per_v=2e9,
                           hand_gain_hz_per_v=1e9, in_spread=False, ratio=1.7)],
            "spread": [dict(corner="ff_hot", ratio=2.5, holds=False, lock_time_s=1e-6,
                            sampled_margin_deg=30.0)],
            "gain_spread": [0.6, 1.6],
            "benches": {"ss_cold": {"lock_found": 0}, "tt": {"lock_found": 1}}}
    failed = vcocheck.failures(data)
    assert any("gain at ss lh" in line for line in failed)
    assert any("0.3 V and 0.9 V" in line for line in failed)
    missed = vcocheck.misses(data)
    assert any("loop product at tt is x1.700" in line for line in missed)
    assert any("held product x2.500 at ff_hot" in line for line in missed)
    assert any("at ss_cold does not reach 1.2 GHz" in line for line in missed)
    assert not any("at tt does not reach" in line for line in missed)
