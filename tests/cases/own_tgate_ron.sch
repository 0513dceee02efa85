v {xschem version=3.4.5 file_version=1.2
* A designer's own transmission gate (own_tgate, made by make cell) with kit symbols, on near each rail
}
G {}
K {}
V {}
S {}
E {}
T {own_tgate on, 10 uA forced through it, input 0.2 V (xlow) and 1.6 V (xhigh)} -120 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/corner.sym} 500 -120 0 0 {name=CORNER only_toplevel=false corner=tt}
C {own_tgate.sym} 0 0 0 0 {name=xlow}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=AL}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=0}
C {own_tgate.sym} 0 200 0 0 {name=xhigh}
C {lab_pin.sym} -100 200 0 0 {name=l7 sig_type=std_logic lab=AH}
C {lab_pin.sym} -100 220 0 0 {name=l8 sig_type=std_logic lab=BH}
C {lab_pin.sym} -100 240 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 260 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 280 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 300 0 0 {name=l12 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l13 sig_type=std_logic lab=AL}
C {gnd.sym} 200 30 0 0 {name=l14 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vdd value=1.8 savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {gnd.sym} 300 30 0 0 {name=l16 lab=0}
C {vsource.sym} 400 0 0 0 {name=Vlow value=0.2 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=BL}
C {gnd.sym} 400 30 0 0 {name=l18 lab=0}
C {vsource.sym} 500 0 0 0 {name=Vhigh value=1.6 savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l19 sig_type=std_logic lab=BH}
C {gnd.sym} 500 30 0 0 {name=l20 lab=0}
C {isource.sym} 300 200 0 0 {name=Ilow value=10u}
C {gnd.sym} 300 170 0 0 {name=l21 lab=0}
C {lab_pin.sym} 300 230 0 0 {name=l22 sig_type=std_logic lab=AL}
C {isource.sym} 400 200 0 0 {name=Ihigh value=10u}
C {lab_pin.sym} 400 170 0 0 {name=l23 sig_type=std_logic lab=AH}
C {gnd.sym} 400 230 0 0 {name=l24 lab=0}
C {code_shown.sym} -120 360 0 0 {name=control only_toplevel=false value="
.control
op
let ron_low = (v(al) - v(bl)) / 10e-6
let ron_high = (v(bh) - v(ah)) / 10e-6
print ron_low
print ron_high
.endc
"}
