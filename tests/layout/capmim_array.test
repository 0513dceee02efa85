# Tests of the MiM unit-cell array generator (bpk::capmim_array), run in Magic by
# tests/all.tcl: parameter limits, and what the built layout shows (read back from Magic:
# every unit's nets, the groups' centroids, the bottom plates at the west edge, no top-plate
# wire over another group's unit), and the extracted unit capacitance against the kit's
# MiM density times the unit area.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ok {-w 2.0 -l 2.0 -rows 2 -cols 2 -groups {2 2}}
bpk_test::standard capmim bpk::capmim_array ttrial_capmim $ok w 2.0 rows
bpk_test::standard capmim-l bpk::capmim_array ttrial_capmim_l $ok l 2.0 cols

# Magic stamps the time of writing into the GDS; two builds more than a second apart must
# still give the same bytes
test capmim-same-bytes-a-second-apart "the same parameters give the same bytes when built a second apart" -body {
    bpk::capmim_array ttrial_capmim_twice {*}$ok
    set first [bpk_test::outputs ttrial_capmim_twice]
    after 1100
    bpk::capmim_array ttrial_capmim_twice {*}$ok
    expr {$first eq [bpk_test::outputs ttrial_capmim_twice]}
} -result 1

# ---- the limits of the other options, a case just past each (and the limit itself)
proc refused {args} { bpk_test::error_of [list bpk::capmim_array ttrial_capmim_bad {*}$args] }
proc builds {args} {
    set r [bpk::capmim_array ttrial_capmim_min {*}$args]
    dict exists $r cell
}
test capmim-w-max "a unit 20 um wide builds; 5 nm more fails (capm.6)" -body {
    list [builds {*}$ok -w 20.0] [refused {*}$ok -w 20.005]
} -match glob -result "1 {*-w: 20.005 um is above the maximum 20.000 um*}"
test capmim-l-max "a unit 20 um long builds; 5 nm more fails (capm.6)" -body {
    list [builds {*}$ok -l 20.0] [refused {*}$ok -l 20.005]
} -match glob -result "1 {*-l: 20.005 um is above the maximum 20.000 um*}"
foreach {opt lo hi} {rows 1 16 cols 1 16 dummies 0 2} {
    test capmim-$opt-below "-$opt one below its minimum $lo fails" -body {
        refused {*}$ok -$opt [expr {$lo - 1}]
    } -match glob -result "*-$opt*below the minimum $lo*"
    test capmim-$opt-above "-$opt one above its maximum $hi fails" -body {
        refused {*}$ok -$opt [expr {$hi + 1}]
    } -match glob -result "*-$opt*above the maximum $hi*"
}
test capmim-rows-max "a 16-row core builds" -body {
    builds -w 2.0 -l 2.0 -rows 16 -cols 1 -groups {8 8} -dummies 0
} -result 1
test capmim-dummies-limits "no dummy ring and two rings build" -body {
    list [builds {*}$ok -dummies 0] [builds {*}$ok -dummies 2]
} -result {1 1}
test capmim-tie-below "-tie 0 fails" -body {
    refused {*}$ok -tie 0
} -match glob -result "*-tie*below the minimum 1*"
test capmim-tie-above "-tie past the last group fails" -body {
    list [builds {*}$ok -tie 2] [refused {*}$ok -tie 3]
} -match glob -result "1 {*-tie*above the maximum 2*}"
test capmim-groups-garbled "a garbled unit count fails, naming -groups" -body {
    refused {*}$ok -groups {2 x}
} -match glob -result "*-groups*'x' is not a whole number*"
test capmim-groups-zero "a group of no units fails" -body {
    refused -rows 1 -cols 2 -groups {2 0}
} -match glob -result "*-groups*a group of 0 units*"
test capmim-groups-empty "no groups fail" -body {
    refused {*}$ok -groups {}
} -match glob -result "*-groups*no groups*"
test capmim-groups-sum "counts that do not fill the core fail" -body {
    refused {*}$ok -groups {2 1}
} -match glob -result "*-groups*add up to 3 units*holds 4*"
test capmim-groups-uneven "an assignment that cannot be common-centroid fails" -body {
    refused -w 2.0 -l 2.0 -rows 2 -cols 4 -groups {3 5}
} -match glob -result "*-groups*odd count*cannot be common-centroid*"
# 8 groups in one 16-unit row: 8 bottom-plate tracks under the row (0.28 um each, 0.14 um
# apart) need 3.22 um of unit length
test capmim-l-tracks "a unit too short for its row's bottom-plate tracks fails; the exact fit builds" -body {
    set g {2 2 2 2 2 2 2 2}
    list [builds -w 2.0 -l 3.22 -rows 1 -cols 16 -groups $g] \
         [refused -w 2.0 -l 3.215 -rows 1 -cols 16 -groups $g]
} -match glob -result "1 {*-l: 3.215 um is too short for the 8 bottom-plate tracks*}"
test capmim-netlist "the netlist: one line a group (m = its units), the dummies shorted to B<tie>" -body {
    bpk::capmim_array ttrial_capmim_twice -w 6.0 -l 4.0 -rows 2 -cols 2 -groups {2 2}
    set text [bpk_test::slurp [file join $bpk_test::root build views spice ttrial_capmim_twice.spice]]
    list [regexp -line {^XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 W=6.000 L=4.000 MF=1 m=2$} $text] \
         [regexp -line {^XC2 T2 B2 sky130_fd_pr__cap_mim_m3_1 W=6.000 L=4.000 MF=1 m=2$} $text] \
         [regexp -line {^XCD B1 B1 sky130_fd_pr__cap_mim_m3_1 W=6.000 L=4.000 MF=1 m=12$} $text] \
         [regexp -line {^\.subckt ttrial_capmim_twice T1 T2 B1 B2$} $text]
} -result {1 1 1 1}

