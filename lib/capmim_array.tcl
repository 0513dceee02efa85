# MiM capacitor array: equal cap_mim_m3_1 units in common-centroid groups, ringed by dummies

# ---------------------------------------------------------------- MiM rules
#
# The MiM cap rules are lib/rules.tcl's (mim_*, m3_mim_encl, m4_mimcc_encl_one, m4_area),
# read from the kit's Magic technology file; capm.2b and capm.6 are named there.
namespace eval bpk::capmim {}

proc bpk::capmim::rule {name} {
    return [bpk::rules::get $name]
}

# One MiM unit, its cap (mimcap) at X0 Y0 X1 Y1 (nm): the metal3 bottom plate round the cap
# (capm.3), reaching WEST nm past it on the west (a strip for the plate's via; at least
# capm.3), the top-plate contact inside the cap (capm.4) and metal4 over the contact.
# Returns the metal4 top plate {x0 y0 x1 y1}. (bpk::shield_xtalk draws its loads with it.)
proc bpk::capmim::unit {x0 y0 x1 y1 west} {
    set m3e  [bpk::capmim::rule m3_mim_encl]
    set ccin [bpk::capmim::rule mim_mimcc_encl]
    set m4cc [bpk::capmim::rule m4_mimcc_encl_one]
    bpk::paint m3 [expr {$x0 - max($west, $m3e)}] [expr {$y0 - $m3e}] [expr {$x1 + $m3e}] [expr {$y1 + $m3e}]
    bpk::paint mimcap $x0 $y0 $x1 $y1
    bpk::paint mimcc [expr {$x0 + $ccin}] [expr {$y0 + $ccin}] [expr {$x1 - $ccin}] [expr {$y1 - $ccin}]
    set top [list [expr {$x0 + $ccin - $m4cc}] [expr {$y0 + $ccin - $m4cc}] \
        [expr {$x1 - $ccin + $m4cc}] [expr {$y1 - $ccin + $m4cc}]]
    bpk::paint m4 {*}$top
    return $top
}

# ---------------------------------------------------------------- the pattern

# Cells pair with their mirror through the core's centre and each group takes whole pairs
# (and the centre cell, for the one odd group when the core has one), so every group's
# centroid is the core's centre. Pairs go out in a weighted round robin, row by row, every
# other row turned by half a row, which gives a Latin square for four equal groups in 4 x 4.
# Common-centroid assignment of COUNTS (units a group) to a ROWS x COLS core. Returns the
# core as a list of rows (row 0 the southmost), each a list of group numbers (1-based).
# Fails, naming -groups, when the counts do not fill the core or a group cannot sit with
# its centroid at the core's centre.
proc bpk::capmim::assign {rows cols counts} {
    set o "bpk::capmim_array: -groups"
    set total [expr {$rows * $cols}]
    set sum 0
    foreach n $counts { incr sum $n }
    if {$sum != $total} {
        error "$o: the counts {$counts} add up to $sum units, the core $rows x $cols holds $total"
    }
    set odd {}
    set g 0
    foreach n $counts {
        incr g
        if {$n % 2} { lappend odd $g }
    }
    set centre [expr {$total % 2 ? ($total - 1) / 2 : -1}]
    if {$centre < 0 && [llength $odd] > 0} {
        error "$o: group [lindex $odd 0] has an odd count ([lindex $counts [expr {[lindex $odd 0] - 1}]]) and the $rows x $cols core has no centre cell: it cannot be common-centroid"
    }
    if {$centre >= 0 && [llength $odd] != 1} {
        error "$o: [llength $odd] groups have odd counts; a $rows x $cols core has one centre cell, so exactly one group may be odd"
    }
    # whole pairs a group, handed out in a weighted round robin (the group furthest behind
    # its share goes next; ties to the lower number)
    set pairs [expr {$total / 2}]
    set want {}
    foreach n $counts { lappend want [expr {$n / 2}] }
    set got [lrepeat [llength $counts] 0]
    set seq {}
    for {set p 0} {$p < $pairs} {incr p} {
        set best -1
        set best_lag 0
        for {set i 0} {$i < [llength $counts]} {incr i} {
            if {[lindex $got $i] >= [lindex $want $i]} continue
            # lag behind the share, scaled by the pair count to stay in integers
            set lag [expr {($p + 1) * [lindex $want $i] - [lindex $got $i] * $pairs}]
            if {$best < 0 || $lag > $best_lag} { set best $i; set best_lag $lag }
        }
        lappend seq [expr {$best + 1}]
        lset got $best [expr {[lindex $got $best] + 1}]
    }
    # the first half of the cells (row-major), every other full row turned by half a row;
    # each cell's mirror through the centre takes the same group
    set cell [lrepeat $total 0]
    set k 0
    for {set r 0} {$r < $rows && $k < $pairs} {incr r} {
        set n [expr {min($cols, $pairs - $r * $cols)}]
        set chunk [lrange $seq $k [expr {$k + $n - 1}]]
        if {$r % 2 && $n == $cols} {
            set turn [expr {$cols / 2}]
            set chunk [concat [lrange $chunk $turn end] [lrange $chunk 0 [expr {$turn - 1}]]]
        }
        for {set c 0} {$c < $n} {incr c} {
            set i [expr {$r * $cols + $c}]
            lset cell $i [lindex $chunk $c]
            lset cell [expr {$total - 1 - $i}] [lindex $chunk $c]
        }
        incr k $n
    }
    if {$centre >= 0} { lset cell $centre [lindex $odd 0] }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $cell [expr {$r * $cols}] [expr {$r * $cols + $cols - 1}]]
    }
    return $grid
}


