v {xschem version=3.4.5 file_version=1.2
* transconductor window error: the integ record through the choppers into ideal integrators
* The frame's controls and input (cspath_controls, integ_input) and the corner come from the
* bench runner. VDD ramps from 0 and every capacitor starts discharged. Each ideal integrator
* is 1 pF a side on a differential virtual ground whose common mode the transconductor's CMFB
* holds, with ideal integrate and reset switches standing in for the integrator to come.
}
G {}
K {}
V {}
S {}
E {}
T {gm_window: integ record, whole frame, ideal integrators} -120 -120 0 0 0.3 0.3 {}
C {gm.sym} 0 0 0 0 {name=xgm}
C {lab_pin.sym} -100 0 0 0 {name=l_xgm_vdd sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 20 0 0 {name=l_xgm_vss sig_type=std_logic lab=0}
C {lab_pin.sym} -100 40 0 0 {name=l_xgm_inp sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 60 0 0 {name=l_xgm_inn sig_type=std_logic lab=INN}
C {lab_pin.sym} -100 80 0 0 {name=l_xgm_vcm sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 100 0 0 {name=l_xgm_ibias sig_type=std_logic lab=NB}
C {lab_pin.sym} -100 120 0 0 {name=l_xgm_chop sig_type=std_logic lab=CHOP}
C {lab_pin.sym} -100 140 0 0 {name=l_xgm_chopb sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} -100 160 0 0 {name=l_xgm_gmap sig_type=std_logic lab=GMAP}
C {lab_pin.sym} -100 180 0 0 {name=l_xgm_gman sig_type=std_logic lab=GMAN}
C {lab_pin.sym} -100 200 0 0 {name=l_xgm_gmbp sig_type=std_logic lab=GMBP}
C {lab_pin.sym} -100 220 0 0 {name=l_xgm_gmbn sig_type=std_logic lab=GMBN}
C {lab_pin.sym} -100 240 0 0 {name=l_xgm_nba sig_type=std_logic lab=NBA}
C {lab_pin.sym} -100 260 0 0 {name=l_xgm_nbb sig_type=std_logic lab=NBB}
C {chopper.sym} 600 0 0 0 {name=xcha}
C {lab_pin.sym} 500 0 0 0 {name=l_xcha_vdd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 20 0 0 {name=l_xcha_vss sig_type=std_logic lab=0}
C {lab_pin.sym} 500 40 0 0 {name=l_xcha_inp sig_type=std_logic lab=GMAP}
C {lab_pin.sym} 500 60 0 0 {name=l_xcha_inn sig_type=std_logic lab=GMAN}
C {lab_pin.sym} 500 80 0 0 {name=l_xcha_outp sig_type=std_logic lab=VAP}
C {lab_pin.sym} 500 100 0 0 {name=l_xcha_outn sig_type=std_logic lab=VAN}
C {lab_pin.sym} 500 120 0 0 {name=l_xcha_phi sig_type=std_logic lab=PHI}
C {lab_pin.sym} 500 140 0 0 {name=l_xcha_phib sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 500 160 0 0 {name=l_xcha_dump sig_type=std_logic lab=INTA_B}
C {lab_pin.sym} 500 180 0 0 {name=l_xcha_dumpb sig_type=std_logic lab=INTA}
C {lab_pin.sym} 500 200 0 0 {name=l_xcha_vcm sig_type=std_logic lab=VCM}
C {chopper.sym} 600 400 0 0 {name=xchb}
C {lab_pin.sym} 500 400 0 0 {name=l_xchb_vdd sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 420 0 0 {name=l_xchb_vss sig_type=std_logic lab=0}
C {lab_pin.sym} 500 440 0 0 {name=l_xchb_inp sig_type=std_logic lab=GMBP}
C {lab_pin.sym} 500 460 0 0 {name=l_xchb_inn sig_type=std_logic lab=GMBN}
C {lab_pin.sym} 500 480 0 0 {name=l_xchb_outp sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 500 0 0 {name=l_xchb_outn sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 520 0 0 {name=l_xchb_phi sig_type=std_logic lab=PHI}
C {lab_pin.sym} 500 540 0 0 {name=l_xchb_phib sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 500 560 0 0 {name=l_xchb_dump sig_type=std_logic lab=INTB_B}
C {lab_pin.sym} 500 580 0 0 {name=l_xchb_dumpb sig_type=std_logic lab=INTB}
C {lab_pin.sym} 500 600 0 0 {name=l_xchb_vcm sig_type=std_logic lab=VCM}
C {code_shown.sym} -120 400 0 0 {name=bench only_toplevel=false value="
VDD VDD 0 PULSE(0 \{vdd\} 0 1u 1u 1 2)
VCMS VCM 0 0.9
VREF NIB 0 PULSE(0 \{vdd\} 0 1u 1u 1 2)
IBIAS NIB NB 1u
VNBA NBA 0 0.6
VNBB NBB 0 0.6
XCTL PHI PHIB CHOP CHOPB INTA INTA_B RSTA RSTA_B INTB INTB_B RSTB RSTB_B 0 cspath_controls vdd=\{vdd\}
XIN INP INN 0 integ_input
* ideal integrators (bench only)
BSAP VAP IAP I = v(VAP,IAP) * 1e-4 * v(INTA) / \{vdd\}
BSAN VAN IAN I = v(VAN,IAN) * 1e-4 * v(INTA) / \{vdd\}
EAP OAP VCM IAN IAP 1e5
EAN OAN VCM IAP IAN 1e5
CAP IAP OAP 1p
CAN IAN OAN 1p
BRAP IAP OAP I = v(IAP,OAP) * 1e-4 * v(RSTA) / \{vdd\}
BRAN IAN OAN I = v(IAN,OAN) * 1e-4 * v(RSTA) / \{vdd\}
BSBP VBP IBP I = v(VBP,IBP) * 1e-4 * v(INTB) / \{vdd\}
BSBN VBN IBN I = v(VBN,IBN) * 1e-4 * v(INTB) / \{vdd\}
EBP OBP VCM IBN IBP 1e5
EBN OBN VCM IBP IBN 1e5
CBP IBP OBP 1p
CBN IBN OBN 1p
BRBP IBP OBP I = v(IBP,OBP) * 1e-4 * v(RSTB) / \{vdd\}
BRBN IBN OBN I = v(IBN,OBN) * 1e-4 * v(RSTB) / \{vdd\}
.option reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 523u 0 20n uic
wrdata gm_window.txt v(oap) v(oan) v(obp) v(obn) v(iap) v(ian) v(ibp) v(ibn)
meas tran idd_avg avg i(vdd) from=12u to=523u
meas tran inba_avg avg i(vnba) from=12u to=523u
meas tran inbb_avg avg i(vnbb) from=12u to=523u
let current_ua = (-idd_avg + 1u - inba_avg - inbb_avg) * 1e6
print current_ua
.endc
"}
