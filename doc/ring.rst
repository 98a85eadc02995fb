Ring oscillator
===============

The ring is four pseudo-differential stages (circuits/ringstage.sp) with the wires crossed once,
at the input of stage 1 (circuits/ring.sp). Each stage has two inverters, one for each side, a
weak cross-coupled pair that keeps the sides in antiphase, an NMOS foot under each inverter that
vctrl partly starves, and a 5-bit switched-capacitor bank on each output. The band code picks the
coarse frequency and vctrl tunes within the band. A higher band code switches in more capacitance,
so it gives a lower frequency. Every ring phase drives a tap buffer (circuits/tapbuf.sp), and the
buffered stage-1 tap feeds the sampler.

Ports
-----

.. list-table:: ring (parent)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - ring supply
   * - vctrl
     - input
     - fine tuning, from the loop filter through R3
   * - b0 to b4
     - input
     - band code, b0 the least significant bit, high switches a capacitor in
   * - kick
     - input
     - held high for a few hundred ps to start the ring from its common-mode latch
   * - p1 n1 to p4 n4
     - output
     - the four differential phases, p1 n1 to the sampler's tap buffer

ringstage has the ports vdd vss ip in op on vctrl b0 b1 b2 b3 b4 kick. Only stage 1 has kick
connected, and the other stages tie it to vss.

Stage
-----

.. list-table:: Devices of one stage (each side)
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Inverter
     - 12 fins lvt, NMOS and PMOS
     - Large enough that its own drain load stays small against the fixed load
   * - Fixed foot
     - 7 fins lvt, gate at vdd
     - Sets the slow end of the fine range and keeps the stage running at vctrl = 0
   * - Tune foot
     - 5 fins slvt and 5 fins lvt in parallel, gates at vctrl
     - The slvt half conducts from the bottom of the window and the lvt half takes over higher up
   * - Cross-coupled pair
     - 3 fins lvt, NMOS and PMOS
     - A quarter of the main drive
   * - Fixed load
     - 50 fins NMOS and 50 fins PMOS gate
     - About 3 fF that sets the top band and does not follow cspread
   * - Bank
     - 1.15, 2.3, 4.6, 9.2 and 18.4 fF times cspread, switched to vss by 2 to 32 fins lvt
     - Binary steps, switch width scaled with its capacitor
   * - Kick (stage 1)
     - 12 fins lvt, pulling op low and on high
     - Overturns the inverters of stage 1 while kick is high

Fine tuning
-----------

The foot under each inverter is a fixed 7-fin device in parallel with the tune devices, so vctrl
starves the stage only in part and the ring runs at any vctrl. The usable vctrl window is 0.15 V
to vdd - 0.15 V. Within it each band spans 1.22 to 1.27 times its lowest frequency, and adjacent
bands overlap by more than half a band step at every corner.

The tune device of each foot is split into a 5-fin slvt half and a 5-fin lvt half. With a 10-fin
lvt device alone, the segment slope of a band changed 13 to 15 times across the window at tt and
30 to 45 times at ff_cold, because the device stayed off below about 0.22 V (band 4 at tt gave
0.34, 2.09, 4.51, 4.55, 3.07 and 1.91 GHz/V in the ring bench of commit c415930, schematic). The
slvt half conducts from the bottom of the window, and the split brings the change down to the
figures below without losing range or overlap. The slope still peaks in the middle of the window
and falls by 2 to 4 times toward the top.

.. list-table:: Segment slopes from 0.15 V upward (GHz/V), schematic, ring bench at each corner
   :header-rows: 1

   * - Corner
     - Band holding 5.0 GHz
     - Band holding 2.5 GHz
     - Steepest over flattest segment, every band
   * - tt
     - band 4: 1.13, 3.36, 4.66, 3.81, 2.47, 1.56
     - band 17: 0.55, 1.60, 2.23, 1.85, 1.19, 0.74
     - 3.9 to 4.1
   * - ss_hot
     - band 1: 1.70, 3.34, 4.02, 3.39, 2.41, 1.68
     - band 8: 0.90, 1.71, 2.05, 1.72, 1.21, 0.86
     - 2.4
   * - ff_cold
     - band 11: 0.74, 3.25, 4.83, 3.75, 2.28, 1.21
     - band 31: 0.41, 1.69, 2.58, 1.99, 1.14, 0.66
     - 5.9 to 6.6

