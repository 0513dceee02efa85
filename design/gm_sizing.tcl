# Hand analysis of the chopper-stabilised transconductor (make sizing)
#
#   tclsh design/gm_sizing.tcl ?-out FILE? ?-workdir DIR? ?-chop_periods 4? ?-strict 1?
#
# The core is simulated once a corner (ngspice: op, .ac, .dc, .noise, outputs held at VCM);
# the chopping, the windows and the budgets are worked out here in Tcl. -strict fails on
# any missed target; without it only the supply share is a hard limit.

package require Tcl 8.6
package provide gm_sizing 1.0
source [file join [file dirname [file normalize [info script]]] frame_timing.tcl]

namespace eval gm_sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "tclsh design/gm_sizing.tcl"
    variable pi [expr {acos(-1.0)}]
    variable q 1.602176634e-19

    # the corners of the path's short form
    variable corners {
        tt {process tt vdd 1.8 temp 27 cap nom}
        ss {process ss vdd 1.62 temp 85 cap high}
        ff {process ff vdd 1.98 temp 0 cap low}
    }
    # MiM area capacitance a corner, fF/um2 (the kit's cap parameter files)
    variable mim_density {nom 2.0 high 2.23 low 1.78}
    variable c_int 1e-12
    variable vcm 0.9
    variable ibias 1e-6
    variable ota_bias 1e-6

    # chopper stabilisation: CHOP periods a chip, the weighting's lower frequency
    variable chop_periods $::frame_timing::chop_periods
    variable f_low 10.0

    # the design: every device as a library cell (one copy of the core, both copies' shares)
    variable design {
        tail      {generator bpk::mirror_id -type n -w 2.0 -l 4.0 -ratio {1 4 4 2 1} -unit 2
                   nets {D0 NB D1 S1 D2 S2 D3 SR D4 PG G NB S VSS B VSS}}
        input_p   {generator bpk::diffpair_cc -type n -w 1.0 -l 0.5 -nf 8
                   nets {DA D1 DB D1 GA GP GB GP S S1 B VSS}}
        input_n   {generator bpk::diffpair_cc -type n -w 1.0 -l 0.5 -nf 8
                   nets {DA D2 DB D2 GA GN GB GN S S2 B VSS}}
        degen     {generator bpk::tgate -wn 0.42 -wp 0.42 -l 9.2
                   nets {A S1 B S2 EN VR ENB VDD VDD VDD VSS VSS}}
        degen_ref {generator bpk::tgate -wn 0.42 -wp 0.42 -l 10.0
                   nets {A VR B SR EN VR ENB VDD VDD VDD VSS VSS}}
        replica   {generator bpk::mirror_id -type n -w 1.0 -l 0.5 -ratio {1 1} -unit 2
                   nets {D0 VDD D1 VDD G VCM S SR B VSS}}
        pbias     {generator bpk::mirror_id -type p -w 0.5 -l 2.0 -ratio {16 16 8 8 16 16} -unit 2
                   nets {D0 PG D1 VR D2 VCG D3 NC D4 NBA D5 NBB G PG S VDD B VDD}}
        pfeed     {generator bpk::mirror_id -type p -w 0.5 -l 2.0 -ratio {9 9} -unit 10
                   nets {D0 D1 D1 D2 G PG S VDD B VDD}}
        vcg_upper {generator bpk::mirror_id -type n -w 0.42 -l 2.0 -ratio {6 6} -unit 2
                   nets {D0 VCG D1 VCG G VCG S VCGL B VSS}}
        vcg_lower {generator bpk::mirror_id -type n -w 1.0 -l 0.5 -ratio {1 1} -unit 2
                   nets {D0 VCGL D1 VCGL G VCGL S VSS B VSS}}
        divider_p {generator bpk::mirror_id -type n -w 0.42 -l 2.0 -ratio {8 9 1 1} -unit 2
                   nets {D0 VDD D1 VDD D2 OAP D3 OBP G VCG S D1 B VSS}}
        divider_n {generator bpk::mirror_id -type n -w 0.42 -l 2.0 -ratio {8 9 1 1} -unit 2
                   nets {D0 VDD D1 VDD D2 OAN D3 OBN G VCG S D2 B VSS}}
        chop_in   {generator bpk::tgate -wn 0.42 -wp 0.84 -l 0.15 count 4
                   nets {A INP|INN B GP|GN EN CHOP|CHOPB ENB CHOPB|CHOP VDD VDD VSS VSS}}
        unchop_a  {generator bpk::tgate -wn 0.42 -wp 0.84 -l 0.15 count 4
                   nets {A OAP|OAN B GMAP|GMAN EN CHOP|CHOPB ENB CHOPB|CHOP VDD VDD VSS VSS}}
        unchop_b  {generator bpk::tgate -wn 0.42 -wp 0.84 -l 0.15 count 4
                   nets {A OBP|OBN B GMBP|GMBN EN CHOP|CHOPB ENB CHOPB|CHOP VDD VDD VSS VSS}}
        cmfb_bias {generator bpk::mirror_id -type n -w 1.0 -l 4.0 -ratio {8 1 1 1 1} -unit 2
                   nets {D0 NC D1 CTAP D2 CTAN D3 CTBP D4 CTBN G NC S VSS B VSS}}
        cmfb_ap   {generator bpk::diffpair_cc -type n -w 0.5 -l 2.0 -nf 8
                   nets {DA VDD DB CMA GA GMAP GB VCM S CTAP B VSS}}
        cmfb_an   {generator bpk::diffpair_cc -type n -w 0.5 -l 2.0 -nf 8
                   nets {DA VDD DB CMA GA GMAN GB VCM S CTAN B VSS}}
        cmfb_bp   {generator bpk::diffpair_cc -type n -w 0.5 -l 2.0 -nf 8
                   nets {DA VDD DB CMB GA GMBP GB VCM S CTBP B VSS}}
        cmfb_bn   {generator bpk::diffpair_cc -type n -w 0.5 -l 2.0 -nf 8
                   nets {DA VDD DB CMB GA GMBN GB VCM S CTBN B VSS}}
    }
    # The CMFB tails (62.5 nA) sit above the shares' DC on purpose. The sources must follow the
    # shares at ss, where they run highest against the tails; with 42 nA tails the virtual
    # grounds settled 54 mV low at ss within every window, and that settling read 47.9 dB on
    # the schematic's frame (doc/gm.md).
    # each copy's output sources and their CMFB-driven reference: two single-finger PMOS
    # in series (a tgate each, its NMOS held off), so the source runs at a low gm/Id
    foreach copy {a b} {
        set cm CM[string toupper $copy]
        foreach {leg out} [list p O[string toupper $copy]P n O[string toupper $copy]N ref $cm] {
            set mid SRC[string toupper $copy$leg]
            dict set design source_${copy}_${leg}_hi [list generator bpk::tgate -wn 0.42 -wp 0.42 -l 18.0 \
                nets [list A VDD B $mid EN VSS ENB $cm VDD VDD VSS VSS]]
            dict set design source_${copy}_${leg}_lo [list generator bpk::tgate -wn 0.42 -wp 0.42 -l 18.0 \
                nets [list A $mid B $out EN VSS ENB $cm VDD VDD VSS VSS]]
        }
    }
    # currents the tail and PMOS mirrors set (A); the shares carry their difference
    variable bias {i_tail 4e-6 i_p 2.8125e-6}
    # an un-chopper output node: the share's and the output source's drains, four gates'
    # diffusion and a short wire; the path budget's leak term reads it
    variable unchop_node_f 6e-15

    # budgets (dB below the integ record's signal, or as named)
    variable budget {
        noise_db -50 distortion_db -53 delay_db -57 ab_gain_pct 0.2 ab_gain_db -60
        offset_mv 0.3 offset_db -61 integrator_db -57 total_db -46.8 row_db 46
        current_ua 25 spread 1.23 phi_skew_ns 2 copy_delay_match_ns 0.25
    }
}

