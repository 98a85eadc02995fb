.subckt lockdet vdd vss hp hn clk en ib inwin

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nbias_off ib enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: pulls the bias gate to vss against the 10 uA input when disabled

* tail and threshold currents
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: 10 uA at 1.25 uA a fin
Ntail_p tail_p ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 5 uA, the same core as gmpump
Ntail_n tail_n ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as the p side
Nthresh_high high ib vss vss nmos_lvt l=21n nfin=3 $ 3 fins: 3.75 uA threshold, about 0.3 V of hp - hn, half the linear range
Nthresh_low low ib vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as the high side

* degenerated input pair, as in gmpump
Npair_p load_p hp tail_p vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as gmpump, so both see the same hold load
Npair_n load_n hn tail_n vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the p side
Rdegen tail_p tail_n {250k*rspread}
Nload_p load_p load_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: mirror reference
Nload_n load_n load_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as the p side

* current copies
Ncopy_p copy_p load_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: 1:1 copy of the hp side
Ncopy_n copy_n load_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: 1:1 copy of the hn side
Ncopy_p_diode copy_p copy_p vss vss nmos_lvt l=21n nfin=4 $ 4 fins: turns the hp copy round
Ncopy_n_diode copy_n copy_n vss vss nmos_lvt l=21n nfin=4 $ 4 fins: turns the hn copy round

* high when hp - hn is above the threshold
Nhigh_src high load_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: hp side current
Nhigh_snk high copy_n vss vss nmos_lvt l=21n nfin=4 $ 4 fins: hn side current

* low when hp - hn is below minus the threshold
Nlow_src low load_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: hn side current
Nlow_snk low copy_p vss vss nmos_lvt l=21n nfin=4 $ 4 fins: hp side current

* window and latch
Nwin_p1 win high win_mid vdd pmos_lvt l=21n nfin=2 $ 2 fins: nor gate, small load on the comparison nodes
Nwin_p2 win_mid low vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: nor gate
Nwin_n1 win high vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor gate
Nwin_n2 win low vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor gate
xlatch vss vdd clk win outside DFFHQNx1_ASAP7_75t_R
Nout_p1 inwin outside out_mid vdd pmos_lvt l=21n nfin=4 $ 4 fins: nor gate drives the 3 fF control wire and a logic input
Nout_p2 out_mid enb vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as above
Nout_n1 inwin outside vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up
Nout_n2 inwin enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up

* wire loads
Cw_enb enb vss {0.15f*wscale}
Cw_tail_p tail_p vss {0.15f*wscale}
Cw_tail_n tail_n vss {0.15f*wscale}
Cw_load_p load_p vss {0.15f*wscale}
Cw_load_n load_n vss {0.15f*wscale}
Cw_copy_p copy_p vss {0.15f*wscale}
Cw_copy_n copy_n vss {0.15f*wscale}
Cw_high high vss {0.15f*wscale}
Cw_low low vss {0.15f*wscale}
Cw_win win vss {0.15f*wscale}
Cw_win_mid win_mid vss {0.15f*wscale}
Cw_outside outside vss {0.15f*wscale}
Cw_out_mid out_mid vss {0.15f*wscale}
.ends lockdet
