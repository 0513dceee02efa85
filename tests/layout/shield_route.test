# Tests of the shielded-route generator (bpk::shield_route) and its crosstalk fixture
# (bpk::shield_xtalk), run in Magic by tests/all.tcl.
#
# Besides the parameter tests, two readings of the built layout:
#   - wires: the route layer's shapes (metal and the vias that carry it) joined into connected
#     pieces; a route has exactly four (two shield wires, P, N), each labelled with one name at
#     both ends of the path, and no two pieces closer than -space, through every bend;
#   - nets: Magic extracts the built GDS in a separate process; every port is one node and
#     every node is a port. This stands in for signoff's lvs, which refuses a cell with no
#     device (the routes and the fixture are wires only).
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

# Magic's full DRC count of a cell open in this session
proc shield_test::drc_count {cell} {
    load $cell
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    drc off
    return $n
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
    list [shield_test::drc_count strial_route_min] [shield_test::wires strial_route_min m2 145]
} -result {0 ok}
test shield-space-step-under "a route with its shield spacing one grid step under the metal2 minimum fails, naming -space" -body {
    bpk_test::error_of {bpk::shield_route strial_route_bad -layer m2 -planes 1 -width 0.2 -space 0.135 \
        -swidth 0.34 -path {0 0 0 -20 20 -20}}
} -match glob -result "*-space*0.135*below the minimum 0.140*"
test shield-space-step-over-m3 "on metal3 with planes (metal2, metal4): one grid step over the minimum is DRC-clean" -body {
    bpk::shield_route strial_route_min -layer m3 -planes 1 -width 0.3 -space 0.305 -swidth 0.34 \
        -path {0 0 20 0 20 20 40 20}
    list [shield_test::drc_count strial_route_min] [shield_test::wires strial_route_min m3 305]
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
    list [shield_test::wires strial_route_min m2 140] [shield_test::drc_count strial_route_min]
} -result {ok 0}
test shield-bends-right-left "a right turn then a left one: the same" -body {
    bpk::shield_route strial_route_min -layer m3 -planes 0 -width 0.3 -space 0.3 -swidth 0.34 \
        -path {0 0 0 -20 20 -20 20 -40}
    list [shield_test::wires strial_route_min m3 300] [shield_test::drc_count strial_route_min]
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

# ---------------------------------------------------------------- nets (stands in for lvs)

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
    if {[lindex $call 0] in {bpk::shield_route bpk::shield_xtalk}} { lappend listed $name }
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
    test xtalk-victims-$name "$name: each victim runs the whole length at the metal2 minimum space outside its shield wire" -body {
        set ps [shield_test::pieces $name m2]
        set got {}
        foreach {victim side} {VICTIM_P P VICTIM_N N} {
            set v [lsearch -inline -index 1 -glob $ps "*$victim *"]
            set vr [lindex $v 0]
            # the shield wire beside it: the SHIELD piece nearest to it
            set best ""
            foreach p $ps {
                if {[lindex $p 1 0 0] ne "SHIELD"} continue
                set g [shield_test::gap $vr [lindex $p 0]]
                if {$best eq "" || $g < $best} { set best $g }
            }
            set xs [concat {*}[lmap r $vr {list [lindex $r 0] [lindex $r 2]}]]
            lappend got [format %.0f $best] [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        }
        set got
    } -result [list [bpk::rules::get m2_space] 100000 [bpk::rules::get m2_space] 100000]
}

bpk_test::ports_match shield shield_route

foreach t {strial_route strial_route_s strial_route_w strial_route_m3 strial_route_t strial_xtalk strial_xtalk_v} {
    bpk_test::cleanup_trials $t
}
foreach f [glob -nocomplain [file join $bpk_test::root build * strial_route_cut.*] \
        [file join $bpk_test::root build views * strial_route_cut.*]] {
    file delete $f
}
cleanupTests
