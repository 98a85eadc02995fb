.subckt div23 vdd vss ci co mi mo p

* state flop, next q = not q or (m and p)
Nq_in_up_q q_in_top q vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: toggle path, cell 0 counts at 13 GHz at ff_cold with it
Nq_in_up_mo q_in_mid mo vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: swallow branch, same drive as the toggle branch
Nq_in_up_pb q_in_top pb q_in_mid vdd pmos_lvt l=21n nfin=2 $ 2 fins: in series with the mo device
Nq_in_up_ck q_in ci q_in_top vdd pmos_lvt l=21n nfin=2 $ 2 fins: clock device placed next to q_in so that input changes share less charge onto it
Nq_in_dn_q q_in q q_in_foot vss nmos_lvt l=21n nfin=2 $ 2 fins: toggle pull-down, as the pull-up
Nq_in_dn_mo q_in_foot mo vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the toggle pull-down
Nq_in_dn_pb q_in_foot pb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the toggle pull-down
Nq_pre_up q_pre ci vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: precharge has a whole clock phase, and a weak one limits the output glitch at the falling edge
Nq_pre_dn q_pre q_in q_pre_foot vss nmos_lvt l=21n nfin=2 $ 2 fins: evaluate stack, twice the precharge
Nq_pre_ck q_pre_foot ci vss vss nmos_lvt l=21n nfin=2 $ 2 fins: in series with the evaluate device
Nq_foot_up q_pre_foot ci vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the foot at vdd while the clock is low, so q_in rising at the falling edge takes no charge off q_pre
Nq_out_up q q_pre vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: q drives six gates
Nq_out_ck q ci q_out_foot vss nmos_lvt l=21n nfin=2 $ 2 fins: as the q pull-up
Nq_out_dn q_out_foot q_pre vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the q pull-up

* modulus flop, next m = not mi and not q
Nm_in_up_mi m_in_top mi vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: 3-high pull-up, as the state flop
Nm_in_up_q m_in_mid q m_in_top vdd pmos_lvt l=21n nfin=2 $ 2 fins: as the mi device
Nm_in_up_ck m_in ci m_in_mid vdd pmos_lvt l=21n nfin=2 $ 2 fins: as the mi device
Nm_in_dn_mi m_in mi vss vss nmos_lvt l=21n nfin=1 $ 1 fin: parallel pull-downs, either alone is enough
Nm_in_dn_q m_in q vss vss nmos_lvt l=21n nfin=1 $ 1 fin: parallel pull-downs, either alone is enough
Nm_pre_up m_pre ci vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: slow precharge, as in the state flop
Nm_pre_dn m_pre m_in m_pre_foot vss nmos_lvt l=21n nfin=2 $ 2 fins: as the state flop
Nm_pre_ck m_pre_foot ci vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the state flop
Nm_foot_up m_pre_foot ci vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as the state flop
Nm_out_up m m_pre vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: m drives one inverter
Nm_out_ck m ci m_out_foot vss nmos_lvt l=21n nfin=1 $ 1 fin: m drives one inverter
Nm_out_dn m_out_foot m_pre vss vss nmos_lvt l=21n nfin=1 $ 1 fin: m drives one inverter

* static outputs
Nco_up co q vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: clocks the next cell, eight clock gates and its wire
Nco_dn co q vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as the co pull-up
Nmo_up mo m vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: the previous cell's mi and this cell's swallow branch
Nmo_dn mo m vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the mo pull-up
Npb_up pb p vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static program bit
Npb_dn pb p vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static program bit

* wire loads
Cw_q q vss {0.15f*wscale}
Cw_q_in q_in vss {0.15f*wscale}
Cw_q_in_top q_in_top vss {0.15f*wscale}
Cw_q_in_mid q_in_mid vss {0.15f*wscale}
Cw_q_in_foot q_in_foot vss {0.15f*wscale}
Cw_q_pre q_pre vss {0.15f*wscale}
Cw_q_pre_foot q_pre_foot vss {0.15f*wscale}
Cw_q_out_foot q_out_foot vss {0.15f*wscale}
Cw_m m vss {0.15f*wscale}
Cw_m_in m_in vss {0.15f*wscale}
Cw_m_in_top m_in_top vss {0.15f*wscale}
Cw_m_in_mid m_in_mid vss {0.15f*wscale}
Cw_m_pre m_pre vss {0.15f*wscale}
Cw_m_pre_foot m_pre_foot vss {0.15f*wscale}
Cw_m_out_foot m_out_foot vss {0.15f*wscale}
Cw_pb pb vss {0.15f*wscale}
.ends div23
