# ==============================================================================
# test_bias.py  Bias sizing input, sizes and the start-up bench
# ==============================================================================

import json
import shutil
import tomllib
from pathlib import Path

import pytest

from noatun import bias, biascheck, cli, passives, pump
from noatun.ngspice import SimulationError, run_deck

ROOT        = Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases"
DESIGN      = ROOT / "design"
BIAS_DECK   = ROOT / "benches" / "bias.sp"
NETLIST     = ROOT / "xschem" / "bias" / "bias.spice"
STANDIN     = CASES / "bias_standin.spice"
NO_STARTUP  = CASES / "bias_no_startup.spice"

# Window of the fast ramp after the supply settles, printed when nothing starts
WINDOW_NS   = 2000.0


def corner_header(process, resistor, temp, vdd):
    return [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{resistor}",
            f".temp {temp}", f".param vdd={vdd}"]


TYPICAL     = corner_header("tt", "typ", 27, 1.2)
FAST_HOT    = corner_header("ff", "bcs", 125, 1.32)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """The bias input with the pump and loop inputs and the passives table."""
    folder = tmp_path / "design"
    folder.mkdir()
    for name in ("bias.toml", "pump.toml", "pll.toml", "passives.toml"):
        shutil.copy(DESIGN / name, folder / name)
    monkeypatch.chdir(tmp_path)
    return folder


def edit(folder, old, new, name="bias.toml"):
    path = folder / name
    text = path.read_text()
    assert old in text, f"case does not apply: {old!r}"
    path.write_text(text.replace(old, new, 1))


def bench(tmp_path, include, extra=(), header=TYPICAL, name="run"):
    figures = run_deck(BIAS_DECK, tmp_path / name,
                       header=[*header, f".include {include}", *extra])
    return {key: float(values[-1]) for key, values in figures.items()}


def sizes_of(netlist):
    """Width in um of every device of the bias netlist, by name."""
    widths = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            widths[line.split()[0][1:]] = float(fields["w"].rstrip("u"))
    return widths


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

def test_sizes_follow_unit_current_by_hand(inputs):
    sizes, figures = bias.size(bias.load(inputs / "bias.toml"))
    _, pump_figures = pump.size(pump.load(inputs / "pump.toml"))
    unit   = pump_figures["reference_current_a"] / 4
    groups = tomllib.loads((inputs / "bias.toml").read_text())
    assert figures["unit_current_a"] == pytest.approx(unit, rel=1e-12)

    finger = unit * 1e6 / groups["core"]["nmos_ua_per_um"]
    device = sizes["bias"]
    assert device["MNRA"]["w"] == pytest.approx(finger / 2, abs=0.011)
    assert device["MN1"]["w"] == pytest.approx(2 * device["MNRA"]["w"] * 2, abs=1e-9)
    assert device["MNOA"]["w"] + device["MNOB"]["w"] == pytest.approx(2 * device["MN1"]["w"])
    assert device["MPD"]["w"] == pytest.approx(unit * 1e6 / groups["core"]["pmos_ua_per_um"],
                                               abs=0.021)
    assert figures["vco_units"] == 6


def test_resistor_follows_gate_voltage_by_hand(inputs):
    _, figures = bias.size(bias.load(inputs / "bias.toml"))
    target = 0.466 / figures["unit_current_a"]
    assert figures["core_resistor_ohm"] == pytest.approx(target, rel=0.002)
    assert figures["predicted_pump_a"] == pytest.approx(4 * 0.466 / figures["core_resistor_ohm"],
                                                        rel=1e-12)


def test_vco_current_rounds_to_even_units(inputs):
    edit(inputs, "current_ua               = 18.3", "current_ua               = 27.0")
    _, figures = bias.size(bias.load(inputs / "bias.toml"))
    assert figures["vco_units"] == 8


@pytest.mark.parametrize("old, new, message", [
    ("supply_coefficient_per_v = 0.0", "supply_coefficient_per_v = -0.3", "only 0 is built"),
    ("cap_fingers       = 4", "cap_fingers       = 2.5", "whole number"),
    ("gate_voltage_v    = 0.466", "gate_voltage_v    = -0.466", "must be positive"),
    ("gate_voltage_v    = 0.466", "gate_voltage_v    = \"high\"", "not a number"),
    ("current_ua               = 18.3", "current_ua               = 3.0", "under two units"),
    ("kit  = \"ihp-sg13g2\"", "kit  = \"nokit\"", "not installed"),
    ("pump = \"pump.toml\"", "pump = \"absent.toml\"", "cannot read"),
    ("[startup]", "[startup]\nextra = 1.0", "unknown field extra"),
    ("keeper_w_um    = 0.15", "keeper_w_um    = 0.14", "under 0.15"),
])
def test_bad_input_fails(inputs, old, new, message):
    edit(inputs, old, new)
    with pytest.raises(bias.BiasError, match=message):
        bias.size(bias.load(inputs / "bias.toml"))


