v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The comparator clock is gated here, on VDDL, so that nothing on VDD toggles once calibration ends.} -200 -260 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=EN}
C {opin.sym} -200 -80 0 0 {name=p5 lab=CLKB}
T {NAND on VDDL} 60 -150 0 0 0.25 0.25 {}
T {well on VDDL, as VDD may come late} 60 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -60 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 140 -60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 180 -30 0 1 {name=l7 lab=CLKB}
C {lab_pin.sym} 180 -60 0 1 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=CLKB}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=STACK}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=STACK}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {STACK is held at VDDL while gated off, so it never floats between two off devices.} 120 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=M5 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l17 lab=VDDL}
C {lab_pin.sym} 180 230 0 1 {name=l18 lab=STACK}
C {lab_pin.sym} 140 200 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 180 200 0 1 {name=l20 lab=VDDL}
