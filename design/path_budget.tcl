# The path's current and error budgets from the sizes files (make sizing)
#
#   tclsh design/path_budget.tcl ?-ota design/sizes/ota.tcl? ?-gm design/sizes/gm.tcl?

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] gm_sizing.tcl]

namespace eval path_budget {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # each part's share of the supply row (uA)
    variable current_parts {ota 110 gm 25}
    # each error term's allowance (dB below the record's signal), the rows they serve
    variable terms {
        noise        -50   "noise (Gm chip-weighted, OTA held, reset kT/C)"
        distortion   -53   "Gm distortion"
        delay        -57   "delay left by CHOP (2 ns PHI skew, 0.25 ns copy mismatch)"
        ab_gain      -60   "A/B gain difference (MiM groups)"
        offset       -61   "static output offsets (0.3 mV allowed for the layout)"
        integrator   -57   "integrator: leak, settling, charge injection"
    }
    variable total_budget_db -46.8
    # figures from elsewhere in the project: the MiM array's extracted group ratio error
    # (cap_ratio_error, worst of 18 points) and the layout's allowance for static offsets
    variable cap_ratio_pct 0.104
    variable offset_allowance_v 0.3e-3
    # the Gm-to-chopper wire, swapped where PHI flips (the un-chopper's nodes, swapped at
    # every CHOP edge, come from the Gm sizes); charge injection left by a 5 % mismatch of
    # the integrate switches
    variable wire_f 20e-15
    variable vg_node_f 100e-15
    variable switch_charge_c 0.3e-15
    variable switch_mismatch 0.05
    variable k_boltzmann 1.380649e-23
}

proc path_budget::read_sizes {path var} {
    # the dict a generated sizes file sets, read in a safe interpreter
    if {![file exists $path]} { error "path_budget: $path is missing (make sizing writes it)" }
    set child [interp create -safe]
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "path_budget: $path does not read: $message"
    }
    if {![$child eval [list info exists $var]]} {
        interp delete $child
        error "path_budget: $path sets no $var"
    }
    set value [$child eval [list set $var]]
    interp delete $child
    if {[catch {dict size $value}]} { error "path_budget: $path: $var is not a dict" }
    return $value
}

proc path_budget::number {sizes key path} {
    if {![dict exists $sizes $key]} { error "path_budget: $path holds no $key" }
    set value [dict get $sizes $key]
    if {![string is double -strict $value]} { error "path_budget: $path: $key \"$value\" is not a number" }
    return $value
}

proc path_budget::number_at {sizes key corner path} {
    # a corner's figure, or the file's worst where it gives no corner
    if {[dict exists $sizes ${key}_$corner]} { return [number $sizes ${key}_$corner $path] }
    return [number $sizes $key $path]
}

proc path_budget::spec_limit {row key} {
    # a limit of the locked specification (signoff/cspath.limits.toml)
    variable root
    set path [file join $root signoff cspath.limits.toml]
    set text [gm_sizing::slurp $path]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$row\"" $block] && [regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
            return $value
        }
    }
    error "path_budget: $path has no $key for $row"
}

# ---------------------------------------------------------------------------
# current

proc path_budget::current {ota gm paths} {
    # {rows total}: each part against its share, the sum against the row; refuses a sizing
    # over the row, naming the part furthest over its share
    variable current_parts
    lassign $paths ota_path gm_path
    set row [spec_limit supply_current max]
    set ota_ua [number $ota current_ua $ota_path]
    set gm_ua [number $gm current_ua $gm_path]
    set rows [list [list "two OTAs (each with its 1 uA bias input)" [expr {2 * $ota_ua}] [dict get $current_parts ota] ota] \
                   [list "transconductor with CMFB, bias and the 1 uA IBIAS reference" $gm_ua [dict get $current_parts gm] gm]]
    set total [expr {2 * $ota_ua + $gm_ua}]
    if {$total > $row} {
        set over {}
        foreach r $rows {
            lassign $r label value share part
            set excess [expr {$value - $share}]
            if {$over eq "" || $excess > [lindex $over 1]} { set over [list $label $excess $value $share] }
        }
        lassign $over label excess value share
        error [format "path_budget: supply current %.2f uA exceeds the %g uA row; %s draws %.2f uA against its %g uA" \
                   $total $row $label $value $share]
    }
    return [list $rows $total $row]
}

# ---------------------------------------------------------------------------
# error terms on the integ record

proc path_budget::ab_gain_db {pct} {
    # a gain difference between the integrators, split evenly, on the record
    set rec [gm_sizing::record]
    set ys {}
    set m 0
    foreach x [dict get $rec xs] {
        set g [expr {$m % 2 ? 1 - $pct / 200.0 : 1 + $pct / 200.0}]
        lappend ys [expr {$g * $x}]
        incr m
    }
    return [expr {-[gm_sizing::error_db [dict get $rec xs] $ys]}]
}

