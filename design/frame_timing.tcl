# Frame timing of one path: chips, control waveforms and window integrals (package frame_timing)
#
# Choices that the numbers alone do not show:
# - Units: SI inside (s, Hz, V, V*s); printed names carry their unit
#   (frame_us = 500 us). Tones lie at (i + 1/2)*delta f, i = 0 .. S-1 (1 to
#   199 kHz), so the real band's highest tone is (S - 1/2)*delta f.
# - Time: frame time tau runs from window 0's start; a record (every PWL) starts
#   with a whole reset of both integrators, so record time t = t_lead + tau
#   with t_lead = reset + dead time (12.5 us). Window m runs m*Tm .. m*Tm + Tc;
#   integrator A integrates even windows, B odd ones.
# - Per integrator: integrate Tc, hold (INT = RST = 0), the bench samples the
#   held output sample_after (10 us) after the window ends, the reset (12 us)
#   ends dead (0.5 us) before the next integrate starts; the slack of
#   2*Tm - Tc - (reset + dead + sample_after) = 2.8 us lies between the sample
#   and the reset, so the integrator never holds a reset state for long.
#   Before window 0 both RST are high from t = 0 (the operating point is
#   solved with every loop closed); RSTB stays high until dead before window 1
#   (its first reset lasts 42.9 us; a reset longer than 12 us is still whole).
#   After its last window an integrator holds to the end of the record, which
#   stops 0.5 us after the last sample.
# - Complements: INTx_B and RSTx_B are exact complements of INTx and RSTx (same
#   edge times, same ramps, sum = VDD at every instant). The dump switch is
#   driven by INTx_B, so at every instant one of integrate and dump conducts
#   (a break-before-make gap would leave the Gm copy open, the failure of design
#   review row O1); the price is a make-before-break overlap of one ramp (1 ns)
#   in which the copy's current is shared between integrator and VCM.
#   check_controls refuses, at every breakpoint of a pair and between them,
#   INT and dump both open (both below VDD/2), both closed (both above), and
#   any pair whose sum is not VDD. The ramps must be shorter than the dead time.
# - Edges: every edge is a linear ramp of trise (1 ns) centred on its nominal
#   time, so nominal times are the VDD/2 crossings the ideal x[m] assumes.
# - PWL values are normalised (0/1). Each path's include
#   cspath_controls.spice holds the 0/1 PWL sources and E sources of gain {vdd}
#   (a subcircuit parameter, default 1.8), so one file serves 1.62, 1.80 and
#   1.98 V; the two-column .pwl files carry the same 0/1 points.
# - Chips: Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1, stages 1 (input) to 16
#   (output); seed bit 15 is stage 1, bit 0 is stage 16; feedback stage 16 xor
#   14 xor 13 xor 11. Clocked 16 times before chip 0 (the seed's own bits are
#   never chips); output 1 = chip +1 = PHI high. Seed 0 is refused, and a seed
#   whose first 16 chips hold a run over 4. Chip j spans tau = j*5 us ..
#   (j+1)*5 us; before the frame PHI stays at chip 0, after it at chip 99.
#   The chip clock (200 kHz square, for the ripple bench) rises at every chip
#   boundary, where PHI may change, and falls half a chip later.
# - Seeds (register file: path n in words 2n (low byte) and 2n+1 (high byte)):
#   0x0086, 0x0098, 0x00A9, 0x00FB, the four smallest seeds whose first 16
#   chips hold no run over 4 (the plan's rule), whose whole frame holds no run
#   over 5 chips (every 7.3-chip window sees chip edges, design review O3),
#   whose frame chip sum is within +-2 (little frame-mean weight on a Gm
#   offset), and whose 116 clocks (16 + 100) share no state with an earlier
#   chosen seed's on the one cycle of the LFSR (no path repeats another's
#   chips). proc seed_rule recomputes the list; the tests compare.
# - Tone sets ("the documents' three tone sets"): {61 121}, {41 -131} and
#   {-51 63 111} kHz, the sets of at most three tones in the documents' table
#   (the fourth, {41 131}, differs from {41 -131} by one symbol only). A negative
#   entry is the subcarrier at |f| with BPSK symbol -1. Full scale: the tones'
#   amplitudes add up to 200 mV peak differential (0.2/K V a tone: 100 mV for
#   two, 66.7 mV for three). r(tau) = sum_k a_k s_k cos(2 pi f_k tau + theta).
# - x[m] = integral of r*Phi over window m, exact over each chip segment
#   (sine differences). Full-scale integral: the largest |x[m]| over the three
#   tone sets, the four seeds, the 16 windows and every common tone phase
#   theta (exact: max over theta of |A cos theta + B sin theta| is
#   hypot(A, B)), because the input's phase against the frame is not known.
# - Alias coherence of tones f and g: |<x_f, x_g>| / (|x_f| |x_g|), x over the
#   16 windows of the four paths (64 values), unit tones at phase 0 (the OMP
#   study's columns). Printed for 61/139, 121/79, the neighbours 61/63, and
#   61/139 with 400 kHz chips (200 chips a frame from the same seeds).
# - Integ record: tones 61 and 121 kHz at full scale; the path seed and the
#   common tone phase (whole degrees, 0 to 359) with the largest frame |x| are
#   picked (first path, then lowest phase, on a tie), refused below 90 % of the
#   full-scale integral.
# - CHOP: the transconductor's chopper clock, 4 periods a chip (800 kHz), high for the
#   first half period after every chip boundary, so each of its edges lies on the chip grid
#   and the transconductor's delay turns into a gain. It runs through the whole record,
#   reset included. check_controls refuses an edge off that grid or of the wrong sense.

package require Tcl 8.6
package provide frame_timing 1.0

namespace eval frame_timing {
    # the documents' low-frequency prototype (design inputs)
    variable design_inputs {S 100 df_khz 2 M 16 N 4 tc_us 36.5 tov_us 5.6}
    # per-integrator phases of the plan (architecture part 5.1)
    variable phase_inputs {reset_us 12 dead_us 0.5 sample_after_us 10 trise_ns 1}
    variable frame_check_tolerance 0.001 ;# T against Tc*(M-(M-1)*OVR), relative
    variable run_limit 4                 ;# longest run allowed in the first 16 chips
    variable warmup_clocks 16            ;# LFSR clocks before chip 0
    variable lfsr_period 65535
    variable path_seeds {0x0086 0x0098 0x00A9 0x00FB}
    variable seed_frame_run_limit 5      ;# seed rule: longest run over the frame
    variable seed_chip_sum_limit 2       ;# seed rule: |sum of chips| over the frame
    variable tone_sets_khz {{61 121} {41 -131} {-51 63 111}}
    variable full_scale_v 0.2            ;# peak differential, summed over tones
    variable integ_tones_khz {61 121}
    variable integ_min_fraction 0.9      ;# integ record's largest |x| against full scale
    variable time_tolerance 1e-12        ;# s, for edge and overlap checks
    variable record_tail 0.5e-6          ;# s after the last sample
    variable pi [expr {acos(-1.0)}]
    variable control_pairs {INTA INTA_B RSTA RSTA_B INTB INTB_B RSTB RSTB_B}
    # CHOP: the transconductor's chopper clock, whole periods a chip, high for the first
    # half period after every chip boundary
    variable chop_periods 4
}

# ---------------------------------------------------------------------------
# inputs

proc frame_timing::parse_options {args defaults} {
    # option list -> dict over the defaults; refuses unknown and garbled options
    set opts $defaults
    if {[llength $args] % 2} {
        error "frame_timing: options come in pairs, got \"$args\""
    }
    foreach {key value} $args {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "frame_timing: unknown option \"$key\" (known: -[join [dict keys $defaults] { -}])"
        }
        if {![string is double -strict $value]} {
            error "frame_timing: $key \"$value\" is not a number"
        }
        dict set opts $name $value
    }
    return $opts
}

