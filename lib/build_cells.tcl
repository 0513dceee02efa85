# Builds every cell of cells/*.tcl in Magic (make cells). A generator that fails stops the
# build with its message.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $here
package require bpk
set status 0
set files [lsort [glob -nocomplain [file join $root cells *.tcl]]]
# cells/primitives.tcl defines bpk::cells::add: it comes first, then each generator's own file
set first [file join $root cells primitives.tcl]
foreach f [concat [list $first] [lsearch -all -inline -exact -not $files $first]] {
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
