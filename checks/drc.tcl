#!/usr/bin/env tclsh
# drc.tcl -- verdict of the DRC gate (issue 2, sign-off gate 1; contexts of issue 5, item 4).
#
# Usage: tclsh checks/drc.tcl CELL DIR
#   DIR holds, for each context C of {tap array self-h self-v} (fixed here, not read from the flow):
#     C.magic.rpt      Magic drc(full) report of the flattened context (flow/2_drc.tcl)
#     C.klayout.lyrdb  report of the kit's deck sky130A_mr.drc on the flattened context
#     C.klayout.rc     exit code of that deck run (one integer)
#   and magic.rc, the exit code of the Magic run.
# Prints one line per item (context x tool) and a final line "PASS" or "FAIL: reason"; exits 0 only on PASS.
#
# An item passes only if its report exists, parses completely and shows zero errors:
#   Magic: every line has a known form; style drc(full); cell and context as expected; the cell's
#     content line shows a FIXED_BBOX 0 0 W 1088 (5.44 um) with W a positive multiple of 92 (0.46 um)
#     and paint on metal1, locali, poly and a diffusion type; the context's number of instances (held
#     here: tap 5, array 21, self-h 66, self-v 100, the counts that flow/2_drc_contexts.tcl's header
#     gives for its layouts); `total 0`; no error lines; closing `end`; magic.rc is 0.
#   KLayout: a complete report-database whose generator is the sky130A_mr.drc deck and whose top cell
#     is CELL__ctx_C_flat, with at least 236 rule categories (the count that the deck runs with feol,
#     beol and offgrid all set; with no rule group set it writes none), and 0 items (markers);
#     C.klayout.rc is 0.

set contexts {tap array self-h self-v}
# instances placed in each context (cell copies and kit cells):
#   tap     2 taps + the cell + 2 taps
#   array   row A 2+2+1+1+2+2, row B 2+1+1+2+2+1+2
#   self-h  16 pairs (32 cells) and 17 tap columns of 2 taps
#   self-v  16 stacks (32 cells) and 17 tap columns of 4 taps (two rows)
array set instances {tap 5 array 21 self-h 66 self-v 100}
set min_categories 236

proc readfile {path} {
    set fh [open $path r]
    fconfigure $fh -encoding utf-8
    set t [read $fh]
    close $fh
    return $t
}

# check_rc -- "" if file holds exit code 0, else a reason.
proc check_rc {path} {
    if {![file exists $path]} {return "no exit-code file [file tail $path]"}
    set t [string trim [readfile $path]]
    if {![string is integer -strict $t]} {return "exit-code file [file tail $path] holds '$t'"}
    if {$t != 0} {return "tool exited $t"}
    return ""
}

# magic_item -- judge one Magic report; returns {ok detail}.
proc magic_item {cell ctx path} {
    if {![file exists $path]} {return [list 0 "report missing"]}
    set lines [split [string trimright [readfile $path] \n] \n]
    if {![llength $lines] || [lindex $lines 0] ne "ebb-drc-magic 1"} {return [list 0 "no header line"]}
    set seen {}
    set errors 0
    set total ""
    set ended 0
    foreach line [lrange $lines 1 end] {
        if {$ended} {return [list 0 "line after end: $line"]}
        if {[regexp {^cell (\S+)$} $line - v]} {
            if {$v ne $cell} {return [list 0 "report is for cell $v"]}
            dict set seen cell 1
        } elseif {[regexp {^gds (\S.*)$} $line]} {
            dict set seen gds 1
        } elseif {[regexp {^context (\S+)$} $line - v]} {
            if {$v ne $ctx} {return [list 0 "report is for context $v"]}
            dict set seen context 1
        } elseif {[regexp {^style (\S+)$} $line - v]} {
            if {$v ne "drc(full)"} {return [list 0 "style $v, not drc(full)"]}
            dict set seen style 1
        } elseif {[regexp {^content fixed_bbox (-?\d+) (-?\d+) (-?\d+) (-?\d+) layers (\d+)((?: \S+)*)$} $line - x0 y0 x1 y1 n ls]} {
            set ls [string trim $ls]
            if {$x0 != 0 || $y0 != 0 || $y1 != 1088 || $x1 <= 0 || $x1 % 92 != 0} {
                return [list 0 "cell FIXED_BBOX $x0 $y0 $x1 $y1 is not 0 0 W 1088 with W a multiple of 92"]
            }
            if {[llength $ls] != $n} {return [list 0 "content line lists [llength $ls] layers, says $n"]}
            foreach need {metal1 locali poly} {
                if {$need ni $ls} {return [list 0 "cell has no $need paint"]}
            }
            if {![llength [lsearch -all -regexp $ls {diff$}]]} {return [list 0 "cell has no diffusion"]}
            dict set seen content 1
        } elseif {[regexp {^instances (\d+)$} $line - v]} {
            if {$v != $::instances($ctx)} {return [list 0 "context has $v instances, not $::instances($ctx)"]}
            dict set seen instances 1
        } elseif {[regexp {^error -?\d+ -?\d+ -?\d+ -?\d+ \S} $line]} {
            incr errors
        } elseif {[regexp {^total (\d+)$} $line - v]} {
            set total $v
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            return [list 0 "unparsed line: $line"]
        }
    }
    foreach k {cell gds context style content instances} {
        if {![dict exists $seen $k]} {return [list 0 "no $k line"]}
    }
    if {$total eq ""} {return [list 0 "no total line"]}
    if {!$ended} {return [list 0 "no end line (report cut short)"]}
    if {$total != 0 || $errors != 0} {return [list 0 "$total errors ($errors error boxes listed)"]}
    return [list 1 "0 errors"]
}

