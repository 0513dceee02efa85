v {xschem version=3.4.5 file_version=1.2
* Bench shield: crosstalk through the shielded route (row shield_crosstalk, max 200 uV,
* primitives.limits.toml). The fixture is the path's PHI/PHIB cross-section, 100 um straight,
* with a victim wire at the metal2 minimum space outside each shield, each ending on its own
* 1 pF MiM load drawn in the fixture (an integrator node; bottom plate on SHIELD). SHIELD is
* tied to ground at its port, as the path ties it to VSS at its pins. One routed line steps by
* VDD at a time (P at 5 ns, then N at 25 ns, each in 100 ps, faster than the chip clock's
* edges). The bench adds only 1 GOhm on each victim for its DC level (1 ms against the MiM's
* 1 pF, far past a 40 ns run).
* Figure: victim_uv, the absolute peak on either victim over both steps, in uV.
}
G {}
K {}
V {}
S {}
E {}
T {shield_crosstalk: P then N step by VDD, each victim on its 1 pF MiM in the fixture} -120 -120 0 0 0.3 0.3 {}
C {shield_xtalk_m2pl_w0p2_s0p2_100um.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_p sig_type=std_logic lab=P}
C {lab_pin.sym} -100 20 0 0 {name=l_n sig_type=std_logic lab=N}
C {lab_pin.sym} -100 40 0 0 {name=l_shield sig_type=std_logic lab=0}
C {lab_pin.sym} -100 60 0 0 {name=l_victim_p sig_type=std_logic lab=VICTIM_P}
C {lab_pin.sym} -100 80 0 0 {name=l_victim_n sig_type=std_logic lab=VICTIM_N}
C {vsource.sym} 200 0 0 0 {name=Vp value="PULSE(0 \{vdd\} 5n 100p 100p 1 2)" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_s1 sig_type=std_logic lab=P}
C {gnd.sym} 200 30 0 0 {name=l_g1 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vn value="PULSE(0 \{vdd\} 25n 100p 100p 1 2)" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l_s2 sig_type=std_logic lab=N}
C {gnd.sym} 300 30 0 0 {name=l_g2 lab=0}
C {res.sym} 480 0 0 0 {name=Rdc_p value=1G}
C {lab_pin.sym} 480 -30 0 0 {name=l_s4 sig_type=std_logic lab=VICTIM_P}
C {gnd.sym} 480 30 0 0 {name=l_g4 lab=0}
C {res.sym} 640 0 0 0 {name=Rdc_n value=1G}
C {lab_pin.sym} 640 -30 0 0 {name=l_s6 sig_type=std_logic lab=VICTIM_N}
C {gnd.sym} 640 30 0 0 {name=l_g6 lab=0}
C {code_shown.sym} -120 160 0 0 {name=control only_toplevel=false value="
.control
* P steps at 5 ns, N at 25 ns: one routed line at a time
tran 5p 45n
* absolute peak on each victim, the larger one in uV
let pk_p = vecmax(abs(v(victim_p)))
let pk_n = vecmax(abs(v(victim_n)))
let victim_uv = 1e6 * pk_p
if pk_n > pk_p
  let victim_uv = 1e6 * pk_n
end
print victim_uv
.endc
"}
