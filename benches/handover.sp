* dhomax handover: input 1 rises through input 2 at 0.02, 0.2, 2 and 20 mV/us

.include include/fixed.spice

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

* Every ramp holds 2 us, crosses input 2 at 0.9 V and holds 2 us at its end.
* The new winner's branch node takes about sqrt(2 Q / (gm r)) to climb (Q about
* 0.25 pC, gm about 30 uS), so 29, 9.1, 2.9 and 0.9 us at the four rates. We
* ramp five times that past the crossing, so that the peak lag falls well
* inside the ramp at any corner, and start just far enough below 0.9 V for the
* output to track before the crossing. The slowest run is 254 us long.
vsource1 src1 0 pwl(0 0.898 2u 0.898 252u 0.903 254u 0.903)
vsource2 src2 0 0.9
vsource3 src3 0 1.5
vsource4 src4 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(in1) v(in2) v(in3) v(in4) v(src1) v(src2) v(src3) v(src4)

* The largest step is a hundredth of the climb time, so that the lag rises by
* at most 1 % of its peak between two time points.
tran 100n 254u 0 300n
wrdata handover_0p02.dat v(out) v(in1) v(in2) v(in3) v(in4) v(src1) v(src2) v(src3) v(src4)

alter @vsource1[pwl] = [ 0 0.895 2e-6 0.895 77e-6 0.910 79e-6 0.910 ]
tran 30n 79u 0 90n
wrdata handover_0p2.dat v(out) v(in1) v(in2) v(in3) v(in4) v(src1) v(src2) v(src3) v(src4)

alter @vsource1[pwl] = [ 0 0.890 2e-6 0.890 22e-6 0.930 24e-6 0.930 ]
tran 10n 24u 0 30n
wrdata handover_2.dat v(out) v(in1) v(in2) v(in3) v(in4) v(src1) v(src2) v(src3) v(src4)

alter @vsource1[pwl] = [ 0 0.860 2e-6 0.860 9e-6 1.000 11e-6 1.000 ]
tran 3n 11u 0 9n
wrdata handover_20.dat v(out) v(in1) v(in2) v(in3) v(in4) v(src1) v(src2) v(src3) v(src4)
.endc
.end
