# The project's tests (make test). tests/*.test run in tclsh; tests/layout/*.test run in
# Magic (batch, the kit's rc file) with the bpk library loaded. Each file runs in its own
# process, so a crash counts as a failure of that file. Ends with one line
# 'N passed, N failed' (known misses are listed apart and do not fail the run).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set passed 0
set failed 0
set crashed {}
set only [lindex $argv 0]
# known misses: cases kept in that fail today, one a line 'test-name  reason' in
# tests/known_misses.txt; they are reported, not counted as failures of the run
set known [dict create]
set missed {}
if {[file exists tests/known_misses.txt]} {
    set f [open tests/known_misses.txt r]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.*)$} $line -> name why]} { dict set known $name $why }
    }
    close $f
}
proc run_file {kind file} {
    global magicrc root
    set log [file join $root build tests [file rootname [file tail $file]].$kind.log]
    file mkdir [file dirname $log]
    if {$kind eq "tcl"} {
        set cmd [list tclsh $file]
    } else {
        set cmd [list magic -dnull -noconsole -rcfile $magicrc [file join $root tests layout_runner.tcl] $file]
    }
    set rc [catch {exec {*}$cmd < /dev/null > $log 2>@1} msg]
    set f [open $log r]; set text [read $f]; close $f
    return [list $rc $text $log]
}
set files {}
foreach f [lsort [glob -nocomplain -directory tests *.test]] { lappend files tcl $f }
foreach f [lsort [glob -nocomplain -directory [file join tests layout] *.test]] { lappend files magic $f }
foreach {kind f} $files {
    if {$only ne "" && ![string match *$only* $f]} continue
    lassign [run_file $kind $f] rc text log
    set totals [regexp -all -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text]
    if {[llength $totals] == 0} {
        puts "[file tail $f]: no test totals (crash or time-out); see $log"
        puts [join [lrange [split $text \n] end-15 end] \n]
        incr failed
        lappend crashed $f
        continue
    }
    lassign [lrange $totals end-3 end] total p s fl
    set misses 0
    foreach name [lsort -unique [lmap {- n} [regexp -all -inline -line {^==== (\S+) .*FAILED} $text] {set n}]] {
        if {[dict exists $known $name]} {
            incr misses
            lappend missed "$name: [dict get $known $name]"
        } else {
            puts "    failed: $name"
        }
    }
    incr passed $p
    incr failed [expr {$fl - $misses}]
    incr failed $s   ;# a skipped test did not run: it is never a pass
    puts [format "%-36s %3d passed %3d failed %3d known misses %3d skipped" [file tail $f] $p [expr {$fl - $misses}] $misses $s]
}
if {[llength $missed]} {
    puts "known misses (kept in, listed in tests/known_misses.txt):"
    foreach m $missed { puts "  $m" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
