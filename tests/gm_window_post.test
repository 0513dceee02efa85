# Tests of the window-error post script on behavioural records of the integ frame
package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches gm_window.tcl]
set timing [file join $root build timing]
set workdir [file join $root build tests gm_window_post]
file mkdir $workdir
testConstraint numpy [expr {![catch {exec python3 -c "import numpy"}]}]

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f }

set windows [gm_window::windows $timing]
set tones [gm_window::tones $timing]
set phi [gm_window::phi_edges $timing]
set xs [lmap w $windows {lindex $w 5}]
set g0 [expr {0.312e-6 / 1e-12}]

# y of every window for an ideal Gm with the input delayed by tau and PHI edges moved
proc record_y {tau {rise_late 0} {fall_late 0}} {
    global windows tones phi g0
    lassign $phi level edges
    set moved {}
    set l $level
    foreach e $edges {
        set l [expr {-$l}]
        lappend moved [expr {$e + ($l > 0 ? $rise_late : $fall_late)}]
    }
    lmap w $windows { expr {$g0 * [gm_window::ideal_x $tones [list $level $moved] [lindex $w 2] [lindex $w 3] $tau]} }
}

# a wave file whose integrators read ys at their sample instants (9 columns, header line)
proc wave_file {path ys {cut 0}} {
    global windows
    set text "time v(oap) v(oan) v(obp) v(obn) v(iap) v(ian) v(ibp) v(ibn)\n"
    set a 0.0
    set b 0.0
    set rows [list [list 0.0 $a $b]]
    foreach w $windows y $ys {
        set t [lindex $w 4]
        lappend rows [list [expr {$t - 1e-9}] $a $b]
        if {[lindex $w 1] eq "A"} { set a $y } else { set b $y }
        lappend rows [list $t $a $b]
    }
    lappend rows [list 530e-6 $a $b]
    if {$cut} { set rows [lrange $rows 0 end-$cut] }
    foreach r $rows {
        lassign $r t a b
        append text [format "%.12e %.9e %.9e %.9e %.9e 0.9 0.9 0.9 0.9\n" $t [expr {0.9 + $a / 2}] [expr {0.9 - $a / 2}] [expr {0.9 + $b / 2}] [expr {0.9 - $b / 2}]]
    }
    spit $path $text
    return $path
}

# ---------------------------------------------------------------------------
# 1. the measure

test gm-post-1.1 {an ideal record reads far above any limit, a planted gain error reads no error} -body {
    set ideal [gm_window::figures $xs [lmap x $xs {expr {$g0 * $x}}]]
    set low [gm_window::figures $xs [lmap x $xs {expr {0.8 * $g0 * $x}}]]
    list [expr {[dict get $ideal error_db] > 200}] [expr {[dict get $low error_db] > 200}] \
         [format %.3f [expr {[dict get $low gain] / $g0}]]
} -result {1 1 0.800}

test gm-post-1.2 {a swapped sense fails, and a swapped chip sign on one integrator reads far below 46 dB} -body {
    set swapped [catch {gm_window::figures $xs [lmap x $xs {expr {-$g0 * $x}}]} msg]
    set ys [lmap w $windows x $xs { expr {([lindex $w 1] eq "B" ? -1 : 1) * $g0 * $x} }]
    list $swapped [string match "*not positive*" $msg] [expr {[dict get [gm_window::figures $xs $ys] error_db] < 10}]
} -result {1 1 1}

test gm-post-1.3 {T1: a 60 ns input delay fails 46 dB (gain alone), though a time shift would forgive it} -body {
    set ys [record_y 60e-9]
    set shifted {}
    for {set i -100} {$i <= 100} {incr i 5} {
        set tau [expr {$i * 1e-9}]
        lappend shifted $tau [lmap w $windows { gm_window::ideal_x $tones $phi [lindex $w 2] [lindex $w 3] $tau }]
    }
    set f [gm_window::figures $xs $ys 0 $shifted]
    list [expr {[dict get $f error_db] < 46}] [format %.0f [dict get $f delay_ns]] [expr {[dict get $f error_gbt_db] > 100}]
} -result {1 60 1}

test gm-post-1.4 {T2: PHI 40 ns late fails 46 dB, and so do falling edges only 30 ns late} -body {
    list [expr {[dict get [gm_window::figures $xs [record_y 0 40e-9 40e-9]] error_db] < 46}] \
         [expr {[dict get [gm_window::figures $xs [record_y 0 0 30e-9]] error_db] < 46}]
} -result {1 1}

test gm-post-1.5 {T4: an uncorrelated error planted at 45.5 dB reads below 46 dB on average over 200 seeds} -body {
    set power 0.0
    foreach x $xs { set power [expr {$power + ($g0 * $x) ** 2 / [llength $xs]}] }
    set sigma [expr {sqrt($power / 10 ** 4.55)}]
    set sum 0.0
    for {set seed 1} {$seed <= 200} {incr seed} {
        expr {srand($seed)}
        set ys [lmap x $xs {
            set u1 [expr {1.0 - rand()}]
            set u2 [expr {rand()}]
            expr {$g0 * $x + $sigma * sqrt(-2 * log($u1)) * cos(2 * acos(-1) * $u2)}
        }]
        set sum [expr {$sum + [dict get [gm_window::figures $xs $ys] error_db]}]
    }
    set mean [expr {$sum / 200}]
    list [expr {$mean < 46}] [expr {abs($mean - 45.5) < 0.5}]
} -result {1 1}

