# ebb.tcl -- the ebb-scan package: sizes, draws, extracts, characterises and writes
# views of double-height scan and enable flip-flops for sky130_fd_sc_hd rows.
# Runs inside Magic 8.3 with the sky130A tech (scripts/ebb.tcl loads it).
#
# Commands (each in its own file of this folder):
#   ebb::cell FAMILY -drive N [-w {group width ...}] [-l 0.15]   cell.tcl
#   ebb::extract CELL [-rc]                                      extract.tcl
#   ebb::sim CELL -corners {tt ss}                               sim.tcl
#   ebb::views CELL                                              views.tcl

namespace eval ebb {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]
    # build: every generated file goes below this folder (EBB_BUILD overrides)
    variable build  [file join $root build]
    if {[info exists ::env(EBB_BUILD)] && $::env(EBB_BUILD) ne ""} {
        set build [file normalize $::env(EBB_BUILD)]
    }
}

# ebb::rundir -- the run folder of one step for one cell, created if missing.
#   cell: cell name (e.g. dff_1); step: step folder (e.g. 1_cell)
#   result: absolute path build/<cell>/<step>
proc ebb::rundir {cell step} {
    variable build
    set d [file join $build $cell $step]
    file mkdir $d
    return $d
}

# ebb::pdkroot -- the PDK root, or an error naming PDK_ROOT when it is unset or wrong.
#   result: the value of $PDK_ROOT
proc ebb::pdkroot {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ebb: PDK_ROOT is not set (it must name the folder that holds sky130A)"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "ebb: PDK_ROOT=$::env(PDK_ROOT) holds no sky130A folder"
    }
    return $::env(PDK_ROOT)
}

foreach f {template.tcl cell.tcl extract.tcl sim.tcl liberty.tcl views.tcl} {
    if {[file exists [file join $ebb::libdir $f]]} {
        source [file join $ebb::libdir $f]
    }
}
unset f
package provide ebb 0.1
