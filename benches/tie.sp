* dhomax tie shift: calibration, then one winner, a tie of two and a tie of four

.param t_vdd = 20u t_vddl = 5u t_reset = 8u
.include include/harness.spice

* At 0.3, 0.9 and 1.5 V: in1 alone for 10 us, then tied with in2 for 30 us, then
* all four for 30 us; the losers sit 0.6 V above. Ties settle slowly through the mirrors'
* output resistance, so the post script reads each level when flat.
vsource1 src1 0 pwl(0 0 {t_ref} 0.3 160u 0.3 160.1u 0.9 230u 0.9 230.1u 1.5)
vsource2 src2 0 pwl(0 0 {t_ref} 0.9 100u 0.9 100.1u 0.3 160u 0.3 160.1u 1.5 170u 1.5 170.1u 0.9
+ 230u 0.9 230.1u 2.1 240u 2.1 240.1u 1.5)
vsource3 src3 0 pwl(0 0 {t_ref} 0.9 130u 0.9 130.1u 0.3 160u 0.3 160.1u 1.5 200u 1.5 200.1u 0.9
+ 230u 0.9 230.1u 2.1 270u 2.1 270.1u 1.5)
vsource4 src4 0 pwl(0 0 {t_ref} 0.9 130u 0.9 130.1u 0.3 160u 0.3 160.1u 1.5 200u 1.5 200.1u 0.9
+ 230u 0.9 230.1u 2.1 270u 2.1 270.1u 1.5)

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
* device is present. The sequencer's bridges need no tighter time steps than
* the analog default, and with 7 the calibration runs about 1.6 times faster.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(out) v(src1) v(src2) v(src3) v(src4) v(in1) v(in2) v(in3) v(in4) v(cal_done)
tran 100n 300u
wrdata tie.dat v(out) v(src1) v(src2) v(src3) v(src4) v(in1) v(in2) v(in3) v(in4) v(cal_done)
.endc
.end
