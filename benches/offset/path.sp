* detector path for the offset bench, two samples a run

.param tref=4n tvco=200p toff=0 edge=20p
.param ref_first=0.5n ref_second=2.1n ref_high=0.5n
.param vout_first=0.15 vout_second={vdd-0.15} out_step=1.4n
.param hold_p=0.16 hold_n=0.16
.param bit0=0 bit1=0 bit2=0 bit3=1

vdd vdd 0 {vdd}
vdd_front vdd_front 0 {vdd}
vdd_back vdd_back 0 {vdd}

* ring stand-in and the sampler's tap buffer
Vring_p ring_p 0 pulse({vdd} 0 {toff} {edge} {edge} {tvco/2-edge} {tvco})
Vring_n ring_n 0 pulse(0 {vdd} {toff} {edge} {edge} {tvco/2-edge} {tvco})
xring_p 0 vdd ring_p ring_tap_p INVx2_ASAP7_75t_R
xring_n 0 vdd ring_n ring_tap_n INVx2_ASAP7_75t_R
xtap vdd 0 ring_tap_p ring_tap_n vp vn tapbuf
Cvp vp 0 {2f*wscale}
Cvn vn 0 {2f*wscale}

* reference, two rising edges
Vref_src ref_src 0 pwl(0 {vdd} {ref_first} {vdd} {ref_first+edge} 0 {ref_first+ref_high} 0
+ {ref_first+ref_high+edge} {vdd} {ref_second} {vdd} {ref_second+edge} 0 {ref_second+ref_high} 0
+ {ref_second+ref_high+edge} {vdd})
xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_R
Cref ref 0 {5f*wscale}

* detector path
xpulser vdd_front 0 ref en smp smpb pump pumpb pulser
xsampler vdd_front 0 vp vn smp smpb hp hn sampler
xgmpump vdd_back 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out csrc csnk gmpump
xlockdet vdd_back 0 csrc csnk pumpb en ib_det inwin lockdet
xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R
Cinwin inwin 0 {3f*wscale}

* the hold capacitors start at the held voltage of the lock point, so the first sample sees the
* same history as every later one
.ic v(hp)={hold_p} v(hn)={hold_n}

* filter node held at one window end for each sample, and the ammeter
Vout out 0 pwl(0 {vout_first} {out_step} {vout_first} {out_step+0.1n} {vout_second})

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

* bias stand-in, 10 uA copies from a pmos mirror
Ibias_ref bias_gate 0 10u
Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4
Nbias_gm ib_gm bias_gate vdd vdd pmos_lvt l=21n nfin=4
Nbias_det ib_det bias_gate vdd vdd pmos_lvt l=21n nfin=4
