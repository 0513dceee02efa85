# Reader of the gm/Id tables in design/gmid/ (package gmid 1.0)

package provide gmid 1.0

namespace eval gmid {
    variable dir [file join [file dirname [file normalize [info script]]] gmid]
    variable columns {l_um gm_id gm_gds ft_hz vdsat_v cgg_f_per_um id_a_per_um vgs_v}
    variable cache [dict create]
}

# nfet or pfet, also from the kit's model name
proc gmid::device {name} {
    switch -- $name {
        nfet - sky130_fd_pr__nfet_01v8 { return nfet }
        pfet - sky130_fd_pr__pfet_01v8 { return pfet }
    }
    error "gmid: unknown device \"$name\" (nfet or pfet)"
}

proc gmid::file_of {device corner} {
    variable dir
    return [file join $dir [device $device]_$corner.tsv]
}

# Forgets every table read, so the next lookup reads the files again.
proc gmid::reset {} {
    variable cache
    set cache [dict create]
}

# {L {rows ...}}: every row a list in column order, gm/Id strictly falling within a length.
proc gmid::load {device corner} {
    variable cache
    variable columns
    set path [file_of $device $corner]
    if {[dict exists $cache $path]} { return [dict get $cache $path] }
    if {![file readable $path]} {
        error "gmid: no table $path (make gmid)"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set header {}
    set tables [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {$header eq ""} {
            if {$fields ne $columns} {
                error "gmid: $path line $number: header \"$line\" is not \"[join $columns { }]\""
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "gmid: $path line $number: [llength $fields] fields, not [llength $columns]"
        }
        foreach v $fields name $columns {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "gmid: $path line $number: $name \"$v\" is not a number"
            }
        }
        set l [format %g [lindex $fields 0]]
        if {[dict exists $tables $l]} {
            set last [lindex [dict get $tables $l] end 1]
            if {[lindex $fields 1] >= $last} {
                error "gmid: $path line $number: gm/Id [lindex $fields 1] does not fall (after $last at L = $l um)"
            }
        }
        dict lappend tables $l $fields
    }
    if {$header eq ""} { error "gmid: $path has no header line" }
    if {[dict size $tables] == 0} { error "gmid: $path holds no rows" }
    dict for {l rows} $tables {
        if {[llength $rows] < 2} { error "gmid: $path has a single row at L = $l um" }
    }
    dict set cache $path $tables
    return $tables
}

proc gmid::lengths {device corner} {
    return [lsort -real [dict keys [load $device $corner]]]
}

proc gmid::rows_at {device corner l_um} {
    set tables [load $device $corner]
    if {![string is double -strict $l_um]} { error "gmid: length \"$l_um\" is not a number" }
    foreach l [dict keys $tables] {
        if {abs($l - $l_um) <= 1e-9 * max(1.0, abs($l))} { return [dict get $tables $l] }
    }
    error "gmid: L = $l_um um is not a listed length of [device $device] at $corner\
        (listed: [join [lengths $device $corner] {, }])"
}

proc gmid::column_index {column} {
    variable columns
    set k [lsearch -exact $columns $column]
    if {$k < 0} { error "gmid: unknown column \"$column\" (known: [join $columns {, }])" }
    return $k
}

# {least greatest} gm/Id of a length
proc gmid::range {device corner l_um} {
    set rows [rows_at $device $corner $l_um]
    return [list [lindex $rows end 1] [lindex $rows 0 1]]
}

# COLUMN at a gm/Id, linear between rows of a listed length; outside the table is an error
proc gmid::at {device corner l_um gm_id column} {
    set rows [rows_at $device $corner $l_um]
    set k [column_index $column]
    if {![string is double -strict $gm_id]} { error "gmid: gm/Id \"$gm_id\" is not a number" }
    lassign [range $device $corner $l_um] low high
    if {$gm_id < $low || $gm_id > $high} {
        error "gmid: gm/Id $gm_id is outside the table of [device $device] at $corner,\
            L = $l_um um ($low to $high)"
    }
    # rows run from the highest gm/Id down
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 1] <= $gm_id} {
            set g0 [lindex $previous 1]
            set g1 [lindex $row 1]
            if {$g0 == $g1} { return [lindex $row $k] }
            set t [expr {($gm_id - $g1) / ($g0 - $g1)}]
            return [expr {[lindex $row $k] + $t * ([lindex $previous $k] - [lindex $row $k])}]
        }
        set previous $row
    }
    return [lindex $rows end $k]
}

# The gm/Id where COLUMN equals VALUE; the column must be monotonic over the table.
proc gmid::solve {device corner l_um column value} {
    set rows [rows_at $device $corner $l_um]
    set k [column_index $column]
    if {![string is double -strict $value]} { error "gmid: $column \"$value\" is not a number" }
    set first [lindex $rows 0 $k]
    set last [lindex $rows end $k]
    set rising [expr {$last > $first}]
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set v0 [lindex $previous $k]
            set v1 [lindex $row $k]
            if {($rising && $v1 < $v0) || (!$rising && $v1 > $v0)} {
                error "gmid: $column is not monotonic in gm/Id for [device $device] at $corner, L = $l_um um"
            }
            if {($value - $v0) * ($value - $v1) <= 0 && $v0 != $v1} {
                set t [expr {($value - $v0) / ($v1 - $v0)}]
                return [expr {[lindex $previous 1] + $t * ([lindex $row 1] - [lindex $previous 1])}]
            }
        }
        set previous $row
    }
    error "gmid: $column = $value is outside the table of [device $device] at $corner,\
        L = $l_um um ([expr {min($first, $last)}] to [expr {max($first, $last)}])"
}