# ---------------------------------------------------------------------------
# the integ record and the window signs

proc gm_sizing::record {} {
    # frame, chips, tones and x[m] of the integ record (frame_timing's pick)
    variable record_cache
    if {[info exists record_cache]} { return $record_cache }
    set d [frame_timing::design]
    set fr [dict get $d frame]
    set pk [dict get $d pick]
    set chips [frame_timing::path_chips [dict get $pk seed] [dict get $fr n_chips]]
    set tones [frame_timing::tone_set $frame_timing::integ_tones_khz]
    set record_cache [dict create frame $fr chips $chips tones $tones \
        phase [expr {[dict get $pk phase_deg] * acos(-1.0) / 180.0}] xs [dict get $pk xs] \
        x_full_scale [dict get $d full_scale x]]
    return $record_cache
}

proc gm_sizing::chop_level {t half} {
    # CHOP in frame time: high for the first half period after every chip boundary
    expr {int(floor($t / $half + 1e-9)) % 2 ? -1 : 1}
}

proc gm_sizing::window_steps {fr chips m mode {periods {}}} {
    # steps {t delta} of the sign a noise current sees in window m, in frame time:
    # mode held (PHI at +1), chips (PHI), chopped (CHOP times PHI)
    variable chop_periods
    if {$periods eq ""} { set periods $chop_periods }
    if {$mode ni {held chips chopped}} { error "gm_sizing: unknown weighting \"$mode\"" }
    set t_chip [expr {[dict get $fr T] / [llength $chips]}]
    set half [expr {$t_chip / (2.0 * $periods)}]
    set a [expr {$m * [dict get $fr Tm]}]
    set b [expr {$a + [dict get $fr Tc]}]
    set edges {}
    if {$mode ne "held"} {
        set step [expr {$mode eq "chopped" ? $half : $t_chip}]
        for {set k [expr {int(ceil($a / $step - 1e-9))}]} {$k * $step < $b - 1e-12} {incr k} {
            set t [expr {$k * $step}]
            if {$t > $a + 1e-12} { lappend edges $t }
        }
    }
    set points [concat [list $a] $edges [list $b]]
    set steps {}
    set previous 0
    foreach ta [lrange $points 0 end-1] tb [lrange $points 1 end] {
        set mid [expr {($ta + $tb) / 2.0}]
        set s 1
        if {$mode ne "held"} {
            set j [expr {max(0, min([llength $chips] - 1, int(floor($mid / $t_chip))))}]
            set s [lindex $chips $j]
            if {$mode eq "chopped"} { set s [expr {$s * [chop_level $mid $half]}] }
        }
        if {$s != $previous} { lappend steps [list $ta [expr {$s - $previous}]] }
        set previous $s
    }
    lappend steps [list $b [expr {-$previous}]]
    return $steps
}

proc gm_sizing::lag_weights {fr chips mode {periods {}}} {
    # the window transforms' squared magnitude averaged over the M windows, as
    # |S(f)|^2 = sum over lags n of a_n cos(2 pi f tau_n) / (2 pi f)^2: dict tau_ps -> a_n
    # (both signs of each lag folded into one entry)
    set M [dict get $fr M]
    set lags [dict create]
    for {set m 0} {$m < $M} {incr m} {
        set steps [window_steps $fr $chips $m $mode $periods]
        foreach s1 $steps {
            lassign $s1 t1 d1
            foreach s2 $steps {
                lassign $s2 t2 d2
                set lag [expr {abs(round(($t1 - $t2) * 1e12))}]
                if {![dict exists $lags $lag]} { dict set lags $lag 0.0 }
                dict set lags $lag [expr {[dict get $lags $lag] + $d1 * $d2 / double($M)}]
            }
        }
    }
    return $lags
}

proc gm_sizing::cosine_integral_small {x} {
    # Ci(x) for 0 < x < 0.5 from its series
    set gamma 0.5772156649015329
    set sum 0.0
    set term 1.0
    for {set k 1} {$k <= 6} {incr k} {
        set term [expr {-$term * $x * $x / ((2 * $k - 1) * (2 * $k))}]
        set sum [expr {$sum + $term / (2 * $k)}]
    }
    return [expr {$gamma + log($x) + $sum}]
}

proc gm_sizing::lag_kernel {tau s_white k_flicker f_low} {
    # G(tau) = integral from f_low of Si(f) (cos(2 pi f tau) - 1)/(2 pi f)^2 df for
    # Si = s_white + k_flicker/f, in closed form (the cosine integral for 1/f)
    variable pi
    if {$tau == 0} { return 0.0 }
    set tau [expr {abs($tau)}]
    set white [expr {$s_white * (-$tau / 4.0 + $tau * $tau * $f_low / 2.0)}]
    set flicker 0.0
    if {$k_flicker != 0} {
        set x [expr {2 * $pi * $f_low * $tau}]
        if {$x >= 0.5} { error "gm_sizing: lag kernel: 2 pi f_low tau = $x is outside the series' range" }
        # integral from x to infinity of (1 - cos u)/u^3
        set tail [expr {(1 - cos($x)) / (2 * $x * $x) + sin($x) / (2 * $x) - [cosine_integral_small $x] / 2.0}]
        set flicker [expr {-$k_flicker * $tau * $tau * $tail}]
    }
    return [expr {$white + $flicker}]
}

proc gm_sizing::weighted_variance {lags s_white k_flicker {f_low {}} {c {}}} {
    # window-averaged output variance (V^2) of a current noise Si = s_white + k_flicker/f
    # (A^2/Hz, one-sided) integrated on C
    if {$f_low eq ""} { set f_low $::gm_sizing::f_low }
    if {$c eq ""} { set c $::gm_sizing::c_int }
    foreach v [list $s_white $k_flicker $f_low $c] {
        if {![string is double -strict $v]} { error "gm_sizing: weighted variance: \"$v\" is not a number" }
    }
    if {$s_white < 0 || $k_flicker < 0 || $f_low <= 0 || $c <= 0} {
        error "gm_sizing: weighted variance: a negative density, or f_low or C not positive"
    }
    set sum 0.0
    dict for {lag a} $lags {
        set sum [expr {$sum + $a * [lag_kernel [expr {$lag * 1e-12}] $s_white $k_flicker $f_low]}]
    }
    return [expr {$sum / ($c * $c)}]
}

proc gm_sizing::record_rms {xs gain} {
    set sum 0.0
    foreach x $xs { set sum [expr {$sum + ($gain * $x) ** 2}] }
    return [expr {sqrt($sum / [llength $xs])}]
}

# ---------------------------------------------------------------------------
# the row's measure: one gain fitted, N/(N - 1)

proc gm_sizing::error_db {xs ys {extra_variance 0}} {
    # 10 log10(sum (g x)^2 / (N/(N-1) sum (y - g x)^2 + sum sigma^2))
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "gm_sizing: error_db: [llength $xs] ideal against [llength $ys] measured windows"
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "gm_sizing: error_db: \"$x\" or \"$y\" is not a number"
        }
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    set g [expr {$sxy / $sxx}]
    set n [llength $xs]
    set signal 0.0
    set residual 0.0
    foreach x $xs y $ys {
        set signal [expr {$signal + ($g * $x) ** 2}]
        set residual [expr {$residual + ($y - $g * $x) ** 2}]
    }
    set residual [expr {$residual * $n / ($n - 1.0) + $n * $extra_variance}]
    if {$residual <= 0} { return Inf }
    return [expr {10 * log10($signal / $residual)}]
}

# ---------------------------------------------------------------------------
# delay: a one-pole Gm between the input chopper and the un-chopper

