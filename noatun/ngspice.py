# ==============================================================================
# ngspice.py  Deck runner on the SG13G2 kit
# ==============================================================================

import logging
import math
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

from spicelib import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

PDK_NAME        = "ihp-sg13g2"
SPICEINIT       = Path(PDK_NAME) / "libs.tech" / "ngspice" / ".spiceinit"
DEFAULT_SEED    = 1

# A guard against a hung process only. Benches are bounded by simulated time.
HANG_GUARD_S    = 4 * 3600.0

FIGURE_LINE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINES     = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
]

_logger = logging.getLogger(__name__)


class SimulationError(RuntimeError):
    """A run that could not give its figures."""


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def compose_deck(deck_text, header=(), seed=DEFAULT_SEED):
    """Insert the seed and the header lines after the title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError("the deck has no title line")
    inserted = [f".option seed={int(seed)}", *header]
    return "\n".join([lines[0], *inserted, *lines[1:]]) + "\n"


def _kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / SPICEINIT
    if not path.is_file():
        raise SimulationError(f"no kit .spiceinit at {path}")
    return path


@contextmanager
def kit_environment():
    """PDK set to the kit for the span of the block, as the kit's .spiceinit needs."""
    saved = os.environ.get("PDK")
    os.environ["PDK"] = PDK_NAME
    try:
        yield
    finally:
        if saved is None:
            del os.environ["PDK"]
        else:
            os.environ["PDK"] = saved


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def error_lines(log_text):
    return [line.strip() for line in log_text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_LINES)]


def parse_figures(log_text):
    """Every `name = number` line of a log, values in the order printed."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        token = rest.split()[0] if rest else ""
        try:
            value = float(token)
        except ValueError:
            raise SimulationError(f"unparsed figure line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure is not finite: {line.strip()!r}")
        figures.setdefault(name, []).append(value)
    return figures


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run_deck(deck, run_folder, *, header=(), figures=(), seed=DEFAULT_SEED,
             hang_guard_s=HANG_GUARD_S):
    """Run one deck in its own folder and return {name: [values]}.

    header holds lines placed after the title line (models, .param vdd and
    the netlist include), figures the names that must be printed.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"no deck at {deck}")
    run_folder = Path(run_folder)
    if run_folder.exists() and any(run_folder.iterdir()):
        raise SimulationError(f"run folder {run_folder} is not empty")
    run_folder.mkdir(parents=True, exist_ok=True)

    # Run folder
    shutil.copy(_kit_spiceinit(), run_folder / ".spiceinit")
    with open(run_folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("\nset num_threads=1\n")
    source = run_folder / f"{deck.stem}.in.sp"
    source.write_text(compose_deck(deck.read_text(), header, seed))

    # The default -D ngbehavior=kiltpsa breaks .lib cornerMOSlv.lib mos_tt
    NGspiceSimulator.set_compatibility_mode(None)
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=1,
                       timeout=hang_guard_s, output_folder=run_folder,
                       cwd=run_folder)
    with kit_environment():
        runner.run_now(source, run_filename=f"{deck.stem}.sp", exe_log=True)
    task = runner.completed_tasks[-1]

    # Verdict
    log_path = task.log_file
    if log_path is None or not Path(log_path).is_file():
        raise SimulationError(f"{deck.name}: ngspice wrote no log "
                              f"(exit {task.retcode})")
    log_text = Path(log_path).read_text(errors="replace")
    console = run_folder / f"{deck.stem}.exe.log"
    console_text = console.read_text(errors="replace") if console.is_file() else ""
    errors = error_lines(log_text) + error_lines(console_text)
    if errors:
        raise SimulationError(f"{deck.name}: " + "; ".join(errors[:5]))
    if task.retcode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {task.retcode}, "
                              f"log {log_path}")

    found = parse_figures(log_text)
    missing = [name for name in figures if name not in found]
    if missing:
        raise SimulationError(f"{deck.name}: figures not printed: "
                              + ", ".join(missing))
    _logger.info("%s: %d figures in %s", deck.name, len(found), run_folder)
    return found
