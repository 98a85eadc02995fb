Frequency-locked helper, loop filter and bias
=============================================

The helper loop brings the ring to N times the reference and then falls silent. Its PFD compares
ref with the divider output fb, a dead-zone gate removes every pulse shorter than a selected
width, and a 20 uA current-steering pump drives the loop filter. The bias block supplies the
10 uA references and the preset level vmid.

PFD
---

Two kit flip-flops (DFFASRHQNx1_ASAP7_75t_R) are clocked by ref and fb, with D and SETN tied high
by a TIEHIx1_ASAP7_75t_R. Both are reset when both outputs are high, and the reset is stretched by
two inverters so that the later flip-flop has cleared before the reset is released. en low holds
both flip-flops in reset, so up and dn stay low.

Each output passes through its own dead-zone gate. When the raw pulse starts, a PMOS charges a
ramp node through an ideal 20 kohm resistor into the capacitors selected by dz1 and dz0, and an
inverter senses the ramp. A NOR gate passes the raw pulse only after the ramp has crossed, so a
pulse comes out only when it is longer than the ramp delay. Because the raw pulse is the ref-fb
offset plus the reset pulse, the dead zone in offset is the ramp delay less the reset pulse.
The ramp node is cleared by an NMOS as soon as the raw pulse ends. up and dn drive the pump.

upd and dnd report the gated pulses to the logic, which catches each one in a kit flip-flop clocked
by it. The kit's RVT liberty asks for a clock pulse of at least 60.3 ps at ss, 42.2 ps at tt and
30.5 ps at ff, while a gated pulse grows from zero width past the zone edge. Each report is
therefore stretched by a latch. A filtered copy of the gated pulse on up (or dn) sets it, its own
feedback holds it, and a copy of its output delayed through a 20 kohm resistor and 3.5 fF (both
times the corner spread) releases it. A report is at least the delay wide, and a gated pulse
longer than the delay is reported with its own width plus the latch's own delay (about 30 ps at
tt). The latch is idle again about two delays after a report starts, far inside the 4 ns
reference period.

The filter is an inverter into 10 kohm and 0.15 fF (times the corner spread) followed by a second
inverter, so the latch is set only by a gated pulse that stays high for longer than the filter's
delay. Near the zone edge the gated pulse is first a runt that switches the pump only part-way,
and within about 1.5 ps of offset it becomes a full-swing pulse about 8 ps wide at tt. A gated
pulse is reported from about 14 ps at tt, 18 ps at ss_hot and 11 ps at ff_cold (the report
threshold below), and every gated pulse past the threshold gives exactly one report. The helper
settles at the zone edge with a runt in every cycle, which balances the leakage into the filter
(see Acquisition on transistors). The filter keeps those runts from the logic, so the 32 quiet
cycles of the hand-over come from that settled state. Its input inverter (one 1-fin and one 2-fin
gate) is the only load that the reports put on up and dn.

.. list-table:: Dead-zone codes
   :header-rows: 1

   * - dz1 dz0
     - Use
     - Ramp capacitance (times cspread)
   * - 00
     - acquisition
     - 8 fF
   * - 01
     - acquisition
     - 8.8 fF
   * - 10
     - hold
     - 42.5 fF
   * - 11
     - hold
     - 43.3 fF

The hold width must be at least 350 ps at ff_cold and under 1 ns at ss_hot. Both the resistor and
the capacitors follow the corner spread, which alone moves the ramp delay by a factor of 2.25
between ff_cold and ss_hot. The charging PMOS and the hold switch are wide so that their
on-resistance adds little to that spread.

Charge pump
-----------

ib (10 uA from the bias) flows through an enable switch into a diode-connected NMOS stack. Two
copies of the stack sink 20 uA, and one copy feeds a PMOS diode whose two copies source 20 uA.
Every mirror device is two devices in series. Each current is steered either into out or into a
dump node near mid-rail (an NMOS diode for the source side, a PMOS diode for the sink side), so
the sources stay in saturation between pulses. The switches at out are rvt devices to keep the
off-state leakage low. en low opens the reference path and pulls both mirror gates to their off
rails.

