# ebb.tcl -- load the ebb-scan package into Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/ebb.tcl
# gives the ebb:: commands (see lib/ebb/ebb.tcl).
set ::ebb_scripts [file dirname [file normalize [info script]]]
lappend ::auto_path [file join [file dirname $::ebb_scripts] lib]
if {[catch {package require ebb} err]} {
    puts stderr "ebb: could not load the package: $err"
    exit 1
}
