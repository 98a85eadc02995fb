Sub-sampling detector path
==========================

The detector samples the sampler's tap of the ring with the reference and turns the held
differential voltage into a current pulse into the loop filter. The pulser makes a sampling pulse
from each reference edge and, 0.3 ns after the sampling instant, a short pump window. The sampler
holds the tap on two small capacitors. The transconductor pump (gmpump) is a degenerated pair whose
two halves are mirrored into a current source and a current sink, and the window steers both into
the filter. The lock detector (lockdet) compares copies of the pump's own source and sink legs
against thresholds from a replica of the pump's tail, so its window is centred where the loop
holds the pump, and reports inwin once a reference cycle.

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
     - pump window and its complement
   * - pulser
     - late
     - lockdet's clock, rises at the reference's falling edge while en is high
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
     - late, 10 uA from the bias (ib_det), high when the pump's legs were within the window

Tap buffer
----------

The sampler's tap buffer (tapbuf) passes the ring's own edge rather than making a new one. Each
side is a 32-fin slvt common-source stage with 330 ohm of source degeneration, driven from the
opposite ring phase, with a 1.38 kohm pull-up and a 3.5 kohm pull-down as its load. At 5.0 GHz the
ring's differential edge is set mostly by its period, 34.9, 37.7 and 40.1 mV/ps at ss_hot, tt and
ff_cold, and the stage passes it at a gain of 0.9 to 1.1, where two inverters in a row spread 2.6 to
1 over the corners. The loads hold the output between about 0.17 and 0.51 V, so the pump's pair is
not driven far past its linear range while the sampler tracks, and they restore the tap within the
tracking pulse. Each tap buffer draws about 0.38 mW at tt. An inverter with resistor feedback,
pmos pull-ups, lvt input devices and 16-fin input devices were tried in the check decks and spread
as much or more over the corners. The sampled slope still spans 24.7 to 48.4 mV/ps, because the
sampler and the resistor loads filter the edge with a time constant that follows rspread times
cspread. The dummy tap buffer on stage 4 is the same cell.

Pulser
------

The gated reference drives one loaded inverter that sets the sampling pulse width, 43 ps at tt,
53 ps at ss_hot and 36 ps at ff_cold. Tracking therefore starts shortly before the tap crossing, and
hp - hn no longer swings through its range for half of the 5.0 GHz period. A shorter pulse (31 ps at
tt, about ten Ron times Ch) left a sampler memory of 0.15 at tt, because the tap buffer must also
restore the tap after the hold capacitors connect; at 43 ps the memory is 0.05. Eight more loaded stages delay the pump window, so that it opens about
0.3 ns after the sampling instant, because the pump's mirrors still carry the tracked waveform for
about 0.1 ns after the hold. Three stages loaded by 16-fin gates set the window length, about 102 ps
at tt (a duty D of 0.026 of the reference period), 132 ps at ss_hot and 83 ps at ff_cold. Each
delay stage is a 1-fin inverter loaded by the gates of a 16-fin inverter, about 36 ps at tt. The
NAND pull-down stacks are lvt.

The late output clocks lockdet. It is a NAND of the inverted reference (refn) and en, buffered by a
4-fin inverter, so it rises 25 ps after the reference's falling edge at tt (32 ps at ss_hot, 20 ps at
ff_cold), about 1.6 ns after the pump window closes and 2 ns before the next sample. The reference
is taken to be high for half its period.

Sampler
-------

Each side is a transmission gate of two 8-fin devices into a 2.5 fF hold capacitor. The devices
are sized so that Ron times Ch stays under a twentieth of the 5.0 GHz period at ss_hot, and the two
device types are equal so that their charge injection cancels.

Transconductor pump
-------------------

