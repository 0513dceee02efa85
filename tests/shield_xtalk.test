# Tests of the crosstalk bench (xschem/tb_shield.sch, netlisted by make benches) and of the
# shield_removed fault (tests/faults/shield_removed.py), run in tclsh by tests/all.tcl.
#
# The bench is run here in ngspice on stand-in fixtures whose coupling is known and which
# carry their own 1 pF loads (as the fixture carries its MiMs), so its figure can be checked
# against C/(1 pF + C) * VDD: which victim, which sign, which unit. The fault is applied to a
# copy of the built fixture, which Magic extracts as signoff does; the bench on that copy must
# read the hand estimate Cc/(C_load + Cc) * VDD within 10 % (a factor of 2 or a wrong unit
# prefix is far outside), Cc its extracted P-to-victim capacitance and C_load all the rest of
# the victim's extracted capacitance: its MiM units at the kit's carea and cperi and its
# wiring to every other net.
package require tcltest 2
namespace import -force ::tcltest::*

namespace eval sx {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root build benches tb_shield.spice]
    variable work [file join $root build tests shield_xtalk]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable ngkit [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
    variable load 1e-12   ;# a stand-in fixture's victim load, F (the fixture's MiMs: 1 pF)
}

# The kit's typical MiM figures, read from its ngspice corner file: {carea F/um2 cperi F/um}
proc sx::mim_figures {} {
    variable ngkit
    set text [sx::slurp [file join $ngkit r+c res_typical__cap_typical__lin.spice]]
    foreach k {camimc cpmimc} {
        if {![regexp -nocase "\\m$k\\s*=\\s*(\\S+)" $text -> v($k)] || ![string is double -strict $v($k)]} {
            error "no $k in the kit's res_typical__cap_typical__lin.spice"
        }
    }
    return [list $v(camimc) $v(cpmimc)]
}

# The kit's typical models of what an extracted fixture holds (its MiMs): the tt corner's
# resistor and capacitor files and the MiM model, as the kit's tt library section includes them
proc sx::models {} {
    variable ngkit
    return [join [list ".param mc_mm_switch=0 mc_pr_switch=0" \
        ".include [file join $ngkit r+c res_typical__cap_typical.spice]" \
        ".include [file join $ngkit r+c res_typical__cap_typical__lin.spice]" \
        ".include [file join $ngkit capacitors sky130_fd_pr__model__cap_mim.model.spice]"] \n]
}

proc sx::slurp {file} {
    set f [open $file r]; set t [read $f]; close $f
    return $t
}

proc sx::spit {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f $text; close $f
}

# The bench deck without the .subckt blocks that its symbols bring (signoff drops them too)
proc sx::deck_body {} {
    variable deck
    set out {}
    set copy 0
    foreach line [split [sx::slurp $deck] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} { set copy 1 }
        if {$copy} {
            if {[regexp -nocase {^\.ends} $line]} { set copy 0 }
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# The fixture cell that the bench instantiates (its xdut line's last word)
proc sx::fixture {} {
    variable deck
    if {![file exists $deck]} { error "no bench netlist $deck (make benches)" }
    foreach line [split [sx::slurp $deck] \n] {
        if {[regexp -nocase {^xdut\s.*\s(\S+)\s*$} $line -> cell]} { return $cell }
    }
    error "no xdut line in $deck"
}

# Run the bench deck on DUT (the text of a .subckt of the fixture) at VDD, in its own folder,
# one ngspice thread. Returns the figure victim_uv; fails unless the run prints it exactly once.
proc sx::bench {name dut vdd} {
    variable deck
    variable work
    if {![file exists $deck]} { error "no bench netlist $deck (make benches)" }
    set dir [file join $work $name]
    file delete -force $dir
    sx::spit [file join $dir .spiceinit] "set num_threads=1\n"
    # the kit's models only where the fixture holds a kit device (stand-ins hold none)
    set models [expr {[string match -nocase *sky130_fd_pr__* $dut] ? "[sx::models]\n" : ""}]
    sx::spit [file join $dir run.sp] "* shield bench, run $name at $vdd V\n.param vdd=$vdd\n$models$dut\n[sx::deck_body]\n"
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b run.sp < /dev/null > run.log 2>@1}]
    cd $here
    set log [sx::slurp [file join $dir run.log]]
    set got [regexp -all -inline -line {^victim_uv\s*=\s*(\S+)} $log]
    if {[llength $got] != 2 || ![string is double -strict [lindex $got 1]]} {
        error "$name: the bench printed no single victim_uv (ngspice exit $rc; see [file join $dir run.log])"
    }
    return [lindex $got 1]
}

