# bpk, the primitive library's shared procs (Magic Tcl, sky130A)

namespace eval bpk {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname $libdir]
    # build/, or a folder of the designer's own (make cell)
    variable outdir [file join $root build]
    variable cell ""
    variable ports {}
    variable in_magic [expr {[info commands ::magic::tech] ne "" || [info commands ::tech] ne ""}]
}
package provide bpk 1.0

source [file join $bpk::libdir rules.tcl]

# ---------------------------------------------------------------- numbers and grid

# Geometry is kept in integer nanometres, and Magic is given microns.

# A length in microns, as the user writes it, to integer nm. Refuses a garbled number and
# a value off the 5 nm manufacturing grid, naming the option.
proc bpk::um_to_nm {opt text} {
    if {![string is double -strict $text]} {
        error "$opt: '$text' is not a number (a length in um)"
    }
    set nm [expr {$text * 1000.0}]
    set r [expr {round($nm)}]
    if {abs($nm - $r) > 1e-6} {
        error "$opt: $text um is not a whole number of nm"
    }
    set grid [bpk::rules::get grid]
    if {$r % $grid != 0} {
        error "$opt: $text um is off the ${grid} nm manufacturing grid"
    }
    return $r
}

proc bpk::nm_to_um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Size text for a cell name: 0.42 -> 0p42, 1 -> 1p0, 0.15 -> 0p15
proc bpk::size_tag {nm} {
    set s [string trimright [format %.3f [expr {$nm / 1000.0}]] 0]
    if {[string index $s end] eq "."} { append s 0 }
    return [string map {. p} $s]
}

# ---------------------------------------------------------------- options

# Parse ARGS against SPEC for generator GEN. SPEC is a list of option entries
#   {name kind default ?min? ?max?}
# The default is written as the user would write the value (a len in um).
# kind: len (um, on grid, result in nm), int, enum (min holds the choices), list, bool,
# str. min and max of a len are in nm (numbers or rule names from bpk::rules). An unknown
# option, a missing value, a garbled number, a value off grid or past a limit fails with the
# option's name. Always accepts -kit (default sky130A), and loads that kit's rules.
proc bpk::options {gen spec arglist} {
    set opts [dict create kit sky130A]
    set kinds [dict create kit str]
    foreach entry $spec {
        lassign $entry name kind default
        dict set opts $name $default
        dict set kinds $name $kind
    }
    if {[llength $arglist] % 2 != 0} {
        error "$gen: options come in pairs (-name value): '$arglist'"
    }
    set given [dict create]
    foreach {k v} $arglist {
        if {[string index $k 0] ne "-" || ![dict exists $kinds [string range $k 1 end]]} {
            set known [lmap n [dict keys $kinds] {string cat - $n}]
            error "$gen: unknown option '$k' (known: [join $known {, }])"
        }
        dict set given [string range $k 1 end] $v
    }
    # the kit first: its rules give the minimums
    if {[dict exists $given kit]} { dict set opts kit [dict get $given kit] }
    if {[catch {bpk::rules::load [dict get $opts kit]} msg]} {
        error "$gen: -kit: $msg"
    }
    foreach entry $spec {
        lassign $entry name kind default min max
        set raw [expr {[dict exists $given $name] ? [dict get $given $name] : $default}]
        set o "$gen: -$name"
        switch -- $kind {
            len {
                set v [bpk::um_to_nm $o $raw]
                bpk::check_range $o $v $min $max um
            }
            int {
                if {![string is integer -strict $raw]} {
                    error "$o: '$raw' is not a whole number"
                }
                set v $raw
                bpk::check_range $o $v $min $max ""
            }
            enum {
                if {$raw ni $min} {
                    error "$o: '$raw' is not one of [join $min {, }]"
                }
                set v $raw
            }
            bool {
                if {$raw ni {0 1}} { error "$o: '$raw' is not 0 or 1" }
                set v $raw
            }
            list - str {
                set v $raw
            }
            default { error "bpk::options: kind '$kind' of option $name is not known" }
        }
        dict set opts $name $v
    }
    return $opts
}

proc bpk::limit_value {lim} {
    if {$lim eq ""} { return "" }
    if {[string is integer -strict $lim]} { return $lim }
    return [bpk::rules::get $lim]
}

