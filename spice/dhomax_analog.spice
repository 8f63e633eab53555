* dhomax_analog: the whole analog macro
*
* dhomax_selector brings out the output device's gate as FB, so that the loop
* bench can break the follower loop there. dhomax_analog ties FB to OUT.

.include dhomax_trim.spice
.include dhomax_comparator.spice

.subckt dhomax_selector VDD VSS VDDL IN1 IN2 IN3 IN4 OUT FB IBIAS VREFL VREFH
+ TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ CAL CALSEL3 CALSEL2 CALSEL1 CALSEL0 CMP_EN CMP_SWAP CLK CMP_OUT BIAS_OK

* bias
xbias VDD VSS VDDL IBIAS vbp vclamp vbpt BIAS_OK dhomax_bias

* calibration multiplexer controls
xcal VDDL VDD VSS CAL cal_hv cal_hv_b dhomax_levelshift
xsel1 VDDL VDD VSS CALSEL0 sel1 sel1b dhomax_levelshift
xsel2 VDDL VDD VSS CALSEL1 sel2 sel2b dhomax_levelshift
xsel3 VDDL VDD VSS CALSEL2 sel3 sel3b dhomax_levelshift
xsel4 VDDL VDD VSS CALSEL3 sel4 sel4b dhomax_levelshift

* inputs
xmux1 VDD VSS IN1 VREFL VREFH m1 cal_hv cal_hv_b sel1 sel1b dhomax_calmux
xmux2 VDD VSS IN2 VREFL VREFH m2 cal_hv cal_hv_b sel2 sel2b dhomax_calmux
xmux3 VDD VSS IN3 VREFL VREFH m3 cal_hv cal_hv_b sel3 sel3b dhomax_calmux
xmux4 VDD VSS IN4 VREFL VREFH m4 cal_hv cal_hv_b sel4 sel4b dhomax_calmux

xtrim1 VDD VSS VDDL m1 g1 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 vbpt dhomax_trim
xtrim2 VDD VSS VDDL m2 g2 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 vbpt dhomax_trim
xtrim3 VDD VSS VDDL m3 g3 TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 vbpt dhomax_trim
xtrim4 VDD VSS VDDL m4 g4 TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 vbpt dhomax_trim

* selector
xcore VDD VSS g1 g2 g3 g4 OUT FB vbp vclamp dhomax_core

* calibration comparator, OUT against the low reference
xcomparator VDD VSS VDDL OUT VREFL CLK CMP_EN CMP_SWAP vbp CMP_OUT dhomax_comparator
.ends dhomax_selector

.subckt dhomax_analog VDD VSS VDDL IN1 IN2 IN3 IN4 OUT IBIAS VREFL VREFH
+ TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ CAL CALSEL3 CALSEL2 CALSEL1 CALSEL0 CMP_EN CMP_SWAP CLK CMP_OUT BIAS_OK
xselector VDD VSS VDDL IN1 IN2 IN3 IN4 OUT OUT IBIAS VREFL VREFH
+ TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_5 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ TRIM4_5 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ CAL CALSEL3 CALSEL2 CALSEL1 CALSEL0 CMP_EN CMP_SWAP CLK CMP_OUT BIAS_OK dhomax_selector
.ends dhomax_analog
