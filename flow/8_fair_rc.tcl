# 8_fair_rc.tcl -- the kit's sky130_fd_sc_hd__dfxtp_1 through the same parasitic extraction as our
# cells (`ebb::extract CELL -rc`, lib/ebb/extract.tcl), for the fair comparison in reports/CELL.md
# (`make report-fair`, mk/views.mk).
#
# Run: EBB_FAIR_BUILD=DIR [EBB_FAIR_KITCELL=sky130_fd_sc_hd__dfxtp_1] magic -dnull -noconsole \
#        -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/8_fair_rc.tcl </dev/null
#
# The kit's layout $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/KITCELL.mag is only read: a scratch
# copy goes to DIR/KITCELL/1_cell/KITCELL.mag (DIR is under build/, never under $PDK_ROOT), and
# ebb::extract -rc -build DIR reads that copy, as it reads BUILD/dff_1/1_cell/dff_1.mag for dff_1.
# `extract path` is set to a folder under DIR before anything is extracted.
# Writes DIR/KITCELL/4_rc/KITCELL.rc.spice and KITCELL.c.spice (the C-only netlist, for checks/rc.tcl).
# The subckt keeps the kit's cell name; its ports are the layout's port order (CLK D VGND VNB VPB VPWR Q
# for dfxtp_1; ebb::sim checks that order before it runs).
# Magic exits 0 after a Tcl error, so every error is caught here and ends in `exit 1`.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {error "PDK_ROOT is not set"}
    if {![info exists ::env(EBB_FAIR_BUILD)] || $::env(EBB_FAIR_BUILD) eq ""} {error "EBB_FAIR_BUILD is not set"}
    set kit sky130_fd_sc_hd__dfxtp_1
    if {[info exists ::env(EBB_FAIR_KITCELL)] && $::env(EBB_FAIR_KITCELL) ne ""} {set kit $::env(EBB_FAIR_KITCELL)}
    if {![regexp {^sky130_fd_sc_hd__[a-z0-9_]+$} $kit]} {error "EBB_FAIR_KITCELL: \"$kit\" is not a sky130_fd_sc_hd cell name"}
    set pdk [file normalize $::env(PDK_ROOT)]
    set build [file normalize $::env(EBB_FAIR_BUILD)]
    if {[string first $pdk/ $build/] == 0} {error "EBB_FAIR_BUILD $build is under PDK_ROOT"}
    set src [file join $pdk sky130A libs.ref sky130_fd_sc_hd mag $kit.mag]
    if {![file isfile $src]} {error "the kit's layout $src is missing"}
    # extract path first: nothing may be written beside the kit's files
    set work [file join $build $kit 4_rc work]
    file mkdir $work
    extract path $work
    set dir [file join $build $kit 1_cell]
    file delete -force $dir
    file mkdir $dir
    file copy $src [file join $dir $kit.mag]
    source [file join $root lib ebb extract.tcl]
    puts "8_fair_rc: wrote [ebb::extract $kit -rc -build $build]"
} err]} {
    puts stderr "8_fair_rc: $err"
    exit 1
}
exit 0
