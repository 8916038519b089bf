# ==============================================================================
# common.py  Placement, routing and pin helpers for layout generators
# ==============================================================================

import json

import pya

# SG13_dev falls back to its defaults for an unknown parameter name without
# a warning, so every key is checked against the PCell declaration.
PCELL_LIBRARY  = "SG13_dev"
TECHNOLOGY     = "sg13g2"

# Layers as (layer, datatype)
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "NWell":     (31, 0),
    "pSD":       (14, 0),
    "EXTBlock":  (111, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}
TEXTS = {
    "Metal1":   (8, 25),
    "Metal2":   (10, 25),
    "Metal3":   (30, 25),
}

# Rules in um
CONTACT        = 0.16
POLY_ENCLOSURE = 0.07
VIA            = 0.19
VIA_ENCLOSURE  = {"Metal1": (0.01, 0.05), "Metal2": (0.005, 0.05), "Metal3": (0.005, 0.05),
                  "Metal4": (0.005, 0.05)}
VIA_METALS     = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}
METAL_WIDTH    = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20}
METAL_AREA     = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144}
METAL_SPACE    = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
GRID           = 0.005
NWELL_ENCLOSE  = 0.31
PTAP_WIDTH     = 0.50
PTAP_MINIMUM   = 0.50

# Half extents of a Metal1 via pad, along and across its wide enclosure
VIA_REACH      = VIA / 2 + VIA_ENCLOSURE["Metal1"][1]
VIA_ACROSS     = VIA / 2 + VIA_ENCLOSURE["Metal1"][0]


# ------------------------------------------------------------------------------
# Layout and sizes
# ------------------------------------------------------------------------------

def new_layout():
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def read_sizes(path, cell_name):
    with open(path) as file:
        sizes = json.load(file)
    if cell_name not in sizes:
        raise ValueError(f"{path}: no sizes for the cell {cell_name}")
    return sizes[cell_name]


def check_sizes(cell_name, sizes, groups):
    """Every device present, one finger, one length, one width per diffusion group."""
    names = [name for group in groups for name in group]
    missing = [name for name in names if name not in sizes]
    if missing:
        raise ValueError(f"{cell_name} sizes lack {', '.join(missing)}")
    if any(sizes[name]["ng"] != 1 for name in names):
        raise ValueError(f"{cell_name} is drawn with one finger per device")
    if len({sizes[name]["l"] for name in names}) != 1:
        raise ValueError(f"{cell_name} is drawn with one channel length for all devices")
    for group in groups:
        if len({sizes[name]["w"] for name in group}) != 1:
            raise ValueError(f"{cell_name} devices that share diffusion must have one width: {', '.join(group)}")


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Device:
    """A placed PCell and its shapes in the parent's coordinates."""

    def __init__(self, instance, shapes):
        self.instance = instance
        self.shapes   = shapes

    def boxes(self, name):
        return self.shapes.get(name, [])

    def activ(self):
        return _union(self.boxes("Activ"))

    def gates(self):
        """Gate poly boxes, left to right."""
        return sorted(self.boxes("GatPoly"), key=lambda box: box.left)

    def terminals(self):
        """Metal1 source and drain strips, left to right."""
        strips = {(box.left, box.right): box for box in self.boxes("Metal1")}
        return [strips[key] for key in sorted(strips)]


def _union(boxes):
    result = pya.DBox()
    for box in boxes:
        result += box
    return result


