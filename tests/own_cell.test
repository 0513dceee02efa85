# A designer's own cell: make cell, a schematic with kit symbols, xschem, ngspice
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bpk_own_cell.[pid]]
file delete -force $tmp
file mkdir $tmp $::env(HOME)/.xschem

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# make cell from the project's folder; returns {exit-status output}
proc make_cell {args} {
    set rc [catch {exec make -s -C $::root cell {*}$args 2>@1} out]
    return [list $rc $out]
}

# Every file under the project's views and cell outputs, with its size and time
proc project_files {} {
    set out {}
    set dirs [list views build/views build/mag build/gds]
    while {[llength $dirs]} {
        set dirs [lassign $dirs dir]
        foreach f [lsort [glob -nocomplain -directory [file join $::root $dir] *]] {
            set rel [string range $f [string length $::root/] end]
            if {[file isdirectory $f]} { lappend dirs $rel; continue }
            lappend out [list $rel [file size $f] [file mtime $f]]
        }
    }
    return $out
}

# Figures printed as 'name = value' by an ngspice run
proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v] || ![string is double -strict $v]} {
        error "ngspice printed no $name"
    }
    return $v
}

set before [project_files]
set out [file join $tmp cells]
set design [file join $tmp design]
file mkdir $design
file copy [file join $root tests cases own_tgate_ron.sch] $design

test own-cell-writes-views "make cell writes the layout, GDS, symbol, netlist and xschemrc into OUT" -body {
    lassign [make_cell GEN=tgate NAME=own_tgate OUT=$out "ARGS=-wn 0.84 -wp 1.68"] rc msg
    set missing {}
    foreach f {mag/own_tgate.mag gds/own_tgate.gds xschem/own_tgate.sym spice/own_tgate.spice xschemrc} {
        if {![file exists [file join $out $f]]} { lappend missing $f }
    }
    list $rc $missing
} -result {0 {}}

test own-cell-netlist "the schematic netlists with the folder's xschemrc and carries the cell's .subckt" -body {
    set rc [catch {
        exec xschem -n -s -q -x --rcfile [file join $out xschemrc] --tcl {set undo_type memory} \
            -o $design -N own_tgate_ron.spice [file join $design own_tgate_ron.sch] \
            < /dev/null > [file join $design xschem.log] 2>@1
    }]
    set sp [file join $design own_tgate_ron.spice]
    set text [expr {[file exists $sp] ? [slurp $sp] : ""}]
    list $rc [regexp -line {^\.subckt own_tgate A B EN ENB VDD VSS$} $text] \
        [regexp -line {^xlow AL BL VDD 0 VDD 0 own_tgate$} $text] \
        [regexp -line {^\.lib \S+/sky130\.lib\.spice tt$} $text] \
        [regexp -line {^XC1 AL 0 sky130_fd_pr__cap_mim_m3_1 } $text] \
        [string match *MISSING* $text]
} -result {0 1 1 1 1 0}

