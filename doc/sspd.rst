Sub-sampling detector path
==========================

The detector samples the sampler's tap of the ring with the reference and turns the held
differential voltage into a current pulse into the loop filter. The pulser makes a sampling pulse
from each reference edge and, 0.3 ns after the sampling instant, a short pump window. The sampler
holds the tap on two small capacitors. The transconductor pump (gmpump) is a degenerated pair whose
two halves are mirrored into a current source and a current sink, and the window steers both into
the filter. The lock detector (lockdet) compares the held voltage with a window and reports inwin
once a reference cycle.

A late ring gives a negative held voltage (hp below hn), and the pump then sources current into
the filter. In the top the pulser is enabled by en_sspd, so nothing in the path toggles while the
helper loop acquires.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Function
   * - pulser
     - ref, en
     - reference from the kit-cell distribution, enable (en_sspd in the top)
   * - pulser
     - smp, smpb
     - sampling pulse and its complement, the falling edge of smp is the sampling instant
   * - pulser
     - pump, pumpb
     - pump window and its complement, pumpb also clocks lockdet
   * - sampler
     - vp, vn
     - sampler tap (tap1_p, tap1_n)
   * - sampler
     - hp, hn
     - held voltages, to gmpump
   * - gmpump
     - en
     - en_sspd, low parks both steering pairs on the dump
   * - gmpump
     - ib
     - 10 uA from the bias (ib_gm)
   * - gmpump
     - t0 .. t3
     - trim code, t3 is the most significant bit
   * - gmpump
     - out
     - filter input (lpf_out)
   * - gmpump
     - csrc, csnk
     - gates of the untrimmed source reference (pmos) and sink reference (nmos), to lockdet
   * - lockdet
     - csrc, csnk
     - the pump's reference gates, copied into the comparison
   * - lockdet
     - clk, ib, inwin
     - pumpb, 10 uA from the bias (ib_det), high when the pump's legs were within the window

Tap buffer
----------

The sampler's tap buffer (tapbuf) is a 2-fin inverter pair, the same ring load as tapfull, driving
4-fin pull-ups and 6-fin pull-downs into the 2 fF tap net and the sampler. The edge is steep so that
every offset in volts becomes few picoseconds. The wider pull-down balances the slower fall of the
2-fin first stage, so that tap1_p and tap1_n cross near vdd/2 under the sampler's load. A strong
driver also restores the tap within a few picoseconds after the hold capacitors are connected, so
the sampler keeps almost nothing of the previous held voltage. The dummy tap buffer on stage 4 is
the same cell.

Pulser
------

The gated reference starts a chain of three loaded inverters that sets the sampling pulse width
(about 103 ps at tt). Eight more loaded stages delay the pump window, so that it opens about
0.3 ns after the sampling instant, because the pump's mirrors still carry the tracked waveform for
about 0.1 ns after the hold. Three stages loaded by 8-fin gates set the window length, about 58 ps
at tt (a duty D of 0.0144 of the reference period), 75 ps at ss_hot and 46 ps at ff_cold. Each
delay stage is a 1-fin inverter loaded by the gates of a 16-fin inverter, about 36 ps at tt. The
NAND pull-down stacks are lvt.

Sampler
-------

Each side is a transmission gate of two 8-fin devices into a 2.5 fF hold capacitor. The devices
are sized so that Ron times Ch stays under a twentieth of the 5.0 GHz period at ss_hot, and the two
device types are equal so that their charge injection cancels.

Transconductor pump
-------------------

The input pair is 8-fin slvt with one 5 uA tail. The degeneration is split into two 31 kohm
resistors, one from each source to the tail node, so that the tail's mismatch is common mode. The
resistors carry the dc current, which leaves the tail about 0.1 V at 0.34 V of input. Each half
drives a diode-connected PMOS stack of 72 fins. The hn half is the source reference (csrc). The hp
half is copied whole into a 72-fin NMOS diode, the sink reference (csnk). Neither reference is
trimmed, and every output leg is a copy of one of them. Each leg group is a fixed 5-fin leg and four
binary legs of 1, 2, 4 and 8 fins, so the gain at code c is (5 + c) / 13 of the middle code (c = 8)
by design. A trim leg is switched at its gate, to its reference through a transmission gate or to
its rail, so no switch sits in the leg's current path. References and legs are stacks of two lvt
devices at about 35 nA a fin.

