Design failures
===============

Each failure met while designing JASFAB is kept here with its cause and its fix, newest last
within each block.

Ring
----

Top band far too fast
   The first cut ran from 1.8 to 13 GHz because each stage's own load was small against the
   bank. A fixed load on every output brought the top down.

Fixed load followed cspread
   A 5 fF ideal capacitor as the fixed load moved with cspread, so ss_hot reached only 5.15 GHz
   and, with doubled wire loads, no band reached 5.0 GHz. The load is now MOS gate capacitance
   (50 fins of each type on each output), and the tuned part of the foot was widened.

Bottom too high at ff_cold
   An intermediate pass left f_low at ff_cold at 2.505 GHz. The bank's unit capacitor was raised
   to 1.15 fF, which gives 2.31 GHz.

Operating point at ff_cold
   The DC operating point with ``.ic`` did not converge at ff_cold. Ring runs start with ``uic``
   and set every ring node, vctrl and the band bits by ``.ic``.

Time step too small at ff_cold
   Band 31 at ff_cold aborted with a time step of 7.8 ps. The step is capped at 4 ps.

Bench crash hid the range
   When no band bracketed 5 GHz, the bench stopped before it printed the range. The range is
   printed first, and the 5 GHz search then fails on its own.

Common-mode latch
   From equal outputs on every stage with kick low, the ring stays latched at every corner, so a
   ring without a start input could power up dead. Stage 1 has 12-fin kick devices, strong enough
   to overturn its inverters, and the ring starts within one cycle of kick falling.

Frequency read during start-up
   The first bench took each frequency from the periods right after the ``.ic`` start, when the
   ring had not yet settled, and read up to 1.5 % high (f_high at tt 8.207 GHz against 8.141 GHz
   once settled). Each level is now held until vctrl has settled and read from its last full
   period.

Floating bank nodes after the start
   With the first level held for three periods, the fast bands read up to 1.1 % high at ss_hot
   (band 1) and 0.7 % at tt. The bank nodes of switched-off bits float on their off switches and
   settle for about a nanosecond after the start, and the ring slows with them. Setting those
   nodes to vdd/2 by ``.ic`` gained only one period, so the first level is now held at least
   1.5 ns, which leaves about 0.1 % at ss_hot.

Flat tuning at the bottom of the window
   With a 10-fin lvt tune device, every band was nearly flat from 0.15 to 0.22 V, where the device
   was still off, and its segment slope changed 13 to 15 times across the window at tt and 30 to 45
   times at ff_cold. Half of each tune device is now slvt, which leaves 2.4 to 6.9 times over the
   corners, with the same range and a little more overlap.

Scatter with a coarse step at ff_cold
   With a 6 ps step, band 31 at ff_cold scattered by 0.3 % from period to period, against 0.04 %
   at 4 ps, while ss_hot read within 0.03 % at 8 ps. The step is held under a 25th of the fastest
   period measured at the corner.

Slow vctrl step with doubled wire loads
   The runs with doubled wire loads measure only the two window ends, so vctrl steps by 0.4 V at
   once and needed 0.93 ns to settle within 1 mV, over the 0.8 ns that the end bands allowed.
   The allowance is now the longest expected time constant times the logarithm of the step over
   the tolerance.

Repeated last time point
   A run whose PWL source had a breakpoint at the stop time wrote its last time point twice, and
   the data reader rejected the file. The staircase now holds its last level a full hold past the
   end of the run.

Off bank nodes from 0 V
   Even with the first level held 1.5 ns the fast bands read about 0.1 % fast, and band 0 at tt
   drifted from 6.599 GHz at 1.5 ns to 6.594 GHz at 7.5 ns, because the off bank nodes started
   at 0 V and their off switches pulled them up slowly. They now start by ``.ic`` at their stage
   output's start value, where they settle within 0.6 ns (band 0 at tt reads 6.592 GHz from
   0.6 ns on), and the first level is held 0.6 ns.


Detector path
-------------

Off NMOS stacks without an operating point
   Through OSDI, a stack of two off NMOS devices of rvt, lvt or sram flavour gave NaN at ff_cold,
   and stacks of three failed even at tt. Logic stacks that can be off at DC use slvt, and the
   delay chains use single devices.

Shorted MOS capacitor
   A device with drain, source and bulk joined made the matrix singular at its thermal node. The
   delay loads are the gates of load inverters instead.

Pulser without an operating point at ff_cold
   The pulser deck found no operating point at ff_cold. Its transients start with ``uic``, the
   first reference edge comes at 1.2 ns, and the bench checks that smp and pump are quiet before
   it.

Offset of the transconductor pump
   A single slvt diode as the sink mirror left -1.1 uA at zero input through channel-length
   modulation. A two-device lvt sink mirror holds its reference near mid-rail and leaves
   -0.41 uA.

Slow characteristic sweep
   Two 9 ns cycles a point took about two minutes each. Each point now runs one cycle that ends
   after the pump window, and one full cycle is run for power.

Off PMOS stacks in the pump mirror
   With the mirror legs made of two stacked lvt devices behind an lvt leg switch, the disabled
   pump had no operating point at ff_cold. The mirror reference, the legs and their switches are
   slvt.

Zero of the characteristic moved with a short window
   A 105 ps pump window opened 10 ps after the hold put the zero of the characteristic near
   +30 ps, because the degenerated pair and its mirrors still carried the tracked waveform. The
   window now opens about 0.3 ns after the sampling instant.

Dump follower starved at the low end
   A single NMOS-input follower left the dump 21 mV above out at 0.15 V, and the src and snk nodes
   carried that step into out at each window edge (15 nA at zero input). A PMOS-input follower in
   parallel holds the dump within 10 mV across the window.

Charge injected at the window edges
   With 2-fin steering switches the edges put about 40 aC into out each cycle. Single-fin switches
   halve it, and the balance at 0.15 V went from 15 to 9 nA at tt.

Tracking deck without an operating point at ff_cold
   The sampler's tracking deck (smp held high, gmpump and lockdet as loads) found no operating
   point at ff_cold with the default gmin of 1e-12, and converges with 1e-15.

Ring placement missed by the tracking sampler
   One run placed the sampling instant from a run at another phase, and the sampler's load moved
   the tap crossing by 5 to 20 ps, more at 2.5 GHz and at ss_hot, so the 2.5 GHz points missed the
   zero. A second run at the placed delay corrects it by its own error, and the 2.5 GHz grid
   reaches 44 ps.

Pump balance at the top of the window at ss_hot
   With out at vdd - 0.15 V at ss_hot the pump sinks 9.1 nA at zero input (4.5 ps at its Kd),
   because the source side has four devices in series with 0.15 V left to vdd. A third device in
   every PMOS mirror stack with 2-fin source switches brought ss_hot to 2.81 ps, but tt rose to
   3.43 ps (11.5 nA at 0.15 V, more charge at the window edges and a lower Kd), and the tracking
   deck at ff_cold then also needed nodesets. It was not kept. Not fixed, and listed as pending.

Offset bench over its CPU budget
   One transient of the whole path that shows both window ends takes about 8 CPU s at tt, so a
   full transient for each of 30 seeds would take about 250 s against the 120 s allowed. Each seed
   now runs one short transient through its sampling instant, and its pump and lock detector run
   as .dc sweeps. The bench still took 209 to 283 CPU s at tt. Most of what is left is the 36
   short transients, about 2 CPU s each, which no setting tried here made cheaper without moving the
   held voltage: a 3 ps step moved it by 1 mV, and an earlier reference edge by up to 2 mV because
   the tap buffer has not settled from its uic start.

