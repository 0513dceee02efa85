# Tests of the cap-ratio figure (benches/caparray_ratio.tcl), the post script of the bench
# caparray: the worst group against its drawn unit count, in both orders, and the inputs that
# must fail. Pure Tcl (tclsh).
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches caparray_ratio.tcl]
source $script

proc near {a b {tol 1e-4}} { expr {abs($a - $b) <= $tol} }
# run the post script as signoff does, on a table of tests/cases; returns {exit-code output}
proc post {table} {
    global script root
    set rc [catch {exec tclsh $script [file join $root tests cases $table] 2>@1} out]
    return [list $rc $out]
}

# Hand values: counts {4 4 4}, caps {1000 1000 1012} fF: C_unit = 3012 / 12 = 251 fF, so
# group 3 is 1012 / 1004 - 1 = +0.797 % and groups 1 and 2 are 1000 / 1004 - 1 = -0.398 %.
test ratio-worst-last "the worst group is found when it comes last" -body {
    set r [caparray::ratio_error {4 4 4} {1000 1000 1012}]
    list [dict get $r group] [near [dict get $r worst] [expr {(1012.0 / 1004 - 1) * 100}]]
} -result {3 1}
test ratio-worst-first "the worst group is found when it comes first" -body {
    set r [caparray::ratio_error {4 4 4} {1012 1000 1000}]
    list [dict get $r group] [near [dict get $r worst] [expr {(1012.0 / 1004 - 1) * 100}]]
} -result {1 1}
test ratio-worst-low "a group that is low counts by its magnitude (the figure is never negative)" -body {
    set r [caparray::ratio_error {4 4 4} {1000 1000 988}]
    list [dict get $r group] [near [dict get $r worst] [expr {(1 - 988.0 / 996) * 100}]]
} -result {3 1}
test ratio-unequal-counts "unequal drawn counts: each group is judged against its own count" -body {
    # 1, 2 and 4 units of exactly 100 fF, 200 fF and 400 fF: no error at all
    set r [caparray::ratio_error {1 2 4} {100 200 400}]
    near [dict get $r worst] 0.0 1e-9
} -result 1
test ratio-unequal-counts-worst "unequal counts, one group 1 % high, in both orders" -body {
    # counts {1 4}, caps {101 400}: C_unit = 501 / 5 = 100.2; e1 = 101 / 100.2 - 1 = +0.798 %,
    # e2 = 400 / 400.8 - 1 = -0.200 %
    set a [caparray::ratio_error {1 4} {101 400}]
    set b [caparray::ratio_error {4 1} {400 101}]
    list [dict get $a group] [dict get $b group] \
        [near [dict get $a worst] [expr {(101 / 100.2 - 1) * 100}]] \
        [near [dict get $b worst] [dict get $a worst] 1e-9]
} -result {1 2 1 1}
test ratio-at-limit "a spread of just past 0.5 % reads just past 0.5" -body {
    # two groups of 4, 1000 and 1010.06 fF: e = 1010.06 / 1005.03 - 1 = 0.50048 %
    set r [caparray::ratio_error {4 4} {1000 1010.06}]
    expr {[dict get $r worst] > 0.5 && [dict get $r worst] < 0.501}
} -result 1

# ---- inputs that must fail
foreach {name counts caps match} {
    one-group      {4}      {1000}         {*two groups*}
    lengths        {4 4}    {1000}         {*2 unit counts but 1*}
    zero-count     {0 4}    {1000 1000}    {*unit count '0'*}
    garbled-count  {4x 4}   {1000 1000}    {*unit count '4x'*}
    zero-cap       {4 4}    {0 1000}       {*capacitance '0'*}
    negative-cap   {4 4}    {-1000 1000}   {*capacitance '-1000'*}
    garbled-cap    {4 4}    {1e3x 1000}    {*capacitance '1e3x'*}
} {
    test ratio-refuses-$name "the ratio refuses $name" -body {
        if {[catch {caparray::ratio_error $counts $caps} msg]} { set msg } else { set msg "NO ERROR" }
    } -match glob -result $match
}

# ---- the post script as signoff runs it, on tables in tests/cases
test post-last-high "the post script prints the worst group's error (last high)" -body {
    lassign [post caparray_caps_last_high.txt] rc out
    list $rc [regexp -line {^ratio_error_pct = 0\.79681$} $out] [regexp -line {^ratio_worst_group = 3$} $out]
} -result {0 1 1}
test post-first-high "the post script prints the worst group's error (first high)" -body {
    lassign [post caparray_caps_first_high.txt] rc out
    list $rc [regexp -line {^ratio_error_pct = 0\.79681$} $out] [regexp -line {^ratio_worst_group = 1$} $out]
} -result {0 1 1}
foreach {table match} {
    caparray_caps_garbled.txt        {*capacitance '10x0.0'*}
    caparray_caps_skipped_group.txt  {*expected group 2*}
    caparray_caps_short_line.txt     {*not 'group units cap_fF'*}
    caparray_caps_empty.txt          {*holds no groups*}
    caparray_caps_missing.txt        {*no table at*}
} {
    test post-fails-[file rootname $table] "the post script fails on $table, printing no figure" -body {
        lassign [post $table] rc out
        list $rc [string match $match $out] [regexp {ratio_error_pct} $out]
    } -result {1 1 0}
}
test post-fails-no-table "the post script fails with no table given and no SIGNOFF_DIR" -body {
    set rc [catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} out]
    list $rc [string match {*SIGNOFF_DIR is not set*} $out] [regexp {ratio_error_pct} $out]
} -result {1 1 0}
cleanupTests
