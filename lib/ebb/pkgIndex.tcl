# Tcl package index for ebb-scan.
package ifneeded ebb 0.1 [list source [file join $dir ebb.tcl]]
