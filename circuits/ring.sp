.subckt ring vdd vss vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4

* the crossing is at the input of stage 1
xstage1 vdd vss n4 p4 p1 n1 vctrl b0 b1 b2 b3 b4 kick ringstage
xstage2 vdd vss p1 n1 p2 n2 vctrl b0 b1 b2 b3 b4 vss ringstage
xstage3 vdd vss p2 n2 p3 n3 vctrl b0 b1 b2 b3 b4 vss ringstage
xstage4 vdd vss p3 n3 p4 n4 vctrl b0 b1 b2 b3 b4 vss ringstage

* wire loads
Cw_p1 p1 vss {0.15f*wscale}
Cw_n1 n1 vss {0.15f*wscale}
Cw_p2 p2 vss {0.15f*wscale}
Cw_n2 n2 vss {0.15f*wscale}
Cw_p3 p3 vss {0.15f*wscale}
Cw_n3 n3 vss {0.15f*wscale}
Cw_p4 p4 vss {0.15f*wscale}
Cw_n4 n4 vss {0.15f*wscale}
.ends ring
