.subckt lockdet vdd vss csrc csnk clk en ib inwin

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nbias_off ib enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: pulls the bias gate to vss against the 10 uA input when disabled

* threshold currents from the bias
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: 10 uA at 1.25 uA a fin
Nthresh_high high ib thresh_high_mid vss nmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: about 0.6 uA, near half of the copies' full difference
Nthresh_high2 thresh_high_mid ib vss vss nmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack
Nthresh_ref thresh_ref ib vss vss nmos_lvt l=21n nfin=1 $ 1 fin: 1.25 uA into the pmos threshold mirror
Nthresh_diode thresh_ref thresh_ref vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: pmos threshold reference
Nthresh_low low thresh_ref thresh_low_mid vdd pmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: as the high side, from the pmos reference
Nthresh_low2 thresh_low_mid thresh_ref vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack

* high when the pump's source leg outruns its sink leg
Nhigh_src high_src_mid csrc vdd vdd pmos_slvt l=21n nfin=5 $ 5 fins slvt in a stack of two: copy of the pump's base source leg
Nhigh_src2 high csrc high_src_mid vdd pmos_slvt l=21n nfin=5 $ 5 fins slvt: second device of the stack
Nhigh_snk high csnk high_snk_mid vss nmos_lvt l=21n nfin=5 $ 5 fins in a stack of two: copy of the pump's base sink leg
Nhigh_snk2 high_snk_mid csnk vss vss nmos_lvt l=21n nfin=5 $ 5 fins: second device of the stack

* low falls when the sink leg outruns the source leg
Nlow_src low_src_mid csrc vdd vdd pmos_slvt l=21n nfin=5 $ 5 fins slvt in a stack of two: as the high side
Nlow_src2 low csrc low_src_mid vdd pmos_slvt l=21n nfin=5 $ 5 fins slvt: second device of the stack
Nlow_snk low csnk low_snk_mid vss nmos_lvt l=21n nfin=5 $ 5 fins in a stack of two: as the high side
Nlow_snk2 low_snk_mid csnk vss vss nmos_lvt l=21n nfin=5 $ 5 fins: second device of the stack

* window and latch
Nlow_inv_p low_b low vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: turns the low node to the nor's sense
Nlow_inv_n low_b low vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwin_p1 win high win_mid vdd pmos_lvt l=21n nfin=2 $ 2 fins: nor gate, small load on the comparison nodes
Nwin_p2 win_mid low_b vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: nor gate
Nwin_n1 win high vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor gate
Nwin_n2 win low_b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor gate
xlatch vss vdd clk win outside DFFHQNx1_ASAP7_75t_R
Nout_p1 inwin outside out_mid vdd pmos_lvt l=21n nfin=4 $ 4 fins: nor gate drives the 3 fF control wire and a logic input
Nout_p2 out_mid enb vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as above
Nout_n1 inwin outside vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up
Nout_n2 inwin enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up

* wire loads
Cw_enb enb vss {0.15f*wscale}
Cw_thresh_ref thresh_ref vss {0.15f*wscale}
Cw_high_src_mid high_src_mid vss {0.15f*wscale}
Cw_high_snk_mid high_snk_mid vss {0.15f*wscale}
Cw_low_src_mid low_src_mid vss {0.15f*wscale}
Cw_low_snk_mid low_snk_mid vss {0.15f*wscale}
Cw_high high vss {0.15f*wscale}
Cw_thresh_high_mid thresh_high_mid vss {0.15f*wscale}
Cw_thresh_low_mid thresh_low_mid vss {0.15f*wscale}
Cw_low low vss {0.15f*wscale}
Cw_low_b low_b vss {0.15f*wscale}
Cw_win win vss {0.15f*wscale}
Cw_win_mid win_mid vss {0.15f*wscale}
Cw_outside outside vss {0.15f*wscale}
Cw_out_mid out_mid vss {0.15f*wscale}
.ends lockdet
