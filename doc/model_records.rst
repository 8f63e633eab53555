Model records
=============

The Verilog-A model (model/dhomax.va, built by ``make model`` with OpenVAF)
takes its parameters from short DC and AC runs of the transistor macro at the
same corner. The model bench (``tclsh scripts/model.tcl``) holds it to the
transistors over the static error sweep, at fixed trim codes of 4, -6, 7 and
-3. The transfer and drift records below come from the same parameter runs,
and are made outside CI by ``make model-transfer`` and ``make model-drift``.
Their plots are in the datasheet.

Every figure on this page comes from one clean clone of commit 75fd58e, with
nothing edited in it: the model bench by ``signoff sim`` at typical, slow and
fast, then ``make model-transfer MODEL_JOBS=2`` and ``make model-drift``. A
transistor figure simulates the schematic cells with the extracted
dhomax_core. A model figure simulates the Verilog-A model with the parameters
taken from those transistor runs at the same corner. Where the model is
compared with the very tables that its parameters were fitted to, the
comparison is called a fit residual, since it cannot show an error at the
fitted points.

Agreement on the static sweep
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - largest model minus transistors, static sweep (mV, row model_match)
     - 0.329
     - 0.304
     - 0.406
   * - fit residual, single winner and ties at code 0 (mV)
     - 0.110
     - 0.128
     - 0.099
   * - fit residual, input 1 at codes 31 and -31 (mV)
     - 0.349
     - 0.418
     - 0.313
   * - offset of each input at code 0 (mV)
     - 0.027
     - 0.029
     - 0.023
   * - trim step (mV)
     - 0.660
     - 0.687
     - 0.639
   * - DC loop gain (dB)
     - 89.0
     - 89.7
     - 87.8
   * - closed-loop bandwidth, transistors and model (MHz)
     - 7.90, 7.90
     - 7.71, 7.70
     - 7.77, 7.76
   * - output resistance at 10 Hz, transistors and model (Ohm)
     - 12.0, 12.0
     - 9.82, 9.82
     - 16.4, 16.4
   * - tie of two, tie of four (mV)
     - -0.149, -0.212
     - -0.120, -0.166
     - -0.206, -0.295
   * - supply rejection at 10 Hz, at 1 MHz (dB)
     - 120.9, 46.1
     - 149.7, 46.0
     - 98.0, 45.6

The four offsets are equal because these runs have no mismatch. Most of what
is left of the difference is the trim DAC's current changing with the input
level (at code -31 the error moves by 0.43 mV from 0.3 to 1.5 V, at code 31 by
0.08 mV), and what appears to be a neighbour 13 mV above the winner raising
the output by about 0.15 mV, which the model's tie term does not give. The
transistors' inputs also draw a few tens of nanoamperes that vary with their
level, so their pins sit up to 0.13 mV off the sources behind the 5 kOhm
sensors, while the model's inputs draw nothing. The model takes its rejection
at the lowest frequency of the run (10 Hz) as DC, so at slow, where the zero
falls near 7 Hz, it gives 144.5 dB at 10 Hz against 149.7 dB.

The output resistance is read with the loop closed, input 1 alone at 0.9 V and
every code at 0, from a current injected into OUT. The model drives OUT
through rout from its follower node, so its figure equals the transistors' by
construction. The transistors' output impedance rises once the loop gain
falls. At typical it is 13.1 Ohm at 10 kHz, 52 Ohm at 100 kHz and 0.51 kOhm at
1 MHz, while the model's stays at 12.0 Ohm.

Full-swing transfer
-------------------

