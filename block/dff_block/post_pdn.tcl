# post_pdn.tcl -- POST_PDN_TCL of dff_block: put back the rows that pdn.tcl hid.
if {![info exists ::ebb_hidden_rows] || [llength $::ebb_hidden_rows] == 0} {
    puts "ERROR: post_pdn.tcl: no hidden rows recorded by pdn.tcl"
    exit 1
}
set block [ord::get_db_block]
set tech [ord::get_db_tech]
foreach r $::ebb_hidden_rows {
    lassign $r name sitename x y orient dir count spacing
    set site ""
    foreach lib [[ord::get_db] getLibs] {
        set s [$lib findSite $sitename]
        if {$s ne "NULL" && $s ne ""} {set site $s; break}
    }
    if {$site eq ""} {
        puts "ERROR: post_pdn.tcl: site $sitename not found"
        exit 1
    }
    odb::dbRow_create $block $name $site $x $y $orient $dir $count $spacing
}
puts "post_pdn.tcl: restored [llength $::ebb_hidden_rows] double-height rows"
