.subckt sampler vdd vss vp vn smp smpb hp hn
.param ron=500 chold=20f

Bswp vp hp i = v(vp,hp)/ron*(0.5+0.5*tanh(20*(v(smp,vss)/v(vdd,vss)-0.5)))
Bswn vn hn i = v(vn,hn)/ron*(0.5+0.5*tanh(20*(v(smp,vss)/v(vdd,vss)-0.5)))
Chp hp vss {chold*cspread}
Chn hn vss {chold*cspread}
Rhp hp vss 1e12
Rhn hn vss 1e12
Csmp smp vss 0.5f
Csmpb smpb vss 0.5f
.ends sampler
