# Post-processing of the bench caparray (xschem/tb_caparray.sch): the MiM array's worst
# group ratio error, printed as 'ratio_error_pct = X' for the row cap_ratio_error.
#
# Definition (the row's words: worst ratio of the groups' top-to-bottom-plate capacitance
# against the drawn unit counts):
#   C_unit = sum(C_i) / sum(n_i)                 the mean capacitance of one unit
#   e_i    = (C_i / (n_i * C_unit) - 1) * 100    group i's ratio error, in %
#   ratio_error_pct = max |e_i|                  the worst group
# so the figure does not depend on the corner's absolute MiM density, only on how the
# groups differ from their drawn counts.
#
# Run as signoff's post script (tclsh benches/caparray_ratio.tcl): reads the deck's table
# $SIGNOFF_DIR/caparray_caps.txt, one line a group 'group units cap_fF'. A missing or empty
# table, a garbled line, fewer than two groups, a count below 1 or a capacitance that is not
# positive fails (exit 1), never a figure. Sourced by the tests for its procs.

namespace eval caparray {}

# COUNTS and CAPS (one each a group, same order). Returns a dict: worst (|e| of the worst
# group, %), group (its number, 1-based; the first of equal worsts), errors (every e_i, %).
proc caparray::ratio_error {counts caps} {
    if {[llength $counts] != [llength $caps]} {
        error "caparray: [llength $counts] unit counts but [llength $caps] capacitances"
    }
    if {[llength $counts] < 2} {
        error "caparray: a ratio needs two groups or more, got [llength $counts]"
    }
    set nsum 0
    set csum 0.0
    foreach n $counts c $caps {
        if {![string is integer -strict $n] || $n < 1} {
            error "caparray: unit count '$n' is not a whole number of 1 or more"
        }
        if {![string is double -strict $c] || !($c > 0)} {
            error "caparray: capacitance '$c' is not a positive number"
        }
        incr nsum $n
        set csum [expr {$csum + $c}]
    }
    set cunit [expr {$csum / $nsum}]
    set errors {}
    set worst -1.0
    set which 0
    set g 0
    foreach n $counts c $caps {
        incr g
        set e [expr {($c / ($n * $cunit) - 1.0) * 100.0}]
        lappend errors $e
        if {abs($e) > $worst} { set worst [expr {abs($e)}]; set which $g }
    }
    return [dict create worst $worst group $which errors $errors]
}

# The deck's table: lines 'group units cap_fF', groups numbered 1, 2, ... in order.
# Returns {counts caps}.
proc caparray::read_table {file} {
    if {![file readable $file]} { error "caparray: no table at $file (did the deck run?)" }
    set f [open $file r]
    set text [read $f]
    close $f
    set counts {}
    set caps {}
    set want 1
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 3} { error "caparray: line '$line' of $file is not 'group units cap_fF'" }
        lassign $line g n c
        if {$g ne $want} { error "caparray: line '$line' of $file: expected group $want" }
        lappend counts $n
        lappend caps $c
        incr want
    }
    if {[llength $counts] == 0} { error "caparray: $file holds no groups" }
    return [list $counts $caps]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 0} {
            set table [lindex $argv 0]
        } elseif {[info exists ::env(SIGNOFF_DIR)]} {
            set table [file join $::env(SIGNOFF_DIR) caparray_caps.txt]
        } else {
            error "caparray: no table given and SIGNOFF_DIR is not set"
        }
        lassign [caparray::read_table $table] counts caps
        set r [caparray::ratio_error $counts $caps]
        puts [format "ratio_error_pct = %.5f" [dict get $r worst]]
        puts [format "ratio_worst_group = %d" [dict get $r group]]
    } msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
