Closed loop
===========

The loop bench closes the whole JASFAB loop at 5.0 GHz (N = 20) and shows that it reaches and holds
lock from preset codes and voltages with a phase error. Every control bit is static through
10 kohm to a rail, so no logic acts during a run. The reference comes from a 250 MHz source with
20 ps edges through a kit inverter (INVx2_ASAP7_75t_R), the status outputs are loaded by kit
inverters, and clk_out drives the fabric clock-tree load (30 fF, 60 ohm, 120 fF). The bench is
``benches/loop.py``, run as ``signoff sim signoff/jasfab.toml loop --corner CORNER``.

Phase error follows ``benches/waveforms.py``: the sampling instant (falling smp) minus the nearest
rising zero crossing of the sampler's tap (tap1_p - tap1_n). A positive error is a ring that is
early, and a late ring sources current into the filter.

Runs
----

Every corner starts with the same characterisation. A binary search on the ring alone (the
transistor ring and its four tap buffers) at vmid (0.43 of vdd) picks the band nearest 5.0 GHz,
and secant steps find the vctrl for 5.0 GHz in that band. Placement runs of the whole deck then
bring the ring to within 1e-4 of 5.0 GHz and place the reference so that the first sample falls a
set distance after a tap crossing (the ring early) while the divider edge sits inside the hold
dead zone. The helper is off in a placement run and the detector can act only after the first
sample, so the frequency and the preset are read before the first reference edge. From the
``uic`` start vctrl sits about 1 mV above its preset and relaxes over a few nanoseconds, so the
frequency read over the ring's edges is taken back to the preset by the tuning gain and the mean
offset of vctrl over the same edges. The first placement run has its reference at 5 ns. A run that is
not on frequency moves vctrl by the tuning gain, and the reference is then placed again from an
early run at the new vctrl, because the top's ring runs about 5 % faster than the ring alone at the
same vctrl and a placement read off a run off frequency misses the divider's edges. Later runs are
closed runs stopped after their first sample, and the one that is placed runs on as the closed
run. Three more ring-alone runs at the lock vctrl and 40 mV either side of it give the fitted ring
(see below), whose slope is also the Kvco that the model takes.

While the sampler tracks, its load moves the tap crossing that it samples. The first placement
run reads that move at its own first sample, against the crossings before the reference edge,
and the second run's reference is placed to take it back. The move hardly depends on the phase
near the aim (-10.6 ps at the first placement run and -10.8 ps at the aim at tt), so the placed
run lands within 2 ps of +20 ps at every corner and the closed run follows it. A move over 30 ps
is not taken, and any later run corrects the reference by its own first error.

The closed run is the whole transistor run at every corner. A two-run form, with a settling run
on a fitted ring and divider and a short run on transistors started near lock, is kept for
bring-up (``--two-run``) and serves at no corner.

.. list-table:: Forms of the closed run
   :header-rows: 1

   * - Form
     - Runs
     - Start
     - Length
     - Figures
   * - Whole transistor run, every corner
     - every block as transistors
     - +20 ps (+14 to +26 ps accepted)
     - until the error moves by less than 0.2 ps a cycle over 8 samples (at most 48), then a 3 ps
       step of the reference and 6 samples
     - settled error over the 8 samples, first correction of the step, all others
   * - Two-run form (bring-up), lock run
     - every block as transistors
     - +20 ps (+10 to +30 ps accepted), vctrl and frequency at lock
     - 10 cycles, all in the window
     - count, helper pulses, power, first correction
   * - Two-run form (bring-up), settling run
     - ring and divider behavioural and fitted, the rest transistors
     - +20 ps (+14 to +26 ps accepted)
     - as the whole transistor run
     - settled error, count, helper pulses

Every run starts with the ring early. From a late start the detector's steep side drives the
phase past its balance point into the compressed side of its characteristic, and the R1 C1 tail
then takes over 40 cycles to bring it back. In the model (``model.transient.phase_step`` on the
detector points of an ss_hot loop run, trim code 13) the error is still 11.3 ps after 20 cycles
from -40 ps, and 1.3 ps from +40 ps.

The ring starts from its latched state with the bottom plates of its off bank capacitors at 0.94
of vdd on the outputs that start high. Those nodes ride on their outputs and are clamped at vss by
their off switches, and from 0 V they take about 10 ns to settle, during which the ring runs about
0.1 % fast.

