# 9_xor.py -- XOR of a cell against every cell of the kit's GDS (issue 2, sign-off gate 6).
#
# Compare:
#   klayout -b -r flow/9_xor.py -rd cell=dff_1 -rd cell_gds=build/dff_1/1_cell/dff_1.gds \
#     -rd kit_gds=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds -rd report=OUT/xor.rpt
# Extract one kit cell (with its subcells) into a GDS file of its own (a test input):
#   klayout -b -r flow/9_xor.py -rd extract=sky130_fd_sc_hd__dfxtp_1 -rd kit_gds=... -rd out=OUT/x.gds
#
# For the cell and for each cell of the kit's GDS (every cell in the file, none skipped), the shapes of
# diff 65/20, poly 66/20 and met1 68/20 are taken through the whole hierarchy (flattened) and merged, and
# moved so that the lower-left corner of the bounding box of all three layers together is at (0, 0).
# The cell is compared in each of the 8 orientations (R0 R90 R180 R270 and the mirrored ones, each
# normalised the same way). A kit cell is "equal" when, in some orientation, the XOR of all three layers
# is empty. Every kit cell is XORed on all three layers in all 8 orientations; none is skipped by a
# shortcut.
#
# Report (written to a temporary name, renamed when complete):
#   ebb-xor 1
#   cell <name>
#   gds <path>
#   kit <path>
#   layers 65/20 66/20 68/20
#   shapes <diff> <poly> <met1>        (merged polygons of the cell on each layer)
#   orientations 8
#   kitcells <n>                       (cells in the kit's GDS)
#   equal <kitcell> <orientation>      (one line per kit cell found equal, first orientation found)
#   compared <n>                       (kit cells compared)
#   end
# Errors (missing or empty input, no cell of that name, a layer of the cell empty): message, exit 1.

import os
import sys
import pya as db

LAYERS = [(65, 20), (66, 20), (68, 20)]
ORIENTS = [("R0", db.Trans.R0), ("R90", db.Trans.R90), ("R180", db.Trans.R180), ("R270", db.Trans.R270),
           ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("MXR90", db.Trans.M45), ("MYR90", db.Trans.M135)]


def fail(msg):
    print("ebb-xor: ERROR: " + msg)
    sys.stdout.flush()
    sys.exit(1)


def arg(name):
    v = globals().get(name)
    if v is None or str(v) == "":
        return None
    return str(v)


def read(path):
    if not os.path.isfile(path):
        fail("no such file: %s" % path)
    if os.path.getsize(path) == 0:
        fail("empty file: %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        fail("cannot read %s: %s" % (path, e))
    if ly.cells() == 0:
        fail("no cells in %s" % path)
    return ly


def regions(ly, cell):
    out = []
    for (l, d) in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region()
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
        r.merge()
        out.append(r)
    return out


def normalised(regs, t=None):
    if t is not None:
        regs = [r.transformed(t) for r in regs]
    box = db.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs
    shift = db.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regs]


def do_extract(kit_gds, name, out):
    kit = read(kit_gds)
    src = kit.cell(name)
    if src is None:
        fail("no cell %s in %s" % (name, kit_gds))
    new = db.Layout()
    new.dbu = kit.dbu
    c = new.create_cell(name)
    c.copy_tree(src)
    new.write(out)
    print("ebb-xor: %s extracted from %s to %s" % (name, kit_gds, out))


def do_compare(cell_name, cell_gds, kit_gds, report):
    ly = read(cell_gds)
    cell = ly.cell(cell_name)
    if cell is None:
        fail("no cell %s in %s" % (cell_name, cell_gds))
    if abs(ly.dbu - 0.001) > 1e-12:
        fail("database unit of %s is %g, not 0.001" % (cell_gds, ly.dbu))
    mine = regions(ly, cell)
    counts = [r.count() for r in mine]
    for (l, d), n in zip(LAYERS, counts):
        if n == 0:
            fail("cell %s has no shapes on %d/%d" % (cell_name, l, d))
    variants = [(o, normalised(mine, db.Trans(t, 0, 0))) for (o, t) in ORIENTS]

    kit = read(kit_gds)
    if abs(kit.dbu - ly.dbu) > 1e-12:
        fail("database units differ: cell %g, kit %g" % (ly.dbu, kit.dbu))
    kitcells = kit.cells()
    equal = []
    compared = 0
    for kc in kit.each_cell():
        theirs = normalised(regions(kit, kc))
        found = None
        for (o, ours) in variants:
            same = True
            for a, b in zip(ours, theirs):
                if not (a ^ b).is_empty():
                    same = False
            if same and found is None:
                found = o
        if found is not None:
            equal.append((kc.name, found))
        compared += 1

    tmp = report + ".tmp"
    with open(tmp, "w") as f:
        f.write("ebb-xor 1\n")
        f.write("cell %s\n" % cell_name)
        f.write("gds %s\n" % os.path.abspath(cell_gds))
        f.write("kit %s\n" % os.path.abspath(kit_gds))
        f.write("layers %s\n" % " ".join("%d/%d" % ld for ld in LAYERS))
        f.write("shapes %s\n" % " ".join(str(n) for n in counts))
        f.write("orientations %d\n" % len(ORIENTS))
        f.write("kitcells %d\n" % kitcells)
        for (n, o) in equal:
            f.write("equal %s %s\n" % (n, o))
        f.write("compared %d\n" % compared)
        f.write("end\n")
    os.replace(tmp, report)
    print("ebb-xor: %s: %d of %d kit cells compared, %d equal%s"
          % (cell_name, compared, kitcells, len(equal),
             (": " + " ".join(n for n, o in equal)) if equal else ""))


def main():
    kit_gds = arg("kit_gds")
    if kit_gds is None:
        fail("missing -rd kit_gds")
    if arg("extract") is not None:
        if arg("out") is None:
            fail("missing -rd out")
        do_extract(kit_gds, arg("extract"), arg("out"))
        return
    for n in ("cell", "cell_gds", "report"):
        if arg(n) is None:
            fail("missing -rd " + n)
    do_compare(arg("cell"), arg("cell_gds"), kit_gds, arg("report"))


main()
