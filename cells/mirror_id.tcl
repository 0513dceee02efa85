# mirror_id sizes: the path's bias mirror first
# The bias mirror takes the 1 uA IBIAS reference and gives the Gm, OTA A and OTA B a 1 uA
# branch each, which every block scales in its own mirror. L is 20 um, the longest that the
# kit's nfet_01v8 models cover. At 2/20 um a device (four fingers of 0.5 um) the reference's
# diode sits near VCM, so outputs held at 0.9 V see almost the reference's own drain voltage.
bpk::cells::add mirror_id_n_w0p5_l20p0_r1x1x1x1_u4 bpk::mirror_id -type n -w 0.5 -l 20.0 -ratio {1 1 1 1} -unit 4
bpk::cells::add mirror_id_n_w1p0_l2p0_r1x1x1_u4    bpk::mirror_id -type n -w 1.0 -l 2.0  -ratio {1 1 1} -unit 4
bpk::cells::add mirror_id_n_w0p5_l0p5_r1x4_u2      bpk::mirror_id -type n -w 0.5 -l 0.5  -ratio {1 4}   -unit 2
bpk::cells::add mirror_id_p_w2p0_l1p0_r4x1x1x1_u2  bpk::mirror_id -type p -w 2.0 -l 1.0  -ratio {4 1 1 1} -unit 2
dict set bpk::cells::role bias_mirror mirror_id_n_w0p5_l20p0_r1x1x1x1_u4

# The OTA's mirrors, every finger 1 um: the second-stage sinks (two outputs off the bias
# reference), the bias row (reference, tail, two CMFB tails, start-up sink), the first-stage
# loads, the VCM-side diode with its start-up copy, and the start-up pull-downs.
bpk::cells::add mirror_id_n_w1p0_l1p0_r11x11_u4      bpk::mirror_id -type n -w 1.0 -l 1.0 -ratio {11 11} -unit 4
bpk::cells::add mirror_id_n_w1p0_l1p0_r1x4x1x1x1_u2  bpk::mirror_id -type n -w 1.0 -l 1.0 -ratio {1 4 1 1 1} -unit 2
bpk::cells::add mirror_id_p_w1p0_l2p0_r1x2x2_u2      bpk::mirror_id -type p -w 1.0 -l 2.0 -ratio {1 2 2} -unit 2
bpk::cells::add mirror_id_p_w1p0_l2p0_r5x3_u2        bpk::mirror_id -type p -w 1.0 -l 2.0 -ratio {5 3} -unit 2
bpk::cells::add mirror_id_n_w1p0_l0p5_r1x1_u2        bpk::mirror_id -type n -w 1.0 -l 0.5 -ratio {1 1} -unit 2

# Long fingers: 16 um 1:1 mirrors of both types, then eight 24 um outputs, and a wide
# PMOS row (66 fingers) too long for its end columns to reach the middle.
bpk::cells::add mirror_id_n_w16p0_l0p15_r1x1_u2  bpk::mirror_id -type n -w 16.0 -l 0.15 -ratio {1 1} -unit 2
bpk::cells::add mirror_id_p_w16p0_l0p15_r1x1_u2  bpk::mirror_id -type p -w 16.0 -l 0.15 -ratio {1 1} -unit 2
bpk::cells::add mirror_id_n_w24p0_l0p15_r1x1x1x1x1x1x1x1x1_u2 bpk::mirror_id -type n -w 24.0 -l 0.15 -ratio {1 1 1 1 1 1 1 1 1} -unit 2
bpk::cells::add mirror_id_p_w20p0_l0p5_r4x4_u8   bpk::mirror_id -type p -w 20.0 -l 0.5 -ratio {4 4} -unit 8
