# Package index of design/: lappend auto_path design; package require frame_timing (or gmid)
package ifneeded frame_timing 1.0 [list source [file join $dir frame_timing.tcl]]
package ifneeded gmid 1.0 [list source [file join $dir gmid.tcl]]