proc bpk::check_range {o v min max unit} {
    set lo [bpk::limit_value $min]
    set hi [bpk::limit_value $max]
    set show [list apply {{unit nm} {
        expr {$unit eq "um" ? "[bpk::nm_to_um $nm] um" : $nm}
    }} $unit]
    if {$lo ne "" && $v < $lo} {
        set why [expr {[string is integer -strict $min] ? "" : " ([bpk::rules::where $min])"}]
        error "$o: [{*}$show $v] is below the minimum [{*}$show $lo]$why"
    }
    if {$hi ne "" && $v > $hi} {
        error "$o: [{*}$show $v] is above the maximum [{*}$show $hi]"
    }
}

# ---------------------------------------------------------------- cells in Magic

proc bpk::begin {cellname} {
    variable cell
    variable ports
    set cell $cellname
    set ports {}
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        cellname delete $cellname -noprompt
    }
    load $cellname -silent
    drc off
    box 0 0 0 0
}

# Paint or erase LAYER over the box x0 y0 x1 y1 (nm, any corner order).
proc bpk::box_nm {x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]; set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]; set yb [expr {max($y0, $y1)}]
    box [bpk::nm_to_um $xa]um [bpk::nm_to_um $ya]um [bpk::nm_to_um $xb]um [bpk::nm_to_um $yb]um
}

proc bpk::paint {layer x0 y0 x1 y1} {
    bpk::box_nm $x0 $y0 $x1 $y1
    uplevel #0 [list paint $layer]
}

proc bpk::erase {layer x0 y0 x1 y1} {
    bpk::box_nm $x0 $y0 $x1 $y1
    uplevel #0 [list erase $layer]
}

# A pin: a port label on metal LAYER over the box, made a port in the order the ports are
# declared (the netlist's order).
proc bpk::pin {name layer x0 y0 x1 y1} {
    variable ports
    bpk::box_nm $x0 $y0 $x1 $y1
    label $name c $layer
    if {$name ni $ports} {
        lappend ports $name
    }
    select area label
    port make [expr {[lsearch -exact $ports $name] + 1}]
    select clear
}

# Save the cell as build/mag/CELL.mag and build/gds/CELL.gds (no date stamp, so the same
# parameters give the same bytes).
proc bpk::finish {} {
    variable cell
    variable outdir
    file mkdir [file join $outdir mag] [file join $outdir gds]
    select top cell
    box values 0 0 0 0
    # save by name from inside the folder: a path would rename the cell to that path
    set here [pwd]
    cd [file join $outdir mag]
    save $cell
    cd $here
    gds nodatestamp yes
    gds write [file join $outdir gds $cell.gds]
    bpk::steady_gds [file join $outdir gds $cell.gds]
}

# Magic's 'gds nodatestamp' zeroes the creation date of the library and its structures but
# still writes the time of writing as their modification date: copy the zero date over it,
# so the same parameters give the same bytes.
proc bpk::steady_gds {file} {
    set f [open $file rb]
    set data [read $f]
    close $f
    set n [string length $data]
    set pos 0
    set out {}
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucucu len type kind
        if {$len < 4 || $pos + $len > $n} { error "bpk::steady_gds: $file: broken record at byte $pos" }
        set rec [string range $data $pos [expr {$pos + $len - 1}]]
        # BGNLIB (1) and BGNSTR (5): twelve 2-byte integers, two dates of six
        if {($type == 1 || $type == 5) && $kind == 2 && $len == 28} {
            set rec [string cat [string range $rec 0 15] [string range $rec 4 15]]
        }
        lappend out $rec
        incr pos $len
        if {$type == 4} break   ;# ENDLIB
    }
    set f [open $file wb]
    puts -nonewline $f [join $out {}][string range $data $pos end]
    close $f
}

# ---------------------------------------------------------------- contacts

# A contacted strip of TYPE (ndc pdc psc nsc) over x0..x1, y0..y1 (the contact area), with
# local interconnect over it and, when m1 is 1, mcon and metal1 strapped on top.
# The contact area's own enclosures are the caller's: this draws li and metal around it.
proc bpk::contact_strap {type x0 y0 x1 y1 {m1 1}} {
    bpk::paint $type $x0 $y0 $x1 $y1
    set lie [bpk::rules::get li_contact_encl_one]
    # li runs past the contact along the strip's long direction
    if {($x1 - $x0) >= ($y1 - $y0)} {
        bpk::paint li [expr {$x0 - $lie}] $y0 [expr {$x1 + $lie}] $y1
    } else {
        bpk::paint li $x0 [expr {$y0 - $lie}] $x1 [expr {$y1 + $lie}]
    }
    if {$m1} {
        bpk::paint mcon $x0 $y0 $x1 $y1
        set e [bpk::rules::get m1_mcon_encl]
        set e1 [bpk::rules::get m1_mcon_encl_one]
        if {($x1 - $x0) >= ($y1 - $y0)} {
            bpk::paint m1 [expr {$x0 - $e1}] [expr {$y0 - $e}] [expr {$x1 + $e1}] [expr {$y1 + $e}]
        } else {
            bpk::paint m1 [expr {$x0 - $e}] [expr {$y0 - $e1}] [expr {$x1 + $e}] [expr {$y1 + $e1}]
        }
    }
}

