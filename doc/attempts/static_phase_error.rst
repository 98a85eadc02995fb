Static phase error: repair attempts
===================================

The static phase error row allows at most 10 ps over 30 mismatch seeds at both ends of the vctrl
window (finding R19). Before these attempts the offset bench gave 21.86 ps at tt, 28.10 ps at
ss_hot and 18.14 ps at ff_cold (seed 19, low end at every corner), 21.94, 22.17 and 25.00 ps with
wscale 2, and the pump alone moved a lock point by up to 14.78 ps at tt. The seedless part was
7.22 ps at the low end and -2.39 ps at the high end.

Offset groups of the pump
-------------------------

The devices that carry the pump's offset were found by .dc of gmpump alone at tt, with the window
held open, the trim at the middle code, out at 0.15 V and at vdd - 0.15 V, and hp and hn equal at
0.275 V, the common mode of the offset bench's held line near the lock point. Each device in turn
was given a delvtrand of one sigma (15 mV over the root of its fin count) and the change of the
open-window current was read. The groups below add their devices in root sum of squares.

.. list-table:: Open-window current for one sigma of each group, tt, before the attempts
   :header-rows: 1

   * - Group
     - Devices
     - Out at 0.15 V (nA)
     - Out at vdd - 0.15 V (nA)
   * - Tails
     - Ntail_p, Ntail_n
     - 409
     - 407
   * - Sink mirror
     - Nsnk_diode, Nsnk_out and their second devices
     - 335
     - 365
   * - PMOS legs at the middle code
     - Nsrc_base, Nsnk_base, Nsrc_leg3, Nsnk_leg3 and their second devices
     - 214
     - 213
   * - PMOS mirror references
     - Nload_p, Nload_n and their second devices
     - 124
     - 123
   * - Input pair
     - Npair_p, Npair_n
     - 43
     - 42
   * - Every other device
     -
     - under 30
     - under 30
   * - All devices
     -
     - 586
     - 602

The tails lead because their gates are a static bias and, with the inputs near 0.28 V, they run
in saturation at 1.25 uA a fin, so their whole current difference reaches the output. With hp and
hn at 0.16 V the tails fall into the triode region, the input pair leads instead, and the total is
232 nA. The pump window is open for 2.6 % of the reference period (pump_duty of the detector
bench), so 100 nA of open-window current is near 1.4 ps at the low end at tt, where Kd in ring
timing is 1.92 nA/ps. These .dc decks were run outside the project's benches, with the mismatch
code of the offset bench, and are not kept.

Note that the offset bench draws delvtrand in the order of the devices, so adding a device to
gmpump draws every later device (lockdet, pulser, sampler, tap buffer) afresh. Figures before and
after a change compare as statistics of 30 seeds, never seed by seed.

Attempt 1: sink mirror in stacks of four
----------------------------------------

The sink mirror (Nsnk_diode, Nsnk_out) went from stacks of two 4-fin devices to stacks of four
8-fin devices, four times the area at a lower gm/I, with the same 1:1 ratio.

.. list-table:: Attempt 1, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
   * - Worst static phase error (ps)
     - 21.86
     - 15.71
   * - Worst static phase error with wscale 2 (ps)
     - 21.94
     - 21.22
   * - Largest move by the pump alone (ps)
     - 14.78
     - 15.24
   * - Kd at 5.0 GHz (nA/ps)
     - 3.85
     - 3.25
   * - Kd at 2.5 GHz (nA/ps)
     - 3.53
     - 4.35
   * - Current zero after the tap crossing (ps)
     - 4.52
     - 8.19
   * - Balance error (ps, row sspd_balance, at most 3)
     - 1.90
     - 5.62

Runs: ``signoff sim signoff/jasfab.toml offset --corner tt`` and ``signoff sim signoff/jasfab.toml
sspd --corner tt``. The worst figure fell, but the larger gate load slowed the sink path after
each sample, so Kd moved by -15 % and +23 % and the balance row missed. Not landed, and the
circuit was reverted.

Attempt 2: stacked tails
------------------------

