.subckt outbuf vdd vss ip in ib out

* bias
Nbias_diode ib ib vss vss nmos_lvt l=21n nfin=2 $ 2 fins: 5 uA a fin, the mirror reference
Ntail tail ib vss vss nmos_lvt l=21n nfin=16 $ 16 fins: 8x the diode, about 77 uA tail and 0.23 V swing on 3k

* cml stage
Ninput_p cml_n ip tail vss nmos_slvt l=21n nfin=4 $ 4 fins: slvt leaves the tail some headroom at a 0.35 V input crossing
Ninput_n cml_p in tail vss nmos_slvt l=21n nfin=4 $ 4 fins: as the p side
Rload_p vdd cml_p {3k*rspread}
Rload_n vdd cml_n {3k*rspread}

* ac coupling
Ccouple_p cml_p couple_p {20f*cspread}
Ccouple_n cml_n couple_n {20f*cspread}
Rbias_p trim couple_p {30k*rspread}
Rbias_n dummy couple_n {30k*rspread}

* converter and dummy
Nconvert_up stage1 couple_p vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: small load on the 3k cml output
Nconvert_down stage1 couple_p vss vss nmos_lvt l=21n nfin=4 $ 4 fins: small load on the 3k cml output
Ndummy_up dummy couple_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: matches the converter load on cml_n
Ndummy_down dummy couple_n vss vss nmos_lvt l=21n nfin=4 $ 4 fins: matches the converter load on cml_n

* inverter chain
Nstage2_up stage2 stage1 vdd vdd pmos_lvt l=21n nfin=14 $ 14 fins: fanout 3.5
Nstage2_down stage2 stage1 vss vss nmos_lvt l=21n nfin=14 $ 14 fins: fanout 3.5
Nstage3_up stage3 stage2 vdd vdd pmos_lvt l=21n nfin=48 $ 48 fins: fanout 3.3
Nstage3_down stage3 stage2 vss vss nmos_lvt l=21n nfin=44 $ 44 fins: fanout 3.3
Ndrive_up out stage3 vdd vdd pmos_lvt l=21n nfin=160 $ 160 fins: full swing into the 150 fF fabric load at ss_hot and 5 GHz, where 44 fins missed cycles and 72 fins cleared 90 % by 25 mV
Ndrive_down out stage3 vss vss nmos_lvt l=21n nfin=144 $ 144 fins: pmos to nmos 1.1 to balance their drive at full gate voltage

* duty sense
Rsense out average {20k*rspread}
Csense average vss {100f*cspread}
Rreference_up vdd reference {200k*rspread}
Rreference_down reference vss {200k*rspread}
Creference reference vss {100f*cspread}

* duty integrator
* trim moves the converter threshold until out averages vdd/2, which corrects the duty cycle of the whole chain.
Nota_tail_top ota_tail ib ota_stack vss nmos_lvt l=21n nfin=1 $ 1 fin, two in series: about 2.2 uA
Nota_tail_bottom ota_stack ib vss vss nmos_lvt l=21n nfin=1 $ 1 fin: lower half of the series tail
Nota_reference_top ota_mirror reference ota_reference_stack vss nmos_slvt l=21n nfin=2 $ 2 fins, two in series: 0.55 uA a fin, longer channel for gain
Nota_reference_bottom ota_reference_stack reference ota_tail vss nmos_slvt l=21n nfin=2 $ 2 fins: lower half of the series pair
Nota_sense_top trim average ota_sense_stack vss nmos_slvt l=21n nfin=2 $ 2 fins, two in series: matches the reference side
Nota_sense_bottom ota_sense_stack average ota_tail vss nmos_slvt l=21n nfin=2 $ 2 fins: lower half of the series pair
Nota_diode_top ota_mirror ota_mirror ota_diode_stack vdd pmos_lvt l=21n nfin=1 $ 1 fin, two in series: mirror load at 1.1 uA with more output resistance
Nota_diode_bottom ota_diode_stack ota_mirror vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: upper half of the series diode
Nota_load_top trim ota_mirror ota_load_stack vdd pmos_lvt l=21n nfin=1 $ 1 fin, two in series: matches the diode
Nota_load_bottom ota_load_stack ota_mirror vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: upper half of the series load
Cintegrate trim vss {100f*cspread}

* wire loads
Cw_tail tail vss {0.15f*wscale}
Cw_cml_p cml_p vss {0.15f*wscale}
Cw_cml_n cml_n vss {0.15f*wscale}
Cw_couple_p couple_p vss {0.15f*wscale}
Cw_couple_n couple_n vss {0.15f*wscale}
Cw_dummy dummy vss {0.15f*wscale}
Cw_stage1 stage1 vss {0.15f*wscale}
Cw_stage2 stage2 vss {0.15f*wscale}
Cw_stage3 stage3 vss {0.15f*wscale}
Cw_average average vss {0.15f*wscale}
Cw_reference reference vss {0.15f*wscale}
Cw_ota_tail ota_tail vss {0.15f*wscale}
Cw_ota_stack ota_stack vss {0.15f*wscale}
Cw_ota_mirror ota_mirror vss {0.15f*wscale}
Cw_ota_reference_stack ota_reference_stack vss {0.15f*wscale}
Cw_ota_sense_stack ota_sense_stack vss {0.15f*wscale}
Cw_ota_diode_stack ota_diode_stack vss {0.15f*wscale}
Cw_ota_load_stack ota_load_stack vss {0.15f*wscale}
Cw_trim trim vss {0.15f*wscale}
.ends outbuf