# A tap strip (ptap or ntap diffusion) over the box, contacted along its length, with li,
# and unless M1 is 0, mcon and a metal1 rail over the whole box. Returns the box.
proc bpk::tap_strip {kind x0 y0 x1 y1 {m1 1}} {
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    bpk::paint $diff $x0 $y0 $x1 $y1
    set c [bpk::tap_contact $x0 $y0 $x1 $y1]
    bpk::contact_strap $cont {*}$c 0
    if {$m1} {
        bpk::paint mcon {*}$c
        bpk::paint m1 $x0 $y0 $x1 $y1
    }
    return [list $x0 $y0 $x1 $y1]
}

# The contact area of a tap strip over the box: one contact wide, centred across the
# strip, and along it inside the tap's enclosure.
proc bpk::tap_contact {x0 y0 x1 y1} {
    set cw [bpk::rules::get contact_width]
    set along [bpk::rules::get tapc_encl_one]
    if {($x1 - $x0) >= ($y1 - $y0)} {
        set c0 [bpk::snap_down [expr {($y0 + $y1) / 2 - $cw / 2}]]
        return [list [expr {$x0 + $along}] $c0 [expr {$x1 - $along}] [expr {$c0 + $cw}]]
    }
    set c0 [bpk::snap_down [expr {($x0 + $x1) / 2 - $cw / 2}]]
    return [list $c0 [expr {$y0 + $along}] [expr {$c0 + $cw}] [expr {$y1 - $along}]]
}

proc bpk::snap_down {nm} {
    set g [bpk::rules::get grid]
    return [expr {int(floor(double($nm) / $g)) * $g}]
}

proc bpk::snap_up {nm} {
    set g [bpk::rules::get grid]
    return [expr {int(ceil(double($nm) / $g)) * $g}]
}