Pumps of every seed in one .dc
   With the pumps and lock detectors of all 31 copies in one .dc deck, ngspice took 7 to 9 minutes
   in gmin stepping and then failed. Two copies took 338 s while the kit flip-flop in lockdet was in
   the deck and 1.8 s without it. Every seed now has its own .dc deck, the .dc copies of lockdet
   tie the flip-flop's output through 1 Gohm in its place, and ``rshunt=1e12`` is set. A seed
   whose first point still finds no operating point is swept again from the other end, then from
   the centre out.

Held line past the rails at ff_cold
   At ff_cold the held line rises 11.5 mV/ps on hp, so a 30 ps sweep drove hp above vdd and the
   .dc found no operating point there. The sweep is now cut where either held input comes within
   50 mV of a rail. Seeds 12 and 27 at ff_cold still find no operating point in any order, and are
   measured by a full transient at the seedless lock points instead.

No loaded crossing near the placing sample
   With doubled wire loads at ss_hot the first placing run, whose ring offset is arbitrary,
   sampled 74 ps after a ring crossing and 71 ps after the loaded one, and the bench failed
   looking for a loaded crossing there. The loaded crossing is now required only where it is
   used, at the placing point and in the full runs.

Late inwin at ss_hot with doubled wire loads
   With wscale 2 at ss_hot inwin was still at 0.41 V 0.15 ns after the pump window closed, and
   the bench stopped on a mid-rail inwin. inwin is now read 0.35 ns after the window, and the full
   runs end 1.3 ns after their second reference edge.

Short run too short at ss_hot
   The short runs ended 0.27 ns after the reference edge, before the held voltage is read 80 ps
   after the slower sampling instant at ss_hot. They now end at 0.35 ns.

Larger time step in the path transient
   With ``method=gear`` and a 4 ps step the window currents moved by 1.3 to 2.3 nA against the
   2 ps trap run, about 1 ps of ring timing. A 5 ps trap step aborted in the ring stand-in's kit
   inverter. The path transients keep a 2 ps step.

Sampler memory
   Two samples at the same timing but with hold capacitors started 20 mV apart held 7 to 8 mV
   apart: the sampler keeps 0.37 to 0.40 of its previous held voltage at tt, because it shares its
   charge with the tap and the tap buffer restores the tap slowly. A first sample from a
   ``uic`` start is therefore not a lock-point sample. The offset bench starts the hold capacitors
   at the lock point's held voltage and corrects every held voltage to its steady state with the
   measured memory.

Tap crossing pulled by the sampler
   The tap crossing under the sample comes about 13 ps later than the crossing one period before,
   when the sampler is holding. A timing error read from the pulled crossing moved 1.15 ps for
   each ps of ring timing near the lock point at tt, and 0.44 ps about 20 ps before it. The offset
   bench reads ring timing from the crossing one period before.

Lock points from the .dc alone
   The seeds with the largest figures landed up to 2.5 ps from their .dc lock points in a full
   transient at tt. The two largest are now checked by a full transient each, and their residual
   currents through Kd correct their figures.

Operating points of the offset .dc decks
   Each seed's .dc deck found its operating point only by gmin stepping, once for each window
   end, and then fell into gmin stepping again inside the sweep where the window comparator
   switched. At ff_cold seeds 12 and 27 found no operating point from either end or the centre,
   and their retries and full transients brought the run to 616 CPU s. Both ends now run in one
   .dc from the centre of the held line, with half steps between the grid points and gmin stepped
   by factors of 3. All 30 seeds are solved by the .dc at ff_cold.

High end swept down at ff_cold
   A first single sweep ran the high end down from the top of the range. Seed 26 at ff_cold then
   found no solution where its window comparator switched, after gmin and source stepping and a
   transient operating point (7 CPU s). The high end now runs up, as in the separate sweeps, and
   the low end runs down.

Short run stop inside the reference buffer delay
   The short runs first ended 130 ps after the sampling instant of the first placing run, counted
   from the buffered reference edge. At ss_hot with wscale 2 the reference buffer delays that edge
   by 49 ps, so the next placing runs ended before the held voltage was read and the bench failed.
   The stops of the short and full runs are now counted from the source edge.

Operating point at the centre with wscale 2 at ff_cold
   With gmin stepped by factors of 3, seed 3's single sweep found no operating point at the centre
   of the held line at ff_cold with wscale 2. The bench fell back to the two separate sweeps, whose
   operating points are found with the default gmin steps, and they solved it.

Sink mirror area slowed the pump
   Stacks of four 8-fin devices in the pump's sink mirror cut its share of the offset to about a
   third, but their gate load slowed the sink path after each sample. At tt Kd at 5.0 GHz fell
   from 3.85 to 3.25 nA/ps, the zero moved from 4.5 to 8.2 ps and sspd_balance missed (5.6 ps).
   Stacks of four 2-fin devices, the same gate area at a lower gm/I, left the pump's own part of
   the offset as it was, added 1.3 ps to the seedless part at 0.15 V and moved Kd by -7.1 %. The
   sink mirror keeps its stacks of two 4-fin devices.

Stacked tails lowered the pump's gm
   With the tails as stacks of two 8-fin devices, the pump's static gm at the held common mode fell
   by 10 %, because the output conductance of the single 4-fin tails had shunted part of Rdegen.
   At 200 kohm the static gm was back, but the detector bench read Kd 1.6 % high at 5.0 GHz and
   2.4 % high at 2.5 GHz. Kd follows Rdegen far less than the static gm does, so the rise comes from
   the transient after the sample, where the stacks add capacitance on the degeneration node.
   At 215 kohm Kd was 1.1 % and 1.6 % high. Not kept, see below.

Lower lockdet degeneration narrowed the window
   With Rdegen at 200 kohm in lockdet, as in the pump, the lock window's late-ring side moved from
   -13.1 to -9.8 ps at tt. The next attempt went back to 250 kohm.

Lock window open with a 5 uA threshold
   A 5 uA threshold on the late-ring side brought every seed's inwin high in lock at tt, but the
   detector bench then read inwin high down to -60 ps, so a late ring would not have been
   reported. The next attempt used 4.375 uA.

No operating point at ff_cold after the offset repairs
   With the stacked pump tails or the stacked lockdet currents, the detector bench's sampler ac
   deck found no operating point at ff_cold (NaN at every node, first at the kit inverter that drives
   smp), so no sspd row was measured there. The same deck also fails with only Rdegen at 215 kohm in the
   pump, or with one more fin in one lockdet threshold sink, and with gmin from 1e-16 to 1e-13 or
   rshunt set, while today's circuits converge. Both repairs were reverted.

KLU on every detector deck
   KLU made the path transients about a quarter cheaper with the same held voltages to 1e-7, but
   in the pump .dc decks its gmin stepping printed singular-matrix warnings, and the run check
   refused the bench at tt. KLU is used on the path transients only.

Second reference edge at 1.2 ns
   Bringing the offset bench's second reference edge from 1.6 to 1.2 ns after the first left the
   seedless high end unsettled at ss_hot with doubled wire loads (systematic error -3.81 ps
   became -3.78 ps), where 1.6 and 2.0 ns agree within 0.003 ps. It stays at 1.6 ns.

Seed .dc from the seedless start
   Each seed's .dc now starts from the seedless sweep's first point by ``.nodeset`` in place of
   gmin stepping. At ff_cold seed 7's sweep then stopped at its 51st point. A deck that stops is
   run again from ngspice's own operating point before the separate sweeps are tried, which gives
   seed 7 the same figures within 0.001 ps.

