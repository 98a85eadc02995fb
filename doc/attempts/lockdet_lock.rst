Lock detector in lock: repair attempts
======================================

The lockdet_lock row needs inwin high at the seed's own lock point, at both ends of the vctrl
window, for all 30 mismatch seeds of the offset bench (finding R20). Before these attempts it was
24 at tt, 26 at ss_hot and 23 at ff_cold, and 24, 27 and 22 with wscale 2.

Offset groups of the window
---------------------------

The window edges were found by .dc of lockdet alone at tt with its flip-flop tied as in the offset
bench, hp and hn swept apart about a common mode of 0.275 V (the held line near the lock point),
and each device in turn given one sigma of delvtrand. With the inputs at that common mode the
window reaches -227 mV and +225 mV of hp - hn, and one sigma of all devices together moves each
edge by about 90 mV. The held line moves hp - hn by about 12.4 mV for each ps of ring timing at tt,
so an edge 18 ps from the centre moves by about 7 ps for one sigma, as much as the pump moves the
lock point. The largest parts are the threshold sinks (47 mV), the tails (40 mV), the mirror
references and the high and low sources (39 mV each), and the copy diodes and the comparison
sinks (19 mV each). The input pair and the gates add little. These .dc decks, like the pump's,
were run outside the project's benches and are not kept.

In the offset bench's run with the pump's first attempt at tt, seed 26 held inwin low at both ends
with its lock points within 4 ps of the seedless ones, so the detector's own offset, not the move
of the lock point, closed its window.

Attempt 1: four times the area in every current of the comparison
-----------------------------------------------------------------

The tails, the threshold sinks, the mirror references, the copies, the copy diodes and the high
and low sources and sinks went from single devices to stacks of two with twice the fins, four times
the area at the same W/L. The degeneration went from 250 to 200 kohm, as in the pump's second
attempt. In the same .dc one sigma of a device now moves an edge by at most about 16 mV of
hp - hn, against 47 mV before, and the edges sit at -206 and +203 mV.

.. list-table:: Attempt 1, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
   * - Seeds with inwin high at their lock point
     - 24
     - 29
   * - The same with wscale 2
     - 24
     - 28
   * - Lock window around the zero, detector bench (ps)
     - -13.1 to +36.0
     - -9.8 to +35.9

Runs: ``signoff sim signoff/jasfab.toml offset --corner tt`` and ``signoff sim signoff/jasfab.toml
sspd --corner tt``, together with the pump's second attempt at 200 kohm. The one seed left (15) is
at the high end with a lock point 7.1 ps late, and the lower 200 kohm narrowed the window on that
side from -13.1 to -9.8 ps. The area was kept and the degeneration put back, which is attempt 2.

Attempt 2: as attempt 1 with 250 kohm
-------------------------------------

The degeneration went back to 250 kohm and the area of attempt 1 was kept.

.. list-table:: Attempt 2, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 2
   * - Seeds with inwin high at their lock point
     - 24
     - 29
   * - The same with wscale 2
     - 24
     - 29
   * - Lock window around the zero, detector bench (ps)
     - -13.1 to +36.0
     - -13.2 to +36.0

The same commands, with the pump's second attempt at 205 kohm. Seed 15 still held inwin low at
the high end, 7.2 ps late, so its window's late-ring edge, not the degeneration, decides it.

Attempt 3: wider window on the late-ring side
---------------------------------------------

The ring locks about 9.7 ps later at the top of the vctrl window than at the bottom (the seedless
parts are 7.3 and -2.4 ps at tt), so the late-ring edge of the window is the one that the seeds
reach. The threshold of the low comparison (hp - hn below minus the
threshold) was raised and the high one kept at 3.75 uA, which widens the window on the late-ring
side alone and keeps it over the detector's linear range.

.. list-table:: Attempt 3, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - 5 uA
     - 4.375 uA
   * - Seeds with inwin high at their lock point
     - 24
     - 30
     - 30
   * - The same with wscale 2
     - 24
     - 30
     - 30
   * - Lock window around the zero, detector bench (ps)
     - -13.1 to +36.0
     - open past -60 ps
     - -13.2 to +36.0

The same commands, with the pump's second attempt at 215 kohm. At 5 uA the row was met, but the
detector bench found inwin high at every point down to -60 ps, so a late ring would not have been
reported. The threshold was then set to 4.375 uA (stacks of two 7-fin devices), which meets the
row at tt and keeps the window closed. The detector bench samples the late-ring side at -20 and
-8 ps, so it does not resolve how far the edge moved within that gap.