bpk_test::ports_match capmim capmim_array

# ---- the built layout, read back from Magic
namespace eval mimread {
    variable per_um 0
}
# Magic internal units per um of the loaded cell (boxes below are given and read in nm)
proc mimread::scale {} {
    box 0um 0um 1um 1um
    return [lindex [box values] 2]
}
proc mimread::at {x y} {
    set a [format %.3fum [expr {$x / 1000.0}]]
    set b [format %.3fum [expr {$y / 1000.0}]]
    set c [format %.3fum [expr {($x + 5) / 1000.0}]]
    set d [format %.3fum [expr {($y + 5) / 1000.0}]]
    box $a $b $c $d
}
# the node (its label's name) of LAYER's paint at the point x y (nm)
proc mimread::node {layer x y} {
    mimread::at $x $y
    select clear
    select area $layer
    set n [getnode]
    select clear
    return $n
}
# the bounding box (nm) of the net that LAYER's paint at x y is part of
proc mimread::net_bbox {layer x y} {
    variable per_um
    mimread::at $x $y
    select clear
    select net $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {round($v * 1000.0 / $per_um)}}]
}
# the cell's units: mimcap boxes (nm), from its top-plate contacts in the .mag
proc mimread::units {cell} {
    set e [bpk::capmim::rule mim_mimcc_encl]
    set out {}
    foreach r [bpk_test::mag_rects $cell mimcapcontact] {
        lassign $r a b c d
        lappend out [list [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]]
    }
    return $out
}
# port labels of the .mag: {name {x0 y0 x1 y1}} in nm
proc mimread::labels {cell} {
    set text [bpk_test::slurp [file join $bpk_test::root build mag $cell.mag]]
    set unit 10
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den]} { set unit [expr {10 * $num / $den}] }
    set out {}
    foreach {- a b c d name} [regexp -all -inline -line {^rlabel\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+(\S+)$} $text] {
        lappend out $name [lmap v [list $a $b $c $d] {expr {$v * $unit}}]
    }
    return $out
}
# Every unit of a built cell with its nets: {box top bottom west_x east_x} a unit, where
# top and bottom are the nodes of its top plate (metal4 at its centre) and bottom plate
# (metal3 in the plate's enclosure east of the cap), and west_x and east_x the extent of
# those nets (bottom's west end, top's east end).
proc mimread::read {cell} {
    variable per_um
    load $cell
    set per_um [mimread::scale]
    set m3e [bpk::capmim::rule m3_mim_encl]
    set out {}
    foreach u [mimread::units $cell] {
        lassign $u x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2}]
        set yc [expr {($y0 + $y1) / 2}]
        set xb [expr {$x1 + $m3e / 2}]
        set top [mimread::node allm4 $xc $yc]
        set bot [mimread::node allm3 $xb $yc]
        set west [lindex [mimread::net_bbox allm3 $xb $yc] 0]
        set east [lindex [mimread::net_bbox allm4 $xc $yc] 2]
        lappend out [list $u $top $bot $west $east]
    }
    return $out
}

