v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Two-stage fully differential OTA of the integrator (sizes: design/sizes/ota.tcl)} -120 -220 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 20 0 0 {name=p2 lab=INN}
C {opin.sym} -300 40 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 60 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 80 0 0 {name=p5 lab=VCM}
C {ipin.sym} -300 100 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -300 120 0 0 {name=p7 lab=RST}
C {ipin.sym} -300 140 0 0 {name=p8 lab=RST_B}
C {iopin.sym} -300 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p10 lab=VSS}
T {bias: reference, tail, CMFB tails, start-up sink} -120 -60 0 0 0.25 0.25 {}
C {mirror_id_n_w1p0_l1p0_r1x4x1x1x1_u2.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=CMT1}
C {lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=CMT2}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=SU}
C {lab_pin.sym} -100 100 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -100 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair} 280 -60 0 0 0.25 0.25 {}
C {diffpair_cc_n_w1p0_l1p0_nf8.sym} 400 0 0 0 {name=xpair}
C {lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=XP}
C {lab_pin.sym} 300 20 0 0 {name=l10 sig_type=std_logic lab=XN}
C {lab_pin.sym} 300 40 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 60 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 80 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {first-stage loads (CMFB diode CMO)} 680 -60 0 0 0.25 0.25 {}
C {mirror_id_p_w1p0_l2p0_r1x2x2_u2.sym} 800 0 0 0 {name=xload}
C {lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 700 20 0 0 {name=l16 sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 40 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 700 60 0 0 {name=l18 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 700 80 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {second-stage drivers} 1080 -60 0 0 0.25 0.25 {}
C {diffpair_cc_p_w1p0_l0p5_nf48.sym} 1200 0 0 0 {name=xdriver}
C {lab_pin.sym} 1100 0 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1100 20 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1100 40 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1100 60 0 0 {name=l24 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1100 80 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 100 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {second-stage sinks} 1480 -60 0 0 0.25 0.25 {}
C {mirror_id_n_w1p0_l1p0_r11x11_u4.sym} 1600 0 0 0 {name=xsink}
C {lab_pin.sym} 1500 0 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1500 20 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1500 40 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1500 60 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 80 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {Miller caps, bottom plates on the outputs} 1880 -60 0 0 0.25 0.25 {}
C {capmim_array_2x2_g2_2_w11p9_l11p9.sym} 2000 0 0 0 {name=xmiller}
C {lab_pin.sym} 1900 0 0 0 {name=l32 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1900 20 0 0 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1900 40 0 0 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1900 60 0 0 {name=l35 sig_type=std_logic lab=OUTN}
T {CMFB, OUTP against VCM} -120 340 0 0 0.25 0.25 {}
C {diffpair_cc_n_w1p0_l1p0_nf8.sym} 0 400 0 0 {name=xcmfbp}
C {lab_pin.sym} -100 400 0 0 {name=l36 sig_type=std_logic lab=CMO}
C {lab_pin.sym} -100 420 0 0 {name=l37 sig_type=std_logic lab=CMV}
C {lab_pin.sym} -100 440 0 0 {name=l38 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -100 460 0 0 {name=l39 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -100 480 0 0 {name=l40 sig_type=std_logic lab=CMT1}
C {lab_pin.sym} -100 500 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {CMFB, OUTN against VCM} 280 340 0 0 0.25 0.25 {}
C {diffpair_cc_n_w1p0_l1p0_nf8.sym} 400 400 0 0 {name=xcmfbn}
C {lab_pin.sym} 300 400 0 0 {name=l42 sig_type=std_logic lab=CMO}
C {lab_pin.sym} 300 420 0 0 {name=l43 sig_type=std_logic lab=CMV}
C {lab_pin.sym} 300 440 0 0 {name=l44 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 460 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 480 0 0 {name=l46 sig_type=std_logic lab=CMT2}
C {lab_pin.sym} 300 500 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {VCM-side diode CMV, start-up copy 3/5} 680 340 0 0 0.25 0.25 {}
C {mirror_id_p_w1p0_l2p0_r5x3_u2.sym} 800 400 0 0 {name=xcmvcm}
C {lab_pin.sym} 700 400 0 0 {name=l48 sig_type=std_logic lab=CMV}
C {lab_pin.sym} 700 420 0 0 {name=l49 sig_type=std_logic lab=SU}
C {lab_pin.sym} 700 440 0 0 {name=l50 sig_type=std_logic lab=CMV}
C {lab_pin.sym} 700 460 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 480 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {start-up pull-downs} 1080 340 0 0 0.25 0.25 {}
C {mirror_id_n_w1p0_l0p5_r1x1_u2.sym} 1200 400 0 0 {name=xstartup}
C {lab_pin.sym} 1100 400 0 0 {name=l53 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1100 420 0 0 {name=l54 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1100 440 0 0 {name=l55 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1100 460 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 480 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {reset, OUTP to INN} 1480 340 0 0 0.25 0.25 {}
C {tgate_n2p0_p4p0_l0p15_nf2.sym} 1600 400 0 0 {name=xresetp}
C {lab_pin.sym} 1500 400 0 0 {name=l58 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1500 420 0 0 {name=l59 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1500 440 0 0 {name=l60 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1500 460 0 0 {name=l61 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 1500 480 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 500 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {reset, OUTN to INP} 1880 340 0 0 0.25 0.25 {}
C {tgate_n2p0_p4p0_l0p15_nf2.sym} 2000 400 0 0 {name=xresetn}
C {lab_pin.sym} 1900 400 0 0 {name=l64 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 420 0 0 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1900 440 0 0 {name=l66 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1900 460 0 0 {name=l67 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 1900 480 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 500 0 0 {name=l69 sig_type=std_logic lab=VSS}
