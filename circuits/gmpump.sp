.subckt gmpump vdd vss hp hn pump pumpb en ib t0 t1 t2 t3 out

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nbias_off ib enb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: pulls the bias gate to vss against the 10 uA input when disabled

* tail currents, 5 uA each
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: 10 uA at 1.25 uA a fin
Ntail_p tail_p ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: half the diode, 5 uA
Ntail_n tail_n ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as the p side

* degenerated input pair
Npair_p load_p hp tail_p vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: weak inversion near mid-rail leaves the tail about 0.15 V
Npair_n load_n hn tail_n vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the p side
Rdegen tail_p tail_n {250k*rspread}
Nload_p load_p load_p vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: mirror reference, 16 units for the trim ratio (8 + code)/16
Nload_n load_n load_n vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: as the p side

* trim bits
Nt0b_p t0b t0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt0b_n t0b t0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt1b_p t1b t1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt1b_n t1b t1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt2b_p t2b t2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt2b_n t2b t2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt3b_p t3b t3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt3b_n t3b t3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic

* source legs from the hn side
Nsrc_base src load_n vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: the fixed half of the trim ratio
Nsrc_leg0 src_t0 load_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: trim bit 0
Nsrc_leg1 src_t1 load_n vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: trim bit 1
Nsrc_leg2 src_t2 load_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: trim bit 2
Nsrc_leg3 src_t3 load_n vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: trim bit 3
Nsrc_sw0 src t0b src_t0 vdd pmos_lvt l=21n nfin=1 $ 1 fin: leg switch, as its leg
Nsrc_sw1 src t1b src_t1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: leg switch, as its leg
Nsrc_sw2 src t2b src_t2 vdd pmos_lvt l=21n nfin=4 $ 4 fins: leg switch, as its leg
Nsrc_sw3 src t3b src_t3 vdd pmos_lvt l=21n nfin=8 $ 8 fins: leg switch, as its leg

* sink legs from the hp side, turned round by an nmos mirror
Nsnk_base snk_ref load_p vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: the fixed half of the trim ratio
Nsnk_leg0 snk_t0 load_p vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: trim bit 0
Nsnk_leg1 snk_t1 load_p vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: trim bit 1
Nsnk_leg2 snk_t2 load_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: trim bit 2
Nsnk_leg3 snk_t3 load_p vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: trim bit 3
Nsnk_sw0 snk_ref t0b snk_t0 vdd pmos_lvt l=21n nfin=1 $ 1 fin: leg switch, as its leg
Nsnk_sw1 snk_ref t1b snk_t1 vdd pmos_lvt l=21n nfin=2 $ 2 fins: leg switch, as its leg
Nsnk_sw2 snk_ref t2b snk_t2 vdd pmos_lvt l=21n nfin=4 $ 4 fins: leg switch, as its leg
Nsnk_sw3 snk_ref t3b snk_t3 vdd pmos_lvt l=21n nfin=8 $ 8 fins: leg switch, as its leg
Nsnk_diode snk_ref snk_ref snk_diode_mid vss nmos_lvt l=21n nfin=4 $ 4 fins in a stack of two: puts snk_ref near mid-rail, so both pmos leg groups see the same drain voltage
Nsnk_diode2 snk_diode_mid snk_ref vss vss nmos_lvt l=21n nfin=4 $ 4 fins: second device of the stack
Nsnk_out snk snk_ref snk_out_mid vss nmos_lvt l=21n nfin=4 $ 4 fins in a stack of two: 1:1 with the diode at equal drain voltage
Nsnk_out2 snk_out_mid snk_ref vss vss nmos_lvt l=21n nfin=4 $ 4 fins: second device of the stack

* steering into out or the dump
Nsrc_on out pumpb src vdd pmos_lvt l=21n nfin=2 $ 2 fins: small drop at 7 uA, small charge injection
Nsrc_dump dump pump src vdd pmos_lvt l=21n nfin=2 $ 2 fins: as the out switch so that src stays put
Nsnk_on out pump snk vss nmos_slvt l=21n nfin=2 $ 2 fins slvt: an off lvt stack under the mirror has no operating point at ff_cold
Nsnk_dump dump pumpb snk vss nmos_slvt l=21n nfin=2 $ 2 fins slvt: as the out switch
Ndump_p dump dump vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the dump near mid-rail, so the off switches see little drain voltage
Ndump_n dump dump vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pmos

* wire loads
Cw_enb enb vss {0.15f*wscale}
Cw_tail_p tail_p vss {0.15f*wscale}
Cw_tail_n tail_n vss {0.15f*wscale}
Cw_load_p load_p vss {0.15f*wscale}
Cw_load_n load_n vss {0.15f*wscale}
Cw_t0b t0b vss {0.15f*wscale}
Cw_t1b t1b vss {0.15f*wscale}
Cw_t2b t2b vss {0.15f*wscale}
Cw_t3b t3b vss {0.15f*wscale}
Cw_src src vss {0.15f*wscale}
Cw_src_t0 src_t0 vss {0.15f*wscale}
Cw_src_t1 src_t1 vss {0.15f*wscale}
Cw_src_t2 src_t2 vss {0.15f*wscale}
Cw_src_t3 src_t3 vss {0.15f*wscale}
Cw_snk_ref snk_ref vss {0.15f*wscale}
Cw_snk_t0 snk_t0 vss {0.15f*wscale}
Cw_snk_t1 snk_t1 vss {0.15f*wscale}
Cw_snk_t2 snk_t2 vss {0.15f*wscale}
Cw_snk_t3 snk_t3 vss {0.15f*wscale}
Cw_snk snk vss {0.15f*wscale}
Cw_snk_diode_mid snk_diode_mid vss {0.15f*wscale}
Cw_snk_out_mid snk_out_mid vss {0.15f*wscale}
Cw_dump dump vss {0.15f*wscale}
.ends gmpump
