* dhomax pre-trim error: every trim at zero, input 1 at 0.9 V, the others 0.6 V above

.include include/fixed.spice

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

vsource1 src1 0 0.9
vsource2 src2 0 1.5
vsource3 src3 0 1.5
vsource4 src4 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata pretrim.dat v(out) v(in1) v(in2) v(in3) v(in4)
.endc
.end
