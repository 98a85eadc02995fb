Bring-up record
===============

This record keeps what each first run of the JASFAB blocks showed, with its CPU time, in the
order the blocks were brought up. Every figure here comes from the schematic, simulated in ngspice
through ``signoff sim`` with the kit's BSIM-CMG cards, one thread per ngspice process. CPU times
are user seconds of the whole bench, Python included, taken while other runs shared the machine.

Ring range first
----------------

The ring was measured at the three corners before any other block was sized, because its range
at ff_cold and at ss_hot with doubled wire loads sets what the typical corner must reach (findings
R7 and R8 of the design review). The ring bench runs all 32 bands at both ends of the usable vctrl
window (0.15 V and vdd - 0.15 V), about 70 transients a run on two ngspice processes.

.. list-table:: Ring bench, schematic, final ring
   :header-rows: 1

   * - Corner
     - f_low (GHz)
     - f_high (GHz)
     - Least overlap (%)
     - Kvco near 5 GHz (GHz/V)
     - CPU (s)
     - Wall (s)
   * - tt
     - 1.408
     - 8.207
     - 122.8
     - 4.84
     - 317
     - 184
   * - ss_hot
     - 0.861
     - 6.286
     - 57.2
     - 4.36
     - 405
     - 252
   * - ff_cold
     - 2.311
     - 10.222
     - 237.7
     - 5.05
     - 268
     - 141
   * - ss_hot, wscale = 2
     - 0.858
     - 5.774
     - 63.3
     - 2.65
     - 383
     - 226
   * - ff_cold, wscale = 2
     - 2.302
     - 9.578
     - 190.3
     - 5.12
     - 274
     - 151

The tightest ends are f_low at ff_cold (2.31 GHz against 2.5 GHz) and f_high at ss_hot with
doubled wire loads (5.77 GHz against 5.0 GHz). The tt range of 1.41 to 8.21 GHz follows from them.
The first cut ran from 1.8 to 13 GHz, and an intermediate pass left f_low at ff_cold at 2.505 GHz
(see the failure record). The fine-tuning gain near 5 GHz is about three times the 1.6 GHz/V of the
plan, so the loop gain is set from the measured Kvco. The curve flattens below about 0.25 V (band 4
at tt gives 4.59, 4.63, 4.86, 5.25, 5.54 and 5.71 GHz from 0.15 to 0.55 V in 80 mV steps).

Started from the common-mode latch (p1 = n1 = vdd, p2 = n2 = 0, p3 = n3 = vdd, p4 = n4 = 0) with
kick held low, the ring stays latched at every corner (p1 - n1 stays at 0 V), which confirms the
second-review case S1. With kick high for 0.3 ns the ring starts and runs within 0.05 % of its swept
frequency at every corner.

Ring and tap buffer power at tt is 0.36 mW (band 0, vctrl = vdd/2), against a budget of 3.0 mW.
The ring's noise (impulse sensitivity and .noise) has not been run yet.

Sub-sampling detector
---------------------

The detector bench drives the sampler from two kit inverters with 5.0 GHz pulses and 20 ps edges,
and the pulser from the 250 MHz reference through a kit inverter. It sweeps the timing of the
reference against the ring over 17 points from -60 to +60 ps, and runs about 190 CPU s a corner.

.. list-table:: Detector bench, schematic, kit-inverter drive
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gm at the middle trim code (uS)
     - 10.95
     - 9.80
     - 13.16
   * - gm at codes 0 and 15 (uS)
     - 5.70, 15.34
     - 5.12, 13.64
     - 6.86, 18.42
   * - Ron times Ch (ps)
     - 3.33
     - 5.42
     - 1.97
   * - Kd (nA/ps)
     - 74.8
     - 54.8
     - 121.1
   * - Linear range (ps)
     - 11.1
     - 20.9
     - 6.5
   * - Current zero after the sampling edge (ps)
     - 5.15
     - 7.51
     - 3.04
   * - Pump leakage, window closed (nA)
     - 0.0055
     - 0.25
     - 0.0077
   * - Power (mW)
     - 0.036
     - 0.037
     - 0.042

The kit inverters give edges much sharper than the ring's tap buffer (dv/dphi about 2 V/rad at
tt against 0.35 V/rad in the plan), so this Kd overstates the loop's. One run at tt with the tap
buffer as the drive gave about 26 to 37 nA/ps near the centre, with a sinusoidal characteristic
peaking near 530 nA, and the lockdet window then came out as wide as the linear range. The loop
takes its gain from the real tap. gm times rspread stays within 10.5 to 11.8 across the corners,
because the pump's degeneration resistor tracks R1. The crossings and mismatch were not run.