proc path_budget::offset_db {volts signal_rms} {
    # the same static output offset on every window, against the record's signal
    set rec [gm_sizing::record]
    set xs [dict get $rec xs]
    set scale [expr {$signal_rms / [gm_sizing::record_rms $xs 1.0]}]
    set ys [lmap x $xs {expr {$x * $scale + $volts}}]
    return [expr {-[gm_sizing::error_db [lmap x $xs {expr {$x * $scale}}] $ys]}]
}

proc path_budget::running_integral {window} {
    # x(t) of one window as a function of time: {t x ...} at its chip edges and every
    # CHOP and PHI edge (the swap instants), frame time
    set rec [gm_sizing::record]
    set fr [dict get $rec frame]
    set chips [dict get $rec chips]
    set n [llength $chips]
    set t_chip [expr {[dict get $fr T] / $n}]
    set half [expr {$t_chip / (2.0 * $gm_sizing::chop_periods)}]
    set tf [gm_sizing::tone_filtered [dict get $rec tones] 0 [dict get $rec phase]]
    set a [expr {$window * [dict get $fr Tm]}]
    set b [expr {$a + [dict get $fr Tc]}]
    set times [list $a $b]
    for {set k [expr {int(ceil($a / $half))}]} {$k * $half < $b} {incr k} { lappend times [expr {$k * $half}] }
    set times [lsort -real -unique $times]
    set out [list $a 0.0]
    set x 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        set phi [lindex $chips [expr {max(0, min($n - 1, int(floor(($t0 + $t1) / 2.0 / $t_chip))))}]]
        set x [expr {$x + $phi * [gm_sizing::tone_integral $tf $t0 $t1]}]
        lappend out $t1 $x
    }
    return $out
}

proc path_budget::leak_db {gain c_nodes c} {
    # the choppers' swapped nodes as a conductance f_swap C_p across the virtual grounds,
    # which hold v_out/A: each swap takes C_p v_out/A off one integrating cap and puts it
    # on the other, 2 C_p v_out/A of differential charge
    set rec [gm_sizing::record]
    set fr [dict get $rec frame]
    set chips [dict get $rec chips]
    set t_chip [expr {[dict get $fr T] / [llength $chips]}]
    set half [expr {$t_chip / (2.0 * $gm_sizing::chop_periods)}]
    set xs [dict get $rec xs]
    set ys {}
    set m 0
    foreach x $xs {
        set run [running_integral $m]
        set lost 0.0
        foreach {t v} [lrange $run 2 end-2] {
            # un-chopper nodes swap at every CHOP edge, the wire only where PHI flips
            set lost [expr {$lost + [dict get $c_nodes unchop] * $v}]
            set k [expr {round($t / $t_chip)}]
            if {abs($t - $k * $t_chip) < 1e-12 && $k > 0 && $k < [llength $chips] &&
                [lindex $chips $k] != [lindex $chips [expr {$k - 1}]]} {
                set lost [expr {$lost + [dict get $c_nodes wire] * $v}]
            }
        }
        lappend ys [expr {$x - 2 * $lost / ($gain * $c)}]
        incr m
    }
    return [expr {-[gm_sizing::error_db $xs $ys]}]
}

proc path_budget::power_sum {dbs} {
    set sum 0.0
    foreach v $dbs { set sum [expr {$sum + 10 ** ($v / 10.0)}] }
    return [expr {10 * log10($sum)}]
}

