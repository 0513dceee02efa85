# The OTA's schematic against its sizes file, and the benches' figures against the hand sizing

namespace eval ota_compare {
    # schematic port -> the sizes file's net
    variable port_net {IBIAS NB}
    # hand against simulation: {figure kind tolerance}, each tight enough to fail a factor of 2
    # either way (6.02 dB on the gain)
    variable tolerances {
        gain_db    db     3.0
        gbw_mhz    ratio  0.3
        pm_deg     deg    10.0
        current_ua ratio  0.1
    }
}

proc ota_compare::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Every instance of the subcircuit ota in a netlist, as {name cell nets}, the nets a dict of
# the cell's ports (taken from the cell's own .subckt in the same netlist) to the OTA's nets.
proc ota_compare::schematic_devices {path} {
    variable port_net
    if {![file readable $path]} { error "ota_compare: no schematic netlist $path (make benches)" }
    set ports [dict create]
    set body {}
    set inside 0
    set found 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            dict set ports $name $pins
            if {$name eq "ota"} { set inside 1; set found 1; set ota_pins $pins }
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {$inside && [regexp -nocase {^x} $line]} { lappend body $line }
    }
    if {!$found} { error "ota_compare: $path holds no subcircuit ota" }
    set out {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {![dict exists $ports $cell]} { error "ota_compare: $name places $cell, whose subcircuit is not in $path" }
        set pins [dict get $ports $cell]
        if {[llength $pins] != [llength $nets]} {
            error "ota_compare: $name has [llength $nets] nets for the [llength $pins] ports of $cell"
        }
        set d [dict create]
        foreach pin $pins net $nets {
            if {[dict exists $port_net $net]} { set net [dict get $port_net $net] }
            dict set d $pin $net
        }
        lappend out [list $name $cell $d]
    }
    return $out
}

# a finite number (Tcl reads nan and inf as doubles)
proc ota_compare::number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc ota_compare::key {cell nets} {
    set pairs {}
    foreach pin [lsort [dict keys $nets]] { lappend pairs "$pin [dict get $nets $pin]" }
    return "$cell ([join $pairs {, }])"
}

# What differs between the sizes file's devices and the schematic's instances, one line each;
# empty when both hold the same cells on the same nets.
proc ota_compare::against_sizes {sizes devices} {
    set wanted [dict create]
    dict for {role dev} [dict get $sizes device] {
        dict lappend wanted [key [dict get $dev cell] [dict get $dev nets]] $role
    }
    set drawn [dict create]
    foreach d $devices {
        lassign $d name cell nets
        dict lappend drawn [key $cell $nets] $name
    }
    set out {}
    dict for {k roles} $wanted {
        set have [expr {[dict exists $drawn $k] ? [llength [dict get $drawn $k]] : 0}]
        if {$have < [llength $roles]} { lappend out "sizes [join $roles {, }]: $k is drawn $have times, not [llength $roles]" }
    }
    dict for {k names} $drawn {
        set need [expr {[dict exists $wanted $k] ? [llength [dict get $wanted $k]] : 0}]
        if {[llength $names] > $need} { lappend out "schematic [join $names {, }]: $k is not in the sizes file" }
    }
    return $out
}

# Hand figures against simulated ones (dicts of the tolerated figures); one line for each
# figure out of its tolerance, empty when all agree.
proc ota_compare::hand_vs_sim {hand sim} {
    variable tolerances
    set out {}
    foreach {name kind tolerance} $tolerances {
        foreach {what d} [list hand $hand simulation $sim] {
            if {![dict exists $d $name]} { error "ota_compare: no $name from the $what" }
            if {![number [dict get $d $name]]} {
                error "ota_compare: $name from the $what is \"[dict get $d $name]\", not a number"
            }
        }
        set h [dict get $hand $name]
        set s [dict get $sim $name]
        switch $kind {
            db - deg { set off [expr {$s - $h}]; set miss [expr {abs($off) > $tolerance}] }
            ratio {
                if {$h <= 0} { error "ota_compare: hand $name $h is not positive" }
                set off [expr {$s / $h - 1}]
                set miss [expr {abs($off) > $tolerance}]
            }
        }
        if {$miss} { lappend out [format "%s: simulated %g against the hand figure %g, outside %s %g" $name $s $h $kind $tolerance] }
    }
    return $out
}

# A figure that ngspice printed as "name = value"; fails when it is missing or garbled.
proc ota_compare::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} { error "ota_compare: ngspice printed no $name" }
    if {![number $value]} { error "ota_compare: $name = \"$value\" is not a number" }
    return $value
}