Helper loop, filter and bias
----------------------------

The fll bench measures the dead zones of the PFD from three cycles per code (the offset where the
gated pulse width extrapolates to zero), the helper pump, the filter's preset switch and the bias.
A direct sweep of the offset took over 13 CPU minutes for one deck and was abandoned. A run takes
about 6 CPU minutes a corner.

.. list-table:: fll bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Dead zone, codes 00 and 01 (ps)
     - 64.7, 81.5
     - 106.7, 131.2
     - 32.4, 44.3
   * - Dead zone, codes 10 and 11 (ps)
     - 602.7, 619.9
     - 921.1, 946.1
     - 372.3, 383.9
   * - Pump up and down at vdd/2 (uA)
     - 19.87, 19.69
     - 20.89, 21.11
     - 20.82, 20.58
   * - Pump leakage, worst (nA)
     - 0.012
     - 0.085
     - 0.020
   * - Preset switch leakage (nA)
     - 0.047
     - 0.38
     - 0.079
   * - Bias output (uA)
     - 9.94
     - 10.86
     - 10.29
   * - vmid (V)
     - 0.3499
     - 0.3313
     - 0.3680
   * - C1 preset to within 5 mV (ns)
     - 65
     - 99
     - 41

The hold zones meet their rule at both ends. The acquisition zones are on target only at tt,
because the ramp follows the RC spread, and the dn zone is about 12 ps narrower than the up zone.
The C1 preset at ss_hot takes nearly all of the 0.1 us that the lock sequence gives to bias start
and preset. The crossings, mismatch and doubled wire loads were not run.

Divider
-------

The divider bench counts the fb output against the input for every N from 10 to 20 over six output
periods, and the fvco/4 tap at N = 12, 16 and 20, at 1.1 times the ring's top frequency of the
corner. Every ratio and every tap period was exact at the three corners, at 8.25 GHz (tt), 5.70 GHz
(ss_hot) and 13.05 GHz (ff_cold) in the first runs. The worst TSPC droop at 125 C is 4.7 % of vdd
(31.4 mV, cell 3) against a budget of 10 %. The divider draws about 0.01 mW at 5 GHz. A run takes
610 to 720 CPU s a corner (about six minutes of wall time on two processes), most of it in the six
windows per N at a step of Tvco/50.

Run once outside CI at the crossings, from hand decks built by the bench's own code: ff at 125 C
and 0.665 V counted N = 10 and 20 exactly at 13.05 GHz with 4.37 % droop (154 CPU s), and ss at
-40 C and 0.665 V counted N = 10, 11, 16, 17 and 20 and the tap exactly at 5.70 GHz (305 CPU s).
The other values of N at the crossings were not run.

Output buffer
-------------

The output buffer bench drives the buffer from two kit inverters at 2.5 and 5.0 GHz and measures
the far end of the fabric load (30 fF, 60 ohm, 120 fF).

.. list-table:: Output buffer bench, schematic
   :header-rows: 1

   * - Corner
     - Duty at 2.5 GHz (%)
     - Duty at 5.0 GHz (%)
     - Missed cycles
     - Power at 5.0 GHz (mW)
     - CPU (s)
   * - tt
     - 50.29 to 50.31
     - 50.32 to 50.36
     - 0
     - 0.536
     - 54
   * - ss_hot
     - 50.59 to 50.65
     - 50.64 to 50.81
     - 0
     - 0.472
     - 56
   * - ff_cold
     - 50.22 to 50.23
     - 50.27 to 50.28
     - 0
     - 0.615
     - 55
   * - tt, wscale = 2
     - 50.37 to 50.41
     - 50.37 to 50.49
     - 0
     - 0.862
     - 54
   * - ss_hot, wscale = 2
     - 50.77 to 50.89
     - 50.34 to 50.50
     - 0
     - 0.704
     - 53
   * - ff_cold, wscale = 2
     - 50.26 to 50.26
     - 50.33 to 50.34
     - 0
     - 1.008
     - 55