# A via1 (metal1 to metal2) over the box.
proc bpk::via1 {x0 y0 x1 y1} {
    bpk::paint via1 $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------- the MOS finger row

# Rule values that every transistor floorplan uses, as a dict for `dict with`:
#   via m1v m2v    via1 and the metal1/metal2 extension past it along a wire
#   m1s m2s        metal spacing;  cw  the contact;  pge  poly past the gate
#   pcd            poly contact to diffusion (farther from p+)
#   nw_encl        n-well round p-diffusion and n-tap;  rail_h  a contacted tap rail's height
proc bpk::mos_floorplan_rules {type} {
    set pcd [bpk::rules::get pc_diff_space]
    if {$type eq "p"} { set pcd [expr {max($pcd, [bpk::rules::get pc_pdiff_space])}] }
    set cw [bpk::rules::get contact_width]
    return [dict create \
        via [bpk::rules::get via1_width] \
        m1v [bpk::rules::get m1_via1_encl_one] \
        m2v [bpk::rules::get m2_via1_encl_one] \
        m1s [bpk::rules::get m1_space] \
        m2s [bpk::rules::get m2_space] \
        cw $cw \
        pge [bpk::rules::get poly_gate_ext] \
        pcd $pcd \
        nw_encl [expr {max([bpk::rules::get nwell_pdiff_encl], [bpk::rules::get nwell_ntap_encl])}] \
        rail_h [expr {2 * $cw}]]
}


# Geometry of a row of gate fingers over one diffusion, in nm, with the strips between them
# contacted. Every generator that places transistors uses this, so they share one pitch.
#   strip: contacted source/drain width between two gates (contact plus its gate spacing)
#   pitch: gate to gate
proc bpk::row_pitch {l} {
    set strip [expr {[bpk::rules::get contact_width] + 2 * [bpk::rules::get contact_gate_space]}]
    return [list $strip [expr {$strip + $l}]]
}

# bpk::mos_row: one diffusion with gate fingers and contacted strips, drawn at x0, y0 (the
# diffusion's lower left), and wired up to metal2 buses.
#   -type n|p       nfet or pfet (the caller draws the n-well)
#   -w -l           finger width and gate length (nm)
#   -strips {...}   net of each source/drain strip, left to right (fingers + 1)
#   -gates {...}    net of each gate finger, left to right
#   -flip 0|1       0: gate contacts above the diffusion, strip stubs go down;
#                   1: mirrored, gate contacts below, strip stubs go up
#   -buses {net {ylo yhi} ...}  metal2 tracks (global y) that strips and gates of that net
#                   reach with a metal1 stub and a via1; a net with no track gets no stub
# Adjacent gates of one net share a poly bar and one poly contact at the bar's centre.
# Gates at a row end whose net is the end strip's (dummies) take their poly contact over that
# strip and are tied to it in li, so a dummy has gate, source and drain on one net.
# Returns a dict: x0 x1 (diffusion), gate_ext (the poly contact side's extent from the
# diffusion edge), stub_x {net {x ...}}, finger_x (each gate's centre, left to right) and
# finger_y (the row's centre line).
proc bpk::mos_row {args} {
    array set o {-type n -w 420 -l 150 -x 0 -y 0 -strips {} -gates {} -flip 0 -buses {}}
    array set o $args
    set n [llength $o(-gates)]
    if {[llength $o(-strips)] != $n + 1} {
        error "bpk::mos_row: $n gates need [expr {$n + 1}] strips, got [llength $o(-strips)]"
    }
    set w $o(-w); set l $o(-l)
    lassign [bpk::row_pitch $l] strip pitch
    set diff [expr {$o(-type) eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$o(-type) eq "n" ? "nmos" : "pmos"}]
    set dcont [expr {$o(-type) eq "n" ? "ndc" : "pdc"}]
    set cgs [bpk::rules::get contact_gate_space]
    set cw [bpk::rules::get contact_width]
    set dce [bpk::rules::get diffc_encl_one]
    set lie [bpk::rules::get li_contact_encl_one]
    set m1e [bpk::rules::get m1_mcon_encl]
    set via [bpk::rules::get via1_width]
    set m1v [bpk::rules::get m1_via1_encl_one]
    set pge [bpk::rules::get poly_gate_ext]
    set pce [bpk::rules::get pc_encl]
    set pce1 [bpk::rules::get pc_encl_one]
    # the poly contact keeps its distance from the diffusion (more from p+)
    set pcd [bpk::rules::get pc_diff_space]
    if {$o(-type) eq "p"} { set pcd [expr {max($pcd, [bpk::rules::get pc_pdiff_space])}] }
    set stubw $via

    # local frame: diffusion from y=0 to y=w, gate contacts above; mirrored when -flip 1
    set x0 $o(-x); set y0 $o(-y); set flip $o(-flip)
    set Y [list apply {{y0 w flip y} {expr {$flip ? $y0 + $w - $y : $y0 + $y}}} $y0 $w $flip]
    set P [list apply {{Y layer xa ya xb yb} {
        bpk::paint $layer $xa [{*}$Y $ya] $xb [{*}$Y $yb]
    }} $Y]

    set width [expr {($n + 1) * $strip + $n * $l}]
    {*}$P $diff $x0 0 [expr {$x0 + $width}] $w

    # strips: contact column, li, mcon, metal1 stub
    set stub_x [dict create]
    for {set i 0} {$i <= $n} {incr i} {
        set sx [expr {$x0 + $i * $pitch}]
        set cx0 [expr {$sx + $cgs}]; set cx1 [expr {$cx0 + $cw}]
        {*}$P $dcont $cx0 $dce $cx1 [expr {$w - $dce}]
        {*}$P li $cx0 [expr {$dce - $lie}] $cx1 [expr {$w - $dce + $lie}]
        {*}$P mcon $cx0 $dce $cx1 [expr {$w - $dce}]
        set mid [expr {$sx + $strip / 2}]
        set m1e1 [bpk::rules::get m1_mcon_encl_one]
        {*}$P m1 [expr {$mid - $stubw / 2}] [expr {$dce - $m1e1}] [expr {$mid + $stubw / 2}] [expr {$w - $dce + $m1e1}]
        dict lappend stub_x [lindex $o(-strips) $i] $mid
    }
    # gates
    set pc_lo [expr {$w + $pcd}]
    set pc_hi [expr {$pc_lo + $cw}]
    set bar_lo [expr {$pc_lo - $pce}]
    set bar_hi [expr {$pc_hi + $pce}]
    for {set i 0} {$i < $n} {incr i} {
        set gx [expr {$x0 + $strip + $i * $pitch}]
        {*}$P $fet $gx 0 [expr {$gx + $l}] $w
        {*}$P poly $gx -$pge [expr {$gx + $l}] 0
        {*}$P poly $gx $w [expr {$gx + $l}] $bar_lo
    }
    # gate groups: runs of adjacent gates on one net
    set groups {}
    set i 0
    while {$i < $n} {
        set j $i
        while {$j + 1 < $n && [lindex $o(-gates) [expr {$j + 1}]] eq [lindex $o(-gates) $i]} { incr j }
        lappend groups [list $i $j]
        set i [expr {$j + 1}]
    }
    set gate_x [dict create]
    foreach g $groups {
        lassign $g i j
        set net [lindex $o(-gates) $i]
        set gl [expr {$x0 + $strip + $i * $pitch}]
        set gr [expr {$x0 + $strip + $j * $pitch + $l}]
        set pcx [expr {($gl + $gr) / 2}]
        set tie ""
        # gates at a row end on the end strip's net are dummies: contact them over that
        # strip (the poly bar reaches past the strip, so only an end strip, with no gate
        # beyond it, can take the contact)
        if {$i == 0 && $net eq [lindex $o(-strips) 0]} {
            set tie 0
        } elseif {$j == $n - 1 && $net eq [lindex $o(-strips) $n]} {
            set tie $n
        }
        if {$tie ne ""} {
            set pcx [expr {$x0 + $tie * $pitch + $strip / 2}]
        }
        set pcx [bpk::snap_down [expr {$pcx - $cw / 2}]]
        set pcx1 [expr {$pcx + $cw}]
        # poly bar over the group and the contact, enclosing the contact
        set bl [expr {min($gl, $pcx - $pce1)}]
        set br [expr {max($gr, $pcx1 + $pce1)}]
        {*}$P poly $bl $bar_lo $br $bar_hi
        {*}$P pc $pcx $pc_lo $pcx1 $pc_hi
        set lw [expr {$cw / 2 + $lie + 10}]
        set pmid [expr {$pcx + $cw / 2}]
        {*}$P li [expr {$pmid - $lw}] $pc_lo [expr {$pmid + $lw}] $pc_hi
        if {$tie ne ""} {
            # li down onto the strip's li
            {*}$P li $pcx [expr {$w - $dce}] $pcx1 $pc_hi
            continue
        }
        {*}$P mcon $pcx $pc_lo $pcx1 $pc_hi
        # metal1 over the gate contact: the wider enclosure across, so it keeps clear of
        # the strips' metal below
        set m1e1 [bpk::rules::get m1_mcon_encl_one]
        {*}$P m1 [expr {$pcx - $m1e1}] [expr {$pc_lo - $m1e}] [expr {$pcx1 + $m1e1}] [expr {$pc_hi + $m1e}]
        dict lappend gate_x $net $pmid
    }
    # stubs to the metal2 buses
    set xs [list $x0 [expr {$x0 + $width}]]
    foreach {net span} $o(-buses) {
        lassign $span blo bhi
        set xlist {}
        if {[dict exists $stub_x $net]} {
            foreach mid [dict get $stub_x $net] {
                set from [{*}$Y [expr {$w / 2}]]
                lappend xlist $mid $from
            }
        }
        if {[dict exists $gate_x $net]} {
            foreach mid [dict get $gate_x $net] {
                lappend xlist $mid [{*}$Y [expr {($pc_lo + $pc_hi) / 2}]]
            }
        }
        foreach {mid from} $xlist {
            # the stub runs from its strip or contact to the far edge of the track, past the via
            if {$from > $bhi} {
                set ya [expr {$blo - $m1v}]; set yb $from
            } else {
                set ya $from; set yb [expr {$bhi + $m1v}]
            }
            bpk::paint m1 [expr {$mid - $stubw / 2}] $ya [expr {$mid + $stubw / 2}] $yb
            bpk::via1 [expr {$mid - $via / 2}] $blo [expr {$mid + $via / 2}] $bhi
            lappend xs [expr {$mid - $via / 2 - [bpk::rules::get m2_via1_encl_one]}] \
                [expr {$mid + $via / 2 + [bpk::rules::get m2_via1_encl_one]}]
        }
        if {[llength $xlist]} {
            set xa [tcl::mathfunc::min {*}[lmap {m f} $xlist {set m}]]
            set xb [tcl::mathfunc::max {*}[lmap {m f} $xlist {set m}]]
            bpk::paint m2 [expr {$xa - $via / 2 - [bpk::rules::get m2_via1_encl_one]}] $blo \
                [expr {$xb + $via / 2 + [bpk::rules::get m2_via1_encl_one]}] $bhi
        }
    }
    # where each gate finger sits (global nm, its centre), left to right, for centroid checks
    set finger_x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend finger_x [expr {$x0 + $strip + $i * $pitch + $l / 2.0}]
    }
    return [dict create x0 $x0 x1 [expr {$x0 + $width}] width $width \
        pc_lo $pc_lo pc_hi $pc_hi bar_hi $bar_hi pge $pge stub_x $stub_x gate_x $gate_x \
        finger_x $finger_x finger_y [expr {$y0 + $w / 2.0}]]
}