def test_garbled_input_fails(inputs):
    (inputs / "bias.toml").write_text("kit = \n[core")
    with pytest.raises(bias.BiasError, match="not valid TOML"):
        bias.load(inputs / "bias.toml")


def test_views_write_the_bias_cell(inputs, tmp_path):
    assert cli.main(["views", str(inputs / "bias.toml"), "--build", str(tmp_path / "build")]) == 0
    netlist = (tmp_path / "build" / "xschem" / "bias" / "bias.spice").read_text()
    assert ".subckt bias reset iref ivco preset vdd vss" in netlist
    assert netlist.count(" rppd ") == 16


# ------------------------------------------------------------------------------
# Bench on the stand-in
# ------------------------------------------------------------------------------

def test_startup_after_the_fast_ramp(tmp_path):
    figures = bench(tmp_path, STANDIN)
    # 90 % of the tanh step at 0.961 V of a 100 ns RC, from vdd passing 1.0 V
    assert figures["startup_ns_ramp1"] == pytest.approx(324.4, abs=1.5)
    assert figures["startup_ns_ramp2"] < 5.1
    assert figures["startup_ns"] == figures["startup_ns_ramp1"]


def test_startup_after_the_slow_ramp(tmp_path):
    figures = bench(tmp_path, STANDIN, [".param delay_fast_ns=0 delay_slow_ns=2000"])
    # vdd passes 1.0 V at 8.343 us, then 3.244 RC of 666.7 ns, against 10.01 us
    assert figures["startup_ns_ramp2"] == pytest.approx(496.0, abs=5.1)
    assert figures["startup_ns_ramp1"] < 1.0
    assert figures["startup_ns"] == figures["startup_ns_ramp2"]


def test_restart_after_the_dip(tmp_path):
    figures = bench(tmp_path, STANDIN)
    # vdd passes 1.0 V again 2 us before the end of the return
    assert figures["dip_least_ua"] < 0.01
    assert figures["restart_ns"] < 1.0
    assert figures["pump_end_ua_ramp3"] == pytest.approx(12.0, rel=1e-3)


# A reference that runs through the dip has not restarted, so the bench
# prints the whole window. With holds=1 the stand-in's least current in the
# dip is 0.9 start_ua (the supply at 0.2 V).
@pytest.mark.parametrize("start_ua, stopped", [(12, False), (1.12, False), (1.11, True)])
def test_restart_counts_only_after_a_stop(tmp_path, start_ua, stopped):
    figures = bench(tmp_path, STANDIN, [f".param holds=1 start_ua={start_ua}"])
    assert figures["dip_least_ua"] == pytest.approx(0.9 * start_ua, rel=1e-3)
    if stopped:
        assert figures["restart_ns"] < 1.0
    else:
        assert figures["restart_ns"] == pytest.approx(WINDOW_NS)


def test_no_restart_after_the_dip(tmp_path):
    figures = bench(tmp_path, STANDIN, [".param restarts=0"])
    assert figures["restart_ns"] == pytest.approx(WINDOW_NS)
    assert figures["startup_ns"] == pytest.approx(324.4, abs=1.5)


def test_reference_just_under_running_current_is_no_start(tmp_path):
    figures = bench(tmp_path, STANDIN, [".param start_ua=0.95"])
    assert figures["startup_ns"] == pytest.approx(WINDOW_NS)
    assert figures["pump_supply_pct"] == pytest.approx(100.0)


def test_reference_just_over_running_current_starts(tmp_path):
    figures = bench(tmp_path, STANDIN, [".param start_ua=1.05"])
    assert figures["startup_ns"] == pytest.approx(324.4, abs=1.5)


def test_supply_and_temperature_figures_by_hand(tmp_path):
    figures = bench(tmp_path, STANDIN)
    assert figures["pump_ua_1v08"] == pytest.approx(12 * 0.988, rel=2e-4)
    assert figures["pump_ua_1v32"] == pytest.approx(12 * 1.012, rel=2e-4)
    assert figures["pump_supply_pct"] == pytest.approx(100 * 0.024 / 0.988, rel=1e-3)
    assert figures["vco_supply_pct"] == pytest.approx(100 * -0.048 / 1.024, rel=1e-3)
    assert figures["vco_temp_pct"] == pytest.approx(100 * 0.165 / 0.933, rel=1e-3)
    assert figures["preset_ratio"] == pytest.approx(0.5, abs=1e-4)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench(tmp_path, tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STANDIN.read_text().replace(".ends", ""))
    with pytest.raises(SimulationError):
        bench(tmp_path, garbled)


# ------------------------------------------------------------------------------
# Bench on the bias schematic
# ------------------------------------------------------------------------------

