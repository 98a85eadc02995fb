Phase-domain model
==================

The phase-domain model judges what the transistor runs cannot reach in CI time: the bandwidth
and phase margin after trim at every N, the cold lock time, the band search, the hand-over from
the helper to the detector, locking on a wrong harmonic, and the jitter. It is written in NumPy
and SciPy (package ``model/``), and every parameter it uses comes from block simulations at the
same corner, made by the model bench (``benches/model.py``) in the same run.

Timing error follows the benches: the sampling instant minus the nearest rising zero crossing of
the sampler tap, so a positive error is a ring that is early, and a late ring sources current into
the filter.

Loop
----

The open loop in ring-phase units is

.. math::

   L(s) = K_d \, Z_T(s) \, \frac{2\pi K_{vco}}{s} \cdot \frac{1}{2\pi f_{vco}}
        = \frac{K_d \, Z_T(s) \, K_{vco}}{f_{vco} \, s}

where :math:`K_d` is the detector's average current per second of timing error at the trim code
in use (Kd at code 8 times the code's trim ratio), :math:`K_{vco}` the slope of the band's tuning curve at the lock point, and
:math:`Z_T` the transimpedance from the pump output to vctrl. The filter network is taken whole:
R1 in series with C1, C2 in parallel, then R3 to vctrl with C3, the ring's vctrl gate capacitance
and the 5 fF stated wire load. R and C take rspread and cspread, the wire load wscale.

The detector is a sampled system, so the margins are taken on the exact discrete loop rather than
on :math:`L(s)`. The filter and ring form a four-state linear system (C1, C2 and C3 voltages and
the ring's timing advance). Over one reference period the state is propagated exactly by matrix
exponentials, with the pump current flowing for the measured pump window (duty D) starting the
measured delay after the sampling instant. The open-loop gain at frequency f is then
:math:`K_d\,C\,(zI-\Phi)^{-1}\Gamma` with :math:`z = e^{j 2\pi f T_{ref}}`. The bandwidth is
the lowest frequency at which its magnitude falls through 1, and the phase margin is 180 degrees
plus its unwrapped phase there. With Kd = 3.75 nA/ps and Kvco = 4.8 GHz/V at 5.0 GHz (11.5 MHz)
the sampled loop has 2.1 degrees less margin than :math:`L(s)` with the pump delay.

Kd is the slope of the measured characteristic over ±2 ps about its balance point (the error
at which the current falls through zero), because the loop holds there. The characteristic is
steepest near the balance point and saturates within a few ps of it, so the points that give Kd
lie 1 ps apart at -2, -1, +1 and +2 ps from the balance. They are placed from the measured map of
requested to measured error, because the sampler moves the tap crossing. The detector is
measured at code 8, and the trim ratio of the code in use over code 8 is applied once, in the
loop gain. A characteristic measured at another code (the loop bench's, at its own trim code)
carries that code, and its ratio to itself is 1.

Between 2.5 and 5.0 GHz the characteristic is interpolated in seconds of error, because the
sampler's lag is a time. The two measured characteristics are aligned on their balance points
and blended with weights linear in frequency, so the balance point and Kd are interpolated on
their own. Beyond a fifth of the shorter period from the balance, the errors are stretched so
that each tail reaches its own half period at the half period asked for. Outside 2.5 to 5.0 GHz
the nearer characteristic is used in the same way. A blend at equal fractions of the period, as
used before, halved the slope in mid-range where the linear ranges are narrow (3.94 nA/ps at
N = 15 against 5.87 and 8.13 nA/ps at the ends, at codes 12 and 15 at tt). Each corner's
characterisation also measures a few points about the balance at 3.75 GHz (N = 15) and prints
their balance point and Kd against the interpolated ones. The interpolation is taken to hold when
the balance points agree within 1 ps and Kd within 15 %.

Trim
----

The pump gain is trimmed by a 4-bit code indexed by the band that the search keeps:

.. math::

   \mathrm{CP\_TRIM} = \mathrm{clamp}\left(\mathrm{TRIM\_BASE} +
   ((\mathrm{TRIM\_SLOPE} \cdot (band - 16)) \gg 3), 0, 15\right)

with TRIM_SLOPE a signed 4-bit field and an arithmetic shift. The gain of each code relative to
code 8 is measured by the sspd bench's ``trim_ratios`` (0.39 to 1.53 at tt). The defaults live in
``model/loop.py`` and are the logic's reset values: TRIM_BASE = 15 and TRIM_SLOPE = 0.
``make trim-fit`` fits them to the characterisations (``corner.json``) that the model bench saves
at tt, ss_hot and ff_cold. Of the 256 pairs it keeps those that give 8 to 16 MHz with at least
50 degrees of margin at every N and corner, and of these the one whose bandwidths lie nearest
11.3 MHz (the geometric middle of the window) in the worst case. When no pair meets the window it
prints the nearest and fails.

The earlier defaults, 12 and -2, were fitted to a model that counted the trim twice (the detector
was measured at the code in use and the code's ratio over code 8 applied again) and blended the
detector at equal fractions of the period. On the front end with the steep tap buffer, measured
at code 8, they gave 11.26 to 23.31 MHz, and the nearest pair, 6 and -2, 8.02 to 16.52 MHz.

The defaults come from the model runs of the front end with the degenerated tap buffer
(``signoff sim -j 1 signoff/jasfab.toml model`` at 0e50b2a for ss_hot and at 6b3829e for tt and
ff_cold). No pair holds the window there, and the nearest is the top code at every
band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Kd at code 8, 2.5 and 5.0 GHz (nA/ps)
     - Bandwidth at 15 and 0 (MHz)
     - Least phase margin (deg)
   * - tt
     - 2.14, 3.39
     - 10.13 to 16.04
     - 67.7
   * - ss_hot
     - 1.57, 2.40
     - 7.26 to 11.37
     - 69.4
   * - ff_cold
     - 2.68, 4.33
     - 11.70 to 18.44
     - 65.1

At ss_hot the top code leaves 7.26 MHz (N = 17, band 1), so the loop gain at code 8 is about 1.6
times too low for the trim range to reach the window at every corner, and ff_cold then sits at the
top of it.

A band-indexed trim can only hold the window because vctrl is preset to 0.43 of vdd rather than
vdd/2. The ring's relative fine-tuning slope (Kvco/f) peaks between 0.30 and 0.34 V at every
corner and falls off on both sides, fastest above. The search keeps the band whose vmid count is
nearest the target, so the lock point lies within about half a band step of vmid. With vmid at
vdd/2 the lock points reached 0.42 V, where the slope at ss_hot is half its peak, and at one code
the bandwidth at ss_hot spanned 2:1 over N (4.25 to 8.18 MHz at code 8); no trim indexed by band
could hold every corner. With vmid at 0.43 of vdd the lock points lie between 0.23 and 0.36 V, and
at one code the spread within a corner is 1.3:1 at tt and ss_hot. The rest of the spread between
corners is Kd and Kvco together, which the band index follows, because a slow corner needs a
lower band for the same N.

The widest spread left is at ff_cold (8.45 to 14.95 MHz at the defaults), from N = 10 in band 31
(Kvco/f 1.0 /V and Kd 3.36 nA/ps at 2.5 GHz) to N = 17 in band 14 (1.08 /V and 4.35 nA/ps). The
seven-point curves matter here. Bands 15, 19 and 24 are kept for N = 16, 14 and 12 only on the
merged table, and on their three-point curves these N locked between 0.255 and 0.284 V with
Kvco/f near 0.6 /V, which was read earlier as a property of the ring.

Band search
-----------

``model/search.py`` holds the search of the logic, step for step, so that the logic bench can
check its RTL against it. With vctrl preset to vmid, five successive-approximation steps count
fvco/4 over 32, 32, 32, 64 and 64 reference cycles after 5 cycles of band settling each, and keep
the trial band when its count is at least N·W/4. A sixth 64-cycle window counts the neighbour
across the target, and of the two bands the one whose 64-cycle count is nearer 16·N is kept (a tie
keeps the higher band code, the lower frequency). When the kept count differs from 16·N by more
than (16·N·REACH_Q8) >> 8 the search ends with CAL_ERR and band 16.

REACH_Q8 = 18 (7.0 % of the target) lies above the largest half band step near the targets (6.6 %
at ss_hot), so a target between two bands is never refused, and inside the fine-tuning excursion
from vmid of the bands that the search keeps, as a fraction of the target (the excursion above
vmid is divided by the top frequency, because the logic compares with the target).
``search.reach_q8`` gives the least excursion over every band of a table, less one count of the
64-cycle window at N = 10 for the truncated count (17 at tt and ss_hot, 18 at ff_cold, because
it also counts bands that no N uses). The band_search row sweeps the target across every band
step at every corner.

The counts of the model are :math:`\lfloor f_{vmid} W / (4 f_{ref}) + \phi \rfloor`, with the
phase :math:`\phi` of fvco/4 at the window opening taken at 0, 0.5 and 0.999, so that both
truncations are seen.

Lock transient
--------------

The start-up model runs one step a reference cycle for a batch of cases at once. The filter is
propagated exactly in 8 sub-steps a cycle, and the ring's phase is the integral of its measured
tuning curve (a monotone cubic through the measured points) over them, so the large swing of vctrl
during acquisition sees the curvature of the band. The detector current is the measured
characteristic at the ring's frequency, interpolated between the 2.5 and 5.0 GHz measurements as
described under Loop, times the trim ratio. Between the measured range and half a ring period the
current falls linearly to zero at the falling crossing, the detector's other balance point.

The helper PFD is modelled by the offset of fb against ref, which grows with the ring's phase, up
to one reference period. Its gated pulse and report follow the gate measured at the corner: the
model bench runs the fll bench's report deck at the acquisition code, which gives for each path
the gated width at vdd/2, and whether the logic got a report, at offsets from 8 to 45 ps past the
zone's extrapolated edge. Between those offsets the width is interpolated, below the first there
is no pulse, and past the last the width grows one for one with the offset. Every gated pulse
carries the measured pump current over its width, and it is reported from halfway between the
widest pulse left unreported and the narrowest one reported (about 14 ps at tt). A runt at the
zone edge, which the fll bench sees as no pulse at vdd/2, carries no charge in the model. In the
hold zone every pulse past the extrapolated edge counts and is reported, which errs towards a
hand-over failure. The helper's charge is placed in the pump window of the same cycle, which holds because the
filter's fastest pole is far below the reference frequency. The leakage into the filter node is a
constant current.

The sequence follows the logic: preset for 25 cycles, the search (its cycles counted from the
search model), then helper acquisition with the acquisition zone (code 00). After 32 cycles without
a report the detector is enabled and the zone widened to the hold width (code 10) in the same
cycle. The synchroniser latency of upd and dnd is not modelled.

``transient.phase_step`` gives the response to a phase step from rest in lock on the exact
discrete loop with the detector's measured characteristic. The loop bench compares it with the
transistor run for model_agreement and correction_ratio.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - lock_time_2g5_us, lock_time_5g0_us
     - Worst cold lock time at N = 10 and 20 over 12 path offsets (one ring period) and 8 PFD
       start offsets (one reference period), for every band that the search keeps: preset, search
       and acquisition, up to the cycle after which the timing error stays within 10 ps. A run
       that never settles prints the simulated horizon, a lower bound.
   * - bw_min_mhz, bw_max_mhz, pm_min_deg
     - Bandwidth and phase margin of the sampled loop at the lock point of every band the search
       keeps for N = 10 to 20, with the band's trim code.
   * - wrong_harmonic_locks
     - Cold start-ups whose ring runs more than f_ref/2 from N·f_ref over the last 64 cycles,
       plus runs started with the detector enabled and the ring on harmonic N - 1 or N + 1 (over
       12 path offsets) that stay there.
   * - handover_failures
     - Cold start-ups, over path offset and start offset at every N, with any gated helper
       pulse after the detector is enabled, reported or not, or with no hand-over at all.
   * - search_misses
     - Searches over N = 10 to 20, 21 target positions (the tuning table scaled by -5 to +5 %)
       and three count phases that keep a band unable to reach the target inside the vctrl
       window, or that end in CAL_ERR while some band could reach it.
   * - jitter_5g0_ps
     - Integrated jitter from 10 kHz to 100 MHz at 5.0 GHz (below).

Noise
-----

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. Each source is a phase PSD at the
ring output, shaped by the sampled loop: sources at the ring by :math:`|1/(1+L)|^2`, sources at the
detector input by :math:`|L/(1+L)|^2`.

.. list-table::
   :header-rows: 1

   * - Source
     - From
   * - Ring
     - Phase sensitivity of node p1 from 16 charge kicks of 0.5 fC spread over the cycle in one
       transient, against a run without kicks on the same time step (every other kick alone gives
       a ring share of the jitter 6.5 % lower at tt). The noise current into p1 at
       16 points of the cycle comes from ``.noise`` on stage 1 with its inputs and outputs held at
       the voltages of that instant (the current is read through a current-controlled source, which
       is noiseless). White noise adds :math:`\overline{h^2 S_w}/\omega^2`, flicker
       :math:`\overline{h\sqrt{k}}^2/(f\,\omega^2)`, for each of the 8 ring nodes.
   * - R1 and R3
     - 4kTR of each, through the filter network to vctrl, times :math:`K_{vco}/f`.
   * - Pumps
     - ``.noise`` of gmpump at its middle code with the window open and the inputs balanced,
       averaged over the window (white PSD times D, flicker times D²) and referred to timing by
       :math:`K_d`.
   * - Sampler
     - kT/C of both hold capacitors, sampled once a reference cycle, divided by the tap's slope
       :math:`K_d/(g_m D)`.
   * - Reference
     - -150 dBc/Hz, multiplied by N².

The helper pump is off in lock and its leakage noise is not counted. The BSIM-CMG flicker
parameters of the kit's cards are the model defaults.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source at the corner
   * - Tuning at 0.15 V, vdd/2 and vdd - 0.15 V of every band that a search visits or that may
       reach a target, and at seven points in the bands that the search keeps for N = 10 to 20,
       found on the three-point table and again on the merged one
     - ``ring.staged_table``
   * - Detector characteristic at 2.5 and 5.0 GHz, at the lock point that the search keeps and
       code 8, with the sampler's tap buffer driven by the ring and the pumps fed by the bias cell.
       Three probes (2.5 GHz) or the balance and map of the frequency before (5.0 GHz) find the
       balance. The points are those at -2, -1, +1 and +2 ps from the balance, two each side
       5 and 9 ps from it, and one each side at 0.38 of the ring period, each started from the steady
       held voltage. Kd is the local slope at the balance in ring timing. A few points about the
       balance at 3.75 GHz check the interpolation.
     - ``front.lock_point``, ``sspd.drive``, ``sspd.hold_offsets``, ``sspd.steady_points`` and
       ``sspd.charge_point``
   * - Pump gain of the 16 trim codes
     - ``sspd.trim_ratios``
   * - Helper pump currents, dead zones of both paths at codes 00 and 10
     - ``fll.pump_current``, ``fll.dead_zones``
   * - Pump delay after the sampling instant, pump window duty
     - pulser alone from a kit inverter (``characterise.pulser_timing``)
   * - Leakage into the filter node, worst of 0.15 V, vdd/2 and vdd - 0.15 V
     - gmpump with the window shut, fllpump idle and the preset switches off (``.dc``)
   * - Ring vctrl gate capacitance
     - lock-in on a 10 mV, 1 GHz sine on vctrl with the ring running
   * - Ring, pump and sampler noise
     - as above

Results
-------

The blocks were characterised and the figures made by the model bench in the clean-clone CI run of
commit a469f47 (``signoff run signoff/jasfab.toml``), on the schematic, with the trim defaults 15
and 0. The source of every figure is the model, and the jitter is an estimate from simulated
sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - lock_time_2g5_us
     - at most 3
     - 2.148
     - 2.372
     - 2.120
   * - lock_time_5g0_us
     - at most 3
     - 1.944
     - 2.128
     - 1.924
   * - bw_min_mhz
     - at least 8
     - 9.86
     - 7.19
     - 12.50
   * - bw_max_mhz
     - at most 16
     - 15.43
     - 11.00
     - 19.76
   * - pm_min_deg
     - at least 50
     - 67.9
     - 69.6
     - 65.2
   * - jitter_5g0_ps
     - at most 4.5
     - 1.43
     - 1.95
     - 1.07
   * - wrong_harmonic_locks
     - 0
     - 0
     - 0
     - 0
   * - handover_failures
     - 0
     - 0
     - 0
     - 0
   * - search_misses
     - 0
     - 0
     - 0
     - 0

bw_min_mhz is missed at ss_hot, 7.19 MHz at N = 10 (band 7, code 15, vctrl 0.258 V, Kvco
1.98 GHz/V, Kd 1.55 nA/ps), and bw_max_mhz at ff_cold, 19.76 MHz at N = 20 (band 8, code 15,
vctrl 0.323 V, Kvco 5.40 GHz/V, Kd 4.65 nA/ps). Both stand in the pending list (see Trim and the
Loop bandwidth repair attempts). Every other row is met at every corner.

The worst cold lock over N = 10 to 20 is 2.41 us, at N = 11 and ss_hot. Over the path and start
offsets, the last hand-over comes 99 to 102 reference cycles into acquisition at tt, 110 to 126 at
ss_hot and 80 to 87 at ff_cold. The gate measured at each corner reports a gated pulse from 14.3
and 14.4 ps at tt, 17.5 and 18.1 ps at ss_hot and 10.5 and 11.5 ps at ff_cold (up and dn).

The jitter at ss_hot, the worst corner, is 1.95 ps rms: ring 1.28, R1 1.16, R3 0.87, pumps 0.23,
reference 0.13 and sampler 0.05 ps.

The plots below were drawn by ``benches/plot_model.py`` from the model runs of the same CI run.

.. image:: model_bandwidth.png

.. image:: model_noise_ss_hot.png

Characterisation runs
---------------------

The ring table holds the bands that the model reads. One pair of end runs (bands 0 and 31
through all seven levels) sets the holds and time step of every other ring run. A first pass runs
at three levels the bands that the searches visit on a table interpolated in period between the
end bands. Further passes add the bands that the searches visit, or that may reach a target, on
the measured table, and then run the bands kept through all seven levels. A band missing from the
table is taken to reach no target only when a faster band on the table lies wholly below every
target or a slower one wholly above. A kept band runs through all seven levels in one run, even
though it ran at three of them before. The frequency is read over one period, and that reading
moves by up to 0.1 % with the holds before it, so a curve joined from two runs moved Kvco by up to
1.4 % and the least bandwidth at tt from 11.27 to 11.40 MHz. The table holds 25 bands at tt, 15 at
ss_hot and 26 at ff_cold.

Each detector point starts from a snapshot of one settled run of the ring, the bias cell and the
detector path, with the hold capacitors at the steady held voltage, and ends once its charge is
read.

CPU time of the characterisation by step, in seconds (one ngspice thread, two runs at a time),
and the time points that ngspice solved. Before is the clean-clone CI run of 363fbe6, with every
other bench of that run on the same 8 cores, and its ring time points come from the same code run
on its own at each corner. After is the model bench on its own at each corner (``signoff sim``)
while other work shared the machine. The CPU of a time point moved by half with that load (the
ring table of 363fbe6 took 443 s at ff_cold in CI and 579 s in a run of its own), so the time
points measure the cut.

.. list-table::
   :header-rows: 1

   * - Step
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ff_cold before
     - ff_cold after
   * - Ring table, CPU s (``ring.tuning_table`` two or three times before, ``ring.staged_table``
       after)
     - 322
     - 245
     - 288
     - 204
     - 443
     - 478
   * - Ring table, thousands of time points
     - 65.1
     - 51.2
     - 60.3
     - 35.3
     - 88.7
     - 64.7
   * - Detector points, CPU s
     - 322
     - 328
     - 312
     - 342
     - 318
     - 286
   * - Time points of one detector point
     - 1233
     - 970
     - 1226
     - 1059
     - 1234
     - 909
   * - ``fll.dead_zones`` (codes 00 and 10), CPU s
     - 41
     - 53
     - 41
     - 51
     - 47
     - 43
   * - Ring impulse sensitivity and noise, CPU s
     - 66
     - 89
     - 59
     - 73
     - 70
     - 61
   * - The rest, CPU s
     - 18
     - 32
     - 16
     - 21
     - 22
     - 24
   * - Characterisation, CPU s
     - 769
     - 747
     - 716
     - 691
     - 900
     - 892
   * - Model, CPU s
     - 23
     - 27
     - 26
     - 30
     - 23
     - 24

Every figure that the bench prints was the same to the last digit before and after at each
corner, and so were the bandwidth, trim and noise tables. The search table (model_search.csv)
differs in three of its 693 rows at ss_hot and in one at ff_cold, none of them a miss. At ss_hot N = 20 at the -5 and
-4.5 % target shifts keeps band 0 for band 1, because band 0 now has the seven points of its end
run, where it had three. At ff_cold N = 11 at -4.5 % and the middle count phase keeps band 26 for
band 27, whose three points come from runs with other holds. Both bands of each pair reach the
target.
