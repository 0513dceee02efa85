# Mirror ratio error and mismatch against a second simulation and Pelgrom (tclsh; Magic, ngspice)
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set workdir [file join $root build tests mirror_ratio]
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f text} { set h [open $f w]; puts $h $text; close $h }

proc bias_cell {} {
    set text [slurp [file join $::root cells mirror_id.tcl]]
    if {![regexp {dict set bpk::cells::role bias_mirror (\S+)} $text -> cell]} {
        error "cells/mirror_id.tcl names no bias_mirror cell"
    }
    return $cell
}

# bench deck without its comment and .end lines
proc bench_body {} {
    set f [file join $::root build benches tb_mirror.spice]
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

# A section of the kit's combined library (tt, tt_mm) as plain .param and .include lines.
# ngspice reads these twenty times faster than the same models through .lib.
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

proc header {netlist {section tt} {temp 85} {seed 1}} {
    return "* mirror ratio check\n[kit_models $section]\n.option seed=$seed\n.temp $temp\n.param vdd=1.8\n.option num_threads=1\n.include $netlist"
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

proc ports_of {cell} {
    set text [slurp [file join $::root build views spice $cell.spice]]
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} { error "no subcircuit $cell in its netlist" }
    return $ports
}

# the cell as Magic extracts it from the GDS, as signoff does
proc extracted {cell} {
    set gds [file join $::root build gds $cell.gds]
    if {![file exists $gds]} { error "no layout $gds (make cells)" }
    set out [file join $::workdir $cell.ext.spice]
    file delete $out
    set script [file join $::workdir extract.tcl]
    spit $script "cd [list $::workdir]\ngds read [list $gds]\nload $cell\nselect top cell\nextract all\next2spice subcircuit top on\next2spice cthresh 0\next2spice -o [list $out]\nquit -noprompt"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > [file join $::workdir extract.log] 2>@1}
    set ports [ports_of $cell]
    if {![file exists $out] || ![regexp -line "^\\.subckt $cell $ports\\s*$" [slurp $out]]} {
        error "Magic wrote no subcircuit of $cell with ports $ports"
    }
    return $out
}

# The schematic netlist, with output DEV's finger count set to M: a deliberate test skew
# applied to a copy in build/tests, never to the cell.
proc schematic {cell {dev ""} {m ""}} {
    set text [slurp [file join $::root build views spice $cell.spice]]
    if {$dev ne ""} {
        set n [regsub -line "^(XM$dev .* m=)\\d+$" $text "\\1$m" text]
        if {$n != 1} { error "no device XM$dev in $cell's netlist" }
    }
    set f [file join $::workdir $cell.[expr {$dev eq "" ? "sch" : "skew_$dev$m"}].spice]
    spit $f $text
    return $f
}

proc bench_on {name netlist {section tt} {temp 85} {seed 1}} {
    figures [run_ngspice $name "[header $netlist $section $temp $seed]\n[bench_body]\n.end"] \
        {ratio_error_pct output1_error_pct iin_ua vgs_ref}
}

# second deck: signed error of D1 D2 D3 and the reference's gate voltage
proc second_on {name netlist} {
    set deck [string map [list {{CELL}} [bias_cell]] [slurp [file join $::root tests cases mirror_ratio_second.sp]]]
    figures [run_ngspice $name "[header $netlist]\n$deck\n.end"] {second_e1_pct second_e2_pct second_e3_pct second_vgs}
}

proc worst_abs {values} {
    set w 0.0
    foreach v $values { if {abs($v) > $w} { set w [expr {abs($v)}] } }
    return $w
}

# Outputs at 0.9 V and the reference at its diode voltage: both at tt, 85 C, 1.8 V.
test mirror-ratio-second "the bench on the extraction and the gate-sweep deck on the schematic agree" -body {
    set cell [bias_cell]
    lassign [bench_on bench_extracted [extracted $cell]] err out1 iin vgs
    set second [second_on second_schematic [schematic $cell]]
    lassign $second e1 e2 e3 vgs2
    puts "mirror_ratio_error at tt 85 C 1.8 V: bench on the extraction $err % (output 1 $out1 %, Vgs $vgs V), second deck on the schematic [worst_abs [lrange $second 0 2]] % (output 1 $e1 %, Vgs $vgs2 V)"
    list [expr {abs($err - [worst_abs [lrange $second 0 2]]) <= 0.01}] [expr {abs($out1 - $e1) <= 0.01}] \
         [expr {abs($vgs - $vgs2) < 1e-3}] [expr {abs($iin - 1.0) < 1e-3}] [expr {$err > 0.001}]
} -result {1 1 1 1 1}

