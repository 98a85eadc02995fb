* cells for the offset bench tests, in the form signoff writes them
.subckt pair vdd vss a b y
Nup y a vdd vdd pmos_lvt l=21n nfin=1
Ndown y b vss vss nmos_lvt l=21n nfin=4
Cw_y y vss {0.15f*wscale}
.ends pair

.subckt PM_flop%D vss 1 2
r1 1 2 10
c1 1 vss 0.01f
.ends PM_flop%D

.subckt flop VSS VDD CLK D QN
NM0 QN CLK VSS VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027
NM1 QN D VDD VDD pmos_rvt l=2e-08 nfin=3 $x=0.125 $y=0.189
x_PM_flop%D vss D N_D_1 PM_flop%D
.ends flop

.subckt detector vdd vss a b clk q
xfirst vdd vss a b mid pair
xsecond vdd vss mid b out pair
xlatch vss vdd clk out q flop
Ntail out a vss vss nmos_slvt l=21n nfin=16
.ends detector

.subckt standin VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.162
.ends standin

.subckt wide vdd vss a y
N1 y a vss vss nmos_lvt l=21n nfin=1
N2 y a vss vss nmos_lvt l=21n nfin=1
N3 y a vss vss nmos_lvt l=21n nfin=1
N4 y a vss vss nmos_lvt l=21n nfin=1
N5 y a vss vss nmos_lvt l=21n nfin=1
N6 y a vss vss nmos_lvt l=21n nfin=1
N7 y a vss vss nmos_lvt l=21n nfin=1
N8 y a vss vss nmos_lvt l=21n nfin=1
N9 y a vss vss nmos_lvt l=21n nfin=4
N10 y a vss vss nmos_lvt l=21n nfin=4
N11 y a vss vss nmos_lvt l=21n nfin=4
N12 y a vss vss nmos_lvt l=21n nfin=4
N13 y a vss vss nmos_lvt l=21n nfin=4
N14 y a vss vss nmos_lvt l=21n nfin=4
N15 y a vss vss nmos_lvt l=21n nfin=4
N16 y a vss vss nmos_lvt l=21n nfin=4
.ends wide
