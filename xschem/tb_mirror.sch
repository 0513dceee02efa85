v {xschem version=3.4.5 file_version=1.2
* Bench mirror: ratio error of the path's interdigitated mirror (the transconductor's 1:1:1,
* a reference and two copies). The reference is diode-connected and fed 1 uA (the path's
* IBIAS reference) from an ideal source; each output's drain is held at the reference's
* drain voltage V(G) by an ideal follower, so all drains see the same voltage, and its
* current is read by an ammeter. ratio_error_pct = worst over the outputs of
* |Iout / (ratio * Iin) - 1| * 100. Row mirror_ratio_error: at most 1 % (the primitive library's locked specification).
}
G {}
K {}
V {}
S {}
E {}
T {mirror_ratio_error: 1:1:1 mirror, 1 uA in, drains held at V(G)} -120 -160 0 0 0.3 0.3 {}
C {mirror_id_n_w1p0_l2p0_r1x1x1_u4.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_d0 sig_type=std_logic lab=G}
C {lab_pin.sym} -100 20 0 0 {name=l_d1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -100 40 0 0 {name=l_d2 sig_type=std_logic lab=D2}
C {lab_pin.sym} -100 60 0 0 {name=l_g sig_type=std_logic lab=G}
C {lab_pin.sym} -100 80 0 0 {name=l_s sig_type=std_logic lab=0}
C {lab_pin.sym} -100 100 0 0 {name=l_b sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_s1 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 30 0 0 {name=l_g1 lab=0}
C {isource.sym} 300 0 0 0 {name=Iin value=1u}
C {lab_pin.sym} 300 -30 0 0 {name=l_s2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l_s3 sig_type=std_logic lab=GIN}
C {ammeter.sym} 300 100 0 0 {name=Vm0 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l_s4 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 300 130 0 0 {name=l_s5 sig_type=std_logic lab=G}
C {vcvs.sym} 400 0 0 0 {name=E1 value=1}
C {lab_pin.sym} 400 -30 0 0 {name=l_e1p sig_type=std_logic lab=D1F}
C {gnd.sym} 400 30 0 0 {name=l_e1m lab=0}
C {lab_pin.sym} 360 -20 0 0 {name=l_e1c sig_type=std_logic lab=G}
C {gnd.sym} 360 20 0 0 {name=l_e1n lab=0}
C {ammeter.sym} 400 100 0 0 {name=Vm1 savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l_m1p sig_type=std_logic lab=D1F}
C {lab_pin.sym} 400 130 0 0 {name=l_m1m sig_type=std_logic lab=D1}
C {vcvs.sym} 500 0 0 0 {name=E2 value=1}
C {lab_pin.sym} 500 -30 0 0 {name=l_e2p sig_type=std_logic lab=D2F}
C {gnd.sym} 500 30 0 0 {name=l_e2m lab=0}
C {lab_pin.sym} 460 -20 0 0 {name=l_e2c sig_type=std_logic lab=G}
C {gnd.sym} 460 20 0 0 {name=l_e2n lab=0}
C {ammeter.sym} 500 100 0 0 {name=Vm2 savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=l_m2p sig_type=std_logic lab=D2F}
C {lab_pin.sym} 500 130 0 0 {name=l_m2m sig_type=std_logic lab=D2}
C {code_shown.sym} -120 180 0 0 {name=control only_toplevel=false value="
.control
op
* Iin through Vm0; each output's current, into its drain, through its ammeter.
* The path's mirror is 1:1:1, so each output's ratio is 1.
let iin = i(vm0)
let e1 = abs(i(vm1) / (1 * iin) - 1) * 100
let e2 = abs(i(vm2) / (1 * iin) - 1) * 100
* the worst output: max(e1, e2)
let ratio_error_pct = (e1 + e2 + abs(e1 - e2)) / 2
let iin_ua = iin * 1e6
let iout1_ua = i(vm1) * 1e6
let iout2_ua = i(vm2) * 1e6
print ratio_error_pct
print iin_ua
print iout1_ua
print iout2_ua
.endc
"}
