# Guard rings: a closed p-tap or n-tap ring, li and metal1 strapped, and its fixture

# bpk::guardring CELL ?-type ptap|ntap? ?-dnw 0|1? ?-w? ?-h? ?-width?
# The ring's lower left corner is at (0, 0) and the inner box (-w x -h, the clear area
# inside the ring, inside the n-well for ntap) starts at (ring_um, ring_um). With -dnw 1
# the ring sits over deep n-well and the inside is an isolated p-well.
proc bpk::guardring {cellname args} {
    set o [bpk::guardring::options bpk::guardring $args]
    bpk::begin $cellname
    set g [bpk::guardring::draw $o]
    bpk::finish

    set net [dict get $g net]
    set gen "lib/guardring.tcl (bpk::guardring)"
    set about [bpk::guardring::about $o]
    set spice [bpk::write_spice $cellname [list $net] {} $gen $about]
    set sym [bpk::write_sym $cellname [list $net] $gen $about]
    return [dict merge [bpk::guardring::result $g] \
        [dict create cell $cellname ports [list $net] spice $spice sym $sym]]
}

namespace eval bpk::guardring {}

proc bpk::guardring::spec {} {
    return {
        {type  enum ptap {ptap ntap}}
        {w     len  5.0  1}
        {h     len  5.0  1}
        {width len  0.34 0}
        {dnw   bool 0}
    }
}

# Options of a ring, checked against the kit's rules
proc bpk::guardring::options {gen arglist {extra {}}} {
    set o [bpk::options $gen [concat [bpk::guardring::spec] $extra] $arglist]
    set type [dict get $o type]
    set tw [dict get $o width]
    # a contact fits across the tap with its enclosure
    set tw_min [expr {[bpk::rules::get contact_width] + 2 * [bpk::rules::get diffc_encl_one]}]
    bpk::check_range "$gen: -width" $tw $tw_min "" um
    if {[dict get $o dnw] && $type ne "ntap"} {
        error "$gen: -dnw: a deep n-well ring needs -type ntap"
    }
    # the inner box is a hole in the ring and keeps the ring's own spacing across
    set hole_min [expr {$type eq "ntap" ? "nwell_space" : "diff_space"}]
    foreach d {w h} {
        bpk::check_range "$gen: -$d" [dict get $o $d] $hole_min "" um
    }
    # The p+ implant round a p-tap ring leaves a gap inside it, which Magic's GDS output
    # closes only up to implant_close: just past that it stays, below psdm.1.
    if {$type eq "ptap"} {
        set gaps {}
        foreach d {w h} { lappend gaps [expr {[dict get $o $d] - 2 * [bpk::rules::get psdm_tap_encl]}] }
        foreach d {w h} g $gaps other [lreverse $gaps] {
            if {$g > [bpk::rules::get implant_close] && $g < [bpk::rules::get psdm_space] && $other > [bpk::rules::get implant_close]} {
                error "$gen: -$d: [bpk::nm_to_um [dict get $o $d]] um leaves a [bpk::nm_to_um $g] um gap in the p+ implant inside the ring, which Magic's GDS output does not close (up to [bpk::nm_to_um [bpk::rules::get implant_close]] um) and psdm.1 refuses (below [bpk::nm_to_um [bpk::rules::get psdm_space]] um)"
            }
        }
    }
    # The metal1 strap leaves a hole as large as the tap's inner edge, and the kit's
    # KLayout deck flags a small one (Magic checks it only through CIF).
    set well_in [lindex [bpk::guardring::well $o] 1]
    set hole_w [expr {[dict get $o w] + 2 * $well_in}]
    set hole_h [expr {[dict get $o h] + 2 * $well_in}]
    set area [expr {wide($hole_w) * $hole_h}]
    set min_area [bpk::rules::get m1_hole_area]
    if {$area < $min_area} {
        error [format "%s: -w -h: the metal1 hole inside the ring is %.4f um2 (%s x %s um), below the minimum %.4f um2 (%s)" \
            $gen [expr {$area / 1e6}] [bpk::nm_to_um $hole_w] [bpk::nm_to_um $hole_h] \
            [expr {$min_area / 1e6}] [bpk::rules::where m1_hole_area]]
    }
    return $o
}

