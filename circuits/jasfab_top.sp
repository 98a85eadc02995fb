.subckt jasfab_top vdd vss ref clk_out b0 b1 b2 b3 b4 t0 t1 t2 t3 dz0 dz1 p0 p1 p2 p3 ext en_bias en_sspd en_fll pre kick upd dnd inwin cnt

* oscillator and tap buffers
* only the sampler tap keeps the slow edge, and the dummy on stage 4 matches its load
xring vdd vss vctrl b0 b1 b2 b3 b4 kick ring_p1 ring_n1 ring_p2 ring_n2 ring_p3 ring_n3 ring_p4 ring_n4 ring
xtap_sample vdd vss ring_p1 ring_n1 tap1_p tap1_n tapbuf
xtap_divider vdd vss ring_p2 ring_n2 tap2_p tap2_n tapfull
xtap_output vdd vss ring_p3 ring_n3 tap3_p tap3_n tapfull
xtap_dummy vdd vss ring_p4 ring_n4 tap4_p tap4_n tapbuf

* sub-sampling path
xpulser vdd vss ref en_sspd smp smpb pump pumpb late pulser
xsampler vdd vss tap1_p tap1_n smp smpb hp hn sampler
xgmpump vdd vss hp hn pump pumpb en_sspd ib_gm t0 t1 t2 t3 lpf_out csrc csnk gmpump
xlockdet vdd vss csrc csnk late en_sspd ib_det inwin lockdet

* frequency helper
xmmd vdd vss tap2_p p0 p1 p2 p3 ext fb cnt mmd
xpfd vdd vss ref fb en_fll dz0 dz1 up dn upd dnd pfd
xfllpump vdd vss up dn en_fll ib_fll lpf_out fllpump

* filter, bias and output
xlpf vss lpf_out vctrl pre vmid lpf
xbias vdd vss en_bias ib_gm ib_fll ib_buf ib_det vmid bias
xoutbuf vdd vss tap3_p tap3_n ib_buf clk_out outbuf

* stated loads
Ctap1_p tap1_p vss {2f*wscale}
Ctap1_n tap1_n vss {2f*wscale}
Ctap2_p tap2_p vss {2f*wscale}
Ctap2_n tap2_n vss {2f*wscale}
Ctap3_p tap3_p vss {2f*wscale}
Ctap3_n tap3_n vss {2f*wscale}
Ctap4_p tap4_p vss {2f*wscale}
Ctap4_n tap4_n vss {2f*wscale}
Cvctrl vctrl vss {5f*wscale}
Cref ref vss {5f*wscale}

* control bits from the logic
Cb0 b0 vss {3f*wscale}
Cb1 b1 vss {3f*wscale}
Cb2 b2 vss {3f*wscale}
Cb3 b3 vss {3f*wscale}
Cb4 b4 vss {3f*wscale}
Ct0 t0 vss {3f*wscale}
Ct1 t1 vss {3f*wscale}
Ct2 t2 vss {3f*wscale}
Ct3 t3 vss {3f*wscale}
Cdz0 dz0 vss {3f*wscale}
Cdz1 dz1 vss {3f*wscale}
Cp0 p0 vss {3f*wscale}
Cp1 p1 vss {3f*wscale}
Cp2 p2 vss {3f*wscale}
Cp3 p3 vss {3f*wscale}
Cext ext vss {3f*wscale}
Cen_bias en_bias vss {3f*wscale}
Cen_sspd en_sspd vss {3f*wscale}
Cen_fll en_fll vss {3f*wscale}
Cpre pre vss {3f*wscale}
Ckick kick vss {3f*wscale}

* wire loads
Cw_smp smp vss {0.15f*wscale*wsample}
Cw_smpb smpb vss {0.15f*wscale*wsample}
Cw_hp hp vss {0.15f*wscale*wsample}
Cw_hn hn vss {0.15f*wscale*wsample}
Cw_pump pump vss {0.15f*wscale}
Cw_pumpb pumpb vss {0.15f*wscale}
Cw_late late vss {0.15f*wscale}
Cw_fb fb vss {0.15f*wscale}
Cw_up up vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_lpf_out lpf_out vss {0.15f*wscale}
Cw_vmid vmid vss {0.15f*wscale}
Cw_ib_gm ib_gm vss {0.15f*wscale}
Cw_ib_fll ib_fll vss {0.15f*wscale}
Cw_ib_buf ib_buf vss {0.15f*wscale}
Cw_ib_det ib_det vss {0.15f*wscale}
Cw_upd upd vss {0.15f*wscale}
Cw_dnd dnd vss {0.15f*wscale}
Cw_inwin inwin vss {0.15f*wscale}
Cw_cnt cnt vss {0.15f*wscale}
.ends jasfab_top
