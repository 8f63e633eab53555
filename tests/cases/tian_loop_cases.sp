* two-pole loops with known phase margins, one for each case of the loop bench
*
* FB drives an inverting transconductor into R1 C1, then a non-inverting one
* into R2 C2 at OUT. Loop gain 100 / ((1 + s/p1)(1 + s/p2)) with p1 = 159.15 kHz;
* C2 and the 0.1 pF at FB set p2. The lowest margin of each level falls on a
* different input: input 2 at low, input 4 at middle and input 1 at high.
*
* p2 (MHz)   input 1   input 2   input 3   input 4   tie
* low          20        10        28        14       40
* middle       28        40        20        10       56
* high         14        56        40        28       20

g1 a 0 fb 0 1m
r1 a 0 100k
c1 a 0 10p
g2 0 out a 0 1m
r2 out 0 1k
c2 out 0 1p
vtian out fb dc 0 ac 1
itian 0 fb dc 0 ac 0
cin fb 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

alter c2 = 7.8577p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_low_w1_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_low_w1_current.dat i(vtian)

alter c2 = 15.815p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_low_w2_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_low_w2_current.dat i(vtian)

alter c2 = 5.5841p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_low_w3_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_low_w3_current.dat i(vtian)

alter c2 = 11.268p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_low_w4_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_low_w4_current.dat i(vtian)

alter c2 = 3.8789p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_tie_low_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_tie_low_current.dat i(vtian)

alter c2 = 5.5841p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_middle_w1_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_middle_w1_current.dat i(vtian)

alter c2 = 3.8789p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_middle_w2_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_middle_w2_current.dat i(vtian)

alter c2 = 7.8577p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_middle_w3_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_middle_w3_current.dat i(vtian)

alter c2 = 15.815p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_middle_w4_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_middle_w4_current.dat i(vtian)

alter c2 = 2.7420p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_tie_middle_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_tie_middle_current.dat i(vtian)

alter c2 = 11.268p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_high_w1_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_high_w1_current.dat i(vtian)

alter c2 = 2.7420p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_high_w2_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_high_w2_current.dat i(vtian)

alter c2 = 3.8789p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_high_w3_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_high_w3_current.dat i(vtian)

alter c2 = 5.5841p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_single_high_w4_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_single_high_w4_current.dat i(vtian)

alter c2 = 7.8577p
alter vtian acmag=1
alter itian acmag=0
ac dec 20 1k 1g
wrdata loop_tie_high_voltage.dat v(out) v(fb)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata loop_tie_high_current.dat i(vtian)
.endc
.end