def hand_current(netlist, gate_voltage, table):
    """Pump reference from the device widths and the drawn resistor."""
    width = sizes_of(netlist)
    ohms  = 0.0
    for line in netlist.read_text().splitlines():
        if line.startswith("XRX"):
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            ohms += table.resistance(float(fields["w"].rstrip("u")),
                                     float(fields["l"].rstrip("u")), "typ", 27)
    pull_up   = width["MPYA"] + width["MPYB"]
    diode     = width["MPD"]
    returned  = width["MPQA"] + width["MPQB"]
    sink      = width["MNY"] / (width["MNRA"] + width["MNRB"])
    reference = (pull_up - diode * sink) / returned
    mirror    = (width["MNOA"] + width["MNOB"]) / width["MN1"]
    return mirror * reference * gate_voltage / ohms


def test_reference_current_agrees_with_hand_calculation(tmp_path):
    table   = passives.load(DESIGN / "passives.toml")
    gate    = tomllib.loads((DESIGN / "bias.toml").read_text())["core"]["gate_voltage_v"]
    figures = bench(tmp_path, NETLIST)
    hand    = hand_current(NETLIST, gate, table) * 1e6
    assert figures["pump_end_ua_ramp1"] == pytest.approx(hand, rel=0.1)


def test_no_startup_copy_reports_no_start(tmp_path):
    figures = bench(tmp_path, NO_STARTUP)
    assert figures["startup_ns"] == pytest.approx(WINDOW_NS)
    assert figures["pump_end_ua_ramp1"] < 1.0


# Leakage at ff_hot starts the reference without its injectors within the
# window, so the bench cannot tell the copy from the cell at that corner.
@pytest.mark.xfail(reason="listed miss: leakage starts the copy at ff_hot", strict=False)
def test_no_startup_copy_reports_no_start_at_fast_hot(tmp_path):
    figures = bench(tmp_path, NO_STARTUP, header=FAST_HOT)
    assert figures["startup_ns"] == pytest.approx(WINDOW_NS)


# ------------------------------------------------------------------------------
# Bias check
# ------------------------------------------------------------------------------

def margin(corner, value):
    return biascheck.Margin(corner=corner, supply=1.08, crossover=5e6, margin=value)


def typical(current_ua):
    return {"tt": {"pump_end_ua_ramp1": current_ua}}


def test_broken_netlist_moves_the_diode_mirror_gates():
    text = biascheck.broken_netlist(NETLIST.read_text())
    assert ".subckt bias_broken reset iref ivco preset vdd vss y ya" in text
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines()
             if line.startswith(("XMNRA", "XMNRB", "XMNY "))}
    assert gates == {"XMNRA": "ya", "XMNRB": "ya", "XMNY": "y"}


def test_broken_netlist_without_break_points_fails():
    text = NETLIST.read_text().replace("XMNRB", "XMNRZ")
    with pytest.raises(biascheck.BiasCheckError, match="XMNRB"):
        biascheck.broken_netlist(text)


def test_broken_netlist_with_a_moved_gate_fails():
    text = NETLIST.read_text().replace("XMNRA r y vss", "XMNRA r x vss")
    with pytest.raises(biascheck.BiasCheckError, match="gate x"):
        biascheck.broken_netlist(text)


def test_margin_just_under_the_limit_fails():
    missed = biascheck.failures(1e-5, [margin("tt", 44.9), margin("ss_hot", 45.0)], typical(10.0))
    assert len(missed) == 1 and "44.9 deg at tt" in missed[0]


@pytest.mark.parametrize("order", [(50.0, 70.0), (70.0, 50.0)])
def test_least_margin_in_both_orders(order):
    margins = [margin("tt", order[0]), margin("ff_hot", order[1])]
    least = biascheck.least_margin(margins)
    assert least.margin == 50.0
    assert least.corner == ("tt" if order[0] == 50.0 else "ff_hot")


@pytest.mark.parametrize("current_ua, agrees", [(10.99, True), (11.01, False), (9.01, True),
                                                (8.99, False), (20.0, False)])
def test_reference_just_past_the_hand_tolerance(current_ua, agrees):
    missed = biascheck.failures(10e-6, [margin("tt", 60.0)], typical(current_ua))
    assert (not missed) == agrees


def test_no_bench_at_tt_fails():
    assert biascheck.failures(10e-6, [margin("tt", 60.0)], {}) == ["no bias bench at tt"]


def test_check_hand_current_matches_the_test_hand_calculation(inputs):
    sizes, figures = bias.size(bias.load(inputs / "bias.toml"))
    table = passives.load(inputs / "passives.toml")
    found = biascheck.hand_current(sizes["bias"], figures["gate_voltage_v"], table)
    assert found == pytest.approx(4 * figures["gate_voltage_v"] / figures["core_resistor_ohm"],
                                  rel=1e-3)


def test_check_without_a_netlist_fails(inputs, tmp_path):
    bias_input = bias.load(inputs / "bias.toml")
    sizes, figures = bias.size(bias_input)
    with pytest.raises(biascheck.BiasCheckError, match="no bias netlist"):
        biascheck.check(bias_input, sizes, figures, tmp_path / "empty", "test")
