# Guard-ring generator and its fixture (bpk::guardring, bpk::guardring_fixture)
source [file join [file dirname [file normalize [info script]]] common.tcl]

bpk_test::standard guardring bpk::guardring ttrial_ring {-type ptap -w 3.0 -h 2.0} width 0.29 w
bpk_test::standard guardring-n bpk::guardring ttrial_ringn {-type ntap -w 3.0 -h 2.0} width 0.29 h

test guardring-hole-min "an n-well ring's inner box below the n-well spacing fails" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ntap -w 1.265 -h 2.0}
} -match glob -result "*-w*below the minimum 1.270*"
test guardring-hole-at-min "an n-well ring's inner box at the n-well spacing builds" -body {
    bpk::guardring ttrial_ring_min -type ntap -w 1.27 -h 2.0
} -match glob -result "*ring_um*"
test guardring-dnw-needs-ntap "deep n-well under a p-tap ring is refused" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ptap -dnw 1}
} -match glob -result "*-dnw*ntap*"
test guardring-bad-type "an unknown ring type fails, naming the option" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ring}
} -match glob -result "*-type*not one of*"

# ---- the ring is closed and the inner box clear, read from the built layout
proc ring_rects {cell layer} {
    # contacts are tiles of their own type inside the tap
    return [bpk_test::mag_rects $cell [list $layer ${layer}cont]]
}
proc covered {rects x y} {
    foreach r $rects {
        lassign $r a b c d
        if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { return 1 }
    }
    return 0
}
# Points of the tap ring's centre line that no tap covers (empty for a closed ring).
proc ring_gaps {cell layer ring tap tw w h} {
    set rects [ring_rects $cell $layer]
    set mid [expr {$tap + $tw / 2.0}]
    set x1 [expr {2 * $ring + $w - $mid}]
    set y1 [expr {2 * $ring + $h - $mid}]
    set gaps {}
    set steps 200
    for {set i 0} {$i <= $steps} {incr i} {
        set fx [expr {$mid + ($x1 - $mid) * $i / double($steps)}]
        set fy [expr {$mid + ($y1 - $mid) * $i / double($steps)}]
        foreach {x y} [list $fx $mid $fx $y1 $mid $fy $x1 $fy] {
            if {![covered $rects $x $y]} { lappend gaps [list $x $y] }
        }
    }
    return $gaps
}
proc inner_hits {cell layer ring w h} {
    set hits 0
    foreach r [ring_rects $cell $layer] {
        lassign $r a b c d
        if {$a < $ring + $w && $c > $ring && $b < $ring + $h && $d > $ring} { incr hits }
    }
    return $hits
}
dict for {cell call} $bpk::cells::list {
    if {[lindex $call 0] ne "bpk::guardring"} continue
    set o [dict create -type ptap -w 5.0 -h 5.0 -width 0.34]
    foreach {k v} [lrange $call 1 end] { dict set o $k $v }
    set layer [expr {[dict get $o -type] eq "ptap" ? "psubdiff" : "nsubdiff"}]
    test guardring-closed-$cell "$cell: the tap ring is closed and the inner box is clear" -body {
        set r [bpk::guardring $cell {*}[lrange $call 1 end]]
        set ring [expr {round([dict get $r ring_um] * 1000)}]
        set tw [expr {round([dict get $o -width] * 1000)}]
        set w [expr {round([dict get $o -w] * 1000)}]
        set h [expr {round([dict get $o -h] * 1000)}]
        set tap [expr {round([dict get $r tap_um] * 1000)}]
        list [llength [ring_gaps $cell $layer $ring $tap $tw $w $h]] [inner_hits $cell $layer $ring $w $h]
    } -result {0 0}
}
test guardring-gap-found "a ring with one side cut is found open (the check itself)" -body {
    bpk::guardring ttrial_ring_twice -type ptap -w 3.0 -h 2.0 -width 0.34
    # cut the left side of the tap in Magic, save, read back
    load ttrial_ring_twice
    bpk::erase psd 0 1000 340 1340
    set here [pwd]; cd [file join $bpk_test::root build mag]; save ttrial_ring_twice; cd $here
    expr {[llength [ring_gaps ttrial_ring_twice psubdiff 340 0 340 3000 2000]] > 0}
} -result 1

# ---- each ring alone extracts to its one port and no device
proc extracted {cell} {
    set dir [file join $bpk_test::root build tests extract_$cell]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $dir
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $here
    return [bpk_test::slurp [file join $dir $cell.spice]]
}
dict for {cell call} $bpk::cells::list {
    if {[lindex $call 0] ne "bpk::guardring"} continue
    test guardring-extract-$cell "$cell: extraction gives one port, the ring's net, and no device" -body {
        bpk::guardring $cell {*}[lrange $call 1 end]
        set text [extracted $cell]
        set sub [regexp -inline -line {^\.subckt\s+\S+\s+(.*)$} $text]
        set devices [regexp -all -line -nocase {^\s*[xmcrdq]\S*\s} $text]
        list [string trim [lindex $sub 1]] $devices
    } -result [list [expr {[string match *ptap* $cell] ? "VSS" : "VDD"}] 0]
}

