* dhomax settling: 0.5 V steps of each input in turn through 5 kOhm, the others 0.7 V higher

.include include/fixed.spice

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

* losers at 1.5 V; the winner's source is set in the run below
vsource1 src1 0 pwl(0 1.5 30u 1.5)
vsource2 src2 0 pwl(0 1.5 30u 1.5)
vsource3 src3 0 pwl(0 1.5 30u 1.5)
vsource4 src4 0 pwl(0 1.5 30u 1.5)

* Input k wins in step_k.dat: down from 0.8 V at 10 us, back up at 20 us, 2 ns edges
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(src1) v(src2) v(src3) v(src4)
foreach k 1 2 3 4
  alter @vsource1[pwl] = [ 0 1.5 30u 1.5 ]
  alter @vsource2[pwl] = [ 0 1.5 30u 1.5 ]
  alter @vsource3[pwl] = [ 0 1.5 30u 1.5 ]
  alter @vsource4[pwl] = [ 0 1.5 30u 1.5 ]
  alter @vsource{$k}[pwl] = [ 0 0.8 10u 0.8 10.002u 0.3 20u 0.3 20.002u 0.8 ]
  tran 1n 30u 0 10n
  wrdata step_{$k}.dat v(out) v(src1) v(src2) v(src3) v(src4)
end
.endc
.end