Loop filter
-----------

R1 (20 kohm) in series with C1 (3.7 pF) and C2 (70 fF) load out, and R3 (10 kohm) with C3 (10 fF)
form the third section at vctrl. Every R is scaled by rspread and every C by cspread. C3 is a
starting value: the 5 fF vctrl wire and the ring's vctrl gates must bring the total at vctrl to
20 fF, and C3 is to be set once the ring's vctrl gate capacitance is known.

While pre is high, two NMOS switches hold both out and the C1 node at vpre. The second switch
is needed because presetting C1 through R1 alone would take about 4 R1 C1 (0.3 us).

Bias
----

The bias is a constant-gm reference. A 4:1 pair of NMOS stacks with a resistor of the same ideal
kind as R1 (6 kohm times rspread) sets gm to ln 4 over the resistor, so gm R1 does not move with
rspread. Four PMOS copies of the diode stack source 10 uA each into the consumers' NMOS diodes.
A weak start-up inverter senses the NMOS gate and pulls the PMOS gate down while the core is off.
vmid is a divider of 6.84 and 5.16 kohm between an enable PMOS and an enable NMOS, sized so that
their on-resistances match, and sits at 0.43 of vdd, where lock points within half a band step
keep the ring's fine-tuning slope near its peak (see the model's Trim section). en low turns the core, the outputs and the divider off, and vmid then
floats.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - pfd
     - vdd vss ref fb en dz0 dz1 up dn upd dnd
   * - fllpump
     - vdd vss up dn en ib out
   * - lpf
     - vss out vctrl pre vpre
   * - bias
     - vdd vss en ib_gm ib_fll ib_buf ib_det vmid

Testbench
---------

``benches/fll.py`` is a command bench. Clocks come from kit INVx2 inverters fed by sources with
20 ps edges, static bits through 10 kohm to a rail with 3 fF of wire, and ref carries its 5 fF
distribution load. up and dn are loaded by a pump, upd and dnd by a kit inverter and 3 fF. The
transient decks ramp the supplies from zero. Those with kit cells are limited to 3 ps steps,
because a 4 ps limit ends in a time-step failure inside the kit clock inverters at ff_cold, and
the start-up decks to 10 ps. Every deck saves only the vectors it reads and writes its own data
file, which is deleted before the deck runs.

The dead zones are taken from one PFD for each code, run through five cycles: one in phase, then fb
late and ref late at a first offset and again at a second, each offset past the widest zone
expected at any corner (250 and 320 ps for codes 00 and 01, 1400 and 1800 ps for codes 10 and 11).
The zones are read on up and dn, the pump's own drive. On each path the width grows one for one
with the offset, and the zone is the offset at which the width reaches zero by straight-line
extrapolation. The bench fails when it sees a pulse in phase, a missing pulse at a late offset, a
slope outside 0.8 to 1.25, or a pulse on the path that should stay silent. In every cycle it also
counts the reports on upd and dnd (see below). Both paths of codes 10 and 11 give four hold zones,
and fll_dz_hold_min and fll_dz_hold_max are the narrowest and widest of them. The reset pulse is
the low pulse of the ref flip-flop's QN in the cycle in phase.

Each cycle starts a gap after the later edge of the cycle before (0.8 ns for codes 00 and 01,
1.75 ns for codes 10 and 11), and both clocks fall halfway through the gap. Because the paths take
turns, a ramp that a long pulse has charged discharges through a whole cycle of the other path
before it is used again. Every cycle also charges both ramps for the length of the reset pulse,
and the hold gap is set by that charge. At ss_hot a 1.5 ns gap leaves enough of it to widen the
next pulse by 0.3 ps, and 1.75 ns agrees with 2 ns within 0.1 ps. The clocks must not fall during
the reset, which shortens the pulse. A clock falling half a reference period after its rise falls
90 ps before the end of the 1800 ps dn pulse at ss_hot, cuts that pulse by 1.8 ps and makes the
dn zones read 1.4 ps narrow. The n-th ref edge at the pins is paired with the n-th
fb edge, and each offset seen must lie within 50 ps of the one driven.

