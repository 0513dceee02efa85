# Every device of the OTA's sizes file built by its generator (run in Magic by tests/all.tcl)
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $bpk_test::root design ota_sizing.tcl]

set sizes [ota_sizing::read_sizes [file join $bpk_test::root design sizes ota.tcl]]
set scratch [file join $bpk_test::root build tests ota_sizes]
file delete -force $scratch

# a device line's fingers (m=) by its name in the netlist
proc netlist_fingers {file} {
    set out {}
    foreach line [split [bpk_test::slurp $file] \n] {
        if {[regexp {^X(\S+) .* m=(\d+)} $line -> name m]} { lappend out $name $m }
    }
    return $out
}

dict for {role dev} [dict get $sizes device] {
    test ota-sizes-build-$role "$role: [dict get $dev cell] builds with the sizes file's parameters, its ports carry every net named" -body {
        set saved $bpk::outdir
        set bpk::outdir $scratch
        try {
            set r [[dict get $dev generator] [dict get $dev cell] {*}[dict get $dev params]]
        } finally {
            set bpk::outdir $saved
        }
        set ports [bpk_test::spice_ports [file join $scratch views spice [dict get $dev cell].spice]]
        list [expr {[lsort [dict keys [dict get $dev nets]]] eq [lsort $ports]}] [file exists [file join $scratch gds [dict get $dev cell].gds]]
    } -result {1 1}
}

test ota-sizes-fingers {the built netlists hold the fingers the sizing counted} -body {
    set p [dict get $sizes device driver params]
    set m [netlist_fingers [file join $scratch views spice [dict get $sizes device driver cell].spice]]
    set q [dict get $sizes device sink params]
    set n [netlist_fingers [file join $scratch views spice [dict get $sizes device sink cell].spice]]
    list [dict get $m MA] [dict get $m MB] [expr {[dict get $p -nf]}] \
        [dict get $n MD0] [expr {[lindex [dict get $q -ratio] 0] * [dict get $q -unit]}]
} -result {48 48 48 44 44}

cleanupTests