The input pair is 8-fin slvt with one 5 uA tail. The degeneration is split into two 45 kohm
resistors, one from each source to the tail node, so that the tail's mismatch is common mode. The
resistors carry the dc current, which leaves the tail about 0.1 V at 0.29 V of input, and they keep
the current within 20 % of its central line to about 0.14 V of held hp - hn, which gives the linear
range of 5.7 ps at tt. Each half
drives a diode-connected PMOS stack of 72 fins. The hn half is the source reference (csrc). The hp
half is copied whole into a 72-fin NMOS diode, the sink reference (csnk). Neither reference is
trimmed, and every output leg is a copy of one of them. Each leg group is a fixed 5-fin leg and four
binary legs of 1, 2, 4 and 8 fins, so the gain at code c is (5 + c) / 13 of the middle code (c = 8)
by design. A trim leg is switched at its gate, to its reference through a transmission gate or to
its rail, so no switch sits in the leg's current path. References and legs are stacks of two lvt
devices at about 35 nA a fin.

The gain in ring timing is set by the sampled slope, the degeneration, the window duty D and the
mirror ratio (13 of 72 at the middle code). The slope and the degeneration also set the linear range
in picoseconds, and every offset in volts costs 1/slope in picoseconds, so they were chosen together:
a pump offset near 20 mV sigma over a slope near 35 mV/ps keeps the static phase error near 3 ps,
while the saturated current (about 24 nA over the reference period at tt) is Kd times the linear
range. The mismatch of each current group, referred to the input, is its current's relative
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
low and a NOR give the window node, a kit flip-flop clocked by the pulser's late output latches it,
and inwin is forced low while en is low.

Each copy is twice the pump's base leg, and each threshold is 2.8 base legs at balance (14 fins
from the replicas), so a window edge lies where one side of the pair carries 0.85 of the tail. Because
the thresholds and the pump's input range both follow the tail, the window in ring timing scales
with the pump's input range over the sampled slope, as the linear range does. The window is centred
where the pump's legs balance, which is not exactly where the loop holds the pump: at the low end of
the vctrl window the sink legs have little headroom, and the lock point lies about 1.8 ps towards
the early edge at tt (window -8.8 to +5.2 ps about the lock point, against -6.8 to +7.1 ps at the
high end, offset bench, with 12-fin thresholds). With 12 fins the nearer edge at ff_cold was 3.6 ps
from the lock point, so the thresholds are 14 fins, and the late edge lies outside the front end's
late linear range. At ss_hot inwin stays high for a late ring at the 5.0 GHz lock point, so the
window there has no late edge and LOCK does not bound a late phase error at that corner. Larger
copies cut the edges' mismatch further but load csrc and csnk, which slows the pump's references (see Lock
detector in lock: repair attempts). The thresholds come from a replica of half the pump's tail (a
2.5 uA stack of four from the bias input) through a replica of one pump reference, so they follow
the pump's currents over the corners. The bias diode and the replica tail are stacks of four, so
the threshold's own mismatch stays below that of the copies.

The comparison nodes carry about 0.35 uA, so after a step of the held voltage they take up to a
few nanoseconds to settle. The flip-flop is therefore clocked at the reference's falling edge, about
1.6 ns after the pump window, when the held voltage has been still for half a reference period, and
inwin follows a change of the phase error within one reference cycle.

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
     - no late edge: inwin stays high for a late ring at the 5.0 GHz lock point, so LOCK does not
       bound a late phase error at this corner
     - no operating point
   * - The same in ring timing (ps)
     - -2.78 to +2.41
     - no late edge: inwin stays high for a late ring at the 5.0 GHz lock point, so LOCK does not
       bound a late phase error at this corner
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
detector path with mismatch at 5.0 GHz and the middle trim code, at both ends of the vctrl window
(out at 0.15 V and vdd - 0.15 V), and the number of seeds whose lock detector reports lock at
their own lock point.

Every transistor of the sampler's tap buffer, the pulser, the sampler, gmpump and lockdet, the kit
flip-flop inside lockdet included, gets a delvtrand with a sigma of 15 mV over the root of its fin
count, for seeds 1 to 30 (benches/mismatch.py). The value of each device comes from a generator
seeded by a hash of the seed and the device's hierarchical name (xgmpump.nsnk_base, for example),
so adding or removing a device redraws no other device. Each instance gets renamed copies of its
cells, so no two instances share a draw. The ring, the other three tap buffers, the reference
inverter, the bias cell and the inwin load are parts of the bench and are not drawn. On this kit a
positive delvtrand raises the drain current (a 4-fin nmos_lvt at vgs = vds = 0.35 V went from 23.2
to 25.5 uA with +7.5 mV at tt). The draws have zero mean, so no figure depends on that sign.

