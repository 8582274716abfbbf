# Runs under `klayout -zz -r runner.py` with $EBECELL_JOB naming a placement JSON and $EBECELL_GDS the output.
import json
import os
import sys

import pya


def fail(message):
    sys.stderr.write(f"ebecell runner: {message}\n")
    sys.exit(1)


def draw(layout, layers, cells, spec):
    cell = layout.create_cell(spec["name"])

    # kit devices
    for device in spec["devices"]:
        pcell = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
        if pcell is None:
            fail(f"the kit has no PCell {device['pcell']} in SG13_dev")
        x, y = device["origin"]
        trans = pya.DTrans(getattr(pya.DTrans, device["orientation"]), pya.DVector(x, y))
        cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    # cells of our own
    for instance in spec["instances"]:
        if instance["cell"] not in cells:
            fail(f"{spec['name']} places {instance['cell']}, which was not drawn before it")
        trans = pya.DTrans(getattr(pya.DTrans, instance["orientation"]), pya.DVector(*instance["origin"]))
        cell.insert(pya.DCellInstArray(cells[instance["cell"]].cell_index(), trans))

    # own shapes, pins and labels
    for shape in spec["shapes"]:
        cell.shapes(layers[shape["layer"]]).insert(pya.DBox(*shape["box"]))
    for pin in spec["pins"]:
        cell.shapes(layers[pin["layer"]]).insert(pya.DBox(*pin["box"]))
        cell.shapes(layers[pin["layer"] + ".pin"]).insert(pya.DBox(*pin["box"]))
        x0, y0, x1, y1 = pin["box"]
        cell.shapes(layers[pin["layer"] + ".text"]).insert(pya.DText(pin["name"], (x0 + x1) / 2, (y0 + y1) / 2))
    for label in spec["labels"]:
        cell.shapes(layers[label["layer"] + ".text"]).insert(pya.DText(label["text"], *label["at"]))
    cell.shapes(layers["prBoundary"]).insert(pya.DBox(*spec["boundary"]))

    # one thick-oxide shape over the whole cell avoids spacing faults between devices
    if spec.get("thick_oxide"):
        box = pya.DBox(*spec["thick_oxide"])
        oxide = pya.Region(cell.begin_shapes_rec(layers["ThickGateOx"])).merged()
        for instance in cell.each_inst():
            if instance.cell.is_pcell_variant():
                instance.cell.shapes(layers["ThickGateOx"]).clear()
        cell.shapes(layers["ThickGateOx"]).clear()
        cell.shapes(layers["ThickGateOx"]).insert(box)
        if not (oxide - pya.Region(box.to_itype(layout.dbu))).is_empty():
            fail(f"the thick-oxide box of {spec['name']} does not cover every device")
    return cell


def main():
    job = json.load(open(os.environ["EBECELL_JOB"]))
    out = os.environ["EBECELL_GDS"]

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    layers = {name: layout.layer(*number) for name, number in job["layers"].items()}
    cells = {}
    for spec in job["cells"]:
        cells[spec["name"]] = draw(layout, layers, cells, spec)

    # The kit names every PCell variant after its PCell, so two of our GDS files would both hold an nmosHV of
    # different sizes and one would replace the other when they are merged; the top cell's name keeps them apart.
    top = job["cells"][-1]["name"]
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.is_proxy()]:
        layout.rename_cell(index, f"{top}_{layout.cell_name(index)}")
    layout.write(out)


main()
