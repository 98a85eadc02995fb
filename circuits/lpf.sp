.subckt lpf vss out vctrl pre vpre

* loop filter
R1 out zero {20k*rspread}
C1 zero vss {3.7p*cspread}
C2 out vss {70f*cspread}
R3 out vctrl {10k*rspread}
C3 vctrl vss {7.5f*cspread} $ 7.5 fF: with the ring's tune gates (up to 6.8 fF at ff_cold) and the 5 fF vctrl wire, the third section stays within C2/3 at every corner, and at tt with doubled wire loads

* preset
* a second switch presets C1 directly, because through R1 alone the preset would take 4 x R1 C1 (0.3 us)
Npout out pre vpre vss nmos_lvt l=21n nfin=2 $ 2 fins: only C2 and C3 behind it, off leakage kept low
Npzero zero pre vpre vss nmos_lvt l=21n nfin=16 $ 16 fins: only vdd/2 of gate drive, presets C1 to 5 mV in about 65 ns at tt

Cw_zero zero vss {0.15f*wscale}
.ends lpf
