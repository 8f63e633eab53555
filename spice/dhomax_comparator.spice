* dhomax_comparator: preamplifier and latch, with their level shifters
*
* The clock is gated on VDDL ahead of its level shifter, so that after
* calibration no node on VDD toggles beside the selector.

.subckt dhomax_comparator VDD VSS VDDL INP INN CLK CMP_EN CMP_SWAP VBP CMP_OUT
xgate VDDL VSS CLK CMP_EN clock_gated_b dhomax_clockgate
xclock VDDL VDD VSS clock_gated_b ckb ck dhomax_levelshift
xenable VDDL VDD VSS CMP_EN en enb dhomax_levelshift
xswap VDDL VDD VSS CMP_SWAP swap swapb dhomax_levelshift
xpreamp VDD VSS INP INN swap swapb en enb VBP outp outn dhomax_preamp
xlatch VDD VSS VDDL outp outn ck en CMP_OUT dhomax_latch
.ends dhomax_comparator
