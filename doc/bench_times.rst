Bench times
===========

Each bench's time a run in the whole ``.ci/run`` of commit 6a667ab, on a clean
clone with an empty HOME and eight cores, on 25 December, with nothing else
running on the machine. Sign-off ran eight runs at a time, each ngspice on one
thread. A time is from the creation of the run's first file to the last write
in its folder, so it includes ngspice's start and the loading of the models,
but no queueing. The whole ``.ci/run`` took 37 minutes (2208 s). Of that, the
sign-off of signoff/dhomax.toml took 1867 s for its rows and 284 s for its
three planted faults, and that of signoff/dhomax_core.toml under a minute. The
tests, the builds and the rule checks took the rest.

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
     - 890
     - 259 (stops at 47 us)
     - 975
   * - static
     - 6
     - 857, 1005
     - 351 (seed 1, stops at 54 us), 983
     - 937, 899
   * - tie
     - 3
     - 956
     - 212 (stops at 42 us)
     - 908
   * - trim
     - 3
     - 575
     - 586
     - 640
   * - startup
     - 3
     - 249
     - 236
     - 220
   * - supply
     - 3
     - 52
     - 151
     - 51
   * - loop
     - 3
     - 139
     - 118
     - 127
   * - step
     - 3
     - 68
     - 72
     - 71
   * - psrr
     - 3
     - 32
     - 48
     - 37
   * - model
     - 3
     - 186
     - 349
     - 182
   * - pretrim
     - 40
     - 14 on average, 21 at most
     - 
     - 
   * - sequencer
     - 1
     - 25
     - 
     - 
   * - reset
     - 1
     - 3
     - 
     - 
   * - flow
     - 1
     - 241 (slow and fast cells)
     - 
     - 

The sequencer, reset and flow benches run once, since no analog corner bears
on them. The planted faults run in parallel: the circuit fault on the bias
line reruns the step bench at the three corners (123 s), the circuit fault in
trim bit 2 reruns the model bench (283 s), and the logic fault reruns the
sequencer bench (22 s).

The fixed-input benches run KLU at a pivot threshold of 0.1, and the supply
bench runs Sparse 1.3 (Design failures, Benches). Against the run of commit
a6b86a7 that took the step bench from 466 to 605 s down to about 70 s, and the
startup bench from 349 to 502 s down to about 240 s. A calibrating run takes 15
to 17 minutes at typical and fast. Its clock edges cost about 300 time points
a cycle, and with an XSPICE device present ngspice cuts trtol from 7 to 1
unless it is restored, which the calibrating benches do. These benches keep
KLU's default pivot threshold (Design failures, Benches). Their Newton
iterations a time point were not counted. They bound the whole run: twelve of
them on eight cores take two waves.