The gain in ring timing is set by the window duty D and the mirror ratio (13 of 72 at the middle
code), never by a slower edge or a larger degeneration, because both would multiply every offset in
picoseconds. The mismatch of each current group, referred to the input, is its current's relative
error times the pair's full-scale input, so the references are larger than the legs they serve.
With 15 mV over the root of the fin count, a weak-inversion gm/ID near 28 and 100 mV of input for a
side's whole current, the two leg groups give about 12 mV of input-referred sigma, the four
references 7 mV and the pair 7.5 mV, about 15.5 mV in all. The check decks find 19.5 mV over the
30 seeds at tt.
The tail current sets how fast the references recover from the tracked waveform before the window
opens. At 2.5 uA the part of the pump's charge that a .dc cannot show moved the lock point far
enough from the .dc zero that lockdet missed its row, so the tail is 5 uA.

The window gate is a NAND of pump and en (winb) and a NOR of pumpb and enb (win). While en is low
both steering pairs stay on the dump, whatever the pulser does, and the tail is turned off. The
dump is held at out by two unity-gain amplifiers in parallel, one with an NMOS and one with a PMOS
input pair. Each pair starves at one end of the vctrl window, and the other one then holds the
dump. The follower keeps the src and snk nodes where they will be when steered, so little charge
reaches out at each window edge. It also keeps the off switches at zero drain voltage while the
pump is disabled. The steering switches are single fins to cut the charge they inject.

The references are diodes, so their drain voltage does not follow out. With stacks of two and
35 nA a fin, the zero-input current still moves by less than the seedless budget over the vctrl
window (see the check decks below).

Lock detector
-------------

lockdet compares copies of the pump's own legs, so its window is centred where the loop holds the
pump, whatever the pump's offset. Node high carries a copy of the source legs (from csrc) against a
copy of the sink legs (from csnk) and a threshold sink. Node low carries the sink copy against the
source copy and a threshold source. Inside the window high is low and low is high. An inverter on
low and a NOR give the window node, a kit flip-flop clocked by pumpb latches it, and inwin is forced
low while en is low.

Each copy is twice the pump's base leg, and each threshold is two base legs at balance, so a window
edge lies where one side of the pair carries three quarters of the tail. Larger copies cut the
edges' mismatch further but load csrc and csnk, which slows the pump's references (see Lock
detector in lock: repair attempts). The thresholds come from a replica of half the pump's tail (a
2.5 uA stack of four from the bias input) through a replica of one pump reference, so they follow
the pump's currents over the corners. The bias diode and the replica tail are stacks of four, so
the threshold's own mismatch stays below that of the copies.

The comparison nodes carry about 0.35 uA, so after a step of the held voltage they take up to a
few nanoseconds to settle, and inwin follows a change of the phase error one reference cycle late.

Front-end check decks
---------------------

``make front-check CORNER=tt`` (sizing/front/check.py) runs the front end from the transistor ring,
at the band and vctrl where the ring runs at 5.0 GHz (band 4 and 0.313 V at tt, band 1 and 0.307 V
at ss_hot, band 10 and 0.326 V at ff_cold). The four tap buffers carry their stated 2 fF loads as in
the top, the pulser takes the reference from a kit inverter fed by a 250 MHz source, the bias cell
feeds the pump and lockdet, and out is held by a voltage source through which the current is read.
The reference delay is moved by a secant search until the sample lands on the rising tap crossing,
and two runs 1 ps to either side give the slope and Kd. Two runs with the hold capacitors started at
opposite rails give the memory. The pump and lockdet are then run by .dc with the window held open,
the bias stood in for by a pmos mirror, over 30 mismatch seeds drawn as in the offset bench, with
the pump's input swept about the tap's crossing common mode. Each deck holds one pump and each sweep
starts at zero input, because ff_cold finds no operating point with three pumps in one deck or from
a sweep end. lockdet is run without its flip-flop, which finds no operating point in a .dc. The
leakage and idle current are the .dc currents into out with the window closed and with en low. The
seedless error is the zero-input current over Gm and the slope. The margin is the nearer window edge
over the standard deviation of the edges over lockdet's own 30 seeds, with the pump seedless. The
kit cells come from the netlists of an earlier signoff run.

The figures below come from ``make front-check`` at each corner on the landed design. The tt
column was run with all three pumps of the end sweeps in one deck, before the decks were split for
ff_cold. Kd is from the transient at out = vdd/2, in ring timing.

