# Shielded-route generator, its fixture and the crosstalk fixture (bpk::shield_route,
# bpk::shield_route_fixture, bpk::shield_xtalk)
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval shield_test {
    variable root $bpk_test::root
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    # the Magic layers that carry each route layer (the metal and the vias that contain it)
    variable carriers {m2 {metal2 via1 via2} m3 {metal3 via2 via3}}
}

# ---------------------------------------------------------------- wires, read from the .mag

# Connected pieces of the route layer of CELL: a list of {rects labels}, labels as
# {name x y} (nm). Rectangles join when they overlap or share an edge (a corner does not join).
proc shield_test::pieces {cell layer} {
    variable carriers
    set rects [bpk_test::mag_rects $cell [dict get $carriers $layer]]
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    proc find {i} {
        upvar up up
        while {$up($i) != $i} { set up($i) $up($up($i)); set i $up($i) }
        return $i
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)} {
                set a [find $i]; set b [find $j]
                if {$a != $b} { set up($a) $b }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find $i] [lindex $rects $i] }
    # labels on the route layer
    set labels {}
    set text [bpk_test::slurp [file join $bpk_test::root build mag $cell.mag]]
    set metal [lindex [dict get $carriers $layer] 0]
    # .mag units, as bpk_test::mag_rects reads them: 5 nm with 'magscale 1 2', else 10 nm
    set unit 10
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den]} { set unit [expr {10 * $num / $den}] }
    foreach line [split $text \n] {
        if {[regexp {^[rf]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $line -> l x0 y0 x1 y1 name]} {
            if {$l ne $metal} continue
            lappend labels [list $name [expr {($x0 + $x1) * $unit / 2}] [expr {($y0 + $y1) * $unit / 2}]]
        }
    }
    set out {}
    dict for {root rs} $groups {
        set mine {}
        foreach lab $labels {
            lassign $lab name x y
            foreach r $rs {
                lassign $r x0 y0 x1 y1
                if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { lappend mine $lab; break }
            }
        }
        lappend out [list $rs $mine]
    }
    return $out
}

# The smallest distance (nm) between two sets of rectangles (Euclidean, 0 when they touch).
proc shield_test::gap {ra rb} {
    set best ""
    foreach a $ra {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $rb {
            lassign $b bx0 by0 bx1 by1
            set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
            set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
            set d [expr {sqrt($dx * $dx + $dy * $dy)}]
            if {$best eq "" || $d < $best} { set best $d }
        }
    }
    return $best
}

# Judge the wires of a built route: "ok" or what is wrong.
#   four pieces; each labelled with one name only; P and N one piece each and each of the two
#   shield wires one piece, every piece labelled at both ends of the path (two labels); no two
#   pieces closer than SPACE (nm).
proc shield_test::wires {cell layer space} {
    set ps [shield_test::pieces $cell $layer]
    set problems {}
    if {[llength $ps] != 4} { lappend problems "[llength $ps] pieces on $layer, not 4" }
    set count [dict create]
    foreach p $ps {
        lassign $p rs labs
        set names [lsort -unique [lmap l $labs {lindex $l 0}]]
        if {[llength $names] != 1} {
            lappend problems "a piece carries labels {$names}"
            continue
        }
        dict incr count $names
        if {[llength $labs] != 2} { lappend problems "a piece of $names has [llength $labs] labels, not one at each end" }
    }
    foreach {name want} {P 1 N 1 SHIELD 2} {
        set have [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$have != $want} { lappend problems "$name is in $have pieces, not $want" }
    }
    for {set i 0} {$i < [llength $ps]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ps]} {incr j} {
            set g [shield_test::gap [lindex $ps $i 0] [lindex $ps $j 0]]
            if {$g < $space} { lappend problems "two pieces come within [format %.0f $g] nm (space $space nm)" }
        }
    }
    return [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
}


# ---------------------------------------------------------------- planes, read from the .mag

# The route's options and path from its call (the fixture's -load left out): {o pts}
proc shield_test::route_of {call} {
    set args {}
    foreach {k v} [lrange $call 1 end] { if {$k ne "-load"} { lappend args $k $v } }
    set gen bpk::shield_route
    set o [bpk::options $gen [list {path list {}} {length len 0 0} {*}[bpk::shield::section_spec]] $args]
    set o [bpk::shield::section $gen $o [bpk::shield::pick $args {-width -space -swidth}]]
    return [list $o [bpk::shield::path_points $gen $o]]
}

