# Draws one synthetic case for tests/test_guard_ring_rule.py under `klayout -b -r`, chosen by -rd options.
# A stand-in transistor is a 2.0 by 1.0 um Activ box with a 0.45 um GatPoly stripe across it, placed by its lower-left corner.
import sys

import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}
WIDTH = 0.30
CONTACT = 0.16
PITCH = 0.34
PSD_OVER = 0.03
NWELL_OVER = 0.62
MARGIN = 1.0
SIDES = ("left", "bottom", "right", "top")


def option(name, default=None):
    value = globals().get(name, default)
    return default if value == "" else value


def sides(name):
    chosen = [side for side in (option(name) or "").split(",") if side]
    for side in chosen:
        if side not in SIDES:
            fail(f"{name}={side} is not one of {', '.join(SIDES)}")
    return chosen


def fail(message):
    sys.stderr.write(f"draw_case: {message}\n")
    sys.exit(2)


def box(x0, y0, x1, y1):
    return pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(0.001))


def stand_in(layout, layers, kind):
    cell = layout.create_cell(f"{kind}_stand_in")
    cell.shapes(layers["Activ"]).insert(pya.DBox(0, 0, 2.0, 1.0))
    cell.shapes(layers["GatPoly"]).insert(pya.DBox(0.775, -0.18, 1.225, 1.18))
    for x in (0.2, 1.64):
        cell.shapes(layers["Cont"]).insert(pya.DBox(x, 0.42, x + CONTACT, 0.58))
        cell.shapes(layers["Metal1"]).insert(pya.DBox(x - 0.07, 0.0, x + CONTACT + 0.07, 1.0))
    if kind == "pmos":
        cell.shapes(layers["pSD"]).insert(pya.DBox(-0.18, -0.4, 2.18, 1.4))
        cell.shapes(layers["NWell"]).insert(pya.DBox(-0.62, -0.62, 2.62, 1.62))
    return cell


def parse_devices(text):
    devices = []
    for item in filter(None, (text or "").split(";")):
        kind, _, at = item.partition("@")
        if kind not in ("nmos", "pmos"):
            fail(f"unknown device kind {kind}")
        x, y = (float(value) for value in at.split(","))
        devices.append((kind, x, y))
    return devices


def side_gap(side, x0, y0, x1, y1, gap):
    # a slice through the middle of one side, across the whole ring width
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    return {
        "left": box(x0 - WIDTH - 1, ym - gap / 2, x0 + 0.01, ym + gap / 2),
        "right": box(x1 - 0.01, ym - gap / 2, x1 + WIDTH + 1, ym + gap / 2),
        "bottom": box(xm - gap / 2, y0 - WIDTH - 1, xm + gap / 2, y0 + 0.01),
        "top": box(xm - gap / 2, y1 - 0.01, xm + gap / 2, y1 + WIDTH + 1),
    }[side]


def contacts(side, x0, y0, x1, y1, single):
    # contacts run along the middle of each side, between the inner corners
    if side in ("left", "right"):
        start, stop = y0, y1
        centre = x0 - WIDTH / 2 if side == "left" else x1 + WIDTH / 2
    else:
        start, stop = x0, x1
        centre = y0 - WIDTH / 2 if side == "bottom" else y1 + WIDTH / 2
    count = 1 if single else int((stop - start - CONTACT - 0.14) / PITCH) + 1
    first = (start + stop) / 2 - (count - 1) * PITCH / 2
    region = pya.Region()
    for index in range(count):
        along = first + index * PITCH
        if side in ("left", "right"):
            region += box(centre - CONTACT / 2, along - CONTACT / 2, centre + CONTACT / 2, along + CONTACT / 2)
        else:
            region += box(along - CONTACT / 2, centre - CONTACT / 2, along + CONTACT / 2, centre + CONTACT / 2)
    return region


def draw_ring(cell, layers, kind, around):
    x0, y0, x1, y1 = around
    gap = float(option("gap", "0.5"))
    ring = (box(x0 - WIDTH, y0 - WIDTH, x0, y1 + WIDTH) + box(x1, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
            + box(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0) + box(x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH))

    activ = ring.dup()
    metal = ring.dup()
    cont = pya.Region()
    for side in SIDES:
        if side not in sides("no_cont"):
            cont += contacts(side, x0, y0, x1, y1, side in sides("one_cont"))
    for side in sides("open"):
        cut = side_gap(side, x0, y0, x1, y1, gap)
        activ -= cut
        cont = cont.not_interacting(cut)
    for side in sides("cut_metal"):
        metal -= side_gap(side, x0, y0, x1, y1, gap)

    cell.shapes(layers["Activ"]).insert(activ)
    cell.shapes(layers["Cont"]).insert(cont)
    cell.shapes(layers["Metal1"]).insert(metal)
    if kind == "ptap":
        cell.shapes(layers["pSD"]).insert(ring.sized(int(PSD_OVER * 1000)))
    elif option("well", "box") == "band":
        outer = box(x0 - WIDTH - NWELL_OVER, y0 - WIDTH - NWELL_OVER, x1 + WIDTH + NWELL_OVER, y1 + WIDTH + NWELL_OVER)
        cell.shapes(layers["NWell"]).insert(outer - box(x0 + NWELL_OVER, y0 + NWELL_OVER, x1 - NWELL_OVER, y1 - NWELL_OVER))
    else:
        cell.shapes(layers["NWell"]).insert(
            box(x0 - WIDTH - NWELL_OVER, y0 - WIDTH - NWELL_OVER, x1 + WIDTH + NWELL_OVER, y1 + WIDTH + NWELL_OVER))


def main():
    out = option("out")
    if not out:
        fail("no output given (-rd out=PATH)")
    layout = pya.Layout()
    layout.dbu = 0.001
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
    top = layout.create_cell(option("cell", "ring_case"))

    # devices as subcells, as the PCells are
    devices = parse_devices(option("devices"))
    cells = {}
    for kind, x, y in devices:
        if kind not in cells:
            cells[kind] = stand_in(layout, layers, kind)
        top.insert(pya.DCellInstArray(cells[kind].cell_index(), pya.DTrans(pya.DVector(x, y))))

    kind = option("ring", "none")
    if kind not in ("ptap", "ntap", "none"):
        fail(f"unknown ring kind {kind}")
    if kind != "none":
        if option("around"):
            around = tuple(float(value) for value in option("around").split(","))
        elif devices:
            around = (min(x for _, x, _ in devices) - MARGIN, min(y for _, _, y in devices) - MARGIN,
                      max(x for _, x, _ in devices) + 2.0 + MARGIN, max(y for _, _, y in devices) + 1.0 + MARGIN)
        else:
            around = (0.0, 0.0, 4.0, 3.0)
        draw_ring(top, layers, kind, around)

    for index in range(1, int(option("tops", "1"))):
        layout.create_cell(f"spare{index}")

    options = pya.SaveLayoutOptions()
    options.gds2_libname = "draw_case.py"
    layout.write(out, options)
    sys.exit(0)


main()