proc frame_timing::frame {args} {
    # Recomputes the documents' table from S, delta f, M, N, Tc, Tov; SI values.
    variable design_inputs
    variable frame_check_tolerance
    set in [parse_options $args $design_inputs]
    dict with in {}
    foreach {name value} $in {
        if {$value <= 0} {
            error "frame_timing: $name = $value must be positive"
        }
    }
    foreach name {S M N} {
        if {![string is entier -strict [set $name]]} {
            error "frame_timing: $name = [set $name] must be a whole number"
        }
    }
    if {$M < 2} {
        error "frame_timing: M = $M: the ping-pong integrator needs at least 2 windows a frame"
    }
    set Tc [expr {$tc_us * 1e-6}]
    set Tov [expr {$tov_us * 1e-6}]
    if {$Tov >= $Tc} {
        error "frame_timing: Tov = $tov_us us must be shorter than Tc = $tc_us us"
    }
    set df [expr {$df_khz * 1e3}]
    set T [expr {1.0 / $df}]
    set OVR [expr {$Tov / $Tc}]
    set Tm [expr {$Tc - $Tov}]
    set check [expr {$Tc * ($M - ($M - 1) * $OVR)}]
    set check_error [expr {($check - $T) / $T}]
    if {abs($check_error) > $frame_check_tolerance} {
        error [format "frame_timing: frame check Tc*(M-(M-1)*OVR) = %.6g us is %+.3g %% off T = 1/delta f = %.6g us (limit 0.1 %%)" \
                   [expr {$check * 1e6}] [expr {100 * $check_error}] [expr {$T * 1e6}]]
    }
    set f_chip [expr {$S / $T}]
    set f_max [expr {($S - 0.5) * $df}]
    return [dict create S $S N $N M $M df $df T $T Tc $Tc Tov $Tov \
        band [expr {$S * $df}] f_chip $f_chip t_chip [expr {1.0 / $f_chip}] \
        n_chips $S OVR $OVR Tm $Tm frame_check $check \
        frame_check_error $check_error dt [expr {$T / $M}] fs [expr {$M / $T}] \
        samples [expr {$M * $N}] nsr [expr {double($M * $N) / $S}] \
        spur_position [expr {$f_chip * $Tc}] f_low [expr {0.5 * $df}] \
        f_max $f_max nyquist_real [expr {2 * $f_max}] \
        gap [expr {2 * $Tm - $Tc}]]
}

# ---------------------------------------------------------------------------
# chip sequences

proc frame_timing::seed_value {seed} {
    # a 16-bit register-file seed (decimal or 0x...) -> integer; refuses others
    if {![string is entier -strict $seed]} {
        error "frame_timing: seed \"$seed\" is not an integer"
    }
    set value [expr {$seed + 0}]
    if {$value == 0} {
        error "frame_timing: seed 0 is refused (the LFSR would stay at 0)"
    }
    if {$value < 0 || $value > 0xFFFF} {
        error "frame_timing: seed $seed is not a 16-bit value (1 .. 0xFFFF)"
    }
    return $value
}

proc frame_timing::lfsr_step {state} {
    # one clock of the Fibonacci LFSR: returns {output new_state}
    # bit 0 is stage 16 (output); feedback stages 16, 14, 13, 11 = bits 0, 2, 3, 5
    set feedback [expr {($state ^ ($state >> 2) ^ ($state >> 3) ^ ($state >> 5)) & 1}]
    return [list [expr {$state & 1}] [expr {($state >> 1) | ($feedback << 15)}]]
}

proc frame_timing::lfsr_bits {seed count {warmup {}}} {
    # output bits after the warm-up clocks (default 16)
    variable warmup_clocks
    if {$warmup eq ""} {set warmup $warmup_clocks}
    set state [seed_value $seed]
    set bits {}
    for {set i 0} {$i < $warmup + $count} {incr i} {
        lassign [lfsr_step $state] out state
        if {$i >= $warmup} {lappend bits $out}
    }
    return $bits
}

proc frame_timing::lfsr_chips {seed count} {
    # chips +1/-1 (output bit 1 -> +1), without the run check
    set chips {}
    foreach bit [lfsr_bits $seed $count] {
        lappend chips [expr {$bit ? 1 : -1}]
    }
    return $chips
}

proc frame_timing::max_run {values} {
    # longest run of equal values
    set longest 0
    set run 0
    set previous {}
    foreach v $values {
        if {$v eq $previous} {incr run} else {set run 1}
        set previous $v
        if {$run > $longest} {set longest $run}
    }
    return $longest
}

proc frame_timing::check_seed {seed} {
    # refuses a seed whose first 16 chips hold a run over the limit
    variable run_limit
    set run [max_run [lfsr_chips $seed 16]]
    if {$run > $run_limit} {
        error "frame_timing: seed $seed refused: its first 16 chips hold a run of $run (more than $run_limit)"
    }
    return $run
}

proc frame_timing::path_chips {seed n_chips} {
    check_seed $seed
    return [lfsr_chips $seed $n_chips]
}

proc frame_timing::check_chips {chips} {
    if {[llength $chips] == 0} {
        error "frame_timing: empty chip sequence"
    }
    foreach c $chips {
        if {$c ne "1" && $c ne "-1"} {
            error "frame_timing: chip \"$c\" is not +1 or -1"
        }
    }
}

proc frame_timing::lfsr_period_counts {seed} {
    # walks one whole period: {clocks ones zeros back_to_seed}
    variable lfsr_period
    set start [seed_value $seed]
    set state $start
    set ones 0
    for {set i 0} {$i < $lfsr_period} {incr i} {
        lassign [lfsr_step $state] out state
        incr ones $out
    }
    return [list $lfsr_period $ones [expr {$lfsr_period - $ones}] [expr {$state == $start}]]
}

proc frame_timing::cycle_index {} {
    # position of every state on the LFSR's one cycle, from state 1
    variable lfsr_period
    set state 1
    set index [dict create]
    for {set i 0} {$i < $lfsr_period} {incr i} {
        dict set index $state $i
        set state [lindex [lfsr_step $state] 1]
    }
    return $index
}

proc frame_timing::seed_rule {count n_chips} {
    # The rule behind path_seeds: the smallest seeds that pass check_seed, hold
    # no run over 5 and a chip sum within +-2 over the frame, and share no
    # state over their 16 + n_chips clocks with an earlier chosen seed.
    variable seed_frame_run_limit
    variable seed_chip_sum_limit
    variable warmup_clocks
    variable lfsr_period
    set index [cycle_index]
    set span [expr {$warmup_clocks + $n_chips}]
    set chosen {}
    for {set seed 1} {$seed <= 0xFFFF && [llength $chosen] < $count} {incr seed} {
        if {[catch {path_chips $seed $n_chips} chips]} continue
        if {[max_run $chips] > $seed_frame_run_limit} continue
        if {abs([tcl::mathop::+ {*}$chips]) > $seed_chip_sum_limit} continue
        set ok 1
        foreach other $chosen {
            set d [expr {([dict get $index $seed] - [dict get $index $other]) % $lfsr_period}]
            if {$d < $span || $lfsr_period - $d < $span} {set ok 0; break}
        }
        if {$ok} {lappend chosen $seed}
    }
    return [lmap seed $chosen {format 0x%04X $seed}]
}

proc frame_timing::seed_words {seed} {
    # register-file words of a seed: {low_byte high_byte}
    set v [seed_value $seed]
    return [list [format 0x%02X [expr {$v & 0xFF}]] [format 0x%02X [expr {$v >> 8}]]]
}

# ---------------------------------------------------------------------------
# tones and window integrals

proc frame_timing::tone_set {set_khz {full_scale {}}} {
    # {f_khz ...} (negative = symbol -1) -> {{f_hz amplitude_v symbol} ...}
    variable full_scale_v
    if {$full_scale eq ""} {set full_scale $full_scale_v}
    if {[llength $set_khz] == 0} {
        error "frame_timing: empty tone set"
    }
    set tones {}
    foreach f $set_khz {
        if {![string is double -strict $f] || $f == 0} {
            error "frame_timing: tone \"$f\" kHz is not a non-zero number"
        }
        lappend tones [list [expr {abs($f) * 1e3}] \
            [expr {double($full_scale) / [llength $set_khz]}] [expr {$f < 0 ? -1 : 1}]]
    }
    return $tones
}

