# The transconductor's benches on the schematic at three corners, the planted timing cases,
# and the hand analysis against them (ngspice, two runs at a time, one thread each)
package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root benches gm_bench.tcl]
source [file join $root benches gm_window.tcl]
source [file join $here faults gm_timing_plants.tcl]
set gmdir [file join $root build gm]
set timing [file join $root build timing]
set controls [file join $timing integ cspath_controls.spice]
set input [file join $timing integ input.spice]
set decks [dict create ac build/benches/tb_gm_ac.spice noise build/benches/tb_gm_noise.spice \
    window build/benches/tb_gm_window.spice]
file mkdir $gmdir

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# planted copies (tests/faults/gm_timing_plants.tcl)
set plants [file join $gmdir plants]
gm_plants::plant_shift $controls [file join $plants chop_off_grid.spice] {CHOP CHOPB} 0.25e-6
gm_plants::plant_shift $controls [file join $plants phi_late.spice] {PHI PHIB} 10e-9
gm_plants::plant_unchop_b_late [dict get $decks window] $controls [file join $plants unchop_b_late.spice] \
    [file join $plants unchop_b_late_clock.spice] 1e-9

# runs: name deck corner includes
set runs {}
foreach corner {tt ss ff} {
    lappend runs ac_$corner [dict get $decks ac] $corner {}
    lappend runs noise_$corner [dict get $decks noise] $corner {}
}
foreach corner {tt ss ff} {
    lappend runs window_$corner [dict get $decks window] $corner [list $controls $input]
}
lappend runs window_chop_off_grid [dict get $decks window] tt [list [file join $plants chop_off_grid.spice] $input]
lappend runs window_phi_late [dict get $decks window] tt [list [file join $plants phi_late.spice] $input]
lappend runs window_unchop_b_late [file join $plants unchop_b_late.spice] tt \
    [list $controls $input [file join $plants unchop_b_late_clock.spice]]

# A run whose deck and included files are unchanged keeps its figures; the others run, two
# at a time. The included controls are compared by content, because a new timing keeps their paths.
set pending {}
foreach {name deck corner includes} $runs {
    set dir [file join $gmdir $name]
    set figures [file join $gmdir $name.figures]
    set stamp [file join $gmdir $name.stamp]
    set text [gm_bench::deck_text $deck $corner $includes]
    append text {*}[lmap path $includes {slurp $path}]
    if {[file exists $figures] && [file exists $stamp] && [slurp $stamp] eq $text} continue
    file delete -force $figures
    file mkdir $gmdir
    set f [open $stamp w]
    puts -nonewline $f $text
    close $f
    lappend pending [list tclsh benches/gm_bench.tcl $deck $corner $dir {*}$includes > $figures.part && mv $figures.part $figures]
}
while {[llength $pending]} {
    set pair [lrange $pending 0 1]
    set pending [lrange $pending 2 end]
    set script [join [lmap job $pair {string cat "( " [join $job " "] " ) &"}] "\n"]
    catch {exec sh -c "$script\nwait"} msg
}

proc figures_of {name} {
    global gmdir
    set path [file join $gmdir $name.figures]
    if {![file exists $path]} { error "the $name run failed (see [file join $gmdir $name run.log])" }
    return [gm_bench::figures [slurp $path]]
}

proc window_figures {name corner} {
    global gmdir window_cache
    if {[info exists window_cache($name)]} { return $window_cache($name) }
    set ac [figures_of ac_$corner]
    set noise [noise_of $corner]
    set f [gm_window::main [list -wave [file join $gmdir $name gm_window.txt] -gm [expr {[dict get $ac gm_a_us] * 1e-6}] \
        -noise_v2 [dict get $noise noise_v2]]]
    # the transient alone
    dict set f transient_db [expr {-[dict get $f residual_db]}]
    set window_cache($name) $f
    return $f
}

proc noise_of {corner} {
    global gmdir root noise_cache
    if {[info exists noise_cache($corner)]} { return $noise_cache($corner) }
    set ac [figures_of ac_$corner]
    set text [exec tclsh [file join $root benches gm_noise.tcl] -raw [file join $gmdir noise_$corner gm_noise.raw] \
        -gm [expr {[dict get $ac gm_a_us] * 1e-6}]]
    set noise_cache($corner) [gm_bench::figures $text]
    return $noise_cache($corner)
}

# the figures of every run, for the design notes
set summary ""
foreach corner {tt ss ff} {
    set ac [figures_of ac_$corner]
    set noise [noise_of $corner]
    set w [window_figures window_$corner $corner]
    foreach {name value} [concat $ac [list noise_db [dict get $noise noise_db] noise_white_db [dict get $noise noise_white_db]] \
        [list transient_db [dict get $w transient_db] error_db [dict get $w error_db] error_gb_db [dict get $w error_gb_db] \
         error_gbt_db [dict get $w error_gbt_db] gain_ratio [dict get $w gain_ratio] cm_end_worst_mv [dict get $w cm_end_worst_mv] \
         window_current_ua [dict get [figures_of window_$corner] current_ua] frame_cpu_s [dict get [figures_of window_$corner] cpu_s]]] {
        append summary [format "%s %s %.4g\n" $corner $name $value]
    }
}
foreach name {chop_off_grid phi_late unchop_b_late} {
    set w [window_figures window_$name tt]
    append summary [format "tt %s_transient_db %.4g\ntt %s_error_db %.4g\n" $name [dict get $w transient_db] $name [dict get $w error_db]]
}
set f [open [file join $gmdir summary.txt] w]
puts -nonewline $f $summary
close $f

# ---------------------------------------------------------------------------
# 1. hand against simulation at tt (design/sizes/gm.tcl), a factor of 2 either way fails

