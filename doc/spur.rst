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

Every run starts from ``uic``, because the pulser has no operating point at ff_cold. Each case
first settles its deck with out clamped at the window end, as the detector bench does, and every
later run of the case starts from that snapshot.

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
nearest 4 ns. Two points, 4 and 18 ps of requested error after the tap crossing, run from the
steady held voltage, with the sampler's memory from two runs at the first window end of each
target. When the zero of their secant falls outside them, a third point runs there, because the
characteristic is lopsided. The balance is the zero of the secant through the two points nearest
zero current, in requested error. The two window ends are
searched separately, because the pump's zero-input current differs between them.

**Lock.** The lock run starts from the snapshot with the hold capacitors at the steady held
voltage interpolated between the two points nearest zero current. The clamp opens at 20 ps and the first
reference edge comes at the balance placing 0.38 ns or more after the start. One reference
cycle settles, and the next one is the window, from 0.3 ns before its reference edge. The log
also gives the sideband of the first cycle, read the same way. The drift is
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

Every figure below comes from the schematic, in the run
``signoff sim -j 1 signoff/jasfab.toml spur --corner tt,ss_hot,ff_cold`` at commit 2be2bca, which
runs each corner with nominal wire loads and again with wscale = 2 for ref_spur_wire2x, one run
at a time. The sideband at 250 MHz was the largest of the ten in every case.

.. list-table:: Reference spur, worst case of each run
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ref_spur_dbc
     - -83.3
     - -79.6
     - -76.2
   * - Worst case
     - 2.5 GHz at 0.55 V
     - 5.0 GHz at 0.515 V
     - 5.0 GHz at 0.585 V
   * - Ripple at 250 MHz (uV)
     - 61.5
     - 43.6
     - 89.6
   * - Kvco (GHz/V)
     - 0.553
     - 1.199
     - 0.867
   * - ref_spur_dbc, wscale = 2
     - -76.8
     - -75.6
     - -71.4
   * - Worst case, wscale = 2
     - 5.0 GHz at 0.55 V
     - 2.5 GHz at 0.515 V
     - 5.0 GHz at 0.585 V
   * - Ripple at 250 MHz (uV), wscale = 2
     - 65.4
     - 129.9
     - 158.6
   * - CPU (s), wscale 1 and 2
     - 162, 135
     - 149, 147
     - 192, 149

.. list-table:: Sideband at 250 MHz of every case (dBc), nominal wire loads
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - 2.5 GHz, 0.15 V
     - -95.9 (band 14, 0.266 GHz/V)
     - -93.5 (band 7, 0.574 GHz/V)
     - -102.2 (band 28, 0.117 GHz/V)
   * - 2.5 GHz, vdd - 0.15 V
     - -83.3 (band 19, 0.553 GHz/V)
     - -86.1 (band 10, 0.605 GHz/V)
     - -81.1 (band 31, 0.541 GHz/V)
   * - 5.0 GHz, 0.15 V
     - -85.9 (band 3, 0.499 GHz/V)
     - -81.3 (band 0, 1.080 GHz/V)
     - -95.7 (band 8, 0.219 GHz/V)
   * - 5.0 GHz, vdd - 0.15 V
     - -84.5 (band 6, 1.078 GHz/V)
     - -79.6 (band 2, 1.199 GHz/V)
     - -76.2 (band 13, 0.867 GHz/V)

Every row is met with more than 36 dB to spare. Kvco at a window end is well below the slope
near the middle of the window, because the tuning slope of a band falls toward both ends. Two
chosen bands lie far from their target because no band reaches it at that end: band 0 at ss_hot
runs at 5.14 GHz at 0.15 V, and band 31 at ff_cold at 2.92 GHz at vdd - 0.15 V.

CPU time
--------

The run at commit 858eea5 took 205, 164 and 387 CPU s at tt, ss_hot and ff_cold, and 172, 181
and 309 s with wscale = 2. Four changes brought it to the figures above:

* At ff_cold the balance and lock runs start at a 2 ps ceiling (3 ps with wscale = 2), because
  4 ps stopped with a time step too small there (2.5 GHz at vdd - 0.15 V) and 3 ps did so with
  nominal wire loads. The runs no longer pay for the aborted attempts, and the fallback to finer
  ceilings is kept.
