# Strap and ring cases for tests/test_nets_rule.py, drawn by klayout -b -r with -rd out=PATH and the options read below.
import sys

import pya

DBU = 0.001
LEVELS = {
    "Metal2": {"wire": (10, 0), "pin": (10, 2), "text": (10, 25), "bar": (8, 0), "via": (19, 0)},
    "Metal3": {"wire": (30, 0), "pin": (30, 2), "text": (30, 25), "bar": (10, 0), "via": (29, 0)},
    "Metal4": {"wire": (50, 0), "pin": (50, 2), "text": (50, 25), "bar": (30, 0), "via": (49, 0)},
}
RING = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pin": (8, 2), "text": (8, 25),
        "pSD": (14, 0), "NWell": (31, 0)}

# strap: wires of 0.30 um at 0.30 um space, 10 um long, crossbars one metal below at both ends
LENGTH = 10.0
LOW, SIGNAL, HIGH = (0.0, 0.3), (0.6, 0.9), (1.2, 1.5)
VIA = 0.19
BAR = 0.39
GAP = 0.5

# ring: 0.30 um sides around a 4 um square opening
WIDTH = 0.30
OPENING = (0.3, 0.3, 4.3, 4.3)
CONTACT = 0.16
PITCH = 0.34


def option(name, default=None):
    value = globals().get(name, default)
    return default if value == "" else value


def fail(message):
    sys.stderr.write(f"draw_case: {message}\n")
    sys.exit(2)


def region(x0, y0, x1, y1):
    return pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(DBU))


def text(name, x, y):
    return pya.DText(name, pya.DTrans(pya.DVector(x, y)))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}
        self.texts = []

    def add(self, number, shapes):
        self.regions.setdefault(number, pya.Region())
        self.regions[number] += shapes

    def cut(self, numbers, gap):
        for number in numbers:
            if number in self.regions:
                self.regions[number] -= gap

    def label(self, number, name, x, y):
        if name != option("drop_label"):
            self.texts.append((number, text(name, x, y)))

    def write(self, labels_in):
        for number, shapes in self.regions.items():
            self.cell.shapes(self.layout.layer(*number)).insert(shapes)
        for number, label in self.texts:
            labels_in.shapes(self.layout.layer(*number)).insert(label)


def draw_strap(drawing):
    metal = option("metal", "Metal3")
    if metal not in LEVELS:
        fail(f"unknown metal {metal}")
    if option("no_via") not in (None, "left", "right"):
        fail(f"unknown crossbar end {option('no_via')}")
    level = LEVELS[metal]
    wire, pin = level["wire"], level["pin"]

    for bottom, top in (LOW, SIGNAL, HIGH):
        drawing.add(wire, region(0, bottom, LENGTH, top))
        drawing.add(pin, region(0, bottom, LENGTH, top))

    # crossbars and their vias, one via in the middle of each shield
    for x0, end in ((0.0, "left"), (LENGTH - BAR, "right")):
        drawing.add(level["bar"], region(x0, LOW[0] - 0.05, x0 + BAR, HIGH[1] + 0.05))
        for bottom, top in (LOW, HIGH):
            if option("no_via") == end and (bottom, top) == LOW:
                continue
            middle = (bottom + top) / 2
            drawing.add(level["via"], region(x0 + 0.1, middle - VIA / 2, x0 + 0.1 + VIA, middle + VIA / 2))

    cuts = {"low": [LOW], "high": [HIGH], "both": [LOW, HIGH]}
    if option("cut"):
        if option("cut") not in cuts:
            fail(f"unknown strap cut {option('cut')}")
        for bottom, top in cuts[option("cut")]:
            drawing.cut((wire, pin), region(LENGTH / 2 - GAP / 2, bottom, LENGTH / 2 + GAP / 2, top))
    if option("short"):
        drawing.add(wire, region(LENGTH / 2 - 0.15, LOW[1], LENGTH / 2 + 0.15, SIGNAL[0]))

    # VSS near both ends of both shields, so that either half of a cut shield keeps a label
    label = level["text"]
    drawing.label(label, "ML", LENGTH / 2, sum(SIGNAL) / 2)
    for bottom, top in (LOW, HIGH):
        for x in (LENGTH / 8, LENGTH * 7 / 8):
            drawing.label(label, "VSS", x, (bottom + top) / 2)
    if option("stray_label"):
        drawing.label(label, option("stray_label"), LENGTH * 3 / 4, sum(SIGNAL) / 2)
    if option("edge_label") is not None:
        drawing.label(label, "VSS", LENGTH / 2, LOW[0] - float(option("edge_label")))


