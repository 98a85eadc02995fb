.subckt ringstage vdd vss ip in op on vctrl b0 b1 b2 b3 b4 kick

* main inverters
Npull_up_p op ip vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: ring about 0.3 mW at tt, large enough that its own drain load stays small against the fixed load
Npull_down_p op ip foot_p vss nmos_lvt l=21n nfin=12 $ 12 fins: matches the pull-up drive
Npull_up_n on in vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: as the p side
Npull_down_n on in foot_n vss nmos_lvt l=21n nfin=12 $ 12 fins: as the p side

* partial starving
Nfoot_fixed_p foot_p vdd vss vss nmos_lvt l=21n nfin=7 $ 7 fins: always on, sets the slow end of the fine range and keeps the stage running with vctrl at 0
Nfoot_tune_low_p foot_p vctrl vss vss nmos_slvt l=21n nfin=5 $ 5 fins slvt: conducts from the bottom of the vctrl window, where an lvt device alone left the slope 15 to 45 times below its peak
Nfoot_tune_high_p foot_p vctrl vss vss nmos_lvt l=21n nfin=5 $ 5 fins lvt: takes over higher up, so the two together keep the fine range about 1.25x and the band overlap above 50 % at ss_hot
Nfoot_fixed_n foot_n vdd vss vss nmos_lvt l=21n nfin=7 $ 7 fins: as the p side
Nfoot_tune_low_n foot_n vctrl vss vss nmos_slvt l=21n nfin=5 $ 5 fins slvt: as the p side
Nfoot_tune_high_n foot_n vctrl vss vss nmos_lvt l=21n nfin=5 $ 5 fins lvt: as the p side

* cross-coupled pair
Ncross_up_p op on vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: a quarter of the main drive, aligns the two sides without slowing them
Ncross_down_p op on vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as the cross pull-up
Ncross_up_n on op vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: as the p side
Ncross_down_n on op vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as the p side

* fixed load
Nload_low_p vss op vss vss nmos_lvt l=21n nfin=50 $ 50 fins: about 3 fF of gate while op is high, sets the top band and does not follow cspread
Nload_high_p vdd op vdd vdd pmos_lvt l=21n nfin=50 $ 50 fins: the same while op is low
Nload_low_n vss on vss vss nmos_lvt l=21n nfin=50 $ 50 fins: as the p side
Nload_high_n vdd on vdd vdd pmos_lvt l=21n nfin=50 $ 50 fins: as the p side

* kick
Nkick_down op kick vss vss nmos_lvt l=21n nfin=12 $ 12 fins: with the cross pull-down, overpowers the 12-fin pull-up while kick is high
Nkick_up on kick_b vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: overpowers the starved 12-fin pull-down while kick is high
Nkick_inv_up kick_b kick vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: drives the 12-fin kick gate in a few ps
Nkick_inv_down kick_b kick vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as the inverter pull-up

* band bank, p side
Cbank_p0 op bank_p0 {1.15f*cspread}
Cbank_p1 op bank_p1 {2.3f*cspread}
Cbank_p2 op bank_p2 {4.6f*cspread}
Cbank_p3 op bank_p3 {9.2f*cspread}
Cbank_p4 op bank_p4 {18.4f*cspread}
Nswitch_p0 bank_p0 b0 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: on-resistance times 1.15 fF well under a stage delay
Nswitch_p1 bank_p1 b1 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: binary with its capacitor
Nswitch_p2 bank_p2 b2 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: binary with its capacitor
Nswitch_p3 bank_p3 b3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: binary with its capacitor
Nswitch_p4 bank_p4 b4 vss vss nmos_lvt l=21n nfin=32 $ 32 fins: binary with its capacitor

* band bank, n side
Cbank_n0 on bank_n0 {1.15f*cspread}
Cbank_n1 on bank_n1 {2.3f*cspread}
Cbank_n2 on bank_n2 {4.6f*cspread}
Cbank_n3 on bank_n3 {9.2f*cspread}
Cbank_n4 on bank_n4 {18.4f*cspread}
Nswitch_n0 bank_n0 b0 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the p side
Nswitch_n1 bank_n1 b1 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as the p side
Nswitch_n2 bank_n2 b2 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: as the p side
Nswitch_n3 bank_n3 b3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the p side
Nswitch_n4 bank_n4 b4 vss vss nmos_lvt l=21n nfin=32 $ 32 fins: as the p side

* wire loads
Cw_foot_p foot_p vss {0.15f*wscale}
Cw_foot_n foot_n vss {0.15f*wscale}
Cw_kick_b kick_b vss {0.15f*wscale}
Cw_bank_p0 bank_p0 vss {0.15f*wscale}
Cw_bank_p1 bank_p1 vss {0.15f*wscale}
Cw_bank_p2 bank_p2 vss {0.15f*wscale}
Cw_bank_p3 bank_p3 vss {0.15f*wscale}
Cw_bank_p4 bank_p4 vss {0.15f*wscale}
Cw_bank_n0 bank_n0 vss {0.15f*wscale}
Cw_bank_n1 bank_n1 vss {0.15f*wscale}
Cw_bank_n2 bank_n2 vss {0.15f*wscale}
Cw_bank_n3 bank_n3 vss {0.15f*wscale}
Cw_bank_n4 bank_n4 vss {0.15f*wscale}
.ends ringstage
