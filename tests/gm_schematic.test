# The transconductor and copy chopper schematics against the sizes file and the library
package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design gm_schematic.tcl]
set workdir [file join $root build tests gm_schematic]
file mkdir $workdir

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# pin name -> {x y} of a symbol
proc sym_pins {cell} {
    global root
    set path [file join $root views xschem $cell.sym]
    if {![file exists $path]} { set path [file join $root xschem $cell.sym] }
    set pins [dict create]
    foreach {- x0 y0 x1 y1 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} [slurp $path]] {
        dict set pins $name [list [expr {round(($x0 + $x1) / 2.0)}] [expr {round(($y0 + $y1) / 2.0)}]]
    }
    return $pins
}

# instances of a schematic as {name cell {pin net ...}}, read from its labels' positions, and
# every symbol that is neither a label nor a port
proc read_sch {path} {
    set labels [dict create]
    set placed {}
    foreach {- sym x y rot flip attrs} [regexp -all -inline -line {^C \{([^\}]+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} [slurp $path]] {
        if {$sym eq "lab_pin.sym"} {
            regexp {lab=(\S+)} $attrs -> net
            dict set labels "[expr {round($x)}] [expr {round($y)}]" $net
        } elseif {$sym ne "iopin.sym"} {
            if {$rot != 0 || $flip != 0} { error "$path: $sym is turned; this reader takes upright symbols" }
            regexp {name=(\S+)} $attrs -> name
            lappend placed [list $name [file rootname $sym] [expr {round($x)}] [expr {round($y)}]]
        }
    }
    set out {}
    foreach p $placed {
        lassign $p name cell x y
        set nets {}
        dict for {pin xy} [sym_pins $cell] {
            set at "[expr {$x + [lindex $xy 0]}] [expr {$y + [lindex $xy 1]}]"
            lappend nets $pin [expr {[dict exists $labels $at] ? [dict get $labels $at] : "(open)"}]
        }
        lappend out [list $name $cell $nets]
    }
    return [lsort -index 0 $out]
}

# the same form from the sizes file
proc expected {sizes} {
    lsort -index 0 [lmap inst [gm_schematic::gm_instances $sizes] {
        lassign $inst name cell pins nets
        set pairs {}
        foreach pin $pins net $nets { lappend pairs $pin $net }
        list $name $cell $pairs
    }]
}

# differences between two instance lists, one line each
proc differences {want have} {
    set out {}
    set have_d [dict create]
    foreach i $have { dict set have_d [lindex $i 0] [lrange $i 1 2] }
    foreach i $want {
        lassign $i name cell nets
        if {![dict exists $have_d $name]} { lappend out "$name missing"; continue }
        lassign [dict get $have_d $name] hcell hnets
        if {$hcell ne $cell} { lappend out "$name is $hcell, the sizes give $cell" }
        dict for {pin net} $nets {
            if {![dict exists $hnets $pin] || [dict get $hnets $pin] ne $net} {
                lappend out "$name.$pin on [expr {[dict exists $hnets $pin] ? [dict get $hnets $pin] : {nothing}}], the sizes give $net"
            }
        }
        dict unset have_d $name
    }
    foreach name [dict keys $have_d] { lappend out "$name is not in the sizes file" }
    return $out
}

set sizes [gm_schematic::read_sizes [file join $root design sizes gm.tcl]]
lassign [gm_schematic::roles] roles listed
set toml [slurp [file join $root signoff primitives.toml]]

test gm-sch-1.1 {gm.sch holds exactly the sizes file's devices, each on its nets} -body {
    differences [expected $sizes] [read_sch [file join $root xschem gm.sch]]
} -result {}

test gm-sch-1.2 {a sizes file with the divider widened differs from gm.sch} -body {
    set text [slurp [file join $root design sizes gm.tcl]]
    regsub {(divider_p \{generator bpk::mirror_id params \{-type n -w) 0\.42} $text {\1 0.5} text
    spit [file join $workdir gm_sizes_widened.tcl] $text
    set changed [gm_schematic::read_sizes [file join $workdir gm_sizes_widened.tcl]]
    llength [differences [expected $changed] [read_sch [file join $root xschem gm.sch]]]
} -result 1

test gm-sch-1.3 {a gate moved to another net in a copy of gm.sch is found} -body {
    set text [slurp [file join $root xschem gm.sch]]
    set text [regsub {lab=CHOPB\}} $text {lab=CHOP\}}]
    spit [file join $workdir gm_moved.sch] $text
    expr {[llength [differences [expected $sizes] [read_sch [file join $workdir gm_moved.sch]]]] > 0}
} -result 1

test gm-sch-1.4 {chopper.sch: four signal-chopper gates on PHI/PHIB and two dump switches on DUMP} -body {
    set have [read_sch [file join $root xschem chopper.sch]]
    set chopper [dict get $roles chopper]
    set dump [dict get $roles dump]
    set want [lsort -index 0 [list \
        [list xstraight_p $chopper {A INP B OUTP EN PHI ENB PHIB VDD VDD VSS VSS}] \
        [list xstraight_n $chopper {A INN B OUTN EN PHI ENB PHIB VDD VDD VSS VSS}] \
        [list xcrossed_p $chopper {A INP B OUTN EN PHIB ENB PHI VDD VDD VSS VSS}] \
        [list xcrossed_n $chopper {A INN B OUTP EN PHIB ENB PHI VDD VDD VSS VSS}] \
        [list xdump_p $dump {A INP B VCM EN DUMP ENB DUMPB VDD VDD VSS VSS}] \
        [list xdump_n $dump {A INN B VCM EN DUMP ENB DUMPB VDD VDD VSS VSS}]]]
    differences $want $have
} -result {}

test gm-sch-1.5 {the Gm's choppers and un-choppers are the library's gm_chopper size} -body {
    lsort -unique [lmap part {chop_in unchop_a unchop_b} {
        set spec [dict get $sizes device $part]
        expr {[gm_schematic::cell_name [dict get $spec generator] [dict get $spec params]] eq [dict get $roles gm_chopper]}
    }]
} -result 1

test gm-sch-1.6 {every cell of both schematics is listed in cells/ and signed off with the library} -body {
    set cells [lsort -unique [lmap i [concat [read_sch [file join $root xschem gm.sch]] [read_sch [file join $root xschem chopper.sch]]] {lindex $i 1}]]
    set out {}
    foreach cell $cells {
        if {$cell ni $listed} { lappend out "$cell not in cells/" }
        if {[string first "\"$cell\"" $toml] < 0} { lappend out "$cell not in signoff/primitives.toml" }
    }
    set out
} -result {}

test gm-sch-1.7 {no element other than library cells, labels and ports in either schematic} -body {
    set out {}
    foreach sch {gm chopper} {
        foreach {- sym} [regexp -all -inline -line {^C \{([^\}]+)\}} [slurp [file join $root xschem $sch.sch]]] {
            if {$sym in {lab_pin.sym iopin.sym}} continue
            if {[file rootname $sym] ni $listed} { lappend out "$sch: $sym" }
        }
    }
    set out
} -result {}

