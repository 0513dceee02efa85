# Shielded differential routes, their fixture and the crosstalk fixture

namespace eval bpk::shield {
    # the route layer's neighbours: the plane layers and the vias that tie them to the shield
    #   layer  below above  via_below via_above
    variable stack {
        m2     m1    m3     via1      via2
        m3     m2    m4     via2      via3
    }
    # how far a metal must cover a via (nm), as Magic draws the via (cut plus its own
    # enclosure): {all-round one-pair}; the one-pair part goes along the wire. Names are
    # those of lib/rules.tcl where it has them; the rest are read from the tech file below.
    variable encl {
        via1/m1 {0 m1_via1_encl_one}
        via1/m2 {0 m2_via1_encl_one}
        via2/m2 {0 m2_via2_encl_one}
        via2/m3 {m3_via2_encl 0}
        via3/m3 {0 m3_via3_encl_one}
        via3/m4 {m4_via3_encl 0}
    }
    # the widest wire drawn: past 3 um the wide-metal spacing rules (met2.3b, met3.3d) apply
    variable wide_max 3000
}

# A rule by name (lib/rules.tcl's), or a number given as it is.
proc bpk::shield::rule {name} {
    if {[string is integer -strict $name]} { return $name }
    return [bpk::rules::get $name]
}

# How far the metal MET must cover VIA (nm): {all-round one-pair}.
proc bpk::shield::via_encl {via met} {
    variable encl
    if {![dict exists $encl $via/$met]} { error "bpk::shield: $via does not reach $met" }
    lassign [dict get $encl $via/$met] all one
    return [list [bpk::shield::rule $all] [bpk::shield::rule $one]]
}

# Layers of a route on LAYER: {below above via_below via_above}
proc bpk::shield::layers {layer} {
    variable stack
    foreach {l b a vb va} $stack {
        if {$l eq $layer} { return [list $b $a $vb $va] }
    }
    error "bpk::shield: no layer stack for '$layer'"
}

# ---------------------------------------------------------------- cross-section

# The cross-section, looking along the path (u to the left of the direction of travel,
# the centreline at u = 0):
#
#       u = +W/2  SHIELD   -swidth wide, on -layer
#                 space    -space
#                 P        -width
#                 space
#                 N        -width
#                 space
#       u = -W/2  SHIELD   -swidth
#
# Left out, -width and -space take the route layer's minimum and -swidth the narrowest wire
# that holds its vias. With planes, SHIELD also covers the whole width W on the layers below
# and above, tied to both shield wires by via stacks at both ends and at most -tie apart;
# without, a strap on the layer below crosses under the pair at each end. Bends keep every
# wire's offset, so the wires turn as concentric L shapes and every spacing holds.
#
# Parse and check the cross-section options shared by the route and the fixture. Returns
# the option dict with these added: bands {net ulo uhi ...} on the route layer, plane
# {ulo uhi}, W, the stack's sizes (stack_len, stack_gap, vias), the smallest shield width.
# EXTRA: more {via metal} pairs that each shield wire must hold across its width, and why.
proc bpk::shield::section {gen o {given {}} {extra {}}} {
    variable wide_max
    set layer [dict get $o layer]
    if {![dict exists $given -width]} { dict set o width [bpk::rules::get ${layer}_width] }
    if {![dict exists $given -space]} { dict set o space [bpk::rules::get ${layer}_space] }
    set w [dict get $o width]
    set s [dict get $o space]
    set sw [dict get $o swidth]
    bpk::check_range "$gen: -width" $w ${layer}_width $wide_max um
    bpk::check_range "$gen: -space" $s ${layer}_space "" um
    lassign [bpk::shield::layers $layer] below above vb va
    # a shield wire carries its vias across its whole width: it covers them with the route
    # layer's all-round enclosure, and the plane or end strap (flush with the shield's outer
    # edge) covers them with its own. With planes: both vias; without: the lower via of the
    # end straps that join the two shield wires.
    set sw_min [bpk::rules::get ${layer}_width]
    set vias [expr {[dict get $o planes] ? [list $vb $below $va $above] : [list $vb $below]}]
    lassign $extra extra_vias extra_why
    foreach {via plane} [concat $vias $extra_vias] {
        set vw [bpk::rules::get ${via}_width]
        lassign [bpk::shield::via_encl $via $layer] own_all -
        lassign [bpk::shield::via_encl $via $plane] plane_all -
        set sw_min [expr {max($sw_min, $vw + 2 * max($own_all, $plane_all))}]
    }
    if {![dict exists $given -swidth]} { set sw $sw_min; dict set o swidth $sw }
    if {$sw < $sw_min} {
        set why [expr {[dict get $o planes] ? "a via stack to the planes fits across the shield wire" : "the via to the end strap fits across the shield wire"}]
        if {$extra_why ne ""} { append why ", $extra_why" }
        error "$gen: -swidth: [bpk::nm_to_um $sw] um is below the minimum [bpk::nm_to_um $sw_min] um ($why)"
    }
    bpk::check_range "$gen: -swidth" $sw $sw_min $wide_max um

    set W [expr {2 * $sw + 2 * $w + 3 * $s}]
    # the centreline splits W; every edge stays on the grid
    set Wr [bpk::snap_down [expr {$W / 2}]]
    set top [expr {$W - $Wr}]
    set u $top
    set bands {}
    foreach {net wid} [list SHIELD $sw P $w N $w SHIELD $sw] {
        if {[llength $bands]} { set u [expr {$u - $s}] }
        lappend bands $net [expr {$u - $wid}] $u
        set u [expr {$u - $wid}]
    }
    # the via stack along a shield wire: lower via, a gap, upper via; the metals' one-pair
    # enclosures lie along the wire
    set gap 0
    set along 0
    foreach via [list $vb $va] {
        set gap [expr {max($gap, [bpk::rules::get ${via}_space])}]
        foreach met [list $below $layer $above] {
            if {[catch {bpk::shield::via_encl $via $met} e]} continue
            set along [expr {max($along, [lindex $e 0] + [lindex $e 1])}]
        }
    }
    set stack_len [expr {[bpk::rules::get ${vb}_width] + $gap + [bpk::rules::get ${va}_width]}]
    # the end of a wire: a label square, the enclosure, then the end's via stack
    set lab [expr {max($w, $sw)}]
    set end_zone [expr {$lab + 2 * $along + $stack_len}]
    # the largest spacing of the layers drawn: bends and separate legs keep it
    # A plane wider than the wide-metal width takes the wide spacing (met3.3d, met4.5b).
    set space_max [bpk::rules::get ${layer}_space]
    set space_why "${layer}_space"
    if {[dict get $o planes]} {
        foreach l [list $below $above] {
            set name ${l}_space
            if {$W >= [bpk::rules::get ${l}_wide_width]} { set name ${l}_wide_space }
            if {[bpk::rules::get $name] > $space_max} {
                set space_max [bpk::rules::get $name]
                set space_why $name
            }
        }
    }
    dict set o below $below
    dict set o above $above
    dict set o via_below $vb
    dict set o via_above $va
    dict set o bands $bands
    dict set o plane [list [expr {-$Wr}] $top]
    dict set o W $W
    dict set o sw_min $sw_min
    dict set o stack_gap $gap
    dict set o stack_along $along
    dict set o stack_len $stack_len
    dict set o lab $lab
    dict set o end_zone $end_zone
    dict set o space_max $space_max
    dict set o space_why $space_why
    return $o
}