# A stand-in fixture: coupling capacitors from P to VICTIM_P and from N to VICTIM_N (F), each
# victim loaded with 1 pF to SHIELD as the fixture's MiMs load it (the bench adds no load);
# with INVERT, VICTIM_P is coupled from an inverted copy of P (a negative disturbance).
proc sx::standin {cpv cnv {invert 0}} {
    set cell [sx::fixture]
    set lines [list ".subckt $cell P N SHIELD VICTIM_P VICTIM_N"]
    if {$invert} {
        lappend lines "Einv PB 0 P 0 -1" "Cpv PB VICTIM_P $cpv"
    } else {
        lappend lines "Cpv P VICTIM_P $cpv"
    }
    lappend lines "Cnv N VICTIM_N $cnv" "Cps P SHIELD 20f" "Cns N SHIELD 20f" \
        "Cload_p VICTIM_P SHIELD $sx::load" "Cload_n VICTIM_N SHIELD $sx::load" ".ends $cell"
    return [join $lines \n]
}

# The hand estimate in uV: a step of VDD divided between C and the load (F; the stand-ins' 1 pF
# unless given)
proc sx::hand_uv {c vdd {cload ""}} {
    variable load
    if {$cload eq ""} { set cload $load }
    return [expr {$c / ($cload + $c) * $vdd * 1e6}]
}

proc sx::near {a b tol} {
    return [expr {abs($a - $b) <= $tol * abs($b) ? "near" : "$a is not within [expr {$tol * 100}] % of $b"}]
}

# ---------------------------------------------------------------- the bench's figure

test shield-bench-larger-p "the figure is the larger victim's peak: P side larger" -body {
    sx::near [sx::bench larger_p [sx::standin 5f 2f] 1.8] [sx::hand_uv 5e-15 1.8] 0.01
} -result near
test shield-bench-larger-n "the figure is the larger victim's peak: N side larger (N steps second)" -body {
    sx::near [sx::bench larger_n [sx::standin 2f 5f] 1.8] [sx::hand_uv 5e-15 1.8] 0.01
} -result near
test shield-bench-negative "a negative disturbance reads as its absolute peak" -body {
    sx::near [sx::bench negative [sx::standin 5f 1f 1] 1.8] [sx::hand_uv 5e-15 1.8] 0.01
} -result near
test shield-bench-vdd "the step is VDD: at 1.62 V the figure scales with it" -body {
    sx::near [sx::bench vdd_low [sx::standin 5f 2f] 1.62] [sx::hand_uv 5e-15 1.62] 0.01
} -result near
# just under and just over the row's 200 uV: the figure lands on the side the coupling puts it
set c195 [expr {195e-6 / 1.8 * 1e-12 / (1 - 195e-6 / 1.8)}]
set c205 [expr {205e-6 / 1.8 * 1e-12 / (1 - 205e-6 / 1.8)}]
test shield-bench-under-limit "a coupling worth 195 uV reads under 200 uV" -body {
    set v [sx::bench under [sx::standin $c195 0] 1.8]
    list [expr {$v < 200}] [sx::near $v 195 0.01]
} -result {1 near}
test shield-bench-over-limit "a coupling worth 205 uV reads over 200 uV" -body {
    set v [sx::bench over [sx::standin $c205 0] 1.8]
    list [expr {$v > 200}] [sx::near $v 205 0.01]
} -result {1 near}
test shield-bench-wrong-ports "a fixture with a port missing voids the run: no figure" -body {
    set cell [sx::fixture]
    catch {sx::bench wrong_ports ".subckt $cell P N SHIELD VICTIM_P\nCpv P VICTIM_P 5f\nCl VICTIM_P SHIELD 1p\n.ends $cell" 1.8} msg
    set msg
} -match glob -result "*printed no single victim_uv*"
test shield-bench-no-load "the bench adds no load of its own: a stand-in without loads reads far more than C/(1 pF + C) * VDD" -body {
    set cell [sx::fixture]
    set v [sx::bench no_load ".subckt $cell P N SHIELD VICTIM_P VICTIM_N\nCpv P VICTIM_P 5f\nCnv N VICTIM_N 2f\n.ends $cell" 1.8]
    expr {$v > 10 * [sx::hand_uv 5e-15 1.8]}
} -result 1
test shield-bench-missing-deck "a missing bench netlist fails" -body {
    set keep $sx::deck
    set sx::deck [file join $sx::work no_such_bench.spice]
    catch {sx::bench missing [sx::standin 5f 2f] 1.8} msg
    set sx::deck $keep
    set msg
} -match glob -result "*no bench netlist*"

