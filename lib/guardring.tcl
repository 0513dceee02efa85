# bpk::guardring: a closed tap ring around an inner box, li and metal1 strapped over it.
#
#   -type ptap   p-tap ring in the substrate (port VSS)
#   -type ntap   n-tap ring in an n-well ring (port VDD)
#   -dnw 1       with -type ntap: deep n-well under the ring and the box it encloses, the
#                n-well ring overlapping the deep n-well's edge (nwell.5a), so the inside is
#                an isolated p-well
#   -w -h        the inner box: the clear area inside the ring (inside the n-well for ntap)
#   -width       the tap's width
#
# The ring's lower left corner is at (0, 0); the inner box starts at (ring, ring) where
# ring is the returned ring_um; the tap's outer edge is at tap_um. Contacts run along each side; the corners stay uncut so the
# side contacts keep their spacing.

proc bpk::guardring {cellname args} {
    set o [bpk::options bpk::guardring {
        {type  enum ptap {ptap ntap}}
        {w     len  5.0  1}
        {h     len  5.0  1}
        {width len  0.34 0}
        {dnw   bool 0}
    } $args]
    set type [dict get $o type]
    set tw [dict get $o width]
    set cw [bpk::rules::get contact_width]
    set dce [bpk::rules::get diffc_encl_one]
    # a contact fits across the tap with its enclosure
    set tw_min [expr {$cw + 2 * $dce}]
    bpk::check_range "bpk::guardring: -width" $tw $tw_min "" um
    if {[dict get $o dnw] && $type ne "ntap"} {
        error "bpk::guardring: -dnw: a deep n-well ring needs -type ntap"
    }
    # the inner box is a hole in the ring: it keeps the ring's own spacing across
    set hole_min [expr {$type eq "ntap" ? [bpk::rules::get nwell_space] : [bpk::rules::get diff_space]}]
    foreach d {w h} {
        bpk::check_range "bpk::guardring: -$d" [dict get $o $d] $hole_min "" um
    }
    set w [dict get $o w]
    set h [dict get $o h]

    # the well ring around an n-tap: its enclosure of the tap, at least the n-well's width,
    # and with deep n-well the overlap on both sides of the deep n-well's edge
    set nwe [bpk::rules::get nwell_ntap_encl]
    set ring $tw
    set well_out 0
    set well_in 0
    if {$type eq "ntap"} {
        set nw_width [expr {max($tw + 2 * $nwe, [bpk::rules::get nwell_width])}]
        if {[dict get $o dnw]} {
            set need [expr {[bpk::rules::get nwell_dnwell_encl_out] + [bpk::rules::get nwell_dnwell_encl_in]}]
            set nw_width [expr {max($nw_width, $need)}]
        }
        # the tap sits in the middle of the well ring
        set well_in [bpk::snap_up [expr {($nw_width - $tw) / 2}]]
        set well_out [expr {$nw_width - $tw - $well_in}]
        set ring [expr {$well_out + $tw + $well_in}]
    }

    # ---- place (nm): outer edge of the ring at 0, inner box from ring to ring + w, h
    set W [expr {2 * $ring + $w}]
    set H [expr {2 * $ring + $h}]
    set t0 $well_out
    set tx1 [expr {$W - $well_out}]
    set ty1 [expr {$H - $well_out}]

    bpk::begin $cellname
    set diff [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cont [expr {$type eq "ptap" ? "psc" : "nsc"}]
    # ---- the tap ring: four sides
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
    # ---- contacts and mcon along each side, corners left uncut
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
    foreach c $cuts {
        bpk::paint $cont {*}$c
        bpk::paint mcon {*}$c
    }
    # ---- wells
    if {$type eq "ntap"} {
        set wring [list [list 0 0 $W $ring] [list 0 [expr {$H - $ring}] $W $H] \
            [list 0 0 $ring $H] [list [expr {$W - $ring}] 0 $W $H]]
        foreach s $wring { bpk::paint nwell {*}$s }
        if {[dict get $o dnw]} {
            set dout [bpk::rules::get nwell_dnwell_encl_out]
            bpk::paint dnwell $dout $dout [expr {$W - $dout}] [expr {$H - $dout}]
        }
    }
    # ---- label the ring's net on metal1, on the bottom side
    set net [expr {$type eq "ptap" ? "VSS" : "VDD"}]
    bpk::pin $net m1 $t0 $t0 $tx1 [expr {$t0 + $tw}]
    bpk::finish

    set gen "lib/guardring.tcl (bpk::guardring)"
    set kind [expr {$type eq "ptap" ? "p-tap ring" : ([dict get $o dnw] ? "n-tap ring over deep n-well" : "n-tap ring in n-well")}]
    set about "$kind around a [bpk::nm_to_um $w] x [bpk::nm_to_um $h] um box, tap [bpk::nm_to_um $tw] um wide"
    set spice [bpk::write_spice $cellname [list $net] {} $gen $about]
    set sym [bpk::write_sym $cellname [list $net] $gen $about]
    return [dict create cell $cellname ports [list $net] spice $spice sym $sym \
        ring_um [bpk::nm_to_um $ring] tap_um [bpk::nm_to_um $t0] width_um [bpk::nm_to_um $W] height_um [bpk::nm_to_um $H]]
}
