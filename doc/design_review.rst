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

Review of the first transistor loop
-----------------------------------

The first closed loop (every leaf as first-cut transistors, locked at every corner) was reviewed by
reading its netlists, benches, measurement code, lock transient and tuning plot, with the CI run of
that landing repeated on a clean clone. Estimates in the failing cases are hand arithmetic from the
project's sizing tables and measured figures. The figures in the last column come from the runs
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - high
     - With the tap buffer driving the sampler, Kd was 26 to 37 nA/ps and Kvco near 5 GHz 4.8 GHz/V,
       so the crossover at 5.0 GHz and tt was about 45 MHz (about 30 deg of margin from the
       transient's ringing), and the trim spanned only 0.5 to 1.44 of the middle code.
     - A late pump window of about 105 ps, a scaled and stacked output mirror and a 4:1 trim (0.39
       to 1.52 of the middle code). Kd at 5.0 GHz is 3.85 nA/ps at tt, 2.05 at ss_hot and 6.05 at
       ff_cold (sspd bench). Rdegen is unchanged.
     - Rows bandwidth_min, bandwidth_max and phase_margin (model bench) at every corner, met
       with vmid at 0.43 of vdd (see R11): 8.35 to 15.58 MHz and at least 62 deg.
       model_agreement and loop_correction (loop bench) at every corner.
   * - R11
     - high
     - Only one band was measured inside the vctrl window, with slopes from 0.25 to 5.0 GHz/V, and
       the tuning plot drew chords between the two ends of every other band.
     - Every band is measured at seven vctrl points at every corner, and the tune device is split
       into slvt and lvt halves. The slope across the window now changes about 4:1 at tt, 2.4:1 at
       ss_hot and 6:1 at ff_cold, against 13 to 45:1 before. vmid is preset to 0.43 of vdd, so
       that the lock points (within half a band step of vmid) stay near the slope's peak, and the
       band-indexed trim (11 and -2) holds 8.35 to 15.58 MHz over the three corners.
     - Ring bench tuning tables and plots at every corner; the model's bandwidth_min,
       bandwidth_max and phase_margin at each N's lock point at every corner.
   * - R12
     - high
     - The pulser ran on en_bias and a disabled gmpump toggled its steering switches, so charge
       moved between the dump and the filter in every cycle of acquisition.
     - Pulser enabled from en_sspd. Both steering pairs are parked on the dump while disabled,
       and the dump follows out through two unity-gain followers.
     - Own row sspd_idle_current at every corner (at most 0.013 nA against 2 nA). Model row
       handover.
   * - R13
     - high
     - The sspd bench held out at vdd/2, while the source legs and the sink stack see different
       drain voltages at the window ends (an estimated 6 to 9 ps of offset change).
     - Stacked mirror devices, and the dump follows out.
     - Own row sspd_balance at both window ends and every corner. It is met at tt (1.90 ps) and
       ff_cold (2.14 ps) and missed at ss_hot (4.47 ps against 3 ps), where it stands pending.
   * - R14
     - medium
     - The sampler, divider and output buffer were driven from kit cells in their benches, but
       from tap buffers in the top, so Kd was overstated and the divider was counted with edges
       that tap2 cannot give.
     - The sampler bench is driven by the slow-edge tapbuf. A full-swing leaf (tapfull) drives the
       divider and the output buffer in the top and in their benches. The divider is also counted
       at N times 250 MHz for every N.
     - Rows sspd_*, mmd_count, mmd_tap, new row mmd_droop, outbuf_* at every corner.
   * - R15
     - medium
     - The hold dead zone was measured on the up path only.
     - Both paths at every code in use, worst of four.
     - Rows fll_dz_hold_min and fll_dz_hold_max at every corner.
   * - R16
     - medium
     - Measurements that printed a passing figure for a broken circuit: bias_start against the
       DC solution of the same cell, frequency from count over span, untested loop figures, data
       files reused across runs, disabled_ok with no reference edge, untested arithmetic.
     - bias_start against the 10 uA design current, frequency refusing unsteady periods, loop
       figures split and tested on synthetic records, data files deleted before each run,
       disabled_ok requiring a reference edge, and the arithmetic split and tested.
     - The project's tests.
   * - R17
     - low
     - C3 = 10 fF was a starting value until the ring's vctrl gate capacitance was known.
     - The ring's vctrl capacitance is measured (5.4 fF at tt, 6.8 fF at ff_cold) and C3 is
       7.5 fF, so the third section is 17.8 to 18.4 fF against C2/3 at every corner.
     - Ring bench figure vctrl_cap_ff and the model's phase_margin. With doubled wire loads at
       ff_cold the section is 22.4 fF against 18.7 fF, which is left to the wire-load table.
   * - R18
     - medium
     - CI took 236 CPU minutes and 60 minutes of wall time, the transistor loop 39 to 52 CPU
       minutes a corner.
     - The whole transistor run is kept at tt and ss_hot, and the two-run form serves on the fast
       process, whose whole run exceeds 30 CPU minutes. With the preset repaired the runs settle
       in 16 + 8 cycles.
     - Loop figures name their runs. CI time is in the README (2625 s of wall time and about 200
       CPU minutes in the run of e228593). The ff_cold loop takes 34 CPU minutes and stands in the
       pending list (loop-cpu).
   * - R19
     - high
     - The gmpump's separate tails and mirrors give an estimated 5 to 7 ps sigma of offset, so the
       worst of 30 seeds is near 11 to 15 ps.
     - Lower current density and more area in tails and mirrors, after the gain repair.
     - The offset bench (30 seeds, both ends of the vctrl window) and static_phase_error with its
       stretch and _wire2x rows. It confirms the finding: the worst seed is 21.9 ps at tt, 28.1 ps
       at ss_hot and 18.1 ps at ff_cold, of which the pump's own mismatch moves the lock point by
       up to 14.8, 17.9 and 12.7 ps and the seedless part at the low end is 7.2, 10.3 and 6.1 ps.
       Three repair attempts are recorded in the attempts for static_phase_error. The best kept
       Kd (stacked tails, 19.6 ps at tt) but left the detector bench without an operating point at
       ff_cold, so none was kept and the row stands pending.
   * - R20
     - high
     - In lockdet the window edges carry an estimated 2.6 uA sigma against a 3.75 uA threshold,
       so about one seed in five would hold inwin low in lock.
     - Threshold from a replica, or the offset stored between windows.
     - The offset bench's own row lockdet_lock (seeds whose inwin is high at their own lock point
       at both window ends). It confirms the finding: 24 of 30 at tt, 26 at ss_hot and 21 at
       ff_cold. Stacked comparison currents with a 4.375 uA late-ring threshold gave 30 of 30 at
       tt, but were not kept for the same operating-point failure at ff_cold. Three attempts are
       recorded in the attempts for lockdet_lock, and the row stands pending.
   * - R35
     - high
     - CI took 4120 s of wall time and about 300 CPU minutes in the doubled-wire-load run, and
       5080 s and 388 CPU minutes when repeated on a clean clone, which is over three hours on 2
       cores. The model's characterisation and the loop bench repeat sweeps, and the loop runs
       started 15 minutes late.
     - Rows in run-time order, loop, model and logic first. Detector points dense at balance and
       sparse elsewhere, the loop bench measuring only what its comparison uses in 12 + 8 cycles,
       the whole run at ff_cold, every other bench at its cheapest honest cost.
     - The CI time in the README. The clean-clone run of ea9cd56, with the logic's flow and two
       planted faults, took 2236 s of wall time and about 211 CPU minutes, so the wall time is met
       and the CPU is a little over its budget (pending ci-cpu). The model bench takes 737 to 883
       CPU s a corner against 480, the loop 1539 s at ff_cold against 1500, and the model and flow
       faults are planted only at a release.

