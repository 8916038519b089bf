# ==============================================================================
# test_pump.py  Pump sizing input, sizes, benches and pump checks
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from noatun import cli, loop, pump, pumpcheck, sizing
from noatun.ngspice import run_deck

ROOT         = Path(__file__).resolve().parent.parent
CASES        = ROOT / "tests" / "cases"
DESIGN       = ROOT / "design"
PUMP_DECK    = ROOT / "benches" / "pump.sp"
TYPICAL      = [".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2"]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """The pump input with its loop input and passives table, in a scratch folder."""
    folder = tmp_path / "design"
    folder.mkdir()
    for name in ("pump.toml", "pll.toml", "passives.toml"):
        shutil.copy(DESIGN / name, folder / name)
    monkeypatch.chdir(tmp_path)
    return folder


def edit(folder, old, new, name="pump.toml"):
    path = folder / name
    text = path.read_text()
    assert old in text, f"case does not apply: {old!r}"
    path.write_text(text.replace(old, new, 1))


def bench(tmp_path, standin, name="run"):
    return run_deck(PUMP_DECK, tmp_path / name,
                    header=[*TYPICAL, f".include {CASES / 'bias_ideal.spice'}",
                            f".include {CASES / standin}"])


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------

def test_sizes_follow_unit_current_by_hand(inputs):
    sizes, figures = pump.size(pump.load(inputs / "pump.toml"))
    spec    = sizing.load(inputs / "pll.toml")
    current = loop.resize(spec.bandwidth, spec.margin, spec.capacitance, spec.divide,
                          spec.vco_gain).pump
    assert figures["pump_current_a"] == pytest.approx(current, rel=1e-12)
    assert figures["unit_current_a"] == pytest.approx(current / 2, rel=1e-12)

    # 12.186 uA at 2.03 uA/um and 0.508 uA/um
    devices = sizes["charge_pump"]
    assert devices["MNX"]["w"] == pytest.approx(6.0)
    assert devices["MNUA"]["w"] == pytest.approx(3.0)
    assert devices["MPX"]["w"] == pytest.approx(24.0)
    assert devices["MPUA"]["w"] == pytest.approx(12.0)
    assert devices["MP2A"]["w"] == devices["MPX"]["w"]
    assert devices["MPS2"]["w"] == pytest.approx(2 * devices["MPSU"]["w"])
    assert [devices[name]["ng"] for name in ("MPX", "MPUA", "MNX", "MNUA")] == [4, 2, 2, 1]

    # Floor: MNFB at a quarter of the unit current and a sixth of the mirror
    # density, 6 um x 0.25 x 6; MNF carries both tails, 0.75 of the unit
    # current, at the density of MNFT, 1 um x 0.75 / 0.25
    assert devices["MPF"]["w"] == pytest.approx(6.0)
    assert devices["MNFB"]["w"] == pytest.approx(9.0)
    assert devices["MNF"]["w"] == pytest.approx(3.0)
    assert devices["MPSR"]["w"] == devices["MPSX"]["w"]


def test_current_doubles_with_a_halved_nominal_code(inputs):
    _, base = pump.size(pump.load(inputs / "pump.toml"))
    edit(inputs, "nominal_code = 1", "nominal_code = 0")
    sizes, figures = pump.size(pump.load(inputs / "pump.toml"))
    assert figures["unit_current_a"] == pytest.approx(2 * base["unit_current_a"])
    assert sizes["charge_pump"]["MNX"]["w"] == pytest.approx(12.0, abs=0.02)


IMAGES = {"A": "B", "B": "A", "L": "R", "R": "L"}


def image(name):
    return name[:-1] + IMAGES.get(name[-1], name[-1])


def test_rows_are_mirror_images_about_the_replica():
    names = {device.name for device in pump.CHARGE_PUMP.devices}
    for row in pump.ROWS.values():
        assert len(set(row)) == len(row)
        assert set(row) <= names
        assert tuple(image(name) for name in reversed(row)) == row


