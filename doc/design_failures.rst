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
   2.79 V over the corners and crossings. The detector has had no hysteresis
   since its trip stopped a run (Benches).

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
   gmin and source stepping. At ss and -40 C the preamplifier then still
   failed its operating point with its inputs 0.5 V apart, which is how it
   powers up, since the drain on the cut-off side was held only by leakage.
   The bleeders of about 0.2 uA into each drain (see the convergence notes
   under Benches) give that drain a defined current. The startup bench now
   starts from that state at every corner: an operating point with the
   comparator enabled and clocked and OUT 0.6 V below VREFL, then decisions
   with OUT 0.6 V above, 50 mV below and 50 mV above VREFL.

Wrong decisions under trapezoidal integration
   A comparator deck of its own, with ngspice's default trapezoidal
   integration, decided the wrong way for input differences of 3 mV and
   below at typical. With gear integration, which every bench of the macro
   uses, the same deck decided correctly down to 0.1 uV, and the macro
   decides 1 and 3 mV either side correctly. The decks that size the
   comparator must use gear too. This deck is outside the project.

Trim DAC, level shifter and multiplexer
---------------------------------------

First input trimmed while the sink bias was still coming up
   Static seed 2 at typical ended with input 1 5.4 mV low at every level,
   while inputs 2 to 4 were within 0.4 mV. During input 1's first search
   VREFL sat 1.8 mV high and decayed over some 8 us, and OUT minus VREFL at a
   fixed code drifted by 5 mV, so that search ended 16 codes off and the mean
   8 codes off. The search had started 2.5 us after BIAS_OK rose, and the sink
   reference VBNS of each trim DAC, 1.1 pF of sink gates fed by two unit
   currents, needed about 5 us to come up. Until then the DAC's sources were
   not matched by its sinks, and the difference flowed into M through the
   multiplexer and into VREFL's 1 kOhm. VBNS is now fed by eight units into an
   eight-unit diode, and the sequencer waits eight clocks after BIAS_OK before
   it sets CAL.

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
   was too fine. A 10 ns clock-to-output delay removed it. Seen from the lost
   clock breakpoint found later (the note on rising clock edges below), some
   of these stops were probably of that kind, and the delay may have helped
   them only by moving the time points. It stays as a plausible delay for a
   small standard cell.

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
   85 us). Stops at the exact start of a clock edge are the mark of the lost
   breakpoint below, so the 5 ns edges are kept as realistic output edges,
   not as the fix.