Drive and start
~~~~~~~~~~~~~~~

The ring (circuits/ring.sp) runs at the band and vctrl where it runs at 5.0 GHz at the bench's
corner, found in the same run by benches/front.py, with its four tap buffers and their stated
loads as in the top. The sampler's tap buffer drives the sampler. The bias cell feeds the pump
(ib_gm) and lockdet (ib_det), and its two other outputs go into 8-fin NMOS diodes. The reference
edge comes through a kit inverter, and out is held by a voltage source at one window end, through
which the current is read.

Every transient starts from a snapshot of the settled seedless path. The snapshot run starts from
an operating point with the ring's nodes held at a start state, so the bias and the idle pump are
settled from the first step. It keeps every node voltage at the ring's last rising crossing before
0.9 ns, with out at the low end, then steps out to the high end over 0.1 ns and keeps the node
voltages again at the last rising crossing after 1 ns more. Its lockdet is the .dc copy described
below, so its operating point has no free flip-flop. KLU reports a singular matrix during the gmin
stepping of that operating point, so this run keeps the default solver.

Each later run starts from an operating point that holds every node at the snapshot of its window
end, and the hold capacitors at the history asked for. The devices' internal nodes then start
consistent with the rest. Started with uic instead, they begin at 0 V, and the held voltages moved
by about 30 mV within the first picoseconds. A run therefore starts on a rising ring crossing, and
its one reference edge is placed against the ring's crossings with the period of the lock point.
Seed runs start from the seedless snapshot. Their own tap buffer and pulser settle from it well before
the sample, which comes at least 0.17 ns in (ff_cold).

The snapshot holds the pump at zero input (hp and hn near 0 V), with its references off and
lockdet's window node high. A full run therefore holds neither gmpump's nor lockdet's nodes, nor
csrc and csnk, and its operating point solves them at the held inputs, with the snapshot as a
.nodeset. Held at the snapshot instead, csnk was still 60 mV short of its settled level at the
window's end in the seedless run of the low end at tt, where the window's charge came out 2.4
times that of the settled run, and lockdet's comparison nodes (about 0.35 uA) kept the snapshot's state through the run, so every full
run latched inwin high.

The transients use the trapezoidal method with a 2 ps step and KLU. At ff_cold a run at 2 ps
stopped with a time step too small at front_vctrl, so the first run that stops that way moves the
rest of the bench to 1.5 ps, which gave held voltages within 0.3 mV of a 1 ps run there (gear at
2 ps was 4.5 mV off). A run whose operating point fails stops the bench instead. The step in use is printed as step_ps.

Timing
~~~~~~

Timing is read in ring timing: the sampling instant (the falling edge of smp) minus the rising
crossing of the ring's tap nodes (front_p1 - front_n1) that lies nearest the tap buffer's delay
before it. The ring has no mismatch, so the skew of a seed's own tap buffer counts in its figure.
The pulser's delay moves the sample against the reference edge but not against the ring, so its
spread between seeds is not in the figure and is printed apart.

The static phase error of a seed at one window end is its lock point, where the average current
into out is zero, minus the point where the seedless steady held voltage crosses zero (hp equal to
hn), both in ring timing. For the seedless path this is the pump's own error at zero input, the
seedless part. The tap buffer's fixed delay and the sampler's loading of the tap are in neither
point.

A first short run samples anywhere on the ring cycle and gives the delay from the ring's crossing
to the tap's, read a period before the sample, where the sampler holds. The sample is then moved
by Newton steps on hp - hn, from two short runs 4 ps apart in each round, until it lies within 1 ps
of the held zero (at most four rounds). The last pair gives the held line, and a run with the
history 20 mV higher gives the sampler's memory, the fraction of the previous held voltage that a
sample keeps. Held voltages read after another history are corrected to their steady state with
that fraction.

