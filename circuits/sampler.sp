.subckt sampler vdd vss vp vn smp smpb hp hn

* switches
Nswitch_p_n vp smp hp vss nmos_lvt l=21n nfin=8 $ 8 fins: with the pmos about 1.5 kohm at mid-rail at ss_hot, so Ron*Ch stays under 10 ps
Nswitch_p_p vp smpb hp vdd pmos_lvt l=21n nfin=8 $ 8 fins: matches the nmos so that their charge injection cancels
Nswitch_n_n vn smp hn vss nmos_lvt l=21n nfin=8 $ 8 fins: as the p side
Nswitch_n_p vn smpb hn vdd pmos_lvt l=21n nfin=8 $ 8 fins: as the p side

* hold capacitors
Chold_p hp vss {2.5f*cspread}
Chold_n hn vss {2.5f*cspread}

* wire loads
Cw_hp hp vss {0.15f*wscale*wsample}
Cw_hn hn vss {0.15f*wscale*wsample}
.ends sampler
