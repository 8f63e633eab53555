dhomax datasheet
================

dhomax is a four-input analog minimum selector, a hard macro on IHP SG13G2 for
an automotive motor-driver chip. It passes the lowest of four junction
temperature-sensor voltages (0.3 to 1.5 V), which marks the hottest spot, to a
protection comparator and an ADC channel. At power-up it trims the offset of
each input with its own comparator and sequencer, so that the output stays
within 3 mV of the lowest input, and it rejects ripple on its 3.3 V supply from
the gate-drive logic beside it. The analog part uses sg13_hv MOS from 3.0 to
3.6 V and -40 to 125 C. The sequencer is sg13g2_stdcell logic at 1.2 V.

.. code-block:: text

    IN1..IN4 ──► calmux ×4 ──► trim DAC and Rt ×4 ──► G1..G4 ─┐              ┌──► OUT (2 pF)
    VREFL, VREFH ─┘ ▲                ▲                         ▼              │
                    │         level shifters         ┌──────────────────────┐ │
                    │                ▲               │ dhomax_core: merged   │─┤
                    │                │               │ PMOS stage, mirrors,  │ │
                    │                │               │ clamps, MCSAL, Miller │ │
                    │                │               └──────────▲───────────┘ │
                    │                │                          │ VBP, VCLAMP  │
      VDDL ─────────┴────── level shifters            dhomax_bias ◄── IBIAS    │
                                     ▲                          │ BIAS_OK      ▼
      CLK, RST_N ──► dhomax_seq (1.2 V) ◄─────────── latch ◄── preamp + swap ◄── VREFL

The selector is a follower loop. Five PMOS devices share one 4 uA tail: the
four inputs and the output device, whose gate is OUT. Each input branch
compares its current with the output device's through an NMOS mirror, and only
the winning branch turns on its device of the merged common-source stage with
active load (MCSAL), which pulls OUT against a 50 uA source. Each MCSAL device
has 25 times the mirror diode's width for 25 times its current, so a winning
branch node sits at the diode's voltage (about 9 mV above it at typical, Core layout, since the
diode's fingers are 1 um wide and the MCSAL's 2 um), the mirror copies
closely, and a tie of two or four inputs barely moves the output. A weak clamp holds each losing branch node below the MCSAL
threshold, so that a new winner takes over quickly.

Each input's offset is cancelled by a signed trim current through a 10 kOhm
resistor (Rt) in series with its input device's gate. One trim step is about
0.66 mV, and the code runs from -31 to 31.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 18 56

   * - Pin
     - Dir
     - Domain
     - Use
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - sequencer, level-shifter inputs, comparator output
   * - IN1 to IN4
     - in
     - 0.3 to 1.5 V
     - sensor voltages, each through its sensor's impedance
   * - OUT
     - out
     - 0.3 to 1.5 V
     - lowest input, into 2 pF
   * - IBIAS
     - in
     - 10 uA
     - bias current from the chip's reference, sunk into the macro
   * - VREFL, VREFH
     - in
     - 0.9 V, 1.5 V
     - calibration levels for the input under trim and for the others
   * - CLK
     - in
     - 1.2 V
     - 1 MHz clock
   * - RST_N
     - in
     - 1.2 V
     - power-on reset, low active
   * - CAL_DONE
     - out
     - 1.2 V
     - high once the trims are loaded and OUT is valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Input range
     - 0.3 to 1.5 V
   * - Output load
     - 2 pF
   * - Clock
     - 1 MHz

Sign-off simulates three corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, resistors and capacitors at their worst-case-slow values) and fast (ff,
3.6 V, 125 C, best-case values). The short benches were also run at nine
crossings of these ranges outside CI (Crossings).

Calibration sequence
--------------------

Calibration begins when RST_N is high and BIAS_OK, which needs the bias
current and about 2.6 V on VDD, has been high for ten clocks. Then each input
is trimmed in turn.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - What happens
   * - Wait
     - 10
     - two clocks to synchronise BIAS_OK, eight for the trim DACs' bias lines
   * - Handover
     - 2
     - CAL high, the input under trim on VREFL and the others on VREFH
   * - First search
     - 6
     - one decision a clock on the signed trim, MSB first
   * - Second search
     - 6
     - the same with CMP_SWAP high and the decision inverted, and at its last
       clock the trim set to (t1 + t2 + 1) >> 1, clipped to -31..31
   * - Done
     - 2
     - after the fourth input, CAL and CMP_EN low, then CAL_DONE high