test gm-sch-1.8 {cell names from a generator's options, and one the library cannot name is refused} -body {
    list [gm_schematic::cell_name bpk::tgate {-wn 2.0 -wp 4.0 -l 0.15 -nf 2}] \
         [gm_schematic::cell_name bpk::mirror_id {-type n -w 0.42 -l 2.0 -ratio {8 9 1 1} -unit 2}] \
         [gm_schematic::cell_name bpk::diffpair_cc {-type n -w 0.5 -l 2.0 -nf 8}] \
         [catch {gm_schematic::cell_name bpk::capmim_array {-w 11}}]
} -result {tgate_n2p0_p4p0_l0p15_nf2 mirror_id_n_w0p42_l2p0_r8x9x1x1_u2 diffpair_cc_n_w0p5_l2p0_nf8 1}

test gm-sch-1.9 {a missing sizes file is refused} -body {
    catch {gm_schematic::read_sizes [file join $workdir no_such_sizes.tcl]} msg
    string match "*is missing*" $msg
} -result 1

test gm-sch-1.10 {the committed schematics are what the generator writes from today's sizes} -body {
    file mkdir [file join $workdir fresh]
    exec tclsh [file join $root design gm_schematic.tcl] -out [file join $workdir fresh]
    lmap f {gm.sch gm.sym chopper.sch chopper.sym} {
        expr {[slurp [file join $workdir fresh $f]] eq [slurp [file join $root xschem $f]]}
    }
} -result {1 1 1 1}

cleanupTests
