# ==============================================================================
# design.py  Reader and checks of the PFD sizing input
# ==============================================================================

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT            = "ihp-sg13g2"

# Sizes in um
WIDTH_GRID     = 0.01
WIDTH_MINIMUM  = 0.15
LENGTH_MINIMUM = 0.13
TOLERANCE      = 1e-6

WIDTHS         = ("wn", "wp", "output_wn", "output_wp")

GROUPS = {
    "nand2": ("l", "wn", "wp"),
    "dff":   ("l", "wn", "wp"),
    "pfd":   ("l", "wn", "wp", "output_wn", "output_wp"),
}


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    source: str
    kit:    str
    groups: dict


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_toml(path, error_type):
    """The tables of a TOML file, or error_type naming the path."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise error_type(f"{path}: cannot read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{path}: not valid TOML ({error})") from None


def load(path):
    path = Path(path)
    data = read_toml(path, DesignError)

    try:
        kit    = check_kit(data)
        groups = {name: check_group(data, name, fields) for name, fields in GROUPS.items()}
        check_unknown(data, ["kit", *GROUPS])
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None

    return Design(source=source_name(path), kit=kit, groups=groups)


# Generated files name their input, and an absolute path would make them
# differ between clones.
def source_name(path):
    relative = os.path.relpath(path.resolve(), Path.cwd())
    if relative.startswith(".."):
        return path.name
    return Path(relative).as_posix()


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_kit(data):
    if "kit" not in data:
        raise DesignError("missing field kit")
    kit = data["kit"]
    if not isinstance(kit, str) or not kit:
        raise DesignError(f"kit must be a kit name, not {kit!r}")

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so no kit can be found")
    if not (Path(root) / kit).is_dir():
        raise DesignError(f"kit {kit!r} is not installed under $PDK_ROOT ({root})")
    if kit != KIT:
        raise DesignError(f"kit {kit!r} is not supported, noatun draws for {KIT} only")
    return kit


def check_group(data, name, fields, check=None):
    """The fields of table [name], each passed through check (default check_size)."""
    check = check or check_size
    if name not in data:
        raise DesignError(f"missing table [{name}]")
    group = data[name]
    if not isinstance(group, dict):
        raise DesignError(f"{name} must be a table [{name}]")

    sizes = {}
    for field in fields:
        if field not in group:
            raise DesignError(f"missing field {field} in [{name}]")
        sizes[field] = check(name, field, group[field])
    check_unknown(group, fields, name)
    return sizes


def check_number(group, field, value, zero=False, signed=False, whole=False):
    """A finite number; positive unless zero or signed allows more."""
    label = f"[{group}] {field} = {value!r}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{label} is not a number")
    if not signed and (value < 0 or value == 0 and not zero):
        raise DesignError(f"{label} must be positive")
    if whole and value != int(value):
        raise DesignError(f"{label} must be a whole number")
    return float(value)


def check_reference(data, field, purpose):
    """The name of another sizing input that this one reads."""
    if not isinstance(data.get(field), str) or not data[field]:
        raise DesignError(f"missing field {field}, {purpose}")
    return data[field]


def check_size(group, field, value):
    label = f"[{group}] {field} = {value!r}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{label} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{label} must be a positive size in um")

    if field in WIDTHS:
        steps = value / WIDTH_GRID
        if abs(steps - round(steps)) > TOLERANCE:
            raise DesignError(f"{label} is off the {WIDTH_GRID * 1000:.0f} nm width grid")
        if value < WIDTH_MINIMUM - TOLERANCE:
            raise DesignError(f"{label} is under the minimum width of {WIDTH_MINIMUM} um")
        return round(value, 2)

    if value < LENGTH_MINIMUM - TOLERANCE:
        raise DesignError(f"{label} is under the minimum length of {LENGTH_MINIMUM} um")
    return value


def check_unknown(table, known, group=None):
    for key in table:
        if key not in known:
            where = f" in [{group}]" if group else ""
            raise DesignError(f"unknown field {key}{where}")