The segments are 67 mV wide at tt, 61 mV at ss_hot and 73 mV at ff_cold. Within one corner the
peak slope divided by the band's mean frequency is the same in every band within 3 % (0.89 to 0.91
per volt at tt, 0.78 to 0.81 at ss_hot and 0.97 to 0.99 at ff_cold), so the gain of a band follows
its frequency.

Start-up
--------

From equal outputs on every stage the ring stays latched at every corner, so it must be started
by kick. Held high for 0.3 ns from the common-mode latch, or for 4 ns (one reference cycle, as
the logic holds it), kick starts the ring in band 31 at 0.15 V, and the ring then runs within
0.1 % of its swept frequency at every corner, measured over three periods from its first
full-swing cycle (row ring_kick_start, which allows 2 % and takes both kicks).

Load on vctrl
-------------

The ring's vctrl input is the gates of the eight tune feet. Its capacitance is taken from the
time constant of vctrl after each level step of the testbench (10 kohm times rspread into the 5 fF
vctrl wire and the ring), fitted while vctrl closes from 50 % to 10 % of the step, so it includes
the swing of the foot nodes. It grows with vctrl, from about 2 fF at the bottom of the window to
the largest values below at the top, and it does not depend on the band. The bench takes the
largest over the runs through every level. In the run of commit 0725a63 at tt, which took every
band through every level, the time constant of the top step lay between 102.0 and 103.6 ps in the
32 bands, so the largest over five bands reads up to 0.04 fF below the largest over all 32.

C3 in circuits/lpf.sp is 7.5 fF times cspread. With the ring's vctrl capacitance at its largest
and the 5 fF vctrl wire, the third section of the filter then stays within C2/3 at every corner
with nominal wire loads, and at tt with doubled ones.

.. list-table:: Third section of the loop filter against C2/3 (fF)
   :header-rows: 1

   * - Case
     - C3
     - Ring vctrl gates
     - vctrl wire
     - Total
     - C2/3
   * - tt
     - 7.5
     - 5.4
     - 5
     - 17.9
     - 23.3
   * - ss_hot
     - 9.0
     - 4.4
     - 5
     - 18.4
     - 28.0
   * - ff_cold
     - 6.0
     - 6.8
     - 5
     - 17.8
     - 18.7
   * - tt, wire loads doubled
     - 7.5
     - 5.0
     - 10
     - 22.5
     - 23.3
   * - ff_cold, wire loads doubled
     - 6.0
     - 6.4
     - 10
     - 22.4
     - 18.7

With doubled wire loads at ff_cold the section is 22.4 fF against 18.7 fF. Meeting C2/3 there
would need C3 below 2.9 fF, and that case is left to the wire-load table. The runs with doubled
wire loads fit one 0.4 V step, so their ring capacitance is an average over the whole window.

Testbench
---------

The ring bench (benches/ring.py, deck benches/ring_tuning.sp) loads every ring phase with a tap
buffer whose outputs carry the 2 fF tap nets. vctrl comes from a source through 10 kohm times
rspread with the 5 fF vctrl wire, the band bits through 10 kohm with their 3 fF, and kick from a
kit INVx2 fed with 20 ps edges. Every run starts from ``.ic`` with the ring already running.