The tails went from single 4-fin devices to stacks of two 8-fin devices, four times the area at the
same W/L and a lower gm/I. They sit on a static bias, so the signal path is not slowed. With the
stacked tails the pump's gm at the held common mode fell by 10 %, because the single tails'
output conductance had shunted part of the degeneration. Rdegen was first set to 200 kohm, which
restored the static gm, but the detector bench read Kd 1.6 % and 2.4 % high. At 205 kohm the
static gm fell by 1.8 % and Kd by 0.2 to 0.3 %, so the rise comes from the transient after the
sample, where the stacks add capacitance on the degeneration node, and Rdegen went to 215 kohm.

.. list-table:: Attempt 2, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - 200 kohm
     - 205 kohm
     - 215 kohm
   * - Worst static phase error (ps)
     - 21.86
     - 19.09
     - 19.25
     - 19.63
   * - Worst static phase error with wscale 2 (ps)
     - 21.94
     - 18.63
     - 18.77
     - 19.14
   * - Largest move by the pump alone (ps)
     - 14.78
     - 9.38
     - 9.47
     - 9.60
   * - Seedless part, low and high end (ps)
     - 7.22, -2.39
     - 7.24, -2.26
     - 7.26, -2.31
     - 7.31, -2.40
   * - Kd at 5.0 GHz (nA/ps)
     - 3.85
     - 3.91
     - 3.91
     - 3.89
   * - Kd at 2.5 GHz (nA/ps)
     - 3.53
     - 3.62
     - 3.61
     - 3.59
   * - Trim, codes 0 and 15 over code 8
     - 0.393, 1.518
     - 0.393, 1.518
     - 0.393, 1.518
     - 0.393, 1.518
   * - Balance error (ps)
     - 1.90
     - 1.87
     - 1.87
     - 1.88

The same two commands made every figure. Each run carried one of the lock detector's attempts as
well, which does not enter the pump's figures. At 215 kohm Kd is 1.1 % and 1.6 % above its value
before, the trim ratios are unchanged, and the pump's own move of a lock point fell from 14.78 to
9.60 ps. The worst figure fell less, from 21.86 to 19.63 ps, because the seedless part (7.31 ps at
the low end) and the held offsets that the sampler and tap buffer give the pump's inputs are
unchanged. The worst seed (20) is made of 7.31 ps seedless, 6.92 ps from the pump alone and
5.40 ps from the held offset and the full transient's correction.

