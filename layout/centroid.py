# ==============================================================================
# centroid.py  Common-centroid check of mirror pairs
# ==============================================================================

import itertools
import math
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pya

# Layers as (layer, datatype)
ACTIV          = (1, 0)
GATPOLY        = (5, 0)

# GDS property key that holds the device name of an instance
DEVICE_KEY     = 1

LIMIT_FIELD    = "max_offset_um"
PAIR_FIELD     = "pair"
PAIR_FIELDS    = ("name", "a", "b", "dummies")
SIDE_FIELDS    = ("a", "b", "dummies")

# Report columns: pair name, then these, then result and dummies
FIGURES        = ("a_x", "a_y", "b_x", "b_y", "offset", "dx", "dy")
FIGURE_WIDTH   = 11
DECIMALS       = 4


class CentroidError(Exception):
    """An input that keeps the check from running."""


class Pair:

    def __init__(self, name, side_a, side_b, dummies):
        self.name    = name
        self.side_a  = side_a
        self.side_b  = side_b
        self.dummies = dummies


class Device:
    """Gate area moments of one device name, in dbu, and its gate boxes."""

    def __init__(self):
        self.twice_area = 0
        self.moment_x   = 0
        self.moment_y   = 0
        self.boxes      = []


class Result:

    def __init__(self, pair, centre_a, centre_b, offset_squared, dummy_text, passed):
        self.pair           = pair
        self.centre_a       = centre_a
        self.centre_b       = centre_b
        self.offset_squared = offset_squared
        self.dummy_text     = dummy_text
        self.passed         = passed


# ------------------------------------------------------------------------------
# Pairs file
# ------------------------------------------------------------------------------

def load_pairs(path):
    """(limit in um as a Fraction, list of Pair) from a pairs file."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: pairs file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CentroidError(f"{path}: not valid TOML: {error}") from None

    unknown = sorted(set(data) - {LIMIT_FIELD, PAIR_FIELD})
    if unknown:
        raise CentroidError(f"{path}: unknown field {', '.join(unknown)}")
    if LIMIT_FIELD not in data:
        raise CentroidError(f"{path}: lacks {LIMIT_FIELD}")
    limit = data[LIMIT_FIELD]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise CentroidError(f"{path}: {LIMIT_FIELD} must be a number")
    if not math.isfinite(limit) or not limit > 0:
        raise CentroidError(f"{path}: {LIMIT_FIELD} must be positive, not {limit}")

    tables = data.get(PAIR_FIELD, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise CentroidError(f"{path}: {PAIR_FIELD} must be a list of [[pair]] tables")
    if not tables:
        raise CentroidError(f"{path}: no pair")

    pairs = [read_pair(path, index, table) for index, table in enumerate(tables, start=1)]
    names = [pair.name for pair in pairs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CentroidError(f"{path}: pair name used twice: {', '.join(repeated)}")
    # str() gives the shortest decimal, so 0.01 becomes exactly 1/100
    return Fraction(str(limit)), pairs


def read_pair(path, index, table):
    label = f"{path}: pair {index}"
    if isinstance(table.get("name"), str):
        label = f"{label} ({table['name']})"
    unknown = sorted(set(table) - set(PAIR_FIELDS))
    if unknown:
        raise CentroidError(f"{label}: unknown field {', '.join(unknown)}")
    missing = [field for field in PAIR_FIELDS if field not in table]
    if missing:
        raise CentroidError(f"{label}: lacks {', '.join(missing)}")
    if not isinstance(table["name"], str) or not table["name"]:
        raise CentroidError(f"{label}: name must be a non-empty string")

    # Each side a list of distinct names
    for field in SIDE_FIELDS:
        names = table[field]
        if (not isinstance(names, list) or not names
                or not all(isinstance(name, str) and name for name in names)):
            raise CentroidError(f"{label}: {field} must be a non-empty list of device names")
        if len(set(names)) != len(names):
            raise CentroidError(f"{label}: {field} names a device twice")
    if len(table["dummies"]) != 2:
        raise CentroidError(f"{label}: dummies must name two devices, one for each row end")

    # No device on two sides
    for first, second in itertools.combinations(SIDE_FIELDS, 2):
        shared = sorted(set(table[first]) & set(table[second]))
        if shared:
            raise CentroidError(f"{label}: {', '.join(shared)} in both {first} and {second}")
    return Pair(table["name"], table["a"], table["b"], table["dummies"])


# ------------------------------------------------------------------------------
# Gate areas
# ------------------------------------------------------------------------------

def read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise CentroidError(f"{path}: GDS file not found")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: not readable as GDS: {error}") from None
    top = layout.cell(cell_name)
    if top is None:
        raise CentroidError(f"{path}: cell {cell_name} is absent")
    return layout, top


def shapes_of(layout, cell_index, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(layout.begin_shapes(cell_index, index), trans)


def gate_areas(layout, top):
    """{device name: Device} over the tagged instances of the top cell."""
    devices = {}
    for instance in top.each_inst():
        name = instance.property(DEVICE_KEY)
        if name is None:
            continue
        device = devices.setdefault(str(name), Device())
        # Every member of an instance array is a placement of the device
        for trans in instance.cell_inst.each_cplx_trans():
            poly  = shapes_of(layout, instance.cell_index, GATPOLY, trans)
            activ = shapes_of(layout, instance.cell_index, ACTIV, trans)
            for polygon in (poly & activ).each_merged():
                add_polygon(device, polygon)
    return devices


def add_polygon(device, polygon):
    """Shoelace sums of the hull and holes, in integer dbu."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    twice_area, moment_x, moment_y = 0, 0, 0
    for points in contours:
        for start, end in zip(points, points[1:] + points[:1]):
            cross       = start.x * end.y - end.x * start.y
            twice_area += cross
            moment_x   += (start.x + end.x) * cross
            moment_y   += (start.y + end.y) * cross
    # Hull and holes turn opposite ways, so only the sign of the total matters
    sign = 1 if twice_area >= 0 else -1
    device.twice_area += sign * twice_area
    device.moment_x   += sign * moment_x
    device.moment_y   += sign * moment_y
    device.boxes.append(polygon.bbox())


