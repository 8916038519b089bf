# ==============================================================================
# pfd.py  Topology and device sizes of the PFD cells
# ==============================================================================

from dataclasses import dataclass

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    name:  str
    model: str
    nets:  tuple
    width: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Cell:
    name:      str
    ports:     tuple
    devices:   tuple
    instances: tuple = ()


def nmos(name, nets, width):
    return Device(name, NMOS, tuple(nets.split()), width)


def pmos(name, nets, width):
    return Device(name, PMOS, tuple(nets.split()), width)


def ports(text):
    return tuple(tuple(port.split(":")) for port in text.split())


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# Device nets are drain, gate, source and bulk. The width names a field of the
# cell's table in the sizing input.

# Each input splits across two series stacks in mirrored order
NAND2 = Cell(
    name    = "nand2",
    ports   = ports("a:in b:in y:out vdd:inout vss:inout"),
    devices = (
        nmos("MN1", "y   a    n1  vss", "wn"),
        nmos("MN2", "n1  b    vss vss", "wn"),
        nmos("MN3", "y   b    n2  vss", "wn"),
        nmos("MN4", "n2  a    vss vss", "wn"),
        pmos("MP1", "y   a    vdd vdd", "wp"),
        pmos("MP2", "y   b    vdd vdd", "wp"),
        pmos("MP3", "y   b    vdd vdd", "wp"),
        pmos("MP4", "y   a    vdd vdd", "wp"),
    ),
)

# Master-slave flip-flop, active-low asynchronous reset
DFF = Cell(
    name    = "dff",
    ports   = ports("d:in clk:in rstb:in q:out vdd:inout vss:inout"),
    devices = (
        # clock and reset inverters
        nmos("MN1",  "clkb clk  vss vss", "wn"),
        pmos("MP1",  "clkb clk  vdd vdd", "wp"),
        nmos("MN2",  "rst  rstb vss vss", "wn"),
        pmos("MP2",  "rst  rstb vdd vdd", "wp"),
        # master input gate
        nmos("MN3",  "d    clkb m1  vss", "wn"),
        pmos("MP3",  "d    clk  m1  vdd", "wp"),
        # master nand2
        nmos("MN4",  "m2   m1   x1  vss", "wn"),
        nmos("MN5",  "x1   rstb vss vss", "wn"),
        pmos("MP4",  "m2   m1   vdd vdd", "wp"),
        pmos("MP5",  "m2   rstb vdd vdd", "wp"),
        # master feedback
        nmos("MN6",  "m3   m2   vss vss", "wn"),
        pmos("MP6",  "m3   m2   vdd vdd", "wp"),
        nmos("MN7",  "m3   clk  m1  vss", "wn"),
        pmos("MP7",  "m3   clkb m1  vdd", "wp"),
        # slave input gate
        nmos("MN8",  "m2   clk  s1  vss", "wn"),
        pmos("MP8",  "m2   clkb s1  vdd", "wp"),
        # slave nor2
        nmos("MN9",  "q    s1   vss vss", "wn"),
        nmos("MN10", "q    rst  vss vss", "wn"),
        pmos("MP9",  "q    s1   x2  vdd", "wp"),
        pmos("MP10", "x2   rst  vdd vdd", "wp"),
        # slave feedback
        nmos("MN11", "s3   q    vss vss", "wn"),
        pmos("MP11", "s3   q    vdd vdd", "wp"),
        nmos("MN12", "s3   clkb s1  vss", "wn"),
        pmos("MP12", "s3   clk  s1  vdd", "wp"),
    ),
)

# Both flip-flops take d from vdd
PFD = Cell(
    name      = "pfd",
    ports     = ports("ref:in fb:in reset:in up:out dn:out vdd:inout vss:inout"),
    instances = (
        Instance("XFU", "dff",   ("vdd", "ref", "rstb", "qu", "vdd", "vss")),
        Instance("XFD", "dff",   ("vdd", "fb",  "rstb", "qd", "vdd", "vss")),
        Instance("XNR", "nand2", ("ua",  "da",  "nr",   "vdd", "vss")),
    ),
    devices   = (
        # reset path
        nmos("MN1",  "c1   nr    vss vss", "wn"),
        pmos("MP1",  "c1   nr    vdd vdd", "wp"),
        nmos("MN4",  "rstb c1    vss vss", "wn"),
        nmos("MN5",  "rstb reset vss vss", "wn"),
        pmos("MP4",  "rstb c1    x1  vdd", "wp"),
        pmos("MP5",  "x1   reset vdd vdd", "wp"),
        # up buffers
        nmos("MN6",  "ub   qu    vss vss", "wn"),
        pmos("MP6",  "ub   qu    vdd vdd", "wp"),
        nmos("MN7",  "up   ub    vss vss", "output_wn"),
        pmos("MP7",  "up   ub    vdd vdd", "output_wp"),
        nmos("MN10", "ua   ub    vss vss", "wn"),
        pmos("MP10", "ua   ub    vdd vdd", "wp"),
        # dn buffers
        nmos("MN8",  "db   qd    vss vss", "wn"),
        pmos("MP8",  "db   qd    vdd vdd", "wp"),
        nmos("MN9",  "dn   db    vss vss", "output_wn"),
        pmos("MP9",  "dn   db    vdd vdd", "output_wp"),
        nmos("MN11", "da   db    vss vss", "wn"),
        pmos("MP11", "da   db    vdd vdd", "wp"),
    ),
)

CELLS = (NAND2, DFF, PFD)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def size(design):
    sizes = {}
    for cell in CELLS:
        group = design.groups[cell.name]
        sizes[cell.name] = {
            device.name: {
                "model": device.model,
                "w":     group[device.width],
                "l":     group["l"],
                "ng":    1,
            }
            for device in cell.devices
        }
    return sizes