* The second balance run of each case is placed by the detector's slope instead of a run 6 ps
  early, and a third follows only where the second is not near zero current. A run takes 12 to
  14 held runs in all, the two that locate the crossing among them, against 14.
* Balance runs after the first stop 0.1 ns after the end of the charge integral instead of 1.1 ns
  after the reference edge.
* The band search starts from the bands found in earlier runs, which saves the four probe runs
  of bands 0 and 31 and usually the neighbour's gain run.

In the run above the ring runs took 17 to 25 s, the balance runs 50 to 59 s and the lock runs 65
to 114 s (the last at ff_cold with a 2 ps step). Every run is still over the 120 s that a run
may take. The four lock runs alone (8.8 ns each, one settling and one measured reference cycle
after a 1 ns start) cost 65 to 114 s, because the step is held at 4 ps or less and every time
point takes three to four Newton iterations of about 2 ms, nearly all of it in the models of
about 290 transistors (ngspice's rusage in ff_cold lock decks of the bench run by hand). Going
below 100 s would need a shorter lock run, which the settled measured cycle does not allow, or a
larger step, which aborts at 2.5 GHz.

Since commit ec59189 the ring runs start the off bank nodes at their stage output and hold the
first level 0.6 ns instead of 1.5 ns. Before, the bank nodes still settled between the two levels
and the frequency drifted down by a few hundredths of a percent meanwhile, against a step of 0.6 to
1.3 %. At tt the ring runs then took 27 CPU s against 37 s, and Kvco moved by 0.3 to 6.6 % (5.0
GHz at 0.15 V, 0.499 to 0.532 GHz/V). The worst case read -83.30 dBc (Kvco 0.556 GHz/V) against
-83.35 dBc and -76.69 dBc with wscale = 2 (1.119 GHz/V) against -76.78 dBc, with the same balance
and ripple, in 209 and 215 CPU s (``signoff sim -j 1 signoff/jasfab.toml spur --corner tt`` at
commit ec59189, on a less loaded machine than the run below, so that the balance and lock runs,
the same as there, took 92 and 90 s against 97 and 126 s). At ff_cold it read -76.08 dBc (Kvco
0.876 GHz/V) against -76.18 dBc and -71.32 dBc with wscale = 2 against -71.40 dBc, in 256 and 199
CPU s against 341 and 298 s, with ring runs of 18 and 23 s against 32 and 47 s (``--corner
ff_cold``, the bench of commit 0725a63 run the same way just before).

In a run of commit 0725a63 made while every other bench ran at tt, the bench took 261 CPU s at tt
(ring runs 37 s, balance runs 97 s, lock runs 126 s) and 276 s with wscale = 2, and in a run of
its own at ff_cold 341 and 298 s. No run of the bench can be left out or shortened without moving
its figures: the four cases are needed for the worst, a lock run needs its settling cycle and its
window, the balance needs its secant, the step is held by the stand-in's kit inverter at 2.5 GHz
and by the 50th of the period at 5.0 GHz, and even then it is too coarse for the detector (see
Known limits). Kvco is the difference of two frequencies 1.3 % apart or less, so its ring runs
keep their finer step.

The figures depend on the load of the shared machine (a load average of 6 to 8 on its 8 cores
during these runs). The bench was also run once at tt outside signoff, with the header and
netlist of the run above and a corner name missing from the bench's tables, so that it probed
the bands and bracketed the balance at 6 and 16 ps. It gave -83.19 dBc, the figure of commit
858eea5, in 139 CPU s (ring 35 s, balance 44 s, lock 59 s). Its four lock runs match those of
the signoff run in length and step, and took 59 s against 78 s there.

Comparison with the earlier balance
-----------------------------------

The worst figure of each run moved by less than 1 dB between the two runs, and so did its ripple
at 250 MHz.

.. list-table:: Worst case of each run, commit 858eea5 against commit 2be2bca
   :header-rows: 1

   * - Run
     - ref_spur_dbc (dBc)
     - Ripple at 250 MHz (uV)
     - Balance offset of the worst case (ps)
   * - tt
     - -83.19, -83.35
     - 61.8, 61.5
     - -23.23, -23.22
   * - tt, wscale = 2
     - -76.33, -76.78
     - 68.8, 65.4
     - -11.21, -11.14
   * - ss_hot
     - -79.60, -79.61
     - 43.7, 43.6
     - -16.42, -16.42
   * - ss_hot, wscale = 2
     - -76.03, -75.63
     - 124.2, 129.9
     - -35.68, -36.02
   * - ff_cold
     - -76.53, -76.18
     - 86.2, 89.6
     - -15.21, -15.31
   * - ff_cold, wscale = 2
     - -71.47, -71.40
     - 155.5, 158.6
     - -7.91, -7.92

The cases away from the worst moved further, up to 8.4 dB (tt, 2.5 GHz at 0.15 V, from -104.3
to -95.9 dBc), where the balance moved by 0.3 ps. Near the balance the ripple at 250 MHz does
not have its minimum at zero window current, so a fraction of a picosecond changes a small
ripple by a large ratio. The new balance lies nearer zero current (the point nearest zero is
within 3.2 nA in every case, against up to 35 nA before). Kvco of band 31 at ff_cold rose from
0.496 to 0.541 GHz/V, because its gain run now takes its step from the 2.5 GHz target instead of
the probed 2.93 GHz. The balance offset is the ring's delay from the position that puts its tap
crossing on the sampling instant.

Known limits
------------

The detector path settles over several reference cycles after its start from ``uic``, because
the held voltages and the pump's mirror nodes drift between samples (hn at the start of cycles 1
to 3 rose from 0.19 to 0.27 V at tt). The bench measures the second cycle. In one run of four
cycles of lock.sp at tt, made by hand outside the bench (5.0 GHz, 0.55 V, at the balance point of
an earlier bench run), the worst sideband read -83.6, -84.4 and -85.4 dBc in cycles 1, 2 and 3,
so the measured cycle reads about 2 dB above the later ones. This was checked at that case and
corner alone.

