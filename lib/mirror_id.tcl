# Interdigitated current mirror: a reference and k outputs in one row, symmetric about its centre

proc bpk::mirror_id {cellname args} {
    set o [bpk::options bpk::mirror_id {
        {type    enum n    {n p}}
        {w       len  1.0  fet_width_min}
        {l       len  1.0  poly_width}
        {ratio   list {1 1}}
        {unit    int  2    2 16}
        {dummies int  1    1 4}
    } $args]
    set type [dict get $o type]
    set w [dict get $o w]
    set l [dict get $o l]
    set unit [dict get $o unit]
    set dummies [dict get $o dummies]
    set ratio [bpk::mirror_id_check_ratio [dict get $o ratio]]
    if {$unit % 2} {
        error "bpk::mirror_id: -unit: $unit is odd (fingers come in pairs around a drain strip)"
    }
    set k [expr {[llength $ratio] - 1}]
    set drains {}
    for {set i 0} {$i <= $k} {incr i} { lappend drains D$i }

    # floorplan rules
    set rules [bpk::mos_floorplan_rules $type]
    dict with rules {}

    # row nets
    # Device i has ratio_i * unit fingers, in units of two. Half of each device's units go
    # left of the centre and their mirror image right of it.
    set order [bpk::mirror_id_order [lmap r $ratio {expr {$r * $unit / 2}}]]
    set units [lmap d $order {list D$d G}]
    set row [bpk::unit_row $units S $dummies]
    set n [llength [dict get $row gates]]
    lassign [bpk::row_pitch $l] strip pitch
    set width [expr {($n + 1) * $strip + $n * $l}]

    # place, bottom to top: B rail, tracks Dk ... D0 and S, row, G track
    set y 0
    set rail [list $y [incr y $rail_h]]
    incr y [expr {$m1s + $m1v}]
    set tracks [dict create]
    foreach net [concat [lreverse $drains] S] {
        dict set tracks $net [list $y [incr y $via]]
        incr y $m2s
    }
    incr y [expr {$pge - $m2s}]
    set d0 $y
    set d1 [incr y $w]
    set g_tr [list [incr y [expr {$pcd + $cw}]] [incr y $via]]
    set H $y

    # latch-up taps
    # The drain tracks sit between the row and the B rail. When the rail can't reach the
    # whole row, a second rail goes above the G track, joined to the first by a tap column
    # at each row end.
    set tap [expr {$type eq "n" ? "ptap" : "ntap"}]
    set reach [bpk::rules::get [expr {$type eq "n" ? "lu_ptap_reach" : "lu_ntap_reach"}]]
    set diff [list 0 $d0 $width $d1]
    set span [list 0 $width]
    set rail_top {}
    set col_args {}
    set contacts [list [bpk::tap_contact 0 [lindex $rail 0] $width [lindex $rail 1]]]
    if {[llength [bpk::beyond_reach [list $diff] $contacts $reach]]} {
        set rail_top [list [expr {$H + $m1v + $m1s}] [expr {$H + $m1v + $m1s + $rail_h}]]
        set H [lindex $rail_top 1]
        set cut_gap [expr {max([bpk::rules::get contact_space], [bpk::rules::get mcon_space])}]
        set col_args [list $tap 0 $width 0 $H \
            [expr {[lindex $contacts 0 3] + $cut_gap}] \
            [expr {[lindex [bpk::tap_contact 0 [lindex $rail_top 0] $width [lindex $rail_top 1]] 1] - $cut_gap}]]
        lassign [bpk::side_taps {*}$col_args 0] boxes columns
        set span [list [lindex $boxes 0 0] [lindex $boxes 1 2]]
        set contacts [concat \
            [list [bpk::tap_contact [lindex $span 0] [lindex $rail 0] [lindex $span 1] [lindex $rail 1]]] \
            [list [bpk::tap_contact [lindex $span 0] [lindex $rail_top 0] [lindex $span 1] [lindex $rail_top 1]]] \
            $columns]
    }
    bpk::check_reach bpk::mirror_id w "fingers of [bpk::nm_to_um $w] um and [expr {$k + 2}] tracks under the row" \
        $type [list $diff] $contacts

    bpk::begin $cellname
    # row
    set buses [dict merge $tracks [dict create G $g_tr]]
    set r [bpk::mos_row -type $type -w $w -l $l -x 0 -y $d0 -flip 0 \
        -strips [dict get $row strips] -gates [dict get $row gates] -buses $buses]
    set fingers [bpk::row_fingers $r [dict get $row owner]]

    # tracks run the whole width, so the ports can be reached from either side
    dict for {net track} $buses {
        bpk::paint m2 0 [lindex $track 0] $width [lindex $track 1]
    }

    # body
    bpk::tap_strip $tap [lindex $span 0] [lindex $rail 0] [lindex $span 1] [lindex $rail 1]
    if {[llength $rail_top]} {
        bpk::tap_strip $tap [lindex $span 0] [lindex $rail_top 0] [lindex $span 1] [lindex $rail_top 1]
        bpk::side_taps {*}$col_args
    }
    if {$type eq "p"} {
        set x0 [expr {min(-$nw_encl, [lindex $span 0] - [bpk::rules::get nwell_ntap_encl])}]
        set x1 [expr {max($width + $nw_encl, [lindex $span 1] + [bpk::rules::get nwell_ntap_encl])}]
        bpk::paint nwell $x0 -$nw_encl $x1 [expr {$H + $nw_encl}]
    }

    # ports (D0 is the reference's drain, tied to G by the user)
    set ports [concat $drains G S B]
    foreach net [concat $drains G S] {
        bpk::pin $net m2 0 [lindex [dict get $buses $net] 0] $width [lindex [dict get $buses $net] 1]
    }
    bpk::pin B m1 [lindex $span 0] [lindex $rail 0] [lindex $span 1] [lindex $rail 1]
    bpk::finish

    set gen "lib/mirror_id.tcl (bpk::mirror_id)"
    set about "interdigitated [expr {$type eq "n" ? "NMOS" : "PMOS"}] mirror [join $ratio :] in steps of $unit fingers, w=[bpk::nm_to_um $w] l=[bpk::nm_to_um $l] um a finger, row [join $order {}], $dummies dummy a row end"
    set lines {}
    foreach d $drains r $ratio {
        lappend lines [bpk::mos_line M$d $d G S B $type $w $l [expr {$r * $unit}]]
    }
    set spice [bpk::write_spice $cellname $ports $lines $gen $about]
    set sym [bpk::write_sym $cellname $ports $gen $about]
    set count [dict create]
    foreach f $fingers { dict incr count [lindex $f 0] }
    return [dict create cell $cellname ports $ports spice $spice sym $sym order $order \
        fingers $fingers finger_count $count \
        width_um [bpk::nm_to_um $width] height_um [bpk::nm_to_um $H]]
}

