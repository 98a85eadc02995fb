.subckt outbuf vdd vss ip in ib out

Bout out_int vss v = v(vdd,vss)/2*(1+tanh(10*v(ip,in)/v(vdd,vss)))
Rout out_int out 100
Rib ib vss 35k
Cip ip vss 0.5f
Cin in vss 0.5f
.ends outbuf
