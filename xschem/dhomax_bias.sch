v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -530 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -500 0 0 {name=p3 lab=VDDL}
C {ipin.sym} -700 -470 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -700 -440 0 0 {name=p5 lab=VBP}
C {opin.sym} -700 -410 0 0 {name=p6 lab=VCLAMP}
C {opin.sym} -700 -380 0 0 {name=p7 lab=VBPT}
C {opin.sym} -700 -320 0 0 {name=p9 lab=BIAS_OK}
T {reference, 10 units of 1 uA} -440 -600 0 0 0.25 0.25 {}
T {cascode inside the diode loop} -440 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -480 0 0 {name=Mrefc l=2u w=160u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -510 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -420 -480 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -380 -450 0 1 {name=l3 lab=NR}
C {lab_pin.sym} -380 -480 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -380 0 0 {name=Mref l=8u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 1 {name=l5 lab=NR}
C {lab_pin.sym} -420 -380 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} -380 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -380 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -280 -380 0 0 {name=Cref model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} -280 -410 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} -280 -350 0 1 {name=l10 lab=VSS}
T {VBP, 1 uA per 2u/2u unit} -160 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -520 0 0 {name=Mbpd l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -550 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -140 -520 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} -100 -490 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} -100 -520 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -420 0 0 {name=Mbpdc l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -450 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} -140 -420 0 0 {name=l16 lab=VBPC}
C {lab_pin.sym} -100 -390 0 1 {name=l17 lab=VBPC}
C {lab_pin.sym} -100 -420 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -320 0 0 {name=Mbpc l=2u w=64u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -350 0 1 {name=l19 lab=VBPC}
C {lab_pin.sym} -140 -320 0 0 {name=l20 lab=IBIAS}
C {lab_pin.sym} -100 -290 0 1 {name=l21 lab=NBP}
C {lab_pin.sym} -100 -320 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -220 0 0 {name=Mbp l=8u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -250 0 1 {name=l23 lab=NBP}
C {lab_pin.sym} -140 -220 0 0 {name=l24 lab=IBIAS}
C {lab_pin.sym} -100 -190 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -100 -220 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -520 0 0 {name=Cbp model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -550 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 0 -490 0 1 {name=l28 lab=VDD}
T {clamp replica, 100 nA} 160 -600 0 0 0.25 0.25 {}
T {ten units in series} 160 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -520 0 0 {name=Mcs1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 180 -520 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 220 -490 0 1 {name=l31 lab=NC1}
C {lab_pin.sym} 220 -520 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -520 0 0 {name=Mcs2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -550 0 1 {name=l33 lab=NC1}
C {lab_pin.sym} 300 -520 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 340 -490 0 1 {name=l35 lab=NC2}
C {lab_pin.sym} 340 -520 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -520 0 0 {name=Mcs3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -550 0 1 {name=l37 lab=NC2}
C {lab_pin.sym} 420 -520 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 460 -490 0 1 {name=l39 lab=NC3}
C {lab_pin.sym} 460 -520 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -520 0 0 {name=Mcs4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -550 0 1 {name=l41 lab=NC3}
C {lab_pin.sym} 540 -520 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 580 -490 0 1 {name=l43 lab=NC4}
C {lab_pin.sym} 580 -520 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -520 0 0 {name=Mcs5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -550 0 1 {name=l45 lab=NC4}
C {lab_pin.sym} 660 -520 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 700 -490 0 1 {name=l47 lab=NC5}
C {lab_pin.sym} 700 -520 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=Mcs6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l49 lab=NC5}
C {lab_pin.sym} 180 -420 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 220 -390 0 1 {name=l51 lab=NC6}
C {lab_pin.sym} 220 -420 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -420 0 0 {name=Mcs7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=l53 lab=NC6}
C {lab_pin.sym} 300 -420 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 340 -390 0 1 {name=l55 lab=NC7}
C {lab_pin.sym} 340 -420 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -420 0 0 {name=Mcs8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -450 0 1 {name=l57 lab=NC7}
C {lab_pin.sym} 420 -420 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 460 -390 0 1 {name=l59 lab=NC8}
C {lab_pin.sym} 460 -420 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -420 0 0 {name=Mcs9 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -450 0 1 {name=l61 lab=NC8}
C {lab_pin.sym} 540 -420 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 580 -390 0 1 {name=l63 lab=NC9}
C {lab_pin.sym} 580 -420 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -420 0 0 {name=Mcs10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l65 lab=NC9}
C {lab_pin.sym} 660 -420 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 700 -390 0 1 {name=l67 lab=VCLAMP}
C {lab_pin.sym} 700 -420 0 1 {name=l68 lab=VDD}
T {clamp device copy, density of the core clamp} 160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=Mcr l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l69 lab=VCLAMP}
C {lab_pin.sym} 180 -220 0 0 {name=l70 lab=VCLAMP}
C {lab_pin.sym} 220 -190 0 1 {name=l71 lab=X}
C {lab_pin.sym} 220 -220 0 1 {name=l72 lab=VSS}
T {MCSAL fingers, 2.5 nA each} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 0 {name=Mrep l=2u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l73 lab=X}
C {lab_pin.sym} 380 -220 0 0 {name=l74 lab=X}
C {lab_pin.sym} 420 -190 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 -220 0 1 {name=l76 lab=VSS}
T {NMOS gate lines are decoupled to VSS, their source rail.} 520 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -220 0 0 {name=Ccl model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -250 0 1 {name=l77 lab=VCLAMP}
C {lab_pin.sym} 560 -190 0 1 {name=l78 lab=VSS}
T {trim line VBPT, 560 nA in a W/L = 1/4 diode} -440 -140 0 0 0.25 0.25 {}
T {Stacked diodes bias the cascodes, and each mirror then sees the drain voltage of its diode.} -440 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -40 0 0 {name=Mtp l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -420 -40 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} -380 -10 0 1 {name=l81 lab=NTQ}
C {lab_pin.sym} -380 -40 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 60 0 0 {name=Mtpc l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l83 lab=NTQ}
C {lab_pin.sym} -420 60 0 0 {name=l84 lab=VBPC}
C {lab_pin.sym} -380 90 0 1 {name=l85 lab=NDC}
C {lab_pin.sym} -380 60 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 160 0 0 {name=Mtdc l=1u w=25u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 130 0 1 {name=l87 lab=NDC}
C {lab_pin.sym} -420 160 0 0 {name=l88 lab=NDC}
C {lab_pin.sym} -380 190 0 1 {name=l89 lab=ND}
C {lab_pin.sym} -380 160 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 260 0 0 {name=Mtd l=4u w=25u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 230 0 1 {name=l91 lab=ND}
C {lab_pin.sym} -420 260 0 0 {name=l92 lab=ND}
C {lab_pin.sym} -380 290 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} -380 260 0 1 {name=l94 lab=VSS}
T {14 of 25} -200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 160 0 0 {name=Mtmc l=1u w=14u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 130 0 1 {name=l95 lab=NTC}
C {lab_pin.sym} -180 160 0 0 {name=l96 lab=NDC}
C {lab_pin.sym} -140 190 0 1 {name=l97 lab=NT}
C {lab_pin.sym} -140 160 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 260 0 0 {name=Mtm l=4u w=14u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 230 0 1 {name=l99 lab=NT}
C {lab_pin.sym} -180 260 0 0 {name=l100 lab=ND}
C {lab_pin.sym} -140 290 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} -140 260 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -40 0 0 {name=Mbpt l=4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l104 lab=VBPT}
C {lab_pin.sym} 60 -10 0 1 {name=l105 lab=VBPT}
C {lab_pin.sym} 60 -40 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 60 0 0 {name=Mbptc l=1u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l107 lab=VBPT}
C {lab_pin.sym} 20 60 0 0 {name=l108 lab=NTC}
C {lab_pin.sym} 60 90 0 1 {name=l109 lab=NTC}
C {lab_pin.sym} 60 60 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 40 -160 0 0 {name=Cbpt model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -190 0 1 {name=l111 lab=VBPT}
C {lab_pin.sym} 40 -130 0 1 {name=l112 lab=VDD}
T {supply detector} -440 460 0 0 0.25 0.25 {}
T {Both stack devices run near their zero-TC current to hold the trip near 2.7 V over corners.} -440 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 580 0 0 {name=Mokp l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 550 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} -420 580 0 0 {name=l128 lab=PA}
C {lab_pin.sym} -380 610 0 1 {name=l129 lab=PA}
C {lab_pin.sym} -380 580 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 680 0 0 {name=Mokn l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 650 0 1 {name=l131 lab=PA}
C {lab_pin.sym} -420 680 0 0 {name=l132 lab=PA}
C {lab_pin.sym} -380 710 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} -380 680 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 580 0 0 {name=Mokm l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 550 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} -220 580 0 0 {name=l136 lab=PA}
C {lab_pin.sym} -180 610 0 1 {name=l137 lab=S1}
C {lab_pin.sym} -180 580 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 680 0 0 {name=Moks l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 650 0 1 {name=l139 lab=S1}
C {lab_pin.sym} -220 680 0 0 {name=l140 lab=IBIAS}
C {lab_pin.sym} -180 710 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} -180 680 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 580 0 0 {name=Mi1p l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 180 580 0 0 {name=l152 lab=S1}
C {lab_pin.sym} 220 610 0 1 {name=l153 lab=S1B}
C {lab_pin.sym} 220 580 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 680 0 0 {name=Mi1n l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l155 lab=S1B}
C {lab_pin.sym} 180 680 0 0 {name=l156 lab=S1}
C {lab_pin.sym} 220 710 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 220 680 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 580 0 0 {name=Mi2p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 340 580 0 0 {name=l160 lab=S1B}
C {lab_pin.sym} 380 610 0 1 {name=l161 lab=S1D}
C {lab_pin.sym} 380 580 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 680 0 0 {name=Mi2n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 650 0 1 {name=l163 lab=S1D}
C {lab_pin.sym} 340 680 0 0 {name=l164 lab=S1B}
C {lab_pin.sym} 380 710 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 380 680 0 1 {name=l166 lab=VSS}
T {1.2 V output, low while VDD or IBIAS is missing} 520 460 0 0 0.2 0.2 {}
T {n-well at VDDL} 520 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 560 0 0 {name=Mpu l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l167 lab=VDDL}
C {lab_pin.sym} 540 560 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 580 590 0 1 {name=l169 lab=NOK}
C {lab_pin.sym} 580 560 0 1 {name=l170 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 660 0 0 {name=Mpd1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l171 lab=NOK}
C {lab_pin.sym} 540 660 0 0 {name=l172 lab=S1D}
C {lab_pin.sym} 580 690 0 1 {name=l173 lab=NPD}
C {lab_pin.sym} 580 660 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 760 0 0 {name=Mpd2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 730 0 1 {name=l175 lab=NPD}
C {lab_pin.sym} 540 760 0 0 {name=l176 lab=IBIAS}
C {lab_pin.sym} 580 790 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 580 760 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 580 0 0 {name=Mi3p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 550 0 1 {name=l179 lab=VDDL}
C {lab_pin.sym} 740 580 0 0 {name=l180 lab=NOK}
C {lab_pin.sym} 780 610 0 1 {name=l181 lab=BIAS_OK}
C {lab_pin.sym} 780 580 0 1 {name=l182 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 680 0 0 {name=Mi3n l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 650 0 1 {name=l183 lab=BIAS_OK}
C {lab_pin.sym} 740 680 0 0 {name=l184 lab=NOK}
C {lab_pin.sym} 780 710 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 780 680 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cs1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l400 lab=S1}
C {lab_pin.sym} 200 630 0 1 {name=l401 lab=VSS}
T {S1 load} 160 820 0 0 0.2 0.2 {}
T {Between two long current sources S1 had only C/h of conductance, and Newton iterates ran away to hundreds of volts at the trip. Rs1 ties it to the threshold of a replica of the first inverter, so S1 sees 2 uS and rests where the inverter switches. The detector has no hysteresis: with its switch from S1B back to S1 the loop regenerated with a singular Jacobian at the time step the benches use. The sequencer restarts whenever BIAS_OK falls, so a trip that chatters only delays calibration.} 160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=Mvmp l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l403 lab=VM}
C {lab_pin.sym} 220 930 0 1 {name=l404 lab=VM}
C {lab_pin.sym} 220 900 0 1 {name=l405 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=Mvmn l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l406 lab=VM}
C {lab_pin.sym} 180 1000 0 0 {name=l407 lab=VM}
C {lab_pin.sym} 220 1030 0 1 {name=l408 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l409 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 950 0 0 {name=Rs1 w=0.5u l=184u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 920 0 1 {name=l410 lab=S1}
C {lab_pin.sym} 400 980 0 1 {name=l411 lab=VM}
T {S1 filter} 160 520 0 0 0.2 0.2 {}
