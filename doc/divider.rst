Tap buffers, divider and output buffer
======================================

Each of the ring's four phases drives a tap buffer, so no block loads the ring directly. The
sampler tap keeps a slow edge, because its slope sets the detector gain. The divider and output
taps are full-swing, because a TSPC cell and a CML pair clocked by a slow triangle lose their
margin first. The divider is a Vaucher chain of four TSPC 2/3 cells with range extension, and the
output buffer turns the tap into the fabric clock.

Tap buffers
-----------

Both kinds of tap buffer are pseudo-differential, with two inverters on each side, and both have
the same 2-fin input inverters. The ring therefore sees the same load on every stage whichever
buffer it drives.

.. list-table::
   :header-rows: 1

   * - Instance in jasfab_top
     - Ring stage
     - Cell
     - Output stage
     - Load
   * - xtap_sample
     - 1
     - tapbuf
     - 1-fin stacks of two, slow edge
     - sampler, 2 fF a side
   * - xtap_divider
     - 2
     - tapfull
     - 6-fin inverters, full swing
     - divider clock (p side), 2 fF a side
   * - xtap_output
     - 3
     - tapfull
     - 6-fin inverters, full swing
     - output buffer, 2 fF a side
   * - xtap_dummy
     - 4
     - tapbuf
     - as xtap_sample
     - 2 fF a side, matches the sampler tap's load on the ring

``benches/taps.py`` runs the ring in band 0 at vctrl = vdd - 0.15 V with the four tap buffers of
jasfab_top on their 2 fF stated loads, so the figures below carry no block load. It also drives a
tapfull from kit inverters as the output buffer and divider benches do, and drives each kind of
buffer alone from a kit inverter through an ammeter. Rise times are from 20 to 80 % of vdd, and
input capacitance is the charge into the p input over a full-swing edge divided by vdd. The figures
are from the schematic, one run of ``signoff sim signoff/jasfab.toml taps --corner CORNER`` at each
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Ring frequency (GHz)
     - 8.16
     - 6.21
     - 10.20
   * - Ring node swing (V)
     - -0.01 to 0.71
     - 0.00 to 0.67
     - -0.01 to 0.74
   * - Ring node rise (ps)
     - 12.9
     - 18.0
     - 10.1
   * - tapbuf output swing (V)
     - 0.06 to 0.53
     - 0.06 to 0.46
     - 0.06 to 0.61
   * - tapfull output swing (V)
     - -0.01 to 0.71
     - -0.01 to 0.68
     - -0.02 to 0.75
   * - tapfull output rise (ps)
     - 6.5
     - 9.7
     - 4.6
   * - Kit inverter with 3.5 fF times cspread, rise (ps)
     - 12.4
     - 22.3
     - 7.5
   * - tapfull rise behind that inverter and behind an unloaded one (ps)
     - 6.5, 6.4
     - 9.9, 9.5
     - 4.5, 4.4
   * - Input capacitance of tapbuf and of tapfull (fF)
     - 0.237, 0.237
     - 0.211, 0.211
     - 0.279, 0.279
   * - CPU of the bench (s)
     - 16
     - 13
     - 13

Divider
-------

The chain divides by N = 8 to 31. With ext high the fourth cell is left out and N = 8 + p, and
with ext low N = 16 + p, where p is the program word p3 p2 p1 p0. fb is the second cell's modulus
output, inverted by a kit INVx2, and cnt is the second cell's output through a kit BUFx2. With
p0 = p1 = 0 the first two cells divide by two, and cnt is exactly fvco/4 for the band counter.

Each cell holds two TSPC flops, one for the state and one for the modulus. The foot of each flop's
evaluate stack is precharged to vdd with the held node while the clock is low. Without it, an
input that rises as the clock falls joins the held node to a foot that the clock device has just
discharged, and the held node dips before the precharge restores it.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - mmd (parent)
     - vdd vss ck p0 p1 p2 p3 ext fb cnt
   * - div23
     - vdd vss ci co mi mo p
   * - divext
     - vdd vss mo3 ext mi2
   * - tapfull
     - vdd vss ip in op on

