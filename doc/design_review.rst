Design review
=============

This table keeps the findings of the dhomax design review, in which the dhomax
architecture was read against the dhomax specification and concrete cases were
worked by hand, and cases 11 to 13 of a second reading of the architecture. Each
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
       the threshold is within 1 mV of its value at full supply). In the
       whole run of commit 4cf5c9e the slow and fast runs meet the three rows
       and the typical run stops with 'timestep too small' at 823.5 us, so
       the rows are in the pending list. The restart
       on a BIAS_OK fall mid-calibration is in the sequencer RTL; its bench
       case is not made yet (pending, sequencer_logic_checks).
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
     - A configuration of kind analog for dhomax_core repeats the step and
       psrr rows with the extracted core inside the whole analog assembly.
     - not built yet; held open in the pending list
