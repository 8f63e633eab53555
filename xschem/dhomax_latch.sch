v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1100 -640 0 0 {name=p3 lab=VDDL}
C {ipin.sym} -1100 -610 0 0 {name=p4 lab=INP}
C {ipin.sym} -1100 -580 0 0 {name=p5 lab=INN}
C {ipin.sym} -1100 -550 0 0 {name=p6 lab=CK}
C {ipin.sym} -1100 -520 0 0 {name=p7 lab=EN}
C {opin.sym} -1100 -490 0 0 {name=p8 lab=Q}
T {clock gate} -900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -380 0 0 {name=M1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -410 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -880 -350 0 1 {name=l2 lab=ENB}
C {lab_pin.sym} -920 -380 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -880 -380 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -280 0 0 {name=M1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -310 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -880 -250 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -920 -280 0 0 {name=l7 lab=EN}
C {lab_pin.sym} -880 -280 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -420 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -450 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -680 -390 0 1 {name=l10 lab=NORM}
C {lab_pin.sym} -720 -420 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} -680 -420 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -340 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -370 0 1 {name=l13 lab=NORM}
C {lab_pin.sym} -680 -310 0 1 {name=l14 lab=EVAL}
C {lab_pin.sym} -720 -340 0 0 {name=l15 lab=CK}
C {lab_pin.sym} -680 -340 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -240 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -270 0 1 {name=l17 lab=EVAL}
C {lab_pin.sym} -680 -210 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -720 -240 0 0 {name=l19 lab=CK}
C {lab_pin.sym} -680 -240 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -240 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -270 0 1 {name=l21 lab=EVAL}
C {lab_pin.sym} -540 -210 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -580 -240 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} -540 -240 0 1 {name=l24 lab=VSS}
T {EN low keeps reset} -660 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -240 0 0 {name=M2B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -270 0 1 {name=l181 lab=NORM}
C {lab_pin.sym} -400 -210 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} -440 -240 0 0 {name=l183 lab=ENB}
C {lab_pin.sym} -400 -240 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -120 0 0 {name=M6P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -150 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -880 -90 0 1 {name=l26 lab=RST}
C {lab_pin.sym} -920 -120 0 0 {name=l27 lab=EVAL}
C {lab_pin.sym} -880 -120 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -20 0 0 {name=M6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -50 0 1 {name=l29 lab=RST}
C {lab_pin.sym} -880 10 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -920 -20 0 0 {name=l31 lab=EVAL}
C {lab_pin.sym} -880 -20 0 1 {name=l32 lab=VSS}
T {clocked tail} -300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -560 0 0 {name=M7 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -590 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -180 -530 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} -220 -560 0 0 {name=l35 lab=RST}
C {lab_pin.sym} -180 -560 0 1 {name=l36 lab=VDD}
T {input pair} -300 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -440 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -470 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} -280 -410 0 1 {name=l38 lab=DA}
C {lab_pin.sym} -320 -440 0 0 {name=l39 lab=INP}
C {lab_pin.sym} -280 -440 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -440 0 0 {name=M9 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} -80 -410 0 1 {name=l42 lab=DB}
C {lab_pin.sym} -120 -440 0 0 {name=l43 lab=INN}
C {lab_pin.sym} -80 -440 0 1 {name=l44 lab=VDD}
T {cross-coupled pair, sized for offset} -300 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -320 0 0 {name=M10 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -350 0 1 {name=l45 lab=DA}
C {lab_pin.sym} -280 -290 0 1 {name=l46 lab=OA}
C {lab_pin.sym} -320 -320 0 0 {name=l47 lab=OB}
C {lab_pin.sym} -280 -320 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -320 0 0 {name=M11 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l49 lab=DB}
C {lab_pin.sym} -80 -290 0 1 {name=l50 lab=OB}
C {lab_pin.sym} -120 -320 0 0 {name=l51 lab=OA}
C {lab_pin.sym} -80 -320 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l53 lab=OA}
C {lab_pin.sym} -280 -170 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -320 -200 0 0 {name=l55 lab=OB}
C {lab_pin.sym} -280 -200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l57 lab=OB}
C {lab_pin.sym} -80 -170 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -120 -200 0 0 {name=l59 lab=OA}
C {lab_pin.sym} -80 -200 0 1 {name=l60 lab=VSS}
T {reset to ground} -300 -110 0 0 0.2 0.2 {}
T {The tail is reset too. Left to the input pair in subthreshold it floated, and ngspice lost convergence there at clock edges.} -300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -50 0 0 {name=M7B l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l177 lab=TAIL}
C {lab_pin.sym} 320 -20 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 280 -50 0 0 {name=l179 lab=RST}
C {lab_pin.sym} 320 -50 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -50 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l61 lab=DA}
C {lab_pin.sym} -280 -20 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} -320 -50 0 0 {name=l63 lab=RST}
C {lab_pin.sym} -280 -50 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -50 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -80 0 1 {name=l65 lab=OA}
C {lab_pin.sym} -130 -20 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -170 -50 0 0 {name=l67 lab=RST}
C {lab_pin.sym} -130 -50 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l69 lab=OB}
C {lab_pin.sym} 20 -20 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -20 -50 0 0 {name=l71 lab=RST}
C {lab_pin.sym} 20 -50 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -50 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l73 lab=DB}
C {lab_pin.sym} 170 -20 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 130 -50 0 0 {name=l75 lab=RST}
C {lab_pin.sym} 170 -50 0 1 {name=l76 lab=VSS}
T {high trip point} 100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -560 0 0 {name=M18P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -590 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 120 -530 0 1 {name=l78 lab=A1}
C {lab_pin.sym} 80 -560 0 0 {name=l79 lab=OA}
C {lab_pin.sym} 120 -560 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -460 0 0 {name=M18N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -490 0 1 {name=l81 lab=A1}
C {lab_pin.sym} 120 -430 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 80 -460 0 0 {name=l83 lab=OA}
C {lab_pin.sym} 120 -460 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -340 0 0 {name=M19P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 120 -310 0 1 {name=l86 lab=B1}
C {lab_pin.sym} 80 -340 0 0 {name=l87 lab=OB}
C {lab_pin.sym} 120 -340 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=M19N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l89 lab=B1}
C {lab_pin.sym} 120 -210 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 80 -240 0 0 {name=l91 lab=OB}
C {lab_pin.sym} 120 -240 0 1 {name=l92 lab=VSS}
T {Three inverter stages keep the state-dependent load of the set-reset latch off the regenerating nodes. With one stage the latch remembered its last decision by a few tenths of a millivolt.} 100 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=M20P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 320 -530 0 1 {name=l94 lab=A2}
C {lab_pin.sym} 280 -560 0 0 {name=l95 lab=A1}
C {lab_pin.sym} 320 -560 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -460 0 0 {name=M20N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l97 lab=A2}
C {lab_pin.sym} 320 -430 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 280 -460 0 0 {name=l99 lab=A1}
C {lab_pin.sym} 320 -460 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -340 0 0 {name=M21P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 320 -310 0 1 {name=l102 lab=B2}
C {lab_pin.sym} 280 -340 0 0 {name=l103 lab=B1}
C {lab_pin.sym} 320 -340 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -240 0 0 {name=M21N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l105 lab=B2}
C {lab_pin.sym} 320 -210 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 280 -240 0 0 {name=l107 lab=B1}
C {lab_pin.sym} 320 -240 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=M22P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 520 -530 0 1 {name=l110 lab=SA}
C {lab_pin.sym} 480 -560 0 0 {name=l111 lab=A2}
C {lab_pin.sym} 520 -560 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -460 0 0 {name=M22N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l113 lab=SA}
C {lab_pin.sym} 520 -430 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 480 -460 0 0 {name=l115 lab=A2}
C {lab_pin.sym} 520 -460 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -340 0 0 {name=M23P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 520 -310 0 1 {name=l118 lab=SB}
C {lab_pin.sym} 480 -340 0 0 {name=l119 lab=B2}
C {lab_pin.sym} 520 -340 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -240 0 0 {name=M23N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l121 lab=SB}
C {lab_pin.sym} 520 -210 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 480 -240 0 0 {name=l123 lab=B2}
C {lab_pin.sym} 520 -240 0 1 {name=l124 lab=VSS}
T {holds through reset} 700 -600 0 0 0.2 0.2 {}
T {A low SA or SB sets its side through the strong PMOS. The weak inverters only hold the state, so no node of this latch is left floating between two off devices.} 700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -520 0 0 {name=M30 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 720 -490 0 1 {name=l126 lab=QN}
C {lab_pin.sym} 680 -520 0 0 {name=l127 lab=SA}
C {lab_pin.sym} 720 -520 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -520 0 0 {name=M31 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -550 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 840 -490 0 1 {name=l130 lab=QP}
C {lab_pin.sym} 800 -520 0 0 {name=l131 lab=SB}
C {lab_pin.sym} 840 -520 0 1 {name=l132 lab=VDD}
T {weak keeper} 700 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -360 0 0 {name=M32 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 720 -330 0 1 {name=l134 lab=QP}
C {lab_pin.sym} 680 -360 0 0 {name=l135 lab=QN}
C {lab_pin.sym} 720 -360 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -260 0 0 {name=M33 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l137 lab=QP}
C {lab_pin.sym} 720 -230 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 680 -260 0 0 {name=l139 lab=QN}
C {lab_pin.sym} 720 -260 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -360 0 0 {name=M34 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -390 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 840 -330 0 1 {name=l142 lab=QN}
C {lab_pin.sym} 800 -360 0 0 {name=l143 lab=QP}
C {lab_pin.sym} 840 -360 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -260 0 0 {name=M35 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -290 0 1 {name=l145 lab=QN}
C {lab_pin.sym} 840 -230 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 800 -260 0 0 {name=l147 lab=QP}
C {lab_pin.sym} 840 -260 0 1 {name=l148 lab=VSS}
T {cleared while disabled} 940 -440 0 0 0.2 0.2 {}
T {With the comparator disabled nothing sets this latch, and the operating point fell on either state or on the metastable point by mismatch. QP is held low, so CMP_OUT is low while CMP_EN is low.} 700 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -260 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -290 0 1 {name=l185 lab=QP}
C {lab_pin.sym} 960 -230 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 920 -260 0 0 {name=l187 lab=ENB}
C {lab_pin.sym} 960 -260 0 1 {name=l188 lab=VSS}
T {shift down to VDDL} 1050 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -520 0 0 {name=M40P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -550 0 1 {name=l157 lab=VDDL}
C {lab_pin.sym} 1070 -490 0 1 {name=l158 lab=Q}
C {lab_pin.sym} 1030 -520 0 0 {name=l159 lab=QN}
C {lab_pin.sym} 1070 -520 0 1 {name=l160 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -420 0 0 {name=M40N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -450 0 1 {name=l161 lab=Q}
C {lab_pin.sym} 1070 -390 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1030 -420 0 0 {name=l163 lab=QN}
C {lab_pin.sym} 1070 -420 0 1 {name=l164 lab=VSS}
T {The n-well is on VDDL, since at VDD the body effect would keep this device off.} 1050 -340 0 0 0.2 0.2 {}
T {wire loads} 1050 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 -180 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1050 -210 0 1 {name=l165 lab=RST}
C {lab_pin.sym} 1050 -150 0 1 {name=l166 lab=VSS}
C {devices/capa.sym} 1130 -180 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1130 -210 0 1 {name=l167 lab=TAIL}
C {lab_pin.sym} 1130 -150 0 1 {name=l168 lab=VSS}
C {devices/capa.sym} 1210 -180 0 0 {name=Cw3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1210 -210 0 1 {name=l169 lab=DA}
C {lab_pin.sym} 1210 -150 0 1 {name=l170 lab=VSS}
C {devices/capa.sym} 1290 -180 0 0 {name=Cw4 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1290 -210 0 1 {name=l171 lab=DB}
C {lab_pin.sym} 1290 -150 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 1370 -180 0 0 {name=Cw5 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1370 -210 0 1 {name=l173 lab=OA}
C {lab_pin.sym} 1370 -150 0 1 {name=l174 lab=VSS}
C {devices/capa.sym} 1450 -180 0 0 {name=Cw6 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1450 -210 0 1 {name=l175 lab=OB}
C {lab_pin.sym} 1450 -150 0 1 {name=l176 lab=VSS}
