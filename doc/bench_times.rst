Bench times
===========

Each bench's time a run in the whole `.ci/run` of commit a6b86a7, on a clean
clone with eight cores, on 25 December. Sign-off ran eight ngspice runs at a
time, one thread each. A time is from the creation of the run's deck to the last
write of its log, so it includes ngspice's start and the loading of the models,
but no queueing. The whole `.ci/run` took 42 minutes (2532 s). Of that, the
sign-off of signoff/dhomax.toml took 2082 s for its rows and 411 s for its
planted fault, and that of signoff/dhomax_core.toml under half a minute.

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
     - 954
     - 313 (stops at 47 us)
     - 974
   * - static
     - 6
     - 1031, 1063
     - 363 (seed 1, stops at 54 us), 995
     - 963, 956
   * - tie
     - 3
     - 1011
     - 208 (stops at 42 us)
     - 961
   * - startup
     - 3
     - 502
     - 349
     - 423
   * - trim
     - 3
     - 612
     - 587
     - 674
   * - step
     - 3
     - 605
     - 218
     - 466
   * - loop
     - 3
     - 146
     - 121
     - 140
   * - supply
     - 3
     - 100
     - 163
     - 97
   * - psrr
     - 3
     - 39
     - 33
     - 41
   * - pretrim
     - 40
     - 15 on average, 32 at most
     -
     -

The planted circuit fault reruns the step bench at the three corners. A calibration costs about 10 minutes of a calibrating run at typical: the
comparator's clock edges take about 300 time points a cycle. With an XSPICE
device present ngspice cuts the transient tolerance trtol from 7 to 1, and
restoring 7 took a 50 us static run from 11.1 to 6.7 minutes of CPU at typical.
At slow, Sparse 1.3 spent 198 s of 285 s refactoring in 2.6 us of the startup
bench, and KLU 5 s. The step bench's time at typical (605 s, against 93 s for a
run of the same bench with Sparse before the level-shifter keepers and the
latch changes) was not looked into yet.
