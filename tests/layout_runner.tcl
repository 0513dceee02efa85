# Runs one tcltest file inside Magic with the bpk library loaded (used by tests/all.tcl).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require bpk
namespace eval bpk::cells {}
source [file join [file dirname $here] cells primitives.tcl]
foreach f [lsort [glob -nocomplain [file join [file dirname $here] cells *.tcl]]] {
    if {[file tail $f] ne "primitives.tcl"} { source $f }
}
set testfile [lindex $argv end]
# tcltest reads ::argv as its own options: give it none
set ::argv {}
set ::argc 0
if {[catch {source $testfile} msg]} {
    puts "layout_runner: $testfile: $msg"
    puts $::errorInfo
}
quit -noprompt