``benches/mmd.py`` is a command bench that writes its decks around ``benches/mmd.sp``, whose knobs
(input frequency and edge) are .params set by alterparam for each run. The script writes the sources
of the program bits and ext into each deck. The divider is clocked from tapfull with its 2 fF tap
nets. The tap buffer is driven by kit INVx2 inverters fed by 20 ps sources, whose edge is sharper
than the ring node's. The tap buffer's output edge hardly depends on it (6.5 ps at tt behind the
ring, 6.4 ps behind an unloaded kit inverter), and the ring node's load on the inverters made the
runs abort at ff_cold. Program bits come through 10 kohm with 3 fF, and fb and cnt each drive a kit
INVxp67 in place of the flip-flop clock pins.

Every N from 10 to 20 is counted once at N x 250 MHz and once at 1.1 times the ring's top frequency
at the corner (9.03, 6.91 and 11.24 GHz at tt, ss_hot and ff_cold, from the ring bench's band 0 at
vdd - 0.15 V). Runs start from zero with uic, because the dynamic cells have no DC operating point
with a static clock. The first fb period after the start is one or two input periods short (it ends
at input edge N - 2 for even N and N - 3 for odd N), so counting starts half an fb period after the
first input edge, and the first whole fb period after that must hold exactly N input periods
(mmd_count). At N x 250 MHz each N has a run of its own. At the top frequency the eleven ratios
follow each other in one run, in the order 16 to 20 and then 10 to 15, and the program moves at the
input edge that ends each period. At tt a move from two input edges before that edge to one after it
gave a whole period at the new ratio. ext only goes high in this order, because a fourth cell that
joins the chain does so in whatever state it runs, and the first period is then wrong. For N = 12, 16
and 20 each counted fb period must hold N/4 rising cnt edges, four input periods apart (mmd_tap).

Droop is read in the N x 250 MHz runs, which give each cell the lowest clock it sees in use, from
three quarters of an fb period after the start to the end of the record. Each held node (the
precharged and output nodes of both flops of every cell) is read 25 ps before every edge of its
cell's clock (ck for the first cell, the co of the cell before for the others) and 25 ps before each
of its own crossings of vdd/2. Readings within 25 ps of the node's own crossings are left out, so its
edge and its settling do not count, and clock feedthrough has decayed by then. The worst departure
from its rail over all nodes and all N is mmd_droop (at most 10 % of vdd). A precharged node that
charge sharing pulls down in its evaluate phase keeps that level until the next precharge without
crossing vdd/2, and it is read at the clock edges within its hold.

Each record runs to 2N + 2 input periods, which holds a whole fb period of every cell at N = 16 to
20, and of the first three cells below N = 16. There the fourth cell divides co2 by two outside the
chain, so its levels repeat every two fb periods. The low hold of its q grows with N (at ss_hot co2
is low for 2.39 ns at N = 10 and for 2.93 ns at N = 15, and q leaks up by 45.1 and 51.6 mV), so the
N = 15 record runs to 3.5 fb periods, past the second low hold. The first low hold after the start
reads 0.3 mV lower (51.6 against 51.9 mV at ss_hot). The step is Tvco/50 at the top frequency and
3 ps at N x 250 MHz, because steps of 4 ps and more abort at ff_cold in the inverters that drive the
tap buffer. They abort there with the kit's extracted network and with bare devices in its place.

.. list-table:: Divider bench, schematic, ``signoff sim -j 1 signoff/jasfab.toml mmd --corner CORNER``, commit 53e3b4b
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Wrong fb periods at 1.1 times the ring's top
     - 0
     - 0
     - 0
   * - Wrong fb periods at N x 250 MHz
     - 0
     - 0
     - 0
   * - Wrong cnt periods
     - 0
     - 0
     - 0
   * - Worst droop (% of vdd)
     - 2.97
     - 7.81
     - 2.66
   * - Divider power at N = 20 and 5.0 GHz (mW)
     - 0.0120
     - 0.0106
     - 0.0142
   * - CPU of the bench (s, three decks, two at a time)
     - 254
     - 323
     - 313