def contacts(x0, y0, x1, y1):
    """Contacts at the contact pitch along the middle of one side box."""
    shapes = pya.Region()
    along_x = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    count = int((stop - start - CONTACT - 0.14) / PITCH) + 1
    first = (start + stop) / 2 - (count - 1) * PITCH / 2
    for index in range(count):
        centre = first + index * PITCH
        if along_x:
            middle = (y0 + y1) / 2
            shapes += region(centre - CONTACT / 2, middle - CONTACT / 2, centre + CONTACT / 2, middle + CONTACT / 2)
        else:
            middle = (x0 + x1) / 2
            shapes += region(middle - CONTACT / 2, centre - CONTACT / 2, middle + CONTACT / 2, centre + CONTACT / 2)
    return shapes


def draw_ring(drawing):
    kind = option("kind", "ptap")
    if kind not in ("ptap", "ntap"):
        fail(f"unknown ring kind {kind}")
    net = "VSS" if kind == "ptap" else "VDD"
    x0, y0, x1, y1 = OPENING
    sides = [(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0), (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
             (x0 - WIDTH, y0, x0, y1), (x1, y0, x1 + WIDTH, y1)]
    for side in sides:
        drawing.add(RING["Activ"], region(*side))
        drawing.add(RING["Metal1"], region(*side))
        drawing.add(RING["Cont"], contacts(*side))
    outer = region(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
    if kind == "ptap":
        drawing.add(RING["pSD"], outer.sized(30) - region(x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03))
    else:
        drawing.add(RING["NWell"], outer.sized(620))

    # a gap in the middle of the left and right sides
    cuts = {"metal": [RING["Metal1"]], "activ": [RING["Activ"]], "both": [RING["Metal1"], RING["Activ"]]}
    if option("cut"):
        if option("cut") not in cuts:
            fail(f"unknown ring cut {option('cut')}")
        middle = (y0 + y1) / 2
        gap = region(x0 - WIDTH - 1, middle - GAP / 2, x1 + WIDTH + 1, middle + GAP / 2) - region(*OPENING)
        drawing.cut(cuts[option("cut")] + [RING["Cont"]], gap)

    # a stand-in device whose GatPoly stripe reaches gate um into its Activ from below
    if option("gate") is not None:
        reach = float(option("gate"))
        drawing.add(RING["Activ"], region(1.3, 1.8, 3.3, 2.8))
        drawing.add(RING["GatPoly"], region(2.075, 1.62, 2.525, 1.8 + reach))

    # pin and label on the bottom side, and on the top side too for labels=2
    if option("labels", "1") not in ("1", "2"):
        fail(f"labels = {option('labels')} is neither 1 nor 2")
    rows = [y0 - WIDTH] + ([y1] if option("labels", "1") == "2" else [])
    for bottom in rows:
        drawing.add(RING["pin"], region(x0 - WIDTH, bottom, x1 + WIDTH, bottom + WIDTH))
        drawing.label(RING["text"], net, (x0 + x1) / 2, bottom + WIDTH / 2)


def main():
    out = option("out")
    if not out:
        fail("no output given (-rd out=PATH)")
    layout = pya.Layout()
    layout.dbu = DBU
    top = layout.create_cell("nets_case")

    # with hier=1 the shapes go into a child cell and the labels stay in the top cell
    body = top
    if option("hier"):
        body = layout.create_cell("body")
        top.insert(pya.CellInstArray(body.cell_index(), pya.Trans()))
    drawing = Drawing(layout, body)

    shape = option("shape", "strap")
    if shape == "strap":
        draw_strap(drawing)
    elif shape == "ring":
        draw_ring(drawing)
    else:
        fail(f"unknown shape {shape}")
    drawing.write(top)

    for index in range(1, int(option("tops", "1"))):
        layout.create_cell(f"spare{index}")

    options = pya.SaveLayoutOptions()
    options.gds2_libname = "draw_case.py"
    layout.write(out, options)
    sys.exit(0)


main()
