v {xschem version=3.4.5 file_version=1.2
* OTA open loop, 1 pF from each output to ground, the operating point held by a DC loop
* of 1 GOhm from each output to the opposite input and 1 F from each input to its source.
* xdut is the row's condition; xpath adds the path's wiring (20 fF on every output and
* virtual ground) and the two chopper switches on each virtual ground, open, as the
* figures *_path. xstart is the start-up copy: its VDD, VCM and bias ramp from 0 over 2 us,
* from an operating point in which they are 0 V, so every node of the copy starts at 0 V and
* every capacitor discharged; the copy is in reset (RST follows VDD),
* with 1 pF from each output to the opposite input and 100 fF on each virtual ground. Its
* output common mode 18 us after the ramp must lie within 50 mV of VCM, or the bench prints
* no gain, so an OTA that does not start fails the rows. Rows ota_dc_gain, ota_phase_margin,
* ota_gbw (stretch).
}
G {}
K {}
V {}
S {}
E {}
T {ota_ac: open-loop gain, unity-gain frequency and phase margin, 1 pF a side; start-up from 0 V} -120 -300 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=IB}
C {gnd.sym} -100 120 0 0 {name=l7 lab=0}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=VDD}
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
C {res.sym} 600 0 0 0 {name=Rp value=1G m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=INN}
C {res.sym} 700 0 0 0 {name=Rn value=1G m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 30 0 0 {name=l20 sig_type=std_logic lab=INP}
C {capa.sym} 800 0 0 0 {name=Cp value=1 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 800 30 0 0 {name=l22 sig_type=std_logic lab=SP}
C {capa.sym} 900 0 0 0 {name=Cn value=1 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 900 30 0 0 {name=l24 sig_type=std_logic lab=SN}
C {vsource.sym} 1000 0 0 0 {name=Vsp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=VCM}
C {vsource.sym} 1100 0 0 0 {name=Vsn value="dc 0 ac -0.5" savecurrent=false}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1100 30 0 0 {name=l28 sig_type=std_logic lab=VCM}
C {capa.sym} 1200 0 0 0 {name=Clp value=1p m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {gnd.sym} 1200 30 0 0 {name=l30 lab=0}
C {capa.sym} 1300 0 0 0 {name=Cln value=1p m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {gnd.sym} 1300 30 0 0 {name=l32 lab=0}
C {ota.sym} 0 400 0 0 {name=xpath}
C {lab_pin.sym} -100 400 0 0 {name=l33 sig_type=std_logic lab=INP2}
C {lab_pin.sym} -100 420 0 0 {name=l34 sig_type=std_logic lab=INN2}
C {lab_pin.sym} -100 440 0 0 {name=l35 sig_type=std_logic lab=OUTP2}
C {lab_pin.sym} -100 460 0 0 {name=l36 sig_type=std_logic lab=OUTN2}
C {lab_pin.sym} -100 480 0 0 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 500 0 0 {name=l38 sig_type=std_logic lab=IB2}
C {gnd.sym} -100 520 0 0 {name=l39 lab=0}
C {lab_pin.sym} -100 540 0 0 {name=l40 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} -100 560 0 0 {name=l41 sig_type=std_logic lab=VDD2}
C {gnd.sym} -100 580 0 0 {name=l42 lab=0}
C {vsource.sym} 300 400 0 0 {name=Vdd2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 370 0 0 {name=l43 sig_type=std_logic lab=VDD2}
C {gnd.sym} 300 430 0 0 {name=l44 lab=0}
C {isource.sym} 500 400 0 0 {name=Ib2 value=1u}
C {lab_pin.sym} 500 370 0 0 {name=l45 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 500 430 0 0 {name=l46 sig_type=std_logic lab=IB2}
C {res.sym} 600 400 0 0 {name=Rp2 value=1G m=1}
C {lab_pin.sym} 600 370 0 0 {name=l47 sig_type=std_logic lab=OUTP2}
C {lab_pin.sym} 600 430 0 0 {name=l48 sig_type=std_logic lab=INN2}
C {res.sym} 700 400 0 0 {name=Rn2 value=1G m=1}
C {lab_pin.sym} 700 370 0 0 {name=l49 sig_type=std_logic lab=OUTN2}
C {lab_pin.sym} 700 430 0 0 {name=l50 sig_type=std_logic lab=INP2}
C {capa.sym} 800 400 0 0 {name=Cp2 value=1 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l51 sig_type=std_logic lab=INP2}
C {lab_pin.sym} 800 430 0 0 {name=l52 sig_type=std_logic lab=SP}
C {capa.sym} 900 400 0 0 {name=Cn2 value=1 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l53 sig_type=std_logic lab=INN2}
C {lab_pin.sym} 900 430 0 0 {name=l54 sig_type=std_logic lab=SN}
C {capa.sym} 1200 400 0 0 {name=Clp2 value=1p m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l55 sig_type=std_logic lab=OUTP2}
C {gnd.sym} 1200 430 0 0 {name=l56 lab=0}
C {capa.sym} 1300 400 0 0 {name=Cln2 value=1p m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l57 sig_type=std_logic lab=OUTN2}
C {gnd.sym} 1300 430 0 0 {name=l58 lab=0}
C {capa.sym} 1400 400 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l59 sig_type=std_logic lab=OUTP2}
C {gnd.sym} 1400 430 0 0 {name=l60 lab=0}
C {capa.sym} 1500 400 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l61 sig_type=std_logic lab=OUTN2}
C {gnd.sym} 1500 430 0 0 {name=l62 lab=0}
C {capa.sym} 1600 400 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l63 sig_type=std_logic lab=INP2}
C {gnd.sym} 1600 430 0 0 {name=l64 lab=0}
C {capa.sym} 1700 400 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l65 sig_type=std_logic lab=INN2}
C {gnd.sym} 1700 430 0 0 {name=l66 lab=0}
C {tgate_n1p5_p3p0_l0p15.sym} 600 800 0 0 {name=xchop1}
C {lab_pin.sym} 500 800 0 0 {name=l67 sig_type=std_logic lab=INP2}
C {lab_pin.sym} 500 820 0 0 {name=l68 sig_type=std_logic lab=GP1}
C {gnd.sym} 500 840 0 0 {name=l69 lab=0}
C {lab_pin.sym} 500 860 0 0 {name=l70 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 500 880 0 0 {name=l71 sig_type=std_logic lab=VDD2}
C {gnd.sym} 500 900 0 0 {name=l72 lab=0}
C {capa.sym} 700 800 0 0 {name=Cg1 value=10f m=1}
C {lab_pin.sym} 700 770 0 0 {name=l73 sig_type=std_logic lab=GP1}
C {gnd.sym} 700 830 0 0 {name=l74 lab=0}
C {tgate_n1p5_p3p0_l0p15.sym} 900 800 0 0 {name=xchop2}
C {lab_pin.sym} 800 800 0 0 {name=l75 sig_type=std_logic lab=INP2}
C {lab_pin.sym} 800 820 0 0 {name=l76 sig_type=std_logic lab=GN1}
C {gnd.sym} 800 840 0 0 {name=l77 lab=0}
C {lab_pin.sym} 800 860 0 0 {name=l78 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 800 880 0 0 {name=l79 sig_type=std_logic lab=VDD2}
C {gnd.sym} 800 900 0 0 {name=l80 lab=0}
C {capa.sym} 1000 800 0 0 {name=Cg2 value=10f m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l81 sig_type=std_logic lab=GN1}
C {gnd.sym} 1000 830 0 0 {name=l82 lab=0}
C {tgate_n1p5_p3p0_l0p15.sym} 1200 800 0 0 {name=xchop3}
C {lab_pin.sym} 1100 800 0 0 {name=l83 sig_type=std_logic lab=INN2}
C {lab_pin.sym} 1100 820 0 0 {name=l84 sig_type=std_logic lab=GP2}
C {gnd.sym} 1100 840 0 0 {name=l85 lab=0}
C {lab_pin.sym} 1100 860 0 0 {name=l86 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1100 880 0 0 {name=l87 sig_type=std_logic lab=VDD2}
C {gnd.sym} 1100 900 0 0 {name=l88 lab=0}
C {capa.sym} 1300 800 0 0 {name=Cg3 value=10f m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l89 sig_type=std_logic lab=GP2}
C {gnd.sym} 1300 830 0 0 {name=l90 lab=0}
C {tgate_n1p5_p3p0_l0p15.sym} 1500 800 0 0 {name=xchop4}
C {lab_pin.sym} 1400 800 0 0 {name=l91 sig_type=std_logic lab=INN2}
C {lab_pin.sym} 1400 820 0 0 {name=l92 sig_type=std_logic lab=GN2}
C {gnd.sym} 1400 840 0 0 {name=l93 lab=0}
C {lab_pin.sym} 1400 860 0 0 {name=l94 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1400 880 0 0 {name=l95 sig_type=std_logic lab=VDD2}
C {gnd.sym} 1400 900 0 0 {name=l96 lab=0}
C {capa.sym} 1600 800 0 0 {name=Cg4 value=10f m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l97 sig_type=std_logic lab=GN2}
C {gnd.sym} 1600 830 0 0 {name=l98 lab=0}
C {ota.sym} 0 1200 0 0 {name=xstart}
C {lab_pin.sym} -100 1200 0 0 {name=l99 sig_type=std_logic lab=SINP}
C {lab_pin.sym} -100 1220 0 0 {name=l100 sig_type=std_logic lab=SINN}
C {lab_pin.sym} -100 1240 0 0 {name=l101 sig_type=std_logic lab=SOUTP}
C {lab_pin.sym} -100 1260 0 0 {name=l102 sig_type=std_logic lab=SOUTN}
C {lab_pin.sym} -100 1280 0 0 {name=l103 sig_type=std_logic lab=SVCM}
C {lab_pin.sym} -100 1300 0 0 {name=l104 sig_type=std_logic lab=SIB}
C {lab_pin.sym} -100 1320 0 0 {name=l105 sig_type=std_logic lab=SVDD}
C {gnd.sym} -100 1340 0 0 {name=l106 lab=0}
C {lab_pin.sym} -100 1360 0 0 {name=l107 sig_type=std_logic lab=SVDD}
C {gnd.sym} -100 1380 0 0 {name=l108 lab=0}
C {vsource.sym} 300 1200 0 0 {name=Vdds value="pwl(0 0 2u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 300 1170 0 0 {name=l109 sig_type=std_logic lab=SVDD}
C {gnd.sym} 300 1230 0 0 {name=l110 lab=0}
C {vsource.sym} 400 1200 0 0 {name=Vcms value="pwl(0 0 2u 0.9)" savecurrent=false}
C {lab_pin.sym} 400 1170 0 0 {name=l111 sig_type=std_logic lab=SVCM}
C {gnd.sym} 400 1230 0 0 {name=l112 lab=0}
C {isource.sym} 500 1200 0 0 {name=Ibs value="pwl(0 0 2u 1u)"}
C {lab_pin.sym} 500 1170 0 0 {name=l113 sig_type=std_logic lab=SVDD}
C {lab_pin.sym} 500 1230 0 0 {name=l114 sig_type=std_logic lab=SIB}
C {capa.sym} 600 1200 0 0 {name=Cfp value=1p m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l115 sig_type=std_logic lab=SOUTP}
C {lab_pin.sym} 600 1230 0 0 {name=l116 sig_type=std_logic lab=SINN}
C {capa.sym} 700 1200 0 0 {name=Cfn value=1p m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l117 sig_type=std_logic lab=SOUTN}
C {lab_pin.sym} 700 1230 0 0 {name=l118 sig_type=std_logic lab=SINP}
C {capa.sym} 800 1200 0 0 {name=Cvp value=100f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l119 sig_type=std_logic lab=SINP}
C {gnd.sym} 800 1230 0 0 {name=l120 lab=0}
C {capa.sym} 900 1200 0 0 {name=Cvn value=100f m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l121 sig_type=std_logic lab=SINN}
C {gnd.sym} 900 1230 0 0 {name=l122 lab=0}
C {code_shown.sym} -120 1600 0 0 {name=control only_toplevel=false value="
* a guess for the operating point only: the solution is the circuit's own
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9 v(outp2)=0.9 v(outn2)=0.9 v(inp2)=0.9 v(inn2)=0.9
.nodeset v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmo)=0.8 v(xdut.cmv)=0.9 v(xdut.tail)=0.28 v(xdut.cmt1)=0.33 v(xdut.cmt2)=0.33 v(xdut.su)=0.05
.nodeset v(xpath.xp)=0.9 v(xpath.xn)=0.9 v(xpath.cmo)=0.8 v(xpath.cmv)=0.9 v(xpath.tail)=0.28 v(xpath.cmt1)=0.33 v(xpath.cmt2)=0.33 v(xpath.su)=0.05
.control
set num_threads=1

* open loop
op
let idd_ua = -i(vdd) * 1e6
let out_cm_v = (v(outp) + v(outn)) / 2
print idd_ua out_cm_v
ac dec 20 1 1G
let mag = db(v(outp) - v(outn))
let phase = cph(v(outp) - v(outn))
let mag2 = db(v(outp2) - v(outn2))
let phase2 = cph(v(outp2) - v(outn2))
meas ac gain_1hz_db find mag at=1
meas ac fu when mag=0
meas ac phase_u find phase when mag=0
meas ac gain_1hz_db_path find mag2 at=1
meas ac fu2 when mag2=0
meas ac phase_u2 find phase2 when mag2=0
let gain_db_path = gain_1hz_db_path
let gbw_mhz_path = fu2 / 1e6
let pm_deg_path = 180 + phase_u2 * 180 / pi
print gain_db_path gbw_mhz_path pm_deg_path

* start-up copy from 0 V
tran 10n 20u
let start_cm = (v(soutp) + v(soutn)) / 2
let start_vod = v(soutp) - v(soutn)
meas tran start_cm_v find start_cm at=20u
meas tran start_vod_v find start_vod at=20u
meas tran start_su_v find v(xstart.su) at=20u
let startup_cm_error_mv = (start_cm_v - 0.9) * 1e3
let reset_out_mv = start_vod_v * 1e3
print startup_cm_error_mv reset_out_mv

* the row figures, only from an OTA that started and an operating point that holds VCM
if abs(startup_cm_error_mv) < 50 and abs(op1.out_cm_v - 0.9) < 0.01
  let gain_db = ac1.gain_1hz_db
  let gbw_mhz = ac1.fu / 1e6
  let pm_deg = 180 + ac1.phase_u * 180 / pi
  print gain_db gbw_mhz pm_deg
else
  echo no_figures: the start-up copy ends $&startup_cm_error_mv mV from VCM, the open-loop outputs sit at $&op1.out_cm_v V
end
.endc
"}