.. list-table:: Front-end check decks, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Slope of hp - hn (mV/ps of ring timing)
     - 47.5
     - 32.2
     - 61.8
   * - Tap crossing from vdd/2 (mV)
     - -1
     - -40
     - +50
   * - Sampler memory, hp and hn
     - 0.0002, 0.0019
     - 0.0014, 0.0131
     - -0.0004, 0.0010
   * - Kd at code 8, out at vdd/2 (nA/ps)
     - 3.41
     - 2.36
     - 4.57
   * - Pump window (ps) and duty D
     - 58.6, 0.0146
     - 76.4, 0.0191
     - 46.9, 0.0117
   * - Gm at code 8 (uS of hp - hn)
     - 4.54
     - 3.57
     - 5.91
   * - Trim, codes 0 and 15 over code 8
     - 0.386, 1.534
     - 0.386, 1.533
     - 0.386, 1.534
   * - Seedless error at 0.15 V and vdd - 0.15 V (ps)
     - -0.02, -0.58
     - -0.04, -0.96
     - -0.01, -0.45
   * - Pump offset over 30 seeds, sigma and largest (mV)
     - 19.5, 43.7
     - 17.1, 39.2
     - no operating point
   * - Lockdet window about the pump's zero (mV)
     - -132 to +114
     - -181 to +149
     - no operating point
   * - The same in ring timing (ps)
     - -2.78 to +2.41
     - -5.62 to +4.61
     - no operating point
   * - Edge mismatch over 30 seeds (mV) and margin (sigma)
     - 33.4, 3.42
     - 35.8, 4.15
     - no operating point
   * - Leakage, window closed, and idle current (nA)
     - 0.0025, 0.0025
     - 0.0046, 0.0107
     - no operating point
   * - Power of both tap buffers (uW)
     - 31.8
     - 28.3
     - 36.6
   * - Power of gmpump and lockdet (uW)
     - 29.4
     - 24.3
     - 26.5
   * - CPU (s)
     - 408
     - 304
     - 289

At ff_cold the .dc of one pump seed (seed 5) and of lockdet find no operating point even with one
pump a deck, so the pump's offset and the lock detector's figures are not measured there. The
leakage and idle decks at ff_cold have not been reached either, because they run after the seeds.

Kd at tt is 3.41 nA/ps, within 20 % of the 3.0 nA/ps the loop was sized for, and it is 2.36 and
4.57 nA/ps at ss_hot and ff_cold before the trim defaults are refitted. The lock detector's margin
at tt is 3.4 sigma, short of the 3.5 sigma aimed for. The tap crosses 40 mV under vdd/2 at ss_hot
and 50 mV over it at ff_cold.

Detector bench
--------------

The bench (benches/sspd.py) drives the detector from the ring itself, at the ring's 5.0 GHz lock
point, with the bias cell feeding gmpump and lockdet. The ring (circuits/ring.sp) carries the four
tap buffers of the top: tapbuf on the sampler tap and the dummy on stage 4, tapfull on the
divider and output taps, each tap net with 2 fF times wscale. Gate-only devices stand in for the
divider's clock gates (8 PMOS and 7 NMOS fins) and the output buffer's 4-fin input pair. vctrl is
held by a source through 10 kohm times rspread, and the band bits through 10 kohm. The ring and
its taps are parts of the bench and carry no mismatch. The rest of the path is
benches/sspd/path.sp: the pulser takes the reference from a kit inverter, and out is held by a
voltage source that also reads the current. The ring's deck lines, the lock-point search and the
start states live in benches/front.py, which the offset and spur benches share.

**Lock point.** Bands 0 and 31 run at vmid, the band predicted between them (period taken as
linear in the band code) runs with its neighbours, and the band nearest 5.0 GHz at vmid is kept.
vctrl then follows by secant until the ring runs within 0.05 % of 5.0 GHz in the bench's own deck.
Each of these runs starts the ring in transition with the off bank nodes at their stage output,
and reads the mean of three periods after 0.6 ns. out is held at the lock vctrl and the pump runs
at the middle trim code.

