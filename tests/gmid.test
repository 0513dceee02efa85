# The gm/Id tables, their reader and their generator (tclsh; runs ngspice)
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design gmid.tcl]
source [file join $root design gmid_tables.tcl]
set tables $gmid::dir
set workdir [file join $root build tests gmid]
file delete -force $workdir
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f text} { set h [open $f w]; puts -nonewline $h $text; close $h }

# A copy of the committed tables in a folder of its own, with one file edited by MAP
# (a list of regsub pattern and replacement, applied to the whole text once).
proc damaged_copy {name file pattern replacement} {
    set dir [file join $::workdir $name]
    file delete -force $dir
    file copy $::tables $dir
    set path [file join $dir $file]
    set text [slurp $path]
    if {![regsub -line $pattern $text $replacement text]} { error "damaged_copy: $pattern not in $file" }
    spit $path $text
    return $dir
}

proc with_tables {dir script} {
    set saved $gmid::dir
    set gmid::dir $dir
    gmid::reset
    try {
        return [uplevel 1 $script]
    } finally {
        set gmid::dir $saved
        gmid::reset
    }
}

proc close_to {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# One device at one bias by operating points: Id, gm and gds by differences of Id.
proc direct_op {device corner l w m vgs vds} {
    set corner [lindex [lsearch -inline -index 0 [lmap c [gmid_tables::corners [file join $::root signoff cspath.limits.toml]] {list [dict get $c name] $c}] $corner] 1]
    set model [dict get $gmid_tables::devices $device]
    set s [expr {$device eq "pfet" ? -1 : 1}]
    set deck [list "* direct operating point" [gmid_tables::models $corner] ".temp [dict get $corner temp]" \
        "XM1 d g 0 0 $model L=$l W=$w nf=1 m=$m" "VD d 0 [expr {$s * $vds}]" "VG g 0 [expr {$s * $vgs}]" \
        .control "set num_threads=1"]
    foreach {name dg dd} {mid 0 0 gp 0.001 0 gn -0.001 0 dp 0 0.005 dn 0 -0.005} {
        lappend deck "alter VG dc = [expr {$s * ($vgs + $dg)}]" "alter VD dc = [expr {$s * ($vds + $dd)}]" op \
            "let id_$name = i(VD)" "print id_$name"
    }
    lappend deck .endc .end
    set sp [file join $::workdir direct_${device}_$corner.sp]
    spit $sp [join $deck \n]\n
    # ngspice leaves bsim4v5.out where it runs
    set here [pwd]
    cd $::workdir
    catch {exec ngspice -b $sp < /dev/null 2>@1} out
    cd $here
    foreach name {mid gp gn dp dn} {
        if {![regexp -line "^id_$name = (\\S+)" $out -> v($name)] || ![string is double -strict $v($name)]} {
            error "direct_op: ngspice printed no id_$name:\n$out"
        }
        set v($name) [expr {abs($v($name))}]
    }
    set gm [expr {($v(gp) - $v(gn)) / 0.002}]
    set gds [expr {($v(dp) - $v(dn)) / 0.010}]
    return [dict create id $v(mid) gm $gm gds $gds]
}

# ---- the tables against a direct run

foreach {device corner l gm_id} {nfet tt 1 12 pfet ss 0.5 10 nfet ff 0.15 18} {
    test gmid-direct-$device-$corner {a table row against operating points of a 4-finger device, within 2 %} -body {
        set vgs [gmid::at $device $corner $l $gm_id vgs_v]
        set op [direct_op $device $corner $l 1.0 4 $vgs [expr {[dict get {tt 1.8 ss 1.62 ff 1.98} $corner] / 2}]]
        set id_per_um [expr {[dict get $op id] / 4.0}]
        list [close_to [expr {[dict get $op gm] / [dict get $op id]}] $gm_id 0.02] \
            [close_to $id_per_um [gmid::at $device $corner $l $gm_id id_a_per_um] 0.02] \
            [close_to [expr {[dict get $op gm] / [dict get $op gds]}] [gmid::at $device $corner $l $gm_id gm_gds] 0.02]
    } -result {1 1 1}
}

test gmid-ft-hand {fT is gm/(2 pi Cgg) of its row, and Cgg near the long-channel figure at L = 8 um} -body {
    set row [lindex [gmid::rows_at nfet tt 8] [lsearch -real -index 1 -bisect -decreasing [gmid::rows_at nfet tt 8] 8.0]]
    lassign $row l gm_id gm_gds ft vdsat cgg id
    # in strong inversion Cgg is about 2/3 W L Cox plus overlap, Cox 8.3 fF/um^2
    list [close_to [expr {$gm_id * $id / (2 * acos(-1) * $cgg)}] $ft 2e-5] \
        [expr {$cgg > 0.5 * 8 * 8.3e-15 && $cgg < 1.2 * 8 * 8.3e-15}]
} -result {1 1}

# ---- the reader

test gmid-at-row {at a listed gm/Id the reader returns that row} -body {
    set rows [gmid::rows_at nfet tt 0.5]
    set row [lindex $rows 40]
    expr {[gmid::at nfet tt 0.5 [lindex $row 1] vgs_v] == [lindex $row 7]}
} -result 1

test gmid-at-between {halfway between two rows the reader returns the mean} -body {
    set rows [gmid::rows_at pfet ff 2]
    lassign [lrange $rows 60 61] a b
    set g [expr {([lindex $a 1] + [lindex $b 1]) / 2}]
    close_to [gmid::at pfet ff 2 $g id_a_per_um] [expr {([lindex $a 6] + [lindex $b 6]) / 2}] 1e-9
} -result 1

test gmid-solve-back {solve inverts at} -body {
    set j [gmid::at nfet ss 1 14 id_a_per_um]
    close_to [gmid::solve nfet ss 1 id_a_per_um $j] 14 1e-6
} -result 1

test gmid-range-edges {the table's own edges are inside, just past each is outside} -body {
    lassign [gmid::range nfet tt 2] low high
    list [string is double [gmid::at nfet tt 2 $low vgs_v]] [string is double [gmid::at nfet tt 2 $high vgs_v]] \
        [catch {gmid::at nfet tt 2 [expr {$high * (1 + 1e-9)}] vgs_v} m1] [string match "*outside the table*" $m1] \
        [catch {gmid::at nfet tt 2 [expr {$low * (1 - 1e-9)}] vgs_v} m2] [string match "*outside the table*" $m2]
} -result {1 1 1 1 1 1}

test gmid-unlisted-length {a length that is not listed fails, naming the listed ones} -body {
    list [catch {gmid::at nfet tt 0.3 10 vgs_v} m] $m
} -result {1 {gmid: L = 0.3 um is not a listed length of nfet at tt (listed: 0.15, 0.5, 1, 2, 4, 8)}}

test gmid-unknown-column {a column the tables do not have fails} -body {
    list [catch {gmid::at nfet tt 1 10 gds} m] [string match "*unknown column*" $m]
} -result {1 1}

test gmid-unknown-device {a device the tables do not have fails} -body {
    list [catch {gmid::at nfet_lvt tt 1 10 vgs_v} m] [string match "*unknown device*" $m]
} -result {1 1}

test gmid-solve-outside {solving for a current density the table does not reach fails} -body {
    list [catch {gmid::solve nfet tt 1 id_a_per_um 1.0} m] [string match "*outside the table*" $m]
} -result {1 1}

test gmid-missing-file {a missing table fails, naming the file} -body {
    set dir [file join $::workdir empty]
    file mkdir $dir
    with_tables $dir { list [catch {gmid::at nfet tt 1 10 vgs_v} m] [string match "*no table*nfet_tt.tsv (make gmid)" $m] }
} -result {1 1}

test gmid-garbled-number {a field that is not a number fails, naming the line} -body {
    set dir [damaged_copy garbled nfet_ss.tsv {^(2\t[0-9.e+-]+\t)[0-9.e+-]+} {\1x12}]
    with_tables $dir { list [catch {gmid::at nfet ss 1 10 vgs_v} m] [regexp {nfet_ss.tsv line \d+: gm_gds "x12" is not a number} $m] }
} -result {1 1}

test gmid-garbled-nan {a NaN fails} -body {
    set dir [damaged_copy nan pfet_tt.tsv {^(4\t[0-9.e+-]+\t[0-9.e+-]+\t)[0-9.e+-]+} {\1nan}]
    with_tables $dir { list [catch {gmid::at pfet tt 4 10 vgs_v} m] [string match "*ft_hz \"nan\" is not a number" $m] }
} -result {1 1}

test gmid-short-line {a line with a field missing fails} -body {
    set dir [damaged_copy short nfet_tt.tsv {^(8\t[^\t]+\t[^\t]+\t[^\t]+\t[^\t]+\t[^\t]+\t[^\t]+)\t[^\t]+$} {\1}]
    with_tables $dir { list [catch {gmid::at nfet tt 8 10 vgs_v} m] [string match "*7 fields, not 8" $m] }
} -result {1 1}

test gmid-header {a table whose header names other columns fails} -body {
    set dir [damaged_copy header nfet_ff.tsv {^l_um\tgm_id\tgm_gds} "l_um\tgm_id\tgds"]
    with_tables $dir { list [catch {gmid::at nfet ff 1 10 vgs_v} m] [string match "*header*" $m] }
} -result {1 1}

test gmid-not-falling {rows whose gm/Id does not fall within a length fail} -body {
    set dir [damaged_copy order pfet_ss.tsv {^(1\t)[0-9.]+(\t.*\n1\t)([0-9.]+)} {\1\3\2\3}]
    with_tables $dir { list [catch {gmid::at pfet ss 1 10 vgs_v} m] [string match "*does not fall*" $m] }
} -result {1 1}

test gmid-empty {a table with a header and no rows fails} -body {
    set dir [file join $::workdir norows]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir nfet_tt.tsv] "# generated\n[join $gmid::columns \t]\n"
    with_tables $dir { list [catch {gmid::at nfet tt 1 10 vgs_v} m] [string match "*holds no rows" $m] }
} -result {1 1}

