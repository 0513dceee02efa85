# Runs a transconductor bench deck at one of the path's corners
#
#   tclsh benches/gm_bench.tcl DECK CORNER OUTDIR ?INCLUDE ...?

package require Tcl 8.6

namespace eval gm_bench {
    variable corners {
        tt {process tt vdd 1.8 temp 27}
        ss {process ss vdd 1.62 temp 85}
        ff {process ff vdd 1.98 temp 0}
    }
    variable timeout_s 1800
}

# The corner's models, temperature and vdd, and the includes (the frame's controls and
# input), go after the deck's title line.
proc gm_bench::deck_text {deck corner includes} {
    variable corners
    if {![dict exists $corners $corner]} { error "gm_bench: unknown corner \"$corner\"" }
    if {![file exists $deck]} { error "gm_bench: $deck is missing (make benches)" }
    set f [open $deck r]
    set lines [split [read $f] \n]
    close $f
    set c [dict get $corners $corner]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [list ".lib $lib [dict get $c process]" ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"]
    foreach path $includes {
        if {![file exists $path]} { error "gm_bench: $path is missing" }
        lappend header ".include [file normalize $path]"
    }
    set body [lrange $lines 1 end]
    if {[lsearch -regexp $body {^\s*\.end\s*$}] < 0} { lappend body .end }
    return [join [concat [list [lindex $lines 0]] $header $body] \n]\n
}

# name = number lines of a log; a line naming a figure with no number is an error
proc gm_bench::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} { error "gm_bench: $name = $value is not a number" }
        dict set out $name $value
    }
    return $out
}

proc gm_bench::run {deck corner outdir includes} {
    variable timeout_s
    file mkdir $outdir
    set path [file join $outdir bench.sp]
    set f [open $path w]
    puts -nonewline $f [deck_text $deck $corner $includes]
    close $f
    if {[auto_execok ngspice] eq ""} { error "gm_bench: ngspice is not installed" }
    set here [pwd]
    cd $outdir
    set rc [catch {exec timeout $timeout_s /usr/bin/time -f "cpu_s = %U %S" ngspice -b bench.sp > run.log 2> time.log} msg]
    cd $here
    set f [open [file join $outdir run.log] r]
    set log [read $f]
    close $f
    set f [open [file join $outdir time.log] r]
    set timing [read $f]
    close $f
    if {$rc} { error "gm_bench: ngspice failed on $path ($msg); see [file join $outdir run.log]" }
    foreach pattern {{(?i)^\s*error} {(?i)simulation interrupted} {(?i)timestep too small} {(?i)doAnalyses: }} {
        if {[regexp -line $pattern $log line]} { error "gm_bench: $path: $line" }
    }
    if {![regexp -line {^cpu_s = (\S+) (\S+)$} $timing -> user system]} { error "gm_bench: no CPU time for $path" }
    set result [figures $log]
    if {[dict size $result] == 0} { error "gm_bench: $path printed no figures" }
    dict set result cpu_s [format %.1f [expr {$user + $system}]]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/gm_bench.tcl DECK CORNER OUTDIR ?INCLUDE ...?"
        exit 2
    }
    if {[catch {gm_bench::run [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result { puts "$name = $value" }
}
