# Deliberate test bug for the open_segment_link fault: cuts the segment line out of a link of the built macro.
# Run as `klayout -b -r tests/faults/open_segment_link.py -rd gds=build/tcam16x16/tcam16x16.gds` in the fault's
# copy only. In the word's middle link the Metal3 track under the MLP label carries the previous segment's line
# to the link's inverter; with it gone that inverter's input floats in every row.
import sys

import pya

METAL3, METAL3_PIN, METAL3_TEXT = (30, 0), (30, 2), (30, 25)

path = gds  # noqa: F821, given by -rd
layout = pya.Layout()
layout.read(path)
links = [cell for cell in layout.each_cell() if cell.name.endswith("_word_link")]
if len(links) != 1:
    sys.stderr.write(f"open_segment_link: {path} has {len(links)} cells named *_word_link, not one\n")
    sys.exit(1)
link = links[0]
text_layer = layout.find_layer(*METAL3_TEXT)
spots = [shape.text.trans.disp for shape in link.shapes(text_layer).each() if shape.is_text() and shape.text.string == "MLP"] \
    if text_layer is not None else []
if not spots:
    sys.stderr.write(f"open_segment_link: {link.name} has no MLP label on Metal3\n")
    sys.exit(1)
removed = 0
for layer in (METAL3, METAL3_PIN):
    index = layout.find_layer(*layer)
    if index is None:
        continue
    doomed = [shape for shape in link.shapes(index).each() if any(shape.box.contains(spot) for spot in spots)]
    for shape in doomed:
        link.shapes(index).erase(shape)
    removed += len(doomed)
if removed == 0:
    sys.stderr.write(f"open_segment_link: no Metal3 shape under the MLP label of {link.name}\n")
    sys.exit(1)
layout.write(path)
print(f"open_segment_link: {removed} shapes removed from {link.name}")
sys.exit(0)
