Control logic
=============

``jasfab_ctrl`` starts the loop, picks the ring's band, trims the detector pump and watches the
lock. It is synthesisable SystemVerilog under ``rtl/``, one module a file, and runs on ref_clk
(250 MHz) except for the band counter, which runs on the fvco/4 tap of the divider (cnt_clk).
Every flip-flop has an asynchronous active-low reset. Each clock domain has its own reset
synchroniser, so reset is asserted at once and released on a clock edge.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - jasfab_ctrl
     - Top, wires the parts below
   * - jasfab_regs
     - APB-like register block
   * - jasfab_seq
     - Start-up sequencer, trim and the registered outputs to the analog top
   * - jasfab_search
     - Five-step band search, neighbour check and reach test
   * - jasfab_counter
     - Count window on ref_clk, edge counter on cnt_clk, and the crossing between them
   * - jasfab_lockmon
     - LOCK and loss-of-lock rules
   * - jasfab_pulse_catch
     - Catches the helper's short upd and dnd pulses
   * - jasfab_sync, jasfab_reset_sync
     - Two-flop synchronisers for levels and for reset release

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - Reference clock, 250 MHz
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low
   * - cnt_clk
     - in
     - 1
     - fvco/4 from the second divider cell (exact only with p = 0 and ext = 0)
   * - psel, penable, pwrite
     - in
     - 1 each
     - Register access, written in the access phase
   * - paddr
     - in
     - 3
     - Register address
   * - pwdata, prdata
     - in, out
     - 16 each
     - Write and read data (prdata follows paddr)
   * - pready, pslverr
     - out
     - 1 each
     - pready is always high. pslverr flags an access above 0x5 and a CTRL write with N outside
       10 to 20
   * - upd, dnd
     - in
     - 1 each
     - Gated helper pulses from the PFD, asynchronous, at least 61 ps wide (see Lock and loss of
       lock)
   * - inwin
     - in
     - 1
     - Lock detector output, asynchronous level
   * - b
     - out
     - 5
     - Band code (a higher code is a lower frequency)
   * - t
     - out
     - 4
     - Detector pump trim (CP_TRIM)
   * - dz
     - out
     - 2
     - Dead-zone code {dz1, dz0}
   * - p, ext
     - out
     - 4, 1
     - Divider program: ext = 1 and p = N - 8 for N < 16, else ext = 0 and p = N - 16
   * - en_bias, en_sspd, en_fll, pre, kick
     - out
     - 1 each
     - Bias enable, detector enable, helper enable, vctrl preset to vmid, ring start pulse
   * - lock
     - out
     - 1
     - Same as STATUS.LOCK

Every output is registered in jasfab_seq or jasfab_regs (prdata and pslverr are decoded from
registers and the bus), so all analog controls change on one ref_clk edge.

Registers
---------

