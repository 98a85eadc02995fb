.subckt pulser vdd vss ref en smp smpb pump pumpb

* gated reference
Ngate_pa refn ref vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives one inverter
Ngate_pb refn en vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives one inverter
Ngate_na refn ref gate_mid vss nmos_lvt l=21n nfin=2 $ 2 fins: drives one inverter
Ngate_nb gate_mid en vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives one inverter
Nrefg_p refg refn vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the width chain and the pulse gate
Nrefg_n refg refn vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up

* sampling pulse width
Nwidth1_p width1 refg vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwidth1_n width1 refg vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwidth1_load_p width1_load width1 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Nwidth1_load_n width1_load width1 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwidth2_p width2 width1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwidth2_n width2 width1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwidth2_load_p width2_load width2 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Nwidth2_load_n width2_load width2 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwidth3_p width3 width2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwidth3_n width3 width2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwidth3_load_p width3_load width3 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Nwidth3_load_n width3_load width3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nsmp_gate_pa smp_n refg vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the smp inverter
Nsmp_gate_pb smp_n width3 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the smp inverter
Nsmp_gate_na smp_n refg smp_mid vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the smp inverter
Nsmp_gate_nb smp_mid width3 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the smp inverter
Nsmp_drive_p smp smp_n vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: drives the 16 fins of the sampler nmos gates
Nsmp_drive_n smp smp_n vss vss nmos_lvt l=21n nfin=6 $ 6 fins: fast fall sets the sampling instant
Nsmpb_drive_p smpb smp vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: fast rise turns the sampler pmos off
Nsmpb_drive_n smpb smp vss vss nmos_lvt l=21n nfin=6 $ 6 fins: drives the 16 fins of the sampler pmos gates

* pump window delay
* the window opens about 0.3 ns after the sampling instant, because the degenerated pair and its
* mirrors still carry the tracked waveform for about 0.1 ns after the hold
Ndelay1_p delay1 width3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay1_n delay1 width3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay1_load_p delay1_load delay1 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay1_load_n delay1_load delay1 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay2_n delay2 delay1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay2_load_p delay2_load delay2 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay2_load_n delay2_load delay2 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay3_p delay3 delay2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay3_n delay3 delay2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay3_load_p delay3_load delay3 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay3_load_n delay3_load delay3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay4_p delay4 delay3 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay4_n delay4 delay3 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay4_load_p delay4_load delay4 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay4_load_n delay4_load delay4 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay5_p delay5 delay4 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay5_n delay5 delay4 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay5_load_p delay5_load delay5 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay5_load_n delay5_load delay5 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay6_p delay6 delay5 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay6_n delay6 delay5 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay6_load_p delay6_load delay6 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay6_load_n delay6_load delay6 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay7_p delay7 delay6 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay7_n delay7 delay6 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay7_load_p delay7_load delay7 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay7_load_n delay7_load delay7 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Ndelay8_p delay8 delay7 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Ndelay8_n delay8 delay7 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Ndelay8_load_p delay8_load delay8 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Ndelay8_load_n delay8_load delay8 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up

* pump window start
Nstart1_p start1 delay8 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart1_n start1 delay8 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart2_p start2 start1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart2_n start2 start1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: small offset delay
Nstart3_p start start2 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the window chain and the pump gate
Nstart3_n start start2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: as the pull-up

* pump window length
Nwindow1_p window1 start vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow1_n window1 start vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow1_load_p window1_load window1 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Nwindow1_load_n window1_load window1 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow2_p window2 window1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow2_n window2 window1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow2_load_p window2_load window2 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Nwindow2_load_n window2_load window2 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Nwindow3_p window3 window2 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: weakest drive for the most delay per stage
Nwindow3_n window3 window2 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: as the pull-up
Nwindow3_load_p window3_load window3 vdd vdd pmos_lvt l=21n nfin=16 $ 16 fins: gate load, about 36 ps a stage at tt
Nwindow3_load_n window3_load window3 vss vss nmos_lvt l=21n nfin=16 $ 16 fins: as the pull-up
Npump_gate_pa pump_n start vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the pump inverter
Npump_gate_pb pump_n window3 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: drives the pump inverter
Npump_gate_na pump_n start pump_mid vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the pump inverter
Npump_gate_nb pump_mid window3 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: drives the pump inverter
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
Cw_gate_mid gate_mid vss {0.15f*wscale}
Cw_pump_mid pump_mid vss {0.15f*wscale}
Cw_width1_load width1_load vss {0.15f*wscale}
Cw_width2_load width2_load vss {0.15f*wscale}
Cw_width3_load width3_load vss {0.15f*wscale}
Cw_window1_load window1_load vss {0.15f*wscale}
Cw_window2_load window2_load vss {0.15f*wscale}
Cw_window3_load window3_load vss {0.15f*wscale}
Cw_delay1 delay1 vss {0.15f*wscale}
Cw_delay1_load delay1_load vss {0.15f*wscale}
Cw_delay2 delay2 vss {0.15f*wscale}
Cw_delay2_load delay2_load vss {0.15f*wscale}
Cw_delay3 delay3 vss {0.15f*wscale}
Cw_delay3_load delay3_load vss {0.15f*wscale}
Cw_delay4 delay4 vss {0.15f*wscale}
Cw_delay4_load delay4_load vss {0.15f*wscale}
Cw_delay5 delay5 vss {0.15f*wscale}
Cw_delay5_load delay5_load vss {0.15f*wscale}
Cw_delay6 delay6 vss {0.15f*wscale}
Cw_delay6_load delay6_load vss {0.15f*wscale}
Cw_delay7 delay7 vss {0.15f*wscale}
Cw_delay7_load delay7_load vss {0.15f*wscale}
Cw_delay8 delay8 vss {0.15f*wscale}
Cw_delay8_load delay8_load vss {0.15f*wscale}
.ends pulser
