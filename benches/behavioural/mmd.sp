.subckt mmd vdd vss ck p0 p1 p2 p3 ext fb cnt
.param gtrack=1e-4 cstate=1f

* modulus from the program bits as the transistor chain decodes them
Bmodulus modulus vss v = (v(ext,vss)/v(vdd,vss) > 0.5) ? 8+floor(v(p0,vss)/v(vdd,vss)+0.5)+2*floor(v(p1,vss)/v(vdd,vss)+0.5)+4*floor(v(p2,vss)/v(vdd,vss)+0.5) : 16+floor(v(p0,vss)/v(vdd,vss)+0.5)+2*floor(v(p1,vss)/v(vdd,vss)+0.5)+4*floor(v(p2,vss)/v(vdd,vss)+0.5)+8*floor(v(p3,vss)/v(vdd,vss)+0.5)
Rmodulus modulus vss 1meg

* master-slave counters on rising ck, the master tracks while ck is low
* the two phases do not overlap, so a slow ck edge cannot race through
* the 1e12 ohm leaks give the states a dc path and lose 0.02 % in 200 ns
Btrack track vss v = 0.5-0.5*tanh(30*(v(ck,vss)/v(vdd,vss)-0.3))
Bhold hold vss v = 0.5+0.5*tanh(30*(v(ck,vss)/v(vdd,vss)-0.7))
Bmaster vss master i = gtrack*((v(slave)+1)*(0.5-0.5*tanh(20*(v(slave)+1.5-v(modulus)))) - v(master))*v(track)
Cmaster master vss {cstate}
Rmaster master vss 1e12
Bslave vss slave i = gtrack*(v(master)-v(slave))*v(hold)
Cslave slave vss {cstate}
Rslave slave vss 1e12
Bmaster4 vss master4 i = gtrack*((v(slave4)+1)*(0.5-0.5*tanh(20*(v(slave4)-2.5))) - v(master4))*v(track)
Cmaster4 master4 vss {cstate}
Rmaster4 master4 vss 1e12
Bslave4 vss slave4 i = gtrack*(v(master4)-v(slave4))*v(hold)
Cslave4 slave4 vss {cstate}
Rslave4 slave4 vss 1e12

* fb rises as the count wraps to zero
Bfb fb_int vss v = v(vdd,vss)/2*(1+tanh(20*(v(modulus)/2-0.5-v(slave))))
Bcnt cnt_int vss v = v(vdd,vss)/2*(1+tanh(20*(1.5-v(slave4))))
Rfb fb_int fb 1k
Rcnt cnt_int cnt 1k
Cck ck vss 0.5f
.ends mmd