proc gm_sizing::tone_filtered {tones tau phase} {
    # each tone's amplitude and phase after the pole: {omega amplitude phase}
    set out {}
    foreach tone $tones {
        lassign $tone f a s
        set w [expr {2 * acos(-1.0) * $f}]
        set gain [expr {1.0 / sqrt(1 + ($w * $tau) ** 2)}]
        lappend out [list $w [expr {$a * $s * $gain}] [expr {$phase - atan($w * $tau)}]]
    }
    return $out
}

proc gm_sizing::tone_value {tf t} {
    set v 0.0
    foreach tone $tf { lassign $tone w a p; set v [expr {$v + $a * cos($w * $t + $p)}] }
    return $v
}

proc gm_sizing::tone_integral {tf t0 t1} {
    set v 0.0
    foreach tone $tf {
        lassign $tone w a p
        set v [expr {$v + $a * 2.0 * cos($w * ($t0 + $t1) / 2.0 + $p) * sin($w * ($t1 - $t0) / 2.0) / $w}]
    }
    return $v
}

proc gm_sizing::delay_record {args} {
    # window integrals of the path with a first-order Gm (1 + s zero)/(1 + s tau) for each
    # copy (tau_a, zero_a, tau_b, zero_b), the input chopper and un-chopper on CHOP (chop 0:
    # none), the un-chopper's clock late by unchop_a/b, PHI late by phi_late; returns {xs ys}
    set o [dict merge {tau_a 0 tau_b 0 zero_a 0 zero_b 0 chop 1 periods 5 phi_late 0 unchop_a 0 unchop_b 0} $args]
    dict for {key value} $o {
        if {![string is double -strict $value]} { error "gm_sizing: delay model: $key \"$value\" is not a number" }
    }
    set rec [record]
    set fr [dict get $rec frame]
    set chips [dict get $rec chips]
    set n [llength $chips]
    set t_chip [expr {[dict get $fr T] / $n}]
    set half [expr {$t_chip / (2.0 * [dict get $o periods])}]
    set chop [dict get $o chop]
    set phi_late [dict get $o phi_late]
    set ys {}
    for {set m 0} {$m < [dict get $fr M]} {incr m} {
        set side [expr {$m % 2 ? "b" : "a"}]
        set tau [dict get $o tau_$side]
        set zero [dict get $o zero_$side]
        if {$tau < 0 || $zero < 0 || ($tau == 0 && $zero != 0)} {
            error "gm_sizing: delay model: pole $tau s and zero $zero s do not make a proper first-order Gm"
        }
        set direct [expr {$tau > 0 ? $zero / $tau : 1.0}]
        set late [dict get $o unchop_$side]
        set t0f [tone_filtered [dict get $rec tones] 0 [dict get $rec phase]]
        set tf [tone_filtered [dict get $rec tones] $tau [dict get $rec phase]]
        set a [expr {$m * [dict get $fr Tm]}]
        set b [expr {$a + [dict get $fr Tc]}]
        # start two CHOP half periods early, in the pole's steady state
        set start [expr {$chop ? (floor($a / $half) - 2) * $half : $a}]
        set times [list $start $a $b]
        if {$chop} {
            for {set k [expr {int(round($start / $half))}]} {$k * $half < $b} {incr k} {
                lappend times [expr {$k * $half}] [expr {$k * $half + $late}]
            }
        }
        for {set j [expr {int(floor($a / $t_chip))}]} {$j * $t_chip < $b} {incr j} {
            lappend times [expr {$j * $t_chip + $phi_late}]
        }
        set times [lsort -real -unique [lmap t $times {expr {$t >= $start && $t <= $b ? $t : [continue]}}]]
        set c_start [expr {$chop ? [chop_level [expr {$start + 1e-12}] $half] : 1}]
        set w [expr {$c_start * (1 - $direct) * [tone_value $tf $start]}]
        set y 0.0
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
            if {$t1 - $t0 < 1e-15} continue
            set mid [expr {($t0 + $t1) / 2.0}]
            set c_in [expr {$chop ? [chop_level $mid $half] : 1}]
            set c_out [expr {$chop ? [chop_level [expr {$mid - $late}] $half] : 1}]
            set j [expr {max(0, min($n - 1, int(floor(($mid - $phi_late) / $t_chip))))}]
            set phi [lindex $chips $j]
            set length [expr {$t1 - $t0}]
            set steady [expr {$c_in * (1 - $direct) * [tone_value $tf $t0]}]
            if {$tau > 0} {
                set decay [expr {exp(-$length / $tau)}]
                set transient [expr {($w - $steady) * $tau * (1 - $decay)}]
                set w_end [expr {$c_in * (1 - $direct) * [tone_value $tf $t1] + ($w - $steady) * $decay}]
            } else {
                set transient 0.0
                set w_end 0.0
            }
            if {$t0 >= $a - 1e-15} {
                set part [expr {$c_in * ($direct * [tone_integral $t0f $t0 $t1] + (1 - $direct) * [tone_integral $tf $t0 $t1]) + $transient}]
                set y [expr {$y + $phi * $c_out * $part}]
            }
            set w $w_end
        }
        lappend ys $y
    }
    return [list [dict get $rec xs] $ys]
}

proc gm_sizing::lead_lag {phase_low f_low phase_high f_high} {
    # pole and zero {tau zero} of (1 + s zero)/(1 + s tau) through two .ac phases (the
    # copy's sign set aside); a lag with no zero, or a lead with the fastest pole that fits
    variable pi
    set d [delay_from_phase $phase_low $f_low]
    set p_high [expr {$phase_high - round($phase_high / $pi) * $pi}]
    set w [expr {2 * $pi * $f_high}]
    # phase at f_high of a pole tau with the zero tau - d, rising in tau for a lead
    set best {}
    for {set k 0} {$k <= 800} {incr k} {
        set tau [expr {$k * 0.05e-9}]
        set zero [expr {$tau - $d}]
        if {$zero < 0} continue
        set model [expr {atan($w * $zero) - atan($w * $tau)}]
        set miss [expr {abs($model - $p_high)}]
        if {$best eq "" || $miss < [lindex $best 2]} { set best [list $tau $zero $miss] }
    }
    if {$best eq ""} { error "gm_sizing: no first-order Gm fits the phases $phase_low and $phase_high" }
    return [lrange $best 0 1]
}

proc gm_sizing::delay_error_db {args} {
    lassign [delay_record {*}$args] xs ys
    return [error_db $xs $ys]
}

proc gm_sizing::gain_of {xs ys} {
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys { set sxy [expr {$sxy + $x * $y}]; set sxx [expr {$sxx + $x * $x}] }
    return [expr {$sxy / $sxx}]
}

# ---------------------------------------------------------------------------
# distortion: the core's large-signal curve over the integ record

proc gm_sizing::curve_value {curve v} {
    # linear interpolation in a {v i v i ...} table sorted by v; refuses to extrapolate
    set n [expr {[llength $curve] / 2}]
    set v0 [lindex $curve 0]
    set v1 [lindex $curve end-1]
    if {$v < $v0 - 1e-12 || $v > $v1 + 1e-12} {
        error [format "gm_sizing: the input %.4g V is outside the swept curve (%.4g .. %.4g V)" $v $v0 $v1]
    }
    set step [expr {($v1 - $v0) / ($n - 1)}]
    set k [expr {min($n - 2, max(0, int(floor(($v - $v0) / $step))))}]
    set va [lindex $curve [expr {2 * $k}]]
    set ia [lindex $curve [expr {2 * $k + 1}]]
    set vb [lindex $curve [expr {2 * $k + 2}]]
    set ib [lindex $curve [expr {2 * $k + 3}]]
    return [expr {$ia + ($ib - $ia) * ($v - $va) / ($vb - $va)}]
}

