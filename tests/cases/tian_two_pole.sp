* two-pole loop with a known phase margin, for the Tian measurement test
*
* FB (y) drives an inverting transconductor into R1 C1, then a non-inverting
* one into R2 C2 at OUT (x). Loop gain 100 / ((1 + s/p1)(1 + s/p2)) with
* p1 = 159.15 kHz and p2 = 20 MHz (C2 and the 0.1 pF at FB).

g1 a 0 y 0 1m
r1 a 0 100k
c1 a 0 10p
g2 0 x a 0 1m
r2 x 0 1k
c2 x 0 7.8577p
vtian x y dc 0 ac 1
itian 0 y dc 0 ac 0
cin y 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 1k 1g
wrdata tian_voltage.dat v(x) v(y)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1k 1g
wrdata tian_current.dat i(vtian)
.endc
.end
