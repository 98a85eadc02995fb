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
The ramp node is cleared by an NMOS as soon as the raw pulse ends. up and dn drive the pump, and
upd and dnd are separate buffers of the same gated pulses for the logic.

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
vmid is a divider of two 6 kohm resistors between an enable PMOS and an enable NMOS, sized so that
their on-resistances match. en low turns the core, the outputs and the divider off, and vmid then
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
transient decks ramp the supplies from zero and are limited to 2 ps steps.

The dead zone is taken from three cycles of each code: one in phase, which must give no pulse,
and two with fb late by more than the widest zone expected at any corner. The output width grows
one for one with the offset, and the figure is the offset at which the width reaches zero by
straight-line extrapolation. A bench that sees a pulse in phase, no pulse at the upper offsets or
a slope outside 0.8 to 1.25 fails. The dn path is measured in the same way at code 00, with ref
late.

The pump currents and leakage come from a DC sweep of out over 0.15 V, vdd/2 and vdd - 0.15 V,
with the four pumps fed by the four bias outputs. Power is the average over four reference
cycles at 250 MHz with fb 300 ps late at code 00. The start-up runs ramp the supply from zero
with en high, and ramp it with en low and raise en after 20 ns. Start-up passes when every bias
output settles within 10 % of its DC value and the C1 node within 5 mV of vdd/2. One run takes
about 6 minutes of CPU at each corner, of which the two dead-zone decks (run side by side) take
4 minutes.

Results
-------

The figures below are from the schematic, the fll bench of ``signoff run signoff/jasfab.toml`` at each corner (the same figures as its bring-up runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Dead zone, code 00 (ps)
     - 65
     - 107
     - 32
   * - Dead zone, code 01 (ps)
     - 82
     - 131
     - 44
   * - Dead zone, code 10 (ps)
     - 603
     - 921
     - 372
   * - Dead zone, code 11 (ps)
     - 620
     - 946
     - 384
   * - Dead zone on dn, code 00 (ps)
     - 53
     - 88
     - 26
   * - Pump source at vdd/2 (uA)
     - 19.9
     - 20.9
     - 20.8
   * - Pump sink at vdd/2 (uA)
     - 19.7
     - 21.1
     - 20.6
   * - Pump off leakage, worst of three levels (nA)
     - 0.012
     - 0.085
     - 0.020
   * - Preset switch leakage, worst of three levels (nA)
     - 0.047
     - 0.382
     - 0.079
   * - Bias output current (uA)
     - 9.94
     - 10.86
     - 10.29
   * - vmid - vdd/2 (mV)
     - -0.1
     - -1.2
     - 0.5
   * - Bias start from zero
     - 1
     - 1
     - 1
   * - Preset of C1 to 5 mV from supply ramp (ns)
     - 65
     - 99
     - 41
   * - PFD and pump power at 250 MHz (mW)
     - 0.039
     - 0.039
     - 0.043
   * - Bias power (mW)
     - 0.087
     - 0.076
     - 0.111

Notes
-----

The dead-zone figure is the extrapolated zero-width offset. A pulse of a few picoseconds does not
reach full swing at upd, so the smallest offset that gives a visible pulse is slightly larger.
The acquisition zones at ss_hot are above the 60 to 80 ps of the JASFAB architecture (section
Loop design), because the ramp delay follows the corner spread. The dn zone is about 12 ps
narrower than the up zone at code 00 at tt.

With the supply ramp, the preset of C1 at ss_hot takes 99 ns, which uses the whole of the
0.1 us given to bias start and preset in the lock sequence.