# One output made 6 or 2 fingers where 4 are drawn: it carries exactly 3/2 or 1/2 of its
# own unskewed current, so its error is 1.5 (1 + e) - 1 or 0.5 (1 + e) - 1 of the unskewed e.
foreach {dev m index} {D1 6 0 D3 6 2 D2 2 1} {
    test mirror-ratio-skew-$dev-$m "$dev at $m fingers of 4: bench and second deck read the hand figure" -body {
        set cell [bias_cell]
        set plain [second_on second_plain [schematic $cell]]
        set e [lindex $plain $index]
        set hand [expr {($m / 4.0) * (1 + $e / 100.0) * 100 - 100}]
        set net [schematic $cell $dev $m]
        lassign [bench_on bench_skew_$dev$m $net] err out1
        set second [second_on second_skew_$dev$m $net]
        puts "$dev at $m fingers: bench $err % (output 1 $out1 %), second deck [lindex $second $index] %, hand [format %.4f $hand] %"
        set out1_hand [expr {$dev eq "D1" ? $hand : [lindex $plain 0]}]
        list [expr {abs($err - abs($hand)) <= 0.01}] [expr {abs([lindex $second $index] - $hand) <= 0.01}] \
             [expr {abs($out1 - $out1_hand) <= 0.01}]
    } -result {1 1 1}
}

# Pelgrom figure from the kit's matching constant and its geometry factor on delvto. The
# kit divides the constant by sqrt(l w mult) of each instance, and the extraction holds one
# instance a finger, so a device of n fingers has sigma(Vth) of one finger over sqrt(n).
proc kit_matching {global_text fet_text} {
    if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)} $global_text -> avt]
        || ![string is double -strict $avt]} {
        error "no matching constant sw_mm_vth0_sky130_fd_pr__nfet_01v8 in the kit's models"
    }
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8  d g s b" $fet_text]
    if {$start < 0} { error "no subcircuit sky130_fd_pr__nfet_01v8 in the kit's models" }
    set body [string range $fet_text $start [string first ".ends" $fet_text $start]]
    if {![regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)} $body]} {
        error "the kit's nfet_01v8 mismatch term is not the form A/sqrt(l w mult)"
    }
    if {![regexp -line {^\+\s*delvto\s*=\s*\{swx_vth\*([-+*/().0-9lw]+)\}\s*$} $body -> factor]} {
        error "no delvto geometry factor in the kit's nfet_01v8"
    }
    return [list $avt $factor]
}

proc pelgrom_pct {cell gm_over_id} {
    set dir [file join [file dirname $::lib] continuous]
    lassign [kit_matching [slurp [file join $dir models_global.spice]] [slurp [file join $dir models_fet.spice]]] avt factor
    set net [slurp [file join $::root build views spice $cell.spice]]
    if {![regexp -line {^XMD0 .* L=(\S+) W=(\S+) nf=1 m=(\d+)$} $net -> l w n]} { error "no reference device XMD0 in $cell" }
    set geometry [expr [regsub -all {\ml\M} [regsub -all {\mw\M} $factor "double($w)"] "double($l)"]]
    set finger [expr {$avt * $geometry / sqrt($l * $w)}]
    return [expr {100 * $gm_over_id * sqrt(2.0) * $finger / sqrt($n)}]
}

# gm/Id of the reference at tt, 27 C, 1.8 V on the schematic
proc reference_gm_over_id {cell} {
    set deck "[header [schematic $cell] tt 27]\n[bench_body]\n.control\nop\nlet gm_over_id = @m.xdut.xmd0.msky130_fd_pr__nfet_01v8\[gm\] / @m.xdut.xmd0.msky130_fd_pr__nfet_01v8\[id\]\nprint gm_over_id\n.endc\n.end"
    lindex [figures [run_ngspice gm_over_id $deck] {gm_over_id}] 0
}