Each input in turn runs from 0 V to VDD in 20 mV steps with the other three at
VDD, at codes 4, -6, 7 and -3, in the model and in the transistors
(``make model-transfer``, bench ``model_transfer`` at typical, slow and fast).
The model's output limits are the transistors' ends of the sweep of input 1,
so the comparison on input 1 is a fit residual. Tracking means the error
within 3 mV of its value at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - lowest OUT (V)
     - highest OUT (V)
     - transistors track from, to (V)
     - model tracks from, to (V)
     - largest model minus transistors, inputs 2 to 4 (mV)
     - fit residual, input 1 (mV)
   * - typical, 3.3 V
     - 0.021
     - 2.993
     - 0.027 to 0.064, 2.960
     - 0.04, 2.96 to 2.98
     - 6.7
     - 6.7
   * - slow, 3.0 V
     - 0.018
     - 2.503
     - 0.026 to 0.063, 2.480
     - 0.04, 2.48
     - 6.1
     - 4.6
   * - fast, 3.6 V
     - 0.028
     - 3.516
     - 0.046 to 0.083, 3.479 to 3.498
     - 0.04 to 0.06, 3.50
     - 7.1
     - 5.9

The ranges over inputs 1 to 4 are given where they differ. The output follows
its input from a few tens of millivolts up to 0.34 V below VDD at typical, 0.52
V at slow and 0.10 V at fast. The model's soft limits bend over 10 mV where the
transistors bend over about 0.1 V, so the model differs by up to 7 mV within
0.1 V of either limit. Around 0.9 V the model stays within 1 mV of the
transistors on every input from 0.14 to 2.94 V at typical, 0.14 to 2.48 V at
slow and 0.18 to 3.26 V at fast.

Drift with frozen trims
-----------------------

The trims are frozen as the calibration leaves them at 27 C. For each input
alone at 0.9 V, with the others 0.6 V above, that is the largest code that
leaves OUT at or below VREFL (0.9 V), the rule of the sequencer's two searches
without comparator offset. It is estimated from the code-0 offset and the trim
step, and then checked on the transistors at the two codes either side. Each
input is then swept from -40 C to 125 C in 5 C steps at its frozen code
(``make model-drift``, bench ``model_drift`` at typical, mismatch seeds 1
and 2).

The model's coefficient for each input comes from a separate run at code 0:
the offset at 125 C less that at -40 C, over 165 K. The error is OUT less the
input at its own pin, on either side. A row at code 0 repeats the run that
gave its coefficient, so it shows only the curvature of the transistors'
drift and is a fit residual.

.. list-table::
   :header-rows: 1

   * - Seed, input
     - code
     - coefficient at code 0 (uV/K)
     - transistor error span (mV)
     - largest model minus transistors (mV)
   * - 1, 1
     - 0
     - -0.94
     - 0.155
     - 0.041 (fit residual)
   * - 1, 2
     - -2
     - -1.06
     - 0.344
     - 0.107
   * - 1, 3
     - -3
     - 0.35
     - 0.199
     - 0.162
   * - 1, 4
     - -3
     - 0.37
     - 0.200
     - 0.153
   * - 2, 1
     - 1
     - 0.30
     - 0.136
     - 0.051
   * - 2, 2
     - -2
     - 0.44
     - 0.103
     - 0.130
   * - 2, 3
     - -5
     - 1.25
     - 0.251
     - 0.256
   * - 2, 4
     - -1
     - 0.50
     - 0.009
     - 0.052

With the trims frozen, the error moves by at most 0.34 mV over the whole
temperature range on both seeds, and the model's error stays within 0.26 mV of
the transistors'. Nearly all of that difference is a drift of the trim step,
which the model does not have. At a frozen code the slope of the transistors'
error differs from the code-0 coefficient by 0.51 to 0.56 uV/K for each code,
about 800 ppm/K of the step. The run without mismatch was not repeated in this
record.

Not run
-------

The drift was run at typical only, not at the slow and fast processes. The
comparator offset, the two BIAS_OK thresholds (supply and bias current) and
the comparator's decision width keep the model's default values, since no
transistor run gives them yet. The model bench passes them on from the
figures of a run of the blocks alone once one exists. The model has no
temperature coefficient of the trim step and no rise of the output impedance
with frequency.