set mimcells {}
dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] eq "bpk::capmim_array"} { lappend mimcells $name }
}
foreach cell $mimcells {
    set call [dict get $bpk::cells::list $cell]
    unset -nocomplain par
    array set par {-dummies 1 -tie 1}
    array set par [lrange $call 1 end]
    bpk::cells::build [list $cell]
    set units [mimread::read $cell]
    load $cell
    select top cell
    set cellbox [lmap v [box values] {expr {round($v * 1000.0 / $mimread::per_um)}}]
    set W [lindex $cellbox 2]
    set ng [llength $par(-groups)]

    test capmim-nets-$cell "$cell: every grouped unit has T<g> on top and B<g> below; every dummy has both plates on B$par(-tie)" -body {
        set bad {}
        set core 0
        set dummies 0
        foreach u $units {
            lassign $u box top bot
            if {[regexp {^T(\d+)$} $top -> g] && $bot eq "B$g"} {
                incr core
            } elseif {$top eq "B$par(-tie)" && $bot eq "B$par(-tie)"} {
                incr dummies
            } else {
                lappend bad "$box: top '$top' bottom '$bot'"
            }
        }
        set rows $par(-rows); set cols $par(-cols); set d $par(-dummies)
        list $bad $core $dummies
    } -result [list {} [expr {$par(-rows) * $par(-cols)}] \
        [expr {($par(-rows) + 2 * $par(-dummies)) * ($par(-cols) + 2 * $par(-dummies)) - $par(-rows) * $par(-cols)}]]

    test capmim-counts-$cell "$cell: each group holds its drawn unit count" -body {
        set n [dict create]
        foreach u $units {
            if {[regexp {^T(\d+)$} [lindex $u 1] -> g]} { dict incr n $g }
        }
        lmap g [lsort -integer [dict keys $n]] {dict get $n $g}
    } -result $par(-groups)

    test capmim-centroid-$cell "$cell: every group's centroid is the core's centre, within the 5 nm grid" -body {
        set sx 0.0; set sy 0.0; set nc 0
        foreach u $units {
            if {![regexp {^T(\d+)$} [lindex $u 1] -> g]} continue
            lassign [lindex $u 0] x0 y0 x1 y1
            set xc [expr {($x0 + $x1) / 2.0}]; set yc [expr {($y0 + $y1) / 2.0}]
            set sx [expr {$sx + $xc}]; set sy [expr {$sy + $yc}]; incr nc
            dict lappend gx $g $xc
            dict lappend gy $g $yc
        }
        set cx [expr {$sx / $nc}]; set cy [expr {$sy / $nc}]
        set off {}
        foreach g [lsort -integer [dict keys $gx]] {
            set mx [expr {[tcl::mathop::+ {*}[dict get $gx $g]] / [llength [dict get $gx $g]]}]
            set my [expr {[tcl::mathop::+ {*}[dict get $gy $g]] / [llength [dict get $gy $g]]}]
            if {abs($mx - $cx) > [bpk::rules::get grid] || abs($my - $cy) > [bpk::rules::get grid]} {
                lappend off [format "group %d at (%.1f, %.1f), centre (%.1f, %.1f)" $g $mx $my $cx $cy]
            }
        }
        unset -nocomplain gx gy
        expr {[llength $off] ? $off : "centred"}
    } -result centred

    test capmim-west-$cell "$cell: every unit's bottom plate reaches the west edge, every top plate the east edge" -body {
        set bad {}
        foreach u $units {
            lassign $u box top bot west east
            if {$west != 0} { lappend bad "$box: bottom plate $bot ends at x = $west nm" }
            if {[string match T* $top] && $east != $W} { lappend bad "$box: top plate $top ends at x = $east nm, the edge is $W" }
        }
        set bad
    } -result {}

    test capmim-ports-edges-$cell "$cell: the B ports are labelled on the west edge, the T ports on the east edge" -body {
        set bad {}
        foreach {name r} [mimread::labels $cell] {
            lassign $r a b c d
            if {[string match B* $name] && $a != 0} { lappend bad "$name at x = $a" }
            if {[string match T* $name] && $c != $W} { lappend bad "$name at x = $c" }
        }
        set bad
    } -result {}

    test capmim-no-foreign-top-$cell "$cell: every metal4 shape over a unit is on that unit's own top-plate net" -body {
        set m4 [bpk_test::mag_rects $cell {metal4 via3 mimcapcontact}]
        set bad {}
        set seen 0
        foreach u $units {
            lassign $u box top
            lassign $box ux0 uy0 ux1 uy1
            foreach r $m4 {
                lassign $r a b c d
                set ix0 [expr {max($a, $ux0)}]; set ix1 [expr {min($c, $ux1)}]
                set iy0 [expr {max($b, $uy0)}]; set iy1 [expr {min($d, $uy1)}]
                if {$ix1 - $ix0 < 10 || $iy1 - $iy0 < 10} continue
                incr seen
                set n [mimread::node allm4 [expr {($ix0 + $ix1) / 2}] [expr {($iy0 + $iy1) / 2}]]
                if {$n ne $top} { lappend bad "metal4 of $n over the unit of $top at $box" }
            }
        }
        list [expr {$seen >= [llength $units]}] $bad
    } -result {1 {}}
}

