Model records
=============

The Verilog-A model (model/dhomax.va, built by ``make model`` with OpenVAF)
takes its parameters from short DC and AC runs of the transistor macro at the
same corner, with the extracted core and the other cells' schematics. The
model bench (``tclsh scripts/model.tcl``) holds it to the transistors over the
static error sweep, at fixed trim codes of 4, -6, 7 and -3. Both records below
come from the same parameter runs, and are made outside CI by
``make model-transfer`` and ``make model-drift``. They were made on the work
tree of commit 702c95a, and again on that of commit 0df40fb, whose model,
scripts, benches and cells they used unchanged (other files were being edited
beside them), and both times gave the figures below. Their plots are in the
datasheet.

Agreement on the static sweep
-----------------------------

Model bench, one run a corner, in the whole run of commit 6a667ab (the
``.ci/run`` that the README names), between 3 and 6 minutes a corner. The
figures equal those of the earlier ``signoff sim`` runs of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - largest model minus transistors, static sweep (mV)
     - 0.329
     - 0.304
     - 0.406
   * - same, single winner and ties at code 0 (mV)
     - 0.110
     - 0.128
     - 0.099
   * - same, input 1 at codes 31 and -31 (mV)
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
   * - closed-loop bandwidth (MHz)
     - 7.90
     - 7.71
     - 7.77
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
0.08 mV), and what appears to be a neighbour 13 mV above the winner raising the output
by about 0.15 mV, which the model's tie term does not give. The model takes its rejection at
the lowest frequency of the run (10 Hz) as DC, so at slow, where the zero falls
near 7 Hz, it gives 144.5 dB at 10 Hz against 149.7 dB.

Full-swing transfer
-------------------

Each input in turn runs from 0 V to VDD in 20 mV steps with the other three at
VDD, at codes 4, -6, 7 and -3, in the model and in the transistors
(``make model-transfer``, bench ``model_transfer`` at typical, slow and fast).
The model's output limits are the transistors' ends of the sweep of input 1.
Tracking means the error within 3 mV of its value at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - lowest OUT (V)
     - highest OUT (V)
     - transistors track from, to (V)
     - model tracks from, to (V)
     - largest model minus transistors (mV)
   * - typical, 3.3 V
     - 0.021
     - 2.993
     - 0.027 to 0.064, 2.960
     - 0.04, 2.96 to 2.98
     - 6.7
   * - slow, 3.0 V
     - 0.018
     - 2.503
     - 0.026 to 0.063, 2.480
     - 0.04, 2.48
     - 6.1
   * - fast, 3.6 V
     - 0.028
     - 3.516
     - 0.046 to 0.083, 3.479 to 3.498
     - 0.04 to 0.06, 3.50
     - 7.1

The ranges over inputs 1 to 4 are given where they differ. The output follows
its input from a few tens of millivolts up to 0.34 V below VDD at typical, 0.52 V
at slow and 0.10 V at fast. The model's soft limits bend over 10 mV where the
transistors bend over about 0.1 V, so the model differs by up to 7 mV within
0.1 V of either limit. Between 0.12 V and 2.96 V at typical it stays within
1 mV of the transistors.

Drift with frozen trims
-----------------------

The trims are set as the calibration would set them at 27 C (the code nearest
to cancelling each input's offset at 0.9 V), then the temperature is swept from
-40 C to 125 C in 5 C steps with each input alone at 0.9 V and the others 0.6 V
above (``make model-drift``, bench ``model_drift`` at typical, mismatch seeds 1
and 2). The model's coefficient for each input is the transistors' error at
125 C less that at -40 C, over 165 K.

.. list-table::
   :header-rows: 1

   * - Seed, input
     - code
     - coefficient (uV/K)
     - transistor error span (mV)
     - largest model minus transistors (mV)
   * - 1, 1
     - 0
     - -0.94
     - 0.155
     - 0.152
   * - 1, 2
     - -1
     - -1.56
     - 0.257
     - 0.098
   * - 1, 3
     - -2
     - -0.70
     - 0.115
     - 0.079
   * - 1, 4
     - -2
     - -0.69
     - 0.114
     - 0.076
   * - 2, 1
     - 2
     - 1.36
     - 0.224
     - 0.146
   * - 2, 2
     - -2
     - -0.62
     - 0.103
     - 0.037
   * - 2, 3
     - -4
     - -0.97
     - 0.159
     - 0.175
   * - 2, 4
     - 0
     - 0.50
     - 0.082
     - 0.148

With the trims frozen, the error moves by at most 0.26 mV over the whole
temperature range on both seeds. The transistors' drift is not linear, so a
coefficient from the two ends leaves up to 0.18 mV between them. The run
without mismatch was not repeated in this record. Its earlier run at typical
gave 0.007 mV of drift with every code at 0.

Not run
-------

The drift was run at typical only, not at the slow and fast processes. The
comparator offset, the BIAS_OK supply threshold and the comparator's decision
width are model parameters with default values, and no transistor run sets
them yet.
