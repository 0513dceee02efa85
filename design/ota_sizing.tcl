# Hand sizing of the integrator's two-stage OTA from the gm/Id tables (make sizing)

source [file join [file dirname [file normalize [info script]]] gmid.tcl]
source [file join [file dirname [file normalize [info script]]] gmid_tables.tcl]

namespace eval ota_sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "tclsh design/ota_sizing.tcl (make sizing)"
    # the path's corners, as signoff runs them
    variable corners {}
    variable cap_corner {}
    variable temp_c {}
    variable vdd_v {}
    foreach c [gmid_tables::corners [file join $root signoff cspath.limits.toml]] {
        set name [dict get $c name]
        lappend corners $name
        dict set cap_corner $name [expr {[dict exists $c cap] ? [dict get $c cap] : "nom"}]
        dict set temp_c $name [dict get $c temp]
        dict set vdd_v $name [dict get $c vdd]
    }
    unset c name

    variable defaults {
        vcm_v 0.9
        vdd_min_v 1.62
        cl_pf 1.0
        ibias_ua 1.0
        i_tail_ua 4.0
        i2_ua 22.0
        i_cmfb_ua 1.0
        pair_l 1.0
        pair_nf 8
        driver_l 0.5
        driver_nf 48
        nmos_l 1.0
        load_l 2.0
        cmfb_l 1.0
        cmfb_nf 8
        startup_l 0.5
        startup_ratio {5 3}
        cc_pf 0
        margin_v 0.05
        gain_min_db 55
        gain_design_db 60
        pm_min_deg 60
        pm_design_deg 65
        gbw_stretch_mhz 10
        current_max_ua 55
        swing_diff_v {}
        swing_default_v 0.92
        gm_sizes design/sizes/gm.tcl
    }

    # parasitics at the OTA's nodes (F): wiring, and junction plus overlap capacitance at a
    # drain strip, about 1 fF for each um of finger width in this kit
    variable drain_f_per_um 1.0e-15
    variable wiring_out_f 20e-15
    variable wiring_x_f 5e-15
    variable wiring_vg_f 20e-15
    # switches that hang on the nodes: the reset switch (output to virtual ground), and at
    # the virtual ground the chopper's two gates, the dump switch and the Gm copy's output
    variable reset_switch {-wn 2.0 -wp 4.0 -l 0.15 -nf 2}
    variable chopper_switch {-wn 1.0 -wp 2.0 -l 0.15}
    variable gm_output_f 10e-15
    variable finger_w 1.0
    variable k_boltzmann 1.380649e-23
    # channel noise 4kT gamma gm for every device: the kit's models give about 1.6 x 2qI in
    # weak inversion (the design review's exploratory runs), gamma = 1.6 n / 2, about 1.0
    variable gamma 1.0
}

proc ota_sizing::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# -key value over the defaults, plus -out FILE (- for none) and -markdown
proc ota_sizing::options {argv} {
    variable defaults
    set o $defaults
    dict set o out [file join $::ota_sizing::root design sizes ota.tcl]
    dict set o markdown 0
    set args $argv
    while {[llength $args]} {
        set args [lassign $args key]
        set name [string range $key 1 end]
        if {$name eq "markdown"} { dict set o markdown 1; continue }
        if {[string index $key 0] ne "-" || ![dict exists $o $name]} {
            error "ota_sizing: unknown option \"$key\""
        }
        if {![llength $args]} { error "ota_sizing: $key needs a value" }
        set args [lassign $args value]
        if {$name ni {out gm_sizes swing_diff_v startup_ratio} && ![string is double -strict $value]} {
            error "ota_sizing: $key \"$value\" is not a number"
        }
        dict set o $name $value
    }
    return $o
}

# ---- worst of a corner dict

# {corner value} of the least (or greatest) value in a dict corner -> value
proc ota_sizing::worst {values {which least}} {
    if {[dict size $values] == 0} { error "ota_sizing: worst of nothing" }
    if {$which ni {least greatest}} { error "ota_sizing: worst: \"$which\" is not least or greatest" }
    set pick {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} { error "ota_sizing: $corner: \"$value\" is not a number" }
        if {$pick eq "" || ($which eq "least" && $value < [lindex $pick 1]) ||
            ($which eq "greatest" && $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

# ---- the swing the transconductor asks for

proc ota_sizing::swing_needed {o} {
    if {[dict get $o swing_diff_v] ne ""} {
        return [list [dict get $o swing_diff_v] "option -swing_diff_v"]
    }
    set path [dict get $o gm_sizes]
    if {[file pathtype $path] ne "absolute"} { set path [file join $::ota_sizing::root $path] }
    if {![file exists $path]} {
        return [list [dict get $o swing_default_v] "default; [file tail $path] not written yet"]
    }
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        if {[regexp {\mswing_diff_v\M\s+\{?([^\s\}]+)} $line -> value]} { lappend found $value }
    }
    if {[llength $found] == 0} { error "ota_sizing: $path holds no swing_diff_v" }
    if {[llength [lsort -unique $found]] > 1} { error "ota_sizing: $path holds swing_diff_v twice: [join $found {, }]" }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "ota_sizing: $path: swing_diff_v \"$value\" is not a positive number"
    }
    return [list $value [file tail $path]]
}

# ---- the kit's MiM and mismatch constants

proc ota_sizing::kit_file {args} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined {*}$args]
    if {![file readable $path]} { error "ota_sizing: the kit has no $path" }
    return $path
}

