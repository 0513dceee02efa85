# sky130A design rules the bpk generators draw to, in nanometres

namespace eval bpk::rules {
    variable value [dict create]
    variable source [dict create]
    variable kit ""
    variable techfile ""

    # Read from Magic's technology file by rule name, so a kit update moves the layout with
    # it. A contact type's "width" there is the whole drawn contact area (cut and both
    # enclosures), because Magic cuts contacts only on GDS output.
    # name            statement  rule id        text that must appear in the statement
    variable from_tech {
        diff_width        width    diff/tap.1    {*ndiff}
        diff_space        spacing  diff/tap.3    {alldifflv}
        fet_width_min     edge4way diff/tap.2    {allfetsstd}
        ndiff_nwell_space spacing  diff/tap.9    {*ndiff}
        ptap_nwell_space  spacing  diff/tap.11   {*psd}
        nwell_ntap_encl   surround diff/tap.10   {*nsd}
        nwell_pdiff_encl  surround diff/tap.8    {*pdiff}
        nwell_width       width    nwell.1       {allnwell}
        nwell_space       spacing  nwell.2a      {allnwell}
        dnwell_width      width    dnwell.2      {dnwell}
        dnwell_nwell_space spacing nwell.7       {dnwell}
        poly_width        width    poly.1a       {allpoly}
        poly_space        spacing  poly.2        {allpoly}
        poly_diff_space   spacing  poly.4        {allpolynonfet}
        poly_tap_space    spacing  poly.5        {*psd}
        diff_gate_ext     overhang poly.7        {*ndiff}
        poly_gate_ext     overhang poly.8        {allfetsstd}
        contact_width     width    licon.1       {ndc/li}
        contact_space     spacing  licon.2       {allndiffcont allndiffcont}
        pc_diff_space     spacing  licon.14      {pc alldiff}
        pc_pdiff_space    spacing  licon.9       {pc allpdifflv}
        contact_gate_space spacing licon.11      {ndc,pdc nfet}
        diffc_encl        surround licon.5a      {ndc/a}
        diffc_encl_one    surround licon.5c      {ndc/a}
        tapc_encl_one     surround licon.7       {psc/a}
        pc_encl           surround licon.8       {pc/a}
        pc_encl_one       surround licon.8a      {pc/a}
        li_width          width    li.1          {*li}
        li_space          spacing  li.3          {*locali}
        li_contact_encl_one surround li.5        {ndc/li}
        li_area           area     li.6          {allli,*obsli}
        mcon_width        width    mcon.1        {mcon/m1}
        mcon_space        spacing  mcon.2        {mcon/m1}
        m1_mcon_encl      surround met1.4        {mcon/m1}
        m1_mcon_encl_one  surround met1.5        {mcon/m1}
        m1_width          width    met1.1        {*m1}
        m1_space          spacing  met1.2        {allm1}
        m1_area           area     met1.6        {allm1}
        via1_width        width    {via.1a + 2 * via.4a} {v1/m1}
        via1_space        spacing  {via.2 - 2 * via.4a}  {v1 v1}
        m1_via1_encl_one  surround {via.5a - via.4a}     {v1/m1}
        m2_via1_encl_one  surround {met2.5 - met2.4}     {v1/m2}
        m2_width          width    met2.1        {allm2}
        m2_space          spacing  met2.2        {allm2}
        m2_area           area     met2.6        {allm2}
        via2_width        width    {via2.1a + 2 * via2.4} {v2/m2}
        via2_space        spacing  {via2.2 - 2 * via2.4}  {v2 v2}
        m2_via2_encl_one  surround {via2.4a - via2.4} {v2/m2}
        m3_via2_encl      surround met3.4        {v2/m3}
        m3_width          width    met3.1        {allm3}
        m3_space          spacing  met3.2        {allm3}
        m3_area           area     met3.6        {allm3}
        via3_width        width    {via3.1 + 2 * via3.4} {v3/m3}
        via3_space        spacing  {via3.2 - 2 * via3.4}  {v3 v3}
        m3_via3_encl_one  surround {via3.5 - via3.4} {v3/m3}
        m4_via3_encl      surround {met4.3 - via3.4} {v3/m4}
        m4_mimcc_encl_one surround {met4.3 - via3.4} {mimcc/m4}
        m4_area           area     met4.4a       {allm4}
        mim_space         spacing  capm.2a       {*mimcap *mimcap}
        m3_mim_encl       surround capm.3        {*mimcap *metal3}
        mim_mimcc_encl    surround {capm.4 - via3.4} {*mimcc *mimcap}
        mim_via3_space    spacing  {capm.5 - via3.4} {*mimcap via3}
        mim_via2_space    spacing  {capm.8 - via2.4} {via2 *mimcap}
        mim_m3_space      spacing  capm.11       {*metal3 *mimcap}
        m4_width          width    met4.1        {allm4}
        m4_space          spacing  met4.2        {allm4}
    }

