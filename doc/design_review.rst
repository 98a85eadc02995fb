Design review
=============

The plan of the JASFAB architecture was reviewed before any circuit was designed. The reviewers
had the specification and the plan only, worked concrete cases by hand and in small per-cycle phase
models, and reported faults that they could show. A second reading of the plan against the
specification added four cases (S1 to S4). Nothing in either review was simulated. The table keeps
each finding with its fix and with the test or run that covers it today. A finding whose test is
not built yet says so, and its row stands in the pending list of the sign-off configuration.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A third filter section as large as C2 (0.15 pF) loads the main pole, which falls from 55 to
       25 MHz. With R and C 20 % high at ss_hot and the crossover held by the trim, the phase
       margin is 44.7 deg at 11 MHz and 34.6 deg at 16 MHz.
     - C2 = 70 fF and C3 = 20 fF in all, counting the vctrl wire and the ring's vctrl gates. Hand
       arithmetic gives at least 62 deg from 8 to 16 MHz for RC products of 0.64 to 1.44 times
       nominal. The model takes the margin from the whole network on the sampled loop.
     - Not covered yet. The filter is built with these values (lpf). Rows phase_margin,
       bandwidth_min and bandwidth_max wait for the model bench, and are pending.
   * - R2
     - high
     - One dead-zone width cannot serve both acquisition and hold. At 2.5 GHz with a 300 ps zone,
       a hand-over at +250 ps settles at +356 ps, outside the zone, and the helper pulses every
       cycle, so loss of lock and recalibration repeat.
     - Two widths. The helper acquires with a 60 to 80 ps zone, and the SSPD is enabled in the
       same cycle as the zone widens to at least 350 ps at ff_cold and under 1 ns at ss_hot.
     - Partly. The pfd has both widths, and the fll bench measures them at the corner. The row
       handover waits for the model bench and is pending.
   * - R3
     - high
     - A five-step search can keep the band just above the target while the fine range cannot
       reach down to it, so about 10 % of targets never lock.
     - A sixth window counts the neighbour across the target and the nearer count is kept.
       CAL_ERR comes from those counts against the measured reach.
     - Not covered yet. The logic and the model are not built. Rows band_search and
       logic_cases are pending.
   * - R4
     - medium
     - A Kvco measured by counting at N = 10 has a count difference of 9 plus or minus 2, which
       places an 11 MHz bandwidth anywhere from 9.0 to 14.1 MHz.
     - The trim is indexed by the chosen band, and the constant-gm bias removes the resistor
       spread from gm times R1.
     - Not covered yet. The bias is a constant-gm reference whose resistor is the same element
       kind as R1. Rows bandwidth_min and bandwidth_max are pending.
   * - R5
     - medium
     - The sequence preset vctrl to three levels, but the filter had one preset input.
     - With the band-indexed trim only vmid is needed.
     - The loop bench starts from the preset of the filter. The logic bench check of the preset
       control is not built yet and is pending.
   * - R6
     - medium
     - Lock asserted on 64 quiet helper cycles while the frequency was still 300 to 2300 ppm off,
       and a 200 ps cycle slip inside the hold zone went unseen.
     - A clocked window comparator (lockdet) on the held SSPD voltage. LOCK needs the SSPD state
       and inwin for 64 cycles.
     - Partly. lockdet is built and its threshold is measured by the sspd bench. The logic
       cases with a cycle slip and a slow drift are pending.
   * - R7
     - medium
     - The lowest band rises to 2.5 to 2.7 GHz at ff_cold, because the bank capacitance falls by
       20 % and the devices are faster, so the ring would miss 2.5 GHz.
     - The ring range was measured at ff_cold and at ss_hot with doubled wire loads before
       anything else was sized, and the tt range was set from the two ends.
     - Rows ring_f_low, ring_f_high and ring_overlap, with their wire2x rows, at every corner.
   * - R8
     - high
     - A 600-device loop over 3 to 5 us would take 19 to 62 minutes a corner against a CI aim of
       30 minutes.
     - The first ring bench was timed and the budgets were set from it. Lean benches, and a
       transistor loop of a few hundred nanoseconds.
     - Partly. CPU times are recorded in the bring-up record and the README. The transistor
       loop at tt takes about 30 CPU minutes (1776 s in its bring-up run, the closed run 1510 s
       of it at a 3 ps step), over the 20-minute budget, and stands in the pending list. The
       two-run form and the row loop_correction wait for the model bench and are pending.
   * - R9
     - medium
     - The kit's cards set no flicker parameters, so the BSIM-CMG defaults apply and the ring and
       filter resistors take most of the jitter budget.
     - The ring is budgeted at 2.0 ps and the resistors at 0.65 ps, and the ring is starved only
       lightly, with its range set by bands.
     - Not covered yet. The row jitter waits for the model and the noise benches, and is pending.
   * - S1
     - high
     - Powered up with equal outputs on each stage (p1 = n1 = 1, p2 = n2 = 0 and so on), the ring
       closes four inversions in common mode and can hold a latch instead of oscillating. No
       port could disturb it.
     - Stage 1 has a kick input that forces its outputs opposite while the logic holds it high.
     - Own row ring_kick_start at every corner: the ring bench starts from the latch state, and
       first shows whether the ring stays latched with kick low.
   * - S2
     - medium
     - Division by 10 to 15 drops the fourth divider cell and was exercised by no transistor
       bench, and the fvco/4 tap had no row.
     - A transistor divider bench at every corner at 1.1 times the ring's top frequency.
     - Own rows mmd_count and mmd_tap at every corner.
   * - S3
     - medium
     - Band overlap measured over the whole vctrl swing counts control voltages that the pumps
       cannot reach.
     - The usable vctrl window is 0.15 V to vdd minus 0.15 V at every corner. Ring range and
       overlap are taken inside it.
     - The ring rows, measured inside the window. The offset and spur benches at both ends of the
       window are not built yet and are pending.
   * - S4
     - medium
     - No row checked that the output buffer delivers the clock, so a dead buffer would pass
       every row and even lower the power.
     - Full-swing clk_out cycles are counted at the far end of the fabric load in the loop bench,
       and the duty cycle is held to 45 to 55 % at 2.5 and 5.0 GHz.
     - Own rows outbuf_duty_min, outbuf_duty_max and outbuf_count at every corner, and the
       clk_out count inside loop_count.
