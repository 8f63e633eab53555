v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -900 -510 0 0 {name=p4 lab=INN}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=SWAP}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=SWAPB}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=EN}
C {ipin.sym} -900 -390 0 0 {name=p8 lab=ENB}
C {ipin.sym} -900 -360 0 0 {name=p9 lab=VBP}
C {opin.sym} -900 -330 0 0 {name=p10 lab=OUTP}
C {opin.sym} -900 -300 0 0 {name=p11 lab=OUTN}
T {input swap} -700 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -500 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -580 -470 0 1 {name=l2 lab=GA}
C {lab_pin.sym} -620 -500 0 0 {name=l3 lab=SWAPB}
C {lab_pin.sym} -580 -500 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=l5 lab=INP}
C {lab_pin.sym} -580 -370 0 1 {name=l6 lab=GA}
C {lab_pin.sym} -620 -400 0 0 {name=l7 lab=SWAP}
C {lab_pin.sym} -580 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -500 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l9 lab=INN}
C {lab_pin.sym} -380 -470 0 1 {name=l10 lab=GB}
C {lab_pin.sym} -420 -500 0 0 {name=l11 lab=SWAPB}
C {lab_pin.sym} -380 -500 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l13 lab=INN}
C {lab_pin.sym} -380 -370 0 1 {name=l14 lab=GB}
C {lab_pin.sym} -420 -400 0 0 {name=l15 lab=SWAP}
C {lab_pin.sym} -380 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -250 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -280 0 1 {name=l17 lab=INP}
C {lab_pin.sym} -580 -220 0 1 {name=l18 lab=GB}
C {lab_pin.sym} -620 -250 0 0 {name=l19 lab=SWAP}
C {lab_pin.sym} -580 -250 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -150 0 0 {name=M16 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -180 0 1 {name=l21 lab=INP}
C {lab_pin.sym} -580 -120 0 1 {name=l22 lab=GB}
C {lab_pin.sym} -620 -150 0 0 {name=l23 lab=SWAPB}
C {lab_pin.sym} -580 -150 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -250 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -280 0 1 {name=l25 lab=INN}
C {lab_pin.sym} -380 -220 0 1 {name=l26 lab=GA}
C {lab_pin.sym} -420 -250 0 0 {name=l27 lab=SWAP}
C {lab_pin.sym} -380 -250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -150 0 0 {name=M18 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l29 lab=INN}
C {lab_pin.sym} -380 -120 0 1 {name=l30 lab=GA}
C {lab_pin.sym} -420 -150 0 0 {name=l31 lab=SWAPB}
C {lab_pin.sym} -380 -150 0 1 {name=l32 lab=VDD}
T {ten 1 uA units of VBP} -120 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M1 l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} -20 -600 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 20 -600 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 180 -600 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 220 -600 0 1 {name=l40 lab=VDD}
T {holds tail off} 240 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=M3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 20 -420 0 1 {name=l42 lab=CS}
C {lab_pin.sym} -20 -450 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 20 -450 0 1 {name=l44 lab=VDD}
T {enable switch} 40 -450 0 0 0.2 0.2 {}
T {weak inversion pair} -120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -250 0 0 {name=M4 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l45 lab=CS}
C {lab_pin.sym} -80 -220 0 1 {name=l46 lab=DN}
C {lab_pin.sym} -120 -250 0 0 {name=l47 lab=GA}
C {lab_pin.sym} -80 -250 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -250 0 0 {name=M5 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l49 lab=CS}
C {lab_pin.sym} 120 -220 0 1 {name=l50 lab=DP}
C {lab_pin.sym} 80 -250 0 0 {name=l51 lab=GB}
C {lab_pin.sym} 120 -250 0 1 {name=l52 lab=VDD}
T {Cascodes keep the latch kickback off the inputs, where unequal source impedances would turn it into an offset that the swap cannot cancel.} 700 -190 0 0 0.2 0.2 {}
T {gate at ground} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -150 0 0 {name=M6 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l53 lab=DN}
C {lab_pin.sym} -80 -120 0 1 {name=l54 lab=OUTN}
C {lab_pin.sym} -120 -150 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=M7 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l57 lab=DP}
C {lab_pin.sym} 120 -120 0 1 {name=l58 lab=OUTP}
C {lab_pin.sym} 80 -150 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=l60 lab=VDD}
T {gain and output level} -120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 -20 0 0 {name=R1 w=0.5u l=29.5u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} -80 -50 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} -80 10 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/rppd.sym} 120 -20 0 0 {name=R2 w=0.5u l=29.5u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 120 -50 0 1 {name=l63 lab=OUTP}
C {lab_pin.sym} 120 10 0 1 {name=l64 lab=VSS}
T {Output capacitors set about 4 MHz, which cuts the sampled noise and the latch kickback and still settles in 500 ns.} 700 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -20 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -50 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 300 10 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 -20 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 420 10 0 1 {name=l68 lab=VSS}
T {wire loads} 300 -330 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -250 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 300 -280 0 1 {name=l69 lab=OUTP}
C {lab_pin.sym} 300 -220 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 380 -250 0 0 {name=Cw2 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 380 -280 0 1 {name=l71 lab=OUTN}
C {lab_pin.sym} 380 -220 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 460 -250 0 0 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 460 -280 0 1 {name=l73 lab=GA}
C {lab_pin.sym} 460 -220 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 540 -250 0 0 {name=Cw4 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 540 -280 0 1 {name=l75 lab=GB}
C {lab_pin.sym} 540 -220 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 620 -250 0 0 {name=Cw5 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 620 -280 0 1 {name=l77 lab=CS}
C {lab_pin.sym} 620 -220 0 1 {name=l78 lab=VSS}
T {power-down clamps} 1300 -680 0 0 0.2 0.2 {}
T {Disabled, the pair's source and drains sit at ground rather than float on leakage, which stopped the macro's operating point from converging.} 1300 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -560 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -590 0 1 {name=l_M19_d lab=CS}
C {lab_pin.sym} 1320 -560 0 0 {name=l_M19_g lab=ENB}
C {lab_pin.sym} 1360 -530 0 1 {name=l_M19_s lab=VSS}
C {lab_pin.sym} 1360 -560 0 1 {name=l_M19_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -560 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l_M20_d lab=DN}
C {lab_pin.sym} 1480 -560 0 0 {name=l_M20_g lab=ENB}
C {lab_pin.sym} 1520 -530 0 1 {name=l_M20_s lab=VSS}
C {lab_pin.sym} 1520 -560 0 1 {name=l_M20_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -560 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -590 0 1 {name=l_M21_d lab=DP}
C {lab_pin.sym} 1640 -560 0 0 {name=l_M21_g lab=ENB}
C {lab_pin.sym} 1680 -530 0 1 {name=l_M21_s lab=VSS}
C {lab_pin.sym} 1680 -560 0 1 {name=l_M21_b lab=VSS}
T {drain bleeders} 380 -330 0 0 0.2 0.2 {}
T {A fifth of a VBP unit into each drain, so the side that is off still carries about 0.2 uA through its cascode. With the inputs far apart, as at power-up, that drain otherwise sank onto the cascode's leakage and ngspice lost convergence there. The swap cancels their mismatch.} 380 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=M22 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 420 -220 0 1 {name=l301 lab=DN}
C {lab_pin.sym} 380 -250 0 0 {name=l302 lab=VBP}
C {lab_pin.sym} 420 -250 0 1 {name=l303 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -250 0 0 {name=M23 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 580 -220 0 1 {name=l305 lab=DP}
C {lab_pin.sym} 540 -250 0 0 {name=l306 lab=VBP}
C {lab_pin.sym} 580 -250 0 1 {name=l307 lab=VDD}
