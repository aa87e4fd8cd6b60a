# Via cut count of a GDS
#
# $PYTHON_EXE tests/gds_cuts.py FILE.gds prints "via1 N" and "via2 N".

import sys

import pya

if len(sys.argv) != 2:
    sys.exit("gds_cuts: give one GDS file")
layout = pya.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as problem:
    sys.exit(f"gds_cuts: cannot read {sys.argv[1]}: {problem}")
if len(layout.top_cells()) != 1:
    sys.exit(f"gds_cuts: {sys.argv[1]} has {len(layout.top_cells())} top cells, not one")

# count the cuts of each via layer through the hierarchy
top = layout.top_cell()
for name, (layer, datatype) in {"via1": (68, 44), "via2": (69, 44)}.items():
    shapes = top.begin_shapes_rec(layout.layer(layer, datatype))
    count = 0
    while not shapes.at_end():
        count += 1
        shapes.next()
    print(f"{name} {count}")
