# capmim_array sizes: the path's integration caps and the OTA's Miller caps first
# The path's array holds four groups of 1 pF (A+ A- B+ B-), 4 x 4 units of 11 x 11 um, about
# 250 fF a unit, and the OTA's Miller caps are two groups of two 11.9 um units. The 6 x 4 um
# size has an oblong unit, so LVS reads W and L the right way round, and the 5 x 5 size splits
# 1 4 8 12 with its odd group on the centre cell.
# This file sorts before primitives.tcl, which defines bpk::cells::add, so it loads that first.
if {[info commands ::bpk::cells::add] eq ""} {
    source [file join [file dirname [file normalize [info script]]] primitives.tcl]
}
bpk::cells::add capmim_array_4x4_g4_4_4_4_w11p0_l11p0  bpk::capmim_array -w 11.0 -l 11.0 -rows 4 -cols 4 -groups {4 4 4 4}
bpk::cells::add capmim_array_2x2_g2_2_w11p9_l11p9      bpk::capmim_array -w 11.9 -l 11.9 -rows 2 -cols 2 -groups {2 2}
bpk::cells::add capmim_array_2x2_g2_2_w6p0_l4p0        bpk::capmim_array -w 6.0 -l 4.0 -rows 2 -cols 2 -groups {2 2}
bpk::cells::add capmim_array_5x5_g1_4_8_12_w8p0_l8p0   bpk::capmim_array -w 8.0 -l 8.0 -rows 5 -cols 5 -groups {1 4 8 12}
dict set bpk::cells::role integration_caps capmim_array_4x4_g4_4_4_4_w11p0_l11p0