At tt the detector bench met every row it had met before, with the window closed at -13.2 to
+36.0 ps, and at ss_hot as well, where the window stays open over the sweep as before. At ff_cold
the bench found no operating point in its sampler ac deck (see the pump's second attempt), also
with this lockdet alone in an otherwise unchanged path. Not landed, and the circuit was reverted;
the attempt is kept in the branch's history. The offset bench was not run at ss_hot or ff_cold
with it.

Attempt 4: copies of the pump's legs
------------------------------------

lockdet no longer takes hp and hn. It compares a copy of the pump's base source leg (from csrc)
with a copy of its base sink leg (from csnk), against threshold currents of one base leg at balance,
so its window is centred where the loop holds the pump. This ran with the pump's fourth attempt at
its first size (2.5 uA tail, 36-fin references). The thresholds came from a 1-fin replica of half
the pump's tail through a replica of one pump reference.

.. list-table:: Attempts 4 to 7, offset bench, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 4
     - Attempt 5
     - Attempt 6 (kept)
     - Attempt 7
   * - Seeds with inwin high at their lock point
     - 24
     - 22
     - 25
     - 30
     - 29
   * - The same with wscale 2
     - 24
     - not run
     - not run
     - 28
     - not run
   * - Worst static phase error (ps)
     - 21.86
     - 7.16
     - 7.40
     - 6.75
     - 7.12

A .dc of lockdet alone over the 30 seeds showed why. The 1-fin replica tail (15 mV of delvtrand
at a gm/ID near 25) moved the thresholds by about a third, and one seed's window stayed open on the
late-ring side up to the end of the sweep. Most seeds with inwin low were at the low end of the
vctrl window, where the window correction (4.97 nA over Kd, about 1.6 ps or 74 mV of hp - hn) moves
the lock point away from the .dc zero that the copies see.

Attempt 5: larger threshold chain and copies of two base legs
-------------------------------------------------------------

The bias diode and the replica tail became stacks of four (8 and 2 fins), the replica reference 72
fins, the copies twice the base leg (10-fin stacks of two) and the thresholds two base legs. In the
same .dc the window reached -128 and +112 mV of hp - hn about the pump's zero at tt, and lockdet's
own 30 seeds moved each edge by 32 mV (one sigma), a margin of 3.5 to 4 sigma. The row still
missed, with four of the five seeds at the low end.

Attempt 6: faster pump mirrors
------------------------------

The pump's fourth attempt at its second size (5 uA tail, 31 kohm a source, 72-fin references),
with the lockdet of attempt 5, whose replica then stands for one pump reference at half the tail.
The mirrors settle twice as fast after the tracked waveform, the window correction at the low end
fell from 4.97 to 4.20 nA, and the row was met at tt. With wscale 2 two seeds (5 and 18, low end)
held inwin low.

The front-end check decks put this lockdet's nearer window edge 114 mV of hp - hn (2.4 ps) from the
pump's zero at tt, with the edges moving 33 mV over lockdet's own 30 seeds, a margin of 3.4 sigma.

Attempt 7: copies of three base legs
------------------------------------

The copies and thresholds went to three base legs (15-fin stacks of two), everything else as in
attempt 6. The check decks gave the same window and 28 mV of edge mismatch, a margin of 4.1 sigma,
but the larger copies load csrc and csnk, Kd at the low end fell from 3.45 to 2.91 nA/ps, the
window correction there rose from 4.20 to 4.56 nA, and the offset bench found 29 of 30 (seed 21 at
the low end). Not kept, and the circuit went back to attempt 6.

Runs: ``signoff sim -j 1 signoff/jasfab.toml offset --corner tt`` for each attempt, with the
bench's memory check widened as described in the static phase error's attempt 4. The .dc of
lockdet alone was run by the front-end check decks (``make front-check``).

Result
------

Attempt 6 was landed. The offset bench finds 30 of 30 at tt and at ss_hot, and 28 and 30 with
wscale 2. At ff_cold the bench stops before its lock detector figures (see the static phase
error's result), so the row is not measured there.

With the offset bench driven from the ring at its lock point and every seed end run in full (the
clean-clone run of c2753e5), attempt 6 gives 29 of 30 at tt (seed 14 at the high end), 30 at
ss_hot and 26 at ff_cold (seeds 14 and 20 high, 23 and 25 low). In seed 14 the window node is
knocked out by the sampler's tracking step (51 mV of hp - hn) and has not returned at the clock
edge. The row stays open.

Attempt 8: late clock on the redrawn front end
----------------------------------------------

lockdet is clocked by the pulser's late output, which rises with the reference's falling edge,
about 1.6 ns after the pump window, so its comparison nodes have settled when the flip-flop latches.
The tracking pulse is one loaded stage (43 ps at tt), so tracking no longer starts near the previous
crossing. The front end is the degenerated tap buffer with the 45 kohm pump, and the thresholds are
12-fin stacks, then 14-fin stacks (a window edge where one side of the pair carries 0.85 of the
tail). The offset bench judges inwin from the .dc lock points and runs in full, over three
reference cycles latched at each late edge, every seed end within 2.1 ps of a window edge.

.. list-table:: Attempt 8, offset bench, schematic
   :header-rows: 1

   * - Corner
     - Thresholds
     - Seeds in the window
     - Window about the seedless lock point, low and high end (ps)
   * - tt
     - 12 fins
     - 30 (30 with wscale 2)
     - -8.76 to +5.20, -6.82 to +7.15
   * - ff_cold
     - 12 fins
     - 29 (seed 14, high end)
     - -6.35 to +3.58, -4.68 to +5.25
   * - ff_cold
     - 14 fins
     - 29 (seed 14, high end)
     - -6.50 to +3.59, -4.84 to +5.25
   * - ss_hot
     - 14 fins
     - 30
     - withdrawn: no late edge at the 5.0 GHz lock point (below)

At ff_cold the edges did not move between 12 and 14 fins, so something other than the thresholds
sets them there, and seed 14's own mismatch moves its high-end window by about 6 ps. The window is
not centred on the lock point at the vctrl ends (about 1.8 ps toward the early edge at the low end,
most likely the legs' headroom, which the copies do not see). At ss_hot inwin stays high for a
late ring at the 5.0 GHz lock point, so the window there has no late edge and LOCK does not bound
a late phase error at that corner. The row stays open at ff_cold. The clean-clone run's figures
are in the README.

Runs: ``signoff sim -j 1 signoff/jasfab.toml offset --corner tt`` (and ff_cold, ss_hot) at each
threshold size.
