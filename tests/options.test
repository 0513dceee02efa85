# Option errors of the generators, word for word
package require tcltest 2
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bpk

# The error of a call that must fail before it draws anything (no Magic here).
proc error_of {args} {
    if {[catch {{*}$args} msg]} { return $msg }
    return "NO ERROR"
}

test options-int-below "a whole number below its minimum" -body {
    error_of bpk::tgate t -nf 0
} -result "bpk::tgate: -nf: 0 is below the minimum 1"
test options-int-above "a whole number above its maximum" -body {
    error_of bpk::tgate t -nf 17
} -result "bpk::tgate: -nf: 17 is above the maximum 16"
test options-len-below-rule "a length below a kit rule names the rule" -body {
    error_of bpk::tgate t -l 0.145
} -result "bpk::tgate: -l: 0.145 um is below the minimum 0.150 um (width (poly.1a) in the kit's Magic technology file)"
test options-len-below-number "a length below a plain minimum" -body {
    error_of bpk::guardring t -width 0.2
} -result "bpk::guardring: -width: 0.200 um is below the minimum 0.290 um"
test options-other-generator "another generator's limit reads the same way" -body {
    error_of bpk::mirror_id t -unit 18
} -result "bpk::mirror_id: -unit: 18 is above the maximum 16"
test options-no-double-space "no message holds two spaces or ends in one" -body {
    set bad {}
    foreach call {
        {bpk::tgate t -nf 0} {bpk::tgate t -nf 17} {bpk::tgate t -wn 0.4}
        {bpk::diffpair_cc t -nf 72} {bpk::diffpair_cc t -dummies 0} {bpk::mirror_id t -unit 0}
    } {
        set msg [error_of {*}$call]
        if {[string match "*  *" $msg] || [string index $msg end] eq " "} { lappend bad $msg }
    }
    set bad
} -result {}

cleanupTests
