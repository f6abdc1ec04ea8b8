# 8_viewcheck_pins.py -- dump the pin shapes of a cell's GDS for the LEF pin check (sign-off gate 5).
#
#   klayout -b -r flow/8_viewcheck_pins.py -rd gds=CELL.gds -rd cell=CELL -rd out=PINS.txt
#
# For each LEF routing/well layer it reads the pin-purpose layer and the label layer of the sky130A GDS
# map (li1 67/16 + 67/5, met1 68/16 + 68/5, met2 69/16 + 69/5, nwell 64/16 + 64/5, pwell 122/16 +
# 64/59). A pin shape of name N is a pin-purpose polygon that holds a label N (on its edge counts), or a
# drawn polygon (merged, li1 67/20, met1 68/20, met2 69/20, nwell 64/20) connected to one: on the same
# layer, or through mcon (67/44, li1-met1) and via (68/44, met1-met2). That is the metal of the pin's
# net, which Magic's LEF writer may take as the port's geometry.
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
# Routing layers joined by cuts (mcon 67/44 joins li1 and met1, via 68/44 joins met1 and met2): a pin's
# drawn metal is followed through them, as Magic's LEF writer does for a port's connected geometry.
ROUTING = ["li1", "met1", "met2"]
CUTS = [("li1", "met1", (67, 44)), ("met1", "met2", (68, 44))]
MAX_STEPS = 50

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
    def region(ld):
        li = ly.find_layer(*ld)
        if li is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(li)).merged()

    draw = {}
    for lefname, pin, labels, drawn in LAYERS:
        draw[lefname] = region(drawn) if drawn is not None else pya.Region()
    cuts = [(a, b, region(ld)) for a, b, ld in CUTS]
    # Seeds: pin-purpose polygons holding a label of the name, per name and layer.
    seeds = {}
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
        for poly in pins.each():
            for name in sorted(set(n for n, p in texts if poly.inside(p))):
                seeds.setdefault(name, {}).setdefault(lefname, pya.Region())
                seeds[name][lefname].insert(poly)
    for name in sorted(seeds):
        net = {}
        for lefname, pin, labels, drawn in LAYERS:
            net[lefname] = seeds[name].get(lefname, pya.Region()).dup()
        # Grow over drawn shapes of the same layer and through the cuts, a bounded number of steps.
        for step in range(MAX_STEPS):
            before = sum(net[l].area() for l in ROUTING + ["nwell"])
            for l in ROUTING + ["nwell"]:
                net[l] = (net[l] + draw[l].interacting(net[l])).merged()
            for a, b, c in cuts:
                cc = c.interacting(net[a]) + c.interacting(net[b])
                net[a] = (net[a] + draw[a].interacting(cc)).merged()
                net[b] = (net[b] + draw[b].interacting(cc)).merged()
            if sum(net[l].area() for l in ROUTING + ["nwell"]) == before:
                break
        else:
            fail("net of pin %s still growing after %d steps" % (name, MAX_STEPS))
        for lefname, pin, labels, drawn in LAYERS:
            for sh in net[lefname].each():
                for tz in sh.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
                    bx = tz.bbox()
                    if tz.num_points() != 4 or pya.Polygon(bx).area() != tz.area():
                        fail("pin %s on %s is not Manhattan" % (name, lefname))
                    lines.append("SHAPE %s %s %.3f %.3f %.3f %.3f" % (
                        name, lefname, bx.left * dbu, bx.bottom * dbu, bx.right * dbu, bx.top * dbu))
    if not lines:
        fail("no labelled pin shape in cell %s of %s" % (cellname, gds))
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\nEND\n")


main()
