* transconductor pump with its inputs and output held

* a 10 Gohm shunt on every node: at ff_cold with out at 0.15 V the gmin and source stepping
* found no operating point without it; at out it adds at most 60 pA to the leakage read
.option rshunt=1e10

.param pump_on=1 en=1 bit0=0 bit1=0 bit2=0 bit3=1 vout={vdd/2}

vdd vdd 0 {vdd}

* differential input about vdd/2
Vcm cm 0 {vdd/2}
Vdiff hp_src cm 0
Ehn hn_src cm hp_src cm -1
Rhp hp hp_src 10k
Rhn hn hn_src 10k

xgmpump vdd 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out csrc csnk gmpump
Vout out 0 {vout}

* static bits through 10 kohm to a rail
Rpump_high pump vdd {pump_on > 0.5 ? 10k : 1e12}
Rpump_low pump 0 {pump_on > 0.5 ? 1e12 : 10k}
Rpumpb_high pumpb vdd {pump_on > 0.5 ? 1e12 : 10k}
Rpumpb_low pumpb 0 {pump_on > 0.5 ? 10k : 1e12}
Ren_high en vdd {en > 0.5 ? 10k : 1e12}
Ren_low en 0 {en > 0.5 ? 1e12 : 10k}
Rt0_high t0 vdd {bit0 > 0.5 ? 10k : 1e12}
Rt0_low t0 0 {bit0 > 0.5 ? 1e12 : 10k}
Rt1_high t1 vdd {bit1 > 0.5 ? 10k : 1e12}
Rt1_low t1 0 {bit1 > 0.5 ? 1e12 : 10k}
Rt2_high t2 vdd {bit2 > 0.5 ? 10k : 1e12}
Rt2_low t2 0 {bit2 > 0.5 ? 1e12 : 10k}
Rt3_high t3 vdd {bit3 > 0.5 ? 10k : 1e12}
Rt3_low t3 0 {bit3 > 0.5 ? 1e12 : 10k}

* bias cell, started by the .nodeset lines of the bench
Ren_bias en_bias vdd 10k
xbias vdd 0 en_bias ib_gm ib_fll ib_buf ib_det vmid bias
Nload_fll ib_fll ib_fll 0 0 nmos_lvt l=21n nfin=8
Nload_buf ib_buf ib_buf 0 0 nmos_lvt l=21n nfin=2
Nload_det ib_det ib_det 0 0 nmos_lvt l=21n nfin=8