# -ratio: a list of 2 to 9 whole numbers (a reference and 1 to 8 outputs), each 1 to 16.
proc bpk::mirror_id_check_ratio {ratio} {
    set o "bpk::mirror_id: -ratio"
    if {[catch {llength $ratio} len]} { error "$o: '$ratio' is not a list of whole numbers" }
    if {$len < 2 || $len > 9} {
        error "$o: '$ratio' has $len entries; a reference and 1 to 8 outputs (2 to 9 entries)"
    }
    foreach r $ratio {
        if {![string is integer -strict $r]} { error "$o: '$r' is not a whole number" }
        if {$r < 1} { error "$o: $r is below the minimum 1" }
        if {$r > 16} { error "$o: $r is above the maximum 16" }
    }
    return [lmap r $ratio {expr {$r}}]
}

# The units of each device (COUNTS, a list, the reference first) in row order, as device
# indices: half of each device's units on the left, spread in proportion (each next unit
# goes to the device furthest behind its share), the same mirrored on the right, odd units
# left over in the middle with the reference at the centre.
proc bpk::mirror_id_order {counts} {
    set half [lmap c $counts {expr {$c / 2}}]
    set placed [lmap c $counts {expr {0}}]
    set left {}
    set total [tcl::mathop::+ {*}$half]
    for {set p 0} {$p < $total} {incr p} {
        set best -1
        set bestv 0
        for {set i 0} {$i < [llength $counts]} {incr i} {
            set h [lindex $half $i]
            set q [lindex $placed $i]
            if {$q >= $h} continue
            set v [expr {($q + 0.5) / $h}]
            if {$best < 0 || $v < $bestv} { set best $i; set bestv $v }
        }
        lappend left $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set middle {}
    set idx 0
    for {set i 0} {$i < [llength $counts]} {incr i} {
        if {[lindex $counts $i] % 2 == 0} continue
        if {$idx == 0} {
            set middle [list $i]
        } elseif {$idx % 2} {
            lappend middle $i
        } else {
            set middle [linsert $middle 0 $i]
        }
        incr idx
    }
    return [concat $left $middle [lreverse $left]]
}

# The cell name for a size: mirror_id_n_w1p0_l2p0_r1x1x1_u4
proc bpk::mirror_id_name {type w l ratio unit} {
    return "mirror_id_${type}_w[string map {. p} $w]_l[string map {. p} $l]_r[join $ratio x]_u$unit"
}
