# 2_drc_klayout.py -- flattened copies of the DRC contexts for the kit's KLayout deck (issue 2, gate 1).
#
# Run: klayout -b -r flow/2_drc_klayout.py -rd contexts="tap array self-h self-v" -rd ctx_dir=OUT \
#        -rd cell=dff_1 -rd cell_gds=build/dff_1/1_cell/dff_1.gds -rd kit_gds=$PDK_ROOT/.../sky130_fd_sc_hd.gds
# For each context C it reads OUT/C.ctx.gds (top cell <cell>__ctx_C) and writes OUT/C.flat.gds (one cell,
# <cell>__ctx_C_flat). One run does every context: KLayout's start-up took about 3 s here (an empty
# script), which a run per context would pay again each time.
#
# Each context was built in Magic (flow/2_drc.tcl) and written as GDS. Magic's GDS writer regenerates the
# cell under test from its own database and adds shapes of its own in the context's top cell where
# abutting cells' layers interact (implants, for example); a placed row has no such shapes. So this
# script keeps only the placements of the context's top cell and rebuilds the context from the original
# files: the cell under test from its own GDS (the product file, unchanged) and every other cell from
# the kit's GDS. Then it flattens the rebuilt context and writes it as one cell named <ctx_top>_flat.
# Prints one line "ebb-drc-klayout: ..." per context with the counts; any problem stops the run with exit
# code 1 (contexts already written stay; mk/drc.mk runs the deck on none of them then).

import sys
import pya as db


def fail(msg):
    print("ebb-drc-klayout: ERROR: " + msg)
    sys.stdout.flush()
    sys.exit(1)


def need(name):
    v = globals().get(name)
    if v is None or str(v) == "":
        fail("missing -rd " + name)
    return str(v)


def read(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        fail("cannot read %s: %s" % (path, e))
    return ly


def flatten(ctx_gds, ctx_top, cell, cell_gds, prod, pcell, kit_gds, kit, out):
    """Rebuild context ctx_top of ctx_gds from pcell (of prod, read from cell_gds) and kit; write it flat to out."""
    ctx = read(ctx_gds)
    top = ctx.cell(ctx_top)
    if top is None:
        fail("no cell %s in %s" % (ctx_top, ctx_gds))
    dropped = 0
    for li in ctx.layer_indexes():
        dropped += top.shapes(li).size()

    new = db.Layout()
    new.dbu = ctx.dbu
    if abs(prod.dbu - ctx.dbu) > 1e-12 or abs(kit.dbu - ctx.dbu) > 1e-12:
        fail("database units differ: context %g, cell %g, kit %g" % (ctx.dbu, prod.dbu, kit.dbu))
    ntop = new.create_cell(ctx_top + "_flat")
    copies = {}
    ninst = 0
    for inst in top.each_inst():
        name = inst.cell.name
        if name not in copies:
            if name == cell:
                src = pcell
            else:
                src = kit.cell(name)
                if src is None:
                    fail("context cell %s is neither %s nor a kit cell" % (name, cell))
            c = new.create_cell(name)
            c.copy_tree(src)
            copies[name] = c
        if inst.is_regular_array() or inst.cplx_trans.is_mag() or not inst.cplx_trans.is_ortho():
            fail("instance of %s in %s is an array or has a magnified or non-orthogonal transform" % (name, ctx_top))
        ntop.insert(db.CellInstArray(copies[name].cell_index(), inst.trans))
        ninst += 1
    if ninst == 0:
        fail("context %s has no instances" % ctx_top)
    if cell not in copies:
        fail("context %s has no instance of %s" % (ctx_top, cell))
    ntop.flatten(-1, True)
    if len(list(new.each_cell())) != 1:
        fail("flattening left %d cells" % len(list(new.each_cell())))
    nshapes = 0
    for li in new.layer_indexes():
        nshapes += ntop.shapes(li).size()
    new.write(out)
    print("ebb-drc-klayout: %s: %d instances rebuilt from %s and %s, %d Magic-made top shapes left out, "
          "flat cell %s with %d shapes written to %s"
          % (ctx_top, ninst, cell_gds, kit_gds, dropped, ntop.name, nshapes, out))
    sys.stdout.flush()


def main():
    contexts = need("contexts").split()
    d = need("ctx_dir")
    cell = need("cell")
    cell_gds = need("cell_gds")
    kit_gds = need("kit_gds")
    if not contexts:
        fail("no contexts named")
    prod = read(cell_gds)
    pcell = prod.cell(cell)
    if pcell is None:
        fail("no cell %s in %s" % (cell, cell_gds))
    if pcell.bbox().empty():
        fail("cell %s in %s is empty" % (cell, cell_gds))
    kit = read(kit_gds)
    for c in contexts:
        flatten("%s/%s.ctx.gds" % (d, c), "%s__ctx_%s" % (cell, c), cell, cell_gds, prod, pcell, kit_gds,
                kit, "%s/%s.flat.gds" % (d, c))


main()
