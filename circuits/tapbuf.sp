.subckt tapbuf vdd vss ip in op on

* the ring's own edge is passed on by a degenerated stage with resistor loads, because at 5.0 GHz
* that edge is set mostly by the period and changes little with the corner; op follows ip through
* the stage driven from in
* the loads set the gain with the degeneration and 1/gm, and hold the output between about 0.17
* and 0.51 V, so the pump's pair is not driven far past its linear range while the sampler tracks

* p side
Namp_p op in source_p vss nmos_slvt l=21n nfin=32 $ 32 fins slvt: 1/gm well under the degeneration, about 0.2 mA at the crossing
Rdegen_p source_p vss {330*rspread}
Rup_p vdd op {1.38k*rspread}
Rdown_p op vss {3.5k*rspread}

* n side
Namp_n on ip source_n vss nmos_slvt l=21n nfin=32 $ 32 fins slvt: as the p side
Rdegen_n source_n vss {330*rspread}
Rup_n vdd on {1.38k*rspread}
Rdown_n on vss {3.5k*rspread}

* wire loads
Cw_source_p source_p vss {0.15f*wscale}
Cw_source_n source_n vss {0.15f*wscale}
.ends tapbuf
