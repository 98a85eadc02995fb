.subckt pfd vdd vss ref fb en dz0 dz1 up dn upd dnd

* phase-frequency detector
xtie vss vdd hi TIEHIx1_ASAP7_75t_R
xffref vss vdd ref hi rstn hi qnr DFFASRHQNx1_ASAP7_75t_R
xfffb vss vdd fb hi rstn hi qnf DFFASRHQNx1_ASAP7_75t_R

* reset path
Nbotha both qnr vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down, light load
Nbothb both qnf vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down, light load
Npbotha both qnr bothx vdd pmos_lvt l=21n nfin=2 $ 2 fins: series pull-up, rise near the fall time
Npbothb bothx qnf vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: series pull-up, as Npbotha
Nenb enb en vss vss nmos_lvt l=21n nfin=1 $ 1 fin: static enable
Npenb enb en vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: static enable
Nrsta rst0 both vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down, light load
Nrstb rst0 enb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down, light load
Nprsta rst0 both rstx vdd pmos_lvt l=21n nfin=2 $ 2 fins: series pull-up, as Npbotha
Nprstb rstx enb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: series pull-up, as Npbotha
* two inverters stretch the reset so that the later flip-flop has cleared before rstn returns
Ndly1 rst1 rst0 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: delay stage
Npdly1 rst1 rst0 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: delay stage, balanced edges
Ndly2 rstn rst1 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives both reset pins
Npdly2 rstn rst1 vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives both reset pins

* up dead-zone gate
Npuchg uc qnr vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: small against the 20 kohm ramp resistor, so the delay follows rspread and cspread
Nudis ux qnr vss vss nmos_lvt l=21n nfin=2 $ 2 fins: clears the ramp well inside the gap between pulses
Rup uc ux {20k*rspread}
Cu0 ux vss {8f*cspread}
Cua uxa vss {0.8f*cspread}
Cub uxb vss {34.5f*cspread}
Nusa uxa dz0 ux vss nmos_lvt l=21n nfin=2 $ 2 fins: Ron well under the ramp resistor
Nusb uxb dz1 ux vss nmos_lvt l=21n nfin=8 $ 8 fins: on-resistance small against the ramp resistor at ss_hot
Nusen late ux vss vss nmos_lvt l=21n nfin=1 $ 1 fin: threshold near vdd/2 with Npusen
Npusen late ux vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: pmos about half as strong per fin
Nuga upg qnr vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down
Nugb upg late vss vss nmos_lvt l=21n nfin=1 $ 1 fin: nor pull-down
Npuga upg qnr ugx vdd pmos_lvt l=21n nfin=2 $ 2 fins: series pull-up
Npugb ugx late vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: series pull-up
Nub1 upb upg vss vss nmos_lvt l=21n nfin=1 $ 1 fin: first buffer stage
Npub1 upb upg vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: first buffer stage
Nub2 up upb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the pump nand and its wire
Npub2 up upb vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives the pump nand and its wire

* up report filter
* the report is set from a copy of up delayed through an RC, so a runt at the zone edge, which
* barely switches the pump, is not reported while every full-swing gated pulse is
Nufa ufa up vss vss nmos_lvt l=21n nfin=1 $ 1 fin: a light load on the pump node
Npufa ufa up vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: threshold near vdd/2
* 10 kohm into 0.15 fF and the gates on ufb: reports from about 14 ps at tt, 18 at ss_hot, 11 at ff_cold
Ruf ufa ufb {10k*rspread}
Cuf ufb vss {0.15f*cspread}
Nufc upw ufb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: senses the filter node
Npufc upw ufb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: threshold near vdd/2

* up report stretcher
* the filtered copy sets a latch that holds upd high until a delayed copy of the latch releases
* it, so every gated pulse past the filter gives exactly one report at least the delay wide
Nura uqb upw vss vss nmos_lvt l=21n nfin=3 $ 3 fins: set, fast on the light latch node
Npura ury upw vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: series release
Nurb uqb uq urx vss nmos_lvt l=21n nfin=2 $ 2 fins: series hold
Nurc urx uend vss vss nmos_lvt l=21n nfin=2 $ 2 fins: series hold
Npurb uqb uq ury vdd pmos_lvt l=21n nfin=2 $ 2 fins: release
Npurc uqb uend ury vdd pmos_lvt l=21n nfin=2 $ 2 fins: release once the delay has run
Nurk uq uqb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: keeps the latch node light
Npurk uq uqb vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: threshold high on uqb, so a short set is kept
* the delay sets the report width, 77 ps at ff_cold against the 61 ps needed and 166 ps at ss_hot
Rur uq uslow {20k*rspread}
Cur uslow vss {3.5f*cspread}
Nurd uend uslow vss vss nmos_lvt l=21n nfin=1 $ 1 fin: senses the slow node
Npurd uend uslow vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: senses the slow node
Nurp ubuf uq vss vss nmos_lvt l=21n nfin=1 $ 1 fin: first buffer stage
Npurp ubuf uq vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: first buffer stage
Nur2 upd ubuf vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the logic input and 3 fF
Npur2 upd ubuf vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives the logic input and 3 fF

