# Latch-up reach: read from the kit's Magic technology file, and the generators' own check
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bpk
bpk::rules::load

set techfile $bpk::rules::techfile
set workdir [file join $root build tests latchup_reach]
file mkdir $workdir

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# The reach rules read from a copy of the kit's technology file with EDIT applied (a list
# for string map); returns {p-tap n-tap} in nm, or the error.
proc reach_of {name edit} {
    set text [slurp $::techfile]
    set changed [string map $edit $text]
    if {[llength $edit] && $changed eq $text} { error "the edit of $name changed nothing" }
    set copy [file join $::workdir $name.tech]
    set h [open $copy w]; puts -nonewline $h $changed; close $h
    if {[catch {
        bpk::rules::load_reach sky130A $copy [bpk::rules::drc_statements $copy]
        list [bpk::rules::get lu_ptap_reach] [bpk::rules::get lu_ntap_reach]
    } msg]} { set result $msg } else { set result $msg }
    # back to the kit's own values for the tests that follow
    bpk::rules::load_reach sky130A $::techfile [bpk::rules::drc_statements $::techfile]
    return $result
}

# ---- the rule values
test reach-kit "the kit's reach is 17 x 840 + 635 nm from a p-tap, 11 x 1270 + 945 from an n-tap" -body {
    list [bpk::rules::get lu_ptap_reach] [bpk::rules::get lu_ntap_reach]
} -result [list [expr {17 * 840 + 635}] [expr {11 * 1270 + 945}]]
test reach-follows-file "a last p-tap step of 135 nm in place of 635 gives 500 nm less" -body {
    reach_of short_step [list "grow 635\n and-not nwell,dnwell\n\n templayer ptap_missing" \
        "grow 135\n and-not nwell,dnwell\n\n templayer ptap_missing"]
} -result {14415 14915}
test reach-no-rule "a file without the LU.2 statement fails, naming the rule" -body {
    reach_of no_lu2 [list "(LU.2)\"" "(LU.9)\""]
} -match glob -result "*rule lu_ptap_reach (cifmaxwidth LU.2) not found*"
test reach-no-grown-layer "LU.3's layer with no grown contact layer under it fails" -body {
    reach_of no_grow [list "and-not ntap_reach" "and-not nwell"]
} -match glob -result "*lu_ntap_reach (LU.3): no grown n-tap contact layer under ntap_missing*"
test reach-no-cifstyle "a drc section naming no CIF style fails" -body {
    reach_of no_cifstyle [list " cifstyle drc\n" "\n"]
} -match glob -result "*no cifstyle statement*"
test reach-garbled-step "a garbled grow step fails" -body {
    reach_of garbled [list " grow 635\n and-not nwell,dnwell\n\n templayer ptap_missing" \
        " grow 6x5\n and-not nwell,dnwell\n\n templayer ptap_missing"]
} -match glob -result "*lu_ptap_reach*"

# ---- what lies beyond reach (nm): a diffusion 20 um tall over a contact strip
set contact {0 -200 1000 0}
test beyond-within "a diffusion within reach leaves nothing" -body {
    bpk::beyond_reach {{0 0 1000 14000}} [list $contact] 14915
} -result {}
test beyond-at-reach "a diffusion ending exactly at the reach leaves nothing" -body {
    bpk::beyond_reach {{0 0 1000 14915}} [list $contact] 14915
} -result {}
test beyond-past-reach "5 nm past the reach leaves that 5 nm strip" -body {
    bpk::beyond_reach {{0 0 1000 14920}} [list $contact] 14915
} -result {{0 14915 1000 14920}}
test beyond-square "the reach is square: a corner at the reach in x and in y is covered" -body {
    bpk::beyond_reach {{1000 0 15915 14915}} [list $contact] 14915
} -result {}
test beyond-two-taps "taps at both ends cover a 29 um diffusion, given in either order" -body {
    set top {0 29830 1000 30030}
    list [bpk::beyond_reach {{0 0 1000 29830}} [list $contact $top] 14915] \
         [bpk::beyond_reach {{0 0 1000 29830}} [list $top $contact] 14915]
} -result {{} {}}
test beyond-two-taps-gap "with the top tap 10 nm higher, the middle 10 nm is left, in either order" -body {
    set top {0 29840 1000 30040}
    list [bpk::beyond_reach {{0 0 1000 29830}} [list $contact $top] 14915] \
         [bpk::beyond_reach {{0 0 1000 29830}} [list $top $contact] 14915]
} -result {{{0 14915 1000 14925}} {{0 14915 1000 14925}}}
test beyond-no-tap "with no tap at all, the whole diffusion is left" -body {
    bpk::beyond_reach {{0 0 1000 500}} {} 14915
} -result {{0 0 1000 500}}
test beyond-garbled "a garbled box fails" -body {
    catch {bpk::beyond_reach {{0 0 1000 2x0}} [list $contact] 14915}
} -result 1

# ---- the error a generator gives
test check-reach-message "the error names the option, the rule and where" -body {
    catch {bpk::check_reach bpk::mirror_id w "fingers of 30.000 um" n {{0 0 1000 20000}} [list $contact]} msg
    set msg
} -result "bpk::mirror_id: -w: with fingers of 30.000 um, N-diffusion lies farther than 14.915 um from every p-tap contact (cifmaxwidth (LU.2) in the kit's Magic technology file, layer ptap_missing), from (0.000, 14.915) to (1.000, 20.000) um"
test check-reach-p "a PMOS row names LU.3 and the n-tap" -body {
    catch {bpk::check_reach bpk::tgate wp "1 finger of 30.000 um" p {{0 0 1000 20000}} [list $contact]} msg
    set msg
} -match glob -result "bpk::tgate: -wp: *P-diffusion lies farther than 14.915 um from every n-tap contact (cifmaxwidth (LU.3)*"
test check-reach-within "within reach, the check returns quietly" -body {
    bpk::check_reach bpk::tgate wn "" n {{0 0 1000 1000}} [list $contact]
} -result {}

cleanupTests
