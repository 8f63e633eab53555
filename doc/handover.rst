Handover lag
============

When the lowest input hands over to another, the new winner's branch node has
to climb from its clamp level to the MCSAL threshold before that branch takes
the loop. It is charged only by gm times the difference of the two inputs, so
OUT stays with the old winner for a while and sits above the new minimum. The
clamp holds a losing node about 0.2 V below the threshold, which leaves about
0.25 pC to move, and the budget for the lag is 1 mV at a crossing rate of
0.02 mV/us (10 C/ms between two sensors). A simple estimate of the peak lag is
sqrt(2·Q·r/gm) at a relative slope r.

This is a record outside CI, made by ``make handover`` from the fragment
benches/handover/handover.mk.

Bench
-----

The testbench (benches/handover.sp) uses the fixed controls of the other
plain benches: every trim at code 0, CAL low, the comparator off, 2 pF on OUT,
and each input driven through the sensor's 5 kOhm. Input 2 is held at 0.9 V
and inputs 3 and 4 at 1.5 V. Input 1 holds for 2 us, ramps up through input 2
and holds again for 2 us, once for each rate, each rate a transient of its
own in one ngspice run.

.. list-table::
   :header-rows: 1

   * - Rate (mV/us)
     - Input 1 (V)
     - Crossing (us)
     - Ramp past the crossing (us)
     - Transient (us)
     - Largest step (ns)
   * - 0.02
     - 0.898 to 0.903
     - 102
     - 150
     - 254
     - 300
   * - 0.2
     - 0.895 to 0.910
     - 27
     - 50
     - 79
     - 90
   * - 2
     - 0.890 to 0.930
     - 7
     - 15
     - 24
     - 30
   * - 20
     - 0.860 to 1.000
     - 4
     - 5
     - 11
     - 9

We picked the spans from the estimate above. With Q = 0.25 pC and gm = 30 uS
the climb takes sqrt(2·Q/(gm·r)), that is 29, 9.1, 2.9 and 0.9 us, and each
ramp runs on for about five times that past the crossing. The largest time
step is a hundredth of the climb time, so the peak is read to about 1 %.

The lag is measured by scripts/handover.tcl. It is the largest value of OUT
minus the lowest input pin after the lowest input changes, less the error that
OUT settled to on the first hold (the static offset). The script fails a table
when the output is still more than 0.05 mV away from its settled error on the
last hold at the end of the ramp, because the peak may then lie beyond the
ramp, and when the ramp's rate is more than 2 % off its nominal value. The
tests in tests/handover.test check it on synthetic tables with known lags in
both crossing orders.

Results
-------

Lag in mV, from one run at each of the typical (tt, 3.3 V, 27 C), slow (ss,
3.0 V, -40 C) and fast (ff, 3.6 V, 125 C) corners. Every figure is from
dhomax_core's extracted layout with every other cell on its schematic.

.. list-table::
   :header-rows: 1

   * - Rate (mV/us)
     - typical
     - slow
     - fast
   * - 0.02
     - 0.006
     - 0.002
     - 0.022
   * - 0.2
     - 0.324
     - 0.349
     - 0.282
   * - 2
     - 2.431
     - 2.290
     - 2.678
   * - 20
     - 9.901
     - 8.959
     - 11.593

At 0.02 mV/us the lag is at most 0.022 mV, far inside the budget of 1 mV. At
this rate there is no lag to speak of. As input 1 passes through the tie the
error dips 0.28 to 0.46 mV below its static value and then rises to the new
winner's static error, and the largest value after the crossing comes late in
the ramp, once that recovery is over. The figure is therefore the difference between the static
errors of the two winners, not a lag. Within a few millivolts of a tie the two
input devices share the tail current, so the new winner's branch node has
already left its clamp before the inputs cross.

At the faster rates the handover shows up as expected. The peak comes 8 to
11 us after the crossing at 0.2 mV/us, 2.5 to 3 us at 2 mV/us and 0.8 to 1 us
at 20 mV/us, close to the climb times of the estimate, but the lags stay below
its 1.8, 5.8 and 18 mV. The fast corner lags most at the two fast rates, where
the input devices have the least gm. Note that 2 and 20 mV/us are far beyond
any thermal crossing between two sensors. At 20 mV/us OUT also runs 0.4 to
0.6 mV below the rising input before the crossing, which the lag does not
count because it is taken from the static offset.

The static offset on the first hold was 0.09 to 0.27 mV over the runs, with
input 1 2 to 40 mV below input 2.

Run
---

``make handover`` ran on commit e0963c6 with a clean work tree, and
build/handover/lag.txt, which the target writes, names that commit. The
target ran ``signoff sim`` on the bench at the three corners, two runs at a
time, each ngspice on one thread. No run failed or stopped, and every table
passed the script's checks. The whole target took 3 minutes 50 seconds. A
first run, on the work tree of commit 0df40fb before the bench was committed,
gave the same lags to the last digit shown. The table gives that first run's
times. In the run on e0963c6 the corners took 119 s (typical), 120 s (slow) and
108 s (fast).

.. list-table:: Run times, from the creation of the deck to the post log
   :header-rows: 1

   * - Corner
     - Run (s)
     - 0.02 (s)
     - 0.2 (s)
     - 2 (s)
     - 20 (s)
   * - typical
     - 103
     - 24
     - 23
     - 27
     - 29
   * - slow
     - 119
     - 29
     - 31
     - 24
     - 35
   * - fast
     - 105
     - 27
     - 25
     - 21
     - 32

The time of the first rate includes ngspice's start and the loading of the
models. Not run: the falling order in the circuit (the script
handles it, and its tests cover it), mismatch samples, the crossing corners,
and a crossing after calibration.