The reports are then taken just beyond the zone edge at the codes the logic starts with (00 and
10). One PFD for each code runs in phase, then with fb late and ref late in turn at 8, 10, 11, 12,
14, 16, 18, 20, 22, 24, 27, 30 and 45 ps past that path's extrapolated zone, the pin skew seen in the
zone run (fb - ref with the clocks driven in phase) taken out. The steps are dense where the
gated pulse turns from a runt into a full-swing pulse. Each path must be silent in phase and while
the other clock is late, must pulse and report at the widest offset, and once it pulses or reports
must keep doing so. A cycle holds at most one report, and only a cycle with a gated pulse may hold
one. The report threshold of a path is halfway between its widest gated pulse left unreported and
its narrowest one reported, and the bench fails when a pulse goes unreported that is wider than
one reported. fll_report_width is the narrowest report over both paths of both codes, read at
vdd/2 on upd and dnd with their 3 fF and kit inverter load. In the zone decks, where every gated
pulse is far past the threshold, every one must be reported. The model bench takes the same report
run at code 00, with the gated widths and reports at each step, as the helper's gate.

The coarse steps can step over the runts, which span about 1.5 ps of offset, so each path of
code 00 is swept once more in 0.25 ps steps, from the last coarse step without a gated pulse to
1 ps past the first with one. There a runt is any cycle whose gated pulse stays under 0.9 of vdd,
and a runt may set the latch even without crossing vdd/2. fll_report_runts counts the runts that
were reported over both paths, and must be zero (see Planted faults for a latch set without the
filter).

The pump currents and leakage come from a DC sweep of out over 0.15 V, vdd/2 and vdd - 0.15 V,
with the four pumps fed by the four bias outputs. fll_pump_leak is the largest magnitude of the
idle pump's current over the three levels. Power is the average over four reference cycles at
250 MHz with fb 300 ps late at code 00, and fll_up_sign is the change of out over the same cycles.

The start-up runs ramp the supply from zero with en high, and ramp it with en low and raise en
after 20 ns. Start-up passes when every bias output settles within 20 % of the design current of
10 uA and the C1 node within 5 mV of 0.43 of vdd. The constant-gm reference itself reads 9.9 to
11.0 uA over the corners, and a core that stays off or stops part-way falls outside the band.

The model bench calls three functions of ``benches/fll.py`` at its own corner:

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``pump_current(folder, header, netlist, vdd)``
     - up and dn currents (A) with out at vdd/2
   * - ``dead_zones(folder, header, netlist, vdd, codes=("00", "01", "10", "11"))``
     - ``{"acquisition": {"up_00", "dn_00", "up_01", "dn_01"}, "hold": {"up_10", "dn_10",
       "up_11", "dn_11"}, "reset_pulse", "skews": {"00", ...}}``, every value in s. codes
       narrows the codes taken, and a group with none of them is left out, so
       ``codes=("00", "10")`` runs one PFD in each deck.
   * - ``reports_beyond(folder, header, netlist, vdd, zones, codes=("00", "10"))``
     - ``{"up_00": {"beyond", "gated", "reports", "peaks"}, ...}`` for each path of each code:
       the offsets past the zone seen at the pins, the gated and report widths there (s, NaN
       where there was none) and the gated pulse's peak over vdd, one entry for each step

Results
-------