The balance comes from the first cycle of a clamped run. In the measured cycle of the lock run
vctrl still drifts, by 2.0 to 10.6 mV/us with nominal wire loads and by up to 37.5 mV/us with
doubled ones (ss_hot, 2.5 GHz at 0.515 V), either from a residual imbalance or from the path still
settling. The drift is removed before the harmonics are taken, but the ripple rises steeply with
the distance from the balance (an error of 14 ps tripled it at tt), and a move of 0.3 ps changed
a small ripple by a factor of 2.6 (tt, 2.5 GHz at 0.15 V), so each figure carries that
uncertainty.

The figures are not converged in the time step. Lock and held runs of lock.sp were run by hand at
tt with the header and netlist of a bench run of commit 0725a63, at the balance offsets that it
found. For 2.5 GHz at 0.55 V the worst sideband read -83.4 dBc with the bench's 4 ps step, -85.9
dBc with 2 ps and -86.7 dBc with 1 ps. With time points every 2 ps while smp and pump are high
(ngspice then steps about 0.5 ps there) it read -87.7 dBc with 4 ps elsewhere and -86.9 dBc with
2 ps elsewhere, and points every 1 and 0.5 ps changed it by less than 0.2 dB. For 5.0 GHz at
0.15 V it read -85.9 dBc with 4 ps, -84.4 dBc with 2 ps and -84.1 dBc with the points and 4 ps
elsewhere. A held run at the offset of the first case gave -0.01 nA with 4 ps, 2.84 nA with 1 ps
and 3.32 nA with the points, so the balance itself moves by about 1 ps. The sampler tracks the tap
with a time constant of about 3 ps (sspd_ron_ch), which a 4 ps step does not resolve. A coarser
step is not possible: 6 ps stopped at 2.5 GHz (5.5 ns into a lock run at tt) and 8 ps at 5.0 GHz,
both with a time step too small at the stand-in's kit inverter, and gear integration at 4 ps read
-80.9 dBc for the first case. With the points in every balance and lock run, the whole bench read
-82.20 dBc at tt and -76.57 dBc with wscale = 2 (-83.35 and -76.78 dBc without), in 365 and 385
CPU s against 261 and 276 s (commit aa36e24, taken out again by the next commit). Each figure
above can thus be off by a few dB, which leaves every row met by more than 30 dB.

The pump runs at the middle trim code alone. Kvco and the ring's vctrl capacitance come from the
ring bench's deck (the ring with its four tap buffers, the 5 fF vctrl wire and 10 kohm times
rspread), not from the spur deck. Mismatch and the crossings were not run on this bench.