# Judge the shield planes of a built route: "ok" or what is wrong. On each plane layer the
# metal (with the vias in its plane) covers every segment's whole width and length, and
# what covers the path is one piece. CALL is the cell's generator call; DIR holds CELL.mag.
proc shield_test::planes {cell call {dir ""}} {
    lassign [shield_test::route_of $call] o pts
    if {![dict get $o planes]} { return ok }
    set carriers {m1 {metal1 viali via1} m2 {metal2 via1 via2} m3 {metal3 via2 via3} m4 {metal4 via3 via4}}
    lassign [dict get $o plane] plo phi
    set n [expr {[llength $pts] - 1}]
    set problems {}
    foreach layer [list [dict get $o below] [dict get $o above]] {
        set rects [bpk_test::mag_rects $cell [dict get $carriers $layer] $dir]
        set bands {}
        for {set i 0} {$i < $n} {incr i} {
            set band [bpk::shield::band_rect $pts $i $plo $phi]
            lappend bands $band
            lassign $band x0 y0 x1 y1
            set covered 0
            foreach r $rects {
                lassign $r a b c d
                set ox [expr {min($c, $x1) - max($a, $x0)}]
                set oy [expr {min($d, $y1) - max($b, $y0)}]
                if {$ox > 0 && $oy > 0} { set covered [expr {$covered + wide($ox) * $oy}] }
            }
            set missing [expr {wide($x1 - $x0) * ($y1 - $y0) - $covered}]
            if {$missing != 0} {
                lappend problems [format "the %s plane leaves %.4f um2 of segment %d bare" $layer [expr {$missing / 1e6}] [expr {$i + 1}]]
            }
        }
        set touching 0
        foreach piece [bpk_test::pieces $rects] {
            set hit 0
            foreach r $piece {
                lassign $r a b c d
                foreach band $bands {
                    lassign $band x0 y0 x1 y1
                    if {$a < $x1 && $c > $x0 && $b < $y1 && $d > $y0} { set hit 1 }
                }
            }
            incr touching $hit
        }
        if {$touching != 1} { lappend problems "the $layer plane is in $touching pieces" }
    }
    return [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
}

dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] ni {bpk::shield_route bpk::shield_route_fixture}} continue
    if {![dict get [lrange $call 1 end] -planes]} continue
    test shield-planes-$name "$name: each shield plane covers the whole path in one piece" -body {
        bpk::cells::build [list $name]
        shield_test::planes $name $call
    } -result ok
}
test shield-planes-notch-found "the plane reading finds a notch that does not cut the plane through" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 1 -width 0.2 -space 0.2 -swidth 0.34 -length 20
    bpk::erase m3 9000 -200 9500 200
    bpk::finish
    shield_test::planes strial_route_cut {bpk::shield_route -layer m2 -planes 1 -width 0.2 -space 0.2 -swidth 0.34 -length 20}
} -match glob -result "the m3 plane leaves 0.2000 um2 of segment 1 bare"
test shield-planes-missing "the plane reading fails on a missing layout" -body {
    bpk_test::error_of {shield_test::planes strial_route_none {bpk::shield_route -layer m2 -planes 1 -length 20}}
} -match glob -result "*strial_route_none.mag*"

# ---- seeded fault m30 (seed 20261220): a 0.3 um cut across the metal2 plane of the long
#      metal3 route. Both pieces stay tied to the shield wires, so lvs can't see it.
test shield-fault-m30-plane-check "m30: the plane reading finds the cut plane" -body {
    set case [bpk_test::fault_case m30]
    set cell [dict get $case cell]
    bpk::cells::build [list $cell]
    set dir [bpk_test::fault_copy m30 $cell]
    shield_test::planes $cell [dict get $bpk::cells::list $cell] [file join $dir mag]
} -match glob -result "the m2 plane leaves 0.7500 um2 of segment 3 bare; the m2 plane is in 2 pieces"
test shield-fault-m30-fixture "m30 on the route's fixture: the plane reading finds it there too" -body {
    set case [bpk_test::fault_case m30]
    set cell [dict get $case fixture]
    bpk::cells::build [list $cell]
    set dir [bpk_test::fault_copy m30 $cell]
    shield_test::planes $cell [dict get $bpk::cells::list $cell] [file join $dir mag]
} -match glob -result "the m2 plane leaves 0.7500 um2 of segment 3 bare; the m2 plane is in 2 pieces"
test shield-fault-cut-off-plane "a cut case where the layer is not drawn fails" -body {
    set f [file join $bpk_test::root tests cases fault_strial.txt]
    set h [open $f w]
    puts $h "cell shield_route_m3pl_w0p4_s0p3_800um_b2\nfixture shield_route_m3pl_w0p4_s0p3_800um_b2_mim\ncut metal2 298.750 -191.250 600.000 -188.750 492.935 493.235"
    close $h
    set msg [bpk_test::error_of {bpk_test::fault_copy strial shield_route_m3pl_w0p4_s0p3_800um_b2}]
    file delete $f
    set msg
} -match glob -result "*has no metal2 over the whole cut*"

# ---- the route fixture's loads, and edges found by seeded draws
test shield-fixture-loads-meet "a fixture whose two ends' loads would meet is refused, naming -path and capm.11" -body {
    bpk_test::error_of {bpk::shield_route_fixture strial_route_bad -layer m3 -planes 1 -width 0.75 -space 0.705 \
        -swidth 0.61 -path {0 0 0 -23.44 30.125 -23.44 30.125 8.2 2.375 8.2}}
} -match glob -result "*-path: the loads at the path's two ends come within 1.340 um*capm.11*"
test shield-fixture-loads-segment "a fixture whose loads would meet another segment is refused" -body {
    bpk_test::error_of {bpk::shield_route_fixture strial_route_bad -layer m2 -planes 1 -width 0.2 -space 0.2 \
        -swidth 0.34 -path {0 0 30 0 30 -6 -20 -6}}
} -match glob -result "*-path: the loads at the path's start come within 1.340 um of segment 3*"
test shield-ties-short-segment "a segment with room for barely two tie stacks gets one, clean in Magic's full DRC" -body {
    bpk::shield_route strial_route_min -layer m3 -planes 1 -width 0.775 -space 0.52 -swidth 0.98 \
        -path {0 0 0 -4.615 -6.95 -4.615}
    bpk_test::drc_count_gds strial_route_min
} -result 0

