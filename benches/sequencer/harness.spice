* dhomax model with the sequencer in d_cosim
*
* A case deck sets vdd, vddl, the model parameters and the disturbance times,
* and includes the sequencer's subcircuit ahead of this file. A disturbance
* placed after the end of the run leaves its source steady.

* supplies
vsupply vdd_source 0 pwl(0 0 {t_vdd} {vdd})
rsupply vdd_source vdd 1
vsupplyl vddl_source 0 pwl(0 0 {t_vddl} {vddl})
rsupplyl vddl_source vddl 1

* bias current, up with VDD and in regulation once VDD passes 2 V, off from
* t_bias_off to t_bias_on
ibias vdd ibias pwl(0 0 {t_vdd * 2 / vdd} 10u {t_bias_off} 10u {t_bias_off + 100n} 0 {t_bias_on} 0 {t_bias_on + 100n} 10u)
rbias vdd ibias 10meg

* references through their drivers' output resistance
vrefl vrefl_source 0 0.9
rrefl vrefl_source vrefl 1k
vrefh vrefh_source 0 1.5
rrefh vrefh_source vrefh 1k

* 1 MHz clock; RST_N released at t_reset and low again from t_pulse to t_pulse_end
.include ../include/clock.spice
xclock clk_source 0 bench_clock high={vddl}
rclock clk_source clk 100
vreset rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {vddl}
+ {t_pulse} {vddl} {t_pulse + 2n} 0 {t_pulse_end} 0 {t_pulse_end + 2n} {vddl})
rreset rst_source rst_n 100

* sensors
vsource1 src1 0 1.0
vsource2 src2 0 1.05
vsource3 src3 0 1.1
vsource4 src4 0 1.15
rsensor1 src1 in1 5k
rsensor2 src2 in2 5k
rsensor3 src3 in3 5k
rsensor4 src4 in4 5k

ndut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax
+ offset1={offset1} offset2={offset2} offset3={offset3} offset4={offset4}
+ cmp_offset={cmp_offset} lsb={lsb} vdd_threshold={vdd_threshold} ibias_threshold={ibias_threshold}
.model dhomax dhomax_model

xsequencer vddl 0 clk rst_n bias_ok cmp_out
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap cal_done bench_sequencer

* protection comparator and ADC channel
cload out 0 2p