**Steady start.** One settling run of the whole deck runs 1.4 ns with no reference edge, so that
the bias cell starts and the bank nodes settle, and then takes one reference edge. Every node
voltage 0.1 ns before that edge is the start state (.ic) of every later run, with uic. The same
run gives the ring's period and the phase of its tap after the snapshot, the pulser's delay from
the reference source to the sampling instant and the pump window. The reference period is the
whole number of ring periods nearest 4 ns, and each point places its reference edge so that the
sampling instant falls the requested error after a rising tap crossing. A run started from the
snapshot with uic does not begin exactly in it. At the first time point smp and pump stand near
vdd/2 for about 10 ps, and ib_gm and the mid nodes of the pump's stacked references are kicked and
take about 0.7 ns to return. With the window at 0.6 ns the sink reference had not recovered, and
every point sourced (15.4 nA late of the balance, +1.5 nA early of it), so the characteristic
never crossed zero. A run whose charge is read therefore places its reference edge at the first
such edge 0.8 ns or more after the start, and a short run that reads only the held voltage at the
first one 0.06 ns or more after it. The check that smp and pump stay low before the reference edge
starts 20 ps into the record. The sampler keeps little of the voltage it held (0.002 at tt with
the steep tap buffer), but each point still runs twice. A short first run, with the
hold capacitors started at the tap's own voltage at the sampling instant, reads the held voltage
30 ps after the sample. The held voltage that a sample leaves on itself, (held - m start) / (1 - m)
on each side with m the memory, starts the second run, which gives the figures. The memory comes
from two short runs at the lock point whose hold starts differ by 20 mV in opposite senses on hp
and hn.

**Characteristic.** Eleven points from -60 to +60 ps of requested error run first. The sampler
moves the tap crossing (by about -9 ps near the lock at tt), so the errors are taken as measured,
and up to two more passes place points on a 2 ps grid within 6 ps of the balance from the
measured map of requested to measured error. A point of these passes starts from the steady held
voltage interpolated in requested error between the points before, and skips its first run. The
last pass fills only the grid points with no point within 2 ps. The timing error is the sampling instant minus the
nearest rising zero crossing of vp - vn, so a late ring gives a negative error. The pump current
is the charge into out from the reference edge to 0.15 ns after the window, divided by the
reference period. Kd is the least-squares slope of the points within 3 ps of the balance. The
linear range ends where the current departs from that line by more than 20 %, short of it or
beyond it, on the nearer side. The steady sampled slope is the slope of the steady held
difference hp - hn within 5 ps of the balance. The tap's crossing voltage is the common mode of
vp and vn at the sampling instant of the point nearest the balance.

**Balance, idle and disabled runs.** These keep the ring, its taps and the bias cell from the
snapshot, start the rest of the path from uic and take their reference edge about 1.0 ns in,
placed on a tap crossing. In the zero-input runs both sampler halves sit on vp (balanced = 1, the
vn half through 1 ohm), so the sampler holds zero input at the tap's common mode at the crossing.
sspd_balance is the larger zero-input current at the two window ends divided by the local Kd of
the characteristic. The idle runs disable the pump with the pulser running.

**Pump and sampler.** The trim ratios and the leakage come from .dc sweeps of the pump alone, and
Ron times Ch from an .ac run of the tracking sampler. Both decks hold the bias cell, started by
.nodeset lines on its inner nodes from the snapshot. In the .ac deck lockdet is replaced by copies
of its transistors whose gates sit on csrc and csnk, because the kit flip-flop inside it has no
stable operating point with a static clock.

.. list-table:: Detector rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - sspd_sign
     - sign_ok
     - 1
   * - sspd_ron_ch
     - ron_ch_ps
     - at most 10 ps
   * - sspd_leak
     - pump_leak_max_na
     - at most 20 nA
   * - sspd_disabled
     - disabled_ok (needs a reference edge in the run)
     - 1
   * - sspd_idle_current
     - idle_current_max_na
     - at most 2 nA
   * - sspd_balance
     - balance_error_max_ps
     - at most 3 ps
   * - sspd_slope
     - steady_slope_mv_per_ps
     - at least 25 mV/ps

Results
-------

The figures below come from the schematic of the steep front end, run by ``signoff sim -j 1
signoff/jasfab.toml sspd --corner tt``, and at ff_cold by the same command. ss_hot has not been
run with it. At ff_cold every row is met: lock point band 10 at 0.3258 V, Kd 7.76 nA/ps, current
zero 2.71 ps after the tap crossing, linear range 1.96 ps, steady sampled slope 88.3 mV/ps, tap
crossing 0.352 V, sampler memory 0.012, zero-input currents 3.27 and -1.51 nA, balance error
0.42 ps, Ron times Ch 1.90 ps, leakage 0.0041 nA, idle current 0.0064 nA, 349 CPU s. inwin reads
low at every point there too.