# {ca dw}: F/um^2 and um, from the kit's cap parameters at a corner (nom, high, low)
proc ota_sizing::mim {corner} {
    set text [slurp [kit_file continuous parameters_cap_$corner.spice]]
    set out {}
    foreach {name scale} {sw_cap_mim_ca 1.0 sw_cap_mim_dw 1e6} {
        if {![regexp "\\.param\\s+$name\\s*=\\s*\\{(\[^+\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base shift]} {
            error "ota_sizing: no $name in parameters_cap_$corner.spice"
        }
        lappend out [expr {($base + $shift) * $scale}]
    }
    return $out
}

# SPICE expression -> value, the names taken from VALUES (a dict), AGAUSS(...) as g
proc ota_sizing::spice_eval {text values} {
    regsub -all {AGAUSS\([^)]*\)} $text g text
    set out {}
    foreach token [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_]*|\S} $text] {
        if {[regexp {^[A-Za-z_]} $token] && $token ne "sqrt"} {
            if {![dict exists $values $token]} { error "ota_sizing: the kit's expression uses $token, which is not known here" }
            set token ([dict get $values $token])
        }
        lappend out $token
    }
    return [expr [join $out { }]]
}

# sigma of one device's threshold (V) for fingers of w x l um, m of them, read from the
# kit's subcircuit: the change of its delvto for one sigma of its mismatch draw
proc ota_sizing::vth_sigma {device w l m} {
    variable kit_text
    variable sigma_memo
    if {[info exists sigma_memo([list $device $w $l $m])]} { return $sigma_memo([list $device $w $l $m]) }
    if {![info exists kit_text]} {
        set kit_text [slurp [kit_file continuous models_fet.spice]]
        append kit_text \n [slurp [kit_file continuous models_global.spice]]
    }
    set model [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $device]
    set start [string first ".subckt  $model  d g s b" $kit_text]
    if {$start < 0} { error "ota_sizing: no subcircuit $model in the kit's models" }
    set body [string range $kit_text $start [expr {$start + 4000}]]
    if {![regexp "\\+ delvto = \\{(\[^\n\]+)\\}" $body -> delvto]} { error "ota_sizing: no delvto in $model" }
    set mm sw_mm_vth0_$model
    if {![regexp "\\+ $mm = (\[0-9.eE+-\]+)" $kit_text -> coefficient]} { error "ota_sizing: no $mm in the kit's models" }
    # process shifts are zero here: they drop out of the difference below
    set values [dict create l $l w $w mult $m mismatch_factor 1 MC_MM_SWITCH 1 $mm $coefficient \
        sw_vth0_$model 0 sw_vth0_${model}_mc 0]
    set result {}
    foreach g {0 1} {
        set v [dict merge $values [dict create g $g]]
        if {[regexp "swx_vth = \\{(\[^\n\]+)\\}" $body -> swx]} {
            dict set v swx_vth [spice_eval $swx $v]
        }
        lappend result [spice_eval $delvto $v]
    }
    return [set sigma_memo([list $device $w $l $m]) [expr {abs([lindex $result 1] - [lindex $result 0])}]]
}

# sigma of the difference of two matched devices
proc ota_sizing::pair_sigma {device w l m} {
    return [expr {sqrt(2) * [vth_sigma $device $w $l $m]}]
}

# ---- sizes

proc ota_sizing::ratio {name value} {
    set r [expr {round($value)}]
    if {abs($value - $r) > 1e-9 || $r < 1 || $r > 16} {
        error "ota_sizing: $name ratio $value is not a whole number from 1 to 16"
    }
    return $r
}

# {k unit}: n fingers as k units of an even unit (mirror_id: k and unit at most 16)
proc ota_sizing::units {name fingers} {
    for {set u 2} {$u <= 16} {incr u 2} {
        if {$fingers % $u == 0 && $fingers / $u <= 16} { return [list [expr {$fingers / $u}] $u] }
    }
    error "ota_sizing: $name: $fingers fingers cannot be drawn as a mirror_id device"
}

# a length in a cell name, as the library writes it (1.0 -> 1p0, 0.15 -> 0p15)
proc ota_sizing::um {value} {
    set text [format %g $value]
    if {[string first . $text] < 0} { append text .0 }
    return [string map {. p} $text]
}