proc frame_timing::segment_integral {f a b phase} {
    # integral of cos(2 pi f t + phase) from a to b (exact)
    variable pi
    if {$f == 0} {
        return [expr {($b - $a) * cos($phase)}]
    }
    set w [expr {2 * $pi * $f}]
    # sin(wb+p) - sin(wa+p) = 2 cos(w(a+b)/2 + p) sin(w(b-a)/2)
    return [expr {2.0 * cos($w * ($a + $b) / 2.0 + $phase) * sin($w * ($b - $a) / 2.0) / $w}]
}

proc frame_timing::window_integrals {fr chips tones args} {
    # x[m] = integral over window m of r(tau)*Phi(tau), V*s; chips span the
    # frame evenly (chip length T/#chips); Phi holds chip 0 before and the last
    # chip after them.
    variable pi
    variable time_tolerance
    set opts [parse_options $args {phase_deg 0}]
    set phase [expr {[dict get $opts phase_deg] * $pi / 180.0}]
    check_chips $chips
    if {[llength $tones] == 0} {error "frame_timing: no tones"}
    foreach tone $tones {
        if {[llength $tone] != 3} {
            error "frame_timing: tone \"$tone\" is not {f_hz amplitude_v symbol}"
        }
        foreach v $tone {
            if {![string is double -strict $v]} {
                error "frame_timing: tone \"$tone\" holds \"$v\", not a number"
            }
        }
    }
    set n [llength $chips]
    set t_chip [expr {[dict get $fr T] / $n}]
    set Tm [dict get $fr Tm]
    set Tc [dict get $fr Tc]
    set xs {}
    for {set m 0} {$m < [dict get $fr M]} {incr m} {
        set a [expr {$m * $Tm}]
        set b [expr {$a + $Tc}]
        # segment boundaries: the window's ends and the chip edges inside it
        set edges [list $a]
        for {set k [expr {int(ceil($a / $t_chip))}]} {$k * $t_chip < $b} {incr k} {
            set t [expr {$k * $t_chip}]
            if {$t - $a > $time_tolerance && $b - $t > $time_tolerance} {lappend edges $t}
        }
        lappend edges $b
        set x 0.0
        foreach ta [lrange $edges 0 end-1] tb [lrange $edges 1 end] {
            set j [expr {int(floor(($ta + $tb) / 2.0 / $t_chip))}]
            set j [expr {max(0, min($n - 1, $j))}]
            set chip [lindex $chips $j]
            foreach tone $tones {
                lassign $tone f amplitude symbol
                set x [expr {$x + $chip * $amplitude * $symbol * [segment_integral $f $ta $tb $phase]}]
            }
        }
        lappend xs $x
    }
    return $xs
}

proc frame_timing::largest_abs {values} {
    # {index value} of the largest |value|; the first one on a tie
    if {[llength $values] == 0} {error "frame_timing: no values to pick from"}
    set best_index -1
    set best 0.0
    set i 0
    foreach v $values {
        if {![string is double -strict $v]} {
            error "frame_timing: \"$v\" is not a number"
        }
        if {$best_index < 0 || abs($v) > abs($best)} {
            set best_index $i
            set best $v
        }
        incr i
    }
    return [list $best_index $best]
}

proc frame_timing::window_envelope {fr chips tones} {
    # per window, max over the common tone phase of |x[m]|: hypot(x(0), x(90 deg))
    set in_phase [window_integrals $fr $chips $tones -phase_deg 0]
    set quadrature [window_integrals $fr $chips $tones -phase_deg 90]
    set envelope {}
    foreach a $in_phase b $quadrature {
        lappend envelope [expr {hypot($a, $b)}]
    }
    return $envelope
}

proc frame_timing::full_scale_integral {fr seeds sets_khz} {
    # the largest window integral over tone sets, seeds, windows and tone phase
    set best {}
    foreach set_khz $sets_khz {
        set tones [tone_set $set_khz]
        set path 0
        foreach seed $seeds {
            set chips [path_chips $seed [dict get $fr n_chips]]
            lassign [largest_abs [window_envelope $fr $chips $tones]] m x
            if {$best eq "" || $x > [dict get $best x]} {
                set best [dict create x $x set $set_khz seed $seed path $path window $m]
            }
            incr path
        }
    }
    return $best
}

proc frame_timing::largest_per_set {fr seeds set_khz {over_phase 1}} {
    # largest |x| of one tone set over the seeds (over phase, or at phase 0)
    set tones [tone_set $set_khz]
    set best 0.0
    foreach seed $seeds {
        set chips [path_chips $seed [dict get $fr n_chips]]
        if {$over_phase} {
            set values [window_envelope $fr $chips $tones]
        } else {
            set values [window_integrals $fr $chips $tones]
        }
        set x [expr {abs([lindex [largest_abs $values] 1])}]
        if {$x > $best} {set best $x}
    }
    return $best
}

proc frame_timing::alias_coherence {fr seeds f_khz g_khz {f_chip {}}} {
    # |<x_f, x_g>| / (|x_f| |x_g|) over the windows of all paths, unit tones at phase 0
    if {$f_chip eq ""} {set f_chip [dict get $fr f_chip]}
    set n_chips [expr {int(round($f_chip * [dict get $fr T]))}]
    set xf {}
    set xg {}
    foreach seed $seeds {
        set chips [path_chips $seed $n_chips]
        lappend xf {*}[window_integrals $fr $chips [list [list [expr {$f_khz * 1e3}] 1.0 1]]]
        lappend xg {*}[window_integrals $fr $chips [list [list [expr {$g_khz * 1e3}] 1.0 1]]]
    }
    set dot 0.0
    set ff 0.0
    set gg 0.0
    foreach a $xf b $xg {
        set dot [expr {$dot + $a * $b}]
        set ff [expr {$ff + $a * $a}]
        set gg [expr {$gg + $b * $b}]
    }
    return [expr {abs($dot) / sqrt($ff * $gg)}]
}

proc frame_timing::check_integ_pick {x_max x_full_scale} {
    # refuses an integ record whose largest |x| is under 90 % of full scale
    variable integ_min_fraction
    foreach v [list $x_max $x_full_scale] {
        if {![string is double -strict $v]} {
            error "frame_timing: integ pick: \"$v\" is not a number"
        }
    }
    if {$x_full_scale <= 0} {
        error "frame_timing: integ pick: full scale $x_full_scale must be positive"
    }
    set fraction [expr {abs($x_max) / $x_full_scale}]
    if {$fraction < $integ_min_fraction} {
        error [format "frame_timing: integ record refused: its largest |x| is %.2f %% of full scale (at least %.0f %% needed)" \
                   [expr {100 * $fraction}] [expr {100 * $integ_min_fraction}]]
    }
    return $fraction
}

proc frame_timing::integ_pick {fr seeds tones_khz x_full_scale} {
    # path seed and common tone phase (whole degrees) with the largest frame |x|
    variable pi
    set tones [tone_set $tones_khz]
    set best {}
    set path 0
    foreach seed $seeds {
        set chips [path_chips $seed [dict get $fr n_chips]]
        set a [window_integrals $fr $chips $tones -phase_deg 0]
        set b [window_integrals $fr $chips $tones -phase_deg 90]
        for {set deg 0} {$deg < 360} {incr deg} {
            set c [expr {cos($deg * $pi / 180.0)}]
            set s [expr {sin($deg * $pi / 180.0)}]
            set xs {}
            foreach xa $a xb $b {lappend xs [expr {$xa * $c + $xb * $s}]}
            lassign [largest_abs $xs] m x
            if {$best eq "" || abs($x) > abs([dict get $best x])} {
                set best [dict create seed $seed path $path phase_deg $deg window $m x $x]
            }
        }
        incr path
    }
    dict set best fraction [check_integ_pick [dict get $best x] $x_full_scale]
    # the record itself, recomputed at the picked phase (no rotation shortcut)
    set chips [path_chips [dict get $best seed] [dict get $fr n_chips]]
    dict set best xs [window_integrals $fr $chips $tones -phase_deg [dict get $best phase_deg]]
    return $best
}

