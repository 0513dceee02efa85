# Cell list of the primitive library, and the size of each role in the path

namespace eval bpk::cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable list {}
    variable role [dict create]
    # where each cell is listed (file:line), for the build's messages
    variable where [dict create]
}

# add NAME GENERATOR ?-option value ...?
proc bpk::cells::add {name gen args} {
    variable list
    variable where
    variable root
    set frame [info frame -1]
    set at ?
    if {[dict exists $frame file]} {
        set file [dict get $frame file]
        if {[string first $root/ $file] == 0} { set file [string range $file [string length $root/] end] }
        set at $file:[dict get $frame line]
    }
    if {[dict exists $list $name]} {
        error "cells: $name is listed twice ($at and [dict get $where $name])"
    }
    dict set list $name [list $gen {*}$args]
    dict set where $name $at
}

# Build the listed cells (ONLY, when given). A generator that fails names the cell and where
# it is listed.
proc bpk::cells::build {{only {}}} {
    variable list
    variable where
    dict for {name call} $list {
        if {[llength $only] && $name ni $only} continue
        if {[catch {{*}[lindex $call 0] $name {*}[lrange $call 1 end]} msg options]} {
            set at [expr {[dict exists $where $name] ? [dict get $where $name] : "?"}]
            return -options $options "cell $name (listed at $at): $msg"
        }
        puts "built $name"
    }
}

# tgate: minimum widths, the former chopper size, the chopper's, the dump and reset switch
# The chopper moved from 1/2 um to 1.5/3 um because the smaller switch reads just over 200 kOhm
# near 0.85 V at ss, 0 C, 1.62 V (doc/library.md).
bpk::cells::add tgate_n0p42_p0p84_l0p15    bpk::tgate -wn 0.42 -wp 0.84 -l 0.15
bpk::cells::add tgate_n1p0_p2p0_l0p15      bpk::tgate -wn 1.0 -wp 2.0 -l 0.15
bpk::cells::add tgate_n1p5_p3p0_l0p15      bpk::tgate -wn 1.5 -wp 3.0 -l 0.15
bpk::cells::add tgate_n2p0_p4p0_l0p15_nf2  bpk::tgate -wn 2.0 -wp 4.0 -l 0.15 -nf 2
dict set bpk::cells::role chopper tgate_n1p5_p3p0_l0p15

# ---- guardring: p-tap, n-tap in n-well, n-tap over deep n-well; small, medium, the path's
#      (only the fixtures below are signed off; the bare rings serve the own checks)
bpk::cells::add guardring_ptap_2p0x2p0_r0p29      bpk::guardring -type ptap -w 2.0 -h 2.0 -width 0.29
bpk::cells::add guardring_ptap_10p0x6p0_r0p34     bpk::guardring -type ptap -w 10.0 -h 6.0 -width 0.34
bpk::cells::add guardring_ptap_40p0x30p0_r0p5     bpk::guardring -type ptap -w 40.0 -h 30.0 -width 0.5
bpk::cells::add guardring_ntap_2p0x2p0_r0p29      bpk::guardring -type ntap -w 2.0 -h 2.0 -width 0.29
bpk::cells::add guardring_ntap_10p0x6p0_r0p34     bpk::guardring -type ntap -w 10.0 -h 6.0 -width 0.34
bpk::cells::add guardring_ntap_40p0x30p0_r0p5     bpk::guardring -type ntap -w 40.0 -h 30.0 -width 0.5
bpk::cells::add guardring_ntapdnw_3p0x3p0_r0p34   bpk::guardring -type ntap -dnw 1 -w 3.0 -h 3.0 -width 0.34
bpk::cells::add guardring_ntapdnw_10p0x6p0_r0p34  bpk::guardring -type ntap -dnw 1 -w 10.0 -h 6.0 -width 0.34
bpk::cells::add guardring_ntapdnw_40p0x30p0_r0p5  bpk::guardring -type ntap -dnw 1 -w 40.0 -h 30.0 -width 0.5
# larger than a block needs
bpk::cells::add guardring_ptap_120p0x80p0_r0p5    bpk::guardring -type ptap -w 120.0 -h 80.0 -width 0.5
bpk::cells::add guardring_ntapdnw_200p0x150p0_r1p0 bpk::guardring -type ntap -dnw 1 -w 200.0 -h 150.0 -width 1.0

# each ring round a device, as it is used: signoff's lvs judges these. The small rings
# hold one transistor; from 10 x 6 um up they hold a transmission gate (the chopper's from
# 40 x 30 um up).
foreach {name args} {
    guardring_ptap_2p0x2p0_r0p29_nfet       {-type ptap -w 2.0 -h 2.0 -width 0.29}
    guardring_ptap_10p0x6p0_r0p34_tgate     {-type ptap -w 10.0 -h 6.0 -width 0.34 -device tgate}
    guardring_ptap_40p0x30p0_r0p5_tgate     {-type ptap -w 40.0 -h 30.0 -width 0.5 -device tgate -fw 1.0}
    guardring_ptap_120p0x80p0_r0p5_tgate    {-type ptap -w 120.0 -h 80.0 -width 0.5 -device tgate -fw 1.0}
    guardring_ntap_2p0x2p0_r0p29_pfet       {-type ntap -w 2.0 -h 2.0 -width 0.29}
    guardring_ntap_10p0x6p0_r0p34_tgate     {-type ntap -w 10.0 -h 6.0 -width 0.34 -device tgate}
    guardring_ntap_40p0x30p0_r0p5_tgate     {-type ntap -w 40.0 -h 30.0 -width 0.5 -device tgate -fw 1.0}
    guardring_ntapdnw_3p0x3p0_r0p34_nfet    {-type ntap -dnw 1 -w 3.0 -h 3.0 -width 0.34}
    guardring_ntapdnw_10p0x6p0_r0p34_tgate  {-type ntap -dnw 1 -w 10.0 -h 6.0 -width 0.34 -device tgate}
    guardring_ntapdnw_40p0x30p0_r0p5_tgate  {-type ntap -dnw 1 -w 40.0 -h 30.0 -width 0.5 -device tgate -fw 1.0}
    guardring_ntapdnw_200p0x150p0_r1p0_tgate {-type ntap -dnw 1 -w 200.0 -h 150.0 -width 1.0 -device tgate -fw 1.0}
} {
    bpk::cells::add $name bpk::guardring_fixture {*}$args
}
