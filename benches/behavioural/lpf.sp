.subckt lpf vss out vctrl pre vpre

R1 out zero {20k*rspread}
C1 zero vss {3.7p*cspread}
C2 out vss {70f*cspread}
R3 out vctrl {10k*rspread}
C3 vctrl vss {5f*cspread}
Bpreset out vpre i = v(out,vpre)/1k*(0.5+0.5*tanh(40*(v(pre,vss)-0.35)))
.ends lpf
