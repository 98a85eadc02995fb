.subckt pulser vdd vss ref en smp smpb pump pumpb

* gated reference
Ngate_pa refn ref vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives one inverter
Ngate_pb refn en vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives one inverter
Ngate_na refn ref gate_mid vss nmos_slvt l=21n nfin=2 $ 2 fins: drives one inverter, slvt because an off lvt stack has no operating point at ff_cold
Ngate_nb gate_mid en vss vss nmos_slvt l=21n nfin=2 $ 2 fins: drives one inverter, slvt as the stack above
Nrefg_p refg refn vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the width chain and the pulse gate
Nrefg_n refg refn vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up

* sampling pulse width
Nwidth1_p width1 refg vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwidth1_n width1 refg vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwidth1_load_p width1_load width1 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwidth1_load_n width1_load width1 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwidth2_p width2 width1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwidth2_n width2 width1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwidth2_load_p width2_load width2 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwidth2_load_n width2_load width2 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwidth3_p width3 width2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwidth3_n width3 width2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwidth3_load_p width3_load width3 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwidth3_load_n width3_load width3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nsmp_gate_pa smp_n refg vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the smp inverter
Nsmp_gate_pb smp_n width3 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the smp inverter
Nsmp_gate_na smp_n refg smp_mid vss nmos_slvt l=21n nfin=2 $ 2 fins: drives the smp inverter, slvt because an off lvt stack has no operating point at ff_cold
Nsmp_gate_nb smp_mid width3 vss vss nmos_slvt l=21n nfin=2 $ 2 fins: drives the smp inverter, slvt as the stack above
Nsmp_drive_p smp smp_n vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: drives the 16 fins of the sampler nmos gates
Nsmp_drive_n smp smp_n vss vss nmos_lvt l=21n nfin=6 $ 6 fins: fast fall sets the sampling instant
Nsmpb_drive_p smpb smp vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: fast rise turns the sampler pmos off
Nsmpb_drive_n smpb smp vss vss nmos_lvt l=21n nfin=6 $ 6 fins: drives the 16 fins of the sampler pmos gates

* pump window start, two gates after the sampling instant
Nstart1_p start1 width3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart1_n start1 width3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart2_p start2 start1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart2_n start2 start1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart3_p start start2 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the window chain and the pump gate
Nstart3_n start start2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up

* pump window length
Nwindow1_p window1 start vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow1_n window1 start vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow1_load_p window1_load window1 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow1_load_n window1_load window1 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow2_p window2 window1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow2_n window2 window1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow2_load_p window2_load window2 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow2_load_n window2_load window2 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow3_p window3 window2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow3_n window3 window2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow3_load_p window3_load window3 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow3_load_n window3_load window3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow4_p window4 window3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow4_n window4 window3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow4_load_p window4_load window4 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow4_load_n window4_load window4 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow5_p window5 window4 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow5_n window5 window4 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow5_load_p window5_load window5 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow5_load_n window5_load window5 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow6_p window6 window5 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow6_n window6 window5 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow6_load_p window6_load window6 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow6_load_n window6_load window6 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow7_p window7 window6 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow7_n window7 window6 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow7_load_p window7_load window7 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow7_load_n window7_load window7 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow8_p window8 window7 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow8_n window8 window7 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow8_load_p window8_load window8 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow8_load_n window8_load window8 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow9_p window9 window8 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow9_n window9 window8 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow9_load_p window9_load window9 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow9_load_n window9_load window9 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow10_p window10 window9 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow10_n window10 window9 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow10_load_p window10_load window10 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow10_load_n window10_load window10 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow11_p window11 window10 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow11_n window11 window10 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow11_load_p window11_load window11 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt as the measured 0.39 ns pump window gives
Nwindow11_load_n window11_load window11 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Npump_gate_pa pump_n start vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the pump inverter
Npump_gate_pb pump_n window11 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the pump inverter
Npump_gate_na pump_n start pump_mid vss nmos_slvt l=21n nfin=2 $ 2 fins: drives the pump inverter, slvt because an off lvt stack has no operating point at ff_cold
Npump_gate_nb pump_mid window11 vss vss nmos_slvt l=21n nfin=2 $ 2 fins: drives the pump inverter, slvt as the stack above
Npump_drive_p pump pump_n vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives the gmpump switch gates and the lockdet
Npump_drive_n pump pump_n vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as the pull-up
Npumpb_drive_p pumpb pump vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: drives the gmpump switch gates and the lockdet clock
Npumpb_drive_n pumpb pump vss vss nmos_lvt l=21n nfin=4 $ 4 fins: as the pull-up

* wire loads
Cw_refg refg vss {0.15f*wscale}
Cw_refn refn vss {0.15f*wscale}
Cw_smp_n smp_n vss {0.15f*wscale}
Cw_start start vss {0.15f*wscale}
Cw_pump_n pump_n vss {0.15f*wscale}
Cw_start1 start1 vss {0.15f*wscale}
Cw_start2 start2 vss {0.15f*wscale}
Cw_width1 width1 vss {0.15f*wscale}
Cw_width2 width2 vss {0.15f*wscale}
Cw_width3 width3 vss {0.15f*wscale}
Cw_smp_mid smp_mid vss {0.15f*wscale}
Cw_window1 window1 vss {0.15f*wscale}
Cw_window2 window2 vss {0.15f*wscale}
Cw_window3 window3 vss {0.15f*wscale}
Cw_window4 window4 vss {0.15f*wscale}
Cw_window5 window5 vss {0.15f*wscale}
Cw_window6 window6 vss {0.15f*wscale}
Cw_window7 window7 vss {0.15f*wscale}
Cw_window8 window8 vss {0.15f*wscale}
Cw_window9 window9 vss {0.15f*wscale}
Cw_gate_mid gate_mid vss {0.15f*wscale}
Cw_pump_mid pump_mid vss {0.15f*wscale}
Cw_window10 window10 vss {0.15f*wscale}
Cw_window11 window11 vss {0.15f*wscale}
Cw_width1_load width1_load vss {0.15f*wscale}
Cw_width2_load width2_load vss {0.15f*wscale}
Cw_width3_load width3_load vss {0.15f*wscale}
Cw_window1_load window1_load vss {0.15f*wscale}
Cw_window2_load window2_load vss {0.15f*wscale}
Cw_window3_load window3_load vss {0.15f*wscale}
Cw_window4_load window4_load vss {0.15f*wscale}
Cw_window5_load window5_load vss {0.15f*wscale}
Cw_window6_load window6_load vss {0.15f*wscale}
Cw_window7_load window7_load vss {0.15f*wscale}
Cw_window8_load window8_load vss {0.15f*wscale}
Cw_window9_load window9_load vss {0.15f*wscale}
Cw_window10_load window10_load vss {0.15f*wscale}
Cw_window11_load window11_load vss {0.15f*wscale}
.ends pulser