test xtalk-wide-spine "a crosstalk fixture 4.58 um wide keeps its victims' metal3 islands the wide spacing off the spine, clean in Magic's full DRC" -body {
    bpk::shield_xtalk strial_xtalk_min -layer m2 -planes 0 -width 1.2 -space 0.5 -swidth 0.34 -length 30 \
        -loadw 4.0 -loadl 4.0 -loadunits 1
    bpk_test::drc_count_gds strial_xtalk_min
} -result 0

# ---- planes wider than 3 um keep the wide-metal spacing between legs (met3.3d on metal3,
#      met4.5b on metal4): refused at 0.3 um, drawn clean at 0.4 um; planes exactly 3.0 um
#      wide keep the plain spacing
foreach {layer rule} {m2 met3.3d m3 met4.5b} {
    test shield-wide-planes-refused-$layer "on $layer: 5.66 um planes with legs 0.3 um apart are refused, naming -path and $rule" -body {
        bpk_test::error_of [list bpk::shield_route strial_route_bad -layer $layer -planes 1 -width 1.0 -space 1.0 \
            -swidth 0.33 -tie 20 -path {0 0 50 0 50 -5.96 0 -5.96}]
    } -match glob -result "*-path*($rule)*5.660 um wide*"
    test shield-wide-planes-clean-$layer "on $layer: the same planes with legs 0.4 um apart build, clean in Magic's full DRC" -body {
        bpk::shield_route strial_route_min -layer $layer -planes 1 -width 1.0 -space 1.0 \
            -swidth 0.33 -tie 20 -path {0 0 50 0 50 -6.06 0 -6.06}
        bpk_test::drc_count_gds strial_route_min
    } -result 0
    test shield-wide-planes-3p0-$layer "on $layer: planes exactly 3.0 um wide with legs 0.3 um apart build, clean" -body {
        set r [bpk::shield_route strial_route_min -layer $layer -planes 1 -width 0.57 -space 0.4 \
            -swidth 0.33 -path {0 0 50 0 50 -3.3 0 -3.3}]
        list [dict get $r width_um] [bpk_test::drc_count_gds strial_route_min]
    } -result {3.000 0}
    test shield-wide-planes-3p01-$layer "on $layer: planes 3.01 um wide with legs 0.3 um apart are refused" -body {
        bpk_test::error_of [list bpk::shield_route strial_route_bad -layer $layer -planes 1 -width 0.575 -space 0.4 \
            -swidth 0.33 -path {0 0 50 0 50 -3.31 0 -3.31}]
    } -match glob -result "*-path*($rule)*3.010 um wide*"
}

# ---------------------------------------------------------------- nets, extracted from the GDS

# Extract build/gds/CELL.gds in a separate Magic process (as drawn, capacitance only) and
# return its .ext text. Fails when Magic writes no .ext.
proc shield_test::extract {cell} {
    variable magicrc
    set dir [file join $bpk_test::root build tests shield_ext $cell]
    file delete -force $dir
    file mkdir $dir
    set gds [file join $bpk_test::root build gds $cell.gds]
    if {![file exists $gds]} { error "no GDS $gds" }
    set f [open [file join $dir ext.tcl] w]
    puts $f "drc off\ngds read [list $gds]\nload [list $cell]\nselect top cell\nextract do local\nextract no resistance\nextract all\nquit -noprompt"
    close $f
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $magicrc ext.tcl < /dev/null > ext.log 2>@1}
    cd $here
    set ext [file join $dir $cell.ext]
    if {![file exists $ext]} { error "Magic wrote no $ext (see [file join $dir ext.log])" }
    return [bpk_test::slurp $ext]
}

# Judge the nets of an extracted cell against PORTS: "ok" or what is wrong. Every port is on
# exactly one node, every node carries a port's name, and no two ports share a node.
proc shield_test::nets {ext ports} {
    set problems {}
    set nodes [dict create]
    foreach line [split $ext \n] {
        if {[regexp {^node\s+"([^"]+)"} $line -> name]} { dict incr nodes $name }
        if {[regexp {^equiv\s+"([^"]+)"\s+"([^"]+)"} $line -> a b]} {
            lappend problems "$a and $b are one node"
        }
    }
    foreach p $ports {
        set k [expr {[dict exists $nodes $p] ? [dict get $nodes $p] : 0}]
        if {$k != 1} { lappend problems "$p is $k nodes" }
    }
    dict for {name k} $nodes {
        if {$name ni $ports} { lappend problems "node $name is no port" }
    }
    return [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
}

# ---------------------------------------------------------------- the fixture's loads

# MiM units of a netlist's TEXT: {top bottom w l} for each unit (um), a line with m=N giving
# N units. Fails on a MiM line whose W, L or m can't be read.
proc shield_test::mim_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1(\s.*)?$} $line -> top bot pars]} continue
        set p [dict create m 1]
        foreach kv [regexp -all -inline {\S+=\S+} $pars] {
            lassign [split $kv =] k v
            dict set p [string tolower $k] $v
        }
        foreach k {w l m} {
            if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]]} {
                error "cannot read $k in the MiM line '$line'"
            }
        }
        for {set i 0} {$i < [dict get $p m]} {incr i} {
            lappend out [list $top $bot [dict get $p w] [dict get $p l]]
        }
    }
    return $out
}

