# ==============================================================================
# test_benches.py  NAND2 and PFD decks on the project runner
# ==============================================================================

import os
import re
import tomllib
from pathlib import Path

import pytest

from noatun.ngspice import SimulationError, run_deck

ROOT               = Path(__file__).resolve().parent.parent
CASES              = ROOT / "tests" / "cases"
NAND2_DECK         = ROOT / "benches" / "nand2.sp"
PFD_DECK           = ROOT / "benches" / "pfd.sp"
NAND2_NETLIST      = ROOT / "build" / "xschem" / "nand2" / "nand2.spice"
PFD_NETLIST        = ROOT / "build" / "xschem" / "pfd" / "pfd.spice"
MODEL_PARAMS       = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")

EPSILON_0          = 8.854e-12
HAND_TOLERANCE     = 0.30
ADDED_CAP_FF       = 0.5
ADDED_TOLERANCE    = 0.10
ORDER_TOLERANCE    = 0.1
APPLIED_PS         = 0.5
TRANSFER_TOLERANCE = 0.5
PHASE_ERRORS       = {"m20": -20, "m10": -10, "m5": -5, "p5": 5, "p10": 10, "p20": 20}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config():
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return config, limits


def spec_row(name):
    config, limits = load_config()
    rows = config.get("spec", []) + limits.get("spec", [])
    return next(row for row in rows if row["name"] == name)


def typical_header(netlist):
    """Models, supply and temperature of the tt corner, then the cells."""
    _, limits = load_config()
    corner = next(row for row in limits["corner"] if row["name"] == "tt")
    return [f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            *[f".include {path}" for path in netlist]]


def core_netlist(netlist, cell, folder):
    """The cell renamed to CELL_core, for the wrappers in tests/cases."""
    folder.mkdir(parents=True, exist_ok=True)
    text = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_core",
                  Path(netlist).read_text(), count=1, flags=re.MULTILINE | re.IGNORECASE)
    path = folder / f"{cell}_core.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Hand value of the NAND2 input capacitance
# ------------------------------------------------------------------------------

def model_value(text, model, name):
    block = text.split(f".model {model} ", 1)[1].split(".model", 1)[0]
    match = re.search(rf"\b{name}\s*=\s*'?\s*([-+0-9.eE]+)", block)
    return float(match.group(1))


def si_value(token):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)


def hand_capacitance_ff(netlist, pin):
    """Cox*W*(L - 2*lov) of the channel plus Cox_ov*2*W*lov of the overlaps.

    Summed over every gate on the pin, with toxo, toxovo and lov of the tt
    models (pre_layout = 1). Bias dependence, fringe and Miller charge are
    left out, hence the 30 % tolerance.
    """
    models = (Path(os.environ["PDK_ROOT"]) / MODEL_PARAMS).read_text()
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("XM") or fields[2] != pin:
            continue
        kind = "nmos" if fields[5] == "sg13_lv_nmos" else "pmos"
        model = f"sg13g2_lv_{kind}_psp"
        params = dict(field.split("=") for field in fields[6:] if "=" in field)
        width, length = si_value(params["w"]), si_value(params["l"])
        oxide_cap = 3.9 * EPSILON_0 / model_value(models, model, "toxo")
        overlap_cap = 3.9 * EPSILON_0 / model_value(models, model, "toxovo")
        overlap = model_value(models, model, "lov")
        total += oxide_cap * width * (length - 2 * overlap)
        total += overlap_cap * 2 * width * overlap
    return total * 1e15


# ------------------------------------------------------------------------------
# NAND2
# ------------------------------------------------------------------------------

NAND2_FIGURES = ["cin_a_ff", "cin_b_ff", "cin_mismatch_pct"]


def run_nand2(folder, netlist):
    figures = run_deck(NAND2_DECK, folder, header=typical_header(netlist),
                       figures=NAND2_FIGURES)
    return {name: figures[name][0] for name in NAND2_FIGURES}


@pytest.fixture(scope="module")
def nand2_schematic(tmp_path_factory):
    return run_nand2(tmp_path_factory.mktemp("nand2_schematic"), [NAND2_NETLIST])


@pytest.fixture(scope="module")
def nand2_loaded(tmp_path_factory):
    core = core_netlist(NAND2_NETLIST, "nand2", tmp_path_factory.mktemp("nand2_core"))
    return {pin: run_nand2(tmp_path_factory.mktemp(f"nand2_load_{pin}"),
                           [core, CASES / f"nand2_load_{pin}.spice"])
            for pin in ("a", "b")}


# The mismatch figure is recomputed from the two capacitances that the deck
# printed. A mean taken as the sum, or a difference taken over one input,
# misses by far more than the tolerance on the loaded copies.
def mismatch_pct(figures):
    a, b = figures["cin_a_ff"], figures["cin_b_ff"]
    return 100 * abs(a - b) / (0.5 * (a + b))


def test_nand2_mismatch_figure_from_its_inputs(nand2_schematic, nand2_loaded):
    for figures in (nand2_schematic, nand2_loaded["a"], nand2_loaded["b"]):
        assert figures["cin_mismatch_pct"] == pytest.approx(mismatch_pct(figures), rel=1e-3, abs=1e-4)


@pytest.mark.parametrize("pin", ["a", "b"])
def test_nand2_against_hand_value(nand2_schematic, pin):
    hand = hand_capacitance_ff(NAND2_NETLIST, pin)
    assert nand2_schematic[f"cin_{pin}_ff"] == pytest.approx(hand, rel=HAND_TOLERANCE)


