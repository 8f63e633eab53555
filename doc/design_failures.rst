Design failures
===============

Each note gives what failed, why, and the fix. The figures are from ngspice runs
of the schematic made while the blocks were designed, mostly single-block decks at
the corner named, which are not kept in the project. The figures by which the rows
are judged are those of the README's results, from signoff runs of the whole
macro.

Core and bias
-------------

Tie shift with short mirrors
   With L = 1 um in the mirror diode, the branch mirrors and the MCSAL devices,
   a tie of four moved the output by 0.42 mV at the fast corner. In a tie the
   winning branch nodes sit 10 to 16 mV off the diode voltage, and short
   devices have too little output resistance to ignore that. All three now use
   L = 2 um with the 25:1 finger ratio kept, and the shift is at most 0.32 mV.

Slower settling with the longer MCSAL devices
   The larger MCSAL gate capacitance, and losing branch nodes pushed up through
   their Miller capacitors during the up-slew, took the 0.5 V step to 300 to
   312 ns. The nulling resistor made no difference. A 0.8 pF Miller capacitor
   in place of 1 pF brought it to 242 to 251 ns, with the phase margin still at
   68 degrees or more.

VBP units 0.8 % high
   The reference diode's lower device sat at the edge of saturation (0.22 V),
   and the 1 um cascode let the copy move with it. The cascodes are now 2 um
   long, with a stacked PMOS diode under the VBP diode, and the units are within
   0.2 %.

Trim bias lines 1 to 2.6 % low
   The cascode of the 14-of-25 mirror, gated from IBIAS, held its drain at
   0.25 V while its diode sat at 0.59 V. Stacked diodes now bias each cascode at
   its diode's drain voltage, and the lines are within 0.2 %.

Time step too small at IBIAS during the supply ramp
   At sf and -40 C the ramp stopped when the BIAS_OK detector switched, because
   the reference node was bare and driven by a current source. A 0.5 pF
   capacitor from IBIAS to VSS inside the cell fixed it.

BIAS_OK threshold near its limit
   A hysteresis current of 0.25 uA put the rising threshold at 2.85 V at fs and
   125 C, close to the 2.9 V allowed. At 0.15 uA the rising threshold is 2.64 to
   2.79 V over the corners and crossings.

Comparator
----------

Latch memory
   With one inverter between the StrongARM outputs and the set-reset latch, the
   latch's input load depended on its stored state and coupled back onto the
   regenerating nodes. That gave a few tenths of a millivolt of memory, and the
   pair failed at 20 uV. Three inverter stages a side removed it.

Kickback turned into an offset that the swap cannot cancel
   The latch's tail step kicks the preamplifier outputs in common mode, and the
   input pair's gate-drain capacitance carries it to INP and INN, whose source
   impedances differ (the 2 pF output against the 1 kOhm reference). Part of the
   kick became differential, a -20 to -100 uV offset that belongs to the source
   impedances and so survives the swap. Cascodes with their gates at VSS and
   200 fF on each preamplifier output fixed it. The nominal offset is now within
   5 uV with INN driven through 10 Ohm or 20 kOhm.

Sampled noise
   With 36 MHz of preamplifier bandwidth the input-referred noise was about
   140 uV rms. The 200 fF output capacitors bring it to 40 to 70 uV and still
   settle in about 300 ns. This is an estimate from .noise, divided by the gain,
   without the latch's own noise.

Latch offset
   The first latch sizing had 10 to 20 mV of offset at its own input, mostly
   from current-factor mismatch at large overdrive. A doubled input pair and
   larger cross-coupled pairs bring it to 1 to 2 mV referred to the comparator
   input, which the swap cancels. Only two mismatch seeds were run.

Operating point of the comparator
   An early latch made the operating point of the whole macro fail under both
   gmin and source stepping. At ss and -40 C the final preamplifier still fails
   its operating point when its inputs are 0.5 V apart, since the drain on the
   cut-off side is held only by leakage. The benches start with the comparator
   disabled and its inputs close together.

Trim DAC, level shifter and multiplexer
---------------------------------------

Carry step with small trim units
   Units of 1u/4u at 70 nA mismatch by 5.4 % (NMOS) and 2.5 % (PMOS) each,
   which gave a 1.39 mV step at the carry on mismatch seed 1. The sources are
   now 2.5u/10u PMOS units on VBPT, the bias diode's own W/L, and the sinks
   1u/16u NMOS units. The largest step is 0.72 mV over the three corners and
   two seeds, and the LSB about 0.64 mV at typical.

Sinks that did not track the sources
   Sinks biased from VBNT, a diode of other devices at another drain voltage,
   differed from the sources by 2 to 4 %, up to 85 nA at full code, which flows
   through the sensor. The sinks now copy the sources through a local diode fed
   by two source units, and the net current is at most 26 nA with mismatch.

Slow settling after a code change
   Steering off-currents to a separate dump swung the unit drains by about
   1.3 V and kicked the bias lines, so a code step settled in 0.8 us. Off
   currents of both polarities now go into M, where they cancel, and the unit
   drains hardly move.

A first trim DAC, multiplexer and level shifter too heavy to simulate
   The first versions (cascoded DAC with its own bias network, a multiplexer
   with a break-before-make interlock, level shifters with output buffers) came
   to about 800 transistors in the macro, and the function bench took 520 s of
   CPU to reach 35 us, with the DAC alone half of the time per step. The DAC lost its cascodes and local cascode bias, the
   multiplexer is three transmission gates and a shared calibration gate with
   no decode, and the level shifters drive their loads from the cross-coupled
   pair. The macro is now about 500 transistors and the same window runs 2.5
   times faster. The DAC's ripple from VDD to its output at 1 MHz rose from
   -71 to -56 dB at code +31, which is still far below the selector's own.

