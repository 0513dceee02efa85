v {xschem version=3.4.5 file_version=1.2
* transconductor .ac: Gm of each copy, delay, A/B gain difference
* CHOP and PHI held high, both copies integrating into virtual grounds held at VCM by 0 V
* sources that sense the current. The corner header (models, temperature, vdd) comes from
* the bench runner.
}
G {}
K {}
V {}
S {}
E {}
T {gm_ac: copies into held virtual grounds, CHOP and PHI held} -120 -120 0 0 0.3 0.3 {}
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
VDD VDD 0 \{vdd\}
VCMS VCM 0 0.9
VREF NIB 0 \{vdd\}
IBIAS NIB NB 1u
VNBA NBA 0 0.6
VNBB NBB 0 0.6
VIP INP VCM dc 0 ac 0.5
EIN INN VCM INP VCM -1
VCH CHOP 0 \{vdd\}
VCHB CHOPB 0 0
VPH PHI 0 \{vdd\}
VPHB PHIB 0 0
VIA INTA 0 \{vdd\}
VIAB INTA_B 0 0
VIB INTB 0 \{vdd\}
VIBB INTB_B 0 0
VHAP VAP VCM 0
VHAN VAN VCM 0
VHBP VBP VCM 0
VHBN VBN VCM 0
.control
set num_threads=1
op
* supply: VDD and IBIAS, less the OTAs' bias inputs (counted with the OTAs)
let current_ua = (-i(vdd) + 1u - i(vnba) - i(vnbb)) * 1e6
let share_a_na = (i(vhap) + i(vhan)) * 1e9
print current_ua share_a_na
let pi = 3.141592653589793
ac lin 1 1e3 1e3
let ia = i(vhap) - i(vhan)
let ib = i(vhbp) - i(vhbn)
let gm_a_us = mag(ia) * 1e6
let gm_b_us = mag(ib) * 1e6
let ab_gain_pct = 200 * (mag(ia) - mag(ib)) / (mag(ia) + mag(ib))
let sign_a = real(ia) / abs(real(ia))
let delay_1k_ns = -ph(ia * sign_a) / (2 * pi * 1e3) * 1e9
print gm_a_us gm_b_us ab_gain_pct delay_1k_ns
ac lin 1 121e3 121e3
let ia = i(vhap) - i(vhan)
let ib = i(vhbp) - i(vhbn)
let sign_a = real(ia) / abs(real(ia))
let sign_b = real(ib) / abs(real(ib))
let delay_ns = -ph(ia * sign_a) / (2 * pi * 121e3) * 1e9
let delay_b_ns = -ph(ib * sign_b) / (2 * pi * 121e3) * 1e9
let sense = sign_a
print delay_ns delay_b_ns sense
ac lin 1 200e3 200e3
let ia = i(vhap) - i(vhan)
let sign_a = real(ia) / abs(real(ia))
let delay_200k_ns = -ph(ia * sign_a) / (2 * pi * 200e3) * 1e9
print delay_200k_ns
.endc
"}
