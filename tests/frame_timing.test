package require tcltest 2
namespace import -force ::tcltest::*

# Tests of design/frame_timing.tcl: the documents' table, the LFSR and its
# fixtures, the integ record's pick, the control waveforms, the window
# integral against a numeric one (numpy and a fine Tcl sum), the alias
# coherence, and the generated numbers table. A missing tool or file fails.

namespace eval ft {}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design frame_timing.tcl]

set fr [frame_timing::frame]
set sched [frame_timing::schedule $fr]
set seeds $frame_timing::path_seeds
set us 1e-6

proc ft::close_to {a b tol} {expr {abs($a - $b) <= $tol}}

proc ft::shift_points {points t_from t_to dt} {
    # moves the PWL points inside t_from .. t_to by dt (a damaged copy)
    set out {}
    foreach {t v} $points {
        if {$t >= $t_from && $t <= $t_to} {set t [expr {$t + $dt}]}
        lappend out $t $v
    }
    return $out
}

proc ft::path_controls {seed} {
    global fr sched
    return [frame_timing::controls $fr $sched [frame_timing::path_chips $seed [dict get $fr n_chips]]]
}

# ---------------------------------------------------------------------------
# 1. the documents' table and refused inputs

test frame_timing-1.1 {the documents' table comes back: delta t, f_s, OVR, frame, f_chip, f_chip*Tc} -body {
    list [format %.2f [expr {[dict get $fr dt] / $us}]] \
        [format %.3f [expr {[dict get $fr fs] / 1e3}]] \
        [format %.2f [expr {100 * [dict get $fr OVR]}]] \
        [format %.1f [expr {[dict get $fr frame_check] / $us}]] \
        [format %.1f [expr {[dict get $fr T] / $us}]] \
        [format %.3f [expr {[dict get $fr f_chip] / 1e3}]] \
        [format %.3f [dict get $fr spur_position]]
} -result {31.25 32.000 15.34 500.0 500.0 200.000 7.300}

test frame_timing-1.2 {band, Tm, samples a frame, real-band Nyquist rate} -body {
    list [format %.3f [expr {[dict get $fr band] / 1e3}]] \
        [format %.3f [expr {[dict get $fr Tm] / $us}]] \
        [dict get $fr samples] [dict get $fr n_chips] \
        [format %.3f [expr {[dict get $fr nyquist_real] / 1e3}]] \
        [format %.4f [expr {[dict get $fr gap] / $us}]]
} -result {200.000 30.900 64 100 398.000 25.3000}

test frame_timing-1.3 {S = 0 is refused} -body {
    frame_timing::frame -S 0
} -returnCodes error -result {frame_timing: S = 0 must be positive}

test frame_timing-1.4 {Tov = Tc is refused} -body {
    frame_timing::frame -tov_us 36.5
} -returnCodes error -match glob -result {*Tov = 36.5 us must be shorter than Tc = 36.5 us*}

test frame_timing-1.5 {a frame check off by 1 % is refused (Tc = 36.8125 us gives 505 us)} -body {
    frame_timing::frame -tc_us 36.8125
} -returnCodes error -match glob -result {*frame check*+1 % off T*}

test frame_timing-1.6 {frame check just past +0.1 % refused (Tc gives 500.55 us)} -body {
    frame_timing::frame -tc_us 36.534375
} -returnCodes error -match glob -result {*frame check*+0.11 % off T*}

test frame_timing-1.7 {frame check just past -0.1 % refused (Tc gives 499.45 us)} -body {
    frame_timing::frame -tc_us 36.465625
} -returnCodes error -match glob -result {*frame check*-0.11 % off T*}

test frame_timing-1.8 {frame check within 0.1 % in both directions passes (500.45 and 499.55 us)} -body {
    list [format %.2f [expr {[dict get [frame_timing::frame -tc_us 36.528125] frame_check] / $us}]] \
        [format %.2f [expr {[dict get [frame_timing::frame -tc_us 36.471875] frame_check] / $us}]]
} -result {500.45 499.55}

test frame_timing-1.9 {negative, zero and garbled inputs are refused} -body {
    set messages {}
    foreach bad {{-df_khz -2} {-tov_us 0} {-M -16} {-tc_us abc} {-N {}}} {
        catch {frame_timing::frame {*}$bad} m
        lappend messages [regexp {must be positive|is not a number} $m]
    }
    set messages
} -result {1 1 1 1 1}

test frame_timing-1.10 {unknown option, odd option list, fractional S, a single window are refused} -body {
    set messages {}
    foreach bad {{-Tc 36.5} {-S} {-S 100.5} {-M 1 -tc_us 500 -tov_us 1}} {
        catch {frame_timing::frame {*}$bad} m
        lappend messages [regexp {unknown option|in pairs|whole number|at least 2 windows} $m]
    }
    set messages
} -result {1 1 1 1}