Seeds
~~~~~

Each seed runs one short transient at the seedless placing point with the same history, which
gives its held offset. The short runs leave lockdet out, since it no longer loads the hold nodes,
and end 25 ps after the held voltage is read. The seed's gmpump and lockdet then run in their own
.dc deck (benches/offset/back_dc.sp), fed by a bias cell of their own, with their inputs swept
along the seedless held line plus the seed's held offset and the pump window held open. A second
instance of the same drawn pump on the seedless line alone gives the pump's own part. The average
current is the open-window current times the window width over the reference period, plus a
correction at each end for what a .dc cannot show (window edges, settling and kick-back during the
window). Leakage with the window closed is left out (sspd_leak). The .dc copy of lockdet has its
flip-flop replaced by a 1 Gohm tie of its output, and its window node (win) is read. Every node of
a .dc deck is shunted to ground by 10 Gohm (rshunt). With 1000 Gohm the seedless deck found no
operating point at ff_cold, singular at the internal node of an off trim leg of the pump. The shunt
at out draws at most 55 pA during the open window, under 1 pA of average current. The full runs
carry the same shunt, because at ff_cold the operating point of a seed's full run failed without
it (singular at an off device of lockdet). There the shunt at out adds at most 55 pA to the
average current, 0.02 ps at these gains.

Both window ends are swept in one .dc, so one operating point serves the deck. A swept index drives
the timing error and the out level through behavioural sources. The sweep starts at the 2 ps grid
point nearest the centre of the held line and runs the low end down to the first grid point. Out
then ramps to the high end over four points, the high end runs up the whole grid, out ramps back
and the low end runs down to the centre. A point halfway between grid points is solved and not
recorded. A deck whose single sweep fails is run again without its .nodeset, then as separate
sweeps, from the low end, then from the high end, then from the centre out. A seed that none of
them solves, or whose lock point lies outside the swept range once the correction is added, is
first estimated by full transients at the seedless lock points. The seedless deck
runs first, and its first point, with each node of the seedless block renamed to the seed's, is the
.nodeset of every seed's deck.

ngspice prints a "singular matrix" warning at each step of gmin stepping. The project's run check
(benches/ngspice_run.py) fails a run on any such line, so the bench checks the logs of its .dc
decks and full runs itself (a full run's operating point takes gmin stepping at xgmpump.winb at
tt). It passes these warnings when the run completes and fails on every other problem
that the run check finds.

Full transients
~~~~~~~~~~~~~~~

A full transient of the seedless path at each end's .dc lock point, started from the steady held
voltage there, gives the window width, the correction and Kd in ring timing. Every seed whose
estimate comes within 4 ps of the 10 ps limit at either end, and the two worst seeds, then run as
full transients at their own estimated lock points, at each end within 4 ps of the limit (or the
worse end), each from the seed's steady held voltage there. The full figure, the run's own timing
error plus its residual current over Kd, replaces the estimate. A full run that moves an estimate
by more than the margin widens the margin to that move, and the seeds within it are run as well,
in at most three rounds. A move that is still larger after the third round stops the bench.

lockdet is read from the .dc wherever that can be trusted. inwin there is the .dc window node,
interpolated linearly between the sweep points on either side of the lock point and read against
vdd/2, and the distance from the lock point to the nearest window edge is the end's window margin.
The .dc lock points missed the full transients by up to 2.1 ps at tt, so every end whose margin is
under 2.1 ps, or under the largest move of an estimate by a recheck if that is larger, runs as a
full transient of three reference cycles at its .dc lock point. The end with the smallest margin
always runs so, as a check on the .dc. The reference in these runs is high for half its period,
and the period is 20 ring periods as measured in the seedless full runs, so every cycle samples
nearly the same timing error. The ring in the path deck runs 0.05 to 0.08 ps a period faster than in
the snapshot deck (ff_cold), and the seeds' tap buffers spread its period by about 0.02 ps, so the
sample still drifts by up to about 0.3 ps a cycle (window_drift_max_ps). inwin is high only
if lockdet's window node (win) is high at the pulser's late edge in each of the three cycles. A
window node within 0.1 vdd of vdd/2 at an edge counts as low, since the flip-flop's sample would
then be undecided. When a full run latches another inwin than the .dc read, the .dc edge is off by
more than that end's margin, so the bound grows by the largest such margin and the ends newly within
it run too, in at most three rounds, after which every remaining end runs in full.

