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
band search and jitter from block simulations at each corner. The logic's OpenROAD flow is not
built yet.

## Block diagram

```
 ref ──┬───────────────────► pulser ── smp, pump ───┐
       │                                            ▼
       │   ring ──tapbuf──► sampler ──► gmpump ─────────────┐
       │    ▲  │                └─────► lockdet ── inwin ──► logic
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
| tapbuf | circuits/tapbuf.sp | Isolating tap buffer with a slow edge, on the sampler tap and the dummy tap |
| tapfull | circuits/tapfull.sp | Full-swing tap buffer, on the divider and output taps |
| pulser | circuits/pulser.sp | Sampling pulse and pump window from the reference edge |
| sampler | circuits/sampler.sp | Differential sampling switch and hold capacitors |
| gmpump | circuits/gmpump.sp | Gated transconductor pump with a 4-bit trim |
| lockdet | circuits/lockdet.sp | Clocked window comparator on the held voltage |
| pfd | circuits/pfd.sp | Tri-state PFD with acquisition and hold dead zones |
| fllpump | circuits/fllpump.sp | 20 uA helper pump |
| lpf | circuits/lpf.sp | Third-order passive filter with preset switches |
| div23, divext | circuits/div23.sp, circuits/divext.sp | TSPC 2/3 cell and range extension |
| mmd | circuits/mmd.sp | Four-cell divider for N = 8 to 31 and the fvco/4 tap (parent) |
| bias | circuits/bias.sp | Constant-gm bias with start-up, vmid |
| outbuf | circuits/outbuf.sp | CML stage, CML-to-CMOS converter with duty restore, fabric driver |
| jasfab_top | circuits/jasfab_top.sp | Analog top (parent) |
| jasfab_ctrl | rtl/jasfab_ctrl.sv and its parts | Start-up sequencer, band search with neighbour check, band counter, trim, lock and loss-of-lock detection, registers |
| model | model/*.py | Sampled-loop transfer functions and margins, band search, lock transient, noise by source |

## Results

Every figure below comes from one run, `bash .ci/run` on a fresh clone of commit 4cd5ddb with an
empty HOME. Later commits change the wire-load table and documents, and no circuit or bench. Transistor figures come from the
schematic, since no block is drawn yet. Model figures come from the phase-domain model, whose
parameters the model bench measures on the schematic at the same corner. The jitter is an estimate
from simulated sensitivities (the ring's impulse sensitivity from charge kicks) and device noise
(`.noise` at the cycle's bias points), not from a noisy transient. In the loop bench the control
bits are static, so no logic acts during a loop run. At tt and ss_hot the loop figures come from the
whole transistor run. At ff_cold the settled error and the model error come from the settling run of
the two-run form (behavioural ring and divider fitted to that corner's transistor runs, every other
block as transistors), and the counts, helper pulses, correction and power from ten reference cycles
on transistors started near lock, with the counts of both runs added. A row marked pending stands in
`signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|
| ring_f_low (GHz) | at most 2.5 | 1.41 | 0.866 | 2.31 | ring bench, schematic |  |
| ring_f_high (GHz) | at least 5 | 8.21 | 6.26 | 10.24 | ring bench, schematic |  |
| ring_overlap (%) | at least 30 | 131 | 61.45 | 248 | ring bench, schematic |  |
| ring_f_low_wire2x (GHz) | at most 2.5 | 1.41 | 0.864 | 2.30 | ring bench, schematic, wscale = 2 |  |
| ring_f_high_wire2x (GHz) | at least 5 | 7.56 | 5.71 | 9.56 | ring bench, schematic, wscale = 2 |  |
| ring_overlap_wire2x (%) | at least 30 | 124 | 70.30 | 203 | ring bench, schematic, wscale = 2 |  |
| lock_time_2g5 (us) | at most 3 | 2.16 | 2.47 | 1.78 | model bench: the model, on blocks characterised at the corner |  |
| lock_time_5g0 (us) | at most 3 | 2.13 | 2.51 | 1.94 | model bench: the model, on blocks characterised at the corner |  |
| bandwidth_min (MHz) | at least 8 | 12.02 | 8.35 | 8.69 | model bench: the model, on blocks characterised at the corner |  |
| bandwidth_max (MHz) | at most 16 | 15.07 | 11.28 | 15.58 | model bench: the model, on blocks characterised at the corner |  |
| phase_margin (deg) | at least 50 | 68.09 | 69.49 | 62.37 | model bench: the model, on blocks characterised at the corner |  |
| jitter (ps) | at most 4.5 | 1.51 | 2.36 | 1.33 | model bench: the model, on blocks characterised at the corner |  |
| wrong_harmonic | 0 | 0 | 0 | 0 | model bench: the model, on blocks characterised at the corner |  |
| handover | 0 | 0 | 0 | 0 | model bench: the model, on blocks characterised at the corner |  |
| band_search | 0 | 0 | 0 | 0 | model bench: the model, on blocks characterised at the corner |  |
| ref_spur (dBc) | at most -35 | -83.35 | -79.61 | -76.18 | spur bench, schematic |  |
| ref_spur_stretch (dBc) | at most -42 | -83.35 | -79.61 | -76.18 | spur bench, schematic | stretch |
| ref_spur_wire2x (dBc) | at most -35 | -76.78 | -75.63 | -71.40 | spur bench, schematic, wscale = 2 |  |
| static_phase_error (ps) | at most 10 | 21.86 | 28.10 | 18.14 | offset bench (30 seeds), schematic | pending |
| static_phase_error_stretch (ps) | at most 5 | 21.86 | 28.10 | 18.14 | offset bench (30 seeds), schematic | stretch |
| static_phase_error_wire2x (ps) | at most 10 | 21.94 | 22.17 | 25.00 | offset bench (30 seeds), schematic, wscale = 2 | pending |
| loop_lock_typical (ps) | at most 10 | 3.39 |  |  | loop bench: whole transistor run, schematic |  |
| loop_lock (ps) | at most 10 | 3.39 | 0.41 | 3.90 | loop bench: whole transistor run at tt and ss_hot; two-run form at ff_cold |  |
| loop_count | 0 | 0 | 0 | 0 | loop bench: whole transistor run at tt and ss_hot; two-run form at ff_cold |  |
| loop_helper_quiet | 0 | 0 | 0 | 0 | loop bench: whole transistor run at tt and ss_hot; two-run form at ff_cold |  |
| loop_correction | at least 0.5, at most 2 | 0.814 | 0.723 | 0.844 | loop bench: whole transistor run at tt and ss_hot; two-run form at ff_cold |  |
| model_agreement (%) | at most 20 | 11.2 | 10.4 | 23.5 | loop bench: whole transistor run at tt and ss_hot; two-run form at ff_cold | pending |
| power (mW) | at most 16 | 1.09 |  |  | loop bench, schematic |  |
| logic_failures | 0 | 0 |  |  | logic bench: RTL in Icarus around the model |  |
| logic_cases | at least 13 | 45 |  |  | logic bench: RTL in Icarus around the model |  |
| logic_reset | 0 | 0 |  |  | logic bench: RTL in Icarus around the model |  |
| flow_setup (ns) | at least 0 | not built |  |  | flow bench, logic after the OpenROAD flow | pending |
| flow_hold (ns) | at least 0 | not built |  |  | flow bench, logic after the OpenROAD flow | pending |
| flow_violations | 0 | not built |  |  | flow bench, logic after the OpenROAD flow | pending |
| flow_derate (%) | at least 5 | not built |  |  | flow bench, logic after the OpenROAD flow | pending |
| ring_kick_start | at least 1 | 1 | 1 | 1 | ring bench, schematic (0.3 and 4 ns kicks) |  |
| mmd_count | 0 | 0 | 0 | 0 | mmd bench, schematic |  |
| mmd_tap | 0 | 0 | 0 | 0 | mmd bench, schematic |  |
| mmd_droop (%) | at most 10 | 2.96 | 7.81 | 2.63 | mmd bench, schematic |  |
| outbuf_duty_min (%) | at least 45 | 50.26 | 50.54 | 50.21 | outbuf bench, schematic |  |
| outbuf_duty_max (%) | at most 55 | 50.45 | 50.79 | 50.27 | outbuf bench, schematic |  |
| outbuf_count | 0 | 0 | 0 | 0 | outbuf bench, schematic |  |
| sspd_sign | at least 1 | 1 | 1 | 1 | sspd bench, schematic |  |
| sspd_ron_ch (ps) | at most 10 | 3.33 | 5.42 | 1.97 | sspd bench, schematic |  |
| sspd_leak (nA) | at most 20 | 0.00136 | 0.172 | 0.00364 | sspd bench, schematic |  |
| sspd_disabled | at least 1 | 1 | 1 | 1 | sspd bench, schematic |  |
| sspd_idle_current (nA) | at most 2 | 0.00263 | 0.0126 | 0.000224 | sspd bench, schematic |  |
| sspd_balance (ps) | at most 3 | 1.90 | 4.47 | 2.14 | sspd bench, schematic | pending |
| lockdet_lock | at least 30 | 24 | 26 | 21 | offset bench (30 seeds), schematic | pending |
| fll_dz_hold_min (ps) | at least 350 | 591 | 901 | 365 | fll bench, schematic |  |
| fll_dz_hold_max (ps) | at most 1000 | 619 | 946 | 384 | fll bench, schematic |  |
| fll_up_sign (mV) | at least 0.1 | 4.63 | 3.68 | 6.91 | fll bench, schematic |  |
| fll_pump_leak (nA) | at most 1 | 0.0118 | 0.0852 | 0.0205 | fll bench, schematic |  |
| bias_start | at least 1 | 1 | 1 | 1 | fll bench, schematic |  |
| loop_correction_sign | at least 1 | 1 | 1 | 1 | loop bench: whole transistor run at tt and ss_hot; two-run form at ff_cold |  |

