# Tests of the transconductor's hand analysis: the noise weighting, the delay model, the
# offset law, the picks of a worst corner, targets and refused inputs (tclsh; numpy and
# ngspice where named).
package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design gm_sizing.tcl]
set workdir [file join $root build tests gm_sizing]
testConstraint numpy [expr {![catch {exec python3 -c "import numpy"}]}]
file mkdir $workdir

set rec [gm_sizing::record]
set fr [dict get $rec frame]
set chips [dict get $rec chips]
set tc [dict get $fr Tc]
set c 1e-12
set lags_held [gm_sizing::lag_weights $fr $chips held]
set lags_chips [gm_sizing::lag_weights $fr $chips chips]
set lags_chopped [gm_sizing::lag_weights $fr $chips chopped 4]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc ratio_to {a b} { format %.4f [expr {$a / $b}] }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# ---------------------------------------------------------------------------
# 1. noise weighting

test gm-noise-1.1 {white noise gives Tc Si/(2 C^2) with the held weight, the chip weight and CHOP x PHI} -body {
    set s 1e-25
    set expect [expr {$tc * $s / (2 * $c * $c)}]
    # f_low = 10 Hz loses 2 Tc f_low (0.07 %) of the held weight
    list [near [gm_sizing::weighted_variance $lags_held $s 0] [expr {$expect * (1 - 2 * $tc * 10)}] [expr {1e-5 * $expect}]] \
         [near [gm_sizing::weighted_variance $lags_chips $s 0] $expect [expr {1e-3 * $expect}]] \
         [near [gm_sizing::weighted_variance $lags_chopped $s 0] $expect [expr {1e-3 * $expect}]]
} -result {1 1 1}

test gm-noise-1.2 {a 1/f spectrum reads lower with the chips than held, and lower again with CHOP} -body {
    set held [gm_sizing::weighted_variance $lags_held 0 1e-21]
    set chip [gm_sizing::weighted_variance $lags_chips 0 1e-21]
    set chop [gm_sizing::weighted_variance $lags_chopped 0 1e-21]
    list [expr {$chip < $held / 4}] [expr {$chop < $chip / 20}] [expr {$chop > 0}]
} -result {1 1 1}

test gm-noise-1.3 {the closed-form 1/f weight equals a frequency-domain integral of a 1/f table within 2 %} -body {
    set table {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10 * 10 ** ($k / 20.0)}]
        lappend table $f [expr {1e-25 + 1e-21 / $f}]
    }
    set out {}
    foreach lags [list $lags_held $lags_chopped] {
        set closed [gm_sizing::weighted_variance $lags 0 1e-21]
        set numeric [gm_sizing::excess_variance $lags $table 1e-25]
        lappend out [expr {abs($numeric / $closed - 1) < 0.02}]
    }
    set out
} -result {1 1}

test gm-noise-1.4 {doubling C quarters the variance; the record holds 0.347 V rms at 0.3 uS on 1 pF} -body {
    list [ratio_to [gm_sizing::weighted_variance $lags_chips 1e-25 0 10 2e-12] [gm_sizing::weighted_variance $lags_chips 1e-25 0 10 1e-12]] \
        [format %.3f [gm_sizing::record_rms [dict get $rec xs] [expr {0.3e-6 / 1e-12}]]]
} -result {0.2500 0.347}

test gm-noise-1.5 {a negative density, a zero f_low and a garbled C are refused} -body {
    list [catch {gm_sizing::weighted_variance $lags_held -1e-25 0}] \
        [catch {gm_sizing::weighted_variance $lags_held 1e-25 0 0}] \
        [catch {gm_sizing::weighted_variance $lags_held 1e-25 0 10 1p}]
} -result {1 1 1}

test gm-noise-1.6 {the steering sign's rms window integral: 9.86 us with the chips, 0.40 us at 1 MHz CHOP} -body {
    list [format %.2f [expr {[gm_sizing::sign_rms chips] * 1e6}]] [format %.2f [expr {[gm_sizing::sign_rms chopped 5] * 1e6}]]
} -result {9.86 0.40}

