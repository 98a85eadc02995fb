.subckt mmd vdd vss ck p0 p1 p2 p3 ext fb cnt

* vaucher chain, modulus active low
xcell0 vdd vss ck co0 mo1 mo0 p0 div23
xcell1 vdd vss co0 co1 mo2 mo1 p1 div23
xcell2 vdd vss co1 co2 mi2 mo2 p2 div23
xcell3 vdd vss co2 co3 vss mo3 p3 div23
xext vdd vss mo3 ext mi2 divext

* outputs
xfb vss vdd mo1 fb INVx2_ASAP7_75t_R
xcnt vss vdd co1 cnt BUFx2_ASAP7_75t_R

* wire loads
Cw_co0 co0 vss {0.15f*wscale}
Cw_co1 co1 vss {0.15f*wscale}
Cw_co2 co2 vss {0.15f*wscale}
Cw_co3 co3 vss {0.15f*wscale}
Cw_mo0 mo0 vss {0.15f*wscale}
Cw_mo1 mo1 vss {0.15f*wscale}
Cw_mo2 mo2 vss {0.15f*wscale}
Cw_mo3 mo3 vss {0.15f*wscale}
Cw_mi2 mi2 vss {0.15f*wscale}
.ends mmd