# ---------------------------------------------------------------- latch-up taps

# The parts of DIFFS (boxes, nm) that lie farther than REACH from every box of CONTACTS, as
# boxes; none when every diffusion is within reach. Magic grows each tap contact as a
# square, so the distance is the larger of |dx| and |dy|. Wells are left out because no
# generator puts a well edge between a row and its taps.
proc bpk::beyond_reach {diffs contacts reach} {
    set grown [lmap c $contacts {
        lassign $c x0 y0 x1 y1
        list [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]
    }]
    set out {}
    foreach d $diffs {
        lassign $d dx0 dy0 dx1 dy1
        set xs [list $dx0 $dx1]
        set ys [list $dy0 $dy1]
        foreach g $grown {
            lassign $g gx0 gy0 gx1 gy1
            foreach x [list $gx0 $gx1] { if {$x > $dx0 && $x < $dx1} { lappend xs $x } }
            foreach y [list $gy0 $gy1] { if {$y > $dy0 && $y < $dy1} { lappend ys $y } }
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
                set mx [expr {($xa + $xb) / 2.0}]
                set my [expr {($ya + $yb) / 2.0}]
                set near 0
                foreach g $grown {
                    lassign $g gx0 gy0 gx1 gy1
                    if {$mx >= $gx0 && $mx <= $gx1 && $my >= $gy0 && $my <= $gy1} { set near 1; break }
                }
                if {!$near} { lappend out [list $xa $ya $xb $yb] }
            }
        }
    }
    return $out
}

