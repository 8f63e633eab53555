Bench times
===========

Each bench's time a run in the whole `.ci/run` of commit 702c95a, on a clean
clone with eight cores, on 25 December. Sign-off ran eight ngspice runs at a
time, one thread each. For most of the run the machine also carried one or two
other simulations and, for about ten minutes, a two-thread OpenROAD run, so the
times are somewhat longer than on an idle machine. A time is from the creation of
the run's deck to the last write of its log, so it includes ngspice's start and
the loading of the models, but no queueing. The whole `.ci/run` took 41 minutes
(2459 s). Of that, the sign-off of signoff/dhomax.toml took 2342 s for its rows
and 73 s for its planted fault, and that of signoff/dhomax_core.toml under half
a minute.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 14 14

   * - Bench
     - Runs
     - typical (s)
     - slow (s)
     - fast (s)
   * - function
     - 3
     - 1244
     - 340 (stops at 47 us)
     - 1201
   * - static
     - 6
     - 1230, 1200
     - 435 (seed 1, stops at 54 us), 1220
     - 1176, 1249
   * - tie
     - 3
     - 1355
     - 293 (stops at 42 us)
     - 1107
   * - trim
     - 3
     - 741
     - 735
     - 730
   * - startup
     - 3
     - 313
     - 317
     - 288
   * - supply
     - 3
     - 54
     - 217
     - 68
   * - loop
     - 3
     - 172
     - 180
     - 150
   * - step
     - 3
     - 92
     - 99
     - 84
   * - psrr
     - 3
     - 44
     - 52
     - 35
   * - pretrim
     - 40
     - 21 on average, 29 at most
     -
     -

The planted circuit fault reruns the step bench at the three corners. The
fixed-input benches now run KLU at a pivot threshold of 0.1, and the supply
bench runs Sparse 1.3 (Design failures, Benches). Against the run of commit
a6b86a7 that took the step bench from 466 to 605 s down to 84 to 99 s, the
startup bench from 349 to 502 s down to about 300 s, and the planted fault from
411 to 73 s. A calibrating run still takes about 20 minutes at typical and
fast. Its clock edges cost about 300 time points a cycle, and with an XSPICE
device present ngspice cuts trtol from 7 to 1 unless it is restored, which the
calibrating benches do. These benches keep KLU's default pivot threshold
(Design failures, Benches). Their Newton iterations a time point were not
counted. They bound the whole run: twelve of them on eight cores take two
waves.