test gm-post-1.6 {noise added as N times the window variance, and the gain fit against a brute-force scan} -body {
    set ys [record_y 3e-9]
    set f [gm_window::figures $xs $ys]
    # scan g finely around the closed form; the least residual must sit at it
    set best {}
    set g [dict get $f gain]
    for {set k -200} {$k <= 200} {incr k} {
        set trial [expr {$g * (1 + $k * 1e-5)}]
        set ss 0.0
        foreach x $xs y $ys { set ss [expr {$ss + ($y - $trial * $x) ** 2}] }
        if {$best eq "" || $ss < [lindex $best 1]} { set best [list $k $ss] }
    }
    set signal 0.0
    foreach x $xs { set signal [expr {$signal + ($g * $x) ** 2}] }
    set v2 [expr {$signal / [llength $xs] / 1e5}]
    set noisy [gm_window::figures $xs $ys $v2]
    set expect [expr {10 * log10($signal / ([lindex $best 1] * 16 / 15.0 + 16 * $v2))}]
    list [lindex $best 0] [format %.6f [expr {[dict get $noisy error_db] - $expect}]] [format %.2f [dict get $noisy noise_added_db]]
} -result {0 0.000000 -50.00}

test gm-post-1.7 {the window integrals from the input and PHI agree with numpy's at one window} -constraints numpy -body {
    set w [lindex $windows 7]
    set x [gm_window::ideal_x $tones $phi [lindex $w 2] [lindex $w 3] 0.0]
    set script {
import numpy as np, sys
a0, b0 = float(sys.argv[1]), float(sys.argv[2])
tones = [tuple(map(float, t.split(','))) for t in sys.argv[3].split(';')]
level = float(sys.argv[4]); edges = np.array([float(e) for e in sys.argv[5].split(',')])
t = np.linspace(a0, b0, 2**21 + 1); t = (t[1:] + t[:-1]) / 2
r = sum(a * np.cos(w * (t - lead) + p) for a, w, p, lead in tones)
phi = level * (-1.0) ** np.searchsorted(edges, t)
print(np.sum(r * phi) * (b0 - a0) / len(t))
}
    spit [file join $workdir integral.py] $script
    set tone_arg [join [lmap tn $tones {join $tn ,}] ";"]
    set numpy [exec python3 [file join $workdir integral.py] [lindex $w 2] [lindex $w 3] $tone_arg [lindex $phi 0] [join [lindex $phi 1] ,]]
    expr {abs($numpy - $x) < 1e-4 * abs($x)}
} -result 1

# ---------------------------------------------------------------------------
# 2. inputs that must fail

test gm-post-2.1 {a behavioural wave file runs through the whole script and reads its planted gain} -body {
    set ys [lmap x $xs {expr {0.9 * $g0 * $x}}]
    set f [gm_window::main [list -wave [wave_file [file join $workdir ideal.txt] $ys] -timing $timing -gm 0.312e-6]]
    list [expr {[dict get $f error_db] > 80}] [format %.3f [dict get $f gain_ratio]] [format %.1f [dict get $f cm_end_worst_mv]]
} -result {1 0.900 0.0}

test gm-post-2.2 {a record shorter than 16 windows fails} -body {
    set short [file join $workdir short_timing]
    file delete -force $short
    file mkdir $short
    file copy [file join $timing integ] [file join $short integ]
    set lines [split [string trim [slurp [file join $timing windows.txt]]] \n]
    spit [file join $short windows.txt] [join [lrange $lines 0 end-1] \n]\n
    catch {gm_window::main [list -wave [file join $workdir ideal.txt] -timing $short]} msg
    string match "*15 windows*16 needed*" $msg
} -result 1

test gm-post-2.3 {a wave that ends before the last sample fails} -body {
    set ys [lmap x $xs {expr {$g0 * $x}}]
    catch {gm_window::main [list -wave [wave_file [file join $workdir cut.txt] $ys 3] -timing $timing]} msg
    string match "*wave ends*" $msg
} -result 1

test gm-post-2.4 {a missing wave file fails} -body {
    catch {gm_window::main [list -wave [file join $workdir no_such_wave.txt] -timing $timing]} msg
    string match "*is missing*" $msg
} -result 1

test gm-post-2.5 {a garbled line in the wave fails} -body {
    set text [slurp [file join $workdir ideal.txt]]
    set lines [split $text \n]
    lset lines 5 [string map {e- x-} [lindex $lines 5]]
    spit [file join $workdir garbled.txt] [join $lines \n]
    catch {gm_window::main [list -wave [file join $workdir garbled.txt] -timing $timing]} msg
    string match "*garbled*" $msg
} -result 1

test gm-post-2.6 {a short line in the wave fails} -body {
    set lines [split [slurp [file join $workdir ideal.txt]] \n]
    lset lines 5 [lrange [lindex $lines 5] 0 4]
    spit [file join $workdir short_line.txt] [join $lines \n]
    catch {gm_window::main [list -wave [file join $workdir short_line.txt] -timing $timing]} msg
    string match "*short line*" $msg
} -result 1

test gm-post-2.7 {a garbled record line fails} -body {
    set bad [file join $workdir bad_record]
    file delete -force $bad
    file mkdir $bad
    file copy [file join $timing integ] [file join $bad integ]
    file copy [file join $timing windows.txt] [file join $bad windows.txt]
    set text [slurp [file join $bad integ record.txt]]
    spit [file join $bad integ record.txt] [regsub -line {^3 B (\S+) \S+$} $text {3 B \1 -1.0z-06}]
    catch {gm_window::main [list -wave [file join $workdir ideal.txt] -timing $bad]} msg
    string match "*garbled*" $msg
} -result 1

test gm-post-2.8 {an unknown option and a non-numeric noise variance fail} -body {
    list [catch {gm_window::main {-waves x}}] [catch {gm_window::main [list -wave [file join $workdir ideal.txt] -noise_v2 lots]}]
} -result {1 1}

cleanupTests
