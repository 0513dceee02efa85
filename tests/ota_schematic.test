# The OTA's schematic against its sizes file, its benches against the hand sizing (tclsh; runs ngspice)
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design ota_sizing.tcl]
source [file join $root design ota_compare.tcl]
set workdir [file join $root build tests ota_schematic]
file delete -force $workdir
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f text} { set h [open $f w]; puts -nonewline $h $text; close $h }
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

set sizes [ota_sizing::read_sizes [file join $root design sizes ota.tcl]]
set schematic [file join $root build schematic ota.spice]
set corner_of [dict create]
foreach c [gmid_tables::corners [file join $root signoff cspath.limits.toml]] { dict set corner_of [dict get $c name] $c }

# ---- the drawn cells

test ota-schematic-sizes {every instance of the schematic is a device of the sizes file, on the same nets} -body {
    ota_compare::against_sizes $sizes [ota_compare::schematic_devices $schematic]
} -result {}

test ota-schematic-cell-differs {a copy with another driver cell is refused, naming the role} -body {
    set copy [file join $workdir cell_differs.spice]
    set text [slurp $schematic]
    if {![regsub -line {^(xdriver .*) diffpair_cc_p_w1p0_l0p5_nf48$} $text {\1 diffpair_cc_p_w2p0_l1p0_nf16} text]} { error "no driver in the schematic" }
    append text "\n.subckt diffpair_cc_p_w2p0_l1p0_nf16 DA DB GA GB S B\n.ends\n"
    spit $copy $text
    set misses [ota_compare::against_sizes $sizes [ota_compare::schematic_devices $copy]]
    list [llength $misses] [string match "sizes driver: diffpair_cc_p_w1p0_l0p5_nf48*drawn 0 times*" [lindex $misses 0]]
} -result {2 1}

test ota-schematic-net-differs {a copy with the sinks' gate on VSS is refused} -body {
    set copy [file join $workdir net_differs.spice]
    set text [slurp $schematic]
    if {![regsub -line {^(xsink OUTP OUTN) IBIAS } $text {\1 VSS } text]} { error "no sink in the schematic" }
    spit $copy $text
    llength [ota_compare::against_sizes $sizes [ota_compare::schematic_devices $copy]]
} -result 2

test ota-schematic-missing {a missing netlist, or one without the OTA, fails} -body {
    set copy [file join $workdir no_ota.spice]
    spit $copy "* nothing\n.subckt other A B\n.ends\n"
    list [error_of {ota_compare::schematic_devices [file join $workdir absent.spice]}] [error_of {ota_compare::schematic_devices $copy}]
} -match glob -result {{ota_compare: no schematic netlist *} {ota_compare: * holds no subcircuit ota}}

# ---- benches at transistor level, run here on the kit's models

