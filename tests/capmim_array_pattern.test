# Tests of the MiM array's common-centroid pattern (bpk::capmim::assign in
# lib/capmim_array.tcl): every group's centroid at the core's centre, the counts kept, and
# the assignments that cannot be common-centroid refused. Pure Tcl (tclsh).
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib capmim_array.tcl]

proc error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "NO ERROR"
}
# every group's centroid (cell units) equals the core's centre, exactly
proc centred {rows cols grid} {
    set cx [expr {($cols - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set off {}
    dict for {g xy} [bpk::capmim::centroids $grid] {
        lassign $xy x y
        if {abs($x - $cx) > 1e-9 || abs($y - $cy) > 1e-9} { lappend off "$g at ($x, $y)" }
    }
    return [expr {[llength $off] ? $off : "centred"}]
}
# unit counts of the groups in a grid
proc counts {grid} {
    set n [dict create]
    foreach row $grid { foreach g $row { dict incr n $g } }
    return [lmap g [lsort -integer [dict keys $n]] {dict get $n $g}]
}

foreach {rows cols groups} {
    4 4 {4 4 4 4}
    2 2 {2 2}
    5 5 {1 4 8 12}
    2 4 {2 6}
    3 3 {1 2 6}
    1 8 {2 2 2 2}
    6 4 {8 8 4 4}
    3 5 {5 10}
} {
    test pattern-centred-${rows}x${cols}-[join $groups _] "$rows x $cols core, groups {$groups}: every centroid at the centre, counts kept" -body {
        set grid [bpk::capmim::assign $rows $cols $groups]
        list [centred $rows $cols $grid] [expr {[counts $grid] eq $groups}] [llength $grid] [llength [lindex $grid 0]]
    } -result [list centred 1 $rows $cols]
}
test pattern-latin-4x4 "four equal groups in 4 x 4: each group once in every row and every column" -body {
    set grid [bpk::capmim::assign 4 4 {4 4 4 4}]
    set ok 1
    for {set i 0} {$i < 4} {incr i} {
        set col [lmap row $grid {lindex $row $i}]
        if {[lsort -integer [lindex $grid $i]] ne {1 2 3 4} || [lsort -integer $col] ne {1 2 3 4}} { set ok 0 }
    }
    set ok
} -result 1
test pattern-odd-takes-centre "the one odd group takes the centre cell" -body {
    lindex [bpk::capmim::assign 5 5 {1 4 8 12}] 2 2
} -result 1

# ---- assignments that cannot be common-centroid, or do not fill the core
test pattern-uneven-no-centre "an odd group on a core with no centre cell fails" -body {
    error_of {bpk::capmim::assign 2 4 {3 5}}
} -match glob -result "*-groups*group 1 has an odd count (3)*cannot be common-centroid*"
test pattern-uneven-two-odd "two odd groups on a core with one centre cell fail" -body {
    error_of {bpk::capmim::assign 3 3 {3 3 3}}
} -match glob -result "*-groups*3 groups have odd counts*"
test pattern-sum-short "counts one unit short of the core fail" -body {
    error_of {bpk::capmim::assign 4 4 {4 4 4 3}}
} -match glob -result "*-groups*add up to 15 units*holds 16*"
test pattern-sum-over "counts one unit over the core fail" -body {
    error_of {bpk::capmim::assign 2 2 {2 3}}
} -match glob -result "*-groups*add up to 5 units*holds 4*"
cleanupTests