proc path_budget::corner_terms {ota gm corner paths} {
    variable cap_ratio_pct
    variable offset_allowance_v
    variable wire_f
    variable vg_node_f
    variable switch_charge_c
    variable switch_mismatch
    variable k_boltzmann
    lassign $paths ota_path gm_path
    set c [gm_sizing::cap_at $corner]
    set gm_s [expr {[number $gm gm_us_$corner $gm_path] * 1e-6}]
    set rec [gm_sizing::record]
    set signal [gm_sizing::record_rms [dict get $rec xs] [expr {$gm_s / $c}]]
    set gain [expr {10 ** ([number $ota gain_db_$corner $ota_path] / 20.0)}]
    set temp [dict get $gm_sizing::corners $corner temp]
    # noise: the Gm's chip-weighted figure, the OTA's held noise and the reset's 2kT/C
    set held [expr {[number_at $ota noise_held_uv_rms $corner $ota_path] * 1e-6}]
    set ktc [expr {2 * $k_boltzmann * ($temp + 273.15) / $c}]
    set gm_noise [number $gm noise_db_$corner $gm_path]
    set ota_noise [expr {10 * log10(($held ** 2 + $ktc) / $signal ** 2)}]
    set t [dict create]
    dict set t noise [power_sum [list $gm_noise $ota_noise]]
    dict set t noise_gm $gm_noise
    dict set t noise_ota $ota_noise
    dict set t distortion [number $gm distortion_db_$corner $gm_path]
    dict set t delay [number $gm delay_budget_db_$corner $gm_path]
    dict set t ab_gain [ab_gain_db $cap_ratio_pct]
    dict set t offset [offset_db $offset_allowance_v $signal]
    # integrator: the leak of the swapped nodes, what stays on the virtual-ground node at
    # the sample, charge injection left by switch mismatch
    set nodes [dict create unchop [expr {[number $gm unchop_node_ff $gm_path] * 1e-15}] wire $wire_f]
    set leak [leak_db $gain $nodes $c]
    set gbw [expr {[number $ota gbw_mhz_$corner $ota_path] * 1e6}]
    set beta [expr {$c / ($c + $vg_node_f)}]
    set hold [expr {[dict get $frame_timing::phase_inputs sample_after_us] * 1e-6}]
    set settle_v [expr {[dict get $rec x_full_scale] * $gm_s / $c * exp(-2 * acos(-1.0) * $gbw * $beta * $hold)}]
    set settling [expr {$settle_v > 0 ? max(-200.0, 20 * log10($settle_v / $signal)) : -200.0}]
    set injection [expr {20 * log10($switch_charge_c * $switch_mismatch / $c / $signal)}]
    dict set t leak $leak
    dict set t settling $settling
    dict set t injection $injection
    dict set t integrator [power_sum [list $leak $settling $injection]]
    dict set t sum [power_sum [lmap k {noise distortion delay ab_gain offset integrator} {dict get $t $k}]]
    dict set t signal $signal
    return $t
}

proc path_budget::main {argv} {
    variable root
    variable terms
    variable total_budget_db
    set ota_path [file join $root design sizes ota.tcl]
    set gm_path [file join $root design sizes gm.tcl]
    foreach {key value} $argv {
        switch -- $key {
            -ota { set ota_path $value }
            -gm { set gm_path $value }
            default { error "path_budget: unknown option \"$key\"" }
        }
    }
    set ota [read_sizes $ota_path ota_sizes]
    set gm [read_sizes $gm_path gm_sizes]
    set paths [list $ota_path $gm_path]

    lassign [current $ota $gm $paths] rows total row
    puts "Supply current (uA)"
    foreach r $rows {
        lassign $r label value share
        puts [format "  %-62s %7.2f  (share %g)" $label $value $share]
    }
    puts [format "  %-62s %7.2f  (row %g)" total $total $row]
    puts [format "supply_current_ua = %.2f uA" $total]
    puts ""

    # the integrator's swing against the transconductor's full-scale output
    set need [number $gm swing_diff_v $gm_path]
    set have [number $ota swing_diff_v $ota_path]
    puts [format "swing: the Gm needs %.3f V differential, the OTA has %.3f V of headroom (its least corner)" $need $have]
    if {$need > $have} { error [format "path_budget: the transconductor's full scale, %.3f V, exceeds the OTA's swing headroom, %.3f V" $need $have] }
    puts ""

    set row_db [spec_limit integ_error min]
    set results [dict create]
    foreach corner {tt ss ff} { dict set results $corner [corner_terms $ota $gm $corner $paths] }
    puts "Error budget (dB against the integ record's signal; only the gain is fitted)"
    puts [format "  %-56s %7s %8s %8s %8s" term budget tt ss ff]
    set unmet {}
    foreach {key limit label} [concat $terms [list sum $total_budget_db "sum of the terms"]] {
        set line [format "  %-56s %7.1f" $label $limit]
        foreach corner {tt ss ff} {
            set v [dict get $results $corner $key]
            append line [format " %8.2f" $v]
            # the offset's allowance is in volts, so its dB follows each corner's signal
            set here $limit
            if {$key eq "offset"} { set here [offset_db $::path_budget::offset_allowance_v [dict get $results $corner signal]] }
            if {$v > $here + 1e-9} { lappend unmet [list $key $corner $v $here] }
        }
        puts $line
    }
    foreach {key label} {noise_gm "  of which the Gm" noise_ota "  of which the OTA held and 2kT/C" leak "  of which the swapped nodes' leak" settling "  of which settling" injection "  of which charge injection"} {
        set line [format "  %-56s %7s" $label ""]
        foreach corner {tt ss ff} { append line [format " %8.2f" [dict get $results $corner $key]] }
        puts $line
    }
    set line [format "  %-56s %7.1f" "integ_error predicted (row)" $row_db]
    foreach corner {tt ss ff} { append line [format " %8.2f" [expr {-[dict get $results $corner sum]}]] }
    puts $line
    foreach u $unmet {
        lassign $u key corner v limit
        puts [format "unmet: %s at %s reads %.2f dB against %.1f dB" $key $corner $v $limit]
    }
    foreach corner {tt ss ff} {
        puts [format "integ_error_db_%s = %.2f dB" $corner [expr {-[dict get $results $corner sum]}]]
    }
    return [list $total $results $unmet]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {path_budget::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