# ---------------------------------------------------------------- the path

# The path's points as a list of {x y} in nm (-length: a straight path along x). Checks:
# pairs of numbers on the grid, two points or more, every segment horizontal or vertical,
# every inner point a 90 degree bend (bpk::shield::check_path checks lengths and clearances).
proc bpk::shield::path_points {gen o} {
    set raw [dict get $o path]
    set len [dict get $o length]
    if {[llength $raw] && $len > 0} {
        error "$gen: -path and -length: give one of them (-length draws a straight path along x)"
    }
    if {![llength $raw]} {
        if {$len <= 0} { error "$gen: -length: give a length (um) or a -path" }
        return [list [list 0 0] [list $len 0]]
    }
    if {[llength $raw] % 2 != 0 || [llength $raw] < 4} {
        error "$gen: -path: '$raw' is not a list of two or more points (x y x y ... in um)"
    }
    set pts {}
    foreach {x y} $raw {
        lappend pts [list [bpk::um_to_nm "$gen: -path" $x] [bpk::um_to_nm "$gen: -path" $y]]
    }
    set n [llength $pts]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $pts $i] x0 y0
        lassign [lindex $pts $i+1] x1 y1
        if {($x0 == $x1) == ($y0 == $y1)} {
            error "$gen: -path: segment [expr {$i + 1}] from ([bpk::nm_to_um $x0], [bpk::nm_to_um $y0]) to ([bpk::nm_to_um $x1], [bpk::nm_to_um $y1]) um is not horizontal or vertical"
        }
    }
    for {set i 1} {$i < $n - 1} {incr i} {
        set d0 [bpk::shield::dir [lindex $pts $i-1] [lindex $pts $i]]
        set d1 [bpk::shield::dir [lindex $pts $i] [lindex $pts $i+1]]
        if {[lindex $d0 0] * [lindex $d1 0] + [lindex $d0 1] * [lindex $d1 1] != 0} {
            error "$gen: -path: point [expr {$i + 1}] is no 90 degree bend (drop it, or turn)"
        }
    }
    return $pts
}

proc bpk::shield::dir {a b} {
    lassign $a x0 y0
    lassign $b x1 y1
    return [list [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}] [expr {$y1 > $y0 ? 1 : ($y1 < $y0 ? -1 : 0)}]]
}

# The left normal of a direction
proc bpk::shield::normal {d} {
    lassign $d dx dy
    return [list [expr {-$dy}] $dx]
}

# The point at offset U beside vertex K of the path: at an end, along the end segment's
# normal; at a bend, along both normals (the corner of the offset line).
proc bpk::shield::offset_point {pts k u} {
    set n [llength $pts]
    lassign [lindex $pts $k] x y
    set sx 0; set sy 0
    if {$k > 0} {
        lassign [bpk::shield::normal [bpk::shield::dir [lindex $pts $k-1] [lindex $pts $k]]] nx ny
        incr sx $nx; incr sy $ny
    }
    if {$k < $n - 1} {
        lassign [bpk::shield::normal [bpk::shield::dir [lindex $pts $k] [lindex $pts $k+1]]] nx ny
        incr sx $nx; incr sy $ny
    }
    return [list [expr {$x + $u * $sx}] [expr {$y + $u * $sy}]]
}