# Every device and switch: generator, parameters, cell name, nets, and for each transistor
# group {type l fingers current}.
proc ota_sizing::devices {o} {
    variable finger_w
    variable reset_switch
    set w $finger_w
    dict with o {}
    set fingers_ref 2
    set density [expr {$ibias_ua / ($fingers_ref * $w)}]
    set r_tail [ratio "first-stage tail" [expr {$i_tail_ua / $ibias_ua}]]
    set r_cm [ratio "CMFB tail" [expr {$i_cmfb_ua / $ibias_ua}]]
    set r_load [ratio "first-stage load" [expr {$i_tail_ua / 2.0 / $i_cmfb_ua}]]
    set sink_fingers [expr {$i2_ua / $density / $w}]
    if {abs($sink_fingers - round($sink_fingers)) > 1e-9} {
        error "ota_sizing: second-stage current $i2_ua uA is not a whole number of reference fingers"
    }
    lassign [units "second-stage sink" [expr {int(round($sink_fingers))}]] k_sink u_sink
    foreach {name nf} [list input_pair $pair_nf driver $driver_nf cmfb $cmfb_nf] {
        if {$nf % 8} { error "ota_sizing: $name fingers $nf are not a multiple of 8 (diffpair_cc)" }
    }
    set d [dict create]
    set nl [um $nmos_l]
    dict set d input_pair [list generator bpk::diffpair_cc params [list -type n -w $w -l $pair_l -nf $pair_nf] \
        cell diffpair_cc_n_w[um $w]_l[um $pair_l]_nf$pair_nf \
        nets {DA XP DB XN GA INP GB INN S TAIL B VSS} \
        mos [list n $pair_l $pair_nf [expr {$i_tail_ua / 2.0}]]]
    dict set d driver [list generator bpk::diffpair_cc params [list -type p -w $w -l $driver_l -nf $driver_nf] \
        cell diffpair_cc_p_w[um $w]_l[um $driver_l]_nf$driver_nf \
        nets {DA OUTP DB OUTN GA XP GB XN S VDD B VDD} \
        mos [list p $driver_l $driver_nf $i2_ua]]
    dict set d sink [list generator bpk::mirror_id params [list -type n -w $w -l $nmos_l -ratio [list $k_sink $k_sink] -unit $u_sink] \
        cell mirror_id_n_w[um $w]_l${nl}_r${k_sink}x${k_sink}_u$u_sink \
        nets {D0 OUTP D1 OUTN G NB S VSS B VSS} \
        mos [list n $nmos_l [expr {$k_sink * $u_sink}] $i2_ua]]
    dict set d bias [list generator bpk::mirror_id params [list -type n -w $w -l $nmos_l -ratio [list 1 $r_tail $r_cm $r_cm $r_cm] -unit 2] \
        cell mirror_id_n_w[um $w]_l${nl}_r1x${r_tail}x${r_cm}x${r_cm}x${r_cm}_u2 \
        nets {D0 NB D1 TAIL D2 CMT1 D3 CMT2 D4 SU G NB S VSS B VSS} \
        mos [list n $nmos_l [expr {2 * $r_tail}] $i_tail_ua]]
    dict set d load [list generator bpk::mirror_id params [list -type p -w $w -l $load_l -ratio [list 1 $r_load $r_load] -unit 2] \
        cell mirror_id_p_w[um $w]_l[um $load_l]_r1x${r_load}x${r_load}_u2 \
        nets {D0 CMO D1 XP D2 XN G CMO S VDD B VDD} \
        mos [list p $load_l [expr {2 * $r_load}] [expr {$i_tail_ua / 2.0}]]]
    foreach {name out tail} {cmfb_p OUTP CMT1 cmfb_n OUTN CMT2} {
        dict set d $name [list generator bpk::diffpair_cc params [list -type n -w $w -l $cmfb_l -nf $cmfb_nf] \
            cell diffpair_cc_n_w[um $w]_l[um $cmfb_l]_nf$cmfb_nf \
            nets [list DA CMO DB CMV GA $out GB VCM S $tail B VSS] \
            mos [list n $cmfb_l $cmfb_nf [expr {$i_cmfb_ua / 2.0}]]]
    }
    lassign $startup_ratio r_diode r_copy
    dict set d cmfb_vcm [list generator bpk::mirror_id params [list -type p -w $w -l $load_l -ratio $startup_ratio -unit 2] \
        cell mirror_id_p_w[um $w]_l[um $load_l]_r${r_diode}x${r_copy}_u2 \
        nets {D0 CMV D1 SU G CMV S VDD B VDD} \
        mos [list p $load_l [expr {2 * $r_diode}] $i_cmfb_ua]]
    dict set d startup [list generator bpk::mirror_id params [list -type n -w $w -l $startup_l -ratio {1 1} -unit 2] \
        cell mirror_id_n_w[um $w]_l[um $startup_l]_r1x1_u2 \
        nets {D0 XP D1 XN G SU S VSS B VSS} mos {}]
    set rs [dict create {*}$reset_switch]
    set tg tgate_n[um [dict get $rs -wn]]_p[um [dict get $rs -wp]]_l[um [dict get $rs -l]]_nf[dict get $rs -nf]
    dict set d reset_p [list generator bpk::tgate params $reset_switch cell $tg \
        nets {A OUTP B INN EN RST ENB RST_B VDD VDD VSS VSS} mos {}]
    dict set d reset_n [list generator bpk::tgate params $reset_switch cell $tg \
        nets {A OUTN B INP EN RST ENB RST_B VDD VDD VSS VSS} mos {}]
    return $d
}

