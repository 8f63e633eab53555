Bench times
===========

Each bench's time a run in the whole ``.ci/run`` of commit 16ba02d, on a clean
clone with an empty HOME and eight cores, on 25 December, with nothing else
running on the machine. Sign-off ran eight runs at a time, each ngspice on one
thread. A time is from the first to the last write in the run's folder, so it
includes ngspice's start and the loading of the models, but no queueing. The
whole ``.ci/run`` took 42 minutes (2531 s). Of that, the sign-off of
signoff/dhomax.toml took 1993 s for its rows and 485 s for its five planted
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
     - 880
     - 942
     - 886
   * - static
     - 6
     - 922, 939
     - 908, 893
     - 825, 808
   * - tie
     - 3
     - 805
     - 891
     - 868
   * - trim
     - 3
     - 593
     - 634
     - 583
   * - startup
     - 3
     - 191
     - 188
     - 177
   * - supply
     - 3
     - 58
     - 128
     - 43
   * - loop
     - 3
     - 142
     - 101
     - 102
   * - step
     - 3
     - 74
     - 74
     - 71
   * - psrr
     - 3
     - 29
     - 35
     - 36
   * - model
     - 3
     - 201
     - 298
     - 169
   * - pretrim
     - 40
     - 14 on average, 20 at most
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
     - 199 (slow and fast cells)
     - 
     - 

The sequencer, reset and flow benches run once, since no analog corner bears
on the last two and the sequencer's rows are judged at typical, where it also
runs dhomax_bias alone for the model's BIAS_OK thresholds. The planted faults
run in parallel: the circuit fault on the bias line reruns the step bench at
the three corners (155 s), the circuit fault in trim bit 2 reruns the model
bench (483 s), and each of the three logic faults reruns the sequencer bench
(21 to 23 s).

The calibrating runs at slow now run through where they used to stop, which
adds three runs of 15 minutes to the sign-off against the run of commit
6a667ab. The fixed-input benches run KLU at a pivot threshold of 0.1, and the
supply bench runs Sparse 1.3 (Design failures, Benches). A calibrating run
takes 13 to 16 minutes. Its clock edges cost about 300 time points a cycle,
and with an XSPICE device present ngspice cuts trtol from 7 to 1 unless it is
restored, which the calibrating benches do. These benches keep KLU's default
pivot threshold. They bound the whole run: twelve of them on eight cores take
two waves.
