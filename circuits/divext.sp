.subckt divext vdd vss mo3 ext mi2

* mi2 = mo3 and not ext (active low)
Nmo3b_up mo3b mo3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: mo3 changes at an eighth of the input rate or less
Nmo3b_dn mo3b mo3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nmi2_up_ext mi2_mid ext vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: stacked pair drives the mi input of cell 2
Nmi2_up_mo mi2 mo3b mi2_mid vdd pmos_lvt l=21n nfin=2 $ 2 fins: stacked pair drives the mi input of cell 2
Nmi2_dn_ext mi2 ext vss vss nmos_lvt l=21n nfin=1 $ 1 fin: parallel pull-downs
Nmi2_dn_mo mi2 mo3b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: parallel pull-downs

* wire loads
Cw_mo3b mo3b vss {0.15f*wscale}
Cw_mi2_mid mi2_mid vss {0.15f*wscale}
.ends divext