    # Rules that Magic checks only through CIF layers, or that the generators need as a
    # design choice on top of the kit's minimum. Values from the kit's design rule manual.
    variable named {
        nwell_dnwell_encl_out  400   {nwell.5a: n-well overlap of deep n-well, outside}
        nwell_dnwell_encl_in   1030  {nwell.5a: n-well overlap of deep n-well, inside}
        grid                   5     {manufacturing grid (x.1)}
        mim_width_min          2000  {capm.1: cap_mim_m3_1 minimum width, as the kit's generator states it}
        mim_plate_space        1200  {capm.2b: bottom plates (MiM cap grown by capm.3) apart, the kit's KLayout deck}
        mim_length_max         20000 {capm.6: MiM cap length or width at most 20 um, the kit's KLayout deck}
    }

    # guard rings and shielded routes
    variable named_rings {
        m1_hole_area           140000 {met1.7: metal1 hole area (um2 x 1e6), checked by Magic only through CIF}
        psdm_space             380    {psdm.1: p+ implant spacing, the kit's KLayout deck}
        psdm_tap_encl          125    {psd.5b: p+ implant enclosure of a tap}
        implant_close          370    {Magic's GDS output closes implant gaps up to 2 x 185 nm (cifoutput PSDM grow, shrink)}
    }
    # wide-metal spacing: the width past which it applies, then the spacing (second number)
    #   name            statement    rule id    text      which number
    variable from_tech_wide {
        m1_wide_width   widespacing  met1.3b    {allm1}   0
        m1_wide_space   widespacing  met1.3b    {allm1}   1
        m2_wide_width   widespacing  met2.3b    {allm2}   0
        m2_wide_space   widespacing  met2.3b    {allm2}   1
        m3_wide_width   widespacing  met3.3d    {allm3}   0
        m3_wide_space   widespacing  met3.3d    {allm3}   1
        m4_wide_width   widespacing  met4.5b    {allm4}   0
        m4_wide_space   widespacing  met4.5b    {allm4}   1
    }
}

# Read the rules of KIT from its Magic technology file. Fails, naming the kit and the file,
# when the kit is not installed or a rule is not found in the file.
proc bpk::rules::load {{kitname sky130A}} {
    variable value
    variable source
    variable kit
    variable techfile
    variable from_tech
    variable named
    if {$kit eq $kitname && [dict size $value] > 0} { return }
    if {$kitname ne "sky130A"} {
        error "kit '$kitname' is not supported: bpk draws for sky130A only"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "kit '$kitname': PDK_ROOT is not set"
    }
    set techfile [file join $::env(PDK_ROOT) $kitname libs.tech magic $kitname.tech]
    if {![file readable $techfile]} {
        error "kit '$kitname': no Magic technology file at $techfile"
    }
    set statements [bpk::rules::drc_statements $techfile]
    set value [dict create]
    set source [dict create]
    foreach {name kind id needle} $from_tech {
        set found ""
        foreach st $statements {
            if {[lindex $st 0] ne $kind} continue
            if {[string first "($id" $st] < 0} continue
            if {[string first $needle $st] < 0} continue
            # the rule's value is the first bare number in the statement
            foreach word [lrange $st 1 end] {
                if {[string is integer -strict $word]} { set found $word; break }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "kit '$kitname': rule $name ($kind $id) not found in $techfile"
        }
        dict set value $name $found
        dict set source $name "$kind ($id) in the kit's Magic technology file"
    }
    foreach {name v why} $named {
        dict set value $name $v
        dict set source $name $why
    }
    bpk::rules::load_reach $kitname $techfile $statements
    variable named_rings
    variable from_tech_wide
    foreach {name v why} $named_rings {
        dict set value $name $v
        dict set source $name $why
    }
    foreach {name kind id needle nth} $from_tech_wide {
        set found ""
        foreach st $statements {
            if {[lindex $st 0] ne $kind || [string first "($id" $st] < 0 || [string first $needle $st] < 0} continue
            set numbers [lmap word [lrange $st 1 end] {expr {[string is integer -strict $word] ? $word : [continue]}}]
            set found [lindex $numbers $nth]
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "kit '$kitname': rule $name ($kind $id) not found in $techfile"
        }
        dict set value $name $found
        dict set source $name "$kind ($id) in the kit's Magic technology file"
    }
    set kit $kitname
}

# The drc section of a Magic technology file as a list of statements, continuation
# lines joined, comments dropped.
proc bpk::rules::drc_statements {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    set text [string map [list "\\\n" " " "\t" " "] $text]
    set inside 0
    set out {}
    foreach line [split $text "\n"] {
        set t [string trim $line]
        if {!$inside} {
            if {$t eq "drc"} { set inside 1 }
            continue
        }
        if {$t eq "end"} break
        if {$t eq "" || [string index $t 0] eq "#"} continue
        # a statement's message is quoted: keep it as one word
        if {[catch {set words [list {*}$t]}]} { set words [regexp -all -inline {\S+} $t] }
        lappend out $words
    }
    return $out
}

# The value of rule NAME in nm.
proc bpk::rules::get {name} {
    variable value
    if {![dict exists $value $name]} {
        error "no design rule named '$name' (load the kit first)"
    }
    return [dict get $value $name]
}

proc bpk::rules::where {name} {
    variable source
    return [dict get $source $name]
}

# ---------------------------------------------------------------- latch-up reach

namespace eval bpk::rules {
    # name           rule id  layer the reach grows through
    variable reach_rules {
        lu_ptap_reach  LU.2    p-tap
        lu_ntap_reach  LU.3    n-tap
    }
}

# Magic checks LU.2 and LU.3 with a CIF layer of its drc style: every tap contact grown in
# steps, cut at each well edge it may not cross, and any diffusion left outside is an
# error. The reach is the sum of those steps, measured from the contact's edge.
proc bpk::rules::load_reach {kitname techfile statements} {
    variable value
    variable source
    variable reach_rules
    set cifstyle ""
    foreach st $statements {
        if {[lindex $st 0] eq "cifstyle"} { set cifstyle [lindex $st 1] }
    }
    if {$cifstyle eq ""} {
        error "kit '$kitname': no cifstyle statement in the drc section of $techfile"
    }
    set layers [bpk::rules::cif_templayers $techfile $cifstyle]
    foreach {name id what} $reach_rules {
        set missing ""
        foreach st $statements {
            if {[lindex $st 0] eq "cifmaxwidth" && [string first "($id)" [lindex $st end]] >= 0} {
                set missing [lindex $st 1]
            }
        }
        if {$missing eq "" || ![dict exists $layers $missing]} {
            error "kit '$kitname': rule $name (cifmaxwidth $id) not found in $techfile"
        }
        # the missing layer is diffusion and-not the grown contacts
        set reach ""
        foreach op [dict get $layers $missing] {
            lassign $op verb arg
            if {$verb ne "and-not" || ![dict exists $layers $arg]} continue
            set steps [lmap g [dict get $layers $arg] {
                if {[lindex $g 0] ne "grow"} continue
                lindex $g 1
            }]
            foreach step $steps {
                if {![string is integer -strict $step]} {
                    error "kit '$kitname': rule $name ($id): grow step '$step' of layer $arg is not a whole number in $techfile"
                }
            }
            if {[llength $steps]} { set reach [tcl::mathop::+ {*}$steps] }
        }
        if {$reach eq ""} {
            error "kit '$kitname': rule $name ($id): no grown $what contact layer under $missing in $techfile"
        }
        dict set value $name $reach
        dict set source $name "cifmaxwidth ($id) in the kit's Magic technology file, layer $missing"
    }
}

# The templayers of cifoutput style STYLE: a dict name -> list of {operator argument}.
proc bpk::rules::cif_templayers {file style} {
    set f [open $file r]
    set text [read $f]
    close $f
    set text [string map [list "\\\n" " " "\t" " "] $text]
    set section 0
    set inside 0
    set layers [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $t]
        if {!$section} {
            if {$t eq "cifoutput"} { set section 1 }
            continue
        }
        if {$t eq "end"} break
        if {[lindex $words 0] eq "style"} {
            if {$inside} break
            set inside [expr {[lindex $words 1] eq $style}]
            continue
        }
        if {!$inside} continue
        switch -- [lindex $words 0] {
            templayer {
                set current [lindex $words 1]
                dict set layers $current {}
            }
            layer - calma - render - scalefactor - options - gridlimit {
                set current ""
            }
            default {
                if {$current ne ""} {
                    dict lappend layers $current [lrange $words 0 1]
                }
            }
        }
    }
    if {!$inside} { error "no cifoutput style '$style' in $file" }
    return $layers
}