@pytest.mark.parametrize("old, new, message", [
    ("nominal_code = 1",     "nominal_code = 4",     "code from 0 to 3"),
    ("nominal_code = 1",     "nominal_code = 1.5",   "code from 0 to 3"),
    ("pmos_fingers   = 4",   "pmos_fingers   = 3",   "must be even"),
    ("up_w_um         = 4.0", "up_w_um         = -8.0", "must be positive"),
    ("up_w_um         = 4.0", "up_w_um         = 4.005", "off the 10 nm grid"),
    ("up_w_um         = 4.0", "up_w_um         = 0.14", "under 0.15 um"),
    ("up_w_um         = 4.0", 'up_w_um         = "8"', "is not a number"),
    ("up_w_um         = 4.0\n", "", "missing field up_w_um"),
    ("[logic]\n", "[logic]\ncolour = 1\n", "unknown field colour"),
    ("density_ratio = 6.0",  "density_ratio = -6.0", "must be positive"),
    ("first_wn_um     = 0.5\n", "", "missing field first_wn_um"),
    ("w_um = 1.0",           "w_um = 1.005",         "off the 10 nm grid"),
    ('loop = "pll.toml"',    'loop = "absent.toml"', "cannot read"),
    ('kit  = "ihp-sg13g2"',  'kit  = "nokit"',       "nokit"),
])
def test_bad_input_is_refused(inputs, old, new, message):
    edit(inputs, old, new)
    with pytest.raises(pump.PumpError, match=message):
        pump.size(pump.load(inputs / "pump.toml"))


def test_grid_case_just_inside_is_accepted(inputs):
    edit(inputs, "up_w_um         = 4.0", "up_w_um         = 0.15")
    sizes, _ = pump.size(pump.load(inputs / "pump.toml"))
    assert sizes["charge_pump"]["MPSU"]["w"] == pytest.approx(0.15)


def test_garbled_input_is_refused(inputs):
    (inputs / "pump.toml").write_text("[trim\nnominal_code = 1\n")
    with pytest.raises(pump.PumpError, match="not valid TOML"):
        pump.load(inputs / "pump.toml")


def test_fixed_filter_loop_is_refused(inputs):
    shutil.copy(DESIGN / "reference.toml", inputs / "reference.toml")
    edit(inputs, 'loop = "pll.toml"', 'loop = "reference.toml"')
    with pytest.raises(pump.PumpError, match="resized loop"):
        pump.size(pump.load(inputs / "pump.toml"))


def test_ideal_bias_sinks_the_unit_current(inputs, tmp_path):
    _, figures = pump.size(pump.load(inputs / "pump.toml"))
    standin = tmp_path / "ideal_bias.spice"
    standin.write_text(pumpcheck.ideal_bias(figures["unit_current_a"], "test"))
    deck = tmp_path / "sink.sp"
    deck.write_text("ideal bias sink\n"
                    "vsup vdd 0 1.2\n"
                    "vmeter vdd iref 0\n"
                    "xbias 0 iref ivco preset vdd 0 bias\n"
                    ".control\nop\nlet sink = 1e6*i(vmeter)\necho \"sink_ua = $&sink\"\n"
                    "quit\n.endc\n.end\n")
    found = run_deck(deck, tmp_path / "run", header=[*TYPICAL, f".include {standin}"])
    assert float(found["sink_ua"][0]) == pytest.approx(figures["unit_current_a"] * 1e6,
                                                       rel=1e-5)


# ------------------------------------------------------------------------------
# Pump bench against ideal stand-ins
# ------------------------------------------------------------------------------

def test_bench_finds_late_worst_code(tmp_path):
    found = bench(tmp_path, "pump_standin_late.spice")
    assert found["mismatch_pct_code1"][0] == pytest.approx(100 * 1 / 19.5, rel=1e-3)
    assert found["mismatch_pct_code3"][0] == pytest.approx(100 * 0.4 / 40.2, rel=1e-3)
    assert found["mismatch_pct"][0] == pytest.approx(100 * 1 / 19.5, rel=1e-3)
    assert found["up_ua"][0] == pytest.approx(19.0, rel=1e-3)
    assert found["dn_ua"][0] == pytest.approx(20.0, rel=1e-3)


def test_bench_finds_early_worst_code(tmp_path):
    found = bench(tmp_path, "pump_standin_early.spice")
    assert found["mismatch_pct_code2"][0] == pytest.approx(100 * 1 / 30.5, rel=1e-3)
    assert found["mismatch_pct_code0"][0] == pytest.approx(100 * 0.1 / 10.05, rel=1e-3)
    assert found["mismatch_pct"][0] == pytest.approx(100 * 1 / 30.5, rel=1e-3)
    assert found["dn_ua_code2"][0] == pytest.approx(31.0, rel=1e-3)