The run ended SIGNOFF OPEN: every failing item is on the pending list. static_phase_error (with its
_wire2x row) and lockdet_lock are missed at every corner after three recorded repair attempts each,
model_agreement is met at tt and ss_hot and missed at ff_cold, sspd_balance is missed at ss_hot,
and the flow bench is not built yet. The reference spur is met with more than 36 dB to spare. The
one planted fault, a band-counter window one reference cycle short, was caught by logic_failures.

With doubled wire loads (doc/wire_loads.rst, made by `make wire-loads` from runs of several commits
that it names, with the as-drawn column from the same clean-clone run) the rows that lose most are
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

The tuning curves at tt and the lock transient at tt are plotted below, from the
schematic. The model's bandwidth and margin against N and its phase noise by source are in
doc/model.rst.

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

## Set-up and use

The build machine needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`,
`signoff`, Icarus Verilog and Yosys (the logic bench), Debian's python3 with python3-venv, and make.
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
CORNERS, BASE and PARTIAL narrow it, as that file lists).

CPU time of one bench run at one corner in the clean-clone run of 4cd5ddb (one ngspice thread a
process, every bench of every corner sharing 8 cores with up to 17 runnable processes, which inflates
these figures against a quiet machine by about a third): ring 477 to 542 s (two processes) and 178 to
224 s with wscale = 2, sspd 295 to 309 s, spur 215 to 318 s, offset 184 to 226 s, fll 277 to 307 s,
mmd 439 to 463 s (two processes), outbuf 77 to 95 s, model 1137 to 1267 s, logic 20 s, and the
loop 1832 s at tt and 1750 s at ss_hot (whole transistor runs, 16 + 8 reference cycles) and 2886 s
at ff_cold (two-run form). The taps bench has no rows and is not run by signoff. The benches
printed about 300 CPU minutes, over the budget of about 200 (pending ci-cpu), and the run took
4120 s of wall time, because signoff starts bench runs in the order of their rows, and the spur and
offset rows come before the loop's: the loop runs started 15 minutes late. A schedule of three bench runs a core with every bench but the loop at nice 10 was tried in a
clean-clone run of 9fc7896 and taken out: the ring and model runs at tt passed signoff's 30-minute
limit a run, so that run failed. `make wire-loads` is not part of CI. Its runs, two at a time while other benches shared the machine, are listed with their commits and CPU times in doc/wire_loads.rst.

`make crossings` is not part of CI. It runs the ring, taps, sspd, fll, mmd and outbuf benches
once at each of the four crossings of the corners (three benches at a time), keeps the runs in
build/crossings and writes doc/crossings.rst from them. The runs that printed their CPU time took
about 4700 CPU s in all (listed bench by bench in that file), while other benches shared the
machine.

## Documents

- doc/bringup.rst: what each block's first runs showed, with CPU times
- doc/crossings.rst: every block bench's rows at the crossings of the corners, generated by
  `make crossings`
- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/failures.rst: design failures met, with cause and fix
- doc/divider.rst: the tap buffers, the divider and the output buffer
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