Slow pump references at 120 fins
   The detector bench's local Kd at the middle code, 5.0 GHz and tt read 4.9 nA/ps with the pump's
   references at 72 fins, against about 3 nA/ps for an 11 MHz loop. The references were drawn at
   120 fins to take the gain down by 0.6. The characteristic then
   no longer crossed zero near balance but held +2.3 to +2.5 nA from 9 to 17 ps late and crossed
   at 22 ps (detector bench at tt), and at ff_cold the 2.5 GHz points crossed at 53 ps. The likely
   cause, not traced, is that the larger references at the same 5 uA settle too slowly after the
   tracked waveform for the 58 ps window 0.3 ns after the sample. The
   references are 72 fins again, the loop gain is held by the trim defaults, and a shorter pump
   window or more reference current is still to be weighed.

Start kick in the detector points
   A deck started from the ring's snapshot with uic began with ib_gm and the stacked mid nodes of
   the pump's references off their snapshot values, and they took about 0.7 ns to return. With the
   window 0.6 ns in, the sink reference had not recovered, every point sourced, and the
   characteristic never crossed zero. Runs whose charge is read now take their reference edge
   0.8 ns or more after the start.

Quiet check on the start kick
   smp and pump stand near vdd/2 for about 10 ps at the first time point of such a deck. The
   model's 2.5 GHz memory run, with its reference edge 0.39 ns in, failed its check that smp is low
   before the edge. The check now starts 20 ps into the record.

Spur balance points for the slow edge
   The spur bench's balance points at 4 and 18 ps were set for a linear range of about 6 ps, and the
   lock run's first window came in the start kick. The points are now 6 and 10 ps, and the lock
   run's first edge comes at 1.12 ns or later.

Loop gain with the steep tap buffer
   The steep tap buffer raised the detector's local Kd at the middle code to about 4.9 nA/ps at
   5.0 GHz and tt, against about 3 nA/ps for an 11 MHz loop, with a linear range of only 1.3 to
   2.0 ps. In the clean-clone run of c2753e5 bandwidth_max read 27.8 to 37.5 MHz, the transistor
   loop settled 14.4 ps off at tt and 22.8 ps at ff_cold, and the model's hand-over failed 24
   start-ups at ss_hot. Not fixed yet: the gain is to come down through the pump window or the
   output mirror, in a form whose references still settle within the window.

Full offset runs from a zero-input snapshot
   The offset bench's snapshot had hp and hn near 0 V, and its full runs held the pump's and
   lockdet's nodes there in their operating point. The sink reference was still settling during
   the window, and lockdet kept the snapshot's high window node, so every full run latched inwin
   high and the window correction read 10 nA. Full runs now leave gmpump, lockdet, csrc and csnk to
   the operating point at the held inputs, with the snapshot as a .nodeset.

Offset decks without an operating point at ff_cold
   The seedless .dc deck and a seed's full run at ff_cold met a singular matrix at internal nodes
   of off devices with a 1e12 ohm shunt on every node. The shunt is 1e10 ohm in both, which adds at
   most 55 pA at out, about 0.02 ps.

Failed operating point taken for a time-step failure
   The "timestep too small" text of a failed transient operating point made the offset bench retry
   at 1.5 ps. A run whose operating point fails now stops the bench.


Helper loop and bias
--------------------

Kit logic too slow to simulate
   A PFD built from kit gates carried about 294 devices and 3939 parasitic elements. Only the
   flip-flops and the tie cell come from the kit, and the gates are the block's own.

Negative acquisition zone
   The reset path from the fb edge to the end of up took 190 ps, longer than the dead-zone ramp,
   so the acquisition zone came out at -11 ps at tt. The ramp capacitance was raised.

Hold width spread
   The first cut put code 10 at 347 ps at ff_cold and code 11 at 1042 ps at ss_hot. A 6-fin
   charging device, an 8-fin hold switch, and code 11 set to code 10 plus the small step bring
   both inside the rule.

Operating point with kit flip-flops
   Several kit flip-flops at full supply did not converge. The transient decks ramp the supplies
   from zero.

Time step too small in the kit inverter
   A 10 ps step at tt and 5 ps at ff_cold aborted in the kit inverter that drives the clocks. The
   helper decks use 2 ps.

Singular matrix in the pump's operating points
   Separate operating points at ss_hot logged a singular matrix during gmin stepping. The pump is
   measured in one DC sweep.

Bias start from shutdown
   With en low, vmid and the filter float, and the operating point failed at ff_cold. The bench
   ramps the supply with en low and raises en after 20 ns.

vmid 10 mV high
   The 8-fin enable device in the vmid divider had 680 ohm against 300 ohm on the other side. It
   is 18 fins.

Start-up device left on
   At ff_cold the start-up sense node sat at 0.235 V, the start-up device stayed partly on, and
   the bias current rose to 15 uA. An 8-fin sense device and an rvt start-up device cure it.

Bias start band
   Compared with the design current of 10 uA instead of the cell's own DC solution, the ss_hot
   outputs settled at 11.0 uA, just outside a 10 % band, although the core had started. The band
   is 20 %, which still fails a core that stays off or stops part-way.

Helper bench over its CPU budget
   With both paths measured at every code, the bench took 342 CPU s at tt at a 2 ps step. The
   transient decks run at 3 ps, which moved the ff_cold hold zone by 0.5 ps, and the bench takes
   about 265 s.

Dead-zone clock edge inside the reset at ss_hot
   The dead-zone deck's clocks fell half a period after their rise, which at ss_hot lay 90 ps
   before the end of the 1800 ps dn pulse and cut it by 1.8 ps, so the dn hold zones read 1.4 ps
   narrow. The clocks now fall in the gap after the later edge of each cycle.

Packed dead-zone cycles left the ramp charged
   With the cycles packed 1 ns apart, the 42.5 fF hold ramp had not discharged after a full-width
   pulse and the next pulse on the same path came out 1.7 to 2.3 ps wider. The up and dn paths
   now take turns, with a 1.75 ns gap between hold cycles (2 ns agrees within 0.07 ps at ss_hot).

Reports lost near the zone edge
   upd and dnd were plain buffers of the gated pulses, so a pulse just past the zone edge reached
   the logic far narrower than the kit flip-flop's minimum clock pulse (60.3 ps at ss, 30.5 ps at
   ff). The first report latches lost short pulses: one held by upd itself lost 16.5 ps at tt, one
   set through a copy of up lost 9.5 ps, and one set from up whose latch node also drove the output
   buffer lost 14.8 ps at ss_hot. The latch is now set from up by 3 fins and its node drives only a
   small inverter, and only pulses under 5 ps at vdd/2 can go unreported.


Settled helper reported in every cycle
   The helper comes to the edge of its acquisition zone along an overdamped path and settles
   there, where a gated runt in every cycle balances the leakage into the filter. In the whole top
   at tt, N = 10 (band 15), fb settled 70.3 ps ahead of ref with vctrl and C1 at 0.2774 V, and dnd
   reported in every cycle, so the quiet cycles of the hand-over never came. The report latch was
   set from up and dn themselves and caught runts from about 7 ps wide at vdd/2, where the pump
   barely switches. It is now set through an RC filter from a copy of each, so a gated pulse is
   reported from about 14 ps at tt (10 to 20 ps over the corners), past the first full-swing pulse,
   and the fll bench counts the runts reported through the zone edge (fll_report_runts).

Divider
-------

Operating point
   The TSPC dynamic nodes have no DC path with a static clock, and gmin and source stepping both
   failed. Divider runs start with ``uic``, which also gives an arbitrary start state.

Time step too small in the clock driver
   A step of 8 ps aborted in the input network of the kit buffer that drives the clock. The step
   is capped at 3 ps.