# Current from VDD (uA), each branch named, at nominal mirror ratios; the corner figures
# add the mirrors' channel-length modulation.
proc ota_sizing::current {o} {
    dict with o {}
    # the start-up comparator's sink carries i_cmfb at most (its PMOS copy gives 3/4 of it)
    return [dict create "bias input" $ibias_ua "first stage" $i_tail_ua "second stage" [expr {2 * $i2_ua}] \
        CMFB [expr {2 * $i_cmfb_ua}] "start-up comparator" $i_cmfb_ua]
}

proc ota_sizing::check_current {d} {
    set f [dict get $d figures]
    lassign [worst [dict map {c v} $f {dict get $v current_ua}] greatest] corner total
    set limit [dict get $d options current_max_ua]
    if {$total > $limit + 1e-9} {
        set list [join [lmap {k v} [dict get $f $corner current_parts] {format "%s %.3g" $k $v}] {, }]
        error [format "ota_sizing: current: the OTA draws %.2f uA at %s, over its %g uA (%s)" $total $corner $limit $list]
    }
    return $total
}

# ---- one corner

# Operating point of a transistor group: gm/Id from its current density at the corner.
proc ota_sizing::point {name corner type l fingers current_ua} {
    variable finger_w
    set device [expr {$type eq "n" ? "nfet" : "pfet"}]
    set w [expr {$fingers * $finger_w}]
    set density [expr {$current_ua * 1e-6 / $w}]
    if {[catch {gmid::solve $device $corner $l id_a_per_um $density} gm_id]} {
        error "ota_sizing: $name at $corner: $gm_id"
    }
    set id [expr {$current_ua * 1e-6}]
    set gm [expr {$gm_id * $id}]
    return [dict create gm_id $gm_id gm $gm gds [expr {$gm / [gmid::at $device $corner $l $gm_id gm_gds]}] \
        cgg [expr {$w * [gmid::at $device $corner $l $gm_id cgg_f_per_um]}] \
        vdsat [gmid::at $device $corner $l $gm_id vdsat_v] vgs [gmid::at $device $corner $l $gm_id vgs_v] \
        w $w l $l device $device fingers $fingers]
}

# Small-signal half circuit: vin -> X (gm1, G1, C1) -> out (gm2, G2, C2), Cc from out to X.
proc ota_sizing::response {s gm1 g1 c1 gm2 g2 c2 cc} {
    # [a b; c d] [vx vo] = [-gm1 0], complex entries as {re im}, s = j*omega
    set a [list $g1 [expr {$s * ($c1 + $cc)}]]
    set b [list 0.0 [expr {-$s * $cc}]]
    set c [list $gm2 [expr {-$s * $cc}]]
    set d [list $g2 [expr {$s * ($c2 + $cc)}]]
    set det [csub [cmul $a $d] [cmul $b $c]]
    # vo = (a*0 - c*(-gm1)) / det
    return [cdiv [cmul $c [list $gm1 0.0]] $det]
}

proc ota_sizing::cmul {x y} {
    lassign $x a b; lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}
proc ota_sizing::csub {x y} {
    return [list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]]
}
proc ota_sizing::cdiv {x y} {
    lassign $x a b; lassign $y c d
    set n [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $n}] [expr {($b * $c - $a * $d) / $n}]]
}

