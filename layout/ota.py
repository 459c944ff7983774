# ------------------------------------------------------------------------------
# ota.py: hand-placed OTA layout, kit PCells and gdstk wires
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "ota.gds"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV  = (1, 0)
POLY   = (5, 0)
CONT   = (6, 0)
M1     = (8, 0)
M2     = (10, 0)
PSD    = (14, 0)
VIA1   = (19, 0)
VIA2   = (29, 0)
M3     = (30, 0)
NWELL  = (31, 0)
MIM    = (36, 0)
TGO    = (44, 0)
VIA3   = (49, 0)
M4     = (50, 0)
VIA4   = (66, 0)
M5     = (67, 0)
TV1    = (125, 0)
TM1    = (126, 0)
VMIM   = (129, 0)

METALS = [M1, M2, M3, M4, M5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]
PINS   = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}
TEXTS  = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}
KEPT   = {ACTIV, POLY, CONT, M1, PSD, NWELL, MIM, TGO, M5, TM1, VMIM}

LANE   = 0.7     # M3 track pitch in a channel
WIRE   = 0.3     # width of M2 stubs, M3 tracks and M4 trunks
CLEAR  = 0.6     # least centre distance of two M2 stubs of different nets

# ------------------------------------------------------------------------------
# Devices of ip/ota.spice
# ------------------------------------------------------------------------------

# Each input device is drawn as two halves of five fingers (a, b) for the
# ABBA/BAAB quad. The dummies qd1 to qd4 have every terminal on tail.

# name: PCell, w, l, ng, drain, gate, source
DEVICES = {
    "tail1": ("pmos",   16,   4,  2, "tail",    "vbp",   "vdd"),
    "tail2": ("pmos",   16,   4,  2, "tail",    "vbp",   "vdd"),
    "tail3": ("pmos",   16,   4,  2, "tail",    "vbp",   "vdd"),
    "tail4": ("pmos",   16,   4,  2, "tail",    "vbp",   "vdd"),
    "inp1a": ("pmosHV", 125,  2,  5, "loadp",   "inp",   "tail"),
    "inp1b": ("pmosHV", 125,  2,  5, "loadp",   "inp",   "tail"),
    "inp2a": ("pmosHV", 125,  2,  5, "loadp",   "inp",   "tail"),
    "inp2b": ("pmosHV", 125,  2,  5, "loadp",   "inp",   "tail"),
    "inn1a": ("pmosHV", 125,  2,  5, "loadn",   "inn",   "tail"),
    "inn1b": ("pmosHV", 125,  2,  5, "loadn",   "inn",   "tail"),
    "inn2a": ("pmosHV", 125,  2,  5, "loadn",   "inn",   "tail"),
    "inn2b": ("pmosHV", 125,  2,  5, "loadn",   "inn",   "tail"),
    "qd1":   ("pmosHV", 25,   2,  1, "tail",    "tail",  "tail"),
    "qd2":   ("pmosHV", 25,   2,  1, "tail",    "tail",  "tail"),
    "qd3":   ("pmosHV", 25,   2,  1, "tail",    "tail",  "tail"),
    "qd4":   ("pmosHV", 25,   2,  1, "tail",    "tail",  "tail"),
    "cp":    ("nmos",   20,   5,  8, "out",     "bn",    "cp"),
    "cn":    ("nmos",   20,   5,  8, "pgate",   "vbnc",  "cn"),
    "bnt":   ("pmos",   1.6,  4,  1, "bnt",     "vbp",   "vdd"),
    "bnm":   ("pmos",   4,    2,  1, "bn",      "cp",    "bnt"),
    "bnr":   ("pmos",   4,    2,  1, "bnd",     "cn",    "bnt"),
    "bnld":  ("nmos",   1,    4,  1, "bnd",     "bnd",   "vss"),
    "bnlo":  ("nmos",   1,    4,  1, "bn",      "bnd",   "vss"),
    "bp":    ("pmos",   50,   1,  5, "bp",      "poc",   "vdd"),
    "bpl":   ("nmos",   1,    10, 1, "bp",      "vbn",   "vss"),
    "pdc":   ("pmos",   20,   2,  2, "pgate",   "vbpc",  "pdc"),
    "poc":   ("pmos",   20,   2,  2, "out",     "bp",    "poc"),
    "fol":   ("nmos",   0.5,  20, 1, "vdd",     "out",   "shifted"),
    "sink":  ("nmos",   1,    10, 1, "shifted", "vbn",   "vss"),
}