# MiM units of the built CELL as Magic extracts its GDS in a separate process (ext2spice,
# sizes in um): {top bottom w l} each.
proc shield_test::mims {cell} {
    variable magicrc
    set dir [file join $bpk_test::root build tests shield_mim $cell]
    file delete -force $dir
    file mkdir $dir
    set gds [file join $bpk_test::root build gds $cell.gds]
    if {![file exists $gds]} { error "no GDS $gds" }
    set f [open [file join $dir ext.tcl] w]
    puts $f "drc off\ngds read [list $gds]\nload [list $cell]\nselect top cell\nextract do local\nextract no resistance\nextract all\next2spice lvs\next2spice -o [list $cell.spice]\nquit -noprompt"
    close $f
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $magicrc ext.tcl < /dev/null > ext.log 2>@1}
    cd $here
    set sp [file join $dir $cell.spice]
    if {![file exists $sp]} { error "Magic wrote no $sp (see [file join $dir ext.log])" }
    return [shield_test::mim_lines [bpk_test::slurp $sp]]
}

# The loads of a list of units: {top bottom units hand_fF} for each pair of plates, sorted;
# hand = carea * w * l + cperi * 2 (w + l) a unit, the kit's figures (Magic's device
# defaults for sky130_fd_pr__cap_mim_m3_1: carea 2.00 fF/um2, cperi 0.19 fF/um).
proc shield_test::load_groups {units} {
    set d [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set carea [dict get $d carea]
    set cperi [dict get $d cperi]
    set g [dict create]
    foreach u $units {
        lassign $u top bot w l
        set c [expr {$carea * $w * $l + $cperi * 2 * ($w + $l)}]
        set key [list $top $bot]
        if {![dict exists $g $key]} { dict set g $key {0 0.0} }
        lassign [dict get $g $key] n sum
        dict set g $key [list [incr n] [expr {$sum + $c}]]
    }
    set out {}
    dict for {key v} $g {
        lassign $v n sum
        lappend out [list {*}$key $n [format %.1f $sum]]
    }
    return [lsort $out]
}

# Judge the loads: "ok" or what is wrong. Exactly two loads, VICTIM_P and VICTIM_N each on
# the top plate of one, SHIELD on both bottom plates, each 1 pF within 2 % (hand figure).
proc shield_test::load_check {units {nominal 1000.0} {tol 0.02}} {
    set groups [shield_test::load_groups $units]
    set problems {}
    set tops [lsort [lmap g $groups {lindex $g 0}]]
    if {$tops ne {VICTIM_N VICTIM_P}} { lappend problems "top plates {$tops}, not {VICTIM_N VICTIM_P}" }
    foreach g $groups {
        lassign $g top bot n ff
        if {$bot ne "SHIELD"} { lappend problems "the load on $top has its bottom plate on $bot" }
        if {abs($ff - $nominal) > $tol * $nominal} {
            lappend problems "the load on $top is $ff fF, not $nominal fF within [expr {$tol * 100}] %"
        }
    }
    return [expr {[llength $problems] ? [join $problems "; "] : "ok"}]
}

# ---------------------------------------------------------------- parameters

set route_args {-layer m2 -planes 1 -space 0.2 -swidth 0.34 -length 20}
bpk_test::standard shield bpk::shield_route strial_route $route_args width 0.14 space
bpk_test::standard shield-space bpk::shield_route strial_route_s \
    {-layer m2 -planes 1 -width 0.2 -swidth 0.34 -length 20} space 0.14 width
# with planes a via stack must fit across the shield wire: 0.28 um via2 plus 25 nm of metal3
# on each side (met3.4)
bpk_test::standard shield-swidth bpk::shield_route strial_route_w \
    {-layer m2 -planes 1 -width 0.2 -space 0.2 -length 20} swidth 0.33 tie
bpk_test::standard shield-m3 bpk::shield_route strial_route_m3 \
    {-layer m3 -planes 0 -width 0.3 -swidth 0.34 -length 20} space 0.3 width
test shield-m3-width-min "on metal3 the wire width's minimum is metal3's: 0.30 um builds, 0.295 um fails" -body {
    list [dict get [bpk::shield_route strial_route_m3_min -layer m3 -planes 0 -width 0.3 -space 0.3 -swidth 0.34 -length 20] cell] \
         [bpk_test::error_of {bpk::shield_route strial_route_m3_bad -layer m3 -planes 0 -width 0.295 -space 0.3 -swidth 0.34 -length 20}]
} -match glob -result "strial_route_m3_min *-width*0.295*below the minimum 0.300*met3.1*"
bpk_test::standard shield-tie bpk::shield_route strial_route_t $route_args tie 2.0 width
bpk_test::standard xtalk bpk::shield_xtalk strial_xtalk {-length 20} vspace 0.14 vwidth
bpk_test::standard xtalk-vwidth bpk::shield_xtalk strial_xtalk_v {-length 20} vwidth 0.14 vspace
# the loads' units: 2 um (capm.1, as the kit's generator states it) to 20 um (capm.6)
bpk_test::standard xtalk-loadw bpk::shield_xtalk strial_xtalk_lw {-length 20} loadw 2.0 loadl
bpk_test::standard xtalk-loadl bpk::shield_xtalk strial_xtalk_ll {-length 20} loadl 2.0 loadunits
test xtalk-load-max "a load unit 20 um on a side builds; 5 nm more fails, naming the option (capm.6)" -body {
    list [dict get [bpk::shield_xtalk strial_xtalk_min -length 20 -loadw 20.0 -loadl 20.0] cell] \
         [bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -loadw 20.005}] \
         [bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -loadl 20.005}]
} -match glob -result "strial_xtalk_min {*-loadw: 20.005 um is above the maximum 20.000 um*} {*-loadl: 20.005 um is above the maximum 20.000 um*}"
test xtalk-loadunits-limits "-loadunits 1 and 8 build; 0 and 9 fail, naming it" -body {
    list [dict get [bpk::shield_xtalk strial_xtalk_min -length 20 -loadunits 1 -loadw 2 -loadl 2] cell] \
         [dict get [bpk::shield_xtalk strial_xtalk_min -length 20 -loadunits 8 -loadw 2 -loadl 2] cell] \
         [bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -loadunits 0}] \
         [bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -loadunits 9}] \
         [bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -loadunits 2x}]
} -match glob -result "strial_xtalk_min strial_xtalk_min {*-loadunits*below the minimum 1*} {*-loadunits*above the maximum 8*} {*-loadunits*not a whole number*}"
test xtalk-layer-m3 "a metal3 fixture fails, naming -layer (its loads take metal3 and metal4)" -body {
    bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -layer m3}
} -match glob -result "*-layer*'m3'*metal3 and metal4*"
# without planes the shield wire holds the spine's via2 too: 0.28 um via2 and 25 nm of
# metal3 on each side (met3.4)
test xtalk-swidth-noplanes "without planes the fixture's shield wire holds 0.33 um (the spine's via2); 5 nm less fails, naming -swidth" -body {
    list [dict get [bpk::shield_xtalk strial_xtalk_min -length 20 -planes 0 -swidth 0.33] cell] \
         [bpk_test::error_of {bpk::shield_xtalk strial_xtalk_bad -length 20 -planes 0 -swidth 0.325}]
} -match glob -result "strial_xtalk_min {*-swidth: 0.325 um is below the minimum 0.330 um*via2 from the loads' spine*}"
# Magic's full DRC of the fixture at the corners of its options (signoff judges the listed one)
foreach {tag opts} {
    noplanes   {-planes 0 -width 0.14 -space 0.14 -swidth 0.33}
    small_load {-loadunits 1 -loadw 2.0 -loadl 2.0}
    far_wide   {-vspace 2.0 -vwidth 1.0 -loadunits 3 -loadw 20.0 -loadl 20.0}
    pulled_in  {-vspace 0.5 -vwidth 1.0}
} {
    test xtalk-drc-$tag "a fixture with $opts is DRC-clean, its nets whole" -body {
        bpk::shield_xtalk strial_xtalk_min -length 20 {*}$opts
        list [bpk_test::drc_count strial_xtalk_min] \
            [shield_test::nets [shield_test::extract strial_xtalk_min] {P N SHIELD VICTIM_P VICTIM_N}]
    } -result {0 ok}
}
test xtalk-loads-trial "a fixture with 3 units of 8 x 8 um a load: the netlist and the layout agree, victims on top plates" -body {
    bpk::shield_xtalk strial_xtalk_min -length 20 -loadunits 3 -loadw 8.0 -loadl 8.0
    set lines [shield_test::mim_lines [bpk_test::slurp [file join $bpk_test::root build views spice strial_xtalk_min.spice]]]
    set drawn [shield_test::mims strial_xtalk_min]
    list [shield_test::load_groups $lines] [expr {[shield_test::load_groups $drawn] eq [shield_test::load_groups $lines]}]
} -result {{{VICTIM_N SHIELD 3 402.2} {VICTIM_P SHIELD 3 402.2}} 1}
# the load check itself: just inside and just past 2 % on each side, a swapped plate, a
# missing load, a line that can't be read
proc shield_test::units_of {ffs {bot SHIELD}} {
    # one square unit a load, sized for the given hand figures (fF): 2 s^2 + 0.76 s = C
    set out {}
    foreach top {VICTIM_P VICTIM_N} ff $ffs {
        set side [expr {(-0.76 + sqrt(0.76 * 0.76 + 8.0 * $ff)) / 4.0}]
        lappend out [list $top $bot $side $side]
    }
    return $out
}
test xtalk-load-check-inside "loads of 981 and 1019 fF pass the 2 % check" -body {
    shield_test::load_check [shield_test::units_of {981 1019}]
} -result ok
test xtalk-load-check-low "a load of 979 fF fails (VICTIM_P side)" -body {
    shield_test::load_check [shield_test::units_of {979 1000}]
} -match glob -result "*load on VICTIM_P is 979.0 fF*"
test xtalk-load-check-high "a load of 1021 fF fails (VICTIM_N side)" -body {
    shield_test::load_check [shield_test::units_of {1000 1021}]
} -match glob -result "*load on VICTIM_N is 1021.0 fF*"
test xtalk-load-check-swapped "a load with the victim on its bottom plate fails" -body {
    shield_test::load_check [list {SHIELD VICTIM_P 15.625 15.625} {SHIELD VICTIM_P 15.625 15.625} \
        {VICTIM_N SHIELD 15.625 15.625} {VICTIM_N SHIELD 15.625 15.625}]
} -match glob -result "*top plates {SHIELD VICTIM_N}*bottom plate on VICTIM_P*"
test xtalk-load-check-missing "a fixture with one load fails" -body {
    shield_test::load_check [lrange [shield_test::units_of {1000 1000}] 0 0]
} -match glob -result "*top plates {VICTIM_P}*"
test xtalk-load-line-garbled "a MiM line whose size can't be read fails" -body {
    bpk_test::error_of {shield_test::mim_lines "XCP VICTIM_P SHIELD sky130_fd_pr__cap_mim_m3_1 W=15.6x L=15.625 MF=1 m=2"}
} -match glob -result "*cannot read w*"