# Fails, naming OPT of generator GEN, when a diffusion of a TYPE (n or p) device lies beyond
# the latch-up reach of every tap contact. WHAT says which parameters made it so.
proc bpk::check_reach {gen opt what type diffs contacts} {
    set rule [expr {$type eq "n" ? "lu_ptap_reach" : "lu_ntap_reach"}]
    set reach [bpk::rules::get $rule]
    set gaps [bpk::beyond_reach $diffs $contacts $reach]
    if {![llength $gaps]} return
    lassign [lindex $gaps 0] x0 y0 x1 y1
    set tap [expr {$type eq "n" ? "p-tap" : "n-tap"}]
    error "$gen: -$opt: with $what, [string toupper $type]-diffusion lies farther than\
        [bpk::nm_to_um $reach] um from every $tap contact ([bpk::rules::where $rule]),\
        from ([bpk::nm_to_um $x0], [bpk::nm_to_um $y0]) to ([bpk::nm_to_um $x1], [bpk::nm_to_um $y1]) um"
}

# Tap columns of KIND on both sides of a row whose diffusion spans X0..X1: diffusion, li
# and metal1 from Y0 to Y1 (so they can overlap a rail's), contacted from CY0 to CY1, one
# diffusion space clear of the row. Returns {boxes contacts}, two of each, left first.
proc bpk::side_taps {kind x0 x1 y0 y1 cy0 cy1 {draw 1}} {
    set gap [bpk::rules::get diff_space]
    set cw [bpk::rules::get contact_width]
    set tw [expr {2 * $cw}]
    set boxes [list \
        [list [expr {$x0 - $gap - $tw}] $y0 [expr {$x0 - $gap}] $y1] \
        [list [expr {$x1 + $gap}] $y0 [expr {$x1 + $gap + $tw}] $y1]]
    set contacts {}
    foreach b $boxes {
        lassign $b xa - xb -
        set c [list [expr {$xa + ($tw - $cw) / 2}] $cy0 [expr {$xa + ($tw + $cw) / 2}] $cy1]
        lappend contacts $c
        if {!$draw} continue
        bpk::paint [expr {$kind eq "ptap" ? "psd" : "nsd"}] {*}$b
        bpk::paint li {*}$b
        bpk::paint m1 {*}$b
        bpk::paint [expr {$kind eq "ptap" ? "psc" : "nsc"}] {*}$c
        bpk::paint mcon {*}$c
    }
    return [list $boxes $contacts]
}

