.subckt lockdet vdd vss hp hn clk en ib inwin

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nbias_off ib enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: pulls the bias gate to vss against the 10 uA input when disabled

* tail and threshold currents
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: 10 uA at 1.25 uA a fin
Ntail_p tail_p ib tail_p_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: 5 uA, the same core as gmpump
Ntail_p2 tail_p_mid ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Ntail_n tail_n ib tail_n_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: as the p side
Ntail_n2 tail_n_mid ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Nthresh_high high ib thresh_high_mid vss nmos_lvt l=21n nfin=6 $ 6 fins in a stack of two: 3.75 uA threshold; every current of the comparison has four times the area of single 3- and 4-fin devices, because their offsets moved a window edge by about 90 mV of hp - hn for one sigma
Nthresh_high2 thresh_high_mid ib vss vss nmos_lvt l=21n nfin=6 $ 6 fins: second device of the stack
Nthresh_low low ib thresh_low_mid vss nmos_lvt l=21n nfin=7 $ 7 fins in a stack of two: 4.375 uA, a wider window on the late-ring side, where the lock point lies at the top of the vctrl window; 5 uA left the window open past -60 ps
Nthresh_low2 thresh_low_mid ib vss vss nmos_lvt l=21n nfin=7 $ 7 fins: second device of the stack

* degenerated input pair, as in gmpump
Npair_p load_p hp tail_p vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as gmpump, so both see the same hold load
Npair_n load_n hn tail_n vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the p side
Rdegen tail_p tail_n {250k*rspread}
Nload_p load_p load_p load_p_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: mirror reference
Nload_p2 load_p_mid load_p vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Nload_n load_n load_n load_n_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: as the p side
Nload_n2 load_n_mid load_n vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* current copies
Ncopy_p copy_p load_p copy_p_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: 1:1 copy of the hp side
Ncopy_p2 copy_p_mid load_p vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Ncopy_n copy_n load_n copy_n_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: 1:1 copy of the hn side
Ncopy_n2 copy_n_mid load_n vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Ncopy_p_diode copy_p copy_p copy_p_diode_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: turns the hp copy round
Ncopy_p_diode2 copy_p_diode_mid copy_p vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Ncopy_n_diode copy_n copy_n copy_n_diode_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: turns the hn copy round
Ncopy_n_diode2 copy_n_diode_mid copy_n vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* high when hp - hn is above the threshold
Nhigh_src high load_p high_src_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: hp side current
Nhigh_src2 high_src_mid load_p vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Nhigh_snk high copy_n high_snk_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: hn side current
Nhigh_snk2 high_snk_mid copy_n vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* low when hp - hn is below minus the threshold
Nlow_src low load_n low_src_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: hn side current
Nlow_src2 low_src_mid load_n vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Nlow_snk low copy_p low_snk_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: hp side current
Nlow_snk2 low_snk_mid copy_p vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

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
Cw_tail_p_mid tail_p_mid vss {0.15f*wscale}
Cw_tail_n_mid tail_n_mid vss {0.15f*wscale}
Cw_thresh_high_mid thresh_high_mid vss {0.15f*wscale}
Cw_thresh_low_mid thresh_low_mid vss {0.15f*wscale}
Cw_load_p_mid load_p_mid vss {0.15f*wscale}
Cw_load_n_mid load_n_mid vss {0.15f*wscale}
Cw_copy_p_mid copy_p_mid vss {0.15f*wscale}
Cw_copy_n_mid copy_n_mid vss {0.15f*wscale}
Cw_copy_p_diode_mid copy_p_diode_mid vss {0.15f*wscale}
Cw_copy_n_diode_mid copy_n_diode_mid vss {0.15f*wscale}
Cw_high_src_mid high_src_mid vss {0.15f*wscale}
Cw_high_snk_mid high_snk_mid vss {0.15f*wscale}
Cw_low_src_mid low_src_mid vss {0.15f*wscale}
Cw_low_snk_mid low_snk_mid vss {0.15f*wscale}
.ends lockdet