test frame_timing-1.11 {the command line prints name = value unit lines, f_chip_khz = 200 kHz among them} -body {
    set out [exec tclsh [file join $root design frame_timing.tcl]]
    set bad {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^[A-Za-z0-9_]+ = \S+( \S+)?$} $line]} {lappend bad $line}
    }
    list $bad [regexp -line {^f_chip_khz = 200 kHz$} $out] [regexp -line {^spur_position = 7.3$} $out] \
        [regexp -line {^dt_us = 31.25 us$} $out] [regexp -line {^real_band_nyquist_khz = 398 kHz$} $out]
} -result {{} 1 1 1 1}

test frame_timing-1.12 {the command line exits non-zero on a garbled input} -body {
    list [catch {exec tclsh [file join $root design frame_timing.tcl] -tc_us 36,5} m] \
        [string match {*is not a number*} $m]
} -result {1 1}

test frame_timing-1.13 {the per-integrator phases fit in 2*Tm - Tc with 2.8 us of slack} -body {
    list [format %.3f [expr {[dict get $sched need] / $us}]] [format %.3f [expr {[dict get $sched slack] / $us}]] \
        [format %.3f [expr {[dict get $sched t_lead] / $us}]]
} -result {22.500 2.800 12.500}

test frame_timing-1.14 {phases at the limit fit (reset 14.8 us), just past it refused with the smallest change} -body {
    set fits [format %.3f [expr {[dict get [frame_timing::schedule $fr -reset_us 14.8] slack] / $us}]]
    list [expr {abs($fits) < 0.001}] [catch {frame_timing::schedule $fr -reset_us 14.9} m] \
        [string match {*do not fit*a reset of 14.8 us, or the sample 9.9 us after*} $m]
} -result {1 1 1}

test frame_timing-1.15 {control ramps as long as the dead time are refused; a missing phase value fails} -body {
    list [catch {frame_timing::schedule $fr -trise_ns 500} m] [string match {*shorter than the dead time*} $m] \
        [catch {frame_timing::schedule $fr -reset_us} m2] [string match {*in pairs*} $m2]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# 2. the LFSR and its committed fixtures

proc ft::read_fixture {seed} {
    global here
    set path [file join $here cases lfsr_seed_[format %04X $seed].txt]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set chips {}
    set first [lindex [split $text \n] 0]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend chips [expr {[lindex $line 1] + 0}]
    }
    return [list $first $chips]
}

