# bpk::tgate (runs in Magic)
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

# ---- latch-up reach
# Single fingers of any length are reached by the tap columns at the row ends. At 16
# fingers and l = 2 um the row is too long for the columns to reach its middle, so the
# rails alone must reach each finger's far end.
test tgate-reach-n-inside "-wn 224.64 (16 fingers of 14.04 um at l 2 um) builds" -body {
    bpk::tgate ttrial_tgate_min -wn 224.64 -wp 16.0 -l 2.0 -nf 16
    file exists [file join $bpk_test::root build gds ttrial_tgate_min.gds]
} -result 1
test tgate-reach-n-past "-wn 224.72 (14.045 um a finger) is refused, naming -wn and LU.2" -body {
    bpk_test::error_of {bpk::tgate ttrial_tgate_bad -wn 224.72 -wp 16.0 -l 2.0 -nf 16}
} -match glob -result "bpk::tgate: -wn: with 16 fingers of 14.045 um at l 2.000 um, N-diffusion lies farther than 14.915 um from every p-tap contact (cifmaxwidth (LU.2)*"
test tgate-reach-p-inside "-wp 223.92 (16 fingers of 13.995 um at l 2 um) builds" -body {
    bpk::tgate ttrial_tgate_min -wn 16.0 -wp 223.92 -l 2.0 -nf 16
    file exists [file join $bpk_test::root build gds ttrial_tgate_min.gds]
} -result 1
test tgate-reach-p-past "-wp 224.0 (14.0 um a finger) is refused, naming -wp and LU.3" -body {
    bpk_test::error_of {bpk::tgate ttrial_tgate_bad -wn 16.0 -wp 224.0 -l 2.0 -nf 16}
} -match glob -result "bpk::tgate: -wp: with 16 fingers of 14.000 um at l 2.000 um, P-diffusion lies farther than 14.915 um from every n-tap contact (cifmaxwidth (LU.3)*"
test tgate-reach-one-finger "a single 60 um finger on each side builds (l 5 um)" -body {
    bpk::tgate ttrial_tgate_min -wn 60.0 -wp 60.0 -l 5.0
    file exists [file join $bpk_test::root build gds ttrial_tgate_min.gds]
} -result 1

bpk_test::ports_match tgate tgate
bpk_test::cleanup_trials ttrial_tgate
bpk_test::cleanup_trials ttrial_tgate_l
cleanupTests