# The 16-finger mirror devices are drawn as two halves of 8 fingers, so the
# pd and po stacks can share a centroid in each row.
for level, (drain_d, drain_o, source_d, source_o) in enumerate(
        [("pd1", "po1", "vdd", "vdd"), ("pd2", "po2", "pd1", "po1"), ("pdc", "poc", "pd2", "po2")], start=1):
    for half in "ab":
        DEVICES[f"pd{level}{half}"] = ("pmos", 80, 10, 8, drain_d, "pgate", source_d)
        DEVICES[f"po{level}{half}"] = ("pmos", 80, 10, 8, drain_o, "pgate", source_o)

# The 6-finger load and mirror devices are drawn as two halves of 3 fingers,
# so the four stacks can share a centroid at every level.
STACKS = {"lp": ("loadp", "loadp"), "ln": ("loadn", "loadn"), "mp": ("cp", "loadp"), "mn": ("cn", "loadn")}
for stack, (top_drain, gate) in STACKS.items():
    for level in range(1, 5):
        drain = top_drain if level == 1 else f"{stack}{level - 1}"
        source = "vss" if level == 4 else f"{stack}{level}"
        for half in "ab":
            DEVICES[f"{stack}{level}{half}"] = ("nmos", 30, 15, 3, drain, gate, source)

# Row-end dummies of the mirror and stack rows, one finger of the same size,
# every terminal on the supply of their well. LVS drops them as shorted.
for row in range(1, 4):
    for side in "lr":
        DEVICES[f"pdum{row}{side}"] = ("pmos", 10, 10, 1, "vdd", "vdd", "vdd")
for row in range(1, 5):
    for side in "lr":
        DEVICES[f"ndum{row}{side}"] = ("nmos", 10, 15, 1, "vss", "vss", "vss")

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------