proc gm_sizing::curve_record {curve {chop 1} {periods 5} {points_per_us 20}} {
    # window integrals of PHI * c * I(c * r) (chopped) or PHI * I(r), {xs ys}
    set rec [record]
    set fr [dict get $rec frame]
    set chips [dict get $rec chips]
    set n [llength $chips]
    set t_chip [expr {[dict get $fr T] / $n}]
    set half [expr {$t_chip / (2.0 * $periods)}]
    set tf [tone_filtered [dict get $rec tones] 0 [dict get $rec phase]]
    set ys {}
    for {set m 0} {$m < [dict get $fr M]} {incr m} {
        set a [expr {$m * [dict get $fr Tm]}]
        set b [expr {$a + [dict get $fr Tc]}]
        set times [list $a $b]
        for {set k [expr {int(ceil($a / $half))}]} {$k * $half < $b} {incr k} { lappend times [expr {$k * $half}] }
        set times [lsort -real -unique [lmap t $times {expr {$t >= $a && $t <= $b ? $t : [continue]}}]]
        set y 0.0
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
            set length [expr {$t1 - $t0}]
            if {$length < 1e-15} continue
            set mid [expr {($t0 + $t1) / 2.0}]
            set c [expr {$chop ? [chop_level $mid $half] : 1}]
            set phi [lindex $chips [expr {max(0, min($n - 1, int(floor($mid / $t_chip))))}]]
            # Simpson's rule over the segment
            set k [expr {max(2, 2 * int(ceil($length * 1e6 * $points_per_us / 2.0)))}]
            set h [expr {$length / $k}]
            set sum 0.0
            for {set i 0} {$i <= $k} {incr i} {
                set t [expr {$t0 + $i * $h}]
                set w [expr {$i == 0 || $i == $k ? 1 : ($i % 2 ? 4 : 2)}]
                set sum [expr {$sum + $w * $c * [curve_value $curve [expr {$c * [tone_value $tf $t]}]]}]
            }
            set y [expr {$y + $phi * $sum * $h / 3.0}]
        }
        lappend ys $y
    }
    return [list [dict get $rec xs] $ys]
}

# ---------------------------------------------------------------------------
# offset: Pelgrom with the kit's matching constants

proc gm_sizing::kit_matching {type} {
    # A_vt of the kit's 1.8 V devices (V um) and its geometry factor, from models_global
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![file exists $path]} { error "gm_sizing: the kit's matching constants are not at $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set name sw_mm_vth0_sky130_fd_pr__${type}fet_01v8
    if {![regexp "\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "gm_sizing: $path holds no $name"
    }
    return $value
}

proc gm_sizing::sigma_vt {type w l m} {
    # one device of m fingers w x l (um): the kit's mismatch law, fingers independent
    set avt [kit_matching $type]
    if {$type eq "n"} {
        set k [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    } else {
        set k 1.0
    }
    return [expr {$avt * $k / sqrt($w * $l * $m)}]
}

proc gm_sizing::pair_offset_sigma {type w l nf} {
    # input offset of a pair of two devices of nf fingers each (V, one sigma)
    return [expr {sqrt(2.0) * [sigma_vt $type $w $l $nf]}]
}

# ---------------------------------------------------------------------------
# the core bench (ngspice): outputs held at VCM, CHOP held high, CMFB as a fixed reference

proc gm_sizing::device_lines {name spec} {
    # kit device lines of one library cell as the design places it
    set gen [dict get $spec generator]
    set nets [dict get $spec nets]
    set lines {}
    switch -- $gen {
        bpk::mirror_id {
            set type [dict get $spec -type]
            set unit [dict get $spec -unit]
            set i 0
            foreach r [dict get $spec -ratio] {
                lappend lines [format "X%s_%d %s %s %s %s sky130_fd_pr__%sfet_01v8 L=%s W=%s nf=1 m=%d" \
                    $name $i [dict get $nets D$i] [dict get $nets G] [dict get $nets S] [dict get $nets B] \
                    $type [dict get $spec -l] [dict get $spec -w] [expr {$r * $unit}]]
                incr i
            }
        }
        bpk::diffpair_cc {
            set type [dict get $spec -type]
            foreach side {A B} {
                lappend lines [format "X%s_%s %s %s %s %s sky130_fd_pr__%sfet_01v8 L=%s W=%s nf=1 m=%d" \
                    $name $side [dict get $nets D$side] [dict get $nets G$side] [dict get $nets S] [dict get $nets B] \
                    $type [dict get $spec -l] [dict get $spec -w] [dict get $spec -nf]]
            }
        }
        bpk::tgate {
            if {![dict exists $spec count]} {
                lappend lines [format "X%s_n %s %s %s VSS sky130_fd_pr__nfet_01v8 L=%s W=%s nf=1 m=1" \
                    $name [dict get $nets A] [dict get $nets EN] [dict get $nets B] [dict get $spec -l] [dict get $spec -wn]]
                lappend lines [format "X%s_p %s %s %s VDD sky130_fd_pr__pfet_01v8 L=%s W=%s nf=1 m=1" \
                    $name [dict get $nets A] [dict get $nets ENB] [dict get $nets B] [dict get $spec -l] [dict get $spec -wp]]
                return $lines
            }
            # four gates: two straight on EN, two crossed on ENB
            lassign [split [dict get $nets A] |] a1 a2
            lassign [split [dict get $nets B] |] b1 b2
            lassign [split [dict get $nets EN] |] en enb
            set i 0
            foreach {x y on off} [list $a1 $b1 $en $enb $a2 $b2 $en $enb $a1 $b2 $enb $en $a2 $b1 $enb $en] {
                lappend lines [format "X%s_n%d %s %s %s VSS sky130_fd_pr__nfet_01v8 L=%s W=%s nf=1 m=1" \
                    $name $i $x $on $y [dict get $spec -l] [dict get $spec -wn]]
                lappend lines [format "X%s_p%d %s %s %s VDD sky130_fd_pr__pfet_01v8 L=%s W=%s nf=1 m=1" \
                    $name $i $x $off $y [dict get $spec -l] [dict get $spec -wp]]
                incr i
            }
        }
        default { error "gm_sizing: $name: unknown generator \"$gen\"" }
    }
    return $lines
}

proc gm_sizing::share_current {} {
    # DC of one share: the divider's current over its fingers, times a share's fingers
    variable design
    variable bias
    set div [dict get $design divider_p]
    set ratio [dict get $div -ratio]
    set fraction [expr {double([lindex $ratio end-1]) / [tcl::mathop::+ {*}$ratio]}]
    return [expr {([dict get $bias i_tail] - [dict get $bias i_p]) * $fraction}]
}

proc gm_sizing::core_deck {corner workdir} {
    variable corners
    variable design
    variable vcm
    variable ibias
    variable pi
    set c [dict get $corners $corner]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text "* transconductor core, corner $corner (generated by gm_sizing.tcl)\n"
    append text ".lib $lib [dict get $c process]\n.temp [dict get $c temp]\n"
    append text ".param vdd=[dict get $c vdd] vcm=$vcm\n"
    append text ".option reltol=1e-6 abstol=1e-15\n"
    append text "VDD VDD 0 {vdd}\nVSS VSS 0 0\nVCMS VCM 0 {vcm}\nVREF VIB 0 {vdd}\nIBIAS VIB NB $ibias\n"
    append text "VIP INP VCM dc 0 ac 0.5\nEIN INN VCM INP VCM -1\n"
    append text "VCH CHOP 0 {vdd}\nVCHB CHOPB 0 0\n"
    foreach side {AP AN BP BN} {
        append text "VH$side GM$side VCM 0\nH$side n[string tolower $side] 0 VH$side 1\n"
    }
    # the CMFB stand-in: the output sources' reference at the shares' DC
    set reference [share_current]
    append text "ICMA CMA 0 $reference\nICMB CMB 0 $reference\n"
    foreach tail {CTAP CTAN CTBP CTBN} { append text "V$tail $tail VDD 0\n" }
    # the OTAs' bias inputs (their diodes sit near 0.6 V)
    append text "VNBA NBA 0 0.6\nVNBB NBB 0 0.6\n"
    dict for {name spec} $design {
        if {[string match cmfb_?? $name]} continue
        foreach line [device_lines $name $spec] { append text "$line\n" }
    }
    # lone units for the noise factors: a share at its DC, an output source at its DC
    set w [expr {2 * $pi * 121e3}]
    set dir [file normalize $workdir]
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "op\n"
    foreach node {S1 S2 D1 D2 VR SR NB VCG PG CMA GP} {
        append text "echo node_[string tolower $node] = \$&v($node)\n"
    }
    append text "let idd = -i(VDD)\necho idd = \$&idd\n"
    foreach side {AP AN BP BN} { append text "let ih = i(VH$side)\necho ihold_[string tolower $side] = \$&ih\n" }
    append text "let iu = @m.xdivider_p_2.msky130_fd_pr__nfet_01v8\[id\]\necho unit_dc = \$&iu\n"
    foreach {label device type} {tail xtail_1 n input xinput_p_a n pbias xpfeed_0 p share xdivider_p_2 n source xsource_a_p_lo_p p} {
        set path "@m.$device.msky130_fd_pr__${type}fet_01v8"
        append text "let gmid = $path\[gm\] / $path\[id\]\necho gmid_$label = \$&gmid\n"
    }
    foreach {f tag} {121e3 {} 3e6 _3mhz} {
        append text "ac lin 1 $f $f\n"
        foreach copy {A B} {
            set lc [string tolower $copy]
            append text "let i$copy = i(VH${copy}P) - i(VH${copy}N)\n"
            append text "let gm$copy = mag(i$copy)\nlet ph$copy = ph(i$copy)\n"
            append text "echo gm_$lc$tag = \$&gm$copy\necho phase_$lc$tag = \$&ph$copy\n"
        }
    }
    append text "dc VIP -0.13 0.13 0.0025\nlet ida = i(VHAP) - i(VHAN)\nwrdata $dir/${corner}_curve.txt ida\n"
    append text "noise v(nap,nan) VIP dec 20 10 1e9\nsetplot noise2\nwrdata $dir/${corner}_noise.txt onoise_spectrum\n"
    append text "noise v(nap,nan) VIP lin 1 1e6 1e6 1\nsetplot noise4\nprint all\n"
    append text ".endc\n.end\n"
    return $text
}

proc gm_sizing::slurp {path} {
    if {![file exists $path]} { error "gm_sizing: $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc gm_sizing::read_table {path} {
    # two numeric columns (wrdata with a header line) -> flat list
    set out {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} continue
        if {[llength $line] < 2 || ![string is double -strict [lindex $line 1]]} {
            error "gm_sizing: $path: garbled line \"$line\""
        }
        lappend out [lindex $line 0] [lindex $line 1]
    }
    if {[llength $out] < 4} { error "gm_sizing: $path holds no table" }
    return $out
}

proc gm_sizing::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "gm_sizing: the core run printed no $name"
    }
    return $value
}

