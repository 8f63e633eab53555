* several capacitors on one pair, in either order and case
.subckt dhomax_core VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
X0 a0 a1 VSS rppd l=45u w=1u
X1 a2 a3 VSS rppd l=45u w=1u
X2 a4 z4 VSS rppd l=45u w=1u
C0 FB G1 0.5f
C1 G1 FB 0.25e-15
C2 g1 fb 0.25f
C3 G1 OUT 0.2f
C4 OUT G1 1e-16
C5 a0 a1 0.4f
C6 A1 A0 0.35f
C7 G2 FB 0.8f
.ends dhomax_core
