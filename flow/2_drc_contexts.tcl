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
# Contexts (issue 2, sign-off gate 1; issue 5, item 4), in the order they are judged:
#   tap    the cell between the kit's tap cells, one tap in each half (the top one flipped MX),
#          on both sides.
#   array  two double-height rows, the upper one starting at y = 5.44 um and sharing that VGND rail:
#          row A: taps | inv_1 + flipped inv_1 | CELL R0 | CELL MY | inv_1 + flipped inv_1 | taps
#          row B: taps | CELL MX | CELL R0 | inv_1 + flipped inv_1 | taps | CELL R180 | taps
#          so the cell abuts a mirrored copy of itself on its right edge (row A), a copy in the same
#          orientation on its left/right edges (row B), kit cells on both of its edges in both
#          halves, a tap stack, and the row above/below on its outer VGND rails.
#   self-h the cell beside a copy of itself, in one double-height row, for every pair of
#          orientations {R0 MX MY R180} of the left and the right copy (16 pairs, left orientation
#          outer, right inner, in that order). The edges that meet: R0/MX left copy -> its right
#          edge, MY/R180 -> its left edge; R0/MX right copy -> its left edge, MY/R180 -> its right
#          edge. So the 16 pairs hold right against left, right against right and left against
#          left, each once with the two copies the same way up and once with one of them upside
#          down against the other (MX/R180). Each pair stands between tap columns (taps | pair |
#          taps | pair | ... | taps), so the outer edges of a pair meet taps, as in the tap context.
#   self-v the cell below a copy of itself, in two double-height rows sharing the VGND rail at
#          y = 5.44 um, for every pair of orientations {R0 MX MY R180} of the lower and the upper
#          copy (16 stacks, lower orientation outer, upper inner). The edges that meet: R0/MY lower
#          copy -> its top edge, MX/R180 -> its bottom edge; R0/MY upper copy -> its bottom edge,
#          MX/R180 -> its top edge. So the stacks hold top against bottom, top against top and
#          bottom against bottom, each once with the two copies the same way round and once with
#          one of them mirrored left-right against the other (MY/R180). Each stack stands between
#          tap columns (taps in both halves of both rows), as in self-h.
# Instances: tap 5, array 21, self-h 66 (32 cells, 34 taps), self-v 100 (32 cells, 68 taps);
# checks/drc.tcl holds these counts on its own.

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
proc ebbdrc::names {} {return {tap array self-h self-v}}

# ebbdrc::orients -- the four orientations of a double-height cell in a row (SYMMETRY X Y).
proc ebbdrc::orients {} {return {R0 MX MY R180}}

# ebbdrc::pair -- a kit cell in both halves of a double-height row whose bottom is at y0:
# R0 in the lower half, flipped MX in the upper half (both with VGND on the row's outer rails).
proc ebbdrc::pair {cell x y0} {
    variable H
    return [list [list $cell R0 $x $y0] [list $cell MX $x [expr {$y0 + $H}]]]
}

# ebbdrc::box -- the placement of CELL in orientation o filling the box whose lower left corner
# is (x0, y0), W wide and H high: the origin goes to the corner that the transform brings the
# cell's own (0,0) to (R0: lower left, MX: upper left, MY: lower right, R180: upper right).
proc ebbdrc::box {o x0 y0 W} {
    variable H
    switch -- $o {
        R0   {return [list CELL R0 $x0 $y0]}
        MX   {return [list CELL MX $x0 [expr {$y0 + $H}]]}
        MY   {return [list CELL MY [expr {$x0 + $W}] $y0]}
        R180 {return [list CELL R180 [expr {$x0 + $W}] [expr {$y0 + $H}]]}
    }
    error "ebbdrc: unknown orientation '$o'"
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
        self-h {
            # one row: taps | L R | taps | L R | ... | taps
            set x 0
            set p [pair $tap $x 0];                       incr x $T
            foreach ol [orients] {
                foreach or [orients] {
                    lappend p [box $ol $x 0 $W];          incr x $W
                    lappend p [box $or $x 0 $W];          incr x $W
                    lappend p {*}[pair $tap $x 0];        incr x $T
                }
            }
        }
        self-v {
            # two rows (y 0 .. 5.44 and 5.44 .. 10.88): taps | lower/upper | taps | ... | taps
            set x 0
            set p [concat [pair $tap $x 0] [pair $tap $x $H]]; incr x $T
            foreach ol [orients] {
                foreach ou [orients] {
                    lappend p [box $ol $x 0 $W] [box $ou $x $H $W]; incr x $W
                    lappend p {*}[pair $tap $x 0] {*}[pair $tap $x $H]; incr x $T
                }
            }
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