Timestep too small in most calibrating runs of a whole sign-off (partly fixed)
   The first whole `signoff run` on the first cells (commit 4cf5c9e,
   schematic) stopped with 'timestep too small' in all six static runs, all
   three tie runs, the slow function run and the typical supply run. The
   stops fell at 35 to 68 us, on the first step after the breakpoint where a
   rising clock edge starts, and at 823.5 us in the supply ramp.

   We looked for the cause in a debugging deck that replays the sequencer's
   recorded outputs as PWL sources, so that no XSPICE device hides the
   blamed node. With reltol 1e-3 it stopped at 19.1 us. With the supplies
   driven straight from their sources the blame moved from vdd to vddl and
   then to ibias, each the next node in ngspice's order, which means that the
   whole solution was garbage rather than one node slow to converge. We then
   saved every node up to the stop and looked for nodes left undefined, cell
   by cell. There were four kinds, and each stop we looked at sat on one of
   them.

   * Level shifter outputs. When a shifter's input falls, its pull-down lets
     go before the other side has fallen, so for a nanosecond or two the
     output hangs on nothing. The falling side's swing couples through the
     long pull-up's gate and takes it 0.4 to 0.5 V below ground, where the
     drain junction starts to conduct. The comparator clock's shifter did
     this at every rising clock edge (ck reached -0.52 V in the replay) and
     the trim shifters at every code change. OSDI models have little voltage
     limiting, so Newton ran off from those junctions. Each output now has a
     0.5/0.45 um NMOS keeper gated by the opposite output, which holds it
     low until the other side has fallen. The undershoot is now 0.05 to
     0.15 V over ss, tt, fs and sf, with no change in delay or static current
     (single-shifter deck at the four corners, schematic).
   * Latch nodes left on leakage. In reset the StrongARM tail floated at
     about 1.66 V on the input pair's subthreshold current. The NAND set-reset
     latch left one stacked node between two off devices whenever a side was
     set, and the enable gate's stack node did the same with the comparator
     disabled. The tail now has a reset device to VSS, the set-reset latch is
     a pair of weak cross-coupled inverters set by strong PMOS devices, and
     the enable stack node is pulled to VSS while disabled. The clock gate's
     stack node is held at VDDL while gated off.
   * The preamplifier's drains with the inputs far apart. The comparator is
     enabled with CAL, while OUT is still at its pin level, 0.3 V in the
     static bench against VREFL at 0.9 V. The off side's drain then sank onto
     its cascode's leakage, and the replay deck stopped at 19.1 us as OUT
     passed 0.8 V. A 2 MOhm keeper between the two drains did not remove that
     stop (it moved to 19.14 us). A bleeder of about 0.2 uA from VBP into
     each drain keeps the off side's cascode conducting, and the replay then
     ran through.
   * The BIAS_OK detector's comparator node S1. It sits between two long
     current sources with a few fF of its own, and the hysteresis loop snaps
     it once it trips. The static deck at typical, seed 2, stopped at
     16.75 us, in that snap, after the three fixes above. With 14 fF from S1
     to VSS the same deck and five ramp lengths from 18 to 23 us ran through.
     This one is weaker evidence than the rest: the detector without the
     capacitor also ran through at those five ramp lengths, so only one
     stopping case of six was seen.

   These four were nodes that a designer would not leave undefined, and their
   fixes stay. The stops themselves, at the start of rising clock edges, had
   the cause given in the note on rising clock edges below.

   Two facts about the runs matter when reading such results. First, a run
   with d_cosim is not exactly repeatable. The same static deck, unchanged,
   stopped at 40.0005 us once and at 35.000 us twice, so a single run that
   gets through proves little. Second, any change perturbs where the steps
   fall, so a change that lets one run through is not a fix by itself. A fix
   counted only when it removed a node that a designer would not leave
   undefined, and the whole sign-off run is the test. The decks named here
   are debugging decks outside the project.

A clock toggling VDD-side gates after calibration
   The comparator's clock level shifter and latch gate toggled every cycle after
   calibration, which cost about 160 time steps a cycle for the whole 200 us of
   the function bench, besides the switching noise next to the selector. The
   clock is now gated on VDDL ahead of its level shifter, in dhomax_clockgate.

Timestep too small at the start of rising clock edges (fixed)
   The calibrating runs at slow stopped with 'timestep too small' at the
   start of a rising clock edge, in every whole run up to commit 6a667ab:
   function at 47 us, static seed 1 at 54 us and tie at 42 us, and earlier
   runs at typical and fast too. The last step tried was always 1.25e-19 s.

   The cause is in ngspice 45, in two parts that act together.

   * The PULSE source loses a breakpoint. A settled run steps 100 ns at a
     time, and at slow an accepted time point fell exactly one ulp before a
     clock period, 4.699999999999999e-05 s in the function run. There the
     source asks for a breakpoint at the present time, which ngspice ignores,
     and never asks for the end of the rise at 47.002 us. The step after a
     breakpoint is a tenth of the last one, so ngspice tried one 10 ns step
     across the whole 2 ns edge.
   * Newton diverged on that step, first in the comparator's clock level
     shifter and the StrongARM latch (a gate at -3.5 V, then -25 V, then
     1e5 V), until the whole solution was NaN. ngspice 45 restores nothing
     before a retry, and the OSDI models are evaluated at the last iterate,
     so every shorter retry started from the NaN until the step fell below
     its minimum.

   A debugging wrapper around the kit's OSDI libraries, outside the project,
   logged every model evaluation and the largest Newton updates near the
   stops. In 36 million transient evaluations of the fixed runs, no model
   returned a non-finite value from a finite bias.

   Every clock of the benches is now a PWL source with each corner listed
   (k us, k us + 2 ns, k.5 us, k.5 us + 2 ns), the same waveform as before,
   typed out by benches/include/clock.tcl. A PWL source always asks for its
   next corner, so the end of every rise stays a breakpoint. The runs that
   show it are those of the whole run named in the README, in which every
   calibrating run at every corner and seed got through.

   Some of the earlier attempts found real faults, and their fixes stay: the
   level shifters' undershoot, the latch nodes left on leakage, the
   preamplifier's cut-off drain and the BIAS_OK detector's bare node (the
   note above), and the trim DAC's steering switches, which passed VREFL with
   1.9 V of back bias and held PSUM and the unit drains on switches near
   their threshold, now in wells on their own sources (commit a6b86a7).

   The later attempts were on the wrong track. A replay of the sequencer's
   outputs without XSPICE, cells moved onto an ideal VDD, Sparse 1.3 in place
   of KLU, a 1 pS shunt on every node, a stiff thermal node in the poly
   resistors, reltol 1e-5 and integration order 1 each look for a node or a
   tolerance that fails, and none of them touches the lost breakpoint or the
   restart from NaN. A breakpoint of an unrelated source at 46.95 us, or the
   clock 0.25 ns later, seemed to move the stop from 47 to 52 us only because
   it changed where the 100 ns steps fell, and so which period start one of
   them missed by one ulp. The NaN linear solutions seen with ngspice's debug
   output were the divergence itself. Those replays were debugging decks of
   the schematic cells with the extracted core, outside the project.

