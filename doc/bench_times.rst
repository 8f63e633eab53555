Bench times
===========

Each bench's time a run in the whole ``.ci/run`` of commit 1a28d19, on a clean
clone with an empty HOME and eight cores, on 25 December. Sign-off ran eight
runs at a time, each ngspice on one thread. Two startup runs outside CI, which
measured what extracted trim DACs would cost, shared the machine for the first
five minutes of the sign-off, so the first runs of the sign-off may read a
little long. A time is from the
first to the last write in the run's folder, so it includes ngspice's start
and the loading of the models, but no queueing. The whole ``.ci/run`` took 46
minutes (2780 s). Of that, the sign-off of signoff/dhomax.toml took 2144 s for
its rows and 588 s for its five planted faults, and that of
signoff/dhomax_core.toml under a minute. The tests, the builds, the rule checks
and the coupling check took the rest.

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
     - 957
     - 950
     - 909
   * - static
     - 6
     - 950, 933
     - 949, 929
     - 918, 807
   * - tie
     - 3
     - 841
     - 825
     - 817
   * - trim
     - 3
     - 558
     - 538
     - 541
   * - step
     - 3
     - 254
     - 256
     - 217
   * - loop
     - 3
     - 270
     - 293
     - 277
   * - psrr
     - 3
     - 120
     - 106
     - 114
   * - startup
     - 3
     - 193
     - 189
     - 194
   * - supply
     - 3
     - 40
     - 197
     - 35
   * - model
     - 3
     - 179
     - 244
     - 165
   * - pretrim
     - 40
     - 13 on average, 19 at most
     -
     -
   * - sequencer
     - 1
     - 18
     -
     -
   * - reset
     - 1
     - 2
     -
     -
   * - flow
     - 1
     - 187 (slow and fast cells)
     -
     -

The sequencer, reset and flow benches run once, since no analog corner bears
on the last two and the sequencer's rows are judged at typical, where it also
runs dhomax_bias alone for the model's BIAS_OK thresholds. The planted faults
run in parallel: the circuit fault on the bias line reruns the step bench at
the three corners (586 s), the circuit fault in trim bit 2 reruns the model
bench (468 s), and each of the three logic faults reruns the sequencer bench
(19 to 20 s).

The step, loop and psrr benches now make each input in turn the winner, four
transients or four sets of AC runs where there was one, which takes them from
70 to 140 s to 110 to 290 s, and the bias-line fault from 155 s to 586 s.
They still finish inside the calibrating runs' two waves, so the whole run grew
by the fault's extra seven minutes. The fixed-input benches run KLU at a pivot
threshold of 0.1, and the supply bench runs Sparse 1.3 (Design failures,
Benches). A calibrating run takes 14 to 16 minutes. Its clock edges cost about
300 time points a cycle, and with an XSPICE device present ngspice cuts trtol
from 7 to 1 unless it is restored, which the calibrating benches do. These
benches keep KLU's default pivot threshold. They bound the whole run: twelve
of them on eight cores take two waves.
