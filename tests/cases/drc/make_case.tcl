# make_case.tcl -- near-limit met1 spacing cases for the DRC gate (tests/drc.test).
#
# Run in Magic (batch, </dev/null) with
#   EBB_CASE_NAME  cell name to write
#   EBB_CASE_KIND  gap:  two met1 rectangles GAP apart, both well inside the cell
#                  edge: one met1 rectangle GAP from the cell's right edge (so a copy mirrored about that
#                        edge, as in the array context, has its rectangle 2*GAP away; a tap cell there has
#                        no met1 at that height)
#   EBB_CASE_GAP   the gap in Magic internal units (0.005 um): 26 = 0.13 um, 28 = 0.14 um, 13 = 0.065 um, ...
#   EBB_CASE_OUT   folder for NAME.gds
#
# The case cell is double height like the product cells: 1.38 um x 5.44 um, FIXED_BBOX 0 0 276 1088, made
# of the kit's inv_1 as an instance in the lower half and a second instance flipped MX in the upper half
# (they give the rails, the well band and devices); the met1 rectangles are painted in the case cell,
# between the rails of the lower half, 0.40 x 0.60 um each (area 0.24 um2, over the 0.083 um2 minimum).
# met1 spacing rule: 0.14 um (met1.2 in both Magic's sky130A deck and the KLayout deck sky130A_mr.drc).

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
    getcell sky130_fd_sc_hd__inv_1 child 0 0 parent 0 0
    getcell sky130_fd_sc_hd__inv_1 v child 0 0 parent 0 1088
    property FIXED_BBOX "0 0 276 1088"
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
        default {error "EBB_CASE_KIND must be gap or edge"}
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
