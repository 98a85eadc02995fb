# JASFAB

JASFAB is a sub-sampling ring PLL that clocks the fabric of a network-switch chip. It multiplies a
250 MHz reference by N = 10 to 20, giving 2.5 to 5.0 GHz in 250 MHz steps, on the ASAP7 predictive
FinFET kit at 0.7 V (plus or minus 5 %) from -40 to 125 C. In lock a sub-sampling phase detector
samples the ring's waveform directly with the reference, so neither the divider nor the helper loop
adds noise and the detector gain is not divided by N. A frequency-locked helper brings the loop to N
times the reference and then falls silent inside its dead zone, and a 5-bit capacitor bank sets the
ring's band before the loop is closed.

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one block a file, sized from
gm/ID and delay tables swept in ngspice (`sizing/`). The design is pre-layout. The control logic
(`rtl/`, SystemVerilog) starts the loop, searches the band, trims the pump and watches the lock,
and the phase-domain model (`model/`, NumPy and SciPy) judges bandwidth, margin, lock time, the
band search and jitter from block simulations at each corner. The logic goes through the kit's
stock OpenROAD flow (`flow/`), routed with no violation and with positive slack at the slow and fast
corners under a 5 % derate. The datasheet, doc/datasheet.rst, is the IP's reference manual.

## Block diagram

```
 ref ──┬───────────────────► pulser ── smp, pump ───┐
       │                                            ▼
       │   ring ──tapbuf──► sampler ──► gmpump ─────────────┐
       │    ▲  │               leg copies └► lockdet ── inwin ──► logic
       │    │  ├──tapfull─► mmd ── fb ──► pfd               ▼
       │    │  │             └── cnt (fvco/4) ──► logic    lpf (R1 C1 ∥ C2, R3 C3, preset)
       └────┼──┼───────────────────────────────► pfd ── up, dn ──► fllpump ──┘
            │  │                                  └── upd, dnd ──► logic
            │  ├──tapfull─► outbuf ──► clk_out (fabric clock-tree load)
            │  └──tapbuf (dummy)
            └──────────────── vctrl ◄── lpf
 bias ──► 10 uA references for gmpump, fllpump, outbuf, lockdet; preset level vmid
 logic ──► band, trim, dead-zone code, divider code, enables, preset, kick
```

