# The diffpair_offset figure's sign and scale (tclsh; runs ngspice).
#
# The bench (xschem/tb_diffpair.sch, netlisted to build/benches/tb_diffpair.spice) prints
# vos_mv, the input V(GA) - V(GB) at which its servo has nulled I(DA) - I(DB). A copy of the
# bench has +1 mV planted in series with the pair's gate GA (a deliberate test bug, never in
# the product): the servo must then apply 1 mV less, so the printed offset moves by
# -1 mV +- 10 %. This is checked at the typical corner with nominal models and on one
# mismatch sample (the kit's tt_mm models, fixed seed), on the OTA input pair's schematic
# netlist at tt, 27 C, 1.8 V. A copy with the servo's sense reversed must give no figure.
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set workdir [file join $root build tests diffpair_offset]
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f text} { set h [open $f w]; puts $h $text; close $h }

# The OTA input pair, read from its cell list (diffpair_offset is measured on that size).
proc pair_cell {} {
    set text [slurp [file join $::root cells diffpair_cc.tcl]]
    if {![regexp {dict set bpk::cells::role ota_input (\S+)} $text -> cell]} {
        error "cells/diffpair_cc.tcl names no ota_input cell"
    }
    return $cell
}

proc bench_body {} {
    set f [file join $::root build benches tb_diffpair.spice]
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

# A section of the kit's combined library (tt, tt_mm) as plain .param and .include lines
# with whole paths: the same models, read far faster by ngspice than through .lib.
proc kit_models {section} {
    set dir [file dirname $::lib]
    set out {}
    set inside 0
    foreach line [split [slurp $::lib] \n] {
        set t [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\$" $t]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.endl} $t]} { return [join $out \n] }
        if {[regexp -nocase {^\.include\s+(\S+)} $t -> f]} {
            lappend out ".include [file join $dir $f]"
        } elseif {[regexp -nocase {^\.param} $t]} {
            lappend out $t
        }
    }
    error "no section $section in $::lib"
}

proc run_ngspice {name deck} {
    set sp [file join $::workdir $name.sp]
    spit $sp $deck
    if {[catch {exec ngspice -b $sp 2>@1} out]} {
        if {![regexp {=} $out]} { error "ngspice failed on $sp: $out" }
    }
    spit [file join $::workdir $name.log] $out
    return $out
}

# vos_mv of an ngspice output; fails when it is missing or garbled.
proc vos_of {out} {
    if {![regexp -line {^vos_mv\s*=\s*(\S+)\s*$} $out -> v]} { error "the bench printed no vos_mv" }
    if {![string is double -strict $v]} { error "vos_mv = '$v' is not a number" }
    return $v
}

# The bench on the pair's schematic netlist; PLANT (V) in series with GA when not 0.
proc bench_vos {name section {plant 0} {body ""}} {
    if {$body eq ""} { set body [bench_body] }
    set cell [pair_cell]
    if {$plant != 0} {
        # deliberate test bug: the pair's gate GA sits PLANT above the servo's output
        set n [regsub -line "^(xdut DA DB )GA( VCM S 0 $cell)$" $body {\1GA_PLANTED\2} body]
        if {$n != 1} { error "no xdut line of $cell in the bench" }
        append body "\nVplant GA_PLANTED GA $plant"
    }
    set deck "* diffpair_offset check\n[kit_models $section]\n.option seed=7\n.temp 27\n.param vdd=1.8\n.option num_threads=1\n.include [file join $::root build views spice $cell.spice]\n$body\n.end"
    vos_of [run_ngspice $name $deck]
}

foreach section {tt tt_mm} {
    test diffpair-offset-sign-$section "+1 mV planted on GA moves the printed offset by -1 mV +- 10 % ($section models)" -body {
        set base [bench_vos base_$section $section]
        set planted [bench_vos planted_$section $section 1m]
        set move [expr {$planted - $base}]
        puts "diffpair_offset ($section): vos $base mV, with +1 mV on GA $planted mV, moved [format %.4f $move] mV"
        expr {$move > -1.1 && $move < -0.9}
    } -result 1
}

test diffpair-offset-mismatch-seen "the mismatch sample gives an offset (the tt_mm models are in effect)" -body {
    set v [bench_vos base_tt_mm tt_mm]
    expr {abs($v) > 0.05}
} -result 1

test diffpair-offset-nominal-zero "with nominal models the offset is zero within 1 uV" -body {
    expr {abs([bench_vos base_tt tt]) < 1e-3}
} -result 1

test diffpair-offset-servo-reversed "a copy with the servo's sense reversed gives no figure (never a pass)" -body {
    set body [bench_body]
    set n [regsub -line {^(Ha GA SERVO Vma) -1e8$} $body {\1 1e8} body]
    if {$n != 1} { error "no servo line Ha in the bench" }
    set r [catch {bench_vos reversed tt 0 $body} msg]
    list $r $msg
} -result {1 {the bench printed no vos_mv}}

test diffpair-offset-missing-symbol "a bench netlisted without its cell's symbol fails the check" -body {
    set f [file join $root build benches tb_diffpair.spice]
    file rename -force $f $f.away
    spit $f "** sch_path: x\n*  xdut -  somecell  IS MISSING !!!!\n.end"
    set r [catch {bench_body} msg]
    file rename -force $f.away $f
    list $r [string match "*lacks its cell*make update-views*" $msg]
} -result {1 1}

test diffpair-offset-missing-bench "a missing bench netlist fails the check" -body {
    set f [file join $root build benches tb_diffpair.spice]
    file rename -force $f $f.away
    set r [catch {bench_body} msg]
    file rename -force $f.away $f
    list $r [string match "*no netlisted bench*" $msg]
} -result {1 1}

test diffpair-offset-garbled "an output with a garbled figure fails" -body {
    list [catch {vos_of "vos_mv = 1.2.3\n"} m] $m
} -result {1 {vos_mv = '1.2.3' is not a number}}

cleanupTests