def test_bench_reaches_both_ends_of_the_range(tmp_path):
    found = bench(tmp_path, "pump_standin_ends.spice")
    assert found["mismatch_pct_code0"][0] == pytest.approx(100 * 0.5 / 9.75, rel=1e-3)
    assert found["mismatch_pct"][0] > 5


# ------------------------------------------------------------------------------
# Pump checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("up, dn, agrees", [
    (22.0, 24.0, True),
    (21.9, 24.0, False),
    (24.0, 21.9, False),
    (26.8, 24.0, True),
    (24.0, 26.9, False),
])
def test_current_agreement_limit(up, dn, agrees):
    current = pumpcheck.Current("tt", predicted=24.4e-6, up=up * 1e-6, dn=dn * 1e-6)
    assert current.agrees is agrees


def test_signed_current_follows_the_sense_of_up():
    assert pumpcheck.Current("tt", 24e-6, 24e-6, 22e-6).signed == pytest.approx(23e-6)
    assert pumpcheck.Current("tt", 24e-6, -24e-6, -22e-6).signed < 0


def test_least_margin_in_both_orders():
    low  = pumpcheck.Margin("ff_hot", 3, 0.6, "dn", 5e6, 52.0)
    high = pumpcheck.Margin("tt", 0, 0.3, "up", 4e6, 76.0)
    assert pumpcheck.least_margin([low, high]) is low
    assert pumpcheck.least_margin([high, low]) is low
    with pytest.raises(pumpcheck.PumpCheckError):
        pumpcheck.least_margin([])


@pytest.mark.parametrize("margin, stable", [(45.0, True), (44.9, False)])
def test_margin_limit(margin, stable):
    assert pumpcheck.Margin("tt", 0, 0.6, "up", 5e6, margin).stable is stable


def test_failures_name_each_miss():
    currents = [pumpcheck.Current("ss_cold", 24.4e-6, 21.0e-6, 24.0e-6)]
    margins  = [pumpcheck.Margin("ff_hot", 3, 0.6, "dn", 5e6, 40.0),
                pumpcheck.Margin("tt", 3, 0.6, "dn", 5e6, 70.0)]
    lines = pumpcheck.failures(currents, margins, [])
    assert len(lines) == 2
    assert "ss_cold" in lines[0] and "ff_hot" in lines[1]


def test_replica_margin_against_hand_value(tmp_path):
    run_deck(CASES / "replica_two_pole.sp", tmp_path / "run")
    crossover, margin = loop_figures(tmp_path / "run" / "replica_two_pole.raw")
    assert crossover == pytest.approx(865979, rel=0.005)
    assert margin == pytest.approx(60.66, abs=0.3)


def loop_figures(raw):
    from noatun import loopcheck
    return loopcheck.crossover(*pumpcheck.read_replica(raw))


def test_replica_margin_of_missing_raw_fails(tmp_path):
    with pytest.raises(pumpcheck.PumpCheckError, match="no raw file"):
        pumpcheck.read_replica(tmp_path / "absent.raw")


def test_broken_netlist_moves_only_the_amplifier_inputs():
    text   = (ROOT / "build" / "xschem" / "charge_pump" / "charge_pump.spice").read_text()
    broken = pumpcheck.broken_netlist(text)
    before = text.splitlines()
    after  = broken.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 3
    assert changed[0][1].startswith(".subckt charge_pump_broken ")
    assert changed[0][1].endswith(" rep repa")
    assert all(new.split()[2] == "repa" for _, new in changed[1:])


def test_broken_netlist_without_the_inputs_fails():
    text = (ROOT / "build" / "xschem" / "charge_pump" / "charge_pump.spice").read_text()
    cut  = "\n".join(line for line in text.splitlines() if not line.startswith("XMPIA"))
    with pytest.raises(pumpcheck.PumpCheckError, match="XMPIA"):
        pumpcheck.broken_netlist(cut)


def test_pump_command_without_a_netlist_fails(inputs, capsys):
    assert cli.main(["pump", "design/pump.toml", "--build", "build"]) == 1
    assert "no pump netlist" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Report of this revision
# ------------------------------------------------------------------------------

def test_report_holds_every_point():
    data = json.loads((ROOT / "build" / "sizing" / "charge_pump.json").read_text())
    assert len(data["currents"]) == 5
    assert len(data["replica"]) == 5 * pump.CODES * len(pumpcheck.CONTROLS) * len(pumpcheck.STATES)
    assert len(data["loop"]) == 5
    assert data["note"].startswith("generated by noatun pump")
