* sub-sampling detector path, driven as in the top

.param tref=4n tvco=200p toff=0 edge=20p ref_delay=1.0n
.param en_front=1 en_back=1 bit0=0 bit1=0 bit2=0 bit3=1 vout={vdd/2} balanced=0

vdd vdd 0 {vdd}
vdd_front vdd_front 0 {vdd}
vdd_back vdd_back 0 {vdd}

* ring stand-in and the sampler's tap buffer
* balanced=1 drives both halves alike, so the sampler holds zero input with the tap's own common mode
Vring_p ring_p 0 pulse({vdd} 0 {tvco+toff} {edge} {edge} {tvco/2-edge} {tvco})
Vring_n ring_n 0 pulse({balanced*vdd} {(1-balanced)*vdd} {tvco+toff} {edge} {edge} {tvco/2-edge} {tvco})
xring_p 0 vdd ring_p ring_tap_p INVx2_ASAP7_75t_R
xring_n 0 vdd ring_n ring_tap_n INVx2_ASAP7_75t_R
xtap vdd 0 ring_tap_p ring_tap_n vp vn tapbuf
Cvp vp 0 {2f*wscale}
Cvn vn 0 {2f*wscale}

* reference
Vref_src ref_src 0 pulse({vdd} 0 {ref_delay} {edge} {edge} {tref/2-edge} {tref})
xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_R
Cref ref 0 {5f*wscale}

* detector path
xpulser vdd_front 0 ref en_front smp smpb pump pumpb pulser
xsampler vdd_front 0 vp vn smp smpb hp hn sampler
xgmpump vdd_back 0 hp hn pump pumpb en_back ib_gm t0 t1 t2 t3 out csrc csnk gmpump
xlockdet vdd_back 0 csrc csnk pumpb en_back ib_det inwin lockdet
xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R
Cinwin inwin 0 {3f*wscale}

* filter node held at the chosen vctrl, and the ammeter
Vout out 0 {vout}

* static bits through 10 kohm to a rail
Ren_front_high en_front vdd {en_front > 0.5 ? 10k : 1e12}
Ren_front_low en_front 0 {en_front > 0.5 ? 1e12 : 10k}
Ren_back_high en_back vdd {en_back > 0.5 ? 10k : 1e12}
Ren_back_low en_back 0 {en_back > 0.5 ? 1e12 : 10k}
Rt0_high t0 vdd {bit0 > 0.5 ? 10k : 1e12}
Rt0_low t0 0 {bit0 > 0.5 ? 1e12 : 10k}
Rt1_high t1 vdd {bit1 > 0.5 ? 10k : 1e12}
Rt1_low t1 0 {bit1 > 0.5 ? 1e12 : 10k}
Rt2_high t2 vdd {bit2 > 0.5 ? 10k : 1e12}
Rt2_low t2 0 {bit2 > 0.5 ? 1e12 : 10k}
Rt3_high t3 vdd {bit3 > 0.5 ? 10k : 1e12}
Rt3_low t3 0 {bit3 > 0.5 ? 1e12 : 10k}
Cen_front en_front 0 {3f*wscale}
Cen_back en_back 0 {3f*wscale}
Ct0 t0 0 {3f*wscale}
Ct1 t1 0 {3f*wscale}
Ct2 t2 0 {3f*wscale}
Ct3 t3 0 {3f*wscale}

* bias stand-in, 10 uA copies from a pmos mirror
* the nodeset is needed because ff_cold finds no operating point from 0 V on this node
Ibias_ref bias_gate 0 10u
Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4
Nbias_gm ib_gm bias_gate vdd vdd pmos_lvt l=21n nfin=4
Nbias_det ib_det bias_gate vdd vdd pmos_lvt l=21n nfin=4
.nodeset v(bias_gate)={vdd-0.3}
