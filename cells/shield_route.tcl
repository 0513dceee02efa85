# Shielded routes, their fixtures and the crosstalk fixture (sourced after primitives.tcl)

# the path's PHI/PHIB route: metal2 with planes on metal1 and metal3, 300 um from the top
# edge down to the choppers with one bend
bpk::cells::add shield_route_m2pl_w0p2_s0p2_300um_b1  bpk::shield_route -layer m2 -planes 1 \
    -width 0.2 -space 0.2 -swidth 0.34 -tie 20 -path {0 0 0 -200 100 -200}
# the smallest: a short straight pair on metal3, shield wires only
bpk::cells::add shield_route_m3_w0p3_s0p3_20um_b0     bpk::shield_route -layer m3 -planes 0 \
    -width 0.3 -space 0.3 -swidth 0.34 -length 20
# the largest: metal3 with planes on metal2 and metal4, 800 um with two bends
bpk::cells::add shield_route_m3pl_w0p4_s0p3_800um_b2  bpk::shield_route -layer m3 -planes 1 \
    -width 0.4 -space 0.3 -swidth 0.4 -tie 50 -path {0 0 300 0 300 -200 600 -200}
dict set bpk::cells::role phi_route shield_route_m2pl_w0p2_s0p2_300um_b1

# the crosstalk fixture: the path's cross-section, 100 um straight, a victim at the metal2
# minimum space outside each shield, each ending on its 1 pF MiM load, an integrator node
# (listed with parasitics = "rc"). The load: 2 units of 15.625 x 15.625 um; at the kit's
# carea 2.00 fF/um2 and cperi 0.19 fF/um, 2 * (2.00 * 244.14 + 0.19 * 62.5) = 1000.3 fF.
bpk::cells::add shield_xtalk_m2pl_w0p2_s0p2_100um     bpk::shield_xtalk -layer m2 -planes 1 \
    -width 0.2 -space 0.2 -swidth 0.34 -tie 20 -length 100 \
    -loadw 15.625 -loadl 15.625 -loadunits 2
dict set bpk::cells::role xtalk_fixture shield_xtalk_m2pl_w0p2_s0p2_100um
# longer and wider than a block needs: the path's cross-section 1800 um long as a serpentine
# with six bends, and 1 um metal3 wires with planes, 1200 um with three
bpk::cells::add shield_route_m2pl_w0p2_s0p2_1800um_b6 bpk::shield_route -layer m2 -planes 1 \
    -width 0.2 -space 0.2 -swidth 0.34 -tie 20 \
    -path {0 0 300 0 300 -200 0 -200 0 -400 300 -400 300 -600 0 -600}
bpk::cells::add shield_route_m3pl_w1p0_s0p5_1200um_b3 bpk::shield_route -layer m3 -planes 1 \
    -width 1.0 -space 0.5 -swidth 0.5 -tie 50 -path {0 0 0 300 300 300 300 0 600 0}
# planes 5.66 um wide, so two legs of the U keep the wide-metal spacing (0.4 um, met3.3d)
bpk::cells::add shield_route_m2pl_w1p0_s1p0_146um_b4 bpk::shield_route -layer m2 -planes 1 \
    -width 1.0 -space 1.0 -swidth 0.33 -tie 20 -path {0 20 0 0 50 0 50 -6.06 0 -6.06 0 -26.06}

# each route with a MiM load on P and on N at both ends: signoff's lvs judges these
dict for {name call} $bpk::cells::list {
    if {[lindex $call 0] ne "bpk::shield_route"} continue
    bpk::cells::add ${name}_mim bpk::shield_route_fixture {*}[lrange $call 1 end]
}