# ---- the ring's port sits on the ring
# Magic makes a port of a label that lies on no metal, on a node of its own, so the ring's
# label is checked against the ring's metal1 (with its mcon and via1).
proc ring_port {file net} {
    set dir [file dirname $file]
    set cell [file rootname [file tail $file]]
    set rects [bpk_test::mag_rects $cell {metal1 viali via1} $dir]
    set labels [lsearch -all -inline -index 0 [bpk_test::mag_labels $file] $net]
    if {![llength $labels]} { return "no $net label" }
    # the ring's node: the piece of metal1 that holds the ring's lower left corner
    set ring {}
    foreach piece [bpk_test::pieces $rects] {
        foreach r $piece {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $bpk_test::corner(x) && $x1 > $bpk_test::corner(x) && $y0 <= $bpk_test::corner(y) && $y1 > $bpk_test::corner(y)} {
                set ring $piece
            }
        }
    }
    if {![llength $ring]} { return "no metal1 at the ring's corner" }
    set problems {}
    foreach l $labels {
        lassign $l name layer x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        set on 0
        foreach r $ring {
            lassign $r a b c d
            if {$cx >= $a && $cx <= $c && $cy >= $b && $cy <= $d} { set on 1 }
        }
        if {$layer ne "metal1" || !$on} {
            lappend problems "$name label at ([format %.0f $cx], [format %.0f $cy]) nm on $layer is not on the ring's metal1"
        }
    }
    return [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
}
# the ring's lower left corner, inside the tap, for a ring of the given call
proc ring_corner {call} {
    set o [dict create -type ptap -width 0.34 -dnw 0]
    foreach {k v} [lrange $call 1 end] { dict set o $k $v }
    set opts [bpk::options probe [bpk::guardring::spec] [list -type [dict get $o -type] -dnw [dict get $o -dnw] -width [dict get $o -width]]]
    set t0 [lindex [bpk::guardring::well $opts] 0]
    set mid [expr {$t0 + [dict get $opts width] / 2}]
    array set bpk_test::corner [list x $mid y $mid]
}
dict for {cell call} $bpk::cells::list {
    if {[lindex $call 0] ni {bpk::guardring bpk::guardring_fixture}} continue
    test guardring-port-on-ring-$cell "$cell: the ring's port label lies on the ring's metal1" -body {
        bpk::cells::build [list $cell]
        ring_corner $call
        ring_port [file join $bpk_test::root build mag $cell.mag] [expr {[string match *ptap* $cell] ? "VSS" : "VDD"}]
    } -result ok
}

# ---- seeded faults (seed 20261220): each applied to a copy of the built ring and of its
#      fixture; the ring check and signoff's lvs on the fixture must both see it
foreach fixture {guardring_ntapdnw_3p0x3p0_r0p34_nfet guardring_ptap_10p0x6p0_r0p34_tgate} {
    test guardring-fixture-lvs-control-$fixture "signoff's lvs passes the unchanged $fixture in the same harness" -body {
        bpk::cells::build [list $fixture]
        bpk_test::signoff_lvs fault_control $fixture [file join $bpk_test::root build]
    } -result PASS
}
foreach id {m09 m12 m18 m19 m20} {
    set case [bpk_test::fault_case $id]
    set cell [dict get $case cell]
    set fixture [dict get $case fixture]
    test guardring-fault-$id-ring-check "$id on $cell: the ring check finds the port off the ring" -body {
        bpk::cells::build [list $cell]
        set dir [bpk_test::fault_copy $id $cell]
        ring_corner [dict get $bpk::cells::list $cell]
        ring_port [file join $dir mag $cell.mag] [expr {[string match *ptap* $cell] ? "VSS" : "VDD"}]
    } -match glob -result "*label at*is not on the ring's metal1"
    test guardring-fault-$id-lvs "$id on $fixture: signoff's lvs fails the fixture's copy" -body {
        bpk::cells::build [list $fixture]
        set dir [bpk_test::fault_copy $id $fixture]
        bpk_test::signoff_lvs fault_$id $fixture $dir
    } -result FAIL
}
test guardring-fault-wrong-place "a fault case whose label is not where it says fails" -body {
    set f [file join $bpk_test::root tests cases fault_ttrial.txt]
    set h [open $f w]
    puts $h "cell guardring_ptap_10p0x6p0_r0p34\nfixture guardring_ptap_10p0x6p0_r0p34_tgate\nlabel VSS metal1 5.345 0.170 0 -1.455"
    close $h
    set msg [bpk_test::error_of {bpk_test::fault_copy ttrial guardring_ptap_10p0x6p0_r0p34}]
    file delete $f
    set msg
} -match glob -result "*no metal1 label VSS at (5345, 170) nm*"
test guardring-fault-garbled "a fault case with an unknown line fails" -body {
    set f [file join $bpk_test::root tests cases fault_ttrial.txt]
    set h [open $f w]
    puts $h "cell guardring_ptap_10p0x6p0_r0p34\nfixture guardring_ptap_10p0x6p0_r0p34_tgate\nlable VSS metal1 5.340 0.170 0 -1.455"
    close $h
    set msg [bpk_test::error_of {bpk_test::fault_case ttrial}]
    file delete $f
    set msg
} -match glob -result "*unknown line 'lable*"
test guardring-fault-missing "a fault case that does not exist fails" -body {
    bpk_test::error_of {bpk_test::fault_case m99}
} -match glob -result "*fault case m99: no file*"

