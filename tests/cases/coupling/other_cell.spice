* the known case under another cell name only
.subckt dhomax_other VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
X0 OUT a1 VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X1 a2 VCLAMP VDD VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 z3 a3 VSS rppd l=45u w=1u
X3 a4 a0 VSS rppd l=45u w=1u
Ca FB G1 1.1e-15
Cb OUT G1 0.3f
Cc G2 FB 0.0007p
Cd G2 OUT 2.1e-16
Ce FB G3 900a
Cf g3 out 0.25fF
Cg G4
+ FB 1.3e-15
* a comment between lines
Ch OUT G4 4e-16
Ci a1 a0 1.7e-15
Cj a0 a2 0.6f
Ck A3 a0 1.2e-15
Cl a4 A0 0.45e-15
Cm G1 G2 5e-15
Cn FB OUT 1e-15
Co a1 a2 8e-15
Cp G1 a1 0.9e-15
Cq G4 VDD 2.4e-15
Rfloat0 net_1 0 1e15
.ends dhomax_other
