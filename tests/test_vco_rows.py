# ==============================================================================
# test_vco_rows.py  VCO bench figures just inside and past each row's limit
# ==============================================================================
# The stand-in of tests/cases/vco_standin.spice follows a straight law, and the
# law of each case below lands 0.4 % to 3 % on either side of a limit of
# signoff/pll.toml. The tests show that the benches print such a VCO on the
# side where it lies; signoff itself judges the rows.

from pathlib import Path

import pytest

from noatun import vcomeasure
from noatun.ngspice import run_deck

ROOT       = Path(__file__).resolve().parent.parent
CASES      = ROOT / "tests" / "cases"
VCO_DECK   = ROOT / "benches" / "vco.sp"
HELD_DECK  = ROOT / "benches" / "vco_held.sp"
STANDIN    = CASES / "vco_standin.spice"
IDEAL_BIAS = CASES / "vco_bias_standin.spice"
MODELS     = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
              ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]

# Limits of the rows in signoff/pll.toml
RANGE_LOW_GHZ  = 1.0
RANGE_HIGH_GHZ = 1.4
GAIN_GHZ_PER_V = 1.15
TOP_GHZ        = 2.0
HELD_LOW_V     = 0.3
HELD_HIGH_V    = 0.9


def figures(deck, folder, **params):
    """Figures of one bench on the stand-in with the given law."""
    line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    run_deck(deck, folder, header=[*MODELS, f".include {IDEAL_BIAS}", f".include {STANDIN}",
                                   line])
    read = vcomeasure.bench_figures if deck == VCO_DECK else vcomeasure.held_figures
    return read(folder)


# ------------------------------------------------------------------------------
# Range rows: f(0.3 V) = 1.2 - 0.3 K and f(0.9 V) = 1.2 + 0.3 K in GHz
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, inside", [(0.68e9, True), (0.65e9, False)])
def test_range_rows_both_sides(tmp_path, gain, inside):
    found = figures(VCO_DECK, tmp_path / "run", centre_hz=1.2e9, gain_hz_per_v=gain,
                    supply_per_v=0, temp_per_c=0)
    assert bool(found["low_ghz"] <= RANGE_LOW_GHZ) is inside
    assert bool(found["high_ghz"] >= RANGE_HIGH_GHZ) is inside


# ------------------------------------------------------------------------------
# Gain rows: the law's gain on both halves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, inside", [(1.17e9, True), (1.13e9, False)])
def test_gain_rows_both_sides(tmp_path, gain, inside):
    found = figures(VCO_DECK, tmp_path / "run", centre_hz=1.2e9, gain_hz_per_v=gain,
                    supply_per_v=0, temp_per_c=0)
    assert bool(found["gain_low_ghz_per_v"] >= GAIN_GHZ_PER_V) is inside
    assert bool(found["gain_high_ghz_per_v"] >= GAIN_GHZ_PER_V) is inside


# ------------------------------------------------------------------------------
# Top row: f(1.2 V) = 1.2 + 0.6 K in GHz
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, inside", [(1.30e9, True), (1.37e9, False)])
def test_top_row_both_sides(tmp_path, gain, inside):
    found = figures(VCO_DECK, tmp_path / "run", centre_hz=1.2e9, gain_hz_per_v=gain,
                    supply_per_v=0, temp_per_c=0)
    assert bool(found["vdd_ghz"] <= TOP_GHZ) is inside


# ------------------------------------------------------------------------------
# Held rows and ceiling, with the codes of the law picked at each end
# ------------------------------------------------------------------------------
# With 1 GHz/V and 1.7e-3 or 1.9e-3 per C, the least held voltage is 0.309 V or
# 0.292 V; with 0.8 GHz/V and -1.0e-3 per C the greatest is 0.913 V, and with
# 1 GHz/V and -1.3e-3 per C it is 0.895 V.

@pytest.mark.parametrize("gain, per_c, inside", [(1.0e9, 1.7e-3, True), (1.0e9, 1.9e-3, False)])
def test_held_low_row_both_sides(tmp_path, gain, per_c, inside):
    found = figures(HELD_DECK, tmp_path / "run", centre_hz=1.2e9, gain_hz_per_v=gain,
                    supply_per_v=0, temp_per_c=per_c)
    assert bool(found["held_least_v"] >= HELD_LOW_V) is inside


@pytest.mark.parametrize("gain, per_c, inside", [(1.0e9, -1.3e-3, True), (0.8e9, -1.0e-3, False)])
def test_held_high_row_both_sides(tmp_path, gain, per_c, inside):
    found = figures(HELD_DECK, tmp_path / "run", centre_hz=1.2e9, gain_hz_per_v=gain,
                    supply_per_v=0, temp_per_c=per_c)
    assert bool(found["held_greatest_v"] <= HELD_HIGH_V) is inside


# Every end picks code 4, so the ceiling is 1.2 + 0.72 K in GHz at 1.32 V
@pytest.mark.parametrize("gain, inside", [(1.08e9, True), (1.15e9, False)])
def test_ceiling_row_both_sides(tmp_path, gain, inside):
    found = figures(HELD_DECK, tmp_path / "run", centre_hz=1.2e9, gain_hz_per_v=gain,
                    supply_per_v=0, temp_per_c=0)
    assert bool(found["ceiling_ghz"] <= TOP_GHZ) is inside
