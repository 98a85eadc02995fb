.subckt bias vdd vss en ib_gm ib_fll ib_buf ib_det vmid

Ben en_on vss v = 0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5))
Bgm vdd ib_gm i = 10u*v(en_on)
Bfll vdd ib_fll i = 10u*v(en_on)
Bbuf vdd ib_buf i = 10u*v(en_on)
Bdet vdd ib_det i = 10u*v(en_on)
Bmid mid_int vss v = v(vdd,vss)/2*v(en_on)
Rmid mid_int vmid 1k
.ends bias
