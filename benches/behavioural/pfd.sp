.subckt pfd vdd vss ref fb en dz0 dz1 up dn upd dnd
.param glatch=0.1m clatch=1f

* edge pulses of about 40 ps on rising ref and fb
* fb_rc starts high because the loop bench starts fb at its idle high level with uic
Bref_a ref_a vss v = 0.5+0.5*tanh(20*(v(ref,vss)/v(vdd,vss)-0.5))
Rref_d ref_a ref_rc 10k
Cref_d ref_rc vss 6f
Bref_set ref_set vss v = v(ref_a)*(1-(0.5+0.5*tanh(20*(v(ref_rc)-0.5))))
Bfb_a fb_a vss v = 0.5+0.5*tanh(20*(v(fb,vss)/v(vdd,vss)-0.5))
Rfb_d fb_a fb_rc 10k
Cfb_d fb_rc vss 6f ic=1
Bfb_set fb_set vss v = v(fb_a)*(1-(0.5+0.5*tanh(20*(v(fb_rc)-0.5))))

* set-reset latches, state 0 to 1, bistable while neither input is active
* the state time constant is 10 ps because trap rings on a 1 ps state at 3 to 4 ps steps
Bup_q vss up_q i = glatch*((1-v(ref_set))*(1-v(reset))*((0.5+0.5*tanh(10*(v(up_q)-0.5)))-v(up_q)) + v(ref_set)*(1-v(up_q)) - v(reset)*v(up_q))
Cup_q up_q vss {clatch}
Rup_q up_q vss 1e12
Bdn_q vss dn_q i = glatch*((1-v(fb_set))*(1-v(reset))*((0.5+0.5*tanh(10*(v(dn_q)-0.5)))-v(dn_q)) + v(fb_set)*(1-v(dn_q)) - v(reset)*v(dn_q))
Cdn_q dn_q vss {clatch}
Rdn_q dn_q vss 1e12
Bboth both vss v = (0.5+0.5*tanh(20*(v(up_q)-0.5)))*(0.5+0.5*tanh(20*(v(dn_q)-0.5)))
Rboth both both_rc 10k
Cboth both_rc vss 8f
Breset reset vss v = 0.5+0.5*tanh(20*(v(both_rc)-0.5))

* dead zone: first-order lags whose 50 % delay is the selected width
Bdz0 dz0_on vss v = 0.5+0.5*tanh(20*(v(dz0,vss)/v(vdd,vss)-0.5))
Bdz1 dz1_on vss v = 0.5+0.5*tanh(20*(v(dz1,vss)/v(vdd,vss)-0.5))
Bwidth width vss v = 60e-12+20e-12*v(dz0_on)+v(dz1_on)*(340e-12+180e-12*v(dz0_on))
Bup_lag vss up_lag i = clatch*(v(up_q)-v(up_lag))*0.693/v(width)
Cup_lag up_lag vss {clatch}
Rup_lag up_lag vss 1e12
Bdn_lag vss dn_lag i = clatch*(v(dn_q)-v(dn_lag))*0.693/v(width)
Cdn_lag dn_lag vss {clatch}
Rdn_lag dn_lag vss 1e12
Rwidth width vss 1meg
Ben en_on vss v = 0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5))
Bup up_int vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(up_q)-0.5)))*(0.5+0.5*tanh(20*(v(up_lag)-0.5)))*v(en_on)
Bdn dn_int vss v = v(vdd,vss)*(0.5+0.5*tanh(20*(v(dn_q)-0.5)))*(0.5+0.5*tanh(20*(v(dn_lag)-0.5)))*v(en_on)
Rup up_int up 500
Rdn dn_int dn 500
Rupd up_int upd 1k
Rdnd dn_int dnd 1k
Cref ref vss 0.5f
Cfb fb vss 0.5f
.ends pfd