The full runs, like the snapshot run, use the .dc copy of lockdet with the flip-flop's output tied,
because at ff_cold the operating point of a full run found no solution with a free flip-flop (a
singular matrix inside the kit cell). The draws of the seed's flip-flop are therefore in no figure.
A full run whose operating point fails is run again once with gmin stepped by factors of 3, as in
the .dc decks (one seed's operating point at tt failed on a singular ring node, and passed with held
inputs 1.5 mV away).

.. list-table:: Offset bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - spe_max_ps
     - worst static phase error of the 30 seeds and both ends (rows static_phase_error, its stretch
       and _wire2x)
   * - inwin_lock_seeds
     - seeds whose inwin is high at their own lock point at both ends (row lockdet_lock, 30 of 30)
   * - spe_worst_seed, spe_worst_high_end
     - the seed and window end of spe_max_ps
   * - systematic_low_ps, systematic_high_ps, spe_systematic_ps
     - seedless part at each end, and the larger of the two
   * - spe_dc_max_ps
     - largest move of a lock point by the pump alone, from the .dc
   * - spe_sigma_ps
     - standard deviation of the 60 seed figures
   * - kd_low_na_per_ps, kd_high_na_per_ps
     - detector gain in ring timing at each end, seedless
   * - window_correction_low_na, window_correction_high_na
     - the full transient's current minus the .dc's at the seedless lock point
   * - checked_seeds, recheck_margin_ps, check_residual_max_ps
     - seeds run as full transients, the margin finally used, and the largest move of an estimate
   * - check_inwin_agrees
     - 1 when every full transient of three cycles latched the inwin that the .dc read
   * - inwin_dc_disagreements
     - seed ends whose .dc reading differs from the full run's latched inwin
   * - window_checked_ends, window_trusted_ps
     - ends run in full over three cycles for lockdet, and the window margin under which an end is run
   * - window_low_low_ps, window_low_high_ps, window_high_low_ps, window_high_high_ps
     - seedless window edges about the seedless lock point at each end, from the .dc
   * - window_margin_min_ps
     - smallest distance from a lock point to a .dc window edge among all ends
   * - window_drift_max_ps, deck_period_ps
     - largest move of the sample over the cycles of a lockdet run, and the ring period used
   * - full_ends
     - seed ends run as full transients, of 60
   * - inwin_margin_min_ps
     - smallest distance from a lock point to a window edge among the ends read from the .dc
   * - transient_seeds
     - seeds whose .dc found no operating point
   * - ring_band, ring_vctrl, ring_frequency_ghz
     - the ring's lock point
   * - tap_delay_ps
     - delay from the ring's crossing to the unloaded tap crossing
   * - held_slope_mv_per_ps, held_common_mode
     - steady slope of hp - hn per ps of ring timing, and the common mode at the held zero
   * - sampler_memory_p, sampler_memory_n
     - fraction of the previous held voltage that a sample keeps
   * - pulser_delay_spread_ps
     - spread of the delay from the reference edge to the sampling instant over the seeds
   * - step_ps
     - the time step of the transients at the end of the run

Every seed's figures are printed in the bench's log (command.log) as ``seed N low: spe X ps (full),
estimate Y ps, dc Z ps, inwin B (dc D), window margin W ps``, where D is the .dc's reading.

Results
~~~~~~~