# {gain_db gbw_hz pm_deg}: the unity-gain crossing found on a log sweep, phase unwrapped
proc ota_sizing::loop {gm1 g1 c1 gm2 g2 c2 cc} {
    set pi [expr {acos(-1)}]
    set a0 [expr {$gm1 * $gm2 / ($g1 * $g2)}]
    set last_phase 0.0
    set previous {}
    for {set k 0} {$k <= 700} {incr k} {
        set f [expr {10 ** (3.0 + $k / 100.0)}]
        lassign [response [expr {2 * $pi * $f}] $gm1 $g1 $c1 $gm2 $g2 $c2 $cc] re im
        set mag [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        while {$phase - $last_phase > 180} { set phase [expr {$phase - 360}] }
        while {$phase - $last_phase < -180} { set phase [expr {$phase + 360}] }
        set last_phase $phase
        if {$previous ne "" && $mag < 1.0} {
            lassign $previous f0 m0 p0
            set t [expr {log($m0) / (log($m0) - log($mag))}]
            set fu [expr {exp(log($f0) + $t * (log($f) - log($f0)))}]
            set pu [expr {$p0 + $t * ($phase - $p0)}]
            return [list [expr {20 * log10($a0)}] $fu [expr {180 + $pu}]]
        }
        set previous [list $f $mag $phase]
    }
    error "ota_sizing: the loop gain never falls to 1 below 10 GHz"
}

# Every figure of one corner for a Miller capacitor of cc_f (nominal, scaled by the corner's MiM).
proc ota_sizing::corner_figures {o devices corner cc_nom_f} {
    variable drain_f_per_um
    variable wiring_out_f
    variable wiring_x_f
    variable wiring_vg_f
    variable reset_switch
    variable chopper_switch
    variable gm_output_f
    variable k_boltzmann
    variable gamma
    variable cap_corner
    variable temp_c
    variable finger_w
    variable point_memo
    set key [list $devices $corner]
    if {![info exists point_memo($key)]} {
        set p [dict create]
        dict for {name dev} $devices {
            set mos [dict get $dev mos]
            if {[llength $mos]} { dict set p $name [point $name $corner {*}$mos] }
        }
        set point_memo($key) $p
    }
    set p $point_memo($key)
    set pair [dict get $p input_pair]
    set load [dict get $p load]
    set driver [dict get $p driver]
    set sink [dict get $p sink]
    set cmfb [dict get $p cmfb_p]
    # load current per side sits on its output fingers (the mos entry above counts them)
    set gm1 [dict get $pair gm]
    set g1 [expr {[dict get $pair gds] + [dict get $load gds]}]
    set gm2 [dict get $driver gm]
    set g2 [expr {[dict get $driver gds] + [dict get $sink gds]}]
    set startup_w [expr {2 * $finger_w}]
    set c1 [expr {[dict get $driver cgg] + $drain_f_per_um * ([dict get $pair w] + [dict get $load w] + $startup_w) + $wiring_x_f}]
    set rs [dict create {*}$reset_switch]
    set reset_w [expr {[dict get $rs -wn] + [dict get $rs -wp]}]
    set cs [dict create {*}$chopper_switch]
    set chop_w [expr {[dict get $cs -wn] + [dict get $cs -wp]}]
    set c_out_parasitic [expr {$drain_f_per_um * ([dict get $driver w] + [dict get $sink w] + $reset_w) \
        + [dict get $cmfb cgg] + $wiring_out_f}]
    set c2 [expr {[dict get $o cl_pf] * 1e-12 + $c_out_parasitic}]
    lassign [mim nom] ca_nom dw_nom
    lassign [mim [dict get $cap_corner $corner]] ca dw
    set cc [expr {$cc_nom_f * [dict get $o cc_scale_$corner]}]
    lassign [loop $gm1 $g1 $c1 $gm2 $g2 $c2 $cc] gain_db gbw pm
    # reset: unity feedback, the output loaded by its own parasitics and the virtual ground
    set c_vg [expr {$drain_f_per_um * (2 * $chop_w + $chop_w + $reset_w) + $gm_output_f + $wiring_vg_f + [dict get $pair cgg]}]
    lassign [loop $gm1 $g1 $c1 $gm2 $g2 [expr {$c_out_parasitic + $c_vg}] $cc] - gbw_reset pm_reset
    # noise, white, differential at the input
    set kt [expr {$k_boltzmann * ([dict get $temp_c $corner] + 273.15)}]
    set s_in [expr {2 * 4 * $kt * $gamma / $gm1 * (1 + [dict get $load gm] / $gm1)}]
    # offset: pair, loads through gm3/gm1, second stage divided by the first stage's gain
    set a1 [expr {$gm1 / $g1}]
    set s_pair [pair_sigma nfet $finger_w [dict get $pair l] [dict get $pair fingers]]
    set s_load [pair_sigma pfet $finger_w [dict get $load l] [dict get $load fingers]]
    set s_driver [pair_sigma pfet $finger_w [dict get $driver l] [dict get $driver fingers]]
    set s_sink [pair_sigma nfet $finger_w [dict get $sink l] [dict get $sink fingers]]
    set offset [expr {sqrt($s_pair ** 2 + ([dict get $load gm] / $gm1 * $s_load) ** 2
        + ($s_driver ** 2 + ([dict get $sink gm] / $gm2 * $s_sink) ** 2) / $a1 ** 2)}]
    # start-up trip, with SU at VDD/2: the copy of the VCM sides' sum (ratio k) equals the
    # sink, so each CMFB pair carries a share f = sink / (2 k I_cmfb) on its VCM side; the
    # outputs then sit below VCM by the difference of the pair's two VGS at those currents
    lassign [dict get $o startup_ratio] r_diode r_copy
    set bias [dict get $p bias]
    set diode [dict get $p cmfb_vcm]
    set vdd [dict get $::ota_sizing::vdd_v $corner]
    set lambda_n [expr {[dict get $bias gds] / ([dict get $o i_tail_ua] * 1e-6)}]
    set lambda_p [expr {[dict get $diode gds] / ([dict get $o i_cmfb_ua] * 1e-6)}]
    set su_sink [expr {1 + $lambda_n * ($vdd / 2 - [dict get $bias vgs])}]
    set copy [expr {double($r_copy) / $r_diode * (1 + $lambda_p * ($vdd / 2 - [dict get $diode vgs]))}]
    # the CMFB tails sit at VCM less the VCM side's VGS, below the reference's VGS, so they
    # carry less than I_cmfb; a few passes settle it
    set tail 1.0
    set cmfb_w [dict get $cmfb w]
    set cmfb_l [dict get $cmfb l]
    for {set pass 0} {$pass < 4} {incr pass} {
        set share [expr {$su_sink / (2 * $copy * $tail)}]
        if {$share <= 0.5 || $share >= 1.0} {
            error "ota_sizing: start-up ratio [dict get $o startup_ratio] never trips or trips in operation at $corner (VCM-side share [format %.3f $share])"
        }
        set vgs {}
        foreach f [list $share [expr {1 - $share}]] {
            set density [expr {$f * $tail * [dict get $o i_cmfb_ua] * 1e-6 / $cmfb_w}]
            if {[catch {gmid::solve nfet $corner $cmfb_l id_a_per_um $density} g]} {
                error "ota_sizing: start-up trip at $corner: $g"
            }
            lappend vgs [gmid::at nfet $corner $cmfb_l $g vgs_v]
        }
        set tail [expr {1 + $lambda_n * ([dict get $o vcm_v] - [lindex $vgs 0] - [dict get $bias vgs])}]
    }
    set trip [expr {[lindex $vgs 0] - [lindex $vgs 1]}]
    # supply current: the sinks and the tail copy the reference (a diode at its VGS) at
    # other drain voltages, the outputs at VCM and the tail under the input pair
    set vcm [dict get $o vcm_v]
    set i2 [expr {[dict get $o i2_ua] + 1e6 * [dict get $sink gds] * ($vcm - [dict get $bias vgs])}]
    set i_tail [expr {[dict get $o i_tail_ua] + 1e6 * [dict get $bias gds] * ($vcm - [dict get $pair vgs] - [dict get $bias vgs])}]
    set parts [dict merge [current $o] [dict create "first stage" $i_tail "second stage" [expr {2 * $i2}]]]
    # swing at the least supply: the driver and the sink each keep vdsat plus a margin
    set top [expr {[dict get $o vdd_min_v] - [dict get $o vcm_v] - [dict get $driver vdsat] - [dict get $o margin_v]}]
    set bottom [expr {[dict get $o vcm_v] - [dict get $sink vdsat] - [dict get $o margin_v]}]
    set swing [expr {2 * min($top, $bottom)}]
    return [dict create gain_db $gain_db gbw_mhz [expr {$gbw / 1e6}] pm_deg $pm \
        gbw_reset_mhz [expr {$gbw_reset / 1e6}] pm_reset_deg $pm_reset \
        swing_diff_v $swing noise_in_nv_rthz [expr {sqrt($s_in) * 1e9}] \
        noise_held_uv_rms [expr {sqrt($s_in * acos(-1) / 2 * $gbw) * 1e6}] \
        offset_sigma_mv [expr {$offset * 1e3}] pair_sigma_mv [expr {$s_pair * 1e3}] \
        slew_v_per_us [expr {[dict get $o i_tail_ua] * 1e-6 / $cc / 1e6}] \
        gm1_us [expr {$gm1 * 1e6}] gm2_us [expr {$gm2 * 1e6}] g1_ns [expr {$g1 * 1e9}] g2_ns [expr {$g2 * 1e9}] \
        gm_id_pair [dict get $pair gm_id] gm_id_driver [dict get $driver gm_id] \
        gm_id_load [dict get $load gm_id] gm_id_sink [dict get $sink gm_id] \
        vdsat_driver_v [dict get $driver vdsat] vdsat_sink_v [dict get $sink vdsat] \
        vsg_driver_v [dict get $driver vgs] vgs_pair_v [dict get $pair vgs] \
        c1_ff [expr {$c1 * 1e15}] c2_ff [expr {$c2 * 1e15}] cc_ff [expr {$cc * 1e15}] \
        c_vg_ff [expr {$c_vg * 1e15}] startup_trip_mv [expr {$trip * 1e3}] current_ua [tcl::mathop::+ {*}[dict values $parts]] current_parts $parts]
}

proc ota_sizing::all_corners {o devices cc_nom_f} {
    variable corners
    set out [dict create]
    foreach c $corners { dict set out $c [corner_figures $o $devices $c $cc_nom_f] }
    return $out
}

proc ota_sizing::least {figures key} {
    return [worst [dict map {c f} $figures {dict get $f $key}] least]
}

# ---- the Miller capacitor: a capmim_array of two equal groups of square units

proc ota_sizing::cc_array {cc_f} {
    lassign [mim nom] ca dw
    # units a group and the core that holds both groups in common centroid
    foreach {n rows cols} {2 2 2 4 2 4 8 4 4} {
        set side [expr {sqrt($cc_f / $n / $ca) - $dw}]
        set side [expr {max(2.0, ceil($side * 10 - 1e-9) / 10.0)}]
        if {$side <= 20.0} break
    }
    if {$side > 20.0} { error "ota_sizing: Miller capacitor [format %.0f [expr {$cc_f * 1e15}]] fF needs units over 20 um" }
    set unit [expr {$ca * ($side + $dw) ** 2}]
    set s [format %.1f $side]
    return [dict create generator bpk::capmim_array \
        params [list -w $s -l $s -rows $rows -cols $cols -groups [list $n $n]] \
        cell capmim_array_${rows}x${cols}_g${n}_${n}_w[um $s]_l[um $s] \
        nets {T1 XP B1 OUTP T2 XN B2 OUTN} cc_nom_f [expr {$n * $unit}] side_um $side units $n]
}

proc ota_sizing::design {o} {
    variable corners
    variable cap_corner
    lassign [swing_needed $o] swing_req swing_from
    set devices [devices $o]
    # the MiM of every corner against nominal, at the unit size found below (first pass nominal)
    foreach c $corners { dict set o cc_scale_$c 1.0 }
    if {[dict get $o cc_pf] > 0} {
        set array [cc_array [expr {[dict get $o cc_pf] * 1e-12}]]
    } else {
        # smallest Miller capacitor that gives the design margin at every corner
        set found {}
        foreach target [list [dict get $o pm_design_deg] [dict get $o pm_min_deg]] {
            for {set cc 0.1e-12} {$cc <= 3e-12} {set cc [expr {$cc * 1.02}]} {
                set array [cc_array $cc]
                foreach c $corners {
                    lassign [mim [dict get $cap_corner $c]] ca dw
                    set side [dict get $array side_um]
                    lassign [mim nom] ca0 dw0
                    dict set o cc_scale_$c [expr {$ca * ($side + $dw) ** 2 / ($ca0 * ($side + $dw0) ** 2)}]
                }
                set figures [all_corners $o $devices [dict get $array cc_nom_f]]
                if {[lindex [least $figures pm_deg] 1] >= $target} { set found $cc; break }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            lassign [least $figures pm_deg] corner pm
            error [format "ota_sizing: phase margin: %.1f deg at %s with a 3 pF Miller capacitor, below %g deg" \
                $pm $corner [dict get $o pm_min_deg]]
        }
    }
    foreach c $corners {
        lassign [mim [dict get $cap_corner $c]] ca dw
        lassign [mim nom] ca0 dw0
        set side [dict get $array side_um]
        dict set o cc_scale_$c [expr {$ca * ($side + $dw) ** 2 / ($ca0 * ($side + $dw0) ** 2)}]
    }
    set figures [all_corners $o $devices [dict get $array cc_nom_f]]
    dict set devices miller [dict remove $array cc_nom_f side_um units]
    set total [lindex [worst [dict map {c v} $figures {dict get $v current_ua}] greatest] 1]
    return [dict create options $o devices $devices figures $figures current_ua $total \
        current_parts [current $o] cc_nom_ff [expr {[dict get $array cc_nom_f] * 1e15}] \
        swing_req_v $swing_req swing_from $swing_from]
}

# The binding targets; a miss fails, naming the target, the figure and its corner.
proc ota_sizing::check {d} {
    set o [dict get $d options]
    set f [dict get $d figures]
    check_current $d
    lassign [least $f gain_db] corner value
    if {$value < [dict get $o gain_min_db]} {
        error [format "ota_sizing: gain: %.2f dB at %s, below %g dB" $value $corner [dict get $o gain_min_db]]
    }
    lassign [least $f pm_deg] corner value
    if {$value < [dict get $o pm_min_deg]} {
        error [format "ota_sizing: phase margin: %.2f deg at %s, below %g deg" $value $corner [dict get $o pm_min_deg]]
    }
    lassign [least $f swing_diff_v] corner value
    if {$value < [dict get $d swing_req_v]} {
        error [format "ota_sizing: swing: %.3f V differential at %s (%g V supply), below the %g V needed (%s)" \
            $value $corner [dict get $o vdd_min_v] [dict get $d swing_req_v] [dict get $d swing_from]]
    }
    return 1
}

# ---- output

proc ota_sizing::summary {d} {
    set f [dict get $d figures]
    set o [dict get $d options]
    set rows {}
    foreach key {gain_db gbw_mhz pm_deg swing_diff_v} {
        lassign [least $f $key] corner value
        lappend rows $key $value ${key}_corner $corner
    }
    foreach key {noise_in_nv_rthz offset_sigma_mv noise_held_uv_rms} {
        lassign [worst [dict map {c v} $f {dict get $v $key}] greatest] corner value
        lappend rows $key $value ${key}_corner $corner
    }
    lappend rows current_ua [dict get $d current_ua] bias_in_ua [dict get $o ibias_ua] \
        cc_ff [dict get $d cc_nom_ff] swing_needed_v [dict get $d swing_req_v] \
        gain_design_met [expr {[lindex [least $f gain_db] 1] >= [dict get $o gain_design_db]}] \
        pm_design_met [expr {[lindex [least $f pm_deg] 1] >= [dict get $o pm_design_deg]}] \
        gbw_stretch_met [expr {[lindex [least $f gbw_mhz] 1] >= [dict get $o gbw_stretch_mhz]}]
    return $rows
}

proc ota_sizing::fmt {key value} {
    if {![string is double -strict $value] || [string is integer -strict $value]} { return $value }
    switch -glob -- $key {
        *_v - *swing* { return [format %.3f $value] }
        *sigma_mv - *_ua { return [format %.2f $value] }
        default { return [format %.4g $value] }
    }
}

proc ota_sizing::lines {d} {
    variable corners
    set out {}
    foreach {key value} [summary $d] { lappend out "$key = [fmt $key $value]" }
    foreach c $corners {
        dict for {key value} [dict get $d figures $c] {
            if {$key ne "current_parts"} { lappend out "${key}_$c = [fmt $key $value]" }
        }
    }
    return $out
}

proc ota_sizing::table {d} {
    variable corners
    set f [dict get $d figures]
    set rows {
        {gain_db "DC gain" dB %.1f}
        {gbw_mhz "unity-gain frequency, 1 pF a side" MHz %.2f}
        {pm_deg "phase margin, 1 pF a side" deg %.1f}
        {pm_reset_deg "phase margin in reset" deg %.1f}
        {swing_diff_v "swing headroom at 1.62 V, differential" V %.3f}
        {noise_in_nv_rthz "input noise, white, differential" nV/rtHz %.1f}
        {noise_held_uv_rms "OTA noise held on the output" uV %.1f}
        {offset_sigma_mv "input offset, sigma" mV %.2f}
        {slew_v_per_us "slew rate" V/us %.1f}
        {gm1_us "gm of a pair device" uS %.1f}
        {gm2_us "gm of a driver device" uS %.0f}
        {cc_ff "Miller capacitor" fF %.0f}
        {startup_trip_mv "start-up acts below VCM by" mV %.0f}
    }
    set out [list "| figure | unit | [join $corners { | }] |" "|---|---|[string repeat ---:| [llength $corners]]"]
    foreach r $rows {
        lassign $r key label unit format
        set cells [lmap c $corners {format $format [dict get $f $c $key]}]
        lappend out "| $label | $unit | [join $cells { | }] |"
    }
    lappend out "| supply current | uA | [join [lmap c $corners {format %.1f [dict get $f $c current_ua]}] { | }] |"
    return $out
}

proc ota_sizing::device_table {d} {
    set out [list "| role | cell | connections |" "|---|---|---|"]
    dict for {name dev} [dict get $d devices] {
        set nets [join [lmap {port net} [dict get $dev nets] {set x "$port $net"}] ", "]
        lappend out "| $name | `[dict get $dev cell]` | $nets |"
    }
    return $out
}

proc ota_sizing::sizes_text {d} {
    variable command
    set out [list "# generated by $command; do not edit" "set ota_sizes \{"]
    foreach {key value} [summary $d] { lappend out "    $key [fmt $key $value]" }
    foreach c $::ota_sizing::corners {
        foreach key {gain_db gbw_mhz pm_deg swing_diff_v noise_in_nv_rthz offset_sigma_mv current_ua} {
            lappend out "    ${key}_$c [fmt $key [dict get $d figures $c $key]]"
        }
    }
    lappend out "    device \{"
    dict for {name dev} [dict get $d devices] {
        lappend out "        $name \{generator [dict get $dev generator] cell [dict get $dev cell]\
            params \{[dict get $dev params]\} nets \{[dict get $dev nets]\}\}"
    }
    lappend out "    \}" "\}"
    return [join $out \n]\n
}

# The sizes file as a dict; fails on a missing or garbled file.
proc ota_sizing::read_sizes {path} {
    if {![file readable $path]} { error "ota_sizing: no sizes file $path (make sizing)" }
    set safe [interp create -safe]
    try {
        if {[catch {$safe eval [slurp $path]} message]} { error "ota_sizing: $path: $message" }
        if {[catch {$safe eval {set ota_sizes}} sizes] || [catch {dict size $sizes}]} {
            error "ota_sizing: $path sets no ota_sizes dict"
        }
    } finally {
        interp delete $safe
    }
    return $sizes
}

proc ota_sizing::main {argv} {
    set o [options $argv]
    set d [design $o]
    check $d
    if {[dict get $o markdown]} {
        puts [join [table $d] \n]
        puts ""
        puts [join [device_table $d] \n]
        return
    }
    puts [join [lines $d] \n]
    puts ""
    puts [join [table $d] \n]
    set out [dict get $o out]
    if {$out ne "-"} {
        file mkdir [file dirname $out]
        set f [open $out w]
        puts -nonewline $f [sizes_text $d]
        close $f
        puts "wrote $out"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ota_sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
