Reference spur
==============

The spur bench runs the detector path and the loop filter in lock and turns the ripple on vctrl
at the reference frequency and its harmonics into sidebands of the ring, through the ring's own
gain at the lock point. It covers both targets (2.5 GHz at N = 10 and 5.0 GHz at N = 20) and both
ends of the vctrl window (0.15 V and vdd - 0.15 V), and prints the worst of the four cases. The
bench is ``benches/spur.py`` with the deck ``benches/spur/lock.sp``, run as
``signoff sim signoff/jasfab.toml spur --corner CORNER``.

Circuit
-------

The deck holds the detector path and the filter node of the top, each block driven by the stage
that drives it there.

.. list-table:: Spur deck
   :header-rows: 1

   * - Part
     - Drive and load
   * - Ring
     - the ring in the case's band with vctrl held at the window end through 10 kohm times
       rspread, its four tap buffers and their 2 fF tap nets, from the deck lines of the detector
       bench (benches/front.py)
   * - Reference
     - pulse source with 20 ps edges into a kit inverter, 5 fF on ref
   * - pulser, sampler, gmpump, lockdet
     - as in the top, gmpump at the middle trim code (8), inwin into a kit inverter and 3 fF
   * - fllpump
     - enabled, up and dn through 10 kohm to vss, so that only its leakage reaches out
   * - lpf
     - preset off (pre through 10 kohm to vss), vpre from the bias cell's vmid
   * - vctrl
     - C3 of the filter, the 5 fF vctrl wire and the ring's vctrl capacitance measured by the bench
       at that window end
   * - Wire loads
     - those of the top on smp and smpb (times wsample), pump, pumpb, lpf_out, up, dn, vmid and the
       bias currents
   * - Bias
     - the bias cell, enabled, its output buffer copy into a 2-fin diode
   * - Clamp
     - out tied to vstart through the ammeter Vout and a 1 ohm switch until ``release``

The ring that drives the sampler runs at a held vctrl, so its load on the filter's vctrl is a
capacitor of the value that the bench measures on the ring itself.

.. list-table:: Knobs of lock.sp
   :header-rows: 1

   * - Knob
     - Meaning
   * - tref, ref_delay
     - reference period and the time of its first edge
   * - hold_p, hold_n
     - start of the hold capacitors (``.ic``)
   * - vstart
     - window end, the start of out, the C1 node and vctrl (``.ic``)
   * - release
     - time at which the clamp opens; past the stop it holds out for a balance run
   * - ring_gates
     - ring's vctrl capacitance
   * - bit0 to bit3
     - trim code, 8 by default

Each case first settles its deck from ``uic`` with out clamped at the window end, as the
detector bench does, because the pulser has no operating point of its own at ff_cold. Every later
run of the case (memory, balance and lock) starts from that snapshot through an operating point
in which every node of the snapshot is held at its ``.ic``, so that only the devices' internal
nodes are solved. Note that a snapshot cannot hold those nodes, and from ``uic`` they start at
0 V. The pump's references then take more than 2 ns to recover (a balance point at tt read
10.5 nA with its reference edge 0.86 ns after the start and 4.3 nA 2.85 ns after it, at the same
error), and the ring comes 1.8 ps late. Started from the operating point, a point reads the same
current with its edge 0.06 ns after the start as 0.86 ns after it (10.2 and 10.1 nA).

Every run of the path deck takes the detector bench's 2 ps step, because the ring's period
depends on the step. With a 4 ps step in the lock runs against 2 ps in the others, the ring ran
0.05 % slower at 2.5 GHz and 0.2 % slower at 5.0 GHz, so the lock runs sampled 2 to 3 ps away
from the balance in their first cycle and up to 8 ps away in the measured one.

Procedure
---------

**Ring gain.** The search starts from the bands that earlier runs of the bench found nearest
each target at that corner and wire load, listed in the bench. A band runs from 30 mV below the
window end to 30 mV above it in the ring bench's deck, with the bank nodes of switched-off bits
started at their stage output and the 0.6 ns hold of the ring bench, and the frequency is read
over two periods at each level. Kvco is the slope between the
two levels, and the frequency at the window end is their mean. The mean band step (in period) at
a window end follows from the two bands measured there. The band is kept when its frequency lies
within half a band step of the target. Otherwise the band that many whole steps nearer runs, and
the nearer of two neighbours is kept. For a corner without listed bands, bands 0 and 31 run first
at each window end in benches/ring_tuning.sp for three of their slowest plausible periods, and
the first band and the band step follow from their periods, taken as linear in the band code. The
ring's vctrl capacitance is the time constant of vctrl after the step, divided by 10 kohm times
rspread, less the 5 fF wire.

**Balance.** In a balance run out is clamped at the window end, and the average current into out
over one reference period is the charge from the reference edge to 0.15 ns after the pump
window, as in the detector bench. The reference period is the whole number of ring periods
nearest 4 ns. Two points run from the steady held voltage, each with its reference edge 0.06 ns
or more after the start, with the sampler's memory from two runs at the first window end of each
target. The first target's points lie at 6 and 10 ps of requested error after the tap crossing,
and the second target's 1.5 ps either side of the balance that the first found at the same window
end. When the zero of their secant falls outside them, a third point runs there, because the
characteristic is lopsided. The balance is the zero of the secant through the two points nearest
zero current, in requested error. The two window ends are searched separately, because the
pump's zero-input current differs between them.

