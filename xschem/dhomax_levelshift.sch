v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on VDDL} -380 -220 0 0 0.25 0.25 {}
T {Its n-well is tied to VDDL, not VDD,} -380 -195 0 0 0.2 0.2 {}
T {so the PMOS keeps its threshold} -380 -175 0 0 0.2 0.2 {}
T {at 1.08 V.} -380 -155 0 0 0.2 0.2 {}
T {cross-coupled pair, outputs taken here} -80 -220 0 0 0.25 0.25 {}
T {long weak pull-ups,} -80 -195 0 0 0.2 0.2 {}
T {pull-downs win at sf, 3.6 V, 1.08 V, -40 C} -80 -175 0 0 0.2 0.2 {}
T {wire loads} 280 120 0 0 0.25 0.25 {}
T {Outputs come straight from the pair. The loads are a few small gates, and a rise of some 10 ns is harmless at 1 MHz.} -380 280 0 0 0.2 0.2 {}
C {iopin.sym} -560 -220 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -560 -190 0 0 {name=p2 lab=VDD}
C {iopin.sym} -560 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -560 -130 0 0 {name=p4 lab=A}
C {opin.sym} -560 -100 0 0 {name=p5 lab=Y}
C {opin.sym} -560 -70 0 0 {name=p6 lab=YB}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -80 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -110 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -340 -80 0 0 {name=l2 lab=A}
C {lab_pin.sym} -300 -50 0 1 {name=l3 lab=AB}
C {lab_pin.sym} -300 -80 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 60 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -300 30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} -340 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} -300 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -300 60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -80 0 0 {name=M5 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -110 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -60 -80 0 0 {name=l10 lab=Y}
C {lab_pin.sym} -20 -50 0 1 {name=l11 lab=YB}
C {lab_pin.sym} -20 -80 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -80 0 0 {name=M6 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -110 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 100 -80 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 140 -50 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 140 -80 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 60 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 1 {name=l17 lab=YB}
C {lab_pin.sym} -60 60 0 0 {name=l18 lab=A}
C {lab_pin.sym} -20 90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 60 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 60 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 100 60 0 0 {name=l22 lab=AB}
C {lab_pin.sym} 140 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l24 lab=VSS}
C {capa.sym} 300 200 0 0 {name=Cw1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 300 170 0 1 {name=l41 lab=YB}
C {lab_pin.sym} 300 230 0 1 {name=l42 lab=VSS}
C {capa.sym} 400 200 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 170 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 400 230 0 1 {name=l44 lab=VSS}
C {capa.sym} 500 200 0 0 {name=Cw3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 500 170 0 1 {name=l45 lab=AB}
C {lab_pin.sym} 500 230 0 1 {name=l46 lab=VSS}
T {output keepers} 280 -220 0 0 0.25 0.25 {}
T {Each output stays driven low through the edge at which its pull-down lets go. Without them it floated until the other side had fallen, and the pull-ups' gate coupling took it 0.4 to 0.5 V below ground.} 280 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l47 lab=YB}
C {lab_pin.sym} 340 90 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 300 60 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 340 60 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 60 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 480 90 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 440 60 0 0 {name=l53 lab=YB}
C {lab_pin.sym} 480 60 0 1 {name=l54 lab=VSS}
