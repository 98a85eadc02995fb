outbuf bench
.param fin=5g tedge=20p ringload=3.5f
.option method=trap

Vsupply vdd 0 {vdd}
Vdd_tap vdd_tap 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* ring nodes from kit inverters
Vring_p ring_p_source 0 pulse({vdd} 0 100p {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vring_n ring_n_source 0 pulse(0 {vdd} 100p {tedge} {tedge} {0.5/fin-tedge} {1/fin})
xring_p 0 vdd_logic ring_p_source ring_p INVx2_ASAP7_75t_R
xring_n 0 vdd_logic ring_n_source ring_n INVx2_ASAP7_75t_R
* the load slows the inverter edge to about the ring node's (13 ps from 20 to 80 % at tt, 18 ps at ss_hot)
Cring_p ring_p 0 {ringload*cspread}
Cring_n ring_n 0 {ringload*cspread}

* tap buffer and tap nets
xtap vdd_tap 0 ring_p ring_n ip in tapfull
Ctap_p ip 0 {2f*wscale}
Ctap_n in 0 {2f*wscale}

* bias with its other outputs on diode loads
Ren en vdd_bias 10k
Cen en 0 {3f*wscale}
xbias vdd_bias 0 en ib_gm ib_fll ib ib_det vmid bias
Nload_gm ib_gm ib_gm 0 0 nmos_lvt l=21n nfin=8
Nload_fll ib_fll ib_fll 0 0 nmos_lvt l=21n nfin=8
Nload_det ib_det ib_det 0 0 nmos_lvt l=21n nfin=8

xbuffer vdd 0 ip in ib out outbuf

* fabric clock-tree load
Cfabric_near out 0 {30f*wscale}
Rfabric out far {60*rspread}
Cfabric_far far 0 {120f*wscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam fin = 2.5g
reset
tran 2p 30n 0 2p
rusage time
wrdata outbuf_2g5.txt v(ip) v(in) v(far) i(vsupply) v(xbuffer.trim)
destroy all
alterparam fin = 5g
reset
tran 1p 25n 0 1p
rusage time
wrdata outbuf_5g0.txt v(ip) v(in) v(far) i(vsupply) v(xbuffer.trim)
.endc
.end