* dn dead-zone gate
Npdchg dc qnf vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: as Npuchg
Nddis dx qnf vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as Nudis
Rdn dc dx {20k*rspread}
Cd0 dx vss {8f*cspread}
Cda dxa vss {0.8f*cspread}
Cdb dxb vss {34.5f*cspread}
Ndsa dxa dz0 dx vss nmos_lvt l=21n nfin=2 $ 2 fins: as Nusa
Ndsb dxb dz1 dx vss nmos_lvt l=21n nfin=8 $ 8 fins: as Nusb
Ndsen dlate dx vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nusen
Npdsen dlate dx vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npusen
Ndga dng qnf vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nuga
Ndgb dng dlate vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nugb
Npdga dng qnf dgx vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npuga
Npdgb dgx dlate vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npugb
Ndb1 dnb dng vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nub1
Npdb1 dnb dng vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npub1
Ndb2 dn dnb vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as Nub2
Npdb2 dn dnb vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as Npub2

* dn report filter
Ndfa dfa dn vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nufa
Npdfa dfa dn vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npufa
Rdf dfa dfb {10k*rspread}
Cdf dfb vss {0.15f*cspread}
Ndfc dnw dfb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nufc
Npdfc dnw dfb vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npufc

* dn report stretcher
Ndra dqb dnw vss vss nmos_lvt l=21n nfin=3 $ 3 fins: as Nura
Npdra dry dnw vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: as Npura
Ndrb dqb dq drx vss nmos_lvt l=21n nfin=2 $ 2 fins: as Nurb
Ndrc drx dend vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as Nurc
Npdrb dqb dq dry vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npurb
Npdrc dqb dend dry vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npurc
Ndrk dq dqb vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nurk
Npdrk dq dqb vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: as Npurk
Rdr dq dslow {20k*rspread}
Cdr dslow vss {3.5f*cspread}
Ndrd dend dslow vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nurd
Npdrd dend dslow vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npurd
Ndrp dbuf dq vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as Nurp
Npdrp dbuf dq vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: as Npurp
Ndr2 dnd dbuf vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as Nur2
Npdr2 dnd dbuf vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: as Npur2

Cw_hi hi vss {0.15f*wscale}
Cw_qnr qnr vss {0.15f*wscale}
Cw_qnf qnf vss {0.15f*wscale}
Cw_both both vss {0.15f*wscale}
Cw_bothx bothx vss {0.15f*wscale}
Cw_enb enb vss {0.15f*wscale}
Cw_rst0 rst0 vss {0.15f*wscale}
Cw_rstx rstx vss {0.15f*wscale}
Cw_rst1 rst1 vss {0.15f*wscale}
Cw_rstn rstn vss {0.15f*wscale}
Cw_uc uc vss {0.15f*wscale}
Cw_ux ux vss {0.15f*wscale}
Cw_uxa uxa vss {0.15f*wscale}
Cw_uxb uxb vss {0.15f*wscale}
Cw_late late vss {0.15f*wscale}
Cw_upg upg vss {0.15f*wscale}
Cw_ugx ugx vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dc dc vss {0.15f*wscale}
Cw_dx dx vss {0.15f*wscale}
Cw_dxa dxa vss {0.15f*wscale}
Cw_dxb dxb vss {0.15f*wscale}
Cw_dlate dlate vss {0.15f*wscale}
Cw_dng dng vss {0.15f*wscale}
Cw_dgx dgx vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
Cw_ufa ufa vss {0.15f*wscale}
Cw_ufb ufb vss {0.15f*wscale}
Cw_upw upw vss {0.15f*wscale}
Cw_uqb uqb vss {0.15f*wscale}
Cw_uq uq vss {0.15f*wscale}
Cw_urx urx vss {0.15f*wscale}
Cw_ury ury vss {0.15f*wscale}
Cw_ubuf ubuf vss {0.15f*wscale}
Cw_uslow uslow vss {0.15f*wscale}
Cw_uend uend vss {0.15f*wscale}
Cw_dfa dfa vss {0.15f*wscale}
Cw_dfb dfb vss {0.15f*wscale}
Cw_dnw dnw vss {0.15f*wscale}
Cw_dqb dqb vss {0.15f*wscale}
Cw_dq dq vss {0.15f*wscale}
Cw_drx drx vss {0.15f*wscale}
Cw_dry dry vss {0.15f*wscale}
Cw_dbuf dbuf vss {0.15f*wscale}
Cw_dslow dslow vss {0.15f*wscale}
Cw_dend dend vss {0.15f*wscale}
.ends pfd