.. list-table:: Detector bench, schematic
   :header-rows: 1

   * - Figure
     - tt
   * - Lock point (band, vctrl in V)
     - 4, 0.3107
   * - Kd at 5.0 GHz, local slope at the balance (nA/ps)
     - 4.92
   * - Current zero after the tap crossing (ps)
     - 6.10
   * - Linear range, 20 % departure (ps)
     - 1.29
   * - Steady sampled slope of hp - hn (mV/ps)
     - 54.2
   * - Tap crossing voltage at the sampling instant (V)
     - 0.275
   * - Sampler memory
     - 0.0027
   * - Steady held voltage less the tap's, hp and hn (mV)
     - -243.2, +92.5
   * - Largest held residual within 10 ps of the balance (mV)
     - 32.3
   * - Lock window around the zero (ps)
     - inwin low at every point
   * - gm at the middle code (uS)
     - 9.00
   * - Trim, codes 0 and 15 over code 8
     - 0.386, 1.534
   * - Pump window delay and duty
     - 303 ps, 0.0146
   * - Ron times Ch (ps)
     - 3.24
   * - Leakage, window closed (nA)
     - 0.0026
   * - Idle current, pump disabled (nA)
     - 0.0017
   * - Zero-input current at 0.15 V and vdd - 0.15 V (nA)
     - 2.35, -2.10
   * - Balance error (ps)
     - 0.48
   * - CPU (s)
     - 325

Every row of the bench is met at tt. The characteristic saturates at about +15.9 nA late of the
balance and -17.1 nA early of it, and between the grid points at 5.35 and 7.40 ps it falls from
+7.1 to -12.1 nA, so Kd from the points within 3 ps of the balance is well above the check decks'
3.41 nA/ps from two runs 2 ps apart. The current zero lies about 6 ps after the tap crossing,
because the held voltage lags the tap while the sampler tracks, by -243 and +92 mV on hp and hn at
zero error. The held residual is the start kick on the hold capacitors (about 30 mV), which the
memory of 0.0027 turns into under 0.1 mV of held voltage. inwin reads low at every point of the
sweep, including the two that bracket the zero, so the lock window is not measured and the bench
reports lockdet_inwin_at_zero = 0. No row reads it.

Offset bench
------------

The offset bench (benches/offset.py, decks in benches/offset/) gives the static phase error of the
detector path with mismatch, at both ends of the vctrl window (out at 0.15 V and vdd - 0.15 V),
at 5.0 GHz and the middle trim code. Every transistor of the tap buffer, pulser, sampler, gmpump
and lockdet, the kit flip-flop inside lockdet included, gets its own delvtrand drawn from a seeded
generator with a sigma of 15 mV over the root of its fin count, for seeds 1 to 30. Each instance
gets renamed copies of its cells, so no two instances share a draw, and a seed always gives the
same netlist. The kit inverters that stand in for the ring, the reference distribution and the
inwin load are parts of the bench and are not drawn. On this kit a positive delvtrand raises the
drain current (a 4-fin nmos_lvt at vgs = vds = 0.35 V went from 23.2 to 25.5 uA with +7.5 mV at
tt). The draws have zero mean, so no figure depends on that sign.

The path is driven as in the detector bench. Its deck (benches/offset/path.sp) gives two
reference edges 1.2 ns apart, and out steps from the low to the high end of the window between
them, so one transient measures both ends. The hold capacitors start at the held voltage of the
lock point, because the sampler keeps about 0.34 to 0.47 of the voltage it held before: it shares
its charge with the tap, which the tap buffer restores slowly. Held voltages read after another
history are corrected to their steady state with that measured fraction.

Timing is read in ring timing, as the sampling instant minus the tap's rising crossing one ring
period before, carried on by a period. The crossing under the sample is not used, because the
tracking sampler delays it, by 6 to 15 ps as drawn and by about 1 ps at ss_hot with wscale 2. The static phase error of a seed is the systematic part
plus the move of the seed's lock point in ring timing. The systematic part is the seedless
detector's own offset, the sampling instant minus the loaded tap crossing where the average
current into out is zero, as the detector characteristic above defines it. The extra delay of
the loaded crossing is a fixed delay of the tap buffer, and it is printed apart.

A transient of the whole path over both samples takes about 8 CPU s, so most of the work is done
by .dc. Each seed runs one short transient through its sampling instant, which gives its held
voltages at the seedless placing point. The short runs start from uic and end 25 ps after the held
voltage is read (0.76 ns at tt), more than the 17 ps by which the pulser delay spreads between
seeds (ss_hot with wscale 2). The pump window opens only after that, so their lockdet is the .dc copy described below,
without its flip-flop. The seed's gmpump and lockdet then run in their own .dc deck
(benches/offset/back_dc.sp) with their inputs swept along the seedless held line plus the seed's
held offset, with the pump window held open. A second instance of the same drawn pump
on the seedless line alone gives the pump's own part. The average current is the open-window
current times the window width over the reference period, plus a correction for what a .dc cannot
show (window edges, settling and kick-back during the window), taken at each end from a full
transient of the seedless path at its .dc lock point. Leakage with the window closed is left out
(under 0.2 nA, see sspd_leak). inwin at a seed's lock point comes from the .dc of the comparator's
window node, at the grid point nearest the lock point. The two seeds with the largest figures are
then run as full transients at their own lock points, and their residual currents through Kd
correct their figures. These full runs end 50 ps after inwin is read in the seedless full run.