# ---------------------------------------------------------------------------
# schedule and control waveforms

proc frame_timing::schedule {fr args} {
    # per-integrator phases in record time; refuses phases that do not fit
    variable phase_inputs
    variable record_tail
    set opts [parse_options $args $phase_inputs]
    dict with opts {}
    foreach name {reset_us dead_us trise_ns} {
        if {[set $name] <= 0} {error "frame_timing: $name = [set $name] must be positive"}
    }
    if {$sample_after_us < 0} {
        error "frame_timing: sample_after_us = $sample_after_us must not be negative"
    }
    if {$trise_ns * 1e-3 >= $dead_us} {
        error "frame_timing: trise_ns = $trise_ns: the control ramps must be shorter than the dead time ($dead_us us)"
    }
    set reset [expr {$reset_us * 1e-6}]
    set dead [expr {$dead_us * 1e-6}]
    set sample_after [expr {$sample_after_us * 1e-6}]
    set gap [dict get $fr gap]
    set need [expr {$reset + $dead + $sample_after}]
    if {$need > $gap + 1e-12} {
        error [format "frame_timing: per-integrator phases do not fit: reset %g + dead %g + hold to sample %g = %g us > 2*Tm - Tc = %.4g us; the smallest change: a reset of %.4g us, or the sample %.4g us after the window" \
                   $reset_us $dead_us $sample_after_us [expr {$need * 1e6}] [expr {$gap * 1e6}] \
                   [expr {($gap - $dead - $sample_after) * 1e6}] [expr {($gap - $reset - $dead) * 1e6}]]
    }
    set t_lead [expr {$reset + $dead}]
    set Tm [dict get $fr Tm]
    set Tc [dict get $fr Tc]
    set M [dict get $fr M]
    set windows {}
    set resets [dict create A {} B {}]
    for {set m 0} {$m < $M} {incr m} {
        set side [expr {$m % 2 ? "B" : "A"}]
        set start [expr {$t_lead + $m * $Tm}]
        set end [expr {$start + $Tc}]
        lappend windows [dict create m $m integrator $side start $start end $end \
            sample [expr {$end + $sample_after}]]
        # reset ends dead before this integrate; the first one starts at t = 0
        set reset_end [expr {$start - $dead}]
        set reset_start [expr {$m < 2 ? 0.0 : $reset_end - $reset}]
        dict lappend resets $side [list $reset_start $reset_end]
    }
    set t_stop [expr {[dict get [lindex $windows end] sample] + $record_tail}]
    return [dict create t_lead $t_lead t_stop $t_stop windows $windows resets $resets \
        reset $reset dead $dead sample_after $sample_after trise [expr {$trise_ns * 1e-9}] \
        need $need slack [expr {$gap - $need}]]
}

proc frame_timing::pwl_points {initial edges t_stop trise} {
    # 0/1 PWL from an initial level and {time level} edges, ramps centred on time
    set points [list 0.0 $initial]
    set level $initial
    set last 0.0
    foreach edge $edges {
        lassign $edge t new
        if {$new == $level} continue
        set t0 [expr {$t - $trise / 2.0}]
        if {$t0 <= $last} {
            error [format "frame_timing: edges closer than the rise time near t = %.9g s" $t]
        }
        lappend points $t0 $level [expr {$t + $trise / 2.0}] $new
        set level $new
        set last [expr {$t + $trise / 2.0}]
    }
    if {$t_stop <= $last} {error "frame_timing: record stops before its last edge"}
    lappend points $t_stop $level
    return $points
}

proc frame_timing::complement {points} {
    set out {}
    foreach {t v} $points {lappend out $t [expr {1 - $v}]}
    return $out
}

proc frame_timing::intervals_to_edges {intervals} {
    set edges {}
    foreach iv [lsort -real -index 0 $intervals] {
        lassign $iv t0 t1
        lappend edges [list $t0 1] [list $t1 0]
    }
    return $edges
}

proc frame_timing::controls {fr sched chips} {
    # dict signal -> 0/1 PWL points (record time) for PHI/PHIB, INTx(_B), RSTx(_B), CLK
    check_chips $chips
    set t_stop [dict get $sched t_stop]
    set trise [dict get $sched trise]
    set t_lead [dict get $sched t_lead]
    set ctl [dict create]
    foreach side {A B} {
        set integrate {}
        foreach w [dict get $sched windows] {
            if {[dict get $w integrator] eq $side} {
                lappend integrate [list [dict get $w start] [dict get $w end]]
            }
        }
        set reset_edges {}
        set initial 0
        foreach iv [dict get $sched resets $side] {
            lassign $iv t0 t1
            if {$t0 == 0} {set initial 1} else {lappend reset_edges [list $t0 1]}
            lappend reset_edges [list $t1 0]
        }
        set int [pwl_points 0 [intervals_to_edges $integrate] $t_stop $trise]
        set rst [pwl_points $initial $reset_edges $t_stop $trise]
        dict set ctl INT$side $int
        dict set ctl INT${side}_B [complement $int]
        dict set ctl RST$side $rst
        dict set ctl RST${side}_B [complement $rst]
    }
    # PHI: chip j over tau = j*t_chip ..; PHI high for chip +1
    set t_chip [expr {[dict get $fr T] / [llength $chips]}]
    set phi_edges {}
    set clk_edges {}
    set j 0
    foreach c $chips {
        set t [expr {$t_lead + $j * $t_chip}]
        lappend phi_edges [list $t [expr {$c > 0}]]
        lappend clk_edges [list $t 1] [list [expr {$t + $t_chip / 2.0}] 0]
        incr j
    }
    set phi [pwl_points [expr {[lindex $chips 0] > 0}] $phi_edges $t_stop $trise]
    dict set ctl PHI $phi
    dict set ctl PHIB [complement $phi]
    dict set ctl CLK [pwl_points 0 $clk_edges $t_stop $trise]
    set chop [chop_points $t_chip $t_lead $t_stop $trise]
    dict set ctl CHOP $chop
    dict set ctl CHOPB [complement $chop]
    return $ctl
}

proc frame_timing::chop_points {t_chip t_lead t_stop trise {periods {}}} {
    # CHOP over the whole record, on the chip grid (which runs on before window 0)
    variable chop_periods
    if {$periods eq ""} { set periods $chop_periods }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "frame_timing: CHOP periods a chip \"$periods\" is not a positive whole number"
    }
    set half [expr {$t_chip / (2.0 * $periods)}]
    set first [expr {int(floor(-$t_lead / $half))}]
    set initial [expr {$first % 2 ? 0 : 1}]
    set edges {}
    for {set k [expr {$first + 1}]} {$t_lead + $k * $half < $t_stop - $trise} {incr k} {
        lappend edges [list [expr {$t_lead + $k * $half}] [expr {$k % 2 ? 0 : 1}]]
    }
    return [pwl_points $initial $edges $t_stop $trise]
}

proc frame_timing::check_chop_grid {fr sched ctl {periods {}}} {
    # every CHOP crossing on the chip grid: a whole number of CHOP half periods after a
    # chip boundary, rising on the boundary itself; returns the number of edges checked
    variable chop_periods
    variable time_tolerance
    if {$periods eq ""} { set periods $chop_periods }
    if {![dict exists $ctl CHOP]} { error "frame_timing: controls: CHOP is missing" }
    set t_chip [expr {[dict get $fr T] / [dict get $fr n_chips]}]
    set half [expr {$t_chip / (2.0 * $periods)}]
    set t_lead [dict get $sched t_lead]
    set count 0
    foreach c [crossings [dict get $ctl CHOP]] {
        lassign $c t rising
        set k [expr {round(($t - $t_lead) / $half)}]
        if {abs($t - $t_lead - $k * $half) > $time_tolerance} {
            error [format "frame_timing: controls: CHOP edge at t = %.9g s is off the chip grid (%.3g ns from its nearest grid point)" \
                       $t [expr {($t - $t_lead - $k * $half) * 1e9}]]
        }
        if {($k % 2 == 0) != $rising} {
            error [format "frame_timing: controls: CHOP %s at t = %.9g s, where the chip grid has it %s" \
                       [expr {$rising ? "rises" : "falls"}] $t [expr {$rising ? "falling" : "rising"}]]
        }
        incr count
    }
    if {$count == 0} { error "frame_timing: controls: CHOP has no edges" }
    return $count
}

