# The mirror_ratio_error figure against a second simulation (tclsh; runs Magic and ngspice).
#
# The bench (xschem/tb_mirror.sch, netlisted to build/benches/tb_mirror.spice) is run at one
# of the row's points, tt 85 C 1.8 V, on the path's mirror as Magic extracts it from the GDS
# (as signoff does), and a second deck written apart (tests/cases/mirror_ratio_second.sp:
# every device diode-connected through its own ammeter, no follower) is run on the
# schematic netlist, no layout. Unskewed, both read close to zero, so they must agree within
# 0.01 percentage points and on the reference current. To catch a factor of 2 or a lost
# scale in the figure, a copy of the netlist has one output made 5 fingers where 4 are
# drawn (a deliberate test skew, never in the product): the hand figure is 5/4 - 1 = 25 %,
# exactly (identical fingers in parallel at one drain voltage), and bench and second deck
# must both read 25 % within 2 %. The skew is planted on each output in turn, because the
# bench picks the worst output.
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set workdir [file join $root build tests mirror_ratio]
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f text} { set h [open $f w]; puts $h $text; close $h }

# The path's mirror, read from its cell list (mirror_ratio_error is measured on that size).
proc path_cell {} {
    set text [slurp [file join $::root cells mirror_id.tcl]]
    if {![regexp {dict set bpk::cells::role gm_mirror (\S+)} $text -> cell]} {
        error "cells/mirror_id.tcl names no gm_mirror cell"
    }
    return $cell
}

# The bench deck body, from the netlisted bench (comment and .end lines dropped).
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

# The kit's tt section (.lib tt ... .endl in the combined library) as plain .param and
# .include lines with whole paths: the same models, read twenty times faster by ngspice
# than through .lib (0.4 s against 8 s a run here).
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

proc header {netlist} {
    return "* mirror_ratio check\n[tt_models]\n.temp 85\n.param vdd=1.8\n.option num_threads=1\n.include $netlist"
}

proc run_ngspice {name deck} {
    set sp [file join $::workdir $name.sp]
    spit $sp $deck
    if {[catch {exec ngspice -b $sp 2>@1} out]} {
        # ngspice returns non-zero on some warnings: judge by what it printed
        if {![regexp {=} $out]} { error "ngspice failed on $sp: $out" }
    }
    spit [file join $::workdir $name.log] $out
    return $out
}

# NAME = number lines of an ngspice output; fails naming what is missing or garbled.
proc figures {out names} {
    set r {}
    foreach n $names {
        if {![regexp -line "^$n\\s*=\\s*(\\S+)\\s*$" $out -> v]} { error "ngspice printed no $n" }
        if {![string is double -strict $v]} { error "$n = '$v' is not a number" }
        lappend r $v
    }
    return $r
}

# The path's mirror as Magic extracts it from the GDS, as a subcircuit with its ports.
proc extracted {cell} {
    set gds [file join $::root build gds $cell.gds]
    if {![file exists $gds]} { error "no layout $gds (make cells)" }
    set script [file join $::workdir extract.tcl]
    set out [file join $::workdir $cell.ext.spice]
    file delete $out
    spit $script "cd [list $::workdir]\ngds read [list $gds]\nload $cell\nselect top cell\nextract all\next2spice subcircuit top on\next2spice cthresh 0\next2spice -o [list $out]\nquit -noprompt"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > [file join $::workdir extract.log] 2>@1}
    if {![file exists $out] || ![regexp -line "^\\.subckt $cell D0 D1 D2 G S B" [slurp $out]]} {
        error "Magic wrote no subcircuit of $cell with ports D0 D1 D2 G S B"
    }
    return $out
}

# The schematic netlist, with output DEV's finger count changed to M (a test skew), in
# build/tests. DEV "" leaves it as built.
proc schematic {cell {dev ""} {m ""}} {
    set text [slurp [file join $::root build views spice $cell.spice]]
    if {$dev ne ""} {
        set n [regsub -line "^(XM$dev .* m=)\\d+$" $text "\\1$m" text]
        if {$n != 1} { error "no device XM$dev in $cell's netlist" }
    }
    set f [file join $::workdir $cell.[expr {$dev eq "" ? "sch" : "skew_$dev"}].spice]
    spit $f $text
    return $f
}

proc fingers_of {netlist} {
    set m {}
    foreach d {D0 D1 D2} {
        if {![regexp -line "^XM$d .* m=(\\d+)$" [slurp $netlist] -> n]} { error "no XM$d in $netlist" }
        lappend m $n
    }
    return $m
}

proc bench_on {name netlist} {
    figures [run_ngspice $name "[header $netlist]\n[bench_body]\n.end"] {ratio_error_pct iin_ua iout1_ua iout2_ua}
}

proc second_on {name netlist} {
    lassign [fingers_of $netlist] m0 m1 m2
    set itot [expr {1e-6 * ($m0 + $m1 + $m2) / double($m0)}]
    set deck [string map [list {{CELL}} [path_cell] {{ITOT}} $itot {{R1}} 1 {{R2}} 1] \
        [slurp [file join $::root tests cases mirror_ratio_second.sp]]]
    figures [run_ngspice $name "[header $netlist]\n$deck\n.end"] {second_error_pct second_iref_ua}
}

test mirror-ratio-second "unskewed: the bench on the extracted mirror and the second deck on the schematic agree" -body {
    set cell [path_cell]
    lassign [bench_on bench_extracted [extracted $cell]] err iin i1 i2
    lassign [second_on second_schematic [schematic $cell]] err2 iref2
    puts "mirror_ratio_error at tt 85 C 1.8 V: bench on the extraction $err %, second deck on the schematic $err2 % (Iin $iin uA, Iref $iref2 uA)"
    list [expr {abs($err - $err2) <= 0.01}] [expr {abs($iin - 1.0) < 1e-3 && abs($iref2 - 1.0) < 0.01}] \
         [expr {abs($i1 - $iin) / $iin < 0.01 && abs($i2 - $iin) / $iin < 0.01}]
} -result {1 1 1}

foreach dev {D1 D2} {
    test mirror-ratio-skew-$dev "one output skewed to 5/4 ($dev): bench and second deck read the hand figure 25 %" -body {
        set cell [path_cell]
        set net [schematic $cell $dev 5]
        set err [lindex [bench_on bench_skew_$dev $net] 0]
        set err2 [lindex [second_on second_skew_$dev $net] 0]
        puts "skew on $dev: bench $err %, second deck $err2 %, hand 25 %"
        list [expr {abs($err - 25.0) <= 0.5}] [expr {abs($err2 - 25.0) <= 0.5}]
    } -result {1 1}
}

test mirror-ratio-missing-symbol "a bench netlisted without its cell's symbol fails the check" -body {
    set f [file join $root build benches tb_mirror.spice]
    file rename -force $f $f.away
    spit $f "** sch_path: x\n*  xdut -  somecell  IS MISSING !!!!\n.end"
    set r [catch {bench_body} msg]
    file rename -force $f.away $f
    list $r [string match "*lacks its cell*make update-views*" $msg]
} -result {1 1}

test mirror-ratio-missing-bench "a missing bench netlist fails the check (never a pass)" -body {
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
    set r [catch {schematic [path_cell] D7 5} msg]
    list $r $msg
} -match glob -result {1 {no device XMD7*}}

cleanupTests
