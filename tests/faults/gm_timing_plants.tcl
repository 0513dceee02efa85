# DELIBERATE TEST BUGS: timing faults planted in copies of the frame's controls and of the
# gm_window deck, for tests/gm_benches.test only. Never applied to the product's files.
#
# plant_shift: every point of the named PWL sources moved later (CHOP off the chip grid,
# PHI behind CHOP). plant_unchop_b_late: copy B's un-chopper driven by its own CHOP, late.

namespace eval gm_plants {}

proc gm_plants::slurp {path} {
    if {![file exists $path]} { error "gm_plants: $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc gm_plants::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the points {t v ...} of source NAME's PWL in a controls deck
proc gm_plants::pwl_points {text name} {
    if {![regexp "V_$name n_[string tolower $name] VSS PWL\\(\n((?:\\+\[^\n\]*\n)+)" $text -> body]} {
        error "gm_plants: no PWL for $name"
    }
    set points {}
    foreach line [split [string trim $body] \n] {
        set fields [regexp -all -inline {[^\s+()]+} $line]
        if {[llength $fields] == 2} { lappend points {*}$fields }
    }
    return $points
}

proc gm_plants::pwl_text {name points} {
    set text "V_$name n_[string tolower $name] VSS PWL(\n"
    foreach {t v} $points { append text "+ $t $v\n" }
    return "$text+ )\n"
}

# every point after t = 0 moved by delay; the level at 0 is held until the first moved point
proc gm_plants::shifted {points delay} {
    set out [lrange $points 0 1]
    foreach {t v} [lrange $points 2 end] { lappend out [expr {$t + $delay}] $v }
    return $out
}

proc gm_plants::plant_shift {controls out names delay} {
    set text [slurp $controls]
    foreach name $names {
        set old [pwl_points $text $name]
        regsub "V_$name n_[string tolower $name] VSS PWL\\(\n(?:\\+\[^\n\]*\n)+" $text [pwl_text $name [shifted $old $delay]] text
    }
    spit $out "* deliberate test bug: [join $names /] moved [expr {$delay * 1e9}] ns later\n$text"
    return $out
}

# copy B's un-choppers on CHOPL/CHOPLB, a copy of CHOP/CHOPB delay later: a patched deck and
# the include that drives the new nets
proc gm_plants::plant_unchop_b_late {deck controls out_deck out_include delay} {
    set text [slurp $deck]
    set count 0
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt gm } $line]} {
            set inside 1
            append line " CHOPL CHOPLB"
        } elseif {$inside && [regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^xunchop_b_\d } $line]} {
            set fields [split $line " "]
            set fields [lmap f $fields {expr {$f eq "CHOP" ? "CHOPL" : ($f eq "CHOPB" ? "CHOPLB" : $f)}}]
            set line [join $fields " "]
            incr count
        } elseif {[regexp {^xgm } $line]} {
            set fields [split $line " "]
            set line [join [linsert $fields end-1 CHOPL CHOPLB] " "]
        }
        lappend lines $line
    }
    if {$count != 4} { error "gm_plants: $count of copy B's four un-chopper gates found" }
    set title [lindex $lines 0]
    spit $out_deck [join [concat [list $title "* deliberate test bug: copy B's un-chopper clock [expr {$delay * 1e9}] ns late"] [lrange $lines 1 end]] \n]
    set ctext [slurp $controls]
    set include "* deliberate test bug: CHOP and CHOPB for copy B's un-chopper, [expr {$delay * 1e9}] ns late\n"
    append include ".subckt late_chop CHOPL CHOPLB VSS vdd=1.8\n"
    foreach {name late} {CHOP CHOPL CHOPB CHOPLB} {
        append include [pwl_text $late [shifted [pwl_points $ctext $name] $delay]]
        append include "E_$late $late VSS n_[string tolower $late] VSS {vdd}\n"
    }
    append include ".ends late_chop\nXLATE CHOPL CHOPLB 0 late_chop vdd={vdd}\n"
    spit $out_include $include
    return [list $out_deck $out_include]
}
