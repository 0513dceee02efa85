v {xschem version=3.4.5 file_version=1.2
* OTA in a capacitive unity-gain loop: 1 pF from each output to the opposite input, 1 pF
* from each input to its step source, 1 pF from each output to ground. Reset (unity feedback
* through the OTA's own switches) holds until 2 us and sets the virtual grounds' charge; at
* 4 us the sources step by -10 mV and +10 mV, so the output steps by 20 mV differential. The
* gain is the output step over the virtual-ground step, both differential, 3 us after the
* step against just before it. xac is the ota_ac bench's open-loop copy, whose gain at 1 Hz
* the step gain is compared with. Tolerances resolve the few microvolts of the virtual-ground
* step. Row ota_gain_crosscheck.
}
G {}
K {}
V {}
S {}
E {}
T {ota_step: DC gain from a 20 mV output step against .ac} -120 -260 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=RST}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} -100 160 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {gnd.sym} -100 180 0 0 {name=l10 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {gnd.sym} 300 30 0 0 {name=l12 lab=0}
C {vsource.sym} 400 0 0 0 {name=Vcm value=0.9 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=VCM}
C {gnd.sym} 400 30 0 0 {name=l14 lab=0}
C {isource.sym} 500 0 0 0 {name=Ib value=1u}
C {lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 30 0 0 {name=l16 sig_type=std_logic lab=IB}
C {vsource.sym} 600 0 0 0 {name=Vrst value="pwl(0 \{vdd\} 2u \{vdd\} 2.01u 0)" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=RST}
C {gnd.sym} 600 30 0 0 {name=l18 lab=0}
C {vsource.sym} 700 0 0 0 {name=Vrstb value="pwl(0 0 2u 0 2.01u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 700 -30 0 0 {name=l19 sig_type=std_logic lab=RST_B}
C {gnd.sym} 700 30 0 0 {name=l20 lab=0}
C {capa.sym} 800 0 0 0 {name=Cfp value=1p m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 30 0 0 {name=l22 sig_type=std_logic lab=INN}
C {capa.sym} 900 0 0 0 {name=Cfn value=1p m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 30 0 0 {name=l24 sig_type=std_logic lab=INP}
C {capa.sym} 1000 0 0 0 {name=Cip value=1p m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=SP}
C {capa.sym} 1100 0 0 0 {name=Cin value=1p m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1100 30 0 0 {name=l28 sig_type=std_logic lab=SN}
C {vsource.sym} 1200 0 0 0 {name=Vsp value="pwl(0 0 4u 0 4.01u -10m)" savecurrent=false}
C {lab_pin.sym} 1200 -30 0 0 {name=l29 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1200 30 0 0 {name=l30 sig_type=std_logic lab=VCM}
C {vsource.sym} 1300 0 0 0 {name=Vsn value="pwl(0 0 4u 0 4.01u 10m)" savecurrent=false}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1300 30 0 0 {name=l32 sig_type=std_logic lab=VCM}
C {capa.sym} 1400 0 0 0 {name=Clp value=1p m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {gnd.sym} 1400 30 0 0 {name=l34 lab=0}
C {capa.sym} 1500 0 0 0 {name=Cln value=1p m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {gnd.sym} 1500 30 0 0 {name=l36 lab=0}
C {ota.sym} 0 400 0 0 {name=xac}
C {lab_pin.sym} -100 400 0 0 {name=l37 sig_type=std_logic lab=AINP}
C {lab_pin.sym} -100 420 0 0 {name=l38 sig_type=std_logic lab=AINN}
C {lab_pin.sym} -100 440 0 0 {name=l39 sig_type=std_logic lab=AOUTP}
C {lab_pin.sym} -100 460 0 0 {name=l40 sig_type=std_logic lab=AOUTN}
C {lab_pin.sym} -100 480 0 0 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 500 0 0 {name=l42 sig_type=std_logic lab=AIB}
C {gnd.sym} -100 520 0 0 {name=l43 lab=0}
C {lab_pin.sym} -100 540 0 0 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -100 560 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {gnd.sym} -100 580 0 0 {name=l46 lab=0}
C {vsource.sym} 300 400 0 0 {name=Vdda value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 370 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {gnd.sym} 300 430 0 0 {name=l48 lab=0}
C {isource.sym} 500 400 0 0 {name=Iba value=1u}
C {lab_pin.sym} 500 370 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 430 0 0 {name=l50 sig_type=std_logic lab=AIB}
C {res.sym} 600 400 0 0 {name=Rp value=1G m=1}
C {lab_pin.sym} 600 370 0 0 {name=l51 sig_type=std_logic lab=AOUTP}
C {lab_pin.sym} 600 430 0 0 {name=l52 sig_type=std_logic lab=AINN}
C {res.sym} 700 400 0 0 {name=Rn value=1G m=1}
C {lab_pin.sym} 700 370 0 0 {name=l53 sig_type=std_logic lab=AOUTN}
C {lab_pin.sym} 700 430 0 0 {name=l54 sig_type=std_logic lab=AINP}
C {capa.sym} 800 400 0 0 {name=Cp value=1 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l55 sig_type=std_logic lab=AINP}
C {lab_pin.sym} 800 430 0 0 {name=l56 sig_type=std_logic lab=ASP}
C {capa.sym} 900 400 0 0 {name=Cn value=1 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l57 sig_type=std_logic lab=AINN}
C {lab_pin.sym} 900 430 0 0 {name=l58 sig_type=std_logic lab=ASN}
C {vsource.sym} 1000 400 0 0 {name=Vasp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 1000 370 0 0 {name=l59 sig_type=std_logic lab=ASP}
C {lab_pin.sym} 1000 430 0 0 {name=l60 sig_type=std_logic lab=VCM}
C {vsource.sym} 1100 400 0 0 {name=Vasn value="dc 0 ac -0.5" savecurrent=false}
C {lab_pin.sym} 1100 370 0 0 {name=l61 sig_type=std_logic lab=ASN}
C {lab_pin.sym} 1100 430 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {capa.sym} 1200 400 0 0 {name=Calp value=1p m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l63 sig_type=std_logic lab=AOUTP}
C {gnd.sym} 1200 430 0 0 {name=l64 lab=0}
C {capa.sym} 1300 400 0 0 {name=Caln value=1p m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l65 sig_type=std_logic lab=AOUTN}
C {gnd.sym} 1300 430 0 0 {name=l66 lab=0}
C {code_shown.sym} -120 800 0 0 {name=control only_toplevel=false value="
* a guess for the operating point only: the solution is the circuit's own
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9 v(aoutp)=0.9 v(aoutn)=0.9 v(ainp)=0.9 v(ainn)=0.9
.nodeset v(xac.xp)=0.9 v(xac.xn)=0.9 v(xac.cmo)=0.8 v(xac.cmv)=0.9 v(xac.tail)=0.28 v(xac.cmt1)=0.33 v(xac.cmt2)=0.33 v(xac.su)=0.05
.nodeset v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmo)=0.8 v(xdut.cmv)=0.9 v(xdut.tail)=0.28 v(xdut.cmt1)=0.33 v(xdut.cmt2)=0.33 v(xdut.su)=0.05
.control
set num_threads=1
op
let ac_cm_v = (v(aoutp) + v(aoutn)) / 2
print ac_cm_v
ac lin 1 1 1
let gain_db_ac = db(v(aoutp) - v(aoutn))
print gain_db_ac

* the virtual-ground step is a few microvolts, so the transient's tolerances sit far below it;
* the open-loop copy's operating point is solved at the default ones, which it reaches
option reltol=1e-6 vntol=1e-10 abstol=1e-15 chgtol=1e-18
tran 5n 7u
let vod = v(outp) - v(outn)
let vvg = v(inp) - v(inn)
meas tran vod_before find vod at=3.9u
meas tran vod_after find vod at=7u
meas tran vvg_before find vvg at=3.9u
meas tran vvg_after find vvg at=7u
let step_out_mv = (vod_after - vod_before) * 1e3
let step_vg_uv = (vvg_after - vvg_before) * 1e6
let gain_db_step = 20 * log10(abs(step_out_mv / step_vg_uv * 1e3))
print step_out_mv step_vg_uv gain_db_step
* the crosscheck only from an open-loop copy whose operating point holds VCM
if abs(op1.ac_cm_v - 0.9) < 0.01
  let gain_delta_db = ac1.gain_db_ac - gain_db_step
  print gain_delta_db
else
  echo no_figures: the open-loop copy's outputs sit at $&op1.ac_cm_v V
end
.endc
"}
