"""gds_facts.py -- facts about one cell of a GDS file, read with KLayout alone
(independent of the ebb package that drew it).

Usage: python gds_facts.py FILE.gds TOPCELL
Prints one fact a line, as Tcl list words:
  bbox235 x1 y1 x2 y2          the 235/4 boundary (um)
  stdc x1 y1 x2 y2             bounding box of areaid.standardc 81/4 (um)
  rail y1 y2 x1 x2             each met1 (68/20) polygon that spans the whole width
  pin NAME LAYER ok|bad X Y    each text on 67/5 (li1 label) or 68/5: ok when an mcon-sized
                               square (0.17 um) centred on an li1 grid point (x=0.23+0.46k,
                               y=0.17+0.34k) lies inside the li1 (67/20) under the text
  toplayer L/D                 each layer with shapes in the top cell itself (not in subcells)
  layer L/D                    each layer with shapes anywhere in the cell (subcells included)
  children N                   number of child cells
"""
import sys
import klayout.db as db

gds, top = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
c = ly.cell(top)
if c is None:
    print("error no-such-cell")
    sys.exit(1)
dbu = ly.dbu


def reg(l, d, flat=True):
    li = ly.find_layer(l, d)
    if li is None:
        return db.Region()
    if flat:
        return db.Region(c.begin_shapes_rec(li))
    return db.Region(c.shapes(li))


b = reg(235, 4).bbox()
print("bbox235 %.3f %.3f %.3f %.3f" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
s = reg(81, 4).bbox()
print("stdc %.3f %.3f %.3f %.3f" % (s.left * dbu, s.bottom * dbu, s.right * dbu, s.top * dbu))
width = b.right - b.left
for p in reg(68, 20).merged().each():
    pb = p.bbox()
    if pb.left <= b.left and pb.right >= b.right:
        print("rail %.3f %.3f %.3f %.3f" % (pb.bottom * dbu, pb.top * dbu, pb.left * dbu, pb.right * dbu))
li1 = reg(67, 20).merged()
half = int(round(0.085 / dbu))
for (lay, dt) in ((67, 5), (68, 5), (67, 16), (68, 16)):
    lidx = ly.find_layer(lay, dt)
    if lidx is None:
        continue
    for sh in c.shapes(lidx).each():
        if not sh.is_text():
            continue
        t = sh.text
        x, y = t.x, t.y
        ok = "bad"
        # the li1 polygon under the text
        under = [p for p in li1.each() if p.inside(db.Point(x, y)) or db.Region(p).interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()]
        if lay == 67 and under:
            r = db.Region(under[0])
            for kx in range(0, 40):
                gx = int(round((0.23 + 0.46 * kx) / dbu))
                for ky in range(0, 20):
                    gy = int(round((0.17 + 0.34 * ky) / dbu))
                    sq = db.Region(db.Box(gx - half, gy - half, gx + half, gy + half))
                    if (sq - r).is_empty():
                        ok = "ok"
                        print("pin %s %d/%d ok %.3f %.3f" % (t.string, lay, dt, gx * dbu, gy * dbu))
                        break
                if ok == "ok":
                    break
        if ok == "bad":
            print("pin %s %d/%d bad %.3f %.3f" % (t.string, lay, dt, x * dbu, y * dbu))
for li in ly.layer_indexes():
    if not c.shapes(li).is_empty():
        info = ly.get_info(li)
        print("toplayer %d/%d" % (info.layer, info.datatype))
for li in ly.layer_indexes():
    if not db.Region(c.begin_shapes_rec(li)).is_empty():
        info = ly.get_info(li)
        print("layer %d/%d" % (info.layer, info.datatype))
print("children %d" % c.child_cells())
