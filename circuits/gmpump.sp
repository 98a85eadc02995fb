.subckt gmpump vdd vss hp hn pump pumpb en ib t0 t1 t2 t3 out csrc csnk

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Ntail_pass ib en tail_gate vss nmos_lvt l=21n nfin=1 $ 1 fin: carries no dc current, only the tail gates
Ntail_off tail_gate enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the tails off while disabled

* bias
* the diode stays on while disabled, because the dump follower runs from it
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: 10 uA at 1.25 uA a fin
Ntail_p tail_p tail_gate vss vss nmos_lvt l=21n nfin=4 $ 4 fins: half the diode, 5 uA
Ntail_n tail_n tail_gate vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as the p side

* degenerated input pair
Npair_p load_p hp tail_p vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: weak inversion near mid-rail leaves the tail about 0.15 V
Npair_n csrc hn tail_n vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the p side
Rdegen tail_p tail_n {250k*rspread}
Nload_p load_p load_p load_p_mid vdd pmos_slvt l=21n nfin=36 $ 36 fins slvt in a stack of two: mirror reference, 36 units against 13 at the middle code, for a loop gain near 11 MHz
Nload_p2 load_p_mid load_p vdd vdd pmos_slvt l=21n nfin=36 $ 36 fins slvt: second device of the stack
Nload_n csrc csrc load_n_mid vdd pmos_slvt l=21n nfin=36 $ 36 fins slvt in a stack of two: as the p side
Nload_n2 load_n_mid csrc vdd vdd pmos_slvt l=21n nfin=36 $ 36 fins slvt: second device of the stack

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
Nsrc_base src_base_mid csrc vdd vdd pmos_slvt l=21n nfin=5 $ 5 fins slvt in a stack of two like the reference: the fixed part of the trim, 5 of 13 units at the middle code
Nsrc_base2 src csrc src_base_mid vdd pmos_slvt l=21n nfin=5 $ 5 fins slvt: second device of the stack
Nsrc_leg0 src_t0_mid csrc vdd vdd pmos_slvt l=21n nfin=1 $ 1 fin slvt in a stack of two: trim bit 0
Nsrc_leg0b src_t0 csrc src_t0_mid vdd pmos_slvt l=21n nfin=1 $ 1 fin slvt: second device of the stack
Nsrc_sw0 src t0b src_t0 vdd pmos_slvt l=21n nfin=1 $ 1 fin slvt: leg switch, as its leg
Nsrc_leg1 src_t1_mid csrc vdd vdd pmos_slvt l=21n nfin=2 $ 2 fins slvt in a stack of two: trim bit 1
Nsrc_leg1b src_t1 csrc src_t1_mid vdd pmos_slvt l=21n nfin=2 $ 2 fins slvt: second device of the stack
Nsrc_sw1 src t1b src_t1 vdd pmos_slvt l=21n nfin=2 $ 2 fins slvt: leg switch, as its leg
Nsrc_leg2 src_t2_mid csrc vdd vdd pmos_slvt l=21n nfin=4 $ 4 fins slvt in a stack of two: trim bit 2
Nsrc_leg2b src_t2 csrc src_t2_mid vdd pmos_slvt l=21n nfin=4 $ 4 fins slvt: second device of the stack
Nsrc_sw2 src t2b src_t2 vdd pmos_slvt l=21n nfin=4 $ 4 fins slvt: leg switch, as its leg
Nsrc_leg3 src_t3_mid csrc vdd vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt in a stack of two: trim bit 3
Nsrc_leg3b src_t3 csrc src_t3_mid vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: second device of the stack
Nsrc_sw3 src t3b src_t3 vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: leg switch, as its leg

