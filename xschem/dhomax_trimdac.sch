v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=M}
C {opin.sym} -400 -610 0 0 {name=p4 lab=G}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=SGN}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=SGNB}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=B0}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=B0B}
C {ipin.sym} -400 -460 0 0 {name=p9 lab=B1}
C {ipin.sym} -400 -430 0 0 {name=p10 lab=B1B}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=B2}
C {ipin.sym} -400 -370 0 0 {name=p12 lab=B2B}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=B3}
C {ipin.sym} -400 -310 0 0 {name=p14 lab=B3B}
C {ipin.sym} -400 -280 0 0 {name=p15 lab=B4}
C {ipin.sym} -400 -250 0 0 {name=p16 lab=B4B}
C {ipin.sym} -400 -220 0 0 {name=p17 lab=VBPT}
T {The sinks copy the sources through their own diode, so both sides track.} -400 -100 0 0 0.2 0.2 {}
T {series trim resistor, about 10.4 kOhm} -100 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R1 w=1u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -750 0 1 {name=l_R1_p lab=G}
C {lab_pin.sym} 0 -690 0 1 {name=l_R1_m lab=M}
T {PMOS units on VBPT, 2.5u/10u as the bias diode's, about 62 nA} 200 -820 0 0 0.25 0.25 {}
T {binary weights as fingers of one device} 200 -795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -700 0 0 {name=MP0 l=10u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l_MP0_s lab=VDD}
C {lab_pin.sym} 180 -700 0 0 {name=l_MP0_g lab=VBPT}
C {lab_pin.sym} 220 -670 0 1 {name=l_MP0_d lab=p0}
C {lab_pin.sym} 220 -700 0 1 {name=l_MP0_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -600 0 0 {name=MPO0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -630 0 1 {name=l_MPO0_s lab=p0}
C {lab_pin.sym} 100 -600 0 0 {name=l_MPO0_g lab=B0B}
C {lab_pin.sym} 140 -570 0 1 {name=l_MPO0_d lab=PSUM}
C {lab_pin.sym} 140 -600 0 1 {name=l_MPO0_b lab=p0}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -600 0 0 {name=MPD0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l_MPD0_s lab=p0}
C {lab_pin.sym} 260 -600 0 0 {name=l_MPD0_g lab=B0}
C {lab_pin.sym} 300 -570 0 1 {name=l_MPD0_d lab=M}
C {lab_pin.sym} 300 -600 0 1 {name=l_MPD0_b lab=p0}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -700 0 0 {name=MP1 l=10u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -730 0 1 {name=l_MP1_s lab=VDD}
C {lab_pin.sym} 440 -700 0 0 {name=l_MP1_g lab=VBPT}
C {lab_pin.sym} 480 -670 0 1 {name=l_MP1_d lab=p1}
C {lab_pin.sym} 480 -700 0 1 {name=l_MP1_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -600 0 0 {name=MPO1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l_MPO1_s lab=p1}
C {lab_pin.sym} 360 -600 0 0 {name=l_MPO1_g lab=B1B}
C {lab_pin.sym} 400 -570 0 1 {name=l_MPO1_d lab=PSUM}
C {lab_pin.sym} 400 -600 0 1 {name=l_MPO1_b lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -600 0 0 {name=MPD1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -630 0 1 {name=l_MPD1_s lab=p1}
C {lab_pin.sym} 520 -600 0 0 {name=l_MPD1_g lab=B1}
C {lab_pin.sym} 560 -570 0 1 {name=l_MPD1_d lab=M}
C {lab_pin.sym} 560 -600 0 1 {name=l_MPD1_b lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -700 0 0 {name=MP2 l=10u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -730 0 1 {name=l_MP2_s lab=VDD}
C {lab_pin.sym} 700 -700 0 0 {name=l_MP2_g lab=VBPT}
C {lab_pin.sym} 740 -670 0 1 {name=l_MP2_d lab=p2}
C {lab_pin.sym} 740 -700 0 1 {name=l_MP2_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -600 0 0 {name=MPO2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=l_MPO2_s lab=p2}
C {lab_pin.sym} 620 -600 0 0 {name=l_MPO2_g lab=B2B}
C {lab_pin.sym} 660 -570 0 1 {name=l_MPO2_d lab=PSUM}
C {lab_pin.sym} 660 -600 0 1 {name=l_MPO2_b lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPD2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l_MPD2_s lab=p2}
C {lab_pin.sym} 780 -600 0 0 {name=l_MPD2_g lab=B2}
C {lab_pin.sym} 820 -570 0 1 {name=l_MPD2_d lab=M}
C {lab_pin.sym} 820 -600 0 1 {name=l_MPD2_b lab=p2}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -700 0 0 {name=MP3 l=10u w=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 1 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} 960 -700 0 0 {name=l_MP3_g lab=VBPT}
C {lab_pin.sym} 1000 -670 0 1 {name=l_MP3_d lab=p3}
C {lab_pin.sym} 1000 -700 0 1 {name=l_MP3_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MPO3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l_MPO3_s lab=p3}
C {lab_pin.sym} 880 -600 0 0 {name=l_MPO3_g lab=B3B}
C {lab_pin.sym} 920 -570 0 1 {name=l_MPO3_d lab=PSUM}
C {lab_pin.sym} 920 -600 0 1 {name=l_MPO3_b lab=p3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -600 0 0 {name=MPD3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -630 0 1 {name=l_MPD3_s lab=p3}
C {lab_pin.sym} 1040 -600 0 0 {name=l_MPD3_g lab=B3}
C {lab_pin.sym} 1080 -570 0 1 {name=l_MPD3_d lab=M}
C {lab_pin.sym} 1080 -600 0 1 {name=l_MPD3_b lab=p3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -700 0 0 {name=MP4 l=10u w=40u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -730 0 1 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} 1220 -700 0 0 {name=l_MP4_g lab=VBPT}
C {lab_pin.sym} 1260 -670 0 1 {name=l_MP4_d lab=p4}
C {lab_pin.sym} 1260 -700 0 1 {name=l_MP4_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -600 0 0 {name=MPO4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -630 0 1 {name=l_MPO4_s lab=p4}
C {lab_pin.sym} 1140 -600 0 0 {name=l_MPO4_g lab=B4B}
C {lab_pin.sym} 1180 -570 0 1 {name=l_MPO4_d lab=PSUM}
C {lab_pin.sym} 1180 -600 0 1 {name=l_MPO4_b lab=p4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -600 0 0 {name=MPD4 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -630 0 1 {name=l_MPD4_s lab=p4}
C {lab_pin.sym} 1300 -600 0 0 {name=l_MPD4_g lab=B4}
C {lab_pin.sym} 1340 -570 0 1 {name=l_MPD4_d lab=M}
C {lab_pin.sym} 1340 -600 0 1 {name=l_MPD4_b lab=p4}
T {steering: on to PSUM, off into M} 200 -520 0 0 0.25 0.25 {}
T {Each steering pair sits in its own n-well on its unit's drain, and the sign pair in one on PSUM. With their wells on VDD they passed VREFL with some 1.9 V of back bias, right at their threshold at the slow corner, and every calibrating run there stopped at a clock edge.} 200 -470 0 0 0.2 0.2 {}
T {Off currents of both polarities go into M and cancel there, so the unit drains hardly move when a code changes.} 200 -495 0 0 0.2 0.2 {}
T {NMOS sinks, 1u/16u units, long for matching} 200 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN0 l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l_MN0_d lab=n0}
C {lab_pin.sym} 180 -200 0 0 {name=l_MN0_g lab=VBNS}
C {lab_pin.sym} 220 -170 0 1 {name=l_MN0_s lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l_MN0_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -320 0 0 {name=MNO0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -350 0 1 {name=l_MNO0_d lab=NSUM}
C {lab_pin.sym} 100 -320 0 0 {name=l_MNO0_g lab=B0}
C {lab_pin.sym} 140 -290 0 1 {name=l_MNO0_s lab=n0}
C {lab_pin.sym} 140 -320 0 1 {name=l_MNO0_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -320 0 0 {name=MND0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -350 0 1 {name=l_MND0_d lab=M}
C {lab_pin.sym} 260 -320 0 0 {name=l_MND0_g lab=B0B}
C {lab_pin.sym} 300 -290 0 1 {name=l_MND0_s lab=n0}
C {lab_pin.sym} 300 -320 0 1 {name=l_MND0_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -200 0 0 {name=MN1 l=16u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l_MN1_d lab=n1}
C {lab_pin.sym} 440 -200 0 0 {name=l_MN1_g lab=VBNS}
C {lab_pin.sym} 480 -170 0 1 {name=l_MN1_s lab=VSS}
C {lab_pin.sym} 480 -200 0 1 {name=l_MN1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -320 0 0 {name=MNO1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -350 0 1 {name=l_MNO1_d lab=NSUM}
C {lab_pin.sym} 360 -320 0 0 {name=l_MNO1_g lab=B1}
C {lab_pin.sym} 400 -290 0 1 {name=l_MNO1_s lab=n1}
C {lab_pin.sym} 400 -320 0 1 {name=l_MNO1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -320 0 0 {name=MND1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -350 0 1 {name=l_MND1_d lab=M}
C {lab_pin.sym} 520 -320 0 0 {name=l_MND1_g lab=B1B}
C {lab_pin.sym} 560 -290 0 1 {name=l_MND1_s lab=n1}
C {lab_pin.sym} 560 -320 0 1 {name=l_MND1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=MN2 l=16u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l_MN2_d lab=n2}
C {lab_pin.sym} 700 -200 0 0 {name=l_MN2_g lab=VBNS}
C {lab_pin.sym} 740 -170 0 1 {name=l_MN2_s lab=VSS}
C {lab_pin.sym} 740 -200 0 1 {name=l_MN2_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -320 0 0 {name=MNO2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -350 0 1 {name=l_MNO2_d lab=NSUM}
C {lab_pin.sym} 620 -320 0 0 {name=l_MNO2_g lab=B2}
C {lab_pin.sym} 660 -290 0 1 {name=l_MNO2_s lab=n2}
C {lab_pin.sym} 660 -320 0 1 {name=l_MNO2_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -320 0 0 {name=MND2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l_MND2_d lab=M}
C {lab_pin.sym} 780 -320 0 0 {name=l_MND2_g lab=B2B}
C {lab_pin.sym} 820 -290 0 1 {name=l_MND2_s lab=n2}
C {lab_pin.sym} 820 -320 0 1 {name=l_MND2_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -200 0 0 {name=MN3 l=16u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l_MN3_d lab=n3}
C {lab_pin.sym} 960 -200 0 0 {name=l_MN3_g lab=VBNS}
C {lab_pin.sym} 1000 -170 0 1 {name=l_MN3_s lab=VSS}
C {lab_pin.sym} 1000 -200 0 1 {name=l_MN3_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -320 0 0 {name=MNO3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l_MNO3_d lab=NSUM}
C {lab_pin.sym} 880 -320 0 0 {name=l_MNO3_g lab=B3}
C {lab_pin.sym} 920 -290 0 1 {name=l_MNO3_s lab=n3}
C {lab_pin.sym} 920 -320 0 1 {name=l_MNO3_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -320 0 0 {name=MND3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -350 0 1 {name=l_MND3_d lab=M}
C {lab_pin.sym} 1040 -320 0 0 {name=l_MND3_g lab=B3B}
C {lab_pin.sym} 1080 -290 0 1 {name=l_MND3_s lab=n3}
C {lab_pin.sym} 1080 -320 0 1 {name=l_MND3_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -200 0 0 {name=MN4 l=16u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=l_MN4_d lab=n4}
C {lab_pin.sym} 1220 -200 0 0 {name=l_MN4_g lab=VBNS}
C {lab_pin.sym} 1260 -170 0 1 {name=l_MN4_s lab=VSS}
C {lab_pin.sym} 1260 -200 0 1 {name=l_MN4_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -320 0 0 {name=MNO4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 1 {name=l_MNO4_d lab=NSUM}
C {lab_pin.sym} 1140 -320 0 0 {name=l_MNO4_g lab=B4}
C {lab_pin.sym} 1180 -290 0 1 {name=l_MNO4_s lab=n4}
C {lab_pin.sym} 1180 -320 0 1 {name=l_MNO4_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -320 0 0 {name=MND4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -350 0 1 {name=l_MND4_d lab=M}
C {lab_pin.sym} 1300 -320 0 0 {name=l_MND4_g lab=B4B}
C {lab_pin.sym} 1340 -290 0 1 {name=l_MND4_s lab=n4}
C {lab_pin.sym} 1340 -320 0 1 {name=l_MND4_b lab=VSS}
T {sink reference, eight units each side} -100 -420 0 0 0.25 0.25 {}
T {VBNS carries 1.1 pF of sink gates. Fed by two units it took about 5 us to come up after power-up, and the DAC's unbalanced current through the multiplexer moved the first input's search by several mV. Eight units bring it up in under 2 us.} -100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -330 0 0 {name=MR l=10u w=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -360 0 1 {name=l_MR_s lab=VDD}
C {lab_pin.sym} -80 -330 0 0 {name=l_MR_g lab=VBPT}
C {lab_pin.sym} -40 -300 0 1 {name=l_MR_d lab=VBNS}
C {lab_pin.sym} -40 -330 0 1 {name=l_MR_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -200 0 0 {name=MRN l=16u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -230 0 1 {name=l_MRN_d lab=VBNS}
C {lab_pin.sym} -80 -200 0 0 {name=l_MRN_g lab=VBNS}
C {lab_pin.sym} -40 -170 0 1 {name=l_MRN_s lab=VSS}
C {lab_pin.sym} -40 -200 0 1 {name=l_MRN_b lab=VSS}
T {sign: SGN low sources into G and sinks from M} 200 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=MSPG l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l_MSPG_s lab=PSUM}
C {lab_pin.sym} 180 40 0 0 {name=l_MSPG_g lab=SGN}
C {lab_pin.sym} 220 70 0 1 {name=l_MSPG_d lab=G}
C {lab_pin.sym} 220 40 0 1 {name=l_MSPG_b lab=PSUM}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 40 0 0 {name=MSPM l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 10 0 1 {name=l_MSPM_s lab=PSUM}
C {lab_pin.sym} 340 40 0 0 {name=l_MSPM_g lab=SGNB}
C {lab_pin.sym} 380 70 0 1 {name=l_MSPM_d lab=M}
C {lab_pin.sym} 380 40 0 1 {name=l_MSPM_b lab=PSUM}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 40 0 0 {name=MSNM l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l_MSNM_d lab=M}
C {lab_pin.sym} 500 40 0 0 {name=l_MSNM_g lab=SGNB}
C {lab_pin.sym} 540 70 0 1 {name=l_MSNM_s lab=NSUM}
C {lab_pin.sym} 540 40 0 1 {name=l_MSNM_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 40 0 0 {name=MSNG l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 10 0 1 {name=l_MSNG_d lab=G}
C {lab_pin.sym} 660 40 0 0 {name=l_MSNG_g lab=SGN}
C {lab_pin.sym} 700 70 0 1 {name=l_MSNG_s lab=NSUM}
C {lab_pin.sym} 700 40 0 1 {name=l_MSNG_b lab=VSS}
T {wire loads} 900 -60 0 0 0.25 0.25 {}
T {PSUM runs over the VDD well} 900 -35 0 0 0.2 0.2 {}
C {capa.sym} 900 60 0 0 {name=Cw1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 900 30 0 1 {name=l_Cw1_p lab=PSUM}
C {lab_pin.sym} 900 90 0 1 {name=l_Cw1_m lab=VDD}
C {capa.sym} 1000 60 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1000 30 0 1 {name=l_Cw2_p lab=NSUM}
C {lab_pin.sym} 1000 90 0 1 {name=l_Cw2_m lab=VSS}
C {capa.sym} 1100 60 0 0 {name=Cw3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1100 30 0 1 {name=l_Cw3_p lab=VBNS}
C {lab_pin.sym} 1100 90 0 1 {name=l_Cw3_m lab=VSS}