The closed run is driven through ngspice's pipe mode and stops three quarters into each
reference cycle, where the bench reads the tap crossing and the sampling instant. The loop counts as
settled once the error moves by less than 0.2 ps a cycle over 8 samples, and those 8 samples give
loop_lock, the count and the helper pulses. A run that has not settled by sample 48 prints so and
fails. The settled error is measured from the tap crossing, and the sampler's own lag from the tap
crossing to the held zero (the characterised detector's current zero) is printed beside it. Once
settled, the reference source's edges move 3 ps later, still through the kit inverter, and the
loop's response over 6 samples, less the line through the settled window, is compared with the
model's response to the same step from its balance: loop_correction is the ratio of the first
corrections, and the mean error and a least-squares gain scale of the model are printed beside it.
model_agreement stays on the response to the start over 20 samples. From the 20 ps start the loop
settled at sample 12 at tt and 13 at ff_cold (runs of 4f42e8c alone).

The step is capped at 3 ps, and at 2 ps on the fast process, because longer trap steps abort in the
kit cells' input networks. The whole deck is solved by KLU, which takes the same steps to the same
values as the default solver (within 0.2 uV on the first placement run at tt) in about 15 % less
CPU. The whole bench took 927 CPU s at tt and 1282 s at ff_cold (runs of 4f42e8c alone), under the
specification's 30 minutes. At ff_cold the two-run form would cost more,
because its two runs together simulate more time than the whole run and the fitted ring and divider
cut the settling run's CPU a nanosecond by only about 40 % (1091 s for the ten cycles on
transistors and 1430 s for a settling run of 16 + 8 cycles in the CI run of commit 0725a63). The
log names the run of every figure that it prints (for example ``loop: settled_error_ps from the
whole transistor run (schematic)``).

Fitted ring and divider
-----------------------

The ring fit gives the model its Kvco in every run. The settling run of the two-run form
takes ``benches/behavioural/ring_fitted.sp`` and
``benches/behavioural/mmd_fitted.sp`` in place of the ring and the divider. Both are bench-only
models, and the deck sets their parameters from the transistor runs of the same corner.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - Source
   * - ring_f_lock, ring_kvco, ring_curve
     - quadratic through the ring-alone points of the lock band within 40 mV of the lock vctrl
   * - ring_shape
     - slope of the ring's stage-1 difference at its zero crossing, ring alone at the lock point
   * - ring_vctrl_load
     - the ring's vctrl gate load
   * - mmd_modulus
     - the divider code of the bench (N = 20)
   * - mmd_lag
     - set run by run until the delay from the tap2_p edge to the fb edge matches the transistor
       divider's, measured in the first placement run

The ring's phase is integrated against a steady ring_f_lock, so the time step costs no frequency
error and the phase node stays small. The divider divides the fitted ring's phase, and the
transistor tap buffer still drives its clock input as in the top. It cannot miscount, so the
count of the divider is taken from the transistor runs alone.

Measurements
------------

The figures of a closed run are taken over its window of reference cycles.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - settled_error_ps
     - largest absolute phase error of the samples in the window
   * - count_errors
     - windows whose count of ring cycles (stage-1 outputs) or of full-swing clk_out cycles (far
       end of the fabric load, 10 % and 90 % of vdd) is not N; each count window is moved half a
       ring period away from the counted edges
   * - helper_pulses
     - up and dn pulses wider than 1 ps in the window
   * - power_mw
     - average power from the top's supply over the window
   * - initial_error_ps
     - error of the first sample; the bench fails before it prints a figure when this lies
       outside the accepted start
   * - first_correction_ps, correction_sign_ok
     - change of the error over the first cycle, and 1 when it moves the error towards zero
       without passing the start on the other side
   * - correction_ratio
     - first correction of the transistor run over the model's from the same start error
       (``model.transient.phase_step``)
   * - model_error_pct
     - largest difference between the run and the model over the first 20 cycles, in % of the
       start error

