# make_case.tcl -- near-limit met1 spacing cases for the DRC gate (tests/drc.test).
#
# Run in Magic (batch, </dev/null) with
#   EBB_CASE_NAME  cell name to write
#   EBB_CASE_KIND  gap:  two met1 rectangles GAP apart, both well inside the cell
#                  edge: one met1 rectangle GAP from the cell's right edge (so a copy mirrored about that
#                        edge, as in the array and self-h contexts, has its rectangle 2*GAP away; a tap cell
#                        or a kit inv_1 there has no met1 at that height)
#                  left: one met1 rectangle GAP from the cell's left edge (a copy mirrored about that edge,
#                        which only the self-h context has, has its rectangle 2*GAP away; a tap cell or a kit
#                        inv_1 there has no met1 at that height)
#                  top:  one met2 rectangle GAP below the cell's top edge, 0.49 um from its left and right
#                        edges (a copy upside down above it, which only the self-v context has, has its
#                        rectangle 2*GAP away; the kit cells have no met2, and copies side by side or below
#                        hold theirs 0.98 um or more away)
#                  far:  no met1 rectangle; the cell is 2*GAP + 1.38 um wide with the two inv_1 instances GAP
#                        from its left edge and nothing else painted (a layout that only Magic's deck has rules
#                        for: its nwell holds no tap and its diffusion is more than 15 um from any tap when
#                        GAP is over 15 um: nwell.4, LU.2, LU.3; the KLayout deck has no such rules)
#   EBB_CASE_GAP   the gap in Magic internal units (0.005 um): 26 = 0.13 um, 28 = 0.14 um, 13 = 0.065 um, ...
#   EBB_CASE_OUT   folder for NAME.gds
#
# The case cell is double height like the product cells: 1.38 um x 5.44 um (kinds gap, edge, left, top),
# FIXED_BBOX 0 0 W 1088, made of the kit's inv_1 as an instance in the lower half and a second instance
# flipped MX in the upper half (they give the rails, the well band and devices); the met1 rectangles are
# painted in the case cell,
# between the rails of the lower half, 0.40 x 0.60 um each (area 0.24 um2, over the 0.083 um2 minimum);
# the met2 rectangle of kind top is also 0.40 x 0.60 um (over the 0.0676 um2 minimum).
# met1 spacing rule: 0.14 um (met1.2 in Magic's sky130A deck, m1.2 in the KLayout deck sky130A_mr.drc);
# met2 spacing rule: 0.14 um (met2.2 in Magic's deck, m2.2 in the KLayout deck).

if {[catch {
    foreach v {EBB_CASE_NAME EBB_CASE_KIND EBB_CASE_GAP EBB_CASE_OUT PDK_ROOT} {
        if {![info exists ::env($v)]} {error "environment variable $v is not set"}
    }
    set name $::env(EBB_CASE_NAME)
    set kind $::env(EBB_CASE_KIND)
    set gap $::env(EBB_CASE_GAP)
    set out [file normalize $::env(EBB_CASE_OUT)]
    if {![string is integer -strict $gap] || $gap < 0} {error "EBB_CASE_GAP must be an integer >= 0"}
    drc off
    units internal
    addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    load $name -silent
    set xi 0
    set W 276
    if {$kind eq "far"} {
        set xi $gap
        set W [expr {2 * $gap + 276}]
        if {$W % 92} {error "far: 2*GAP + 276 must be a multiple of 92"}
    }
    getcell sky130_fd_sc_hd__inv_1 child 0 0 parent $xi 0
    getcell sky130_fd_sc_hd__inv_1 v child 0 0 parent $xi 1088
    property FIXED_BBOX "0 0 $W 1088"
    # rectangles 80 x 120 units (0.40 x 0.60 um), y 0.80 .. 1.40 um
    set y0 160; set y1 280
    switch -- $kind {
        gap {
            box values 28 $y0 108 $y1
            paint metal1
            set x0 [expr {108 + $gap}]
            box values $x0 $y0 [expr {$x0 + 80}] $y1
            paint metal1
        }
        edge {
            set x1 [expr {276 - $gap}]
            box values [expr {$x1 - 80}] $y0 $x1 $y1
            paint metal1
        }
        left {
            box values $gap $y0 [expr {$gap + 80}] $y1
            paint metal1
        }
        top {
            set yt [expr {1088 - $gap}]
            box values 98 [expr {$yt - 120}] 178 $yt
            paint metal2
        }
        far {}
        default {error "EBB_CASE_KIND must be gap, edge, left, top or far"}
    }
    file mkdir $out
    cd $out
    gds write $name
    if {![file exists [file join $out $name.gds]]} {error "no $name.gds written"}
} err]} {
    puts "make_case: ERROR: $err"
    exit 1
}
exit 0
