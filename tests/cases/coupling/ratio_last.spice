* largest coupling on G4 and A1
.subckt dhomax_core VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
X0 a0 a1 VSS rppd l=45u w=1u
X1 a2 a3 VSS rppd l=45u w=1u
X2 a4 z4 VSS rppd l=45u w=1u
C0 G1 FB 0.6f
C1 G1 OUT 0.6f
C2 G2 FB 1.0f
C3 G2 OUT 0.5f
C4 G3 FB 1.2f
C5 G3 OUT 0.6f
C6 G4 FB 4.2f
C7 G4 OUT 0.6f
C8 a1 a0 3.0f
C9 a2 a0 1.5f
C10 a3 a0 0.5f
C11 a4 a0 1.0f
.ends dhomax_core
