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
   * - Ring stand-in
     - two pulse sources with 20 ps edges at exactly N x 250 MHz, each into a kit inverter
       (INVx2_ASAP7_75t_R), then the sampler's tap buffer (tapbuf) into the 2 fF tap nets
   * - Reference
     - pulse source with 20 ps edges into a kit inverter, 5 fF on ref
   * - pulser, sampler, gmpump, lockdet
     - as in the top, gmpump at the middle trim code (8), inwin into a kit inverter and 3 fF
   * - fllpump
     - enabled, up and dn through 10 kohm to vss, so that only its leakage reaches out
   * - lpf
     - preset off (pre through 10 kohm to vss), vpre from a 6.84 and 5.16 kohm divider (times
       rspread) at 0.43 of vdd, as the bias block sets vmid
   * - vctrl
     - C3 of the filter, the 5 fF vctrl wire and the ring's vctrl capacitance measured by the bench
       at that window end
   * - Wire loads
     - those of the top on smp and smpb (times wsample), pump, pumpb, lpf_out, up, dn, vmid and the
       bias currents
   * - Bias
     - 10 uA copies from a PMOS mirror of an ideal 10 uA, as in the detector bench
   * - Clamp
     - out tied to vstart through the ammeter Vout and a 1 ohm switch until ``release``

The running ring cannot also be the stand-in at exactly N x 250 MHz, so its load on vctrl is a
capacitor of the value that the bench measures on the ring itself.

.. list-table:: Knobs of lock.sp
   :header-rows: 1

   * - Knob
     - Meaning
   * - tvco, toff
     - ring period and the delay of the stand-in's first edge
   * - vstart
     - window end, the start of out, the C1 node and vctrl (``.ic``)
   * - release
     - time at which the clamp opens; past the stop it holds out for a balance run
   * - ring_gates
     - ring's vctrl capacitance
   * - bit0 to bit3
     - trim code, 8 by default

Every run starts from ``uic``, because the pulser has no operating point at ff_cold. The clamp
holds out while the path starts, which would otherwise lift out by about 2 mV before the first
reference edge.

Procedure
---------

**Ring gain.** Bands 0 and 31 run at each window end in benches/ring_tuning.sp for three of their
slowest plausible periods. The band expected nearest each target follows from their periods, taken
as linear in the band code. That band then runs from 30 mV below the window end to 30 mV above it,
after the 1.5 ns hold of the ring bench that lets the bank nodes settle, and the frequency is read
over two periods at each level. Kvco is the slope between the two levels, and the frequency at the
window end is their mean. The band is kept when that frequency lies within half a mean band step
(in period) of the target, and otherwise its neighbour runs and the nearer of the two is kept. The
ring's vctrl capacitance is the time constant of vctrl after the step, divided by 10 kohm times
rspread, less the 5 fF wire.

**Balance.** In a balance run out is clamped at the window end, and the average current into out
over one reference period is the charge from the reference edge to 0.15 ns after the pump window,
as in the detector bench. A first run with toff = 0 finds the tap crossing nearest the sampling
instant. Two runs with the ring 6 and 16 ps earlier than that give a secant, its zero is run as a
third point, and the balance is the zero of the secant through the two points nearest zero
current. The two window ends are searched separately, because the pump's zero-input current
differs between them.

**Lock.** The clamp opens at 0.7 ns and the first reference edge comes at 1.0 ns. One reference
cycle settles, and the next one is the window, from 0.3 ns before its reference edge. The drift is
the straight line through vctrl at the two ends of the window, which is exact for a periodic
ripple on a linear drift, and it is removed. The ripple is resampled at 1 ps, and its discrete
Fourier transform gives the peak amplitude V_k of each harmonic k = 1 to 10 of 250 MHz.

**Spur.** Each harmonic is taken as narrow-band FM of the ring, so the sideband is

    spur_k = 20 log10(Kvco V_k / (2 k f_ref))

with f_ref = 250 MHz and Kvco of that target and window end.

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
``signoff sim -j 1 signoff/jasfab.toml spur --corner tt,ss_hot,ff_cold`` at commit 858eea5, which
runs each corner with nominal wire loads and again with wscale = 2 for ref_spur_wire2x. The
sideband at 250 MHz was the largest of the ten in every case.

.. list-table:: Reference spur, worst case of each run
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ref_spur_dbc
     - -83.2
     - -79.6
     - -76.5
   * - Worst case
     - 2.5 GHz at 0.55 V
     - 5.0 GHz at 0.515 V
     - 5.0 GHz at 0.585 V
   * - Ripple at 250 MHz (uV)
     - 61.8
     - 43.7
     - 86.2
   * - Kvco (GHz/V)
     - 0.560
     - 1.198
     - 0.866
   * - ref_spur_dbc, wscale = 2
     - -76.3
     - -76.0
     - -71.5
   * - Worst case, wscale = 2
     - 5.0 GHz at 0.55 V
     - 2.5 GHz at 0.515 V
     - 5.0 GHz at 0.585 V
   * - CPU (s), wscale 1 and 2
     - 205, 172
     - 164, 181
     - 387, 309

.. list-table:: Sideband at 250 MHz of every case (dBc), nominal wire loads
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - 2.5 GHz, 0.15 V
     - -104.3 (band 14, 0.261 GHz/V)
     - -93.8 (band 7, 0.574 GHz/V)
     - -105.6 (band 28, 0.115 GHz/V)
   * - 2.5 GHz, vdd - 0.15 V
     - -83.2 (band 19, 0.560 GHz/V)
     - -98.2 (band 10, 0.617 GHz/V)
     - -81.8 (band 31, 0.496 GHz/V)
   * - 5.0 GHz, 0.15 V
     - -85.6 (band 3, 0.507 GHz/V)
     - -81.2 (band 0, 1.086 GHz/V)
     - -94.0 (band 8, 0.234 GHz/V)
   * - 5.0 GHz, vdd - 0.15 V
     - -84.6 (band 6, 1.078 GHz/V)
     - -79.6 (band 2, 1.198 GHz/V)
     - -76.5 (band 13, 0.866 GHz/V)

Every row is met with more than 36 dB to spare. Kvco at a window end is well below the slope
near the middle of the window, because the tuning slope of a band falls toward both ends. Two
chosen bands lie far from their target because no band reaches it at that end: band 0 at ss_hot
runs at 5.15 GHz at 0.15 V, and band 31 at ff_cold at 2.93 GHz at vdd - 0.15 V.

At ff_cold the balance and lock runs aborted with a time step too small at 4 ps, and with nominal
wire loads also at 3 ps, so they ran at 2 ps with nominal wire loads and at 3 ps with doubled
ones. That, and a machine shared with other simulations, sets the CPU figures, which are all above
the 120 s that a run of this bench may take.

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
vctrl still drifts, by 1.8 to 10.6 mV/us with nominal wire loads and by up to 37 mV/us with
doubled ones (ss_hot, 2.5 GHz at 0.515 V), either from a residual imbalance or from the path still
settling. The drift is removed before the harmonics are taken, but the ripple rises steeply with
the distance from the balance (an error of 14 ps tripled it at tt), so each figure carries that
uncertainty.

The pump runs at the middle trim code alone. Kvco and the ring's vctrl capacitance come from the
ring bench's deck (the ring with its four tap buffers, the 5 fF vctrl wire and 10 kohm times
rspread), not from the spur deck. Mismatch and the crossings were not run on this bench.