The figures below come from the schematic with the circuits of the detector ports change
(02f1fd7): the tap buffer with 1-fin stacks, gmpump with separate tails and an untrimmed sink
reference, and lockdet comparing copies of the pump's base legs against thresholds from its own
bias. They were run by ``signoff sim -j 1 signoff/jasfab.toml offset --corner CORNER``, which
runs the bench as drawn and with wscale 2. The tt and ss_hot runs used the bench at commit
30ba8c4, the ff_cold run the bench at e0eb9c2. The two differ in three ways: at 30ba8c4 the first
placing run's reference edge came 0.05 ns in instead of 0.2 ns, the full runs held the real
flip-flop of lockdet and read the latched inwin 0.35 ns after the window, and there was no finer
step. The ff_cold run with wscale 2 was stopped for the runs on the redesigned circuits and gave
no figure. The low end is out at 0.15 V and the high end out at vdd - 0.15 V.

.. list-table:: Offset bench, schematic, 30 seeds, as drawn
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Worst static phase error (ps)
     - 16.42
     - 21.59
     - 13.32
   * - Worst seed and end
     - 11, low
     - 11, low
     - 14, high
   * - Seedless part, low and high end (ps)
     - 1.71, -7.41
     - 3.01, -10.27
     - 2.93, -4.24
   * - Largest move by the pump alone (ps)
     - 15.41
     - 17.18
     - 13.40
   * - Standard deviation of the seed figures (ps)
     - 7.89
     - 9.93
     - 6.99
   * - Seeds with inwin high at their lock point
     - 27
     - 29
     - 26
   * - Kd in ring timing, low and high end (nA/ps)
     - 1.66, 1.83
     - 1.67, 1.55
     - 2.36, 2.38
   * - Window correction, low and high end (nA)
     - 1.51, -2.44
     - -1.15, -6.25
     - 5.68, 1.59
   * - Seed ends run as full transients
     - 53
     - 51
     - 60
   * - Largest move of an estimate by a full transient (ps)
     - 8.75
     - 7.96
     - 16.20
   * - Ring's lock point (band, vctrl)
     - 4, 0.311 V
     - 1, 0.305 V
     - 10, 0.326 V
   * - Delay from the ring's crossing to the tap's (ps)
     - 42.6
     - 48.9
     - 34.2
   * - Steady slope of hp - hn (mV/ps)
     - 12.1
     - 6.9
     - 21.0
   * - Held common mode at the held zero (V)
     - 0.287
     - 0.244
     - 0.338
   * - Sampler memory, hp and hn
     - 0.356, 0.390
     - 0.398, 0.459
     - 0.304, 0.299
   * - Spread of the pulser delay (ps)
     - 10.6
     - 14.8
     - 7.8
   * - CPU (s)
     - 744
     - 776
     - 962

.. list-table:: Offset bench with wscale 2, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Worst static phase error (ps)
     - 26.85
     - 31.06
   * - Worst seed and end
     - 11, low
     - 11, low
   * - Seedless part, low and high end (ps)
     - 2.12, -11.92
     - 4.17, -14.44
   * - Largest move by the pump alone (ps)
     - 24.01
     - 24.85
   * - Standard deviation of the seed figures (ps)
     - 12.90
     - 14.39
   * - Seeds with inwin high at their lock point
     - 29
     - 30
   * - Kd in ring timing, low and high end (nA/ps)
     - 1.16, 1.26
     - 1.23, 1.17
   * - Window correction, low and high end (nA)
     - 1.00, -3.03
     - -1.53, -6.43
   * - Seed ends run as full transients
     - 60
     - 60
   * - Largest move of an estimate by a full transient (ps)
     - 15.98
     - 14.05
   * - Ring's lock point (band, vctrl)
     - 3, 0.255 V
     - 0, 0.272 V
   * - Delay from the ring's crossing to the tap's (ps)
     - 51.4
     - 51.8
   * - Steady slope of hp - hn (mV/ps)
     - 7.6
     - 4.6
   * - Held common mode at the held zero (V)
     - 0.285
     - 0.242
   * - Sampler memory, hp and hn
     - 0.317, 0.339
     - 0.337, 0.382
   * - Spread of the pulser delay (ps)
     - 11.9
     - 16.8
   * - CPU (s)
     - 867
     - 1116