# klayout_item -- judge one KLayout report; returns {ok detail}.
proc klayout_item {cell ctx path} {
    global min_categories
    if {![file exists $path]} {return [list 0 "report missing"]}
    set t [readfile $path]
    if {[string trim $t] eq ""} {return [list 0 "report empty"]}
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>} $t]} {return [list 0 "not a report-database"]}
    if {![regexp {</report-database>\s*$} $t]} {return [list 0 "report-database not closed (cut short)"]}
    if {![regexp {<generator>([^<]*)</generator>} $t - gen] || ![string match *sky130A_mr.drc* $gen]} {
        return [list 0 "generator is not the sky130A_mr.drc deck"]
    }
    set want ${cell}__ctx_${ctx}_flat
    if {![regexp {<top-cell>([^<]*)</top-cell>} $t - top] || $top ne $want} {
        return [list 0 "top cell is '[expr {[info exists top] ? $top : {}}]', not $want"]
    }
    # Categories: the <categories> block, up to the last </categories> before <cells>.
    # (String searches, not regular expressions with lazy quantifiers, which take seconds on these files.)
    set c0 [string first "<categories>" $t]
    set cells [string first "<cells" $t]
    if {$c0 < 0 || $cells < 0 || $cells < $c0} {
        if {[string first "<categories/>" $t] >= 0} {return [list 0 "0 rule categories (no rule group was run)"]}
        return [list 0 "no categories block"]
    }
    set c1 [string last "</categories>" $t $cells]
    if {$c1 < $c0} {return [list 0 "categories block not closed"]}
    set cats [string range $t $c0 $c1]
    set names {}
    foreach {- n} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $cats] {lappend names $n}
    set ncat [llength [lsort -unique $names]]
    if {$ncat < $min_categories} {
        return [list 0 "$ncat rule categories, fewer than the $min_categories of feol+beol+offgrid"]
    }
    # Items (markers): the <items> block after <cells>.
    set rest [string range $t $cells end]
    set bad {}
    if {[regexp {<items\s*/>} $rest]} {
        set nitems 0
    } else {
        set i0 [string first "<items>" $rest]
        set i1 [string last "</items>" $rest]
        if {$i0 < 0 || $i1 < $i0} {return [list 0 "no items block"]}
        set items [string range $rest $i0 $i1]
        set nitems 0
        set i 0
        while {[set i [string first "<item>" $items $i]] >= 0} {
            incr nitems
            set e [string first "</item>" $items $i]
            if {$e < 0} {return [list 0 "item not closed"]}
            if {[regexp {<category>([^<]*)</category>} [string range $items $i $e] - c]} {
                lappend bad [string trim $c ']
            }
            set i $e
        }
        set bad [lsort -unique $bad]
    }
    if {$nitems != 0} {return [list 0 "$nitems markers ($bad), $ncat categories"]}
    return [list 1 "0 markers, $ncat categories"]
}

proc main {argv} {
    global contexts
    if {[llength $argv] != 2} {
        puts "FAIL: usage: tclsh checks/drc.tcl CELL DIR"
        return 1
    }
    lassign $argv cell dir
    if {![file isdirectory $dir]} {
        puts "FAIL: no report folder $dir"
        return 1
    }
    set fails {}
    set mrc [check_rc [file join $dir magic.rc]]
    foreach ctx $contexts {
        lassign [magic_item $cell $ctx [file join $dir $ctx.magic.rpt]] ok detail
        if {$ok && $mrc ne ""} {set ok 0; set detail "magic run: $mrc"}
        puts "$cell $ctx magic: [expr {$ok ? {ok} : {FAIL}}] $detail"
        if {!$ok} {lappend fails "$ctx magic"}
        lassign [klayout_item $cell $ctx [file join $dir $ctx.klayout.lyrdb]] ok detail
        set krc [check_rc [file join $dir $ctx.klayout.rc]]
        if {$ok && $krc ne ""} {set ok 0; set detail "klayout run: $krc"}
        puts "$cell $ctx klayout: [expr {$ok ? {ok} : {FAIL}}] $detail"
        if {!$ok} {lappend fails "$ctx klayout"}
    }
    if {[llength $fails]} {
        puts "FAIL: [join $fails {, }]"
        return 1
    }
    puts "PASS"
    return 0
}

if {[catch {main $argv} rc]} {
    puts "FAIL: verdict program error: $rc"
    exit 1
}
exit $rc
