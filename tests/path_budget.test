# Tests of the path's budgets: the supply row and its parts, the error terms against the
# design reviews' figures, missing and garbled sizes files (tclsh).
package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design path_budget.tcl]
set workdir [file join $root build tests path_budget]
file mkdir $workdir
set fixture [file join $here cases ota_sizes_fixture.tcl]
set gm_file [file join $root design sizes gm.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# an OTA sizes file with its current (and any key) replaced
proc ota_with {name args} {
    set text [slurp $::fixture]
    foreach {key value} $args {
        if {![regsub -line "^(\\s*$key) \\S+$" $text "\\1 $value" text]} { append text "\nset ota_sizes \[dict replace \$ota_sizes $key $value\]\n" }
    }
    set path [file join $::workdir $name.tcl]
    spit $path $text
    return $path
}

proc gm_with {name args} {
    set sizes [path_budget::read_sizes $::gm_file gm_sizes]
    foreach {key value} $args { dict set sizes $key $value }
    set path [file join $::workdir $name.tcl]
    spit $path "# a changed copy for the tests\nset gm_sizes [list $sizes]\n"
    return $path
}

set gm_ua [dict get [path_budget::read_sizes $gm_file gm_sizes] current_ua]
set paths [list $fixture $gm_file]

# ---------------------------------------------------------------------------
# 1. supply current

test budget-current-1.1 {two OTAs and the transconductor add up; the row is read from the specification} -body {
    lassign [path_budget::current [path_budget::read_sizes $fixture ota_sizes] [path_budget::read_sizes $gm_file gm_sizes] $paths] rows total row
    list [near $total [expr {104 + $gm_ua}] 1e-9] $row
} -result {1 150}

test budget-current-1.2 {a total just past 150 uA is refused naming the part furthest over its share; just inside passes} -body {
    set ota_ua [expr {(150.01 - $gm_ua) / 2}]
    set over [ota_with over current_ua [format %.6f $ota_ua]]
    set under [ota_with under current_ua [format %.6f [expr {(149.99 - $gm_ua) / 2}]]]
    set r [catch {path_budget::current [path_budget::read_sizes $over ota_sizes] [path_budget::read_sizes $gm_file gm_sizes] [list $over $gm_file]} m]
    lassign [path_budget::current [path_budget::read_sizes $under ota_sizes] [path_budget::read_sizes $gm_file gm_sizes] [list $under $gm_file]] - total
    list $r [string match {*150.01 uA exceeds the 150 uA row; two OTAs*} $m] [expr {$total < 150}]
} -result {1 1 1}

test budget-current-1.3 {the part named is the one furthest over its share, in either order of excess} -body {
    # OTAs far over (2 x 70 against 110), then the transconductor far over (60 against 25)
    set big_ota [ota_with big_ota current_ua 70]
    set small_ota [ota_with small_ota current_ua 45.5]
    set big_gm [gm_with big_gm current_ua 60]
    set gm [path_budget::read_sizes $gm_file gm_sizes]
    catch {path_budget::current [path_budget::read_sizes $big_ota ota_sizes] $gm [list $big_ota $gm_file]} m1
    catch {path_budget::current [path_budget::read_sizes $small_ota ota_sizes] [path_budget::read_sizes $big_gm gm_sizes] [list $small_ota $big_gm]} m2
    list [string match {*; two OTAs*} $m1] [string match {*; transconductor*} $m2]
} -result {1 1}

test budget-current-1.4 {a missing OTA sizes file fails naming it (never a zero)} -body {
    set r [catch {exec tclsh [file join $root design path_budget.tcl] -ota [file join $workdir none.tcl] -gm $gm_file} m]
    list $r [string match "*none.tcl is missing*" $m]
} -result {1 1}

test budget-current-1.5 {a garbled current, a file that does not read and a file with no dict fail} -body {
    set garbled [ota_with garbled current_ua 52uA]
    spit [file join $workdir broken.tcl] "set ota_sizes \{\n"
    spit [file join $workdir other.tcl] "set something 1\n"
    set gm [path_budget::read_sizes $gm_file gm_sizes]
    list [catch {path_budget::current [path_budget::read_sizes $garbled ota_sizes] $gm [list $garbled $gm_file]} m1] \
        [string match {*current_ua "52uA" is not a number*} $m1] \
        [catch {path_budget::read_sizes [file join $workdir broken.tcl] ota_sizes}] \
        [catch {path_budget::read_sizes [file join $workdir other.tcl] ota_sizes} m3] [string match {*sets no ota_sizes*} $m3]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------------------
# 2. error terms against the design reviews' figures

test budget-terms-2.1 {a 0.5 % A/B gain difference reads 51.8 dB, 0.2 % about 60 dB} -body {
    list [format %.1f [path_budget::ab_gain_db 0.5]] [expr {[path_budget::ab_gain_db 0.2] < -59.5}]
} -result {-51.8 1}

test budget-terms-2.2 {0.3 mV of static offset on every window reads about -61 dB against 0.347 V} -body {
    near [path_budget::offset_db 0.3e-3 0.347] -61 1
} -result 1

test budget-terms-2.3 {the leak of 20 fF swapped at every 1 MHz CHOP edge at 55 dB of gain reads about 57.5 dB (U1)} -body {
    set saved $gm_sizing::chop_periods
    set gm_sizing::chop_periods 5
    set v [path_budget::leak_db [expr {10 ** (55 / 20.0)}] {unchop 20e-15 wire 0} 1e-12]
    set gm_sizing::chop_periods $saved
    near $v -57.5 1.0
} -result 1

test budget-terms-2.4 {the leak falls 20 dB for 20 dB more gain and doubles with twice the capacitance} -body {
    set a [path_budget::leak_db [expr {10 ** (55 / 20.0)}] {unchop 10e-15 wire 0} 1e-12]
    set b [path_budget::leak_db [expr {10 ** (75 / 20.0)}] {unchop 10e-15 wire 0} 1e-12]
    set c [path_budget::leak_db [expr {10 ** (55 / 20.0)}] {unchop 20e-15 wire 0} 1e-12]
    list [near [expr {$a - $b}] 20 0.1] [near [expr {$c - $a}] 6.02 0.1]
} -result {1 1}

test budget-terms-2.5 {the power sum of two equal terms is 3 dB above each} -body {
    format %.2f [path_budget::power_sum {-60 -60}]
} -result -56.99

test budget-terms-2.6 {the budget runs on the fixture: every term at three corners, the row's prediction printed} -body {
    set out [exec tclsh [file join $root design path_budget.tcl] -ota $fixture -gm $gm_file]
    list [regexp -all -line {^integ_error_db_(tt|ss|ff) = \S+ dB$} $out] [regexp -line {^supply_current_ua = \S+ uA$} $out] \
        [regexp -line {^  sum of the terms } $out]
} -result {3 1 1}

test budget-terms-2.7 {a figure missing from the Gm sizes file fails naming it} -body {
    set sizes [path_budget::read_sizes $gm_file gm_sizes]
    set path [file join $workdir gm_short.tcl]
    spit $path "set gm_sizes [list [dict remove $sizes noise_db_ss]]\n"
    path_budget::corner_terms [path_budget::read_sizes $fixture ota_sizes] [path_budget::read_sizes $path gm_sizes] ss [list $fixture $path]
} -returnCodes error -match glob -result {*gm_short.tcl holds no noise_db_ss*}

test budget-swing-2.8 {a Gm full scale just past the OTA's swing headroom is refused; just inside runs} -body {
    set wide [gm_with wide swing_diff_v 1.092]
    set fits [gm_with fits swing_diff_v 1.090]
    set r [catch {exec tclsh [file join $root design path_budget.tcl] -ota $fixture -gm $wide} m]
    list $r [string match {*full scale, 1.092 V, exceeds the OTA's swing headroom, 1.091 V*} $m] \
        [catch {exec tclsh [file join $root design path_budget.tcl] -ota $fixture -gm $fits}]
} -result {1 1 0}

cleanupTests