The figures below are from the schematic, from the fll bench of the clean-clone CI run of
a469f47 (``signoff run signoff/jasfab.toml``), with vmid at 0.43 of vdd. vmid reads about 2 mV
high, because the enable devices' 300 ohm adds to each side of an unequal divider. CPU times were
taken while the other benches of the run shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Dead zone, code 00, up and dn (ps)
     - 67.6, 56.0
     - 111.5, 92.5
     - 35.0, 28.2
   * - Dead zone, code 01, up and dn (ps)
     - 84.8, 73.9
     - 136.0, 117.0
     - 46.8, 39.9
   * - Dead zone, code 10, up and dn (ps)
     - 605.7, 594.5
     - 925.3, 906.7
     - 374.8, 367.7
   * - Dead zone, code 11, up and dn (ps)
     - 622.9, 611.7
     - 950.2, 931.6
     - 386.3, 379.3
   * - PFD reset pulse (ps)
     - 95.1
     - 129.3
     - 70.7
   * - Narrowest report just beyond the zone, codes 00 and 10 (ps)
     - 113.2
     - 164.4
     - 77.0
   * - Report threshold, lowest and highest of the four paths of codes 00 and 10 (ps)
     - 13.2, 14.4
     - 16.0, 20.4
     - 10.0, 11.6
   * - Narrowest full-swing gated pulse in the edge sweep, code 00, up and dn (ps)
     - 8.3, 7.6
     - 11.7, 12.0
     - 6.0, 6.5
   * - Runts reported in the edge sweep (fll_report_runts)
     - 0
     - 0
     - 0
   * - Pump source and sink at vdd/2 (uA)
     - 19.87, 19.69
     - 20.89, 21.11
     - 20.82, 20.58
   * - Pump off leakage, worst of three levels (nA)
     - 0.012
     - 0.085
     - 0.020
   * - Preset switch leakage, worst of three levels (nA)
     - 0.047
     - 0.364
     - 0.079
   * - Bias output current (uA)
     - 9.94
     - 10.86
     - 10.29
   * - vmid - 0.43 vdd (mV)
     - 2.2
     - 1.5
     - 2.7
   * - Bias start from zero
     - 1
     - 1
     - 1
   * - Bias start after the supply ramp and after en (ns)
     - 4.4, 0.8
     - 4.3, 0.8
     - 4.4, 0.9
   * - Preset of C1 to 5 mV after the supply ramp (ns)
     - 55
     - 81
     - 36
   * - Rise of out over four cycles with fb late (mV)
     - 4.65
     - 3.69
     - 6.91
   * - PFD and pump power at 250 MHz (mW)
     - 0.040
     - 0.039
     - 0.044
   * - Bias power (mW)
     - 0.087
     - 0.076
     - 0.111
   * - CPU of the bench, of it the report and edge runs (s)
     - 366, 191
     - 308, 168
     - 291, 139

Acquisition on transistors
--------------------------

