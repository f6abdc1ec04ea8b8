# magic_ext.tcl -- Magic extraction of the merged GDS of dff_block, for LVS.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_ext.tcl </dev/null
#   env: EBB_GDS (merged GDS), EBB_TOP (top cell), EBB_OUT (output folder)
# Writes EBB_OUT/<top>.spice (hierarchical, one .subckt per cell, ports from labels).
# The .ext files go to EBB_OUT/ext (extract path is set before extract all).
# Any Tcl error exits 1; a top cell that is not in the GDS is an error.

proc ebb_fail {msg} { puts "ERROR: magic_ext.tcl: $msg"; exit 1 }
if {[catch {
    foreach v {EBB_GDS EBB_TOP EBB_OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { error "$v is not set" }
    }
    set gds $::env(EBB_GDS); set top $::env(EBB_TOP); set out $::env(EBB_OUT)
    if {![file readable $gds]} { error "cannot read $gds" }
    file mkdir [file join $out ext]
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { error "top cell $top is not in $gds" }
    load $top
    select top cell
    extract path [file join $out ext]
    extract no capacitance
    extract no resistance
    extract all
    cd [file join $out ext]
    ext2spice lvs
    ext2spice -o [file join $out $top.spice]
    if {![file exists [file join $out $top.spice]]} { error "ext2spice wrote no netlist" }
} err]} {
    ebb_fail $err
}
quit -noprompt
