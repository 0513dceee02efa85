v {xschem version=3.4.5 file_version=1.2
* Bench tgate: on-resistance of the chopper's transmission gate at an input of VDD/2,
* where both devices are weakest. A small current is forced from A into B, B is held at
* VDD/2, and Ron = (V(A) - V(B)) / I. Row tgate_ron: max 200 kOhm (primitives.limits.toml).
}
G {}
K {}
V {}
S {}
E {}
T {tgate_ron: chopper switch on at VDD/2, 100 nA forced A -> B} -120 -120 0 0 0.3 0.3 {}
C {tgate_n1p0_p2p0_l0p15.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_a sig_type=std_logic lab=A}
C {lab_pin.sym} -100 20 0 0 {name=l_b sig_type=std_logic lab=B}
C {lab_pin.sym} -100 40 0 0 {name=l_en sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 60 0 0 {name=l_enb sig_type=std_logic lab=0}
C {lab_pin.sym} -100 80 0 0 {name=l_vdd sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 100 0 0 {name=l_vss sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_s1 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 30 0 0 {name=l_g1 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vmid value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l_s2 sig_type=std_logic lab=B}
C {gnd.sym} 300 30 0 0 {name=l_g2 lab=0}
C {isource.sym} 400 0 0 0 {name=Iforce value=100n}
C {gnd.sym} 400 -30 0 0 {name=l_g3 lab=0}
C {lab_pin.sym} 400 30 0 0 {name=l_s3 sig_type=std_logic lab=A}
C {code_shown.sym} -120 160 0 0 {name=control only_toplevel=false value="
.control
op
* Ron = (V(A) - V(B)) / I, in kOhm
let ron_kohm = (v(a) - v(b)) / 100e-9 / 1e3
print ron_kohm
.endc
"}