proc bpk::capmim::numbers {n} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out $i }
    return $out
}

# Each group's centroid in the core, in cell units from the core's lower left cell:
# {group {x y} ...}
proc bpk::capmim::centroids {grid} {
    set sx [dict create]; set sy [dict create]; set n [dict create]
    set r 0
    foreach row $grid {
        set c 0
        foreach g $row {
            dict incr n $g
            dict set sx $g [expr {[expr {[dict exists $sx $g] ? [dict get $sx $g] : 0}] + $c}]
            dict set sy $g [expr {[expr {[dict exists $sy $g] ? [dict get $sy $g] : 0}] + $r}]
            incr c
        }
        incr r
    }
    set out [dict create]
    foreach g [lsort -integer [dict keys $n]] {
        dict set out $g [list [expr {double([dict get $sx $g]) / [dict get $n $g]}] \
            [expr {double([dict get $sy $g]) / [dict get $n $g]}]]
    }
    return $out
}

# ---------------------------------------------------------------- the generator

# Ports T1 ... Tn on the east edge, B1 ... Bn on the west. A dummy's plates are shorted to
# the -tie group's bottom plate, so a dummy adds no capacitance between T and B.
proc bpk::capmim_array {cellname args} {
    set o [bpk::options bpk::capmim_array {
        {w       len  11.0  mim_width_min}
        {l       len  11.0  mim_width_min}
        {rows    int  2     1 16}
        {cols    int  2     1 16}
        {groups  list {2 2}}
        {dummies int  1     0 2}
        {tie     int  1     1}
    } $args]
    foreach d {w l} {
        bpk::check_range "bpk::capmim_array: -$d" [dict get $o $d] "" [bpk::capmim::rule mim_length_max] um
    }
    set counts [dict get $o groups]
    if {[llength $counts] == 0} { error "bpk::capmim_array: -groups: no groups given" }
    foreach n $counts {
        if {![string is integer -strict $n]} {
            error "bpk::capmim_array: -groups: '$n' is not a whole number (a unit count)"
        }
        if {$n < 1} { error "bpk::capmim_array: -groups: a group of $n units (at least 1)" }
    }
    set ng [llength $counts]
    bpk::check_range "bpk::capmim_array: -tie" [dict get $o tie] 1 $ng ""
    set w [dict get $o w]
    set l [dict get $o l]
    set rows [dict get $o rows]
    set cols [dict get $o cols]
    set nd [dict get $o dummies]
    set tie [dict get $o tie]
    set core [bpk::capmim::assign $rows $cols $counts]

    # rule values used by the floorplan
    set R {bpk::capmim::rule}
    set m3e    [{*}$R m3_mim_encl]        ;# plate around the cap (capm.3)
    set v2cap  [{*}$R mim_via2_space]     ;# via2 outside the cap (capm.8)
    set v3cap  [{*}$R mim_via3_space]     ;# via3 outside the cap (capm.5)
    set m3cap  [{*}$R mim_m3_space]       ;# unrelated metal3 off a cap (capm.11)
    set v2     [{*}$R via2_width]
    set v2s    [{*}$R via2_space]
    set m3v2   [{*}$R m3_via2_encl]
    set m2v2   [{*}$R m2_via2_encl_one]
    set m2s    [{*}$R m2_space]
    set v3     [{*}$R via3_width]
    set m3v3   [{*}$R m3_via3_encl_one]
    set m4v3   [{*}$R m4_via3_encl]
    set m3s    [{*}$R m3_space]
    set m4s    [{*}$R m4_space]

    # ---- sizes of the wiring
    # the plate's west strip: via2 (bottom-plate track) and, on a dummy, via3 (top tied to
    # bottom), each its rule's distance off the cap, inside the plate's enclosure of the via
    set v_off   [expr {max($v2cap, $v3cap)}]
    set strip   [expr {$v_off + max($v2 + $m3v2, $v3)}]
    set strip   [expr {max($strip, $m3e)}]
    set b_tw    $v2                                 ;# bottom track (metal2) as wide as via2
    set b_pitch [expr {$b_tw + max($m2s, $v2s)}]
    set t_tw    $v3                                 ;# top track (metal3) as wide as via3
    set t_pitch [expr {$t_tw + $m3s}]
    set stub_w  [expr {$v3 + 2 * $m4v3}]            ;# top-plate stub (metal4) over its via3
    set bbus_w  [expr {$v2 + 2 * $m3v2}]            ;# B bus (metal3) over its via2
    set bbus_p  [expr {$bbus_w + $m3s}]
    set tbus_w  $stub_w                             ;# T bus (metal4) over its via3
    set tbus_p  [expr {$tbus_w + $m4s}]
    set edge    [expr {2 * $b_tw}]                  ;# port stubs between the buses and the edges

    # ---- the full grid: core in the middle, dummies (group 0) around it
    set NR [expr {$rows + 2 * $nd}]
    set NC [expr {$cols + 2 * $nd}]
    set grid {}
    for {set i 0} {$i < $NR} {incr i} {
        set row {}
        for {set j 0} {$j < $NC} {incr j} {
            set ci [expr {$i - $nd}]; set cj [expr {$j - $nd}]
            if {$ci >= 0 && $ci < $rows && $cj >= 0 && $cj < $cols} {
                lappend row [lindex $core $ci $cj]
            } else {
                lappend row 0
            }
        }
        lappend grid $row
    }
    # bottom-plate tracks under each row: the row's groups, and the dummies' group
    # top-plate tracks above each row: the row's groups (dummy rows have none)
    set btracks {}
    set ttracks {}
    set kmax_b 0
    set kmax_t 0
    foreach row $grid {
        set gs [lsort -integer -unique [lsearch -all -inline -not -exact $row 0]]
        set bs $gs
        if {0 in $row} { set bs [lsort -integer -unique [concat $bs $tie]] }
        lappend btracks $bs
        # the dummies are on the tie group's bottom plate, so that group's top-plate track
        # goes inside the channel, where the other tracks screen it from the dummy column
        set at [lsearch -exact $gs $tie]
        if {$at >= 0} {
            set gs [linsert [lreplace $gs $at $at] [expr {[llength $gs] / 2}] $tie]
        }
        lappend ttracks $gs
        set kmax_b [expr {max($kmax_b, [llength $bs])}]
        set kmax_t [expr {max($kmax_t, [llength $gs])}]
    }
    set b_span [expr {$kmax_b * $b_tw + ($kmax_b - 1) * ($b_pitch - $b_tw)}]
    if {$b_span > $l} {
        error "bpk::capmim_array: -l: [bpk::nm_to_um $l] um is too short for the $kmax_b bottom-plate tracks under a row ([bpk::nm_to_um $b_span] um)"
    }

    # ---- place: pitches and origins (nm)
    # West to east: B buses (metal3), dummy column, core, dummy column, T buses (metal4).
    # Bottom-plate tracks (metal2) run under each row to the west, below the plates that
    # screen them. Top-plate tracks (metal3) run in a channel above each core row, capm.11
    # clear of both rows, and each unit's metal4 plate reaches its track by a stub over its
    # own plate. No top-plate wire passes over another group's unit, and top and bottom
    # wiring never cross, so each group's capacitance is its own units'.
    # x: unit to unit, a plate's strip and the unrelated-metal3 distance (capm.11) clear of
    #    the next cap, and the plates at least the bottom-plate spacing (capm.2b) apart
    set gap_x [expr {max($strip + $m3cap, 2 * $m3e + [{*}$R mim_plate_space], [{*}$R mim_space])}]
    # y: a channel of top-plate tracks, capm.11 clear of the caps on both sides
    set chan  [expr {$kmax_t > 0 ? $kmax_t * $t_tw + ($kmax_t - 1) * $m3s : 0}]
    set gap_y [expr {max(2 * $m3cap + $chan, 2 * $m3e + [{*}$R mim_plate_space], [{*}$R mim_space])}]
    set px [expr {$w + $gap_x}]
    set py [expr {$l + $gap_y}]
    # west: port stubs, B buses, then the first column's strip clear of the last bus
    # (the first column's plate is wide metal3: twice m3_space keeps it off the last bus)
    set xb0 $edge
    set xb_end [expr {$xb0 + $ng * $bbus_p - $m3s}]
    set x_mim0 [bpk::snap_up [expr {$xb_end + max($m3cap, $strip + 2 * $m3s)}]]
    set y_mim0 $m3e
    set x_cap_end [expr {$x_mim0 + ($NC - 1) * $px + $w}]
    # east: the T buses, clear of the last column by the same capm.11 distance, then the edge
    set xt0 [expr {$x_cap_end + $m3e + $m3cap}]
    set W [expr {$xt0 + $ng * $tbus_p - $m4s + $edge}]
    set H [expr {$y_mim0 + ($NR - 1) * $py + $l + $m3e}]

    bpk::begin $cellname

    # ---- the units
    set b_y [dict create]      ;# row,group -> track lower y
    set b_xmax [dict create]   ;# row,group -> easternmost via2 right edge
    set t_y [dict create]      ;# row,group -> track lower y
    set t_xmin [dict create]   ;# row,group -> westernmost via3 left edge
    for {set i 0} {$i < $NR} {incr i} {
        set y0 [expr {$y_mim0 + $i * $py}]
        set bs [lindex $btracks $i]
        set k [llength $bs]
        set span [expr {$k * $b_tw + ($k - 1) * ($b_pitch - $b_tw)}]
        set tb0 [bpk::snap_down [expr {$y0 + ($l - $span) / 2}]]
        set idx 0
        foreach g $bs {
            dict set b_y $i,$g [expr {$tb0 + $idx * $b_pitch}]
            incr idx
        }
        set idx 0
        foreach g [lindex $ttracks $i] {
            dict set t_y $i,$g [expr {$y0 + $l + $m3cap + $idx * $t_pitch}]
            incr idx
        }
        for {set j 0} {$j < $NC} {incr j} {
            set x0 [expr {$x_mim0 + $j * $px}]
            set x1 [expr {$x0 + $w}]
            set y1 [expr {$y0 + $l}]
            set g [lindex $grid $i $j]
            # bottom plate with its west strip, the cap, the top-plate contact and metal4
            lassign [bpk::capmim::unit $x0 $y0 $x1 $y1 $strip] tx0 ty0 tx1 ty1
            # via2 down to the row's track of the plate's group
            set bg [expr {$g == 0 ? $tie : $g}]
            set vy [dict get $b_y $i,$bg]
            set vx0 [expr {$x0 - $v_off - $v2}]
            bpk::paint via2 $vx0 $vy [expr {$vx0 + $v2}] [expr {$vy + $v2}]
            set key $i,$bg
            set right [expr {$vx0 + $v2}]
            if {![dict exists $b_xmax $key] || [dict get $b_xmax $key] < $right} { dict set b_xmax $key $right }
            if {$g == 0} {
                # a dummy: top plate tied to its bottom plate through a via3 in the strip,
                # at the top of the strip, with a metal4 strap onto the top plate
                set v3x0 [expr {$x0 - $v_off - $v3}]
                set v3y1 [expr {$ty1 - $m4v3}]
                set v3y0 [expr {$v3y1 - $v3}]
                bpk::paint via3 $v3x0 $v3y0 [expr {$v3x0 + $v3}] $v3y1
                bpk::paint m4 [expr {$v3x0 - $m4v3}] [expr {$v3y0 - $m4v3}] [expr {$tx0 + $stub_w}] $ty1
                continue
            }
            # a grouped unit: metal4 stub north from the top plate, over its own plate and
            # the channel, to its group's track; via3 onto the track
            set sx0 [bpk::snap_down [expr {($x0 + $x1 - $stub_w) / 2}]]
            set sy [dict get $t_y $i,$g]
            bpk::paint m4 $sx0 [expr {$ty1 - $stub_w}] [expr {$sx0 + $stub_w}] [expr {$sy + $t_tw + $m4v3}]
            bpk::paint via3 [expr {$sx0 + $m4v3}] $sy [expr {$sx0 + $m4v3 + $v3}] [expr {$sy + $t_tw}]
            set left [expr {$sx0 + $m4v3}]
            if {![dict exists $t_xmin $i,$g] || [dict get $t_xmin $i,$g] > $left} { dict set t_xmin $i,$g $left }
        }
    }

    # ---- route the bottom plates: tracks under the rows to the west edge, B buses join them
    set xb [dict create]
    for {set g 1} {$g <= $ng} {incr g} { dict set xb $g [expr {$xb0 + ($g - 1) * $bbus_p}] }
    set b_port [dict create]
    set b_ys [dict create]
    dict for {key y} $b_y {
        lassign [split $key ,] i g
        set xe [expr {[dict get $b_xmax $key] + $m2v2}]
        bpk::paint m2 0 $y $xe [expr {$y + $b_tw}]
        set bx [dict get $xb $g]
        bpk::paint via2 [expr {$bx + $m3v2}] $y [expr {$bx + $m3v2 + $v2}] [expr {$y + $v2}]
        if {![dict exists $b_port $g] || [dict get $b_port $g] > $y} { dict set b_port $g $y }
        dict lappend b_ys $g $y
    }
    for {set g 1} {$g <= $ng} {incr g} {
        set ys [dict get $b_ys $g]
        set bx [dict get $xb $g]
        set ya [expr {[tcl::mathfunc::min {*}$ys] - $m3v2}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + $v2 + $m3v2}]
        # a bus that joins one track only still holds the metal's minimum area
        set yb [expr {max($yb, $ya + [bpk::snap_up [expr {ceil(double([{*}$R m3_area]) / $bbus_w)}]])}]
        bpk::paint m3 $bx $ya [expr {$bx + $bbus_w}] $yb
    }

    # ---- route the top plates: channel tracks east to the T buses and the east edge
    # the tie group's bus last, furthest from the dummy column (screened by the others)
    set xt [dict create]
    set order [concat [lsearch -all -inline -not -exact [bpk::capmim::numbers $ng] $tie] $tie]
    set k 0
    foreach g $order { dict set xt $g [expr {$xt0 + $k * $tbus_p}]; incr k }
    set t_port [dict create]
    set t_ys [dict create]
    dict for {key y} $t_y {
        lassign [split $key ,] i g
        set xw [expr {[dict get $t_xmin $key] - $m3v3}]
        bpk::paint m3 $xw $y $W [expr {$y + $t_tw}]
        set tx [dict get $xt $g]
        bpk::paint via3 [expr {$tx + $m4v3}] $y [expr {$tx + $m4v3 + $v3}] [expr {$y + $t_tw}]
        if {![dict exists $t_port $g] || [dict get $t_port $g] > $y} { dict set t_port $g $y }
        dict lappend t_ys $g $y
    }
    for {set g 1} {$g <= $ng} {incr g} {
        set ys [dict get $t_ys $g]
        set tx [dict get $xt $g]
        set ya [expr {[tcl::mathfunc::min {*}$ys] - $m4v3}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + $t_tw + $m4v3}]
        set yb [expr {max($yb, $ya + [bpk::snap_up [expr {ceil(double([{*}$R m4_area]) / $tbus_w)}]])}]
        bpk::paint m4 $tx $ya [expr {$tx + $tbus_w}] $yb
    }

    # ---- label: top plates on the east edge, bottom plates on the west edge
    set ports {}
    for {set g 1} {$g <= $ng} {incr g} { lappend ports T$g }
    for {set g 1} {$g <= $ng} {incr g} { lappend ports B$g }
    for {set g 1} {$g <= $ng} {incr g} {
        set y [dict get $t_port $g]
        bpk::pin T$g m3 [expr {$W - $edge}] $y $W [expr {$y + $t_tw}]
    }
    for {set g 1} {$g <= $ng} {incr g} {
        set y [dict get $b_port $g]
        bpk::pin B$g m2 0 $y $edge [expr {$y + $b_tw}]
    }
    bpk::finish
    # (without dummies the top channel lies above the last row)
    dict for {key y} $t_y { set H [expr {max($H, $y + $t_tw + $m4v3)}] }

    # ---- the netlist, from the parameters: a group is its units in parallel (m); the
    #      dummies are units with both plates on the tied group's bottom plate
    set gen "lib/capmim_array.tcl (bpk::capmim_array)"
    set wu [bpk::nm_to_um $w]
    set lu [bpk::nm_to_um $l]
    set about "MiM array, units $wu x $lu um, core $rows x $cols, groups {$counts}, $nd dummy ring(s) tied to B$tie"
    set lines {}
    set g 0
    foreach n $counts {
        incr g
        lappend lines "XC$g T$g B$g sky130_fd_pr__cap_mim_m3_1 W=$wu L=$lu MF=1 m=$n"
    }
    set ndum [expr {$NR * $NC - $rows * $cols}]
    if {$ndum > 0} {
        lappend lines "XCD B$tie B$tie sky130_fd_pr__cap_mim_m3_1 W=$wu L=$lu MF=1 m=$ndum"
    }
    set spice [bpk::write_spice $cellname $ports $lines $gen $about]
    set sym [bpk::write_sym $cellname $ports $gen $about]
    return [dict create cell $cellname ports $ports spice $spice sym $sym core $core grid $grid \
        pitch_um [list [bpk::nm_to_um $px] [bpk::nm_to_um $py]] \
        width_um [bpk::nm_to_um $W] height_um [bpk::nm_to_um $H] dummies $ndum]
}

# The cell name for a size: capmim_array_4x4_g4_4_4_4_w11p0_l11p0 (and _d2 with two rings,
# _t2 with the dummies on B2)
proc bpk::capmim_array_name {rows cols groups w l {dummies 1} {tie 1}} {
    set name "capmim_array_${rows}x${cols}_g[join $groups _]_w[string map {. p} $w]_l[string map {. p} $l]"
    if {$dummies != 1} { append name _d$dummies }
    if {$tie != 1} { append name _t$tie }
    return $name
}
