# tgate_ron against the switch's operating-point conductance (tclsh; runs ngspice)
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set workdir [file join $root build tests tgate_ron]
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f text} { set h [open $f w]; puts $h $text; close $h }

proc chopper_cell {} {
    set text [slurp [file join $::root cells primitives.tcl]]
    if {![regexp {dict set bpk::cells::role chopper (\S+)} $text -> cell]} {
        error "cells/primitives.tcl names no chopper cell"
    }
    return $cell
}

# bench deck without its comment and .end lines
proc bench_body {} {
    set f [file join $::root build benches tb_tgate_ron.spice]
    if {![file exists $f]} { error "no netlisted bench $f (make benches)" }
    if {[regexp -line {^\*.*IS MISSING} [slurp $f] line]} {
        error "the netlisted bench lacks its cell ($line): its symbol is not in views/xschem (make update-views)"
    }
    # the .subckt blocks that the symbols bring are dropped, as signoff drops them, so the
    # deck runs on the netlist that the check includes
    set out {}
    set copy 0
    foreach line [split [slurp $f] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} { set copy 1 }
        if {$copy} {
            if {[regexp -nocase {^\.ends} $line]} { set copy 0 }
            continue
        }
        if {[string match {\*\**} $line] || [string match -nocase .end $line]} continue
        lappend out $line
    }
    return [join $out \n]
}

# The kit's tt section as plain .param and .include lines, which ngspice reads twenty times
# faster than the same models through .lib.
proc tt_models {} {
    set dir [file dirname $::lib]
    set out {}
    set inside 0
    foreach line [split [slurp $::lib] \n] {
        set t [string trim $line]
        if {[regexp -nocase {^\.lib\s+tt$} $t]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.endl} $t]} { return [join $out \n] }
        if {[regexp -nocase {^\.include\s+(\S+)} $t -> f]} {
            lappend out ".include [file join $dir $f]"
        } elseif {[regexp -nocase {^\.param} $t]} {
            lappend out $t
        }
    }
    error "no section tt in $::lib"
}

proc header {cell {vdd 1.8}} {
    return "* tgate_ron check\n[tt_models]\n.temp 27\n.param vdd=$vdd\n.option num_threads=1\n.include [file join $::root views spice $cell.spice]"
}

proc run_ngspice {name deck} {
    set sp [file join $::workdir $name.sp]
    spit $sp $deck
    # ngspice returns non-zero on some warnings, so it is judged by what it printed
    if {[catch {exec ngspice -b $sp 2>@1} out]} {
        if {![regexp {=} $out]} { error "ngspice failed on $sp: $out" }
    }
    spit [file join $::workdir $name.log] $out
    return $out
}

# NAME = number lines of an ngspice output
proc figures {out names} {
    set r {}
    foreach n $names {
        if {![regexp -line "^$n\\s*=\\s*(\\S+)\\s*$" $out -> v]} { error "ngspice printed no $n" }
        if {![string is double -strict $v]} { error "$n = '$v' is not a number" }
        lappend r $v
    }
    return $r
}

# ron_kohm and ron_worst_vin of the bench at tt, 27 C
proc bench_ron {{name bench} {body ""} {cell ""} {vdd 1.8}} {
    if {$body eq ""} { set body [bench_body] }
    if {$cell eq ""} { set cell [chopper_cell] }
    figures [run_ngspice $name "[header $cell $vdd]\n$body\n.end"] {ron_kohm ron_worst_vin}
}

# Second simulation: 1 / (gds_n + gds_p) from the operating point with A and B both at VIN
# (Vds = 0), read from ngspice's device table, in kOhm.
proc op_ron {vin {vdd 1.8}} {
    set cell [chopper_cell]
    set deck "[header $cell $vdd]\nxdut A B VDD 0 VDD 0 $cell\nVdd VDD 0 {vdd}\nVin A 0 $vin\nVab B A 0\n.control\nop\nshow all\n.endc\n.end"
    set out [run_ngspice op_$vin $deck]
    set names {}
    set gds {}
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "device"} { set names [lrange $w 1 end] }
        if {[lindex $w 0] eq "gds" && [llength $w] == [llength $names] + 1} {
            foreach n $names v [lrange $w 1 end] {
                if {[string match *xdut.xm* $n]} { lappend gds $v }
            }
        }
    }
    if {[llength $gds] != 2} { error "ngspice's device table gave [llength $gds] gds values of the switch, not 2" }
    return [expr {1e-3 / ([lindex $gds 0] + [lindex $gds 1])}]
}