Both window ends are swept in one .dc, so one operating point serves the deck. A swept index
drives the timing error and the out level through behavioural sources. The sweep starts at the
2 ps grid point nearest the centre of the held line and runs the low end down to the first grid
point. Out then ramps to the high end over four points, the high end runs up the whole grid, out
ramps back and the low end runs down to the centre. A point halfway between grid points is solved
and not recorded, because a whole step sent ngspice into gmin stepping where the window comparator
switches, at up to four points of a seed. The recorded points are the grid of two separate sweeps,
one an end. A deck whose single sweep fails is run again as two separate sweeps, from the low end,
then from the high end, then from the centre out. A seed that none of them solves is measured by a
full transient at the seedless lock points.

The seedless deck runs first and writes every node voltage of its sweep. Its first point, with each
node of the seedless block renamed to the seed's, is the .nodeset of every seed's deck. This replaces
the gmin stepping of each seed's operating point (at tt seed 5 took 477 Newton iterations in place
of 819). At tt, ss_hot and ff_cold, as drawn and with wscale 2, every seed's sweep gave the same
currents and window voltages as from ngspice's own operating point, with two exceptions at ff_cold.
The single sweep of seed 7 stops half way from the seedless start, so a deck that fails is run
again without it before the separate sweeps; seed 7 then gives its earlier figures within
0.001 ps. With wscale 2 the single sweep of seed 3 now runs through from the seedless start, where
from ngspice's own operating point it stopped and its separate sweeps were used. The two ways of
sweeping gave seed 7 the same figures within 0.001 ps.

ngspice prints a "singular matrix" warning at each step of gmin stepping. The project's run check
(benches/ngspice_run.py) fails a run on any such line, so the bench checks the logs of its .dc
decks itself. It passes these warnings when the run completes and fails on every other problem
that the run check finds.

.. list-table:: Offset bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - spe_max_ps
     - worst static phase error of the 30 seeds and both ends (rows static_phase_error, its stretch
       and _wire2x)
   * - inwin_lock_seeds
     - seeds whose inwin is high at their own lock point at both ends (row lockdet_lock, 30 of 30)
   * - spe_systematic_ps
     - seedless figure, the larger of the two ends
   * - spe_dc_max_ps
     - largest move of a lock point by the pump alone, from the .dc
   * - spe_sigma_ps
     - standard deviation of the 60 seed figures
   * - spe_worst_seed, spe_worst_high_end
     - the seed and window end of spe_max_ps
   * - kd_low_na_per_ps, kd_high_na_per_ps
     - detector gain in ring timing at each end, seedless
   * - check_residual_max_ps
     - largest correction that the full transients made to a .dc lock point
   * - transient_seeds
     - seeds measured by a full transient because their .dc found no operating point
   * - sampler_memory_p, sampler_memory_n
     - fraction of the previous held voltage that a sample keeps
   * - pulser_delay_spread_ps
     - spread of the delay from the reference edge to the sampling instant over the seeds; it
       moves the ring against the reference but not the detector, and is not in spe_max_ps

Every seed's figures are printed in the bench's log (command.log) as ``seed N low: spe X ps, dc Y
ps, inwin B``.

Every figure below comes from the schematic, run by ``signoff sim -j 1 signoff/jasfab.toml offset
--corner tt,ss_hot,ff_cold`` with the bench as described above. The low end is out at 0.15 V and
the high end out at vdd - 0.15 V.

.. list-table:: Offset bench, schematic, 30 seeds
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Worst static phase error (ps)
     - 21.86
     - 28.10
     - 18.14
   * - Worst seed and end
     - 19, low
     - 19, low
     - 19, low
   * - Seedless part, low and high end (ps)
     - 7.22, -2.39
     - 10.29, -1.22
     - 6.09, -3.45
   * - Largest move by the pump alone (ps)
     - 14.78
     - 17.86
     - 12.71
   * - Standard deviation of the seed figures (ps)
     - 7.91
     - 10.57
     - 6.78
   * - Seeds with inwin high at their lock point
     - 24
     - 26
     - 21
   * - Kd in ring timing, low and high end (nA/ps)
     - 1.92, 2.42
     - 1.58, 1.50
     - 2.47, 3.40
   * - Window correction, low and high end (nA)
     - 0.82, -8.16
     - -0.89, -11.71
     - 3.41, -7.86
   * - Largest correction by a full transient (ps)
     - 2.46
     - 3.70
     - 2.11
   * - Seeds measured by a full transient
     - 0
     - 0
     - 0
   * - Delay of the loaded tap crossing, low end (ps)
     - 13.64
     - 8.04
     - 14.88
   * - Sampler memory, hp and hn
     - 0.367, 0.395
     - 0.372, 0.466
     - 0.353, 0.344
   * - Spread of the pulser delay (ps)
     - 10.6
     - 14.9
     - 7.7

