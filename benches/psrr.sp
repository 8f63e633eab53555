* dhomax supply rejection: AC ripple on VDD, each input in turn the winner at 0.3, 0.9 and 1.5 V

.include include/fixed.spice

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

vsource1 src1 0 0.3
vsource2 src2 0 0.9
vsource3 src3 0 0.9
vsource4 src4 0 0.9

* input k wins in psrr_LEVEL_wK.dat, the others 0.6 V above
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
alter vsupply acmag=1

foreach k 1 2 3 4
  alter vsource1 dc=0.9
  alter vsource2 dc=0.9
  alter vsource3 dc=0.9
  alter vsource4 dc=0.9
  alter vsource$k dc=0.3
  ac dec 10 10 10meg
  wrdata psrr_low_w{$k}.dat v(out)
end

foreach k 1 2 3 4
  alter vsource1 dc=1.5
  alter vsource2 dc=1.5
  alter vsource3 dc=1.5
  alter vsource4 dc=1.5
  alter vsource$k dc=0.9
  ac dec 10 10 10meg
  wrdata psrr_middle_w{$k}.dat v(out)
end

foreach k 1 2 3 4
  alter vsource1 dc=2.1
  alter vsource2 dc=2.1
  alter vsource3 dc=2.1
  alter vsource4 dc=2.1
  alter vsource$k dc=1.5
  ac dec 10 10 10meg
  wrdata psrr_high_w{$k}.dat v(out)
end
.endc
.end
