# npc_case.py -- a near-limit npc (nitride poly cut, 95/20) case for the DRC gate (tests/drc.test).
#
# Run: klayout -b -r tests/cases/drc/npc_case.py -rd kit_gds=KIT.gds -rd name=NAME -rd gap=UNITS -rd out=DIR
#   gap: distance in 0.001 um units from the npc rectangle's right side to the cell's right edge.
#
# The case cell NAME is double height, 4.14 um x 5.44 um (boundary 235/4 from (0,0) to (4.14,5.44), which
# Magic reads as FIXED_BBOX): the kit's inv_1 as an instance at x = 1.38 um in the lower half and flipped MX
# in the upper half (so the 1.38 um next to each edge hold no npc of the inv_1), met1 rails 0.48 um wide
# centred on y = 0, 2.72 and 5.44 and an nwell band y 1.305..4.135 (the kit's) across the whole width, and
# one npc rectangle 0.37 x 0.37 um in the lower half at y 0.975..1.345 (the band in which the kit's inv_1
# runs its npc from edge to edge), gap from the right edge. npc spacing (npc.2 in the kit's KLayout deck)
# is 0.27 um. Beside a tap cell (no npc) nothing is near. A copy of the case on the right meets the
# rectangle with the empty 1.38 um at its left edge (R0 or MX copy) or with its own rectangle mirrored
# about the shared edge (MY or R180 copy: 2*gap away when both rectangles are in the same half). A kit
# inv_1 on the right, which only the array context has (row B: CELL R0 | inv_1), has npc at its left edge,
# gap away. So gap 0.26 um fails the array context alone, and 0.27 um passes every context. Magic's
# sky130A deck has no npc spacing rule.

import sys
import pya

def need(n):
    v = globals().get(n)
    if v is None or str(v) == "":
        print("npc_case: missing -rd " + n)
        sys.exit(1)
    return str(v)

kit_gds = need("kit_gds")
name = need("name")
gap = int(need("gap"))
out = need("out")

kit = pya.Layout()
kit.read(kit_gds)
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(name)
inv = ly.create_cell("sky130_fd_sc_hd__inv_1")
inv.copy_tree(kit.cell("sky130_fd_sc_hd__inv_1"))
top.insert(pya.CellInstArray(inv.cell_index(), pya.Trans(pya.Trans.R0, 1380, 0)))
top.insert(pya.CellInstArray(inv.cell_index(), pya.Trans(pya.Trans.M0, 1380, 5440)))
W = 4140
def rect(l, d, x1, y1, x2, y2):
    top.shapes(ly.layer(l, d)).insert(pya.Box(x1, y1, x2, y2))
rect(235, 4, 0, 0, W, 5440)
for yc in (0, 2720, 5440):
    rect(68, 20, 0, yc - 240, W, yc + 240)
rect(64, 20, 0, 1305, W, 4135)
rect(95, 20, W - gap - 370, 975, W - gap, 1345)
ly.write(out + "/" + name + ".gds")
print("npc_case: %s written, npc %d nm from the right edge" % (name, gap))