# ---- the generator

test gmid-corners {the corners are read from the path's limits} -body {
    lmap c [gmid_tables::corners [file join $root signoff cspath.limits.toml]] {
        list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp]
    }
} -result {{tt tt 1.8 27} {ss ss 1.62 85} {ff ff 1.98 0}}

test gmid-no-corner {a limits file with no corner fails} -body {
    set f [file join $workdir nocorner.toml]
    spit $f "kind = \"analog\"\n\[\[spec\]\]\nname = \"x\"\n"
    list [catch {gmid_tables::corners $f} m] $m
} -result [list 1 "gmid_tables: no corner in [file join $workdir nocorner.toml]"]

test gmid-first-line {every committed table says what generated it} -body {
    lmap f [lsort [glob -directory $tables *.tsv]] {
        string match "# generated by tclsh design/gmid_tables.tcl (make gmid)*" [lindex [split [slurp $f] \n] 0]
    }
} -result {1 1 1 1 1 1}

test gmid-fresh {the committed tables are what the generator writes now} -body {
    set out [file join $workdir fresh]
    exec tclsh [file join $root design gmid_tables.tcl] -out $out -work [file join $workdir work] 2>@1
    lmap f [lsort [glob -directory $tables *.tsv]] {
        expr {[slurp $f] eq [slurp [file join $out [file tail $f]]]}
    }
} -result {1 1 1 1 1 1}

cleanupTests
