* dhomax_trim: one input's signed trim and its six level shifters

.subckt dhomax_trim VDD VSS VDDL M G T5 T4 T3 T2 T1 T0 VBPT
xsign VDDL VDD VSS T5 sgn sgnb dhomax_levelshift
xbit4 VDDL VDD VSS T4 b4 b4b dhomax_levelshift
xbit3 VDDL VDD VSS T3 b3 b3b dhomax_levelshift
xbit2 VDDL VDD VSS T2 b2 b2b dhomax_levelshift
xbit1 VDDL VDD VSS T1 b1 b1b dhomax_levelshift
xbit0 VDDL VDD VSS T0 b0 b0b dhomax_levelshift
xdac VDD VSS M G sgn sgnb b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b VBPT dhomax_trimdac
.ends dhomax_trim
