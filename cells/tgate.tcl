# tgate: long fingers, past the reach of a single tap rail (the smaller sizes and the
# chopper's are in cells/primitives.tcl)
# A single 20 um finger on each side, a 30 um pair, and 16 fingers of 10 and 20 um.
bpk::cells::add tgate_n0p42_p20p0_l5p0         bpk::tgate -wn 0.42 -wp 20.0 -l 5.0 -nf 1
bpk::cells::add tgate_n20p0_p0p42_l0p15        bpk::tgate -wn 20.0 -wp 0.42 -l 0.15
bpk::cells::add tgate_n30p0_p30p0_l0p15        bpk::tgate -wn 30.0 -wp 30.0 -l 0.15
bpk::cells::add tgate_n160p0_p320p0_l0p15_nf16 bpk::tgate -wn 160.0 -wp 320.0 -l 0.15 -nf 16
