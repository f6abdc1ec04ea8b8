#!/usr/bin/env tclsh
# make-fault-patches.tcl -- write the planted faults of part views again from the committed views/:
#   tests/faults/views-lef-pin-moved.patch     the CLK pin rectangle of views/dff_1.lef moved 1.38 um right
#   tests/faults/views-lib-delay-halved.patch  every cell_rise number of views/dff_1__tt_025C_1v80.lib halved
# The patches hold the committed files' lines as context, so they stop applying when those files are
# regenerated (tests/views.test views-fault-* then fail); run this script after committing new views:
#   tclsh tests/cases/views/make-fault-patches.tcl
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

proc readf {f} {set fh [open $f rb]; set t [read $fh]; close $fh; return $t}
proc writef {f t} {file mkdir [file dirname $f]; set fh [open $f wb]; puts -nonewline $fh $t; close $fh}

# patch -- a unified diff of rel (in views/) from old text to new text, with a comment header.
proc patch {rel old new header out} {
    set tmp [file join $::root build tests fault-patches-[pid]]
    file delete -force $tmp
    writef [file join $tmp a $rel] $old
    writef [file join $tmp b $rel] $new
    set here [pwd]
    cd $tmp
    catch {exec diff -u [file join a $rel] [file join b $rel] 2>@1} d
    cd $here
    set lines [split $d \n]
    if {![string match "---*" [lindex $lines 0]]} {error "diff gave no patch for $rel"}
    lset lines 0 "--- a/$rel"
    lset lines 1 "+++ b/$rel"
    # Drop the line exec adds when diff exits 1 (files differ).
    if {[lindex $lines end] eq "child process exited abnormally"} {set lines [lrange $lines 0 end-1]}
    writef $out "$header[join $lines \n]\n"
    file delete -force $tmp
}

# LEF: the first RECT of PIN CLK, 1.38 um (three li1 tracks) to the right.
set rel views/dff_1.lef
set t [readf [file join $root $rel]]
set i [string first "PIN CLK\n" $t]
set r [string first "RECT " $t $i]
set e [string first ";" $t $r]
lassign [lrange [string range $t $r [expr {$e - 1}]] 1 4] x1 y1 x2 y2
set new [string replace $t $r [expr {$e - 1}] [format "RECT %.3f %.3f %.3f %.3f " [expr {$x1 + 1.38}] $y1 [expr {$x2 + 1.38}] $y2]]
patch $rel $t $new "# deliberate test bug: moves the CLK pin rectangle of the committed LEF 1.38 um (three li1 tracks) to
# the right, off the CLK pin shape of the layout; tests/views.test applies it to a copy of the tree and
# expects the LEF pin check of flow/8_viewcheck.tcl to fail on CLK alone.
" [file join $root tests faults views-lef-pin-moved.patch]

# Liberty: every number of the first cell_rise table's values, halved.
set rel views/dff_1__tt_025C_1v80.lib
set t [readf [file join $root $rel]]
set c [string first "cell_rise (" $t]
set v [string first "values(" $t $c]
set e [string first ");" $t $v]
set vals [string range $t $v $e]
set out ""; set pos 0
foreach m [regexp -all -inline -indices -- {[0-9]+\.[0-9]+} $vals] {
    lassign $m a z
    append out [string range $vals $pos [expr {$a - 1}]] [format %.7f [expr {[string range $vals $a $z] / 2.0}]]
    set pos [expr {$z + 1}]
}
append out [string range $vals $pos end]
patch $rel $t [string replace $t $v $e $out] "# deliberate test bug: halves every CLK-to-Q cell_rise delay of the committed tt Liberty
# (views/dff_1__tt_025C_1v80.lib); tests/views.test applies it to a copy of the tree and expects the
# Liberty check of flow/8_viewcheck.tcl (committed against regenerated, 1 % / 0.5 ps) to fail at tt.
" [file join $root tests faults views-lib-delay-halved.patch]
puts "make-fault-patches: wrote tests/faults/views-lef-pin-moved.patch, tests/faults/views-lib-delay-halved.patch"