proc agrees {bench second} {
    expr {abs($bench / $second - 1) <= 0.03}
}

test tgate-ron-second "the bench's worst Ron agrees with the operating-point conductance there within 3 %" -body {
    lassign [bench_ron] ron vin
    set second [op_ron $vin]
    puts "tgate_ron at tt, 27 C, 1.8 V: bench $ron kOhm at $vin V, operating point [format %.4f $second] kOhm"
    list [agrees $ron $second] [expr {$vin >= 0.8 && $vin <= 1.0}]
} -result {1 1}

# Deliberate test bugs on copies of the bench: the voltage across the switch doubled, and the
# mean of the two currents taken as their sum.
test tgate-ron-planted-factor-two "a copy reading twice or half the resistance fails the comparison" -body {
    set body [bench_body]
    set r {}
    foreach {what from to} {
        twice {let ron = 2e-3 / iab} {let ron = 4e-3 / iab}
        half  {(i(vpos) + i(vneg)) / 2} {(i(vpos) + i(vneg))}
    } {
        if {[string first $from $body] < 0} { error "the bench holds no '$from'" }
        lassign [bench_ron planted_$what [string map [list $from $to] $body]] ron vin
        lappend r [agrees $ron [op_ron $vin]]
    }
    set r
} -result {0 0}

# At 1.98 V the worst input is the top of the range. A copy sweeping downward sees the same
# values in the other order, solved from the other side, so they agree to the solver's tolerance.
test tgate-ron-worst-either-order "the worst point does not depend on the sweep's direction" -body {
    set body [bench_body]
    if {[string first {dc Vin 0.8 1.0 1m} $body] < 0} { error "the bench sweeps no 'dc Vin 0.8 1.0 1m'" }
    set up [bench_ron up_198 $body "" 1.98]
    set down [bench_ron down_198 [string map {{dc Vin 0.8 1.0 1m} {dc Vin 1.0 0.8 -1m}} $body] "" 1.98]
    set mid [bench_ron mid_180 $body]
    puts "worst at 1.98 V: upward $up, downward $down; at 1.8 V: $mid"
    list [expr {abs([lindex $up 0] / [lindex $down 0] - 1) < 1e-3}] [expr {[lindex $up 1] == [lindex $down 1]}] \
         [expr {abs([lindex $up 1] - 1.0) < 1e-6}] [expr {[lindex $mid 1] < 0.99}]
} -result {1 1 1 1}

test tgate-ron-sense "the bench reads higher on the smallest switch than on the chopper's" -body {
    set small tgate_n0p42_p0p84_l0p15
    set body [string map [list [chopper_cell] $small] [bench_body]]
    expr {[lindex [bench_ron small $body $small] 0] > [lindex [bench_ron] 0]}
} -result 1

test tgate-ron-missing-bench "a missing bench netlist fails the check" -body {
    set f [file join $root build benches tb_tgate_ron.spice]
    file rename -force $f $f.away
    set r [catch {bench_ron} msg]
    file rename -force $f.away $f
    list $r [string match "*no netlisted bench*" $msg]
} -result {1 1}

test tgate-ron-garbled-output "an output without a figure, or with a garbled one, fails" -body {
    list [catch {figures "ron_kohm = 12\n" {ron_kohm ron_worst_vin}} m1] $m1 \
         [catch {figures "ron_kohm = 1.2.3\n" {ron_kohm}} m2] $m2
} -result {1 {ngspice printed no ron_worst_vin} 1 {ron_kohm = '1.2.3' is not a number}}

cleanupTests