proc frame_timing::pwl_value {points t} {
    # linear interpolation of a PWL (held outside its points)
    set t_prev {}
    foreach {tp vp} $points {
        if {$t <= $tp} {
            if {$t_prev eq "" || $tp == $t_prev} {return $vp}
            return [expr {$v_prev + ($vp - $v_prev) * ($t - $t_prev) / ($tp - $t_prev)}]
        }
        set t_prev $tp
        set v_prev $vp
    }
    return $v_prev
}

proc frame_timing::crossings {points} {
    # {time direction} where the PWL crosses 1/2 (direction 1 rising, 0 falling)
    set out {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {($v0 - 0.5) * ($v1 - 0.5) < 0} {
            lappend out [list [expr {$t0 + (0.5 - $v0) * ($t1 - $t0) / ($v1 - $v0)}] [expr {$v1 > $v0}]]
        }
    }
    return $out
}

proc frame_timing::high_intervals {points} {
    # intervals where the PWL is above 1/2 (from 0 if it starts high)
    set out {}
    set start [expr {[lindex $points 1] > 0.5 ? 0.0 : ""}]
    foreach c [crossings $points] {
        lassign $c t rising
        if {$rising} {set start $t} else {lappend out [list $start $t]; set start ""}
    }
    if {$start ne ""} {lappend out [list $start Inf]}
    return $out
}

proc frame_timing::check_controls {fr sched ctl args} {
    # The plan's rules on the controls (design review O1, L1): INTx/INTx_B and
    # RSTx/RSTx_B complementary at every edge; integrate and dump never both
    # open; INT and RST never both closed; both integrators in reset at t = 0;
    # every integrate follows a whole reset with the dead time; the windows
    # are M, alternate A/B, last Tc, overlap by Tov; every sample is in hold.
    # Returns a dict of what it measured; errors name the first broken rule.
    variable time_tolerance
    variable control_pairs
    variable phase_inputs
    set opts [parse_options $args [dict filter $phase_inputs key reset_us dead_us]]
    set reset_min [expr {[dict get $opts reset_us] * 1e-6}]
    set dead_min [expr {[dict get $opts dead_us] * 1e-6}]
    set tol $time_tolerance
    foreach sig [concat $control_pairs PHI PHIB CHOP CHOPB] {
        if {![dict exists $ctl $sig]} {error "frame_timing: controls: $sig is missing"}
        set pts [dict get $ctl $sig]
        if {[llength $pts] < 4 || [llength $pts] % 2} {
            error "frame_timing: controls: $sig is not a list of time value pairs"
        }
        set t_prev -1
        foreach {t v} $pts {
            if {![string is double -strict $t] || ![string is double -strict $v]} {
                error "frame_timing: controls: $sig holds \"$t $v\", not numbers"
            }
            if {$t <= $t_prev} {error "frame_timing: controls: $sig times do not increase at $t s"}
            set t_prev $t
        }
    }
    # complementary at every breakpoint of either signal and between them
    set checked_points 0
    foreach {x xb} [concat $control_pairs PHI PHIB CHOP CHOPB] {
        set times {}
        foreach {t v} [dict get $ctl $x] {lappend times $t}
        foreach {t v} [dict get $ctl $xb] {lappend times $t}
        set times [lsort -real -unique $times]
        set probe {}
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
            lappend probe $t0 [expr {($t0 + $t1) / 2.0}]
        }
        lappend probe [lindex $times end]
        # integrate switch on INTx, dump switch on INTx_B: both open leaves
        # the Gm copy floating (review O1), both closed ties the virtual
        # ground to VCM; these are named before the general rule below
        if {[string match INT* $x]} {
            foreach t $probe {
                set v [pwl_value [dict get $ctl $x] $t]
                set vb [pwl_value [dict get $ctl $xb] $t]
                if {$v < 0.5 && $vb < 0.5} {
                    error [format "frame_timing: controls: %s and its dump %s both open at t = %.9g s" $x $xb $t]
                }
                if {$v > 0.5 && $vb > 0.5} {
                    error [format "frame_timing: controls: %s and its dump %s both closed at t = %.9g s" $x $xb $t]
                }
            }
        }
        foreach t $probe {
            set v [pwl_value [dict get $ctl $x] $t]
            set vb [pwl_value [dict get $ctl $xb] $t]
            if {abs($v + $vb - 1.0) > 1e-9} {
                error [format "frame_timing: controls: %s and %s are not complementary at t = %.9g s (%g + %g of VDD)" $x $xb $t $v $vb]
            }
            incr checked_points
        }
    }
    set result [dict create checked_points $checked_points chop_edges [check_chop_grid $fr $sched $ctl]]
    set windows {}
    foreach side {A B} {
        set int [dict get $ctl INT$side]
        set rst [dict get $ctl RST$side]
        # INT and RST never both closed
        set times {}
        foreach {t v} $int {lappend times $t}
        foreach {t v} $rst {lappend times $t}
        foreach t [lsort -real -unique $times] {
            if {[pwl_value $int $t] > 0.5 && [pwl_value $rst $t] > 0.5} {
                error [format "frame_timing: controls: INT%s and RST%s both closed at t = %.9g s" $side $side $t]
            }
        }
        if {[pwl_value $rst 0] < 0.5 || [pwl_value $int 0] > 0.5} {
            error "frame_timing: controls: integrator $side is not in reset at t = 0 (whole reset before window 0)"
        }
        set integrates [high_intervals $int]
        set resets [high_intervals $rst]
        set previous_end -Inf
        foreach iv $integrates {
            lassign $iv s e
            # the last reset that ends before this integrate starts
            set last {}
            foreach r $resets {
                if {[lindex $r 1] <= $s + $tol} {set last $r}
            }
            if {$last eq ""} {
                error [format "frame_timing: controls: integrate of %s at t = %.9g s follows no reset" $side $s]
            }
            lassign $last r0 r1
            if {$r0 < $previous_end - $tol} {
                error [format "frame_timing: controls: integrate of %s at t = %.9g s follows no reset after the previous window" $side $s]
            }
            if {$r1 - $r0 < $reset_min - $tol} {
                error [format "frame_timing: controls: integrate of %s at t = %.9g s follows a reset of %.6g us, not a whole reset (%.6g us)" \
                           $side $s [expr {($r1 - $r0) * 1e6}] [expr {$reset_min * 1e6}]]
            }
            if {$s - $r1 < $dead_min - $tol} {
                error [format "frame_timing: controls: integrate of %s at t = %.9g s starts %.6g us after its reset (dead time %.6g us)" \
                           $side $s [expr {($s - $r1) * 1e6}] [expr {$dead_min * 1e6}]]
            }
            set previous_end $e
            lappend windows [list $s $e $side]
        }
    }
    set windows [lsort -real -index 0 $windows]
    set M [dict get $fr M]
    if {[llength $windows] != $M} {
        error "frame_timing: controls: [llength $windows] integrate windows, not M = $M"
    }
    set Tc [dict get $fr Tc]
    set Tov [dict get $fr Tov]
    set overlaps {}
    set m 0
    foreach w $windows {
        lassign $w s e side
        set expected [expr {$m % 2 ? "B" : "A"}]
        if {$side ne $expected} {
            error "frame_timing: controls: window $m is integrated by $side, not $expected"
        }
        if {abs(($e - $s) - $Tc) > $tol} {
            error [format "frame_timing: controls: window %d lasts %.9g us, not Tc = %.9g us" $m [expr {($e - $s) * 1e6}] [expr {$Tc * 1e6}]]
        }
        if {$m > 0} {
            set overlap [expr {$previous_e - $s}]
            if {abs($overlap - $Tov) > $tol} {
                error [format "frame_timing: controls: windows %d and %d overlap by %.9g us, not Tov = %.9g us" \
                           [expr {$m - 1}] $m [expr {$overlap * 1e6}] [expr {$Tov * 1e6}]]
            }
            lappend overlaps $overlap
        }
        set previous_e $e
        incr m
    }
    # every sample instant lies in hold, after its window and before the next reset
    foreach w [dict get $sched windows] {
        set side [dict get $w integrator]
        set ts [dict get $w sample]
        set te [dict get $w end]
        if {$ts < $te} {error "frame_timing: controls: sample of window [dict get $w m] before its end"}
        foreach sig [list INT$side RST$side] {
            foreach c [crossings [dict get $ctl $sig]] {
                set t [lindex $c 0]
                if {$t > $te + $tol && $t <= $ts + $tol} {
                    error [format "frame_timing: controls: %s changes at t = %.9g s, between the end of window %d and its sample" $sig $t [dict get $w m]]
                }
            }
        }
    }
    dict set result windows [llength $windows]
    dict set result overlap_min [tcl::mathfunc::min {*}$overlaps]
    dict set result overlap_max [tcl::mathfunc::max {*}$overlaps]
    return $result
}

