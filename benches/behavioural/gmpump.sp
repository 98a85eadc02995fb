.subckt gmpump vdd vss hp hn pump pumpb en ib t0 t1 t2 t3 out csrc csnk
.param gm=10u vlin=0.15

* trim code 1000 gives gm, each lsb adds gm/16
Bout out vss i = gm*(0.5+(v(t0,vss)+2*v(t1,vss)+4*v(t2,vss)+8*v(t3,vss))/v(vdd,vss)/16)*vlin*tanh(v(hp,hn)/vlin)*(0.5+0.5*tanh(20*(v(pump,vss)/v(vdd,vss)-0.5)))*(0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
Rib ib vss 35k

* leg gates as a difference voltage equal to hp - hn, for the behavioural lockdet
Bcsrc csrc_int vss v = v(vdd,vss)/2+0.5*v(hp,hn)
Bcsnk csnk_int vss v = v(vdd,vss)/2-0.5*v(hp,hn)
Rcsrc csrc_int csrc 1k
Rcsnk csnk_int csnk 1k
Chp hp vss 0.3f
Chn hn vss 0.3f
.ends gmpump
