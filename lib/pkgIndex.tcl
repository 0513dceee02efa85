# Package index of the bpk primitive library (Magic Tcl).
package ifneeded bpk 1.0 [list apply {{dir} {
    source [file join $dir bpk.tcl]
    foreach gen {tgate guardring diffpair_cc mirror_id capmim_array shield_route} {
        set f [file join $dir $gen.tcl]
        if {[file exists $f]} { source $f }
    }
}} $dir]