test shield-same-bytes-next-second "the same parameters give the same GDS bytes a second later (Magic's write time is taken out)" -body {
    bpk::shield_route strial_route_twice -layer m2 -planes 1 -length 20
    set first [bpk_test::outputs strial_route_twice]
    after 1100
    bpk::shield_route strial_route_twice -layer m2 -planes 1 -length 20
    expr {$first eq [bpk_test::outputs strial_route_twice]}
} -result 1
test shield-steady-gds-broken "taking the write time out of a file that is no GDS fails" -body {
    set f [file join $bpk_test::root build tests strial_route_bad.gds]
    file mkdir [file dirname $f]
    set h [open $f wb]; puts -nonewline $h "\x00\x02\x00\x02garbage"; close $h
    set msg [bpk_test::error_of [list bpk::steady_gds $f]]
    file delete $f
    set msg
} -match glob -result "*broken record at byte 0*"

test shield-space-step-over "a route with its shield spacing one grid step over the metal2 minimum builds, DRC-clean with a bend" -body {
    bpk::shield_route strial_route_min -layer m2 -planes 1 -width 0.2 -space 0.145 -swidth 0.34 \
        -path {0 0 0 -20 20 -20}
    list [bpk_test::drc_count strial_route_min] [shield_test::wires strial_route_min m2 145]
} -result {0 ok}
test shield-space-step-under "a route with its shield spacing one grid step under the metal2 minimum fails, naming -space" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -layer m2 -planes 1 -width 0.2 -space 0.135 \
        -swidth 0.34 -path {0 0 0 -20 20 -20}}
} -match glob -result "*-space*0.135*below the minimum 0.140*"
test shield-space-step-over-m3 "on metal3 with planes (metal2, metal4): one grid step over the minimum is DRC-clean" -body {
    bpk::shield_route strial_route_min -layer m3 -planes 1 -width 0.3 -space 0.305 -swidth 0.34 \
        -path {0 0 20 0 20 20 40 20}
    list [bpk_test::drc_count strial_route_min] [shield_test::wires strial_route_min m3 305]
} -result {0 ok}
test shield-layer-unknown "a route layer outside m2 m3 fails, naming -layer" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -layer m1 -length 20}
} -match glob -result "*-layer*m1*not one of*"
test shield-planes-garbled "-planes other than 0 or 1 fails, naming it" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -planes yes -length 20}
} -match glob -result "*-planes*"
test shield-width-wide "a wire wider than 3 um (the wide-metal spacing rules) fails, naming -width" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -width 3.005 -length 50}
} -match glob -result "*-width*above the maximum 3.000*"
test shield-swidth-noplanes "without planes the shield wire still holds the end strap's via: 0.26 um via1 on metal2" -body {
    list [bpk_test::error_of {bpk::shield_route strial_route_bad -layer m2 -planes 0 -swidth 0.255 -length 20}] \
         [dict get [bpk::shield_route strial_route_min -layer m2 -planes 0 -swidth 0.26 -length 20] cell]
} -match glob -result {*-swidth*below the minimum 0.260* strial_route_min}