* sink reference from the hp side, turned round untrimmed
Nsnk_copy snk_copy_mid load_p vdd vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt in a stack of two like the reference: 8 units into the sink reference
Nsnk_copy2 csnk load_p snk_copy_mid vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: second device of the stack
Nsnk_diode csnk csnk snk_diode_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: one unit a fin
Nsnk_diode2 snk_diode_mid csnk vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* sink legs
Nsnk_base snk csnk snk_base_mid vss nmos_lvt l=21n nfin=5 $ 5 fins in a stack of two: the fixed part of the trim, 5 of 13 units at the middle code
Nsnk_base2 snk_base_mid csnk vss vss nmos_lvt l=21n nfin=5 $ 5 fins: second device of the stack
Nsnk_sw0 snk t0 snk_t0 vss nmos_lvt l=21n nfin=1 $ 1 fin: leg switch, as its leg
Nsnk_leg0 snk_t0 csnk snk_t0_mid vss nmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: trim bit 0
Nsnk_leg0b snk_t0_mid csnk vss vss nmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack
Nsnk_sw1 snk t1 snk_t1 vss nmos_lvt l=21n nfin=2 $ 2 fins: leg switch, as its leg
Nsnk_leg1 snk_t1 csnk snk_t1_mid vss nmos_lvt l=21n nfin=2 $ 2 fins in a stack of two: trim bit 1
Nsnk_leg1b snk_t1_mid csnk vss vss nmos_lvt l=21n nfin=2 $ 2 fins: second device of the stack
Nsnk_sw2 snk t2 snk_t2 vss nmos_lvt l=21n nfin=4 $ 4 fins: leg switch, as its leg
Nsnk_leg2 snk_t2 csnk snk_t2_mid vss nmos_lvt l=21n nfin=4 $ 4 fins in a stack of two: trim bit 2
Nsnk_leg2b snk_t2_mid csnk vss vss nmos_lvt l=21n nfin=4 $ 4 fins: second device of the stack
Nsnk_sw3 snk t3 snk_t3 vss nmos_lvt l=21n nfin=8 $ 8 fins: leg switch, as its leg
Nsnk_leg3 snk_t3 csnk snk_t3_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: trim bit 3
Nsnk_leg3b snk_t3_mid csnk vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* steering window, closed while disabled
Nwinb_pa winb pump vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: nand of pump and en, drives two switch gates
Nwinb_pb winb en vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nwinb_na winb pump winb_mid vss nmos_slvt l=21n nfin=2 $ 2 fins slvt: an off lvt stack has no operating point at ff_cold
Nwinb_nb winb_mid en vss vss nmos_slvt l=21n nfin=2 $ 2 fins slvt: as the stack above
Nwin_pa win_mid pumpb vdd vdd pmos_slvt l=21n nfin=4 $ 4 fins slvt in a stack: nor of pumpb and enb, as fast as the nand; an off lvt stack has no operating point at ff_cold
Nwin_pb win enb win_mid vdd pmos_slvt l=21n nfin=4 $ 4 fins slvt: as above
Nwin_na win pumpb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down
Nwin_nb win enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down

* steering into out or the dump
Nsrc_on out winb src vdd pmos_slvt l=21n nfin=1 $ 1 fin slvt: the least charge injected into out at each window edge, 20 to 40 mV of drop at 3 uA
Nsrc_dump dump win src vdd pmos_slvt l=21n nfin=1 $ 1 fin slvt: as the out switch so that src stays put
Nsnk_on out win snk vss nmos_slvt l=21n nfin=1 $ 1 fin slvt: an off lvt stack under the mirror has no operating point at ff_cold
Nsnk_dump dump winb snk vss nmos_slvt l=21n nfin=1 $ 1 fin slvt: as the out switch

