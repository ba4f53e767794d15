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
    "xtail": {"w": 78, "l": 0.3, "nf": 24},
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
    "xcsp": {"w": 8.5, "l": 8.5},
    "xcsn": {"w": 8.5, "l": 8.5},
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
    "xfixp": {"w": 2, "l": 2},
    "xfixn": {"w": 2, "l": 2},
    # bank, one entry for every unit K of every bit N
    "xcapNpK": {"w": 3.55, "l": 3.55},
    "xcapNnK": {"w": 3.55, "l": 3.55},
    "xswNaK": {"w": 6.5, "l": 0.15, "nf": 2},
    "xswNbK": {"w": 6.5, "l": 0.15, "nf": 2},
    "xbiasNp": {"w": 0.35, "l": 53},
    "xbiasNn": {"w": 0.35, "l": 53},
    "xnotNn": {"w": 0.42, "l": 0.15, "nf": 1},
    "xnotNp": {"w": 0.84, "l": 0.15, "nf": 1},
    "xdelayN": {"w": 0.35, "l": 59},
    "xhold3": {"w": 12, "l": 11, "nf": 1},
    "xhold2": {"w": 7, "l": 11, "nf": 1},
    "xhold1": {"w": 4, "l": 11, "nf": 1},
    "xhold0": {"w": 3, "l": 11, "nf": 1},
    "xedgeNn": {"w": 0.42, "l": 0.15, "nf": 1},
    "xedgeNp": {"w": 0.84, "l": 0.15, "nf": 1},
    "xsharpNn": {"w": 0.42, "l": 0.15, "nf": 1},
    "xsharpNp": {"w": 0.84, "l": 0.15, "nf": 1},
    "xdriveNn": {"w": 1, "l": 0.15, "nf": 1},
    "xdriveNp": {"w": 2, "l": 0.15, "nf": 1},
    "xinvNn": {"w": 1, "l": 0.15, "nf": 1},
    "xinvNp": {"w": 2, "l": 0.15, "nf": 1},
    "xriseNp": {"w": 8, "l": 0.15, "nf": 2},
    "xlvlNp": {"w": 1, "l": 0.15, "nf": 1},
    "xlvlNn": {"w": 1, "l": 0.15, "nf": 1},
    "xlvlNs": {"w": 1, "l": 0.15, "nf": 1},
    # varactor
    "xcouplep": {"w": 10.5, "l": 10.5},
    "xcouplen": {"w": 10.5, "l": 10.5},
    "xvarp": {"w": 26, "l": 0.5, "nf": 4},
    "xvarn": {"w": 26, "l": 0.5, "nf": 4},
    "xgatep": {"w": 0.35, "l": 20},
    "xgaten": {"w": 0.35, "l": 20},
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
    bars = []
    for label, first, last in runs:
        top_edge = bar_top[level[label]]
        x0 = min(first - length / 2, (first + last) / 2 - BAR_HEIGHT / 2)
        x1 = max(last + length / 2, (first + last) / 2 + BAR_HEIGHT / 2)
        x0, x1 = snap(x0), snap(x1)
        bars.append((x0, x1))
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
    # a long gate's bar reaches past the usual npc margin
    drawing.box("npc", min(min(r[1] for r in runs) - 0.4, min(b[0] for b in bars) - 0.1), lowest - 0.02,
                max(max(r[2] for r in runs) + 0.4, max(b[1] for b in bars) + 0.1), -0.1)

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

BIT_UNITS = {3: 8, 2: 4, 1: 2, 0: 1}
GAP = 1.0
WIRE = 0.4
NECK = 1.0
ENCLOSURE = 0.2
PLATE_CLEAR = 1.35
GROUP_GAP = 1.2
TRACK_PITCH = 0.8
TAIL_RISER = 7.5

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
        key = re.sub(r"^(xbias|xnot|xedge|xsharp|xdrive|xinv|xrise|xlvl)\d([pns])$", r"\1N\2", key)
        key = re.sub(r"^(xdelay)\d$", r"\1N", key)
        values = dict(word.split("=") for word in words if "=" in word)
        seen.add(key)
        if SIZES.get(key) != {k: float(values[k]) for k in ("w", "l", "nf") if k in values}:
            wrong.add(key)
    wrong |= set(SIZES) - seen
    if wrong:
        sys.exit("sizes differ from spice/vco_core.spice: " + ", ".join(sorted(wrong)))
    if SIZES["xlvlNn"] != SIZES["xlvlNs"]:
        sys.exit("xlvlNn and xlvlNs differ; the layout draws them as one stack")
    twins = [(key, key[:-1] + "n") for key in SIZES if key.endswith("p") and not key.startswith(("xnot", "xedge", "xsharp", "xdrive", "xinv", "xrise", "xlvl"))]
    for key, twin in twins + [("xcapNpK", "xcapNnK"), ("xswNaK", "xswNbK")]:
        if twin in SIZES and SIZES[key] != SIZES[twin]:
            sys.exit(f"{key} and {twin} differ; the layout draws one and mirrors it into the other")