# The rectangle of a band {ulo uhi} along segment I: the bounding box of its offset corners
# at both ends (at a bend it runs to the band's outer corner, so the two segments' pieces
# form one L).
proc bpk::shield::band_rect {pts i ulo uhi} {
    set xs {}; set ys {}
    foreach k [list $i [expr {$i + 1}]] {
        foreach u [list $ulo $uhi] {
            lassign [bpk::shield::offset_point $pts $k $u] x y
            lappend xs $x; lappend ys $y
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A box on segment I from T0 to T1 along it (nm from vertex I) and ULO to UHI across.
proc bpk::shield::seg_box {pts i t0 t1 ulo uhi} {
    lassign [lindex $pts $i] x y
    lassign [bpk::shield::dir [lindex $pts $i] [lindex $pts $i+1]] dx dy
    lassign [bpk::shield::normal [list $dx $dy]] nx ny
    set xs {}; set ys {}
    foreach t [list $t0 $t1] {
        foreach u [list $ulo $uhi] {
            lappend xs [expr {$x + $t * $dx + $u * $nx}]
            lappend ys [expr {$y + $t * $dy + $u * $ny}]
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc bpk::shield::seg_len {pts i} {
    lassign [lindex $pts $i] x0 y0
    lassign [lindex $pts $i+1] x1 y1
    return [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
}

# Segment lengths and clearances: each end segment holds its half of a bend, the label and
# the end's via stack; an inner segment holds two half bends; segments that do not meet
# keep the layers' largest spacing between their bundles.
proc bpk::shield::check_path {gen o pts} {
    set W [dict get $o W]
    lassign [dict get $o plane] ulo uhi
    set half [expr {max(-$ulo, $uhi)}]
    set n [expr {[llength $pts] - 1}]
    set smax [dict get $o space_max]
    for {set i 0} {$i < $n} {incr i} {
        set L [bpk::shield::seg_len $pts $i]
        set need 0
        foreach k [list $i [expr {$i + 1}]] {
            if {$k == 0 || $k == $n} {
                incr need [dict get $o end_zone]
            } else {
                # half a bend, and half the spacing kept from the next segment's far side
                incr need [expr {$half + ($smax + 1) / 2}]
            }
        }
        if {$n == 1} { set need [expr {max($need, 2 * [dict get $o end_zone])}] }
        if {$L < $need} {
            error "$gen: -path: segment [expr {$i + 1}] is [bpk::nm_to_um $L] um, below the [bpk::nm_to_um $need] um its bends and end stacks need (bends keep [bpk::rules::where [dict get $o space_why]], [bpk::nm_to_um [dict get $o W]] um wide)"
        }
    }
    set rects {}
    for {set i 0} {$i < $n} {incr i} { lappend rects [bpk::shield::band_rect $pts $i $ulo $uhi] }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 2}]} {$j < $n} {incr j} {
            lassign [lindex $rects $i] ax0 ay0 ax1 ay1
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
            if {max($gx, $gy) < $smax} {
                error "$gen: -path: segments [expr {$i + 1}] and [expr {$j + 1}] come within [bpk::nm_to_um $smax] um of each other ([bpk::rules::where [dict get $o space_why]], [bpk::nm_to_um [dict get $o W]] um wide)"
            }
        }
    }
}

# ---------------------------------------------------------------- drawing

# Draw the route along PTS (in the open cell): wires, planes, via stacks, port labels at
# both ends for the nets in LABELLED. Labels P, N, SHIELD are declared first, so they are
# ports 1 to 3 (the fixture labels SHIELD itself, once, where its loads are grounded).
proc bpk::shield::draw {o pts {labelled {P N SHIELD}}} {
    set layer [dict get $o layer]
    set n [expr {[llength $pts] - 1}]
    set bands [dict get $o bands]
    lassign [dict get $o plane] plo phi
    # ---- wires: the pair and its two shield wires, segment by segment
    foreach {net ulo uhi} $bands {
        for {set i 0} {$i < $n} {incr i} {
            bpk::paint $layer {*}[bpk::shield::band_rect $pts $i $ulo $uhi]
        }
    }
    # ---- planes on the layers below and above, over the whole width
    if {[dict get $o planes]} {
        foreach pl [list [dict get $o below] [dict get $o above]] {
            for {set i 0} {$i < $n} {incr i} {
                bpk::paint $pl {*}[bpk::shield::band_rect $pts $i $plo $phi]
            }
        }
        bpk::shield::ties $o $pts
    } else {
        bpk::shield::end_straps $o $pts
    }
    # ---- labels: a square of each wire at each end of the path
    set lab [dict get $o lab]
    set last [expr {$n - 1}]
    set Llast [bpk::shield::seg_len $pts $last]
    set ends [list 0 0 $lab $last [expr {$Llast - $lab}] $Llast]
    foreach {i t0 t1} $ends {
        foreach want $labelled {
            foreach {net ulo uhi} $bands {
                if {$net ne $want} continue
                bpk::pin $net $layer {*}[bpk::shield::seg_box $pts $i $t0 $t1 $ulo $uhi]
            }
        }
    }
}

# Via stacks on both shield wires: on every segment, one at each end of its straight part
# (so at both ends of the path) and evenly between them, at most -tie apart.
proc bpk::shield::ties {o pts} {
    set n [expr {[llength $pts] - 1}]
    set vb [dict get $o via_below]
    set va [dict get $o via_above]
    set wb [bpk::rules::get ${vb}_width]
    set wa [bpk::rules::get ${va}_width]
    set gap [dict get $o stack_gap]
    set along [dict get $o stack_along]
    set len [dict get $o stack_len]
    set pitch [dict get $o tie]
    lassign [dict get $o plane] plo phi
    set half [expr {max(-$plo, $phi)}]
    for {set i 0} {$i < $n} {incr i} {
        set L [bpk::shield::seg_len $pts $i]
        set a [expr {$i == 0 ? [dict get $o lab] : $half}]
        set b [expr {$i == $n - 1 ? $L - [dict get $o lab] : $L - $half}]
        set t0 [expr {$a + $along}]
        set t1 [expr {$b - $along - $len}]
        if {$t1 < $t0} continue
        # two stacks closer than their vias' spacing become one
        set pitch_min [expr {max($wb + [bpk::rules::get ${vb}_space], $wa + [bpk::rules::get ${va}_space])}]
        if {$t1 - $t0 < $pitch_min} { set t1 $t0 }
        set k [expr {max(1, int(ceil(double($t1 - $t0) / $pitch)))}]
        set ts {}
        for {set j 0} {$j <= $k} {incr j} {
            lappend ts [bpk::snap_down [expr {$t0 + ($t1 - $t0) * $j / $k}]]
        }
        foreach t [lsort -integer -unique $ts] {
            foreach {net ulo uhi} [dict get $o bands] {
                if {$net ne "SHIELD"} continue
                # each via centred across the shield wire
                set cb [bpk::snap_down [expr {$ulo + ($uhi - $ulo - $wb) / 2}]]
                set ca [bpk::snap_down [expr {$ulo + ($uhi - $ulo - $wa) / 2}]]
                bpk::paint $vb {*}[bpk::shield::seg_box $pts $i $t [expr {$t + $wb}] $cb [expr {$cb + $wb}]]
                set ta [expr {$t + $wb + $gap}]
                bpk::paint $va {*}[bpk::shield::seg_box $pts $i $ta [expr {$ta + $wa}] $ca [expr {$ca + $wa}]]
            }
        }
    }
}

# Without planes: at each end of the path, past the label, a strap on the layer below runs
# across the whole width under the pair, and a lower via ties each shield wire to it, so the
# two shield wires are one net in the cell, tied at both ends as the planes would tie them.
proc bpk::shield::end_straps {o pts} {
    set n [expr {[llength $pts] - 1}]
    set vb [dict get $o via_below]
    set below [dict get $o below]
    set wb [bpk::rules::get ${vb}_width]
    set along [dict get $o stack_along]
    set lab [dict get $o lab]
    lassign [dict get $o plane] plo phi
    set last [expr {$n - 1}]
    set Llast [bpk::shield::seg_len $pts $last]
    # strap: the via and its enclosure along the wire, from just past the label inward
    set strap_len [expr {$wb + 2 * $along}]
    foreach {i ts} [list 0 $lab $last [expr {$Llast - $lab - $strap_len}]] {
        bpk::paint $below {*}[bpk::shield::seg_box $pts $i $ts [expr {$ts + $strap_len}] $plo $phi]
        set tv [expr {$ts + $along}]
        foreach {net ulo uhi} [dict get $o bands] {
            if {$net ne "SHIELD"} continue
            set c [bpk::snap_down [expr {$ulo + ($uhi - $ulo - $wb) / 2}]]
            bpk::paint $vb {*}[bpk::shield::seg_box $pts $i $tv [expr {$tv + $wb}] $c [expr {$c + $wb}]]
        }
    }
}

# ---------------------------------------------------------------- generators

# the cross-section's options, shared by the route and the fixture (defaults in um, as the
# user writes them; limits in nm). -width, -space and -swidth left out take their smallest
# legal value on the route layer (bpk::shield::section); given, they are checked against it.
proc bpk::shield::section_spec {} {
    return {
        {layer  enum m2   {m2 m3}}
        {width  len  0    0}
        {space  len  0    0}
        {swidth len  0    0}
        {planes bool 1}
        {tie    len  20   2000}
    }
}

proc bpk::shield::about {o} {
    set pl [expr {[dict get $o planes] ? ", planes on [dict get $o below] and [dict get $o above] tied every [bpk::nm_to_um [dict get $o tie]] um or less" : ", no planes"}]
    return "P/N [bpk::nm_to_um [dict get $o width]] um wide at [bpk::nm_to_um [dict get $o space]] um space on [dict get $o layer], shield wires [bpk::nm_to_um [dict get $o swidth]] um$pl"
}

# bpk::shield_route CELL ?-path {x y ...} | -length L? ?-layer m2|m3? ?-width? ?-space?
#     ?-swidth? ?-planes 0|1? ?-tie?
# P, N and SHIELD are labelled at both ends of the path, so either end can ground the shield.
proc bpk::shield_route {cellname args} {
    set gen bpk::shield_route
    set o [bpk::options $gen [list \
        {path   list {}} \
        {length len  0 0} \
        {*}[bpk::shield::section_spec]] $args]
    set o [bpk::shield::section $gen $o [bpk::shield::pick $args {-width -space -swidth}]]
    set pts [bpk::shield::path_points $gen $o]
    bpk::shield::check_path $gen $o $pts

    bpk::begin $cellname
    bpk::shield::draw $o $pts
    bpk::finish

    set total 0
    for {set i 0} {$i < [llength $pts] - 1} {incr i} { incr total [bpk::shield::seg_len $pts $i] }
    set bends [expr {[llength $pts] - 2}]
    set ports {P N SHIELD}
    set file "lib/shield_route.tcl (bpk::shield_route)"
    set about "shielded pair, [bpk::nm_to_um $total] um with $bends bends; [bpk::shield::about $o]"
    # no device: P, N and SHIELD are wires; the extracted parasitics are the cell's content
    set spice [bpk::write_spice $cellname $ports {} $file $about]
    set sym [bpk::write_sym $cellname $ports $file $about]
    return [dict create cell $cellname ports $ports spice $spice sym $sym \
        length_um [bpk::nm_to_um $total] bends $bends width_um [bpk::nm_to_um [dict get $o W]] \
        points [lmap p $pts {lmap c $p {bpk::nm_to_um $c}}]]
}

# bpk::shield_route_fixture CELL ?route options? ?-load?
# The route as it is used: P and N each end on a MiM load at both ends of the path (top plate
# the wire, bottom plate SHIELD), so that lvs sees a cut or a short anywhere along it. Drawn
# by the same code as bpk::shield_route, in the same frame; P, N and SHIELD are labelled
# once, at the path's start (on the route squares where the route labels them).
proc bpk::shield_route_fixture {cellname args} {
    set gen bpk::shield_route_fixture
    set o [bpk::options $gen [list \
        {path   list {}} \
        {length len  0 0} \
        {*}[bpk::shield::section_spec] \
        {load   len  2.5 mim_width_min mim_length_max}] $args]
    set o [bpk::shield::section $gen $o [bpk::shield::pick $args {-width -space -swidth}]]
    set pts [bpk::shield::path_points $gen $o]
    bpk::shield::check_path $gen $o $pts

    bpk::begin $cellname
    bpk::shield::draw $o $pts {}
    set boxes {}
    foreach end {0 1} {
        foreach b [bpk::shield::end_loads $o $pts $end] { lappend boxes [concat $b $end] }
    }
    bpk::shield::check_loads $gen $o $pts $boxes
    set layer [dict get $o layer]
    set lab [dict get $o lab]
    foreach want {P N SHIELD} {
        set band [lsearch -exact [dict get $o bands] $want]
        lassign [lrange [dict get $o bands] $band+1 $band+2] ulo uhi
        bpk::pin $want $layer {*}[bpk::shield::seg_box $pts 0 0 $lab $ulo $uhi]
    }
    bpk::finish

    set total 0
    for {set i 0} {$i < [llength $pts] - 1} {incr i} { incr total [bpk::shield::seg_len $pts $i] }
    set bends [expr {[llength $pts] - 2}]
    set ports {P N SHIELD}
    set c [bpk::nm_to_um [dict get $o load]]
    set file "lib/shield_route.tcl (bpk::shield_route_fixture)"
    set about "shielded pair, [bpk::nm_to_um $total] um with $bends bends; [bpk::shield::about $o]; P and N each end on a $c x $c um MiM load at both ends"
    set lines [list \
        "XCP P SHIELD sky130_fd_pr__cap_mim_m3_1 W=$c L=$c MF=1 m=2" \
        "XCN N SHIELD sky130_fd_pr__cap_mim_m3_1 W=$c L=$c MF=1 m=2"]
    set spice [bpk::write_spice $cellname $ports $lines $file $about]
    set sym [bpk::write_sym $cellname $ports $file $about]
    return [dict create cell $cellname ports $ports spice $spice sym $sym \
        length_um [bpk::nm_to_um $total] bends $bends width_um [bpk::nm_to_um [dict get $o W]]]
}

# The loads at one end of the path (END 0: the start, 1: the far end), in a frame of that
# end: t outward from the path's end, u across as in the route. Each wire lands on a via
# stack up to metal4 on the side away from its partner, P first, N further out, and a metal4
# lead runs outward across u to its MiM load beside the route; each load's metal3 bottom
# plate reaches back beside the route's end onto SHIELD (the shield wire or the metal3
# plane, or a via2 on a metal2 shield wire without planes). Returns the boxes drawn (nm) as
# {layer x0 y0 x1 y1 net}, for the clearance check.
proc bpk::shield::end_loads {o pts end} {
    set layer [dict get $o layer]
    set n [expr {[llength $pts] - 1}]
    if {$end == 0} {
        set p [lindex $pts 0]
        set d [bpk::shield::dir [lindex $pts 0] [lindex $pts 1]]
        set out [list [expr {-[lindex $d 0]}] [expr {-[lindex $d 1]}]]
    } else {
        set p [lindex $pts $n]
        set d [bpk::shield::dir [lindex $pts $n-1] [lindex $pts $n]]
        set out $d
    }
    set nrm [bpk::shield::normal $d]
    set box [list apply {{p out nrm t0 t1 u0 u1} {
        set xs {}; set ys {}
        foreach t [list $t0 $t1] {
            foreach u [list $u0 $u1] {
                lappend xs [expr {[lindex $p 0] + $t * [lindex $out 0] + $u * [lindex $nrm 0]}]
                lappend ys [expr {[lindex $p 1] + $t * [lindex $out 1] + $u * [lindex $nrm 1]}]
            }
        }
        list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    }} $p $out $nrm]

    # rules
    set v2 [bpk::rules::get via2_width]
    set v3 [bpk::rules::get via3_width]
    set m2v2 [bpk::rules::get m2_via2_encl_one]
    set m3v2 [bpk::rules::get m3_via2_encl]
    set m3v3 [bpk::rules::get m3_via3_encl_one]
    set m4v3 [bpk::rules::get m4_via3_encl]
    set gap [expr {max([bpk::rules::get via2_space], [bpk::rules::get via3_space])}]
    set m3e [bpk::rules::get m3_mim_encl]
    set capm11 [bpk::rules::get mim_m3_space]
    set lw [dict get $o load]
    # the farthest any wire end keeps from the route's end: the largest spacing, wide
    # metal included, plus the largest enclosure
    set far [dict get $o space_max]
    foreach l {m2 m3 m4} {
        set far [expr {max($far, [bpk::rules::get ${l}_space])}]
        if {[dict get $o W] >= [bpk::rules::get ${l}_wide_width]} {
            set far [expr {max($far, [bpk::rules::get ${l}_wide_space])}]
        }
    }
    set enc [expr {max($m2v2, $m3v2, $m3v3, $m4v3)}]
    # the stack along t: via2 then via3 (a metal3 route needs via3 only)
    if {$layer eq "m2"} {
        set stack_t [expr {$m2v2 + $v2 + $gap + $v3 + $m3v3}]
    } else {
        set stack_t [expr {$m3v3 + $v3 + $m3v3}]
    }
    set pitch_t [expr {$stack_t + $far + $enc}]
    set lab [dict get $o lab]
    set neck [expr {max($lab, $v2 + 2 * $m2v2)}]

    set drawn {}
    set paint [list apply {{box layer t0 t1 u0 u1 net} {
        set r [{*}$box $t0 $t1 $u0 $u1]
        bpk::paint $layer {*}$r
        return [list [list $layer {*}$r $net]]
    }} $box]
    lassign [dict get $o plane] plo phi
    foreach {net ulo uhi} [dict get $o bands] {
        if {$net eq "P"} { set wire(P) [list $ulo $uhi] }
        if {$net eq "N"} { set wire(N) [list $ulo $uhi] }
    }
    set k 0
    foreach {net sense} {P 1 N -1} {
        # v runs away from the partner wire: u = sense * v
        lassign $wire($net) ulo uhi
        set vin [expr {$sense > 0 ? $ulo : -$uhi}]
        set vout [expr {$sense > 0 ? $uhi : -$ulo}]
        set vedge [expr {$sense > 0 ? $phi : -$plo}]
        set U [list apply {{s v0 v1} {
            set a [expr {$s * $v0}]; set b [expr {$s * $v1}]
            list [expr {min($a, $b)}] [expr {max($a, $b)}]
        }} $sense]
        set ta [expr {$far + $enc + $k * $pitch_t}]
        incr k
        # the wire runs on to its stack
        lappend drawn {*}[{*}$paint $layer 0 $ta {*}[{*}$U $vin $vout] $net]
        if {$layer eq "m2"} {
            # metal2 pad, via2, metal3 island, via3
            set t2 [expr {$ta + $m2v2}]
            lappend drawn {*}[{*}$paint m2 $ta [expr {$t2 + $v2 + $m2v2}] {*}[{*}$U $vin [expr {max($vout, $vin + $v2)}]] $net]
            bpk::paint via2 {*}[{*}$box $t2 [expr {$t2 + $v2}] {*}[{*}$U $vin [expr {$vin + $v2}]]]
            set t3 [expr {$t2 + $v2 + $gap}]
            set iv0 [expr {$vin - $m3v2}]
            set iv1 [expr {$vin + max($v2 + $m3v2, $v3)}]
            lappend drawn {*}[{*}$paint m3 [expr {$t2 - $m3v2}] [expr {$t3 + $v3 + $m3v3}] {*}[{*}$U $iv0 $iv1] $net]
        } else {
            set t3 [expr {$ta + $m3v3}]
            set iv0 $vin
            set iv1 [expr {max($vout, $vin + $v3)}]
            lappend drawn {*}[{*}$paint m3 $ta [expr {$t3 + $v3 + $m3v3}] {*}[{*}$U $iv0 $iv1] $net]
        }
        bpk::paint via3 {*}[{*}$box $t3 [expr {$t3 + $v3}] {*}[{*}$U $vin [expr {$vin + $v3}]]]
        # the load beside the route, capm.11 clear of the wire's own metal3
        set c0 [expr {max($iv1, $vedge) + $capm11}]
        set tl0 [expr {$t3 - $m4v3}]
        set tl1 [expr {$t3 + $v3 + $m4v3}]
        set tc0 [expr {max(-$neck + $m3e, ($tl0 + $tl1) / 2 - $lw / 2)}]
        set tc0 [bpk::snap_down $tc0]
        lassign [{*}$U $c0 [expr {$c0 + $lw}]] cu0 cu1
        set cap [{*}$box $tc0 [expr {$tc0 + $lw}] $cu0 $cu1]
        set top [bpk::capmim::unit {*}$cap $m3e]
        lappend drawn [list m3 {*}[{*}$box [expr {$tc0 - $m3e}] [expr {$tc0 + $lw + $m3e}] \
            {*}[{*}$U [expr {$c0 - $m3e}] [expr {$c0 + $lw + $m3e}]]] SHIELD]
        # the metal4 lead from the via3 onto the top plate
        lappend drawn {*}[{*}$paint m4 $tl0 $tl1 {*}[{*}$U [expr {$vin - $m4v3}] [expr {$c0 + $lw / 2}]] $net]
        # the bottom plate's neck back beside the route's end, onto SHIELD
        set nv0 $vedge
        if {$layer eq "m2" && ![dict get $o planes]} { set nv0 [expr {$vedge - [dict get $o swidth] - $m3v2}] }
        lappend drawn {*}[{*}$paint m3 [expr {-$neck}] 0 {*}[{*}$U $nv0 [expr {$c0 + $lw / 2}]] SHIELD]
        if {$tc0 > 0} {
            # on out to a load that starts past the route's end, clear of the wire's stack
            lappend drawn {*}[{*}$paint m3 0 $tc0 {*}[{*}$U [expr {max($vedge, $iv1 + $far)}] [expr {$c0 + $lw / 2}]] SHIELD]
        }
        if {$layer eq "m2" && ![dict get $o planes]} {
            # a via2 from the metal2 shield wire, which widens outward under the neck
            set sv0 [expr {$vedge - [dict get $o swidth]}]
            set sv1 [expr {max($vedge, $sv0 + $v2)}]
            lappend drawn {*}[{*}$paint m2 [expr {-$neck}] 0 {*}[{*}$U $sv0 $sv1] SHIELD]
            bpk::paint via2 {*}[{*}$box [expr {-$neck + $m2v2}] [expr {-$neck + $m2v2 + $v2}] {*}[{*}$U $sv0 [expr {$sv0 + $v2}]]]
        }
    }
    return $drawn
}

# Every box drawn at an end stays clear of the route's other segments (the end's own
# segment is the one its loads sit beside) and of the other end's boxes: the largest
# spacing, or capm.11 for metal3.
proc bpk::shield::check_loads {gen o pts boxes} {
    set n [expr {[llength $pts] - 1}]
    lassign [dict get $o plane] plo phi
    set need [expr {max([dict get $o space_max], [bpk::rules::get mim_m3_space])}]
    foreach b $boxes {
        lassign $b layer x0 y0 x1 y1 net end
        for {set i 0} {$i < $n} {incr i} {
            if {($end == 0 && $i == 0) || ($end == 1 && $i == $n - 1)} continue
            lassign [bpk::shield::band_rect $pts $i $plo $phi] a b2 c d
            set gx [expr {max($a - $x1, $x0 - $c)}]
            set gy [expr {max($b2 - $y1, $y0 - $d)}]
            if {max($gx, $gy) < $need} {
                error "$gen: -path: the loads at the path's [expr {$end ? "end" : "start"}] come within [bpk::nm_to_um $need] um of segment [expr {$i + 1}] ([bpk::rules::where mim_m3_space])"
            }
        }
        # and of the other end's loads
        if {$end == 1} continue
        foreach other $boxes {
            lassign $other - a b2 c d - end2
            if {$end2 != 1} continue
            if {max($a - $x1, $x0 - $c, $b2 - $y1, $y0 - $d) < $need} {
                error "$gen: -path: the loads at the path's two ends come within [bpk::nm_to_um $need] um of each other ([bpk::rules::where mim_m3_space])"
            }
        }
    }
}

# The crosstalk fixture of the shield_crosstalk row: the route's cross-section straight and
# -length long (100 um for the row), with a victim wire at -vspace outside each shield
# (VICTIM_P on the P side). Each victim is an integrator node and ends on its own MiM load,
# top plate the victim, so the grounded bottom plate lies between it and the substrate.
#
# bpk::shield_xtalk CELL ?-length L? ?cross-section options? ?-vspace? ?-vwidth?
#     ?-loadw? ?-loadl? ?-loadunits?
# The route straight along x from (0, 0), with a victim wire outside each shield, each
# ending on its MiM load beyond x = 0. Metal2 routes only: a metal3 route's planes (metal2,
# metal4) would take the MiM's own layers.
proc bpk::shield_xtalk {cellname args} {
    set gen bpk::shield_xtalk
    set o [bpk::options $gen [list \
        {length len  100 0} \
        {*}[bpk::shield::section_spec] \
        {vspace len  0 0} \
        {vwidth len  0 0} \
        {loadw  len  15.625 mim_width_min mim_length_max} \
        {loadl  len  15.625 mim_width_min mim_length_max} \
        {loadunits int 2 1 8}] $args]
    set layer [dict get $o layer]
    if {$layer ne "m2"} {
        error "$gen: -layer: '$layer': the fixture's MiM loads and their spine take metal3 and metal4, which a metal3 route uses itself; give -layer m2"
    }
    # the victim: at the layer's minimum space and width unless given
    foreach {opt rule} [list vspace ${layer}_space vwidth ${layer}_width] {
        if {[dict get $o $opt] == 0 && ![dict exists [bpk::shield::pick $args [list -$opt]] -$opt]} {
            dict set o $opt [bpk::rules::get $rule]
        }
        bpk::check_range "$gen: -$opt" [dict get $o $opt] $rule [expr {$opt eq "vwidth" ? $bpk::shield::wide_max : ""}] um
    }
    dict set o path {}
    # without planes the loads' spine reaches the shield wires through a via2 on each
    set extra [expr {[dict get $o planes] ? {} : {{via2 m3} "and the via2 from the loads' spine"}}]
    set o [bpk::shield::section $gen $o [bpk::shield::pick $args {-width -space -swidth}] $extra]
    set pts [bpk::shield::path_points $gen $o]
    bpk::shield::check_path $gen $o $pts
    set L [dict get $o length]
    lassign [dict get $o plane] plo phi
    set vs [dict get $o vspace]
    set vw [dict get $o vwidth]

    bpk::begin $cellname
    bpk::shield::draw $o $pts {P N}
    # ---- victims: the whole length, at -vspace outside each shield wire
    set vp [list 0 [expr {$phi + $vs}] $L [expr {$phi + $vs + $vw}]]
    set vn [list 0 [expr {$plo - $vs - $vw}] $L [expr {$plo - $vs}]]
    bpk::paint $layer {*}$vp
    bpk::paint $layer {*}$vn
    # ---- their loads, beyond x = 0, and the metal3 spine that grounds the bottom plates
    set load [bpk::shield::loads $o]
    # ---- SHIELD labelled once, on the spine beside the planes' end: the one point where a
    #      bench ties it to ground is the loads' own ground, so the victims measure the
    #      crosstalk and not the shield's IR drop between that point and their bottom plates
    lassign [dict get $load shield_pin] sx0 sx1
    bpk::pin SHIELD m3 $sx0 $plo $sx1 $phi
    # victims labelled at x = 0, beside their loads' via stacks
    bpk::pin VICTIM_P $layer 0 [lindex $vp 1] $vw [lindex $vp 3]
    bpk::pin VICTIM_N $layer 0 [lindex $vn 1] $vw [lindex $vn 3]
    bpk::finish

    set ports {P N SHIELD VICTIM_P VICTIM_N}
    set file "lib/shield_route.tcl (bpk::shield_xtalk)"
    set lw [bpk::nm_to_um [dict get $o loadw]]
    set ll [bpk::nm_to_um [dict get $o loadl]]
    set nu [dict get $o loadunits]
    set about "crosstalk fixture: shielded pair [bpk::nm_to_um $L] um straight, [bpk::shield::about $o]; victim wires [bpk::nm_to_um $vw] um wide at [bpk::nm_to_um $vs] um outside each shield (VICTIM_P on the P side), each ending on a MiM load of $nu units $lw x $ll um (top plate the victim, bottom plate SHIELD)"
    # the loads, from the parameters: each victim's units in parallel (m), its top plate first
    set lines [list \
        "XCP VICTIM_P SHIELD sky130_fd_pr__cap_mim_m3_1 W=$lw L=$ll MF=1 m=$nu" \
        "XCN VICTIM_N SHIELD sky130_fd_pr__cap_mim_m3_1 W=$lw L=$ll MF=1 m=$nu"]
    set spice [bpk::write_spice $cellname $ports $lines $file $about]
    set sym [bpk::write_sym $cellname $ports $file $about]
    return [dict create cell $cellname ports $ports spice $spice sym $sym \
        length_um [bpk::nm_to_um $L] width_um [bpk::nm_to_um [dict get $o W]] \
        victim_y_um [list [bpk::nm_to_um [lindex $vp 1]] [bpk::nm_to_um [lindex $vn 3]]] \
        load_caps_um [dict get $load caps] stack_x_um [dict get $load stack_x]]
}

# Floorplan of the loads, the P side (the N side is its mirror below the route):
#
#          | MiM P: units in a row along x on one metal3 bottom  |    | via3 + m4 |
#          | plate (SHIELD); one metal4 top plate over them <====|====| m3 island |
#          |                                        (m4 stub)    |    | via2      |
#          |                                                     |    | m2 leg    |
#   y = phi+------------- metal3 spine (SHIELD) -----------------+----+-----------+ VICTIM_P ...
#          |  joins both bottom plates to the metal3 plane       [SHIELD label]  | planes ...
#   y = plo+-------------------------------------------------------------------------+
#                                                                              x = 0
# The victim's via stack sits just west of x = 0, the metal3 spacing off the spine and
# capm.11 off the caps. Without planes the spine reaches over the shield wires' ends and a
# via2 drops onto each. SHIELD is labelled once, on the spine beside the planes, so the one
# point where a bench grounds it is the loads' own ground.
#
# The fixture's two MiM loads and their wiring, in the
# open cell. The P side is drawn above the route, the N side mirrored below it: a side's
# distances are taken outward from the plane's edge (u), its y = edge + sense * u.
# Returns {caps {{x0 y0 x1 y1} ...} stack_x {x0 x1} shield_pin {x0 x1}}: the caps drawn
# (um), the victims' via-stack column (um) and the stretch of the spine, beside the planes'
# end, where SHIELD is labelled (nm).
proc bpk::shield::loads {o} {
    lassign [dict get $o plane] plo phi
    set vs [dict get $o vspace]
    set vw [dict get $o vwidth]
    set w [dict get $o loadw]
    set l [dict get $o loadl]
    set nu [dict get $o loadunits]
    set m3s   [bpk::rules::get m3_space]
    set v2    [bpk::rules::get via2_width]
    set v3    [bpk::rules::get via3_width]
    set m2v2  [bpk::rules::get m2_via2_encl_one]   ;# along the leg
    set m3v2  [bpk::rules::get m3_via2_encl]
    set m3v3  [bpk::rules::get m3_via3_encl_one]   ;# along the stack
    set m4v3  [bpk::rules::get m4_via3_encl]
    set m3e   [bpk::rules::get m3_mim_encl]        ;# bottom plate round the cap (capm.3)
    set m3cap [bpk::rules::get mim_m3_space]       ;# unrelated metal3 off a cap (capm.11)
    set capsp [bpk::rules::get mim_space]          ;# cap to cap on one plate (capm.2a)
    set gap   [expr {max([bpk::rules::get via2_space], [bpk::rules::get via3_space])}]

    # ---- the victim's via stack, a column just west of x = 0: metal3 island over via2
    #      (then via3 above it, outward), the island the metal3 spacing off the plane's edge
    set iw  [expr {max($v2 + 2 * $m3v2, $v3)}]
    set ix0 [expr {-$iw}]
    set v2x0 [bpk::snap_down [expr {$ix0 + ($iw - $v2) / 2}]]
    set v3x0 [bpk::snap_down [expr {$ix0 + ($iw - $v3) / 2}]]
    # a spine wider than the wide-metal width keeps the wide spacing (met3.3d)
    set u_isl $m3s
    if {$phi - $plo >= [bpk::rules::get m3_wide_width]} { set u_isl [bpk::rules::get m3_wide_space] }
    set u_v2  [expr {$u_isl + $m3v2}]
    set u_v3  [expr {$u_v2 + $v2 + $gap}]
    set u_top [expr {$u_v3 + $v3 + $m3v3}]
    # ---- the caps: a row along x, the nearest capm.11 west of the island
    set xc1 [expr {$ix0 - $m3cap}]
    set xs {}
    for {set k 0} {$k < $nu} {incr k} {
        set x1 [expr {$xc1 - $k * ($w + $capsp)}]
        lappend xs [list [expr {$x1 - $w}] $x1]
    }
    set xw [expr {[lindex $xs end 0] - $m3e}]          ;# the plates' west edge
    # ---- the spine: metal3 over the route's width from the plates to the plane at x = 0
    #      (without planes, over the shield wires' ends, with a via2 down onto each)
    set xe 0
    if {![dict get $o planes]} {
        set xe [expr {$m2v2 + $v2 + $m3v2}]
        foreach {net ulo uhi} [dict get $o bands] {
            if {$net ne "SHIELD"} continue
            set c [bpk::snap_down [expr {$ulo + ($uhi - $ulo - $v2) / 2}]]
            bpk::paint via2 $m2v2 $c [expr {$m2v2 + $v2}] [expr {$c + $v2}]
        }
    }
    bpk::paint m3 $xw $plo $xe $phi

    set caps {}
    foreach {sense edge} [list 1 $phi -1 $plo] {
        # a box from x0 to x1 and u0 to u1 outward from this side's edge
        set box [list apply {{sense edge x0 x1 u0 u1} {
            set y0 [expr {$edge + $sense * $u0}]
            set y1 [expr {$edge + $sense * $u1}]
            list $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
        }} $sense $edge]
        # the victim on to the stack, and the leg over it and via2 (with via2's enclosure
        # along the leg at both ends)
        bpk::paint m2 {*}[{*}$box $v2x0 0 $vs [expr {$vs + $vw}]]
        bpk::paint m2 {*}[{*}$box $v2x0 [expr {$v2x0 + $v2}] [expr {min($vs, $u_v2 - $m2v2)}] \
            [expr {max($vs + $vw, $u_v2 + $v2 + $m2v2)}]]
        bpk::paint via2 {*}[{*}$box $v2x0 [expr {$v2x0 + $v2}] $u_v2 [expr {$u_v2 + $v2}]]
        bpk::paint m3 {*}[{*}$box $ix0 0 $u_isl $u_top]
        bpk::paint via3 {*}[{*}$box $v3x0 [expr {$v3x0 + $v3}] $u_v3 [expr {$u_v3 + $v3}]]
        # the units on one bottom plate, flush with the spine's edge
        set tops {}
        foreach x $xs {
            lassign $x x0 x1
            lassign [{*}$box $x0 $x1 $m3e [expr {$m3e + $l}]] cx0 cy0 cx1 cy1
            lappend tops [bpk::capmim::unit $cx0 $cy0 $cx1 $cy1 $m3e]
            lappend caps [lmap c [list $cx0 $cy0 $cx1 $cy1] {bpk::nm_to_um $c}]
        }
        bpk::paint m3 {*}[{*}$box $xw [expr {$xc1 + $m3e}] 0 [expr {2 * $m3e + $l}]]
        # the top plates joined into one metal4 plate over the gaps between the units (a
        # narrow bridge across a gap would leave notches by the wide-metal4 spacing, met4.5a)
        lassign [lindex $tops end] tw ty0 - ty1
        bpk::paint m4 $tw $ty0 [lindex $tops 0 2] $ty1
        # metal4 stub: from the stack's via3 west onto the top plate
        bpk::paint m4 {*}[{*}$box $tw 0 [expr {$u_v3 - $m4v3}] [expr {$u_v3 + $v3 + $m4v3}]]
    }
    return [dict create caps $caps stack_x [list [bpk::nm_to_um $ix0] 0.000] shield_pin [list $ix0 0]]
}

# The -option value pairs of ARGS whose names are in NAMES (a dict, last one wins)
proc bpk::shield::pick {arglist names} {
    set out [dict create]
    if {[llength $arglist] % 2} { return $out }
    foreach {k v} $arglist {
        if {$k in $names} { dict set out $k $v }
    }
    return $out
}
