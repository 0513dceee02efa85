# Tests of the transmission-gate generator (bpk::tgate), run in Magic by tests/all.tcl.
source [file join [file dirname [file normalize [info script]]] common.tcl]

bpk_test::standard tgate bpk::tgate ttrial_tgate {-wn 1.0 -wp 2.0 -l 0.15} wn 0.42 l
bpk_test::standard tgate-l bpk::tgate ttrial_tgate_l {-wn 1.0 -wp 2.0} l 0.15 wp

test tgate-finger-split "a total width that does not split into whole grid fingers fails" -body {
    bpk_test::error_of {bpk::tgate ttrial_tgate_bad -wn 1.0 -wp 2.0 -nf 3}
} -match glob -result "*-wn*fingers*"
test tgate-finger-below-min "fingers below the minimum width fail, naming the option" -body {
    bpk_test::error_of {bpk::tgate ttrial_tgate_bad -wn 0.8 -wp 2.0 -nf 2}
} -match glob -result "*-wn*below the minimum*"
test tgate-nf-zero "zero fingers fail" -body {
    bpk_test::error_of {bpk::tgate ttrial_tgate_bad -nf 0}
} -match glob -result "*-nf*below the minimum*"
test tgate-netlist-devices "the netlist holds one NMOS on EN and one PMOS on ENB, bodies on the rails" -body {
    bpk::tgate ttrial_tgate_twice -wn 2.0 -wp 4.0 -nf 2
    set text [bpk_test::slurp [file join $bpk_test::root build views spice ttrial_tgate_twice.spice]]
    list [regexp {XMN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.150 W=1.000 nf=1 m=2} $text] \
         [regexp {XMP A ENB B VDD sky130_fd_pr__pfet_01v8 L=0.150 W=2.000 nf=1 m=2} $text]
} -result {1 1}

bpk_test::ports_match tgate tgate
bpk_test::cleanup_trials ttrial_tgate
bpk_test::cleanup_trials ttrial_tgate_l
cleanupTests
