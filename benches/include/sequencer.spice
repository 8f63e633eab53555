* dhomax_seq in d_cosim; each output leaves through a 1.2 V bridge with 5 ns
* edges and 1 kOhm, about a small standard cell driving the macro's pin wiring

.subckt bench_sequencer VDDL VSS CLK RST_N BIAS_OK CMP_OUT
+ T1_5 T1_4 T1_3 T1_2 T1_1 T1_0 T2_5 T2_4 T2_3 T2_2 T2_1 T2_0
+ T3_5 T3_4 T3_3 T3_2 T3_1 T3_0 T4_5 T4_4 T4_3 T4_2 T4_1 T4_0
+ CAL CALSEL3 CALSEL2 CALSEL1 CALSEL0 CMP_EN CMP_SWAP CAL_DONE

* One threshold, no unknown band: an edge through X counts twice as posedge in
* the RTL, so the sequencer would step twice a cycle.
ainputs [CLK RST_N BIAS_OK CMP_OUT] [dclk drst dbias dcmp] bridge_in
.model bridge_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.1n fall_delay=0.1n

asequencer [dclk drst dbias dcmp]
+ [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ dcal dsel3 dsel2 dsel1 dsel0 den dswap ddone] sequencer
* A 10 ns clock-to-output delay. With the default 1 ns, d_cosim cut the time
* step to a fraction of that at some clock edges until ngspice stopped with
* 'timestep too small'.
.model sequencer d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/cosim/dhomax_seq_cosim.vvp"]

aoutputs [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 d4_5 d4_4 d4_3 d4_2 d4_1 d4_0
+ dcal dsel3 dsel2 dsel1 dsel0 den dswap ddone]
+ [a1_5 a1_4 a1_3 a1_2 a1_1 a1_0 a2_5 a2_4 a2_3 a2_2 a2_1 a2_0
+ a3_5 a3_4 a3_3 a3_2 a3_1 a3_0 a4_5 a4_4 a4_3 a4_2 a4_1 a4_0
+ acal asel3 asel2 asel1 asel0 aen aswap adone] bridge_out
* With 1 ns edges, ngspice stopped with 'timestep too small' during calibration
* in seven runs; 5 ns edges ran through in the two runs tried (tt and fast).
.model bridge_out dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n

* output drive
rd1_5 a1_5 T1_5 1k
rd1_4 a1_4 T1_4 1k
rd1_3 a1_3 T1_3 1k
rd1_2 a1_2 T1_2 1k
rd1_1 a1_1 T1_1 1k
rd1_0 a1_0 T1_0 1k
rd2_5 a2_5 T2_5 1k
rd2_4 a2_4 T2_4 1k
rd2_3 a2_3 T2_3 1k
rd2_2 a2_2 T2_2 1k
rd2_1 a2_1 T2_1 1k
rd2_0 a2_0 T2_0 1k
rd3_5 a3_5 T3_5 1k
rd3_4 a3_4 T3_4 1k
rd3_3 a3_3 T3_3 1k
rd3_2 a3_2 T3_2 1k
rd3_1 a3_1 T3_1 1k
rd3_0 a3_0 T3_0 1k
rd4_5 a4_5 T4_5 1k
rd4_4 a4_4 T4_4 1k
rd4_3 a4_3 T4_3 1k
rd4_2 a4_2 T4_2 1k
rd4_1 a4_1 T4_1 1k
rd4_0 a4_0 T4_0 1k
rdcal acal CAL 1k
rdsel3 asel3 CALSEL3 1k
rdsel2 asel2 CALSEL2 1k
rdsel1 asel1 CALSEL1 1k
rdsel0 asel0 CALSEL0 1k
rden aen CMP_EN 1k
rdswap aswap CMP_SWAP 1k
rddone adone CAL_DONE 1k
.ends bench_sequencer