proc gm_sizing::run_core {corner workdir} {
    # one ngspice run of the core; returns the corner's figures
    file mkdir $workdir
    set deck [file join $workdir $corner.sp]
    set f [open $deck w]
    puts -nonewline $f [core_deck $corner $workdir]
    close $f
    if {[auto_execok ngspice] eq ""} { error "gm_sizing: ngspice is not installed" }
    set here [pwd]
    cd $workdir
    catch {exec ngspice -b [file tail $deck] 2>@1} out
    cd $here
    set log [open [file join $workdir $corner.log] w]
    puts $log $out
    close $log
    set r [dict create]
    foreach name {node_s1 node_s2 node_d1 node_d2 node_vr node_sr node_nb node_vcg node_pg node_cma node_gp
                  idd ihold_ap ihold_an gm_a gm_b phase_a phase_b phase_a_3mhz phase_b_3mhz unit_dc
                  gmid_tail gmid_input gmid_pbias gmid_share gmid_source} {
        dict set r $name [printed $out $name]
    }
    # each device's noise at 1 MHz, summed by library cell (A^2/Hz)
    set parts [dict create]
    foreach {- device value} [regexp -all -inline -line {^onoise\.m\.x(\w+)\.msky130_fd_pr__[np]fet_01v8\s*=\s*(\S+)$} $out] {
        if {$device in {divider_p_2 divider_n_2}} {
            set cell shares_a
        } else {
            regsub {_(\d+|[ab]|[np]\d*)$} $device {} cell
            regsub {^(source_[ab])_.*} $cell {\1} cell
        }
        if {![dict exists $parts $cell]} { dict set parts $cell 0.0 }
        dict set parts $cell [expr {[dict get $parts $cell] + $value ** 2}]
    }
    if {[dict size $parts] == 0} { error "gm_sizing: the core run printed no noise contributions" }
    dict set r noise_parts $parts
    dict set r curve [read_table [file join $workdir ${corner}_curve.txt]]
    dict set r noise [read_table [file join $workdir ${corner}_noise.txt]]
    return $r
}

# ---------------------------------------------------------------------------
# noise: a tabulated spectrum, white part in closed form, the rest integrated in f

proc gm_sizing::spectrum_value {table f} {
    # log-log interpolation in a {f density ...} table (held beyond its ends)
    set n [expr {[llength $table] / 2}]
    if {$f <= [lindex $table 0]} { return [lindex $table 1] }
    if {$f >= [lindex $table end-1]} { return [lindex $table end] }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $table [expr {2 * $mid}]] > $f} { set hi $mid } else { set lo $mid }
    }
    set f0 [lindex $table [expr {2 * $lo}]]
    set s0 [lindex $table [expr {2 * $lo + 1}]]
    set f1 [lindex $table [expr {2 * $hi}]]
    set s1 [lindex $table [expr {2 * $hi + 1}]]
    return [expr {exp(log($s0) + (log($s1) - log($s0)) * (log($f) - log($f0)) / (log($f1) - log($f0)))}]
}

proc gm_sizing::excess_variance {lags table s_white {f_low {}} {c {}} {f_stop 20e6}} {
    # integral from f_low to f_stop of (Si - s_white) |S(f)|^2 df / C^2 (either sign), Si tabulated in
    # A^2/Hz; the window transform from the lags, on a grid fine against 1/Tc
    variable pi
    if {$f_low eq ""} { set f_low $::gm_sizing::f_low }
    if {$c eq ""} { set c $::gm_sizing::c_int }
    set taus {}
    set weights {}
    dict for {lag a} $lags { lappend taus [expr {2 * $pi * $lag * 1e-12}]; lappend weights $a }
    set grid {}
    for {set k 0} {$k <= 80} {incr k} { lappend grid [expr {$f_low * (2e3 / $f_low) ** ($k / 80.0)}] }
    for {set f 2.5e3} {$f <= 2e6} {set f [expr {$f + 2.5e3}]} { lappend grid $f }
    for {set f 2.01e6} {$f <= $f_stop} {set f [expr {$f + 1e4}]} { lappend grid $f }
    set sum 0.0
    set previous {}
    foreach f $grid {
        set excess [expr {[spectrum_value $table $f] - $s_white}]
        set p 0.0
        foreach w $taus a $weights { set p [expr {$p + $a * cos($w * $f)}] }
        set value [expr {$excess * $p / (2 * $pi * $f) ** 2}]
        if {$previous ne ""} {
            lassign $previous f0 v0
            set sum [expr {$sum + ($f - $f0) * ($value + $v0) / 2.0}]
        }
        set previous [list $f $value]
    }
    return [expr {$sum / ($c * $c)}]
}

# ---------------------------------------------------------------------------
# figures of one corner

proc gm_sizing::cap_at {corner} {
    variable corners
    variable mim_density
    variable c_int
    set cap [dict get $corners $corner cap]
    return [expr {$c_int * [dict get $mim_density $cap] / [dict get $mim_density nom]}]
}

