* dhomax function: power-up, calibration, then four moving inputs with a slow crossing

.param t_vdd = 20u t_vddl = 5u t_reset = 8u
.include include/harness.spice

* All four move together at up to 5 mV/us. in1 and in2 sit 2 mV apart at the
* start and close at 0.02 mV/us, so they cross at 190 us with in1 taking over.
vsource1 src1 0 pwl(0 0 {t_ref} 1.001 90u 1.001 170u 0.6002 290u 0.899)
vsource2 src2 0 pwl(0 0 {t_ref} 0.999 90u 0.999 170u 0.5998 290u 0.901)
vsource3 src3 0 pwl(0 0 {t_ref} 1.060 90u 1.060 170u 0.660 290u 0.960)
vsource4 src4 0 pwl(0 0 {t_ref} 1.250 90u 1.250 170u 0.850 290u 1.150)

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
* device is present. The sequencer's bridges need no tighter time steps than
* the analog default, and with 7 the calibration runs about 1.6 times faster.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(in1) v(in2) v(in3) v(in4) v(cal_done) v(cal) v(vdd_source) v(vddl_source) i(vsupply) i(vsupplyl)
+ v(t1_5) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_5) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0)
+ v(t3_5) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0) v(t4_5) v(t4_4) v(t4_3) v(t4_2) v(t4_1) v(t4_0)
+ v(clk) v(rst_n)
tran 100n 290u
let power = -(v(vdd_source) * i(vsupply) + v(vddl_source) * i(vsupplyl))
wrdata function.dat v(out) v(in1) v(in2) v(in3) v(in4) v(cal_done) v(cal) power v(clk) v(rst_n)
+ v(t1_5) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0) v(t2_5) v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0)
+ v(t3_5) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0) v(t4_5) v(t4_4) v(t4_3) v(t4_2) v(t4_1) v(t4_0)
.endc
.end
