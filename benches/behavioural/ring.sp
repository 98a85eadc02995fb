.subckt ring vdd vss vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4
.param f_fast=6.0e9 band_step=0.012 kvco=1.6e9 cph=1e-12 grow=2e9

* quadrature core, amplitude held at one by the growth term
* kick is ignored because this core has no latched state
* a 10 ps current pulse at time zero starts the core at full amplitude
Bfreq freq vss v = f_fast/(1+band_step*(v(b0,vss)+2*v(b1,vss)+4*v(b2,vss)+8*v(b3,vss)+16*v(b4,vss))/v(vdd,vss)) + kvco*(v(vctrl,vss)-v(vdd,vss)/2)
Bx vss x i = cph*(-2*pi*v(freq)*v(y) + grow*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By vss y i = cph*(2*pi*v(freq)*v(x) + grow*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x vss {cph}
Cy y vss {cph}
Rx x vss 1e12
Ry y vss 1e12
Rfreq freq vss 1meg
Istart vss x pulse(0 0.1 0 1p 1p 10p 1)

* eight phases, 45 degrees apart
Bp1 p1_int vss v = v(vdd,vss)/2*(1+tanh(6*(v(x)*cos(0*pi/4)+v(y)*sin(0*pi/4))))
Bn1 n1_int vss v = v(vdd,vss)/2*(1-tanh(6*(v(x)*cos(0*pi/4)+v(y)*sin(0*pi/4))))
Bp2 p2_int vss v = v(vdd,vss)/2*(1-tanh(6*(v(x)*cos(1*pi/4)+v(y)*sin(1*pi/4))))
Bn2 n2_int vss v = v(vdd,vss)/2*(1+tanh(6*(v(x)*cos(1*pi/4)+v(y)*sin(1*pi/4))))
Bp3 p3_int vss v = v(vdd,vss)/2*(1+tanh(6*(v(x)*cos(2*pi/4)+v(y)*sin(2*pi/4))))
Bn3 n3_int vss v = v(vdd,vss)/2*(1-tanh(6*(v(x)*cos(2*pi/4)+v(y)*sin(2*pi/4))))
Bp4 p4_int vss v = v(vdd,vss)/2*(1-tanh(6*(v(x)*cos(3*pi/4)+v(y)*sin(3*pi/4))))
Bn4 n4_int vss v = v(vdd,vss)/2*(1+tanh(6*(v(x)*cos(3*pi/4)+v(y)*sin(3*pi/4))))
Rp1 p1_int p1 1k
Rn1 n1_int n1 1k
Rp2 p2_int p2 1k
Rn2 n2_int n2 1k
Rp3 p3_int p3 1k
Rn3 n3_int n3 1k
Rp4 p4_int p4 1k
Rn4 n4_int n4 1k

* ring vctrl gate load
Cvctrl vctrl vss 10f
.ends ring
