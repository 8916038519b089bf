# ==============================================================================
# test_pump_faults.py  Single width changes of the pump against its rows
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from noatun.ngspice import run_deck

ROOT           = Path(__file__).resolve().parent.parent
FAULTS         = ROOT / "tests" / "faults"
PUMP_DECK      = ROOT / "benches" / "pump.sp"
OFFSET_DECK    = ROOT / "benches" / "offset.sp"
DESIGNS        = ("pfd.toml", "pump.toml", "bias.toml", "filter.toml")
CELLS          = ("bias", "charge_pump", "pfd", "dff", "nand2", "loop_filter")
TYPICAL        = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                  ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]

# Device, width factor and what the patched schematic gave at tt against the
# cell as drawn (benches/pump.sp and benches/offset.sp at code 1)
CHANGES = {
    "pump_dn_switch_widened":    ("MNS1", 2.0, "offset -12.8 ps against -25.2 ps, inside 40 ps"),
    "pump_pass_gate_narrowed":   ("MPP1", 0.7, "acts at code 3 only, where the offset moved from "
                                               "-50.3 ps to -49.6 ps; no row runs code 3"),
    "pump_replica_input_halved": ("MPIB", 0.5, "mismatch 0.49 % against 0.07 %, rail current 81.2 %; "
                                               "the DN current at 0.1 V falls by 10.7 %, where no "
                                               "row looks"),
}


# ------------------------------------------------------------------------------
# Patched copy
# ------------------------------------------------------------------------------

def patched_views(name, folder):
    """Sizes and netlists of a copy of noatun and design/ with one patch applied."""
    for part in ("noatun", "design"):
        shutil.copytree(ROOT / part, folder / part)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / f"{name}.patch")], cwd=folder,
                   check=True)
    environment = dict(os.environ, PYTHONPATH=str(folder))
    subprocess.run([sys.executable, "-c", "import sys; from noatun.cli import main; sys.exit(main(sys.argv[1:]))",
                    "views", *[f"design/{design}" for design in DESIGNS], "--build", "build"],
                   cwd=folder, env=environment, check=True, capture_output=True)
    return folder / "build"


def row_limits():
    rows = {}
    for path in (ROOT / "signoff" / "pll.toml", ROOT / "signoff" / "pll.limits.toml"):
        with open(path, "rb") as handle:
            rows.update({row["figure"]: row for row in tomllib.load(handle).get("spec", [])})
    return rows


def rows_past(build, folder):
    """Pump rows whose figure lands past its limit at tt on the patched schematics."""
    header = [*TYPICAL, *[f".include {build / 'xschem' / cell / f'{cell}.spice'}" for cell in CELLS]]
    figures = {f"pump.{name}": values[0]
               for name, values in run_deck(PUMP_DECK, folder / "pump", header=header).items()}
    figures.update({f"offset.{name}": values[0]
                    for name, values in run_deck(OFFSET_DECK, folder / "offset", header=header).items()})
    past = []
    for figure, row in row_limits().items():
        if row.get("cell") != "charge_pump" or figure not in figures:
            continue
        value = figures[figure]
        if value > row.get("max", float("inf")) or value < row.get("min", float("-inf")):
            past.append(f"{row['name']} {value:g}")
    return past


@pytest.fixture(scope="module", params=sorted(CHANGES))
def patched(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return request.param, patched_views(request.param, folder), folder


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_patch_changes_one_device(patched):
    name, build, _ = patched
    device, factor, _ = CHANGES[name]
    drawn = json.loads((ROOT / "build" / "sizes.json").read_text())["charge_pump"]
    changed = json.loads((build / "sizes.json").read_text())["charge_pump"]
    assert changed[device]["w"] == pytest.approx(drawn[device]["w"] * factor)
    assert {key: value for key, value in changed.items() if key != device} == \
        {key: value for key, value in drawn.items() if key != device}


# Listed misses: no row of the pump sees these changes at tt on the schematic.
@pytest.mark.xfail(strict=True, reason="; ".join(f"{name}: {text}" for name, (_, _, text) in CHANGES.items()))
def test_a_pump_row_sees_the_change(patched):
    _, build, folder = patched
    assert rows_past(build, folder / "runs")
