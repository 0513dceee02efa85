# bpk::mirror_id (runs in Magic)
source [file join [file dirname [file normalize [info script]]] common.tcl]

bpk_test::standard mirror bpk::mirror_id mtrial_mi {-type n -w 1.0 -l 1.0 -ratio {1 2}} w 0.42 unit
bpk_test::standard mirror-l bpk::mirror_id mtrial_mil {-type p -w 1.0 -ratio {1 1 1}} l 0.15 w

# ---- the other limits: a case just past each
proc mi_error {args} { bpk_test::error_of [list bpk::mirror_id mtrial_mi_bad {*}$args] }
test mirror-ratio-one-entry "a ratio with no output fails naming -ratio" -body {
    mi_error -ratio {1}
} -match glob -result "*-ratio*1 entries*"
test mirror-ratio-nine-entries "a reference and 8 outputs build" -body {
    set r [bpk::mirror_id mtrial_mi_min -ratio {1 1 1 1 1 1 1 1 1}]
    llength [dict get $r ports]
} -result 12
test mirror-ratio-ten-entries "a reference and 9 outputs fail naming -ratio" -body {
    mi_error -ratio {1 1 1 1 1 1 1 1 1 1}
} -match glob -result "*-ratio*10 entries*"
test mirror-ratio-zero "a ratio entry 0 fails naming -ratio" -body {
    mi_error -ratio {1 0}
} -match glob -result "*-ratio*0 is below the minimum 1*"
test mirror-ratio-max "a ratio entry 16 builds, 17 fails naming -ratio" -body {
    bpk::mirror_id mtrial_mi_min -ratio {1 16} -l 0.15 -w 0.42
    list [file exists [file join $bpk_test::root build gds mtrial_mi_min.gds]] [mi_error -ratio {1 17}]
} -match glob -result "1 *-ratio*17 is above the maximum 16*"
test mirror-ratio-garbled "a garbled ratio entry fails naming -ratio" -body {
    mi_error -ratio {1 4x}
} -match glob -result "*-ratio*'4x' is not a whole number*"
test mirror-ratio-not-list "a ratio that is not a list fails naming -ratio" -body {
    mi_error -ratio "\{1 2"
} -match glob -result "*-ratio*not a list*"
test mirror-unit-odd "an odd -unit fails naming it (fingers come in pairs)" -body {
    mi_error -unit 3
} -match glob -result "*-unit*3 is odd*"
test mirror-unit-below "-unit 0 fails naming it" -body {
    mi_error -unit 0
} -match glob -result "*-unit*below the minimum 2*"
test mirror-unit-above "-unit 18 fails naming it" -body {
    mi_error -unit 18
} -match glob -result "*-unit*above the maximum 16*"
test mirror-dummies-zero "-dummies 0 fails naming it" -body {
    mi_error -dummies 0
} -match glob -result "*-dummies*below the minimum 1*"
test mirror-dummies-above "-dummies 5 fails naming it" -body {
    mi_error -dummies 5
} -match glob -result "*-dummies*above the maximum 4*"
test mirror-type-unknown "-type q fails naming it" -body {
    mi_error -type q
} -match glob -result "*-type*'q' is not one of n, p*"

# ---- finger counts: output i has ratio_i * unit fingers, in the placement and the netlist
proc mi_counts {cell args} {
    set r [bpk::mirror_id $cell {*}$args]
    set got {}
    set text [bpk_test::slurp [file join $bpk_test::root build views spice $cell.spice]]
    foreach p [dict get $r ports] {
        if {![string match D* $p]} continue
        set placed [expr {[dict exists [dict get $r finger_count] $p] ? [dict get [dict get $r finger_count] $p] : 0}]
        if {![regexp -line "^XM$p $p G S B \\S+ L=\\S+ W=\\S+ nf=1 m=(\\d+)$" $text -> m]} { set m none }
        lappend got [list $placed $m]
    }
    return $got
}
test mirror-count-1to4 "1:4 in steps of 2 fingers: 2 and 8 fingers, placed and in the netlist" -body {
    mi_counts mtrial_mi_twice -ratio {1 4} -unit 2
} -result {{2 2} {8 8}}
test mirror-count-4to1 "4:1 in steps of 2 fingers: 8 and 2 fingers" -body {
    mi_counts mtrial_mi_twice -ratio {4 1} -unit 2
} -result {{8 8} {2 2}}
test mirror-count-1to1to1 "1:1:1 in steps of 4 fingers: 4 each" -body {
    mi_counts mtrial_mi_twice -ratio {1 1 1} -unit 4
} -result {{4 4} {4 4} {4 4}}
test mirror-count-k3 "3:1:2:5 in steps of 2 (k = 3, an odd count among them)" -body {
    mi_counts mtrial_mi_twice -ratio {3 1 2 5} -unit 2
} -result {{6 6} {2 2} {4 4} {10 10}}

# ---- the row's order: symmetric about the centre where the counts allow it
test mirror-order-1to1to1 "1:1:1 at two units each is ABCCBA (each device centred)" -body {
    bpk::mirror_id_order {2 2 2}
} -result {0 1 2 2 1 0}
test mirror-order-1to4 "1:4 puts the reference's unit in the middle" -body {
    bpk::mirror_id_order {1 4}
} -result {1 1 0 1 1}
test mirror-order-4to1 "4:1 puts the output's unit in the middle" -body {
    bpk::mirror_id_order {4 1}
} -result {0 0 1 0 0}
test mirror-order-odd-three "three odd counts: the reference at the centre" -body {
    bpk::mirror_id_order {1 1 1}
} -result {2 0 1}
test mirror-order-counts "the order holds each device's units once per unit" -body {
    set o [bpk::mirror_id_order {3 1 2 5}]
    lmap i {0 1 2 3} {llength [lsearch -all $o $i]}
} -result {3 1 2 5}

