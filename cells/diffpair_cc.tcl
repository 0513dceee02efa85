# diffpair_cc sizes, the OTA's first
# The OTA's input pair and its two CMFB pairs are one NMOS size, 8 fingers of 1/1 um a device.
# Its second stage is a PMOS pair with separate gates and the common source on VDD.
bpk::cells::add diffpair_cc_n_w1p0_l1p0_nf8   bpk::diffpair_cc -type n -w 1.0 -l 1.0  -nf 8
bpk::cells::add diffpair_cc_p_w1p0_l0p5_nf48  bpk::diffpair_cc -type p -w 1.0 -l 0.5  -nf 48
dict set bpk::cells::role ota_input diffpair_cc_n_w1p0_l1p0_nf8

# A small NMOS pair at the first input pair's length, one at minimum length, and a PMOS
# pair (ABBAABBA over BAABBAAB).
bpk::cells::add diffpair_cc_n_w1p0_l0p5_nf8   bpk::diffpair_cc -type n -w 1.0 -l 0.5  -nf 8
bpk::cells::add diffpair_cc_n_w0p5_l0p15_nf8  bpk::diffpair_cc -type n -w 0.5 -l 0.15 -nf 8
bpk::cells::add diffpair_cc_p_w2p0_l1p0_nf16  bpk::diffpair_cc -type p -w 2.0 -l 1.0  -nf 16

# Long fingers, which take a tap between the rows: 16 um pairs of both types, then 24 um
# at 16 fingers and a 20 um PMOS pair at 32.
bpk::cells::add diffpair_cc_n_w16p0_l0p15_nf8   bpk::diffpair_cc -type n -w 16.0 -l 0.15 -nf 8
bpk::cells::add diffpair_cc_p_w16p0_l0p15_nf8   bpk::diffpair_cc -type p -w 16.0 -l 0.15 -nf 8
bpk::cells::add diffpair_cc_n_w24p0_l0p15_nf16  bpk::diffpair_cc -type n -w 24.0 -l 0.15 -nf 16
bpk::cells::add diffpair_cc_p_w20p0_l0p5_nf32   bpk::diffpair_cc -type p -w 20.0 -l 0.5 -nf 32
