.subckt gmpump vdd vss hp hn pump pumpb en ib t0 t1 t2 t3 out csrc csnk

* enable
Nenb_p enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nenb_n enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Ntail_pass ib en tail_gate vss nmos_lvt l=21n nfin=1 $ 1 fin: carries no dc current, only the tail gate
Ntail_off tail_gate enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the tail off while disabled

* bias
* the diode stays on while disabled, because the dump follower runs from it
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=8 $ 8 fins: 10 uA at 1.25 uA a fin
Ntail tail tail_gate vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 5 uA, one tail for both halves so its mismatch is common mode

* input pair
* the degeneration is split between the sources and carries the dc current; 45 kohm keeps the
* current within 20 % of its central line to about 0.14 V of held hp - hn in the pump window
Npair_p load_p hp source_p vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: weak inversion, leaves the tail about 0.1 V under the 45 kohm drop at 0.29 V of input
Npair_n csrc hn source_n vss nmos_slvt l=21n nfin=8 $ 8 fins slvt: as the p side
Rdegen_p source_p tail {45k*rspread}
Rdegen_n source_n tail {45k*rspread}

* untrimmed references
Nload_p load_p load_p load_p_mid vdd pmos_lvt l=21n nfin=72 $ 72 fins in a stack of two: 2.5 uA, 13 units of 72 reach the legs at the middle code
Nload_p2 load_p_mid load_p vdd vdd pmos_lvt l=21n nfin=72 $ 72 fins: second device of the stack
Nload_n csrc csrc load_n_mid vdd pmos_lvt l=21n nfin=72 $ 72 fins in a stack of two: source reference, as the p side
Nload_n2 load_n_mid csrc vdd vdd pmos_lvt l=21n nfin=72 $ 72 fins: second device of the stack
Nsnk_copy csnk load_p snk_copy_mid vdd pmos_lvt l=21n nfin=72 $ 72 fins in a stack of two: whole hp side current into the sink reference
Nsnk_copy2 snk_copy_mid load_p vdd vdd pmos_lvt l=21n nfin=72 $ 72 fins: second device of the stack
Nsnk_diode csnk csnk snk_diode_mid vss nmos_lvt l=21n nfin=72 $ 72 fins in a stack of two: sink reference at the legs' density, a stack of two leaves the legs headroom at out = 0.15 V
Nsnk_diode2 snk_diode_mid csnk vss vss nmos_lvt l=21n nfin=72 $ 72 fins: second device of the stack

* trim bits
Nt0b_p t0b t0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt0b_n t0b t0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt1b_p t1b t1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt1b_n t1b t1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt2b_p t2b t2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt2b_n t2b t2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt3b_p t3b t3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static logic
Nt3b_n t3b t3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static logic

* source legs
* each trim leg is switched at its gate, either to csrc or to vdd, so no switch sits in its path
Nsrc_base src csrc src_base_mid vdd pmos_lvt l=21n nfin=5 $ 5 fins in a stack of two like the reference: the fixed part of the trim, 5 of 13 units at the middle code
Nsrc_base2 src_base_mid csrc vdd vdd pmos_lvt l=21n nfin=5 $ 5 fins: second device of the stack
Nsrc_gate0_n src_gate0 t0 csrc vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsrc_gate0_p src_gate0 t0b csrc vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsrc_off0 src_gate0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsrc_leg0 src src_gate0 src_leg0_mid vdd pmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: trim bit 0
Nsrc_leg0b src_leg0_mid src_gate0 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack
Nsrc_gate1_n src_gate1 t1 csrc vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsrc_gate1_p src_gate1 t1b csrc vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsrc_off1 src_gate1 t1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsrc_leg1 src src_gate1 src_leg1_mid vdd pmos_lvt l=21n nfin=2 $ 2 fins in a stack of two: trim bit 1
Nsrc_leg1b src_leg1_mid src_gate1 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: second device of the stack
Nsrc_gate2_n src_gate2 t2 csrc vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsrc_gate2_p src_gate2 t2b csrc vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsrc_off2 src_gate2 t2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsrc_leg2 src src_gate2 src_leg2_mid vdd pmos_lvt l=21n nfin=4 $ 4 fins in a stack of two: trim bit 2
Nsrc_leg2b src_leg2_mid src_gate2 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: second device of the stack
Nsrc_gate3_n src_gate3 t3 csrc vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsrc_gate3_p src_gate3 t3b csrc vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsrc_off3 src_gate3 t3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsrc_leg3 src src_gate3 src_leg3_mid vdd pmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: trim bit 3
Nsrc_leg3b src_leg3_mid src_gate3 vdd vdd pmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* sink legs, copies of the sink reference
Nsnk_base snk csnk snk_base_mid vss nmos_lvt l=21n nfin=5 $ 5 fins in a stack of two: as the source base leg
Nsnk_base2 snk_base_mid csnk vss vss nmos_lvt l=21n nfin=5 $ 5 fins: second device of the stack
Nsnk_gate0_n snk_gate0 t0 csnk vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsnk_gate0_p snk_gate0 t0b csnk vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsnk_off0 snk_gate0 t0b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsnk_leg0 snk snk_gate0 snk_leg0_mid vss nmos_lvt l=21n nfin=1 $ 1 fin in a stack of two: trim bit 0
Nsnk_leg0b snk_leg0_mid snk_gate0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: second device of the stack
Nsnk_gate1_n snk_gate1 t1 csnk vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsnk_gate1_p snk_gate1 t1b csnk vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsnk_off1 snk_gate1 t1b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsnk_leg1 snk snk_gate1 snk_leg1_mid vss nmos_lvt l=21n nfin=2 $ 2 fins in a stack of two: trim bit 1
Nsnk_leg1b snk_leg1_mid snk_gate1 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: second device of the stack
Nsnk_gate2_n snk_gate2 t2 csnk vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsnk_gate2_p snk_gate2 t2b csnk vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsnk_off2 snk_gate2 t2b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsnk_leg2 snk snk_gate2 snk_leg2_mid vss nmos_lvt l=21n nfin=4 $ 4 fins in a stack of two: trim bit 2
Nsnk_leg2b snk_leg2_mid snk_gate2 vss vss nmos_lvt l=21n nfin=4 $ 4 fins: second device of the stack
Nsnk_gate3_n snk_gate3 t3 csnk vss nmos_lvt l=21n nfin=1 $ 1 fin: gate switch, carries no dc current
Nsnk_gate3_p snk_gate3 t3b csnk vdd pmos_lvt l=21n nfin=1 $ 1 fin: gate switch
Nsnk_off3 snk_gate3 t3b vss vss nmos_lvt l=21n nfin=1 $ 1 fin: holds the leg off
Nsnk_leg3 snk snk_gate3 snk_leg3_mid vss nmos_lvt l=21n nfin=8 $ 8 fins in a stack of two: trim bit 3
Nsnk_leg3b snk_leg3_mid snk_gate3 vss vss nmos_lvt l=21n nfin=8 $ 8 fins: second device of the stack