Operating point at zero supply (fixed)
   The static run of mismatch seed 2 at slow failed gmin and source stepping
   at its operating point and was found only by ngspice's transient fallback
   (whole runs of commits 702c95a to 6a667ab). At t = 0 every supply was at
   0 V, while the bench drove 10 uA of IBIAS, 0.9 and 1.5 V on the references
   and the sensors' levels into the macro. The pins' junctions were then
   forward-biased into wells at 0 V, and every node of the macro hung on
   junctions and leakage.

   IBIAS alone coming up with VDD made it worse: the function, tie and
   seed-2 static runs at slow then failed gmin and source stepping, the
   seed-1 run needed gmin stepping, and an
   operating point alone of the function deck failed the transient fallback
   too (`signoff sim` at slow and a copy of its deck, schematic cells with the
   extracted core). The 10 uA had happened to define the bias nodes. With
   IBIAS, both references and the four sensors all coming up with VDD, the
   bench starts from 0 V everywhere, and the operating point of all four slow
   runs converged at once, without gmin stepping.

   They come up as a reference on VDD would, in regulation once VDD passes
   2 V (t_ref, 13.3 us into the 20 us ramp at slow). A first version let them
   rise linearly to the end of the VDD ramp, and the static run of seed 1 at
   slow then stopped with 'timestep too small' at 18.63 us, with VDD at
   2.79 V and IBIAS at 93 % of its value. A copy of that deck that saved the
   BIAS_OK detector's nodes showed S1 at 1.03 V and rising, and S1B starting
   to fall, so the step that failed crossed the detector's trip. The note on
   the detector's trip below gives the cause and the fix. With the bias in
   regulation before the trip, as in every whole run before, the first
   30 us of the slow function run
   and of both slow static runs went through, BIAS_OK rising at 2.85 V on
   the 20 us ramp. The supply bench still starts with IBIAS and the
   references on while VDD is at 0 V, since it models a late VDD beside an
   early reference.

