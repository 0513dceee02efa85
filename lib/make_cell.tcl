# One cell of a designer's own size, built into a folder outside the project (make cell).
set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require bpk

# bpk::make_cell GEN NAME OUT ?-option value ...?
# Writes OUT/mag/NAME.mag, OUT/gds/NAME.gds, OUT/xschem/NAME.sym, OUT/spice/NAME.spice and
# OUT/xschemrc, and returns the symbol's path. Nothing goes to the project's build/ or views/,
# where signoff compares the listed cells with their committed views.
proc bpk::make_cell {gen name out args} {
    set gen [string trim $gen]
    if {$gen eq ""} {
        error "make cell: no generator (GEN=tgate, for example). Known: [join [bpk::generators] {, }]"
    }
    if {[string match bpk::* $gen]} { set gen [string range $gen 5 end] }
    if {$gen ni [bpk::generators]} {
        error "make cell: '$gen' is not a generator. Known: [join [bpk::generators] {, }]"
    }
    if {[string trim $name] eq ""} {
        error "make cell: the cell name is empty (NAME=mytg, for example)"
    }
    # SPICE folds case and Magic and GDS names take no punctuation, so one form serves all
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "make cell: cell name '$name' must be lower-case letters, digits and _, starting with a letter"
    }
    # a listed cell's symbol comes first on the search path and would stand in for this one
    if {[file exists [file join $bpk::root views xschem $name.sym]]} {
        error "make cell: $name is a listed cell of the library (views/xschem/$name.sym), so choose another name"
    }
    if {[string trim $out] eq ""} {
        error "make cell: no output folder (OUT=mycells, for example)"
    }
    set out [file normalize $out]
    set root $bpk::root
    foreach own [list build views] {
        set dir [file join $root $own]
        if {$out eq $dir || [string first $dir/ $out] == 0} {
            error "make cell: OUT=$out is inside the project's $own/, where signoff reads the listed cells. Choose a folder of your own."
        }
    }
    if {$out eq $root} {
        error "make cell: OUT is the project's folder. Choose a folder of your own."
    }

    set command "make cell GEN=$gen NAME=$name OUT=$out"
    if {[llength $args]} { append command " ARGS=\"$args\"" }
    set saved [list $bpk::outdir $bpk::viewdir $bpk::rebuild]
    set bpk::outdir $out
    set bpk::viewdir $out
    set bpk::rebuild $command
    set failed [catch {bpk::$gen $name {*}$args} msg options]
    lassign $saved bpk::outdir bpk::viewdir bpk::rebuild
    if {$failed} {
        return -options $options "make cell: $name: $msg"
    }

    set rc [file join $out xschemrc]
    set f [open $rc w]
    fconfigure $f -translation lf
    puts $f "# xschem settings for the cells in this folder, written by make cell"
    puts $f "source [file join $root views xschemrc]"
    puts $f "append XSCHEM_LIBRARY_PATH :\[file join \[file dirname \[file normalize \[info script\]\]\] xschem\]"
    close $f
    return [file join $out xschem $name.sym]
}

# The generators: every bpk proc called as `bpk::NAME cellname ?-option value ...?`.
proc bpk::generators {} {
    set out {}
    foreach p [lsort [info procs ::bpk::*]] {
        if {[info args $p] eq {cellname args}} { lappend out [namespace tail $p] }
    }
    return $out
}

# make cell passes its variables in the environment
if {[info exists ::env(BPK_CELL_OUT)]} {
    set status [catch {
        bpk::make_cell $::env(BPK_CELL_GEN) $::env(BPK_CELL_NAME) $::env(BPK_CELL_OUT) {*}$::env(BPK_CELL_ARGS)
    } msg]
    if {$status} {
        puts stderr $msg
    } else {
        foreach kind {mag gds xschem spice} ext {mag gds sym spice} {
            puts "wrote [file join $::env(BPK_CELL_OUT) $kind $::env(BPK_CELL_NAME).$ext]"
        }
        puts "wrote [file join $::env(BPK_CELL_OUT) xschemrc]"
    }
    exit $status
}
