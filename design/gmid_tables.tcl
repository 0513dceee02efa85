# gm/Id tables of the kit's 1.8 V devices at the path's corners (make gmid)

namespace eval gmid_tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lengths {0.15 0.5 1 2 4 8}
    variable devices {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    variable columns {l_um gm_id gm_gds ft_hz vdsat_v cgg_f_per_um id_a_per_um vgs_v}
    variable width 1.0
    # below this the rows are leakage, not a bias point anyone would use
    variable id_floor 1e-10
    variable command "tclsh design/gmid_tables.tcl (make gmid)"
}

proc gmid_tables::slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc gmid_tables::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The [[corner]] tables of a limits file, as a list of dicts.
proc gmid_tables::corners {limits} {
    set out {}
    set current {}
    foreach line [split [slurp $limits] \n] {
        set line [string trim $line]
        if {[string match {\[\[*} $line]} {
            if {[dict size $current]} { lappend out $current }
            set current {}
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![info exists inside] || !$inside} continue
        if {[regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $current]} { lappend out $current }
    set out [lmap c $out {
        foreach key {name process vdd temp} {
            if {![dict exists $c $key]} { error "gmid_tables: a corner in $limits has no $key" }
        }
        set c
    }]
    if {[llength $out] == 0} { error "gmid_tables: no corner in $limits" }
    return $out
}

# The model lines signoff writes for a corner (the kit's combined library).
proc gmid_tables::models {corner} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines {
        .param MC_MM_SWITCH=0
        .param MC_PR_SWITCH=0
        .param corner_factor=1
        .param process_mc_factor=1
        .param mismatch_factor=1
    }
    set lines [lmap l [split [string trim $lines] \n] {string trim $l}]
    foreach f [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                   models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $f.spice]"
    }
    foreach f [list corners/$process.spice corners/$process/specialized_cells.spice \
                   rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $f]"
    }
    foreach line $lines {
        if {[regexp {^\.include (\S+)} $line -> f] && ![file exists $f]} {
            error "gmid_tables: the kit has no $f"
        }
    }
    return [join $lines \n]
}

proc gmid_tables::deck {device corner step} {
    variable lengths
    variable devices
    variable width
    set model [dict get $devices $device]
    set vdd [dict get $corner vdd]
    # a pfet is swept with its source at 0 V and its gate and drain below it
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set lines [list "* gm/Id sweep, $model at [dict get $corner name]" [models $corner] \
        ".temp [dict get $corner temp]" \
        "VD d 0 [expr {$sign * $vdd / 2.0}]" "VG g 0 0"]
    set vectors {}
    set i 0
    foreach l $lengths {
        lappend lines "XM$i d g 0 0 $model L=$l W=$width nf=1 m=1"
        foreach q {id gm gds cgg vdsat} {
            lappend vectors "@m.xm$i.m$model\[$q\]"
        }
        incr i
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $vectors]" \
        "dc VG 0 [expr {$sign * $vdd}] [expr {$sign * $step}]" \
        "wrdata sweep.txt [join $vectors]" .endc .end
    return [join $lines \n]\n
}

# Rows of one length from the gm/Id peak on, above the leakage floor. The pfet models have
# shallow bumps in moderate inversion (gm/Id rises by 1e-5 for a few steps), so a row that
# does not fall below the last kept one is dropped, which keeps gm/Id strictly falling.
proc gmid_tables::rows {l vgs id gm gds cgg vdsat} {
    variable width
    variable id_floor
    set points {}
    foreach v $vgs i $id g $gm d $gds c $cgg s $vdsat {
        set i [expr {abs($i)}]
        if {$i / $width < $id_floor || $g <= 0 || $d <= 0} continue
        lappend points [list [expr {abs($v)}] [expr {$g / $i}] [expr {$g / $d}] \
            [expr {$g / (2 * acos(-1) * abs($c))}] [expr {abs($s)}] \
            [expr {abs($c) / $width}] [expr {$i / $width}]]
    }
    if {[llength $points] < 3} { error "gmid_tables: L = $l um gave fewer than 3 rows" }
    set peak 0
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 1] > [lindex $points $peak 1]} { set peak $k }
    }
    set out {}
    set last Inf
    foreach p [lrange $points $peak end] {
        lassign $p v gmid ggds ft vds cg idw
        if {$gmid >= $last} continue
        set last $gmid
        lappend out [format "%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.4f" $l $gmid $ggds $ft $vds $cg $idw $v]
    }
    return $out
}

