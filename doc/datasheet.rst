JASFAB datasheet
================

JASFAB is a sub-sampling ring PLL for the fabric clock of a network-switch chip. It multiplies a
250 MHz reference by N = 10 to 20 and delivers 2.5 to 5.0 GHz in 250 MHz steps on clk_out. The
IP is designed on the ASAP7 predictive FinFET PDK at 0.7 V and is pre-layout. Every analog block
is a hand-written SPICE subcircuit, and every transistor figure below comes from the schematic
with estimated wire loads.

The oscillator is a four-stage pseudo-differential ring. A 5-bit capacitor bank selects one of 32
bands, and vctrl tunes within the band by partly starving the stages. In lock a sub-sampling phase
detector samples the ring's own waveform at the reference edge and drives a gated transconductor
pump into a third-order passive filter. The divider and the helper loop are therefore out of the
locked path, and the detector gain is not divided by N. A frequency-locked helper loop (tri-state
PFD with a selectable dead zone and a 20 uA pump) brings the ring to N times the reference and
then stays inside its dead zone. The control logic powers up the bias, picks the band with a
counter-based search, trims the detector pump for the band, closes the loops in turn and reports
lock and loss of lock.

The IP consists of the analog top (jasfab_top) and the control logic (jasfab_ctrl), which is
synthesisable SystemVerilog. No joint netlist of the two exists yet, so the pins below are those
of both parts, with ref and ref_clk being one pin.

Block diagram
-------------

::

                   +-----------------------------------------------------------------------+
                   | jasfab_top                                                            |
     ref ---+------+---+--> pulser --- smp, pump --------+                                 |
            |      |   |                                 v                                 |
            |      |   |   ring --tapbuf--> sampler --> gmpump --------------+             |
            |      |   |    ^  |               |                             v             |
            |      |   |    |  |               +--> lockdet                 lpf --+        |
            |      |   |    |  +--tapfull--> mmd --- fb --+                  ^    |        |
            |      |   |    |  |                          v                  |    |        |
            |      |   +----|--|-----------------------> pfd --> fllpump ----+    |        |
            |      |        |  +--tapfull--> outbuf ------------------------------|--------+--> clk_out
            |      |        |  +--tapbuf (dummy)                                  |        |
            |      |        +------------------------------------------ vctrl <---+        |
            |      |  bias --> gmpump, fllpump, outbuf and lockdet currents, vmid          |
            |      +-------------+-----------------------------------------^---------------+
            |                    | inwin, upd, dnd, cnt                    | b, t, dz, p, ext, en_bias,
            |                    v                                         | en_sspd, en_fll, pre, kick
            |      +-----------------------------------------------------------------------+
            +------+-> ref_clk                   jasfab_ctrl                               +--> lock
     rst_n --------+-> rst_n                                                               |
     APB <-------->+-> psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr       |
                   +-----------------------------------------------------------------------+

The sampler tap keeps a slow edge, because its slope sets the detector gain. The divider and
output taps are full swing, and a dummy tap buffer on the fourth stage matches the sampler tap's
load. The divider is a chain of four TSPC 2/3 cells with range extension (N = 8 to 31), whose
second cell gives fvco/4 (cnt) for the band counter.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 60

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd, vss
     - supply
     - none
     - Analog supply, 0.7 V nominal. The logic's supply pins come with its layout flow.
   * - ref (ref_clk)
     - in
     - ref_clk
     - 250 MHz reference. It drives the pulser and the PFD in jasfab_top and clocks jasfab_ctrl.
       The stated load in jasfab_top is 5 fF.
   * - clk_out
     - out
     - clk_out
     - Fabric clock, N times the reference, full swing. Specified into the fabric clock-tree load,
       a pi of 30 fF, 60 ohm and 120 fF.
   * - rst_n
     - in
     - asynchronous
     - Reset, active low. Asserted at once and released on a ref_clk edge through a synchroniser.
   * - psel, penable, pwrite
     - in
     - ref_clk
     - Register access. A write takes effect in the access phase (psel and penable high).
   * - paddr[2:0]
     - in
     - ref_clk
     - Register address
   * - pwdata[15:0]
     - in
     - ref_clk
     - Write data
   * - prdata[15:0]
     - out
     - ref_clk
     - Read data, decoded from paddr without wait states
   * - pready
     - out
     - ref_clk
     - Always high
   * - pslverr
     - out
     - ref_clk
     - High for an access above 0x5 and for a CTRL write with N outside 10 to 20
   * - lock
     - out
     - ref_clk
     - Same as STATUS.LOCK

