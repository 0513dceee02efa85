# Builds every cell of cells/*.tcl in Magic (make cells)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $here
package require bpk

# cells/primitives.tcl defines bpk::cells::add, so it is read first
set first [file join $root cells primitives.tcl]
set files [lsort [glob -nocomplain [file join $root cells *.tcl]]]
set status 0
foreach f [concat [list $first] [lsearch -all -inline -exact -not $files $first]] {
    if {[catch {source $f} msg]} {
        puts $::errorInfo
        puts "cells: [string range $f [string length $root/] end]: $msg"
        set status 1
        break
    }
}

# the failing cell's name and file:line come last, where make shows them
if {!$status && [catch {bpk::cells::build} msg]} {
    puts $::errorInfo
    puts "cells: $msg"
    set status 1
}
exit $status