The detector bench (the same command with ``--corner ss_hot`` and ``--corner ff_cold``) met every
row it had met before at tt and ss_hot at 215 kohm (with the lock detector's third attempt), with Kd at 2.05 and 2.25 nA/ps and the trim ratios at 0.410 and 1.504
at ss_hot, within 1.3 % of their values before. At ff_cold it stopped: the operating point of its
sampler ac deck (benches/sspd/sampler_ac.sp) was not found, so no sspd row was measured. The
same deck at ff_cold also fails with either change alone, with only Rdegen at 215 kohm in an
otherwise unchanged pump, and with one more fin in one threshold sink of an unchanged lockdet,
while it converges with today's circuits. Not landed, and the circuits were reverted; the
attempt is kept in the branch's history.

Attempt 3: sink mirror at the same area and a lower gm/I
--------------------------------------------------------

On today's pump, the sink mirror went from stacks of two 4-fin devices to stacks of four 2-fin
devices. The gate area and so the gate load stay as they were, and the longer stack runs at a
lower gm/I.

.. list-table:: Attempt 3, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 3
   * - Worst static phase error (ps)
     - 21.86
     - 17.37
   * - Worst static phase error with wscale 2 (ps)
     - 21.94
     - 19.64
   * - Largest move by the pump alone (ps)
     - 14.78
     - 15.30
   * - Seedless part, low and high end (ps)
     - 7.22, -2.39
     - 8.52, -1.18
   * - Kd at 5.0 GHz (nA/ps)
     - 3.85
     - 3.58
   * - Kd at 2.5 GHz (nA/ps)
     - 3.53
     - 3.63
   * - Balance error (ps)
     - 1.90
     - 2.92

The same two commands at tt. The pump's own part did not fall, and the worst figure moved only
with the new draws (seed 23 is now the worst). The seedless part grew by 1.3 ps at the low end,
where the longer output stack has less headroom, and Kd moved by -7.1 % and +2.9 %. Not landed,
and the circuit was reverted. The change is not in the branch's history.

Attempt 4: steep tap buffer and a one-tail pump
-----------------------------------------------

The front end was redrawn around the four causes found above. The tap buffer's output stage went
from 1-fin stacks of two to single 4-fin pull-ups and 6-fin pull-downs, so the held voltage moves
about 46 mV for each ps of ring timing at tt instead of 12.4 mV, the tap crosses near vdd/2, and the
sampler keeps under 0.003 of its previous held voltage in the offset bench. The pump got one tail with its degeneration
split into a resistor from each source to the tail node, untrimmed source and sink references that
every leg copies, the trim applied after the sink turn-around with the trim legs switched at their
gates, and references four or more times the area of the legs they serve. The gain came back
through a shorter pump window (three stages loaded by 8 fins instead of 16, about 58 ps at tt) and
the mirror ratio. The design is described in the detector's document under Tap buffer, Pulser,
Transconductor pump and Lock detector.

Two sizes of the pump were run. The first had a 2.5 uA tail, 62 kohm a source and 36-fin
references. The second, which was kept, has a 5 uA tail, 31 kohm a source and 72-fin references,
the same gain with mirrors that settle twice as fast.

.. list-table:: Attempt 4, offset bench, schematic, tt
   :header-rows: 1

   * - Figure
     - Before
     - 2.5 uA tail
     - 5 uA tail (kept)
   * - Worst static phase error (ps)
     - 21.86
     - 7.40
     - 6.75
   * - Worst seed and end
     - 19, low
     - 18, low
     - 21, low
   * - Seedless part, low and high end (ps)
     - 7.22, -2.39
     - 6.15, 4.69
     - 5.77, 4.55
   * - Largest move by the pump alone (ps)
     - 14.78
     - 1.24
     - 1.04
   * - Standard deviation of the seed figures (ps)
     - 7.91
     - 0.89
     - 0.75
   * - Kd in ring timing, low and high end (nA/ps)
     - 1.92, 2.42
     - 3.08, 3.51
     - 3.45, 3.39
   * - Window correction, low and high end (nA)
     - 0.82, -8.16
     - 4.97, 1.87
     - 4.20, 1.27
   * - Delay of the loaded tap crossing, low end (ps)
     - 13.64
     - 4.81
     - 4.82
   * - Sampler memory, hp and hn
     - 0.367, 0.395
     - -0.003, 0.001
     - -0.0001, 0.001

Runs: ``signoff sim -j 1 signoff/jasfab.toml offset --corner tt``. The bench refuses a sampler
memory outside 0 to 1, and the new tap buffer gives -0.003 (a rounding of zero), so these runs were
made with that check widened to -0.01 in a copy of the bench that is not committed. The seedless
part is now nearly the same at both ends. It is the fixed delay from the sampling instant to the
sample that the tracking sampler holds, plus the window correction, and no longer the pump's own
balance. The first size missed lockdet_lock (see that row's attempts).

Result
------

Attempt 4 at its second size was landed. The offset bench gives the figures below. At ff_cold its
.dc decks find no operating point for the seedless copy (node pump, in benches/offset/back_dc.sp),
so the bench stops there, as drawn and with wscale 2. Its deck has not been mended, so ff_cold is
not measured.

.. list-table:: Landed design, offset bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Worst static phase error (ps)
     - 6.75 (seed 21, low)
     - 9.47 (seed 25, low)
   * - The same with wscale 2 (ps)
     - 7.23 (seed 2, low)
     - 8.25
   * - Seedless part, low and high end (ps)
     - 5.77, 4.55
     - 8.27, 6.28
   * - Largest move by the pump alone (ps)
     - 1.04
     - 1.30
   * - Kd in ring timing, low and high end (nA/ps)
     - 3.45, 3.39
     - 2.15, 2.12
   * - CPU (s), as drawn and with wscale 2
     - 202, 187
     - 192, 261

At ss_hot the seedless part is most of the figure. It is the delay of the sample that the sampler
holds behind the sampling instant, which grows with the slower switch edges at ss_hot, and the
offsets of the seeds add about 1.2 ps to it.

With the offset bench driven from the ring at its lock point, the bias cell feeding the pumps and
every seed end near the limit run in full (the clean-clone run of c2753e5), the landed design gives
3.00, 3.80 and 2.48 ps at tt, ss_hot and ff_cold, and 3.61, 4.74 and 2.92 ps with wscale 2, so the
row and its stretch row are met.
