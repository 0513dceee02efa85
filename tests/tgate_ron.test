# The tgate_ron figure against a hand calculation (tclsh; runs ngspice).
#
# The bench (xschem/tb_tgate_ron.sch) is run at tt, 27 C, 1.8 V on the chopper switch's
# netlist (DC: the extracted wiring capacitance does not change it). The hand figure comes
# from the kit's model parameters at the same bias: for each device
#   g = beta * 2 n UT * ln(1 + exp((VGS - Vth) / (2 n UT))),  beta = u0 * Cox * W / L
# which is 1/(u0 Cox W/L (VGS - Vth)) of the square law well above threshold and stays
# finite at threshold, where both devices of a switch at VDD/2 sit (Vth with body effect is
# about VDD/2 at tt). Ron = 1 / (g_n + g_p). u0 and toxe are the model card's (showmod),
# Vth and VGS the model's own at the operating point; n = 1.3 is assumed. Agreement within
# a factor of 2 is asked (a wrong current unit or a swapped sense is caught).
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set workdir [file join $root build tests tgate_ron]
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# The chopper's cell, read from the cell list (tgate_ron is measured on that size).
proc chopper_cell {} {
    set text [slurp [file join $::root cells primitives.tcl]]
    if {![regexp {dict set bpk::cells::role chopper (\S+)} $text -> cell]} {
        error "cells/primitives.tcl names no chopper cell"
    }
    return $cell
}

# The bench deck body, from the netlisted bench (comment and .end lines dropped).
proc bench_body {} {
    set f [file join $::root build benches tb_tgate_ron.spice]
    if {![file exists $f]} { error "no netlisted bench $f (make benches)" }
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

proc run_ngspice {name deck} {
    set sp [file join $::workdir $name.sp]
    set h [open $sp w]; puts $h $deck; close $h
    if {[catch {exec ngspice -b $sp 2>@1} out]} {
        # ngspice returns non-zero on some warnings: judge by what it printed
        if {![regexp {=} $out]} { error "ngspice failed on $sp: $out" }
    }
    return $out
}

proc header {} {
    set cell [chopper_cell]
    return "* tgate_ron check\n.lib $::lib tt\n.temp 27\n.param vdd=1.8\n.option num_threads=1\n.include [file join $::root views spice $cell.spice]"
}

# ron_kohm printed by the bench at tt, 27 C, 1.8 V
proc bench_ron {} {
    set out [run_ngspice bench "[header]\n[bench_body]\n.end"]
    if {![regexp -line {^ron_kohm\s*=\s*(\S+)} $out -> v]} { error "the bench printed no ron_kohm:\n$out" }
    return $v
}

# Columns of a 'show'/'showmod' table: returns dict param -> list of values, and the
# header's names under key _names.
proc table_of {out headword} {
    set names {}
    set t [dict create]
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 2} continue
        if {[lindex $w 0] eq $headword} {
            # only the block of the switch's own devices (ngspice prints one a device kind)
            set names {}
            if {[string match *xdut* $w]} { set names [lrange $w 1 end]; dict set t _names $names }
            continue
        }
        if {[llength $names] && [llength $w] == [llength $names] + 1} {
            dict set t [lindex $w 0] [lrange $w 1 end]
        }
    }
    return $t
}

proc hand_ron {} {
    set body [bench_body]
    set deck "[header]\n$body\n.control\nop\nshow all\nshowmod all\n.endc\n.end"
    # the bench's own .control block runs first; the second one prints the tables
    set out [run_ngspice hand $deck]
    set inst [table_of $out device]
    set mods [table_of $out model]
    if {![dict exists $inst vth] || ![dict exists $mods u0] || ![dict exists $mods toxe]} {
        error "ngspice printed no vth/u0/toxe tables"
    }
    # the cell's netlist gives W and L of each device
    set net [slurp [file join $::root views spice [chopper_cell].spice]]
    set UT [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set n 1.3
    set eox [expr {3.9 * 8.854e-12}]
    set g 0.0
    set used 0
    foreach type {n p} pat {nshort pshort} dev {MN MP} {
        if {![regexp -line "^X$dev \\S+ \\S+ \\S+ \\S+ \\S+ L=(\\S+) W=(\\S+) nf=1 m=(\\d+)" $net -> L W m]} {
            error "no device $dev in the chopper's netlist"
        }
        set mi [lsearch -glob [dict get $mods _names] *$pat*]
        set di [lsearch -glob [dict get $inst _names] *x[string tolower $dev].*]
        if {$mi < 0 || $di < 0} { error "no $type device in ngspice's tables" }
        set u0 [lindex [dict get $mods u0] $mi]
        set tox [lindex [dict get $mods toxe] $mi]
        set vth [expr {abs([lindex [dict get $inst vth] $di])}]
        set vgs [expr {abs([lindex [dict get $inst vgs] $di])}]
        set beta [expr {$u0 * $eox / $tox * $W / $L * $m}]
        set x [expr {($vgs - $vth) / (2 * $n * $UT)}]
        set g [expr {$g + $beta * 2 * $n * $UT * log(1 + exp($x))}]
        incr used
    }
    return [expr {1.0 / $g / 1e3}]
}

test tgate-ron-hand "tgate_ron at tt, 27 C, 1.8 V agrees with the hand figure within a factor of 2" -body {
    set sim [bench_ron]
    set hand [hand_ron]
    set ratio [expr {$sim / $hand}]
    puts "tgate_ron: bench [format %.2f $sim] kOhm, hand [format %.2f $hand] kOhm, ratio [format %.3f $ratio]"
    expr {$ratio > 0.5 && $ratio < 2.0}
} -result 1

test tgate-ron-sense "the bench reads higher on the smallest switch than on the chopper's (sense of the figure)" -body {
    # the same bench on the minimum-width switch: narrower devices must read higher
    set small tgate_n0p42_p0p84_l0p15
    set body [string map [list [chopper_cell] $small] [bench_body]]
    set deck "* small\n.lib $::lib tt\n.temp 27\n.param vdd=1.8\n.include [file join $::root views spice $small.spice]\n$body\n.end"
    set out [run_ngspice small $deck]
    regexp -line {^ron_kohm\s*=\s*(\S+)} $out -> vs
    expr {$vs > [bench_ron]}
} -result 1

test tgate-ron-missing-bench "a missing bench netlist fails the check (never a pass)" -body {
    set f [file join $root build benches tb_tgate_ron.spice]
    file rename -force $f $f.away
    set r [catch {bench_ron} msg]
    file rename -force $f.away $f
    list $r [string match "*no netlisted bench*" $msg]
} -result {1 1}

cleanupTests