The handover and both searches repeat for each input, 14 clocks an input.
A trim is applied at the clock's rising edge, the latch fires at the falling
edge 500 ns later, and the decision is read at the next rising edge. A fall of
BIAS_OK at any time clears the trims and starts the sequence again. That makes
68 clocks from BIAS_OK to CAL_DONE. The sequencer bench, which releases
RST_N a quarter period after a clock edge, counts 75 from that release, the
rise of BIAS_OK included, within the 100 that the specification allows.

Results
-------

Every figure in this section's tables comes from the whole sign-off run of
commit 1a28d19, made by ``.ci/run`` on a clean clone with an empty HOME in 46
minutes on eight cores. The transistor figures simulate the extracted layout of
dhomax_core with every other cell on its schematic, with junction areas and
estimated wire loads. The model figures come from the
Verilog-A model with parameters taken at the same corner. The limits are those
of the specification.

.. list-table:: Transistor results at each corner
   :header-rows: 1
   :widths: 30 14 18 18 18

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - error, moving inputs after calibration (mV)
     - ±3
     - -0.81 to 0.04
     - -0.80 to -0.01
     - -0.21 to 0.72
   * - static error, 0.3 to 1.5 V, seeds 1 and 2 (mV)
     - ±3 (stretch ±1.5)
     - -0.46 to 0.28
     - -0.49 to 0.24
     - -0.33 to 0.37
   * - shift from one winner to a tie of two or four (mV)
     - ±2
     - -0.28 to -0.17
     - -0.23 to -0.14
     - -0.37 to -0.22
   * - settling of a 0.5 V step to 2 mV (ns)
     - 500
     - 205 to 288
     - 197 to 282
     - 207 to 288
   * - phase margin, 2 pF (deg)
     - 55
     - 70.5 to 78.9
     - 76.0 to 82.3
     - 64.2 to 74.9
   * - supply rejection at DC (dB)
     - 50
     - 102.6 to 111.5
     - 95.5 to 105.1
     - 98.1 to 103.1
   * - supply rejection at 1 MHz (dB)
     - 20 (stretch 30)
     - 46.0 to 47.2
     - 45.5 to 46.9
     - 46.0 to 46.5
   * - trim range, largest code each way (mV)
     - at least 15
     - 20.4 to 20.5
     - 21.3
     - 19.8
   * - largest trim step (mV)
     - 1
     - 0.661
     - 0.687
     - 0.640
   * - VDD where BIAS_OK rises (V)
     - 2.9
     - 2.62
     - 2.71
     - 2.54
   * - wrong comparator decisions from power-up
     - 0
     - 0 of 18
     - 0 of 18
     - 0 of 18
   * - power after calibration (mW)
     - 0.6
     - 0.295
     -
     -

Each input in turn is the single winner in the settling, phase margin and
supply rejection rows. The winner sits at 0.3, 0.9 and 1.5 V in the phase
margin, supply rejection and trim rows, and the phase margin row adds a
four-way tie at each level. Over 40 mismatch seeds at typical the pre-trim
error of input 1 at 0.9 V has a mean ± 3 sigma of -7.01 to 8.12 mV, inside the
trim range.

The sequencer bench drives dhomax_seq against the model, and finds no failed
check in its cases (half-LSB boundaries of each input, comparator offsets of
±3.4 LSB, offsets beyond the trim range, a fall of BIAS_OK and a pulse on
RST_N during calibration). It counts clock edges as well: CAL rises at least
ten clocks after the later of RST_N and BIAS_OK, every trim pin reads zero
within three clocks of BIAS_OK falling or RST_N going low, and CAL_DONE rises
exactly two clocks after CAL falls. The model's BIAS_OK thresholds come from
a run of dhomax_bias at typical (2.70 V and 1.44 uA). The reset test in Icarus finds no unknown output.
Routed by the kit's stock OpenROAD flow, dhomax_seq has a worst setup slack
of 8.15 ns and a worst hold slack of 0.13 ns over the slow and fast corners
with a 5 % derate, with no violation, on a die of 29,587 um2 (core 18,035 um2)
with 497 cells, 54 of them flip-flops.

