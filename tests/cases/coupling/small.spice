* every member under 1 fF, A3 without any capacitor to A0
.subckt dhomax_core VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
X0 a0 a1 VSS rppd l=45u w=1u
X1 a2 a3 VSS rppd l=45u w=1u
X2 a4 z4 VSS rppd l=45u w=1u
C0 G1 FB 0.05f
C1 G1 OUT 0.05f
C2 G2 FB 0.5f
C3 G2 OUT 0.49f
C4 G3 FB 0.3f
C5 G4 OUT 0.2f
C6 a1 a0 0.99f
C7 a2 a0 0.1f
C8 a4 a0 0.5f
.ends dhomax_core
