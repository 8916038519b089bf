# ==============================================================================
# xschem.py  Batch netlisting of schematics with xschem
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

RCFILE       = "libs.tech/xschem/xschemrc"
TIMEOUT      = 60

# Comments that hold absolute paths of the clone
CLONE_LINES  = re.compile(r"^\*+\s*(sch_path|sym_path|expanding\s+symbol):")
MISSING      = re.compile(r"(\S+)\s+IS MISSING")

# In xschem 3.4.7 top_is_subckt given with --tcl leaves the .subckt line
# commented out, so both settings go in --preinit, which runs before the rc
# file.
PREINIT      = "set top_is_subckt 1; set undo_type memory"


class XschemError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def rcfile(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XschemError("PDK_ROOT is not set")
    path = Path(root) / kit / RCFILE
    if not path.is_file():
        raise XschemError(f"no xschemrc of {kit} at {path}")
    return path


def environment(library, kit):
    home = os.environ.get("HOME")
    if not home:
        raise XschemError("HOME is not set, and xschem needs it")
    if not Path(home).is_dir():
        raise XschemError(f"HOME ({home}) is not a folder, and xschem needs it")

    # Created ahead of parallel runs, which race on it otherwise
    (Path(home) / ".xschem").mkdir(exist_ok=True)

    environment = dict(os.environ)
    environment["PDK"] = kit
    environment["XSCHEM_USER_LIBRARY_PATH"] = str(library)
    return environment


# ------------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------------

def netlist(schematic, library, kit):
    schematic = Path(schematic)
    program   = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not on PATH")

    name    = schematic.stem
    output  = schematic.parent / f"{name}.spice"
    command = [
        program, "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile(kit)),
        "--preinit", PREINIT,
        "-o", str(schematic.parent),
        "-N", output.name,
        schematic.name,
    ]
    output.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=schematic.parent, env=environment(library, kit),
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise XschemError(f"xschem did not finish {schematic.name} in {TIMEOUT} s") from None

    text    = output.read_text() if output.is_file() else ""
    missing = MISSING.findall(text)
    if missing:
        raise XschemError(f"xschem found no symbol {', '.join(sorted(set(missing)))} "
                          f"for {schematic.name} (exit {result.returncode})")
    if result.returncode != 0:
        raise XschemError(f"xschem exited {result.returncode} on {schematic.name}: "
                          f"{last_line(result)}")
    if not text:
        raise XschemError(f"xschem wrote no netlist for {schematic.name}: {last_line(result)}")
    if not any(line.split()[:2] == [".subckt", name] for line in text.splitlines() if line):
        raise XschemError(f"netlist of {schematic.name} has no .subckt {name} line")

    return clean(text, [library, schematic.parent.resolve(), Path(os.environ["PDK_ROOT"])])


def clean(text, folders):
    lines = [line for line in text.splitlines() if not CLONE_LINES.match(line)]
    for line in lines:
        absolute = any(word.startswith("/") for word in re.split(r"[\s=]+", line))
        if absolute or any(str(folder) in line for folder in folders):
            raise XschemError(f"netlist line holds an absolute path: {line}")
    return "\n".join(lines) + "\n"


def last_line(result):
    lines = (result.stderr + result.stdout).strip().splitlines()
    return lines[-1] if lines else "no message"