# ---------------------------------------------------------------------------
# the whole design: every figure

proc frame_timing::design {args} {
    # every figure at the given inputs (defaults: the documents' prototype)
    variable design_inputs
    variable phase_inputs
    variable path_seeds
    variable tone_sets_khz
    variable integ_tones_khz
    set frame_args {}
    set phase_args {}
    foreach {key value} $args {
        if {[dict exists $design_inputs [string range $key 1 end]]} {
            lappend frame_args $key $value
        } else {
            lappend phase_args $key $value
        }
    }
    set fr [frame {*}$frame_args]
    set sched [schedule $fr {*}$phase_args]
    set paths {}
    foreach seed $path_seeds {
        set chips [path_chips $seed [dict get $fr n_chips]]
        set ctl [controls $fr $sched $chips]
        set checked [check_controls $fr $sched $ctl \
            -reset_us [expr {[dict get $sched reset] * 1e6}] -dead_us [expr {[dict get $sched dead] * 1e6}]]
        lappend paths [dict create seed $seed chips $chips controls $ctl checked $checked]
    }
    set fs [full_scale_integral $fr $path_seeds $tone_sets_khz]
    set per_set {}
    foreach set_khz $tone_sets_khz {
        lappend per_set [list $set_khz [largest_per_set $fr $path_seeds $set_khz 1] \
            [largest_per_set $fr $path_seeds $set_khz 0]]
    }
    set pick [integ_pick $fr $path_seeds $integ_tones_khz [dict get $fs x]]
    set alias [dict create]
    foreach {f g} {61 139 121 79 61 63} {
        dict set alias $f/$g [alias_coherence $fr $path_seeds $f $g]
    }
    dict set alias 61/139@400k [alias_coherence $fr $path_seeds 61 139 [expr {2 * [dict get $fr f_chip]}]]
    return [dict create frame $fr schedule $sched paths $paths full_scale $fs \
        per_set $per_set pick $pick alias $alias]
}

proc frame_timing::num {value {digits 6}} {
    return [format %.${digits}g $value]
}

