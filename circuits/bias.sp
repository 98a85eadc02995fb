.subckt bias vdd vss en ib_gm ib_fll ib_buf ib_det vmid

* enable
Nenb enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: drives four small gates
Npenb enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: drives four small gates
Npoff vbp en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the pmos mirror off while en is low
Nnoff vbn enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the nmos side off while en is low

* constant-gm core
Nm1a vbn vbn m1s vss nmos_lvt l=21n nfin=8 $ 8 fins: 1.25 uA a fin, moderate inversion (gm/ID about 20)
Nm1b m1s vbn vss vss nmos_lvt l=21n nfin=8 $ 8 fins: stacked with Nm1a for 42 nm length
Nm2a vbp vbn m2s vss nmos_lvt l=21n nfin=32 $ 32 fins: 4x Nm1a, sets gm = ln4 / Rgm
Nm2b m2s vbn ns vss nmos_lvt l=21n nfin=32 $ 32 fins: stacked with Nm2a
Rgm ns vss {6.0k*rspread}
Np1a vbn vbp p1s vdd pmos_lvt l=21n nfin=12 $ 12 fins: 0.8 uA a fin, keeps the stack under 0.35 V
Np1b p1s vbp vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: stacked with Np1a
Np2a vbp vbp p2s vdd pmos_lvt l=21n nfin=12 $ 12 fins: diode, matches Np1a
Np2b p2s vbp vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: stacked with Np2a

* start-up
Npsta st enb psa vdd pmos_rvt l=21n nfin=1 $ 1 fin rvt, three in series: weak pull-up
Npstb psa enb psb vdd pmos_rvt l=21n nfin=1 $ 1 fin rvt: second of the weak pull-up stack
Npstc psb enb vdd vdd pmos_rvt l=21n nfin=1 $ 1 fin rvt: third of the weak pull-up stack
Nsense st vbn vss vss nmos_lvt l=21n nfin=8 $ 8 fins: holds st near 50 mV against the pull-up at the running vbn
Nstoff st enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the start-up off while en is low
Nkick vbp st vss vss nmos_rvt l=21n nfin=1 $ 1 fin rvt: stays off with st up to 0.25 V, and enough to pull vbp down from vdd

* outputs, one copy of the diode stack each
Nogma ib_gm vbp ogm vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2a
Nogmb ogm vbp vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2b
Nofla ib_fll vbp ofl vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2a
Noflb ofl vbp vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2b
Nobua ib_buf vbp obu vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2a
Nobub obu vbp vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2b
Nodea ib_det vbp ode vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2a
Nodeb ode vbp vdd vdd pmos_lvt l=21n nfin=12 $ 12 fins: copy of Np2b

* preset divider at 0.43 of vdd, so that lock points within half a band step of vmid keep the fine-tuning slope near its peak
Nptop top enb vdd vdd pmos_lvt l=21n nfin=24 $ 24 fins: Ron near 300 ohm, matched to Nbot
Rtop top vmid {6.84k*rspread}
Rbot vmid bot {5.16k*rspread}
Nbot bot en vss vss nmos_lvt l=21n nfin=18 $ 18 fins: Ron near 300 ohm, matched to Nptop

Cw_enb enb vss {0.15f*wscale}
Cw_vbp vbp vss {0.15f*wscale}
Cw_vbn vbn vss {0.15f*wscale}
Cw_m1s m1s vss {0.15f*wscale}
Cw_m2s m2s vss {0.15f*wscale}
Cw_ns ns vss {0.15f*wscale}
Cw_p1s p1s vss {0.15f*wscale}
Cw_p2s p2s vss {0.15f*wscale}
Cw_st st vss {0.15f*wscale}
Cw_psa psa vss {0.15f*wscale}
Cw_psb psb vss {0.15f*wscale}
Cw_ogm ogm vss {0.15f*wscale}
Cw_ofl ofl vss {0.15f*wscale}
Cw_obu obu vss {0.15f*wscale}
Cw_ode ode vss {0.15f*wscale}
Cw_top top vss {0.15f*wscale}
Cw_bot bot vss {0.15f*wscale}
.ends bias