* dump follower
* the dump is held at out by two unity-gain amplifiers, nmos and pmos input, so that src and snk do not
* jump when steered and the off switches see no drain voltage while disabled; each pair starves at one
* end of the vctrl window and the other then holds the dump
Nfol_tail fol_tail ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 5 uA, above the difference current it must absorb at the middle code
Nfol_in fol_ref out fol_tail vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: weak inversion leaves the tail some headroom
Nfol_fb dump dump fol_tail vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the input device
Nfol_ref fol_ref fol_ref vdd vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: low drop leaves the input device headroom near vdd - 0.15 V
Nfol_out dump fol_ref vdd vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: as the diode
Nfolp_bias_n folp_bias ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 5 uA for the pmos tail
Nfolp_bias_p folp_bias folp_bias vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: diode for the pmos tail
Nfolp_tail folp_tail folp_bias vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: 5 uA, as the nmos tail
Nfolp_in folp_ref out folp_tail vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: weak inversion, works with out at 0.15 V
Nfolp_fb dump dump folp_tail vdd pmos_slvt l=21n nfin=8 $ 8 fins slvt: as the input device
Nfolp_ref folp_ref folp_ref vss vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: low drop leaves the input device headroom near 0.15 V
Nfolp_out dump folp_ref vss vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the diode

* wire loads
Cw_enb enb vss {0.15f*wscale}
Cw_tail_gate tail_gate vss {0.15f*wscale}
Cw_tail_p tail_p vss {0.15f*wscale}
Cw_tail_n tail_n vss {0.15f*wscale}
Cw_load_p load_p vss {0.15f*wscale}
Cw_load_n csrc vss {0.15f*wscale}
Cw_load_p_mid load_p_mid vss {0.15f*wscale}
Cw_load_n_mid load_n_mid vss {0.15f*wscale}
Cw_t0b t0b vss {0.15f*wscale}
Cw_t1b t1b vss {0.15f*wscale}
Cw_t2b t2b vss {0.15f*wscale}
Cw_t3b t3b vss {0.15f*wscale}
Cw_src src vss {0.15f*wscale}
Cw_src_base_mid src_base_mid vss {0.15f*wscale}
Cw_src_t0_mid src_t0_mid vss {0.15f*wscale}
Cw_src_t0 src_t0 vss {0.15f*wscale}
Cw_src_t1_mid src_t1_mid vss {0.15f*wscale}
Cw_src_t1 src_t1 vss {0.15f*wscale}
Cw_src_t2_mid src_t2_mid vss {0.15f*wscale}
Cw_src_t2 src_t2 vss {0.15f*wscale}
Cw_src_t3_mid src_t3_mid vss {0.15f*wscale}
Cw_src_t3 src_t3 vss {0.15f*wscale}
Cw_snk_base_mid snk_base_mid vss {0.15f*wscale}
Cw_snk_t0_mid snk_t0_mid vss {0.15f*wscale}
Cw_snk_t0 snk_t0 vss {0.15f*wscale}
Cw_snk_t1_mid snk_t1_mid vss {0.15f*wscale}
Cw_snk_t1 snk_t1 vss {0.15f*wscale}
Cw_snk_t2_mid snk_t2_mid vss {0.15f*wscale}
Cw_snk_t2 snk_t2 vss {0.15f*wscale}
Cw_snk_t3_mid snk_t3_mid vss {0.15f*wscale}
Cw_snk_t3 snk_t3 vss {0.15f*wscale}
Cw_csnk csnk vss {0.15f*wscale}
Cw_snk_copy_mid snk_copy_mid vss {0.15f*wscale}
Cw_snk snk vss {0.15f*wscale}
Cw_snk_diode_mid snk_diode_mid vss {0.15f*wscale}
Cw_win win vss {0.15f*wscale}
Cw_winb winb vss {0.15f*wscale}
Cw_win_mid win_mid vss {0.15f*wscale}
Cw_winb_mid winb_mid vss {0.15f*wscale}
Cw_dump dump vss {0.15f*wscale}
Cw_fol_tail fol_tail vss {0.15f*wscale}
Cw_fol_ref fol_ref vss {0.15f*wscale}
Cw_folp_bias folp_bias vss {0.15f*wscale}
Cw_folp_tail folp_tail vss {0.15f*wscale}
Cw_folp_ref folp_ref vss {0.15f*wscale}
.ends gmpump