@pytest.mark.parametrize("pin", ["a", "b"])
def test_nand2_loaded_input_fails_row(nand2_loaded, pin):
    assert nand2_loaded[pin]["cin_mismatch_pct"] > spec_row("nand2_input_match")["max"]


def test_nand2_loaded_order_symmetric(nand2_loaded):
    assert nand2_loaded["a"]["cin_mismatch_pct"] == pytest.approx(
        nand2_loaded["b"]["cin_mismatch_pct"], abs=ORDER_TOLERANCE)


@pytest.mark.parametrize("pin", ["a", "b"])
def test_nand2_loaded_moves_by_added_cap(nand2_schematic, nand2_loaded, pin):
    other = "b" if pin == "a" else "a"
    loaded = nand2_loaded[pin]
    moved = loaded[f"cin_{pin}_ff"] - nand2_schematic[f"cin_{pin}_ff"]
    unmoved = loaded[f"cin_{other}_ff"] - nand2_schematic[f"cin_{other}_ff"]
    assert moved == pytest.approx(ADDED_CAP_FF, rel=ADDED_TOLERANCE)
    assert abs(unmoved) < ADDED_TOLERANCE * ADDED_CAP_FF


# ------------------------------------------------------------------------------
# Runner failures
# ------------------------------------------------------------------------------

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(SimulationError, match="include"):
        run_deck(NAND2_DECK, tmp_path / "run",
                 header=typical_header([tmp_path / "missing.spice"]),
                 figures=NAND2_FIGURES)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="no deck"):
        run_deck(tmp_path / "missing.sp", tmp_path / "run")


def test_unprinted_figure_raises(tmp_path):
    with pytest.raises(SimulationError, match="not printed"):
        run_deck(CASES / "silent.sp", tmp_path / "run",
                 header=typical_header([NAND2_NETLIST]), figures=["cin_a_ff"])


def test_unparsed_figure_raises(tmp_path):
    with pytest.raises(SimulationError, match="unparsed"):
        run_deck(CASES / "unparsed.sp", tmp_path / "run",
                 header=typical_header([NAND2_NETLIST]), figures=["cin_a_ff"])


# ------------------------------------------------------------------------------
# PFD
# ------------------------------------------------------------------------------

PFD_FIGURES = (["up_width_ps", "dn_width_ps", "inphase_diff_ps", "transfer_error_pct"]
               + [f"diff_{key}_ps" for key in PHASE_ERRORS]
               + [f"applied_{key}_ps" for key in PHASE_ERRORS])


@pytest.fixture(scope="module")
def pfd_schematic(tmp_path_factory):
    return run_deck(PFD_DECK, tmp_path_factory.mktemp("pfd_schematic"),
                    header=typical_header([PFD_NETLIST]), figures=PFD_FIGURES)


@pytest.fixture(scope="module")
def pfd_swapped(tmp_path_factory):
    core = core_netlist(PFD_NETLIST, "pfd", tmp_path_factory.mktemp("pfd_core"))
    return run_deck(PFD_DECK, tmp_path_factory.mktemp("pfd_swapped"),
                    header=typical_header([core, CASES / "pfd_swapped.spice"]),
                    figures=PFD_FIGURES)


@pytest.mark.parametrize("key", PHASE_ERRORS)
def test_pfd_applied_phase(pfd_schematic, key):
    assert pfd_schematic[f"applied_{key}_ps"][0] == pytest.approx(PHASE_ERRORS[key], abs=APPLIED_PS)


# The measured UP minus DN width follows the applied phase with its sign.
# The tolerance is the measurement's own: a width taken at the wrong edge,
# a swapped sense or a factor of 2 moves it by 100 % or more.
@pytest.mark.parametrize("key", PHASE_ERRORS)
def test_pfd_transfer(pfd_schematic, key):
    diff = pfd_schematic[f"diff_{key}_ps"][0]
    applied = pfd_schematic[f"applied_{key}_ps"][0]
    assert diff * applied > 0
    assert diff == pytest.approx(applied, rel=TRANSFER_TOLERANCE)


# Each transfer error is recomputed from the difference and the applied
# phase that the deck printed, in the order of PHASE_ERRORS.
def test_pfd_transfer_error_figure(pfd_schematic, pfd_swapped):
    for figures in (pfd_schematic, pfd_swapped):
        values = figures["transfer_error_pct"]
        assert len(values) == len(PHASE_ERRORS)
        for value, key in zip(values, PHASE_ERRORS):
            diff, applied = figures[f"diff_{key}_ps"][0], figures[f"applied_{key}_ps"][0]
            assert value == pytest.approx(100 * abs(diff - applied) / abs(applied), rel=1e-3, abs=1e-3)


def test_pfd_inphase(pfd_schematic, pfd_swapped):
    for figures in (pfd_schematic, pfd_swapped):
        assert figures["up_width_ps"][0] > 0
        assert figures["dn_width_ps"][0] > 0
        assert figures["inphase_diff_ps"][0] == pytest.approx(
            figures["up_width_ps"][0] - figures["dn_width_ps"][0], abs=1e-3)


def test_pfd_swapped_ports_fail_sign(pfd_swapped):
    values = pfd_swapped["transfer_error_pct"]
    assert len(values) == len(PHASE_ERRORS)
    assert min(values) > 100
