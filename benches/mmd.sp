* multi-modulus divider clocked from its full-swing tap buffer
.param fin=5g tedge=20p delay=50p p0v=0 p1v=0 p2v=0 p3v=0 extv=0

Vdd_mmd vdd_mmd 0 {vdd}
Vdd_tap vdd_tap 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* ring nodes from kit inverters
Vring_p ring_p_source 0 pulse({vdd} 0 {delay} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vring_n ring_n_source 0 pulse(0 {vdd} {delay} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
xring_p 0 vdd_logic ring_p_source ring_p INVx2_ASAP7_75t_R
xring_n 0 vdd_logic ring_n_source ring_n INVx2_ASAP7_75t_R
* the inverters carry only the tap buffer, because with the ring node's load added a kit inverter
* ends trap runs at ff_cold with a time step too small

* tap buffer and tap nets
xtap vdd_tap 0 ring_p ring_n ck ck_n tapfull
Cstated_ck ck 0 {2f*wscale}
Cstated_ck_n ck_n 0 {2f*wscale}

* program bits
Rp0 p0_source p0 10k
Cstated_p0 p0 0 {3f*wscale}
Rp1 p1_source p1 10k
Cstated_p1 p1 0 {3f*wscale}
Rp2 p2_source p2 10k
Cstated_p2 p2 0 {3f*wscale}
Rp3 p3_source p3 10k
Cstated_p3 p3 0 {3f*wscale}
Rext ext_source ext 10k
Cstated_ext ext 0 {3f*wscale}

xdut vdd_mmd 0 ck p0 p1 p2 p3 ext fb cnt mmd

* pfd and band counter clock pins
xfb_load 0 vdd_logic fb fb_load INVxp67_ASAP7_75t_R
xcnt_load 0 vdd_logic cnt cnt_load INVxp67_ASAP7_75t_R
