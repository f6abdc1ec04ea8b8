# spaces.py -- the narrow spaces of one layer in a GDS cell, measured by KLayout (tests/drc.test).
#
# Run: klayout -b -r tests/cases/drc/spaces.py -rd gds=F.gds -rd cell=NAME -rd layer=68/20 -rd limit=141
# Flattens the cell's shapes on the layer (GDS layer/datatype; 68/20 is met1), merges them, and prints one
# line per pair of facing edges closer than limit (in 0.001 um, euclidean, inside a shape's notches too):
#   space <distance nm> <x1> <y1> <x2> <y2>      (the edge pair's bounding box, nm)
# then "count <n>". Exit 1 with "spaces: ERROR ..." if the file, the cell or the layer is missing.
# It measures the drawn layout only; it does not know any DRC deck.

import sys
import pya


def need(n):
    v = globals().get(n)
    if v is None or str(v) == "":
        print("spaces: ERROR: missing -rd " + n)
        sys.exit(1)
    return str(v)


gds = need("gds")
name = need("cell")
layer = need("layer")
limit = int(need("limit"))
ly = pya.Layout()
try:
    ly.read(gds)
except Exception as e:
    print("spaces: ERROR: cannot read %s: %s" % (gds, e))
    sys.exit(1)
c = ly.cell(name)
if c is None:
    print("spaces: ERROR: no cell %s in %s" % (name, gds))
    sys.exit(1)
l, d = [int(v) for v in layer.split("/")]
li = ly.find_layer(l, d)
if li is None:
    print("spaces: ERROR: no layer %s in %s" % (layer, gds))
    sys.exit(1)
if abs(ly.dbu - 0.001) > 1e-12:
    print("spaces: ERROR: database unit %g, not 0.001" % ly.dbu)
    sys.exit(1)
r = pya.Region(c.begin_shapes_rec(li)).merged()
lines = []
for ep in r.space_check(limit).each():
    b = ep.bbox()
    lines.append("space %d %d %d %d %d" % (round(ep.distance()), b.left, b.bottom, b.right, b.top))
for s in sorted(lines):
    print(s)
print("count %d" % len(lines))