# ---------------------------------------------------------------- the fault, against a hand estimate

# Extract a GDS as signoff does (Magic, flat, capacitance only, no threshold) and return
# {cell {{a b farads} ...}}, the substrate tied to ground as signoff ties an untapped one.
proc sx::extract {gds dir} {
    variable magicrc
    set cell [file rootname [file tail $gds]]
    file mkdir $dir
    sx::spit [file join $dir ext.tcl] [join [list "drc off" "gds read [list [file normalize $gds]]" \
        "load [list $cell]" "select top cell" "extract do local" "ext2spice lvs" "ext2spice cthresh 0" \
        "extract no resistance" "extract all" "ext2spice -o $cell.spice" "quit -noprompt"] \n]
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $magicrc ext.tcl < /dev/null > ext.log 2>@1}
    cd $here
    set sp [file join $dir $cell.spice]
    if {![file exists $sp]} { error "Magic wrote no netlist for $gds (see [file join $dir ext.log])" }
    set caps {}
    set body {}
    foreach line [split [sx::slurp $sp] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
            set f [sx::farads $v]
            lappend caps [list $a $b $f]
        }
    }
    return [list $cell $caps [sx::slurp $sp] [sx::mims [sx::slurp $sp]]]
}

# The MiM units of an extracted netlist: {top bottom w l} (um) a unit. Fails on a MiM line
# whose size can't be read.
proc sx::mims {spice} {
    set out {}
    foreach line [split $spice \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s(.*)$} $line -> top bot pars]} continue
        set w ""; set l ""; set m 1
        regexp -nocase {\mw=(\S+)} $pars -> w
        regexp -nocase {\ml=(\S+)} $pars -> l
        regexp -nocase {\mm=(\S+)} $pars -> m
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is integer -strict $m]} {
            error "cannot read the size of the MiM line '$line'"
        }
        for {set i 0} {$i < $m} {incr i} { lappend out [list $top $bot $w $l] }
    }
    return $out
}

# The load on victim NET, aggressor AGG apart (F): the MiM units with NET on a plate, at the
# kit's carea and cperi, and NET's extracted wiring to every net but AGG. Fails when NET is on
# no MiM (a fixture without its load).
proc sx::load_of {caps mims net agg} {
    lassign [sx::mim_figures] carea cperi
    set mim 0.0
    foreach u $mims {
        lassign $u top bot w l
        if {$net ni [list $top $bot]} continue
        set mim [expr {$mim + $carea * $w * $l + $cperi * 2 * ($w + $l)}]
    }
    if {$mim == 0} { error "$net is on no MiM" }
    set wiring 0.0
    foreach c $caps {
        lassign $c a b f
        if {$a eq $b || ($net ni [list $a $b])} continue
        if {$agg in [list $a $b]} continue
        set wiring [expr {$wiring + $f}]
    }
    return [list [expr {$mim + $wiring}] $mim $wiring]
}

# A SPICE value with a unit prefix (4.99005f) in F
proc sx::farads {v} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> n p]} { error "cannot read the value '$v'" }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18]
    set p [string tolower $p]
    if {![dict exists $scale $p]} { error "cannot read the unit of '$v'" }
    return [expr {$n * [dict get $scale $p]}]
}

# The total capacitance between nets A and B in a list of {a b farads}
proc sx::between {caps a b} {
    set sum 0.0
    foreach c $caps {
        lassign $c x y f
        if {($x eq $a && $y eq $b) || ($x eq $b && $y eq $a)} { set sum [expr {$sum + $f}] }
    }
    return $sum
}

# The fixture's ports in netlist order, from its netlist (build/views/spice)
proc sx::ports {cell} {
    variable root
    set sp [file join $root build views spice $cell.spice]
    if {![file exists $sp]} { error "no netlist $sp (make cells)" }
    foreach line [split [sx::slurp $sp] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} { return [string trim $ports] }
    }
    error "no .subckt line in $sp"
}