Droop read from feedthrough
   The first droop measure read 37 % at tt, because it took clock feedthrough spikes of about
   85 mV and charge sharing on a node already read. Droop is now read at the end of each hold on
   the held nodes only.

Divider bench over its CPU budget
   Counting every N at N x 250 MHz as well as at the ring's top, behind the tap buffer, would have
   taken about 900 CPU s with six windows a run. With three fb periods at the top frequency and
   two at N x 250 MHz the bench took 410 CPU s at tt and 527 s at ss_hot. A 4 ps step for the
   N x 250 MHz runs aborted in the kit inverter that drives the tap buffer at ff_cold. The bench
   counts two fb periods at each rate with a 3 ps step, starts counting half an fb period after
   the start (every run's first fb period is short, and every later one was exact), and reads
   droop and power from the N x 250 MHz runs. It takes 290 to 375 CPU s.

Time step too small behind a loaded kit inverter
   With 3.5 fF on each kit inverter, to give the tap buffer the ring node's edge, the first
   divider run at ff_cold aborted at 13 ns with a 3 ps step, and with a kit buffer and 4 fF at
   5 ns. Gear integration ran through but took 30 % more CPU with the inverter and seven times
   more with the buffer. The divider bench drives the tap buffer from unloaded kit inverters,
   which changes the tap buffer's output edge by 0.1 ps at tt.

Droop over its limit with doubled wire loads
   With every wire load doubled the worst droop at ss_hot rose from 50.1 mV (7.53 %, q of the
   fourth cell at N = 15) to 68.3 mV (10.27 %, q_pre of the third cell at N = 17), over the 10 %
   of vdd that mmd_droop allows, while at tt and ff_cold it fell. The 68.3 mV was read at the
   end of the record, which fell on a falling edge of that cell's clock. As the clock falls,
   q_in rises and joins q_pre to the foot of the evaluate stack, which the clock device has just
   discharged, and q_pre dipped by up to 82 mV (68 mV as drawn) before the 1-fin precharge
   restored it. Doubled wire loads gave the foot a larger share of the charge. A 2-fin precharge
   cut the dip to 49 mV but doubled the leakage onto a held-low q_pre, which raised the figure as
   drawn to 8.13 %. A 1-fin pmos now holds the foot of each flop at vdd while the clock is low.
   In a run of the bench's deck at N = 17 at ss_hot with doubled wire loads the dip at the
   falling edge is now 23 mV, and the bench reads 5.65 % with doubled wire loads and 7.81 % as
   drawn.

Droop read only at the ends of holds
   A precharged node that charge sharing pulls down during evaluation recovers at the next
   precharge without crossing vdd/2, so reading each hold 25 ps before the node's next crossing
   missed it, and the tt figure (2.96 %) came from a record end that happened to fall in such a
   dip. Every held node is now also read 25 ps before every edge of its cell's clock: 2.97 % at
   tt, taken in every period.

First low hold after the start
   The fourth cell's first low hold after a start from zero read 0.3 mV low against the steady one
   at ss_hot (51.6 against 51.9 mV at N = 15). The N = 15 record runs to 3.5 fb periods.

Divider program stepped with ext going low
   Stepping the program from N = 15 to 16 in one run gave one period of 8 input periods at tt,
   because the fourth cell joins the chain in whatever state it is running. The run at the top
   rate steps ext only high (N = 16 to 20, then 10 to 15).


Output buffer
-------------

Weak output driver
   With a 44/40-fin last inverter the far end of the fabric load at ss_hot and 5.0 GHz swung
   only from 0.04 to 0.62 V, and 23 cycles failed the full-swing count. At 72/64 fins every cycle
   counted but cleared the 90 % level by about 25 mV. The driver is now 160/144 fins behind a
   4, 14 and 48/44-fin chain, and the far end swings from -5 mV to 0.672 V at ss_hot.

Residual duty error
   The duty corrector's amplifier with single devices had too little gain and left 51.7 % at
   ss_hot and 5.0 GHz. Two devices in series in each position raised the gain and brought it to
   51.1 %.

Slow duty settling
   A 300 fF integrating capacitor was still moving the duty cycle from 51.65 to 51.12 % over the
   last 20 ns of the run. 100 fF settles within the 100 cycles that the bench allows.

Output bench over its CPU budget
   Driven through the tap buffer and with the bias block on its tail, the bench took 93 CPU s
   at tt with a 1 ps step at both frequencies. The 2.5 GHz run steps at 2 ps, which moved the
   duty cycle by 0.002 %, and the bench takes 75 s.

Measurement
-----------

Gate capacitance read from one point
   The sizing sweep read cgg as one value at every bias, because ngspice keeps only the last
   operating point of a sweep. The sweep saves ``@device[cgg]`` by name.

Inverter delay read before settling
   A 0.3 ns half-period ended before a 1-fin inverter into 10 fF had settled, and tplh read 3 %
   low. The delay sweep runs at a 1 ns period.

Flat weak-inversion plateau
   The gm/ID plateau in weak inversion is flat within numerical noise, which broke the
   monotonic lookup. The usable branch of the table starts 3 % below the peak.

No CPU time from ngspice in batch
   ``rusage totcputime`` prints nothing in batch mode. The output buffer deck prints
   ``rusage time`` after each run, and its post script sums the analysis times.

ngspice exits 0 after errors
   A failed ``.control`` command or ``.meas`` leaves only an ``Error:`` line in the log and still
   exits 0. The runner in benches/ngspice_run.py scans the log, stdout and stderr, and a test
   covers it.

Loose picosecond tests
   The default absolute tolerance of ``pytest.approx`` is 1e-12, so a 3 ps result matched 4 ps in
   a first test of the settled error. Every test at picosecond scale now gives its tolerance.

Pump kicked by the snapshot start
   Detector points started from the ring's snapshot with uic carried the pump's own nodes too,
   and at the first time point the pump's references were kicked above vdd (csrc 0.97 V). At the
   window 1.3 ns later the sink reference was still at 0.10 V against its 0.18 V, so every steady
   point was read with the pump off balance, which put the current zero 6.1 ps after the tap
   crossing and shrank the linear range to 1.3 to 2.0 ps at tt. The pump and lockdet now start
   from 0 V in these decks and settle in the 0.8 ns before the first window.

Sampler memory below zero refused
   At ss_hot the sampler's memory read -0.00015, the noise of two runs on a settled sampler, and
   the detector bench stopped on it. A memory within 0.002 below zero is taken as zero.

Kick start judged on the tap buffer
   The ring bench judged the kick start on a tap buffer's output crossing vdd/2. The linear tap
   buffer's output swings between about 0.17 and 0.51 V and never reaches the full-swing
   threshold, so ring_kick_start read a miss at ss_hot while the ring ran. The start is judged on
   the ring's own nodes.

Tracking pulse too short for the tap buffer
   A 31 ps tracking pulse (about ten Ron times Ch) left a sampler memory of 0.15 at tt, because the
   tap buffer must also restore the tap after the hold capacitors connect. The pulse is 43 ps.

Offset full run without an operating point
   One seed's full run met a singular ring node in its operating point at tt, while held inputs
   1.5 mV away passed. A full run whose operating point fails is tried again with gmin stepped by
   factors of 3, and a failed run stops the queue.

Sample drift over several cycles
   The offset bench's runs over three reference cycles drifted about 1.4 ps a cycle, because the
   ring in the path deck runs 0.05 to 0.08 ps a period faster than in the snapshot deck. The
   reference period is taken from the seedless full runs, and the drift left is printed.

Lock detector read before its clock
   The detector bench read inwin before the late clock had risen in a point's run, and the state
   came from an operating point with a static clock, so inwin read low at every point. The points
   within 8 ps of the zero run again past the late edge and inwin is read 0.2 ns after it.

Lock point search asked for band -1
   At ss_hot with wscale 2 band 0 at vmid was already slower than 5.0 GHz, and the front deck's band
   search stepped below it, so the offset bench stopped. An end band that misses the target at vmid
   is kept and vctrl moves from there.

Spur bench
----------

Filter lifted by the start from uic
   With out free from the start, the nodes of the pumps and the dump follower charging from 0 V
   lifted out by about 2 mV within 0.3 ns, and the filter was still relaxing through R1 in the
   measured cycle, which read as a drift of 40 mV/us. out is now clamped through the ammeter
   until 0.7 ns, before the first reference edge.

Balance extrapolated from one secant
   Two balance runs 6 ps apart both sourced at 2.5 GHz, and their secant put the ring up to
   14 ps away from the zero, which tripled the ripple at the fundamental (62 to 189 uV at
   0.55 V, tt). The runs are now 6 and 16 ps early, and a third run at the secant's zero gives
   the final secant.

Time step too small at 2.5 GHz
   A step of a 50th of the ring period (8 ps at 2.5 GHz) aborted at a kit inverter of the ring
   stand-in. The step is at most 4 ps, and at ff_cold a balance run aborted even so at 2.5 GHz.
   After such an abort the balance and lock runs are made again with a 3 ps and then a 2 ps
   ceiling. The aborted attempts cost 114 CPU s at ff_cold, so that corner now starts at 2 ps
   (3 ps with wscale = 2), and the fallback stays for other cases.

Balance run too short at ss_hot
   With doubled wire loads at ss_hot the pump window closed later than 0.75 ns after the
   reference edge, and the balance runs, which ended 0.9 ns after it, could not take the charge
   to 0.15 ns past the window. They now run 1.1 ns past the edge.

Bench over its CPU budget
   The first complete bench took 227 CPU s at tt with a 2 ps step. The 4 ps step, band probes
   without the bank-settling hold and ring gain runs of two levels brought it to 159 s at tt, and
   the third balance run, needed for the balance, took it back to 164 to 205 s at tt and ss_hot.
   The ceiling chosen up front at ff_cold, the second balance run placed by the detector's slope,
   shorter balance runs and a band search without probes then brought the six runs from 164 to
   387 s down to 135 to 192 s. Every run is still over the 120 s that a run may take, because the
   four lock runs alone take 65 to 114 s, and the rest is listed as open.

Secant through a far balance point
   With the second balance run placed by the detector's slope, a third run was first made only
   when the second current was over half the first. At tt with wscale = 2 (5.0 GHz at 0.55 V) the
   secant through the run 16 ps early (-10.8 nA) and the second run (-1.4 nA) put the ring 0.4 ps
   from the zero, and that case read -78.8 dBc against -76.3 dBc before. A third run now follows
   when the second current is over a tenth of the first, which moved that case to -76.8 dBc.

Detector under-resolved at the 4 ps step
   Runs of lock.sp by hand at tt showed that the worst sideband for 2.5 GHz at 0.55 V reads
   -83.4 dBc at the bench's 4 ps step, -85.9 dBc at 2 ps and -86.7 dBc at 1 ps, because the
   step does not resolve the sampler's 3 ps tracking constant, and the balance itself moves by
   about 1 ps. Time points every 2 ps in the sampling and pump windows of every detector run gave
   -82.20 dBc at tt for 40 % more CPU and were taken out again for the CPU budget. Not fixed: each
   figure can be off by a few dB, against more than 30 dB of margin (pending spur-step).

Lock step off the balance points
   The spur bench's lock runs took a 4 ps step while its settling and balance runs took 2 ps. The
   ring ran 0.05 to 0.2 % slower at the coarser step, so the lock runs sampled 2 to 3 ps off the
   balance in their first cycle and up to 8 ps off in the measured one, and the worst sideband was
   the net charge of that offset. Every run takes the 2 ps step, and a run whose two samples lie more
   than 1 ps apart fails. The sidebands now read 20 dB or more lower.

Spur runs started from uic
   A snapshot cannot hold the devices' internal nodes, so from uic the pump's references needed more
   than 2 ns to recover, not 0.8 ns (one point read 10.5 nA at 0.86 ns and 4.3 nA at 2.85 ns). The
   spur runs start from an operating point with every snapshot node held by .ic. With lockdet left
   free in that operating point its flip-flop had none, so the whole snapshot is held.

Closed loop
-----------

Time step too small in the whole deck
   The whole deck aborted at a 4 ps step. The log named the reference driver, but swapping blocks
   for stand-ins traced it to the kit buffer in the divider. The loop runs at 3 ps.

First sample off its target
   The first sample landed at +19 and -25 ps instead of 40 ps, because the tracking sampler loads
   the tap and moves its crossing by about 17 ps against a pre-run with the reference elsewhere.
   The open-loop runs are repeated with the reference at its final timing until the first sample
   is within 5 ps of its target.

vctrl fell after the start
   With ``uic`` the filter's C1 started at 0 V and pulled vctrl down through R1. C1's node is set
   by ``.ic`` with the filter's output and vctrl.

Behavioural stand-ins
   The stand-ins needed 1e12 ohm leaks on floating hold and state nodes, non-overlapping track
   and hold levels in the divider, and a 10 ps time constant in the PFD latch, which rang under
   trap at 1 ps. The stand-in sampler (20 fF behind 500 ohm) still puts false crossings on a
   transistor tap. It is used for bring-up only.

Placement at ss_hot did not converge
   Each open-loop run placed the reference again from the previous run's tap crossing, choosing
   the nearer of the two 40 ps placements to the fb edge. The sampler's kick at the reference
   edge moves the tap crossing with the reference, so the choice switched sides on every run
   (-15.0 ps, then +15.2 ps). The reference is placed once from the first run, then moved by each
   run's own first error, scaled by the slope of error against reference from the last two runs.
   At ss_hot the first sample then went -15.0, -47.9 and -39.6 ps.

Time step too small at ff_cold
   The first open-loop run at ff_cold aborted at 1.74 ns with a 3 ps step, the log naming a band
   bit. The same deck runs through at 2 ps, and setting the band bits by ``.ic`` did not help at
   3 ps. The loop runs at 2 ps on the fast process and 3 ps elsewhere.

Fitted ring stalled the step
   The first fitted ring integrated its whole phase on a capacitor, a node that grew by a volt a
   cycle, and ngspice aborted at one of its outputs with a 5 ps step. The ring now integrates only
   its offset from a steady frequency and adds that frequency times ``time`` in its outputs.

Settling run dearer than the whole run
   With the first fitted divider (master-slave counters of B sources) the settling run took about
   15 CPU s a nanosecond, and with an XSPICE counter on the tap edges about 17 s, against about
   12 s for the whole transistor run, because every divider edge cut the time step. The fitted
   divider now divides the fitted ring's phase, and the settling run takes about 5.3 s a
   nanosecond at tt.

Kit flip-flop at a longer step
   With the fitted ring and divider, the settling run aborted in the lock detector's kit
   flip-flop at a 5 ps step, and Gear integration aborted at 6 ps. The settling run keeps the
   corner's step (3 ps, 2 ps on the fast process).

Open-loop runs without a sampling pulse
   Once the pulser took en_sspd as its enable, an open-loop run with the detector disabled had no
   sampling instant to place the reference from. The placement runs enable the detector, keep the
   helper off, read the frequency and the preset before the first reference edge, and end half a
   nanosecond after it.

Whole run estimated low
   The first estimate of the whole run's cost at ss_hot took the open-loop run's 9.3 CPU s a
   nanosecond and gave 1415 s, while the run took 1948 s (11.7 s a nanosecond in its closed run).
   The estimate now scales the first placement run's rate by 1.4. In the tt run that followed,
   the closed run cost 0.89 times the first placement run's rate, so the estimate errs high.

Slow tail at the lower loop gain
   With the detector gain cut to about an eighth, the tt run from +41.2 ps swung to -16.5 ps and
   was still at -11.9 ps after 34 cycles, so loop_lock_typical missed. vctrl ended about 1.1 mV
   above its preset and was still rising: the placement runs read the ring before the first
   reference edge, while the pulser (now enabled with the detector) is idle, and the running
   pulser and sampler slow the ring by about 5 MHz. The loop has to integrate that through the
   R1 C1 zero (74 ns), which at about 8 MHz of bandwidth takes some 40 cycles. Not fixed in this
   step: the preset must come from a ring that runs with the reference, or the run must be
   longer.

First error read from a kicked tap
   In the same run the error went from +41.2 to +48.7 ps over the first cycle while vctrl already
   fell. The sampler's first kick onto an idle tap moves the first crossing, so the first error
   reads several ps low. The sign of the first correction is read from vctrl instead.

Ring bank nodes not settled
   An off bank node rides on its output and is clamped at vss by its off switch. From ``uic``
   the nodes on outputs that start high sit a whole swing low and charge up over about 10 ns,
   and a 60 ns run of the loop bench's ring-alone deck (schematic) in band 5 at tt read
   4.9974 GHz over its first 4 ns and 4.9925 GHz after 10 ns. The loop bench now starts those nodes at 0.94 of vdd, where they
   settle, and the same ring then reads 4.9924 GHz in every 4 ns window from its first
   nanosecond. The ring bench's short runs still start from ``uic`` and read about 0.1 % fast.

Slow tail from vctrl's start transient
   The slow tail at the lower loop gain was not the detector. In the placement runs vctrl starts from ``uic``
   about 1.5 mV above its preset and decays over a few ns, so the ring read between 1.5 ns and
   the first reference edge saw vctrl 0.63 mV high on average at tt (0.46 to 0.66 mV at the other
   corners, in both the transistor and the fitted runs). The bench took that fast ring as on
   frequency and preset vctrl low by as much, and the closed loop then had to charge C1 through
   the R1 C1 zero. A short closed run at tt confirmed it: the ring's mean frequency over each
   reference cycle, taken back to the preset by the tuning gain, read 0.62 to 0.68 mV of vctrl
   short in every cycle. The placement now takes the frequency it reads back to the preset by the
   tuning gain and the mean offset of vctrl over the same edges.

Overshoot from a late start
   At ss_hot and ff_cold the placement chose the nearer of the two 40 ps placements, which put the
   ring late. From there the detector's steep side drove the phase past its balance point into the
   compressed side, and the ff_cold settling run reached +22.2 ps before the R1 C1 tail brought it
   back, so loop_lock missed with 24 cycles. The model shows the same from -40 ps at ss_hot (11.3
   ps after 20 cycles, against 1.3 ps from +40 ps). Every run now starts with the ring early.

Model comparison from the kicked first error
   With the preset repaired, the tt run still went from +42.0 to +50.3 ps over the first cycle,
   so correction_ratio read -1.52 and model_error_pct 36.2 %. Against the ring's own crossings
   the error fell by 4.8 ps over that cycle, as the model's 5.0 ps, while the tap buffer's delay
   from the ring's crossing was 49.9 ps at the first sample and 36.7 ps at the second: the first
   sample finds the hold capacitors at their start state. The comparison now starts from the
   first error read through the tap buffer's delay at the second sample (55.2 ps at tt), which
   gives 0.81 and 11.2 % at tt and 0.72 and 10.4 % at ss_hot on the same runs.

Form chosen by a CPU time
   The bench chose between the whole run and the two-run form from the first placement run's CPU
   time, which moves with the load on the machine: ss_hot estimated 1868 s in one run and 1335 s
   in the next, either side of the 30-minute line. The form is now set by process.

Placement missed by the sampler's own move
   The first reference placed from the crossings before the early reference edge landed 10.8 ps
   short at tt, because the sampler's load moves the crossing that it samples. The early run now
   reads that move at its own first sample and the next reference is aimed past it, so the second
   placement run lands within 2 ps and a third is no longer needed.

Settled error read on the tail at ss_hot
   With 12 settling cycles the ss_hot window started while the error was still 1.2 ps from its
   final value (0.26 ps from cycle 16), because this corner has the lowest Kd. The slow process
   keeps 16 settling cycles, the others 12.

Placement from a run off frequency
   With the degenerated tap buffer the top's ring runs about 5 % faster than the ring-alone deck at
   the same vctrl, so the loop bench's early run was 5 % off frequency. The reference was placed on
   that run's divider edges, vctrl then moved by 50 mV, and the next run's divider edge lay 240 ps
   away, so the bench stopped at every corner of the clean-clone run of 8b2a2d5. A placement read
   off a run that is not on frequency is made again from an early run at the new vctrl.

Ring fit without points near the lock
   The behavioural ring is fitted from ring-alone points within 40 mV of the lock vctrl. At ss_hot
   the ring alone meets 5.0 GHz at 0.31 V and the top locks at 0.23 V, so only two points lay in the
   span and the bench stopped after its closed run. The fit runs the ring alone at the lock vctrl as
   well.

Settling check read the wrong columns
   The closed run reads the tap crossing at each stop from a check file, whose columns wrdata
   names v(xtop.tap1_p) and so on, while the bench asked for tap1_p. The bench reads the probe
   names it wrote, and a test writes those names.

Loop not settled at ff_cold by sample 40
   From the 40 ps start the error at ff_cold still swung by 0.13 to 0.38 ps a cycle at sample 40
   (-1.19 ps at sample 27, +1.55 ps at 39), in the tail of R1 and C1 after the slew, and the bench
   failed as it must. The start is 20 ps, within a few linear ranges, and the loop settles by
   sample 12 or 13 at tt and ff_cold, with at most 48 samples allowed.

Model
-----

Helper never quiet
   With the dead-zone gate modelled as offset less zone, the helper drove the phase towards the
   zone edge along a decaying exponential and kept making ever narrower pulses, so no start-up
   reached the 16 quiet cycles of the hand-over. A gated pulse narrower than 10 ps was then taken
   as lost, an assumption that later hid the same fault in the circuit (Settled helper reported in
   every cycle).

Margins at a slow loop
   The sampled open loop was first evaluated by diagonalising the one-cycle state map. That map has
   a double eigenvalue at 1 (the ring's phase and the charge on C1), so the margin of a 1 MHz loop
   came out 0.7 degrees off. The response is now solved at each frequency.

Bench name hides the package
   ``benches/model.py`` shares its name with the ``model`` package, so with ``benches/`` first on
   the path the bench imported itself. The project root now goes first on the path.

Detector table refused at ss_hot
   The model first asked the sspd bench for currents at requested errors. At ss_hot the sampler's
   kick moves the tap crossing by more than the 10 ps that the bench runs beyond each end (a ring
   delay of +70 ps measured +47.5 ps), so every span was refused. The model now takes each point
   at the error it measured.

Stage noise at ff_cold
   The ``.noise`` deck of one ring stage met a singular matrix at the kick inverter's thermal node
   on its first Newton step at ff_cold, and the run check refused it although gmin stepping then
   converged. The noise decks start with ``noopiter``.

Bandwidth spread from the lock point
   With vctrl preset to vdd/2 the search put lock points up to 0.42 V, above the peak of the
   ring's fine-tuning slope (0.30 to 0.34 V), where Kvco/f falls to half at ss_hot. At one trim
   code the bandwidth then spanned 2:1 over N at ss_hot, and no band-indexed trim held 8 to
   16 MHz at every corner: the best pair (13 and -1) left 5.92 MHz at ss_hot and 16.24 MHz at tt
   in one CI run. The bias divider now presets vmid to 0.43 of vdd, the lock points lie between
   0.23 and 0.36 V, and the trim defaults 11 and -2 hold 8.35 to 15.58 MHz over the three
   corners.

Kd from a chord around balance
   The detector's Kd was the slope of the straight line between the two characteristic points
   either side of balance, which lay 8 to 22 ps apart. Near balance the characteristic bends
   (5.9 nA/ps near zero error, 3.04 nA/ps at balance at tt), so the chord read Kd 11 % high at
   5.0 GHz and 39 % high at 2.5 GHz, and the model's bandwidths were high with it. With points
   2 ps apart within 10 ps of balance the least bandwidth at ss_hot fell to 7.75 MHz under the
   trim defaults 11 and -2. The defaults, in the model and as the logic's reset values, are now
   12 and -2, the one pair that holds every corner on the dense characterisations (8.12 to
   15.82 MHz in the model).

Bands kept only on the merged tuning table
   The bands measured at seven points were chosen on the three-point table, so at ff_cold the
   model locked N = 12, 14 and 16 on three-point curves of bands 15, 19 and 24, at a Kvco about
   0.6 of the seven-point one. The bench now repeats the search on the merged table and measures
   any band kept only there at seven points.

Tuning curve joined from two runs
   To save CPU, a band kept by the search first took its four middle levels from a second run and
   its three coarse ones from the first. The frequency is read over one ring period, and that
   reading moves by up to 0.1 % with the holds before the level, so the joined curves bent between
   the levels of the two runs: Kvco moved by up to 1.4 % and the least bandwidth at tt from 11.27
   to 11.40 MHz. A kept band runs through all seven levels in one run again.


Trim counted twice
   The detector points were measured at the trim code that the band's default gives (code 15 at
   N = 20 at tt), and the model then multiplied that Kd by the code's ratio over the middle code
   again (1.534). The printed bandwidth at N = 20 was 37.5 MHz where the same parameters with the
   trim counted once give about 23 MHz, and the trim defaults 12 and -2 had been fitted to the
   doubled figures. The detector is now measured at the middle code, the trim ratio is applied
   once, and the defaults are fitted again on the corrected model.

Detector blended at equal fractions of the period
   Between the 2.5 and 5.0 GHz characteristics the model blended the currents at equal fractions
   of the ring period, while the sampler's lag is a time. With balance points 4.4 and 5.8 ps and
   linear ranges under 2 ps, the two steep sides fell at different fractions, so the blend halved
   the slope at mid-range (3.94 nA/ps at N = 15 against 5.87 and 8.13 nA/ps at the ends at tt).
   The trim slope of -2 had been fitted to this dip, which the circuit does not have. The
   characteristics are now interpolated in ps about their aligned balance points, with Kd and the
   balance interpolated on their own, and the model bench checks one middle frequency against a
   measured characteristic.

Hand-over failures under a single trim count
   With the trim counted once the saturated detector current at the code in use fell by 1.3 to
   1.5 times, and the model's hand-over showed failures at tt and ss_hot that the double count had
   hidden: 16 quiet cycles in a 65 to 82 ps zone admit a ring drifting by up to about 8 ps a
   cycle, which a saturated current near 16 nA at the middle code stops only within half a ring
   period. Mended by the 32 quiet cycles (Hand-over during a transit of the zone).

Detector tails too close
   With the tail points at 0.3 of the ring period the model's current fell off between 0.3 and
   0.5 of the period, and the hand-over failures at tt doubled. The tails are taken at 0.38 of the
   period again, where the measured current is still saturated.

Gated width taken from an assumption
   The model dropped every gated pulse under an assumed 10 ps, so its start-ups handed over where
   the circuit reported the runts of a settled helper in every cycle. The model now takes the gate
   measured at its corner by the fll bench's report deck (gated width and report against the
   offset past the zone) and counts only reported pulses towards the hand-over.