# The netlisted bench at a corner: the kit's models and parameters after its title line.
proc bench_deck {bench corner {edit {}}} {
    set c [dict get $::corner_of $corner]
    set f [file join $::root build benches tb_$bench.spice]
    if {![file exists $f]} { error "no netlisted bench $f (make benches)" }
    set lines [split [slurp $f] \n]
    set deck [join [list [lindex $lines 0] [gmid_tables::models $c] ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]" \
        {*}[lrange $lines 1 end]] \n]
    if {$edit ne ""} { set deck [apply [list deck $edit] $deck] }
    return $deck
}

proc run_deck {name deck} {
    set sp [file join $::workdir $name.sp]
    spit $sp $deck
    set here [pwd]
    cd $::workdir
    catch {exec ngspice -b $sp < /dev/null 2>@1} out
    cd $here
    spit [file join $::workdir $name.log] $out
    return $out
}

# deliberate test bug, applied to a copy of the deck only: the start-up copy's OTA becomes a
# copy of the subcircuit with 3 mV in series with the input pair's GA
set plant_3mv {
    if {![regexp -lineanchor -indices {^\.subckt ota .*?^\.ends} $deck span]} { error "no subcircuit ota in the deck" }
    set copy [string range $deck {*}$span]
    if {![regsub -line {^\.subckt ota } $copy {.subckt ota_planted } copy] ||
        ![regsub -line {^(xpair XP XN) INP (INN TAIL VSS \S+)$} $copy "\\1 INP_PLANT \\2\nVplant INP_PLANT INP 3m" copy]} {
        error "no input pair in the deck's OTA"
    }
    if {![regsub -line {^(xstart .*) ota$} $deck {\1 ota_planted} deck]} { error "no start-up copy in the deck" }
    regsub {\n\.end\s*$} $deck {} deck
    return "$deck\n$copy\n.end\n"
}

set ac_tt [run_deck ac_tt [bench_deck ota_ac tt]]

test ota-hand-vs-ac-tt {gain, unity-gain frequency, phase margin and current at tt against the sizing script} -body {
    set hand [dict create gain_db [dict get $sizes gain_db_tt] gbw_mhz [dict get $sizes gbw_mhz_tt] \
        pm_deg [dict get $sizes pm_deg_tt] current_ua [dict get $sizes current_ua_tt]]
    set sim [dict create]
    foreach {key name} {gain_db gain_db gbw_mhz gbw_mhz pm_deg pm_deg current_ua idd_ua} {
        dict set sim $key [ota_compare::printed $ac_tt $name]
    }
    puts [format "schematic tt: gain %.2f dB (hand %.2f), GBW %.3f MHz (%.3f), PM %.1f deg (%.1f), current %.2f uA (%.2f)" \
        [dict get $sim gain_db] [dict get $hand gain_db] [dict get $sim gbw_mhz] [dict get $hand gbw_mhz] \
        [dict get $sim pm_deg] [dict get $hand pm_deg] [dict get $sim current_ua] [dict get $hand current_ua]]
    ota_compare::hand_vs_sim $hand $sim
} -result {}

set hand0 {gain_db 77.0 gbw_mhz 10.0 pm_deg 66.0 current_ua 53.6}
foreach {name low high} {gain_db 71.0 83.0 gbw_mhz 5.0 20.0 pm_deg 33.0 132.0 current_ua 26.8 107.2} {
    foreach {label value} [list half $low double $high] {
        test ota-hand-planted-$name-$label "a $label $name in the simulation is caught" -body {
            llength [ota_compare::hand_vs_sim $hand0 [dict replace $hand0 $name $value]]
        } -result 1
    }
}

foreach {name inside past} {gain_db 2.99 3.01 pm_deg 9.99 10.01} {
    test ota-hand-limit-$name "$name: just inside its tolerance passes, just past fails, either way" -body {
        set h [dict get $hand0 $name]
        lmap off [list $inside -$inside $past -$past] {
            llength [ota_compare::hand_vs_sim $hand0 [dict replace $hand0 $name [expr {$h + $off}]]]
        }
    } -result {0 0 1 1}
}
foreach {name inside past} {gbw_mhz 0.299 0.301 current_ua 0.099 0.101} {
    test ota-hand-limit-$name "$name: just inside its tolerance passes, just past fails, either way" -body {
        set h [dict get $hand0 $name]
        lmap r [list $inside -$inside $past -$past] {
            llength [ota_compare::hand_vs_sim $hand0 [dict replace $hand0 $name [expr {$h * (1 + $r)}]]]
        }
    } -result {0 0 1 1}
}

test ota-hand-garbled {a missing or garbled figure fails} -body {
    list [error_of {ota_compare::hand_vs_sim $hand0 [dict remove $hand0 pm_deg]}] \
        [error_of {ota_compare::hand_vs_sim $hand0 [dict replace $hand0 gbw_mhz 1.2.3]}] \
        [error_of {ota_compare::printed "gain_db = nan\n" gain_db}] [error_of {ota_compare::printed "" gain_db}]
} -result {{ota_compare: no pm_deg from the simulation} {ota_compare: gbw_mhz from the simulation is "1.2.3", not a number} {ota_compare: gain_db = "nan" is not a number} {ota_compare: ngspice printed no gain_db}}

# ---- the step bench resolves the virtual-ground residual

test ota-step-resolves-tt {the step gain agrees with .ac within 0.05 dB, and a copy whose step estimate is a factor of 2 off reads 6 dB} -body {
    set clean [ota_compare::printed [run_deck step_tt [bench_deck ota_step tt]] gain_delta_db]
    # deliberate test bug, applied to a copy of the deck only: the virtual-ground step read double
    set out [run_deck step_doubled_tt [bench_deck ota_step tt {
        if {![regsub -line {^let step_vg_uv = (.*)$} $deck {let step_vg_uv = 2 * \1} deck]} { error "no step_vg_uv in the deck" }
        return $deck
    }]]
    set doubled [ota_compare::printed $out gain_delta_db]
    puts [format "schematic tt: gain_delta_db %.5f, with the step estimate doubled %.3f" $clean $doubled]
    list [expr {abs($clean) < 0.05}] [expr {abs($doubled - 6.02) < 0.05}] [expr {$doubled > 2}]
} -result {1 1 1}

# ---- start-up and reset with an offset planted (the start-up copy of ota_ac)

foreach corner {tt ss ff} {
    test ota-reset-plant-3mv-$corner "at $corner, with 3 mV planted at one input, the OTA starts and its reset output holds under 5 mV" -body {
        set out [run_deck plant_$corner [bench_deck ota_ac $corner $plant_3mv]]
        set cm [ota_compare::printed $out startup_cm_error_mv]
        set held [ota_compare::printed $out reset_out_mv]
        puts [format "schematic %s: 3 mV planted, start-up common mode %+.2f mV from VCM, reset output %+.3f mV" $corner $cm $held]
        list [expr {abs($cm) < 50}] [expr {abs($held) < 5}] [expr {abs($held) > 2}]
    } -result {1 1 1}
}

test ota-startup-gate {a start-up copy that lands off VCM leaves the rows without a gain} -body {
    # deliberate test bug, applied to a copy of the deck only: the start-up copy's VCM ends 0.2 V low
    set out [run_deck gate_tt [bench_deck ota_ac tt {
        if {![regsub -line {^(Vcms SVCM 0) pwl\(0 0 2u 0.9\)$} $deck {\1 pwl(0 0 2u 0.7)} deck]} { error "no start-up VCM in the deck" }
        return $deck
    }]]
    list [regexp -line {^no_figures: the start-up copy} $out] [error_of {ota_compare::printed $out gain_db}]
} -result {1 {ota_compare: ngspice printed no gain_db}}

# From the latched state of the design review's start-up case, on the schematic's netlist:
# supply up, every node at 0 V but the first-stage outputs at VDD, reset closed.
proc latched_run {name netlist} {
    set c [dict get $::corner_of tt]
    set vdd [dict get $c vdd]
    set deck [list "* schematic OTA from the latched state, tt" [gmid_tables::models $c] ".temp [dict get $c temp]" \
        $netlist "XO INP INN OUTP OUTN VCM NB VDD 0 VDD 0 ota" "VDD VDD 0 $vdd" "VCM VCM 0 0.9" "IB VDD NB 1u" \
        "CIP INP 0 100f" "CIN INN 0 100f" "CLP OUTP 0 1p" "CLN OUTN 0 1p" \
        ".ic v(OUTP)=0 v(OUTN)=0 v(INP)=0 v(INN)=0 v(xo.xp)=$vdd v(xo.xn)=$vdd v(xo.su)=0 v(xo.cmo)=$vdd v(xo.cmv)=$vdd v(xo.tail)=0" \
        .control "set num_threads=1" "tran 10n 20u uic" "meas tran out_cm find v(OUTP) at=20u" .endc .end]
    return [ota_compare::printed [run_deck $name [join $deck \n]\n] out_cm]
}

test ota-startup-latched-tt {from the latched state the schematic's OTA reaches VCM, and a copy without its start-up device stays latched} -body {
    set netlist [slurp $schematic]
    set started [latched_run latched_tt $netlist]
    # deliberate test bug, applied to a copy of the netlist only: the start-up gates tied to VSS
    if {![regsub -line {^(xstartup XP XN) SU } $netlist {\1 VSS } broken]} { error "no start-up device in the schematic" }
    set stuck [latched_run latched_removed_tt $broken]
    puts [format "schematic tt: from the latched state %.4f V after 20 us, without the start-up device %.4f V" $started $stuck]
    list [expr {abs($started - 0.9) < 0.01}] [expr {$stuck < 0.1}]
} -result {1 1}

cleanupTests