For the comparison the first error is read through the tap buffer's delay at the second sample.
The first sample finds the hold capacitors at their start state, so its kick moves the tap
crossing by more than any later sample's: at tt the tap buffer's delay from the ring's crossing
was 49.9 ps at the first sample and 36.7 ps at the second, while the ring's own crossing moved
by the loop's correction alone. The first error as printed (initial_error_ps) is the tap
reading.

The model takes the detector characteristic from the sspd bench's deck at the lock vctrl and trim
code, each point at the error it measured, the pulser timing and the ring's vctrl load from the
model's characterisation, and Kvco from the fitted ring. In the two-run form the correction ratio
comes from the lock run and the model error from the settling run.

The run behind model_error_pct is written to phase_error.csv, one row per sampling instant
(cycle, time_ns, error_ps, vctrl_v, window). When the comparison runs, the model's response is
written to model_response.csv on the same cycles and instants (cycle, time_ns, error_ps). The
model's row at cycle 0 holds the start error of the comparison, which differs from the tap reading
in phase_error.csv by the first sample's extra kick. benches/plot_lock.py draws the run and, given
``--model``, the model's response on one plot, and refuses a model file whose cycles or instants
are not the run's.

Limits of the bench
-------------------

The fitted divider divides the fitted ring's phase instead of counting the tap2_p edges, because
an edge counter cut the time step at every edge and made the settling run dearer than the whole
transistor run. The tap buffer that drives the divider still carries its load. In that form the
count of the transistor divider is shown by the lock run and by the divider's own bench.

The output buffer's duty loop takes about 20 ns from its ``uic`` start before clk_out makes
full-swing cycles at the far end of the fabric load. The lock run is shorter than that allows, so
clk_out is counted in the whole transistor run and in the settling run only.

Results
-------

The figures below come from the loop runs of the clean-clone CI run of commit 61f8354
(``signoff run signoff/jasfab.toml``, every bench of every corner sharing 8 cores), with the whole
transistor run of 12 settling cycles (16 at ss_hot) before an 8-cycle window, every run started
with the ring early, and the pump trim from the model's trim law with the defaults 12 and -2 (code
15 at tt and ss_hot, 13 at ff_cold). Transistor runs are schematic, and the model figures come from
``model.transient.phase_step`` on parameters measured at the same corner. The start is the first
error as read on the tap, and in parentheses through the steady tap delay.

.. list-table:: Loop bench, whole transistor runs
   :header-rows: 1

   * - Corner
     - Start (ps)
     - Settled error (ps)
     - Count errors
     - Helper pulses
     - Power (mW)
     - Correction ratio
     - Model error (%)
     - CPU (s)
   * - tt
     - +41.7 (+54.6)
     - 3.26
     - 0
     - 0
     - 1.095
     - 0.900
     - 14.8
     - 1375
   * - ss_hot
     - +38.2 (+49.2)
     - 0.20
     - 0
     - 0
     - 0.901
     - 0.806
     - 12.6
     - 1478
   * - ff_cold
     - +41.5 (+53.5)
     - 4.32
     - 0
     - 0
     - 1.400
     - 0.890
     - 25.6 (missed)
     - 1833

The loop settles at every corner, and the model follows the transistor runs at tt and ss_hot within
15 % of the step. At tt the error falls from +54.6 ps (through the steady tap delay) to +1.1 ps
after 8 cycles and settles at -3.3 ps, while the model settles at +2 to +3 ps, because the detector
characteristic from the sspd deck places its balance point about 5 ps later than the loop holds it.
At ff_cold the transistor loop corrects faster than the model over cycles 3 to 7, although its first
correction is 0.89 of the model's, and model_agreement is missed there (see the pending list). The
model's detector points are dense within 10 ps of balance and sparse over the tails (16, 40 and
76 ps at 5.0 GHz), so the first cycles of the large step fall where the model interpolates between
points 24 ps apart. In runs with the earlier detector points and trim defaults (commits c6fc8b9 and
a121deb, one corner at a time) the model errors were 11.0, 10.1 and 22.9 % and the correction
ratios 0.813, 0.731 and 0.850, and in the CI run of commit e228593 the settling run of the two-run
form gave 23.5 % at ff_cold.

Earlier CI runs with 40 + 12 cycles read the ring's frequency through vctrl's start transient and
integrated an offset of about 0.6 mV through the R1 C1 zero (Design failures, section Closed loop).