Plots
-----

.. figure:: plots/static_error.png

   Static error after calibration against the level of the lowest input, each
   input in turn the winner, at every corner and on both mismatch seeds.

.. figure:: plots/step.png

   OUT and the source of input 1 around the 0.5 V steps, through 5 kOhm with
   2 ns edges into 2 pF.

.. figure:: plots/loop.png

   Loop gain and phase of the follower by Tian's method, input 1 the single
   winner at 0.9 V, 2 pF on OUT.

.. figure:: plots/psrr.png

   Rejection of ripple on VDD against frequency, input 1 the winner at 0.9 V.

.. figure:: plots/trim.png

   Shift of OUT from its code-0 value against the signed trim code of input 1.

.. figure:: plots/handover.png

   Lag of OUT behind the new lowest input after two inputs cross, against the
   crossing rate (Handover lag, a record outside CI).

.. figure:: dhomax_core_layout.png

   The drawn dhomax_core, 5715 um2 (Core layout).

Each plot is drawn by ``make datasheet-plots`` (scripts/datasheet_plots.tcl
with gnuplot) from the folders of a whole sign-off run and of the records, and
doc/plots/captions.txt, written with them, names the run of each. The plots
above were not redrawn for the run of commit 1a28d19, so they show the earlier
core layout and detector of the run that their captions name.

Model
-----

The Verilog-A model (model/dhomax.va, compiled by OpenVAF) follows the
equations of the design: each input with its own offset and trim, the minimum
through the loop's finite gain and a dominant pole, supply rejection with its
roll-off, the tie shift, soft output limits and a temperature coefficient.
The model bench takes its parameters from DC and AC runs of the transistors at
each corner and holds it to them over the static error sweep. The table, the
transfer and the drift below come from the model bench at each corner and the
records of Model records, all run on a clean clone of commit 75fd58e. The
transistor runs simulate the schematic cells with the extracted dhomax_core.
Every row of the table but the first is a transistor figure that the model
takes as a parameter, and the first row compares the model with the
transistors. In the whole run of commit 1a28d19, on the present core and
detector, that comparison (model_match) gave 0.36, 0.33 and 0.45 mV at
typical, slow and fast.

.. list-table:: Model parameters and agreement
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - largest model minus transistors, static sweep (mV, limit 1)
     - 0.33
     - 0.30
     - 0.41
   * - DC loop gain (dB)
     - 89.0
     - 89.7
     - 87.8
   * - closed-loop bandwidth (MHz)
     - 7.90
     - 7.71
     - 7.77
   * - output resistance at 10 Hz (Ohm)
     - 12.0
     - 9.82
     - 16.4
   * - trim step (mV)
     - 0.660
     - 0.687
     - 0.639
   * - tie of two, tie of four (mV)
     - -0.149, -0.212
     - -0.120, -0.166
     - -0.206, -0.295
   * - supply rejection at 10 Hz, 1 MHz (dB)
     - 120.9, 46.1
     - 149.7, 46.0
     - 98.0, 45.6
   * - output limits (V)
     - 0.021, 2.993
     - 0.018, 2.503
     - 0.028, 3.516

Around 0.9 V the model stays within 1 mV of the transistors from 0.14 to 2.94 V
at typical, and within 0.1 V of either output limit it is up to 7.1 mV off,
because its limits bend more sharply. With the trims frozen at the codes that
calibration leaves at 27 C, the transistors' error drifts by at most 0.34 mV
from -40 to 125 C, and the model's error stays within 0.26 mV of it. Model
records gives both records in full.

.. figure:: plots/model_transfer.png

   Full-swing transfer of input 1, model against transistors.

.. figure:: plots/model_drift.png

   Error of each input from -40 to 125 C with the trims frozen at the codes
   that calibration leaves at 27 C, model against transistors, at typical on
   mismatch seeds 1 and 2.

Comparator noise
----------------

