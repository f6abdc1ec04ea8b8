# pdn.tcl -- PDN_TCL of dff_block: hide the double-height rows, then the platform's grid.
#
# pdngen's followpins treats each row as one rail pitch high.  On a double-height
# (ebbdbl, 5.44 um) row it puts VDD on the row's top edge, where dff_1 and the
# unithd row above have VGND: a VDD/VSS short that detailed routing does not see.
# So every row whose site is not the placement site (PLACE_SITE) is recorded and
# removed here; pdngen then draws the rails from the unithd rows alone, and
# post_pdn.tcl recreates the recorded rows with the same name, site, origin,
# orientation, direction, site count and spacing.

set ::ebb_hidden_rows {}
set block [ord::get_db_block]
foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] eq $::env(PLACE_SITE)} continue
    lassign [$row getOrigin] x y
    lappend ::ebb_hidden_rows [list [$row getName] [$site getName] $x $y \
        [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
if {[llength $::ebb_hidden_rows] == 0} {
    puts "ERROR: pdn.tcl found no row of a site other than $::env(PLACE_SITE) to hide"
    exit 1
}
puts "pdn.tcl: hid [llength $::ebb_hidden_rows] double-height rows during pdngen"

source $::env(PLATFORM_DIR)/pdn.tcl
