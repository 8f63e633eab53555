Design review
=============

This table keeps the findings of the dhomax design review, in which the dhomax
architecture was read against the dhomax specification and concrete cases were
worked by hand, cases 11 to 13 of a second reading of the architecture,
cases 14 to 18 of a review of the first whole sign-off run, case 19 of
the bench times that followed it, cases 20 to 22 of the model, the
sequencer's bench and the datasheet records, together with the latch finding
of the pretrim investigation (case 23), cases 24 to 31 of a review of
the slow-corner stops, the sequencer bench and the model's parameters, and
cases 32 onward of a review of the core's layout script, GDS and extracted
netlist. Each
row gives the failing case, the fix that went into the design and the run that
shows it. No limit was eased for any of them. A run named here exists unless the
row says that it is not made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A losing branch node rested at ground behind 1 pF of Miller capacitance,
       about 0.8 pC to recover, charged only by gm times the input difference.
       Two inputs crossing at 1 mV/us left the output 7 mV above the new
       minimum.
     - serious
     - A weak clamp holds each losing branch node about 0.2 V below the MCSAL
       threshold, so the charge falls to about 0.25 pC and the lag
       sqrt(2 Q r / gm) stays under 1 mV at 0.02 mV/us.
     - function bench, slow crossing of in1 and in2 at 0.02 mV/us
   * - 2
     - A static sweep as a 20 mV/us ramp added 0.7 mV of follower lag, and a
       truncated mean of the two searches left up to 1.5 LSB, 3.5 mV in all at
       the slow corner.
     - serious
     - Static points are a staircase read only once the output has stopped
       moving, and the mean is (t1 + t2 + 1) >> 1, which leaves at most 1 LSB.
     - static bench (settled staircase); sequencer RTL rounding
   * - 3
     - With source degeneration a branch-mirror error reached the input scaled
       by the branch current, which falls by 60 % in a tie of four, while a
       trim through the degeneration did not. A tie of four reached 2.2 mV.
     - serious
     - No degeneration. The input devices run in weak to moderate inversion,
       where a mirror error reaches the input as about n kT/q times the error
       whatever the current, and the trim is a floating current through a
       series resistor at each gate that reaches neither the pin nor the tail.
     - tie bench; static bench near-tie points (20 mV); trim bench
   * - 4
     - The second pole was taken as gm2/CL, leaving out the branch-node
       capacitance, the mirror pole and three losing Miller capacitors on the
       output. The fast corner came to 49 to 54 degrees.
     - serious
     - About 50 uA in the output stage and 1 pF of Miller capacitance on a
       4 uA tail, the margin budgeted from the full expression at every corner.
     - loop bench at three corners, one winner and a four-way tie
   * - 5
     - The CPU count left out the model sweep, the long tie holds and the
       extracted reruns, near 300 CPU-minutes.
     - minor
     - Static points are a short staircase, the trim and model sweeps are DC.
     - CI time of each landing
   * - 6
     - The level shifters' worst case (VDD 3.6 V, VDDL 1.08 V, sf, -40 C) was
       never run.
     - minor
     - Added to the crossings run outside CI.
     - crossing run (not yet made)
   * - 7
     - An exact tie settles with a 4 to 7 us time constant through the mirrors'
       output resistance, so a short hold reads the single-winner value.
     - minor
     - Each tie is held 30 us and read only when flat.
     - tie bench
   * - 8
     - Nothing held calibration off until VDD and the bias current were up.
     - minor
     - BIAS_OK, shifted down to 1.2 V, holds the sequencer.
     - function bench (both supplies ramp from zero); supply bench
   * - 9
     - Top headroom at 1.5 V, ss, -40 C and 3.0 V was smaller than stated, as
       the body effect at 1.5 V is about 0.16 V.
     - minor
     - No degeneration, leaving about 0.4 V across the tail.
     - static bench at the slow corner
   * - 10
     - The up-step slews into the Miller capacitors while the winner's branch
       node climbs from ground, about 390 ns at the slow corner.
     - minor
     - Slew set by Itail/Cc and the clamp shortens the climb.
     - step bench
   * - 11
     - BIAS_OK showed only that bias current flowed. With VDD ramping over 1 ms
       after VDDL and RST_N, calibration would run at about 1.7 V, where the
       tail has collapsed, and store trims near 20 mV with nothing to redo
       them.
     - serious
     - BIAS_OK also requires VDD above a threshold that suffices for
       calibration and is low at VDD = 0. The sequencer clears its trims and
       starts over whenever BIAS_OK falls, also after CAL_DONE.
     - supply bench, rows late_supply_threshold, late_supply_low and
       late_supply_shift of the project's configuration (a 1 ms VDD ramp:
       where BIAS_OK rises, that it is low below 2 V, and that the output at
       the threshold is within 1 mV of its value at full supply), met at
       every corner in the whole run named in the README. The restart on a
       BIAS_OK fall mid-calibration, and the trims read zero within three
       clocks of it, are checked by the sequencer bench's bias_restart case
       (row 26).
   * - 12
     - CAL_DONE rose with CAL, while OUT was still at VREFL, 0.9 V, so a
       protection comparator unmasked on CAL_DONE could trip at power-up.
     - serious
     - CAL_DONE rises two clocks after CAL falls and means that OUT is valid.
       The function bench measures the error from the rising edge of CAL_DONE.
     - function bench
   * - 13
     - Settling and supply rejection are required on the extracted core, but a
       configuration of kind models judges the schematic, so a layout that
       slows OUT past 500 ns could pass.
     - serious
     - dhomax_core is drawn, and the main configuration simulates its
       extracted netlist inside the whole analog assembly for every macro row,
       with the trim DACs, multiplexers and Rt around it. The configuration
       dhomax_core of kind analog runs its DRC and LVS.
     - every macro row of the whole run named in the README; configuration
       dhomax_core (DRC, LVS, rows core_error and core_area)
   * - 14
     - Calibrating runs stopped with 'timestep too small' at rising clock
       edges (all six static runs, all three tie runs, the slow function run).
       The comparator's clock shifter left its output floating for a moment at
       every rising edge and drove it 0.5 V below ground, and the latch left
       its tail and the set-reset latch's stacked nodes on leakage.
     - serious
     - Keepers on every level shifter output; the latch's tail reset to VSS,
       its set-reset latch rebuilt from weak cross-coupled inverters and PMOS
       set devices, and its enable stack node held low while disabled.
     - function, static and tie runs of the whole run named in the README:
       every run at typical and fast and the slow static run of seed 2 get
       through; the slow function, tie and seed-1 static runs still stop at a
       rising clock edge, so those rows are open in the pending list (Design
       failures, Benches)
   * - 15
     - The supply run at typical stopped at 823.5 us as BIAS_OK's detector
       flipped near 2.72 V, and a static run at typical stopped at 16.75 us in
       the same flip. The detector's node S1 has a few fF between two long
       current sources and snaps through the hysteresis loop.
     - serious
     - 14 fF from S1 to VSS; the latch fixes of case 14 also removed the
       supply run's stop, since with the comparator disabled its tail and
       stacked nodes floated on VDD as it ramped.
     - supply runs at every corner and static runs at typical of the whole run
       named in the README
   * - 16
     - A whole sign-off took 6888 s, 96 % of the 7200 s after which a landing
       is refused. The DC trim sweep spent about 10 s a point on gmin stepping
       and could not finish at the slow corner, and ngspice ran every
       calibration with the transient tolerance trtol cut from 7 to 1 because
       of the XSPICE devices.
     - serious
     - The trim bench is one transient staircase of codes; the calibrating
       benches restore trtol to 7. Each bench's time a run is recorded in
       Bench times.
     - CI time of the whole run named in the README
   * - 17
     - The follower loop was checked only with the winner at 0.9 V, while
       headroom and the input pair's operating point change most at 0.3 V and
       1.5 V.
     - minor
     - The loop bench also breaks the loop with one winner and a four-way tie
       at 0.3 V and at 1.5 V.
     - loop bench (phase_margin) at every corner
   * - 18
     - The comparator powers up with OUT near 0 V and VREFL at 0.9 V, but its
       operating point failed at slow with the inputs 0.5 V apart, and the
       benches started it disabled with the inputs close together.
     - serious
     - A bleeder of about 0.2 uA into each preamplifier drain keeps the off
       side's cascode conducting. The startup bench computes the operating
       point with the comparator enabled and OUT 0.6 V below VREFL, then
       checks its decisions with OUT 0.6 V and 50 mV either side of VREFL.
     - startup bench (comparator_startup of the project's configuration) at
       every corner
   * - 19
     - The step bench took 605 s at typical, six times its time before KLU,
       and the pretrim operating point of mismatch seed 18 failed. KLU at its
       default pivot threshold left microvolt errors on the MOS models'
       internal noise nodes, so Newton took about 20 iterations a time point
       and the seed-18 homotopy never converged, while Sparse converged.
     - minor
     - The fixed-input benches set KLU's pivot threshold to 0.1, which gives
       Sparse's 2 iterations a point and the same figures. The calibrating
       benches keep the default, because with 0.1 they stop just after the
       supply ramp (Design failures, Benches).
     - step bench and the pretrim bench on its 40 seeds in the whole run
       named in the README; Bench times
   * - 20
     - The sequencer bench around the model, with no comparator offset, ends
       both searches on the same code, the largest that leaves OUT at or
       below VREFL. The +1 of (t1 + t2 + 1) >> 1 then has no effect, and OUT
       is left 0 to 1 LSB below VREFL, about -0.3 mV on average.
     - minor
     - None yet. The residual is inside the error budget's 1 LSB and the
       static error rows are met. A centred result needs a decision finer than
       one LSB, and the item stays in the pending list (calibration_rounding).
     - sequencer bench, cases at half-LSB boundaries of each input
   * - 21
     - The model's output limits bend over about 10 mV, the transistors' over
       about 0.1 V, so within 0.1 V of either limit the model is up to 7.1 mV
       from the transistors.
     - minor
     - None in the model. The input range (0.3 to 1.5 V) lies far inside the
       limits, where the model stays within 1 mV, and Model records and the
       datasheet give the range in which it holds.
     - full-swing transfer record (make model-transfer), Model records
   * - 22
     - The first planted circuit fault of the model work, the trim resistor
       drawn a tenth of its length, was caught only by the trim bench, which
       takes about 12 minutes a corner, so the fault run took 1502 s of a
       55-minute CI.
     - minor
     - The circuit fault now draws trim bit 2's source as one unit in place of
       four. The model's trim step, taken from the code ends, falls from
       0.660 to 0.628 mV at typical, and since the trim is no longer linear in
       its code, model_match fails with 2.73 mV against 0.33 mV, on the model
       bench, which takes about 3 minutes a corner.
     - the model bench at typical on a patched copy (signoff sim), and the
       faults item of the whole run named in the README
   * - 23
     - With CMP_EN low nothing set the comparator's set-reset latch. Its
       operating point fell on either state or, on 5 of the 40 pretrim
       seeds at typical, on the metastable point with QP and QN near 1.3 V.
     - minor
     - An NMOS device gated by the latch's ENB holds QP low while the
       comparator is disabled, so CMP_OUT is low then.
     - pretrim bench on its 40 seeds and startup bench at typical
       (signoff sim), and every calibrating bench of the whole run named in
       the README
   * - 24
     - The calibrating runs at slow stopped with 'timestep too small' at the
       start of a rising clock edge (function 47 us, static seed 1 54 us, tie
       42 us). A 100 ns step landed one ulp before a period start, where
       ngspice 45's PULSE source asks for a breakpoint at the present time and
       never for the end of the rise; the next 10 ns step crossed the 2 ns
       edge, Newton diverged to NaN, and every retry started from the NaN.
     - serious
     - Every bench clock is a PWL source with each corner listed, the same
       waveform, typed out by benches/include/clock.tcl, so the end of every
       rise stays a breakpoint (Design failures, Benches).
     - function, static (both seeds) and tie benches at slow (`signoff sim`,
       schematic cells with the extracted core), and every calibrating run of
       the whole run named in the README
   * - 25
     - The benches drove 10 uA of IBIAS, both references and the sensors into
       a macro whose supplies were at 0 V at t = 0. Its wells were
       forward-biased, and the operating point of the static run of seed 2 at
       slow failed gmin and source stepping and was found only by the
       transient fallback.
     - minor
     - The bias current, the references and the sensors come up with VDD, in
       regulation once VDD passes 2 V, so the bench starts from 0 V
       everywhere. The same sources rising linearly to the end of the ramp
       stopped the static seed-1 run at slow at the BIAS_OK detector's snap,
       which the detector's fix of case 37 removed.
     - the operating points of the calibrating runs in the whole run named in
       the README, none of which needs gmin stepping or the fallback
   * - 26
     - The sequencer bench passed a sequencer that waited one clock after
       BIAS_OK in place of eight (70 cycles), and one that kept its trims
       when BIAS_OK fell (77 cycles), with 0 failures each.
     - serious
     - The bench counts clock edges: CAL rises at least ten clocks after the
       later of RST_N and BIAS_OK (two to synchronise, eight to settle), every
       trim pin reads zero within three clocks of BIAS_OK falling or RST_N
       going low, and CAL_DONE rises exactly two clocks after CAL falls. Both
       slips are planted faults (seq_bias_settle_one, 12 failures, and
       seq_no_trim_clear, 1 failure, in patched copies).
     - sequencer bench, and the faults item of the whole run named in the
       README
   * - 27
     - Run from a clone under a folder with capitals, the sequencer bench's
       co-simulation loaded nothing: ngspice lowercases the path in d_cosim's
       sim_args, Icarus could not open its file, ngspice only warned of
       mismatched input counts, the nominal case ended with every code at 0
       and a later case hung.
     - serious
     - The bench reaches the compiled sequencer through a lowercase link in
       its run folder, and 'Unable to open' and 'mismatched XSPICE' in a log
       are errors.
     - tests/sequencer.test, which runs the nominal case from a folder with
       capitals and compares it with the project's run
   * - 28
     - The sequencer bench's cycle count rested on rounding: RST_N was
       released at 8 us, on a clock edge, and the same edge times gave 77
       cycles with the PULSE clock and 76 with the PWL clock.
     - minor
     - The bench releases RST_N a quarter period after a clock edge, as a
       real reset release must keep clear of the edge.
     - sequencer bench (76 cycles at typical)
   * - 29
     - The model typed its output resistance (100 Ohm against 12 Ohm on the
       transistors), the BIAS_OK thresholds (2.7 V and 2 uA) and the
       comparator's decision width (50 uV). The sequencer bench's BIAS_OK
       time, and so calibration_cycles, rested on the typed 2.7 V.
     - minor
     - The model bench takes rout from a current injected into OUT of the
       transistor loop, and the BIAS_OK thresholds from a run of dhomax_bias
       alone at the same corner; the sequencer bench makes its own run of
       dhomax_bias at typical. The decision width is below what a noiseless
       transient resolves, and stays in the pending list
       (model_cmp_resolution).
     - model and sequencer benches of the whole run named in the README
   * - 30
     - The frozen-trim drift record took each input's temperature
       coefficient from the ends of the sweep that it then compared with, so
       its model-against-transistors column showed only the transistors'
       curvature. Its codes were the nearest to the offsets, not those that
       calibration leaves.
     - minor
     - The coefficients come from code-0 runs at -40 and 125 C, the codes
       are frozen as the sequencer leaves them (the largest that keeps OUT
       at or below VREFL), and comparisons on fitted tables are named fit
       residuals.
     - `make model-drift` on a clean clone (Model records)
   * - 31
     - The first PWL clock listed its corners also in the fixed-input
       benches, where it is held low. The supply bench took 307 s at typical
       against 52 s, and its slow run stopped with 'timestep too small' at
       the BIAS_OK detector's trip (930.77 us, whole run of commit 062bd14).
       Newton iterates there reach tens to hundreds of volts, because node
       S1 has little more than C/h of conductance near the trip.
     - serious
     - The fixed-input benches' clock rises first at 1 us and, in a bench
       that needs no clock, has no further corner inside the run, as the
       PULSE source had. That avoids the stop. A detector whose trip node has
       a defined conductance came later (case 37).
     - supply bench at every corner in the whole run named in the README
   * - 32
     - The mirror diode was matched to no branch. It sat alone between
       substrate bars with no poly beside it, the mirrors 3.6 and 7.2 um
       above and below it among MCSAL fingers, and each MCSAL device's halves
       of 12 and 13 fingers put its centroid 1.27 um off its mirror. About
       0.29 mV of offset a kelvin between a mirror and the diode appeared
       after calibration.
     - serious
     - Every mirror is two 1 um fingers in rows symmetric about the diode's,
       each in the middle of half its MCSAL device, and the diode's fingers
       sit among dummies drawn like MCSAL fingers. The 25th MCSAL finger is
       split into two 1 um end fingers placed point-symmetrically. Diode and
       mirrors are two 1 um fingers in the schematic as well (Core layout,
       Mirror cluster).
     - the layout script's placement table, and DRC, LVS and the core rows of
       the whole run named in the README
   * - 33
     - The input array sat 0.62 um from the left edge of its n-well and
       22.6 um from the right, with one dummy finger at each end, and its
       second moments ran from 2.4 um2 (G4) to 154.7 um2 (G1), so a curved
       gradient moved G1 against FB most.
     - serious
     - Three rows of six two-finger places, each input's units point-mirrored
       between the outer rows and FB at the ends of the middle row, two dummy
       fingers at each row end, centred across the well with 11.8 um each
       side. Second moments 44.6 to 59.9 um2, FB 48.1 um2.
     - the layout script's placement table (Core layout, Input array)
   * - 34
     - The FB bus ran 0.3 um from G4's, 6.20 fF from G4 to FB and OUT against
       1.09 to 1.17 fF on G1 to G3, a small positive feedback on one input.
       A0 ran beside A1 only, 3.69 fF against 0.54 to 1.27 fF on A2 to A4.
     - minor
     - A VDD line between the FB bus and the inputs' buses, the branch nodes
       taken down at the array's sides and A0 alone on its centre line. Every
       input now has under 1 fF to FB and OUT, and the branch nodes 0.42 to
       0.46 fF to A0.
     - `make coupling` on the core's extraction in the whole run named in the
       README (Core layout, Matched coupling)
   * - 35
     - The step, loop and rejection benches made only input 1 the winner,
       the branch with the least node capacitance and no FB coupling.
     - minor
     - The three benches run every input in turn as the winner, and their
       rows take the worst.
     - step, loop and psrr benches at every corner in the whole run named in
       the README
   * - 36
     - No guard ring. The one n-well tie lay beyond the PMOS rows, and the
       clamps' N+ at VDD stood 1.52 um from the n-well with no p+ between.
     - minor
     - A p+ ring round the NMOS block, with a bar between the cluster and the
       clamps, and an n+ ring inside the n-well's edge, with two tie bars
       beside the input array for LU.a.
     - DRC and LVS of the core's sign-off and `make rules` (LU.b 17.7 um) in
       the whole run named in the README
   * - 37
     - The time points that avoided the BIAS_OK detector's runaway (case 31)
       moved with the new core extraction, and the slow supply run of the
       whole run of commit 16e1f1c stopped with 'timestep too small' at
       931.24 us, VDD at 2.79 V, where BIAS_OK rises. With S1 tied through
       500 kOhm to a replica of the first inverter's threshold, the slow tie
       run of the whole run of commit e3ee68d stopped at 18.70 us in the
       same trip.
     - serious
     - S1 keeps its 500 kOhm (rhigh) to the replica, so it has 2 uS of
       conductance at the trip, and the hysteresis switch from S1B back to
       S1 is gone, since its loop regenerated with a singular Jacobian at the
       benches' time steps. The sequencer's restart on a falling BIAS_OK
       takes the place of hysteresis (Design failures, Benches).
     - supply bench at every corner, and the calibrating benches, in the
       whole run named in the README