The calibration comparator compares OUT with VREFL once a clock cycle. While
the clock is high the latch is held in reset and the preamplifier tracks its
inputs. At the falling edge, 500 ns after the trim code is applied, the latch
samples the preamplifier's differential output. The noise in a decision is
therefore the preamplifier's output noise at that instant, divided by its gain.
The preamplifier is never reset, so this is its stationary noise, limited by
the single pole at its output (the load resistors with their 200 fF).

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figures below are an estimate from .noise, taken on the
schematic. The preamplifier is in its tracking state with the latch's input as
its load, and is biased from dhomax_bias as in the macro. Both inputs sit at
0.9 V, OUT driven through 12 Ohm (the follower's output resistance at low
frequency) with its 2 pF load, and VREFL through the 1 kOhm of its driver. The
estimate contains the noise of the preamplifier's devices, its input swap
switches, its load resistors, the bias and that 1 kOhm. It does not contain
the latch's own noise during regeneration, the kickback, or noise that the
selector puts on OUT.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - preamplifier gain (dB)
     - 23.5
     - 25.4
     - 21.3
   * - output pole (MHz)
     - 4.46
     - 3.77
     - 5.31
   * - input-referred density at 1 kHz (nV/√Hz)
     - 157
     - 143
     - 174
   * - input-referred density at 1 MHz (nV/√Hz)
     - 19.5
     - 16.4
     - 24.3
   * - rms noise, 1 Hz to the noise bandwidth (uV)
     - 54.9
     - 43.2
     - 73.5
   * - rms noise, 1 MHz to the noise bandwidth (uV)
     - 47.4
     - 35.7
     - 65.8
   * - largest trim step (mV)
     - 0.661
     - 0.687
     - 0.640
   * - rms noise over half a trim step
     - 0.17
     - 0.13
     - 0.23

The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast
(ff, 3.6 V, 125 C). The rms rows integrate the input-referred density up to the
noise bandwidth of the output pole, which is π/2 times the pole frequency. The
output rms divided by the gain agrees with them to within 1 %. Below 1 MHz the
noise is mostly flicker noise, which changes slowly against the 1 MHz decision
rate. It acts as an offset that drifts during a search, and the exchanged
search cancels the part that stays the same over both searches of an input.
The row from 1 MHz up is the part that is new in every decision.

The noise is small against the trim step. At the fast corner, the worst,
half a trim step is 4.4 times the rms noise, so a decision can only go the
wrong way when OUT lies within about 0.2 mV of VREFL. A binary search that
takes such a decision ends at most one code away from the right one.

These figures were made by ``make comparator-noise``, which runs the bench
``comparator_noise`` (benches/comparator_noise.sp) with ``signoff sim`` at the
three corners. The run was made on commit 17b95d8 with a clean work tree, and
gave the same figures as the runs before the bench was committed and before
the latch's clearing device came in. Every
cell in it is a schematic: dhomax_bias, dhomax_clockgate, dhomax_levelshift, dhomax_preamp and
dhomax_latch. The trim steps are the largest steps of the trim bench in the whole
sign-off run named under Results.

Limitations
-----------

At BIAS_OK's trip, Newton iterates in ngspice run away to tens of volts on
the detector's internal nodes, because its comparison node has little more
than its capacitance to hold it near the trip. ngspice usually recovers, but
three runs have stopped there, and the benches keep the time points with
which every whole run has gone through (Design failures, Benches). A
detector whose trip node has a defined conductance is not made yet.

Calibration leaves OUT 0 to 1 LSB below VREFL, since both searches end on the
largest code that keeps OUT at or below VREFL. That is about -0.3 mV on
average, inside the error budget.

The model's comparator offset and its decision width are set on the
instance line, not taken from the transistors, and the sequencer bench sets
the offset per case. A noiseless transient of the comparator decides
correctly down to 0.1 uV, so only noise sets the width, and the noise is an
estimate from .noise. The two thresholds of BIAS_OK (supply and bias
current) come from a run of dhomax_bias alone, at each corner in the model
bench and at typical in the sequencer bench. The model bench's small-signal
runs start from a nodeset of 0.9 V at OUT, without which their operating
point at mismatch seed 1 failed, for a reason not yet found. The model's output
impedance stays at its low-frequency value, while the transistors' rises above
a few kilohertz (0.51 kOhm at 1 MHz at typical). The model's trim step does
not drift with temperature, and the transistors' does by about 800 ppm/K.