Run once outside CI at the crossings, every cycle counted: ss at -40 C and 0.665 V gave 49.93 to
50.29 % (0.463 mW), ff at 125 C and 0.665 V gave 50.63 to 50.75 % (0.520 mW), ss_hot with the
passives at 0.8 gave 50.55 to 50.80 %, and ff_cold with the passives at 1.2 gave 50.21 to 50.39 %.
In hand decks at tt and 5.0 GHz, an input duty of 45 % came out at 50.2 % and 55 % at 50.5 %. With
the duty integrator disconnected and its node held, the 45 % input came out at 46.7 %. Mismatch was
not run.

Closed loop
-----------

The loop was first closed at N = 20 (5.0 GHz) with behavioural stand-ins for every block, kept
under benches/behavioural/, and the blocks were then swapped for their transistors in groups as
they became ready. Every run starts near lock from preset codes (band from a search on the ring
alone, middle trim, hold dead zone, detector and helper enabled, kick and preset low), a preset
vctrl, and a reference placed so that the first sample falls about 40 ps from the ring's rising
zero crossing. Every control bit is static through 10 kohm to a rail, so no logic acts during a
run. The figures are taken over the window of 20 reference cycles after the settling cycles (10
in these runs).

.. list-table:: Loop bench at tt, schematic, swaps in order
   :header-rows: 1

   * - Run
     - Transistor blocks (the rest behavioural)
     - First error (ps)
     - Window worst (ps)
     - Notes
     - CPU (s)
   * - 1
     - none
     - +37.3
     - 9.8
     - no count errors, no helper pulses, stand-in band 17
     - 80
   * - 2
     - ring, tapbuf
     - +19.4
     - 13.0
     - band 4 at 0.3457 V; the first sample was placed from an idle tap and missed 30 to 50 ps
     - 431
   * - 3
     - and lpf, bias, fllpump
     - +40.6
     - 23.1
     - the stand-in sampler put false crossings on the transistor tap
     - 518
   * - 4
     - and pulser, sampler, gmpump, lockdet
     - +41.3
     - 2.7
     - settled in 4 cycles
     - 877
   * - 5
     - all, older placement
     - -25.3
     - 6.2
     - missed the 30 to 50 ps start, 1.07 mW
     - 1693
   * - 6
     - all
     - -43.8
     - 8.06
     - no count errors, no helper pulses, 1.07 mW
     - 1776

In run 6 the error went from -43.8 through -19.3, -5.4, +23.1 and +29.6 ps, stayed within 8 ps
from the sixth cycle and sat near +3.6 ps by cycle 29. The worst value of the window was its first
cycle, so the bench now settles for 14 cycles before its window. Run through the project's
configuration (``signoff sim signoff/jasfab.toml loop --corner tt``) with that settling time, the
same start gives a worst error of 4.80 ps over the window, no count errors, no helper pulses and
1.07 mW, in 2133 CPU s (1849 s of it the closed run). The error settles to about +4 ps, which is
the detector's own offset from the tap crossing. The loop overshoots because its
gain is well above the plan: the ring's Kvco at 5 GHz is 4.9 GHz/V against 1.6 GHz/V, and the
trim was left at its middle code. The duty cycle of clk_out at the far end of the fabric load was
50.3 to 50.5 %. Of the 1776 CPU s, seven ring-alone runs took about 40 s, three open-loop runs
231 s and the closed run 1510 s (about 12 s per ns at a 3 ps step), against the architecture's
20 minutes. A 4 ps step aborts in the kit cells of the divider.

While the sampler tracks, it loads the tap and moves its zero crossing by about 17 ps, so the
reference is placed from open-loop runs of the whole deck with the reference at its final timing.

At ss_hot the bench chooses band 1 at 0.339 V (4.12 GHz/V on the ring alone), places the first
sample at -39.4 ps after four open-loop runs, and settles to a worst window error of 6.26 ps with
no count errors, no helper pulses and 0.864 mW, in 2163 CPU s (1813 s the closed run at a 3 ps
step). At ff_cold it chooses band 10 at 0.359 V (5.44 GHz/V) and places the first sample at
+44.1 ps after three open-loop runs of 122 to 141 CPU s at a 2 ps step. The ff_cold closed run
did not finish in the bring-up runs. In the CI run of ``signoff run signoff/jasfab.toml`` it
settled to a worst window error of 1.03 ps with no count errors and no helper pulses, at 1.38 mW,
in 3105 CPU s. The same CI run reproduced the tt and ss_hot figures exactly.