proc frame_timing::figures {d} {
    # {name value unit quantity formula documents} rows, in printing order
    variable full_scale_v
    variable integ_tones_khz
    set fr [dict get $d frame]
    set sc [dict get $d schedule]
    set rows {}
    set us 1e6
    set khz 1e-3
    foreach {name value unit quantity formula docs} [list \
        S [dict get $fr S] tones "tones (subcarriers)" "input" 100 \
        delta_f_khz [num [expr {[dict get $fr df] * $khz}]] kHz "subcarrier spacing" "input" "2 kHz" \
        M [dict get $fr M] windows "windows a frame, a path" "input" 16 \
        N [dict get $fr N] paths "parallel paths" "input" 4 \
        tc_us [num [expr {[dict get $fr Tc] * $us}]] us "integration time Tc" "input" "36.5 µs" \
        tov_us [num [expr {[dict get $fr Tov] * $us}]] us "overlap Tov" "input" "5.6 µs" \
        frame_us [num [expr {[dict get $fr T] * $us}]] us "frame T" "1/Δf" "500 µs" \
        band_khz [num [expr {[dict get $fr band] * $khz}]] kHz "band" "S·Δf" "200 kHz" \
        tone_low_khz [num [expr {[dict get $fr f_low] * $khz}]] kHz "lowest tone" "Δf/2" "-" \
        tone_high_khz [num [expr {[dict get $fr f_max] * $khz}]] kHz "highest tone f_max" "(S − 1/2)·Δf" "-" \
        f_chip_khz [num [expr {[dict get $fr f_chip] * $khz}]] kHz "chip rate f_chip" "S/T (f_CLK, \"Example of Spurious Frequency\")" "-" \
        chip_us [num [expr {[dict get $fr t_chip] * $us}]] us "chip" "T/S" "-" \
        chips_per_frame [dict get $fr n_chips] chips "chips a frame" "f_chip·T" "-" \
        ovr_pct [num [expr {100 * [dict get $fr OVR]}]] % "OVR" "Tov/Tc" "15.34 %" \
        tm_us [num [expr {[dict get $fr Tm] * $us}]] us "window spacing Tm" "Tc − Tov" "-" \
        frame_check_us [num [expr {[dict get $fr frame_check] * $us}]] us "frame check" "Tc·(M − (M−1)·OVR)" "= T" \
        frame_check_error_pct [num [expr {100 * [dict get $fr frame_check_error]}] 3] % "frame check against T" "limit ±0.1 %" "-" \
        dt_us [num [expr {[dict get $fr dt] * $us}]] us "Δt" "T/M" "31.25 µs" \
        fs_khz [num [expr {[dict get $fr fs] * $khz}]] kHz "f_s, a path (mean rate)" "M/T" "32 kHz" \
        samples_per_frame [dict get $fr samples] samples "samples a frame" "M·N" "-" \
        nsr [num [dict get $fr nsr]] ratio "samples against the S Nyquist samples" "M·N/S" "-" \
        spur_position [num [expr {[dict get $fr spur_position]}]] ratio "spur position (not an integer: no window null at f_chip)" "f_chip·Tc = f_chip/f0" "-" \
        real_band_nyquist_khz [num [expr {[dict get $fr nyquist_real] * $khz}]] kHz "real-band Nyquist rate" "2·f_max" "-" \
        chip_rate_over_nyquist [num [expr {[dict get $fr f_chip] / [dict get $fr nyquist_real]}] 4] ratio "chip rate against the real-band Nyquist rate" "f_chip/(2·f_max)" "-" \
        ] {
        lappend rows [list frame $name $value $unit $quantity $formula $docs]
    }
    foreach {name value unit quantity formula} [list \
        reset_us [num [expr {[dict get $sc reset] * $us}]] us "reset, per integrator" "plan" \
        dead_us [num [expr {[dict get $sc dead] * $us}]] us "dead time, reset to integrate" "plan" \
        sample_after_us [num [expr {[dict get $sc sample_after] * $us}]] us "hold to sample, after the window" "plan" \
        integrator_gap_us [num [expr {[dict get $fr gap] * $us}]] us "time between one integrator's windows" "2·Tm − Tc" \
        phases_need_us [num [expr {[dict get $sc need] * $us}]] us "reset + dead + hold to sample" "sum" \
        phases_slack_us [num [expr {[dict get $sc slack] * $us}]] us "slack, between sample and reset" "gap − need" \
        lead_us [num [expr {[dict get $sc t_lead] * $us}]] us "whole reset of both before window 0" "reset + dead" \
        record_stop_us [num [expr {[dict get $sc t_stop] * $us}]] us "record end (0.5 µs after the last sample)" "record time" \
        rise_ns [num [expr {[dict get $sc trise] * 1e9}]] ns "edge ramp of every control (centred)" "option" \
        chop_periods_per_chip $frame_timing::chop_periods periods "CHOP periods a chip (rising on every chip boundary)" "choice" \
        chop_khz [num [expr {[dict get $fr f_chip] * $frame_timing::chop_periods * $khz}]] kHz "CHOP, the transconductor's chopper clock" "f_chip·periods" \
        chop_half_us [num [expr {[dict get $fr t_chip] / (2.0 * $frame_timing::chop_periods) * $us}]] us "CHOP half period" "1/(2·f_CHOP)" \
        ] {
        lappend rows [list phases $name $value $unit $quantity $formula -]
    }
    set i 0
    foreach p [dict get $d paths] {
        set chips [dict get $p chips]
        set seed [dict get $p seed]
        lappend rows [list seeds seed_path$i $seed hex "path $i seed" "LFSR x^16+x^14+x^13+x^11+1" -]
        lappend rows [list seeds seed_path${i}_words [join [seed_words $seed] ,] hex "path $i register-file words [expr {2 * $i}],[expr {2 * $i + 1}]" "low byte, high byte" -]
        lappend rows [list seeds first16_run_path$i [max_run [lrange $chips 0 15]] chips "path $i longest run, first 16 chips" "limit 4" -]
        lappend rows [list seeds frame_run_path$i [max_run $chips] chips "path $i longest run, whole frame" "rule: ≤ 5" -]
        lappend rows [list seeds chip_sum_path$i [tcl::mathop::+ {*}$chips] chips "path $i sum of chips, whole frame" "rule: within ±2" -]
        lappend rows [list seeds control_points_checked_path$i [dict get $p checked checked_points] points "path $i control instants checked (complements, dump)" "check_controls" -]
        incr i
    }
    set fs [dict get $d full_scale]
    lappend rows [list scale full_scale_mv [num [expr {$full_scale_v * 1e3}]] mV "full scale, peak differential, sum over tones" "plan" -]
    lappend rows [list scale tone_amplitude_2_mv [num [expr {$full_scale_v / 2 * 1e3}] 4] mV "a tone of two" "full scale/2" -]
    lappend rows [list scale tone_amplitude_3_mv [num [expr {$full_scale_v / 3 * 1e3}] 4] mV "a tone of three" "full scale/3" -]
    foreach entry [dict get $d per_set] {
        lassign $entry set_khz over_phase at_zero
        set tag [string map {- m} [join $set_khz _]]
        lappend rows [list scale x_max_set_${tag}_uvs [num [expr {$over_phase * 1e6}] 4] uV*s "largest |x|, tones {$set_khz} kHz, four seeds, any phase" "max over m, seed, θ" -]
        lappend rows [list scale x_max_set_${tag}_phase0_uvs [num [expr {$at_zero * 1e6}] 4] uV*s "the same at tone phase 0" "max over m, seed" -]
    }
    lappend rows [list scale x_full_scale_uvs [num [expr {[dict get $fs x] * 1e6}] 4] uV*s "full-scale window integral (the Gm sizing reads it)" "max over sets, seeds, m, θ" -]
    lappend rows [list scale x_full_scale_set [join [dict get $fs set] ,] kHz "its tone set" - -]
    lappend rows [list scale x_full_scale_seed [dict get $fs seed] hex "its seed (path [dict get $fs path])" - -]
    lappend rows [list scale x_full_scale_window [dict get $fs window] window "its window" - -]
    set al [dict get $d alias]
    lappend rows [list alias alias_coherence_61_139 [num [dict get $al 61/139] 3] ratio "alias coherence 61/139 kHz" "|⟨x_f,x_g⟩|/(‖x_f‖‖x_g‖), 64 windows, phase 0" "plan: ≈ 0.91"]
    lappend rows [list alias alias_coherence_121_79 [num [dict get $al 121/79] 3] ratio "alias coherence 121/79 kHz" "the same" "plan: ≈ 0.93"]
    lappend rows [list alias neighbour_coherence_61_63 [num [dict get $al 61/63] 3] ratio "coherence of neighbours 61/63 kHz" "the same" -]
    lappend rows [list alias alias_coherence_61_139_chip400k [num [dict get $al 61/139@400k] 3] ratio "alias coherence 61/139 kHz at 400 kHz chips (comparison only)" "the same, 200 chips a frame" -]
    set pk [dict get $d pick]
    lappend rows [list integ integ_tones_khz [join $integ_tones_khz ,] kHz "integ bench tones, [num [expr {$full_scale_v / [llength $integ_tones_khz] * 1e3}] 4] mV each" plan -]
    lappend rows [list integ integ_path [dict get $pk path] path "picked path" "largest frame |x|" -]
    lappend rows [list integ integ_seed [dict get $pk seed] hex "its seed" - -]
    lappend rows [list integ integ_phase_deg [dict get $pk phase_deg] deg "picked common tone phase θ" "whole degrees" -]
    lappend rows [list integ integ_x_max_uvs [num [expr {abs([dict get $pk x]) * 1e6}] 4] uV*s "the record's largest |x|" "window [dict get $pk window]" -]
    lappend rows [list integ integ_x_max_pct_fs [num [expr {100 * [dict get $pk fraction]}] 5] % "against full scale" "limit ≥ 90 %" -]
    lappend rows [list integ integ_windows [llength [dict get $pk xs]] windows "windows in the record (8 a side)" "M" -]
    return $rows
}

proc frame_timing::print_figures {rows {channel stdout}} {
    foreach row $rows {
        lassign $row group name value unit
        if {$unit in {hex window path ratio}} {
            puts $channel "$name = $value"
        } else {
            puts $channel "$name = $value $unit"
        }
    }
}

proc frame_timing::markdown {rows command} {
    set unit_map {us µs uV*s µV·s}
    set out "Generated by `$command > doc/timing.md` (design/frame_timing.tcl at the documents' inputs); edit the script and regenerate, not this file.\n\n"
    set titles {
        frame {Frame timing of one path (Mixed-Signal Implementation of Analog Front-end and ADC for Compressive Sensing, part "Low-Frequency Prototype with off-the-Shelf Components"; f_chip = S/T as in part "Example of Spurious Frequency")}
        phases {Per-integrator phases (record time starts with a whole reset of both integrators)}
        seeds {Path seeds (Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1, clocked 16 times before chip 0)}
        scale {Full scale and the window integral (tones {61 121}, {41 −131}, {−51 63 111} kHz; 200 mV peak differential summed over tones)}
        alias {Alias coherence (four path seeds, 16 windows each, unit tones at phase 0)}
        integ {Integ bench record (tones 61 and 121 kHz over a whole frame)}
    }
    foreach {group title} $titles {
        append out "### $title\n\n"
        if {$group eq "frame"} {
            append out "| quantity | formula | value | unit | documents' table |\n|---|---|---:|---|---|\n"
        } else {
            append out "| quantity | formula | value | unit | printed as |\n|---|---|---:|---|---|\n"
        }
        foreach row $rows {
            lassign $row g name value unit quantity formula docs
            if {$g ne $group} continue
            set u [string map $unit_map $unit]
            if {$u in {hex window path ratio}} {set u –}
            # a bar inside a cell (|x|) would split the table
            set quantity [string map {| \\|} $quantity]
            set formula [string map {| \\|} $formula]
            if {$group eq "frame"} {
                append out "| $quantity | $formula | $value | $u | $docs |\n"
            } else {
                append out "| $quantity | $formula | $value | $u | `$name` |\n"
            }
        }
        append out "\n"
    }
    append out "Phases: window m runs m·Tm … m·Tm + Tc after the lead; A integrates even windows, B odd; INTx_B and RSTx_B are exact complements of INTx and RSTx (the dump switch, on INTx_B, conducts whenever the integrate switch does not).\n"
    return $out
}

# ---------------------------------------------------------------------------
# files

proc frame_timing::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    fconfigure $fh -translation lf -encoding utf-8
    puts -nonewline $fh $text
    close $fh
}

proc frame_timing::chips_text {seed chips command} {
    set text "# generated by `$command`: chips of seed $seed, LFSR x^16+x^14+x^13+x^11+1 (Fibonacci, stages 1..16, seed bit 0 = stage 16), clocked 16 times before chip 0; output 1 = chip +1\n"
    append text "# seed = $seed\n# register-file words (low, high) = [join [seed_words $seed] { }]\n# chip_index chip\n"
    set j 0
    foreach c $chips {
        append text [format "%d %+d\n" $j $c]
        incr j
    }
    return $text
}

