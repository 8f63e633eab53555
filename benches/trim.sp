* dhomax trim: every code of every input, that input winning at 0.9 V

.include include/fixed.spice

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

vsource1 src1 0 0.9
vsource2 src2 0 1.5
vsource3 src3 0 1.5
vsource4 src4 0 1.5

* one DC sweep of the code for each input in turn, the others at 1.5 V
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vcode1 -31 31 1
wrdata trim1.dat v(out)
alter vsource1 dc=1.5
alter vsource2 dc=0.9
dc vcode2 -31 31 1
wrdata trim2.dat v(out)
alter vsource2 dc=1.5
alter vsource3 dc=0.9
dc vcode3 -31 31 1
wrdata trim3.dat v(out)
alter vsource3 dc=1.5
alter vsource4 dc=0.9
dc vcode4 -31 31 1
wrdata trim4.dat v(out)
.endc
.end
