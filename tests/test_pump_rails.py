# ==============================================================================
# test_pump_rails.py  Rail current, leakage, recovery and offset benches
# ==============================================================================

import json
from pathlib import Path

import pytest

from noatun.ngspice import SimulationError, run_deck

ROOT           = Path(__file__).resolve().parent.parent
CASES          = ROOT / "tests" / "cases"
XSCHEM         = ROOT / "build" / "xschem"
PUMP_DECK      = ROOT / "benches" / "pump.sp"
RECOVERY_DECK  = ROOT / "benches" / "recovery.sp"
OFFSET_DECK    = ROOT / "benches" / "offset.sp"
TYPICAL        = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                  ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]
IDEAL_BIAS     = CASES / "bias_ideal.spice"

# Loop filter of the recovery bench at tt, from build/sizing/pll.json
RESISTANCE     = 8887.39
C1             = 8.352768e-12
C2             = 0.646047e-12


def include(*paths):
    return [*TYPICAL, *[f".include {path}" for path in paths]]


def pump_bench(tmp_path, standin):
    return run_deck(PUMP_DECK, tmp_path / "run", header=include(IDEAL_BIAS, CASES / standin))


def recovery_bench(tmp_path, standin):
    return run_deck(RECOVERY_DECK, tmp_path / "run", header=include(IDEAL_BIAS, CASES / standin))


def percent(part, whole):
    return 100 * part / whole


# ------------------------------------------------------------------------------
# Rail current and leakage against ideal stand-ins
# ------------------------------------------------------------------------------

# The stand-ins leak all the time, so the currents at 0.6 V carry the leak
# of that point as well.
def test_rail_current_least_is_dn_at_the_last_code(tmp_path):
    found = pump_bench(tmp_path, "pump_standin_rails_dn.spice")
    leak_middle = 12e-9 * 0.5 - 3e-9 * 0.5
    up_nominal, dn_nominal = 10e-6 + leak_middle, 10e-6 - leak_middle
    assert found["rail_up_pct_code0"][0] == pytest.approx(percent(4e-6 + 12e-9, up_nominal), rel=1e-3)
    assert found["rail_dn_pct_code0"][0] == pytest.approx(percent(3e-6 + 3e-9, dn_nominal), rel=1e-3)
    code3 = percent(0.28 * 40e-6 + 3e-9, 40e-6 - leak_middle)
    assert found["rail_dn_pct_code3"][0] == pytest.approx(code3, rel=1e-3)
    assert found["rail_current_pct"][0] == pytest.approx(code3, rel=1e-3)


def test_rail_current_least_is_up_at_the_first_code(tmp_path):
    found = pump_bench(tmp_path, "pump_standin_rails_up.spice")
    leak_middle = 0.5e-9 * 0.5 - 5.1e-9 * 0.5
    code0 = percent(0.249 * 10e-6 + 0.5e-9, 10e-6 + leak_middle)
    assert found["rail_up_pct_code0"][0] == pytest.approx(code0, rel=1e-3)
    assert found["rail_up_pct_code1"][0] == pytest.approx(percent(10e-6 + 0.5e-9, 20e-6 + leak_middle),
                                                          rel=1e-3)
    assert found["rail_current_pct"][0] == pytest.approx(code0, rel=1e-3)
    assert found["rail_current_pct"][0] < 25


def test_leakage_at_0_v_over_the_smallest_current(tmp_path):
    found = pump_bench(tmp_path, "pump_standin_rails_dn.spice")
    assert found["leakage_low_na_code2"][0] == pytest.approx(12.0, rel=1e-3)
    assert found["leakage_high_na_code2"][0] == pytest.approx(3.0, rel=1e-3)
    assert found["leakage_middle_na_code2"][0] == pytest.approx(4.5, rel=1e-3)
    assert found["leakage_pct"][0] == pytest.approx(0.1 * 12.0 / 10.0, rel=1e-3)


def test_leakage_at_vdd_just_past_the_row(tmp_path):
    found = pump_bench(tmp_path, "pump_standin_rails_up.spice")
    assert found["leakage_pct"][0] == pytest.approx(0.1 * 5.1 / 10.0, rel=2e-3)
    assert found["leakage_pct"][0] > 0.05


# ------------------------------------------------------------------------------
# Recovery against ideal stand-ins
# ------------------------------------------------------------------------------

def recovery_time(current, step):
    """Time for a constant current to move the filter node by step, in ns.

    The node carries C2 beside R in series with C1. Once the R C1 C2 time
    constant (about 5 ns) has passed, a constant current has moved it by
    I t / (C1 + C2) plus the step I R (C1 / (C1 + C2))^2 across R.
    """
    total = C1 + C2
    jump  = current * RESISTANCE * (C1 / total) ** 2
    return 1e9 * (step - jump) * total / current


def test_recovery_against_hand_value_low_rail_slower(tmp_path):
    found = recovery_bench(tmp_path, "recovery_standin.spice")
    assert found["held_low_v"][0] == pytest.approx(0.0, abs=0.05)
    assert found["held_high_v"][0] == pytest.approx(1.2, abs=0.05)
    assert found["from_low_ns"][0] == pytest.approx(recovery_time(10e-6, 0.3), rel=0.02)
    assert found["from_high_ns"][0] == pytest.approx(recovery_time(20e-6, 1.2 - 0.9), rel=0.02)
    assert found["recovery_ns"][0] == pytest.approx(found["from_low_ns"][0])