# ---------------------------------------------------------------- the path

test shield-path-odd "a path with an odd count of coordinates fails, naming -path" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20}}
} -match glob -result "*-path*not a list of two or more points*"
test shield-path-one-point "a path of one point fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0}}
} -match glob -result "*-path*two or more points*"
test shield-path-garbled "a garbled coordinate fails, naming -path" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 2O 0}}
} -match glob -result "*-path*'2O' is not a number*"
test shield-path-off-grid "a coordinate off the 5 nm grid fails, naming -path" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20.002 0}}
} -match glob -result "*-path*grid*"
test shield-path-diagonal "a diagonal segment fails, naming -path and the segment" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20 0 40 20}}
} -match glob -result "*-path*segment 2*not horizontal or vertical*"
test shield-path-no-bend "a point where the path goes straight on fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20 0 40 0}}
} -match glob -result "*-path*point 2 is no 90 degree bend*"
test shield-path-fold "a point where the path turns back fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20 0 10 0}}
} -match glob -result "*-path*point 2 is no 90 degree bend*"
test shield-path-short-segment "an inner segment shorter than its two half bends fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20 0 20 1 40 1}}
} -match glob -result "*-path*segment 2 is 1.000 um, below*"
test shield-path-short-end "an end segment too short for its label and via stack fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 0.5 0 0.5 20}}
} -match glob -result "*-path*segment 1 is 0.500 um, below*"
test shield-path-close-legs "two legs of a U closer than the planes' spacing fail" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -width 0.2 -space 0.2 -swidth 0.34 -path {0 0 20 0 20 1.9 0 1.9}}
} -match glob -result "*-path*segment*below*"
test shield-path-crossing "a path that comes back across itself fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 30 0 30 20 15 20 15 -20}}
} -match glob -result "*-path*segments 1 and 4 come within*"
test shield-path-and-length "-path and -length together fail" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -path {0 0 20 0} -length 20}
} -match glob -result "*-path and -length*"
test shield-no-path "neither -path nor -length fails" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad}
} -match glob -result "*-length*give a length*"

