# Window error of an integ bench run: one gain fitted, N/(N - 1), noise added
#
#   tclsh benches/gm_window.tcl ?-wave FILE? ?-timing DIR? ?-gm S? ?-cap F? ?-noise_v2 V2? ?-vcm V?

package require Tcl 8.6

namespace eval gm_window {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable windows_needed 16
    variable shift_limit 100e-9
}

proc gm_window::slurp {path} {
    if {![file exists $path]} { error "gm_window: $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# numeric rows of a file (# comments and one header line of names allowed)
proc gm_window::rows {path columns} {
    set out {}
    set header 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {!$header && [llength $out] == 0 && ![string is double -strict [lindex $fields 0]]} {
            set header 1
            continue
        }
        if {[llength $fields] < $columns} { error "gm_window: $path: short line \"$line\"" }
        lappend out $fields
    }
    if {[llength $out] == 0} { error "gm_window: $path holds no data" }
    return $out
}

# windows: {index integrator start end sample x}, from windows.txt and the record
proc gm_window::windows {timing} {
    variable windows_needed
    set record [dict create]
    foreach row [rows [file join $timing integ record.txt] 4] {
        lassign $row m side sample x
        if {![string is integer -strict $m] || ![string is double -strict $x]} {
            error "gm_window: record.txt: garbled line \"$row\""
        }
        dict set record $m $x
    }
    set out {}
    foreach row [rows [file join $timing windows.txt] 5] {
        lassign $row m side start end sample
        foreach v [list $start $end $sample] {
            if {![string is double -strict $v]} { error "gm_window: windows.txt: garbled line \"$row\"" }
        }
        if {$side ni {A B}} { error "gm_window: windows.txt: integrator \"$side\"" }
        if {![dict exists $record $m]} { error "gm_window: window $m is not in the record" }
        lappend out [list $m $side $start $end $sample [dict get $record $m]]
    }
    if {[llength $out] < $windows_needed} {
        error "gm_window: [llength $out] windows in the record, $windows_needed needed"
    }
    return $out
}

# the wave: the run's wrdata of the integrators' outputs and virtual grounds (by default
# $SIGNOFF_DIR/gm_window.txt), a list of {t oap oan obp obn iap ian ibp ibn}, time rising
proc gm_window::wave {path} {
    set out {}
    set previous -Inf
    foreach row [rows $path 9] {
        set values [lrange $row 0 8]
        foreach v $values {
            if {![string is double -strict $v]} { error "gm_window: $path: garbled line \"$row\"" }
        }
        if {[lindex $values 0] < $previous} { error "gm_window: $path: time falls at [lindex $values 0]" }
        set previous [lindex $values 0]
        lappend out $values
    }
    return $out
}

# linear interpolation of column k at time t
proc gm_window::at {wave t k} {
    set n [llength $wave]
    if {$t < [lindex $wave 0 0] || $t > [lindex $wave end 0]} {
        error "gm_window: the wave ends at [lindex $wave end 0] s, before $t s"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $wave $mid 0] > $t} { set hi $mid } else { set lo $mid }
    }
    set t0 [lindex $wave $lo 0]
    set t1 [lindex $wave $hi 0]
    set v0 [lindex $wave $lo $k]
    set v1 [lindex $wave $hi $k]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# the input tones {amplitude omega phase lead} from the record's input deck
proc gm_window::tones {timing} {
    set text [slurp [file join $timing integ input.spice]]
    if {![regexp -line {^B_INP .*$} $text line]} { error "gm_window: input.spice holds no B_INP" }
    set out {}
    foreach {- a w lead phase} [regexp -all -inline {([0-9.eE+-]+)\*cos\(([0-9.eE+-]+)\*[0-9]+\*\(time-([0-9.eE+-]+)\)\+([0-9.eE+-]+)\)} $line] {
        lappend out [list $a $w $phase $lead]
    }
    if {[llength $out] == 0} { error "gm_window: no tone read from \"$line\"" }
    # the differential input is twice the half-amplitude each side carries
    set w_unit {}
    foreach {- f} [regexp -all -inline {\*([0-9]+)\*\(time} $line] { lappend w_unit $f }
    return [lmap tone $out f $w_unit {
        lassign $tone a w phase lead
        list $a [expr {$w * $f}] $phase $lead
    }]
}

# PHI's edges (the ramps' midpoints) and its level before the first, from the controls deck
proc gm_window::phi_edges {timing} {
    set text [slurp [file join $timing integ cspath_controls.spice]]
    if {![regexp {V_PHI n_phi VSS PWL\(\n((?:\+[^\n]*\n)+)} $text -> body]} {
        error "gm_window: cspath_controls.spice holds no PHI waveform"
    }
    set points {}
    foreach line [split [string trim $body] \n] {
        set fields [regexp -all -inline {[^\s+()]+} $line]
        if {[llength $fields] != 2} continue
        lappend points $fields
    }
    set first [lindex $points 0 1]
    set edges {}
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        if {[lindex $p0 1] != [lindex $p1 1]} {
            lappend edges [expr {([lindex $p0 0] + [lindex $p1 0]) / 2.0}]
        }
    }
    return [list [expr {$first > 0.5 ? 1 : -1}] $edges]
}

# x of window [a, b] for an input shifted by tau: the integral of r(t - tau) Phi(t)
proc gm_window::ideal_x {tones phi a b tau} {
    lassign $phi level edges
    set points [list $a]
    foreach e $edges {
        if {$e <= $a} { set level [expr {-$level}]; continue }
        if {$e >= $b} break
        lappend points $e
    }
    lappend points $b
    set x 0.0
    foreach t0 [lrange $points 0 end-1] t1 [lrange $points 1 end] {
        foreach tone $tones {
            lassign $tone amp w phase lead
            set x [expr {$x + $level * $amp / $w * (sin($w * ($t1 - $tau - $lead) + $phase) - sin($w * ($t0 - $tau - $lead) + $phase))}]
        }
        set level [expr {-$level}]
    }
    return $x
}

# least squares of y on x (and a constant when offset is set): {g b sum_of_squares}
proc gm_window::fit {xs ys offset} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    if {$offset} {
        set det [expr {$n * $sxx - $sx * $sx}]
        set g [expr {($n * $sxy - $sx * $sy) / $det}]
        set b [expr {($sy - $g * $sx) / $n}]
    } else {
        set g [expr {$sxy / $sxx}]
        set b 0.0
    }
    set ss 0.0
    foreach x $xs y $ys { set ss [expr {$ss + ($y - $g * $x - $b) ** 2}] }
    return [list $g $b $ss]
}

