v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -500 0 0 {name=p3 lab=G1}
C {ipin.sym} -600 -470 0 0 {name=p4 lab=G2}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=G3}
C {ipin.sym} -600 -410 0 0 {name=p6 lab=G4}
C {opin.sym} -600 -380 0 0 {name=p7 lab=OUT}
C {ipin.sym} -600 -350 0 0 {name=p8 lab=VBP}
C {ipin.sym} -600 -320 0 0 {name=p9 lab=VCLAMP}
C {ipin.sym} -600 -290 0 0 {name=p10 lab=FB}
T {FB is the output device's gate. The assembly ties it to OUT, and the loop bench breaks the loop there.} -600 -260 0 0 0.2 0.2 {}
T {tail, 4 units of 1 uA} -240 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -600 0 0 {name=Mtail l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -220 -600 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -180 -570 0 1 {name=l3 lab=C}
C {lab_pin.sym} -180 -600 0 1 {name=l4 lab=VDD}
T {output source, 50 units} 1000 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -600 0 0 {name=Mout l=2u w=100u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 1020 -600 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 1060 -570 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 1060 -600 0 1 {name=l8 lab=VDD}
T {merged input stage, n-well at VDD} -240 -480 0 0 0.25 0.25 {}
T {gm about 30 uS at 2 uA} -240 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -380 0 0 {name=Mfb l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -410 0 1 {name=l9 lab=C}
C {lab_pin.sym} -220 -380 0 0 {name=l10 lab=FB}
C {lab_pin.sym} -180 -350 0 1 {name=l11 lab=A0}
C {lab_pin.sym} -180 -380 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -380 0 0 {name=Min1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -410 0 1 {name=l13 lab=C}
C {lab_pin.sym} 20 -380 0 0 {name=l14 lab=G1}
C {lab_pin.sym} 60 -350 0 1 {name=l15 lab=A1}
C {lab_pin.sym} 60 -380 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -380 0 0 {name=Min2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -410 0 1 {name=l17 lab=C}
C {lab_pin.sym} 260 -380 0 0 {name=l18 lab=G2}
C {lab_pin.sym} 300 -350 0 1 {name=l19 lab=A2}
C {lab_pin.sym} 300 -380 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -380 0 0 {name=Min3 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -410 0 1 {name=l21 lab=C}
C {lab_pin.sym} 500 -380 0 0 {name=l22 lab=G3}
C {lab_pin.sym} 540 -350 0 1 {name=l23 lab=A3}
C {lab_pin.sym} 540 -380 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -380 0 0 {name=Min4 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -410 0 1 {name=l25 lab=C}
C {lab_pin.sym} 740 -380 0 0 {name=l26 lab=G4}
C {lab_pin.sym} 780 -350 0 1 {name=l27 lab=A4}
C {lab_pin.sym} 780 -380 0 1 {name=l28 lab=VDD}
T {clamps, off on the winner} 40 -260 0 0 0.25 0.25 {}
T {losing node held below the MCSAL threshold} 40 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -180 0 0 {name=Mclamp1 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l30 lab=VCLAMP}
C {lab_pin.sym} 60 -150 0 1 {name=l31 lab=A1}
C {lab_pin.sym} 60 -180 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -180 0 0 {name=Mclamp2 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -210 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 260 -180 0 0 {name=l34 lab=VCLAMP}
C {lab_pin.sym} 300 -150 0 1 {name=l35 lab=A2}
C {lab_pin.sym} 300 -180 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -180 0 0 {name=Mclamp3 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -210 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 500 -180 0 0 {name=l38 lab=VCLAMP}
C {lab_pin.sym} 540 -150 0 1 {name=l39 lab=A3}
C {lab_pin.sym} 540 -180 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -180 0 0 {name=Mclamp4 l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 740 -180 0 0 {name=l42 lab=VCLAMP}
C {lab_pin.sym} 780 -150 0 1 {name=l43 lab=A4}
C {lab_pin.sym} 780 -180 0 1 {name=l44 lab=VSS}
T {branch mirrors and diode, two 1 um fingers each} -240 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 20 0 0 {name=Mdiode l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -10 0 1 {name=l45 lab=A0}
C {lab_pin.sym} -220 20 0 0 {name=l46 lab=A0}
C {lab_pin.sym} -180 50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -180 20 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 20 0 0 {name=Mmir1 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -10 0 1 {name=l49 lab=A1}
C {lab_pin.sym} 20 20 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 60 50 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 60 20 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 20 0 0 {name=Mmir2 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -10 0 1 {name=l53 lab=A2}
C {lab_pin.sym} 260 20 0 0 {name=l54 lab=A0}
C {lab_pin.sym} 300 50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 300 20 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 20 0 0 {name=Mmir3 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -10 0 1 {name=l57 lab=A3}
C {lab_pin.sym} 500 20 0 0 {name=l58 lab=A0}
C {lab_pin.sym} 540 50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 540 20 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 20 0 0 {name=Mmir4 l=2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l61 lab=A4}
C {lab_pin.sym} 740 20 0 0 {name=l62 lab=A0}
C {lab_pin.sym} 780 50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 780 20 0 1 {name=l64 lab=VSS}
T {MCSAL, 25 fingers of 2 um} 40 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 220 0 0 {name=Msel1 l=2u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 190 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 20 220 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 60 250 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 220 0 0 {name=Msel2 l=2u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 260 220 0 0 {name=l70 lab=A2}
C {lab_pin.sym} 300 250 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 300 220 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=Msel3 l=2u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 500 220 0 0 {name=l74 lab=A3}
C {lab_pin.sym} 540 250 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 220 0 0 {name=Msel4 l=2u w=50u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 740 220 0 0 {name=l78 lab=A4}
C {lab_pin.sym} 780 250 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 780 220 0 1 {name=l80 lab=VSS}
T {Each MCSAL device has 25 times the diode's width for 25 times its current, so a winning branch node sits at the diode voltage. The diode's 1 um fingers, which let the layout split every mirror about it, sit 9 mV lower at tt.} -240 310 0 0 0.2 0.2 {}
T {The branch mirror then sees nearly its diode's drain-source voltage and copies it closely, which is why ties barely move the output.} -240 335 0 0 0.2 0.2 {}
T {Miller 0.8 pF, nulling about 12 kOhm} 1000 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 -180 0 0 {name=Rz1 w=1u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -210 0 1 {name=l81 lab=A1}
C {lab_pin.sym} 1000 -150 0 1 {name=l82 lab=Z1}
C {sg13g2_pr/cap_cmim.sym} 1000 -40 0 0 {name=Cc1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 1 {name=l83 lab=Z1}
C {lab_pin.sym} 1000 -10 0 1 {name=l84 lab=OUT}
C {sg13g2_pr/rppd.sym} 1140 -180 0 0 {name=Rz2 w=1u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -210 0 1 {name=l85 lab=A2}
C {lab_pin.sym} 1140 -150 0 1 {name=l86 lab=Z2}
C {sg13g2_pr/cap_cmim.sym} 1140 -40 0 0 {name=Cc2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -70 0 1 {name=l87 lab=Z2}
C {lab_pin.sym} 1140 -10 0 1 {name=l88 lab=OUT}
C {sg13g2_pr/rppd.sym} 1280 -180 0 0 {name=Rz3 w=1u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -210 0 1 {name=l89 lab=A3}
C {lab_pin.sym} 1280 -150 0 1 {name=l90 lab=Z3}
C {sg13g2_pr/cap_cmim.sym} 1280 -40 0 0 {name=Cc3 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -70 0 1 {name=l91 lab=Z3}
C {lab_pin.sym} 1280 -10 0 1 {name=l92 lab=OUT}
C {sg13g2_pr/rppd.sym} 1420 -180 0 0 {name=Rz4 w=1u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -210 0 1 {name=l93 lab=A4}
C {lab_pin.sym} 1420 -150 0 1 {name=l94 lab=Z4}
C {sg13g2_pr/cap_cmim.sym} 1420 -40 0 0 {name=Cc4 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l95 lab=Z4}
C {lab_pin.sym} 1420 -10 0 1 {name=l96 lab=OUT}