The acquire bench (``benches/acquire.py``) holds the whole top on transistors as the logic holds it
in ACQUIRE at N = 10: en_bias high, en_sspd low, dz = 00, the divider programmed for N = 10 and
trim code 15. The preset holds vctrl and C1 at vmid for 10 ns while the bias starts, and then pre
falls and en_fll rises together. The control bits come through 2 kohm with 20 ps edges, ref from a
250 MHz source with 20 ps edges through a kit BUFx2, clk_out drives the fabric load, and upd, dnd,
inwin and cnt each carry 0.5 fF. Each side of the zone has its own band, found from the top's own
frequency at vmid: from the faster of the two bands about 2.5 GHz the ring runs early and the
helper comes in on dn, and from the slower one it comes in on up. ACQUIRE runs for 0.8 us, and its
last 50 reference cycles are taken as the settled state. The bench prints, for each side, the
longest run of cycles without a report in the settled state (which must reach the logic's 32) and
the time from the start of ACQUIRE to the first 32 quiet cycles. A run costs about 8000 CPU s at
tt, so the bench has no row in CI and runs from ``make acquire``.

The runs below are from the schematic, on the circuits as they are now. Those at ss_hot and
ff_cold are runs of ``signoff sim signoff/jasfab.toml acquire --corner CORNER -j 1`` with
ACQUIRE_SIDES set to the side, as ``make acquire`` runs them. Those at tt ran the same deck and
had their waveforms read afterwards by the bench's own judge with 32 quiet cycles, and their CPU
time was not kept. The settled fb - ref and vctrl are taken over the last 50 cycles. CPU times
were taken with up to six runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Corner, side
     - Band
     - Reported cycles of the last 50
     - First 32 quiet cycles (us into ACQUIRE)
     - Settled fb - ref (ps)
     - Settled vctrl (V)
     - CPU (s)
   * - tt, dn
     - 15
     - 0
     - 0.352
     - -70.3
     - 0.2774
     - not kept
   * - tt, up
     - 16
     - 0
     - 0.200
     - +82.2
     - 0.3399
     - not kept
   * - ss_hot, dn
     - 7
     - 0
     - 0.472
     - -113.6
     - 0.2100
     - 6698
   * - ss_hot, up
     - 8
     - 0
     - 0.336
     - +131.6
     - 0.3261
     - not kept
   * - ff_cold, dn
     - 30
     - 0
     - 0.276
     - -37.6
     - 0.3082
     - 10709
   * - ff_cold, up (settled at the dn edge)
     - 31
     - 0
     - 0.276
     - -37.6
     - 0.3280
     - 6687

In every run the helper settles a few picoseconds past an edge of the zone, where the leakage
into the filter is balanced by a runt on the gated path in every cycle. The filter keeps those
runts from upd and dnd, so the settled state is quiet and the 32 cycles that the logic needs come
within 0.48 us of the start of ACQUIRE. At tt and ss_hot the helper settles at the edge of the side
that it came in on. At ff_cold, where the zone is narrowest, the run from the slower band came in
on up, crossed the zone and settled at the dn edge too (36 of its first 37 cycles were reported),
so the up edge of the settled state was not reached on transistors at ff_cold. The up path's
runts at ff_cold are covered by the edge sweep of the fll bench (fll_report_runts) alone. The
ff_cold up-side run shared the machine with a whole CI run for 45 minutes of its two hours.

Notes
-----

The dead-zone figure is the extrapolated zero-width offset on up and dn. Past it the gated pulse
is first a runt, and it reaches full swing within about 1.5 ps of offset, already 6 to 12 ps wide
over the corners (edge sweep).
The acquisition zones at ss_hot are above the 60 to 80 ps of the JASFAB architecture (section
Loop design), because the ramp delay follows the corner spread. The dn zone is narrower than the
up zone at every code, by about 11 ps at tt, 19 ps at ss_hot and 7 ps at ff_cold, so the
narrowest hold zone (fll_dz_hold_min) is on the dn path at code 10.

The zone figures are resolved to about 0.5 ps. At tt a 2 ps step limit gives zones 0.1 to 0.6 ps
wider than the 3 ps limit, on both the acquisition and the hold codes, so the 3 ps figures err
on the narrow side.

With the supply ramp, the preset of C1 at ss_hot takes 81 ns of the 0.1 us given to bias start and
preset in the lock sequence.

Planted faults
--------------

The fault ``helper_pump_swapped`` (``tests/faults/helper_pump_swapped.patch``) lists dn before up
in the pump's port list, so every instance steers the sink leg into out on an up pulse and the
source leg on a dn pulse. fll_up_sign catches it. In one run of the fll bench at tt with the patch
applied to a copy with the report stretcher (350 CPU s), out fell by 4.62 mV over the four cycles
with fb late, where the same bench without the patch gave a rise of 4.65 mV. The other corners were
not run with the patch.

The fault ``report_filter_bypassed`` (``tests/faults/report_filter_bypassed.patch``) sets both report
latches from up and dn themselves instead of from their filters, so a runt at the zone edge is
reported again. fll_report_runts catches it: one run of the fll bench at tt with the patch applied
to a copy counted 5 reported runts (3 on dn and 2 on up). It is planted only by ``signoff run
--release``, because the fll bench at three corners costs about 15 CPU minutes. The other corners
were not run with the patch.
