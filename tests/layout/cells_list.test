# The cell list's messages name the failing entry and where it is listed
source [file join [file dirname [file normalize [info script]]] common.tcl]
set case [file join $bpk_test::root tests cases bad_cell_entry.tcl]

test cells-listed-twice "a name listed twice names both places" -body {
    bpk_test::error_of [list source $case]
} -match glob -result "cells: tgate_n1p0_p2p0_l0p15 is listed twice (tests/cases/bad_cell_entry.tcl:3 and cells/primitives.tcl:*)"

test cells-entry-fails "a generator call that fails names the cell and its file and line" -body {
    bpk_test::error_of {bpk::cells::build [list tbad_tgate_narrow]}
} -match glob -result "cell tbad_tgate_narrow (listed at tests/cases/bad_cell_entry.tcl:2): bpk::tgate: -wn: *below the minimum*"

test cells-entry-fails-writes-nothing "the refused call leaves no netlist behind" -body {
    set before [file exists [file join $bpk_test::root build views spice tbad_tgate_narrow.spice]]
    bpk_test::error_of {bpk::cells::build [list tbad_tgate_narrow]}
    list $before [file exists [file join $bpk_test::root build views spice tbad_tgate_narrow.spice]]
} -result {0 0}

dict unset bpk::cells::list tbad_tgate_narrow
dict unset bpk::cells::where tbad_tgate_narrow
cleanupTests
