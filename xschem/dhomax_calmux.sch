v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -490 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=IN}
C {ipin.sym} -300 -430 0 0 {name=p4 lab=VREFL}
C {ipin.sym} -300 -400 0 0 {name=p5 lab=VREFH}
C {opin.sym} -300 -370 0 0 {name=p6 lab=M}
C {ipin.sym} -300 -340 0 0 {name=p7 lab=CAL}
C {ipin.sym} -300 -310 0 0 {name=p8 lab=CALB}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=SEL}
C {ipin.sym} -300 -250 0 0 {name=p10 lab=SELB}
T {pin gate} -40 -520 0 0 0.25 0.25 {}
T {under 1.3 kOhm at ss, 125 C, 3.0 V} -40 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l_M1_d lab=IN}
C {lab_pin.sym} -20 -400 0 0 {name=l_M1_g lab=CALB}
C {lab_pin.sym} 20 -370 0 1 {name=l_M1_s lab=M}
C {lab_pin.sym} 20 -400 0 1 {name=l_M1_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -400 0 0 {name=M2 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -430 0 1 {name=l_M2_s lab=IN}
C {lab_pin.sym} 140 -400 0 0 {name=l_M2_g lab=CAL}
C {lab_pin.sym} 180 -370 0 1 {name=l_M2_d lab=M}
C {lab_pin.sym} 180 -400 0 1 {name=l_M2_b lab=VDD}
T {reference select} 360 -520 0 0 0.25 0.25 {}
T {small, settle within the handover} 360 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l_M3_d lab=VREFL}
C {lab_pin.sym} 380 -400 0 0 {name=l_M3_g lab=SEL}
C {lab_pin.sym} 420 -370 0 1 {name=l_M3_s lab=R}
C {lab_pin.sym} 420 -400 0 1 {name=l_M3_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -400 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -430 0 1 {name=l_M4_s lab=VREFL}
C {lab_pin.sym} 540 -400 0 0 {name=l_M4_g lab=SELB}
C {lab_pin.sym} 580 -370 0 1 {name=l_M4_d lab=R}
C {lab_pin.sym} 580 -400 0 1 {name=l_M4_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l_M5_d lab=VREFH}
C {lab_pin.sym} 380 -220 0 0 {name=l_M5_g lab=SELB}
C {lab_pin.sym} 420 -190 0 1 {name=l_M5_s lab=R}
C {lab_pin.sym} 420 -220 0 1 {name=l_M5_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -220 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 1 {name=l_M6_s lab=VREFH}
C {lab_pin.sym} 540 -220 0 0 {name=l_M6_g lab=SEL}
C {lab_pin.sym} 580 -190 0 1 {name=l_M6_d lab=R}
C {lab_pin.sym} 580 -220 0 1 {name=l_M6_b lab=VDD}
T {calibration gate} -40 -300 0 0 0.25 0.25 {}
T {half the pin gate, in series with a reference gate} -40 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l_M7_d lab=R}
C {lab_pin.sym} -20 -180 0 0 {name=l_M7_g lab=CAL}
C {lab_pin.sym} 20 -150 0 1 {name=l_M7_s lab=M}
C {lab_pin.sym} 20 -180 0 1 {name=l_M7_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -180 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -210 0 1 {name=l_M8_s lab=R}
C {lab_pin.sym} 140 -180 0 0 {name=l_M8_g lab=CALB}
C {lab_pin.sym} 180 -150 0 1 {name=l_M8_d lab=M}
C {lab_pin.sym} 180 -180 0 1 {name=l_M8_b lab=VDD}
T {CAL and SEL come with their complements from level shifters, so no decode is needed.} -40 -60 0 0 0.2 0.2 {}
T {wire loads} 400 -60 0 0 0.25 0.25 {}
C {capa.sym} 400 20 0 0 {name=Cw1 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 -10 0 1 {name=l_Cw1_p lab=M}
C {lab_pin.sym} 400 50 0 1 {name=l_Cw1_m lab=VSS}
C {capa.sym} 500 20 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 500 -10 0 1 {name=l_Cw2_p lab=R}
C {lab_pin.sym} 500 50 0 1 {name=l_Cw2_m lab=VSS}