def pcell(layout, name, params):
    library = pya.Library.library_by_name(PCELL_LIBRARY)
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise ValueError(f"{PCELL_LIBRARY} has no PCell {name}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise ValueError(f"{PCELL_LIBRARY} {name} has no parameter {', '.join(unknown)}")
    for key, value in params.items():
        if not isinstance(value, str):
            raise ValueError(f"{PCELL_LIBRARY} {name} parameter {key} must be a string")
    return layout.create_cell(name, PCELL_LIBRARY, params)


def outline(child, trans=pya.DTrans()):
    """The shapes of child under trans, by layer name, without placing it."""
    layout = child.layout()
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        found = child.begin_shapes_rec(index)
        while not found.at_end():
            if found.shape().is_box() or found.shape().is_polygon():
                shape = found.shape().dbbox().transformed(found.dtrans())
                shapes.setdefault(name, []).append(shape.transformed(trans))
            found.next()
    return Device(None, shapes)


def place(cell, child, trans):
    """Place child under trans and collect its shapes."""
    instance = cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return Device(instance, outline(child, trans).shapes)


def micron(value):
    return f"{value:g}u"


def mos_params(size):
    """PCell parameters of one device entry of sizes.json."""
    return {"model": size["model"], "w": micron(size["w"]), "l": micron(size["l"]), "ng": str(size["ng"])}


def mos_kind(size):
    if "nmos" in size["model"]:
        return "nmos"
    if "pmos" in size["model"]:
        return "pmos"
    raise ValueError(f"unknown device model {size['model']}")


def mos_cell(layout, size):
    return pcell(layout, mos_kind(size), mos_params(size))


def mos(cell, size, x, y, trans=pya.DTrans()):
    """A transistor with its Activ origin at (x, y) before trans."""
    return place(cell, mos_cell(cell.layout(), size), trans * pya.DTrans(pya.DVector(x, y)))


def via_stack(cell, bottom, top, x, y):
    """The kit's via stack from metal bottom to metal top, centred on (x, y), two by two vias."""
    child = pcell(cell.layout(), "via_stack", {"b_layer": bottom, "t_layer": top})
    return place(cell, child, pya.DTrans(pya.DVector(x, y)))


def tap(cell, kind, x, y, width, length, trans=pya.DTrans()):
    """A ptap1 or ntap1 of width (x) by length (y) with its origin at (x, y)."""
    child = pcell(cell.layout(), kind, {"w": micron(width), "l": micron(length)})
    return place(cell, child, trans * pya.DTrans(pya.DVector(x, y)))


# ------------------------------------------------------------------------------
# Shapes and wires
# ------------------------------------------------------------------------------

def box(cell, name, left, bottom, right, top, trans=pya.DTrans()):
    shape = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    shape = shape.transformed(trans)
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def wire(cell, name, points, width=None, trans=pya.DTrans()):
    """Manhattan wire through points, ends and corners extended by half its width."""
    half = (width or METAL_WIDTH[name]) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{name} wire segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, trans)


def via(cell, name, x, y, lower="x", upper="x", trans=pya.DTrans()):
    """Via1 or Via2 with its two metal pads; lower and upper give the axis of each pad's wide enclosure."""
    half = VIA / 2
    box(cell, name, x - half, y - half, x + half, y + half, trans)
    for metal, axis in zip(VIA_METALS[name], (lower, upper)):
        narrow, wide = VIA_ENCLOSURE[metal]
        along, across = (wide, narrow) if axis == "x" else (narrow, wide)
        box(cell, metal, x - half - along, y - half - across, x + half + along, y + half + across, trans)


def poly_contact(cell, x, y, axis="x", trans=pya.DTrans()):
    """Poly pad with one contact and its Metal1 pad, sized to take a Via1 on top."""
    half = CONTACT / 2
    pad = half + POLY_ENCLOSURE
    box(cell, "GatPoly", x - pad, y - pad, x + pad, y + pad, trans)
    box(cell, "Cont", x - half, y - half, x + half, y + half, trans)
    narrow, wide = VIA_ENCLOSURE["Metal1"]
    along, across = (VIA / 2 + wide, VIA / 2 + narrow) if axis == "x" else (VIA / 2 + narrow, VIA / 2 + wide)
    box(cell, "Metal1", x - along, y - across, x + along, y + across, trans)


def label(cell, name, text, x, y, trans=pya.DTrans()):
    """Port label on a metal text layer, over a drawn shape of the net."""
    point = trans * pya.DPoint(x, y)
    cell.shapes(cell.layout().layer(*TEXTS[name])).insert(pya.DText(text, point.x, point.y))


def labels(cell):
    """{text: (layer name, x, y)} of the labels drawn in cell itself."""
    found = {}
    for name, (number, datatype) in TEXTS.items():
        index = cell.layout().find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(pya.Shapes.STexts):
            text = shape.dtext
            found[text.string] = (name, text.x, text.y)
    return found


def write(layout, cell, path):
    """cell and the cells below it, with the PCells as plain cells."""
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(path, options)