Registers are 16 bits wide. Bits not listed read 0 and ignore writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
   * - 0x0
     - CTRL
     - 0
     - EN
     - read/write
     - 0
   * -
     -
     - 1
     - START (self-clearing, reads 0)
     - write
     - 0
   * -
     -
     - 2
     - AUTO_RECAL
     - read/write
     - 0
   * -
     -
     - 12:8
     - N
     - read/write
     - 16
   * - 0x1
     - TRIM
     - 3:0
     - TRIM_BASE
     - read/write
     - 15
   * -
     -
     - 7:4
     - TRIM_SLOPE (two's complement)
     - read/write
     - 0
   * -
     -
     - 8
     - CP_OVR
     - read/write
     - 0
   * -
     -
     - 13:9
     - BAND
     - read/write
     - 16
   * -
     -
     - 14
     - BAND_OVR
     - read/write
     - 0
   * - 0x2
     - DZ
     - 1:0
     - DZ_ACQ
     - read/write
     - 00
   * -
     -
     - 3:2
     - DZ_HOLD
     - read/write
     - 10
   * - 0x3
     - STATUS
     - 0
     - LOCK
     - read
     - 0
   * -
     -
     - 1
     - LOL (sticky, set by a loss of lock or the lock time-out)
     - read, write 1 to clear
     - 0
   * -
     -
     - 2
     - CAL_DONE
     - read
     - 0
   * -
     -
     - 3
     - CAL_ERR
     - read
     - 0
   * -
     -
     - 4
     - BAD_N (sticky)
     - read, write 1 to clear
     - 0
   * -
     -
     - 9:5
     - BAND (the b output)
     - read
     - 16
   * -
     -
     - 13:10
     - CP_TRIM (the t output)
     - read
     - 8
   * - 0x4
     - COUNT
     - 11:0
     - Count of the last window
     - read
     - 0
   * - 0x5
     - RUN
     - 4:0
     - N in use (taken at START)
     - read
     - 16
   * -
     -
     - 6:5
     - RECALS, restarts in a row (cleared by START and by a long lock)
     - read
     - 0
   * -
     -
     - 10:8
     - STATE, the sequencer's state code
     - read
     - 0 (IDLE)

A CTRL write whose N is outside 10 to 20 keeps the old N and has no START, sets BAD_N and returns
pslverr. EN and AUTO_RECAL are still taken from such a write, so any CTRL write with EN low stops
the loop. A CTRL write with a legal N clears BAD_N. N is taken when the sequence starts, so a later
write of N acts at the next START, and RUN.N shows the N in use until then. TRIM_SLOPE, TRIM_BASE,
CP_OVR and the band fields are read when the sequence reaches the step that uses them, and the DZ
fields are read in every cycle. TRIM_BASE and TRIM_SLOPE reset to the model's trim defaults, and
the bench checks that they and REACH_Q8 agree with the model.

Sequence
--------

A write of START with EN high starts the sequence from the bias step, from any state, and
clears CAL_DONE, CAL_ERR, LOCK and RECALS. EN low returns to idle at once and aborts any count.

The loop must reach its first LOCK within 4096 reference cycles (16.4 us) of the end of TRIM,
a few times the 3 us lock budget. When the time runs out in ACQUIRE, or in TRACK before LOCK has
been seen, LOL is set. With AUTO_RECAL the sequence then restarts from BIAS, and a loss of lock in
TRACK does the same. Each such restart counts in RECALS. When a fourth restart would be needed,
CAL_ERR is set instead and the sequencer stops. Without AUTO_RECAL a time-out stops the sequencer
with CAL_ERR clear, and a loss of lock after LOCK leaves it in TRACK. A stop holds band 16 with
the preset on and both loops off until the next START.

RECALS is cleared when LOCK has held for 65536 reference cycles (262 us) without a break in TRACK,
so the limit counts failed attempts in a row and a loop that loses lock now and then over its life
keeps running. The clear time is 16 times the lock time-out and about 120 times the longest path
from START to LOCK in the bench (553 cycles), so a loop that locks only briefly between losses
still reaches CAL_ERR after four restarts. The time-out, the limit and the clear time are the
LOCK_TIMEOUT (4096), RECAL_LIMIT (3) and RECAL_CLEAR (65536) parameters of jasfab_seq.

.. list-table:: Sequencer states (outputs follow one cycle later)
   :header-rows: 1

   * - State (RUN.STATE)
     - en_bias, pre, en_fll, en_sspd
     - dz
     - b
     - p, ext
     - Leaves
   * - IDLE (0)
     - 0, 0, 0, 0
     - DZ_ACQ
     - held
     - for N
     - START with EN
   * - BIAS (1)
     - 1, 1, 0, 0
     - DZ_ACQ
     - 16
     - 0, 0
     - after 25 cycles, with kick high for one cycle near the end
   * - SEARCH (2)
     - 1, 1, 0, 0
     - DZ_ACQ
     - trial
     - 0, 0
     - search done
   * - TRIM (3)
     - 1, 1, 0, 0
     - DZ_ACQ
     - chosen
     - for N
     - next cycle
   * - ACQUIRE (4)
     - 1, 0, 1, 0
     - DZ_ACQ
     - chosen
     - for N
     - 32 cycles without upd or dnd (to TRACK), or the time-out
   * - TRACK (5)
     - 1, 0, 1, 1
     - DZ_HOLD
     - chosen
     - for N
     - LOL with AUTO_RECAL (to BIAS), or the time-out before the first LOCK
   * - STOPPED (6)
     - 1, 1, 0, 0
     - DZ_ACQ
     - 16
     - for N
     - START

The divider is held at p = 0 and ext = 0 during bias and search, because only then is the
second cell's output exactly fvco/4. The kick lasts one reference cycle (4 ns). The ring bench
starts the ring with a 0.3 ns kick, and no transistor run has used the 4 ns kick yet.

With BAND_OVR the search is skipped, BAND is taken as the band and the sequence goes from BIAS
to TRIM.

Band search
-----------

The search is the successive approximation of the model's band search, bit for bit. Starting
from band 0, each bit from 4 down to 0 is tried: the trial band is applied, the ring settles for
5 reference cycles, and fvco/4 rising edges are counted over 32 cycles (bits 4, 3 and 2) or 64
cycles (bits 1 and 0). The trial is kept when the count is at least N·W/4.

The neighbour check then compares the band b left by the approximation with b + 1. The last
trial has already given one of the pair a 64-cycle count, and the other is counted in one more
64-cycle window (none when b = 31). The band whose count is nearer 16·N is kept, and a tie keeps
b + 1. The search succeeds when that count is within (16·N·REACH_Q8 + 255) >> 8 of 16·N, the
reach rounded up to whole counts (17 counts at N = 15). Otherwise
CAL_ERR is set, the ring is held at band 16 with the preset on, and no lock is attempted.
REACH_Q8 is a parameter of jasfab_ctrl (18 by default, the model's value).

Each count costs about 6 cycles more than its window, for the start, the window close and the
read. From the START write to CAL_DONE the logic takes 378 to 384 cycles (1.51 to 1.54 us) in the
bench, where the model's search counts 343 (25 of bias, then settling and windows).

CP_TRIM is then clamp(TRIM_BASE + ((TRIM_SLOPE·(band - 16)) >>> 3), 0, 15), with an arithmetic
shift that rounds toward minus infinity. CP_OVR replaces it with TRIM_BASE.

Band counter
------------

The count window is a level on ref_clk that is high for exactly W cycles. jasfab_counter
synchronises it into the cnt_clk domain with two flops and delays it by a third. The edge count is
cleared when the second flop is high and the third still low, and every cnt_clk edge is counted
while the third is high, so neither the clear nor the enable is taken from the first, possibly
metastable, flop. The third flop's output is sent back to ref_clk through two more flops. The count
is read only after this copy has been seen high during the window and low again after it, when the
count has been still for at least a reference cycle. If the copy never rose, or is still high 15
cycles after the window, the count reads 0. A ring that does not run therefore reads as far too
slow, which never stops the search.

The edge count is kept in four 3-bit segments whose carries are registered, so no carry crosses
more than one segment in a cnt_clk cycle. A plain 12-bit incrementer missed the 355 ps period of
the flow's slow corner by about 200 ps. Each segment takes its carry one edge late, so the count
is whole three cnt_clk edges after the count enable falls, long before it is read.

Lock and loss of lock
---------------------

inwin passes through a two-flop synchroniser. upd and dnd are far shorter than a reference
cycle, so each one toggles a flop clocked by the pulse itself, and the toggle is synchronised
and turned back into a one-cycle event.

The pulse is the clock of that flop, so it must be at least the cell's minimum high clock pulse.
Every flop of the block is DFFASRHQNx1_ASAP7_75t_R, and the kit's RVT liberty gives the minimum
pulse widths below for input transitions up to 20 ps (the larger of the D = 0 and D = 1 arcs).
An asynchronous-set catch needs nearly as much on SETN, so it would not remove the limit.

.. list-table:: Minimum pulse width of DFFASRHQNx1_ASAP7_75t_R (ps)
   :header-rows: 1

   * - Library corner
     - CLK high (the catch)
     - SETN low
     - RESETN low
   * - SS
     - 60.3
     - 55.0
     - 43.0
   * - TT
     - 42.2
     - 41.1
     - 30.5
   * - FF
     - 30.5
     - 30.5
     - 23.2

upd and dnd must therefore be at least 61 ps wide. The PFD's report latch stretches every report
to at least the latch's delay (77 ps at ff_cold, the fll bench's fll_report_width), and it reports
no gated pulse narrower than its filter's threshold (about 14 ps at tt), such as the runts of a
helper settled at its zone edge. A pulse narrower than the limit would toggle the flop, leave it
unchanged or leave it metastable. The two-flop synchroniser behind it resolves the level, so the
worst outcome would be one pulse lost or one extra event, and the catch never sticks.

In the TRACK state LOCK is set after 64 consecutive cycles with inwin high. A loss of lock is
reported when helper pulses (upd or dnd) occur in 4 of the last 8 cycles, or, once LOCK has been
set, when inwin is low in 4 of the last 8 cycles. Both rules clear LOCK and set the sticky LOL,
and with AUTO_RECAL the sequence restarts from BIAS. Without AUTO_RECAL the sequencer stays in
TRACK, and LOCK can return after another 64 cycles with inwin.

The inwin rule is armed only by LOCK because inwin is low while the detector pulls in after the
hand-over. Armed from the start of TRACK it reports a loss at every hand-over, and AUTO_RECAL
then searches again without end (see the design failures).

Synthesis
---------

Yosys with read_slang synthesises jasfab_ctrl into 237 flip-flops and 1548 generic cells, with
no latch, no warning and no problem from its check pass. The logic bench repeats this on every
run.

Testbench
---------

The bench (``benches/logic/run.py``, the ``logic`` bench of the sign-off configuration) runs the
RTL in Icarus 13 under cocotb 2.1.0 and closes the loops around it with a per-cycle plant
(``benches/logic/plant.py``). At each reference edge the plant reads the outputs and advances:

- the ring runs only after a kick with en_bias high, at the frequency of the tuning table for
  the band and vctrl (the table is not extrapolated, so vctrl stops at the table's ends)
- pre holds vctrl at vmid (0.43 of the corner's vdd)
- the divider edge moves by N/f - 4 ns a cycle, saturating at one reference period
- beyond the dead zone of the dz code, a helper pulse of the excess width steps vctrl by
  20 uA times the width over C1 and moves the edge by the frequency jump of 20 uA through R1
- with en_sspd the detector sees the edge modulo the ring period through a sine, corrects a
  quarter of it at once and integrates 2 % of it into vctrl, and inwin is high within 20 ps

The dead zones are the fll bench's figures at each corner. cnt_clk is a clock at a quarter of the
plant's frequency, restarted only when that frequency changes. The tuning tables are generated
files under ``benches/logic/tables/``, made by ``benches/logic/tables.py`` from the ring bench's
tuning table of each corner. ``make logic-tables`` generates all three again from the ring
tables in ``doc/`` that ``make plots`` makes.

The expected band of every search is the model's (``model/search.py``) on the same table, with
the count of a window the whole fvco/4 periods at vmid. Each search is also checked window by
window. The model, run on the counts that the logic read, must give the logic's windows in order
and length and the logic's band. Every count must be the table's or one more, because the
counter's phase at the window's start is not known. The band must settle 5 cycles before every
window, and the first window must open 30 cycles after the bias start. In every cycle the bench
checks that the divider code is p = 0, ext = 0, the preset is on and both loops are off inside a
count window, that acquisition uses DZ_ACQ, that TRACK uses DZ_HOLD with the helper on, and that
the kick falls inside the bias start.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Set-up
     - Expected
   * - every_n[CORNER,N]
     - N = 10 to 20 at the table of each corner, TRIM_SLOPE = -3
     - Model's band and windows, CP_TRIM by the formula, divider code for N, COUNT, LOCK
   * - beyond_range[above]
     - N = 20 with the ring at half the table's frequency
     - CAL_ERR, band 16, preset held, no lock attempted
   * - beyond_range[below]
     - N = 10 with the ring at twice the table's frequency
     - As above
   * - neighbour
     - Target 0.05 of a band step above the vmid frequency of the band the search must keep
     - Approximation ends one band faster, the neighbour check moves to the model's band, LOCK
   * - cycle_slip
     - In lock at N = 20, the ring's phase stepped by 0.6 of its period
     - One ring period slipped with no helper pulse, LOL from inwin, LOCK back without a search,
       LOL cleared by writing 1
   * - slow_drift
     - In lock, the ring slows by 50 ppm a cycle
     - LOL when vctrl reaches the top of the table, no new search without AUTO_RECAL
   * - auto_recal
     - In lock with AUTO_RECAL, the ring drops 10 %
     - LOL, a new search to the model's band for the moved ring, LOCK again
   * - bad_n
     - Writes of N = 9, 21 and 31 with EN, START and AUTO_RECAL after N = 12
     - N refused with pslverr, BAD_N set, N = 12 kept, EN and AUTO_RECAL taken, nothing started,
       BAD_N cleared by writing 1
   * - bad_n_en_low
     - In lock at N = 20, a write of N = 31 with EN low, then N = 9 with EN and START
     - Loop stopped at once, pslverr, BAD_N, N = 20 kept in CTRL and RUN, IDLE, the second write
       starts nothing, a legal START locks again
   * - n_in_lock
     - In lock at N = 20, N = 17 written without START, then START
     - LOCK held for 300 cycles with no LOL, divider code and RUN.N still for 20, CTRL.N = 17, no
       window, then the model's search for 17 and LOCK with RUN.N = 17
   * - drift_after_cal[hold]
     - N = 20. At CAL_DONE the ring slows 5 %, or until the top of its band is 3 % below the target
     - No LOCK, LOL and a stop 4096 cycles after CAL_DONE with CAL_ERR clear, then no window or
       helper pulse for 500 cycles
   * - drift_after_cal[recal]
     - As above at N = 15 with AUTO_RECAL, the ring slowed again at every CAL_DONE
     - Four searches, each on the model's band for the slowed ring, each ended by the time-out,
       RECALS counting 1 to 3, then CAL_ERR and the stop
   * - recal_after_long_lock
     - In lock at N = 20 with AUTO_RECAL, four times: LOCK held for 65636 cycles, then the ring's
       phase stepped by 0.6 of its period
     - LOCK high throughout each hold and RECALS 0 at its end, each loss a restart from BIAS with
       a search and LOCK again, RECALS 1 and CAL_ERR clear after every restart
   * - reach_limit[inside]
     - N = 15, every band too slow, band 0 counting exactly the reach (17) below the target
     - The logic reads exactly 223, band 0 kept with CAL_ERR clear and acquisition started, where
       a floored reach (16) refuses
   * - reach_limit[outside]
     - As above with band 0 counting 19 below the target
     - CAL_ERR, band 16, stopped
   * - ring_never_starts
     - The ring ignores the kick, so cnt_clk never runs
     - Six windows reading 0, the model's windows on those counts, CAL_ERR within the usual search
       time, stopped with no LOL
   * - trim_defaults[CORNER]
     - N = 16 at each corner with no TRIM or DZ write
     - TRIM reads the model's defaults (15, 0), the model's band, CP_TRIM by the formula with
       the defaults, LOCK
   * - band_override
     - BAND_OVR with BAND = 7, N = 17
     - No count window, b = 7, LOCK
   * - cp_override
     - CP_OVR with TRIM_BASE = 11, TRIM_SLOPE = 5, N = 20
     - t = 11 where the formula gives 4 (band 5 at tt)
   * - start_during_search
     - START at N = 19 during a search for N = 14
     - A clean search for N = 19, LOCK
   * - reset_mid_search
     - rst_n low during a search for N = 15, then START again
     - Reset values on every output and register, then a clean search and LOCK
   * - synthesis
     - Yosys on the RTL
     - No latch, warning or check problem
   * - reset_random
     - The reset test's four rounds of random writes, helper pulses and inwin, each with a START,
       cut by reset at a random instant
     - Every output and every register at its reset value at once, with the clocks running and
       after the release, and the sequence seen running in every round

A failed check is printed as a miss and counted in logic.failures, and a case that raises an
error or leaves no record counts as one more. The reset test (``benches/logic/reset_tb.sv``) is a
plain Icarus testbench. It holds rst_n low with both clocks stopped and reads every output at
every register address, then runs both clocks, releases reset and samples every output for 64
cycles and at every address again. Each unknown (x or z) output bit in a sample counts in
logic.reset_unknowns. It then runs the four rounds of reset_random, whose misses count in
logic.failures. The rounds use Icarus's default seed, so every run repeats them.

Results
-------

The figures below come from the RTL in Icarus around the plant, run by
``signoff sim signoff/jasfab.toml logic``. They are not from a transistor simulation. The tables
were generated from the seven-point ring tables of the schematic ring bench at each corner
(``doc/ring_tuning_tt.csv``, ``doc/ring_tuning_ss_hot.csv`` and ``doc/ring_tuning_ff_cold.csv``,
made by ``make plots``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - logic.cases
     - 56
   * - logic.failures
     - 0
   * - logic.reset_unknowns
     - 0 (89 samples)
   * - CPU time of the bench
     - 38 s

.. list-table:: Band chosen by the logic and the model (every_n)
   :header-rows: 1

   * - N
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
     - 20
   * - tt
     - 16
     - 14
     - 12
     - 10
     - 9
     - 8
     - 7
     - 6
     - 5
     - 5
     - 4
   * - ss_hot
     - 8
     - 7
     - 6
     - 5
     - 4
     - 3
     - 3
     - 2
     - 2
     - 1
     - 1
   * - ff_cold
     - 31
     - 27
     - 24
     - 21
     - 19
     - 17
     - 15
     - 14
     - 12
     - 11
     - 10

The search takes 378 to 384 cycles from the START write to CAL_DONE (303 at ff_cold with
N = 10, where band 31 needs no neighbour window). The plant then locks 76 to 169 cycles after
CAL_DONE, with vctrl between 0.228 and 0.331 V. These cycles measure the plant and not the loop,
whose lock time is the model's lock_time rows.

In four searches (ss_hot with N = 10 and 14, ff_cold with N = 14 and 19) a count lies within one
edge of its target, so the counter's phase decides that trial. The logic and the model, which
counts from a rising edge, then take different windows, and both end on the same band. The bench
prints each as a note.

In cycle_slip the phase is stepped by 0.6 of a ring period, the ring slips one period, the loss
is reported 7 cycles later with no helper pulse, and LOCK returns 66 cycles after that. In
slow_drift lock is lost 2655 cycles into the drift, with vctrl at 0.55 V. In auto_recal the ring
moves from band 4 to band 3.

In drift_after_cal[hold] the helper pulses in every one of the 4096 cycles before the time-out, the
case of finding R33 in the design review. In drift_after_cal[recal] the four searches choose bands
8, 6, 4 and 2. reach_limit[inside] reads 223 on band 0 against a target of 240, exactly the reach
of 17 counts. On a copy of the RTL with the reach floored again, this case gave two misses (CAL_ERR
set, band 16). The ring that never starts reaches CAL_ERR 365 cycles after START. The trim defaults
give CP_TRIM 15 on bands 7, 3 and 15 at tt, ss_hot and ff_cold.

In recal_after_long_lock every loss restarts the sequence with RECALS at 1, the search returns to
band 4 and LOCK follows 123 cycles after CAL_DONE, and each hold clears RECALS again. During each
hold the plant is held still (inwin high, no helper pulse) and the bench waits on the simulator
alone, because a plant step in each of the 262,000 cycles cost about 185 CPU s, where the case
now takes 28 s. The hold fails if LOCK falls at any time in it.

The off-by-one fault ``tests/faults/logic_short_window.patch`` (a 31-cycle short window) gives 47
misses when it is applied to the RTL and the bench is run with the tables above. signoff's own
fault run of logic_failures, made earlier with the tt table alone, gave 35.
