Bench times
===========

Each bench's time a run in the whole ``.ci/run`` of commit 87ac25a, on a clean
clone with an empty HOME and eight cores, on 25 December. Sign-off ran eight
runs at a time, each ngspice on one thread. For most of the run the machine
also carried one or two single-threaded debugging simulations of the
slow-corner stop, so the times are somewhat longer than on an idle machine. A
time is from the creation of the run's first file to the last write in its
folder, so it includes ngspice's start and the loading of the models, but no
queueing. The whole ``.ci/run`` took 41 minutes (2479 s). Of that, the sign-off
of signoff/dhomax.toml took 2082 s for its rows and 348 s for its three planted
faults, and that of signoff/dhomax_core.toml under a minute. The tests, the
builds and the rule checks took the rest.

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
     - 992
     - 276 (stops at 47 us)
     - 950
   * - static
     - 6
     - 925, 957
     - 354 (seed 1, stops at 54 us), 962
     - 899, 1016
   * - tie
     - 3
     - 1054
     - 231 (stops at 42 us)
     - 1079
   * - trim
     - 3
     - 760
     - 745
     - 784
   * - startup
     - 3
     - 292
     - 285
     - 296
   * - supply
     - 3
     - 64
     - 184
     - 58
   * - loop
     - 3
     - 186
     - 149
     - 144
   * - step
     - 3
     - 89
     - 102
     - 104
   * - psrr
     - 3
     - 48
     - 47
     - 40
   * - model
     - 3
     - 229
     - 364
     - 193
   * - pretrim
     - 40
     - 18 on average, 39 at most
     - 
     - 
   * - sequencer
     - 1
     - 17
     - 
     - 
   * - reset
     - 1
     - 3
     - 
     - 
   * - flow
     - 1
     - 328 (slow and fast cells)
     - 
     - 

The sequencer, reset and flow benches run once, since no analog corner bears
on them. The planted faults run in parallel: the circuit fault on the bias
line reruns the step bench at the three corners (164 s), the circuit fault in
trim bit 2 reruns the model bench (346 s), and the logic fault reruns the
sequencer bench (27 s).

The fixed-input benches run KLU at a pivot threshold of 0.1, and the supply
bench runs Sparse 1.3 (Design failures, Benches). Against the run of commit
a6b86a7 that took the step bench from 466 to 605 s down to about 100 s, and the
startup bench from 349 to 502 s down to about 300 s. A calibrating run takes 15
to 18 minutes at typical and fast. Its clock edges cost about 300 time points
a cycle, and with an XSPICE device present ngspice cuts trtol from 7 to 1
unless it is restored, which the calibrating benches do. These benches keep
KLU's default pivot threshold (Design failures, Benches). Their Newton
iterations a time point were not counted. They bound the whole run: twelve of
them on eight cores take two waves.