def centroid(devices, names):
    """Area-weighted centre (x, y) of the named devices, exact, in dbu."""
    twice_area = sum(devices[name].twice_area for name in names)
    moment_x   = sum(devices[name].moment_x for name in names)
    moment_y   = sum(devices[name].moment_y for name in names)
    return Fraction(moment_x, 3 * twice_area), Fraction(moment_y, 3 * twice_area)


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def check_listed(pair, devices, cell_name):
    for name in pair.side_a + pair.side_b + pair.dummies:
        # A missing dummy fails its pair in the report instead
        if name not in devices and name in pair.dummies:
            continue
        if name not in devices:
            raise CentroidError(f"pair {pair.name}: device {name} is absent from cell {cell_name}")
        if devices[name].twice_area == 0:
            raise CentroidError(f"pair {pair.name}: device {name} has no gate area")


def row_ends(pair, devices):
    """(left names, right names) of the row the pair's gates span in y."""
    own    = [box for name in pair.side_a + pair.side_b for box in devices[name].boxes]
    bottom = min(box.bottom for box in own)
    top    = max(box.top for box in own)
    lefts, rights = {}, {}
    for name, device in devices.items():
        inside = [box for box in device.boxes if box.bottom < top and box.top > bottom]
        if inside:
            lefts[name]  = min(box.left for box in inside)
            rights[name] = max(box.right for box in inside)
    left  = min(lefts.values())
    right = max(rights.values())
    return ([name for name, x in lefts.items() if x == left],
            [name for name, x in rights.items() if x == right])