# ---------------------------------------------------------------- bends, read from the layout

test shield-bends-noplanes "two bends (left, then right) without planes: four continuous wires, spacing kept" -body {
    bpk::shield_route strial_route_min -layer m2 -planes 0 -width 0.14 -space 0.14 -swidth 0.26 \
        -path {0 0 20 0 20 20 40 20}
    list [shield_test::wires strial_route_min m2 140] [bpk_test::drc_count strial_route_min]
} -result {ok 0}
test shield-bends-right-left "a right turn then a left one: the same" -body {
    bpk::shield_route strial_route_min -layer m3 -planes 0 -width 0.3 -space 0.3 -swidth 0.34 \
        -path {0 0 0 -20 20 -20 20 -40}
    list [shield_test::wires strial_route_min m3 300] [bpk_test::drc_count strial_route_min]
} -result {ok 0}
# the wire check itself: a shield wire cut at a bend is found, and so is a gap under -space
test shield-wires-cut-found "the wire reading finds a shield wire cut through" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 0 -width 0.2 -space 0.2 -swidth 0.34 \
        -path {0 0 20 0 20 20}
    # the outer shield wire of the bend runs at y from -840 to -500 nm: cut it at x = 10 um
    bpk::erase m2 10000 -900 10500 -450
    bpk::finish
    shield_test::wires strial_route_cut m2 200
} -match glob -result "*5 pieces*SHIELD is in 3 pieces*"
test shield-wires-gap-found "the wire reading finds two wires closer than -space" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 0 -width 0.2 -space 0.2 -swidth 0.34 -length 20
    shield_test::wires strial_route_cut m2 205
} -match glob -result "*come within 200 nm (space 205 nm)*"
test shield-wires-short-found "the wire reading finds P and N joined" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 0 -width 0.2 -space 0.2 -swidth 0.34 -length 20
    bpk::paint m2 9000 -200 9500 200
    bpk::finish
    shield_test::wires strial_route_cut m2 200
} -match glob -result "*3 pieces*carries labels {N P}*"

# every listed cell: wires continuous through its bends, spacing kept
dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] ne "bpk::shield_route"} continue
    set opts [lrange $call 1 end]
    set layer [dict get $opts -layer]
    set space [expr {round([dict get $opts -space] * 1000)}]
    test shield-wires-$name "$name: four wires, each continuous from end to end through its bends, none closer than -space" -body {
        bpk::cells::build [list $name]
        shield_test::wires $name $layer $space
    } -result ok
}

# ---------------------------------------------------------------- nets, extracted

test shield-nets-cut-found "the net reading finds P cut in two" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 1 -width 0.2 -space 0.2 -swidth 0.34 -length 20
    bpk::erase m2 9000 100 9500 300
    bpk::finish
    shield_test::nets [shield_test::extract strial_route_cut] {P N SHIELD}
} -match glob -result "*P is 2 nodes*"
test shield-nets-short-found "the net reading finds P shorted to SHIELD" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 1 -width 0.2 -space 0.2 -swidth 0.34 -length 20
    bpk::paint m2 9000 100 9500 840
    bpk::finish
    shield_test::nets [shield_test::extract strial_route_cut] {P N SHIELD}
} -match regexp -result {(P is 0 nodes|SHIELD is 0 nodes|one node)}
test shield-nets-floating-found "the net reading finds a piece of metal that is no port" -body {
    bpk::shield_route strial_route_cut -layer m2 -planes 0 -width 0.2 -space 0.2 -swidth 0.34 -length 20
    bpk::paint m2 5000 2000 9000 2200
    bpk::finish
    shield_test::nets [shield_test::extract strial_route_cut] {P N SHIELD}
} -match glob -result "*is no port*"
test shield-nets-missing-gds "the net reading fails on a missing GDS" -body {
    bpk_test::error_of {shield_test::extract strial_route_none}
} -match glob -result "*no GDS*"
test shield-nets-noplanes-joined "without planes the end straps make the two shield wires one net" -body {
    bpk::shield_route strial_route_cut -layer m3 -planes 0 -width 0.3 -space 0.3 -swidth 0.34 -length 20
    shield_test::nets [shield_test::extract strial_route_cut] {P N SHIELD}
} -result ok