def test_recovery_takes_the_slower_rail_in_the_other_order(tmp_path):
    found = recovery_bench(tmp_path, "recovery_standin_swapped.spice")
    assert found["from_high_ns"][0] == pytest.approx(recovery_time(10e-6, 1.2 - 0.9), rel=0.02)
    assert found["recovery_ns"][0] == pytest.approx(found["from_high_ns"][0])
    assert found["from_low_ns"][0] < found["from_high_ns"][0]


def test_recovery_of_a_pump_off_at_the_rails_prints_the_window(tmp_path):
    found = recovery_bench(tmp_path, "recovery_standin_stuck.spice")
    assert found["from_low_ns"][0] == pytest.approx(600.0, abs=0.5)
    assert found["from_high_ns"][0] == pytest.approx(600.0, abs=0.5)
    assert found["recovery_ns"][0] > 500


def test_recovery_filter_matches_the_sizing():
    sizing = json.loads((ROOT / "build" / "sizing" / "pll.json").read_text())["devices"]
    deck = RECOVERY_DECK.read_text()
    resistor = sizing["r"]
    assert f"rppd w={resistor['width_um']:g}u l={resistor['length_um']:g}u" in deck
    for name in ("c1", "c2"):
        side = sizing[name]["side_um"]
        line = f"cap_cmim w={side:g}u l={side:g}u"
        assert deck.count(line) == 2 * sizing[name]["units"], name
    assert sizing["r"]["ohms"] == pytest.approx(RESISTANCE, rel=1e-5)
    assert sizing["c1"]["farads"] == pytest.approx(C1, rel=1e-5)
    assert sizing["c2"]["farads"] == pytest.approx(C2, rel=1e-5)


@pytest.mark.parametrize("deck", [PUMP_DECK, RECOVERY_DECK, OFFSET_DECK])
def test_bench_without_a_netlist_fails(tmp_path, deck):
    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path / "run", header=TYPICAL)


@pytest.mark.parametrize("deck", [PUMP_DECK, RECOVERY_DECK, OFFSET_DECK])
def test_bench_with_a_garbled_netlist_fails(tmp_path, deck):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt charge_pump up dn\nbup vdd out i = (\n.ends\n")
    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path / "run", header=include(IDEAL_BIAS, garbled))


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_bench_against_ideal_pfd_and_pump(tmp_path):
    found = run_deck(OFFSET_DECK, tmp_path / "run",
                     header=include(IDEAL_BIAS, CASES / "offset_standin.spice"))
    assert found["charge_fc"][0] == pytest.approx(24.37e-6 * 100e-12 * 1e15, rel=0.01)
    assert found["offset_ps"][0] == pytest.approx(-100.0, abs=1.0)
    assert found["up_width_ps"][0] - found["dn_width_ps"][0] == pytest.approx(100.0, abs=1.0)
    assert abs(found["settle_fc"][0]) < 0.01


def skewed_deck(tmp_path, skew_ps):
    text = OFFSET_DECK.read_text()
    assert ".param skew=0\n" in text
    deck = tmp_path / "offset.sp"
    deck.write_text(text.replace(".param skew=0\n", f".param skew={skew_ps}p\n"))
    return deck


def schematic_header():
    cells = [XSCHEM / name / f"{name}.spice" for name in ("bias", "charge_pump", "pfd", "dff", "nand2",
                                                                   "loop_filter")]
    return include(*cells)


# The change of charge between a run in phase and one with fb 100 ps late is
# computed from the UP and DN widths that the bench measured and the
# currents of the pump bench at 0.6 V. A factor of 2 or a swapped sense of
# either width or current misses it by far more than the tolerance. The pump
# of this revision misses it: the edges of its sources kick the gate lines,
# so that it delivers about half of its DC current within a short pulse.
@pytest.mark.xfail(strict=True, reason="the pump delivers 1.13 fC for 100 ps at tt, against 2.22 fC "
                                       "from its DC current (doc/design_review.rst, P9)")
def test_offset_change_against_hand_calculation(tmp_path):
    currents = run_deck(PUMP_DECK, tmp_path / "pump", header=schematic_header(),
                        figures=("up_ua", "dn_ua"))
    up, dn = currents["up_ua"][0] * 1e-6, currents["dn_ua"][0] * 1e-6
    level  = run_deck(OFFSET_DECK, tmp_path / "level", header=schematic_header())
    late   = run_deck(skewed_deck(tmp_path, 100), tmp_path / "late", header=schematic_header())

    def hand_fc(found):
        return 1e3 * (up * found["up_width_ps"][0] - dn * found["dn_width_ps"][0])

    hand     = hand_fc(late) - hand_fc(level)
    measured = late["charge_fc"][0] - level["charge_fc"][0]
    assert late["up_width_ps"][0] - late["dn_width_ps"][0] == pytest.approx(100.0, abs=10.0)
    assert measured == pytest.approx(hand, rel=0.15)
    assert late["offset_ps"][0] - level["offset_ps"][0] == pytest.approx(
        -1e3 * measured / 24.37, rel=1e-6)