Each point first runs a short run from the tap for its held voltage, because the pump's input
stage remembers the held voltage before the sample. Starting a point at the tap plus the held
offsets of the memory runs instead moved its current by 8 to 11 nA at tt with wscale = 2 (about
1.5 ps of error), because those offsets hold at zero error alone.

**Lock.** The lock run starts from the snapshot with the hold capacitors at the steady held
voltage interpolated between the two points nearest zero current. The clamp opens at 20 ps and the first
reference edge comes at the balance placing 0.08 ns or more after the start. One reference
cycle settles, and the next one is the window, from 0.3 ns before its reference edge. The log
gives the timing error of both samples beside the balance interpolated in measured error, and
a run whose two samples lie more than 1 ps apart fails, because its ring does not keep the
period of the settling run. The drift is
the straight line through vctrl at the two ends of the window, which is exact for a periodic
ripple on a linear drift, and it is removed. The ripple is resampled at 1 ps, and its discrete
Fourier transform gives the peak amplitude V_k of each harmonic k = 1 to 10 of the reference.

**Spur.** Each harmonic is taken as narrow-band FM of the ring, so the sideband is

    spur_k = 20 log10(Kvco V_k / (2 k f_ref))

with f_ref the reference frequency of the case (within 0.3 % of 250 MHz) and Kvco of that target
and window end.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ref_spur_dbc
     - worst sideband over the harmonics, both window ends and both targets
   * - ripple_mv, kvco_ghz_per_v, harmonic
     - V_k, Kvco and k of that worst case
   * - cpu_s
     - CPU time of the bench and its ngspice runs

The log holds, for every case, the band, its frequency and Kvco, the ring's vctrl capacitance, the
drift and every harmonic's ripple and sideband, and each balance point.

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Limit
   * - ref_spur
     - at most -35 dBc
   * - ref_spur_stretch
     - at most -42 dBc, printed only
   * - ref_spur_wire2x
     - at most -35 dBc with wscale = 2

Results
-------

The figures below come from the schematic of the steep front end (before the degenerated tap
buffer), in the runs ``signoff sim -j 1 signoff/jasfab.toml spur --corner tt`` and ``--corner
ff_cold``, each with its wscale = 2 run. ss_hot has not been run with this procedure. The
sideband at the reference was the largest of the ten in every case.

.. list-table:: Sideband at the reference of every case (dBc)
   :header-rows: 1

   * - Case
     - tt
     - tt, wscale 2
     - ff_cold
     - ff_cold, wscale 2
   * - 2.5 GHz, 0.15 V
     - -111.9
     - -112.6
     - -107.7
     - -101.6
   * - 2.5 GHz, vdd - 0.15 V
     - -89.1
     - -88.7
     - -90.6
     - -89.3
   * - 5.0 GHz, 0.15 V
     - -101.2
     - -114.9
     - -94.0
     - -118.1
   * - 5.0 GHz, vdd - 0.15 V
     - -90.0
     - -92.7
     - -85.8
     - -84.6
   * - ref_spur_dbc
     - -89.1
     - -88.7
     - -85.8
     - -84.6
   * - CPU (s)
     - 289
     - 295
     - 299
     - 291

ref_spur is met with more than 45 dB to spare. Every lock run sampled within 0.05 ps of its
balance in its first cycle. In the measured cycle the 5.0 GHz cases stayed within 0.45 ps of it,
while the 2.5 GHz cases came 0.1 to 0.8 ps earlier, because the ring's period at 2.5 GHz still moves
over the run. vctrl drifted by 0.1 to 4.8 mV/us over the measured cycle.

With the degenerated tap buffer (run of a2cbd6c at tt) the bench reads -94.9 dBc, and -90.8 dBc
with wscale = 2, both at 2.5 GHz and vdd - 0.15 V, in 253 and 256 CPU s. There the 2.5 GHz case
at vdd - 0.15 V came 0.92 ps earlier in its measured cycle with wscale = 2, close to the 1 ps at
which the run fails.

Earlier forms of the bench read -70.8 dBc at tt (-71.7 with wscale 2). Those lock runs took a
4 ps step against the 2 ps of the runs that placed them, and started from ``uic`` like the
balance points, whose pump had not recovered from the start. The measured cycle was then sampled
2 to 8 ps from the balance, where the pump's net charge in each cycle dominates the ripple. With
the shared step alone (still from ``uic``) tt read -73.8 dBc (-77.0 with wscale 2).

CPU time
--------

The tt run took 289 CPU s on a machine with six of its eight cores busy, against 227 s for the
earlier form on an idle one. The ring gain runs took 10 s, the four settling runs and the two
memory pairs 67 s, the eight balance points 57 s and the four lock runs 155 s. Against the earlier
form the path deck runs 55.2 ns in all instead of 65.8 ns (balance points 10.6 instead of 17.0 ns,
lock runs 32.1 instead of 36.3 ns), but the lock runs take twice as many time steps at 2 ps. At
ff_cold the first target's balance points still need a third point at both ends, 1.4 ps from the
nearer one.

Known limits
------------

The balance is taken in requested error from two or three steady held points and a secant, and
the ripple rises steeply with the distance from the balance, so a fraction of a picosecond can
change a small ripple by a large ratio. The pump runs at the middle trim code alone, and the
cases stay at the window ends rather than at each target's lock vctrl. Kvco and the ring's vctrl
capacitance come from the ring bench's deck, not from the spur deck. Mismatch and the crossings
were not run on this bench.