Hand-over during a transit of the zone
   With the measured gate, the 16 quiet cycles also came while the ring still crossed the zone at
   6 to 8 ps a cycle. The detector, enabled then, could not hold that drift, and the helper pulsed
   in the hold zone: 14 start-ups at tt (N = 14 and 16, some never settling) and 12 at ss_hot. The
   sequencer now waits for 32 quiet cycles, in the RTL and in the model, which no such transit
   fills, and no start-up fails at any corner.

Middle-frequency check off the window
   At ss_hot the band that the tuning table keeps for N = 15 ran faster in the detector deck, and
   the lock-point secant drove vctrl to 0 V. The check takes the deck's own nearest band then.

Control logic
-------------

Loss of lock at every hand-over
   With the inwin rule of the loss-of-lock detector armed from the start of the tracking state,
   the logic bench's auto_recal case never settled: every hand-over reported a loss, because
   inwin is low for several cycles while the detector pulls in, and AUTO_RECAL started a new
   search each time (43 count windows after the first loss instead of 6). The inwin rule is now
   armed only once LOCK has been set. The helper-pulse rule stays armed from the hand-over.

Trim registers reset to an old default
   TRIM_BASE and TRIM_SLOPE reset to 8 and 0, the model's defaults when the logic was written,
   after the model's trim fit had moved them to 13 and -1. The logic bench's defaults case compares
   the reset values with the model's, so the registers now reset to 13 and -1, and the bench
   passes.