# every listed cell: the counts match its ratio, and its even-count devices are centred
set mi_cells {}
dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] eq "bpk::mirror_id"} { lappend mi_cells $name }
}
foreach cell $mi_cells {
    test mirror-listed-counts-$cell "$cell: each device's fingers equal ratio x unit" -body {
        set call [dict get $bpk::cells::list $cell]
        set opts [lrange $call 1 end]
        set want [lmap r [dict get $opts -ratio] {set n [expr {$r * [dict get $opts -unit]}]; list $n $n}]
        set got [mi_counts $cell {*}$opts]
        expr {$got eq $want ? "ok" : "want $want got $got"}
    } -result ok
}

# ---- latch-up reach
# A row of 66 fingers at l = 0.5 um is too long for the end columns to reach its middle, so
# the rails above and below must reach the whole finger.
test mirror-reach-n-inside "-type n -w 27.51 (ratio 4:4, unit 8, l 0.5 um) builds" -body {
    bpk::mirror_id mtrial_mi_min -type n -w 27.51 -l 0.5 -ratio {4 4} -unit 8
    file exists [file join $bpk_test::root build gds mtrial_mi_min.gds]
} -result 1
test mirror-reach-n-past "-type n -w 27.515 is refused, naming -w and LU.2" -body {
    mi_error -type n -w 27.515 -l 0.5 -ratio {4 4} -unit 8
} -match glob -result "bpk::mirror_id: -w: with fingers of 27.515 um and 3 tracks under the row, N-diffusion lies farther than 14.915 um from every p-tap contact (cifmaxwidth (LU.2)*"
test mirror-reach-p-inside "-type p -w 27.465 builds" -body {
    bpk::mirror_id mtrial_mi_min -type p -w 27.465 -l 0.5 -ratio {4 4} -unit 8
    file exists [file join $bpk_test::root build gds mtrial_mi_min.gds]
} -result 1
test mirror-reach-p-past "-type p -w 27.47 is refused, naming -w and LU.3" -body {
    mi_error -type p -w 27.47 -l 0.5 -ratio {4 4} -unit 8
} -match glob -result "bpk::mirror_id: -w: with fingers of 27.470 um and 3 tracks under the row, P-diffusion lies farther than 14.915 um from every n-tap contact (cifmaxwidth (LU.3)*"
test mirror-reach-eight-outputs "eight outputs take 10 tracks, so the limit is lower: 24.71 builds, 24.715 fails" -body {
    bpk::mirror_id mtrial_mi_min -type n -w 24.71 -l 0.15 -ratio {2 2 2 2 2 2 2 2 2} -unit 4
    list [file exists [file join $bpk_test::root build gds mtrial_mi_min.gds]] \
        [mi_error -type n -w 24.715 -l 0.15 -ratio {2 2 2 2 2 2 2 2 2} -unit 4]
} -match glob -result "1 {bpk::mirror_id: -w: with fingers of 24.715 um and 10 tracks under the row, N-diffusion*(LU.2)*}"

# The taps and the n-well of every listed mirror map onto themselves about the row's centre.
proc mi_mirrored {cell layers} {
    set row [bpk_test::mag_rects $cell {ndiff pdiff nmos pmos}]
    set x0 [tcl::mathfunc::min {*}[lmap r $row {lindex $r 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap r $row {lindex $r 2}]]
    set rects [lsort [bpk_test::mag_rects $cell $layers]]
    set images [lsort [lmap r $rects {
        lassign $r a b c d
        list [expr {$x0 + $x1 - $c}] $b [expr {$x0 + $x1 - $a}] $d
    }]]
    if {![llength $rects]} { return "no $layers" }
    expr {$rects eq $images ? "same" : "differ"}
}
test mirror-mirrored-check "the comparison finds a tap moved 5 nm off the centre" -body {
    set cell mirror_id_n_w16p0_l0p15_r1x1_u2
    bpk::cells::build [list $cell]
    set mag [file join $bpk_test::root build mag $cell.mag]
    set text [bpk_test::slurp $mag]
    # a deliberate test skew on a copy: the first p-tap rectangle one unit wider
    if {![regexp -indices {<< psubdiff >>\nrect -?\d+ -?\d+ (-?\d+)} $text -> at]} {
        error "no p-tap in $cell"
    }
    lassign $at i j
    set skew [string replace $text $i $j [expr {[string range $text $i $j] + 1}]]
    set copy [file join $bpk_test::root build mag mtrial_mi_skew.mag]
    set h [open $copy w]; puts -nonewline $h $skew; close $h
    set r [mi_mirrored mtrial_mi_skew {psubdiff psubdiffcont}]
    file delete $copy
    list [mi_mirrored $cell {psubdiff psubdiffcont}] $r
} -result {same differ}
foreach cell $mi_cells {
    test mirror-taps-mirrored-$cell "$cell: taps and n-well are symmetric about the row's centre" -body {
        bpk::cells::build [list $cell]
        mi_mirrored $cell {psubdiff psubdiffcont nsubdiff nsubdiffcont nwell}
    } -result same
}

bpk_test::ports_match mirror mirror_id
foreach n {mtrial_mi mtrial_mil} { bpk_test::cleanup_trials $n }
cleanupTests
