.subckt lockdet vdd vss csrc csnk clk en ib inwin

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nbias_off ib enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: pulls the bias gate to vss against the 10 uA input when disabled

* threshold currents from a replica of the pump's tail and references
* the diode and the replica tail are stacks of four, so the threshold's mismatch stays under that of the copies
Nbias_diode ib ib bias_mid1 vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of four: 10 uA
Nbias_diode2 bias_mid1 ib bias_mid2 vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack
Nbias_diode3 bias_mid2 ib bias_mid3 vss nmos_lvt l=21n nfin=8 $ 8 fins: third device of the stack
Nbias_diode4 bias_mid3 ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: fourth device of the stack
Nreplica_tail replica_p ib replica_tail_mid1 vss nmos_lvt l=21n nfin=2 $ 2 fins in a stack of four: 2.5 uA, half the pump's tail
Nreplica_tail2 replica_tail_mid1 ib replica_tail_mid2 vss nmos_lvt l=21n nfin=2 $ 2 fins: second device of the stack
Nreplica_tail3 replica_tail_mid2 ib replica_tail_mid3 vss nmos_lvt l=21n nfin=2 $ 2 fins: third device of the stack
Nreplica_tail4 replica_tail_mid3 ib vss vss nmos_lvt l=21n nfin=2 $ 2 fins: fourth device of the stack
Nreplica_p replica_p replica_p replica_p_mid vdd pmos_lvt l=21n nfin=72 $ 72 fins in a stack of two: one pump reference at balance
Nreplica_p2 replica_p_mid replica_p vdd vdd pmos_lvt l=21n nfin=72 $ 72 fins: second device of the stack
Nreplica_copy replica_n replica_p replica_copy_mid vdd pmos_lvt l=21n nfin=36 $ 36 fins in a stack of two: half of it into the nmos replica
Nreplica_copy2 replica_copy_mid replica_p vdd vdd pmos_lvt l=21n nfin=36 $ 36 fins: second device of the stack
Nreplica_n replica_n replica_n replica_n_mid vss nmos_lvt l=21n nfin=36 $ 36 fins in a stack of two: the pump's sink reference density
Nreplica_n2 replica_n_mid replica_n vss vss nmos_lvt l=21n nfin=36 $ 36 fins: second device of the stack
Nthresh_high high replica_n thresh_high_mid vss nmos_lvt l=21n nfin=14 $ 14 fins in a stack of two: an edge where one side of the pair carries 0.85 of the tail, as 12 left 3.6 ps at ff_cold
Nthresh_high2 thresh_high_mid replica_n vss vss nmos_lvt l=21n nfin=14 $ 14 fins: second device of the stack
Nthresh_low low replica_p thresh_low_mid vdd pmos_lvt l=21n nfin=14 $ 14 fins in a stack of two: as the high side
Nthresh_low2 thresh_low_mid replica_p vdd vdd pmos_lvt l=21n nfin=14 $ 14 fins: second device of the stack

* high when the pump's source leg outruns its sink leg by the threshold
Nhigh_src high csrc high_src_mid vdd pmos_lvt l=21n nfin=10 $ 10 fins in a stack of two: twice the pump's base source leg, for the margin against mismatch
Nhigh_src2 high_src_mid csrc vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: second device of the stack
Nhigh_snk high csnk high_snk_mid vss nmos_lvt l=21n nfin=10 $ 10 fins in a stack of two: twice the pump's base sink leg
Nhigh_snk2 high_snk_mid csnk vss vss nmos_lvt l=21n nfin=10 $ 10 fins: second device of the stack

* low when the sink leg outruns the source leg by the threshold
Nlow_src low csrc low_src_mid vdd pmos_lvt l=21n nfin=10 $ 10 fins in a stack of two: as the high side
Nlow_src2 low_src_mid csrc vdd vdd pmos_lvt l=21n nfin=10 $ 10 fins: second device of the stack
Nlow_snk low csnk low_snk_mid vss nmos_lvt l=21n nfin=10 $ 10 fins in a stack of two: as the high side
Nlow_snk2 low_snk_mid csnk vss vss nmos_lvt l=21n nfin=10 $ 10 fins: second device of the stack

* window and latch
Nlow_inv_p low_b low vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: low is high inside the window, so it is turned for the nor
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
Cw_bias_mid1 bias_mid1 vss {0.15f*wscale}
Cw_bias_mid2 bias_mid2 vss {0.15f*wscale}
Cw_bias_mid3 bias_mid3 vss {0.15f*wscale}
Cw_replica_tail_mid1 replica_tail_mid1 vss {0.15f*wscale}
Cw_replica_tail_mid2 replica_tail_mid2 vss {0.15f*wscale}
Cw_replica_tail_mid3 replica_tail_mid3 vss {0.15f*wscale}
Cw_replica_p replica_p vss {0.15f*wscale}
Cw_replica_p_mid replica_p_mid vss {0.15f*wscale}
Cw_replica_copy_mid replica_copy_mid vss {0.15f*wscale}
Cw_replica_n replica_n vss {0.15f*wscale}
Cw_replica_n_mid replica_n_mid vss {0.15f*wscale}
Cw_thresh_high_mid thresh_high_mid vss {0.15f*wscale}
Cw_thresh_low_mid thresh_low_mid vss {0.15f*wscale}
Cw_high_src_mid high_src_mid vss {0.15f*wscale}
Cw_high_snk_mid high_snk_mid vss {0.15f*wscale}
Cw_low_src_mid low_src_mid vss {0.15f*wscale}
Cw_low_snk_mid low_snk_mid vss {0.15f*wscale}
Cw_high high vss {0.15f*wscale}
Cw_low low vss {0.15f*wscale}
Cw_low_b low_b vss {0.15f*wscale}
Cw_win win vss {0.15f*wscale}
Cw_win_mid win_mid vss {0.15f*wscale}
Cw_outside outside vss {0.15f*wscale}
Cw_out_mid out_mid vss {0.15f*wscale}
.ends lockdet
