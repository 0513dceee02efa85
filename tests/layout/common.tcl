# Shared helpers of the layout tests (run inside Magic by tests/all.tcl).
package require tcltest 2
namespace import -force ::tcltest::*

namespace eval bpk_test {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Run SCRIPT, expecting an error; returns the message, or "NO ERROR" when it passed.
proc bpk_test::error_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "NO ERROR"
}

proc bpk_test::slurp {file} {
    set f [open $file rb]
    set data [read $f]
    close $f
    return $data
}

# The bytes a generator writes for CELL: GDS, symbol and netlist (the .mag carries a
# timestamp and is not compared).
proc bpk_test::outputs {cell} {
    variable root
    set out {}
    foreach f [list build/gds/$cell.gds build/views/xschem/$cell.sym build/views/spice/$cell.spice] {
        lappend out [bpk_test::slurp [file join $root $f]]
    }
    return $out
}

# Port labels of a built cell, in port-number order, read from its .mag file.
proc bpk_test::mag_ports {cell} {
    variable root
    set text [bpk_test::slurp [file join $root build mag $cell.mag]]
    set ports {}
    set last ""
    foreach line [split $text \n] {
        if {[regexp {^[rf]label\s+\S+\s.*\s(\S+)$} $line -> name]} { set last $name; continue }
        if {[regexp {^port\s+(\d+)} $line -> n]} { lappend ports [list $n $last] }
    }
    set ordered {}
    foreach p [lsort -integer -index 0 $ports] {
        if {[lindex $p 1] ni $ordered} { lappend ordered [lindex $p 1] }
    }
    return $ordered
}

# Ports of the .subckt line of a netlist.
proc bpk_test::spice_ports {file} {
    foreach line [split [bpk_test::slurp $file] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} { return [string trim $ports] }
    }
    error "no .subckt line in $file"
}

# The standard parameter tests of one generator:
#   GEN       the generator proc (bpk::tgate)
#   NAME      a cell name for the trial cells
#   ARGS      a valid set of options
#   LENOPT    a length option whose minimum is a kit rule
#   MIN       that minimum in um, as text
#   NUMOPT    an option that takes a number (for the garbled case)
proc bpk_test::standard {prefix gen name args lenopt min numopt} {
    set mn [expr {round($min * 1000)}]
    set below [format %.3f [expr {($mn - 5) / 1000.0}]]
    set offgrid [format %.3f [expr {($mn + 2) / 1000.0}]]
    test $prefix-min-passes "$gen: -$lenopt at its minimum $min um builds" -body {
        {*}$gen ${name}_min {*}$args -$lenopt $min
        file exists [file join $bpk_test::root build gds ${name}_min.gds]
    } -result 1
    test $prefix-below-min-fails "$gen: -$lenopt 5 nm below its minimum fails, naming it" -body {
        bpk_test::error_of [list {*}$gen ${name}_bad {*}$args -$lenopt $below]
    } -match glob -result "*-$lenopt*below the minimum*"
    test $prefix-off-grid-fails "$gen: -$lenopt off the 5 nm grid fails" -body {
        bpk_test::error_of [list {*}$gen ${name}_bad {*}$args -$lenopt $offgrid]
    } -match glob -result "*-$lenopt*grid*"
    test $prefix-garbled-fails "$gen: a garbled number fails, naming the option" -body {
        bpk_test::error_of [list {*}$gen ${name}_bad {*}$args -$numopt 1.0x]
    } -match glob -result "*-$numopt*not*number*"
    test $prefix-unknown-option-fails "$gen: an unknown option fails, naming it" -body {
        bpk_test::error_of [list {*}$gen ${name}_bad {*}$args -bogus 1]
    } -match glob -result "*unknown option '-bogus'*"
    test $prefix-nokit-fails "$gen: the kit nokit is refused" -body {
        bpk_test::error_of [list {*}$gen ${name}_bad {*}$args -kit nokit]
    } -match glob -result "*-kit*nokit*"
    test $prefix-same-bytes "$gen: the same parameters give the same bytes twice, a second apart" -body {
        {*}$gen ${name}_twice {*}$args
        set first [bpk_test::outputs ${name}_twice]
        # past a second, so a time written into the GDS would show
        after 1100
        {*}$gen ${name}_twice {*}$args
        expr {$first eq [bpk_test::outputs ${name}_twice]}
    } -result 1
}

# For every listed cell of GENERATOR: the netlist's ports equal the layout's port labels,
# in order. Builds the cells first.
proc bpk_test::ports_match {prefix generator} {
    set cells {}
    dict for {name call} $bpk::cells::list {
        if {[lindex $call 0] eq "bpk::$generator"} { lappend cells $name }
    }
    test $prefix-listed "$generator: three or more sizes are listed" -body {
        expr {[llength $cells] >= 3}
    } -result 1
    foreach cell $cells {
        test $prefix-ports-$cell "$cell: netlist ports equal the layout's port labels, in order" -body {
            bpk::cells::build [list $cell]
            set sp [bpk_test::spice_ports [file join $bpk_test::root build views spice $cell.spice]]
            set mag [bpk_test::mag_ports $cell]
            expr {$sp eq $mag ? "same" : "netlist {$sp} layout {$mag}"}
        } -result same
    }
}

# Remove what the trial cells left in build/ (their names end in _min, _bad, _twice).
proc bpk_test::cleanup_trials {name} {
    variable root
    foreach suffix {_min _bad _twice} {
        foreach f [glob -nocomplain [file join $root build * ${name}${suffix}.*] [file join $root build views * ${name}${suffix}.*]] {
            file delete $f
        }
    }
}

# Rectangles (nm) of the given Magic LAYERS in a built cell's .mag file. Magic writes
# 'magscale 1 2' (5 nm units) when it needs half-lambda, and lambda (10 nm) units when not.
proc bpk_test::mag_rects {cell layers} {
    variable root
    set text [bpk_test::slurp [file join $root build mag $cell.mag]]
    set unit 10
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den]} {
        set unit [expr {10 * $num / $den}]
    }
    set rects {}
    set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l in $layers}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $rects
}