proc gm_sizing::delay_from_phase {phase f} {
    # delay of a copy from its .ac phase, the sign of the copy's wiring set aside
    variable pi
    set wrapped [expr {$phase - round($phase / $pi) * $pi}]
    return [expr {-$wrapped / (2 * $pi * $f)}]
}

proc gm_sizing::corner_figures {corner r weights} {
    # every prediction at one corner from its core run r and the window weights
    variable design
    variable bias
    variable q
    set rec [record]
    set c [cap_at $corner]
    set gm [dict get $r gm_a]
    set f [dict create corner $corner gm $gm gm_b [dict get $r gm_b] c $c]
    dict set f delay [delay_from_phase [dict get $r phase_a] 121e3]
    dict set f delay_b [delay_from_phase [dict get $r phase_b] 121e3]
    set share [expr {abs([dict get $r unit_dc])}]
    dict set f share $share
    dict set f share_over_peak [expr {$share / ($gm * $frame_timing::full_scale_v / 2.0)}]
    dict set f swing [expr {$gm * [dict get $rec x_full_scale] / $c}]
    set signal_rms [record_rms [dict get $rec xs] [expr {$gm / $c}]]
    dict set f signal_rms $signal_rms

    # linearity: the DC curve (v_d = 2 VIP) over the record, chopped and not
    set curve {}
    foreach {vip i} [dict get $r curve] { lappend curve [expr {2 * $vip}] $i }
    lassign [curve_record $curve 1] xs ys
    dict set f distortion_db [expr {-[error_db $xs $ys]}]
    lassign [curve_record $curve 0] xs ys
    dict set f distortion_unchopped_db [expr {-[error_db $xs $ys]}]

    # noise: the density at 20 MHz weighted in closed form, the difference from it (of
    # either sign) integrated up to there; each weighting
    set table {}
    foreach {fr density} [dict get $r noise] { lappend table $fr [expr {$density ** 2}] }
    set white [spectrum_value $table 20e6]
    dict set f s_white $white
    dict set f s_1mhz [spectrum_value $table 1e6]
    dict set f s_10hz [spectrum_value $table 10]
    set power [expr {$signal_rms ** 2}]
    foreach {name lags} $weights {
        set v_white [weighted_variance $lags $white 0 {} $c]
        set v_excess [excess_variance $lags $table $white {} $c]
        dict set f noise_${name}_db [expr {10 * log10(($v_white + $v_excess) / $power)}]
        dict set f noise_${name}_white_db [expr {10 * log10($v_white / $power)}]
    }
    # the floor at 1 MHz: each cell's part, and a share against 2qI
    set parts [dict get $r noise_parts]
    set total [tcl::mathop::+ {*}[dict values $parts]]
    dict set f noise_parts [dict map {cell v} $parts {expr {$v / $total}}]
    set shares [dict get $parts shares_a]
    dict set f share_factor [expr {$shares / 2.0 / (2 * $q * $share)}]
    dict set f shares_fraction [expr {$shares / $total}]

    # offsets (one sigma): input devices, tails and PMOS feeds referred to the input,
    # then the shares and output sources as currents at the copy's output
    set gm_pair [expr {$gm * [divider_fingers all] / double([divider_fingers share])}]
    set in [dict get $design input_p]
    set vos_pair [expr {sqrt(2.0) * [sigma_vt n [dict get $in -w] [dict get $in -l] [expr {2 * [dict get $in -nf]}]]}]
    set tail [dict get $design tail]
    set tail_fingers [expr {[lindex [dict get $tail -ratio] 1] * [dict get $tail -unit]}]
    set di_tail [expr {sqrt(2.0) * [dict get $bias i_tail] * [dict get $r gmid_tail] * [sigma_vt n [dict get $tail -w] [dict get $tail -l] $tail_fingers]}]
    set pb [dict get $design pfeed]
    set pb_fingers [expr {[lindex [dict get $pb -ratio] 0] * [dict get $pb -unit]}]
    set i_p [expr {[dict get $bias i_tail] - [divider_fingers all] / double([divider_fingers share]) * $share}]
    set di_p [expr {sqrt(2.0) * $i_p * [dict get $r gmid_pbias] * [sigma_vt p [dict get $pb -w] [dict get $pb -l] $pb_fingers]}]
    set vos_in [expr {sqrt($vos_pair ** 2 + ($di_tail / $gm_pair) ** 2 + ($di_p / $gm_pair) ** 2)}]
    set dv [dict get $design divider_p]
    set di_share [expr {sqrt(2.0) * $share * [dict get $r gmid_share] * [sigma_vt n [dict get $dv -w] [dict get $dv -l] [divider_fingers share]]}]
    # the two series devices of an output source mismatch as one of twice the length
    set so [dict get $design source_a_p_lo]
    set di_source [expr {sqrt(2.0) * $share * [dict get $r gmid_source] * [sigma_vt p [dict get $so -wp] [expr {2 * [dict get $so -l]}] 1]}]
    set i_os [expr {sqrt(($vos_in * $gm) ** 2 + $di_share ** 2 + $di_source ** 2)}]
    dict set f vos_in $vos_in
    dict set f vos_pair $vos_pair
    dict set f i_os $i_os
    dict set f i_os_parts [list input [expr {$vos_in * $gm}] shares $di_share sources $di_source]
    dict set f offset_unchopped [expr {$i_os * [sign_rms chips] / $c}]
    dict set f offset_chopped [expr {$i_os * [sign_rms chopped] / $c}]
    dict set f offset_bench [expr {$i_os * [offset_bench_weight] / $c}]

    # supply: the bench's VDD (CMFB tails drawn from it) less its CMFB stand-ins and the
    # OTAs' bias inputs (counted with the OTAs), plus IBIAS
    set reference [share_current]
    dict set f current [expr {[dict get $r idd] - 2 * $reference - 2 * $::gm_sizing::ota_bias + $::gm_sizing::ibias}]
    dict set f nodes [dict filter $r key node_*]
    return $f
}

proc gm_sizing::divider_fingers {which} {
    variable design
    set dv [dict get $design divider_p]
    set ratio [dict get $dv -ratio]
    if {$which eq "share"} { return [expr {[lindex $ratio end-1] * [dict get $dv -unit]}] }
    return [expr {[tcl::mathop::+ {*}$ratio] * [dict get $dv -unit]}]
}

proc gm_sizing::sign_rms {mode {periods {}}} {
    # rms over the record's windows of the integral of the sign a static current sees
    set rec [record]
    set fr [dict get $rec frame]
    set sum 0.0
    for {set m 0} {$m < [dict get $fr M]} {incr m} {
        set integral 0.0
        set level 0
        set t_prev {}
        foreach step [window_steps $fr [dict get $rec chips] $m $mode $periods] {
            lassign $step t delta
            if {$t_prev ne ""} { set integral [expr {$integral + $level * ($t - $t_prev)}] }
            set level [expr {$level + $delta}]
            set t_prev $t
        }
        set sum [expr {$sum + $integral ** 2}]
    }
    return [expr {sqrt($sum / [dict get $fr M])}]
}

proc gm_sizing::offset_bench_weight {{periods {}}} {
    # the offset bench: PHI held at +1 over one window that starts on a CHOP edge
    variable chop_periods
    if {$periods eq ""} { set periods $chop_periods }
    set rec [record]
    set fr [dict get $rec frame]
    set half [expr {[dict get $fr T] / [llength [dict get $rec chips]] / (2.0 * $periods)}]
    set halves [expr {[dict get $fr Tc] / $half}]
    set whole [expr {int(floor($halves + 1e-9))}]
    set rest [expr {($halves - $whole) * $half}]
    # whole half periods cancel in pairs; an odd one and the remainder are left
    if {$whole % 2} { return [expr {$half - $rest}] }
    return $rest
}

