* largest coupling on G1 and A4
.subckt dhomax_core VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
X0 a0 a1 VSS rppd l=45u w=1u
X1 a2 a3 VSS rppd l=45u w=1u
X2 a4 z4 VSS rppd l=45u w=1u
C0 G1 FB 2.5f
C1 G1 OUT 0.5f
C2 G2 FB 1.0f
C3 G2 OUT 0.4f
C4 G3 FB 0.8f
C5 G3 OUT 0.4f
C6 G4 FB 1.5f
C7 G4 OUT 0.5f
C8 a1 a0 1.6f
C9 a2 a0 0.8f
C10 a3 a0 1.0f
C11 a4 a0 2.4f
.ends dhomax_core