def kit_cells(variants):
    """Generate each PCell variant once with KLayout and read it back."""
    sys.path.insert(0, str(KLAYOUT_PATH / "python"))
    sys.path.insert(0, str(KLAYOUT_PATH / "python" / "pycell4klayout-api" / "source" / "python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for key, (pcell, params) in variants.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        wrapper = layout.create_cell(key)
        wrapper.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        wrapper.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "kit.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    # Text, pin and marker shapes of the PCells are dropped, so the only labels
    # in the layout are the ports.
    cells = {}
    for cell in library.cells:
        if cell.name in variants:
            cell.filter([(layer, datatype) for layer, datatype in
                         {(p.layer, p.datatype) for p in cell.polygons}
                         if (layer, datatype) not in KEPT])
            cell.remove(*cell.labels)
            cells[cell.name] = cell
    return cells


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found

# ------------------------------------------------------------------------------
# Device cells with gate, source and drain bars
# ------------------------------------------------------------------------------


class Device:
    """A kit transistor with its gate bar on top, source bar below and drain
    bar in Metal2 across the middle."""

    def __init__(self, key, kit):
        self.cell = gdstk.Cell("dev_" + key)
        self.cell.add(gdstk.Reference(kit))
        activ = max(boxes(kit, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width = activ[2]
        self.height = activ[3]
        top = self.height
        strips = sorted({(b[0] + b[2]) / 2 for b in boxes(kit, M1) if b[1] <= 0.001 and b[3] >= top - 0.001})
        gates = sorted({(b[0], b[2]) for b in boxes(kit, POLY)})
        self.fingers = [(x0 + x1) / 2 for x0, x1 in gates]
        self.sources = strips[0::2]
        self.drains = strips[1::2]

        # gate bar
        box(self.cell, POLY, gates[0][0], top + 0.18, gates[-1][1], top + 0.60)
        for x in self.fingers:
            box(self.cell, CONT, x - 0.08, top + 0.31, x + 0.08, top + 0.47)
        box(self.cell, M1, self.fingers[0] - 0.2, top + 0.26, self.fingers[-1] + 0.2, top + 0.56)
        self.gate_y = top + 0.41

        # source bar
        for x in self.sources:
            box(self.cell, M1, x - 0.08, -0.62, x + 0.08, 0)
        box(self.cell, M1, self.sources[0] - 0.2, -0.62, self.sources[-1] + 0.2, -0.32)
        self.source_y = -0.47

        # drain bar
        self.drain_y = top / 2
        for x in self.drains:
            box(self.cell, M1, x - 0.105, self.drain_y - 0.145, x + 0.105, self.drain_y + 0.145)
            box(self.cell, VIA1, x - 0.095, self.drain_y - 0.095, x + 0.095, self.drain_y + 0.095)
        box(self.cell, M2, self.drains[0] - 0.3, self.drain_y - 0.15, self.drains[-1] + 0.3, self.drain_y + 0.15)


class Placed:
    def __init__(self, name, device, x, y):
        self.name = name
        self.device = device
        self.x = x
        self.y = y
        _, _, _, _, self.drain, self.gate, self.source = DEVICES[name]

    def net(self, terminal):
        return {"d": self.drain, "g": self.gate, "s": self.source}[terminal]

    def pin_y(self, terminal):
        device = self.device
        return self.y + {"d": device.drain_y, "g": device.gate_y, "s": device.source_y}[terminal]

    def pin_xs(self, terminal):
        device = self.device
        xs = {"d": device.drains, "g": device.fingers, "s": device.sources}[terminal]
        middle = self.x + device.width / 2
        return sorted((self.x + x for x in xs), key=lambda x: abs(x - middle))

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------


class Layout:
    def __init__(self, top, devices):
        self.top = top
        self.devices = devices
        self.placed = {}
        self.stubs = []        # (x, y0, y1, net) of every Metal2 stub

    def row(self, names, x, y, gap=2.0):
        for name in names:
            device = self.devices[name]
            self.top.add(gdstk.Reference(device.cell, (x, y)))
            self.placed[name] = Placed(name, device, x, y)
            x += device.width + gap
        return x - gap

    def via(self, layer_index, x, y):
        """One via between METALS[layer_index] and the metal above it."""
        box(self.top, VIAS[layer_index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pad(self, layer, x, y, size=0.4):
        box(self.top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias from METALS[low] up to METALS[high] with pads between."""
        for index in range(low, high):
            self.via(index, x, y)
            if index > low:
                self.pad(METALS[index], x, y)
        if high > low:
            self.pad(METALS[low], x, y)
            self.pad(METALS[high], x, y)

    def free(self, x, y0, y1, net):
        # Stubs of one net either coincide or keep the full distance, since
        # two vias that nearly overlap make one via of the wrong size (V2.a).
        low, high = min(y0, y1) - 0.5, max(y0, y1) + 0.5
        for sx, sy0, sy1, snet in self.stubs:
            apart = abs(sx - x)
            if (snet != net or apart > 0.001) and apart < CLEAR and sy1 > low and sy0 < high:
                return False
        return True

    def link(self, name, terminal, channel):
        """Metal2 stub from a device terminal to its net's track in a channel.
        It takes the first pin position, from the device centre outward, that
        clears the stubs of other nets."""
        placed = self.placed[name]
        net = placed.net(terminal)
        y0 = placed.pin_y(terminal)
        y1 = channel.lane(net)
        for x in placed.pin_xs(terminal):
            if self.free(x, y0, y1, net):
                break
        else:
            raise RuntimeError(f"no free stub for {name}.{terminal}")
        if terminal in "gs":
            self.via(0, x, y0)
        box(self.top, M2, x - WIRE / 2, min(y0, y1) - 0.15, x + WIRE / 2, max(y0, y1) + 0.15)
        self.via(1, x, y1)
        self.stubs.append((x, min(y0, y1), max(y0, y1), net))
        channel.touch(net, x)

    def tie_dummy(self, name, ring_x):
        """Every terminal of a row-end dummy joined to the ring beside it."""
        placed = self.placed[name]
        device = placed.device
        x, y, top = placed.x, placed.y, device.height
        strips = sorted(device.sources + device.drains)
        left = ring_x < x
        outer = x + (strips[0] + 0.08 if left else strips[-1] - 0.08)
        for strip in device.drains:
            box(self.top, M1, x + strip - 0.08, y - 0.62, x + strip + 0.08, y)
        box(self.top, M1, x + strips[0] - 0.2, y - 0.62, x + strips[-1] + 0.2, y - 0.32)
        gate_end = x + (device.fingers[0] if left else device.fingers[-1])
        box(self.top, M1, outer, y + top + 0.26, gate_end, y + top + 0.56)
        box(self.top, M1, ring_x, y - 0.62, outer, y + top + 0.56)

    def trunk(self, net, x, channels, extra=()):
        """Metal4 trunk joining the net's tracks in several channels."""
        ys = [channel.lane(net) for channel in channels] + list(extra)
        box(self.top, M4, x - WIRE / 2, min(ys) - 0.15, x + WIRE / 2, max(ys) + 0.15)
        for channel in channels:
            self.via(2, x, channel.lane(net))
            channel.touch(net, x)

    def label(self, layer, net, x, y, size=1.0):
        box(self.top, PINS[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.add(gdstk.Label(net, (x, y), layer=TEXTS[layer][0], texttype=TEXTS[layer][1]))


class Channel:
    """Horizontal Metal3 tracks between two device rows, one lane a net."""

    def __init__(self, bottom, nets):
        self.bottom = bottom
        self.nets = list(nets)
        self.spans = {}

    def lane(self, net):
        return self.bottom + 0.5 + LANE * self.nets.index(net)

    @property
    def top(self):
        return self.bottom + 0.5 + LANE * (len(self.nets) - 1) + 0.5

    def touch(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def draw(self, cell):
        for net, xs in self.spans.items():
            y = self.lane(net)
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            box(cell, M3, x0 - 0.15, y - WIRE / 2, x1 + 0.15, y + WIRE / 2)


def ring(cell, layer, outer, inner):
    outside = gdstk.rectangle(outer[:2], outer[2:])
    inside = gdstk.rectangle(inner[:2], inner[2:])
    cell.add(*gdstk.boolean(outside, inside, "not", layer=layer[0], datatype=layer[1]))


def grow(rect, size):
    return (rect[0] - size, rect[1] - size, rect[2] + size, rect[3] + size)


def tap_ring(cell, inner, substrate, width=1.0):
    """Tie ring of the given width around the inner box: a substrate tie in
    pSD, or an NWell tie without it."""
    outer = grow(inner, width)
    ring(cell, ACTIV, outer, inner)
    ring(cell, M1, grow(outer, -0.1), grow(inner, 0.1))
    if substrate:
        ring(cell, PSD, grow(outer, 0.1), grow(inner, -0.1))
    middle = width / 2
    for y in (outer[1] + middle, inner[3] + middle):
        contact_row(cell, outer[0] + 0.4, outer[2] - 0.4, y)
    for x in (outer[0] + middle, inner[2] + middle):
        contact_column(cell, x, inner[1] + 0.4, inner[3] - 0.4)
    return outer


def tap_strip(cell, x0, y0, x1, y1, substrate):
    """Tie strip across a block, joined to its ring at both ends."""
    box(cell, ACTIV, x0, y0, x1, y1)
    if substrate:
        box(cell, PSD, x0, y0 - 0.1, x1, y1 + 0.1)
    box(cell, M1, x0 - 0.2, y0 + 0.1, x1 + 0.2, y1 - 0.1)
    contact_row(cell, x0 + 0.4, x1 - 0.4, (y0 + y1) / 2)


def contact_row(cell, x0, x1, y):
    x = x0
    while x <= x1:
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 0.5


def contact_column(cell, x, y0, y1):
    y = y0
    while y <= y1:
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        y += 0.5

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------


def main():
    variants = {"cap_out": ("cmim", {"w": "44.7u", "l": "44.7u"})}
    keys = {}
    for name, (kind, w, l, ng, *_) in DEVICES.items():
        keys[name] = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
        variants[keys[name]] = (kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    kit = kit_cells(variants)
    devices = {}
    for name, key in keys.items():
        devices.setdefault(key, Device(key, kit[key]))
        devices[name] = devices[key]

    top = gdstk.Cell("ota")
    layout = Layout(top, devices)
    channels = []

    def channel(bottom, nets):
        channels.append(Channel(bottom, nets))
        return channels[-1]

    def row_top(names):
        return max(layout.placed[name].y + layout.placed[name].device.height for name in names) + 0.6

    def row_width(names, gap=2.0):
        return sum(devices[name].width for name in names) + gap * (len(names) - 1)

    def to_ring(names, ring_y):
        for name in names:
            placed = layout.placed[name]
            sources = placed.device.sources
            box(top, M1, placed.x + sources[0] - 0.2, ring_y, placed.x + sources[-1] + 0.2, placed.y - 0.32)

    # ------------------------------------------------------------------------------
    # NMOS loads, mirrors and small devices
    # ------------------------------------------------------------------------------

    # The booster trunks pass east of the PMOS mirror, and the small NMOS row
    # ends short of them.
    mirror_rows = [[f"pdum{level}l", f"pd{level}a", f"po{level}a", f"po{level}b", f"pd{level}b", f"pdum{level}r"]
                   for level in range(1, 4)]
    booster_x = row_width(mirror_rows[0]) + 4.5
    pitch = 3.0

    # Each row holds one level of all four stacks, mirrored about its middle,
    # with every mirror beside its load.
    order = ["lp", "mp", "ln", "mn"]
    stack_rows = []
    for row, level in enumerate((4, 3, 2, 1), start=1):
        halves = [f"{stack}{level}a" for stack in order] + [f"{stack}{level}b" for stack in reversed(order)]
        stack_rows.append([f"ndum{row}l"] + halves + [f"ndum{row}r"])
    small_row = ["bpl", "sink", "bnld", "bnlo", "cn", "cp", "fol"]
    stack_lanes = [["lp3", "ln3", "mp3", "mn3", "loadp", "loadn"],
                   ["lp2", "ln2", "mp2", "mn2", "loadp", "loadn"],
                   ["lp1", "ln1", "mp1", "mn1", "loadp", "loadn"],
                   ["vss", "shifted", "cn", "cp", "loadp", "loadn"]]

    nmos_right = layout.row(stack_rows[0], 0, 0)
    nmos_inner = [-1.5, -1.5, nmos_right + 1.5, None]
    to_ring(stack_rows[0], -1.7)
    # Substrate strips above the second and fourth stack rows keep every NMOS
    # within 20 um of a tie (LU.b). The NWell strips in the quad and the PMOS
    # mirror do the same for LU.a.
    nmos_channels = []
    y = 0
    for level, names in enumerate(stack_rows):
        below = channel(row_top(names), stack_lanes[level])
        nmos_channels.append(below)
        y = below.top + 0.72
        if level in (1, 3):
            tap_strip(top, nmos_inner[0], below.top + 0.4, nmos_inner[2], below.top + 1.2, True)
            y = below.top + 2.32
        if level < 3:
            layout.row(stack_rows[level + 1], 0, y)
    layout.row(small_row, booster_x - 1.0 - row_width(small_row), y)
    c0 = channel(row_top(small_row), ["vbn", "vbnc", "bnd", "bn", "bp", "pgate", "vdd", "out"])
    nmos_inner[3] = c0.top + 0.5
    nmos_outer = tap_ring(top, nmos_inner, substrate=True)

    # The small devices have one pin a terminal, so their stubs go first.
    c4, c3, c2, c1 = nmos_channels
    for name in small_row:
        layout.link(name, "g", c0)
        layout.link(name, "s", c1)
    for name in ["bpl", "bnld", "bnlo", "cn", "cp", "fol"]:
        layout.link(name, "d", c0)
    layout.link("sink", "d", c1)
    for names in stack_rows:
        layout.tie_dummy(names[0], nmos_inner[0] - 0.2)
        layout.tie_dummy(names[-1], nmos_inner[2] + 0.2)
    for level, names in enumerate(stack_rows):
        above = nmos_channels[level]
        for name in names[1:-1]:
            layout.link(name, "g", above)
            layout.link(name, "d", above)
            if level > 0:
                layout.link(name, "s", nmos_channels[level - 1])
    for x in (nmos_inner[0] - 0.5, nmos_inner[2] + 0.5):
        layout.stack(x, c1.lane("vss"), 0, 2)
        c1.touch("vss", x)

    # ------------------------------------------------------------------------------
    # Input quad in its own well
    # ------------------------------------------------------------------------------

    band = nmos_outer[3] + 3.5
    quad_rows = [["qd3", "inn1b", "inp1b", "inp2b", "inn2b", "qd4"],
                 ["qd1", "inp1a", "inn1a", "inn2a", "inp2a", "qd2"]]
    quad_width = sum(devices[name].width for name in quad_rows[0]) + 1.0 * (len(quad_rows[0]) - 1)
    quad_x = -12.0 - quad_width
    quad_right = layout.row(quad_rows[0], quad_x, band + 2.5, gap=1.0)
    to_ring(quad_rows[0], band + 0.8)
    q2 = channel(row_top(quad_rows[0]), ["tail", "inp", "inn", "loadp", "loadn"])
    tap_strip(top, quad_x - 1.5, q2.top + 0.4, quad_right + 1.5, q2.top + 1.2, False)
    layout.row(quad_rows[1], quad_x, q2.top + 2.32, gap=1.0)
    q1 = channel(row_top(quad_rows[1]), ["inp", "inn", "loadp", "loadn", "tail"])
    quad_inner = (quad_x - 1.5, band + 1.0, quad_right + 1.5, q1.top + 0.5)
    quad_outer = tap_ring(top, quad_inner, substrate=False)
    box(top, NWELL, *grow(quad_outer, 0.5))
    box(top, TGO, quad_x - 0.9, band + 1.6, quad_right + 0.9, row_top(quad_rows[0]) + 0.3)
    box(top, TGO, quad_x - 0.9, q2.top + 1.5, quad_right + 0.9, row_top(quad_rows[1]) + 0.3)

    for names, above, below in ((quad_rows[0], q2, None), (quad_rows[1], q1, q2)):
        for name in names:
            layout.link(name, "g", above)
            layout.link(name, "d", above)
            if below is not None:
                layout.link(name, "s", below)
    for x in (quad_inner[0] - 0.5, quad_inner[2] + 0.5):
        layout.stack(x, q2.lane("tail"), 0, 2)
        q2.touch("tail", x)

    # ------------------------------------------------------------------------------
    # PMOS output mirror and small devices
    # ------------------------------------------------------------------------------

    pmos_bottom = band
    small_pmos = ["tail1", "tail2", "tail3", "tail4", "bnt", "bnm", "bnr", "bp", "pdc", "poc"]
    mirror_lanes = [["pgate", "pd1", "po1"], ["pgate", "pd2", "po2"],
                    ["pgate", "pdc", "poc", "vdd", "bnt"]]
    y = pmos_bottom + 1.0 + 1.5
    pmos_right = layout.row(mirror_rows[0], 0, y)
    to_ring(mirror_rows[0], y - 1.7)
    pmos_inner_x = (-1.5, pmos_right + 1.5)
    pmos_channels = []
    for level, names in enumerate(mirror_rows):
        pmos_channels.append(channel(row_top(names), mirror_lanes[level]))
        y = pmos_channels[-1].top + 0.72
        if level == 1:
            tap_strip(top, pmos_inner_x[0], pmos_channels[-1].top + 0.4, pmos_inner_x[1],
                      pmos_channels[-1].top + 1.2, False)
            y = pmos_channels[-1].top + 2.32
        if level < 2:
            layout.row(mirror_rows[level + 1], 0, y)
    layout.row(small_pmos, pmos_right - row_width(small_pmos), y)
    p4 = channel(row_top(small_pmos), ["vbp", "vbpc", "cp", "cn", "poc", "tail", "bnd", "bn", "bp", "out"])
    p1, p2, p3 = pmos_channels
    pmos_inner = (-1.5, pmos_bottom + 1.0, pmos_right + 1.5, p4.top + 0.5)
    pmos_outer = tap_ring(top, pmos_inner, substrate=False)
    box(top, NWELL, *grow(pmos_outer, 0.5))

    for names in mirror_rows:
        layout.tie_dummy(names[0], pmos_inner[0] - 0.2)
        layout.tie_dummy(names[-1], pmos_inner[2] + 0.2)
    for level, names in enumerate(mirror_rows):
        for name in names[1:-1]:
            layout.link(name, "g", pmos_channels[level])
            layout.link(name, "d", pmos_channels[level])
            if level > 0:
                layout.link(name, "s", pmos_channels[level - 1])
    for name in small_pmos:
        layout.link(name, "g", p4)
        layout.link(name, "s", p3)
    for name in ["tail1", "tail2", "tail3", "tail4", "bnm", "bnr", "bp", "poc"]:
        layout.link(name, "d", p4)
    for name in ["bnt", "pdc"]:
        layout.link(name, "d", p3)
    for x in (pmos_inner[0] - 0.5, pmos_inner[2] + 0.5):
        layout.stack(x, p3.lane("vdd"), 0, 2)
        p3.touch("vdd", x)

    # ------------------------------------------------------------------------------
    # Output capacitor
    # ------------------------------------------------------------------------------

    plate = 44.7
    cap_x = booster_x + 6 * pitch + 4.0
    cap_y = band + 4.0
    top.add(gdstk.Reference(kit["cap_out"], (cap_x, cap_y)))

    # ------------------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------------------

    # inn and inp run between vss shields, fed from the substrate ring by a
    # Metal3 rail below the quad
    west = quad_outer[0] - 3.0
    inputs = {"inn": west, "inp": west + 1.2}
    for net, x in inputs.items():
        layout.trunk(net, x, [q1, q2])
    rail_y = nmos_outer[3] - 0.5
    shield_top = max(lanes.lane(net) for lanes in (q1, q2) for net in inputs) + 1.0
    shields = [west - 0.6, west + 0.6, west + 1.8]
    for x in shields:
        box(top, M4, x - WIRE / 2, rail_y - 0.15, x + WIRE / 2, shield_top)
        layout.via(2, x, rail_y)
    box(top, M3, shields[0] - 0.15, rail_y - WIRE / 2, nmos_inner[0] - 0.5, rail_y + WIRE / 2)
    layout.stack(nmos_inner[0] - 0.5, rail_y, 0, 2)
    layout.trunk("loadp", quad_outer[2] + 1.5, [c1, c2, c3, c4, q1, q2])
    layout.trunk("loadn", quad_outer[2] + 2.5, [c1, c2, c3, c4, q1, q2])
    layout.trunk("tail", quad_outer[2] + 3.5, [q1, q2, p4])
    layout.trunk("poc", layout.placed["bp"].x - 1.0, [p3, p4])

    # Trunks of the booster and mirror nets are spread to keep their coupling
    # low. They pass east of the PMOS mirror, so that no mirror half lies under
    # one and the pd and po halves see the same metal above them.
    for index, (net, channels_joined) in enumerate((("pgate", [c0, p1, p2, p3]), ("cp", [c1, p4]),
                                                    ("cn", [c1, p4]), ("bn", [c0, p4]),
                                                    ("bnd", [c0, p4]), ("bp", [c0, p4]))):
        layout.trunk(net, booster_x + index * pitch, channels_joined)

    vdd_x = 208.0
    vdd_y = pmos_outer[1] + 0.5
    layout.trunk("vdd", vdd_x, [c0], extra=[vdd_y])
    layout.stack(vdd_x, vdd_y, 0, 3)

    # out reaches the top plate through TopMetal1, TopVia1 and a Metal5 island
    out_x = cap_x - 3.0
    out_y = cap_y + plate / 2
    layout.trunk("out", out_x, [c0, p4])
    layout.stack(out_x, out_y, 3, 4)
    layout.pad(M5, out_x, out_y, size=1.2)
    box(top, TV1, out_x - 0.21, out_y - 0.21, out_x + 0.21, out_y + 0.21)
    box(top, TM1, out_x - 1.0, out_y - 1.0, cap_x + 2.0, out_y + 1.0)

    # vss reaches the bottom plate from the substrate ring below it
    vss_x = min(cap_x + plate / 2, nmos_outer[2] - 2.0)
    vss_y = nmos_outer[3] - 0.5
    layout.stack(vss_x, vss_y, 0, 4)
    box(top, M5, vss_x - 1.0, vss_y - 0.3, vss_x + 1.0, cap_y)

    # ------------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------------

    edge = -4.0
    for net, lane_channel in (("vbn", c0), ("vbnc", c0), ("shifted", c1),
                              ("vbp", p4), ("vbpc", p4)):
        lane_channel.touch(net, edge)
        layout.label(M3, net, edge, lane_channel.lane(net), size=0.3)
    layout.label(M4, "inn", inputs["inn"], q1.lane("inn"), size=0.3)
    layout.label(M4, "inp", inputs["inp"], q1.lane("inp"), size=0.3)
    layout.label(M4, "out", out_x, p4.lane("out"), size=0.3)
    layout.label(M4, "vdd", vdd_x, vdd_y, size=0.3)
    layout.label(M5, "vss", vss_x, vss_y + 1.0, size=0.3)

    for item in channels:
        item.draw(top)

    library = gdstk.Library("moobia_ota", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
