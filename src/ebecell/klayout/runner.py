# Runs under `klayout -zz -r runner.py` with $EBECELL_JOB naming a placement JSON and $EBECELL_GDS the output.
import json
import os
import sys

import pya


def fail(message):
    sys.stderr.write(f"ebecell runner: {message}\n")
    sys.exit(1)


def main():
    job = json.load(open(os.environ["EBECELL_JOB"]))
    out = os.environ["EBECELL_GDS"]

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(job["name"])
    layers = {name: layout.layer(*number) for name, number in job["layers"].items()}

    # kit devices
    for device in job["devices"]:
        cell = layout.create_cell(device["pcell"], "SG13_dev", device["params"])
        if cell is None:
            fail(f"the kit has no PCell {device['pcell']} in SG13_dev")
        x, y = device["origin"]
        trans = pya.DTrans(getattr(pya.DTrans, device["orientation"]), pya.DVector(x, y))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # own shapes, pins and labels
    for shape in job["shapes"]:
        top.shapes(layers[shape["layer"]]).insert(pya.DBox(*shape["box"]))
    for pin in job["pins"]:
        top.shapes(layers[pin["layer"]]).insert(pya.DBox(*pin["box"]))
        top.shapes(layers[pin["layer"] + ".pin"]).insert(pya.DBox(*pin["box"]))
        x0, y0, x1, y1 = pin["box"]
        top.shapes(layers[pin["layer"] + ".text"]).insert(pya.DText(pin["name"], (x0 + x1) / 2, (y0 + y1) / 2))
    for label in job["labels"]:
        top.shapes(layers[label["layer"] + ".text"]).insert(pya.DText(label["text"], *label["at"]))
    top.shapes(layers["prBoundary"]).insert(pya.DBox(*job["boundary"]))

    # one thick-oxide shape over the whole cell avoids spacing faults between devices
    if job.get("thick_oxide"):
        oxide = pya.Region(top.begin_shapes_rec(layers["ThickGateOx"])).merged()
        for instance in top.each_inst():
            instance.cell.shapes(layers["ThickGateOx"]).clear()
        top.shapes(layers["ThickGateOx"]).clear()
        top.shapes(layers["ThickGateOx"]).insert(pya.DBox(*job["thick_oxide"]))
        if not (oxide - pya.Region(pya.DBox(*job["thick_oxide"]).to_itype(layout.dbu))).is_empty():
            fail("the thick-oxide box does not cover every device")

    layout.write(out)


main()
