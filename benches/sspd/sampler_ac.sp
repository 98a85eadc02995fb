* sampler tracking with smp held high and its real hold loads

* the operating point at ff_cold fails with the default gmin of 1e-12 and converges with a smaller one
.option gmin=1e-15

* a 10 Gohm shunt on every node: at ss_hot with -40 C the gmin, source and transient stepping
* ended in NaN at the kit inverters without it; it moves f3db by under 0.01 %
.option rshunt=1e10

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
* lockdet loads csrc and csnk through its input gates alone (lines of the bench), because its
* flip-flop has no stable operating point with a static clock
Vout out 0 {vdd/2}

* static bits through 10 kohm to a rail, middle trim code
Rpump pump vdd 10k
Rpumpb pumpb 0 10k
Ren en vdd 10k
Rt0 t0 0 10k
Rt1 t1 0 10k
Rt2 t2 0 10k
Rt3 t3 vdd 10k

* bias cell, started by the .nodeset lines of the bench
Ren_bias en_bias vdd 10k
xbias vdd 0 en_bias ib_gm ib_fll ib_buf ib_det vmid bias
Nload_fll ib_fll ib_fll 0 0 nmos_lvt l=21n nfin=8
Nload_buf ib_buf ib_buf 0 0 nmos_lvt l=21n nfin=2
Nload_det ib_det ib_det 0 0 nmos_lvt l=21n nfin=8