# ---- the extracted unit capacitance against a hand calculation (one point: the path's
#      size at tt): Magic's own extraction of the built cell, simulated at 1 MHz with the
#      kit's tt models, group 1's top-to-bottom-plate capacitance divided by its units,
#      against the kit's MiM figures (its Magic device defaults: carea 2.00 fF/um2,
#      cperi 0.19 fF/um) times the unit's area and perimeter.
#      Hand: 11 x 11 um: 2.00 * 121 + 0.19 * 44 = 250.4 fF a unit. Magic's extraction adds
#      the metal4 over the bottom plate's metal3 under each top plate (84 aF/um2 in the kit's
#      Magic file, about 11 fF a unit), so the extraction reads about 4 % above the hand
#      figure; a factor of 2 either way, or a group measured on the wrong plate, fails.
test capmim-unit-cap-hand "the path's array: extracted unit capacitance within 10 % of carea * w * l + cperi * 2 (w + l)" -body {
    set cell [dict get $bpk::cells::role integration_caps]
    set call [dict get $bpk::cells::list $cell]
    unset -nocomplain par
    array set par [lrange $call 1 end]
    bpk::cells::build [list $cell]
    set dir [file join $bpk_test::root build tests capmim_extract]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $dir
    load $cell
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice
    cd $here
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set carea [dict get $defaults carea]
    set cperi [dict get $defaults cperi]
    set w [expr {$par(-w)}]; set l [expr {$par(-l)}]
    set n1 [lindex $par(-groups) 0]
    set hand [expr {$carea * $w * $l + $cperi * 2 * ($w + $l)}]
    set ng [llength $par(-groups)]
    set tops [lmap g [bpk::capmim::numbers $ng] {string cat T $g}]
    set bots [lmap g [bpk::capmim::numbers $ng] {string cat B $g}]
    set deck [file join $dir unit_cap.sp]
    set f [open $deck w]
    puts $f "* unit capacitance of $cell: group 1's top-to-bottom-plate C at 1 MHz (tests/layout/capmim_array.test)"
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt"
    puts $f ".include [file join $dir $cell.spice]"
    puts $f "X1 [join $tops] [join $bots] $cell"
    foreach t $tops { puts $f "V$t $t 0 dc 0 ac [expr {$t eq "T1" ? 1 : 0}]" }
    foreach b $bots { puts $f "V$b $b 0 dc 0.9" }
    puts $f ".control\nac lin 1 1e6 1e6\nlet c1_ff = imag(i(vb1)) / (2 * pi * 1e6) * 1e15\nprint c1_ff\n.endc\n.end"
    close $f
    set out [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^c1_ff\s*=\s*(\S+)} $out -> c1]} { error "no c1_ff in the ngspice output:\n$out" }
    set unit [expr {$c1 / $n1}]
    set ratio [expr {$unit / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within" : [format "extracted %.1f fF a unit, hand %.1f fF (ratio %.3f)" $unit $hand $ratio]}
} -result within

bpk_test::cleanup_trials ttrial_capmim
bpk_test::cleanup_trials ttrial_capmim_l
cleanupTests