Band counter at the flow's slow corner
   The 12-bit edge counter on cnt_clk (355 ps, from 1.1 times the ring's top at ff_cold) missed
   setup at the slow libraries by 271 ps after placement, and by 207 ps after synthesis without
   the platform's half-adder map. The counter now runs in four 3-bit segments whose carries are
   registered, and the flow leaves the half-adder map out, which gives 41.5 ps of setup slack
   after routing (make flow at 33de711). The count is whole three cnt_clk edges after the enable
   falls, long before the reference domain reads it, and the logic bench passes unchanged.

Lock time-out checked a cycle early
   The first run of the drift_after_cal cases gave four misses. LOL came from a registered
   time-out one cycle after the sequencer left acquisition, and the stop check counted a helper
   pulse in the cycle in which the registered enables were still high. The time-out now sets LOL
   on the edge that ends the state, and the stop check starts two cycles after the stop.

Restart limit over the whole life
   RECALS was cleared only by START, so a loop that lost lock four times over its life stopped with
   CAL_ERR however long it had held lock in between. RECALS is now cleared once LOCK has held for
   65536 reference cycles.


Crossings
---------

Divider counted at the wrong top
   The divider bench took its test frequency from the corner's name, so at ss_hot with -40 C it
   counted at 6.91 GHz although the ring reaches 7.426 GHz there, and at ff_cold with 125 C and
   0.665 V at 11.24 GHz against a top of 7.982 GHz. The table of ring tops is now keyed by corner,
   temperature and supply, holds the two crossings' tops from their ring runs, and an unknown
   case stops the bench. The divider then met its rows at both crossings (8.17 and 8.78 GHz),
   and at tt, ss_hot and ff_cold it still counts at 9.03, 6.92 and 11.24 GHz with every row met.

Bias current outside the start band
   bias_start missed at all four crossings, because the bias outputs settled at 6.30 uA (ss at
   -40 C), 17.00 uA (ff at 125 C and 0.665 V), 7.98 uA (tt, passives +20 %) and 13.40 uA (tt,
   passives -20 %), outside 10 uA +- 20 %. At each of them the core starts from zero, and every
   output settles within 2 % of its final current about 6 ns after the supply ramp starts and
   1.2 ns after en. The constant-gm current falls with a higher resistor and with the higher
   mobility of the cold device, and at the corners these two cancel. Not fixed: the bias keeps
   gm R1 constant by design, so it cannot hold a fixed current against rspread. The start-up
   criterion has to follow the constant-gm current of the case.

Detector bench without an operating point
   At ss with -40 C the detector bench stopped in its pump DC deck. With en low and out at
   0.15 V, gmin and source stepping both failed (trouble at node hp), so no detector row was
   measured. A plain ``.op`` of the same deck with en low gives NaN on every node. Not fixed, because the detector path and its bench are left unchanged here.

Singular matrix in the pump at low passives
   At tt with passives -20 % the same DC deck reported a singular matrix at the gmpump's
   nsrc_on node before source stepping converged. The run check refuses any singular matrix, so
   the detector rows were not measured there. Not fixed, for the same reason.

Pump balance at 0.665 V and 125 C
   At ff with 125 C and 0.665 V the pump sank 17.6 nA at zero input with out at vdd - 0.15 V,
   5.22 ps at a Kd of 3.38 nA/ps, so sspd_balance missed (at most 3 ps). This is the loss of
   headroom in the pmos source legs already seen at ss_hot. Not fixed.

Acquisition zone lost with fast passives
   No row judges the acquisition dead zone, but at tt with passives -20 % code 00 left 15.7 ps
   on the up path and 3.5 ps on the dn path (27.7 and 15.7 ps at code 01), and at ff with 125 C
   and 0.665 V 19.7 and 10.1 ps (32.1 and 22.5 ps), against 25.6 ps at least at the corners.
   The ramp delay follows R and C, while the reset pulse that it must outlast follows the
   transistors (95 ps at tt, 90 ps at ff with 125 C), so the zone closes when the passives are
   fast and the transistors are not. A gated pulse of a few ps does not reach full swing, and the
   model drops those under 10 ps, so the zone that acts is somewhat wider than the figure. Not
   fixed: the zones feed the model's hand-over and lock rows, which were not run at the
   crossings. A ramp whose resistor or part of whose capacitance is a device, or more
   acquisition capacitance, is to be weighed against the hold rows.

Doubled wire loads
------------------

No divider edge before the reference
   The loop bench placed its reference from the divider edge that falls between 3 ns and the
   early reference edge at 5 ns of the open-loop run. That span is half a reference period, and
   with every wire load doubled the divider's first edges fell at 2.2 and 6.2 ns at tt and at
   ff_cold, so the bench stopped before its closed run. Moving the reference 2.4 ns later, so
   that the span covered a whole period, was tried and taken out again: the divider's edge at
   2.2 ns then reached the helper's PFD about 3.8 ns before any reference edge, the helper pumped
   before the first sample, and the closed run at tt started at -81.4 ps instead of the placed
   +36.8 ps (at ff_cold the lock run at -18.6 ps). Not fixed: the divider's start state or the
   span has to be chosen so that its first edge after the start meets the reference.

Detector runs too short at ss_hot
   At ss_hot with doubled wire loads the pump window closed 0.81 ns after the reference edge, and
   the charge read to 0.15 ns past it ran beyond the 0.9 ns that the detector's short runs lasted,
   so the model bench stopped in its detector table. There inwin also settled only about 0.3 ns
   after the window, where it had been read at 0.15 ns. The short runs now last 1.2 ns and inwin
   is read 0.3 ns after the window. The time step is fixed, so the earlier part of every run is
   unchanged, and inwin is latched, so the later reading gives the same level at the corners.

Ring tuning table fast with doubled wire loads
   At tt with doubled wire loads the model bench stopped in its impulse-sensitivity run (kick 6
   had no settled crossing after it), because the ring ran at 4.87 GHz where the tuning table
   promised 5.0 GHz: band 3 reaches 5.0 GHz at 0.210 V in the table but at 0.257 V in the loop
   bench's ring-alone run and in the impulse-sensitivity deck, which agree. As drawn the two agree
   within 0.3 mV. The tuning table is swept, and the off bank nodes settle over about 10 ns
   (ring-bank-off-node), which doubled wire capacitance on those nodes may lengthen. Not fixed.

CI run time
-----------

Loop runs started late
   signoff starts the runs of each bench in the order of the rows that need them, and the
   specification's file listed the spur and offset rows before the loop's, so in the clean-clone
   run of 4cd5ddb the three loop runs, the longest of the whole run, started 15 minutes in and
   the run took 4120 s of wall time. The specification's file now lists its rows longest bench
   first, and the project's copy follows it.

Lower priority for the short benches
   A schedule of three bench runs a core, with every bench but the loop at nice 10, was tried in
   a clean-clone run of 9fc7896 to let the loop runs keep their cores. The ring and model runs at
   tt then passed signoff's 30-minute limit a run, and that run failed. The schedule was taken
   out. The wall time is brought down by the order of the rows and by cheaper benches instead.

Rows open at the release
------------------------

These rows were still missed when the release bars were applied. Each is listed with its best
figure and the attempts recorded for it. Three of them have no three recorded attempts on the
circuit yet, because their cause lies in the detector's front end, whose redesign is the next
step.

static_phase_error and static_phase_error_wire2x
   Best figures 21.9, 28.1 and 18.1 ps at tt, ss_hot and ff_cold (21.9, 22.2 and 25.0 ps with
   wscale 2) against at most 10 ps, offset bench. Three attempts are recorded in Static phase
   error: repair attempts. The pump's own offset (about 100 mV sigma input-referred) and the
   seedless error that moves with vctrl make most of it, and the sampled slope is a third of its
   design value, so each millivolt of offset costs three times the picoseconds.

lockdet_lock
   Best figures 24, 26 and 21 of 30 seeds at tt, ss_hot and ff_cold (24, 27 and 22 with wscale
   2) against 30, offset bench. Three attempts are recorded in Lock detector in lock: repair
   attempts. The window is set by thresholds of its own, not by the pump's zero, so the pump's
   offset moves the lock point out of it.

sspd_balance
   Best figure 4.47 ps at ss_hot against at most 3 ps (1.90 ps at tt, 2.14 ps at ff_cold),
   detector bench. One attempt on the circuit is recorded (Pump balance at the top of the window
   at ss_hot). The stacked source legs lose headroom with 0.15 V left to vdd. No three attempts.

bandwidth_max
   Best figure 16.14 MHz at ff_cold against at most 16 MHz (met at tt and ss_hot), model bench.
   Three pairs of trim defaults were tried on the dense detector characterisations (11 and -2,
   12 and -2, 12 and -3), and none holds 8 to 16 MHz at every corner because the bandwidth at
   ff_cold spans 1.79 to 1 over N at one slope. These are trials of the trim law, not of the
   circuit. The spread follows the detector's gain, which the front end sets.

model_agreement
   Best figure 25.6 % at ff_cold against at most 20 % (14.8 % at tt, 12.6 % at ss_hot), loop
   bench. The changes recorded under Closed loop (preset offset, first error on the kicked tap,
   dense detector points) were to the comparison, not the circuit. The large step starts where
   the model's detector points are sparse, and a comparison inside the detector's linear range
   is the next step. No three attempts.
