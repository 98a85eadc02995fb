* detector path in lock with the loop filter, driven as in the top

.param tref=4n edge=20p ref_delay=1.0n
.param vstart=0.35 release=0.7n ring_gates=5f
.param bit0=0 bit1=0 bit2=0 bit3=1 hold_p={vdd/2} hold_n={vdd/2}

vdd vdd 0 {vdd}
vdd_ring vdd_ring 0 {vdd}

* the ring's sampler tap drives vp and vn (lines of benches/front.py)

* reference
Vref_src ref_src 0 pulse({vdd} 0 {ref_delay} {edge} {edge} {tref/2-edge} {tref})
xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_R
Cref ref 0 {5f*wscale}

* detector path
xpulser vdd 0 ref en smp smpb pump pumpb late pulser
xsampler vdd 0 vp vn smp smpb hp hn sampler
xgmpump vdd 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out csrc csnk gmpump
xlockdet vdd 0 csrc csnk late en ib_det inwin lockdet
xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R
Cinwin inwin 0 {3f*wscale}

* helper pump, enabled with the pfd outputs quiet
xfllpump vdd 0 up dn en ib_fll out fllpump
Rup_low up 0 10k
Rdn_low dn 0 10k

* loop filter, preset off, vpre from the bias cell
xlpf 0 out vctrl pre vmid lpf
Rpre_low pre 0 10k

* ring load on vctrl
* ring_gates is the ring's vctrl capacitance measured by the bench at this window end, because
* a running ring cannot also be the stand-in at exactly N x 250 MHz
Cring_gates vctrl 0 {ring_gates}
Cvctrl vctrl 0 {5f*wscale}

* out is clamped to vstart through the ammeter until release, so that the start of the path
* from uic does not charge the filter. A release past the stop holds out for a balance run.
Vout hold 0 {vstart}
Shold out hold clamp 0 hold_switch
Vclamp clamp 0 pwl(0 1 {release} 1 {release+20p} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* wire loads of the top
Cw_smp smp 0 {0.15f*wscale*wsample}
Cw_smpb smpb 0 {0.15f*wscale*wsample}
Cw_pump pump 0 {0.15f*wscale}
Cw_pumpb pumpb 0 {0.15f*wscale}
Cw_late late 0 {0.15f*wscale}
Cw_out out 0 {0.15f*wscale}
Cw_up up 0 {0.15f*wscale}
Cw_dn dn 0 {0.15f*wscale}
Cw_vmid vmid 0 {0.15f*wscale}
Cw_ib_gm ib_gm 0 {0.15f*wscale}
Cw_ib_fll ib_fll 0 {0.15f*wscale}
Cw_ib_det ib_det 0 {0.15f*wscale}

* static bits through 10 kohm to a rail
Ren_high en vdd 10k
Rt0_high t0 vdd {bit0 > 0.5 ? 10k : 1e12}
Rt0_low t0 0 {bit0 > 0.5 ? 1e12 : 10k}
Rt1_high t1 vdd {bit1 > 0.5 ? 10k : 1e12}
Rt1_low t1 0 {bit1 > 0.5 ? 1e12 : 10k}
Rt2_high t2 vdd {bit2 > 0.5 ? 10k : 1e12}
Rt2_low t2 0 {bit2 > 0.5 ? 1e12 : 10k}
Rt3_high t3 vdd {bit3 > 0.5 ? 10k : 1e12}
Rt3_low t3 0 {bit3 > 0.5 ? 1e12 : 10k}
Cen en 0 {3f*wscale}
Cpre pre 0 {3f*wscale}
Ct0 t0 0 {3f*wscale}
Ct1 t1 0 {3f*wscale}
Ct2 t2 0 {3f*wscale}
Ct3 t3 0 {3f*wscale}

* bias cell, the output buffer's copy into a diode load like its own
Ren_bias en_bias vdd 10k
Cen_bias en_bias 0 {3f*wscale}
xbias vdd 0 en_bias ib_gm ib_fll ib_buf ib_det vmid bias
Nload_buf ib_buf ib_buf 0 0 nmos_lvt l=21n nfin=2
Cw_ib_buf ib_buf 0 {0.15f*wscale}

* hold capacitors start at the held voltage that the bench sets
.ic v(hp)={hold_p} v(hn)={hold_n}

* filter settled at the window end
.ic v(out)={vstart} v(xlpf.zero)={vstart} v(vctrl)={vstart}