# The switch's on-resistance with its input near ground (the NMOS conducts) and near VDD
# (the PMOS conducts), 10 uA forced, at tt and 27 C. Hand figure: the square law in the
# linear region, R = L / (u Cox W (VGS - Vth)), with u0 and toxe of the kit's tt cards
# (nfet 0.0331 m2/Vs and 4.148 nm, pfet 0.00678 m2/Vs and 4.23 nm) and Vth about 0.7 V for
# both. The square law leaves out the short channel's series resistance and reads low, so
# agreement within a factor of 2 is asked.
set runlog ""
proc run_deck {} {
    global design runlog
    if {$runlog ne ""} { return $runlog }
    set f [open [file join $design .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set here [pwd]
    cd $design
    catch {exec ngspice -b own_tgate_ron.spice < /dev/null > run.log 2>@1}
    cd $here
    set runlog [slurp [file join $design run.log]]
    return $runlog
}

proc hand_ron {u0 toxe w vgs} {
    set cox [expr {3.9 * 8.854e-12 / $toxe}]
    return [expr {0.15e-6 / ($u0 * $cox * $w * ($vgs - 0.7))}]
}

test own-cell-ron-hand "on-resistance near each rail within a factor of 2 of the square law" -body {
    set log [run_deck]
    set low [figure $log ron_low]
    set high [figure $log ron_high]
    set hand_low [hand_ron 0.0331 4.148e-9 0.84e-6 1.6]
    set hand_high [hand_ron 0.00678 4.23e-9 1.68e-6 1.6]
    puts [format "own_tgate: ron_low %.0f Ohm (hand %.0f), ron_high %.0f Ohm (hand %.0f)" \
        $low $hand_low $high $hand_high]
    list [expr {$low / $hand_low > 0.5 && $low / $hand_low < 2.0}] \
         [expr {$high / $hand_high > 0.5 && $high / $hand_high < 2.0}]
} -result {1 1}

test own-cell-ron-sense "the PMOS side reads higher (a fifth of the mobility at twice the width)" -body {
    set log [run_deck]
    set ratio [expr {[figure $log ron_high] / [figure $log ron_low]}]
    expr {$ratio > 1.25 && $ratio < 5.0}
} -result 1

test own-cell-figure-missing "a run that prints no figure fails" -body {
    catch {figure "ron_low = 12\n" ron_high} msg
    set msg
} -result "ngspice printed no ron_high"

test own-cell-empty-name "an empty cell name is refused and nothing is written" -body {
    set dir [file join $tmp empty_name]
    lassign [make_cell GEN=tgate NAME= OUT=$dir] rc msg
    list $rc [string match "*cell name is empty*" $msg] [file exists $dir]
} -result {1 1 0}

test own-cell-missing-generator "a missing generator is refused, naming the known ones" -body {
    set dir [file join $tmp no_gen]
    lassign [make_cell NAME=own_nogen OUT=$dir] rc msg
    list $rc [string match "*no generator*tgate*" $msg] [file exists $dir]
} -result {1 1 0}

test own-cell-listed-name "a listed cell's name is refused" -body {
    set dir [file join $tmp listed]
    lassign [make_cell GEN=tgate NAME=tgate_n1p0_p2p0_l0p15 OUT=$dir] rc msg
    list $rc [string match "*tgate_n1p0_p2p0_l0p15 is a listed cell*" $msg] [file exists $dir]
} -result {1 1 0}

test own-cell-unknown-generator "a bpk helper that is not a generator is refused" -body {
    lassign [make_cell GEN=paint NAME=own_paint OUT=[file join $tmp paint]] rc msg
    list $rc [string match "*'paint' is not a generator*" $msg]
} -result {1 1}

test own-cell-out-in-views "OUT inside the project's views/ or build/ is refused" -body {
    lassign [make_cell GEN=tgate NAME=own_views OUT=[file join $root views]] rc1 msg1
    lassign [make_cell GEN=tgate NAME=own_views OUT=[file join $root build views]] rc2 msg2
    list $rc1 [string match "*inside the project's views/*" $msg1] \
         $rc2 [string match "*inside the project's build/*" $msg2]
} -result {1 1 1 1}

test own-cell-bad-option "a generator's own refusal reaches the user with the cell's name" -body {
    lassign [make_cell GEN=tgate NAME=own_narrow OUT=[file join $tmp narrow] "ARGS=-wn 0.1"] rc msg
    list $rc [string match "*own_narrow: bpk::tgate: -wn*below the minimum*" $msg]
} -result {1 1}

test own-cell-project-untouched "nothing lands in views/ or build/views, build/mag, build/gds" -body {
    set after [project_files]
    set new {}
    foreach entry $after {
        if {$entry ni $before} { lappend new [lindex $entry 0] }
    }
    set new
} -result {}

file delete -force $tmp
cleanupTests
