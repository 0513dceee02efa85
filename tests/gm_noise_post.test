# Tests of the noise post script: the weighting of tabulated spectra, the device groups, and
# raw files that must fail
package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches gm_noise.tcl]
set workdir [file join $root build tests gm_noise_post]
file mkdir $workdir

proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

set rec [gm_sizing::record]
set fr [dict get $rec frame]
set chips [dict get $rec chips]
set tc [dict get $fr Tc]
set c 1e-12
set lags_held [gm_sizing::lag_weights $fr $chips held]
set lags_chips [gm_sizing::lag_weights $fr $chips chips]
set lags_chopped [gm_sizing::lag_weights $fr $chips chopped]

# a table from 10 Hz to 20 MHz, 20 points a decade
proc table {white flicker} {
    set out {}
    for {set k 0} {$k <= 126} {incr k} {
        set f [expr {10 * 10 ** ($k / 20.0)}]
        lappend out $f [expr {$white + $flicker / $f}]
    }
    return $out
}

# an ngspice ascii raw file of device densities (A/sqrt(Hz)) {name {values}}
proc raw_file {path frequencies devices} {
    set names [concat frequency [dict keys $devices]]
    set text "Title: test\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $frequencies]\nVariables:\n"
    set i 0
    foreach n $names { append text "\t$i\t$n\tvoltage-density\n"; incr i }
    append text "Values:\n"
    set p 0
    foreach f $frequencies {
        append text " $p\t$f\n"
        dict for {n values} $devices { append text "\t[lindex $values $p]\n" }
        incr p
    }
    spit $path $text
    return $path
}

test gm-noisepost-1.1 {white noise gives Tc Si/(2 C^2) with the chip weight and with the held weight} -body {
    set s 6e-26
    set expect [expr {$tc * $s / (2 * $c * $c)}]
    set flat [table $s 0]
    list [expr {abs([gm_noise::variance $lags_chips $flat $c] / $expect - 1) < 2e-3}] \
         [expr {abs([gm_noise::variance $lags_held $flat $c] / $expect - 1) < 2e-3}] \
         [expr {abs([gm_noise::variance $lags_chopped $flat $c] / $expect - 1) < 2e-3}]
} -result {1 1 1}

test gm-noisepost-1.2 {a 1/f spectrum reads lower with the chips than held, and lower again with CHOP} -body {
    set pink [table 1e-30 1e-21]
    set held [gm_noise::variance $lags_held $pink $c]
    set chip [gm_noise::variance $lags_chips $pink $c]
    set chop [gm_noise::variance $lags_chopped $pink $c]
    list [expr {$chip < 0.5 * $held}] [expr {$chop < 0.1 * $chip}]
} -result {1 1}

test gm-noisepost-2.1 {devices after the un-chopper are weighted by PHI alone, the rest by CHOP x PHI} -body {
    set freqs [lmap {f s} [table 1 0] {set f}]
    set d [dict create \
        onoise.m.xgm.xinput_p.xma.msky130_fd_pr__nfet_01v8 [lrepeat [llength $freqs] 2e-13] \
        onoise.m.xgm.xinput_p.xma.msky130_fd_pr__nfet_01v8.id [lrepeat [llength $freqs] 2e-13] \
        onoise.m.xgm.xunchop_a_0.xmn.msky130_fd_pr__nfet_01v8 [lrepeat [llength $freqs] 1e-14] \
        onoise.m.xcha.xstraight_p.xmn.msky130_fd_pr__nfet_01v8 [lrepeat [llength $freqs] 1e-14]]
    lassign [gm_noise::read_raw [raw_file [file join $workdir two.raw] $freqs $d]] f devices
    set groups [gm_noise::groups $f $devices]
    list [dict size $devices] [format %.3g [lindex [dict get $groups chopped] 1]] [format %.3g [lindex [dict get $groups chips] 1]]
} -result {3 4e-26 2e-28}

test gm-noisepost-2.2 {the whole script on a white raw file reads the closed form against the record} -body {
    set freqs [lmap {f s} [table 1 0] {set f}]
    set d [dict create onoise.m.xgm.xinput_p.xma.msky130_fd_pr__nfet_01v8 [lrepeat [llength $freqs] [expr {sqrt(6e-26)}]]]
    set out [gm_noise::main [list -raw [raw_file [file join $workdir white.raw] $freqs $d] -gm 0.312e-6]]
    set signal [expr {[gm_sizing::record_rms [dict get $rec xs] [expr {0.312e-6 / $c}]] ** 2}]
    set expect [expr {10 * log10($tc * 6e-26 / (2 * $c * $c) / $signal)}]
    list [expr {abs([dict get $out noise_db] - $expect) < 0.01}] [expr {abs([dict get $out noise_white_db] - $expect) < 0.01}]
} -result {1 1}

test gm-noisepost-3.1 {a missing raw file fails} -body {
    catch {gm_noise::main [list -raw [file join $workdir none.raw] -gm 0.3e-6]} msg
    string match "*is missing*" $msg
} -result 1

test gm-noisepost-3.2 {a garbled value fails} -body {
    set f [open [file join $workdir white.raw] r]; set text [read $f]; close $f
    spit [file join $workdir garbled.raw] [regsub {\t2\.449\S*} $text "\tnan?"]
    catch {gm_noise::main [list -raw [file join $workdir garbled.raw] -gm 0.3e-6]} msg
    string match "*garbled*" $msg
} -result 1

test gm-noisepost-3.3 {a raw file cut short fails} -body {
    set f [open [file join $workdir white.raw] r]; set text [read $f]; close $f
    spit [file join $workdir cut.raw] [string range $text 0 end-200]
    catch {gm_noise::main [list -raw [file join $workdir cut.raw] -gm 0.3e-6]} msg
    string match "*values for*" $msg
} -result 1

test gm-noisepost-3.4 {a raw file with no device and a missing Gm fail} -body {
    set freqs [lmap {f s} [table 1 0] {set f}]
    raw_file [file join $workdir nodev.raw] $freqs [dict create onoise_spectrum [lrepeat [llength $freqs] 1e-13]]
    list [catch {gm_noise::main [list -raw [file join $workdir nodev.raw] -gm 0.3e-6]}] \
         [catch {gm_noise::main [list -raw [file join $workdir white.raw]]}]
} -result {1 1}

cleanupTests
