# magic_drc.tcl -- Magic DRC, style drc(full), on the flattened merged GDS of dff_block.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_drc.tcl </dev/null
#   env: EBB_GDS (merged GDS), EBB_TOP (top cell), EBB_OUT (output folder)
# Writes magic_drc.rpt: "cell", "instances", "bbox" lines, one "error" line per
# message with its box count, and a final "total <N>".  Any Tcl error exits 1.
# Magic loads an empty cell (0 errors) for a top-cell name that is not in the GDS:
# the script fails when the top cell is not among the GDS's cells or has no area.

proc ebb_fail {msg} { puts "ERROR: magic_drc.tcl: $msg"; exit 1 }
if {[catch {
    foreach v {EBB_GDS EBB_TOP EBB_OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "$v is not set" }
    }
    set gds $::env(EBB_GDS); set top $::env(EBB_TOP); set out $::env(EBB_OUT)
    if {![file readable $gds]} { error "cannot read $gds" }
    file mkdir $out
    gds readonly true
    gds read $gds
    set cells [cellname list allcells]
    if {[lsearch -exact $cells $top] < 0} { error "top cell $top is not in $gds" }
    load $top
    set kids [llength [cellname list children $top]]
    select top cell
    set bb [box values]
    lassign $bb x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} { error "top cell $top has no area" }
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set total [drc list count total]
    if {![string is integer -strict $total]} { error "drc list count total gave '$total'" }
    set fh [open [file join $out magic_drc.rpt] w]
    puts $fh "cell $top"
    puts $fh "children $kids"
    puts $fh "bbox $bb"
    puts $fh "style drc(full)"
    foreach {why boxes} [drc listall why] {
        puts $fh "error [llength $boxes] $why"
        foreach b [lrange $boxes 0 4] { puts $fh "  at $b" }
    }
    puts $fh "total $total"
    close $fh
} err]} {
    ebb_fail $err
}
quit -noprompt