The two parts are joined by the signals below. Every control from the logic is registered on
ref_clk, so all analog controls change on one reference edge. Each control bit carries a stated
load of 3 fF.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Signal
     - Direction
     - Domain
     - Description
   * - b[4:0] (b0 to b4)
     - logic to analog
     - ref_clk
     - Band code. A higher code is a lower frequency.
   * - t[3:0] (t0 to t3)
     - logic to analog
     - ref_clk
     - Detector pump trim (CP_TRIM)
   * - dz[1:0] (dz0, dz1)
     - logic to analog
     - ref_clk
     - Dead-zone code of the PFD. 00 and 01 are acquisition widths, 10 and 11 hold widths.
   * - p[3:0], ext
     - logic to analog
     - ref_clk
     - Divider program. ext = 1 and p = N - 8 for N below 16, otherwise ext = 0 and p = N - 16.
   * - en_bias, en_sspd, en_fll
     - logic to analog
     - ref_clk
     - Bias enable, detector path enable, helper loop enable
   * - pre
     - logic to analog
     - ref_clk
     - Holds vctrl at vmid (0.43 of vdd)
   * - kick
     - logic to analog
     - ref_clk
     - Ring start pulse, one reference cycle long
   * - upd, dnd
     - analog to logic
     - asynchronous
     - Helper pulses beyond the dead zone, from about 14 ps wide at tt (10 to 20 ps over the
       corners), each stretched to at least 61 ps for the logic's catch
   * - inwin
     - analog to logic
     - asynchronous
     - Lock detector output, high while the detector is inside its window
   * - cnt (cnt_clk)
     - analog to logic
     - cnt_clk
     - fvco/4 from the divider, exact only with p = 0 and ext = 0

Operation
---------

After reset the sequencer is idle with the bias, both loops and the preset off. A write of START
with EN high starts the sequence, and EN low returns it to idle at any point.

#. Bias. The bias is enabled and vctrl is held at vmid for 25 reference cycles. The ring is kicked
   near the end of this step.
#. Band search. Each bit of the band code from 4 down to 0 is tried, and fvco/4 is counted over a
   window of 32 reference cycles (bits 4 to 2) or 64 cycles (bits 1 and 0) after 5 cycles of
   settling. The band left by the search and its neighbour are then compared, and the one whose
   count is nearer 16·N is kept. The divider is held at p = 0 and ext = 0 meanwhile.
#. Trim. CP_TRIM is set from the chosen band and the divider is programmed for N.
#. Acquisition. The preset is released and the helper loop runs with DZ_ACQ until upd and dnd
   have been quiet for 32 cycles. The helper settles at the edge of its zone, where its gated
   pulses shrink to runts that balance the leakage into the filter. Those runts are not reported,
   so the 32 quiet cycles come once the helper has settled. A ring that still drifts through the
   zone by more than its width over 32 a cycle (about 5 ps at tt) leaves it before they are
   counted.
#. Tracking. The detector path is enabled and the dead zone widens to DZ_HOLD in the same cycle.
   LOCK is set after 64 consecutive cycles with inwin high.

