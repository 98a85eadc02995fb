* detector path behind the ring's sampler tap, a sample each reference period

.param ref_edge=0.05n tref=4n edge=20p
.param vout=0.15
.param hold_p=0.28 hold_n=0.28
.param bit0=0 bit1=0 bit2=0 bit3=1

vdd vdd 0 {vdd}
vdd_front vdd_front 0 {vdd}
vdd_back vdd_back 0 {vdd}

* reference, high for half its period as in the top, so that its falling edge clocks lockdet
Vref_src ref_src 0 pulse({vdd} 0 {ref_edge} {edge} {edge} {tref/2-edge} {tref})
xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_R
Cref ref 0 {5f*wscale}

* detector path
xpulser vdd_front 0 ref en smp smpb pump pumpb late pulser
xsampler vdd_front 0 vp vn smp smpb hp hn sampler
xgmpump vdd_back 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out csrc csnk gmpump

* the hold capacitors start at the held voltage of the lock point, so the first sample sees the
* same history as every later one
.ic v(hp)={hold_p} v(hn)={hold_n}

* filter node held at one window end, and the ammeter
Vout out 0 {vout}

* bias, with diode loads on the outputs that feed no part of the path
xbias vdd 0 en ib_gm ib_fll ib_buf ib_det vmid bias
Nfll_load ib_fll ib_fll 0 0 nmos_lvt l=21n nfin=8
Nbuf_load ib_buf ib_buf 0 0 nmos_lvt l=21n nfin=8

* static bits through 10 kohm to a rail
Ren en vdd 10k
Rt0_high t0 vdd {bit0 > 0.5 ? 10k : 1e12}
Rt0_low t0 0 {bit0 > 0.5 ? 1e12 : 10k}
Rt1_high t1 vdd {bit1 > 0.5 ? 10k : 1e12}
Rt1_low t1 0 {bit1 > 0.5 ? 1e12 : 10k}
Rt2_high t2 vdd {bit2 > 0.5 ? 10k : 1e12}
Rt2_low t2 0 {bit2 > 0.5 ? 1e12 : 10k}
Rt3_high t3 vdd {bit3 > 0.5 ? 10k : 1e12}
Rt3_low t3 0 {bit3 > 0.5 ? 1e12 : 10k}
Cen en 0 {3f*wscale}
Ct0 t0 0 {3f*wscale}
Ct1 t1 0 {3f*wscale}
Ct2 t2 0 {3f*wscale}
Ct3 t3 0 {3f*wscale}