def stripes(length):
    """An odd count, so both ends of a folded resistor land on its own buses; stripes of at most 13 um."""
    count = max(1, math.ceil(length / 13.0))
    return count + 1 - count % 2




ORIENTATIONS = {"r0": (0, False), "mx": (2, True), "my": (0, True), "r180": (2, False), "r90": (1, False), "r90mx": (1, True)}


def bus_box(device, label):
    _, y, x0, x1 = device.buses[label]
    return db.DBox(x0, y - BUS_HEIGHT / 2, x1, y + BUS_HEIGHT / 2)


class Instance:
    """A device placed in the top cell; orientation names follow ORIENTATIONS (mx mirrors x, my mirrors y)."""

    def __init__(self, top, device, orientation="r0", left=None, right=None, bottom=None, top_edge=None, x=None, y=None):
        rotation, mirror = ORIENTATIONS[orientation]
        outline = db.DTrans(rotation, mirror, 0, 0) * db.DBox(*device.box)
        if x is None:
            x = left - outline.left if left is not None else right - outline.right
        if y is None:
            y = bottom - outline.bottom if bottom is not None else top_edge - outline.top
        self.device = device
        self.trans = db.DTrans(rotation, mirror, snap(x), snap(y))
        top.cell.insert(db.DCellInstArray(device.cell.cell_index(), self.trans))

    def pin(self, label):
        return self.trans * bus_box(self.device, label)

    def y(self, label):
        return snap(self.pin(label).center().y)

    def x(self, label):
        return snap(self.pin(label).center().x)

    @property
    def box(self):
        return self.trans * db.DBox(*self.device.box)


def vertical(top, layer, x, y0, y1, width=WIRE):
    top.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def horizontal(top, layer, y, x0, x1, width=WIRE):
    top.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def jumper(top, x, y0, y1):
    """A met3 hop between two met2 points at the same x."""
    top.via2(x, y0)
    top.via2(x, y1)
    vertical(top, "met3", x, y0, y1)


def plate(top, x0, y0, x1, y1):
    """A met3 bottom plate around a capm drawn from (x0, y0) to (x1, y1)."""
    top.box("met3", x0 - ENCLOSURE, y0 - ENCLOSURE, x1 + ENCLOSURE, y1 + ENCLOSURE)


