# Builds every cell of cells/*.tcl in Magic (make cells). A generator that fails stops the
# build with its message.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $here
package require bpk
set status 0
foreach f [lsort [glob -nocomplain [file join $root cells *.tcl]]] {
    if {[catch {source $f} msg]} {
        puts "cells: $f: $msg"
        puts $::errorInfo
        set status 1
        break
    }
}
if {!$status && [catch {bpk::cells::build} msg]} {
    puts "cells: $msg"
    puts $::errorInfo
    set status 1
}
exit $status
