* The cells of bench step
* dhomax_core, extracted by Magic
.subckt dhomax_core VDD VSS G1 G2 G3 G4 OUT FB VBP VCLAMP
.ends dhomax_core

* dhomax_bias
.subckt dhomax_bias VDD VSS VDDL IBIAS VBP VCLAMP VBPT BIAS_OK
.ends dhomax_bias
