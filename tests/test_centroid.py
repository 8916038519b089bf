# ==============================================================================
# test_centroid.py  Centroid check on drawn rows and broken inputs
# ==============================================================================

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT           = Path(__file__).resolve().parents[1]
CHECK          = ROOT / "layout" / "centroid.py"
CASES          = ROOT / "tests" / "cases"
DRAW           = CASES / "centroid_layouts.py"
NANOMETRE      = 1e-3

# Check runs as (gds, cell, pairs file): gds "cases" is the drawn file,
# "garbled" a text file and "absent" no file at all
RUNS = {
    "symmetric":          ("cases",   "symmetric",     "symmetric"),
    "shift_under":        ("cases",   "shift_under",   "symmetric"),
    "shift_limit":        ("cases",   "shift_limit",   "symmetric"),
    "shift_past":         ("cases",   "shift_past",    "symmetric"),
    "two_pairs":          ("cases",   "two_pairs",     "two_pairs"),
    "two_pairs_reversed": ("cases",   "two_pairs",     "two_pairs_reversed"),
    "missing_dummy":      ("cases",   "missing_dummy", "symmetric"),
    "dummy_inside":       ("cases",   "dummy_inside",  "symmetric"),
    "weighted":           ("cases",   "weighted",      "weighted"),
    "absent_gds":         ("absent",  "symmetric",     "symmetric"),
    "garbled_gds":        ("garbled", "symmetric",     "symmetric"),
    "absent_cell":        ("cases",   "nosuch",        "symmetric"),
    "absent_pairs":       ("cases",   "symmetric",     "absent"),
    "garbled_toml":       ("cases",   "symmetric",     "garbled"),
    "missing_field":      ("cases",   "symmetric",     "missing_field"),
    "absent_device":      ("cases",   "symmetric",     "absent_device"),
    "missing_limit":      ("cases",   "symmetric",     "missing_limit"),
    "unknown_field":      ("cases",   "symmetric",     "unknown_field"),
    "zero_limit":         ("cases",   "symmetric",     "zero_limit"),
    "no_pair":            ("cases",   "symmetric",     "no_pair"),
    "no_gate":            ("cases",   "no_gate",       "symmetric"),
    "one_dummy":          ("cases",   "symmetric",     "one_dummy"),
    "both_sides":         ("cases",   "symmetric",     "both_sides"),
    "repeated_name":      ("cases",   "symmetric",     "repeated_name"),
}

# The caller's own gds global must not reach the imported module
IMPORT_SCRIPT = """\
import sys
sys.path.insert(0, {layout!r})
import centroid
lines, passed = centroid.check(gds, cell, pairs)
print("imported", passed)
"""


class Run:

    def __init__(self, completed, report):
        self.returncode = completed.returncode
        self.output     = completed.stdout + completed.stderr
        self.report     = report.read_text() if report.is_file() else ""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def klayout(script, **variables):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def start(folder, name, gds, cell, pairs):
    report = folder / f"{name}.txt"
    completed = klayout(CHECK, gds=folder / f"{gds}.gds", cell=cell,
                        pairs=CASES / f"centroid_{pairs}.toml", report=report)
    return Run(completed, report)


# One klayout run draws every case; the checks then run side by side
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("centroid")
    drawn = klayout(DRAW, out=folder / "cases.gds")
    assert drawn.returncode == 0, drawn.stderr
    (folder / "garbled.gds").write_text("This text is not a GDS stream.\n")
    importer = folder / "importer.py"
    importer.write_text(IMPORT_SCRIPT.format(layout=str(CHECK.parent)))

    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        futures = {name: pool.submit(start, folder, name, *spec) for name, spec in RUNS.items()}
        imported = pool.submit(klayout, importer, gds=folder / "cases.gds", cell="symmetric",
                               pairs=CASES / "centroid_symmetric.toml")
    results = {name: future.result() for name, future in futures.items()}
    results["import"] = Run(imported.result(), folder / "import.txt")
    return results


def row(run, pair):
    """Figures of one pair's report line, by column name."""
    lines = run.report.splitlines()
    head = next(line for line in lines if line.startswith("pair "))
    columns = head.split()
    line = next(line for line in lines if line.split()[:1] == [pair])
    words = line.split(maxsplit=len(columns) - 1)
    figures = dict(zip(columns, words))
    for column in columns[1:-2]:
        figures[column] = float(figures[column])
    return figures


def worst(run):
    line = next(line for line in run.report.splitlines() if line.startswith("worst offset"))
    words = line.split()
    return words[-1], float(words[2])


