.subckt tapbuf vdd vss ip in op on

* input inverters
Nfirst_up_p mid_n ip vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: light load on the ring tap
Nfirst_down_p mid_n ip vss vss nmos_lvt l=21n nfin=2 $ 2 fins: light load on the ring tap
Nfirst_up_n mid_p in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as the p side
Nfirst_down_n mid_p in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the p side

* output inverters, stacked pairs for a slow edge
Nsecond_up_p op mid_n stack_up_p vdd pmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: slow edge for the sampler gain, 0.6 V/rad near 5 GHz into the 2 fF net alone
Nsecond_up_p2 stack_up_p mid_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack
Nsecond_down_p op mid_n stack_down_p vss nmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: as the pull-up
Nsecond_down_p2 stack_down_p mid_n vss vss nmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack
Nsecond_up_n on mid_p stack_up_n vdd pmos_lvt l=21n nfin=1 $ 1 fin: as the p side
Nsecond_up_n2 stack_up_n mid_p vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as the p side
Nsecond_down_n on mid_p stack_down_n vss nmos_lvt l=21n nfin=1 $ 1 fin: as the p side
Nsecond_down_n2 stack_down_n mid_p vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the p side

* wire loads
Cw_mid_p mid_p vss {0.15f*wscale}
Cw_mid_n mid_n vss {0.15f*wscale}
Cw_stack_up_p stack_up_p vss {0.15f*wscale}
Cw_stack_down_p stack_down_p vss {0.15f*wscale}
Cw_stack_up_n stack_up_n vss {0.15f*wscale}
Cw_stack_down_n stack_down_n vss {0.15f*wscale}
.ends tapbuf