| Block | File | Function |
|---|---|---|
| ringstage | circuits/ringstage.sp | Pseudo-differential stage, weak cross-coupled pair, partial starving by vctrl, 5-bit capacitor bank, kick input |
| ring | circuits/ring.sp | Four stages, wires crossed once, kick on stage 1 (parent) |
| tapbuf | circuits/tapbuf.sp | Isolating tap buffer with a steep edge that crosses near vdd/2, on the sampler tap and the dummy tap |
| tapfull | circuits/tapfull.sp | Full-swing tap buffer, on the divider and output taps |
| pulser | circuits/pulser.sp | Sampling pulse and pump window from the reference edge |
| sampler | circuits/sampler.sp | Differential sampling switch and hold capacitors |
| gmpump | circuits/gmpump.sp | Gated transconductor pump, one tail with split degeneration, 4-bit trim switched at the legs' gates |
| lockdet | circuits/lockdet.sp | Clocked window comparator on copies of the pump's source and sink legs, thresholds from a replica of its tail |
| pfd | circuits/pfd.sp | Tri-state PFD with acquisition and hold dead zones, and report latches behind a runt filter |
| fllpump | circuits/fllpump.sp | 20 uA helper pump |
| lpf | circuits/lpf.sp | Third-order passive filter with preset switches |
| div23, divext | circuits/div23.sp, circuits/divext.sp | TSPC 2/3 cell and range extension |
| mmd | circuits/mmd.sp | Four-cell divider for N = 8 to 31 and the fvco/4 tap (parent) |
| bias | circuits/bias.sp | Constant-gm bias with start-up, vmid |
| outbuf | circuits/outbuf.sp | CML stage, CML-to-CMOS converter with duty restore, fabric driver |
| jasfab_top | circuits/jasfab_top.sp | Analog top (parent) |
| jasfab_ctrl | rtl/jasfab_ctrl.sv and its parts | Start-up sequencer with a lock time-out and a retry limit, band search with neighbour check, band counter, trim, lock and loss-of-lock detection, registers |
| model | model/*.py | Sampled-loop transfer functions and margins, band search, lock transient, noise by source |

## Results

Every figure of the table below comes from one run, `bash .ci/run` on a fresh clone of commit
a469f47 with an empty HOME, which ended SIGNOFF OPEN in 2674 s of wall time, and so does every
figure after it that names no other run. The release run of 4202742 (below) predates the redrawn
detector front end. Transistor figures come from the schematic, since no block is drawn yet. Model
figures come from the phase-domain model, whose parameters the model bench measures on the
schematic at the same corner. The jitter is an estimate from simulated sensitivities (the ring's
impulse sensitivity from charge kicks) and device noise (`.noise` at the cycle's bias points), not
from a noisy transient. In the loop bench the control bits are static, so no logic acts during a
loop run, and the loop figures come from the whole transistor run at every corner. A row marked
pending stands in `signoff/pending` with its reason.

The datasheet, doc/datasheet.rst, gives the pins, the register map, the power by block and every row
with the corner of its worst figure, in a table that `make datasheet` generates from a signoff run.

| Row | Limit | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|---|
| ring_f_low (GHz) | at most 2.5 | 1.37 | 0.847 | 2.22 | ring bench, schematic |  |
| ring_f_high (GHz) | at least 5 | 7.24 | 5.54 | 9.01 | ring bench, schematic |  |
| ring_overlap (%) | at least 30 | 150.3 | 79.62 | 280.5 | ring bench, schematic |  |
| ring_f_low_wire2x (GHz) | at most 2.5 | 1.37 | 0.845 | 2.21 | ring bench, schematic, wscale = 2 |  |
| ring_f_high_wire2x (GHz) | at least 5 | 6.75 | 5.11 | 8.49 | ring bench, schematic, wscale = 2 |  |
| ring_overlap_wire2x (%) | at least 30 | 146.5 | 85.81 | 230.4 | ring bench, schematic, wscale = 2 |  |
| lock_time_2g5 (us) | at most 3 | 2.148 | 2.372 | 2.12 | model bench: the model, on blocks characterised at the corner |  |
| lock_time_5g0 (us) | at most 3 | 1.944 | 2.128 | 1.924 | model bench: the model, on blocks characterised at the corner |  |
| bandwidth_min (MHz) | at least 8 | 9.86 | 7.19 | 12.5 | model bench: the model, on blocks characterised at the corner | pending |
| bandwidth_max (MHz) | at most 16 | 15.43 | 11 | 19.76 | model bench: the model, on blocks characterised at the corner | pending |
| phase_margin (deg) | at least 50 | 67.94 | 69.6 | 65.21 | model bench: the model, on blocks characterised at the corner |  |
| jitter (ps) | at most 4.5 | 1.43 | 1.95 | 1.07 | model bench: the model, on blocks characterised at the corner |  |
| wrong_harmonic | 0 | 0 | 0 | 0 | model bench: the model, on blocks characterised at the corner |  |
| handover | 0 | 0 | 0 | 0 | model bench: the model, on blocks characterised at the corner |  |
| band_search | 0 | 0 | 0 | 0 | model bench: the model, on blocks characterised at the corner |  |
| ref_spur (dBc) | at most -35 | -95.29 | -99.13 | -92.8 | spur bench, schematic |  |
| ref_spur_stretch (dBc) | at most -42 | -95.29 | -99.13 | -92.8 | spur bench, schematic | stretch |
| ref_spur_wire2x (dBc) | at most -35 | -91.37 | -99.34 | -91.56 | spur bench, schematic, wscale = 2 |  |
| static_phase_error (ps) | at most 10 | 3.25 | 4.34 | 2.41 | offset bench (30 seeds), schematic |  |
| static_phase_error_stretch (ps) | at most 5 | 3.25 | 4.34 | 2.41 | offset bench (30 seeds), schematic | stretch |
| static_phase_error_wire2x (ps) | at most 10 | 3.59 | 4.97 | 2.88 | offset bench (30 seeds), schematic, wscale = 2 |  |
| loop_lock_typical (ps) | at most 10 | 5.03 | | | loop bench: whole transistor run, schematic |  |
| loop_lock (ps) | at most 10 | 5.03 | 8.76 | 2.52 | loop bench: whole transistor run, schematic |  |
| loop_count | 0 | 0 | 0 | 0 | loop bench: whole transistor run, schematic |  |
| loop_helper_quiet | 0 | 0 | 0 | 0 | loop bench: whole transistor run, schematic |  |
| loop_correction | at least 0.5, at most 2 | 0.853 | 0.771 | 0.985 | loop bench: whole transistor run, schematic |  |
| model_agreement (%) | at most 20 | 9.54 | 15.47 | 21.2 | loop bench: whole transistor run, schematic | pending |
| power (mW) | at most 16 | 1.79 | | | loop bench, schematic |  |
| logic_failures | 0 | 0 | | | logic bench: RTL in Icarus around the model |  |
| logic_cases | at least 13 | 57 | | | logic bench: RTL in Icarus around the model |  |
| logic_reset | 0 | 0 | | | logic bench: RTL in Icarus around the model |  |
| flow_setup (ns) | at least 0 | 0.046 | | | flow bench, routed logic, worst of the slow and fast corners |  |
| flow_hold (ns) | at least 0 | 0.008 | | | flow bench, routed logic, worst of the slow and fast corners |  |
| flow_violations | 0 | 0 | | | flow bench, routed logic |  |
| flow_derate (%) | at least 5 | 5 | | | flow bench, the SDC as read back after the flow |  |
| ring_kick_start | at least 1 | 1 | 1 | 1 | ring bench, schematic (0.3 and 4 ns kicks) |  |
| mmd_count | 0 | 0 | 0 | 0 | mmd bench, schematic |  |
| mmd_tap | 0 | 0 | 0 | 0 | mmd bench, schematic |  |
| mmd_droop (%) | at most 10 | 2.97 | 7.81 | 2.66 | mmd bench, schematic |  |
| outbuf_duty_min (%) | at least 45 | 50.26 | 50.54 | 50.21 | outbuf bench, schematic |  |
| outbuf_duty_max (%) | at most 55 | 50.45 | 50.79 | 50.27 | outbuf bench, schematic |  |
| outbuf_count | 0 | 0 | 0 | 0 | outbuf bench, schematic |  |
| sspd_sign | at least 1 | 1 | 1 | 1 | sspd bench, schematic |  |
| sspd_ron_ch (ps) | at most 10 | 3.24 | 5.29 | 1.9 | sspd bench, schematic |  |
| sspd_leak (nA) | at most 20 | 0.168 | 0.158 | 0.18 | sspd bench, schematic |  |
| sspd_disabled | at least 1 | 1 | 1 | 1 | sspd bench, schematic |  |
| sspd_idle_current (nA) | at most 2 | 0.00702 | 0.014 | 0.0164 | sspd bench, schematic |  |
| sspd_balance (ps) | at most 3 | 0.95 | 1.85 | 0.769 | sspd bench, schematic |  |
| sspd_slope (mV/ps) | at least 25, at most 40 | 34.74 | 24.67 | 48.4 | sspd bench, schematic, ring-driven | pending |
| sspd_linear_range (ps) | at least 4 | 5.67 | 9.06 | 4.77 | sspd bench, schematic, ring-driven |  |
| lockdet_lock | at least 30 | 30 | 30 | 29 | offset bench (30 seeds), schematic | pending |
| fll_dz_hold_min (ps) | at least 350 | 594.5 | 906.7 | 367.7 | fll bench, schematic |  |
| fll_dz_hold_max (ps) | at most 1000 | 622.9 | 950.2 | 386.3 | fll bench, schematic |  |
| fll_up_sign (mV) | at least 0.1 | 4.65 | 3.69 | 6.903 | fll bench, schematic |  |
| fll_pump_leak (nA) | at most 1 | 0.0118 | 0.0852 | 0.0205 | fll bench, schematic |  |
| bias_start | at least 1 | 1 | 1 | 1 | fll bench, schematic |  |
| fll_report_width (ps) | at least 61 | 113.2 | 164.4 | 76.96 | fll bench, schematic |  |
| fll_report_runts | 0 | 0 | 0 | 0 | fll bench, schematic (0.25 ps edge sweep at code 00) |  |
| loop_correction_sign | at least 1 | 1 | 1 | 1 | loop bench: whole transistor run, schematic |  |

The pending list gives each open row's figure and reason. The run planted the two faults that CI plants (the band-counter window one
reference cycle short, and the helper pump's swapped up and dn inputs).

The helper's reports reach their latches through a runt filter (doc/fll.rst, PFD), and the logic
hands over after 32 quiet cycles. The helper settles at the edge of its acquisition zone with a
runt on the gated path in every cycle, which balances the leakage into the filter. The filter keeps
those runts from upd and dnd, and the hand-over comes from that settled state. fll_report_runts
counts the runts that reach a report in a 0.25 ps sweep across the zone edge (none at any corner),
and the model takes the fll bench's measured gate, so handover is 0 at every corner and the worst
cold lock over N = 10 to 20 is 2.41 us (N = 11, ss_hot). On transistors, the acquire bench
(`make acquire`, outside CI) ran the whole top in ACQUIRE at N = 10 on both sides of the zone at
every corner. No run reported in its last 50 cycles, and the first 32 quiet cycles came 0.20 to
0.48 us into ACQUIRE. At ff_cold the run from the slower band crossed the zone and settled at the
dn edge too, so the up edge was reached on transistors at tt and ss_hot only (doc/fll.rst,
Acquisition on transistors).

In the detector's front end (doc/sspd.rst) the sampler's tap buffer is a degenerated common-source
stage with resistor loads that passes the ring's own edge at a gain near 1. The pump's degeneration
is 45 kohm from each source and its window about 100 ps, the tracking pulse is about 43 ps at tt,
and lockdet is clocked by a late pulser output about 1.6 ns after the pump window. Kd at the middle
code is 3.48 nA/ps at 5.0 GHz and tt, and the linear range is 5.67, 9.06 and 4.77 ps (its smaller
side). The transistor loop settles from its 20 ps start by sample 12 or 13 and holds 5.03, 8.76 and
2.52 ps from the tap crossing, of which 4.8, 6.6 and 3.7 ps are the sampler's own lag to the held
zero. The model counts the trim once and interpolates the detector in ps, and the trim defaults are
15 and 0 from `make trim-fit`. No band-indexed trim holds 8 to 16 MHz at every corner, because the
sampled slope still spans 1.96 to 1 over the corners (sspd_slope misses at ss_hot and ff_cold) and
ss_hot at 2.5 GHz keeps nearly the same band as ff_cold at 5.0 GHz: bandwidth_min misses at ss_hot
and bandwidth_max at ff_cold (Loop bandwidth: repair attempts). model_agreement misses at ff_cold
(21.2 %, with 14.8 % on the small step), and lockdet_lock at ff_cold (29 of 30). The run's benches
printed about 232 CPU minutes with the faults (13934 CPU s), and its wall time was 2674 s on
8 cores, while one acquire run (one ngspice thread) shared the machine. Its two faults were caught
(587 s). The same run of 50781bc, which changes only documents, the pending list's text and one
comment after it, gave every figure the same to the last digit with the machine to itself, in
2489 s of wall time and about 227 CPU minutes (13627 CPU s), against the budget of about 200
(pending ci-cpu).

With doubled wire loads (doc/wire_loads.rst, made by `make wire-loads` from runs of several commits
that it names, with the as-drawn column from the clean-clone run of 4cd5ddb, before the benches were
made cheaper and before the new detector points and trim defaults) the rows that lose most are
these, all from the schematic:

| Row | As drawn, worst | wsample = 2 | wscale = 2 |
|---|---|---|---|
| bandwidth_min (MHz, model) | 8.35 at ss_hot | 7.95 at ss_hot, missed | model bench stopped at tt and ff_cold |
| bandwidth_max (MHz, model) | 15.58 at ff_cold | 15.95 at ff_cold | model bench stopped at tt and ff_cold |
| sspd_balance (ps) | 4.47 at ss_hot | 4.43 at ss_hot | 6.67 at ss_hot |
| ref_spur (dBc) | -76.2 at ff_cold | -76.3 at ff_cold | -71.4 at ff_cold |
| static_phase_error (ps) | 28.1 at ss_hot | offset bench stopped at ss_hot | 25.0 at ff_cold |
| ring_f_high (GHz) | 6.26 at ss_hot | same netlist | 5.71 at ss_hot |
| model_agreement (%) | 23.5 at ff_cold | 24.6 at ff_cold | loop bench stopped |

With every wire load doubled the loop bench stops at every corner, because no divider edge falls
between 3 ns and its early reference edge, and the model bench stops in its impulse-sensitivity run
at tt and ff_cold, because the swept tuning table is off there; both are listed in the pending file.
The crossings of the corners are in doc/crossings.rst: ring, taps, divider and output buffer meet
every row there, bias_start misses at all four (the constant-gm current follows R and mobility), and
the detector bench stops at two of them.

The tuning curves at tt (from `make plots` at an earlier commit, named in the plot) and the lock
transient at tt (from the loop run of the clean-clone run of 852e06c, with the model's response to
the same step) are plotted below, from the schematic. The model's bandwidth and margin against N and its phase noise by source, from the model
runs of the clean-clone run of a469f47, are in doc/model.rst.

![Ring tuning at tt](doc/ring_tuning_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)


## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machines, which the
project needs and does not contain. `signoff run signoff/jasfab.toml` runs every bench at the three
corners of the specification (tt, ss_hot at 0.665 V and 125 C, ff_cold at 0.735 V and -40 C) and
holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows or parts of the specification are missing, the verdict is SIGNOFF OPEN, and
`signoff/pending` lists every open row with its reason and best figure. The limits come from
`signoff/jasfab.limits.toml`, a locked copy of the specification's rows, and the project adds its
own rows in `signoff/jasfab.toml`.

### Release run

`signoff run signoff/jasfab.toml --release` was run once, on a clone of commit 4202742 with six
cores and an empty HOME. It ended SIGNOFF FAIL, as it must while rows are open, after 4474 s of wall
time. The spec check passed 47 of 53 items. The six that failed are the rows open in
`signoff/pending` (static_phase_error, static_phase_error_wire2x, lockdet_lock, sspd_balance,
bandwidth_max and model_agreement), with the figures of the table above, and doc/failures.rst
(Rows open at the release) gives each one's best figure and recorded attempts. Every planted fault
was caught:

| Fault | Slip | Caught by |
|---|---|---|
| logic_short_window | band-counter window one reference cycle short | logic_failures, 40 failures |
| helper_pump_swapped | helper pump's up and dn inputs swapped | fll_up_sign, -3.14 to -6.97 mV at every corner |
| pump_mirror_oversized | detector pump's mirror references at 72 fins in place of 36 | bandwidth_min, 4.25 to 6.60 MHz at every corner |
| flow_short_derate | late derate typed as 1.005 in the SDC | flow_derate, 0.5 % |

The faults took 2036 s of that run's wall time, most of it in the model bench at three corners one
after another. A plain `signoff run`, as in CI, plants the first two; the other two are marked
`release = true`, because together they cost about 63 CPU minutes (2768 CPU s of model bench and
1008 of flow in that run). Later commits add the model bench's cheaper ring table and detector runs
(every figure the same to the last digit in runs at each corner), the flags, the model's response in
the lock plot and documents. A fifth fault, report_filter_bypassed (both report latches set from
up and dn without their runt filters), came after that run and is also marked `release = true`,
because the fll bench at three corners costs about 15 CPU minutes. fll_report_runts caught it at
tt in one run of the fll bench on a patched copy (5 reported runts), and it has not yet been
planted by a release run.

## Set-up and use

The build machine needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`,
`signoff`, Icarus Verilog and Yosys (the logic bench), OpenROAD, KLayout and the OpenROAD flow
scripts under `$FLOW_HOME` (the flow bench), Debian's python3 with python3-venv, and make.
`.ci/run` installs make, python3 and python3-venv from Debian where they are missing. Two commands
do all the set-up on a fresh machine:

```
make loop     # main job: the whole transistor loop at tt (CORNER=ss_hot or ff_cold for others)
make test     # the tests, then signoff run signoff/jasfab.toml whole
```

Both create the Python environment in `build/venv` from `requirements.txt` first (cocotb is among
its packages). `bash .ci/run` is what CI runs: it installs and checks the tools, then runs
`make test`. `make ring`, `make sspd`, `make spur`, `make fll`, `make mmd`, `make outbuf`, `make taps` and
`make model` run one bench at `CORNER` (default tt), `make logic` runs the logic bench (Icarus,
cocotb and Yosys, no corner), `make plots` makes the tuning tables and plots at every corner and the
lock transient at tt, `make model-plots` the model's plots, `make logic-tables` the logic bench's
tables from the ring tables, `make sizing` sweeps the sizing tables again and `make sizes` prints
the sizes against them. `make wire-loads` runs every bench with corners as drawn, with the sampler
and hold nets doubled (wsample = 2) and with every wire load doubled (wscale = 2) at every corner,
and writes doc/wire_loads.rst from the runs that it keeps in build/wire_loads (BENCHES, WAYS,
CORNERS, BASE and PARTIAL narrow it, as that file lists). `make flow` runs the flow bench (about 11
minutes and 1000 CPU s on two threads), `make flow-plot` draws doc/flow_routed.png from its final
GDS, and `make datasheet` (RUN and VALUES) generates the datasheet's rows table from a signoff run's
values.csv.

The clean-clone run of 61f8354 (with an empty HOME, every bench of every corner sharing 8 cores)
took 2329 s of wall time, and its benches printed about 237 CPU minutes. The clean-clone runs of
ea98443, 1652f67 and 363fbe6 gave every figure the same in 2092, 2246 and 2045 s and about 209, 229
and 197 CPU minutes, so the CPU moves by a tenth or more with the machine. The clean-clone run of
ea9cd56, which adds the flow bench (947 CPU s on two threads) and the helper-pump fault (556 CPU s
over three corners), took 2236 s of wall time and about 211 CPU minutes, a little over the budget of
200 (pending ci-cpu), with every figure the same as in the run of 852e06c to the last digit. That
run of 852e06c shared the machine for its first 21 minutes with the end of the release run, and took
2851 s and about 263 CPU minutes. The clean-clone run of 7972c66, which changes only the pending
list, documents and the flow bench's time limit, gave every figure again in 2191 s of wall time and
about 205 CPU minutes (flow 805 CPU s). The same run of 0725a63 had taken 5080 s and 388 CPU
minutes. The locked limits list the loop, model and logic rows first, so signoff starts the loop
runs at once. Each bench prints its CPU time, one ngspice thread a process, which the load of the
shared machine inflates by about a third against a quiet one. Before and after, in CPU s a run:

| Bench | Clean-clone run of d6fdda7 (before) | Clean-clone run of 50781bc (after) | What changed |
|---|---|---|---|
| loop | 787, 742, 1085 | 1061, 1018, 1447 | none |
| model | 361, 362, 396 | 503, 492, 539 | the helper's gate from the fll bench's report run at code 00 (32 to 36 s) |
| offset | 156, 128, 753 and 143, 126, 552 | 201, 171, 969 and 184, 159, 693 | none |
| spur | 213, 219, 222 and 223, 225, 222 | 294, 280, 298 and 286, 295, 294 | none |
| sspd | 272, 267, 261 | 321, 345, 337 | none |
| fll | 160, 145, 133 | 307, 291, 266 | report runs at 13 offsets past each zone, the 0.25 ps edge sweep |
| ring | 70, 62, 79 and 40, 28, 52 | 85, 76, 87 and 45, 31, 79 | none |
| mmd | 104, 110, 109 | 136, 135, 134 | none |
| outbuf | 52, 43, 47 | 65, 64, 52 | none |
| logic | 35 | 44 | none |
| flow | 466 | 699 | none |
| faults in CI | 39 (logic) and 148, 149, 131 (helper pump) | 38 (logic) and 264, 284, 258 (helper pump) | the fll bench's report runs and edge sweep |

The figures are for tt, ss_hot and ff_cold, with the wscale = 2 runs after the word and. Both runs
had the machine to themselves, at different times and on machines that may differ. The benches that
did not change printed 10 to 50 % more than in the run of d6fdda7, most of them about a third more,
which was not traced further. Of the benches only the fll and model benches changed, and once that
third is taken out they add about 600 CPU s in all (the fll bench's report runs and edge sweep, in
its three runs and the three of its fault, and the model's gate run). The PFD's report filter is in
every deck of the top, but the helper is silent or off there except in the fll and acquire benches
and the model's gate run. The taps bench has no rows and is not run by signoff. `make wire-loads` is not part of CI.
Its runs, two at a time while other benches shared the machine, are listed with their commits and
CPU times in doc/wire_loads.rst.

`make acquire` is not part of CI either. It runs the acquire bench, the whole top on transistors
in ACQUIRE at N = 10 from the vmid preset for 0.8 us, on both sides of the zone at each corner
(six runs side by side, 6700 to 10700 CPU s each),
into build/acquire. In CI the fll bench's fll_report_runts row and the model's handover and
lock_time rows cover the hand-over. Its runs are in doc/fll.rst (Acquisition on transistors).

`make crossings` is not part of CI. It runs the ring, taps, sspd, fll, mmd and outbuf benches
once at each of the four crossings of the corners (three benches at a time), keeps the runs in
build/crossings and writes doc/crossings.rst from them. The runs that printed their CPU time took
about 4700 CPU s in all (listed bench by bench in that file), while other benches shared the
machine.

## Documents

- doc/datasheet.rst: the IP's reference manual; its rows table, doc/datasheet_rows.rst, is
  generated by `make datasheet`
- doc/bringup.rst: what each block's first runs showed, with CPU times
- doc/crossings.rst: every block bench's rows at the crossings of the corners, generated by
  `make crossings`
- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/failures.rst: design failures met, with cause and fix
- doc/divider.rst: the tap buffers, the divider and the output buffer
- doc/flow.rst: the logic's OpenROAD flow, its constraints and results; doc/flow_routed.png is
  drawn by `make flow-plot` from the final GDS of `make flow`
- doc/fll.rst: the helper loop, filter and bias
- doc/logic.rst: the control logic, its registers and its bench
- doc/loop.rst: the closed-loop bench, its two forms and its results
- doc/model.rst: the phase-domain model, its parameters and figures
- doc/ring.rst: the ring, its tuning tables and plots
- doc/sspd.rst: the sub-sampling detector path
- doc/spur.rst: the reference spur bench and its figures
- doc/sizing.rst: the sizing tables
- doc/wire_loads.rst: every row as drawn and with doubled wire loads, generated by `make wire-loads`
- doc/ring_tuning_CORNER.png (tt, ss_hot, ff_cold) and doc/lock_transient_tt.png, with the CSV
  files they are drawn from: generated by `make plots`, which runs the ring bench at every corner
  and the loop bench at tt and plots their tables
- doc/model_bandwidth.png and doc/model_noise_CORNER.png: generated by `make model-plots` from the
  model bench at every corner
