# Noise of the current into the virtual grounds, each device weighted by the sign it sees
#
#   tclsh benches/gm_noise.tcl -gm SIEMENS ?-raw FILE? ?-cap FARAD? ?-f_white HZ? ?-f_stop HZ?

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] design gm_sizing.tcl]

namespace eval gm_noise {
    # Devices between the input chopper and the un-chopper are weighted by CHOP x PHI, those
    # below by PHI alone: the copy choppers, their dump switches and the un-choppers.
    variable after_unchopper {^x(cha|chb)\. ^xgm\.xunchop_}
}

# {frequencies} and a dict device -> {densities} from an ngspice ascii raw file
proc gm_noise::read_raw {path} {
    if {![file exists $path]} { error "gm_noise: $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp -line {^No\. Variables:\s*(\d+)$} $text -> nvars] ||
        ![regexp -line {^No\. Points:\s*(\d+)$} $text -> npoints]} {
        error "gm_noise: $path is not an ngspice raw file"
    }
    set start [string first "\nValues:\n" $text]
    set vstart [string first "\nVariables:\n" $text]
    if {$start < 0 || $vstart < 0} { error "gm_noise: $path: no Variables or Values section" }
    set names {}
    foreach line [split [string range $text [expr {$vstart + 12}] $start] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 2 && [string is integer -strict [lindex $fields 0]]} { lappend names [lindex $fields 1] }
    }
    if {[llength $names] != $nvars} { error "gm_noise: $path: [llength $names] variables named, $nvars stated" }
    set tokens [regexp -all -inline {\S+} [string range $text [expr {$start + 9}] end]]
    if {[llength $tokens] != $npoints * ($nvars + 1)} {
        error "gm_noise: $path: [llength $tokens] values for $npoints points of $nvars variables"
    }
    set columns [dict create]
    for {set p 0} {$p < $npoints} {incr p} {
        set base [expr {$p * ($nvars + 1)}]
        if {[lindex $tokens $base] != $p} { error "gm_noise: $path: point $p is out of order" }
        for {set v 0} {$v < $nvars} {incr v} {
            set value [lindex $tokens [expr {$base + 1 + $v}]]
            if {![string is double -strict $value]} { error "gm_noise: $path: garbled value \"$value\"" }
            dict lappend columns [lindex $names $v] $value
        }
    }
    if {![dict exists $columns frequency]} { error "gm_noise: $path holds no frequency" }
    set devices [dict create]
    dict for {name values} $columns {
        if {[regexp {^onoise\.m\.(\S+)\.msky130_fd_pr__[np]fet_01v8$} $name -> device]} {
            dict set devices $device $values
        }
    }
    if {[dict size $devices] == 0} { error "gm_noise: $path holds no device's noise" }
    return [list [dict get $columns frequency] $devices]
}

# summed power density of each group as {f S ...} tables
proc gm_noise::groups {frequencies devices} {
    variable after_unchopper
    set sums [dict create chopped [lrepeat [llength $frequencies] 0.0] chips [lrepeat [llength $frequencies] 0.0]]
    dict for {device values} $devices {
        set group chopped
        foreach pattern $after_unchopper {
            if {[regexp $pattern $device]} { set group chips }
        }
        dict set sums $group [lmap s [dict get $sums $group] v $values {expr {$s + $v * $v}}]
    }
    set out [dict create]
    dict for {group sum} $sums {
        set table {}
        foreach f $frequencies s $sum { lappend table $f $s }
        dict set out $group $table
    }
    return $out
}

# window variance of a tabulated current density with one weighting: the white part at
# the top of the table in closed form, the rest integrated in frequency
proc gm_noise::variance {lags table cap} {
    if {[lindex $table end] <= 0} { return 0.0 }
    set white [lindex $table end]
    set f_top [lindex $table end-1]
    return [expr {[gm_sizing::weighted_variance $lags $white 0 {} $cap] +
                  [gm_sizing::excess_variance $lags $table $white {} $cap $f_top]}]
}

proc gm_noise::main {argv} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set opts [dict create -raw [file join $dir gm_noise.raw] -gm {} -cap 1e-12 -f_white 1e6 -f_stop 20e6]
    foreach {key value} $argv {
        if {![dict exists $opts $key]} { error "gm_noise: unknown option \"$key\"" }
        dict set opts $key $value
    }
    foreach key {-gm -cap -f_white -f_stop} {
        if {![string is double -strict [dict get $opts $key]] || [dict get $opts $key] <= 0} {
            error "gm_noise: $key \"[dict get $opts $key]\" is not a positive number"
        }
    }
    set cap [dict get $opts -cap]
    lassign [read_raw [dict get $opts -raw]] frequencies devices
    # a group with no device (a bench without copy choppers) adds nothing
    set groups [dict filter [groups $frequencies $devices] script {group table} {
        expr {[tcl::mathfunc::max {*}[lmap {f s} $table {set s}]] > 0}
    }]

    # the tables end at f_stop, where the white part is taken
    set f_stop [dict get $opts -f_stop]
    dict for {group table} $groups {
        set cut {}
        foreach {f s} $table { if {$f <= $f_stop * 1.0001} { lappend cut $f $s } }
        dict set groups $group $cut
    }

    set rec [gm_sizing::record]
    set fr [dict get $rec frame]
    set chips [dict get $rec chips]
    set weights [dict create chopped [gm_sizing::lag_weights $fr $chips chopped] chips [gm_sizing::lag_weights $fr $chips chips]]
    set total 0.0
    set out [dict create]
    dict for {group table} $groups {
        set v [variance [dict get $weights $group] $table $cap]
        dict set out noise_v2_$group $v
        set total [expr {$total + $v}]
    }
    set signal [expr {[gm_sizing::record_rms [dict get $rec xs] [expr {[dict get $opts -gm] / $cap}]] ** 2}]
    dict set out noise_db [expr {10 * log10($total / $signal)}]

    # white only: the whole density at f_white, with the chip weight
    set s_white 0.0
    dict for {group table} $groups {
        set s_white [expr {$s_white + [gm_sizing::spectrum_value $table [dict get $opts -f_white]]}]
    }
    set v_white [gm_sizing::weighted_variance [dict get $weights chips] $s_white 0 {} $cap]
    dict set out noise_white_db [expr {10 * log10($v_white / $signal)}]
    dict set out density_white_a2hz $s_white
    dict set out noise_v2 $total
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gm_noise::main $argv} out]} {
        puts stderr $out
        exit 1
    }
    dict for {name value} $out { puts [format "%s = %.6g" $name $value] }
}
