# bpk::diffpair_cc (runs in Magic)
source [file join [file dirname [file normalize [info script]]] common.tcl]

set args_ok {-type n -w 1.0 -l 0.5 -nf 8}
bpk_test::standard diffpair bpk::diffpair_cc dtrial_dp $args_ok w 0.42 nf
bpk_test::standard diffpair-l bpk::diffpair_cc dtrial_dpl {-type p -w 1.0 -nf 8} l 0.15 w

# ---- the other limits: a case just past each
proc dp_error {args} { bpk_test::error_of [list bpk::diffpair_cc dtrial_dp_bad {*}$args] }
test diffpair-nf-below "-nf 4, below the minimum 8, fails naming it" -body {
    dp_error -nf 4
} -match glob -result "*-nf*below the minimum 8*"
test diffpair-nf-not-multiple "-nf 12 (not a multiple of 8) fails naming it" -body {
    dp_error -nf 12
} -match glob -result "*-nf*12*multiple of 8*"
test diffpair-nf-max-passes "-nf 64, the maximum, builds" -body {
    bpk::diffpair_cc dtrial_dp_min -w 0.42 -l 0.15 -nf 64
    file exists [file join $bpk_test::root build gds dtrial_dp_min.gds]
} -result 1
test diffpair-nf-above "-nf 72, above the maximum 64, fails naming it" -body {
    dp_error -nf 72
} -match glob -result "*-nf*above the maximum 64*"
test diffpair-nf-garbled "a garbled -nf fails naming it" -body {
    dp_error -nf 8x
} -match glob -result "*-nf*not a whole number*"
test diffpair-dummies-zero "-dummies 0 fails (every row end has a dummy)" -body {
    dp_error -dummies 0
} -match glob -result "*-dummies*below the minimum 1*"
test diffpair-dummies-max "-dummies 4 builds, 5 fails" -body {
    bpk::diffpair_cc dtrial_dp_min -dummies 4
    list [file exists [file join $bpk_test::root build gds dtrial_dp_min.gds]] [dp_error -dummies 5]
} -match glob -result "1 *-dummies*above the maximum 4*"
test diffpair-type-unknown "-type q fails naming it" -body {
    dp_error -type q
} -match glob -result "*-type*'q' is not one of n, p*"
test diffpair-missing-value "an option without its value fails" -body {
    dp_error -nf
} -match glob -result "*options come in pairs*"

# ---- patterns
test diffpair-pattern-garbled "a pattern with letters other than A and B fails naming -pattern" -body {
    dp_error -pattern {ABCA BAAB}
} -match glob -result "*-pattern*other than A and B*"
test diffpair-pattern-one-row "a one-row pattern fails naming -pattern" -body {
    dp_error -pattern {ABBA}
} -match glob -result "*-pattern*not two rows*"
test diffpair-pattern-length "a row of the wrong length fails naming -pattern" -body {
    dp_error -nf 8 -pattern {ABBAABBA BAABBAAB}
} -match glob -result "*-pattern*8 units*asks for 4*"
test diffpair-pattern-uneven-aabb "AABB over AABB is not common-centroid and fails" -body {
    dp_error -pattern {AABB AABB}
} -match glob -result "*-pattern*not common-centroid*"
test diffpair-pattern-uneven-bbaa "BBAA over BBAA (the other order) fails too" -body {
    dp_error -pattern {BBAA BBAA}
} -match glob -result "*-pattern*not common-centroid*"
test diffpair-pattern-row-counts "a row with three A and one B fails" -body {
    dp_error -pattern {AABA BBAB}
} -match glob -result "*-pattern*not common-centroid*3 A and 1 B*"
test diffpair-pattern-not-symmetric "AABB over BBAA is common-centroid but not symmetric: refused" -body {
    dp_error -pattern {AABB BBAA}
} -match glob -result "*-pattern*read the same both ways*"
test diffpair-pattern-other-passes "AABBBBAA over BBAAAABB builds and is common-centroid" -body {
    set r [bpk::diffpair_cc dtrial_dp_min -nf 16 -pattern {AABBBBAA BBAAAABB}]
    expr {[bpk::common_centroid [dict get $r fingers] DA DB] <= 5}
} -result 1

