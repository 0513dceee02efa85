# Tests of the crosstalk bench (xschem/tb_shield.sch, netlisted by make benches) and of the
# shield_removed fault (tests/faults/shield_removed.py), run in tclsh by tests/all.tcl.
#
# The bench is run here in ngspice on stand-in fixtures whose coupling is known, so its figure
# can be checked against C/(1 pF + C) * VDD: which victim, which sign, which unit. The fault is
# applied to a copy of the built fixture, which Magic extracts as signoff does; the bench on
# that copy must read the hand estimate Cc/(1 pF + Cc) * VDD from its extracted P-to-victim
# capacitance Cc, within 10 % (a factor of 2 or a wrong unit prefix is far outside).
package require tcltest 2
namespace import -force ::tcltest::*

namespace eval sx {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root build benches tb_shield.spice]
    variable work [file join $root build tests shield_xtalk]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable load 1e-12   ;# the bench's victim load, F
}

proc sx::slurp {file} {
    set f [open $file r]; set t [read $f]; close $f
    return $t
}

proc sx::spit {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f $text; close $f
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
    sx::spit [file join $dir run.sp] "* shield bench, run $name at $vdd V\n.param vdd=$vdd\n$dut\n[sx::slurp $deck]\n"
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

# A stand-in fixture: coupling capacitors from P to VICTIM_P and from N to VICTIM_N (F);
# with INVERT, VICTIM_P is coupled from an inverted copy of P (a negative disturbance).
proc sx::standin {cpv cnv {invert 0}} {
    set cell [sx::fixture]
    set lines [list ".subckt $cell P N SHIELD VICTIM_P VICTIM_N"]
    if {$invert} {
        lappend lines "Einv PB 0 P 0 -1" "Cpv PB VICTIM_P $cpv"
    } else {
        lappend lines "Cpv P VICTIM_P $cpv"
    }
    lappend lines "Cnv N VICTIM_N $cnv" "Cps P SHIELD 20f" "Cns N SHIELD 20f" ".ends $cell"
    return [join $lines \n]
}

# The hand estimate in uV: a step of VDD divided between C and the 1 pF load
proc sx::hand_uv {c vdd} {
    variable load
    return [expr {$c / ($load + $c) * $vdd * 1e6}]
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
    catch {sx::bench wrong_ports ".subckt $cell P N SHIELD VICTIM_P\nCpv P VICTIM_P 5f\n.ends $cell" 1.8} msg
    set msg
} -match glob -result "*printed no single victim_uv*"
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
    return [list $cell $caps [sx::slurp $sp]]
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

# The extracted netlist as a bench fixture: its substrate node tied to ground
proc sx::as_dut {spice} {
    set out {}
    foreach line [split $spice \n] {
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

test shield-fault-hand "without its shield wires the fixture reads Cc/(1 pF + Cc) * VDD within 10 %, far over 200 uV" -body {
    lassign [sx::faulted_copy] gds
    lassign [sx::extract $gds [file join $sx::work fault_ext]] cell caps spice
    set cc [sx::between $caps P VICTIM_P]
    set hand [sx::hand_uv $cc 1.8]
    set sim [sx::bench fault [sx::as_dut $spice] 1.8]
    # the fault is caught honestly: even at the lowest supply the estimate is far over the row
    list [sx::near $sim $hand 0.10] [expr {[sx::hand_uv $cc 1.62] > 10 * 200}] [format "Cc %.3g fF" [expr {$cc * 1e15}]]
} -match glob -result {near 1 *}

test shield-fault-intact "the intact fixture: no extracted coupling from P to the victim, the bench far under 200 uV" -body {
    set cell [sx::fixture]
    lassign [sx::extract [file join $sx::root build gds $cell.gds] [file join $sx::work intact_ext]] cell caps spice
    set cc [sx::between $caps P VICTIM_P]
    set sim [sx::bench intact [sx::as_dut $spice] 1.8]
    list [expr {$cc < 1e-18}] [expr {$sim < 2}]
} -result {1 1}

test shield-bounce-ladder "the shield's own bounce, which signoff's capacitance-only netlist leaves out, stays far under 200 uV at the loaded victim (tests/cases/shield_rc_ladder.sp)" -body {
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
