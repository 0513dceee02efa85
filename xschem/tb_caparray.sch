v {xschem version=3.4.5 file_version=1.2
* Bench caparray: the ratio error of the path's MiM array (four groups of 1 pF, A+ A- B+ B-).
* One group at a time gets 1 V AC on its top plate, every other top plate is AC-grounded and
* every bottom plate is held at VDD/2 by its own source; the group's top-to-bottom-plate
* capacitance is the current into its bottom-plate source, C = Im(I(VBk)) / (2 pi f).
* benches/caparray_ratio.tcl turns the four into ratio_error_pct. Row cap_ratio_error:
* max 0.5 % (primitives.limits.toml).
}
G {}
K {}
V {}
S {}
E {}
T {caparray: top-to-bottom-plate C of each group at 1 MHz, bottom plates at VDD/2} -120 -120 0 0 0.3 0.3 {}
C {capmim_array_4x4_g4_4_4_4_w11p0_l11p0.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_t1 sig_type=std_logic lab=T1}
C {lab_pin.sym} -100 20 0 0 {name=l_t2 sig_type=std_logic lab=T2}
C {lab_pin.sym} -100 40 0 0 {name=l_t3 sig_type=std_logic lab=T3}
C {lab_pin.sym} -100 60 0 0 {name=l_t4 sig_type=std_logic lab=T4}
C {lab_pin.sym} -100 80 0 0 {name=l_b1 sig_type=std_logic lab=B1}
C {lab_pin.sym} -100 100 0 0 {name=l_b2 sig_type=std_logic lab=B2}
C {lab_pin.sym} -100 120 0 0 {name=l_b3 sig_type=std_logic lab=B3}
C {lab_pin.sym} -100 140 0 0 {name=l_b4 sig_type=std_logic lab=B4}
C {vsource.sym} 200 0 0 0 {name=VT1 value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_vt1 sig_type=std_logic lab=T1}
C {gnd.sym} 200 30 0 0 {name=l_gt1 lab=0}
C {vsource.sym} 300 0 0 0 {name=VT2 value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l_vt2 sig_type=std_logic lab=T2}
C {gnd.sym} 300 30 0 0 {name=l_gt2 lab=0}
C {vsource.sym} 400 0 0 0 {name=VT3 value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l_vt3 sig_type=std_logic lab=T3}
C {gnd.sym} 400 30 0 0 {name=l_gt3 lab=0}
C {vsource.sym} 500 0 0 0 {name=VT4 value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l_vt4 sig_type=std_logic lab=T4}
C {gnd.sym} 500 30 0 0 {name=l_gt4 lab=0}
C {vsource.sym} 200 120 0 0 {name=VB1 value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 200 90 0 0 {name=l_vb1 sig_type=std_logic lab=B1}
C {gnd.sym} 200 150 0 0 {name=l_gb1 lab=0}
C {vsource.sym} 300 120 0 0 {name=VB2 value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 300 90 0 0 {name=l_vb2 sig_type=std_logic lab=B2}
C {gnd.sym} 300 150 0 0 {name=l_gb2 lab=0}
C {vsource.sym} 400 120 0 0 {name=VB3 value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 400 90 0 0 {name=l_vb3 sig_type=std_logic lab=B3}
C {gnd.sym} 400 150 0 0 {name=l_gb3 lab=0}
C {vsource.sym} 500 120 0 0 {name=VB4 value="\{vdd/2\}" savecurrent=false}
C {lab_pin.sym} 500 90 0 0 {name=l_vb4 sig_type=std_logic lab=B4}
C {gnd.sym} 500 150 0 0 {name=l_gb4 lab=0}
C {code_shown.sym} -120 220 0 0 {name=control only_toplevel=false value="
.control
* one group at a time: its top plate driven, the others AC-grounded, C in fF
let fmeas = 1e6
alter @vt1[acmag] = 1
ac lin 1 1e6 1e6
let c1_ff = imag(i(vb1)) / (2 * pi * fmeas) * 1e15
set c1 = \\"$&c1_ff\\"
alter @vt1[acmag] = 0
alter @vt2[acmag] = 1
ac lin 1 1e6 1e6
let c2_ff = imag(i(vb2)) / (2 * pi * fmeas) * 1e15
set c2 = \\"$&c2_ff\\"
alter @vt2[acmag] = 0
alter @vt3[acmag] = 1
ac lin 1 1e6 1e6
let c3_ff = imag(i(vb3)) / (2 * pi * fmeas) * 1e15
set c3 = \\"$&c3_ff\\"
alter @vt3[acmag] = 0
alter @vt4[acmag] = 1
ac lin 1 1e6 1e6
let c4_ff = imag(i(vb4)) / (2 * pi * fmeas) * 1e15
set c4 = \\"$&c4_ff\\"
echo c1_ff = $c1
echo c2_ff = $c2
echo c3_ff = $c3
echo c4_ff = $c4
* the table for benches/caparray_ratio.tcl: group, drawn units, C (fF)
echo 1 4 $c1 > caparray_caps.txt
echo 2 4 $c2 >> caparray_caps.txt
echo 3 4 $c3 >> caparray_caps.txt
echo 4 4 $c4 >> caparray_caps.txt
.endc
"}
