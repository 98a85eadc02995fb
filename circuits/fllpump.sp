.subckt fllpump vdd vss up dn en ib out

* enable and switch drive
Nenb enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: drives two small gates
Npenb enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: drives two small gates
Nupa upb up upx vss nmos_lvt l=21n nfin=2 $ 2 fins: nand stack, edge under 15 ps into the switch gates
Nupb upx en vss vss nmos_lvt l=21n nfin=2 $ 2 fins: nand stack, as Nupa
Npupa upb up vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: nand pull-up
Npupb upb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: nand pull-up
Nupi upi upb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: drives the dump switch only
Npupi upi upb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: drives the dump switch only
Ndna dnb dn dnx vss nmos_lvt l=21n nfin=2 $ 2 fins: nand stack, as Nupa
Ndnb dnx en vss vss nmos_lvt l=21n nfin=2 $ 2 fins: nand stack, as Nupa
Npdna dnb dn vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: nand pull-up
Npdnb dnb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: nand pull-up
Ndni dni dnb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: drives the sink switch
Npdni dni dnb vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: drives the sink switch

* reference diode, 10 uA from the bias
Nref ib en nd vss nmos_lvt l=21n nfin=4 $ 4 fins: about 35 mV drop at 10 uA
Nda nd nd nds vss nmos_lvt l=21n nfin=8 $ 8 fins: 1.25 uA a fin, moderate inversion (gm/ID about 19) for a low Vdsat
Ndb nds nd vss vss nmos_lvt l=21n nfin=8 $ 8 fins: stacked with Nda for 42 nm length
Noff nd enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the mirror off while en is low

* pmos diode leg, 10 uA
Nla pd nd nls vss nmos_lvt l=21n nfin=8 $ 8 fins: copy of the reference stack
Nlb nls nd vss vss nmos_lvt l=21n nfin=8 $ 8 fins: copy of the reference stack
Nppa pd pd pps vdd pmos_lvt l=21n nfin=12 $ 12 fins: 0.8 uA a fin, moderate inversion (gm/ID about 19) so the source works with 0.15 V headroom
Nppb pps pd vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: stacked with Nppa for 42 nm length
Npoff pd en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the pmos mirror off while en is low

* source, 20 uA as two copies of the diode stack
Nps1a sp pd ps1 vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy 1 of the pmos diode stack
Nps1b ps1 pd vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy 1 of the pmos diode stack
Nps2a sp pd ps2 vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy 2 of the pmos diode stack
Nps2b ps2 pd vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy 2 of the pmos diode stack

* sink, 20 uA as two copies of the reference stack
Nk1a sn nd nk1 vss nmos_lvt l=21n nfin=8 $ 8 fins: copy 1 of the reference stack
Nk1b nk1 nd vss vss nmos_lvt l=21n nfin=8 $ 8 fins: copy 1 of the reference stack
Nk2a sn nd nk2 vss nmos_lvt l=21n nfin=8 $ 8 fins: copy 2 of the reference stack
Nk2b nk2 nd vss vss nmos_lvt l=21n nfin=8 $ 8 fins: copy 2 of the reference stack

* steering switches
Npsw out upb sp vdd pmos_rvt l=21n nfin=4 $ 4 fins rvt: low off leakage into out, 20 uA with out at 0.15 V
Npdump dumpn upi sp vdd pmos_lvt l=21n nfin=2 $ 2 fins: carries the idle source current
Nsw out dni sn vss nmos_rvt l=21n nfin=4 $ 4 fins rvt: low off leakage into out, 20 uA with out at vdd - 0.15 V
Ndump dumpp dnb sn vss nmos_lvt l=21n nfin=2 $ 2 fins: carries the idle sink current

* dump loads near mid-rail
Ndl dumpn dumpn vss vss nmos_lvt l=21n nfin=4 $ 4 fins: sits near 0.33 V at 20 uA
Npdl dumpp dumpp vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: sits about one Vsg below vdd at 20 uA

Cw_enb enb vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_upx upx vss {0.15f*wscale}
Cw_upi upi vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
Cw_dnx dnx vss {0.15f*wscale}
Cw_dni dni vss {0.15f*wscale}
Cw_nd nd vss {0.15f*wscale}
Cw_nds nds vss {0.15f*wscale}
Cw_nls nls vss {0.15f*wscale}
Cw_pd pd vss {0.15f*wscale}
Cw_pps pps vss {0.15f*wscale}
Cw_ps1 ps1 vss {0.15f*wscale}
Cw_ps2 ps2 vss {0.15f*wscale}
Cw_nk1 nk1 vss {0.15f*wscale}
Cw_nk2 nk2 vss {0.15f*wscale}
Cw_sp sp vss {0.15f*wscale}
Cw_sn sn vss {0.15f*wscale}
Cw_dumpn dumpn vss {0.15f*wscale}
Cw_dumpp dumpp vss {0.15f*wscale}
.ends fllpump