set listed {}
dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] in {bpk::shield_route bpk::shield_route_fixture bpk::shield_xtalk}} { lappend listed $name }
}
foreach name $listed {
    test shield-nets-$name "$name: extracted from its GDS, every port is one node and every node a port" -body {
        bpk::cells::build [list $name]
        set ports [bpk_test::spice_ports [file join $bpk_test::root build views spice $name.spice]]
        shield_test::nets [shield_test::extract $name] $ports
    } -result ok
}

# ---------------------------------------------------------------- the fixture

test xtalk-listed "one crosstalk fixture is listed, the path's cross-section, 100 um" -body {
    set fx {}
    dict for {name call} $bpk::cells::list {
        if {[lindex $call 0] eq "bpk::shield_xtalk"} { lappend fx $name $call }
    }
    set route [dict get $bpk::cells::list [dict get $bpk::cells::role phi_route]]
    set same 1
    foreach o {-layer -planes -width -space -swidth -tie} {
        if {[dict get [lrange [lindex $fx 1] 1 end] $o] ne [dict get [lrange $route 1 end] $o]} { set same 0 }
    }
    list [expr {[llength $fx] / 2}] $same [dict get [lrange [lindex $fx 1] 1 end] -length]
} -result {1 1 100}
foreach name $listed {
    if {![string match shield_xtalk_* $name]} continue
    test xtalk-ports-$name "$name: netlist ports equal the layout's port labels, in order" -body {
        bpk::cells::build [list $name]
        set sp [bpk_test::spice_ports [file join $bpk_test::root build views spice $name.spice]]
        set mag [bpk_test::mag_ports $name]
        list $sp [expr {$sp eq $mag ? "same" : "layout {$mag}"}]
    } -result {{P N SHIELD VICTIM_P VICTIM_N} same}
    # the fixture labels SHIELD once, on the metal3 spine of its loads: on metal2 its shield
    # wires are the two pieces with no label, and P, N and the victims one labelled piece each
    test xtalk-pieces-$name "$name: on metal2, P, N and each victim one labelled piece, and two unlabelled shield wires" -body {
        set ps [shield_test::pieces $name m2]
        set names {}
        foreach p $ps {
            set labs [lsort -unique [lmap l [lindex $p 1] {lindex $l 0}]]
            lappend names [expr {[llength $labs] ? $labs : "-"}]
        }
        lsort $names
    } -result {- - N P VICTIM_N VICTIM_P}
    # each victim: the whole length (x = 0 to 100 um) and on west to its load's via stack,
    # whose via2 lies centred in the metal3 island (max(via2 + 2 met3.4, via3) wide) that
    # ends at x = 0
    set iw [expr {max([bpk::rules::get via2_width] + 2 * [bpk::rules::get m3_via2_encl], [bpk::rules::get via3_width])}]
    set leg_x0 [bpk::snap_down [expr {-$iw + ($iw - [bpk::rules::get via2_width]) / 2}]]
    test xtalk-victims-$name "$name: each victim runs the whole length at the metal2 minimum space outside its shield wire, and on to its load's via stack" -body {
        set ps [shield_test::pieces $name m2]
        set got {}
        foreach {victim side} {VICTIM_P P VICTIM_N N} {
            set v [lsearch -inline -index 1 -glob $ps "*$victim *"]
            set vr [lindex $v 0]
            # the shield wire beside it: the unlabelled piece nearest to it
            set best ""
            foreach p $ps {
                if {[llength [lindex $p 1]]} continue
                set g [shield_test::gap $vr [lindex $p 0]]
                if {$best eq "" || $g < $best} { set best $g }
            }
            set xs [concat {*}[lmap r $vr {list [lindex $r 0] [lindex $r 2]}]]
            lappend got [format %.0f $best] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
        set got
    } -result [list [bpk::rules::get m2_space] $leg_x0 100000 [bpk::rules::get m2_space] $leg_x0 100000]

    test xtalk-loads-$name "$name: two MiM loads, in the netlist and in the layout, victims on the top plates, each 1 pF within 2 % of the kit's carea and cperi" -body {
        bpk::cells::build [list $name]
        set text [bpk_test::slurp [file join $bpk_test::root build views spice $name.spice]]
        set lines [shield_test::mim_lines $text]
        set drawn [shield_test::mims $name]
        list [shield_test::load_check $lines] [shield_test::load_check $drawn] \
            [expr {[shield_test::load_groups $lines] eq [shield_test::load_groups $drawn] ? "same" : "netlist [shield_test::load_groups $lines], layout [shield_test::load_groups $drawn]"}]
    } -result {ok ok same}
}

bpk_test::ports_match shield shield_route
bpk_test::ports_match shield-fixture shield_route_fixture

foreach t {strial_route strial_route_s strial_route_w strial_route_m3 strial_route_t strial_xtalk strial_xtalk_v strial_xtalk_lw strial_xtalk_ll} {
    bpk_test::cleanup_trials $t
}
foreach f [glob -nocomplain [file join $bpk_test::root build * strial_route_cut.*] \
        [file join $bpk_test::root build views * strial_route_cut.*]] {
    file delete $f
}
cleanupTests