set sizes_interp [interp create -safe]
$sizes_interp eval [slurp [file join $root design sizes gm.tcl]]
set sizes [$sizes_interp eval {set gm_sizes}]
# Gm and delay within 30 %, noise power within 1.5 dB: a factor of 2 is 100 % or 3 dB.
proc agrees {kind hand sim} {
    switch -- $kind {
        ratio { return [expr {$sim / $hand > 1 / 1.3 && $sim / $hand < 1.3}] }
        db { return [expr {abs($sim - $hand) < 1.5}] }
    }
    error "agrees: unknown kind $kind"
}
set ac_tt [figures_of ac_tt]
set noise_tt [noise_of tt]
set checks [list \
    gm ratio [dict get $sizes gm_us_tt] [dict get $ac_tt gm_a_us] \
    delay ratio [dict get $sizes delay_ns_tt] [dict get $ac_tt delay_ns] \
    noise db [dict get $sizes noise_db_tt] [dict get $noise_tt noise_db]]

test gm-hand-1.1 {Gm, delay and noise at tt agree with the hand analysis} -body {
    lmap {name kind hand sim} $checks { list $name [agrees $kind $hand $sim] }
} -result {{gm 1} {delay 1} {noise 1}}

test gm-hand-1.2 {a planted factor of 2 either way fails each comparison} -body {
    set out {}
    foreach {name kind hand sim} $checks {
        if {$kind eq "ratio"} {
            lappend out $name [agrees ratio $hand [expr {2 * $sim}]] [agrees ratio $hand [expr {$sim / 2}]]
        } else {
            lappend out $name [agrees db $hand [expr {$sim + 10 * log10(2)}]] [agrees db $hand [expr {$sim - 10 * log10(2)}]]
        }
    }
    set out
} -result {gm 0 0 delay 0 0 noise 0 0}

test gm-hand-1.3 {the sizes file's worst delay is the ss one the bench compares with} -body {
    list [dict get $sizes delay_corner] [agrees ratio [dict get $sizes delay_ns] [dict get [figures_of ac_ss] delay_ns]]
} -result {ss 1}

# ---------------------------------------------------------------------------
# 2. the benches' own figures

test gm-bench-2.1 {every corner's run printed its figures and its frame cost} -body {
    set missing {}
    foreach corner {tt ss ff} {
        foreach {run names} {ac {gm_a_us gm_b_us delay_ns delay_1k_ns delay_200k_ns ab_gain_pct current_ua cpu_s}
                             window {current_ua cpu_s}} {
            foreach name $names {
                if {![dict exists [figures_of ${run}_$corner] $name]} { lappend missing ${run}_$corner.$name }
            }
        }
    }
    set missing
} -result {}

test gm-bench-2.2 {the copies' Gm match and the delay is flat from 1 to 200 kHz} -body {
    lmap corner {tt ss ff} {
        set ac [figures_of ac_$corner]
        list [expr {abs([dict get $ac ab_gain_pct]) < 0.01}] \
             [expr {abs([dict get $ac delay_200k_ns] - [dict get $ac delay_1k_ns]) < 0.5}]
    }
} -result {{1 1} {1 1} {1 1}}

test gm-bench-2.3 {the copies' common mode is read at the end of all 16 windows at every corner} -body {
    lmap corner {tt ss ff} {
        set f [window_figures window_$corner $corner]
        llength [lsearch -all [dict keys $f] cm_end_mv_w*]
    }
} -result {16 16 16}

# ---------------------------------------------------------------------------
# 3. targets at every corner

test gm-target-3.1 {window error from the transient alone at least 53 dB} -body {
    lmap corner {tt ss ff} { expr {[dict get [window_figures window_$corner $corner] transient_db] >= 53} }
} -result {1 1 1}

test gm-target-3.2 {combined error (gain alone fitted, noise added) at least 48 dB} -body {
    lmap corner {tt ss ff} { expr {[dict get [window_figures window_$corner $corner] error_db] >= 48} }
} -result {1 1 1}

test gm-target-3.3 {noise at most -50 dB, chip-weighted within 1 dB of white only} -body {
    lmap corner {tt ss ff} {
        set n [noise_of $corner]
        list [expr {[dict get $n noise_db] <= -50}] [expr {abs([dict get $n noise_db] - [dict get $n noise_white_db]) <= 1}]
    }
} -result {{1 1} {1 1} {1 1}}

test gm-target-3.4 {supply current at most 25 uA} -body {
    lmap corner {tt ss ff} { expr {[dict get [figures_of ac_$corner] current_ua] <= 25} }
} -result {1 1 1}

# ---------------------------------------------------------------------------
# 4. planted timing cases (tests/faults/gm_timing_plants.tcl), at tt

set nominal [window_figures window_tt tt]

test gm-plant-4.1 {CHOP a quarter chip period off the chip grid reads worse} -body {
    expr {[dict get [window_figures window_chop_off_grid tt] transient_db] < [dict get $nominal transient_db] - 1}
} -result 1

test gm-plant-4.2 {PHI 10 ns behind CHOP fails 46 dB} -body {
    expr {[dict get [window_figures window_phi_late tt] error_db] < 46}
} -result 1

# U2's figure is the skew's own term on an otherwise ideal path, so the error power that the
# plant adds is compared with it.
test gm-plant-4.3 {copy B's un-chopper clock 1 ns late adds an error of about 54 dB} -body {
    set late [dict get [window_figures window_unchop_b_late tt] transient_db]
    set added [expr {-10 * log10(10 ** (-$late / 10) - 10 ** (-[dict get $nominal transient_db] / 10))}]
    list [expr {$late < [dict get $nominal transient_db]}] [expr {abs($added - 54) < 2}]
} -result {1 1}

cleanupTests
