.subckt lockdet vdd vss csrc csnk clk en ib inwin
.param threshold=0.1

Bwin inwin_int vss v = v(vdd,vss)/2*(1-tanh(20*(sqrt(v(csrc,csnk)*v(csrc,csnk)+1e-4)-threshold)))*(0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
Rwin inwin_int inwin 1k
Rib ib vss 35k
Ccsrc csrc vss 0.3f
Ccsnk csnk vss 0.3f
.ends lockdet