# The n-well ring around an n-tap: {well_out well_in}, its overhang outside and inside the
# tap. It encloses the tap, is at least the n-well's width, and with deep n-well it takes the
# n-well's overlap on both sides of the deep n-well's edge (nwell.5a). Zero for a p-tap.
proc bpk::guardring::well {o} {
    if {[dict get $o type] ne "ntap"} { return {0 0} }
    set tw [dict get $o width]
    set nw_width [expr {max($tw + 2 * [bpk::rules::get nwell_ntap_encl], [bpk::rules::get nwell_width])}]
    if {[dict get $o dnw]} {
        set need [expr {[bpk::rules::get nwell_dnwell_encl_out] + [bpk::rules::get nwell_dnwell_encl_in]}]
        set nw_width [expr {max($nw_width, $need)}]
    }
    # the tap sits in the middle of the well ring
    set well_in [bpk::snap_up [expr {($nw_width - $tw) / 2}]]
    return [list [expr {$nw_width - $tw - $well_in}] $well_in]
}

# Draw the ring in the open cell, its lower left corner at (0, 0), and label its net on
# metal1 along the bottom side. Returns the geometry (nm): net ring t0 tw ti W H, where t0
# is the tap's outer edge, ti its inner edge and ring the inner box's offset.
proc bpk::guardring::draw {o} {
    set type [dict get $o type]
    set tw [dict get $o width]
    set w [dict get $o w]
    set h [dict get $o h]
    set cw [bpk::rules::get contact_width]
    lassign [bpk::guardring::well $o] well_out well_in
    set ring [expr {$well_out + $tw + $well_in}]

    # place: outer edge at 0, inner box from ring to ring + w, h
    set W [expr {2 * $ring + $w}]
    set H [expr {2 * $ring + $h}]
    set t0 $well_out
    set tx1 [expr {$W - $well_out}]
    set ty1 [expr {$H - $well_out}]

    # tap, four sides
    set diff [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cont [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set sides [list \
        [list $t0 $t0 $tx1 [expr {$t0 + $tw}]] \
        [list $t0 [expr {$ty1 - $tw}] $tx1 $ty1] \
        [list $t0 $t0 [expr {$t0 + $tw}] $ty1] \
        [list [expr {$tx1 - $tw}] $t0 $tx1 $ty1]]
    foreach s $sides {
        bpk::paint $diff {*}$s
        bpk::paint li {*}$s
        bpk::paint m1 {*}$s
    }

    # Contacts run along each side and leave the corners uncut, so the side contacts keep
    # their spacing.
    set along [bpk::rules::get tapc_encl_one]
    set gap [expr {max([bpk::rules::get contact_space], [bpk::rules::get mcon_space])}]
    set c0 [bpk::snap_down [expr {$t0 + ($tw - $cw) / 2}]]
    set c1 [expr {$c0 + $cw}]
    set d1 [expr {$ty1 - ($c0 - $t0)}]
    set d0 [expr {$d1 - $cw}]
    set e1 [expr {$tx1 - ($c0 - $t0)}]
    set e0 [expr {$e1 - $cw}]
    set cuts [list \
        [list [expr {$t0 + $along}] $c0 [expr {$tx1 - $along}] $c1] \
        [list [expr {$t0 + $along}] $d0 [expr {$tx1 - $along}] $d1] \
        [list $c0 [expr {$c1 + $gap}] $c1 [expr {$d0 - $gap}]] \
        [list $e0 [expr {$c1 + $gap}] $e1 [expr {$d0 - $gap}]]]
    # a small ring leaves its sides too short for a contact: they are then cut at the
    # top and bottom only
    set cut_min [expr {max($cw, [bpk::rules::get mcon_width])}]
    foreach c $cuts {
        lassign $c x0 y0 x1 y1
        if {min($x1 - $x0, $y1 - $y0) < $cut_min} continue
        bpk::paint $cont {*}$c
        bpk::paint mcon {*}$c
    }

    # wells
    if {$type eq "ntap"} {
        set wring [list [list 0 0 $W $ring] [list 0 [expr {$H - $ring}] $W $H] \
            [list 0 0 $ring $H] [list [expr {$W - $ring}] 0 $W $H]]
        foreach s $wring { bpk::paint nwell {*}$s }
        if {[dict get $o dnw]} {
            set dout [bpk::rules::get nwell_dnwell_encl_out]
            bpk::paint dnwell $dout $dout [expr {$W - $dout}] [expr {$H - $dout}]
        }
    }

    set net [expr {$type eq "ptap" ? "VSS" : "VDD"}]
    bpk::pin $net m1 $t0 $t0 $tx1 [expr {$t0 + $tw}]
    return [dict create net $net ring $ring t0 $t0 tw $tw ti [expr {$t0 + $tw}] W $W H $H]
}

proc bpk::guardring::about {o} {
    set type [dict get $o type]
    set kind [expr {$type eq "ptap" ? "p-tap ring" : ([dict get $o dnw] ? "n-tap ring over deep n-well" : "n-tap ring in n-well")}]
    return "$kind around a [bpk::nm_to_um [dict get $o w]] x [bpk::nm_to_um [dict get $o h]] um box, tap [bpk::nm_to_um [dict get $o width]] um wide"
}

proc bpk::guardring::result {g} {
    return [dict create ring_um [bpk::nm_to_um [dict get $g ring]] tap_um [bpk::nm_to_um [dict get $g t0]] \
        width_um [bpk::nm_to_um [dict get $g W]] height_um [bpk::nm_to_um [dict get $g H]]]
}

# bpk::guardring_fixture CELL ?ring options? ?-device mos|tgate? ?-fw? ?-fl?
# The ring as a designer uses it, drawn as bpk::guardring draws it and in the same frame.
# With -device mos (for small rings): a p-tap ring round an NMOS whose source and body are
# the ring (VSS); an n-tap ring with its n-well filled round a PMOS whose source and body
# are the ring (VDD); over deep n-well, an NMOS follower (drain on the ring) in the isolated
# p-well with its own p-tap (VSS). Drain (D) and gate (G) leave the ring on metal2, D below
# and G above. Ports: VSS D G (p-tap), VDD D G (n-tap), VDD G VSS (deep n-well).
# With -device tgate: the library's transmission gate (-fw the NMOS width, the PMOS twice
# that, -fl the length) inside the ring; see bpk::guardring::fixture_tgate.
proc bpk::guardring_fixture {cellname args} {
    set gen bpk::guardring_fixture
    set o [bpk::guardring::options $gen $args {
        {device enum mos {mos tgate}}
        {fw len 0.42 fet_width_min}
        {fl len 0.15 poly_width}
    }]
    if {[dict get $o device] eq "tgate"} { return [bpk::guardring::fixture_tgate $cellname $o] }
    set type [dict get $o type]
    set dnw [dict get $o dnw]
    set fw [dict get $o fw]
    set fl [dict get $o fl]
    set mos [expr {$type eq "ntap" && !$dnw ? "p" : "n"}]
    set rules [bpk::mos_floorplan_rules $mos]
    dict with rules {}
    set ds [bpk::rules::get diff_space]
    set pge [bpk::rules::get poly_gate_ext]
    lassign [bpk::row_pitch $fl] strip pitch
    set row_w [expr {2 * $strip + $fl}]
    set half [expr {$via / 2}]

    bpk::begin $cellname
    set g [bpk::guardring::draw $o]
    dict with g {}

    # the device's diffusion: clear of the tap (and of the well ring over deep n-well),
    # inside the inner box
    set clear [expr {max($ds, $pge + [bpk::rules::get poly_tap_space])}]
    set x_d [expr {max($ring, $ti + $clear)}]
    set y_d $x_d
    if {$dnw} {
        set x_d [expr {$ring + [bpk::rules::get ndiff_nwell_space]}]
        # the isolated p-well's tap below the device
        set b0 [expr {$ring + [bpk::rules::get ptap_nwell_space]}]
        set b1 [expr {$b0 + $rail_h}]
        set y_d [expr {max($b1 + $ds, $ring + [bpk::rules::get ndiff_nwell_space])}]
    }
    set x_max [expr {$dnw ? $ring + [dict get $o w] - [bpk::rules::get ndiff_nwell_space] : $W - $ti - $clear}]
    if {$x_d + $row_w > $x_max} {
        set rule [expr {$dnw ? "ndiff_nwell_space" : "diff_space"}]
        error "$gen: -w: [bpk::nm_to_um [dict get $o w]] um leaves no room for the device inside the ring, [bpk::nm_to_um [expr {$x_d + $row_w - $x_max}]] um short (the device keeps [bpk::rules::where $rule] from the ring on both sides)"
    }
    if {$type eq "ntap" && !$dnw} {
        # one n-well: the ring's and the PMOS's
        bpk::paint nwell 0 0 $W $H
    }
    set row [bpk::mos_row -type $mos -w $fw -l $fl -x $x_d -y $y_d -flip 0 \
        -strips {S D} -gates {G} -buses {}]
    set s_mid [dict get $row stub_x S]
    set d_mid [dict get $row stub_x D]
    set g_mid [dict get $row gate_x G]
    set pc_lo [expr {$y_d + [dict get $row pc_lo]}]
    set pc_hi [expr {$y_d + [dict get $row pc_hi]}]

    # gate: a via1 just above its contact, metal2 up and out of the ring
    set gv0 $pc_hi
    set gv1 [expr {$gv0 + $via}]
    if {$gv1 + $m1v + $m1s > $H - $ti} {
        error "$gen: -h: [bpk::nm_to_um [dict get $o h]] um leaves no room for the device and its gate contact inside the ring, [bpk::nm_to_um [expr {$gv1 + $m1v + $m1s - $H + $ti}]] um short (the gate's metal1 keeps [bpk::rules::where m1_space] from the ring)"
    }
    bpk::paint m1 [expr {$g_mid - $half}] [expr {$pc_lo - [bpk::rules::get m1_mcon_encl]}] \
        [expr {$g_mid + $half}] [expr {$gv1 + $m1v}]
    bpk::via1 [expr {$g_mid - $half}] $gv0 [expr {$g_mid + $half}] $gv1
    set out [expr {$via + 2 * $m2v}]
    set g_top [expr {$H + $out}]
    bpk::paint m2 [expr {$g_mid - $half}] [expr {$gv0 - $m2v}] [expr {$g_mid + $half}] $g_top

    # drain: a via1 on its strip, metal2 down and out; over deep n-well, metal1 across to
    # the ring, so that a device terminal sits on the ring's net
    set dv0 [bpk::snap_down [expr {$y_d + ($fw - $via) / 2}]]
    set dv1 [expr {$dv0 + $via}]
    set d_bot [expr {-$out}]
    if {$dnw} {
        bpk::paint m1 $d_mid $dv0 [expr {$W - $ti}] $dv1
    } else {
        bpk::paint m1 [expr {$d_mid - $half}] [expr {$dv0 - $m1v}] [expr {$d_mid + $half}] [expr {$dv1 + $m1v}]
        bpk::via1 [expr {$d_mid - $half}] $dv0 [expr {$d_mid + $half}] $dv1
        bpk::paint m2 [expr {$d_mid - $half}] $d_bot [expr {$d_mid + $half}] [expr {$dv1 + $m2v}]
    }

    # source: metal1 down onto the ring, or onto the isolated p-well's tap
    if {$dnw} {
        bpk::tap_strip ptap $x_d $b0 [expr {$x_d + $row_w}] $b1
        bpk::paint m1 [expr {$s_mid - $half}] $b0 [expr {$s_mid + $half}] [expr {$y_d + $fw / 2}]
    } else {
        bpk::paint m1 [expr {$s_mid - $half}] $t0 [expr {$s_mid + $half}] [expr {$y_d + $fw / 2}]
    }

    # ports
    set ports [list $net]
    if {!$dnw} {
        bpk::pin D m2 [expr {$d_mid - $half}] $d_bot [expr {$d_mid + $half}] [expr {$d_bot + $out}]
        lappend ports D
    }
    bpk::pin G m2 [expr {$g_mid - $half}] [expr {$g_top - $out}] [expr {$g_mid + $half}] $g_top
    lappend ports G
    if {$dnw} {
        bpk::pin VSS m1 $x_d $b0 [expr {$x_d + $row_w}] $b1
        lappend ports VSS
    }
    bpk::finish

    set body [expr {$mos eq "p" ? "VDD" : "VSS"}]
    set drain [expr {$dnw ? "VDD" : "D"}]
    set lines [list [bpk::mos_line M $drain G $body $body $mos $fw $fl 1]]
    set file "lib/guardring.tcl (bpk::guardring_fixture)"
    set about "[bpk::guardring::about $o], round a [expr {$mos eq "p" ? "PMOS" : "NMOS"}] [bpk::nm_to_um $fw]/[bpk::nm_to_um $fl] um"
    set spice [bpk::write_spice $cellname $ports $lines $file $about]
    set sym [bpk::write_sym $cellname $ports $file $about]
    return [dict merge [bpk::guardring::result $g] \
        [dict create cell $cellname ports $ports spice $spice sym $sym]]
}

# The tgate fixture. In a p-tap ring the gate's VSS rail is strapped to the ring; in an
# n-tap ring (and over deep n-well) the gate sits against the ring's top side, its n-well
# merged with the ring's, and its VDD rail is strapped to the ring. A, B, EN, ENB and the
# other supply leave the ring westward on metal2. The gate is read from its built cell, so
# the fixture follows the tgate generator's floorplan.
# Ports: the ring's net, A B EN ENB, then the other supply.
proc bpk::guardring::fixture_tgate {cellname o} {
    set gen bpk::guardring_fixture
    set type [dict get $o type]
    set fw [dict get $o fw]
    set fl [dict get $o fl]
    set tgname [bpk::tgate_name [bpk::size_tag $fw] [bpk::size_tag [expr {2 * $fw}]] [bpk::size_tag $fl]]
    bpk::tgate $tgname -wn [bpk::nm_to_um $fw] -wp [bpk::nm_to_um [expr {2 * $fw}]] -l [bpk::nm_to_um $fl]
    set dev [bpk::guardring::read_cell $tgname]
    lassign [dict get $dev bbox] bx0 by0 bx1 by1
    set ds [bpk::rules::get diff_space]
    set nws [bpk::rules::get nwell_space]
    set ndnw [bpk::rules::get ndiff_nwell_space]
    set via [bpk::rules::get via1_width]
    set m1v [bpk::rules::get m1_via1_encl_one]
    set m2v [bpk::rules::get m2_via1_encl_one]

    # the ring's geometry, without drawing it yet
    lassign [bpk::guardring::well $o] well_out well_in
    set tw [dict get $o width]
    set ring [expr {$well_out + $tw + $well_in}]
    set ti [expr {$well_out + $tw}]
    set w [dict get $o w]
    set h [dict get $o h]
    set W [expr {2 * $ring + $w}]
    set H [expr {2 * $ring + $h}]

    # place the gate's bounding box (its n-well included): clear of a p-tap ring on every
    # side; in an n-well ring against the top side, so the two wells merge, and the n-well
    # spacing clear of the sides
    if {$type eq "ptap"} {
        set clear [expr {max($ds, [bpk::rules::get ptap_nwell_space])}]
        set px [expr {$ti + $clear}]
        set py [expr {$ti + $clear}]
        set room_x [expr {$W - $ti - $clear - $px}]
        set room_y [expr {$H - $ti - $clear - $py}]
        set why_x [bpk::rules::where diff_space]
        set why_y $why_x
    } else {
        set px [expr {$ring + $nws}]
        set py [expr {$ring + $h - ($by1 - $by0)}]
        set room_x [expr {$ring + $w - $nws - $px}]
        set room_y [expr {$py - $ring - $ndnw + ($by1 - $by0)}]
        set why_x [bpk::rules::where nwell_space]
        set why_y [bpk::rules::where ndiff_nwell_space]
    }
    if {$bx1 - $bx0 > $room_x} {
        error "$gen: -w: [bpk::nm_to_um $w] um leaves no room for $tgname inside the ring, [bpk::nm_to_um [expr {$bx1 - $bx0 - $room_x}]] um short (it keeps $why_x from the ring)"
    }
    if {$by1 - $by0 > $room_y} {
        error "$gen: -h: [bpk::nm_to_um $h] um leaves no room for $tgname inside the ring, [bpk::nm_to_um [expr {$by1 - $by0 - $room_y}]] um short (it keeps $why_y from the ring)"
    }
    # the gate's own origin
    set dx [expr {$px - $bx0}]
    set dy [expr {$py - $by0}]

    # the gate, placed and flattened into the fixture
    set tmp ${cellname}__place
    foreach c [list $tmp $cellname] {
        if {[lsearch -exact [cellname list allcells] $c] >= 0} { cellname delete $c -noprompt }
    }
    load $tmp -silent
    drc off
    bpk::box_nm $px $py $px $py
    getcell $tgname
    flatten -nolabels $cellname
    load $cellname -silent
    cellname delete $tmp -noprompt
    drc off
    set bpk::cell $cellname
    set bpk::ports {}

    set g [bpk::guardring::draw $o]
    set net [dict get $g net]
    set other [expr {$net eq "VSS" ? "VDD" : "VSS"}]
    set labels [dict get $dev labels]
    set out [expr {$via + 2 * $m2v}]
    proc ::bpk::guardring::at {labels name dx dy} {
        if {![dict exists $labels $name]} { error "bpk::guardring_fixture: the tgate has no $name label" }
        lassign [dict get $labels $name] layer x0 y0 x1 y1
        return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }

    # the ring's supply: its rail strapped to the ring's nearer side
    lassign [bpk::guardring::at $labels $net $dx $dy] rx0 ry0 rx1 ry1
    if {$net eq "VSS"} {
        bpk::paint m1 $rx0 $well_out $rx1 $ry1
    } else {
        bpk::paint m1 $rx0 $ry0 $rx1 [expr {$H - $well_out}]
    }
    # the other supply: a via1 at its rail's west end, metal2 out of the ring
    lassign [bpk::guardring::at $labels $other $dx $dy] sx0 sy0 sx1 sy1
    set vx0 [expr {$sx0 + $m1v}]
    set vy0 [bpk::snap_down [expr {($sy0 + $sy1 - $via) / 2}]]
    bpk::via1 $vx0 $vy0 [expr {$vx0 + $via}] [expr {$vy0 + $via}]
    bpk::paint m2 [expr {-$out}] $vy0 [expr {$vx0 + $via + $m2v}] [expr {$vy0 + $via}]
    set exits [list $other [list [expr {-$out}] $vy0 0 [expr {$vy0 + $via}]]]
    # the tracks, out of the ring westward
    foreach name {A B EN ENB} {
        lassign [bpk::guardring::at $labels $name $dx $dy] x0 y0 x1 y1
        bpk::paint m2 [expr {-$out}] $y0 $x1 $y1
        lappend exits $name [list [expr {-$out}] $y0 0 $y1]
    }
    set ports [list $net]
    foreach name [list A B EN ENB $other] {
        bpk::pin $name m2 {*}[dict get $exits $name]
        lappend ports $name
    }
    bpk::finish

    set file "lib/guardring.tcl (bpk::guardring_fixture)"
    set about "[bpk::guardring::about $o], round $tgname"
    set spice [bpk::write_spice $cellname $ports [dict get $dev lines] $file $about]
    set sym [bpk::write_sym $cellname $ports $file $about]
    return [dict merge [bpk::guardring::result $g] \
        [dict create cell $cellname ports $ports spice $spice sym $sym device $tgname]]
}

# A built cell, read back from build/mag and build/views/spice: its bounding box (nm), its
# labels (name -> {layer x0 y0 x1 y1}) and its netlist's device lines.
proc bpk::guardring::read_cell {name} {
    set f [open [file join $bpk::outdir mag $name.mag] r]
    set text [read $f]
    close $f
    set unit 10
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den]} { set unit [expr {10 * $num / $den}] }
    set xs {}; set ys {}
    set labels [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c d]} {
            lappend xs [expr {$a * $unit}] [expr {$c * $unit}]
            lappend ys [expr {$b * $unit}] [expr {$d * $unit}]
        }
        if {[regexp {^[rf]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $line -> l a b c d n]} {
            dict set labels $n [list $l [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    if {![llength $xs]} { error "bpk::guardring_fixture: $name.mag holds no shapes" }
    set f [open [file join $bpk::outdir views spice $name.spice] r]
    set lines {}
    foreach line [split [read $f] \n] {
        if {[string match -nocase {x*} $line]} { lappend lines $line }
    }
    close $f
    return [dict create bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] labels $labels lines $lines]
}
