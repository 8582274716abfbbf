# Deliberate test bug for the missing_guard_ring fault: removes the guard ring from a built primitive.
# Run as `klayout -b -r tests/faults/delete_ring.py -rd gds=build/pair/pair.gds` in the fault's copy only.
# In an NMOS primitive our own shapes on Activ, pSD and Cont in the top cell are the ring's (the transistors'
# are inside the kit's PCells), so clearing those layers there leaves the devices, tracks and Metal1 strap.
import sys

import pya

path = gds  # noqa: F821, given by -rd
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
removed = 0
for name, (layer, datatype) in {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0)}.items():
    index = layout.find_layer(layer, datatype)
    if index is not None:
        removed += top.shapes(index).size()
        top.shapes(index).clear()
if removed == 0:
    sys.stderr.write(f"delete_ring: {path} has no ring shapes in its top cell\n")
    sys.exit(1)
layout.write(path)
print(f"delete_ring: {removed} shapes removed from {top.name}")
sys.exit(0)