# ---------------------------------------------------------------- matched rows

# The nets of a matched row built from two-finger units S|g D g|S, with DUMMIES single
# fingers at each end. Every unit boundary is a source strip, so units of different devices
# sit side by side in any order (interdigitated or common-centroid); a dummy has gate,
# source and drain on the source net (mos_row ties the dummies at each row end, one gate
# group, to that end's strip).
#   units: list of {drain gate}, one a unit, left to right
# Returns a dict: strips, gates (for mos_row) and owner (each gate's drain net, or
# "dummy"), so a caller can find each device's fingers in the placement.
proc bpk::unit_row {units source dummies} {
    set strips [list $source]
    set gates {}
    set owner {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates $source; lappend owner dummy; lappend strips $source
    }
    foreach u $units {
        lassign $u drain gate
        lappend gates $gate $gate
        lappend owner $drain $drain
        lappend strips $drain $source
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates $source; lappend owner dummy; lappend strips $source
    }
    return [dict create strips $strips gates $gates owner $owner]
}

# The fingers of a placed row as {owner x y} (nm), from mos_row's result and unit_row's
# owners; dummies left out.
proc bpk::row_fingers {row owners} {
    set out {}
    foreach x [dict get $row finger_x] who $owners {
        if {$who ne "dummy"} { lappend out [list $who $x [dict get $row finger_y]] }
    }
    return $out
}

# Centroid of each owner's fingers: a dict owner -> {x y count} (nm).
proc bpk::centroids {fingers} {
    set sum [dict create]
    foreach f $fingers {
        lassign $f who x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "bpk::centroids: finger '$f' has no x and y"
        }
        if {![dict exists $sum $who]} { dict set sum $who {0.0 0.0 0} }
        lassign [dict get $sum $who] sx sy n
        dict set sum $who [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$n + 1}]]
    }
    set out [dict create]
    dict for {who s} $sum {
        lassign $s sx sy n
        dict set out $who [list [expr {$sx / $n}] [expr {$sy / $n}] $n]
    }
    return $out
}

# The distance (nm, the larger of |dx| and |dy|) between the centroids of A's and B's
# fingers. Fails when either has no finger, or when their finger counts differ (a
# common-centroid pair has equal devices).
proc bpk::centroid_offset {fingers a b} {
    set c [bpk::centroids $fingers]
    foreach who [list $a $b] {
        if {![dict exists $c $who]} { error "bpk::centroid_offset: no finger of $who" }
    }
    lassign [dict get $c $a] ax ay an
    lassign [dict get $c $b] bx by bn
    if {$an != $bn} {
        error "bpk::centroid_offset: $a has $an fingers and $b has $bn"
    }
    return [expr {max(abs($ax - $bx), abs($ay - $by))}]
}

# Fails unless A's and B's fingers share one centroid within the manufacturing grid;
# returns the distance (nm).
proc bpk::common_centroid {fingers a b} {
    set off [bpk::centroid_offset $fingers $a $b]
    set g [bpk::rules::get grid]
    if {$off > $g} {
        error "not common-centroid: the centroids of $a and $b are [format %.1f $off] nm apart (more than the $g nm grid)"
    }
    return $off
}

# A strap column: vertical metal1 from X0 to X1 (nm) joining the metal2 TRACKS it lists
# ({lo hi} each) with a via1 at each; the tracks must reach across the column (the caller
# paints them), and the column runs past the outer vias by the via's metal1 enclosure.
# Matched cells draw one for each net on each side, placed so the layout's symmetry maps
# one net's column onto the other's.
proc bpk::strap_column {x0 x1 tracks} {
    set m1v [bpk::rules::get m1_via1_encl_one]
    set los {}; set his {}
    foreach t $tracks {
        lassign $t lo hi
        bpk::via1 $x0 $lo $x1 $hi
        lappend los $lo; lappend his $hi
    }
    bpk::paint m1 $x0 [expr {[tcl::mathfunc::min {*}$los] - $m1v}] \
        $x1 [expr {[tcl::mathfunc::max {*}$his] + $m1v}]
}

# ---------------------------------------------------------------- writers