The worst droop is on q_pre of the third cell at N = 20 at tt (20.8 mV), on q of the fourth cell
at N = 15 at ss_hot (51.9 mV) and on q_pre of the third cell at N = 15 at ff_cold (19.6 mV). At tt
and ff_cold it is charge sharing on a precharged node held high, and at ss_hot a held-low q that
leaks up through a long clock phase. Below N = 16 the fourth cell still runs but is left out of the
chain, so the row is stricter than the divider needs there. CPU times were taken while other benches shared the machine.

The doubled wire loads and the crossings were run with the earlier form of the bench, which counted
two fb periods at each clock in separate runs from zero and read each held level only at the end of
its stretch and at the end of the record, with the circuits of commit d793ae3. With ``--at
wscale=2`` every count was exact and the worst droop was 2.00 % at tt, 5.65 % at ss_hot and 1.70 %
at ff_cold (q_pre of the first cell at N = 17 at tt, 14.0 mV, and ff_cold, 12.5 mV, and q of the
fourth cell at N = 15 at ss_hot, 37.5 mV), in 456, 385 and 341 CPU s. At the crossings every count
was exact and the worst droop was 2.98 % (19.8 mV on q_pre of the first cell at N = 17, 469 CPU s)
with ``--corner ss_hot --at temp=-40``, and 7.41 % (49.3 mV on q of the fourth cell at N = 15, 400
CPU s) with ``--corner ff_cold --at temp=125 --at vdd=0.665``. The divider was counted there at 1.1
times the crossing's own ring top (8.17 and 8.78 GHz).

Output buffer
-------------

The output buffer is a CML pair on a mirrored tail, AC-coupled into a CMOS converter, followed by
an inverter chain into the fabric clock-tree load (30 fF, 60 ohm, 120 fF). An integrator compares
the average of out with vdd/2 and moves the converter's threshold, which corrects the duty cycle
of the whole chain.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - outbuf
     - vdd vss ip in ib out

``benches/outbuf.sp`` is a plain deck bench with a title line, the input frequency, edge and ring
node load as .params, and two runs (2.5 GHz over 75 cycles at a 2 ps step, 5.0 GHz over 125 cycles
at 1 ps). The buffer is driven from tapfull with its 2 fF tap nets. The tap buffer is driven by kit
INVx2 inverters fed by 20 ps sources, each loaded with 3.5 fF times cspread, which gives the ring
node's edge (12.4 ps from 20 to 80 % at tt, against 12.9 ps on the ring). The tail reference comes
from the bias block. ``benches/outbuf.py`` is the post script. Over the last 24 cycles of each run
it reads the duty cycle at the far end of the fabric load (outbuf_duty_min and outbuf_duty_max) and
counts input cycles without exactly one far-end cycle from below 10 % to above 90 % of vdd
(outbuf_count). Its CPU figure is the sum of the analysis times that ngspice reports for the two
runs.

.. list-table:: Output buffer bench, schematic, ``signoff sim signoff/jasfab.toml outbuf --corner CORNER``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Duty cycle at 2.5 GHz (%)
     - 50.26 to 50.28
     - 50.59 to 50.69
     - 50.21 to 50.22
   * - Duty cycle at 5.0 GHz (%)
     - 50.40 to 50.45
     - 50.54 to 50.79
     - 50.26 to 50.27
   * - Missed cycles
     - 0
     - 0
     - 0
   * - Power at 5.0 GHz, buffer alone (mW)
     - 0.529
     - 0.466
     - 0.608
   * - CPU, ngspice analysis time of both runs (s)
     - 75
     - 50
     - 35

Not run
-------

The divider bench in its present form has not been run with ``--at wscale=2`` or at the crossings.
The divider has not been run at the two crossings with passives at +20 % and -20 % since the foot
precharge was added. The band search counts cnt at trial bands whose ring frequency lies below
2.5 GHz, and no bench has counted the divider there.
