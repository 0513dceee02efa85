# Common-centroid differential pair: devices A and B over two rows, alike under a half turn

proc bpk::diffpair_cc {cellname args} {
    set o [bpk::options bpk::diffpair_cc {
        {type    enum n    {n p}}
        {w       len  1.0  fet_width_min}
        {l       len  0.5  poly_width}
        {nf      int  8    8 64}
        {dummies int  1    1 4}
        {pattern list {}}
    } $args]
    set type [dict get $o type]
    set w [dict get $o w]
    set l [dict get $o l]
    set nf [dict get $o nf]
    set dummies [dict get $o dummies]
    if {$nf % 8 != 0} {
        error "bpk::diffpair_cc: -nf: $nf is not a multiple of 8 (two units of two fingers of each device in each of two rows)"
    }
    set units [expr {$nf / 2}]   ;# units of two fingers in a row, both devices together
    set pattern [dict get $o pattern]
    if {[llength $pattern] == 0} {
        set row1 [string repeat ABBA [expr {$units / 4}]]
        set pattern [list $row1 [string map {A B B A} $row1]]
    }
    bpk::diffpair_cc_check_pattern $pattern $units

    # floorplan rules
    set rules [bpk::mos_floorplan_rules $type]
    dict with rules {}

    # row nets
    # Every unit boundary is a source strip. Row 1 reads the same both ways and row 2 is row 1
    # with A and B exchanged, so a half turn about the cell's centre maps the layout onto
    # itself with A and B exchanged: rows, tracks, strap columns and every stub. Both devices
    # see the same wiring, and their centroids coincide.
    set rows {}
    foreach r $pattern {
        set u {}
        foreach c [split $r ""] { lappend u [list D$c G$c] }
        lappend rows [bpk::unit_row $u S $dummies]
    }
    set n [llength [dict get [lindex $rows 0] gates]]
    lassign [bpk::row_pitch $l] strip pitch
    set width [expr {($n + 1) * $strip + $n * $l}]

    # place the strap columns, outside in from the left: B, GA, DA
    # The right side holds their half-turn images B, GB, DB. The innermost column keeps
    # metal1 space from the first strip's stub.
    set stub_in [expr {($strip - $via) / 2}]
    set col_da1 [expr {$stub_in - $m1s}]
    set col_ga1 [expr {$col_da1 - $via - $m1s}]
    set col_b1  [expr {$col_ga1 - $via - $m1s}]
    set x0 [expr {$via - $col_b1}]          ;# the B column's left edge at x = 0
    set col_da [list [expr {$x0 + $col_da1 - $via}] [expr {$x0 + $col_da1}]]
    set col_ga [list [expr {$x0 + $col_ga1 - $via}] [expr {$x0 + $col_ga1}]]
    set col_b  [list 0 $via]
    set W [expr {2 * $x0 + $width}]          ;# the half turn: x -> W - x

    # place, bottom to top: B rail, GB, GA, row 1, DA DB S DA DB, row 2, GB, GA, B rail
    # Row 1 reaches the lower DA and DB and S, row 2 reaches S and the upper DA and DB, so a
    # stub never crosses another net's track.
    set y 0
    set rail_lo [list $y [incr y $rail_h]]
    set gb_lo   [list [incr y [expr {$m1s + $m1v}]] [incr y $via]]
    set ga_lo   [list [incr y $m2s] [incr y $via]]
    set dn0     [incr y [expr {$pcd + $cw}]]
    set dn1     [incr y $w]
    set mid {}
    incr y $pge
    foreach net {DA DB S DA DB} {
        lappend mid $net [list $y [incr y $via]]
        incr y $m2s
    }
    incr y [expr {$pge - $m2s}]
    set dp0 $y
    set H [expr {$dp0 + $dn1}]              ;# the half turn: y -> H - y (row 1 onto row 2)
    set turn_y [list apply {{H span} {
        lassign $span lo hi; list [expr {$H - $hi}] [expr {$H - $lo}]
    }} $H]
    set gb_hi   [{*}$turn_y $ga_lo]
    set ga_hi   [{*}$turn_y $gb_lo]
    set rail_hi [{*}$turn_y $rail_lo]
    lassign $mid - da1 - db1 - s_tr - da2 - db2
    if {[{*}$turn_y $da1] ne $db2 || [{*}$turn_y $db1] ne $da2} {
        error "bpk::diffpair_cc: internal: the tracks between the rows are not symmetric"
    }
    # rows 1 and 2 keep the kit's spacing of diffusion to diffusion (their poly ends face)
    if {$dp0 - $dn1 < [bpk::rules::get diff_space] + 2 * $pge} {
        error "bpk::diffpair_cc: internal: rows too close"
    }

    # latch-up taps
    # The rails reach rows of short fingers. Longer fingers get a third tap between the rows,
    # li only because the drain stubs cross it on metal1, and tied to the B columns.
    set tap [expr {$type eq "n" ? "ptap" : "ntap"}]
    set reach [bpk::rules::get [expr {$type eq "n" ? "lu_ptap_reach" : "lu_ntap_reach"}]]
    set diffs [list [list $x0 $dn0 [expr {$x0 + $width}] $dn1] \
        [list $x0 $dp0 [expr {$x0 + $width}] [expr {$dp0 + $w}]]]
    set contacts [lmap r [list $rail_lo $rail_hi] {
        bpk::tap_contact 0 [lindex $r 0] $W [lindex $r 1]
    }]
    set tap_mid {}
    if {[llength [bpk::beyond_reach $diffs $contacts $reach]]} {
        set tap_mid [list [expr {$H / 2 - $rail_h / 2}] [expr {$H / 2 + $rail_h / 2}]]
        lappend contacts [bpk::tap_contact 0 [lindex $tap_mid 0] $W [lindex $tap_mid 1]]
    }
    bpk::check_reach bpk::diffpair_cc w "fingers of [bpk::nm_to_um $w] um" $type $diffs $contacts

    bpk::begin $cellname
    # rows
    set r1 [bpk::mos_row -type $type -w $w -l $l -x $x0 -y $dn0 -flip 1 \
        -strips [dict get [lindex $rows 0] strips] -gates [dict get [lindex $rows 0] gates] \
        -buses [list DA $da1 DB $db1 S $s_tr GA $ga_lo GB $gb_lo]]
    set r2 [bpk::mos_row -type $type -w $w -l $l -x $x0 -y $dp0 -flip 0 \
        -strips [dict get [lindex $rows 1] strips] -gates [dict get [lindex $rows 1] gates] \
        -buses [list DA $da2 DB $db2 S $s_tr GA $ga_hi GB $gb_hi]]
    set fingers [concat \
        [bpk::row_fingers $r1 [dict get [lindex $rows 0] owner]] \
        [bpk::row_fingers $r2 [dict get [lindex $rows 1] owner]]]
    if {[catch {bpk::common_centroid $fingers DA DB} off]} {
        error "bpk::diffpair_cc: -pattern: {$pattern}: $off"
    }

    # tracks, each out to the strap columns of both sides
    set mid_x0 [expr {[lindex $col_da 0] - $m2v}]
    foreach span [list $da1 $db1 $s_tr $da2 $db2] {
        bpk::paint m2 $mid_x0 [lindex $span 0] [expr {$W - $mid_x0}] [lindex $span 1]
    }
    set gate_x0 [expr {[lindex $col_ga 0] - $m2v}]
    foreach span [list $ga_lo $gb_lo $ga_hi $gb_hi] {
        bpk::paint m2 $gate_x0 [lindex $span 0] [expr {$W - $gate_x0}] [lindex $span 1]
    }
    # strap columns
    bpk::strap_column {*}$col_da [list $da1 $da2]
    bpk::strap_column {*}$col_ga [list $ga_lo $ga_hi]
    set turn_x [list apply {{W span} {
        lassign $span lo hi; list [expr {$W - $hi}] [expr {$W - $lo}]
    }} $W]
    set colr_da [{*}$turn_x $col_da]
    set colr_ga [{*}$turn_x $col_ga]
    bpk::strap_column {*}$colr_da [list $db2 $db1]
    bpk::strap_column {*}$colr_ga [list $gb_hi $gb_lo]
    # body: rails joined by a metal1 column at each side
    bpk::tap_strip $tap 0 [lindex $rail_lo 0] $W [lindex $rail_lo 1]
    bpk::tap_strip $tap 0 [lindex $rail_hi 0] $W [lindex $rail_hi 1]
    foreach col [list $col_b [{*}$turn_x $col_b]] {
        bpk::paint m1 [lindex $col 0] 0 [lindex $col 1] $H
    }
    if {[llength $tap_mid]} {
        bpk::tap_strip $tap 0 [lindex $tap_mid 0] $W [lindex $tap_mid 1] 0
        lassign [bpk::tap_contact 0 [lindex $tap_mid 0] $W [lindex $tap_mid 1]] - c0 - c1
        foreach col [list $col_b [{*}$turn_x $col_b]] {
            set mx [expr {([lindex $col 0] + [lindex $col 1] - $cw) / 2}]
            bpk::paint mcon $mx $c0 [expr {$mx + $cw}] $c1
        }
    }
    if {$type eq "p"} {
        bpk::paint nwell -$nw_encl -$nw_encl [expr {$W + $nw_encl}] [expr {$H + $nw_encl}]
    }
    # ports
    set ports {DA DB GA GB S B}
    bpk::pin DA m2 $mid_x0 [lindex $da1 0] [expr {$W - $mid_x0}] [lindex $da1 1]
    bpk::pin DB m2 $mid_x0 [lindex $db2 0] [expr {$W - $mid_x0}] [lindex $db2 1]
    bpk::pin GA m2 $gate_x0 [lindex $ga_lo 0] [expr {$W - $gate_x0}] [lindex $ga_lo 1]
    bpk::pin GB m2 $gate_x0 [lindex $gb_hi 0] [expr {$W - $gate_x0}] [lindex $gb_hi 1]
    bpk::pin S  m2 $mid_x0 [lindex $s_tr 0] [expr {$W - $mid_x0}] [lindex $s_tr 1]
    bpk::pin B  m1 0 [lindex $rail_lo 0] $W [lindex $rail_lo 1]
    bpk::finish

    set gen "lib/diffpair_cc.tcl (bpk::diffpair_cc)"
    set about "common-centroid [expr {$type eq "n" ? "NMOS" : "PMOS"}] pair, rows [join $pattern /], w=[bpk::nm_to_um $w] l=[bpk::nm_to_um $l] um a finger, nf=$nf a device, $dummies dummy a row end"
    set lines [list \
        [bpk::mos_line MA DA GA S B $type $w $l $nf] \
        [bpk::mos_line MB DB GB S B $type $w $l $nf]]
    set spice [bpk::write_spice $cellname $ports $lines $gen $about]
    set sym [bpk::write_sym $cellname $ports $gen $about]
    return [dict create cell $cellname ports $ports spice $spice sym $sym pattern $pattern \
        fingers $fingers centroid_offset_nm $off \
        width_um [bpk::nm_to_um $W] height_um [bpk::nm_to_um $H]]
}