In tracking a loss of lock is reported when helper pulses occur in 4 of the last 8 cycles or, once
LOCK has been set, when inwin is low in 4 of the last 8 cycles. Either rule clears LOCK and sets
LOL, and with AUTO_RECAL the sequence restarts from the bias step. The first LOCK must come within
4096 reference cycles (16.4 us) of the trim step, or LOL is set as for a loss. AUTO_RECAL restarts
at most 3 times in a row, then sets CAL_ERR and stops, and the count of restarts is cleared once
LOCK has held for 65536 cycles. If neither the chosen band nor
its neighbour counts within reach of the target, CAL_ERR is set, the ring is held at band 16 with
the preset on and no lock is attempted. With BAND_OVR the search is skipped. In the logic bench
the search takes 378 reference cycles (1.51 us) from the START write to CAL_DONE. The whole cold
lock is judged by the model's lock_time rows.

The band is chosen at the temperature and supply of the search and is kept while locked. A later
drift of temperature or supply can take N times the reference out of the band's vctrl range (a
band kept at ss and 125 C for N = 20 does not reach 5.0 GHz at -40 C). The loop then loses lock,
LOL is set, and only AUTO_RECAL or a new START searches again, with clk_out off frequency
meanwhile.

Registers
---------

Registers are 16 bits wide and are clocked by ref_clk. Bits not listed read 0 and ignore writes.
The reset values are those of the register block, except STATUS.BAND and STATUS.CP_TRIM, which
read the sequencer's output registers.

CTRL (0x0)
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - EN
     - read/write
     - 0
     - Enables the sequencer. Low returns it to idle and aborts any count.
   * - 1
     - START
     - write, reads 0
     - 0
     - Writing 1 with EN high starts the sequence from the bias step. Self-clearing.
   * - 2
     - AUTO_RECAL
     - read/write
     - 0
     - Restarts the sequence after a loss of lock or the lock time-out, at most 3 times in a row
   * - 12:8
     - N
     - read/write
     - 16
     - Multiplication factor, 10 to 20. Taken when the sequence starts.

A CTRL write whose N is outside 10 to 20 keeps the old N and has no START, sets BAD_N and returns
pslverr, while EN and AUTO_RECAL are still taken, so any CTRL write with EN low stops the loop. A
CTRL write with a legal N clears BAD_N. N is taken when the sequence starts, and RUN.N shows the N
in use.

TRIM (0x1)
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 3:0
     - TRIM_BASE
     - read/write
     - 15
     - Pump trim code at band 16
   * - 7:4
     - TRIM_SLOPE
     - read/write
     - 0
     - Trim slope against the band, two's complement
   * - 8
     - CP_OVR
     - read/write
     - 0
     - CP_TRIM is TRIM_BASE, with no slope
   * - 13:9
     - BAND
     - read/write
     - 16
     - Band used when BAND_OVR is set
   * - 14
     - BAND_OVR
     - read/write
     - 0
     - Skips the search and uses BAND

CP_TRIM is clamp(TRIM_BASE + ((TRIM_SLOPE·(band - 16)) >>> 3), 0, 15), where >>> is an arithmetic
shift that rounds toward minus infinity. The reset values of TRIM_BASE and TRIM_SLOPE are the
model's trim defaults. These fields are read when the sequence reaches the step that uses them.

DZ (0x2)
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 1:0
     - DZ_ACQ
     - read/write
     - 00
     - Dead-zone code outside tracking
   * - 3:2
     - DZ_HOLD
     - read/write
     - 10
     - Dead-zone code in tracking

Both fields are read in every cycle.

STATUS (0x3)
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - LOCK
     - read
     - 0
     - In lock
   * - 1
     - LOL
     - read, write 1 to clear
     - 0
     - Loss of lock or lock time-out, sticky. A clear is ignored in a cycle that reports a loss.
   * - 2
     - CAL_DONE
     - read
     - 0
     - Band search finished
   * - 3
     - CAL_ERR
     - read
     - 0
     - No band reaches the target, or AUTO_RECAL has used its 3 restarts in a row
   * - 4
     - BAD_N
     - read, write 1 to clear
     - 0
     - A CTRL write with N outside 10 to 20 was refused, sticky
   * - 9:5
     - BAND
     - read
     - 16
     - Band code on b
   * - 13:10
     - CP_TRIM
     - read
     - 8
     - Trim code on t