Assembly
--------

Calibration multiplexer shorted to its level shifter
   The assembly named the shifted CAL signal cal, and ngspice does not tell
   case, so it was the CAL port itself: the level shifter's output drove its
   own input, the macro drew 1.75 mW during calibration and OUT never reached
   VREFL. The internal nets are now cal_hv and cal_hv_b.

Benches
-------

Sequencer stepping twice a clock
   The analog-to-digital bridge had an unknown band between its thresholds, and
   an edge through unknown is two positive edges to the RTL, so the sequencer
   ran two states a cycle. The bridge now has one threshold, at half of VDDL.

Timestep too small at a clock edge
   With d_cosim's default 1 ns output delay, ngspice stopped with 'timestep too
   small' at a rising clock edge during calibration (35 to 62 us, depending on
   the settings). No Newton node was blamed, and more iterations, a shunt
   resistance or capacitance, the trapezoidal method and moving the edges off
   the microsecond grid did not help. d_cosim truncates the step a third of its
   delay past its own time when output comes back late, and with 1 ns that cut
   was too fine. A 10 ns clock-to-output delay removed it.

Timestep too small again after the trim DAC and bias rework
   With the reworked trim DAC, bias cell and comparator power-down clamps, seven
   function, static and tie runs at typical and fast stopped with
   'timestep too small' between 35 and 45 us, during calibration, mostly at the
   exact start of a clock edge. BIAS_OK stayed high throughout, so the
   sequencer was not restarted. Other d_cosim delays (5 and 20 ns), a slower
   bridge input, an ideal clock for the sequencer, a smooth clock without
   breakpoints and the trapezoidal method each still stopped in at least one
   run. Output bridges with 5 ns edges in place of 1 ns ran both the
   typical and the fast function bench through the whole calibration (to
   85 us). These were single runs at each setting, so the cause is not pinned
   down, and a stop at another edge remains possible.

Timestep too small in most calibrating runs of a whole sign-off (not fixed)
   The first whole `signoff run` on the current cells (commit 4cf5c9e,
   schematic, 24 December) stopped with 'timestep too small' in all six static
   runs, all three tie runs and the typical supply run. The function bench ran
   through at typical and fast. The stops fall at 35 to 68 us, each on the first
   step out of the breakpoint where a clock rising edge starts. The CI run of
   the same commit stopped the static run at typical, seed 1, at the same
   68 us, so the stops repeat exactly from run to run.

   Read from a rerun of the static deck at typical, seed 2, with every node saved
   (stop at 37 us): the last accepted step is the 8 ns step onto the edge after
   a quiet 100 ns step. The comparator decided at the falling edge half a
   microsecond before, and no node was moving. The digital event lists show no
   event near 37 us. Each cut step fails down to the smallest step, so this is
   Newton failing from a settled state, not a step too coarse for a fast edge.
   The same deck with the KLU solver, with a 0.1 fF shunt capacitance on every
   node (cshunt), with 100 Newton iterations a step (itl4), with breakpoints
   merged within 0.1 ns (minbreak) and with the trapezoidal method each stopped
   at the same edge or at one two microseconds earlier.

   The supply bench has no sequencer and no XSPICE model, and its typical run
   stopped too, 28 s into the run, as BIAS_OK's detector with hysteresis
   flipped near 2.72 V, with node vdd blamed. So the fault is in the analog
   solution of these cells, not in d_cosim. The supply deck at typical with VDD's
   ramp lengthened by 0 to 29 us in 1 us steps stopped in 2 of 30 runs. The
   default-tolerance (reltol 1e-3), trapezoidal and 100 ns maximum-step
   variants of the first run that stopped each ran through, which shows only how much
   a stop depends on where the steps fall.

   Every cap_cmim of the kit puts 55 mOhm in series with its capacitor. With a
   copy of the kit's capacitor model without it, the same supply decks stopped
   in the same 2 of 30 runs at the same times, so that node is not the cause.
   20 fF on BIAS_OK's hysteresis nodes let both stopping runs through, and so
   did 20 fF on two unrelated bias nodes, so this does not single out the
   hysteresis loop either. The cause is open, and the rows judged by the
   function, static, tie and supply benches are in signoff/pending until it is
   fixed.

A clock toggling VDD-side gates after calibration
   The comparator's clock level shifter and latch gate toggled every cycle after
   calibration, which cost about 160 time steps a cycle for the whole 200 us of
   the function bench, besides the switching noise next to the selector. The
   clock is now gated on VDDL ahead of its level shifter, in dhomax_clockgate.

Trim sweep too slow at the slow corner (not fixed)
   The trim bench is a DC sweep of every code, and each code flips the
   level shifters of its bits, so nearly every point needs dynamic gmin
   stepping: about 10 s a point at typical and fast (40 to 45 minutes for the
   252 points). At slow, -40 C, the same sweep also warns of a singular matrix at
   dhomax_core's Miller nulling node z1, which in DC hangs only on its rppd
   resistor, and it had done 33 of the 252 points after 28 minutes of the whole
   run of 24 December, so it cannot finish inside the bench's 90-minute limit.
   A form of the bench that steps the codes in one transient, or that holds
   the level shifters' states between points, is next.
