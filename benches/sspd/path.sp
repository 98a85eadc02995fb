* sub-sampling detector path, driven from the ring as in the top

.param tref=4n edge=20p ref_delay=1.0n
.param en_front=1 en_back=1 bit0=0 bit1=0 bit2=0 bit3=1 vout={vdd/2} balanced=0
.param hold_p={vdd/2} hold_n={vdd/2}

vdd vdd 0 {vdd}
vdd_ring vdd_ring 0 {vdd}
vdd_front vdd_front 0 {vdd}
vdd_back vdd_back 0 {vdd}

* sampler inputs
* the ring's sampler tap drives vp and vn (lines of benches/front.py); balanced=1 puts both
* sampler halves on vp, so the sampler holds zero input with the tap's own common mode
Rin_n vn sn {balanced > 0.5 ? 1e12 : 1}
Rin_balanced vp sn {balanced > 0.5 ? 1 : 1e12}

* reference
Vref_src ref_src 0 pulse({vdd} 0 {ref_delay} {edge} {edge} {tref/2-edge} {tref})
xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_R
Cref ref 0 {5f*wscale}

* detector path
xpulser vdd_front 0 ref en_front smp smpb pump pumpb late pulser
xsampler vdd_front 0 vp sn smp smpb hp hn sampler
xgmpump vdd_back 0 hp hn pump pumpb en_back ib_gm t0 t1 t2 t3 out csrc csnk gmpump
xlockdet vdd_back 0 csrc csnk late en_back ib_det inwin lockdet
xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R
Cinwin inwin 0 {3f*wscale}

* hold capacitors start at the held voltage that the bench sets
.ic v(hp)={hold_p} v(hn)={hold_n}

* filter node held at the chosen vctrl, and the ammeter
Vout out 0 {vout}

* bias cell, its fll and buffer outputs into diode loads like those of their blocks
Ren_bias en_bias vdd 10k
Cen_bias en_bias 0 {3f*wscale}
xbias vdd 0 en_bias ib_gm ib_fll ib_buf ib_det vmid bias
Nload_fll ib_fll ib_fll 0 0 nmos_lvt l=21n nfin=8
Nload_buf ib_buf ib_buf 0 0 nmos_lvt l=21n nfin=2
Cw_ib_gm ib_gm 0 {0.15f*wscale}
Cw_ib_det ib_det 0 {0.15f*wscale}
Cw_ib_fll ib_fll 0 {0.15f*wscale}
Cw_ib_buf ib_buf 0 {0.15f*wscale}
Cw_vmid vmid 0 {0.15f*wscale}

* wire loads of the top
Cw_smp smp 0 {0.15f*wscale*wsample}
Cw_smpb smpb 0 {0.15f*wscale*wsample}
Cw_hp hp 0 {0.15f*wscale*wsample}
Cw_hn hn 0 {0.15f*wscale*wsample}
Cw_pump pump 0 {0.15f*wscale}
Cw_pumpb pumpb 0 {0.15f*wscale}
Cw_late late 0 {0.15f*wscale}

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