START clears CAL_DONE, CAL_ERR and LOCK.

COUNT (0x4)
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 11:0
     - COUNT
     - read
     - 0
     - fvco/4 edges in the last count window. A window in which the counter's clock never ran
       reads 0.

The width of COUNT is the WIDTH parameter of jasfab_regs (12).

RUN (0x5)
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 8 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 4:0
     - N
     - read
     - 16
     - N in use, taken at START
   * - 6:5
     - RECALS
     - read
     - 0
     - AUTO_RECAL restarts since START, cleared after 65536 cycles of LOCK
   * - 10:8
     - STATE
     - read
     - 0
     - Sequencer state: IDLE 0, BIAS 1, SEARCH 2, TRIM 3, ACQUIRE 4, TRACK 5, STOPPED 6

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply (vdd)
     - 0.665
     - 0.700
     - 0.735
     - V
   * - Temperature
     - -40
     - 25
     - 125
     - C
   * - Reference frequency
     -
     - 250
     -
     - MHz
   * - Multiplication factor N
     - 10
     -
     - 20
     -
   * - Output frequency
     - 2.5
     -
     - 5.0
     - GHz

Lock is held over these ranges only at the temperature and supply of the band search: a drift
across them after the search can leave N times the reference outside the kept band, and the loop
then loses lock until AUTO_RECAL or a new START searches again (see Operation).

Every row is judged at the corners below, or at the corners that the row names. Resistors and
capacitors are ideal elements scaled by rspread and cspread, because the PDK has no passive
corners. Each local net carries 0.15 fF times wscale, the sampler and hold nets 0.15 fF times
wscale and wsample, and the rows named _wire2x run with wscale = 2. Mismatch is applied only in
the offset bench, as a threshold offset of 15 mV sigma for one fin divided by the square root of
the fin count, over 30 seeds.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - rspread
     - cspread
     - wscale
     - wsample
   * - tt
     - tt
     - 0.700
     - 25
     - 1.0
     - 1.0
     - 1.0
     - 1.0
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.2
     - 1.2
     - 1.0
     - 1.0
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.8
     - 0.8
     - 1.0
     - 1.0

Performance
-----------

The tables below give every row of the specification and every row that the project adds, with
its limits and the worst figure over its corners. The worst figure is the one nearest to, or
furthest past, the binding limit, and for a row with both limits the nearer of the two sides.
Source names the bench and the netlist that the run reports. Rows of the model bench come from
the phase-domain model, whose parameters that bench measures on the schematic at the same corner.
The jitter row is an estimate from simulated sensitivities and device noise, not from a noisy
transient. The loop rows come from one transistor run of the whole loop at 5.0 GHz at each
corner, with the control bits static. The logic rows come from the RTL in Icarus around the
model, and their source reads configured because the logic bench simulates no netlist. A stretch
row is printed and gates nothing. Every row that is missed or not built stands in the pending list of the sign-off with
its reason and best figure.

.. include:: datasheet_rows.rst

Wire loads
----------

No analog block is drawn, so every row has been run again with the sampler and hold nets doubled
(wsample = 2) and with every wire load doubled (wscale = 2). The results are in the Wire-load
table document, generated by ``make wire-loads``. That table is partial and mixes states of the
circuits and benches, so its columns cannot be compared as they stand. Its runs predate the
cheaper benches of the clean-clone run of 61f8354 and the trim defaults 12 and -2, so its model
and loop figures are those of the earlier defaults and detector points. The model bench was not
run at ss_hot with wscale = 2, and with wscale = 2 the model bench stops at tt and ff_cold and
the loop bench stops at every corner, so those rows have no figure there.

