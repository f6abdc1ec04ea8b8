# 2_drc_contexts.tcl -- the DRC contexts of a double-height cell, built in Magic.
#
# Sourced by flow/2_drc.tcl inside Magic (units internal: 1 unit = 0.005 um).
# A context is a list of placements {cell orient x y}: the instance's own origin (0,0)
# goes to (x, y) of the context after the transform orient, one of
#   R0  (as drawn), MX (upside down: Magic "v"), MY (sideways: Magic "h"), R180 (Magic "180").
# The cell under test is named by the token CELL; W is its width (internal units, from its
# FIXED_BBOX). Every other name is a cell of the kit, read from the kit's .mag folder (whose
# .mag files name the kit GDS, so Magic's GDS output copies them from the kit's GDS).
#
# Contexts (issue 2, sign-off gate 1):
#   tap    the cell between the kit's tap cells, one tap in each half (the top one flipped MX),
#          on both sides.
#   array  two double-height rows, the upper one starting at y = 5.44 um and sharing that VGND rail:
#          row A: taps | inv_1 + flipped inv_1 | CELL R0 | CELL MY | inv_1 + flipped inv_1 | taps
#          row B: taps | CELL MX | CELL R0 | inv_1 + flipped inv_1 | taps | CELL R180 | taps
#          so the cell abuts a mirrored copy of itself on its right edge (row A), a copy in the same
#          orientation on its left/right edges (row B), kit cells on both of its edges in both
#          halves, a tap stack, and the row above/below on its outer VGND rails.

namespace eval ebbdrc {
    variable H 1088         ;# cell height, 5.44 um
    variable h 544          ;# kit row height, 2.72 um
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable tapW 92        ;# 0.46 um
    variable inv sky130_fd_sc_hd__inv_1
    variable invW 276       ;# 1.38 um
    variable kitcells [list sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_1]
}

# ebbdrc::names -- the context names, in the order they are judged.
proc ebbdrc::names {} {return {tap array}}

# ebbdrc::pair -- a kit cell in both halves of a double-height row whose bottom is at y0:
# R0 in the lower half, flipped MX in the upper half (both with VGND on the row's outer rails).
proc ebbdrc::pair {cell x y0} {
    variable H
    return [list [list $cell R0 $x $y0] [list $cell MX $x [expr {$y0 + $H}]]]
}

# ebbdrc::placements -- the placement list of a context.
#   ctx: a name from ebbdrc::names; W: the cell's width in internal units
proc ebbdrc::placements {ctx W} {
    variable H; variable tap; variable tapW; variable inv; variable invW
    set T $tapW; set I $invW
    switch -- $ctx {
        tap {
            set p [pair $tap 0 0]
            lappend p [list CELL R0 $T 0]
            lappend p {*}[pair $tap [expr {$T + $W}] 0]
        }
        array {
            # row A, y 0 .. 5.44
            set x 0
            set p [pair $tap $x 0];                       incr x $T
            lappend p {*}[pair $inv $x 0];                incr x $I
            lappend p [list CELL R0 $x 0];                incr x $W
            lappend p [list CELL MY [expr {$x + $W}] 0];  incr x $W
            lappend p {*}[pair $inv $x 0];                incr x $I
            lappend p {*}[pair $tap $x 0]
            # row B, y 5.44 .. 10.88 (shares the VGND rail at 5.44)
            set y $H
            set top [expr {2 * $H}]
            set x 0
            lappend p {*}[pair $tap $x $y];               incr x $T
            lappend p [list CELL MX $x $top];             incr x $W
            lappend p [list CELL R0 $x $y];               incr x $W
            lappend p {*}[pair $inv $x $y];               incr x $I
            lappend p {*}[pair $tap $x $y];               incr x $T
            lappend p [list CELL R180 [expr {$x + $W}] $top]; incr x $W
            lappend p {*}[pair $tap $x $y]
        }
        default {error "ebbdrc: unknown context '$ctx' (known: [names])"}
    }
    return $p
}

# ebbdrc::build -- make Magic cell $name holding the context's instances; returns the
# number of instances placed. The cell under test must already be in memory.
proc ebbdrc::build {ctx cell W name} {
    set orient {R0 {} MX v MY h R180 180}
    load $name -silent
    if {[llength [cellname list childinst $name]]} {error "ebbdrc: context cell $name is not empty"}
    set n 0
    foreach pl [placements $ctx $W] {
        lassign $pl c o x y
        if {$c eq "CELL"} {set c $cell}
        set t [dict get $orient $o]
        getcell $c {*}$t child 0 0 parent $x $y
        incr n
    }
    set got [llength [cellname list childinst $name]]
    if {$got != $n} {error "ebbdrc: context $ctx has $got instances, $n placed"}
    return $n
}
