# 2_drc.tcl -- Magic part of the DRC gate (issue 2, sign-off gate 1).
#
# Run: EBB_DRC_CELL=dff_1 EBB_DRC_GDS=/abs/build/dff_1/1_cell/dff_1.gds EBB_DRC_OUT=/abs/build/dff_1/2_drc \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/2_drc.tcl </dev/null
#
# 1. Reads the cell's GDS and checks that the cell named EBB_DRC_CELL came from that file and has the
#    content of a double-height cell (a known trap: Magic "loads" a name that is not in the file as a kit
#    .mag of that name or as an empty cell, and then reports 0 DRC errors). Checked: the name is among the
#    cells that this `gds read` created; FIXED_BBOX (read from the boundary layer) starts at 0 0, is
#    5.44 um high and a positive multiple of 0.46 um wide; a flattened copy has paint on metal1, locali,
#    poly and a diffusion type.
# 2. For each context of flow/2_drc_contexts.tcl: builds it, writes it as GDS (OUT/<ctx>.ctx.gds, for
#    the KLayout part), flattens it into a new cell and runs `drc style drc(full)`, `drc check`,
#    `drc catchup`, `drc list count total` and `drc listall why` on the flattened cell.
#    Writes OUT/<ctx>.magic.rpt (format below); each report is written to a temporary name and
#    renamed only when complete.
# Any Tcl error: message on stdout and exit 1 (Magic itself would exit 0).
#
# Report format, one item per line:
#   ebb-drc-magic 1
#   cell <name>
#   gds <path>
#   context <ctx>
#   style <drc style in force>
#   content fixed_bbox <x0> <y0> <x1> <y1> layers <n> <layer> ...
#   instances <n>
#   error <x0> <y0> <x1> <y1> <rule text>     (internal units, 0.005 um; one line per error box)
#   total <n>                                 (drc list count total)
#   end

set ebb_drc_status [catch {
    foreach v {EBB_DRC_CELL EBB_DRC_GDS EBB_DRC_OUT PDK_ROOT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {error "environment variable $v is not set"}
    }
    set cell $::env(EBB_DRC_CELL)
    set gds [file normalize $::env(EBB_DRC_GDS)]
    set out [file normalize $::env(EBB_DRC_OUT)]
    set here [file dirname [file normalize [info script]]]
    if {![file readable $gds]} {error "cannot read the cell's GDS $gds"}
    file mkdir $out
    source [file join $here 2_drc_contexts.tcl]

    drc off
    units internal
    addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

    # 1. the cell, from its GDS
    set before [cellname list allcells]
    gds read $gds
    set made {}
    foreach c [cellname list allcells] {if {$c ni $before} {lappend made $c}}
    if {$cell ni $made} {error "cell $cell is not in $gds (cells read: $made)"}
    if {$cell in $ebbdrc::kitcells} {error "cell $cell has the name of a kit cell used in the contexts"}
    load $cell
    set fb [property FIXED_BBOX]
    if {[llength $fb] != 4} {error "cell $cell has no FIXED_BBOX (boundary layer) in $gds"}
    lassign $fb x0 y0 x1 y1
    set W [expr {$x1 - $x0}]
    if {$x0 != 0 || $y0 != 0 || $y1 - $y0 != $ebbdrc::H || $W <= 0 || $W % 92 != 0} {
        error "cell $cell FIXED_BBOX $fb is not 0 0 W 1088 with W a positive multiple of 92 (0.46 um)"
    }
    flatten ${cell}__ebbdrc_alone
    load ${cell}__ebbdrc_alone
    select top cell
    select area
    set layers [lsort [lindex [what -list] 0]]
    select clear
    foreach need {metal1 locali poly} {
        if {$need ni $layers} {error "cell $cell has no $need paint (layers: $layers)"}
    }
    if {![llength [lsearch -all -regexp $layers {diff$}]]} {error "cell $cell has no diffusion (layers: $layers)"}
    set content "fixed_bbox $fb layers [llength $layers] [join $layers { }]"
    puts "ebb-drc: $cell from $gds: $content"

    # 2. the contexts
    foreach ctx [ebbdrc::names] {
        set name ${cell}__ctx_$ctx
        set n [ebbdrc::build $ctx $cell $W $name]
        load $name
        gds write [file join $out $ctx.ctx.gds]
        flatten ${name}_flat
        load ${name}_flat
        if {[llength [cellname list childinst ${name}_flat]]} {error "flattened $name still has instances"}
        select top cell
        drc style drc(full)
        set style [drc list style]
        if {$style ne "drc(full)"} {error "drc style is '$style', not drc(full)"}
        drc check
        drc catchup
        set total [drc list count total]
        if {![string is integer -strict $total]} {error "drc list count total gave '$total'"}
        set rpt [file join $out $ctx.magic.rpt]
        set fh [open $rpt.tmp w]
        puts $fh "ebb-drc-magic 1"
        puts $fh "cell $cell"
        puts $fh "gds $gds"
        puts $fh "context $ctx"
        puts $fh "style $style"
        puts $fh "content $content"
        puts $fh "instances $n"
        foreach {why boxes} [drc listall why] {
            foreach b $boxes {puts $fh "error [join $b { }] [string map {\n { }} $why]"}
        }
        puts $fh "total $total"
        puts $fh "end"
        close $fh
        file rename -force $rpt.tmp $rpt
        puts "ebb-drc: $ctx: $n instances, magic drc(full) total $total"
        select clear
    }
} ebb_drc_err]
if {$ebb_drc_status} {
    puts "ebb-drc: ERROR: $ebb_drc_err"
    exit 1
}
exit 0
