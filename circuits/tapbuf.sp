.subckt tapbuf vdd vss ip in op on

* input inverters
Nfirst_up_p mid_n ip vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: light load on the ring tap, equal to tapfull
Nfirst_down_p mid_n ip vss vss nmos_lvt l=21n nfin=2 $ 2 fins: light load on the ring tap, equal to tapfull
Nfirst_up_n mid_p in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as the p side
Nfirst_down_n mid_p in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the p side

* output inverters
* the pull-down is the wider so that op and on cross near vdd/2 under the sampler's load
Nsecond_up_p op mid_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: steep edge, about 45 mV/ps of hp - hn at 5.0 GHz and tt
Nsecond_down_p op mid_n vss vss nmos_lvt l=21n nfin=6 $ 6 fins: balances the slower first-stage fall
Nsecond_up_n on mid_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as the p side
Nsecond_down_n on mid_p vss vss nmos_lvt l=21n nfin=6 $ 6 fins: as the p side

* wire loads
Cw_mid_p mid_p vss {0.15f*wscale}
Cw_mid_n mid_n vss {0.15f*wscale}
.ends tapbuf
