* Shield bounce of the crosstalk fixture, with the wires' resistance (a second simulation).
*
* The fixture (shield_xtalk_m2pl_w0p2_s0p2_100um) now ends each victim on its own 1 pF MiM,
* bottom plate on SHIELD, beyond x = 0, and labels SHIELD once, on the metal3 spine there; so
* signoff extracts its resistance and its bench ties SHIELD to ground at x = 0 only, the
* load's own ground (the ladder's "one" below). This deck is the same 100 um fixture as a
* 20-section RC ladder, with the shield's resistance distributed along the route, its values
*   capacitances: Magic's extraction of the fixture, per 100 um of route:
*     P-SHIELD 20.48 fF, N-SHIELD 20.48 fF, P-N 10.0 fF, VICTIM_P-SHIELD 13.18 fF,
*     VICTIM_P-substrate 4.15 fF (the victim's wiring at its load, about 38 fF more to
*     SHIELD at x = 0, is part of the load and left out: 4 % of it)
*   resistances: the kit's sheet resistance as Magic's tech file gives it (metal1 and
*     metal2 0.125, metal3 0.047 Ohm/sq) over the drawn widths: P and N 0.2 um, victim
*     0.14 um, shield = the metal1 and metal3 planes (1.68 um) and two 0.34 um metal2 wires
*     in parallel, tied every 20 um or less: 1.83 Ohm over 100 um (signoff's extraction of
*     the fixture gives 1.85 Ohm from the SHIELD label to the route's far pieces)
* P steps by 1.8 V in 100 ps (as the bench), N holds; the victim is loaded with 1 pF at x = 0,
* to the shield's node there (grounded in both cases, so to ground).
* Run: ngspice -b tests/cases/shield_rc_ladder.sp  (prints load_uv and far_uv for each tie)
*   both: SHIELD grounded at both ends (the path ties it to VSS at both pins)
*   one:  SHIELD grounded at x = 0 only (as signoff's bench ties the fixture)
.param vdd=1.8 n=20
.param rshield={1.83/n} rpn={0.125*(100/n)/0.2} rvic={0.125*(100/n)/0.14}
.param cps={20.48f/n} cpn={10f/n} cvs={13.18f/n} cvg={4.15f/n}

* one 5 um section: shield s, pair p n, victim v, from the a side to the b side
.subckt sec sa pa na va sb pb nb vb
Rs sa sb {rshield}
Rp pa pb {rpn}
Rn na nb {rpn}
Rv va vb {rvic}
Cps pb sb {cps}
Cns nb sb {cps}
Cpn pb nb {cpn}
Cvs vb sb {cvs}
Cvg vb 0 {cvg}
.ends sec

X1  s0  p0  n0  v0  s1  p1  n1  v1  sec
X2  s1  p1  n1  v1  s2  p2  n2  v2  sec
X3  s2  p2  n2  v2  s3  p3  n3  v3  sec
X4  s3  p3  n3  v3  s4  p4  n4  v4  sec
X5  s4  p4  n4  v4  s5  p5  n5  v5  sec
X6  s5  p5  n5  v5  s6  p6  n6  v6  sec
X7  s6  p6  n6  v6  s7  p7  n7  v7  sec
X8  s7  p7  n7  v7  s8  p8  n8  v8  sec
X9  s8  p8  n8  v8  s9  p9  n9  v9  sec
X10 s9  p9  n9  v9  s10 p10 n10 v10 sec
X11 s10 p10 n10 v10 s11 p11 n11 v11 sec
X12 s11 p11 n11 v11 s12 p12 n12 v12 sec
X13 s12 p12 n12 v12 s13 p13 n13 v13 sec
X14 s13 p13 n13 v13 s14 p14 n14 v14 sec
X15 s14 p14 n14 v14 s15 p15 n15 v15 sec
X16 s15 p15 n15 v15 s16 p16 n16 v16 sec
X17 s16 p16 n16 v16 s17 p17 n17 v17 sec
X18 s17 p17 n17 v17 s18 p18 n18 v18 sec
X19 s18 p18 n18 v18 s19 p19 n19 v19 sec
X20 s19 p19 n19 v19 s20 p20 n20 v20 sec

Rtie0 s0 0 1m
Rtie_far s20 0 1m
Vp p0 0 PULSE(0 {vdd} 5n 100p 100p 1 2)
Vn n0 0 0
Cload v0 0 1p
Rdc v0 0 1G

.control
set num_threads=1
tran 1p 15n
let load_uv = 1e6 * vecmax(abs(v(v0)))
let far_uv = 1e6 * vecmax(abs(v(v20)))
echo tie both
print load_uv far_uv
alter rtie_far = 1e12
tran 1p 15n
let load_uv = 1e6 * vecmax(abs(v(v0)))
let far_uv = 1e6 * vecmax(abs(v(v20)))
echo tie one
print load_uv far_uv
.endc
.end