Review of the doubled-wire-load step
------------------------------------

The calibrating loop and the doubled-wire-load step were reviewed by reading the detector path's
netlists and benches, the model and its checks, the logic and its bench, and the records, with the
CI run repeated on a clean clone. The rows below are those taken up with the detector's front end
and the logic. R28 to R30, R32, R34 and R36 (the model's checks, the ring's noise, the spur at the
lock point, the wire-load table from one commit and the records) are not taken up yet and stand in
the pending list. The figures in the last column come from the clean-clone run of c2753e5 unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - high
     - The sampler's tap buffer (1-fin devices in stacks of two, chosen for a slow edge) gave
       12.4 mV of hp - hn a ps of ring timing, a sampler memory of 0.34 to 0.47 and a loaded
       crossing 8 to 15 ps late. Every offset in ps scales with 1/slope.
     - A steep tap buffer (4-fin pull-ups, 6-fin pull-downs) that crosses near vdd/2. The loop gain
       comes back through a shorter pump window (about 58 ps at tt) and the pump's output mirror
       (13 of 72 units at the middle code).
     - The sspd bench's own row sspd_slope at every corner: 54.2, 33.9 and 88.3 mV/ps at tt, ss_hot and ff_cold, against at least 25.
   * - R22
     - high
     - The pump's input-referred offset was about 100 mV sigma (separate tails, small sink
       mirror, trim legs and switches), 21.9, 28.1 and 18.1 ps at the worst of 30 seeds.
     - One 5 uA tail with 31 kohm from each source, untrimmed 72-fin references that every leg
       copies, trim legs switched at their gates. Pump alone 19.5 mV sigma at tt over 30 seeds in
       the front-end check decks (make front-check), against 40 mV.
     - static_phase_error and its _wire2x row (offset bench, 30 seeds, both window ends):
       3.00, 3.80 and 2.48 ps, and 3.61, 4.74 and 2.92 ps with wscale 2, against 10 (the stretch row's 5 ps is met too).
   * - R23
     - high
     - The seedless error moved with vctrl (7.2 and -2.4 ps at the window ends at tt), and
       sspd_balance was taken in tap timing.
     - Trim legs switched at their gates and no series switch in a leg. The mirror references
       are plain diodes, not biased at a replica of the output's drain voltage: the check decks
       gave a seedless error of -0.02 to -0.96 ps at the window ends at every corner but ff_cold's
       high end without it.
     - sspd_balance in ring timing at both window ends: 0.48, 0.55 and 0.42 ps, against 3.
   * - R24
     - high
     - The sampler's ac deck put lockdet's kit flip-flop into a bistable operating point, and
       repairs were dropped for it.
     - DC and ac decks load only the gates of the comparison or tie the flip-flop's output, and
       reach their operating points with .nodeset. The slvt devices chosen for the solver in the
       pulser's and the pump's stacks are lvt again.
     - The sspd bench at every corner on the redrawn circuits.
   * - R25
     - high
     - Each characteristic point was one sample from uic with the hold capacitors at 0 V.
     - Every point starts from a snapshot of a settled run with the hold capacitors at the steady
       held voltage, and Kd is the local slope at the balance in ring timing.
     - The sspd rows and the model's Kd.
   * - R26
     - high
     - lockdet's window was centred on its own zero while the lock point moved with the pump's
       offset: 24, 26 and 21 of 30 seeds held inwin in lock.
     - lockdet compares copies of the pump's own source and sink legs (gates csrc and csnk)
       against thresholds from a replica of the pump's tail, and leaves the hold nodes.
     - lockdet_lock at every corner and with wscale 2: 29, 30 and 26 of 30, missed at tt and ff_cold (pending lockdet_lock).
   * - R27
     - high
     - The model's Kd was a chord of a coarse grid.
     - Points 1 to 2 ps apart within ±10 ps of the balance at the lock vctrl and the trim code in
       use, the local slope fitted.
     - bandwidth_min, bandwidth_max, phase_margin: bandwidth_min 15.9, 12.6 and 12.8 MHz, bandwidth_max 37.5, 32.0 and 27.8 MHz (missed, pending bandwidth_max and loop-gain: the steep edge raised Kd to about 4.9 nA/ps at the middle code, and the loop gain has not yet been brought down in the circuit), phase_margin 53.5, 52.5 and 61.8 deg.
   * - R31
     - medium
     - An ideal 10 uA source fed the pump in every deck that fed the model and the spur bench.
     - The bias cell feeds gmpump and lockdet in the sspd, offset, spur and characterisation decks.
     - The model rows and ref_spur.
   * - R33
     - medium
     - Logic: the count window's clear came from the first synchroniser stage, acquisition and
       tracking had no time-out, an illegal N refused the whole CTRL write, helper reports could
       be narrower than the catch's minimum pulse, and the reach was floored.
     - A third flip-flop on the window, a 4096-cycle lock time-out that sets LOL, at most 3
       AUTO_RECAL restarts in a row before CAL_ERR, EN and AUTO_RECAL taken from an illegal-N
       write with RUN.N showing the N in use, a report latch that stretches upd and dnd, and the
       reach rounded up in the model and the RTL.
     - logic_failures with 57 cases (drift after CAL_DONE, illegal write with EN low, N written in
       lock, the reach limit, a ring that never starts, the trim defaults, random resets, restarts
       after a long lock), and the fll bench's own row fll_report_width: 113, 166 and 77 ps against at least 61.
   * - R37
     - high
     - Every deck that gave the detector its figures drove the tap buffer from a kit inverter fed
       by a 20 ps pulse, not from the ring.
     - The sampler's tap buffer is driven by the ring at its lock point's band and vctrl with its
       four tap buffers and their loads (benches/front.py) in the sspd, offset, spur and
       characterisation decks.
     - sspd_slope, loop_correction and model_agreement: model_agreement 11.4, 11.9 and 19.9 % (met), loop_correction 0.43, 0.57 and -0.04 and loop_lock 14.4, 6.5 and 22.8 ps (missed at tt and ff_cold, pending, with the loop gain).

Review of the redrawn detector front end
----------------------------------------

The redrawn front end was reviewed by reading its netlists, the detector, offset, loop and model
benches and the model's code, with the CI run repeated on a clean clone. The figures in the last
column come from the clean-clone run of d6fdda7 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R38
     - high
     - The detector was bang-bang beyond 1.3 to 2.0 ps, its current saturated near 16 nA at the
       middle code, so from the loop bench's +40 ps start the loop slewed about 2 ps a cycle and
       loop_lock was read while it still slewed. The steep edge (54, 34 and 88 mV/ps) spent the
       pump's whole input range in a few ps.
     - The tap buffer is a degenerated common-source stage with resistor loads that passes the
       ring's own edge (set mostly by the period at 5.0 GHz) at a gain near 1, and the pump's
       degeneration is 45 kohm from each source. Part of the narrow range was the detector bench's
       own fault: its points started the pump from a kicked snapshot (Pump kicked by the snapshot
       start).
     - Own rows sspd_slope (25 to 40 mV/ps) and sspd_linear_range (at least 4 ps): sspd_slope 34.7, 24.7 and
       48.4 mV/ps, sspd_linear_range 5.67, 9.06 and 4.77 ps at tt, ss_hot and ff_cold. The slope at ff_cold is over the window (pending sspd_slope).
   * - R39
     - high
     - The model counted the trim twice.
     - The detector is measured at the middle code and the trim ratio is applied once, and the
       defaults were fitted again by ``make trim-fit``.
     - bandwidth_min, bandwidth_max and phase_margin: bandwidth_min 9.86, 7.19 and 12.50 MHz, bandwidth_max
       15.43, 11.00 and 19.76 MHz, phase_margin 67.9, 69.6 and 65.2 deg (no band-indexed law holds
       both rows, Loop bandwidth: repair attempts).
   * - R40
     - high
     - The model blended the 2.5 and 5.0 GHz characteristics at equal fractions of the period,
       which halved the slope at mid-range.
     - The characteristics are interpolated in ps about their aligned balance points, and the
       model bench checks 3.75 GHz against a measured characteristic (balance within 1 ps, Kd
       within 15 %).
     - The model bench's middle-frequency check: Kd 0.97, 1.08 and 1.04 of
       the measured, balance within 0.83 ps at every corner.
   * - R41
     - high
     - lockdet latched at pumpb, before its comparison settled, with a window the size of the
       lock-point scatter.
     - A late pulser output from the reference's falling edge clocks lockdet about 1.6 ns after
       the pump window, and the thresholds are 14-fin stacks.
     - lockdet_lock: 30, 30 and 29 of 30, and 30 of 30 with wscale 2 at every
       corner (pending at ff_cold). The window is not yet at least 4 ps inside the linear range at
       every corner.
   * - R42
     - medium
     - The tracking pulse was half the 5 GHz period.
     - One loaded stage gives 43, 53 and 36 ps at tt, ss_hot and ff_cold. About 31 ps left a
       sampler memory of 0.15, because the tap buffer also restores the tap.
     - The sspd rows and the sampler memory (0.008 at tt).
   * - R43
     - medium
     - loop_correction compared a saturated first step, and the window of 12 + 8 cycles could not
       tell slewing from settling.
     - The closed run stops after every sample and is read once the error moves by less than
       0.2 ps a cycle over 8 samples, at most by sample 48, and a run that has not settled fails.
       Then the reference edges step 3 ps later, and loop_correction is the loop's first
       correction over the model's. The sampler's lag and the gain scale of the model are printed
       beside them. The start error is 20 ps, and a placement read off a run that was not on
       frequency is made again at the new vctrl.
     - loop_lock, loop_lock_typical and loop_correction: loop_lock 5.03, 8.76 and 2.52 ps,
       settled at samples 12, 13 and 13, with the sampler's lag 4.8, 6.6 and 3.7 ps;
       loop_correction 0.85, 0.77 and 0.99.
   * - R44
     - high
     - CI took about 336 CPU minutes and 49 minutes of wall time on a quiet machine.
     - The offset bench judges inwin from the .dc lock points and runs in full only the ends near
       a window edge, the spur bench starts its runs from an operating point with the snapshot held
       by .ic, and the model's detector points are those that it uses.
     - CI time in the README: the clean-clone run of d6fdda7 took 1651 s of wall time and
       about 165 CPU minutes with its faults.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - The helper settles at its zone edge with a reported runt every cycle, so ACQUIRE never
       ends (whole top, tt, N = 10).
     - Report latch set through an RC filter, 32 quiet cycles.
     - fll_report_runts, handover, make acquire
   * - F2
     - medium
     - The datasheet omitted that the band holds only near the search's temperature and
       supply; the detector page gave ss_hot a late window edge that lock lacks.
     - Both stated.
     - Documents only.