Newton runs away at the BIAS_OK detector's trip (fixed)
   With the first PWL clock, the fixed-input benches' comparator clock, held
   low, still listed a corner every half microsecond for 400 us. That cost
   the supply bench time (307 s at typical against 52 s before), and in the
   whole run of commit 062bd14 its slow run stopped with 'timestep too
   small' at 930.77 us, with VDD at 2.79 V, where BIAS_OK rises. A clock
   with no corner inside the run then stopped the fast run at 740.60 us
   (VDD 2.67 V, its trip). With the static stop at 18.63 us above, three
   stops fell on the same event, each with a whole solution of NaN.

   A build of the kit's PSP103 source with one added line, which prints
   every evaluation whose terminal voltages leave +-8 V or are NaN,
   replaced the kit's model in copies of the failing deck and of a deck of
   dhomax_bias alone (debugging decks outside the project). At the trip,
   Newton iterates put S1B at -95 V, S1D at +80 V, NH at -47 V and NOK at
   -142 V, in the supply deck and in dhomax_bias alone, on runs that went
   through as well. The cause is node S1. It sits between two long current
   sources, so near the trip its conductance is little more than C/h (14 fF
   over a step of 0.1 to 1 us), and a step's change of VDD moves the
   current balance by tens of nA. The first iterate of a step then moves S1
   by volts, and the two inverters and the ratioed NOK stage amplify that
   into tens or hundreds of volts. ngspice usually recovers. When an
   iterate overflows a junction exponential, the solution turns NaN and the
   restart from NaN ends the run. More capacitance on S1, S1B, S1D or NOK
   (up to 1 pF each) did not stop the runaway iterates, and a resistor
   from S1 to VSS large enough to do so kept BIAS_OK from rising.

   For a while the benches kept the time points of every earlier whole run:
   the fixed-input benches' clock has its first rise at 1 us and no further
   corner inside a run that needs no clock, as the PULSE source had. That
   avoided the stop without fixing it, and the new core layout of commit
   16e1f1c, whose extraction moved the time points, brought it back: in
   that commit's whole run the slow supply run stopped at 931.24 us, with
   VDD at 2.79 V.

   The first fix gave S1 a defined conductance. A 500 kOhm rhigh resistor
   ties it to a replica of the first inverter, biased at its own switching
   threshold, and the first inverter and its replica are 0.3u/10u devices so
   that the replica draws about 1 uA (0.8 uA at typical). At the trip S1
   sees 2 uS, against 14 to 140 nS of C/h, and rests where the inverter
   switches, so the trip current is unchanged. The slow supply run that had
   stopped then ran through (`signoff sim`, schematic cells with the
   extracted core, BIAS_OK at 2.789 V). In the whole run of commit e3ee68d,
   though, the slow tie run stopped in the same way at 18.70 us, VDD at
   2.80 V, with S1 at 1.222 V against the replica's 1.225 V and S1B falling.

   That pointed at the hysteresis loop rather than at S1 alone. The switch
   from S1B back to S1 closes a loop whose gain near the trip is the first
   inverter's gain times 0.15 uA over the node's conductance, far above one,
   so within the snap the Jacobian is singular at any time step that the
   benches use. A copy of the stopped deck (a debugging copy outside the
   project: schematic cells of commit e3ee68d with the extracted core) ran
   through 25 us with the
   hysteresis switch's gate tied low, and ran through as well with 100 kOhm
   in place of 500 kOhm or with 75 fF more on S1B, each of which shrinks the
   loop. The detector now has no hysteresis. The sequencer already restarts
   whenever BIAS_OK falls, so a trip that chatters on a noisy supply only
   delays calibration. The same deck with the new cell ran through 25 us, and
   the slow supply run put BIAS_OK at 2.707 V (`signoff sim`, schematic
   cells with the extracted core).

Pretrim operating points that do not converge (fixed)
   In the whole run of commit a6b86a7 the pretrim operating point of mismatch
   seed 18 at typical failed under every homotopy ngspice tries, with vdd
   blamed, and at the crossing ss with bcs passives seed 1 failed the same way
   (Crossings). The other 39 seeds converged.

   The crossing's failure was older than the trim DAC change of commit
   a6b86a7. Its runs had been made on the cells before it, in which node PSUM
   of the first trim DAC sat 78 mV above G1, held only by the leakage of the
   off switches and by a switch at the edge of conduction. With the switches'
   wells on their own sources PSUM equals G1 within 40 nV, and both seeds
   converge at that crossing (a `signoff sim` of the crossings configuration
   at ss_bcs on the current cells, schematic with the extracted core, -1.22
   and 0.00 mV).

   Seed 18 was the solver. The same deck converged with Sparse 1.3 and with KLU
   at a pivot threshold of 0.1, to the same OUT within 0.3 pV, and failed with
   KLU at its default threshold (next note). With 0.1, all 40 seeds converge
   at typical (`signoff sim` of the pretrim bench on 40 samples, schematic
   with the extracted core, and the whole run of commit 702c95a).

   On the way we found that with the comparator disabled nothing sets its
   set-reset latch. Across the 40 seeds of the pretrim deck (schematic with
   the extracted core) the operating point put it in either
   state, and on five seeds at the metastable point, with QP and QN near
   1.3 V. The sequencer reads CMP_OUT only while the comparator is enabled,
   so no decision depends on it, but the node was undefined. A small NMOS
   device (M36, 0.5u/0.45u) from QP to VSS, gated by the latch's ENB, now
   holds QP low while the comparator is disabled, so CMP_OUT is low then. On
   the 40 seeds of the pretrim bench at typical (``signoff sim``, schematic
   with the extracted core) the pre-trim error is the same as before, and a
   copy of that deck which prints the latch's nodes finds QP under 2 nV, QN
   at 3.2999 V and CMP_OUT under 1 nV on every seed. The startup bench at
   typical still finds no wrong decision. The calibrating benches judge it in the whole run
   named in the README.