def main():
    check_sizes()
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, "vco_core")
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

    def side(name):
        return size[name]["w"], size[name]["l"]

    # devices
    if size["xgmp"]["nf"] % 2:
        sys.exit("xgmp and xgmn need an even nf: each interleaved unit is two fingers around its own drain")
    columns, gates = interleaved("ab" * int(size["xgmp"]["nf"] // 2), "t")
    gm = transistor("xgmp", "n", columns, gates, ["t", "b", "da", "db"], ["xt", "ga", "gb"], body="b", ties=[("xt", "t")])
    gm.cell.name = "xgmp_xgmn"
    columns, gates, _ = fingers(int(size["xtail"]["nf"]), "s", "d")
    tail = transistor("xtail", "n", columns, gates, ["d", "s"], ["g"], body="s")
    follower = plain("xfp", "n", "s", "d", ["d", "b", "s"], "b")
    sink = plain("xsp", "n", "s", "d", ["s", "d"], "s")
    rf = plain("xrfp", "p", "s", "d", ["d", "s"], "s", dummies=True)
    varactor = plain("xvarp", "n", "t", "t", ["t", "b"], "b")
    clamp = plain("xclamp", "n", "s", "d", ["d", "s"], "s", extra_ties=[("g", "d")])
    short = plain("xshort", "p", "s", "d", ["d", "s", "b"], "b")
    drivers = {name: plain(name, name[-1], "s", "d", ["d", "s"], "s", span=4.5) for name in ("xnotNn", "xnotNp", "xedgeNn", "xedgeNp", "xsharpNn", "xsharpNp", "xdriveNn", "xdriveNp", "xinvNn", "xinvNp", "xriseNp")}
    drivers["xlvlNp"] = plain("xlvlNp", "n", "s", "d", ["d", "s", "b"], "b", span=4.5)
    drivers["xlvlNn"] = transistor("xlvlNn", "n", ["d", "m", "s"], ["ga", "gb"], ["d", "m", "s"], ["ga", "gb"], body="s", span=4.5)
    drivers["xlvlNn"].cell.name = "xlvlNn_xlvlNs"
    for bit in BIT_UNITS:
        drivers[f"xhold{bit}"] = plain(f"xhold{bit}", "n", "s", "d", ["d", "s"], "s")
    drivers["xdelayN"] = res("xdelayN")
    gate_res, sink_res, bias_res, var_res = res("xrgp"), res("xrsp"), res("xbiasNp"), res("xgatep")
    entry = size["xswNaK"]
    nf = int(entry["nf"])
    half_a = ["n" if k % 2 == 0 else "p" for k in range(nf + 1)]
    half_b = [{"n": "p", "p": "n"}[label] for label in reversed(half_a)]
    switch = mos(layout, "xswNaK", "n", entry["w"] / nf, entry["l"], [(half_a, ["g"] * nf), (half_b, ["g"] * nf)],
                 ["p", "n", "b"], ["g"], body="b")
    switch.cell.name = "xswNaK_xswNbK"

    # spine geometry: the switch column on the axis, the tank plates either side of it
    half_switch = snap(switch.width / 2)
    stack_x = snap(half_switch - 0.25)
    capm_in = snap(stack_x + 0.2 + PLATE_CLEAR + 0.05)
    strip_in = snap(capm_in - ENCLOSURE)
    neck = (strip_in, snap(strip_in + NECK))
    gate_x = 1.0

    def strip(net, y0, y1):
        sign = -1 if net == "tankp" else 1
        a, b = sorted((sign * neck[0], sign * neck[1]))
        top.box("met3", a, y0, b, y1)

    def capacitor(net, y0, width, length, outward=True):
        """A capm on a tank plate, its inner edge at capm_in; returns its outline."""
        sign = -1 if net == "tankp" else 1
        a, b = sorted((sign * capm_in, sign * (capm_in + width)))
        capm_on_plate(top, a, y0, b - a, length)
        plate(top, a, y0, b, y0 + length)
        return a, y0, b, y0 + length

    # active core: gm pair on the axis, followers and sinks outwards, tail and gate coupling below
    y_gm = 30.0
    gm_i = Instance(top, gm, x=-gm.centre, y=y_gm)
    gm_half = snap(-gm_i.box.left)
    follower_shift = snap(gm_i.box.top + 0.3 + BUS_HEIGHT / 2 - (-follower.buses["g"][1]) - y_gm)
    followers, sinks = {}, {}
    for sign, net_side, orientation in ((-1, "p", "my"), (1, "n", "r180")):
        edge = sign * (gm_half + GAP)
        kwargs = {"right": edge} if sign < 0 else {"left": edge}
        followers[net_side] = Instance(top, follower, orientation, y=y_gm + follower_shift, **kwargs)
        f_box = followers[net_side].box
        edge = f_box.left - GAP if sign < 0 else f_box.right + GAP
        kwargs = {"right": edge} if sign < 0 else {"left": edge}
        sinks[net_side] = Instance(top, sink, orientation, y=y_gm + follower_shift, **kwargs)
    tail_i = Instance(top, tail, x=-tail.centre, top_edge=gm_i.box.bottom - 0.5)

    # tail to the gm sources, vss spine through the pair and the tail
    for sign in (-1, 1):
        jumper(top, sign * TAIL_RISER, tail_i.y("d"), gm_i.y("t"))
    top.via2(0, gm_i.y("b"))
    top.via2(0, tail_i.y("s"))

    # gate coupling mims under the followers and sinks, gate resistors beside the tail
    cc_w, cc_l = side("xccp")
    cc_top = {}
    for sign, gate, out in ((-1, "gb", "p"), (1, "ga", "n")):
        inner = snap(gm_half + GAP)
        capm_top = snap(min(followers[out].pin("s").bottom, sinks[out].pin("d").bottom) - 0.3 - PLATE_CLEAR - 0.3)
        a, b = sorted((sign * inner, sign * (inner + cc_w)))
        y0 = snap(capm_top - cc_l)
        capm_on_plate(top, a, y0, b - a, cc_l)
        plate(top, a, y0, b, capm_top)
        cc_top[out] = (a, y0, b, capm_top)
        # bottom plate tabs up to the follower source and sink drain
        for inst, label in ((followers[out], "s"), (sinks[out], "d")):
            x = snap(inst.box.left + 1.0) if sign < 0 else snap(inst.box.right - 1.0)
            x = max(a + 0.6, min(b - 0.6, x))
            top.box("met3", x - 0.3, capm_top, x + 0.3, inst.y(label) + 0.31)
            top.via2(x, inst.y(label))
        # top plate to the gm gate bus
        stack = snap(sign * (gm_half - 0.8))
        edge = b - 0.195 if sign < 0 else a + 0.195
        top.box("met4", min(edge - 0.5, stack) - 0.2 * (sign > 0), capm_top - 1.2, max(edge + 0.5, stack) + 0.2 * (sign < 0), capm_top - 0.195)
        vertical(top, "met4", stack, capm_top - 1.0, gm_i.y(gate))
        top.stack(stack, gm_i.y(gate))

    rg = {}
    for sign, gate in ((-1, "gb"), (1, "ga")):
        centre = sign * snap(gm_half - 2.2)
        inst = Instance(top, gate_res, "my", x=centre, top_edge=tail_i.box.top)
        rg[gate] = inst
        jumper(top, centre, inst.y("a"), gm_i.y(gate))
    vgate_y = rg["ga"].y("b")
    for inst in rg.values():
        top.via2(inst.x("b"), vgate_y)
    horizontal(top, "met3", vgate_y, rg["gb"].x("b"), rg["ga"].x("b"))

    # vss for followers and sinks: follower body to the gm body, sink source to the follower body
    for sign, out in ((-1, "p"), (1, "n")):
        x = snap(sign * (gm_half + GAP / 2))
        top.box("met2", min(x, sign * gm_half) - 0.2, gm_i.y("b") - 0.16, max(x, sign * gm_half) + 0.2, gm_i.y("b") + 0.16)
        f_b = followers[out].y("b")
        top.box("met2", min(x, sign * (gm_half + GAP)) - 0.2, f_b - 0.16, max(x, sign * (gm_half + GAP)) + 0.2, f_b + 0.16)
        jumper(top, x, f_b, gm_i.y("b"))
        f_box, s_box = followers[out].box, sinks[out].box
        x = snap((f_box.left + s_box.right) / 2) if sign < 0 else snap((f_box.right + s_box.left) / 2)
        s_s = sinks[out].y("s")
        for y, edge in ((f_b, f_box.left if sign < 0 else f_box.right), (s_s, s_box.right if sign < 0 else s_box.left)):
            top.box("met2", min(x, edge) - 0.2, y - 0.16, max(x, edge) + 0.2, y + 0.16)
        top.box("met2", x - 0.2, min(s_s, f_b), x + 0.2, max(s_s, f_b))

    # tank down to the gm drains and across to the follower gates
    f_gate = followers["p"].y("g")
    tank_low = {"tankp": gm_i.y("da"), "tankn": gm_i.y("db")}
    for sign, net, out in ((-1, "tankp", "p"), (1, "tankn", "n")):
        centre = sign * snap((neck[0] + neck[1]) / 2)
        for dx in (-0.3, 0.3):
            top.via2(centre + dx, tank_low[net])
        x = snap(sign * (gm_half + GAP + 0.5))
        top.box("met3", min(centre, x) - 0.3, f_gate - 0.3, max(centre, x) + 0.3, f_gate + 0.3)
        top.via2(x, f_gate)

    # sink coupling, staggered so the two crossings never meet
    cs_w, cs_l = side("xcsp")
    y_cs = snap(f_gate + 0.3 + PLATE_CLEAR + 0.5)
    cs = {}
    for net, y0 in (("tankn", y_cs), ("tankp", snap(y_cs + cs_l + 2.0))):
        cs[net] = capacitor(net, y0, cs_w, cs_l)
    rs = {}
    for sign, out, tank, sinknet in ((-1, "p", "tankn", "sinkp"), (1, "n", "tankp", "sinkn")):
        s_inst = sinks[out]
        inst = Instance(top, sink_res, x=snap(s_inst.box.center().x), bottom=s_inst.box.top + 0.4)
        rs[out] = inst
        x = inst.x("a")
        top.box("met2", x - 0.2, s_inst.y("g"), x + 0.2, inst.y("a"))
        a, y0, b, y1 = cs[tank]
        y = snap((y0 + y1) / 2)
        inner = a + 0.195 if sign < 0 else b - 0.195
        horizontal(top, "met4", y, inner, x)
        vertical(top, "met4", x, y, inst.y("a"))
        top.stack(x, inst.y("a"))
    cs_top = snap(max(cs["tankp"][3], cs["tankn"][3]) + ENCLOSURE)
    vsink_y = snap(cs_top + 0.8)
    for inst in rs.values():
        vertical(top, "met2", inst.x("b"), inst.y("b"), vsink_y, 0.32)
    horizontal(top, "met2", vsink_y, rs["p"].x("b"), rs["n"].x("b"), 0.32)
    vsink_end = rs["p"].x("b")

    # varactor coupling on the plates, varactors and their gate resistors outwards
    vc_w, vc_l = side("xcouplep")
    vvar_y = snap(vsink_y + 0.8)
    y_vc = snap(vvar_y + 0.3 + PLATE_CLEAR)
    varactors, var_res_i = {}, {}
    for sign, net, orientation, res_orientation in ((-1, "tankp", "r0", "r90"), (1, "tankn", "mx", "r90mx")):
        a, y0, b, y1 = capacitor(net, y_vc, vc_w, vc_l)
        outer = a if sign < 0 else b
        edge = outer + sign * (PLATE_CLEAR + 1.0)
        kwargs = {"right": edge} if sign < 0 else {"left": edge}
        inst = Instance(top, varactor, orientation, y=snap(y0 + 1.5 - varactor.buses["g"][1]), **kwargs)
        varactors[net] = inst
        g = inst.y("g")
        stack = snap(inst.box.right - 0.4) if sign < 0 else snap(inst.box.left + 0.4)
        horizontal(top, "met4", g, stack, outer - sign * 0.6)
        top.stack(stack, g)
        edge = inst.box.left - GAP if sign < 0 else inst.box.right + GAP
        kwargs = {"right": edge} if sign < 0 else {"left": edge}
        r_inst = Instance(top, var_res, res_orientation, bottom=snap(y0), **kwargs)
        var_res_i[net] = r_inst
        ax = r_inst.x("a")
        top.box("met2", min(ax, stack) - 0.16, g - 0.16, max(ax, stack) + 0.16, g + 0.16)
        bx = r_inst.x("b")
        top.box("met2", bx - 0.16, vvar_y, bx + 0.16, r_inst.pin("b").top)
    horizontal(top, "met2", vvar_y, var_res_i["tankp"].x("b"), var_res_i["tankn"].x("b"), 0.32)
    vc_top = snap(y_vc + vc_l + ENCLOSURE)

    # links above the varactors: vtune, then vss out to the bank drivers
    vtune_y = snap(vc_top + 0.8)
    vss_y = snap(vtune_y + 0.7)
    for net, inst in varactors.items():
        box = inst.box
        jumper(top, snap(box.center().x - 1.0), inst.y("t"), vtune_y)
        jumper(top, snap(box.center().x + 1.0), inst.y("b"), vss_y)
    horizontal(top, "met2", vtune_y, varactors["tankp"].box.center().x - 1.0, varactors["tankn"].box.center().x - 1.0, 0.32)

    # bank: one row for each unit, the units of a bit in adjacent rows, bit 3 lowest
    unit_w, unit_l = side("xcapNpK")
    bus = {label: switch.buses[label][1] for label in switch.buses}
    pitch = snap(switch.height + 0.3)
    row_y = snap(vss_y + 2.9 - GROUP_GAP)
    groups = {}
    bit_stacks = {}
    for bit in sorted(BIT_UNITS, reverse=True):
        row_y = snap(row_y + GROUP_GAP)
        rows = []
        for unit in range(BIT_UNITS[bit]):
            Instance(top, switch, x=-switch.centre, y=row_y)
            centre = snap(row_y + (bus["p"] + bus["n"]) / 2)
            y0 = snap(centre - unit_l / 2)
            for sign, net, label in ((-1, "tankp", "p"), (1, "tankn", "n")):
                a, _, b, _ = capacitor(net, y0, unit_w, unit_l)
                inner = b - 0.195 if sign < 0 else a + 0.195
                y = snap(row_y + bus[label])
                horizontal(top, "met4", y, inner - sign * 0.2, sign * stack_x)
                top.stack(sign * stack_x, y)
                bit_stacks.setdefault((bit, label), []).append(y)
            top.via2(0, row_y + bus["b"])
            top.via2(gate_x, row_y + bus["g"])
            rows.append((row_y, y0))
            row_y = snap(row_y + pitch)
        groups[bit] = rows
    bank_top = snap(rows[-1][0] + switch.box[3])
    for (bit, label), ys in bit_stacks.items():
        sign = -1 if label == "p" else 1
        if len(ys) > 1:
            vertical(top, "met4", sign * stack_x, ys[0], ys[-1], 0.3)

    # bit drivers in a column at the left, each net on its own met3 track beside it
    names = ["vss", "vdd", "vbank"] + [f"{net}{bit}" for bit in BIT_UNITS for net in ("bias", "gate", "bank")]
    bias_insts = {}
    for bit, rows in groups.items():
        r0, y0 = rows[0]
        centre = snap(y0 + unit_l / 2)
        for sign, label, orientation in ((-1, "p", "r90"), (1, "n", "r90mx")):
            x = sign * snap(capm_in + unit_w + PLATE_CLEAR + 0.4)
            turn = db.DTrans(*ORIENTATIONS[orientation], 0, 0)
            a_x = (turn * bus_box(bias_res, "a")).center().x
            inst = Instance(top, bias_res, orientation, x=x - a_x, y=centre - (turn * db.DBox(*bias_res.box)).center().y)
            bias_insts[(bit, label)] = inst
            y = snap(r0 + bus[label])
            plate_edge = -(capm_in + unit_w - 0.195) if sign < 0 else capm_in + unit_w - 0.195
            horizontal(top, "met4", y, plate_edge + sign * 0.2, x)
            top.stack(x, y)
    track_x = {}
    leftmost = min(inst.box.left for inst in bias_insts.values())
    for k, net in enumerate(names):
        track_x[net] = snap(leftmost - 0.8 - k * TRACK_PITCH)
    column_right = snap(track_x[names[-1]] - 0.8)

    # the delay parts of every bit stand in a second column further left, with tracks of their own
    # between the columns; the nets that stay inside one bit share a track with the other bits
    inner = ["xnotNn", "xnotNp", "xlvlNp", "xlvlNn", "xinvNn", "xinvNp", "xriseNp"]
    inner_left = snap(column_right - max(drivers[name].width for name in inner) - 0.6)
    shared = ["clear", "edge", "drive", "sharp", "late", "vss", "vdd"]
    for k, net in enumerate(shared):
        x = snap(inner_left - 0.2 - k * TRACK_PITCH)
        if net in ("vss", "vdd"):
            track_x[net + "_left"] = x
        else:
            for bit in BIT_UNITS:
                track_x[f"{net}{bit}"] = x
    outer_right = snap(inner_left - 0.2 - len(shared) * TRACK_PITCH)
    bank_bottom = snap(groups[3][0][0] + switch.box[1])
    link_ys = []
    for rows in groups.values():
        bias_y = snap(rows[0][0] + switch.box[1] - 0.45)
        link_ys += [bias_y, snap(bias_y - 0.6)]
    spans = {net: [] for net in track_x}
    inverter_inputs = {}
    crossings = {}

    def wire(inst, nets, leftwards=()):
        for label, net in nets.items():
            by = inst.y(label)
            if label in leftwards:
                top.box("met2", track_x[net] - 0.2, by - 0.16, inst.box.left + 0.3, by + 0.16)
            else:
                top.box("met2", inst.box.right - 0.3, by - 0.16, track_x[net] + 0.2, by + 0.16)
            # a second via just beside one of the same net would merge into an oversized cut
            near = [y for y in spans[net] if abs(y - by) < 0.6]
            if near:
                top.box("met2", track_x[net] - 0.19, min(near[0], by) - 0.16, track_x[net] + 0.19, max(near[0], by) + 0.16)
            else:
                top.via2(track_x[net], by)
            spans[net].append(by)

    def clear_of(y, height, keep):
        for line in sorted(keep):
            if y - 0.5 < line < y + height + 0.5:
                y = snap(line + 0.7)
        return y

    # each bit starts level in both columns, so the bits never meet on a shared track
    y = bank_bottom
    for bit in sorted(BIT_UNITS, reverse=True):
        start = y

        # switch drivers and bias lift, the bit-local nets reaching left to the shared tracks
        for name, nets, leftwards in (("xnotNn", {"d": f"clear{bit}", "g": f"bank{bit}", "s": "vss"}, ("d",)),
                                      ("xnotNp", {"d": f"clear{bit}", "g": f"bank{bit}", "s": "vdd"}, ("d",)),
                                      ("xlvlNp", {"d": "vbank", "g": f"bank{bit}", "s": f"bias{bit}", "b": "vss"}, ()),
                                      ("xlvlNn", {"d": f"bias{bit}", "ga": f"gate{bit}", "gb": f"clear{bit}", "s": "vss"}, ("gb",)),
                                      ("xinvNn", {"d": f"gate{bit}", "g": f"edge{bit}", "s": "vss"}, ("g",)),
                                      ("xinvNp", {"d": f"gate{bit}", "g": f"edge{bit}", "s": "vdd"}, ("g",)),
                                      ("xriseNp", {"d": f"gate{bit}", "g": f"drive{bit}", "s": "vdd"}, ("g",))):
            y = clear_of(y, drivers[name].height, link_ys)
            inst = Instance(top, drivers[name], right=column_right, bottom=y)
            wire(inst, nets, leftwards)
            if name == "xnotNn":
                inverter_inputs[bit] = inst
            if name in ("xinvNn", "xinvNp", "xriseNp"):
                crossings.setdefault(bit, []).append(inst.y("g"))
            y = snap(inst.box.top + 0.6)
        inner_top, y = y, start

        # delay resistor with its hold capacitor beside it, then the three squaring inverters, clear of the bank port
        port_y = [inverter_inputs[bit].y("g")]
        height = drivers["xdelayN"].height
        y = clear_of(y, height, port_y)

        # the gate inverters take edge and drive from the second and third tracks, so no outer wire
        # to the first three tracks may run at their height
        clear_pin = bus_box(drivers["xdelayN"], "a").center().y - drivers["xdelayN"].box[1]
        while any(abs(y + clear_pin - line) < 0.6 for line in crossings[bit]):
            y = snap(y + 0.1)
        hold = Instance(top, drivers[f"xhold{bit}"], right=outer_right, bottom=snap(y + height / 2 - drivers[f"xhold{bit}"].height / 2))
        wire(hold, {"d": "vss_left", "s": "vss_left", "g": f"late{bit}"})
        inst = Instance(top, drivers["xdelayN"], right=snap(hold.box.left - 0.6), bottom=y)
        wire(inst, {"a": f"clear{bit}", "b": f"late{bit}"})
        y = snap(inst.box.top + 0.6)
        for name, nets in (("xedgeNn", {"d": f"edge{bit}", "g": f"late{bit}", "s": "vss_left"}),
                           ("xedgeNp", {"d": f"edge{bit}", "g": f"late{bit}", "s": "vdd_left"}),
                           ("xsharpNn", {"d": f"sharp{bit}", "g": f"edge{bit}", "s": "vss_left"}),
                           ("xsharpNp", {"d": f"sharp{bit}", "g": f"edge{bit}", "s": "vdd_left"}),
                           ("xdriveNn", {"d": f"drive{bit}", "g": f"sharp{bit}", "s": "vss_left"}),
                           ("xdriveNp", {"d": f"drive{bit}", "g": f"sharp{bit}", "s": "vdd_left"})):
            y = clear_of(y, drivers[name].height, port_y + crossings[bit])
            inst = Instance(top, drivers[name], right=outer_right, bottom=y)
            wire(inst, nets)
            y = snap(inst.box.top + 0.6)
        y = max(y, inner_top)
    column_top = y

    # gate and bias links under each bit's rows
    for bit, rows in groups.items():
        r0 = rows[0][0]
        bias_y = snap(r0 + switch.box[1] - 0.45)
        gate_y = snap(bias_y - 0.6)
        horizontal(top, "met1", gate_y, track_x[f"gate{bit}"], gate_x, 0.32)
        for x in (track_x[f"gate{bit}"], gate_x):
            top.via1(x, gate_y)
            top.via2(x, gate_y)
        spans[f"gate{bit}"].append(gate_y)
        vertical(top, "met3", gate_x, gate_y, rows[-1][0] + bus["g"])
        right = bias_insts[(bit, "n")].x("b")
        horizontal(top, "met1", bias_y, track_x[f"bias{bit}"], right, 0.32)
        top.via1(track_x[f"bias{bit}"], bias_y)
        top.via2(track_x[f"bias{bit}"], bias_y)
        spans[f"bias{bit}"].append(bias_y)
        for label in ("p", "n"):
            inst = bias_insts[(bit, label)]
            pin = inst.pin("b")
            top.via1(inst.x("b"), bias_y)
            top.box("met2", pin.left, bias_y, pin.right, pin.top)

    # vss from the spine out to the drivers, and the spine itself
    horizontal(top, "met2", vss_y, track_x["vss"], varactors["tankn"].box.center().x + 1.0, 0.32)
    top.via2(track_x["vss"], vss_y)
    top.via2(0, vss_y)
    spans["vss"].append(vss_y)

    # fixed mims above the bank, staggered, each top plate landing on the other plate
    fix_w, fix_l = side("xfixp")
    y_fix = snap(max(bank_top, groups[0][-1][1] + unit_l) + 1.6)
    for net, other in (("tankp", "tankn"), ("tankn", "tankp")):
        sign = -1 if net == "tankp" else 1
        a, y0, b, y1 = capacitor(net, y_fix, fix_w, fix_l)
        middle = snap((y0 + y1) / 2)
        land = -sign * snap((neck[0] + neck[1]) / 2)
        inner = b - 0.195 if sign < 0 else a + 0.195
        top.box("met4", min(inner, land) - 0.5 * (sign > 0) - 0.3, middle - 0.5, max(inner, land) + 0.5 * (sign < 0) + 0.3, middle + 0.5)
        for cx in (land - 0.2, land + 0.2):
            for cy in (middle - 0.2, middle + 0.2):
                top.square("via3", cx, cy, 0.2)
        y_fix = snap(y1 + 2.0)
    fix_top = snap(y_fix - 2.0)

    # rf pair beside its gate-source mims, the l3 short across the axis above them
    cg_w, cg_l = side("xcgp")
    y_cg = snap(fix_top + 2.0)
    rf_i, cg = {}, {}
    for sign, net, orientation in ((-1, "tankp", "r0"), (1, "tankn", "mx")):
        a, y0, b, y1 = capacitor(net, y_cg, cg_w, cg_l)
        cg[net] = (a, y0, b, y1)
        outer = a if sign < 0 else b
        edge = outer + sign * (PLATE_CLEAR + 1.0)
        kwargs = {"right": edge} if sign < 0 else {"left": edge}
        inst = Instance(top, rf, orientation, y=snap(y0 + 1.2 - rf.buses["g"][1]), **kwargs)
        rf_i[net] = inst
        g = inst.y("g")
        stack = snap(inst.box.right - 0.5) if sign < 0 else snap(inst.box.left + 0.5)
        horizontal(top, "met4", g, stack, outer - sign * 0.6)
        top.stack(stack, g)
        # source back onto the plate through a tab
        s_y = inst.y("s")
        tab = snap(inst.box.right - 0.3) if sign < 0 else snap(inst.box.left + 0.3)
        top.box("met3", min(tab, outer) - 0.3, s_y - 0.31, max(tab, outer) + 0.3, s_y + 0.31)
        top.via2(tab, s_y)
    cg_top = snap(y_cg + cg_l + ENCLOSURE)
    rfdrain_y = snap(max(cg_top, max(i.box.top for i in rf_i.values())) + 0.8)
    vss_top_y = snap(rfdrain_y + 0.7)
    for net, inst in rf_i.items():
        x = snap(inst.box.center().x)
        jumper(top, x, inst.y("d"), rfdrain_y)
    short_i = Instance(top, short, "my", x=-short.centre, bottom=snap(vss_top_y + 0.8))
    rfg_x = {}
    for sign, net, label in ((-1, "tankp", "d"), (1, "tankn", "s")):
        a, y0, b, y1 = cg[net]
        x = sign * snap(short_i.box.right - 1.3)
        rfg_x[net] = x
        vertical(top, "met4", x, y1 - 0.6, short_i.y(label))
        top.stack(x, short_i.y(label))

    # rfdrain clamp and its mim on the right
    crd_w, crd_l = side("xcrd")
    clamp_i = Instance(top, clamp, "r0", left=snap(rf_i["tankn"].box.right + GAP), bottom=snap(rf_i["tankn"].box.bottom))
    crd_x = snap(clamp_i.box.right + PLATE_CLEAR + 1.0)
    crd_y = snap(vss_top_y + 1.8)
    capm_on_plate(top, crd_x, crd_y, crd_w, crd_l)
    plate(top, crd_x, crd_y, crd_x + crd_w, crd_y + crd_l)
    top.box("met3", crd_x - 1.5, vss_top_y - 0.31, crd_x, crd_y + 1.0)
    top.via2(crd_x - 1.0, vss_top_y)
    jumper(top, snap(clamp_i.box.center().x - 0.8), clamp_i.y("d"), rfdrain_y)
    jumper(top, snap(clamp_i.box.center().x + 0.8), clamp_i.y("s"), vss_top_y)
    crd_stack = snap(crd_x + crd_w / 2)
    vertical(top, "met4", crd_stack, rfdrain_y, crd_y + 1.0)
    horizontal(top, "met2", rfdrain_y, rf_i["tankp"].box.center().x, crd_stack, 0.32)
    top.stack(crd_stack, rfdrain_y)
    horizontal(top, "met2", vss_top_y, 0, crd_x - 1.0, 0.32)
    top.via2(0, vss_top_y)

    # tank necks and the vss spine along the axis
    tank_top = snap(y_cg + cg_l)
    for net in ("tankp", "tankn"):
        strip(net, tank_low[net] - 0.31, tank_top + 1.2)
    vertical(top, "met3", 0, tail_i.y("s"), vss_top_y, 0.4)

    # tracks
    for net, ys in spans.items():
        if ys:
            vertical(top, "met3", track_x[net], min(ys), max(ys))

    # ports on the cell edges
    bounds = top.cell.dbbox()
    left, right, bottom, top_y = snap(bounds.left - 1.5), snap(bounds.right + 0.5), snap(bounds.bottom - 0.5), snap(bounds.top + 0.5)

    def port(layer, net, x0, y0, x1, y1):
        top.box(layer, x0, y0, x1, y1)
        top.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2, x0, y0, x1, y1)

    for out, (a, y0, b, y1) in cc_top.items():
        x = snap((a + b) / 2)
        port("met3", "out" + out, x - 0.5, bottom, x + 0.5, y0)
    port("met2", "vtail", -0.2, bottom, 0.2, tail_i.y("g"))
    top.via2(2.0, vgate_y)
    port("met3", "vgate", 1.8, bottom, 2.2, vgate_y)
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        x = sign * snap((neck[0] + neck[1]) / 2)
        y = snap(tank_top + 0.8)
        top.via3(x, y)
        port("met4", net, x - 0.5, y, x + 0.5, top_y)
    for net, name in (("tankp", "rfgp"), ("tankn", "rfgn")):
        x = rfg_x[net]
        port("met4", name, x - 0.3, short_i.y("d" if net == "tankp" else "s"), x + 0.3, top_y)
    port("met2", "rshort", -0.2, short_i.y("g"), 0.2, top_y)
    for bit, inst in inverter_inputs.items():
        pin = inst.pin("g")
        port("met2", f"bank{bit}", left, pin.bottom, pin.left + 0.1, pin.top)
    edge_x = snap(left + 1.2)
    column_top = snap(column_top + 0.4)
    for k, net in enumerate(("vdd", "vbank", "vss")):
        y = snap(column_top + k * 0.7)
        top.box("met2", left, y - 0.16, track_x[net] + 0.2, y + 0.16)
        top.via2(track_x[net], y)
        vertical(top, "met3", track_x[net], y, max(spans[net]))
        if net + "_left" in track_x:
            x = track_x[net + "_left"]
            top.via2(x, y)
            vertical(top, "met3", x, y, min(spans[net + "_left"]))
        if net != "vdd":
            top.label("met2", net, left + 0.2, y, left, y - 0.16, left + 0.4, y + 0.16)
    vdd_y = column_top
    top.stack(edge_x, vdd_y)
    f_d = followers["p"].y("d")
    vertical(top, "met4", edge_x, f_d, max(short_i.y("b"), vdd_y))
    for out in ("p", "n"):
        inst = followers[out]
        x = snap(inst.box.left + 0.4) if out == "p" else snap(inst.box.right - 0.4)
        top.stack(x, f_d)
    horizontal(top, "met4", f_d, edge_x, followers["n"].box.right - 0.4)
    short_x = snap(short_i.box.left + 0.3)
    top.stack(short_x, short_i.y("b"))
    horizontal(top, "met4", short_i.y("b"), edge_x, short_x)
    top.label("met2", "vdd", left + 0.2, vdd_y, left, vdd_y - 0.16, left + 0.4, vdd_y + 0.16)
    port("met2", "vtune", left, vtune_y - 0.16, varactors["tankp"].box.center().x - 1.0, vtune_y + 0.16)
    port("met2", "vsink", left, vsink_y - 0.16, vsink_end, vsink_y + 0.16)
    port("met2", "vvar", left, vvar_y - 0.16, var_res_i["tankp"].x("b"), vvar_y + 0.16)
    port("met2", "rfdrain", crd_stack, rfdrain_y - 0.16, right, rfdrain_y + 0.16)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.cell.dbbox()
    print(f"vco_core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