# ---- the metal1 hole inside a p-tap ring (met1.7, 0.14 um2): refused just under, drawn
#      DRC-clean just over
test guardring-hole-area-under "a p-tap ring round a 0.27 x 0.27 um box is refused, naming -w -h and met1.7" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ptap -w 0.27 -h 0.27 -width 0.29}
} -match glob -result "*-w -h*0.0729 um2*below the minimum 0.1400 um2*met1.7*"
test guardring-hole-area-just-under "a p-tap ring round a 0.370 x 0.375 um box (0.1388 um2) is refused" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ptap -w 0.37 -h 0.375 -width 0.29}
} -match glob -result "*-w -h*0.1388 um2*met1.7*"
test guardring-hole-area-just-over "a p-tap ring round a 0.39 x 0.36 um box (0.1404 um2) builds, clean in Magic's full DRC" -body {
    bpk::guardring ttrial_ring_min -type ptap -w 0.39 -h 0.36 -width 0.29
    bpk_test::drc_count_gds ttrial_ring_min
} -result 0
test guardring-hole-area-fixture "the fixture refuses the same box" -body {
    bpk_test::error_of {bpk::guardring_fixture ttrial_ring_bad -type ptap -w 0.37 -h 0.375 -width 0.29}
} -match glob -result "*bpk::guardring_fixture: -w -h*met1.7*"
test guardring-implant-gap "a p-tap ring round a 0.625 um box (a 0.375 um gap in the p+ implant) is refused, naming -w and psdm.1" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ptap -w 0.625 -h 2.0 -width 0.42}
} -match glob -result "*-w: 0.625 um leaves a 0.375 um gap in the p+ implant*psdm.1*"
test guardring-implant-gap-other "the same gap across -h is refused, naming -h" -body {
    bpk_test::error_of {bpk::guardring ttrial_ring_bad -type ptap -w 2.0 -h 0.625 -width 0.42}
} -match glob -result "*-h: 0.625 um*psdm.1*"
test guardring-implant-gap-closed "0.62 um (the gap closed in the GDS), 0.63 um (legal), and 0.625 x 0.5 um (closed across -h) build" -body {
    foreach {w h} {0.62 2.0 0.63 2.0 0.625 0.5} { bpk::guardring ttrial_ring_min -type ptap -w $w -h $h -width 0.42 }
} -result {}
test guardring-fixture-too-narrow "a fixture whose box is too narrow for its device is refused, naming -w" -body {
    bpk_test::error_of {bpk::guardring_fixture ttrial_ring_bad -type ptap -w 0.41 -h 4.0 -width 0.29}
} -match glob -result "*-w: 0.410 um leaves no room for the device*diff/tap.3*"
test guardring-fixture-tgate-narrow "a box too narrow for the transmission gate is refused, naming -w" -body {
    bpk_test::error_of {bpk::guardring_fixture ttrial_ring_bad -type ntap -w 3.0 -h 6.0 -width 0.34 -device tgate}
} -match glob -result "*-w: 3.000 um leaves no room for tgate_n0p42_p0p84_l0p15*nwell.2a*"
test guardring-fixture-tgate-low "a box too low for the transmission gate is refused, naming -h" -body {
    bpk_test::error_of {bpk::guardring_fixture ttrial_ring_bad -type ptap -w 10.0 -h 4.0 -width 0.34 -device tgate}
} -match glob -result "*-h: 4.000 um leaves no room for tgate_n0p42_p0p84_l0p15*diff/tap.3*"
test guardring-fixture-too-small "a fixture whose box cannot hold its device is refused, naming -h" -body {
    bpk_test::error_of {bpk::guardring_fixture ttrial_ring_bad -type ptap -w 2.0 -h 0.5 -width 0.29}
} -match glob -result "*-h*no room for the device*met1.2*"

bpk_test::ports_match guardring guardring
bpk_test::ports_match guardring-fixture guardring_fixture
bpk_test::cleanup_trials ttrial_ring
bpk_test::cleanup_trials ttrial_ringn
cleanupTests
