v {xschem version=3.4.5 file_version=1.2
* Bench diffpair: input offset of the OTA's input pair (NMOS, common-centroid). GB sits at
* the path's common mode VCM = 0.9 V; both drains are held at VDD - 0.7 V (where a PMOS
* load's diode would hold them) through ammeters; the tail is an ideal 4 uA sink, the OTA's. A servo
* of two current-controlled sources drives GA = VCM + 1e8 Ohm * (I(DB) - I(DA)), a loop
* gain of about 1e4, so at the operating point the drain currents are equal and
* vos_mv = V(GA) - V(GB) is the input that nulls them (a mismatch sample's offset, with the
* sign of the voltage to apply at GA). Row diffpair_offset (stretch): 40 Monte Carlo samples,
* mean +- 3 sigma (the primitive library's locked specification).
}
G {}
K {}
V {}
S {}
E {}
T {diffpair_offset: OTA input pair, 4 uA tail, servo nulls I(DA) - I(DB)} -120 -160 0 0 0.3 0.3 {}
C {diffpair_cc_n_w1p0_l1p0_nf8.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l_da sig_type=std_logic lab=DA}
C {lab_pin.sym} -100 20 0 0 {name=l_db sig_type=std_logic lab=DB}
C {lab_pin.sym} -100 40 0 0 {name=l_ga sig_type=std_logic lab=GA}
C {lab_pin.sym} -100 60 0 0 {name=l_gb sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 80 0 0 {name=l_s sig_type=std_logic lab=S}
C {lab_pin.sym} -100 100 0 0 {name=l_b sig_type=std_logic lab=0}
C {vsource.sym} 200 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -30 0 0 {name=l_s1 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 30 0 0 {name=l_g1 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vcm value=0.9 savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l_s2 sig_type=std_logic lab=VCM}
C {gnd.sym} 300 30 0 0 {name=l_g2 lab=0}
C {vsource.sym} 400 0 0 0 {name=Vdrain value="\{vdd - 0.7\}" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l_s3 sig_type=std_logic lab=VDH}
C {gnd.sym} 400 30 0 0 {name=l_g3 lab=0}
C {ammeter.sym} 500 0 0 0 {name=Vma savecurrent=false}
C {lab_pin.sym} 500 -30 0 0 {name=l_ma1 sig_type=std_logic lab=VDH}
C {lab_pin.sym} 500 30 0 0 {name=l_ma2 sig_type=std_logic lab=DA}
C {ammeter.sym} 600 0 0 0 {name=Vmb savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l_mb1 sig_type=std_logic lab=VDH}
C {lab_pin.sym} 600 30 0 0 {name=l_mb2 sig_type=std_logic lab=DB}
C {isource.sym} 700 0 0 0 {name=Itail value=4u}
C {lab_pin.sym} 700 -30 0 0 {name=l_t1 sig_type=std_logic lab=S}
C {gnd.sym} 700 30 0 0 {name=l_t2 lab=0}
C {ccvs.sym} 800 0 0 0 {name=Hb vnam=Vmb value=1e8}
C {lab_pin.sym} 800 -30 0 0 {name=l_hb1 sig_type=std_logic lab=SERVO}
C {lab_pin.sym} 800 30 0 0 {name=l_hb2 sig_type=std_logic lab=VCM}
C {ccvs.sym} 800 100 0 0 {name=Ha vnam=Vma value=-1e8}
C {lab_pin.sym} 800 70 0 0 {name=l_ha1 sig_type=std_logic lab=GA}
C {lab_pin.sym} 800 130 0 0 {name=l_ha2 sig_type=std_logic lab=SERVO}
C {code_shown.sym} -120 180 0 0 {name=control only_toplevel=false value="
.control
op
* the servo has made I(DA) = I(DB); the input that did it, in mV
let vos_mv = (v(ga) - v(vcm)) * 1e3
* what is left of the current difference, in nA (the loop's residue)
let idiff_na = (i(vma) - i(vmb)) * 1e9
* a servo that did not null the currents gives no figure (signoff then fails the run)
if abs(idiff_na) < 1
  print vos_mv
else
  echo servo_failed: the drain currents differ by $&idiff_na nA
end
print idiff_na
.endc
"}
