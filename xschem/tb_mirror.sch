v {xschem version=3.4.5 file_version=1.2
* mirror ratio error, outputs held at VCM
* Iin 1 uA (the IBIAS reference) into the diode-connected reference; each output's drain at
* 0.9 V through its own ammeter. The bias mirror is 1:1:1:1, so every output copies Iin.
}
G {}
K {}
V {}
S {}
E {}
T {mirror_ratio_error: bias mirror, 1 uA in, output drains at VCM = 0.9 V} -120 -160 0 0 0.3 0.3 {}
C {mirror_id_n_w0p5_l20p0_r1x1x1x1_u4.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_d0 sig_type=std_logic lab=G}
C {lab_pin.sym} -100 20 0 0 {name=l_d1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -100 40 0 0 {name=l_d2 sig_type=std_logic lab=D2}
C {lab_pin.sym} -100 60 0 0 {name=l_d3 sig_type=std_logic lab=D3}
C {lab_pin.sym} -100 80 0 0 {name=l_g sig_type=std_logic lab=G}
C {lab_pin.sym} -100 100 0 0 {name=l_s sig_type=std_logic lab=0}
C {lab_pin.sym} -100 120 0 0 {name=l_b sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_s1 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 30 0 0 {name=l_g1 lab=0}
C {isource.sym} 300 0 0 0 {name=Iin value=1u}
C {lab_pin.sym} 300 -30 0 0 {name=l_s2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l_s3 sig_type=std_logic lab=GIN}
C {ammeter.sym} 300 100 0 0 {name=Vm0 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l_s4 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 300 130 0 0 {name=l_s5 sig_type=std_logic lab=G}
C {vsource.sym} 400 0 0 0 {name=Vcm value=0.9 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l_c1 sig_type=std_logic lab=VCM}
C {gnd.sym} 400 30 0 0 {name=l_c2 lab=0}
C {ammeter.sym} 500 100 0 0 {name=Vm1 savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=l_m1p sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 130 0 0 {name=l_m1m sig_type=std_logic lab=D1}
C {ammeter.sym} 600 100 0 0 {name=Vm2 savecurrent=false}
C {lab_pin.sym} 600 70 0 0 {name=l_m2p sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 130 0 0 {name=l_m2m sig_type=std_logic lab=D2}
C {ammeter.sym} 700 100 0 0 {name=Vm3 savecurrent=false}
C {lab_pin.sym} 700 70 0 0 {name=l_m3p sig_type=std_logic lab=VCM}
C {lab_pin.sym} 700 130 0 0 {name=l_m3m sig_type=std_logic lab=D3}
C {code_shown.sym} -120 200 0 0 {name=control only_toplevel=false value="
.control
op
* signed error of each output, in %
let iin = i(vm0)
let e1 = (i(vm1) / iin - 1) * 100
let e2 = (i(vm2) / iin - 1) * 100
let e3 = (i(vm3) / iin - 1) * 100

* the worst output
let a1 = abs(e1)
let a2 = abs(e2)
let a3 = abs(e3)
let a12 = (a1 + a2 + abs(a1 - a2)) / 2
let ratio_error_pct = (a12 + a3 + abs(a12 - a3)) / 2

let output1_error_pct = e1
let iin_ua = iin * 1e6
let vgs_ref = v(g)
print ratio_error_pct
print output1_error_pct
print iin_ua
print vgs_ref
.endc
"}
