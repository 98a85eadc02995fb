.subckt pulser vdd vss ref en smp smpb pump pumpb late

* edge detection by two rc delays
Bref ref_sharp vss v = v(vdd,vss)/2*(1+tanh(20*(v(ref,vss)/v(vdd,vss)-0.5)))
Rtrack ref_sharp track_rc 10k
Ctrack track_rc vss 17f
Btrack track vss v = v(vdd,vss)/2*(1+tanh(20*(v(track_rc,vss)/v(vdd,vss)-0.5)))
Rwindow track window_rc 10k
Cwindow window_rc vss 58f
Bwindow window vss v = v(vdd,vss)/2*(1+tanh(20*(v(window_rc,vss)/v(vdd,vss)-0.5)))

* smp is high from the ref edge to the sampling instant, pump for 0.4 ns after it, late while ref is low
Bsmp smp_int vss v = v(vdd,vss)*(v(ref_sharp,vss)/v(vdd,vss))*(1-v(track,vss)/v(vdd,vss))*(0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
Bpump pump_int vss v = v(vdd,vss)*(v(track,vss)/v(vdd,vss))*(1-v(window,vss)/v(vdd,vss))*(0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
Bsmpb smpb_int vss v = v(vdd,vss)-v(smp_int,vss)
Bpumpb pumpb_int vss v = v(vdd,vss)-v(pump_int,vss)
Blate late_int vss v = (v(vdd,vss)-v(ref_sharp,vss))*(0.5+0.5*tanh(20*(v(en,vss)/v(vdd,vss)-0.5)))
Rsmp smp_int smp 500
Rsmpb smpb_int smpb 500
Rpump pump_int pump 500
Rpumpb pumpb_int pumpb 500
Rlate late_int late 500
Cref ref vss 1f
Cen en vss 0.5f
.ends pulser
