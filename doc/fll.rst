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
therefore stretched by a latch. The gated pulse on up (or dn) sets it, its own feedback holds it,
and a copy of its output delayed through a 20 kohm resistor and 3.5 fF (both times the corner
spread) releases it. A report is at least the delay wide, and a gated pulse longer than the delay
is reported with its own width plus the latch's own delay (about 30 ps at tt). The latch is set
from the pump node itself (one 3-fin NMOS and one 1-fin PMOS gate on it), so a gated pulse of 5 ps
or more at vdd/2 is reported exactly once. A narrower pulse, or a runt below vdd/2, switches the
pump only part-way and may set the latch or not. In the runs below a 2.7 ps pulse at tt and a 0.04
ps pulse at ff_cold went unreported, and the narrowest reported one was 6.0 ps (dn at code 00,
ff_cold). The latch is idle again about two delays after a report starts, far inside the 4 ns
reference period. The stretcher adds nothing to up and dn beyond that load.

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
10). One PFD for each code runs in phase, then with fb late and ref late in turn at 5, 10, 15, 20,
25, 30 and 45 ps past that path's extrapolated zone, the pin skew seen in the zone run (fb - ref
with the clocks driven in phase) taken out. Near the edge the gated pulse is first a runt, and
within about 1 ps of offset it crosses vdd/2 already several picoseconds wide. Each path must be
silent in phase and while the other clock is late, must pulse at the widest offset, and must keep
pulsing once it has started. Every gated pulse must have exactly one report, except a marginal
one, which may have one or none: a gated pulse narrower than 5 ps at vdd/2, or a runt that rises
above vdd/4 without reaching vdd/2. Such a pulse switches the pump only part-way, and moves less
than 0.1 fC. fll_report_width is the narrowest report over both paths of both codes, read at vdd/2
on upd and dnd with their 3 fF and kit inverter load, a report after a marginal pulse included.
The same count check runs in the zone decks, where every gated pulse is long.

The pump currents and leakage come from a DC sweep of out over 0.15 V, vdd/2 and vdd - 0.15 V,
with the four pumps fed by the four bias outputs. fll_pump_leak is the largest magnitude of the
idle pump's current over the three levels. Power is the average over four reference cycles at
250 MHz with fb 300 ps late at code 00, and fll_up_sign is the change of out over the same cycles.

The start-up runs ramp the supply from zero with en high, and ramp it with en low and raise en
after 20 ns. Start-up passes when every bias output settles within 20 % of the design current of
10 uA and the C1 node within 5 mV of 0.43 of vdd. The constant-gm reference itself reads 9.9 to
11.0 uA over the corners, and a core that stays off or stops part-way falls outside the band.

The model bench calls two functions of ``benches/fll.py`` at its own corner:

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

Results
-------

The figures below are from the schematic, each corner from one run of
``signoff sim -j 1 signoff/jasfab.toml fll --corner CORNER`` with the report stretcher in place,
with vmid at 0.43 of vdd. vmid reads about 2 mV high, because the enable devices' 300 ohm adds to
each side of an unequal divider. CPU times were taken while other benches shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Dead zone, code 00, up and dn (ps)
     - 67.1, 55.5
     - 111.0, 91.9
     - 34.5, 27.6
   * - Dead zone, code 01, up and dn (ps)
     - 84.2, 73.4
     - 135.4, 116.4
     - 46.3, 39.2
   * - Dead zone, code 10, up and dn (ps)
     - 605.2, 594.1
     - 924.8, 906.1
     - 374.3, 367.2
   * - Dead zone, code 11, up and dn (ps)
     - 622.4, 611.3
     - 949.7, 931.0
     - 385.9, 378.8
   * - PFD reset pulse (ps)
     - 95.1
     - 129.3
     - 70.7
   * - Narrowest report just beyond the zone, codes 00 and 10 (ps)
     - 113.2
     - 165.7
     - 77.0
   * - Narrowest gated pulse that crossed vdd/2 there, widest of the four paths (ps)
     - 8.0
     - 21.4
     - 15.5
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
   * - CPU of the bench, of it the report run (s)
     - 277, 88
     - 257, 90
     - 269, 89

Notes
-----

The dead-zone figure is the extrapolated zero-width offset on up and dn. Near the edge the gated
pulse is a runt, so the smallest offset that gives a pulse through vdd/2 is 10 to 30 ps larger,
and that first pulse is already 0 to 21 ps wide. With the stretcher every zone is 2.2 to 4.5 ps
wider than before, when the zones were read on upd and dnd. The latch's set devices load up and
dn, and the report buffers no longer load the stage before them.
The acquisition zones at ss_hot are above the 60 to 80 ps of the JASFAB architecture (section
Loop design), because the ramp delay follows the corner spread. The dn zone is narrower than the
up zone at every code, by about 11 ps at tt, 19 ps at ss_hot and 7 ps at ff_cold, so the
narrowest hold zone (fll_dz_hold_min) is on the dn path at code 10.

The zone figures are resolved to about 0.5 ps. At tt a 2 ps step limit gives zones 0.1 to 0.6 ps
wider than the 3 ps limit, on both the acquisition and the hold codes, so the 3 ps figures err
on the narrow side.

With the supply ramp, the preset of C1 at ss_hot takes 81 ns of the 0.1 us given to bias start and
preset in the lock sequence.

Planted fault
-------------

The fault ``helper_pump_swapped`` (``tests/faults/helper_pump_swapped.patch``) lists dn before up
in the pump's port list, so every instance steers the sink leg into out on an up pulse and the
source leg on a dn pulse. fll_up_sign catches it. In one run of the fll bench at tt with the patch
applied to a copy with the report stretcher (350 CPU s), out fell by 4.62 mV over the four cycles
with fb late, where the same bench without the patch gave a rise of 4.65 mV. The other corners were
not run with the patch.