Against the rows missed as drawn, the sampler and hold nets doubled make bandwidth_min miss at
ss_hot and stop the offset bench at ss_hot. Every wire load doubled makes sspd_balance miss at
ff_cold as well as at ss_hot, and static_phase_error_wire2x misses as its plain row does.

Power
-----

The table gives the supply power at tt wherever a bench measures it, from the clean-clone signoff
run of 363fbe6. The blocks are measured in different benches under different conditions, so the
lines do not add up to the whole loop.

.. list-table::
   :header-rows: 1
   :widths: 24 10 50 16

   * - Block
     - Power (mW)
     - Condition
     - Bench
   * - Whole analog top
     - 1.095
     - Closed loop at 5.0 GHz, locked, over the 8-cycle measurement window, clk_out into the fabric
       load, control bits static (the power row)
     - loop
   * - ring
     - 0.315
     - Band 0 at vctrl = vdd/2 (about 7.46 GHz)
     - ring
   * - Tap buffers
     - 0.056
     - Same run, four tapbuf cells with 2 fF loads (jasfab_top has two tapbuf and two tapfull)
     - ring
   * - mmd
     - 0.012
     - N = 20 at 5.0 GHz
     - mmd
   * - pfd and fllpump
     - 0.039
     - ref and fb at 250 MHz with fb 300 ps late, code 00, so the pump fires every cycle. In lock
       the helper is quiet.
     - fll
   * - bias
     - 0.087
     - Enabled, each output feeding a helper pump's reference input
     - fll
   * - outbuf
     - 0.529
     - 5.0 GHz into the fabric load
     - outbuf
   * - pulser, sampler, gmpump, lockdet
     - not measured
     - No bench measures their supply alone. They are part of the whole analog top.
     -
   * - lpf
     - none
     - Passive, no supply
     -
   * - jasfab_ctrl
     - not measured
     - RTL only, no gate-level netlist
     -

Plots
-----

The tuning curves were made by ``make plots`` with every band through every level, from
``signoff sim signoff/jasfab.toml ring --corner CORNER`` at each corner, and committed in
0fa3198. Later commits changed the ring bench and its deck (the bank nodes of switched-off bits
now start at their stage output), so the curves are older than the rows above.

.. image:: ring_tuning_tt.png
   :alt: Ring tuning at tt, 32 bands

.. image:: ring_tuning_ss_hot.png
   :alt: Ring tuning at ss_hot, 32 bands

.. image:: ring_tuning_ff_cold.png
   :alt: Ring tuning at ff_cold, 32 bands

The lock transient at tt is the loop run at tt of the clean-clone run of 852e06c (``bash .ci/run``
on a fresh clone with an empty HOME), from the schematic, with the model's response to the same
step that the loop bench compares it with (model_agreement).

.. image:: lock_transient_tt.png
   :alt: Phase error and vctrl of the transistor loop at tt, 5.0 GHz, with the model's response to the same step

The model's bandwidth and phase margin against N, and its phase noise by source at each corner,
were drawn by benches/plot_model.py from the model runs of the clean-clone run of 61f8354, whose
model figures the later runs repeat to the last digit.
``make model-plots`` draws them from a fresh model run.

.. image:: model_bandwidth.png
   :alt: Model bandwidth and phase margin against N at every corner

.. image:: model_noise_tt.png
   :alt: Model phase noise by source at tt

.. image:: model_noise_ss_hot.png
   :alt: Model phase noise by source at ss_hot

.. image:: model_noise_ff_cold.png
   :alt: Model phase noise by source at ff_cold

The routed logic, doc/flow_routed.png, is drawn by ``make flow-plot`` from the final GDS of the
flow bench's run at 33de711 (``make flow``), metal layers only.

.. image:: flow_routed.png
   :alt: jasfab_ctrl after the OpenROAD flow