test gm-noise-1.7 {the offset bench's window from a CHOP edge weighs 0.5 us at 1 MHz and 0.25 us at 800 kHz} -body {
    list [format %.3f [expr {[gm_sizing::offset_bench_weight 5] * 1e6}]] [format %.3f [expr {[gm_sizing::offset_bench_weight 4] * 1e6}]]
} -result {0.500 0.250}

# ---------------------------------------------------------------------------
# 2. delay model against the design reviews' figures and a numpy computation

test gm-delay-2.1 {PHI only, no CHOP: one pole of 10 ns reads 45.6 dB, 3 ns 56.0 dB} -body {
    list [format %.1f [gm_sizing::delay_error_db tau_a 10e-9 tau_b 10e-9 chop 0]] \
         [format %.1f [gm_sizing::delay_error_db tau_a 3e-9 tau_b 3e-9 chop 0]]
} -result {45.6 56.0}

test gm-delay-2.2 {CHOP on the chip grid (5 periods a chip): 3 ns shared by both copies reads about 68 dB, a gain of -1.2 %} -body {
    lassign [gm_sizing::delay_record tau_a 3e-9 tau_b 3e-9 periods 5] xs ys
    list [format %.1f [gm_sizing::error_db $xs $ys]] [format %.2f [expr {100 * ([gm_sizing::gain_of $xs $ys] - 1)}]]
} -result {67.9 -1.18}

test gm-delay-2.3 {the clock budgets: PHI 2 ns behind CHOP reads 59.6 dB, 10 ns 45.6 dB; A 0 and B 1 ns 53.9 dB} -body {
    list [format %.1f [gm_sizing::delay_error_db phi_late 2e-9 periods 5]] \
         [format %.1f [gm_sizing::delay_error_db phi_late 10e-9 periods 5]] \
         [format %.1f [gm_sizing::delay_error_db tau_b 1e-9 periods 5]]
} -result {59.6 45.6 53.9}

test gm-delay-2.4 {numpy (0.05 ns steps, FFT convolution) agrees within 0.3 dB: 3 ns chopped, 10 ns unchopped, PHI 2 ns late} -constraints numpy -body {
    set seed [dict get [frame_timing::design] pick seed]
    set phase [dict get [frame_timing::design] pick phase_deg]
    set out {}
    foreach {tau periods late args} {3e-9 5 0 {tau_a 3e-9 tau_b 3e-9 periods 5} 10e-9 0 0 {tau_a 10e-9 tau_b 10e-9 chop 0} 0 4 2e-9 {phi_late 2e-9 periods 4}} {
        set text [exec python3 [file join $here window_integral_check.py] delay $seed $phase $tau $periods $late]
        if {![regexp {error_db = (\S+)} $text -> numeric]} { error "numpy printed no error_db: $text" }
        lappend out [near $numeric [gm_sizing::delay_error_db {*}$args] 0.3]
    }
    set out
} -result {1 1 1}

test gm-delay-2.5 {CHOP half a period off the grid brings the unchopped error back} -body {
    # the un-chopper's clock a quarter period late is as bad as no stabilisation
    set off [gm_sizing::delay_error_db tau_a 3e-9 tau_b 3e-9 periods 4 unchop_a 0.3125e-6 unchop_b 0.3125e-6]
    expr {$off < 40}
} -result 1

test gm-delay-2.6 {a lead (zero above its pole) also turns into a gain with CHOP: +0.4 % a ns at 1 MHz} -body {
    lassign [gm_sizing::delay_record tau_a 1e-9 zero_a 6e-9 tau_b 1e-9 zero_b 6e-9 periods 5] xs ys
    format %.1f [expr {100 * ([gm_sizing::gain_of $xs $ys] - 1)}]
} -result 2.0

test gm-delay-2.7 {a negative pole, an improper zero and a garbled parameter are refused} -body {
    list [catch {gm_sizing::delay_record tau_a -1e-9}] [catch {gm_sizing::delay_record zero_a 1e-9}] \
        [catch {gm_sizing::delay_record tau_a 3n}]
} -result {1 1 1}