# ---- the centroid check itself (bpk::common_centroid), on finger lists {owner x y}
test centroid-aabb-fails "the check fails an uneven row AABB" -body {
    bpk_test::error_of {bpk::common_centroid {{A 0 0} {A 1000 0} {B 2000 0} {B 3000 0}} A B}
} -match glob -result "*not common-centroid*2000.0 nm apart*"
test centroid-bbaa-fails "the check fails BBAA (the other order)" -body {
    bpk_test::error_of {bpk::common_centroid {{B 0 0} {B 1000 0} {A 2000 0} {A 3000 0}} A B}
} -match glob -result "*not common-centroid*2000.0 nm apart*"
test centroid-abba-passes "the check passes ABBA (offset 0)" -body {
    bpk::common_centroid {{A 0 0} {B 1000 0} {B 2000 0} {A 3000 0}} A B
} -result 0.0
test centroid-at-grid-passes "a centroid offset of exactly one grid step (5 nm) passes" -body {
    bpk::common_centroid {{A 0 0} {B 5 0}} A B
} -result 5.0
test centroid-past-grid-fails "an offset of 5.5 nm, just past the grid, fails" -body {
    bpk_test::error_of {bpk::common_centroid {{A 0 0} {B 5.5 0}} A B}
} -match glob -result "*not common-centroid*5.5 nm*"
test centroid-y-fails "an offset in y alone fails (rows unevenly shared)" -body {
    bpk_test::error_of {bpk::common_centroid {{A 0 0} {A 0 0} {B 0 0} {B 0 2000}} A B}
} -match glob -result "*not common-centroid*"
test centroid-missing-device "a list with no finger of B fails" -body {
    bpk_test::error_of {bpk::common_centroid {{A 0 0} {A 10 0}} A B}
} -match glob -result "*no finger of B*"
test centroid-unequal-counts "unequal finger counts fail" -body {
    bpk_test::error_of {bpk::common_centroid {{A 0 0} {B 0 0} {B 0 0}} A B}
} -match glob -result "*A has 1 fingers and B has 2*"
test centroid-garbled "a finger with a garbled position fails" -body {
    bpk_test::error_of {bpk::common_centroid {{A 0 0} {B x1 0}} A B}
} -match glob -result "*has no x and y*"

# ---- every listed cell: common-centroid placement, device sizes, and the same wiring
set dp_cells {}
dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] eq "bpk::diffpair_cc"} { lappend dp_cells $name }
}

# Wiring capacitance of a built cell as Magic extracts it from the GDS (the way signoff's
# pex does): a dict {net1 net2} -> fF, the pair sorted. A separate Magic process reads the
# GDS, so the check sees what signoff sees.
proc dp_wiring {cell} {
    set dir [file join $bpk_test::root build tests diffpair_cc_ext]
    file mkdir $dir
    set script [file join $dir $cell.tcl]
    set f [open $script w]
    puts $f "cd [list $dir]\ngds read [list [file join $bpk_test::root build gds $cell.gds]]\nload $cell\nselect top cell\nextract all\next2spice cthresh 0\next2spice -o [list [file join $dir $cell.spice]]\nquit -noprompt"
    close $f
    file delete [file join $dir $cell.spice]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > [file join $dir $cell.log] 2>@1}
    if {![file exists [file join $dir $cell.spice]]} { error "Magic extracted no netlist of $cell" }
    return [dp_parse_caps [bpk_test::slurp [file join $dir $cell.spice]]]
}

# The capacitors of a SPICE netlist: a dict {net1 net2} -> fF (the pair sorted). Fails on a
# value it can't read, and when there is none.
proc dp_parse_caps {text} {
    set scale [dict create a 1e-3 f 1 p 1e3 n 1e6]
    set caps [dict create]
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {![regexp {^([0-9.eE+-]+)([afpn]?)$} $v -> num unit] || ![string is double -strict $num]} {
            error "unread capacitance '$line'"
        }
        set fF [expr {$num * ($unit eq "" ? 1e15 : [dict get $scale $unit])}]
        dict set caps [lsort [list $a $b]] $fF
    }
    if {[dict size $caps] == 0} { error "no capacitance in the extracted netlist" }
    return $caps
}

# Compares each capacitance of a net of A with its image, A and B exchanged: "same" when
# every pair agrees within 1 %, else what differs. Fails when a capacitance has no image or
# fewer than 4 pairs were compared.
proc dp_symmetry {caps} {
    set swap {DA DB DB DA GA GB GB GA}
    set worst 0.0
    set where ""
    set compared 0
    dict for {pair c} $caps {
        set image [lsort [lmap n $pair {string map $swap $n}]]
        if {$image eq $pair} continue
        if {![dict exists $caps $image]} { error "no image of $pair ($c fF)" }
        set c2 [dict get $caps $image]
        set d [expr {abs($c - $c2) / max($c, $c2)}]
        if {$d > $worst} { set worst $d; set where "$pair $c fF, $image $c2 fF" }
        incr compared
    }
    if {$compared < 4} { error "only $compared capacitances compared" }
    expr {$worst <= 0.01 ? "same" : "differ by [format %.1f [expr {100 * $worst}]] %: $where"}
}

