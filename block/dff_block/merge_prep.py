# merge_prep.py -- check the merged GDS of dff_block and write the copy that DRC and LVS read.
#   klayout -b -r merge_prep.py -rd merged=6_final.gds -rd top=dff_block -rd dff_gds=dff_1.gds \
#           -rd out=dff_block.signoff.gds -rd report=merge.rpt
# The flow's GDS draws the block's own pins (IO and power) on datatype 16 (pin) only; a copy of
# each top-cell pin shape on datatype 20 (drawing) of the same layer is added in the copy, as the
# metal they stand for.  Cells below the top are not touched.
# merge.rpt lines (read by check_block.tcl merge):
#   top <name>; top_cells <names>; dff_1_in_merged <layer/dt:count ...>;
#   dff_1_in_input <layer/dt:count ...>; dff_1_instances <n>; pins_copied <n>
import sys
import klayout.db as db

def shape_counts(layout, cell):
    res = []
    for li in layout.layer_indexes():
        n = cell.shapes(li).size()
        if n:
            info = layout.get_info(li)
            res.append((info.layer, info.datatype, n))
    return " ".join("%d/%d:%d" % t for t in sorted(res))

try:
    for v in ("merged", "top", "dff_gds", "out", "report"):
        if v not in globals():
            raise RuntimeError("merge_prep.py: -rd %s=... not given" % v)
    ly = db.Layout()
    ly.read(merged)
    tc = ly.cell(top)
    if tc is None:
        raise RuntimeError("top cell %s not in %s" % (top, merged))
    inp = db.Layout()
    inp.read(dff_gds)
    dc_in = inp.cell("dff_1")
    if dc_in is None:
        raise RuntimeError("cell dff_1 not in %s" % dff_gds)
    dc = ly.cell("dff_1")
    n_inst = 0
    for inst in tc.each_inst():
        if inst.cell.name == "dff_1":
            n_inst += inst.size() if inst.is_regular_array() else 1
    copied = 0
    for lnum in (67, 68, 69, 70, 71, 72):
        pin = ly.find_layer(lnum, 16)
        if pin is None:
            continue
        drw = ly.layer(lnum, 20)
        for s in tc.shapes(pin).each():
            if s.is_box() or s.is_polygon() or s.is_path():
                tc.shapes(drw).insert(s)
                copied += 1
    ly.write(out)
    with open(report, "w") as f:
        f.write("top %s\n" % top)
        f.write("top_cells %s\n" % " ".join(c.name for c in ly.top_cells()))
        f.write("dff_1_in_merged %s\n" % (shape_counts(ly, dc) if dc is not None else ""))
        f.write("dff_1_in_input %s\n" % shape_counts(inp, dc_in))
        f.write("dff_1_instances %d\n" % n_inst)
        f.write("pins_copied %d\n" % copied)
except Exception as e:
    print("ERROR: merge_prep.py: %s" % e)
    sys.exit(1)
