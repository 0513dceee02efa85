# Tests of the guard-ring generator (bpk::guardring), run in Magic by tests/all.tcl.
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

# ---- the ring is closed: read from the built layout, the tap covers the ring's centre line
#      all the way round, and nothing of it lies in the inner box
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

# ---- the stand-in for LVS (signoff's lvs refuses a cell whose schematic holds no device):
#      Magic's extraction of each ring gives its one port and no device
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

bpk_test::ports_match guardring guardring
bpk_test::cleanup_trials ttrial_ring
bpk_test::cleanup_trials ttrial_ringn
cleanupTests