* steering window, closed while disabled
Nwinb_pa winb pump vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: nand of pump and en, drives two switch gates
Nwinb_pb winb en vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as above
Nwinb_na winb pump winb_mid vss nmos_lvt l=21n nfin=2 $ 2 fins: nand pull-down
Nwinb_nb winb_mid en vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as above
Nwin_pa win_mid pumpb vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins in a stack: nor of pumpb and enb, as fast as the nand
Nwin_pb win enb win_mid vdd pmos_lvt l=21n nfin=4 $ 4 fins: as above
Nwin_na win pumpb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down
Nwin_nb win enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down

* steering into out or the dump
Nsrc_on out winb src vdd pmos_lvt l=21n nfin=1 $ 1 fin: the least charge injected into out at each window edge
Nsrc_dump dump win src vdd pmos_lvt l=21n nfin=1 $ 1 fin: as the out switch so that src stays put
Nsnk_on out win snk vss nmos_lvt l=21n nfin=1 $ 1 fin: as the source switch
Nsnk_dump dump winb snk vss nmos_lvt l=21n nfin=1 $ 1 fin: as the out switch

* dump follower
* the dump is held at out by two unity-gain amplifiers, nmos and pmos input, so that src and snk do not
* jump when steered and the off switches see no drain voltage while disabled; each pair starves at one
* end of the vctrl window and the other then holds the dump
Nfol_tail fol_tail ib vss vss nmos_lvt l=21n nfin=4 $ 4 fins: 5 uA, far above the 1 uA difference current it must absorb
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
Cw_tail tail vss {0.15f*wscale}
Cw_source_p source_p vss {0.15f*wscale}
Cw_source_n source_n vss {0.15f*wscale}
Cw_load_p load_p vss {0.15f*wscale}
Cw_load_p_mid load_p_mid vss {0.15f*wscale}
Cw_csrc csrc vss {0.15f*wscale}
Cw_load_n_mid load_n_mid vss {0.15f*wscale}
Cw_csnk csnk vss {0.15f*wscale}
Cw_snk_copy_mid snk_copy_mid vss {0.15f*wscale}
Cw_snk_diode_mid snk_diode_mid vss {0.15f*wscale}
Cw_t0b t0b vss {0.15f*wscale}
Cw_t1b t1b vss {0.15f*wscale}
Cw_t2b t2b vss {0.15f*wscale}
Cw_t3b t3b vss {0.15f*wscale}
Cw_src src vss {0.15f*wscale}
Cw_src_base_mid src_base_mid vss {0.15f*wscale}
Cw_src_gate0 src_gate0 vss {0.15f*wscale}
Cw_src_gate1 src_gate1 vss {0.15f*wscale}
Cw_src_gate2 src_gate2 vss {0.15f*wscale}
Cw_src_gate3 src_gate3 vss {0.15f*wscale}
Cw_src_leg0_mid src_leg0_mid vss {0.15f*wscale}
Cw_src_leg1_mid src_leg1_mid vss {0.15f*wscale}
Cw_src_leg2_mid src_leg2_mid vss {0.15f*wscale}
Cw_src_leg3_mid src_leg3_mid vss {0.15f*wscale}
Cw_snk snk vss {0.15f*wscale}
Cw_snk_base_mid snk_base_mid vss {0.15f*wscale}
Cw_snk_gate0 snk_gate0 vss {0.15f*wscale}
Cw_snk_gate1 snk_gate1 vss {0.15f*wscale}
Cw_snk_gate2 snk_gate2 vss {0.15f*wscale}
Cw_snk_gate3 snk_gate3 vss {0.15f*wscale}
Cw_snk_leg0_mid snk_leg0_mid vss {0.15f*wscale}
Cw_snk_leg1_mid snk_leg1_mid vss {0.15f*wscale}
Cw_snk_leg2_mid snk_leg2_mid vss {0.15f*wscale}
Cw_snk_leg3_mid snk_leg3_mid vss {0.15f*wscale}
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
