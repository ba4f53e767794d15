import math
import re
import sys
from pathlib import Path

import klayout.db as db

# device sizes, in the schematic's order; twins must stay equal
SIZES = {
    # gm pair
    "xgmp": {"w": 48, "l": 0.15, "nf": 24},
    "xgmn": {"w": 48, "l": 0.15, "nf": 24},
    "xtail": {"w": 75, "l": 0.3, "nf": 25},
    # gate coupling
    "xccp": {"w": 14, "l": 14},
    "xccn": {"w": 14, "l": 14},
    "xrgp": {"w": 0.35, "l": 4.4},
    "xrgn": {"w": 0.35, "l": 4.4},
    # followers and sinks
    "xfp": {"w": 40, "l": 0.15, "nf": 20},
    "xfn": {"w": 40, "l": 0.15, "nf": 20},
    "xsp": {"w": 27, "l": 0.3, "nf": 9},
    "xsn": {"w": 27, "l": 0.3, "nf": 9},
    "xcsp": {"w": 7, "l": 7},
    "xcsn": {"w": 7, "l": 7},
    "xrsp": {"w": 0.35, "l": 4.4},
    "xrsn": {"w": 0.35, "l": 4.4},
    # rf pair, drain return, l3 short, fixed mims
    "xrfp": {"w": 16, "l": 0.15, "nf": 8},
    "xrfn": {"w": 16, "l": 0.15, "nf": 8},
    "xcgp": {"w": 10.35, "l": 10.35},
    "xcgn": {"w": 10.35, "l": 10.35},
    "xclamp": {"w": 20, "l": 0.15, "nf": 10},
    "xcrd": {"w": 20, "l": 20},
    "xshort": {"w": 80, "l": 0.15, "nf": 40},
    "xfixp": {"w": 4.6, "l": 4.6},
    "xfixn": {"w": 4.6, "l": 4.6},
    # bank, one entry for every unit K of every bit N
    "xcapNpK": {"w": 3.55, "l": 3.55},
    "xcapNnK": {"w": 3.55, "l": 3.55},
    "xswNaK": {"w": 6.5, "l": 0.15, "nf": 2},
    "xswNbK": {"w": 6.5, "l": 0.15, "nf": 2},
    "xbiasNp": {"w": 0.35, "l": 53},
    "xbiasNn": {"w": 0.35, "l": 53},
    "xinvNn": {"w": 1, "l": 0.15, "nf": 1},
    "xinvNp": {"w": 2, "l": 0.15, "nf": 1},
    "xlvlNn": {"w": 1, "l": 0.15, "nf": 1},
    "xlvlNp": {"w": 2, "l": 0.15, "nf": 1},
    # varactor
    "xcouplep": {"w": 10.5, "l": 10.5},
    "xcouplen": {"w": 10.5, "l": 10.5},
    "xvarp": {"w": 26, "l": 0.5, "nf": 4},
    "xvarn": {"w": 26, "l": 0.5, "nf": 4},
    "xgatep": {"w": 0.35, "l": 64},
    "xgaten": {"w": 0.35, "l": 64},
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# drawing rules, um
CONTACT = 0.17
CONTACT_TO_GATE = 0.08
BUS_HEIGHT = 0.32
BUS_PITCH = 0.6
BAR_HEIGHT = 0.33
BAR_PITCH = 0.54
TAP_WIDTH = 0.41
TAP_GAP = 0.3


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


def spread(low, high, size, space):
    """Centres of as many cuts of size as fit in [low, high] at the given spacing, centred."""
    count = max(1, int(math.floor((high - low + space) / (size + space) + 1e-9)))
    used = count * size + (count - 1) * space
    start = low + (high - low - used) / 2 + size / 2
    return [snap(start + k * (size + space)) for k in range(count)]


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, x0, y0, x1, y1):
        pin = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.cell.shapes(self.layout.layer(*PIN_LAYERS[layer])).insert(pin)
        self.cell.shapes(self.layout.layer(*TEXT_LAYERS[layer])).insert(db.Text(text, nm(x), nm(y)))

    def place(self, child, x, y, mirror=False):
        transform = db.Trans(2, True, nm(x), nm(y)) if mirror else db.Trans(nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), transform))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.38)
        self.box("met3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.2, y - 0.31, x + 0.2, y + 0.31)
        self.square("met4", x, y, 0.4)

    def stack(self, x, y):
        self.via2(x, y)
        self.via3(x, y)


class Device:
    """A drawn device cell with its terminals as horizontal buses: {label: (layer, y, x0, x1)} in cell units."""

    def __init__(self, drawing, buses, box):
        self.drawing, self.buses, self.box = drawing, buses, box
        self.cell = drawing.cell
        self.centre = snap((box[0] + box[2]) / 2)
        self.metal4 = []

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def mos(layout, name, kind, finger, length, segments, above, below, body=None, ties=(), span=0.0):
    """A MOS row of one or more diffusions. Each segment is (columns, gates) of labels, and a label
    names a bus. above lists the diffusion buses from the diffusion outwards, below the gate labels
    by level, nearest first. body names the bus that the end taps join (None: no taps). ties are
    pairs of buses strapped together at the right end. span widens the buses to at least that many um."""
    drawing = Drawing(layout, name)
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    pitch = snap(length + CONTACT + 2 * CONTACT_TO_GATE)
    licons = spread(0.06, finger - 0.06, CONTACT, CONTACT)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    mcons = spread(licons[0] - 0.085, li_high, CONTACT, 0.19)
    top = max(finger, li_high)
    bus_y = {label: snap(top + 0.45 + k * BUS_PITCH) for k, label in enumerate(above)}
    level = {label: k for k, label in enumerate(below)}
    bar_top = [snap(-0.16 - k * BAR_PITCH) for k in range(len(below))]
    lowest = bar_top[-1] - BAR_HEIGHT
    gate_y = {label: snap(lowest - 0.45 - k * BUS_PITCH) for k, label in enumerate(below)}
    bus_y.update(gate_y)

    columns, x = [], 0.0
    if body:
        x += TAP_WIDTH + TAP_GAP + 0.145
    diff_edges = []
    for seg_columns, seg_gates in segments:
        start = x
        for k, label in enumerate(seg_columns):
            columns.append((snap(x), label))
            if k < len(seg_gates):
                gx = snap(x + pitch / 2)
                drawing.box("poly", gx - length / 2, finger, gx + length / 2, finger + 0.13)
                columns.append((gx, ("gate", seg_gates[k])))
                x += pitch
        diff_edges.append((snap(start - 0.145), snap(x + 0.145)))
        x += 0.29 + 0.27
    x -= 0.29 + 0.27

    for x0, x1 in diff_edges:
        drawing.box("diff", x0, 0, x1, finger)
    edge = TAP_GAP / 2 if body else 0.125
    drawing.box(implant, diff_edges[0][0] - edge, -0.125, diff_edges[-1][1] + edge, finger + 0.125)

    contacts = [(cx, label) for cx, label in columns if not isinstance(label, tuple)]
    left_edge, right = diff_edges[0][0], diff_edges[-1][1]
    if body:
        left_tap = diff_edges[0][0] - TAP_GAP - TAP_WIDTH / 2
        right_tap = diff_edges[-1][1] + TAP_GAP + TAP_WIDTH / 2
        for tx in (left_tap, right_tap):
            drawing.box("tap", tx - TAP_WIDTH / 2, 0, tx + TAP_WIDTH / 2, finger)
            contacts.append((snap(tx), body))
        # tap implants butt the diffusion implant at the gap's middle
        drawing.box(tap_implant, left_tap - TAP_WIDTH / 2 - 0.125, -0.125, diff_edges[0][0] - TAP_GAP / 2, finger + 0.125)
        drawing.box(tap_implant, diff_edges[-1][1] + TAP_GAP / 2, -0.125, right_tap + TAP_WIDTH / 2 + 0.125, finger + 0.125)
        left_edge, right = left_tap - TAP_WIDTH / 2, right_tap + TAP_WIDTH / 2
    device_right = right

    # source, drain and tap columns
    for cx, label in contacts:
        for cy in licons:
            drawing.square("licon", cx, cy, CONTACT)
        drawing.box("li", cx - 0.085, li_low, cx + 0.085, li_high)
        for cy in mcons:
            drawing.square("mcon", cx, cy, CONTACT)
        drawing.box("met1", cx - 0.115, mcons[0] - 0.145, cx + 0.115, bus_y[label])
        drawing.via1(cx, bus_y[label])

    # gate bars by level, one per run of equal labels
    gates = [(cx, label[1]) for cx, label in columns if isinstance(label, tuple)]
    runs = []
    for gx, label in gates:
        if runs and runs[-1][0] == label and abs(gx - runs[-1][2] - pitch) < 0.01:
            runs[-1][2] = gx
        else:
            runs.append([label, gx, gx])
    for label, first, last in runs:
        top_edge = bar_top[level[label]]
        x0 = min(first - length / 2, (first + last) / 2 - BAR_HEIGHT / 2)
        x1 = max(last + length / 2, (first + last) / 2 + BAR_HEIGHT / 2)
        x0, x1 = snap(x0), snap(x1)
        for gx in (g for g, lab in gates if lab == label and first - 0.01 <= g <= last + 0.01):
            drawing.box("poly", gx - length / 2, top_edge, gx + length / 2, finger)
        drawing.box("poly", x0, top_edge - BAR_HEIGHT, x1, top_edge)
        cy = snap(top_edge - BAR_HEIGHT / 2)
        cuts = spread(x0 + 0.08, x1 - 0.08, CONTACT, CONTACT)
        for cx in cuts:
            drawing.square("licon", cx, cy, CONTACT)
        li0, li1 = min(x0, cuts[0] - 0.185), max(x1, cuts[-1] + 0.185)
        drawing.box("li", li0, cy - 0.085, li1, cy + 0.085)
        vias = spread(li0, li1, CONTACT, 0.19)
        for cx in vias:
            drawing.square("mcon", cx, cy, CONTACT)
        drawing.box("met1", vias[0] - 0.145, cy - 0.115, vias[-1] + 0.145, cy + 0.115)
        middle = snap((first + last) / 2)
        drawing.box("met1", middle - 0.16, gate_y[label], middle + 0.16, cy)
        drawing.via1(middle, gate_y[label])
    drawing.box("npc", min(r[1] for r in runs) - 0.4, lowest - 0.02,
                max(r[2] for r in runs) + 0.4, -0.1)

    # straps between buses at the right end
    strap = right + 0.45
    for first, second in ties:
        drawing.box("met1", strap - 0.16, bus_y[first], strap + 0.16, bus_y[second])
        drawing.via1(strap, bus_y[first])
        drawing.via1(strap, bus_y[second])
        strap += 0.6
    if ties:
        right = strap - 0.6 + 0.16

    x0, x1 = left_edge - 0.16, right + 0.16
    if x1 - x0 < span:
        grow = (span - (x1 - x0)) / 2
        x0, x1 = x0 - grow, x1 + grow
    x0, x1 = snap(x0), snap(x1)
    buses = {}
    for label, y in bus_y.items():
        drawing.box("met2", x0, y - BUS_HEIGHT / 2, x1, y + BUS_HEIGHT / 2)
        buses[label] = ("met2", y, x0, x1)

    low, high = min(bus_y.values()) - BUS_HEIGHT / 2, max(bus_y.values()) + BUS_HEIGHT / 2
    if kind == "p":
        well = (left_edge - 0.18, -0.18, device_right + 0.18, finger + 0.18)
        drawing.box("nwell", *well)
        low, high = min(low, well[1]), max(high, well[3])
        x0, x1 = min(x0, well[0]), max(x1, well[2])
    device = Device(drawing, buses, (x0, low, x1, high))
    device.centre = snap((diff_edges[0][0] + diff_edges[-1][1]) / 2)
    return device


def mim(layout, name, width, length, pad_left=False, pad=2.0):
    """cap_mim_m3_1 on its own met3 plate: 'top' is the met4 over capm, 'bottom' a met4 pad on the plate's right
    (or left)."""
    drawing = Drawing(layout, name)
    drawing.box("capm", 0, 0, width, length)
    for cx in spread(0.3, width - 0.3, 0.2, 0.2):
        for cy in spread(0.3, length - 0.3, 0.2, 0.2):
            drawing.square("via3", cx, cy, 0.2)
    drawing.box("met4", 0.195, 0.195, width - 0.195, length - 0.195)
    contact = -0.6 - pad if pad_left else width + 0.6
    low, high = min(0.0, contact), max(width, contact + pad)
    drawing.box("met3", low - 0.2, -0.2, high + 0.2, length + 0.2)
    for cy in spread(0.3, length - 0.3, 0.2, 0.2):
        for cx in spread(contact + 0.2, contact + pad - 0.2, 0.2, 0.2):
            drawing.square("via3", cx, cy, 0.2)
    drawing.box("met4", contact, 0.195, contact + pad, length - 0.195)
    buses = {"top": ("met4", length - 0.195, 0.195, width - 0.195), "bottom": ("met4", length - 0.195, contact, contact + pad)}
    device = Device(drawing, buses, (low - 0.2, -0.2, high + 0.2, length + 0.2))
    device.metal4 = [("top", 0.195, 0.195, width - 0.195, length - 0.195), ("bottom", contact, 0.195, contact + pad, length - 0.195)]
    return device


def capm_on_plate(drawing, x, y, width, length):
    """A capm with its top contacts at (x, y), lower left; the met3 plate is drawn by the caller."""
    drawing.box("capm", x, y, x + width, y + length)
    for cx in spread(x + 0.3, x + width - 0.3, 0.2, 0.2):
        for cy in spread(y + 0.3, y + length - 0.3, 0.2, 0.2):
            drawing.square("via3", cx, cy, 0.2)
    drawing.box("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)


def resistor(layout, name, width, length, segments, pitch=1.2):
    """res_high_po folded into an odd number of stripes joined in series; buses 'a' below and 'b' above."""
    drawing = Drawing(layout, name)
    piece = snap(length / segments)
    head = 2.08
    total = piece + 2 * head
    centres = [k * pitch for k in range(segments)]
    for k, cx in enumerate(centres):
        drawing.box("poly", cx - width / 2, 0, cx + width / 2, total)
        drawing.box("polyres", cx - width / 2, head, cx + width / 2, head + piece)
        for low in (0.08, head + piece):
            drawing.box("licon", cx - 0.095, low, cx + 0.095, low + 2.0)
            drawing.box("li", cx - width / 2, low - 0.08, cx + width / 2, low + 2.08)
            cuts = spread(low, low + 2.0, CONTACT, 0.19)
            for cy in cuts:
                drawing.square("mcon", cx, cy, CONTACT)
            drawing.box("met1", cx - 0.125, cuts[0] - 0.145, cx + 0.125, cuts[-1] + 0.145)
    for k in range(segments - 1):
        low = head + piece if k % 2 == 0 else 0.08
        drawing.box("met1", centres[k] - 0.125, low + 0.5, centres[k + 1] + 0.125, low + 1.5)
    x0, x1 = centres[0] - 0.635, centres[-1] + 0.635
    drawing.box("rpm", x0, -0.2, x1, total + 0.2)
    drawing.box("psdm", x0, -0.2, x1, total + 0.2)
    drawing.box("npc", centres[0] - 0.27, -0.095, centres[-1] + 0.27, total + 0.095)
    bottom, top = -0.8, total + 0.8
    drawing.box("met1", centres[0] - 0.16, bottom, centres[0] + 0.16, 1.0)
    drawing.via1(centres[0], bottom)
    drawing.box("met1", centres[-1] - 0.16, total - 1.0, centres[-1] + 0.16, top)
    drawing.via1(centres[-1], top)
    span = max(x1 - x0, 3.2)
    bx0 = (x0 + x1) / 2 - span / 2
    for y in (bottom, top):
        drawing.box("met2", bx0, y - BUS_HEIGHT / 2, bx0 + span, y + BUS_HEIGHT / 2)
    buses = {"a": ("met2", bottom, bx0, bx0 + span), "b": ("met2", top, bx0, bx0 + span)}
    return Device(drawing, buses, (bx0, bottom - 0.16, bx0 + span, top + 0.16))


ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "vco_core.spice"
OUTPUT = ROOT / "build" / "gds" / "vco_core.gds"

ROW_GAPS = (2.0, 3.0, 4.0, 5.0, 6.0)
ROW_SPACE = 1.6
GRID = 0.35
WIRE = 0.4
WIDE = 1.0
SPACE = 0.3
TRACK_SPACE = 0.4
PLATE_SPACE = 1.3
BIT_UNITS = {3: 8, 2: 4, 1: 2, 0: 1}
PORTS = "vdd vss tankp tankn rfgp rfgn outp outn vtune range bank3 bank2 bank1 bank0 vtail vsink vgate vvar rfdrain vbank".split()

# channel tracks from the rows up; twins share a track, one on each side of the axis, and a quiet
# track separates the two halves of every differential pair that runs in parallel
TRACKS = [("outp", "outn"), ("gaten", "gatep"), ("tankp", "tankn"), ("sinkp",), ("vdd",), ("sinkn",), ("varp", "varn"),
          ("rfgp",), ("vss",), ("rfgn",), ("tail",), ("vtail",), ("vtune",), ("vvar",), ("vgate",), ("vsink",), ("range",),
          ("vbank",), ("rfdrain",)]
TRACKS += [(f"bank{bit}",) for bit in BIT_UNITS] + [(f"bias{bit}",) for bit in BIT_UNITS]
TRACKS += [(f"gate{bit}",) for bit in BIT_UNITS] + [(f"bit{bit}_p", f"bit{bit}_n") for bit in BIT_UNITS]
ORDER = [net for group in TRACKS for net in group]
LEFT = {group[0] for group in TRACKS if len(group) == 2}
RIGHT = {group[1] for group in TRACKS if len(group) == 2}

# spine trunks, left to right
TRUNKS = [f"bit{bit}_p" for bit in (0, 1, 2, 3)] + ["gate3", "gate2", "vss", "gate1", "gate0"] + [f"bit{bit}_n" for bit in (3, 2, 1, 0)]


def fingers(nf, first, second, dummies=False):
    """Columns, gates and straps of one device: dummies at both ends are tied to their outer column's bus."""
    columns = [first if k % 2 == 0 else second for k in range(nf + 1)]
    gates = ["g"] * nf
    ties = []
    if dummies:
        columns = [columns[0]] + columns + [columns[-1]]
        left, right = "x" + columns[0], "x" + columns[-1]
        gates = [left] + gates + [right]
        ties = [(label, label[1:]) for label in dict.fromkeys([left, right])]
    return columns, gates, ties


def interleaved(units, source):
    """An interdigitated pair on a shared source: each unit is two fingers around its own drain."""
    columns, gates = [source, source], ["x" + source]
    for unit in units:
        gates += ["g" + unit, "g" + unit]
        columns += ["d" + unit, source]
    gates.append("x" + source)
    columns.append(source)
    return columns, gates


def check_sizes():
    """Stop when the table and the schematic disagree, naming each entry that differs."""
    wrong, seen = set(), set()
    for line in NETLIST.read_text().splitlines():
        if not line.startswith("x"):
            continue
        words = line.split("$")[0].split()
        key = re.sub(r"^(xcap)\d([pn])\d+$", r"\1N\2K", words[0])
        key = re.sub(r"^(xsw)\d([ab])\d+$", r"\1N\2K", key)
        key = re.sub(r"^(xbias|xinv|xlvl)\d([pn])$", r"\1N\2", key)
        values = dict(word.split("=") for word in words if "=" in word)
        seen.add(key)
        if SIZES.get(key) != {k: float(values[k]) for k in ("w", "l", "nf") if k in values}:
            wrong.add(key)
    wrong |= set(SIZES) - seen
    if wrong:
        sys.exit("sizes differ from spice/vco_core.spice: " + ", ".join(sorted(wrong)))
    twins = [(key, key[:-1] + "n") for key in SIZES if key.endswith("p") and not key.startswith(("xinv", "xlvl"))]
    for key, twin in twins + [("xcapNpK", "xcapNnK"), ("xswNaK", "xswNbK")]:
        if twin in SIZES and SIZES[key] != SIZES[twin]:
            sys.exit(f"{key} and {twin} differ; the layout draws one and mirrors it into the other")


def stripes(length):
    """An odd count, so both ends of a folded resistor land on its own buses; 6.5 um stripes keep row b short."""
    count = max(1, math.ceil(length / 13.0))
    return count + 1 - count % 2


class NoRoom(Exception):
    pass


class Placed:
    def __init__(self, device, x, y, mirror, nets):
        self.device, self.x, self.y, self.mirror, self.nets = device, x, y, mirror, nets

    def span(self, x0, x1):
        return (self.x - x1, self.x - x0) if self.mirror else (self.x + x0, self.x + x1)

    @property
    def box(self):
        x0, x1 = self.span(self.device.box[0], self.device.box[2])
        return x0, self.y + self.device.box[1], x1, self.y + self.device.box[3]


class Pin:
    def __init__(self, net, layer, y, x0, x1):
        self.net, self.layer, self.y, self.x0, self.x1 = net, layer, y, x0, x1
        self.twin, self.x = None, None


class Core:
    def __init__(self, layout, gap):
        self.layout, self.gap = layout, gap
        self.top = Drawing(layout, "vco_core")
        self.placed, self.pins, self.blocked, self.risers = [], [], [], []

    def put(self, device, x, y, mirror, nets):
        placed = Placed(device, x, y, mirror, nets)
        self.top.place(device.drawing, x, y, mirror)
        self.placed.append(placed)
        pins = {}
        for label, net in nets.items():
            if net is None:
                continue
            layer, by, bx0, bx1 = device.buses[label]
            x0, x1 = placed.span(bx0, bx1)
            pins[label] = Pin(net, layer, y + by, x0, x1)
            self.pins.append(pins[label])
        for label, mx0, my0, mx1, my1 in device.metal4:
            x0, x1 = placed.span(mx0, mx1)
            self.blocked.append((nets[label], x0, y + my0, x1, y + my1))
        return placed, pins

    def row(self, y, centre, pairs, left=(), right=()):
        """Place a row bottom-aligned at y: the centre device on the axis, twins mirrored outwards, then singles."""
        highs = []
        device, nets = centre
        placed, pins = self.put(device, -device.centre, y - device.box[1], False, nets)
        frontier_left, frontier_right = placed.box[0], placed.box[2]
        highs.append(placed.box[3])
        centre_pins = pins
        for device, nets_left, nets_right in pairs:
            frontier = max(-frontier_left, frontier_right) + self.gap
            _, pins_left = self.put(device, -frontier - device.box[2], y - device.box[1], False, nets_left)
            placed, pins_right = self.put(device, frontier + device.box[2], y - device.box[1], True, nets_right)
            for label in pins_left:
                pins_left[label].twin, pins_right[label].twin = pins_right[label], pins_left[label]
            frontier_left, frontier_right = -frontier - device.width, frontier + device.width
            highs.append(placed.box[3])
        for device, nets in left:
            placed, _ = self.put(device, frontier_left - self.gap - device.box[2], y - device.box[1], False, nets)
            frontier_left = placed.box[0]
            highs.append(placed.box[3])
        for device, nets in right:
            placed, _ = self.put(device, frontier_right + self.gap - device.box[0], y - device.box[1], False, nets)
            frontier_right = placed.box[2]
            highs.append(placed.box[3])
        return max(highs), centre_pins

    def free(self, net, x, half, y0, y1):
        for other, ox0, oy0, ox1, oy1 in self.blocked:
            offset = abs(x - (ox0 + ox1) / 2)
            if other == net and offset < 0.01:
                continue
            clear = SPACE - 1e-6
            if x - half - clear < ox1 and x + half + clear > ox0 and y0 - clear < oy1 and y1 + clear > oy0:
                return False
        return True

    def claim(self, pin, x, track_y, half):
        low, high = sorted((pin.y - 0.25, track_y + 0.25))
        pin.x = x
        self.blocked.append((pin.net, x - half, low, x + half, high))

    def choose(self, pin, track_y, half, side):
        middle = (pin.x0 + pin.x1) / 2
        margin = half if pin.layer == "met4" else 0.45
        candidates = [(0.0, snap(middle))] if pin.layer == "met4" else []
        start, stop = math.ceil((pin.x0 + margin) / GRID), math.floor((pin.x1 - margin) / GRID)
        for k in range(start, stop + 1):
            x = snap(k * GRID)
            if side and x * side < 0.6:
                continue
            candidates.append((abs(x - middle), x))
        # a mirrored pair of risers first, a lone one where the other side is taken
        twin = pin.twin if pin.twin is not None and pin.twin.x is None else None
        for paired in ((True, False) if twin else (False,)):
            for _, x in sorted(candidates):
                if not self.free(pin.net, x, half, *sorted((pin.y - 0.25, track_y + 0.25))):
                    continue
                if paired:
                    twin_track = self.track_y[twin.net]
                    if not self.free(twin.net, -x, half, *sorted((twin.y - 0.25, twin_track + 0.25))):
                        continue
                    self.claim(twin, -x, twin_track, half)
                self.claim(pin, x, track_y, half)
                return
        raise NoRoom(f"no room for a {pin.net} riser between x {pin.x0:.2f} and {pin.x1:.2f} at y {pin.y:.2f}")


def main():
    check_sizes()
    # rows spread out until every riser finds a free place
    for gap in ROW_GAPS:
        try:
            return draw(gap)
        except NoRoom as problem:
            print(f"row gap {gap} um: {problem}")
    sys.exit("no row gap leaves room for every riser")


def draw(gap):
    layout = db.Layout()
    layout.dbu = 0.001
    core = Core(layout, gap)
    size = SIZES

    def transistor(name, kind, columns, gates, above, below, body=None, ties=(), span=0.0):
        entry = size[name]
        return mos(layout, name, kind, entry["w"] / entry["nf"], entry["l"], [(columns, gates)], above, below, body, ties, span)

    def plain(name, kind, first, second, above, body, dummies=False, span=3.2, extra_ties=()):
        columns, gates, ties = fingers(int(size[name]["nf"]), first, second, dummies)
        below = ["g"] + [label for label in dict.fromkeys(gates) if label != "g"]
        return transistor(name, kind, columns, gates, above, below, body, list(ties) + list(extra_ties), span)

    def res(name):
        entry = size[name]
        return resistor(layout, name, entry["w"], entry["l"], stripes(entry["l"]))

    def cap(name, pad_left=False, pad=2.0):
        return mim(layout, name, size[name]["w"], size[name]["l"], pad_left, pad)

    # row a: tail, gate coupling, rf drain return, l3 short and bank drivers
    columns, gates, _ = fingers(int(size["xtail"]["nf"]), "s", "d")
    tail = transistor("xtail", "n", columns, gates, ["d", "s"], ["g"], body="s")
    clamp = plain("xclamp", "n", "s", "d", ["d", "s"], "s", extra_ties=[("g", "d")])
    drain_cap = cap("xcrd")
    short = plain("xshort", "p", "s", "d", ["d", "s", "b"], "b")
    left_singles = [(clamp, {"d": "rfdrain", "s": "vss"}), (drain_cap, {"top": "rfdrain", "bottom": "vss"})]
    right_singles = [(short, {"d": "rfgp", "g": "range", "s": "rfgn", "b": "vdd"})]
    inverter_n, inverter_p, shifter_n, shifter_p = (plain(name, name[-1], "s", "d", ["d", "s"], "s", span=4.5)
                                                    for name in ("xinvNn", "xinvNp", "xlvlNn", "xlvlNp"))
    for bit in BIT_UNITS:
        side = left_singles if bit >= 2 else right_singles
        side += [(inverter_n, {"d": f"gate{bit}", "g": f"bank{bit}", "s": "vss"}),
                 (inverter_p, {"d": f"gate{bit}", "g": f"bank{bit}", "s": "vdd"}),
                 (shifter_n, {"d": f"bias{bit}", "g": f"gate{bit}", "s": "vss"}),
                 (shifter_p, {"d": f"bias{bit}", "g": f"gate{bit}", "s": "vbank"})]
    couple_gate = cap("xccp", pad_left=True, pad=1.0)
    row_a_top, _ = core.row(0.0, (tail, {"d": "tail", "g": "vtail", "s": "vss"}),
                            [(couple_gate, {"top": "gaten", "bottom": "outp"}, {"top": "gatep", "bottom": "outn"})],
                            left_singles, right_singles)

    # row b: gm pair on the axis, then twins outwards, each half of the loop on its own side
    if size["xgmp"]["nf"] % 2:
        sys.exit("xgmp and xgmn need an even nf: each interleaved unit is two fingers around its own drain")
    columns, gates = interleaved("ab" * int(size["xgmp"]["nf"] // 2), "t")
    gm = transistor("xgmp", "n", columns, gates, ["da", "db", "t", "b"], ["xt", "ga", "gb"], body="b", ties=[("xt", "t")])
    gm.cell.name = "xgmp_xgmn"
    follower = plain("xfp", "n", "s", "d", ["d", "s", "b"], "b")
    sink = plain("xsp", "n", "s", "d", ["d", "s"], "s")
    rf = plain("xrfp", "p", "s", "d", ["d", "s"], "s", dummies=True)
    varactor = plain("xvarp", "n", "t", "t", ["t", "b"], "b")
    pairs = [
        (res("xrgp"), {"a": "gaten", "b": "vgate"}, {"a": "gatep", "b": "vgate"}),
        (follower, {"d": "vdd", "g": "tankp", "s": "outp", "b": "vss"}, {"d": "vdd", "g": "tankn", "s": "outn", "b": "vss"}),
        (sink, {"d": "outp", "g": "sinkp", "s": "vss"}, {"d": "outn", "g": "sinkn", "s": "vss"}),
        (res("xrsp"), {"a": "sinkp", "b": "vsink"}, {"a": "sinkn", "b": "vsink"}),
        (rf, {"d": "rfdrain", "g": "rfgp", "s": "tankp"}, {"d": "rfdrain", "g": "rfgn", "s": "tankn"}),
        (varactor, {"t": "vtune", "g": "varp", "b": "vss"}, {"t": "vtune", "g": "varn", "b": "vss"}),
        (res("xgatep"), {"a": "varp", "b": "vvar"}, {"a": "varn", "b": "vvar"}),
    ]
    bias = res("xbiasNp")
    for bit in BIT_UNITS:
        pairs.append((bias, {"a": f"bit{bit}_p", "b": f"bias{bit}"}, {"a": f"bit{bit}_n", "b": f"bias{bit}"}))
    gm_nets = {"da": "tankp", "db": "tankn", "t": "tail", "b": "vss", "ga": "gatep", "gb": "gaten"}
    row_b_top, gm_pins = core.row(row_a_top + ROW_SPACE, (gm, gm_nets), pairs)
    gm_pins["da"].twin, gm_pins["db"].twin = gm_pins["db"], gm_pins["da"]
    gm_pins["ga"].twin, gm_pins["gb"].twin = gm_pins["gb"], gm_pins["ga"]

    # channel tracks, bottom up
    core.track_y, widths = {}, {}
    y = row_b_top + 1.0
    for group in TRACKS:
        width = WIDE if group[0] in ("tankp", "tankn") else WIRE
        y += width / 2
        for net in group:
            core.track_y[net], widths[net] = snap(y), width
        y += width / 2 + TRACK_SPACE
    plate_bottom = snap(y - TRACK_SPACE + PLATE_SPACE)

    # spine of bank switches between the plates
    trunk_x = {net: snap((k - (len(TRUNKS) - 1) / 2) * 0.8) for k, net in enumerate(TRUNKS)}
    edge = max(trunk_x.values()) + 1.2
    entry = size["xswNaK"]
    nf = int(entry["nf"])
    half_a = ["n" if k % 2 == 0 else "p" for k in range(nf + 1)]
    half_b = [{"n": "p", "p": "n"}[label] for label in reversed(half_a)]
    switch = mos(layout, "xswNaK", "n", entry["w"] / nf, entry["l"], [(half_a, ["g"] * nf), (half_b, ["g"] * nf)],
                 ["p", "n", "b"], ["g"], body="b", span=2 * edge + 1.2)
    switch.cell.name = "xswNaK_xswNbK"
    plate_inner = snap(-(edge + 0.25 + PLATE_SPACE))
    unit_w, unit_l = size["xcapNpK"]["w"], size["xcapNpK"]["l"]
    pitch = snap(max(switch.height + 0.4, unit_l + 1.0))

    # fixed-size parts of the plates: tank contact and the capacitors that return to the rows
    top = core.top
    cursor = plate_inner - 0.3
    lowest = plate_bottom + 0.3
    plate_parts = [("contact", 1.0, 1.0, ("tankp", "tankn"))]
    for name, nets in (("xcsn", ("sinkn", "sinkp")), ("xcgp", ("rfgp", "rfgn")), ("xcouplep", ("varp", "varn"))):
        plate_parts.append((name, size[name]["w"], size[name]["l"], nets))
    reach = 0.0
    for name, width, length, nets in plate_parts:
        x0, x1 = cursor - width, cursor
        for sign, net in ((1, nets[0]), (-1, nets[1])):
            a, b = sorted((sign * x0, sign * x1))
            if name == "contact":
                for cx in (a + 0.3, a + 0.7):
                    for cy in (lowest + 0.3, lowest + 0.7):
                        top.square("via3", cx, cy, 0.2)
                top.box("met4", a, lowest, b, lowest + 1.0)
                pad = lowest + 0.5
            else:
                capm_on_plate(top, a, lowest, b - a, length)
                pad = lowest + 0.195 + 0.5
            half = widths[net] / 2
            x = snap((a + b) / 2)
            core.blocked.append((net, x - half, core.track_y[net] - 0.25, x + half, pad))
            core.risers.append((net, x, half, core.track_y[net], pad))
        cursor = x0 - 1.0
        reach = max(reach, length)
    plate_outer = cursor + 1.0 - 0.3

    # bank units, bit 3 at the bottom
    bank_low = lowest + reach + 1.0
    bus = {label: switch.buses[label][1] - switch.box[1] for label in switch.buses}
    base = snap(bank_low + unit_l / 2 - bus["p"])
    stacks = {}
    row_y = base
    units = [bit for bit in sorted(BIT_UNITS, reverse=True) for _ in range(BIT_UNITS[bit])]
    for bit in units:
        core.top.place(switch.drawing, -switch.centre, row_y - switch.box[1])
        yp, yn = row_y + bus["p"], row_y + bus["n"]
        capm_on_plate(top, plate_inner - 0.3 - unit_w, yp - unit_l / 2, unit_w, unit_l)
        capm_on_plate(top, -plate_inner + 0.3, yn - unit_l / 2, unit_w, unit_l)
        top.box("met4", plate_inner - 0.3 - 0.7, yp - 0.2, -edge + 0.2, yp + 0.2)
        top.box("met4", edge - 0.2, yn - 0.2, -plate_inner + 0.3 + 0.7, yn + 0.2)
        top.stack(-edge, yp)
        top.stack(edge, yn)
        for net, label in ((f"bit{bit}_p", "p"), (f"bit{bit}_n", "n"), (f"gate{bit}", "g"), ("vss", "b")):
            y = row_y + bus[label]
            top.stack(trunk_x[net], y)
            stacks[net] = max(stacks.get(net, y), y)
        row_y += pitch
    bank_top = row_y - pitch + switch.height
    for net, x in trunk_x.items():
        core.blocked.append((net, x - 0.2, core.track_y[net] - 0.25, x + 0.2, stacks[net] + 0.25))
        core.risers.append((net, x, 0.2, core.track_y[net], stacks[net] + 0.2))

    # fixed capacitors across the spine, each top plate landing on the other plate
    fix_w, fix_l = size["xfixp"]["w"], size["xfixp"]["l"]
    fix_y = max(bank_top, base + (len(units) - 1) * pitch + bus["n"] + unit_l / 2) + 1.2
    for sign in (1, -1):
        a, b = sorted((sign * (plate_inner - 0.3 - fix_w), sign * (plate_inner - 0.3)))
        capm_on_plate(top, a, fix_y, fix_w, fix_l)
        middle = fix_y + fix_l / 2
        land = -sign * (plate_inner - 0.3 - 1.0)
        top.box("met4", min(a + 0.5, land - 0.5), middle - 0.5, max(b - 0.5, land + 0.5), middle + 0.5)
        for cx in (land - 0.2, land + 0.2):
            for cy in (middle - 0.2, middle + 0.2):
                top.square("via3", cx, cy, 0.2)
        fix_y += fix_l + 1.5

    # plates cover only their capacitors, since every um2 of met3 loads the tank
    plate_top = fix_y - 1.5 + 0.3
    column = plate_inner - 0.3 - max(unit_w, fix_w) - 0.3
    for sign in (1, -1):
        for x0, y1 in ((plate_outer, lowest + reach + 0.3), (column, plate_top)):
            a, b = sorted((sign * x0, sign * plate_inner))
            top.box("met3", a, plate_bottom, b, y1)

    # risers from the rows
    for pin in sorted(core.pins, key=lambda pin: (pin.layer != "met4", round(pin.x1 - pin.x0), ORDER.index(pin.net))):
        if pin.x is None:
            side = -1 if pin.net in LEFT else 1 if pin.net in RIGHT else 0
            core.choose(pin, core.track_y[pin.net], WIRE / 2, side)
    for pin in core.pins:
        half = WIRE / 2
        if pin.layer == "met2":
            top.stack(pin.x, pin.y)
            low = pin.y - 0.2
        else:
            low = pin.y - 0.5
        core.risers.append((pin.net, pin.x, half, core.track_y[pin.net], low))

    # risers and tracks
    reach, routed = {}, {}
    for net, x, half, track, end in core.risers:
        routed[net] = routed.get(net, 0.0) + abs(track - end)
        top.box("met4", x - half, min(track - 0.2, end), x + half, max(track + 0.2, end))
        top.square("via3", x, track, 0.2)
        top.square("met4", x, track, 0.4)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for net, (low, high) in reach.items():
        y, half = core.track_y[net], widths[net] / 2
        if high - low < 0.5:
            low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
        top.box("met3", low - 0.25, y - half, high + 0.25, y + half)
        routed[net] += high - low + 0.5
        if net in PORTS:
            top.label("met3", net, low, y, low - 0.25, y - half, high + 0.25, y + half)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.cell.dbbox()
    print(f"vco_core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    print("routed length " + ", ".join(f"{net} {routed[net]:.1f} um" for net in ("tankp", "tankn", "gatep", "gaten", "outp", "outn")))


if __name__ == "__main__":
    main()
