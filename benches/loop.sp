* dhomax follower loop: Tian's method at the output device's gate, 2 pF load

.include include/fixed.spice

xdut vdd 0 vddl in1 in2 in3 in4 out fb ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_selector

* probes at the break: OUT drives FB through vtian, itian pushes into FB
vtian out fb dc 0 ac 1
itian 0 fb dc 0 ac 0

vsource1 src1 0 0.3
vsource2 src2 0 0.9
vsource3 src3 0 0.9
vsource4 src4 0 0.9

* Each input in turn wins at 0.3, 0.9 and 1.5 V with the others 0.6 V above
* (loop_single_LEVEL_wK), then all four tie at that level (loop_tie_LEVEL).
* A tie is the same circuit whichever input is named, so it runs once. Each
* case takes a voltage and a current injection.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* one winner at 0.3 V
foreach k 1 2 3 4
  alter vsource1 dc=0.9
  alter vsource2 dc=0.9
  alter vsource3 dc=0.9
  alter vsource4 dc=0.9
  alter vsource$k dc=0.3
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 20 1 1g
  wrdata loop_single_low_w{$k}_voltage.dat v(out) v(fb)
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 20 1 1g
  wrdata loop_single_low_w{$k}_current.dat i(vtian)
end

* four-way tie at 0.3 V
alter vsource1 dc=0.3
alter vsource2 dc=0.3
alter vsource3 dc=0.3
alter vsource4 dc=0.3
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1 1g
wrdata loop_tie_low_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1 1g
wrdata loop_tie_low_current.dat i(vtian)

* one winner at 0.9 V
foreach k 1 2 3 4
  alter vsource1 dc=1.5
  alter vsource2 dc=1.5
  alter vsource3 dc=1.5
  alter vsource4 dc=1.5
  alter vsource$k dc=0.9
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 20 1 1g
  wrdata loop_single_middle_w{$k}_voltage.dat v(out) v(fb)
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 20 1 1g
  wrdata loop_single_middle_w{$k}_current.dat i(vtian)
end

* four-way tie at 0.9 V
alter vsource1 dc=0.9
alter vsource2 dc=0.9
alter vsource3 dc=0.9
alter vsource4 dc=0.9
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1 1g
wrdata loop_tie_middle_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1 1g
wrdata loop_tie_middle_current.dat i(vtian)

* one winner at 1.5 V
foreach k 1 2 3 4
  alter vsource1 dc=2.1
  alter vsource2 dc=2.1
  alter vsource3 dc=2.1
  alter vsource4 dc=2.1
  alter vsource$k dc=1.5
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 20 1 1g
  wrdata loop_single_high_w{$k}_voltage.dat v(out) v(fb)
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 20 1 1g
  wrdata loop_single_high_w{$k}_current.dat i(vtian)
end

* four-way tie at 1.5 V
alter vsource1 dc=1.5
alter vsource2 dc=1.5
alter vsource3 dc=1.5
alter vsource4 dc=1.5
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1 1g
wrdata loop_tie_high_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1 1g
wrdata loop_tie_high_current.dat i(vtian)
.endc
.end
