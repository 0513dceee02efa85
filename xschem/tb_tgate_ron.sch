v {xschem version=3.4.5 file_version=1.2
* tgate on-resistance, worst over inputs 0.8 to 1.0 V
* The switch is on (EN at VDD, ENB at 0). A sits 1 mV above the input and B 1 mV below it,
* and the input is swept from 0.8 to 1.0 V in 1 mV steps. Ron = 2 mV over the mean of the
* currents at A and B, so junction leakage to the bodies cancels.
}
G {}
K {}
V {}
S {}
E {}
T {tgate_ron: chopper switch on, input 0.8..1.0 V in 1 mV steps, A and B at +-1 mV} -120 -120 0 0 0.3 0.3 {}
C {tgate_n1p5_p3p0_l0p15.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_a sig_type=std_logic lab=A}
C {lab_pin.sym} -100 20 0 0 {name=l_b sig_type=std_logic lab=B}
C {lab_pin.sym} -100 40 0 0 {name=l_en sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 60 0 0 {name=l_enb sig_type=std_logic lab=0}
C {lab_pin.sym} -100 80 0 0 {name=l_vdd sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 100 0 0 {name=l_vss sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_s1 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 30 0 0 {name=l_g1 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vin value=0.9 savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l_s2 sig_type=std_logic lab=VIN}
C {gnd.sym} 300 30 0 0 {name=l_g2 lab=0}
C {vsource.sym} 400 0 0 0 {name=Vpos value=1m savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l_s3 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 30 0 0 {name=l_s4 sig_type=std_logic lab=VIN}
C {vsource.sym} 500 0 0 0 {name=Vneg value=1m savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l_s5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 30 0 0 {name=l_s6 sig_type=std_logic lab=B}
C {code_shown.sym} -120 160 0 0 {name=control only_toplevel=false value="
.control
dc Vin 0.8 1.0 1m
* current A to B, in at A through Vpos and out at B through Vneg
let iab = -(i(vpos) + i(vneg)) / 2
let ron = 2e-3 / iab / 1e3
let ron_kohm = vecmax(ron)

* input of the worst point
let k = 0
let ron_worst_vin = 0
while k < length(ron)
  if ron[k] >= ron_kohm
    let ron_worst_vin = v(vin)[k]
  end
  let k = k + 1
end
print ron_kohm
print ron_worst_vin
.endc
"}
