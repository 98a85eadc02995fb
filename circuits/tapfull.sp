.subckt tapfull vdd vss ip in op on

* input inverters, the same ring load as tapbuf
Nfirst_up_p mid_n ip vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: light load on the ring tap, equal to the sampler's tap buffer
Nfirst_down_p mid_n ip vss vss nmos_lvt l=21n nfin=2 $ 2 fins: light load on the ring tap, equal to the sampler's tap buffer
Nfirst_up_n mid_p in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as the p side
Nfirst_down_n mid_p in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the p side

* output inverters, full swing
Nsecond_up_p op mid_n vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: edge near 7 ps into the 2 fF tap net and the divider's clock gates
Nsecond_down_p op mid_n vss vss nmos_lvt l=21n nfin=6 $ 6 fins: equal to the pull-up, so the duty cycle holds
Nsecond_up_n on mid_p vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: as the p side
Nsecond_down_n on mid_p vss vss nmos_lvt l=21n nfin=6 $ 6 fins: as the p side

* wire loads
Cw_mid_p mid_p vss {0.15f*wscale}
Cw_mid_n mid_n vss {0.15f*wscale}
.ends tapfull