# The extracted netlist as a bench fixture: its substrate node tied to ground, and its ports
# put in the order of PORTS (Magic orders the ports of a GDS by its labels, the bench
# connects them by place). Fails when the extracted ports are not the same set.
proc sx::as_dut {spice ports} {
    set out {}
    foreach line [split $spice \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell have]} {
            if {[lsort $have] ne [lsort $ports]} {
                error "the extracted ports {$have} are not the fixture's {$ports}"
            }
            set line ".subckt $cell $ports"
        }
        if {[regexp -nocase {^\.ends} $line]} { lappend out "Rsub VSUBS 0 1m" }
        lappend out $line
    }
    return [join $out \n]
}

# A copy of the built fixture, with the fault applied; returns {gds script-output}
proc sx::faulted_copy {} {
    variable root
    variable work
    set cell [sx::fixture]
    set copy [file join $work fault_copy]
    file delete -force $copy
    file mkdir [file join $copy build gds]
    file copy [file join $root build gds $cell.gds] [file join $copy build gds]
    set here [pwd]
    cd $copy
    set rc [catch {exec klayout -b -r [file join $root tests faults shield_removed.py] < /dev/null 2>@1} out]
    cd $here
    if {$rc} { error "the fault script failed: $out" }
    return [list [file join $copy build gds $cell.gds] $out]
}

test shield-fault-cuts "the fault cuts both shield wires of the fixture copy, and only the copy" -body {
    set cell [sx::fixture]
    set before [sx::slurp [file join $sx::root build gds $cell.gds]]
    lassign [sx::faulted_copy] gds out
    list [regexp {cut 2 shield wires} $out] [expr {[sx::slurp [file join $sx::root build gds $cell.gds]] eq $before}]
} -result {1 1}

test shield-fault-hand "without its shield wires the fixture reads Cc/(C_load + Cc) * VDD within 10 %, far over 200 uV" -body {
    lassign [sx::faulted_copy] gds
    lassign [sx::extract $gds [file join $sx::work fault_ext]] cell caps spice mims
    set cc [sx::between $caps P VICTIM_P]
    lassign [sx::load_of $caps $mims VICTIM_P P] cload mim wiring
    set hand [sx::hand_uv $cc 1.8 $cload]
    set sim [sx::bench fault [sx::as_dut $spice [sx::ports $cell]] 1.8]
    # the fault is caught honestly: even at the lowest supply the estimate is far over the row
    list [sx::near $sim $hand 0.10] [expr {[sx::hand_uv $cc 1.62 $cload] > 10 * 200}] \
        [format "Cc %.3g fF, C_load %.4g fF (MiM %.4g, wiring %.3g)" [expr {$cc * 1e15}] [expr {$cload * 1e15}] [expr {$mim * 1e15}] [expr {$wiring * 1e15}]]
} -match glob -result {near 1 *}

test shield-fault-load "the fault copy keeps the loads: two MiM units on each victim, 1 pF each victim within 2 %" -body {
    lassign [sx::faulted_copy] gds
    lassign [sx::extract $gds [file join $sx::work fault_ext]] cell caps spice mims
    set out {}
    foreach v {VICTIM_P VICTIM_N} {
        set n [llength [lsearch -all -index 0 $mims $v]]
        lassign [sx::load_of $caps $mims $v P] - mim
        lappend out $n [sx::near $mim 1e-12 0.02]
    }
    set out
} -result {2 near 2 near}

test shield-fault-intact "the intact fixture: no extracted coupling from P to the victim, the bench far under 200 uV" -body {
    set cell [sx::fixture]
    lassign [sx::extract [file join $sx::root build gds $cell.gds] [file join $sx::work intact_ext]] cell caps spice
    set cc [sx::between $caps P VICTIM_P]
    set sim [sx::bench intact [sx::as_dut $spice [sx::ports $cell]] 1.8]
    list [expr {$cc < 1e-18}] [expr {$sim < 2}]
} -result {1 1}

