# CMOS transmission gate: NMOS and PMOS in parallel between A and B

proc bpk::tgate {cellname args} {
    set o [bpk::options bpk::tgate {
        {wn len 1.0  fet_width_min}
        {wp len 2.0  fet_width_min}
        {l  len 0.15 poly_width}
        {nf int 1    1 16}
    } $args]
    set nf [dict get $o nf]
    set l [dict get $o l]
    # -wn and -wp are totals, split evenly over the fingers
    foreach side {n p} {
        set total [dict get $o w$side]
        if {$total % $nf != 0 || ($total / $nf) % [bpk::rules::get grid] != 0} {
            error "bpk::tgate: -w$side: [bpk::nm_to_um $total] um does not split into $nf fingers on the [bpk::rules::get grid] nm grid"
        }
        set wf($side) [expr {$total / $nf}]
        if {$wf($side) < [bpk::rules::get fet_width_min]} {
            error "bpk::tgate: -w$side: [bpk::nm_to_um $total] um over $nf fingers is [bpk::nm_to_um $wf($side)] um a finger, below the minimum [bpk::nm_to_um [bpk::rules::get fet_width_min]] um ([bpk::rules::where fet_width_min])"
        }
    }

    # floorplan rules
    set rules [bpk::mos_floorplan_rules n]
    dict with rules {}
    # The PMOS poly contact sits farther from its diffusion than the NMOS one.
    set pcd_n $pcd
    set pcd_p [dict get [bpk::mos_floorplan_rules p] pcd]

    # row nets
    set strips {}
    set gates_n {}
    set gates_p {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 ? "B" : "A"}] }
    for {set i 0} {$i < $nf} {incr i} { lappend gates_n EN; lappend gates_p ENB }
    lassign [bpk::row_pitch $l] strip pitch
    set width [expr {($nf + 1) * $strip + $nf * $l}]

    # place, bottom to top: VSS rail, EN, NMOS row, A and B, PMOS row, ENB, VDD rail
    set vss_lo 0
    set vss_hi $rail_h
    set en_lo  [expr {$vss_hi + $m1s + $m1v}]
    set en_hi  [expr {$en_lo + $via}]
    set dn0    [expr {$en_hi + $pcd_n + $cw}]
    set dn1    [expr {$dn0 + $wf(n)}]
    set a_lo   [expr {$dn1 + $pge}]
    set a_hi   [expr {$a_lo + $via}]
    set b_lo   [expr {$a_hi + $m2s}]
    set b_hi   [expr {$b_lo + $via}]
    set dp0    [expr {$b_hi + $pge}]
    set dp1    [expr {$dp0 + $wf(p)}]
    set enb_lo [expr {$dp1 + $pcd_p + $cw}]
    set enb_hi [expr {$enb_lo + $via}]
    set vdd_lo [expr {$enb_hi + $m1v + $m1s}]
    set vdd_hi [expr {$vdd_lo + $rail_h}]
    if {$dp0 - $nw_encl - $dn1 < [bpk::rules::get ndiff_nwell_space]} {
        error "bpk::tgate: internal: n-well too close to the NMOS row"
    }

    # latch-up taps
    # The rails reach most rows. A finger too long for its rail gets a tap column at each
    # end of its row, overlapping the rail. Past the columns' reach as well, it is refused.
    set cut_gap [expr {max([bpk::rules::get contact_space], [bpk::rules::get mcon_space])}]
    set along [bpk::rules::get tapc_encl_one]
    set diff_n [list 0 $dn0 $width $dn1]
    set diff_p [list 0 $dp0 $width $dp1]
    set reach_n [bpk::rules::get lu_ptap_reach]
    set reach_p [bpk::rules::get lu_ntap_reach]
    set cols_n {{} {}}
    set cols_p {{} {}}
    set col_args_n {}
    set col_args_p {}
    set rail_n [bpk::tap_contact 0 $vss_lo $width $vss_hi]
    set rail_p [bpk::tap_contact 0 $vdd_lo $width $vdd_hi]
    if {[llength [bpk::beyond_reach [list $diff_n] [list $rail_n] $reach_n]]} {
        set col_args_n [list ptap 0 $width $vss_lo $dn1 \
            [expr {[lindex $rail_n 3] + $cut_gap}] [expr {$dn1 - $along}]]
        set cols_n [bpk::side_taps {*}$col_args_n 0]
    }
    if {[llength [bpk::beyond_reach [list $diff_p] [list $rail_p] $reach_p]]} {
        set col_args_p [list ntap 0 $width $dp0 $vdd_hi \
            [expr {$dp0 + $along}] [expr {[lindex $rail_p 1] - $cut_gap}]]
        set cols_p [bpk::side_taps {*}$col_args_p 0]
    }
    # each rail runs under its columns
    set span_n [list 0 $width]
    set span_p [list 0 $width]
    foreach side {n p} {
        set boxes [lindex [set cols_$side] 0]
        if {[llength $boxes]} {
            set span_$side [list [lindex $boxes 0 0] [lindex $boxes 1 2]]
        }
    }
    set rail_n [bpk::tap_contact [lindex $span_n 0] $vss_lo [lindex $span_n 1] $vss_hi]
    set rail_p [bpk::tap_contact [lindex $span_p 0] $vdd_lo [lindex $span_p 1] $vdd_hi]
    set what "$nf finger[expr {$nf > 1 ? "s" : ""}] of [bpk::nm_to_um $wf(n)] um at l [bpk::nm_to_um $l] um"
    bpk::check_reach bpk::tgate wn $what n [list $diff_n] \
        [concat [list $rail_n] [lindex $cols_n 1]]
    set what "$nf finger[expr {$nf > 1 ? "s" : ""}] of [bpk::nm_to_um $wf(p)] um at l [bpk::nm_to_um $l] um"
    bpk::check_reach bpk::tgate wp $what p [list $diff_p] \
        [concat [list $rail_p] [lindex $cols_p 1]]

    bpk::begin $cellname
    # rows and their wiring
    bpk::mos_row -type n -w $wf(n) -l $l -x 0 -y $dn0 -flip 1 \
        -strips $strips -gates $gates_n \
        -buses [list A [list $a_lo $a_hi] B [list $b_lo $b_hi] EN [list $en_lo $en_hi]]
    bpk::mos_row -type p -w $wf(p) -l $l -x 0 -y $dp0 -flip 0 \
        -strips $strips -gates $gates_p \
        -buses [list A [list $a_lo $a_hi] B [list $b_lo $b_hi] ENB [list $enb_lo $enb_hi]]

    # body rails and columns
    bpk::tap_strip ptap [lindex $span_n 0] $vss_lo [lindex $span_n 1] $vss_hi
    bpk::tap_strip ntap [lindex $span_p 0] $vdd_lo [lindex $span_p 1] $vdd_hi
    foreach col_args [list $col_args_n $col_args_p] {
        if {[llength $col_args]} { bpk::side_taps {*}$col_args }
    }
    set nw_x0 [expr {min(-$nw_encl, [lindex $span_p 0] - [bpk::rules::get nwell_ntap_encl])}]
    set nw_x1 [expr {max($width + $nw_encl, [lindex $span_p 1] + [bpk::rules::get nwell_ntap_encl])}]
    bpk::paint nwell $nw_x0 [expr {$dp0 - $nw_encl}] $nw_x1 [expr {$vdd_hi + $nw_encl}]

    # tracks run the whole width, so the ports can be reached from either side
    foreach {lo hi} [list $en_lo $en_hi $a_lo $a_hi $b_lo $b_hi $enb_lo $enb_hi] {
        bpk::paint m2 0 $lo $width $hi
    }

    # ports
    set ports {A B EN ENB VDD VSS}
    bpk::pin A   m2 0 $a_lo $width $a_hi
    bpk::pin B   m2 0 $b_lo $width $b_hi
    bpk::pin EN  m2 0 $en_lo $width $en_hi
    bpk::pin ENB m2 0 $enb_lo $width $enb_hi
    bpk::pin VDD m1 [lindex $span_p 0] $vdd_lo [lindex $span_p 1] $vdd_hi
    bpk::pin VSS m1 [lindex $span_n 0] $vss_lo [lindex $span_n 1] $vss_hi
    bpk::finish

    set gen "lib/tgate.tcl (bpk::tgate)"
    set about "transmission gate, wn=[bpk::nm_to_um [dict get $o wn]] wp=[bpk::nm_to_um [dict get $o wp]] l=[bpk::nm_to_um $l] um, nf=$nf"
    set lines [list \
        [bpk::mos_line MN A EN B VSS n $wf(n) $l $nf] \
        [bpk::mos_line MP A ENB B VDD p $wf(p) $l $nf]]
    set spice [bpk::write_spice $cellname $ports $lines $gen $about]
    set sym [bpk::write_sym $cellname $ports $gen $about]
    return [dict create cell $cellname ports $ports spice $spice sym $sym \
        width_um [bpk::nm_to_um $width] height_um [bpk::nm_to_um [expr {$vdd_hi + $nw_encl}]]]
}

# The cell name for a size: tgate_n1p0_p2p0_l0p15 (and _nf2 with fingers)
proc bpk::tgate_name {wn wp l {nf 1}} {
    set name "tgate_n[string map {. p} $wn]_p[string map {. p} $wp]_l[string map {. p} $l]"
    if {$nf > 1} { append name _nf$nf }
    return $name
}