With doubled wire loads (``--at wscale=2`` of the same command) the figures are:

.. list-table:: Offset bench with wscale 2, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Worst static phase error (ps)
     - 21.94 (seed 23, low)
     - 22.17 (seed 23, low)
     - 25.00 (seed 19, low)
   * - Seedless part, low and high end (ps)
     - 7.31, -3.79
     - 3.53, -3.81
     - 6.29, -5.42
   * - Largest move by the pump alone (ps)
     - 19.28
     - 20.97
     - 19.37
   * - Seeds with inwin high at their lock point
     - 24
     - 27
     - 22
   * - Largest correction by a full transient (ps)
     - 3.23
     - 4.88
     - 3.97
   * - Delay of the loaded tap crossing, low end (ps)
     - 5.18
     - 0.92
     - 5.64

Every run reads inwin 0.35 ns after the window closed. At ff_cold with wscale 2 the single .dc of
seed 3 found no operating point, and the two separate sweeps solved it.

The static phase error misses its 10 ps at every corner, and the pump's own offset is most of
it (finding R19). Seed 19 is worst at every corner. The lock detector misses its row at every
corner as well. Every seed whose inwin is low at its lock point is at the high end of the window
with the ring late, and at ff_cold also at the low end, where the window edge is near the lock
point (finding R20, pending lockdet-threshold). Neither gmpump nor lockdet was changed, so the
detector bench figures above still hold.

The .dc lock points are checked only at the two worst seeds, where full transients moved them by
up to 3.7 ps (4.9 ps with wscale 2). The other seeds carry that error of the method. Only 5.0 GHz
and the middle trim code are run.

Run time
--------

Each phase of the offset bench prints its CPU time to the bench's log. The table compares a run of
the bench as it was before the changes below (commit 0725a63, ``signoff sim`` at tt while every other
bench ran on the same machine) with a run of the bench as it is now, on the same machine with six
other bench runs beside it.

.. list-table:: Offset bench CPU time at tt, schematic
   :header-rows: 1

   * - Phase (CPU s)
     - before
     - after
     - before, wscale 2
     - after, wscale 2
   * - Placing, six short runs
     - 25.5
     - 22.4
     - 24.0
     - 25.7
   * - 30 short runs
     - 111.5
     - 121.4
     - 130.7
     - 110.5
   * - 31 .dc decks
     - 48.0
     - 46.3
     - 54.4
     - 37.4
   * - Seedless full run
     - 18.0
     - 20.7
     - 18.9
     - 21.1
   * - Two checked seeds
     - 37.0
     - 39.2
     - 34.0
     - 38.3
   * - Whole bench
     - 240
     - 250
     - 262
     - 233

The load of the machine moves these figures by up to a third: the same 30 short runs took 88.7 s in
another run of the bench as it is now. Only two changes were kept. The .dc decks start from the
seedless solution (see above), which saves the 350 or so Newton iterations of each seed's operating
point, and the short runs end 25 ps after the held voltage is read instead of 50 ps, which takes 3 % off them.
Every seed figure and every pump-alone figure at tt, as drawn and with wscale 2, moved by at most
0.001 ps, and no inwin changed. The same holds for every row figure at ss_hot and ff_cold, as drawn
and with wscale 2.

The bench as it is now took 193 CPU s at ss_hot (156 s with wscale 2) and 232 s at ff_cold (183 s),
in runs with five to six other bench runs beside it. At ff_cold the .dc decks take 75 s: most seeds
need gmin stepping at one to five points of their sweep, and the single sweep of seed 7 stops, so
its two separate sweeps run as well.

The pump-alone copy in each seed's .dc deck takes about a third of the deck's time. It gives only
spe_dc_max_ps, which no row uses, and was kept.

The short runs set the floor, 3 to 4 CPU s each. Their 2 ps step and 0.5 ns start were kept, and
so was the 1.6 ns between the two samples of a full run.

