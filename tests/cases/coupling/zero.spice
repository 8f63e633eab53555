* A2 has no capacitor to A0 while the others have 1 fF or more
.subckt dhomax_core VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
X0 a0 a1 VSS rppd l=45u w=1u
X1 a2 a3 VSS rppd l=45u w=1u
X2 a4 z4 VSS rppd l=45u w=1u
C0 G1 FB 1.0f
C1 G2 FB 1.0f
C2 G3 FB 1.0f
C3 G4 FB 1.0f
C4 a1 a0 1.0f
C5 a2 VSS 3.0f
C6 a3 a0 1.2f
C7 a4 a0 1.1f
.ends dhomax_core