test diffpair-symmetry-a-larger "the comparison finds DA's capacitance 2 % above DB's" -body {
    dp_symmetry {{B DA} 1.02 {B DB} 1.0 {DA GA} 1.0 {DB GB} 1.0}
} -match glob -result "differ by 2.0 %*"
test diffpair-symmetry-b-larger "and DB's 2 % above DA's (the other order)" -body {
    dp_symmetry {{B DA} 1.0 {B DB} 1.02 {DA GA} 1.0 {DB GB} 1.0}
} -match glob -result "differ by 2.0 %*"
test diffpair-symmetry-within "0.9 % apart passes (within 1 %)" -body {
    dp_symmetry {{B DA} 1.0 {B DB} 1.009 {DA GA} 1.0 {DB GB} 1.0}
} -result same
test diffpair-symmetry-no-image "a capacitance of DA with no image on DB fails" -body {
    bpk_test::error_of {dp_symmetry {{B DA} 1.0 {DA GA} 1.0 {DB GB} 1.0 {GA S} 1.0 {GB S} 1.0}}
} -match glob -result "*no image of B DA*"

foreach cell $dp_cells {
    test diffpair-centroid-$cell "$cell: A's and B's fingers share one centroid within the grid" -body {
        set call [dict get $bpk::cells::list $cell]
        set r [{*}[lindex $call 0] $cell {*}[lrange $call 1 end]]
        expr {[bpk::common_centroid [dict get $r fingers] DA DB] <= 5}
    } -result 1
    test diffpair-devices-$cell "$cell: each device has nf fingers in the placement and in the netlist" -body {
        set call [dict get $bpk::cells::list $cell]
        set nf [dict get [lrange $call 1 end] -nf]
        set r [{*}[lindex $call 0] $cell {*}[lrange $call 1 end]]
        set count [dict create]
        foreach f [dict get $r fingers] { dict incr count [lindex $f 0] }
        set text [bpk_test::slurp [file join $bpk_test::root build views spice $cell.spice]]
        set got [list [dict get $count DA] [dict get $count DB] \
            [regexp "XMA DA GA S B \\S+ L=\\S+ W=\\S+ nf=1 m=$nf\n" $text] \
            [regexp "XMB DB GB S B \\S+ L=\\S+ W=\\S+ nf=1 m=$nf\n" $text]]
        expr {$got eq [list $nf $nf 1 1] ? "ok" : "nf $nf: got $got"}
    } -result ok
    test diffpair-same-wiring-$cell "$cell: DA and DB (and GA and GB) see the same extracted wiring, within 1 %" -body {
        dp_symmetry [dp_wiring $cell]
    } -result same
}

test diffpair-wiring-garbled "a capacitance that can't be read fails the wiring check" -body {
    bpk_test::error_of {dp_parse_caps "C0 DA B 0.28f\nC1 DA DB 2.3xf\n"}
} -result {unread capacitance 'C1 DA DB 2.3xf'}
test diffpair-wiring-empty "a netlist with no capacitance fails the wiring check" -body {
    bpk_test::error_of {dp_parse_caps "X0 DA GA S B nfet\n"}
} -match glob -result "*no capacitance*"
test diffpair-wiring-units "capacitance units are read (0.5p = 500 fF, 2f = 2 fF, 3e-15 = 3 fF)" -body {
    set c [dp_parse_caps "C0 A B 0.5p\nC1 B C 2f\nC2 C D 3e-15\n"]
    lmap k {{A B} {B C} {C D}} {format %.3f [dict get $c $k]}
} -result {500.000 2.000 3.000}

# ---- latch-up reach: rails above and below and a tap between the rows
test diffpair-reach-n-inside "-type n -w 27.58 builds" -body {
    bpk::diffpair_cc dtrial_dp_min -type n -w 27.58 -l 0.15 -nf 8
    file exists [file join $bpk_test::root build gds dtrial_dp_min.gds]
} -result 1
test diffpair-reach-n-past "-type n -w 27.585 is refused, naming -w and LU.2" -body {
    dp_error -type n -w 27.585 -l 0.15 -nf 8
} -match glob -result "bpk::diffpair_cc: -w: with fingers of 27.585 um, N-diffusion lies farther than 14.915 um from every p-tap contact (cifmaxwidth (LU.2)*"
test diffpair-reach-p-inside "-type p -w 27.535 builds" -body {
    bpk::diffpair_cc dtrial_dp_min -type p -w 27.535 -l 0.15 -nf 8
    file exists [file join $bpk_test::root build gds dtrial_dp_min.gds]
} -result 1
test diffpair-reach-p-past "-type p -w 27.54 is refused, naming -w and LU.3" -body {
    dp_error -type p -w 27.54 -l 0.15 -nf 8
} -match glob -result "bpk::diffpair_cc: -w: with fingers of 27.540 um, P-diffusion lies farther than 14.915 um from every n-tap contact (cifmaxwidth (LU.3)*"

bpk_test::ports_match diffpair diffpair_cc
foreach n {dtrial_dp dtrial_dpl} { bpk_test::cleanup_trials $n }
cleanupTests