proc sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set q 0.0
    foreach v $values { set q [expr {$q + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($q / ($n - 1))}]]
}

# 40 samples give sigma within about 11 %, so 0.7 to 1.4 holds a sound figure and fails a factor of 2
proc agrees_with_pelgrom {simulated pelgrom} {
    set ratio [expr {$simulated / $pelgrom}]
    expr {$ratio > 0.7 && $ratio < 1.4}
}

set mismatch_samples {}
proc mismatch_samples {} {
    if {[llength $::mismatch_samples]} { return $::mismatch_samples }
    set net [extracted [bias_cell]]
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend ::mismatch_samples [lindex [bench_on mc_$seed $net tt_mm 27 $seed] 1]
    }
    return $::mismatch_samples
}

test mirror-mismatch-pelgrom "sigma of output 1 over 40 samples at tt agrees with Pelgrom" -body {
    set cell [bias_cell]
    lassign [sigma [mismatch_samples]] mean simulated
    set gm [reference_gm_over_id $cell]
    set pelgrom [pelgrom_pct $cell $gm]
    puts "mirror_ratio_mismatch at tt: mean [format %.3f $mean] %, sigma [format %.3f $simulated] % (3 sigma [format %.2f [expr {3 * $simulated}]] %), Pelgrom [format %.3f $pelgrom] % at gm/Id [format %.2f $gm] /V"
    agrees_with_pelgrom $simulated $pelgrom
} -result 1

test mirror-mismatch-factor-two "sigma planted at twice and half its value fails the Pelgrom comparison" -body {
    set cell [bias_cell]
    set pelgrom [pelgrom_pct $cell [reference_gm_over_id $cell]]
    set r {}
    foreach factor {2.0 0.5} {
        set planted [lmap v [mismatch_samples] {expr {$v * $factor}}]
        lappend r [agrees_with_pelgrom [lindex [sigma $planted] 1] $pelgrom]
    }
    set r
} -result {0 0}

test mirror-mismatch-kit-garbled "kit models without the matching constant or its form fail" -body {
    set fet ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ swx_vth = {x}\n.ends"
    list [catch {kit_matching "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5e-3" $fet} m1] $m1 \
         [catch {kit_matching "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03" $fet} m2] $m2
} -result {1 {no matching constant sw_mm_vth0_sky130_fd_pr__nfet_01v8 in the kit's models} 1 {the kit's nfet_01v8 mismatch term is not the form A/sqrt(l w mult)}}

test mirror-ratio-missing-symbol "a bench netlisted without its cell's symbol fails" -body {
    set f [file join $root build benches tb_mirror.spice]
    file rename -force $f $f.away
    spit $f "** sch_path: x\n*  xdut -  somecell  IS MISSING !!!!\n.end"
    set r [catch {bench_body} msg]
    file rename -force $f.away $f
    list $r [string match "*lacks its cell*make update-views*" $msg]
} -result {1 1}

test mirror-ratio-missing-bench "a missing bench netlist fails" -body {
    set f [file join $root build benches tb_mirror.spice]
    file rename -force $f $f.away
    set r [catch {bench_body} msg]
    file rename -force $f.away $f
    list $r [string match "*no netlisted bench*" $msg]
} -result {1 1}

test mirror-ratio-garbled-output "an output without the figure, or with a garbled one, fails" -body {
    list [catch {figures "iin_ua = 1\n" {ratio_error_pct}} m1] $m1 \
         [catch {figures "ratio_error_pct = nan(x)\n" {ratio_error_pct}} m2] $m2
} -result {1 {ngspice printed no ratio_error_pct} 1 {ratio_error_pct = 'nan(x)' is not a number}}

test mirror-ratio-missing-device "a skew on a device the netlist lacks fails" -body {
    list [catch {schematic [bias_cell] D7 5} msg] $msg
} -match glob -result {1 {no device XMD7*}}

cleanupTests
