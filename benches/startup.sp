* dhomax comparator from power-up: enabled and clocked with OUT far from VREFL

.include include/fixed.spice
.param cmp_level = {vddl} clock_level = {vddl} clock_period = 1u

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

* The operating point has OUT 0.6 V below VREFL, as at power-up. Then OUT sits
* 0.6 V above it, 50 mV below and 50 mV above, 5 us each.
vsource1 src1 0 pwl(0 0.3 5u 0.3 5.1u 1.5 10u 1.5 10.1u 0.85 15u 0.85 15.1u 0.95)
vsource2 src2 0 pwl(0 2.1 15u 2.1 15.1u 1.5)
vsource3 src3 0 pwl(0 2.1 15u 2.1 15.1u 1.5)
vsource4 src4 0 pwl(0 2.1 15u 2.1 15.1u 1.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(vrefl) v(clk) v(cmp_out)
tran 10n 20u
wrdata startup.dat v(out) v(vrefl) v(clk) v(cmp_out)
.endc
.end