- With a 3 ps step in the placing and short runs, the seeds' held voltages moved by up to 2.7 mV
  against 2 ps after the common part was taken out, seed figures by up to 0.81 ps, and the worst
  static phase error at tt from 21.86 to 21.98 ps.
- With the first reference edge at 0.3 ns the crossing a ring period before the sample is the ring's
  first, and the seedless ring error moved by 6 ps. With it at 0.7 or 0.9 ns the ring error moved by
  0.2 ps and the held difference by 0.1 mV against 0.5 ns, and the two later edges agreed within
  0.01 ps.
- Started from an operating point instead of uic, a short run took 8 CPU s instead of 4, and its
  held voltages came out about 12 mV lower.
- Several decks in one ngspice process (by source) save only the start of the process, about
  0.02 CPU s. The setup of each analysis, about 0.2 s, stays. Several seeds in one circuit share one
  time step, so they cost as much per seed.
- With 1.2 ns between the samples of the seedless full run, its high end moved by 0.006 ps and
  0.002 nA at tt, but by 0.03 ps and 0.1 nA at ss_hot with wscale 2, against 1.6 ns. At 1.4 ns it
  moved there by 0.006 ps and 0.02 nA, while 1.6 and 2.0 ns agree within 0.003 ps and 0.001 nA.

An earlier version of the bench ran with one .dc deck for each window end, the flip-flop of lockdet
in the short runs, the sparse solver and the short and full runs ending at fixed times. The two
versions were run on the same header and cells. Both tt runs and the later ff_cold run were made by
``signoff sim``, and the earlier ff_cold run outside it with the same settings. The table compares
them.

.. list-table:: Offset bench before and after the earlier run-time changes, schematic
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - Worst static phase error (ps)
     - 21.865
     - 21.865
     - 18.138
     - 18.138
   * - Worst seed and end
     - 19, low
     - 19, low
     - 19, low
     - 19, low
   * - Seeds with inwin high at their lock point
     - 24
     - 24
     - 23
     - 21
   * - Seeds measured by a full transient
     - 0
     - 0
     - 2
     - 0
   * - CPU (s)
     - 344
     - 156
     - 644
     - 174

The CPU figures before were taken on the same busy machine and lie above the 271 s and 616 s
recorded earlier for that bench. At tt no seed figure moved by more than 0.002 ps, no pump-alone
figure by more than 0.001 ps, and no inwin changed, and the same holds at tt with wscale 2. At
ff_cold every seed that the .dc solved before moved by less than 0.02 ps, and so did its pump-alone
figure. Seeds 12 and 27 were measured by full transients before, because their .dc found no
operating point, and are now measured by the .dc. Their figures moved by 0.73 and 0.66 ps (seed 12)
and by -1.71 and 0.08 ps (seed 27), within the 2.1 ps by which full transients moved the checked
seeds at ff_cold. The .dc finds inwin low at seed 27's lock point at the high end, where the full
transient found it high. inwin of seed 22 at the low end went from high to low. Its lock point lies
within 0.002 ps of the midpoint between two grid points on either side of the window edge (win at
0.063 V and 0.706 V), and it moved across that midpoint by 0.002 ps.

Planted fault
-------------

The fault ``pump_mirror_oversized`` (``tests/faults/pump_mirror_oversized.patch``) draws both
mirror reference stacks of gmpump at 72 fins a device instead of 36. Every leg then carries a
smaller share of its input pair's current, so the pump's gain falls at every trim code while the
trim stays monotonic. A slip that puts the trim out of order, such as a trim bus declared most
significant bit first, stops the model bench at its trim check instead, and signoff does not count
a stopped bench as a catch. bandwidth_min catches this fault. In one run of the model bench at tt
with the patch applied (1020 CPU s), Kd at N = 10 fell from 2.81 to 1.59 nA/ps and bandwidth_min
read 6.60 MHz, where the whole sign-off run of commit 363fbe6 gave 11.27 MHz. The same run also
missed lock_time_5g0 (a start-up that did not settle within 5.7 us). ss_hot and ff_cold were not
run with the patch.

Known limits
------------

The hold capacitors load the tap buffer while they track, so the sampler holds the tap near
0.27 V of common mode at tt and about 0.18 V below the tap differentially. The NMOS input pairs of
gmpump and lockdet starve there, and the characteristic is lopsided. The steady start rests on a
memory measured at the lock point alone, which leaves a residual of a few millivolts away from it.

Mismatch is run by the offset bench above, with wire loads as drawn and doubled. The crossings
were not run on this path.
