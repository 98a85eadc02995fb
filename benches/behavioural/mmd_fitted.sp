.subckt mmd vdd vss ck p0 p1 p2 p3 ext fb cnt

* bench-only divider for the loop's settling run, fitted by benches/loop.py at its corner
* counts rising ck from the program bits as the transistor chain decodes them
* mmd_lag (set by the deck) is added so that fb follows ck by the transistor divider's delay
Bmodulus modulus vss v = (v(ext,vss)/v(vdd,vss) > 0.5) ? 8+floor(v(p0,vss)/v(vdd,vss)+0.5)+2*floor(v(p1,vss)/v(vdd,vss)+0.5)+4*floor(v(p2,vss)/v(vdd,vss)+0.5) : 16+floor(v(p0,vss)/v(vdd,vss)+0.5)+2*floor(v(p1,vss)/v(vdd,vss)+0.5)+4*floor(v(p2,vss)/v(vdd,vss)+0.5)+8*floor(v(p3,vss)/v(vdd,vss)+0.5)
Rmodulus modulus vss 1meg

* master-slave counters on rising ck, the master tracks while ck is low
Btrack track vss v = 0.5-0.5*tanh(30*(v(ck,vss)/v(vdd,vss)-0.3))
Bhold hold vss v = 0.5+0.5*tanh(30*(v(ck,vss)/v(vdd,vss)-0.7))
Bmaster vss master i = 1e-4*((v(slave)+1)*(0.5-0.5*tanh(20*(v(slave)+1.5-v(modulus)))) - v(master))*v(track)
Cmaster master vss 1f
Rmaster master vss 1e12
Bslave vss slave i = 1e-4*(v(master)-v(slave))*v(hold)
Cslave slave vss 1f
Rslave slave vss 1e12
Bmaster4 vss master4 i = 1e-4*((v(slave4)+1)*(0.5-0.5*tanh(20*(v(slave4)-2.5))) - v(master4))*v(track)
Cmaster4 master4 vss 1f
Rmaster4 master4 vss 1e12
Bslave4 vss slave4 i = 1e-4*(v(master4)-v(slave4))*v(hold)
Cslave4 slave4 vss 1f
Rslave4 slave4 vss 1e12

* fb rises as the count wraps to zero, after a first-order lag whose 50 % point is mmd_lag
Bfb_state fb_state vss v = 0.5+0.5*tanh(20*(v(modulus)/2-0.5-v(slave)))
Bfb_lag vss fb_lag i = 1f*(v(fb_state)-v(fb_lag))*0.693/mmd_lag
Cfb_lag fb_lag vss 1f ic=1
Rfb_lag fb_lag vss 1e12
Bfb fb_int vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(fb_lag)-0.5)))
Bcnt cnt_int vss v = v(vdd,vss)/2*(1+tanh(20*(1.5-v(slave4))))
Rfb fb_int fb 1k
Rcnt cnt_int cnt 1k

* input load of the first cell's clock devices
Cck ck vss 0.5f
.ends mmd