proc frame_timing::write_fixtures {dir command} {
    variable path_seeds
    set fr [frame]
    set written {}
    foreach seed $path_seeds {
        set path [file join $dir lfsr_seed_[format %04X [seed_value $seed]].txt]
        write_file $path [chips_text $seed [path_chips $seed [dict get $fr n_chips]] $command]
        lappend written $path
    }
    return $written
}

proc frame_timing::pwl_text {points header} {
    set text "# $header\n# time_s level (0/1, scale by vdd)\n"
    foreach {t v} $points {append text [format "%.12g %g\n" $t $v]}
    return $text
}

proc frame_timing::spice_controls {ctl header} {
    # subcircuit of the path's controls: 0/1 PWL sources scaled by {vdd}
    variable control_pairs
    set ports [concat PHI PHIB CHOP CHOPB $control_pairs]
    set text "* $header\n* 0/1 PWL sources scaled by E sources of gain {vdd}; one file for every supply corner\n"
    append text ".subckt cspath_controls [join $ports { }] VSS vdd=1.8\n"
    foreach sig $ports {
        set node n_[string tolower $sig]
        append text "V_$sig $node VSS PWL(\n"
        foreach {t v} [dict get $ctl $sig] {append text [format "+ %.12g %g\n" $t $v]}
        append text "+ )\nE_$sig $sig VSS $node VSS {vdd}\n"
    }
    append text ".ends cspath_controls\n"
    return $text
}

proc frame_timing::write_outputs {d dir command} {
    # every file the benches read, under dir (build/timing)
    variable control_pairs
    variable integ_tones_khz
    variable full_scale_v
    set fr [dict get $d frame]
    set sc [dict get $d schedule]
    set rows [figures $d]
    file mkdir $dir
    set fh [open [file join $dir figures.txt] w]
    puts $fh "# generated by `$command`"
    print_figures $rows $fh
    close $fh
    # windows and hold-sample instants (record time)
    set text "# generated by `$command`: windows and hold-sample instants, record time (lead [num [expr {[dict get $sc t_lead] * 1e6}]] us of whole reset)\n# window integrator start_s end_s sample_s\n"
    foreach w [dict get $sc windows] {
        append text [format "%d %s %.12g %.12g %.12g\n" [dict get $w m] [dict get $w integrator] \
            [dict get $w start] [dict get $w end] [dict get $w sample]]
    }
    write_file [file join $dir windows.txt] $text
    # common controls and the chip clock from path 0's record (the same in every path)
    set ctl0 [dict get [lindex [dict get $d paths] 0] controls]
    foreach sig $control_pairs {
        write_file [file join $dir controls $sig.pwl] [pwl_text [dict get $ctl0 $sig] "generated by `$command`: $sig"]
    }
    write_file [file join $dir chip_clock.pwl] [pwl_text [dict get $ctl0 CLK] "generated by `$command`: chip clock, 200 kHz square, rising at every chip boundary"]
    set text "# generated by `$command`: chip clock edges (VDD/2 crossings), record time\n# period rise_s fall_s\n"
    set j 0
    foreach c [crossings [dict get $ctl0 CLK]] {
        lassign $c t rising
        if {$rising} {append text [format "%d %.12g" $j $t]} else {append text [format " %.12g\n" $t]; incr j}
    }
    write_file [file join $dir chip_clock_edges.txt] $text
    set i 0
    foreach p [dict get $d paths] {
        set pdir [file join $dir path$i]
        set seed [dict get $p seed]
        set ctl [dict get $p controls]
        write_file [file join $pdir chips.txt] [chips_text $seed [dict get $p chips] $command]
        foreach sig {PHI PHIB} {
            write_file [file join $pdir $sig.pwl] [pwl_text [dict get $ctl $sig] "generated by `$command`: $sig of path $i, seed $seed"]
        }
        foreach sig {CHOP CHOPB} {
            write_file [file join $pdir $sig.pwl] [pwl_text [dict get $ctl $sig] "generated by `$command`: $sig, [num $frame_timing::chop_periods] periods a chip, on the chip grid"]
        }
        set text "# generated by `$command`: PHI edges of path $i (seed $seed), VDD/2 crossings\n# time_s direction (1 rise, 0 fall)\n"
        foreach c [crossings [dict get $ctl PHI]] {append text [format "%.12g %d\n" {*}$c]}
        write_file [file join $pdir phi_edges.txt] $text
        write_file [file join $pdir cspath_controls.spice] \
            [spice_controls $ctl "generated by `$command`: controls of path $i, seed $seed, record [num [expr {[dict get $sc t_stop] * 1e6}]] us"]
        incr i
    }
    # the integ bench's record
    set pk [dict get $d pick]
    set ip [dict get $pk path]
    set idir [file join $dir integ]
    file mkdir $idir
    file copy -force [file join $dir path$ip cspath_controls.spice] [file join $idir cspath_controls.spice]
    set amplitude [expr {$full_scale_v / [llength $integ_tones_khz]}]
    set text "# generated by `$command`: integ record, tones [join $integ_tones_khz ,] kHz at [num [expr {$amplitude * 1e3}] 4] mV each, path $ip, seed [dict get $pk seed], phase [dict get $pk phase_deg] deg\n"
    append text "# largest |x| = [num [expr {abs([dict get $pk x]) * 1e6}] 6] uV*s in window [dict get $pk window], [num [expr {100 * [dict get $pk fraction]}] 5] % of full scale\n"
    append text "# window integrator sample_s x_vs (x = integral of r*Phi over the window; the bench multiplies by Gm/C)\n"
    foreach w [dict get $sc windows] x [dict get $pk xs] {
        append text [format "%d %s %.12g %.9e\n" [dict get $w m] [dict get $w integrator] [dict get $w sample] $x]
    }
    write_file [file join $idir record.txt] $text
    set phase [dict get $pk phase_deg]
    set t_lead [dict get $sc t_lead]
    set terms {}
    foreach tone [tone_set $integ_tones_khz] {
        lassign $tone f a s
        lappend terms [format "%.9g*cos(6.283185307179586*%.9g*(time-%.12g)+%.12g)" \
            [expr {$a * $s}] $f $t_lead [expr {$phase * acos(-1.0) / 180.0}]]
    }
    set r [join $terms " + "]
    set text "* generated by `$command`: integ input, r(tau) = sum a*s*cos(2 pi f tau + theta), tau = time - lead\n"
    append text ".subckt integ_input INP INN VSS vcm=0.9\n"
    append text "B_INP INP VSS V = {vcm} + 0.5*($r)\nB_INN INN VSS V = {vcm} - 0.5*($r)\n.ends integ_input\n"
    write_file [file join $idir input.spice] $text
    return $rows
}

# ---------------------------------------------------------------------------
# command line

proc frame_timing::main {argv} {
    set out ""
    set fixtures ""
    set mode print
    set pass {}
    set command [concat tclsh design/frame_timing.tcl $argv]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        switch -- $arg {
            -out {set out [lindex $argv [incr i]]; if {$out eq ""} {error "frame_timing: -out needs a folder"}}
            -fixtures {set fixtures [lindex $argv [incr i]]; if {$fixtures eq ""} {error "frame_timing: -fixtures needs a folder"}}
            -markdown {set mode markdown}
            default {
                if {$i + 1 >= [llength $argv]} {error "frame_timing: option \"$arg\" has no value"}
                lappend pass $arg [lindex $argv [incr i]]
            }
        }
    }
    if {$fixtures ne ""} {
        foreach path [write_fixtures $fixtures $command] {puts "wrote $path"}
        return
    }
    set d [design {*}$pass]
    if {$out ne ""} {
        set rows [write_outputs $d $out $command]
    } else {
        set rows [figures $d]
    }
    if {$mode eq "markdown"} {
        # the table holds µ and ·: UTF-8 whatever the locale
        fconfigure stdout -encoding utf-8
        puts -nonewline [markdown $rows $command]
    } else {
        print_figures $rows
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {frame_timing::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