def check_dummies(pair, devices):
    """(True if the dummies close both row ends, text for the report)."""
    missing = [name for name in pair.dummies if name not in devices]
    if missing:
        return False, "missing " + ", ".join(missing)
    left, right = row_ends(pair, devices)
    first, second = pair.dummies
    for left_name, right_name in ((first, second), (second, first)):
        if left == [left_name] and right == [right_name]:
            return True, f"{left_name} left, {right_name} right"
    return False, f"not at the row ends, which are {' '.join(left)} and {' '.join(right)}"


def measure(pair, devices, limit_dbu):
    centre_a = centroid(devices, pair.side_a)
    centre_b = centroid(devices, pair.side_b)
    offset_squared = (centre_b[0] - centre_a[0]) ** 2 + (centre_b[1] - centre_a[1]) ** 2
    dummies_ok, dummy_text = check_dummies(pair, devices)
    passed = dummies_ok and offset_squared <= limit_dbu ** 2
    return Result(pair, centre_a, centre_b, offset_squared, dummy_text, passed)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table_lines(results, dbu):
    width = max(len("pair"), *(len(result.pair.name) for result in results))
    head  = "pair".ljust(width) + "".join(f"{name + '_um':>{FIGURE_WIDTH}}" for name in FIGURES)
    lines = [head + "  result  dummies"]
    for result in results:
        dx = (result.centre_b[0] - result.centre_a[0]) * dbu
        dy = (result.centre_b[1] - result.centre_a[1]) * dbu
        figures = [result.centre_a[0] * dbu, result.centre_a[1] * dbu,
                   result.centre_b[0] * dbu, result.centre_b[1] * dbu,
                   math.sqrt(result.offset_squared) * dbu]
        text  = "".join(f"{float(value):{FIGURE_WIDTH}.{DECIMALS}f}" for value in figures)
        text += "".join(f"{float(value):+{FIGURE_WIDTH}.{DECIMALS}f}" for value in (dx, dy))
        verdict = "PASS" if result.passed else "FAIL"
        lines.append(f"{result.pair.name.ljust(width)}{text}  {verdict:<6}  {result.dummy_text}")
    return lines


def check(gds_path, cell_name, pairs_path):
    """(report lines, passed); raises CentroidError when it cannot run."""
    limit, pair_list = load_pairs(pairs_path)
    layout, top = read_cell(gds_path, cell_name)
    devices = gate_areas(layout, top)
    for pair in pair_list:
        check_listed(pair, devices, cell_name)

    # Measure every pair
    dbu       = Fraction(str(layout.dbu))
    results   = [measure(pair, devices, limit / dbu) for pair in pair_list]
    worst     = max(results, key=lambda result: result.offset_squared)
    passed    = all(result.passed for result in results)
    worst_um  = math.sqrt(worst.offset_squared) * dbu

    # Table, worst pair and verdict
    lines  = [f"limit {float(limit):.{DECIMALS}f} um; dx, dy are the centroid of b minus that of a", ""]
    lines += table_lines(results, float(dbu))
    lines += ["", f"worst offset {float(worst_um):.{DECIMALS}f} um in {worst.pair.name}"]
    lines += [f"centroid: {'PASS' if passed else 'FAIL'}"]
    return lines, passed


def run(gds_path, cell_name, pairs_path, report_path):
    """Check, print and write the report; True when every pair passes."""
    lines  = [f"centroid check of cell {cell_name} in {gds_path}", f"pairs {pairs_path}"]
    passed = False
    try:
        missing = [f"-rd {key}=" for key, value in (("cell", cell_name), ("pairs", pairs_path),
                                                      ("report", report_path)) if not value]
        if missing:
            raise CentroidError(f"not given: {', '.join(missing)}")
        found, passed = check(gds_path, cell_name, pairs_path)
        lines += found
    except CentroidError as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        lines += [f"error: {error}", "centroid: FAIL"]
    print("\n".join(lines))
    if report_path:
        path = Path(report_path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    return passed


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

# klayout -r passes -rd values as globals; an import sees none of them
if "gds" in globals():
    if not run(gds, globals().get("cell"), globals().get("pairs"), globals().get("report")):
        sys.exit(1)