proc gmid_tables::build {device corner out work step} {
    variable lengths
    variable columns
    variable width
    variable command
    set name [dict get $corner name]
    set dir [file join $work ${device}_$name]
    file mkdir $dir
    spit [file join $dir sweep.sp] [deck $device $corner $step]
    file delete -force [file join $dir sweep.txt]
    # a non-zero exit is judged by the table it left, not by its status
    catch {exec ngspice -b sweep.sp < /dev/null 2>@1} log
    spit [file join $dir sweep.log] $log
    set data [file join $dir sweep.txt]
    if {![file exists $data]} { error "gmid_tables: ngspice wrote no sweep for $device at $name (see $dir/sweep.log)" }
    set lines [split [string trim [slurp $data]] \n]
    set names [lindex $lines 0]
    set expect [expr {1 + 5 * [llength $lengths]}]
    if {[llength $names] != $expect} {
        error "gmid_tables: $data has [llength $names] columns, not $expect"
    }
    set table {}
    for {set k 0} {$k < $expect} {incr k} { lappend table {} }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $expect} { error "gmid_tables: $data: a short line: $line" }
        set k 0
        foreach v $line {
            if {![string is double -strict $v]} { error "gmid_tables: $data: not a number: $v" }
            lset table $k [concat [lindex $table $k] [list $v]]
            incr k
        }
    }
    set vdd [dict get $corner vdd]
    set text "# generated by $command; do not edit\n"
    append text "# [dict get $::gmid_tables::devices $device] at $name ([dict get $corner process],\
        $vdd V, [dict get $corner temp] C): W $width um nf 1, |VDS| = VDD/2 = [expr {$vdd / 2.0}] V,\
        VSB = 0, |VGS| swept in [expr {$step * 1000}] mV steps; pfet figures are magnitudes\n"
    append text [join $columns \t]\n
    set k 1
    set count 0
    foreach l $lengths {
        set rows [rows $l [lindex $table 0] {*}[lrange $table $k [expr {$k + 4}]]]
        incr count [llength $rows]
        append text [join $rows \n]\n
        incr k 5
    }
    set path [file join $out ${device}_$name.tsv]
    spit $path $text
    return [list $path $count]
}

proc gmid_tables::main {argv} {
    variable root
    variable devices
    set opts [dict create out [file join $root design gmid] work [file join $root build gmid] step 0.005]
    if {[llength $argv] % 2} { error "gmid_tables: options come in pairs: $argv" }
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {![dict exists $opts $name]} { error "gmid_tables: unknown option $key" }
        dict set opts $name $value
    }
    if {![string is double -strict [dict get $opts step]] || [dict get $opts step] <= 0} {
        error "gmid_tables: -step must be a positive number of volts"
    }
    if {[auto_execok ngspice] eq ""} { error "gmid_tables: ngspice is not on the PATH" }
    file mkdir [dict get $opts out]
    set start [clock milliseconds]
    foreach corner [corners [file join $root signoff cspath.limits.toml]] {
        foreach device [dict keys $devices] {
            set t0 [clock milliseconds]
            set work [file normalize [dict get $opts work]]
            set old [pwd]
            file mkdir [file join $work ${device}_[dict get $corner name]]
            cd [file join $work ${device}_[dict get $corner name]]
            try {
                lassign [build $device $corner [file normalize [dict get $opts out]] $work [dict get $opts step]] path count
            } finally {
                cd $old
            }
            puts [format "%s: %d rows, %.1f s" [file tail $path] $count [expr {([clock milliseconds] - $t0) / 1000.0}]]
        }
    }
    puts [format "gmid_tables_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gmid_tables::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
