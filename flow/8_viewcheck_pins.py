# 8_viewcheck_pins.py -- dump the pin shapes of a cell's GDS for the LEF pin check (sign-off gate 5).
#
#   klayout -b -r flow/8_viewcheck_pins.py -rd gds=CELL.gds -rd cell=CELL -rd out=PINS.txt
#
# For each LEF routing/well layer it reads the pin-purpose layer and the label layer of the sky130A GDS
# map (li1 67/16 + 67/5, met1 68/16 + 68/5, met2 69/16 + 69/5, nwell 64/16 + 64/5, pwell 122/16 +
# 64/59). A pin shape of name N is a pin-purpose polygon that holds a label N (on its edge counts), or a
# drawn polygon of the same layer (merged, li1 67/20, met1 68/20, met2 69/20, nwell 64/20) that overlaps
# such a pin-purpose polygon: the drawn metal of the pin that Magic's LEF writer may take as the port.
# Every polygon is written as rectangles, in um:
#   SHAPE <name> <lef layer> x1 y1 x2 y2
# and the last line is END. The cell must be in the GDS and have at least one labelled pin shape, else
# the script exits 1 without END (so checks/viewcheck.tcl fails).
import sys
import pya

LAYERS = [
    # lef name, pin (layer, datatype), label layers, drawn layer or None
    ("li1", (67, 16), [(67, 5)], (67, 20)),
    ("met1", (68, 16), [(68, 5)], (68, 20)),
    ("met2", (69, 16), [(69, 5)], (69, 20)),
    ("nwell", (64, 16), [(64, 5)], (64, 20)),
    ("pwell", (122, 16), [(64, 59)], None),
]


def fail(msg):
    sys.stderr.write("8_viewcheck_pins.py: " + msg + "\n")
    sys.exit(1)


def main():
    try:
        gds = globals()["gds"]
        cellname = globals()["cell"]
        out = globals()["out"]
    except KeyError as e:
        fail("missing -rd %s" % e)
    ly = pya.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        fail("cannot read %s: %s" % (gds, e))
    top = ly.cell(cellname)
    if top is None:
        fail("cell %s is not in %s" % (cellname, gds))
    dbu = ly.dbu
    lines = []
    for lefname, pin, labels, drawn in LAYERS:
        pli = ly.find_layer(*pin)
        if pli is None:
            continue
        pins = pya.Region(top.begin_shapes_rec(pli))
        texts = []
        for lab in labels:
            lli = ly.find_layer(*lab)
            if lli is None:
                continue
            it = top.begin_shapes_rec(lli)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    texts.append((t.string, pya.Point(t.x, t.y)))
                it.next()
        draw = None
        if drawn is not None:
            dli = ly.find_layer(*drawn)
            if dli is not None:
                draw = pya.Region(top.begin_shapes_rec(dli)).merged()
        for poly in pins.each():
            names = sorted(set(n for n, p in texts if poly.inside(p)))
            for name in names:
                shapes = [poly]
                if draw is not None:
                    for d in draw.each():
                        if (pya.Region(d) & pya.Region(poly)).area() > 0:
                            shapes.append(d)
                for sh in shapes:
                    for tz in sh.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
                        b = tz.bbox()
                        if tz.num_points() != 4 or pya.Polygon(b).area() != tz.area():
                            fail("pin %s on %s is not Manhattan" % (name, lefname))
                        lines.append("SHAPE %s %s %.3f %.3f %.3f %.3f" % (
                            name, lefname, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    if not lines:
        fail("no labelled pin shape in cell %s of %s" % (cellname, gds))
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\nEND\n")


main()