proc gm_window::db {signal residual} {
    if {$residual <= 0} { return Inf }
    return [expr {10 * log10($signal / $residual)}]
}

# every figure from the windows' ideal x and measured y, noise variance v2 a window
proc gm_window::figures {xs ys {noise_v2 0.0} {shifted {}}} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 3} { error "gm_window: $n ideal against [llength $ys] measured windows" }
    lassign [fit $xs $ys 0] g - ss
    if {$g <= 0} { error "gm_window: the fitted gain $g is not positive: a swapped sense or chip sign" }
    set signal 0.0
    foreach x $xs { set signal [expr {$signal + ($g * $x) ** 2}] }
    set residual [expr {$ss * $n / ($n - 1.0)}]
    set f [dict create gain $g]
    dict set f error_db [db $signal [expr {$residual + $n * $noise_v2}]]
    dict set f residual_db [expr {-[db $signal $residual]}]
    dict set f noise_added_db [expr {$noise_v2 > 0 ? -[db $signal [expr {$n * $noise_v2}]] : "-Inf"}]
    lassign [fit $xs $ys 1] g2 b2 ss2
    set signal2 0.0
    foreach x $xs { set signal2 [expr {$signal2 + ($g2 * $x) ** 2}] }
    dict set f error_gb_db [db $signal2 [expr {$ss2 * $n / ($n - 2.0)}]]
    if {[llength $shifted]} {
        # shifted: {tau xs ...}; the best of them with g and b
        set best {}
        foreach {tau xt} $shifted {
            lassign [fit $xt $ys 1] g3 b3 ss3
            if {$best eq "" || $ss3 < [lindex $best 1]} { set best [list $tau $ss3 $g3 $xt] }
        }
        lassign $best tau ss3 g3 xt
        set signal3 0.0
        foreach x $xt { set signal3 [expr {$signal3 + ($g3 * $x) ** 2}] }
        dict set f error_gbt_db [db $signal3 [expr {$ss3 * $n / ($n - 3.0)}]]
        dict set f delay_ns [expr {$tau * 1e9}]
    }
    return $f
}

proc gm_window::main {argv} {
    variable root
    variable shift_limit
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set opts [dict create -wave [file join $dir gm_window.txt] -timing [file join $root build timing] \
        -gm {} -cap 1e-12 -noise_v2 0.0 -vcm 0.9]
    foreach {key value} $argv {
        if {![dict exists $opts $key]} { error "gm_window: unknown option \"$key\"" }
        dict set opts $key $value
    }
    foreach key {-cap -noise_v2 -vcm} {
        if {![string is double -strict [dict get $opts $key]]} { error "gm_window: $key \"[dict get $opts $key]\" is not a number" }
    }
    set timing [dict get $opts -timing]
    set windows [windows $timing]
    set wave [wave [dict get $opts -wave]]
    set tones [tones $timing]
    set phi [phi_edges $timing]
    set xs {}
    set ys {}
    set cms {}
    foreach w $windows {
        lassign $w m side start end sample x
        set computed [ideal_x $tones $phi $start $end 0.0]
        if {abs($computed - $x) > 1e-3 * abs($x) + 1e-12} {
            error "gm_window: window $m: the input and PHI give x = $computed against the record's $x"
        }
        set k [expr {$side eq "A" ? 1 : 3}]
        lappend xs $x
        lappend ys [expr {[at $wave $sample $k] - [at $wave $sample [expr {$k + 1}]]}]
        lappend cms [expr {([at $wave $end [expr {$k + 4}]] + [at $wave $end [expr {$k + 5}]]) / 2.0 - [dict get $opts -vcm]}]
    }
    set shifted {}
    for {set i -100} {$i <= 100} {incr i} {
        set tau [expr {$i * $shift_limit / 100.0}]
        lappend shifted $tau [lmap w $windows { ideal_x $tones $phi [lindex $w 2] [lindex $w 3] $tau }]
    }
    set f [figures $xs $ys [dict get $opts -noise_v2] $shifted]
    if {[dict get $opts -gm] ne ""} {
        dict set f gain_ratio [expr {[dict get $f gain] * [dict get $opts -cap] / [dict get $opts -gm]}]
    }
    set i 0
    foreach cm $cms {
        dict set f cm_end_mv_w$i [expr {$cm * 1e3}]
        incr i
    }
    dict set f cm_end_worst_mv [expr {1e3 * [tcl::mathfunc::max {*}[lmap c $cms {expr {abs($c)}}]]}]
    return $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gm_window::main $argv} f]} {
        puts stderr $f
        exit 1
    }
    dict for {name value} $f {
        if {$name eq "gain"} { puts [format "gain = %.6g" $value]; continue }
        puts [format "%s = %.4f" $name $value]
    }
}