test gm-delay-2.8 {the lead-lag fit returns a pure pole for a lag and a zero for a lead} -body {
    set pi [expr {acos(-1.0)}]
    # a 4 ns pole: phases at 121 kHz and 3 MHz, the copy's sign inverted
    set p1 [expr {$pi - atan(2 * $pi * 121e3 * 4e-9)}]
    set p2 [expr {$pi - atan(2 * $pi * 3e6 * 4e-9)}]
    lassign [gm_sizing::lead_lag $p1 121e3 $p2 3e6] tau zero
    list [format %.2f [expr {$tau * 1e9}]] [expr {$zero < 0.1e-9}]
} -result {4.00 1}

# ---------------------------------------------------------------------------
# 3. the measure, distortion and offset

test gm-measure-3.1 {error_db: a planted uncorrelated error at -45.5 dB averages below 46 dB over seeds} -body {
    set xs [dict get $rec xs]
    set power [expr {[gm_sizing::record_rms $xs 1.0] ** 2}]
    set total 0.0
    for {set seed 1} {$seed <= 40} {incr seed} {
        expr {srand($seed)}
        set ys {}
        foreach x $xs {
            # Box-Muller, fixed seeds
            set n [expr {sqrt(-2 * log(rand())) * cos(2 * acos(-1.0) * rand())}]
            lappend ys [expr {$x + $n * sqrt($power) * 10 ** (-45.5 / 20.0)}]
        }
        set total [expr {$total + [gm_sizing::error_db $xs $ys]}]
    }
    expr {$total / 40 < 46}
} -result 1

test gm-measure-3.2 {error_db refuses unequal lengths and a garbled window} -body {
    list [catch {gm_sizing::error_db {1 2 3} {1 2}}] [catch {gm_sizing::error_db {1 2 3} {1 x 3}}]
} -result {1 1}

test gm-measure-3.3 {a straight large-signal curve reads no distortion; a cubic at -50 dBc HD3 reads near 56.5 dB} -body {
    set straight {}
    set cubic {}
    # HD3 of a*v + b*v^3 for one full-scale tone (A = 0.2 V) is b A^2/(4a)
    set b [expr {4 * 10 ** (-50 / 20.0) / 0.2 ** 2}]
    for {set k -100} {$k <= 100} {incr k} {
        set v [expr {$k * 0.0025}]
        lappend straight $v [expr {1e-6 * $v}]
        lappend cubic $v [expr {1e-6 * ($v - $b * $v ** 3)}]
    }
    lassign [gm_sizing::curve_record $straight 1 4] xs ys
    set s [gm_sizing::error_db $xs $ys]
    lassign [gm_sizing::curve_record $cubic 1 4] xs ys
    list [expr {$s > 100}] [near [gm_sizing::error_db $xs $ys] 56.5 1.5]
} -result {1 1}

test gm-measure-3.4 {the curve is not extrapolated: an input past the sweep fails} -body {
    gm_sizing::curve_value {-0.1 -1 0 0 0.1 1} 0.2
} -returnCodes error -match glob -result {*outside the swept curve*}

test gm-offset-3.5 {the offset law against the library's measured pair (diffpair_offset: 3.35 mV over 40 samples) within 25 %} -body {
    set sigma [gm_sizing::pair_offset_sigma n 1.0 0.5 8]
    list [format %.2f [expr {$sigma * 1e3}]] [expr {abs($sigma / 3.35e-3 - 1) < 0.25}]
} -result {3.57 1}

test gm-offset-3.6 {a missing matching constant fails} -body {
    gm_sizing::kit_matching x
} -returnCodes error -match glob -result {*holds no sw_mm_vth0_sky130_fd_pr__xfet_01v8*}

# ---------------------------------------------------------------------------
# 4. worst corners, targets and inputs

test gm-pick-4.1 {worst: unequal values in both orders, greatest and least} -body {
    list [gm_sizing::worst {tt 1 ss 3} greatest] [gm_sizing::worst {ss 3 tt 1} greatest] \
         [gm_sizing::worst {tt 1 ss 3} least] [gm_sizing::worst {ss 3 tt 1} least]
} -result {{ss 3} {ss 3} {tt 1} {tt 1}}

