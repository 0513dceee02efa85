# Shared helpers of the layout tests (run inside Magic by tests/all.tcl)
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
proc bpk_test::mag_rects {cell layers {dir ""}} {
    variable root
    if {$dir eq ""} { set dir [file join $root build mag] }
    set text [bpk_test::slurp [file join $dir $cell.mag]]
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

# .mag units in nm: 5 with 'magscale 1 2', else 10
proc bpk_test::mag_unit {text} {
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den]} { return [expr {10 * $num / $den}] }
    return 10
}

# Labels of a .mag file as {name layer x0 y0 x1 y1} (nm)
proc bpk_test::mag_labels {file} {
    set text [bpk_test::slurp $file]
    set unit [bpk_test::mag_unit $text]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^[rf]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(\S+)$} $line -> l x0 y0 x1 y1 name]} {
            lappend out [list $name $l [expr {$x0 * $unit}] [expr {$y0 * $unit}] [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    return $out
}

# Connected pieces of the given layers' rectangles: a list of rect lists. Rectangles join
# when they overlap or share an edge; a shared corner does not join.
proc bpk_test::pieces {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    set find {{i} {
        upvar up up
        while {$up($i) != $i} { set up($i) $up($up($i)); set i $up($i) }
        return $i
    }}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)} {
                set a [apply $find $i]; set b [apply $find $j]
                if {$a != $b} { set up($a) $b }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [apply $find $i] [lindex $rects $i] }
    return [dict values $groups]
}

# ---------------------------------------------------------------- seeded faults

# A fault case of tests/cases: a dict with cell, fixture and ops ({label NAME LAYER X Y DX DY}
# or {cut LAYER X0 Y0 X1 Y1 XA XB}, um in the cell's own frame). Fails on a missing file,
# an unknown keyword or a missing key.
proc bpk_test::fault_case {id} {
    variable root
    set file [file join $root tests cases fault_$id.txt]
    if {![file exists $file]} { error "fault case $id: no file $file" }
    set c [dict create ops {}]
    foreach line [split [bpk_test::slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set rest [lrange $words 1 end]
        switch -- [lindex $words 0] {
            cell - fixture { dict set c [lindex $words 0] [lindex $rest 0] }
            label {
                if {[llength $rest] != 6} { error "fault case $id: '$line': label NAME LAYER X Y DX DY" }
                dict lappend c ops [concat label $rest]
            }
            cut {
                if {[llength $rest] != 7} { error "fault case $id: '$line': cut LAYER X0 Y0 X1 Y1 XA XB" }
                dict lappend c ops [concat cut $rest]
            }
            default { error "fault case $id: unknown line '$line'" }
        }
    }
    foreach key {cell fixture} {
        if {![dict exists $c $key]} { error "fault case $id: no '$key' line" }
    }
    if {![llength [dict get $c ops]]} { error "fault case $id: no change" }
    return $c
}

proc bpk_test::um {text} {
    if {![string is double -strict $text]} { error "'$text' is not a number (um)" }
    return [expr {round($text * 1000)}]
}

# Apply the fault case ID to a copy of the built CELL, in build/tests/faults/ID/CELL.
# Returns that folder; it holds mag/CELL.mag and gds/CELL.gds. Fails when a change does not
# find what it changes (a label not at its place, no shape to cut).
proc bpk_test::fault_copy {id cell} {
    variable root
    set c [bpk_test::fault_case $id]
    set dir [file join $root build tests faults $id $cell]
    file delete -force $dir
    file mkdir [file join $dir mag] [file join $dir gds]
    file copy [file join $root build mag $cell.mag] [file join $dir mag $cell.mag]
    set labels [bpk_test::mag_labels [file join $dir mag $cell.mag]]
    set here [pwd]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} { cellname delete $cell -noprompt }
    cd [file join $dir mag]
    load $cell -silent
    set status [catch {
        foreach op [dict get $c ops] {
            switch -- [lindex $op 0] {
                label {
                    lassign $op - name layer x y dx dy
                    set x [bpk_test::um $x]; set y [bpk_test::um $y]
                    set hit ""
                    foreach l $labels {
                        lassign $l n ly x0 y0 x1 y1
                        if {$n eq $name && $ly eq $layer && abs(($x0 + $x1) / 2.0 - $x) <= 1 && abs(($y0 + $y1) / 2.0 - $y) <= 1} {
                            set hit $l
                        }
                    }
                    if {$hit eq ""} { error "fault $id: no $layer label $name at ($x, $y) nm in $cell" }
                    bpk::box_nm {*}[lrange $hit 2 5]
                    select area label
                    foreach {d dir_neg dir_pos} [list [bpk_test::um $dx] left right [bpk_test::um $dy] down up] {
                        if {$d < 0} { move $dir_neg [bpk::nm_to_um [expr {-$d}]]um }
                        if {$d > 0} { move $dir_pos [bpk::nm_to_um $d]um }
                    }
                    select clear
                }
                cut {
                    lassign $op - layer x0 y0 x1 y1 xa xb
                    lassign [lmap v [list $x0 $y0 $x1 $y1 $xa $xb] {bpk_test::um $v}] x0 y0 x1 y1 xa xb
                    # the cut lies wholly on the layer (tiles of one layer never overlap)
                    set covered 0
                    foreach r [bpk_test::mag_rects $cell [list $layer] [file join $dir mag]] {
                        lassign $r a b cc d
                        set ox [expr {min($cc, $xb) - max($a, $xa)}]
                        set oy [expr {min($d, $y1) - max($b, $y0)}]
                        if {$ox > 0 && $oy > 0} { incr covered [expr {$ox * $oy}] }
                    }
                    if {$covered != ($xb - $xa) * ($y1 - $y0)} {
                        error "fault $id: $cell has no $layer over the whole cut from x = $xa to $xb nm, y = $y0 to $y1 nm"
                    }
                    bpk::erase $layer $xa $y0 $xb $y1
                }
            }
        }
        select top cell
        save $cell
        gds nodatestamp yes
        gds write [file join $dir gds $cell.gds]
    } msg]
    cd $here
    cellname delete $cell -noprompt
    if {$status} { error $msg }
    return $dir
}