test frame_timing-2.1 {each path seed's 100 chips equal its committed fixture} -body {
    set result {}
    foreach seed $seeds {
        lassign [ft::read_fixture $seed] first chips
        lappend result [string match {# generated by `tclsh design/frame_timing.tcl -fixtures tests/cases`*} $first] \
            [llength $chips] [expr {$chips eq [frame_timing::path_chips $seed 100]}]
    }
    set result
} -result {1 100 1 1 100 1 1 100 1 1 100 1}

test frame_timing-2.2 {a fixture that does not exist fails (it is never a pass)} -body {
    ft::read_fixture 0x1234
} -returnCodes error -match glob -result {*lfsr_seed_1234.txt*}

test frame_timing-2.3 {an independent stage-by-stage LFSR model (python) gives the same chips} -body {
    set result {}
    foreach seed [concat $seeds 0xACE1] {
        set out [exec python3 [file join $here window_integral_check.py] lfsr $seed 200]
        regexp {^chips = (.*)$} $out -> theirs
        lappend result [expr {$theirs eq [frame_timing::lfsr_chips $seed 200]}]
    }
    set result
} -result {1 1 1 1 1}

test frame_timing-2.4 {seed 1 (the design review's case) is refused: a first run of 10} -body {
    frame_timing::check_seed 0x0001
} -returnCodes error -result {frame_timing: seed 0x0001 refused: its first 16 chips hold a run of 10 (more than 4)}

test frame_timing-2.5 {a first run of 5 is refused, a first run of 4 is accepted (the limit)} -body {
    list [catch {frame_timing::check_seed 0x0020} m] [string match {*run of 5*} $m] \
        [frame_timing::check_seed 0x0041] [llength [frame_timing::path_chips 0x0041 100]]
} -result {1 1 4 100}

test frame_timing-2.6 {seed 0, a 17-bit seed, a negative and a garbled seed are refused} -body {
    set result {}
    foreach bad {0 0x10000 -1 0x1G {}} {
        lappend result [catch {frame_timing::lfsr_chips $bad 16}]
    }
    set result
} -result {1 1 1 1 1}

test frame_timing-2.7 {over one whole period the LFSR gives 32768 ones and 32767 zeros and returns to its seed} -body {
    frame_timing::lfsr_period_counts 0xACE1
} -result {65535 32768 32767 1}

test frame_timing-2.8 {the path seeds are the documented rule's, each within the run limit} -body {
    list [frame_timing::seed_rule 4 100] [lmap s $seeds {frame_timing::check_seed $s}]
} -result {{0x0086 0x0098 0x00A9 0x00FB} {3 3 3 4}}

test frame_timing-2.9 {longest run: unequal runs in both orders, at the start and at the end} -body {
    list [frame_timing::max_run {1 1 1 -1 -1}] [frame_timing::max_run {-1 -1 1 1 1}] \
        [frame_timing::max_run {1 -1 1}] [frame_timing::max_run {}]
} -result {3 3 1 0}

test frame_timing-2.10 {register-file words: low byte first} -body {
    list [frame_timing::seed_words 0x00FB] [frame_timing::seed_words 0xACE1]
} -result {{0xFB 0x00} {0xE1 0xAC}}

# ---------------------------------------------------------------------------
# 3. full scale and the integ record's pick

set fs [frame_timing::full_scale_integral $fr $seeds $frame_timing::tone_sets_khz]
set x_fs [dict get $fs x]

test frame_timing-3.1 {full scale: 200 mV peak differential summed over tones, symbols from the sign} -body {
    set result {}
    foreach set_khz {{61 121} {-51 63 111}} {
        set sum 0.0
        foreach tone [frame_timing::tone_set $set_khz] {
            lassign $tone f a s
            set sum [expr {$sum + $a}]
            lappend result [format %.0f $f] [format %.4f $a] $s
        }
        lappend result [format %.4f $sum]
    }
    set result
} -result {61000 0.1000 1 121000 0.1000 1 0.2000 51000 0.0667 -1 63000 0.0667 1 111000 0.0667 1 0.2000}

test frame_timing-3.2 {garbled and empty tone sets are refused} -body {
    list [catch {frame_timing::tone_set {61 abc}}] [catch {frame_timing::tone_set {}}] [catch {frame_timing::tone_set {0 61}}]
} -result {1 1 1}

test frame_timing-3.3 {the full-scale integral does not depend on the order of sets and seeds} -body {
    set reversed [frame_timing::full_scale_integral $fr [lreverse $seeds] [lreverse $frame_timing::tone_sets_khz]]
    list [expr {[dict get $reversed x] == $x_fs}] [dict get $reversed seed] [dict get $fs seed] \
        [expr {$x_fs > 1e-6 && $x_fs < 7.3e-6}]
} -result {1 0x00FB 0x00FB 1}

test frame_timing-3.4 {the envelope over phase bounds a scan of 360 phases and is reached by it} -body {
    set chips [frame_timing::path_chips 0x00FB 100]
    set tones [frame_timing::tone_set {61 121}]
    set envelope [lindex [frame_timing::largest_abs [frame_timing::window_envelope $fr $chips $tones]] 1]
    set scan 0.0
    for {set deg 0} {$deg < 360} {incr deg} {
        set x [lindex [frame_timing::largest_abs [frame_timing::window_integrals $fr $chips $tones -phase_deg $deg]] 1]
        if {abs($x) > $scan} {set scan [expr {abs($x)}]}
    }
    list [expr {$scan <= $envelope * (1 + 1e-12)}] [expr {$scan >= $envelope * cos(acos(-1) / 360)}]
} -result {1 1}

test frame_timing-3.5 {largest |x|: unequal values in both orders, negative largest, first on a tie} -body {
    list [frame_timing::largest_abs {1 -3 2}] [frame_timing::largest_abs {3 -1 2}] \
        [frame_timing::largest_abs {-1 2 3}] [frame_timing::largest_abs {2 -2}]
} -result {{1 -3} {0 3} {2 3} {0 2}}

test frame_timing-3.6 {largest |x| of an empty or garbled list fails} -body {
    list [catch {frame_timing::largest_abs {}}] [catch {frame_timing::largest_abs {1 x}}]
} -result {1 1}

set pick [frame_timing::integ_pick $fr $seeds $frame_timing::integ_tones_khz $x_fs]

test frame_timing-3.7 {the integ record's largest |x| is at 90 % of full scale or more, over all 16 windows} -body {
    set xs [dict get $pick xs]
    set a 0
    set b 0
    foreach w [dict get $sched windows] {
        if {[dict get $w integrator] eq "A"} {incr a} else {incr b}
    }
    list [expr {[dict get $pick fraction] >= 0.9}] [llength $xs] $a $b \
        [ft::close_to [lindex [frame_timing::largest_abs $xs] 1] [dict get $pick x] 1e-15] \
        [dict get $pick seed] [dict get $pick phase_deg]
} -result {1 16 8 8 1 0x00FB 108}

test frame_timing-3.8 {a seed and phase whose largest |x| is under 90 % of full scale are refused} -body {
    # path 0's phase with the smallest frame maximum, found by a scan
    set chips [frame_timing::path_chips 0x0086 100]
    set tones [frame_timing::tone_set {61 121}]
    set low Inf
    for {set deg 0} {$deg < 360} {incr deg} {
        set x [expr {abs([lindex [frame_timing::largest_abs [frame_timing::window_integrals $fr $chips $tones -phase_deg $deg]] 1])}]
        if {$x < $low} {set low $x}
    }
    list [expr {$low < 0.9 * $x_fs}] [catch {frame_timing::check_integ_pick $low $x_fs} m] [string match {*integ record refused*} $m]
} -result {1 1 1}

test frame_timing-3.9 {the pick's limit: 89.9 % refused, 90 % accepted, the sign of x ignored} -body {
    list [catch {frame_timing::check_integ_pick [expr {0.899 * $x_fs}] $x_fs}] \
        [format %.3f [frame_timing::check_integ_pick [expr {0.9 * $x_fs}] $x_fs]] \
        [format %.3f [frame_timing::check_integ_pick [expr {-0.95 * $x_fs}] $x_fs]] \
        [catch {frame_timing::check_integ_pick abc $x_fs}] [catch {frame_timing::check_integ_pick 1e-6 0}]
} -result {1 0.900 0.950 1 1}

# ---------------------------------------------------------------------------
# 4. the control waveforms

test frame_timing-4.1 {every path's controls pass: 16 windows, overlaps of exactly Tov} -body {
    set result {}
    foreach seed $seeds {
        set checked [frame_timing::check_controls $fr $sched [ft::path_controls $seed]]
        lappend result [dict get $checked windows] \
            [ft::close_to [dict get $checked overlap_min] [dict get $fr Tov] 1e-12] \
            [ft::close_to [dict get $checked overlap_max] [dict get $fr Tov] 1e-12]
    }
    set result
} -result {16 1 1 16 1 1 16 1 1 16 1 1}

test frame_timing-4.2 {INTx and INTx_B complementary at every edge; INT and dump never both open} -body {
    set ctl [ft::path_controls 0x00FB]
    set bad 0
    set points 0
    foreach {x xb} {INTA INTA_B INTB INTB_B RSTA RSTA_B RSTB RSTB_B PHI PHIB} {
        foreach {t v} [dict get $ctl $x] {
            foreach probe [list $t [expr {$t + 0.25e-9}]] {
                set a [frame_timing::pwl_value [dict get $ctl $x] $probe]
                set b [frame_timing::pwl_value [dict get $ctl $xb] $probe]
                if {abs($a + $b - 1) > 1e-12} {incr bad}
                if {[string match INT* $x] && $a < 0.5 && $b < 0.5} {incr bad}
                incr points
            }
        }
    }
    list $bad [expr {$points > 400}]
} -result {0 1}

test frame_timing-4.3 {INTA_B rising 5 ns late (a break-before-make gap: the Gm copy open) is refused} -body {
    set ctl [ft::path_controls 0x00FB]
    set t_end [expr {[dict get $sched t_lead] + [dict get $fr Tc]}]
    dict set ctl INTA_B [ft::shift_points [dict get $ctl INTA_B] [expr {$t_end - 1e-9}] [expr {$t_end + 1e-9}] 5e-9]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*INTA and its dump INTA_B both open at t = *}

test frame_timing-4.3b {INTA_B rising 5 ns early (integrate and dump closed together) is refused} -body {
    set ctl [ft::path_controls 0x00FB]
    set t_end [expr {[dict get $sched t_lead] + [dict get $fr Tc]}]
    dict set ctl INTA_B [ft::shift_points [dict get $ctl INTA_B] [expr {$t_end - 1e-9}] [expr {$t_end + 1e-9}] -5e-9]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*INTA and its dump INTA_B both closed at t = *}

test frame_timing-4.3c {RSTB_B 0.2 ns off its edge (not complementary) is refused} -body {
    set ctl [ft::path_controls 0x00FB]
    set t_fall [expr {[dict get $sched t_lead] + [dict get $fr Tm] - 0.5e-6}]
    dict set ctl RSTB_B [ft::shift_points [dict get $ctl RSTB_B] [expr {$t_fall - 1e-9}] [expr {$t_fall + 1e-9}] 0.2e-9]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*RSTB and RSTB_B are not complementary*}

test frame_timing-4.4 {an integrate after a reset of 11 us (not a whole reset) is refused} -body {
    set short [frame_timing::schedule $fr -reset_us 11]
    set ctl [frame_timing::controls $fr $short [frame_timing::path_chips 0x00FB 100]]
    frame_timing::check_controls $fr $short $ctl -reset_us 12
} -returnCodes error -match glob -result {*follows a reset of 11 us, not a whole reset (12 us)*}

test frame_timing-4.5 {no reset at t = 0 (no whole reset before window 0) is refused} -body {
    set ctl [ft::path_controls 0x00FB]
    set rst [lreplace [dict get $ctl RSTA] 1 1 0]
    # the start of the record held low until the first edge
    set rst [lreplace $rst 3 3 0]
    dict set ctl RSTA $rst
    dict set ctl RSTA_B [frame_timing::complement $rst]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*integrator A is not in reset at t = 0*}

test frame_timing-4.6 {an integrate with no reset since the previous window is refused} -body {
    set ctl [ft::path_controls 0x00FB]
    # remove the reset before window 2 (A): drop its four RSTA points
    set w2 [lindex [dict get $sched windows] 2]
    set t0 [expr {[dict get $w2 start] - 13e-6}]
    set t1 [dict get $w2 start]
    set rst {}
    foreach {t v} [dict get $ctl RSTA] {
        if {$t > $t0 && $t < $t1} continue
        lappend rst $t $v
    }
    dict set ctl RSTA $rst
    dict set ctl RSTA_B [frame_timing::complement $rst]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*integrate of A at t = * follows no reset after the previous window*}

test frame_timing-4.7 {a dead time of 0.4 us is refused, 0.5 us passes} -body {
    set short [frame_timing::schedule $fr -dead_us 0.4]
    set ctl [frame_timing::controls $fr $short [frame_timing::path_chips 0x00FB 100]]
    list [catch {frame_timing::check_controls $fr $short $ctl -dead_us 0.5} m] [string match {*dead time 0.5 us*} $m] \
        [dict get [frame_timing::check_controls $fr $sched [ft::path_controls 0x00FB] -dead_us 0.5] windows]
} -result {1 1 16}

test frame_timing-4.8 {windows that overlap by Tov + 10 ns are refused (B's schedule 10 ns early)} -body {
    set ctl [ft::path_controls 0x00FB]
    foreach sig {INTB INTB_B RSTB RSTB_B} {
        dict set ctl $sig [ft::shift_points [dict get $ctl $sig] 1e-9 1 -10e-9]
    }
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*windows 0 and 1 overlap by 5.61 us, not Tov = 5.6 us*}

test frame_timing-4.9 {INT and RST closed together are refused} -body {
    set ctl [ft::path_controls 0x00FB]
    # RSTB high from t = 0 to past window 1's start (its reset runs into the integrate)
    set w1 [lindex [dict get $sched windows] 1]
    set rst [ft::shift_points [dict get $ctl RSTB] [expr {[dict get $w1 start] - 1e-6}] [expr {[dict get $w1 start]}] 0.7e-6]
    dict set ctl RSTB $rst
    dict set ctl RSTB_B [frame_timing::complement $rst]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*INTB and RSTB both closed*}

test frame_timing-4.10 {a missing signal or a garbled point is refused} -body {
    set ctl [ft::path_controls 0x00FB]
    set missing [dict remove $ctl RSTB_B]
    set garbled $ctl
    dict set garbled PHI [lreplace [dict get $ctl PHI] 3 3 x]
    list [catch {frame_timing::check_controls $fr $sched $missing} m1] [string match {*RSTB_B is missing*} $m1] \
        [catch {frame_timing::check_controls $fr $sched $garbled} m2] [string match {*not numbers*} $m2]
} -result {1 1 1 1}

test frame_timing-4.11 {both integrators reset from t = 0; each first integrate follows a whole reset and 0.5 us} -body {
    set ctl [ft::path_controls 0x00FB]
    set result {}
    foreach side {A B} {
        set r [lindex [frame_timing::high_intervals [dict get $ctl RST$side]] 0]
        set i [lindex [frame_timing::high_intervals [dict get $ctl INT$side]] 0]
        lappend result [lindex $r 0] [expr {[lindex $r 1] - [lindex $r 0] >= 12e-6 - 1e-12}] \
            [format %.3f [expr {([lindex $i 0] - [lindex $r 1]) / $us}]]
    }
    set result
} -result {0.0 1 0.500 0.0 1 0.500}

test frame_timing-4.12 {hold-sample instants: 10 us after each window, in hold, before the next reset} -body {
    set ctl [ft::path_controls 0x00FB]
    set bad 0
    foreach w [dict get $sched windows] {
        set side [dict get $w integrator]
        set ts [dict get $w sample]
        if {abs($ts - [dict get $w end] - 10e-6) > 1e-12} {incr bad}
        foreach sig [list INT$side RST$side] {
            if {[frame_timing::pwl_value [dict get $ctl $sig] $ts] != 0} {incr bad}
        }
    }
    list [llength [dict get $sched windows]] $bad
} -result {16 0}

test frame_timing-4.13 {PHI follows the chips; chip-clock rises sit on the chip boundaries, 5 us apart} -body {
    set chips [frame_timing::path_chips 0x00FB 100]
    set ctl [ft::path_controls 0x00FB]
    set t_lead [dict get $sched t_lead]
    set bad 0
    set j 0
    foreach c $chips {
        set mid [expr {$t_lead + ($j + 0.5) * 5e-6}]
        if {[frame_timing::pwl_value [dict get $ctl PHI] $mid] != ($c > 0)} {incr bad}
        incr j
    }
    set rises {}
    foreach c [frame_timing::crossings [dict get $ctl CLK]] {
        if {[lindex $c 1]} {lappend rises [lindex $c 0]}
    }
    set off_grid 0
    foreach c [frame_timing::crossings [dict get $ctl PHI]] {
        set k [expr {([lindex $c 0] - $t_lead) / 5e-6}]
        if {abs($k - round($k)) > 1e-6} {incr off_grid}
    }
    list $bad [llength $rises] [ft::close_to [lindex $rises 0] $t_lead 1e-12] \
        [ft::close_to [expr {[lindex $rises 1] - [lindex $rises 0]}] 5e-6 1e-12] $off_grid
} -result {0 100 1 1 0}

test frame_timing-4.14 {CHOP: every edge on the chip grid, rising on every chip boundary, CHOPB its complement} -body {
    set ctl [ft::path_controls 0x0086]
    set t_lead [dict get $sched t_lead]
    set t_chip [expr {[dict get $fr T] / [dict get $fr n_chips]}]
    set half [expr {$t_chip / (2.0 * $frame_timing::chop_periods)}]
    set edges [frame_timing::crossings [dict get $ctl CHOP]]
    set boundary_rises 0
    foreach c $edges {
        lassign $c t rising
        set j [expr {($t - $t_lead) / $t_chip}]
        if {abs($j - round($j)) < 1e-9 && $rising} {incr boundary_rises}
    }
    set worst 0.0
    foreach {t v} [dict get $ctl CHOP] {
        set worst [expr {max($worst, abs($v + [frame_timing::pwl_value [dict get $ctl CHOPB] $t] - 1))}]
    }
    list [frame_timing::check_chop_grid $fr $sched $ctl] $boundary_rises \
        [format %.3f [expr {$half * 1e6}]] $worst
} -result {836 105 0.625 0.0}

test frame_timing-4.15 {a CHOP edge 1 ns off the chip grid is refused, naming the edge} -body {
    set ctl [ft::path_controls 0x0086]
    # the 100th CHOP edge and its ramp moved 1 ns late in a copy
    set c [lindex [frame_timing::crossings [dict get $ctl CHOP]] 99 0]
    dict set ctl CHOP [ft::shift_points [dict get $ctl CHOP] [expr {$c - 1e-9}] [expr {$c + 1e-9}] 1e-9]
    dict set ctl CHOPB [frame_timing::complement [dict get $ctl CHOP]]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*CHOP edge at t = * is off the chip grid (1 ns from*}

test frame_timing-4.16 {CHOP on the grid but inverted (falling on the chip boundaries) is refused at its first edge} -body {
    set ctl [ft::path_controls 0x0086]
    dict set ctl CHOP [frame_timing::complement [dict get $ctl CHOP]]
    dict set ctl CHOPB [frame_timing::complement [dict get $ctl CHOPB]]
    frame_timing::check_controls $fr $sched $ctl
} -returnCodes error -match glob -result {*CHOP rises at t = *where the chip grid has it falling*}

test frame_timing-4.17 {a CHOP held at one level, a missing CHOPB and CHOPB not its complement are refused} -body {
    set ctl [ft::path_controls 0x0086]
    set flat [dict replace $ctl CHOP {0 1 1e-3 1} CHOPB {0 0 1e-3 0}]
    set nob [dict remove $ctl CHOPB]
    set skewed [dict replace $ctl CHOPB [ft::shift_points [dict get $ctl CHOPB] 20e-6 21e-6 0.2e-9]]
    list [catch {frame_timing::check_controls $fr $sched $flat} m1] [string match {*CHOP has no edges*} $m1] \
        [catch {frame_timing::check_controls $fr $sched $nob} m2] [string match {*CHOPB is missing*} $m2] \
        [catch {frame_timing::check_controls $fr $sched $skewed} m3] [string match {*CHOP and CHOPB are not complementary*} $m3]
} -result {1 1 1 1 1 1}

test frame_timing-4.18 {CHOP at 5 periods a chip (1 MHz) passes its own grid and fails the 4-period grid} -body {
    set t_chip [expr {[dict get $fr T] / [dict get $fr n_chips]}]
    set ctl [ft::path_controls 0x0086]
    set five [frame_timing::chop_points $t_chip [dict get $sched t_lead] [dict get $sched t_stop] [dict get $sched trise] 5]
    dict set ctl CHOP $five
    list [expr {[frame_timing::check_chop_grid $fr $sched $ctl 5] > 0}] \
        [catch {frame_timing::check_chop_grid $fr $sched $ctl 4}] \
        [catch {frame_timing::chop_points $t_chip 0 1e-3 1e-9 0}] [catch {frame_timing::chop_points $t_chip 0 1e-3 1e-9 x}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# 5. the window integral and the alias coherence

test frame_timing-5.1 {window integral of one tone over one window equals a numpy integral (catches 2x and a sign)} -body {
    set result {}
    foreach {seed f phase m} {0x00FB 61000 30 5 0x0086 139000 0 3 0x0098 121000 250 15} {
        set chips [frame_timing::path_chips $seed 100]
        set x [lindex [frame_timing::window_integrals $fr $chips [list [list $f 0.1 1]] -phase_deg $phase] $m]
        set out [exec python3 [file join $here window_integral_check.py] integral $f 0.1 $phase \
                     [expr {$m * [dict get $fr Tm]}] [dict get $fr Tc] [dict get $fr t_chip] {*}$chips]
        regexp {x_numeric_vs = (\S+)} $out -> numeric
        set tol [expr {1e-3 * abs($numeric)}]
        lappend result [ft::close_to $x $numeric $tol] [expr {![ft::close_to [expr {2 * $x}] $numeric $tol]}] \
            [expr {![ft::close_to [expr {-$x}] $numeric $tol]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test frame_timing-5.2 {window integral equals a fine Tcl sum (midpoint, 200000 points)} -body {
    set chips [frame_timing::path_chips 0x00A9 100]
    set m 9
    set f 41000.0
    set a [expr {$m * [dict get $fr Tm]}]
    set tc [dict get $fr Tc]
    set steps 200000
    set h [expr {$tc / $steps}]
    set sum 0.0
    set w [expr {2 * acos(-1) * $f}]
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {$a + ($i + 0.5) * $h}]
        set chip [lindex $chips [expr {int($t / 5e-6)}]]
        set sum [expr {$sum - $chip * 0.1 * cos($w * $t)}]
    }
    set numeric [expr {$sum * $h}]
    # symbol -1 (the table's -41 kHz): the closed form must give the same sign
    set x [lindex [frame_timing::window_integrals $fr $chips [frame_timing::tone_set {-41} 0.1]] $m]
    list [ft::close_to $x $numeric [expr {1e-3 * abs($numeric)}]] [expr {abs($numeric) > 1e-8}]
} -result {1 1}

test frame_timing-5.3 {a chip held at +1 integrates a constant to a*Tc (the largest chip sum)} -body {
    set plus [lrepeat 100 1]
    set x [frame_timing::window_integrals $fr $plus [list [list 0 0.05 1]]]
    list [llength $x] [format %.6e [lindex $x 0]] [format %.6e [lindex $x 15]]
} -result [list 16 [format %.6e [expr {0.05 * 36.5e-6}]] [format %.6e [expr {0.05 * 36.5e-6}]]]

test frame_timing-5.4 {a two-tone integral is the sum of its tones; a symbol -1 negates} -body {
    set chips [frame_timing::path_chips 0x0098 100]
    set both [frame_timing::window_integrals $fr $chips {{61000 0.1 1} {121000 0.1 -1}} -phase_deg 40]
    set one [frame_timing::window_integrals $fr $chips {{61000 0.1 1}} -phase_deg 40]
    set two [frame_timing::window_integrals $fr $chips {{121000 0.1 1}} -phase_deg 40]
    set worst 0.0
    foreach x $both a $one b $two {
        set worst [expr {max($worst, abs($x - ($a - $b)))}]
    }
    expr {$worst < 1e-18}
} -result 1

test frame_timing-5.5 {garbled chips and tones are refused} -body {
    list [catch {frame_timing::window_integrals $fr {1 0 -1} {{61000 0.1 1}}}] \
        [catch {frame_timing::window_integrals $fr {1 -1} {{61000 0.1}}}] \
        [catch {frame_timing::window_integrals $fr {1 -1} {{61000 x 1}}}] \
        [catch {frame_timing::window_integrals $fr {} {{61000 0.1 1}}}]
} -result {1 1 1 1}

test frame_timing-5.6 {alias coherence of 61/139 kHz is above 0.7 for the chosen seeds} -body {
    set c [frame_timing::alias_coherence $fr $seeds 61 139]
    list [expr {$c > 0.7}] [format %.2f $c]
} -result {1 0.92}

test frame_timing-5.7 {coherence of the neighbours 61/63 kHz is below 0.5} -body {
    expr {[frame_timing::alias_coherence $fr $seeds 61 63] < 0.5}
} -result 1

test frame_timing-5.8 {with 400 kHz chips the 61/139 kHz coherence falls below 0.3} -body {
    expr {[frame_timing::alias_coherence $fr $seeds 61 139 400e3] < 0.3}
} -result 1

test frame_timing-5.9 {alias coherence is symmetric in its two tones} -body {
    ft::close_to [frame_timing::alias_coherence $fr $seeds 139 61] [frame_timing::alias_coherence $fr $seeds 61 139] 1e-12
} -result 1

# ---------------------------------------------------------------------------
# 6. files: the numbers table, the outputs, and ngspice reading the controls

test frame_timing-6.1 {doc/timing.md is the script's current -markdown output, naming its command} -body {
    set fh [open [file join $root doc timing.md] r]
    fconfigure $fh -encoding utf-8
    set doc [read $fh]
    close $fh
    set pipe [open |[list tclsh [file join $root design frame_timing.tcl] -markdown] r]
    fconfigure $pipe -encoding utf-8
    set now [read $pipe]
    close $pipe
    list [string match {Generated by `tclsh design/frame_timing.tcl -markdown > doc/timing.md`*} $doc] \
        [expr {[string trimright $doc] eq [string trimright $now]}]
} -result {1 1}

test frame_timing-6.1b {the README's frame timing table is the first table of the script's -markdown output} -body {
    set fh [open [file join $root README.md] r]
    fconfigure $fh -encoding utf-8
    set readme [read $fh]
    close $fh
    set pipe [open |[list tclsh [file join $root design frame_timing.tcl] -markdown] r]
    fconfigure $pipe -encoding utf-8
    set now [read $pipe]
    close $pipe
    set head "| quantity | formula | value | unit | documents' table |"
    set a [string first $head $now]
    set table [string range $now $a [expr {[string first "\n\n" $now $a] - 1}]]
    if {![regexp {<!-- frame timing table: generated, do not edit -->\n(.*?)\n<!-- end of the frame timing table -->} $readme -> block]} {
        error "README.md has no frame timing block"
    }
    list [expr {$a >= 0}] [expr {[string trim $block] eq [string trim $table]}]
} -result {1 1}

test frame_timing-6.4 {the package loads by path with package require} -body {
    set script "lappend auto_path [list [file join $root design]]; puts \[package require frame_timing\]; puts \[dict get \[frame_timing::frame\] M\]"
    exec tclsh << $script
} -result "1.0\n16"

set out_dir [file join $root build timing test_out]

test frame_timing-6.2 {-out writes the controls, chips, windows and integ record; the record spans 16 windows} -body {
    file delete -force $out_dir
    exec tclsh [file join $root design frame_timing.tcl] -out $out_dir
    set missing {}
    foreach f {figures.txt windows.txt chip_clock.pwl chip_clock_edges.txt controls/INTA.pwl controls/RSTB_B.pwl
               path0/chips.txt path3/PHI.pwl path3/PHIB.pwl path3/CHOP.pwl path3/CHOPB.pwl path3/phi_edges.txt path3/cspath_controls.spice
               integ/record.txt integ/input.spice integ/cspath_controls.spice} {
        if {![file exists [file join $out_dir $f]]} {lappend missing $f}
    }
    set fh [open [file join $out_dir integ record.txt] r]
    set rows 0
    foreach line [split [read $fh] \n] {
        if {[regexp {^\d+ [AB] \S+ \S+$} $line]} {incr rows}
    }
    close $fh
    list $missing $rows
} -result {{} 16}

test frame_timing-6.3 {ngspice reads the controls at vdd = 1.62 V: INTA rises at 12.5 us, RSTB falls at 42.9 us, PHI reaches 1.62 V} -body {
    set deck [file join $out_dir read_check.cir]
    set fh [open $deck w]
    puts $fh "* the controls include read by ngspice (a file check, no circuit)"
    puts $fh ".include [file join $out_dir path3 cspath_controls.spice]"
    puts $fh "Xc PHI PHIB CHOP CHOPB INTA INTA_B RSTA RSTA_B INTB INTB_B RSTB RSTB_B 0 cspath_controls vdd=1.62"
    puts $fh ".control\nset num_threads=1\ntran 50n 100u"
    puts $fh "meas tran t_inta_rise when v(inta)=0.81 rise=1"
    puts $fh "meas tran t_rstb_fall when v(rstb)=0.81 fall=1"
    puts $fh "meas tran phi_max max v(phi)\n.endc\n.end"
    close $fh
    set log [exec ngspice -b $deck 2>@1]
    regexp {t_inta_rise\s*=\s*(\S+)} $log -> t1
    regexp {t_rstb_fall\s*=\s*(\S+)} $log -> t2
    regexp {phi_max\s*=\s*(\S+)} $log -> vmax
    list [format %.3f [expr {$t1 / $us}]] [format %.3f [expr {$t2 / $us}]] [format %.3f $vmax]
} -result {12.500 42.900 1.620}

file delete -force $out_dir

cleanupTests