def verdict(run):
    return run.report.splitlines()[-1]


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def test_symmetric_passes(runs):
    run = runs["symmetric"]
    assert run.returncode == 0, run.output
    assert verdict(run) == "centroid: PASS"
    figures = row(run, "nmos_unit")
    assert figures["offset_um"] == 0.0
    assert figures["result"] == "PASS"
    assert figures["dummies"] == "MNDL left, MNDR right"


@pytest.mark.parametrize("case, offset, passes", [
    ("shift_under", 0.005, True),
    ("shift_limit", 0.010, True),
    ("shift_past",  0.015, False),
])
def test_offset_against_limit(runs, case, offset, passes):
    run = runs[case]
    assert (run.returncode == 0) == passes, run.output
    assert verdict(run) == ("centroid: PASS" if passes else "centroid: FAIL")
    assert row(run, "nmos_unit")["offset_um"] == pytest.approx(offset, abs=NANOMETRE / 10)


@pytest.mark.parametrize("case", ["two_pairs", "two_pairs_reversed"])
def test_worst_is_the_larger_offset(runs, case):
    run = runs[case]
    assert run.returncode == 0, run.output
    assert row(run, "nmos_unit")["offset_um"] == pytest.approx(0.005, abs=NANOMETRE / 10)
    name, offset = worst(run)
    assert name == "pmos_unit"
    assert offset == pytest.approx(0.015, abs=NANOMETRE / 10)


# Hand calculation from centroid_layouts.py, case weighted:
#   a: MA, NMOS gate 0.20 x 1.00 at x 0.0
#   b: MBL, NMOS gate 0.20 x 1.00 at x -2.5, and MBR, UNEVEN turned half
#      round at x 3.0, whose gates of 0.20 and 0.40 by 1.00 at x -0.5 and
#      0.4 in the cell land at x 3.5 and 2.6
#   the untagged NMOS at x 7.0 is no device
def test_hand_calculated_dx(runs):
    run = runs["weighted"]
    area_b = 0.20 + 0.20 + 0.40
    x_b = (0.20 * -2.5 + 0.20 * 3.5 + 0.40 * 2.6) / area_b
    x_a = 0.0
    figures = row(run, "weighted")
    assert run.returncode == 0, run.output
    assert figures["dx_um"] == pytest.approx(x_b - x_a, abs=NANOMETRE)
    assert figures["dy_um"] == pytest.approx(0.0, abs=NANOMETRE)
    assert figures["dummies"] == "MDL left, MDR right"


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

def test_missing_dummy_fails(runs):
    run = runs["missing_dummy"]
    assert run.returncode != 0
    assert verdict(run) == "centroid: FAIL"
    assert row(run, "nmos_unit")["dummies"] == "missing MNDR"


def test_dummy_not_at_row_end_fails(runs):
    run = runs["dummy_inside"]
    assert run.returncode != 0
    assert verdict(run) == "centroid: FAIL"
    assert row(run, "nmos_unit")["dummies"] == "not at the row ends, which are MNDL and MNE"


# ------------------------------------------------------------------------------
# Inputs the check cannot run on
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("absent_gds",    "absent.gds: GDS file not found"),
    ("garbled_gds",   "garbled.gds: not readable as GDS"),
    ("absent_cell",   "cell nosuch is absent"),
    ("absent_pairs",  "centroid_absent.toml: pairs file not found"),
    ("garbled_toml",  "centroid_garbled.toml: not valid TOML"),
    ("missing_field", "pair 1 (nmos_unit): lacks b"),
    ("absent_device", "device MNUC is absent from cell symmetric"),
    ("missing_limit", "lacks max_offset_um"),
    ("unknown_field", "unknown field dummys"),
    ("zero_limit",    "max_offset_um must be positive"),
    ("no_pair",       "centroid_no_pair.toml: no pair"),
    ("no_gate",       "device MNX has no gate area"),
    ("one_dummy",     "dummies must name two devices"),
    ("both_sides",    "MNUA in both a and b"),
    ("repeated_name", "pair name used twice: nmos_unit"),
])
def test_cannot_run_fails(runs, case, message):
    run = runs[case]
    assert run.returncode != 0
    assert message in run.output
    errors = [line for line in run.report.splitlines() if line.startswith("error: ")]
    assert len(errors) == 1 and message in errors[0]
    assert verdict(run) == "centroid: FAIL"


def test_import_runs_no_check(runs):
    run = runs["import"]
    assert run.returncode == 0, run.output
    assert run.output.splitlines()[-1] == "imported True"
    assert "centroid:" not in run.output
