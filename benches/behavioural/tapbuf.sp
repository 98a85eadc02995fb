.subckt tapbuf vdd vss ip in op on

* 10 ps edges, then a 200 ohm driver so the sampler cannot pull the tap
Bop op_int vss v = v(vdd,vss)/2*(1+tanh(10*v(ip,in)/v(vdd,vss)))
Bon on_int vss v = v(vdd,vss)/2*(1-tanh(10*v(ip,in)/v(vdd,vss)))
Rop_slew op_int op_rc 1k
Ron_slew on_int on_rc 1k
Cop_slew op_rc vss 10f
Con_slew on_rc vss 10f
Bop_drive op_drive vss v = v(op_rc)
Bon_drive on_drive vss v = v(on_rc)
Rop op_drive op 200
Ron on_drive on 200
Cip ip vss 0.5f
Cin in vss 0.5f
.ends tapbuf