test shield-load-of-none "a victim on no MiM fails the load reading" -body {
    catch {sx::load_of {{VICTIM_P SHIELD 50e-15}} {} VICTIM_P P} msg
    set msg
} -result "VICTIM_P is on no MiM"
test shield-load-of-sum "the load reading adds the MiM units and the wiring, not the aggressor's coupling" -body {
    lassign [sx::mim_figures] carea cperi
    set caps {{VICTIM_P SHIELD 50e-15} {P VICTIM_P 5e-15} {VICTIM_P VSUBS 6e-15} {N SHIELD 9e-15}}
    set mims {{VICTIM_P SHIELD 10 10} {VICTIM_N SHIELD 10 10}}
    lassign [sx::load_of $caps $mims VICTIM_P P] all mim wiring
    list [sx::near $mim [expr {$carea * 100 + $cperi * 40}] 1e-9] [sx::near $wiring 56e-15 1e-9]
} -result {near near}
test shield-mims-garbled "a MiM line whose size can't be read fails" -body {
    catch {sx::mims "X0 VICTIM_P SHIELD sky130_fd_pr__cap_mim_m3_1 l=15.6x w=15.625"} msg
    set msg
} -match glob -result "*cannot read the size*"
test shield-as-dut-ports "an extraction whose ports differ from the fixture's fails" -body {
    catch {sx::as_dut ".subckt f P N VICTIM_P SHIELD\n.ends" {P N SHIELD VICTIM_P VICTIM_N}} msg
    list [regexp {not the fixture's} $msg] \
        [regexp -line {^\.subckt f P N SHIELD VICTIM_P VICTIM_N$} [sx::as_dut ".subckt f P N VICTIM_P VICTIM_N SHIELD\n.ends" {P N SHIELD VICTIM_P VICTIM_N}]]
} -result {1 1}
test shield-near-limit "the 10 % comparison: 9.9 % off is near, 10.1 % off is not, in both orders" -body {
    list [sx::near 1.099 1.0 0.10] [string match "*not within*" [sx::near 1.101 1.0 0.10]] \
         [sx::near 0.901 1.0 0.10] [string match "*not within*" [sx::near 0.899 1.0 0.10]]
} -result {near 1 near 1}

test shield-bounce-ladder "the shield's own bounce with its resistance distributed along the route (tests/cases/shield_rc_ladder.sp), tied at both ends as in the path and at x = 0 only as signoff's bench ties the fixture, stays far under 200 uV at the loaded victim" -body {
    set dir [file join $sx::work ladder]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $dir
    catch {exec ngspice -b [file join $sx::root tests cases shield_rc_ladder.sp] < /dev/null 2>@1} log
    cd $here
    set loads [regexp -all -inline -line {^load_uv\s*=\s*(\S+)} $log]
    if {[llength $loads] != 4} { error "the ladder printed [expr {[llength $loads] / 2}] load_uv, not 2: $log" }
    set both [lindex $loads 1]
    set one [lindex $loads 3]
    # tied at both ends the bounce is smaller than tied at one; both far under the row
    list [expr {$both > 0 && $both < $one}] [expr {$one < 200 / 10}]
} -result {1 1}

test shield-fault-no-fixture "the fault script fails where there is no fixture to damage" -body {
    set dir [file join $sx::work fault_empty]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $dir
    set rc [catch {exec klayout -b -r [file join $sx::root tests faults shield_removed.py] < /dev/null 2>@1} out]
    cd $here
    list $rc [regexp {no build/gds/shield_xtalk_\*.gds} $out]
} -result {1 1}

test shield-fault-no-shield-label "the fault script fails on a fixture with no SHIELD label" -body {
    set dir [file join $sx::work fault_nolabel]
    file delete -force $dir
    file mkdir [file join $dir build gds]
    # a layout with wires but no SHIELD label, under a fixture's name
    sx::spit [file join $dir make.py] [join {
        "import klayout.db as db"
        "ly = db.Layout(); ly.dbu = 0.001; top = ly.create_cell('shield_xtalk_none')"
        "top.shapes(ly.layer(69, 20)).insert(db.Box(0, 0, 100000, 200))"
        "top.shapes(ly.layer(69, 5)).insert(db.Text('P', 100, 100))"
        "ly.write('build/gds/shield_xtalk_none.gds')"
    } \n]
    set here [pwd]
    cd $dir
    exec klayout -b -r make.py < /dev/null 2>@1
    set rc [catch {exec klayout -b -r [file join $sx::root tests faults shield_removed.py] < /dev/null 2>@1} out]
    cd $here
    list $rc [regexp {no SHIELD label} $out]
} -result {1 1}

test shield-farads-garbled "a capacitor value that can't be read fails" -body {
    list [catch {sx::farads 4.9x9f}] [catch {sx::farads 5q}] [expr {abs([sx::farads 4.5f] - 4.5e-15) < 1e-21}]
} -result {1 1 1}

test shield-fault-first-lines "the fault script says in its first lines that it is a deliberate test bug" -body {
    set head [join [lrange [split [sx::slurp [file join $sx::root tests faults shield_removed.py]] \n] 0 4] \n]
    regexp -nocase {deliberate test bug} $head
} -result 1

cleanupTests