# A pattern is two rows of unit letters A and B: each row holds UNITS units, half of them
# each device's; row 1 reads the same both ways and row 2 is row 1 with A and B exchanged
# (so the half turn that exchanges A and B maps the layout onto itself). Whether the
# placement is common-centroid is checked on the placed fingers, after this.
proc bpk::diffpair_cc_check_pattern {pattern units} {
    set o "bpk::diffpair_cc: -pattern"
    if {[llength $pattern] != 2} {
        error "$o: '$pattern' is not two rows (row 1 and row 2, each a string of A and B)"
    }
    foreach r $pattern {
        if {![regexp {^[AB]+$} $r]} { error "$o: row '$r' holds letters other than A and B" }
        if {[string length $r] != $units} {
            error "$o: row '$r' has [string length $r] units; -nf asks for $units (nf / 2)"
        }
    }
    lassign $pattern r1 r2
    foreach r $pattern {
        set na [regexp -all A $r]
        set nb [regexp -all B $r]
        # a row with unequal counts puts the two devices' centroids at different heights
        if {$na != $nb} {
            error "$o: {$pattern} is not common-centroid: row '$r' holds $na A and $nb B units"
        }
    }
    # the centroids, then the symmetry that gives both devices the same wiring
    set fingers {}
    foreach r $pattern y {0 1} {
        set x 0
        foreach c [split $r ""] { lappend fingers [list $c $x $y]; incr x }
    }
    if {[bpk::centroid_offset $fingers A B] > 0} {
        error "$o: {$pattern} is not common-centroid"
    }
    if {$r1 ne [string reverse $r1] || $r2 ne [string map {A B B A} $r1]} {
        error "$o: {$pattern}: row 1 must read the same both ways and row 2 be row 1 with A and B exchanged, so both devices see the same wiring"
    }
}

# The cell name for a size: diffpair_cc_n_w1p0_l0p5_nf8
proc bpk::diffpair_cc_name {type w l nf} {
    return "diffpair_cc_${type}_w[string map {. p} $w]_l[string map {. p} $l]_nf$nf"
}
