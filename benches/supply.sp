* dhomax late supply: VDDL up, VDD ramps from zero over 1 ms, where BIAS_OK rises

.include include/fixed.spice
.param vdd_start = 0 t_vdd = 1m

* Sparse 1.3 for this slow ramp: at fast, KLU took 76 s at its default pivot
* threshold and over 19 minutes at 0.1, Sparse 38 s, with the same figures
.options sparse

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

* input 1 wins at VREFL's level, as it would under calibration
vsource1 src1 0 0.9
vsource2 src2 0 1.5
vsource3 src3 0 1.5
vsource4 src4 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(bias_ok) v(out) v(in1)
tran 1u 1.1m
wrdata supply.dat v(vdd) v(bias_ok) v(out) v(in1)
.endc
.end
