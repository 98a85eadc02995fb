.subckt fllpump vdd vss up dn en ib out
.param icp=20u

Bout vss out i = icp*(0.5+0.5*tanh(20*(v(up,vss)/v(vdd,vss)-0.5))-0.5-0.5*tanh(20*(v(dn,vss)/v(vdd,vss)-0.5)))*(0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
Rib ib vss 35k
Cup up vss 0.5f
Cdn dn vss 0.5f
.ends fllpump