test gm-pick-4.2 {worst of nothing, of a garbled value or with an unknown sense fails} -body {
    list [catch {gm_sizing::worst {}}] [catch {gm_sizing::worst {tt x}}] [catch {gm_sizing::worst {tt 1} most}]
} -result {1 1 1}

proc fake_result {noise current} {
    set corners {}
    foreach corner {tt ss ff} {
        dict set corners $corner [dict create current 14e-6 noise_chopped_db -51 distortion_db -60 delay_budget_db -58]
    }
    dict set corners ss noise_chopped_db $noise
    dict set corners ff current $current
    return [dict create corners $corners spread 1.2]
}

test gm-target-4.3 {a target that cannot be met fails naming the target and the figure reached} -body {
    gm_sizing::require [fake_result -48.44 14e-6]
} -returnCodes error -result {gm_sizing: target noise_db not met: ss reads -48.44 against -50}

test gm-target-4.4 {noise just past -50 dB fails, just inside passes} -body {
    list [catch {gm_sizing::require [fake_result -49.99 14e-6]}] [gm_sizing::require [fake_result -50.01 14e-6]]
} -result {1 ok}

test gm-target-4.5 {supply current just past 25 uA is refused, naming it; just inside passes} -body {
    list [catch {gm_sizing::require [fake_result -51 25.01e-6] current_ua} m] $m \
        [gm_sizing::require [fake_result -51 24.99e-6] current_ua]
} -result {1 {gm_sizing: target current_ua not met: ff reads 25.01 against 25} ok}

test gm-input-4.6 {a missing table, a garbled line, a table of one point and a missing figure fail} -body {
    spit [file join $workdir garbled.txt] "f v\n10 1e-12\n100 x\n"
    spit [file join $workdir short.txt] "f v\n10 1e-12\n"
    list [catch {gm_sizing::read_table [file join $workdir none.txt]} m1] [string match *missing* $m1] \
        [catch {gm_sizing::read_table [file join $workdir garbled.txt]} m2] [string match *garbled* $m2] \
        [catch {gm_sizing::read_table [file join $workdir short.txt]}] \
        [catch {gm_sizing::printed "gm_a = \n" gm_a} m3] [string match {*printed no gm_a*} $m3]
} -result {1 1 1 1 1 1 1}

test gm-input-4.7 {the command line refuses an unknown option and a garbled CHOP rate} -body {
    list [catch {exec tclsh [file join $root design gm_sizing.tcl] -bogus 1} m1] [string match {*unknown option*} $m1] \
        [catch {exec tclsh [file join $root design gm_sizing.tcl] -chop_periods 2.5} m2] [string match {*not a whole number*} $m2]
} -result {1 1 1 1}

test gm-sizes-4.8 {the sizes file names its command, holds swing_diff_v once and every device's generator} -body {
    set f [open [file join $root design sizes gm.tcl] r]
    set text [read $f]
    close $f
    set first [lindex [split $text \n] 0]
    set sizes [apply {{text} { eval $text; return $gm_sizes }} $text]
    set generators [lsort -unique [lmap {name d} [dict get $sizes device] {dict get $d generator}]]
    list [string match {# generated by tclsh design/gm_sizing.tcl*} $first] \
        [regexp -all {\mswing_diff_v\M} $text] $generators \
        [expr {[dict get $sizes current_ua] <= 25}]
} -result {1 1 {bpk::diffpair_cc bpk::mirror_id bpk::tgate} 1}

test gm-core-4.9 {the core deck at tt holds no cmfb pair, both copies' shares and the input chopper} -body {
    set deck [gm_sizing::core_deck tt $workdir]
    list [regexp -all -line {^Xcmfb_a} $deck] [regexp -all -line {^Xdivider_p_[12] } $deck] \
        [regexp -all -line {^Xchop_in_n} $deck] [regexp -all {\.lib } $deck]
} -result {0 2 4 1}

cleanupTests
