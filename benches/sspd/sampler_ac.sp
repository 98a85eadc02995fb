* sampler tracking with smp held high and its real hold loads

* the operating point at ff_cold fails with the default gmin of 1e-12 and converges with a smaller one
.option gmin=1e-15

vdd vdd 0 {vdd}
vdd_front vdd_front 0 {vdd}
vdd_back vdd_back 0 {vdd}

* switch gates from kit inverters on static inputs
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
xsmp 0 vdd low_src smp INVx2_ASAP7_75t_R
xsmpb 0 vdd high_src smpb INVx2_ASAP7_75t_R

Vvp vp 0 dc {vdd/2} ac 1
Vvn vn 0 dc {vdd/2}
xsampler vdd_front 0 vp vn smp smpb hp hn sampler
xgmpump vdd_back 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out csrc csnk gmpump
xlockdet vdd_back 0 csrc csnk pumpb en ib_det inwin lockdet
Vout out 0 {vdd/2}
Cinwin inwin 0 {3f*wscale}

* static bits through 10 kohm to a rail, middle trim code
Rpump pump vdd 10k
Rpumpb pumpb 0 10k
Ren en vdd 10k
Rt0 t0 0 10k
Rt1 t1 0 10k
Rt2 t2 0 10k
Rt3 t3 vdd 10k

* bias stand-in
Ibias_ref bias_gate 0 10u
Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4
Nbias_gm ib_gm bias_gate vdd vdd pmos_lvt l=21n nfin=4
Nbias_det ib_det bias_gate vdd vdd pmos_lvt l=21n nfin=4
.nodeset v(bias_gate)={vdd-0.3}
