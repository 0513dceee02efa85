# The transconductor's cells, as design/sizes/gm.tcl places them
if {[info commands ::bpk::cells::add] eq ""} {
    source [file join [file dirname [file normalize [info script]]] primitives.tcl]
}

# bias: tails, PMOS feeds, the divider's gate stack, the CMFB tails
bpk::cells::add mirror_id_n_w2p0_l4p0_r1x4x4x2x1_u2  bpk::mirror_id -type n -w 2.0 -l 4.0 -ratio {1 4 4 2 1} -unit 2
bpk::cells::add mirror_id_p_w0p5_l2p0_r16x16x8x8x16x16_u2 bpk::mirror_id -type p -w 0.5 -l 2.0 -ratio {16 16 8 8 16 16} -unit 2
# the feeds: 45 units of 2 fingers, as 9 steps of 10 (a ratio step is at most 16)
bpk::cells::add mirror_id_p_w0p5_l2p0_r9x9_u10       bpk::mirror_id -type p -w 0.5 -l 2.0 -ratio {9 9} -unit 10
bpk::cells::add mirror_id_n_w0p42_l2p0_r6x6_u2       bpk::mirror_id -type n -w 0.42 -l 2.0 -ratio {6 6} -unit 2
# mirror_id_n_w1p0_l0p5_r1x1_u2 is listed with the OTA's sizes in cells/mirror_id.tcl
bpk::cells::add mirror_id_n_w1p0_l4p0_r8x1x1x1x1_u2  bpk::mirror_id -type n -w 1.0 -l 4.0 -ratio {8 1 1 1 1} -unit 2

# the common-gate divider: 17 units to VDD in two steps (a ratio step is at most 16), one
# share to each copy
bpk::cells::add mirror_id_n_w0p42_l2p0_r8x9x1x1_u2    bpk::mirror_id -type n -w 0.42 -l 2.0 -ratio {8 9 1 1} -unit 2

# the CMFB pairs
bpk::cells::add diffpair_cc_n_w0p5_l2p0_nf8          bpk::diffpair_cc -type n -w 0.5 -l 2.0 -nf 8

# Long single-finger gates: the triode degeneration, its replica and the output sources. The
# tgate's PMOS serves alone where its NMOS is held off.
bpk::cells::add tgate_n0p42_p0p42_l9p2               bpk::tgate -wn 0.42 -wp 0.42 -l 9.2
bpk::cells::add tgate_n0p42_p0p42_l10p0              bpk::tgate -wn 0.42 -wp 0.42 -l 10.0
bpk::cells::add tgate_n0p42_p0p42_l18p0              bpk::tgate -wn 0.42 -wp 0.42 -l 18.0

# The input chopper and the un-choppers switch gates and a copy's own drains, so they stay at
# the minimum size. The signal chopper (role chopper) carries the copy current into the
# virtual ground, and the dump switch carries it into VCM.
dict set bpk::cells::role gm_chopper tgate_n0p42_p0p84_l0p15
dict set bpk::cells::role dump tgate_n2p0_p4p0_l0p15_nf2