# signoff's lvs on FIXTURE's layout from DIR (gds/FIXTURE.gds) against its netlist, in a
# configuration of its own under build/tests/lvs. Returns PASS or FAIL and the lvs lines.
proc bpk_test::signoff_lvs {name fixture dir} {
    variable root
    set cfgdir [file join $root build tests lvs]
    file mkdir $cfgdir
    set cfg [file join $cfgdir $name.toml]
    set rel [string range $dir [string length $root/] end]
    set f [open $cfg w]
    puts $f "include = \"signoff/primitives.limits.toml\""
    puts $f "\[library\]"
    puts $f "cells = \[\"$fixture\"\]"
    puts $f "layout = \"$rel/gds/{cell}.gds\""
    puts $f "schematic = \"build/views/spice/{cell}.spice\""
    close $f
    set here [pwd]
    cd $root
    catch {exec signoff run [string range $cfg [string length $root/] end] --only lvs 2>@1} out
    cd $here
    if {![regexp -line {^(PASS|FAIL)\s+lvs\s} $out -> verdict]} {
        error "signoff lvs on $fixture ($name): no lvs line in its output:\n$out"
    }
    return $verdict
}

# Magic's full DRC count of a cell open in this session
proc bpk_test::drc_count {cell} {
    load $cell
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    drc off
    return $n
}

# The same count in a Magic process of its own, read from build/gds/CELL.gds (a crash of
# that process is an error, never a count)
proc bpk_test::drc_count_gds {cell} {
    variable root
    set dir [file join $root build tests drc $cell]
    file delete -force $dir
    file mkdir $dir
    set gds [file join $root build gds $cell.gds]
    if {![file exists $gds]} { error "no GDS $gds" }
    set f [open [file join $dir drc.tcl] w]
    puts $f "gds read [list $gds]\nload [list $cell]\ndrc style drc(full)\ndrc on\nselect top cell\ndrc check\ndrc catchup\nputs \"DRC_COUNT \[drc list count total\]\"\nquit -noprompt"
    close $f
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $dir drc.tcl] < /dev/null 2>@1} out
    if {![regexp -line {^DRC_COUNT (\d+)$} $out -> n]} { error "Magic's DRC of $cell gave no count:\n[string range $out end-2000 end]" }
    return $n
}