inwin is low at the lock point of seed 14 at both ends and of seed 20 at the high end at tt (read
from full transients), and of seed 25 at the low end at tt and ss_hot (from the .dc). At ff_cold
seeds 14 and 20 are low at both ends and seeds 27 and 28 at the high end, all from full
transients. Every seed came within the widened margin at every corner, so every seed was run as a
full transient at one end or both. The estimates from the .dc miss the full transients by up to
8.8 ps at tt (16.0 ps with wscale 2) and 16.2 ps at ff_cold, with no common sign. The steady held voltage of a checked
seed at its lock point came out within 7 mV of the line plus the seed's held offset that the .dc
used, so the miss lies in the pump's current during the window, which the seedless correction
stands in for. With the lock points of these circuits 100 to 180 mV of hp - hn from zero, the
pump's window edges differ from seed to seed by more than the .dc can show.

The seedless part at the high end depends on how the idle pump is settled before the sample. With
the high end's snapshot taken from a separate operating point at out = vdd - 0.15 V instead of 1 ns
after out's step, it read -6.72 ps at tt instead of -7.41 ps, and the low end did not move.

Redesigned front end
~~~~~~~~~~~~~~~~~~~~

With the redesigned front end (7445272: steep tap buffer, one-tail pump with untrimmed references,
lockdet on copies of the pump's legs) the bench at commit 3f92776 gave the figures below, where the
full runs solve the pump and lockdet at their held inputs. That commit had no node shunt in its
full runs, and a shunt of 1000 Gohm in its .dc decks. The tt column covers both runs of
``signoff sim -j 1 signoff/jasfab.toml offset --corner tt``, as drawn and with wscale 2.

.. list-table:: Offset bench on the redesigned front end, schematic, 30 seeds
   :header-rows: 1

   * - Figure
     - tt
     - tt, wscale 2
   * - Worst static phase error (ps)
     - 3.00
     - 3.62
   * - Worst seed and end
     - 11, low
     - 11, low
   * - Seedless part, low and high end (ps)
     - 1.15, -0.27
     - 1.13, -0.37
   * - Largest move by the pump alone (ps)
     - 0.80
     - 1.03
   * - Standard deviation of the seed figures (ps)
     - 1.05
     - 1.33
   * - Seeds with inwin high at their lock point
     - 29
     - 29
   * - Kd in ring timing, low and high end (nA/ps)
     - 3.02, 3.04
     - 2.57, 2.60
   * - Window correction, low and high end (nA)
     - 3.52, 0.97
     - 2.93, 1.00
   * - Seed ends run as full transients
     - 60
     - 60
   * - Largest move of an estimate by a full transient (ps)
     - 2.10
     - 3.06
   * - Ring's lock point (band, vctrl)
     - 4, 0.311 V
     - 3, 0.255 V
   * - Delay from the ring's crossing to the tap's (ps)
     - 18.0
     - 23.7
   * - Steady slope of hp - hn (mV/ps)
     - 48.0
     - 36.5
   * - Spread of the pulser delay (ps)
     - 10.6
     - 12.0
   * - CPU (s)
     - 873
     - 922

Seed 14 misses lock at the high end, as drawn and with wscale 2. Its window node starts high at the
operating point of the held inputs, falls within 15 ps of the sample's end while the sampler's
tracking has moved hp - hn by 50 mV, and stays low through the flip-flop's clock edge 0.35 ns later,
because the comparison nodes return slowly. The .dc put this end 0.70 ps (0.12 ps with wscale 2)
inside the window edge, and lockdet sees the tracking step in every reference cycle, so the full
run's reading stands.

At ff_cold as drawn the bench at commit 55e4f15 gave a worst static phase error of 2.48 ps (seed
11, low end), a seedless part of 0.69 and -0.36 ps, Kd of 4.54 and 5.02 nA/ps, and 26 seeds in
lock. Seeds 14 and 20 miss at the high end and seeds 23 and 25 at the low end. The .dc's window
reading differed from the latched one at 8 of the 60 ends, every end ran in full at 1.5 ps, and
the run took 1231 CPU s. ss_hot and ff_cold with wscale 2 were not run with this bench.

At the first ends checked in full, the .dc's reading of the window node differed from the latched
one, so every end was run in full at tt, and inwin_lock_seeds rests on full runs alone. The .dc
lock points miss the full runs by up to 2.1 ps (3.1 ps with wscale 2), and the window is about
2.5 ps wide on either side of its centre, so the .dc cannot place most lock points on one side of
an edge. The bench then spends about 600 CPU s on the 58 ends run for the window alone.

With the snapshot's pump and lockdet held at the start of the full runs (commit a802833), every full
run latched inwin high and the seedless window correction came out at 10.3 nA (low end) and 6.1 nA
(high end), where the sink reference was still settling during the window. Those figures (6.51 ps
worst, 6 seeds in lock) are replaced by the ones above.

Run time
~~~~~~~~

Each phase of the bench prints its CPU time to the bench's log. The runs below were made while the
benches of other work ran on the same machine, which moves these figures by up to a third.

.. list-table:: Offset bench CPU time on the redesigned front end, schematic
   :header-rows: 1

   * - Phase (CPU s)
     - tt
     - tt, wscale 2
   * - Lock point of the ring and the snapshot run
     - 69.2
     - 74.5
   * - Placing, seven short runs or more
     - 13.8
     - 10.3
   * - 30 short runs and the memory run
     - 69.8
     - 61.6
   * - 31 .dc decks
     - 86.6
     - 97.8
   * - Seedless full runs, one an end
     - 27.0
     - 28.5
   * - Full runs of the seeds, 60 ends
     - 607
     - 650
   * - Whole bench
     - 873
     - 922

A full run of one end takes about 10 CPU s at tt, so when the .dc's window reading disagrees with a
full run the bench's time is set by the 60 seed ends. Before the seeds' full runs the bench takes
about 270 CPU s. The ring's lock point takes about 40 CPU s at tt, most of it in the runs of the
end bands, and the snapshot run about 19 s.

Known limits of the bench
~~~~~~~~~~~~~~~~~~~~~~~~~

Only 5.0 GHz and the middle trim code are run. The .dc estimates are trusted only to the largest
move that a full transient made, so the bench's time grows with the seeds near the limit and with
the lock points near a window edge. The
reference edge of a seed run is placed with the seedless pulser delay, and a seed's own delay moves
its sample by up to the pulser's spread, which the seed's short run measures and the full runs
take out.

Planted fault
-------------

The fault ``pump_mirror_oversized`` (``tests/faults/pump_mirror_oversized.patch``) draws both
mirror reference stacks that the legs copy (csrc and csnk) at 144 fins a device instead of 72.
Every leg then carries half its share of its input pair's current, so the pump's gain falls at
every trim code while the trim stays monotonic. A slip that puts the trim out of order, such as a trim bus declared most
significant bit first, stops the model bench at its trim check instead, and signoff does not count
a stopped bench as a catch. bandwidth_min is to catch this fault. The patch was last run against
the earlier pump, whose references it doubled from 36 to 72 fins (Kd at N = 10 and tt fell from
2.81 to 1.59 nA/ps, bandwidth_min 6.60 MHz). It has not been run on the present pump, and it is
planted only by a release run.

Known limits
------------

With the steep tap buffer the sampler holds the tap at about 0.275 V of common mode at tt and
0.352 V at ff_cold, and the held voltage lags the tap by -243 and +92 mV on hp and hn at zero
error, so the pump's current zero lies 6.1 ps after the tap crossing at tt and 2.7 ps at ff_cold.
The pump's linear range is 1.3 to 2.0 ps, and its tails saturate near 16 nA. In the detector
bench inwin reads low at every point at tt and ff_cold, so the lock window is not measured there,
while the offset bench's full runs find it high at the lock point for 29 of 30 seeds at tt. The
steady start rests on a memory measured at the lock point alone, which leaves a residual of a few
millivolts away from it.

Mismatch is run by the offset bench above, with wire loads as drawn and doubled. The crossings
were not run on this path.
