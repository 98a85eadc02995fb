# JASFAB

JASFAB is a sub-sampling ring PLL that clocks the fabric of a network-switch chip. It multiplies a
250 MHz reference by N = 10 to 20, giving 2.5 to 5.0 GHz in 250 MHz steps, on the ASAP7 predictive
FinFET kit at 0.7 V (plus or minus 5 %) from -40 to 125 C. In lock a sub-sampling phase detector
samples the ring's waveform directly with the reference, so neither the divider nor the helper loop
adds noise and the detector gain is not divided by N. A frequency-locked helper brings the loop to N
times the reference and then falls silent inside its dead zone, and a 5-bit capacitor bank sets the
ring's band before the loop is closed.

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one block a file, sized from
gm/ID and delay tables swept in ngspice (`sizing/`). The design is pre-layout. The control logic,
the phase-domain model and the flow of the logic are not built yet.

## Block diagram

```
 ref ──┬───────────────────► pulser ── smp, pump ───┐
       │                                            ▼
       │   ring ──tapbuf──► sampler ──► gmpump ─────────────┐
       │    ▲  │                └─────► lockdet ── inwin ──► logic
       │    │  ├──tapbuf──► mmd ── fb ──► pfd               ▼
       │    │  │             └── cnt (fvco/4) ──► logic    lpf (R1 C1 ∥ C2, R3 C3, preset)
       └────┼──┼───────────────────────────────► pfd ── up, dn ──► fllpump ──┘
            │  │                                  └── upd, dnd ──► logic
            │  ├──tapbuf──► outbuf ──► clk_out (fabric clock-tree load)
            │  └──tapbuf (dummy)
            └──────────────── vctrl ◄── lpf
 bias ──► 10 uA references for gmpump, fllpump, outbuf, lockdet; preset level vmid
 logic ──► band, trim, dead-zone code, divider code, enables, preset, kick
```

| Block | File | Function |
|---|---|---|
| ringstage | circuits/ringstage.sp | Pseudo-differential stage, weak cross-coupled pair, partial starving by vctrl, 5-bit capacitor bank, kick input |
| ring | circuits/ring.sp | Four stages, wires crossed once, kick on stage 1 (parent) |
| tapbuf | circuits/tapbuf.sp | Isolating tap buffer, four copies |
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

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated by the benches of
`signoff run signoff/jasfab.toml` on the circuits as committed. Control bits are static during the
loop run, so no logic acts in it.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| ring_f_low (GHz) | at most 2.5 | 1.408 | 0.861 | 2.311 | ring |
| ring_f_high (GHz) | at least 5.0 | 8.207 | 6.286 | 10.222 | ring |
| ring_overlap (% of a band step) | at least 30 | 122.8 | 57.2 | 237.7 | ring |
| ring_f_low_wire2x (GHz) | at most 2.5 | 1.403 | 0.858 | 2.302 | ring, wscale = 2 |
| ring_f_high_wire2x (GHz) | at least 5.0 | 7.599 | 5.774 | 9.578 | ring, wscale = 2 |
| ring_overlap_wire2x (%) | at least 30 | 111.8 | 63.3 | 190.3 | ring, wscale = 2 |
| ring_kick_start | 1 | 1 | 1 | 1 | ring |
| loop_lock_typical, settled error (ps) | at most 10 | 4.80 | | | loop |
| loop_lock, settled error (ps) | at most 10 | 4.80 | 6.26 | 1.03 | loop |
| loop_count, count errors | 0 | 0 | 0 | 0 | loop |
| loop_helper_quiet, helper pulses | 0 | 0 | 0 | 0 | loop |
| power (mW, at 5.0 GHz) | at most 16 | 1.07 | | | loop |
| mmd_count, wrong ratios over N = 10 to 20 | 0 | 0 | 0 | 0 | mmd |
| mmd_tap, wrong fvco/4 periods | 0 | 0 | 0 | 0 | mmd |
| outbuf_duty_min (%) | at least 45 | 50.29 | 50.59 | 50.22 | outbuf |
| outbuf_duty_max (%) | at most 55 | 50.36 | 50.81 | 50.27 | outbuf |
| outbuf_count, missed full-swing cycles | 0 | 0 | 0 | 0 | outbuf |
| sspd_sign | 1 | 1 | 1 | 1 | sspd |
| sspd_ron_ch (ps) | at most 10 | 3.33 | 5.42 | 1.97 | sspd |
| sspd_leak (nA) | at most 20 | 0.005 | 0.247 | 0.008 | sspd |
| sspd_disabled | 1 | 1 | 1 | 1 | sspd |
| fll_dz_hold_min (ps) | at least 350 | 602.7 | 921.1 | 372.3 | fll |
| fll_dz_hold_max (ps) | at most 1000 | 619.9 | 946.1 | 383.9 | fll |
| fll_up_sign (mV) | at least 0.1 | 4.64 | 3.75 | 6.88 | fll |
| fll_pump_leak (nA) | at most 1 | 0.012 | 0.085 | 0.020 | fll |
| bias_start | 1 | 1 | 1 | 1 | fll |

The rows of the model (lock time, bandwidth, phase margin, jitter, wrong harmonic, hand-over, band
search), the spur and offset benches, loop_correction, model_agreement, and the logic and flow rows
are not built yet and stand in `signoff/pending`. The ring's tuning curves at tt and the lock
transient at tt are plotted below, both from the schematic.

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
`signoff`, Python 3.11 and make. Two commands do all the set-up on a fresh machine:

```
make loop     # main job: the whole transistor loop at tt (CORNER=ss_hot or ff_cold for others)
make test     # the tests, then signoff run signoff/jasfab.toml whole
```

Both create the Python environment in `build/venv` from `requirements.txt` first. `bash .ci/run`
is what CI runs: it checks the tools, then runs `make test`. `make ring`, `make sspd`, `make fll`,
`make mmd` and `make outbuf` run one bench at `CORNER` (default tt), `make logic` runs the logic
bench (Icarus, cocotb and Yosys, no corner), `make sizing` sweeps the
sizing tables again and `make sizes` prints the sizes against them.

CPU time of one bench run at one corner, measured in the bring-up runs (one ngspice thread per
process): ring 270 to 410 s on two processes, sspd about 190 s, fll about 6 minutes, mmd 500 to
720 s on two processes, outbuf about 55 s, and the transistor loop about 36 minutes at tt and
ss_hot. `signoff run` runs the benches of every corner in parallel, so the loop sets the wall time
of CI. The last CI run (`bash .ci/run` on a fresh clone, empty HOME) took 3605 s of wall time and
236 CPU minutes, ending SIGNOFF OPEN. Its loop bench took 2350 CPU s at tt, 2323 s at ss_hot and
3105 s at ff_cold (2 ps step), and the supply power of the whole loop at 5.0 GHz was 1.07 mW at
tt, 0.86 mW at ss_hot and 1.38 mW at ff_cold.

## Documents

- doc/bringup.rst: what each block's first runs showed, with CPU times
- doc/design_review.rst: the review findings, their fixes and what covers them
- doc/failures.rst: design failures met, with cause and fix
- doc/divider.rst: the tap buffers, the divider and the output buffer
- doc/fll.rst: the helper loop, filter and bias
- doc/logic.rst: the control logic, its registers and its bench
- doc/sizing.rst: the sizing tables
- doc/ring_tuning_tt.png and doc/lock_transient_tt.png, with the CSV files they are drawn from:
  generated by `make plots`, which runs the ring and loop benches at tt and plots their tables