# ---------------------------------------------------------------------------
# the whole analysis

proc gm_sizing::worst {values {which greatest}} {
    # {corner value} of the greatest (or least) value of a dict corner -> value
    if {[dict size $values] == 0} { error "gm_sizing: worst of nothing" }
    if {$which ni {least greatest}} { error "gm_sizing: worst: \"$which\" is not least or greatest" }
    set pick {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} { error "gm_sizing: $corner: \"$value\" is not a number" }
        if {$pick eq "" || ($which eq "least" && $value < [lindex $pick 1]) ||
            ($which eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

proc gm_sizing::analyse {workdir} {
    # runs the core at every corner and works out every figure
    variable corners
    variable chop_periods
    variable budget
    set rec [record]
    set fr [dict get $rec frame]
    set chips [dict get $rec chips]
    set other [expr {$chop_periods == 5 ? 4 : 5}]
    set weights [list chopped [lag_weights $fr $chips chopped] \
        chips [lag_weights $fr $chips chips] \
        other [lag_weights $fr $chips chopped $other]]
    set result [dict create chop_periods $chop_periods other_periods $other corners {}]
    dict for {corner spec} $corners {
        set r [run_core $corner $workdir]
        set f [corner_figures $corner $r $weights]
        # delay: the copies' shared pole on the chip grid, with the clock budgets applied
        lassign [lead_lag [dict get $r phase_a] 121e3 [dict get $r phase_a_3mhz] 3e6] tau zero
        dict set f pole $tau
        dict set f zero $zero
        set gm_model [list tau_a $tau zero_a $zero tau_b $tau zero_b $zero]
        dict set f delay_unchopped_db [expr {-[delay_error_db {*}$gm_model chop 0]}]
        lassign [delay_record {*}$gm_model periods $chop_periods] xs ys
        dict set f delay_gain_pct [expr {100 * ([gain_of $xs $ys] - 1)}]
        dict set f delay_chopped_db [expr {-[error_db $xs $ys]}]
        set skew [expr {[dict get $budget phi_skew_ns] * 1e-9}]
        set match [expr {[dict get $budget copy_delay_match_ns] * 1e-9}]
        dict set f delay_budget_db [expr {-[delay_error_db {*}$gm_model unchop_b $match \
            periods $chop_periods phi_late $skew]}]
        dict set result corners $corner $f
    }
    set gms [dict map {c f} [dict get $result corners] {dict get $f gm}]
    lassign [worst $gms greatest] hi_corner hi
    lassign [worst $gms least] lo_corner lo
    dict set result spread [expr {$hi / $lo}]
    dict set result spread_corners [list $hi_corner $lo_corner]
    dict set result swing [worst [dict map {c f} [dict get $result corners] {dict get $f swing}] greatest]
    dict set result noise_worst [worst [dict map {c f} [dict get $result corners] {dict get $f noise_chopped_db}] greatest]
    dict set result sign_rms [list chips [sign_rms chips] chopped [sign_rms chopped] other [sign_rms chopped $other]]
    dict set result offset_weight [offset_bench_weight]
    return $result
}

proc gm_sizing::what_if {result} {
    # the ss noise with the floor's two levers, from ss's own parts: the shares' DC held
    # at ff's margin over the peak (a Gm-tracking share bias), the Gm spread held to the
    # budget (ss Gm up, ff unchanged), and class-AB shares (the shares' noise following
    # max(I_q, |i|) with I_q a third of the peak)
    variable budget
    set ss [dict get $result corners ss]
    set ff [dict get $result corners ff]
    set parts [dict get $ss noise_parts]
    set shares [expr {[dict get $parts shares_a] + [dict get $parts source_a]}]
    set base [dict get $ss noise_chopped_db]
    set ratio [expr {[dict get $ff share_over_peak] / [dict get $ss share_over_peak]}]
    set tracking [expr {$base + 10 * log10(1 - $shares + $shares * $ratio)}]
    set spread [expr {[dict get $result spread] / [dict get $budget spread]}]
    set tight [expr {$base - 20 * log10($spread) + 10 * log10(1 - $shares + $shares * $spread)}]
    set both [expr {$base - 20 * log10($spread) + 10 * log10(1 - $shares + $shares * $spread * $ratio)}]
    # class AB: mean of max(I_q, |i(t)|) over the record against the class-A DC
    set rec [record]
    set fr [dict get $rec frame]
    set tf [tone_filtered [dict get $rec tones] 0 [dict get $rec phase]]
    set peak [expr {$frame_timing::full_scale_v}]
    set quiescent [expr {$peak / 3.0}]
    set sum 0.0
    set count 0
    for {set t 0.0} {$t < [dict get $fr T]} {set t [expr {$t + 0.1e-6}]} {
        set sum [expr {$sum + max($quiescent, abs([tone_value $tf $t]))}]
        incr count
    }
    set ab [expr {($sum / $count) / ($peak * [dict get $ss share_over_peak])}]
    set class_ab [expr {$base + 10 * log10(1 - $shares + $shares * $ab)}]
    return [dict create tracking $tracking tight_spread $tight both $both class_ab $class_ab \
        shares_and_sources $shares class_ab_current_ratio $ab]
}

# ---------------------------------------------------------------------------
# printing and the sizes file

proc gm_sizing::fmt {value format} {
    if {$value eq "Inf"} { return inf }
    return [format $format $value]
}

proc gm_sizing::corner_table {result} {
    # rows {label unit key format scale}
    set rows {
        {"Gm of a copy" uS gm %.3f 1e6}
        {"copy B against copy A" % gm_ab %.4f 1}
        {"share DC" nA share %.1f 1e9}
        {"share DC over the peak signal" ratio share_over_peak %.2f 1}
        {"integration cap (MiM corner)" pF c %.3f 1e12}
        {"full-scale output, differential" V swing %.3f 1}
        {"integ record, rms" V signal_rms %.3f 1}
        {"delay at 121 kHz" ns delay %.2f 1e9}
        {"pole, zero fitted at 121 kHz and 3 MHz" ns pole_zero %s 1}
        {"delay, unchopped (one pole)" dB delay_unchopped_db %.1f 1}
        {"gain from the delay, CHOP on the chip grid" % delay_gain_pct %.2f 1}
        {"delay, chopped, shared by both copies" dB delay_chopped_db %.1f 1}
        {"delay with 2 ns PHI skew and 0.25 ns copy mismatch" dB delay_budget_db %.1f 1}
        {"distortion, chopped" dB distortion_db %.1f 1}
        {"distortion, unchopped" dB distortion_unchopped_db %.1f 1}
        {"density at 20 MHz, differential" A2/Hz s_white %.3g 1}
        {"density at 1 MHz" A2/Hz s_1mhz %.3g 1}
        {"density at 10 Hz" A2/Hz s_10hz %.3g 1}
        {"noise, white at the 20 MHz density" dB noise_chopped_white_db %.2f 1}
        {"noise, CHOP x PHI weight" dB noise_chopped_db %.2f 1}
        {"noise, PHI weight only (no CHOP)" dB noise_chips_db %.2f 1}
        {"noise at the other CHOP rate" dB noise_other_db %.2f 1}
        {"shares' part of the noise at 1 MHz" % shares_pct %.0f 1}
        {"output sources' part" % sources_pct %.0f 1}
        {"a share's noise against 2qI" ratio share_factor %.2f 1}
        {"input offset, one sigma" mV vos_in %.2f 1e3}
        {"output offset current, one sigma" nA i_os %.2f 1e9}
        {"output offset, unchopped (record rms)" mV offset_unchopped %.1f 1e3}
        {"output offset, chopped (record rms)" mV offset_chopped %.2f 1e3}
        {"offset bench, 3 sigma (window from a CHOP edge)" mV offset_bench_3s %.2f 1e3}
        {"supply current with CMFB, bias and IBIAS" uA current %.2f 1e6}
    }
    set lines {}
    set header [format "%-52s %-7s" quantity unit]
    foreach corner {tt ss ff} { append header [format " %12s" $corner] }
    lappend lines $header
    foreach row $rows {
        lassign $row label unit key format scale
        set line [format "%-52s %-7s" $label $unit]
        foreach corner {tt ss ff} {
            set f [dict get $result corners $corner]
            switch -- $key {
                gm_ab { set v [expr {100 * ([dict get $f gm_b] / [dict get $f gm] - 1)}] }
                pole_zero { set v [format "%.2f/%.2f" [expr {[dict get $f pole] * 1e9}] [expr {[dict get $f zero] * 1e9}]] }
                shares_pct { set v [expr {100 * [dict get $f noise_parts shares_a]}] }
                sources_pct { set v [expr {100 * [dict get $f noise_parts source_a]}] }
                offset_bench_3s { set v [expr {3 * [dict get $f offset_bench]}] }
                default { set v [dict get $f $key] }
            }
            if {$key ne "pole_zero"} { set v [fmt [expr {$v * $scale}] $format] }
            append line [format " %12s" $v]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc gm_sizing::sizes_text {result} {
    variable design
    variable command
    variable chop_periods
    set corners [dict get $result corners]
    set text "# generated by $command (make sizing); do not edit\nset gm_sizes \{\n"
    set worst_current [worst [dict map {c f} $corners {dict get $f current}] greatest]
    set worst_delay [worst [dict map {c f} $corners {dict get $f delay}] greatest]
    lassign [dict get $result swing] swing_corner swing
    foreach {key value} [list \
        current_ua [format %.2f [expr {[lindex $worst_current 1] * 1e6}]] \
        current_ua_corner [lindex $worst_current 0] \
        gm_us_tt [format %.4f [expr {[dict get $corners tt gm] * 1e6}]] \
        gm_us_ss [format %.4f [expr {[dict get $corners ss gm] * 1e6}]] \
        gm_us_ff [format %.4f [expr {[dict get $corners ff gm] * 1e6}]] \
        gm_spread [format %.3f [dict get $result spread]] \
        swing_diff_v [format %.3f $swing] \
        swing_corner $swing_corner \
        delay_ns [format %.2f [expr {[lindex $worst_delay 1] * 1e9}]] \
        delay_corner [lindex $worst_delay 0] \
        chop_periods_per_chip $chop_periods \
        chop_mhz [format %.3f [expr {$chop_periods * 0.2}]] \
        unchop_node_ff [format %.1f [expr {$::gm_sizing::unchop_node_f * 1e15}]] \
        ] {
        append text "    $key $value\n"
    }
    foreach corner {tt ss ff} {
        set f [dict get $corners $corner]
        foreach {key value} [list \
            delay_ns [format %.2f [expr {[dict get $f delay] * 1e9}]] \
            noise_db [format %.2f [dict get $f noise_chopped_db]] \
            noise_white_db [format %.2f [dict get $f noise_chopped_white_db]] \
            distortion_db [format %.2f [dict get $f distortion_db]] \
            delay_budget_db [format %.2f [dict get $f delay_budget_db]] \
            delay_gain_pct [format %.3f [dict get $f delay_gain_pct]] \
            offset_bench_3sigma_mv [format %.3f [expr {3e3 * [dict get $f offset_bench]}]] \
            offset_current_na [format %.3f [expr {1e9 * [dict get $f i_os]}]] \
            ] {
            append text "    ${key}_$corner $value\n"
        }
    }
    append text "    device \{\n"
    dict for {name spec} $design {
        set params [dict remove $spec generator nets count]
        set entry [list generator [dict get $spec generator] params $params nets [dict get $spec nets]]
        if {[dict exists $spec count]} { lappend entry count [dict get $spec count] }
        append text "        $name \{$entry\}\n"
    }
    append text "    \}\n\}\n"
    return $text
}

proc gm_sizing::check_targets {result} {
    # every target missed: {target corner figure limit}, in the order below
    variable budget
    set unmet {}
    foreach {target key limit scale} [list \
        current_ua current [dict get $budget current_ua] 1e6 \
        noise_db noise_chopped_db [dict get $budget noise_db] 1 \
        distortion_db distortion_db [dict get $budget distortion_db] 1 \
        delay_db delay_budget_db [dict get $budget delay_db] 1] {
        foreach corner {tt ss ff} {
            set value [dict get $result corners $corner $key]
            if {![string is double -strict $value]} {
                error "gm_sizing: $target at $corner: \"$value\" is not a number"
            }
            set value [expr {$value * $scale}]
            if {$value > $limit} { lappend unmet [list $target $corner $value $limit] }
        }
    }
    set spread [dict get $result spread]
    if {$spread > [dict get $budget spread]} { lappend unmet [list gm_spread ff/ss $spread [dict get $budget spread]] }
    return $unmet
}

proc gm_sizing::require {result {targets {}}} {
    # fails on the first missed target (all, or those named), naming it and its figure
    foreach u [check_targets $result] {
        lassign $u target corner value limit
        if {[llength $targets] && $target ni $targets} continue
        error [format "gm_sizing: target %s not met: %s reads %.2f against %g" $target $corner $value $limit]
    }
    return ok
}

proc gm_sizing::main {argv} {
    variable root
    variable chop_periods
    set out [file join $root design sizes gm.tcl]
    set workdir [file join $root build gm_sizing]
    set strict 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        set value [lindex $argv [incr i]]
        switch -- $arg {
            -out { set out $value }
            -workdir { set workdir $value }
            -strict { set strict $value }
            -chop_periods {
                if {![string is integer -strict $value] || $value < 1} {
                    error "gm_sizing: -chop_periods \"$value\" is not a whole number of CHOP periods a chip"
                }
                set chop_periods $value
            }
            default { error "gm_sizing: unknown option \"$arg\"" }
        }
        if {$value eq ""} { error "gm_sizing: $arg needs a value" }
    }
    set start [clock milliseconds]
    set result [analyse $workdir]
    # the supply share is a hard limit: no sizes file for a design over it
    require $result current_ua
    puts [corner_table $result]
    puts ""
    lassign [dict get $result spread_corners] hi lo
    puts [format "gm_spread = %.3f (%s over %s; budget %.2f)" [dict get $result spread] $hi $lo [dict get $::gm_sizing::budget spread]]
    lassign [dict get $result swing] corner swing
    puts [format "swing_diff_v = %.3f V (%s: Gm high, MiM low)" $swing $corner]
    foreach {name value} [dict get $result sign_rms] {
        puts [format "sign_rms_%s_us = %.3f us" $name [expr {$value * 1e6}]]
    }
    puts [format "offset_bench_weight_us = %.3f us" [expr {[dict get $result offset_weight] * 1e6}]]
    set wi [what_if $result]
    puts [format "ss_noise_db = %.2f dB (budget %.0f dB)" [dict get $result corners ss noise_chopped_db] [dict get $::gm_sizing::budget noise_db]]
    puts [format "ss_noise_share_dc_tracking_gm_db = %.2f dB" [dict get $wi tracking]]
    puts [format "ss_noise_spread_1p23_db = %.2f dB" [dict get $wi tight_spread]]
    puts [format "ss_noise_both_db = %.2f dB" [dict get $wi both]]
    puts [format "ss_noise_class_ab_db = %.2f dB (shares at %.2f of their class-A mean current)" [dict get $wi class_ab] [dict get $wi class_ab_current_ratio]]
    foreach u [check_targets $result] {
        lassign $u target corner value limit
        puts [format "unmet: %s at %s reads %.2f against %g" $target $corner $value $limit]
    }
    file mkdir [file dirname $out]
    set f [open $out w]
    puts -nonewline $f [sizes_text $result]
    close $f
    puts "wrote $out"
    if {$strict} { require $result }
    puts [format "run_s = %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gm_sizing::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