# Symbols and netlists go to $viewdir/xschem and $viewdir/spice ($outdir/views when empty).
# A cell made outside the project's lists sets both folders and its own rebuild command.
namespace eval bpk {
    variable viewdir ""
    variable rebuild "make cells, then make update-views"
}

proc bpk::view_dir {kind} {
    variable outdir
    variable viewdir
    set base [expr {$viewdir eq "" ? [file join $outdir views] : $viewdir}]
    return [file join $base $kind]
}

# The netlist: a .subckt with PORTS in order and the device LINES. It is written from the
# parameters, never extracted from the layout, so LVS compares two independent descriptions.
# GENERATOR names the file and proc that wrote it.
proc bpk::write_spice {cellname ports lines generator about} {
    variable rebuild
    set dir [bpk::view_dir spice]
    file mkdir $dir
    set f [open [file join $dir $cellname.spice] w]
    fconfigure $f -translation lf
    puts $f "* Generated by $generator; do not edit (rebuild: $rebuild)."
    puts $f "* $cellname: $about"
    puts $f ".subckt $cellname [join $ports { }]"
    foreach line $lines { puts $f $line }
    puts $f ".ends $cellname"
    close $f
    return [file join $dir $cellname.spice]
}

# The .subckt block of a written netlist, as the value of a symbol's spice_sym_def.
# xschem unescapes braces there but drops quotes and backslashes, so those are refused.
proc bpk::sym_def {cellname} {
    set file [file join [bpk::view_dir spice] $cellname.spice]
    if {![file exists $file]} {
        error "bpk::write_sym: $cellname: no netlist $file (write_spice comes first)"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    if {![regexp -nocase -lineanchor "^\\.subckt $cellname .*^\\.ends $cellname\$" $text block]} {
        error "bpk::write_sym: $file holds no .subckt $cellname"
    }
    if {[regexp {["\\]} $block]} {
        error "bpk::write_sym: $file: a quote or backslash cannot go into an xschem symbol"
    }
    return [bpk::sym_text $block]
}

# Text inside a symbol's braces, with its own braces escaped.
proc bpk::sym_text {text} {
    return [string map [list "\{" "\\\{" "\}" "\\\}"] $text]
}

# The xschem symbol: a box with the ports on its left side in netlist order (pins in the
# order they appear in the file are the order xschem netlists them). It carries the cell's
# .subckt in spice_sym_def, so a schematic that places it netlists and simulates with no
# .include, wherever the symbol was found.
proc bpk::write_sym {cellname ports generator about} {
    variable rebuild
    set def [bpk::sym_def $cellname]
    set dir [bpk::view_dir xschem]
    file mkdir $dir
    set f [open [file join $dir $cellname.sym] w]
    fconfigure $f -translation lf
    puts $f "v {xschem version=3.4.5 file_version=1.2"
    puts $f [bpk::sym_text "* Generated by $generator; do not edit (rebuild: $rebuild)."]
    puts $f [bpk::sym_text "* $cellname: $about"]
    puts $f "}"
    puts $f "G {}"
    puts $f "K {type=subcircuit"
    puts $f "format=\"@name @pinlist $cellname\""
    puts $f "template=\"name=x1\""
    puts $f "spice_sym_def=\"$def\""
    puts $f "}"
    puts $f "V {}"
    puts $f "S {}"
    puts $f "E {}"
    set n [llength $ports]
    set h [expr {20 * $n + 20}]
    puts $f "L 4 -80 -20 80 -20 {}"
    puts $f "L 4 -80 [expr {$h - 20}] 80 [expr {$h - 20}] {}"
    puts $f "L 4 -80 -20 -80 [expr {$h - 20}] {}"
    puts $f "L 4 80 -20 80 [expr {$h - 20}] {}"
    set y 0
    foreach p $ports {
        puts $f "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$p dir=inout}"
        puts $f "L 7 -100 $y -80 $y {}"
        puts $f "T {$p} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    puts $f "T {@symname} -75 [expr {$h - 16}] 0 0 0.2 0.2 {}"
    puts $f "T {@name} -75 -36 0 0 0.2 0.2 {}"
    close $f
    return [file join $dir $cellname.sym]
}

# A MOS device line for the netlist: one line for FINGERS fingers of width W (nm) each.
# Drawn fingers are separate devices in the layout; netgen adds parallel ones, so the
# netlist states each finger once with m.
proc bpk::mos_line {name d g s b type w l fingers} {
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    return "X$name $d $g $s $b $model L=[bpk::nm_to_um $l] W=[bpk::nm_to_um $w] nf=1 m=$fingers"
}