Twenty Newton iterations a time point with KLU (fixed in the fixed-input benches)
   After KLU came in, the step bench took 605 s at typical, against 93 s
   before. The time points were the same as with Sparse (about 3100 in 30 us),
   but Newton took about 20 iterations a point in place of 2 (60761 against
   6322 for the whole run). At its default pivot threshold (pivrel 1e-3) KLU
   left 3 to 5 uV of error that changed from one solve to the next on the MOS
   models' internal noise nodes, here those of the input devices of the bit-0
   level shifters. Those nodes sit at 0 V, so 1 uV (vntol) is their whole
   tolerance, and the convergence test kept failing. With pivrel at 0.05, 0.1
   or 0.3 Newton takes 2 iterations a point. With 0.01 it still takes about
   20, and with 1 the operating point fails on a singular matrix. The
   fixed-input benches now set 0.1. In standalone runs of the signoff deck
   (schematic cells with the extracted core) the step bench went from 374 to 66 s at typical and from 177 to 66 s at
   slow, and its settling figures moved by 0.001 ns at most. The supply
   bench is the exception. Its 1 ms ramp at fast crawled with 0.1 (stopped
   after 19 minutes in a whole run) and with 0.05, took 76 s at the default
   and 38 s with Sparse 1.3, to the same figures, so that bench uses Sparse.

   The calibrating benches keep the default. With 0.1 the function run
   stopped with 'timestep too small' at 20.006 us at typical, just after the
   end of the supply ramp, with node S1B of the BIAS_OK detector blamed, and
   the slow function run stopped at 20.0 us in the same way. Ending the ramp
   at 19.7 us moved the stop to 19.78 us. With the detector replaced by a
   copy of VDDL the run went on to 23.0 us and stopped at a rising clock edge
   with vdd blamed, like the slow-corner stops above, whose cause was the
   lost clock breakpoint. The stop at 20.006 us, at the end of the supply
   ramp, was not looked at again once the clock was a PWL source, and the
   calibrating benches keep KLU's default pivot threshold.

Trim sweep too slow at the slow corner (fixed)
   The trim bench was a DC sweep of every code, and each code flips the level
   shifters of its bits, so nearly every point needed dynamic gmin stepping:
   about 10 s a point at typical and fast, and at slow it had done 33 of the
   252 points after 28 minutes. The bench is now one transient staircase of
   codes for each input, 3 us a code, each read once flat. A DC operating
   point at codes 0, +31 and -31 agreed with it within 1 uV at typical. With
   KLU the staircase takes about 10 minutes at slow.

Small-signal operating point of the model bench at mismatch seed 1 (not explained)
   In the first clean run of the drift record (mismatch seed 1, typical),
   every operating point of the model bench's AC runs failed gmin stepping,
   source stepping and the transient fallback. The record of commit 0df40fb
   had run the same seed through. A nodeset at OUT and at the loop's break
   point (0.9 V) lets it converge. Set for the whole deck, it broke the first
   point of the code-end sweeps at fast, so the AC runs now have a deck of
   their own with the nodeset. The cause is not found, and the item is in the
   pending list (model_small_signal_operating_point).

Tests passed but make test failed
   With the handover tests added, ``make test`` exited 1 while every test
   passed. The test runner kept its failure count in a global variable named
   failed, test bodies run at global level, and one handover test set a
   variable of that name. The count now has a name that no test uses, and a
   scratch copy with one failing test still exits 1.