The bank nodes of switched-off bits start at the voltage of their stage output, on which they
ride once settled. From 0 V they took about 10 ns to settle: band 0 at tt and 0.15 V read
6.599 GHz 1.5 ns after the start, 6.595 GHz after 3 ns and 6.594 GHz after 7.5 ns, while started at
their output it reads 6.592 GHz from 0.6 ns on (runs of the bench's deck by hand). The first level
of every band run is held at least 0.6 ns.

Each band is one transient in which vctrl steps through seven evenly spaced levels from 0.15 V to
vdd - 0.15 V, or through the two window ends alone. The frequency of a level is the inverse of the
last full period of the buffered sampler tap (s_p - s_n) in that level, and vctrl must stay within
1 mV of the level over that period, otherwise the run fails. The ring follows vctrl within a
period, so the time spent at a level is set by the vctrl time constant (60 to 113 ps over the
corners).

Bands 0 and 31 run first, at the lowest level alone and then through the staircase with long
levels. They give the settling time of vctrl after each step, its longest time constant and the
fastest period at the corner. The other bands take their level times from the end bands' periods,
interpolated in 1/f. A step across the whole window is given the longest time constant down to
1 mV. The time step is at most a 55th of the expected period and a 25th of the fastest period at
the corner (3.9 ps at ff_cold), because the error follows the step. Run by hand with the bench's
deck, band 31 at ff_cold read 0.06 % slow with the 3.9 ps step, 0.1 % with 5 ps and 0.2 % with
6.8 ps (a 50th of its period, where it also scattered by 0.3 % from period to period), against a
1.7 ps step. Band 0 at tt read 0.25 % slow with a 50th of its period (2.4 ps) against 0.6 ps, so
the fast bands of the tables, with about 2 ps, read about 0.1 % slow.

The rows need every band at the two window ends alone. With nominal wire loads the bench runs
bands 0 and 31 and the three bands around the one that the end bands predict to hold 5.0 GHz
through all seven levels, for the fine-tuning figures, the segment slopes and the vctrl
capacitance, and every other band at the window ends. If the band that holds 5.0 GHz was not
among them, it runs again through every level. With ``RING_FULL_TABLE=1`` in the environment
every band runs through every level, and the tables and plots of this document need it. The runs
with doubled wire loads run only bands 0 and 31 and the bands of the pairs that the overlap counts
(a pair counts when either band reaches into 2.5 to 5.0 GHz), at the window ends: first those
predicted from bands 0 and 31, then any neighbour that the measured bands show to be needed. They
print no fine-tuning figures, and their table leaves the other bands out.

An earlier run of the same circuit with longer level times, made while the bench was written,
agrees with the committed tables within 0.1 % at tt and ss_hot and within 0.2 % at ff_cold above
the lowest level, which is the numerical accuracy of a single period. At ff_cold that is about 0.13 GHz/V on a segment slope.

The same measurement is available to other benches as ``tuning_table()`` in benches/ring.py, which
returns (band, vctrl, frequency) rows for a given run folder, header and netlist. The model bench
uses ``staged_table()``, which runs the bands that a plan names in passes on one pair of end runs.

Results
-------

All figures below come from the schematic, in the ring bench run by
``signoff sim -j 1 signoff/jasfab.toml ring --corner tt,ss_hot,ff_cold`` at commit 0fa3198. CPU
is user and system time of the bench and its ngspice runs (two at a time, one thread each) while
other simulations shared the machine.

.. list-table:: Ring bench, nominal wire loads
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest frequency, band 31 at 0.15 V (GHz)
     - 1.411
     - 0.866
     - 2.313
   * - Highest frequency, band 0 at vdd - 0.15 V (GHz)
     - 8.207
     - 6.255
     - 10.242
   * - Least overlap (% of a band step), bands
     - 131.0, 3 and 4
     - 61.4, 1 and 2
     - 248.2, 7 and 8
   * - Band holding 5.0 GHz, vctrl there (V)
     - 4, 0.312
     - 1, 0.307
     - 11, 0.367
   * - Slope at 5.0 GHz (GHz/V)
     - 4.66
     - 4.02
     - 4.83
   * - Sampler tap slope near 5.0 GHz (V/rad)
     - 0.60
     - 0.36
     - 0.88
   * - Largest vctrl capacitance of the ring (fF)
     - 5.36
     - 4.40
     - 6.84
   * - Ring and tap buffer power, band 0 at vdd/2 (mW)
     - 0.370
     - 0.238
     - 0.582
   * - Kick start against the swept frequency (GHz)
     - 1.4112, 1.4107
     - 0.8670, 0.8662
     - 2.3127, 2.3133
   * - Kick start of 4 ns (GHz), ring bench runs of commit 3ebad83
     - 1.4112
     - 0.8667
     - 2.3127
   * - CPU (s)
     - 411
     - 371
     - 348

.. list-table:: Ring bench, wire loads doubled (window ends only)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest frequency (GHz)
     - 1.406
     - 0.864
     - 2.304
   * - Highest frequency (GHz)
     - 7.564
     - 5.707
     - 9.563
   * - Least overlap (%)
     - 123.8
     - 70.3
     - 203.4
   * - CPU (s)
     - 117
     - 139
     - 182

The tightest ends are the lowest frequency at ff_cold (2.313 GHz against at most 2.5 GHz) and the
highest frequency at ss_hot with doubled wire loads (5.707 GHz against at least 5.0 GHz). The
slope at 5.0 GHz is read from the segment that holds 5.0 GHz in that band.

CPU time
--------

The bench of commit 0725a63 ran every band through every level with nominal wire loads and every
band at the window ends with doubled ones, and started the off bank nodes at 0 V. At tt it took
613 CPU s and 253 s with doubled wire loads (86869 and 38034 time points), in a run made while
every other bench ran at tt on the same machine. The bench of commit ec59189, which runs only what
the rows need and holds the first level 0.6 ns, took the CPU and time points below
(``signoff sim -j 1 signoff/jasfab.toml ring --corner CORNER`` at each corner, one bench at a
time while other simulations shared the machine, schematic). Its time points are 47 % and 59 % of those of commit
0725a63 at tt, which is the fairer comparison, because the machine was less loaded.

.. list-table:: Ring bench of commit ec59189
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest frequency (GHz)
     - 1.4107
     - 0.8662
     - 2.3134
   * - Highest frequency (GHz)
     - 8.2054
     - 6.2538
     - 10.241
   * - Least overlap (%)
     - 132.14
     - 62.84
     - 246.24
   * - Band holding 5.0 GHz, vctrl there (V)
     - 4, 0.3123
     - 1, 0.3073
     - 11, 0.3665
   * - Slope at 5.0 GHz (GHz/V)
     - 4.645
     - 4.025
     - 4.889
   * - Sampler tap slope near 5.0 GHz (V/rad)
     - 0.604
     - 0.363
     - 0.882
   * - Largest vctrl capacitance of the ring (fF)
     - 5.313
     - 4.335
     - 6.803
   * - Ring and tap buffer power (mW)
     - 0.371
     - 0.239
     - 0.582
   * - Kick start, 0.3 and 4 ns (GHz)
     - 1.4112, 1.4112
     - 0.8670, 0.8667
     - 2.3127, 2.3127
   * - CPU (s), time points
     - 240, 40411
     - 210, 40734
     - 266, 40625
   * - Lowest frequency, wire loads doubled (GHz)
     - 1.4058
     - 0.8636
     - 2.3038
   * - Highest frequency, wire loads doubled (GHz)
     - 7.5611
     - 5.7029
     - 9.5619
   * - Least overlap, wire loads doubled (%)
     - 124.44
     - 70.53
     - 204.72
   * - Largest vctrl capacitance, wire loads doubled (fF)
     - 5.031
     - 4.122
     - 6.431
   * - CPU (s), time points, wire loads doubled
     - 88, 22520
     - 95, 17313
     - 109, 26957

The highest frequencies read 0.01 to 0.08 % lower and the least overlaps move by up to 2 % of a
band step against the tables above, because the bands no longer run with their off bank nodes
still settling. The segment slopes move by up to 0.13 GHz/V, the numerical accuracy of a single
period at ff_cold. With the bank nodes started at 0 V and every band through every level, the same
bench of commit 17580a7 gave the figures of commit 0725a63 at tt to the printed digit, except the
vctrl capacitance (5.319 against 5.357 fF, see Load on vctrl) and the least overlap with doubled
wire loads (123.71 against 123.89 %). The same run of band 3 in another deck read 0.01 % apart,
which moves the overlap by about 0.2 % of a band step.

The ring bench was also run once outside CI at two crossings of the corners, with
``signoff sim -j 1 signoff/jasfab.toml ring --corner ss_hot --at temp=-40`` and
``--corner ff_cold --at temp=125 --at vdd=0.665`` at commit 84476e5. Every ring row held. The
four crossings, passives against transistors among them, are run by ``make crossings``, whose
results (every ring row met at all four) are in the Crossings document.

.. list-table:: Ring bench at the crossings, schematic
   :header-rows: 1

   * - Figure
     - ss, -40 C, 0.665 V
     - ff, 125 C, 0.665 V
   * - Lowest frequency (GHz)
     - 0.976
     - 1.837
   * - Highest frequency (GHz)
     - 7.426
     - 7.982
   * - Least overlap (%)
     - 70.6
     - 176.7
   * - Highest frequency, wire loads doubled (GHz)
     - 6.752
     - 7.447
   * - Least overlap, wire loads doubled (%)
     - 81.5
     - 162.0
   * - Largest vctrl capacitance of the ring (fF)
     - 4.67
     - 6.18

.. image:: ring_tuning_tt.png
   :alt: Ring tuning at tt, 32 bands, measured points

The tables behind the plot are doc/ring_tuning_tt.csv, doc/ring_tuning_ss_hot.csv and
doc/ring_tuning_ff_cold.csv, each generated by the bench at its corner with every band through
every level (``RING_FULL_TABLE=1``), with ring_tuning_ss_hot.png and ring_tuning_ff_cold.png beside
them. A table of a run without it holds seven points in five bands and the window ends in the
others, and the plot then marks the bands with two points. The ring's impulse sensitivity and its noise have not
been simulated, so its power was not sized from them.
